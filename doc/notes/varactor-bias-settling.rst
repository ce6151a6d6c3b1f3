Varactor bias settles slowly after start-up
===========================================

In band 9 at 0.6 V (schematic, tt) a run from the operating point read
2.396 GHz at 50 to 80 ns, against 2.445 GHz in the calibration run at 2.2 us.
As the tank starts, its common mode falls by about 0.11 V. The 6.3 pF
varactor coupling caps carry that step onto both gates and onto VBV, which was
a 10 kOhm node, and the gates were biased through 20 kOhm. The recovery took
several hundred nanoseconds, with the varactors more inverted meanwhile.

Fix: VBV is made from 100 uA into 2 kOhm and the gate resistors are 5 kOhm,
which costs about 3% of the tank loss. The recovery is now some 80 ns, and the
cal bench reads its tuning runs at 260 to 300 ns. The calibration itself
settles each trial band for one reference cycle, where the common-mode change
between bands is small.

VBV has since become a replica of the varactor's threshold (see the note on
varactor bias tracking), and the cal bench now takes its tuning points inside
the calibration run, stepping the control after done and reading each level
over its last 25 ns.
