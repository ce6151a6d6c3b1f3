The logic runs ahead of a step that ngspice then cuts
======================================================

At 20 ps steps with xtrtol 7 the cal bench failed at tt, because the run's
output held twelve lines such as ``Error: time reversal (3.2512e-07->3.251142535e-07)
in Icarus Shim VPI!``, and the bench fails on any error. Each came at a clock
edge of the logic (0.12 ns after a reference edge, the bridge and d_cosim
delays).

d_cosim runs the logic over a step that ngspice has solved, and when the logic
changes an output it asks for the step to end there. If ngspice then cuts that
step again, it goes back to a time the logic has already passed. The shim can't
undo the logic, so it prints the reversal and holds the logic where it is
until ngspice catches up. The logic's events in that gap move later by at most
the gap, which is less than the step the logic ran in. The largest here was
6 ps, against the 25 ns reference period and the 3.3 ns period of DIV. A DIV
edge within that gap of a window's edge can move one count, as the phase of
DIV against the reference already can, and the count-window row holds each
count to its own window's frequency. The run read the same band and, after
the trapezoid correction, the same frequencies within 0.25 MHz as a run at
10 ps with no reversals (``time-step-dispersion.rst``).

Fix: the bench takes the shim's reversal lines out of the run's output when
every one is shorter than the run's step, prints the largest as
``logic_ahead_ps``, and fails the run on a longer one or on any other error.
