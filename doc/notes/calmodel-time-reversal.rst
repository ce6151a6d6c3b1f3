calmodel stopped by a time reversal in the Icarus shim
======================================================

With trtol restored to 7 and a 20 ps step, the calmodel bench failed at tt
with ``Error: time reversal (3.0012e-07->3.00114779e-07) in Icarus Shim
VPI!`` and six more like it (``signoff sim signoff/vco.toml calmodel --corner
tt --samples 0 --at vdd=1.2 --at iref_tol=1 --at iset=2 --at step_ps=20`` at
commit 9b623f7). At 20 ps ngspice rejected 7 points, each just after a
reference clock edge, and went back in time after d_cosim had already run
the logic to the rejected point, which Icarus can't undo. The bench stops on
any "Error" in ngspice's output, so the run failed rather than passing on a
logic state of the wrong time.

Fix: the deck runs at 10 ps, where the same run rejects no point. A hand run
at 10 ps with trtol 7 accepted 259,499 points and rejected none, against 7
rejected of 130,367 at 20 ps.

The cal bench met the same reversals at 20 ps and takes them instead, since
each is shorter than the step the logic ran in and the transient is nearly
all of that bench's cost (``cosim-time-reversal.rst``). calmodel keeps 10 ps,
because its transient is only some 20 s of a 76 s run.
