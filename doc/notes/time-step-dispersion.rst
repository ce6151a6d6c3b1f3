The trapezoidal rule reads an LC tank slow
==========================================

The model in 16 bands read 2.44418 GHz in band 8 with 2 ps steps, 2.44285 GHz
with 5 ps and 2.43965 GHz with 10 ps. The transistors behave the same. The
trapezoidal rule turns a resonance w by 2 atan(w h / 2) over a step h rather
than by w h, so it reads about (w h)^2 / 12 low, 0.2% or 5 MHz at 2.44 GHz and
10 ps. The cal bench took 10 ps steps and read its band edges 5 MHz low, which
is the passing direction of the lowest frequency.

Fix: the cal bench corrects every tank frequency it reads (f(0.6 V), the
control levels and the band step) for the rule's phase error, solving for the
w whose phase over the run's own saved steps matches the cycles counted
(``trapezoid_frequency`` in benches/measure.py). The count window is compared
with the uncorrected frequency, since the logic counts the simulated DIV. The
model benches and modelfit kept 5 ps steps at first, and now correct their
readings in the same way at longer steps (calmodel-time-step.rst,
modelfit-time-step.rst).

The correction was checked at three steps, at tt with nominal supply and
IREF on the extracted tank. The 15 and 7.5 ps runs are
``signoff sim signoff/vco.toml cal --corner tt --samples 0 --at vdd=1.2 --at
iref_tol=1 --at step_ps=N`` at commit ad05d20, and the 10 ps run is the tt run
of ``.ci/run`` at commit c160d21, which differs from ad05d20 only in a longer
dwell before the first code's read by hand:

=================  ===========  ===========  ===========  ==================
figure             15 ps        10 ps        7.5 ps       10 against 7.5 ps
=================  ===========  ===========  ===========  ==================
f(0.6 V)           2.4358 GHz   2.4353 GHz   2.4350 GHz   0.3 MHz
lowest frequency   2.3519 GHz   2.3522 GHz   2.3526 GHz   0.4 MHz
highest frequency  2.5280 GHz   2.5281 GHz   2.5284 GHz   0.3 MHz
tuning above       107.95 MHz   108.06 MHz   108.40 MHz   0.3 MHz
tuning below, net  108.08 MHz   107.82 MHz   107.38 MHz   0.4 MHz
correction         7.50 MHz     4.73 MHz     2.66 MHz
=================  ===========  ===========  ===========  ==================

Against the run at half its step, the 15 ps run differs by up to 0.8 MHz.
The error left falls as the square of the step, so it is about 4/3 of that
difference at 15 ps (1.1 MHz), half a MHz at 10 ps and a quarter at 7.5 ps,
and the 10 ps run lies within 0.4 MHz of the 7.5 ps one. The three runs took
the same CPU time within 16% (1683 s at 15 ps, 1946 s at 7.5 ps), because
shorter steps take fewer Newton iterations, so the bench keeps 10 ps.

A run at 5 ps, half the bench's step, came later (the same command with
``--at step_ps=5`` at commit 633d833, whose benches and circuits are those of
c160d21; 1718 s of CPU). Its counts ran some 0.2 periods higher, because its
uncorrected tank reads 3.5 MHz faster, and the search chose band 7 instead of 8,
so its band edges belong to another band. The code 8 read by hand after done
compares like with like:

=============================  ===========  ===========
figure                         10 ps        5 ps
=============================  ===========  ===========
code 8 at 0.6 V, as simulated  2.43046 GHz  2.43374 GHz
correction                     4.73 MHz     1.22 MHz
code 8 at 0.6 V, corrected     2.43519 GHz  2.43496 GHz
=============================  ===========  ===========

The corrected readings agree within 0.23 MHz, so the error left at 10 ps is
about 0.3 MHz, well inside the 1 MHz that the band edges and spans may carry.

Twenty picosecond steps
-----------------------

The XSPICE bridges and d_cosim make ngspice lower trtol from 7 to 1 for the
whole circuit, so the runs above rejected many points and took some four
Newton iterations a point. ``set xtrtol=7`` in the deck restores the default.
At 10 ps that alone saved little (941 s of CPU at tt against 961 s for the
landed bench at commit 8158ffa on the same machine), because every point
already sat at the maximum step. It does let the step grow: at 20 ps the run
took 551 s and rejected 17 points in 141,782.

The runs below are ``signoff sim signoff/vco.toml cal --corner tt --samples 0
--at vdd=1.2 --at iref_tol=1 --at iset=2 --at step_ps=N`` with the deck of
commit 7e67aab (xtrtol 7 at every step), on the extracted tank. All three
landed band 7.

=================  ===========  ===========  ===========  ==================
figure             20 ps        15 ps        10 ps        20 against 10 ps
=================  ===========  ===========  ===========  ==================
f(0.6 V)           2.46081 GHz  2.46074 GHz  2.46056 GHz  0.25 MHz
lowest frequency   2.35019 GHz  2.35029 GHz  2.35041 GHz  0.22 MHz
highest frequency  2.53054 GHz  2.53057 GHz  2.53072 GHz  0.18 MHz
tuning above       110.54 MHz   110.57 MHz   110.72 MHz   0.18 MHz
tuning below, net  109.81 MHz   109.71 MHz   109.59 MHz   0.22 MHz
band step          26.73 MHz    26.73 MHz    26.67 MHz    0.06 MHz
count              122          123          123          1
count error        0.08         0.51         0.22
correction         19.26 MHz    10.91 MHz    4.87 MHz
CPU time           551 s        697 s        941 s
=================  ===========  ===========  ===========  ==================

The 20 ps run lies within 0.25 MHz of the run at half its step, so its error
left is about a third of a MHz, and the bench now takes 20 ps. The count moves
by one between the runs, because the logic counts the simulated DIV, which
runs 19 MHz slow at 20 ps against 5 MHz at 10 ps. Each count still matches the
frequency over its own window within one count. That bias can move the landing
by one band from where the circuit itself would land (both runs here chose
band 7), and the rows then judge that band's spans, which differ from its
neighbours' by a few tenths of a MHz.

At 20 ps the Icarus shim reports a few time reversals of the logic, each under
one step (see ``cosim-time-reversal.rst``). A run at 20 ps with xtrtol 3 cost
618 s and had 13 of them, so it was not taken.
