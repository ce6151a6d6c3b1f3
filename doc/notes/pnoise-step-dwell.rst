The sensitivity run's holds on the redrawn core
===============================================

The pnoise bench reads the frequency's gain on VBV, VBP, the tail current
and the supply from one transient with each source stepped up and down in
turn. On the first tank, 30 ns holds read over their last 15 ns gave the
gains within 1% of 200 ns holds (doc/notes/phase-noise-estimate.rst).

On the redrawn core (longer pairs and 1.63 pF PMOS coupling caps, see
doc/notes/core-low-frequency-noise.rst) the same holds read K(VBV) as
94 MHz/V against some 460 MHz/V settled, with a fit residual of 192 kHz
(`signoff sim signoff/vco.toml pnoise --corner tt --samples 0 --at vdd=1.2
--at iref_tol=1 --at iset=2` at d4a21b7). The gates' common mode still
followed each step, but the frequency lagged it, so the fit of frequency
against gate voltage failed. We did not trace which node sets the lag.

Fix: holds of 60 ns read over their last 20 ns. At ISET code 0 on the same
circuit (runs as above with `--at iset=0` and the holds given by `--at
dwell_ns=N --at settle_ns=M`):

========================  =========  =========  ==========  =============  =========
holds (dwell, settle)     K(VBV)     K(VBP)     K(tail)     fit residual   whole L
                          MHz/V      MHz/V      MHz/mA      kHz            dBc/Hz
========================  =========  =========  ==========  =============  =========
200, 150 ns               465.5      208.9      -151.5      11.7           -95.04
80, 50 ns                 456.9      211.3      -151.1      17.3           -95.11
60, 40 ns                 453.6      211.6      -148.8      35.7           -95.11
========================  =========  =========  ==========  =============  =========

The 60 ns holds read the whole figure 0.07 dB from the 200 ns ones. The run
grows from 520 to 775 ns.

The product circuit
-------------------

On the circuit as it stands (the redrawn core with the unfiltered bias, at
e7a5f51, ISET code 2) the 60 ns holds read a fit residual of 426 kHz, and
200 ns holds 406 kHz, so the holds are not the cause there. The frequency
answers the two directions of a step unequally (200 ns holds):

==========  ===========  ===============  ==============
step        input moved  f against base   gain
==========  ===========  ===============  ==============
VBV +5 mV   +5.2 mV      +0.60 MHz        +115 MHz/V
VBV -5 mV   -4.4 mV      -2.20 MHz        +500 MHz/V
VBP +10 mV  +10.3 mV     +0.61 MHz        +59 MHz/V
VBP -10 mV  -8.6 mV      -2.40 MHz        +279 MHz/V
tail +25 uA              -3.85 MHz        -154 MHz/mA
tail -25 uA              +2.50 MHz        -100 MHz/mA
==========  ===========  ===============  ==============

The least-squares gains lie between the two directions, and the whole
estimate reads -95.64 dBc/Hz with 60 ns holds and -98.27 dBc/Hz with 200 ns
holds. Both readings are well above the stretch, but the figure on this
circuit is uncertain by some 3 dB until the cause of the unequal answer is
found. We did not trace it.
