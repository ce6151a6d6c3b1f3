Varactor gate bias settles slowly after a control step
=======================================================

The varactor gates sit at VBV through 20 kOhm against 6.3 pF of coupling, so a
step on VCTRL is shared onto the gate and relaxes with a time constant of about
140 ns. A bench that steps VCTRL within one run would need close to a
microsecond to settle each point.

Fix: the cal bench reads f(0.6 V) in the calibration run itself and takes the
other control voltages in short runs of the chosen band from the operating
point, where the gate bias starts settled. A smaller resistor would speed this
up but loads the tank, so the 20 kOhm stays.
