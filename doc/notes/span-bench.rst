Span bench
==========

The span bench gives the tuning spans of one band without running the
calibration. It forces band B through 2 kOhm from SIGNOFF_BAND, sets the tail
from SIGNOFF_ISET and IREF from SIGNOFF_IREF_TOL as the cal bench does, and
runs the whole VCO (extracted tank) in one transient of 605 ns at 30 ps. Every
frequency is read over the last 8 ns of its level and corrected for the
trapezoidal rule at the run's own steps. The figures are the cal bench's:
the tuning above is the highest frequency less f(0.6 V), the tuning below is
f(0.6 V) less the lowest, and the step is the larger distance from f(0.6 V)
to band B-1 or B+1 at 0.6 V. Since the frequency falls as the control rises,
the tuning above is f(0.2 V) - f(0.6 V).

=====  =======  ====  ===  ============================
level  control  band  ns   read
=====  =======  ====  ===  ============================
1      0.2 V    B     170  f(0.2 V), after the start-up
2      0.6 V    B     200  f(0.6 V)
3      0.6 V    B+1   30   the step below
4      0.6 V    B-1   30   the step above
5      1.0 V    B     175  f(1.0 V)
=====  =======  ====  ===  ============================

The order comes from a run of the bench's deck by hand (``ngspice -b`` on
the deck of commit c9497b1 with other levels, extracted tank at tt), 820 ns
at 20 ps in band 8, which stepped 0.2 V, 0.6 V, bands 9, 7 and 8, then
1.0 V. At 0.2 V the tank
started and settled within 0.2 MHz of its 280 ns reading by 160 ns, because
the varactor is nearly flat there. After the step to 0.6 V the frequency
fell 9 MHz in the first 50 ns and then some 0.1 MHz every 10 ns at 150 ns,
as the varactor bias follows with a time constant of about 60 ns. A band step
settled within 0.3 MHz in 20 to 30 ns, and the step to 1.0 V fell within
1.5 MHz in 30 ns and 0.1 MHz more after 150 ns. Started at 0.6 V, the tank
drifts for longer (some 2 MHz left at 150 ns in band 0 in the modelfit
runs), so the start is at 0.2 V.

At tt with ISET 2 the bench runs band 8, where the cal bench at main lands.
The runs are ``signoff sim signoff/vco.toml span --corner tt --samples 0
--at vdd=1.2 --at iref_tol=1 --at iset=2 --at band=8 --at step_ps=N`` at
commit c9497b1, and the cal bench's figures are those of
doc/notes/time-step-dispersion.rst, all on the extracted tank:

=================  ===========  ===========  ==========  ===========
figure             span, 30 ps  span, 15 ps  cal, 10 ps  cal, 7.5 ps
=================  ===========  ===========  ==========  ===========
f(0.6 V)           2.4346 GHz   2.4344 GHz   2.4353 GHz  2.4350 GHz
f(1.0 V)           2.3004 GHz   2.3006 GHz
tuning above       107.34 MHz   107.59 MHz   108.06 MHz  108.40 MHz
tuning below       134.24 MHz   133.82 MHz
band step          27.01 MHz    26.69 MHz
tuning below, net  107.23 MHz   107.13 MHz   107.82 MHz  107.38 MHz
CPU time           91.4 s       150.7 s
=================  ===========  ===========  ==========  ===========

The 30 ps run agrees with the 15 ps one within 0.5 MHz in every figure. The
spans lie within 1.1 MHz of the cal bench's, which reads its band step from
two 400 ns count windows and its tuning after shorter dwells (60 to 130 ns).

The rows run at the bands that calibration lands. The search keeps a code
when its 400 ns window counts 122 or more DIV edges, which a code at 2.44 GHz
or above always does and a code at 2.42 to 2.44 GHz does in some runs,
depending on the phase of DIV. We take the highest code at 2.43 GHz or more.
That is band 8 at tt, where the cal bench lands. The span runs print their
neighbours at 0.6 V, so each run shows its own choice (``signoff sim
signoff/vco.toml span --corner C --samples 0 --at vdd=V --at iref_tol=T --at
iset=S --at band=B`` at commit c9497b1):

==========================  ====  ==========  ==========  ==========  =========  ========
corner, IREF, ISET          band  f(B-1)      f(B)        f(B+1)      figure     CPU time
==========================  ====  ==========  ==========  ==========  =========  ========
ss_cold, 1.05, 0            7     2.4668 GHz  2.4424 GHz  2.4093 GHz  91.98 MHz  84.9 s
ss_cold, 1.05, 3            6     2.4829 GHz  2.4536 GHz  2.4257 GHz  96.26 MHz  90.0 s
ss_cold, 1.05, 3 (7)        7     2.4518 GHz  2.4255 GHz  2.3969 GHz  92.60 MHz  87.7 s
ff_hot 1.08 V, 0.95, 0      8     2.4778 GHz  2.4535 GHz  2.4284 GHz  79.62 MHz  87.3 s
ff_hot 1.08 V, 0.95, 0 (9)  9     2.4537 GHz  2.4287 GHz  2.4052 GHz  76.70 MHz  86.0 s
ff_hot 1.08 V, 0.95, 3      8     2.4656 GHz  2.4415 GHz  2.4168 GHz  80.84 MHz  87.7 s
==========================  ====  ==========  ==========  ==========  =========  ========

The figure is the tuning above at ss_cold and the net tuning below at ff_hot.
Two codes lie in the band of 2.42 to 2.43 GHz that lands in a minority of
runs: band 7 at ss_cold with ISET 3 and band 9 at ff_hot with ISET 0. Their
figures are given as well (rows marked with the band), and both keep over
16 MHz to the 60 MHz rows.
