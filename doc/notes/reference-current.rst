The varactor step followed the absolute reference current
=========================================================

VREF in vco_tail is 6 x IREF into 3.7 kOhm of rppd, and VBV sits one V_SG of
the replica below it. The replica cancels the PMOS threshold but not IREF x R.
Every bench fed an exact 50 uA at every corner, while rppd moves some 10%
between its corners, and no document said what IREF the IP expects. A trial
at ff_hot and 1.08 V in band 8 read 78.5, 96.8 and 112.5 MHz of tuning below
f(0.6 V) at 45, 50 and 55 uA.

Fix: the IP expects IREF as a bandgap-derived voltage across an rppd resistor
of this kit, as a SoC's bias generator makes it, 50 uA at tt and within 5% of
that. Such a current follows rppd's corner (about 45 uA at ss_hot and 56 uA at
ff_cold), and VREF becomes a ratio of rppd resistors times the bandgap
voltage. The benches make IREF that way at the pin, from 0.6 V across an rppd
of 1 x 46.4 um, and ``iref_tol`` (SIGNOFF_IREF_TOL in the command benches)
scales it to the ends of its tolerance.

The adverse ends came from short tuning runs of band 0 at ss_hot, read from
the amp bench's waveforms (20 tail units, extracted tank):

=========  ============  ============  ============  ==========  ==========
IREF       f(0.2 V)      f(0.6 V)      f(1.0 V)      above       below
=========  ============  ============  ============  ==========  ==========
nominal    2.7977 GHz    2.6397 GHz    2.4852 GHz    158.0 MHz   154.5 MHz
5% low     2.7987 GHz    2.6293 GHz    2.4835 GHz    169.4 MHz   145.8 MHz
=========  ============  ============  ============  ==========  ==========

A low IREF lowers VREF and the step with it, which widens the tuning above
f(0.6 V) and narrows the tuning below, and it lowers the core current. So
the rows sit at these ends: the lowest frequency and the tuning below less a
step at ff_hot and 1.08 V with IREF 5% low, the highest frequency and the
tuning above at ss_cold with IREF 5% high, and the amplitude at ss_hot with
IREF 5% low.
