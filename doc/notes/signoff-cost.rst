What the sign-off costs
=======================

A clean-clone ``.ci/run`` of commit 8158ffa, on an 8-core machine with an
empty HOME, ended ``SIGNOFF PASS`` on both configurations after 1:57:53 of
wall and 682 CPU-min, two minutes inside CI's limit. Nine tenths of a cal run
was device evaluation, and the XSPICE devices made ngspice lower trtol to 1
for the whole circuit, so every point sat at the 10 ps maximum step with some
four Newton iterations and many rejected points. The benches were cut without
dropping a row, corner, sample or at-point:

- cal takes 20 ps steps with xtrtol 7 (``time-step-dispersion.rst``), and
  allows the logic's time reversals under one step
  (``cosim-time-reversal.rst``).
- amp runs one transient a band, stepping the control through its three
  levels, and amp, pdown, startup, supply and presc take 20 to 30 ps steps
  (``transient-bench-steps.rst``).
- calmodel takes 10 ps with xtrtol 7, modelfit 20 ps and a shorter dwell a
  band, and pnoise's carrier run 30 ps (``calmodel-time-step.rst``,
  ``modelfit-time-step.rst``, ``pnoise-carrier-step.rst``).

The closing run is ``.ci/run`` on a clean clone of commit 7b079f4 with an
empty HOME, on an 8-core machine. It ended ``SIGNOFF PASS`` on both
configurations after 26:26 of wall and 149.0 CPU-min (8,794 s user, 149 s
system), from ``/usr/bin/time``. A first run at commit 2432d29 failed the
pnoise and span benches, which call the cal bench's ``run`` and had not been
given its new step argument; 7b079f4 makes the argument optional.

A second clean-clone run, of d362361 (7b079f4 with this note's generator and
its tests), ended ``SIGNOFF PASS`` on both configurations an hour later, on
the same machine, after 33:12 of wall and 184.8 CPU-min (10,917 s user,
173 s system). Every bench took some 25% longer there: the same cal deck at
tt spent 654 s in ngspice against 509 s in the first run, and 715 against
566 s at ff_cold. The machine's own speed moved that much between the two
runs, so the sum is held to 190 CPU-min with little to spare.

One cal run at tt (``signoff sim signoff/vco.toml cal --corner tt --samples 0
--at vdd=1.2 --at iref_tol=1 --at iset=2``) gives the machine's speed. On
this machine it took 979 s of CPU (user and system) at 8158ffa, run beside
two other cal runs, and 473 s at 7b079f4 with the machine otherwise idle. At
73ce165, whose cal deck and circuits are those of 7b079f4, it took 574 s
beside the crossings' runs, so the load moves a run's CPU time by up to a
fifth. Each cal run of the 8158ffa run above took 36 to 47 min, so this
machine is some 2.2 to 2.9 times faster, and that run's 682 CPU-min would be
about 235 to 310 here.

Each run's time below is from the first file written in its run folder to the
last, with one job a core, so it stands for the run's CPU time. The table was
made by ``python3 doc/run_profile.py build/signoff/vco build/signoff/vco_tank``
after the closing run, and the landed column is the 8158ffa run on the slower
machine.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - each run
     - total
     - landed, 8158ffa
   * - cal
     - 5 corners, 4 samples at tt, ss_cold with IREF 5% high, ff_hot at 1.08 V with IREF 5% low
     - 418-568 s
     - 90.1 min
     - 418 min in 11
   * - amp
     - 5 corners, ss_hot with IREF 5% low, ISET 0 and 1 at ss_cold, ISET 3 at ss_cold with IREF 5% high, ff_hot at 1.08 V
     - 65-122 s
     - 12.8 min
     - 85 min in 8
   * - pdown
     - 5 corners, ISET 0, 1 and 3 at ss_hot, ff_cold and ss_cold; 1 fault rerun
     - 36-55 s
     - 10.0 + 0.6 min
     - 67 min in 13
   * - presc
     - 3 inputs at 5 corners and at ff_hot with 1.08 V, 8 samples at 2 inputs; 15 fault reruns
     - 10-14 s
     - 7.0 + 2.6 min
     - 35 min in 34
   * - calmodel
     - 5 corners; 5 fault reruns
     - 56-75 s
     - 5.1 + 5.4 min
     - 15 min
   * - span
     - ISET 0 and 3 at ss_cold and at ff_hot with 1.08 V
     - 65 s
     - 4.3 min
     - new
   * - pnoise
     - 4 tail settings at tt
     - 30-33 s
     - 2.1 min
     - 22 min
   * - modelfit
     - 1 at tt
     - 122 s
     - 2.0 min
     - 16 min
   * - supply
     - 4 tail settings at tt
     - 27-32 s
     - 2.0 min
     - 18 min
   * - startup
     - 5 corners, ff_hot at 1.08 V
     - 16-24 s
     - 1.9 min
     - 17 min
   * - flow
     - 1
     - 71 s
     - 1.2 min
     -
   * - logic
     - 1; 1 fault rerun
     - 1 s
     - 0.0 min
     -
   * - tank
     - 5 corners (signoff/vco_tank.toml)
     - 28-30 s
     - 2.4 min
     -
   * - sum
     -
     -
     - 149.5 min
     - 682 min

The runs' times add up to the CPU time of the whole run within a minute. In
the second run they summed to 185.5 min, with cal at 116.1 min (542 to 716 s
a run). On
the project's 2-core machines the same CPU time is some 75 to 95 minutes of
wall, and two to three times that on a machine as slow as the one of the
8158ffa run.

The run of ``.ci/run`` on a clean clone of d3461d2, with an empty HOME on an
8-core machine, ended ``SIGNOFF PASS`` on both configurations after 1:15:08
of wall and 432 CPU-min (25,703 s user, 214 s system), from
``/usr/bin/time``. On the same machine the speed check above, run beside one
other cal run and a pnoise run, took 1,509 s of CPU at d3461d2 and 1,542 s
at ce3f871, whose tank differs only in the NMOS row's upper substrate tap.
Against the 473 to 654 s of the runs above, that machine is some 2.3 to 3.3
times slower, and the benches' CPU time did not grow with the change. On 2
cores of that speed the run would take some 3.6 hours, beyond CI's 120
minutes.
