The first count window reads the tail bias still settling
=========================================================

The first count window (code 8, opening some 330 ns after power-up) read up
to 11.5 MHz below later windows at the same code. An earlier note put this
down to a 40 ns filter and left the circuit as it was. We looked again with
code 8 fixed from power-up, the supply and IREF ramped as in the cal bench,
and the frequency read over 400 ns windows (extracted tank, 20 ps steps, so
both readings carry the same time-step error):

============  ===============  ================  ===========
corner        255 to 655 ns    1.6 to 2.0 us     difference
============  ===============  ================  ===========
tt            2.42379 GHz      2.42987 GHz       -6.1 MHz
ss_cold       2.39729 GHz      2.41103 GHz       -13.7 MHz
============  ===============  ================  ===========

The tail gate filter (20 kOhm of rppd into 2 pF and the mirror gates, which
add some 0.6 pF and a Miller share of the tail's drain swing) settles with a
time constant of about 85 ns, not 40 ns. VBP was at 95% of its final value at
300 ns, and VBV, which follows the mirrored VREF through the replica, was at
91% at tt and 80% at ss_cold. VBV moves the varactors' C-V step, so the tank
ran low until some 600 ns.

The bank's off-node bias was a suspect too, because its PMOS on the 0.54 V
mid-rail barely conducts at ss_cold. The off nodes do lag there (0.43 V at
200 ns against 0.54 V settled), but once the filter was fixed the whole first
window moved by only 0.4 MHz, so they are not what set the drift.

Fix: the filter resistor is 5 kOhm (rppd 0.5 x 9.5 um). Every bias is within
2% 150 ns after power-up. The same runs then read 2.43002 against
2.43023 GHz at tt and 2.39549 against 2.39590 GHz at ss_cold, 0.2 and 0.4 MHz.
The cal bench now reads code 8 again by hand after done and prints
``first_window_drift_mhz``, which the project's row ``first_window_drift``
holds within 2 MHz at tt and ss_cold. The filter's pole moves from 2 to
6 MHz, above the 1 MHz offset, so at 1 MHz the tail and VBV carry the diode's
noise unfiltered. The pnoise bench's whole estimate counts that noise
(doc/notes/phase-noise-estimate.rst), and it stands open as DR18.
