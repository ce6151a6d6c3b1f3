A large VBV filter resistor and the varactor gates' current
===========================================================

The first VBV filter was 2 MOhm of rhigh into 5 pF, which with the varactor
gates' 11 pF gave a 5 kHz corner. At the DC point the drop across it was 0.2
mV. With the tank running, however, the cal bench read the first window 1.56
MHz away from the late reading at ss_cold, against 0.40 MHz before. A
transient of band 8 at 0.6 V from power-up (tt, extracted tank) showed VBV
falling steadily by 1.9 mV/us after the bypass released, while VBF upstream
of the resistor stayed put.

Cause: the tank's swing reaches the varactor gates through the coupling
capacitors, and the gates then pass some 20 to 30 nA of DC current at tt and
about 70 nA at ss_cold. This current is absent at the DC point, so .op and
.noise do not show it. Through 2 MOhm it would settle VBV some 60 mV low, or
about 27 MHz, with a time constant of 32 us, so it drifts through every count
window of the calibration and for a long time after it.

Fix: the resistor is 100 kOhm (xrvf) and the cap 20 pF (xcvf), so the drop is
a few mV and settles in 3 us. The resistor's own noise at VBV is then 1.9
nV/rtHz at 1 MHz. The bypass pulse was lengthened to 400 ns at tt so that VBV
has settled into the larger cap before release. With these values the cal
bench reads a first_window_drift of 0.08 MHz at tt and 0.40 MHz at ss_cold
(commit e2717b0). The VBP filter keeps 2 MOhm, since the core's PMOS gates
pass much less current and VBP moves f five times less than VBV does.
