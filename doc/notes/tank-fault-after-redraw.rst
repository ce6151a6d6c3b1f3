The planted tank fault after the core was redrawn
=================================================

The fault check of signoff/vco.toml planted a drawn-block fault that left the
bank's fixed capacitor pair (0.34 pF across the tank) out of the netlist and
the layout script, and expected cal_settle on the model to fail.

The redrawn core cut that pair to 20 fF (doc/notes/core-low-frequency-noise.rst).
In the run of ``.ci/run`` at fd27e6f the old patch no longer applied to
spice/vco_bank.spice, and the fault check failed. Leaving out 20 fF would not
have moved the tank beyond the bank in any case.

First fix: the patch leaves out the varactors' coupling caps (xcv1, xcv2)
in the netlist and the layout script. In the run of ``.ci/run`` at 45dc423
the patch applied and the layout rebuilt, but the model's parameter fit
refused the tank ("capacitance falls with control: not a varactor curve"),
so cal_settle gave no value at four of five corners and did not go from
pass to fail. The check that refuses a garbled curve is right, so it stays.

Second fix (3f49a9c): the fault names span_up_iset0, which reads the
transistors, where the untuned tank can't reach 60 MHz above f(0.6 V). In a
fault-only run (`signoff run signoff/vco.toml --only faults -j 4` at 1fa9d2d)
the patched tank read span_up 0.82 MHz and f(0.6 V) 2.683 GHz in that row's
run, where the unpatched tank read 77.06 MHz at 45dc423. That run was stopped
after 50 minutes, before signoff gave its verdict. In the run of ``.ci/run``
at 3a4ffee the fault was caught by span_up_iset0 at 0.816 MHz (ss_cold, band
9, IREF 5% high), and both configurations ended ``SIGNOFF PASS``. It no longer
exercises the model, so DR9's model fault is open until a tank fault is found
that the model accepts and that moves it beyond the bank.
