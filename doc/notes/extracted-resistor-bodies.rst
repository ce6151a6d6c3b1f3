Operating point lost on the extracted tank's resistor bodies
============================================================

At the crossing ss_cold_bcs (ss, -40 C, 1.08 V, fast passives), the amp
bench on the extracted tank stopped in band 0 at 1.0 V, where ngspice's gmin
and source stepping both failed to find an operating point
(``signoff sim crossings/crossings.toml amp --corner ss_cold_bcs``). The
whole sign-off run before it had also noted that amp and startup reached
their operating points at the standard corners only through ngspice's
transient fallback.

Cause: Magic extracts the body terminal of every rppd and rhigh as a net of
its own, tied to nothing, because LVS does not compare resistor bodies. The
tank holds 36 such resistors, so the matrix carries 36 floating nodes that
gmin has to hold.

Fix: both configurations set ``rshunt=1e12`` in ``[spice] options``, 1 TOhm
from every node to ground. The same amp run then converged and read 0.590 V
and 1.194 V stress, and at ss_hot amp and startup read 0.515 V and 10.1 ns as
before (``signoff sim signoff/vco.toml amp --corner ss_hot``). The next whole
run of ``.ci/run`` (commit bd693d1) no longer noted a transient fallback.
