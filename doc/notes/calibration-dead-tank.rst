Calibration reported done on a dead tank
========================================

With DIV stuck (a tank that did not start, a stalled prescaler, no IBN) every
window reads 0, and vco_cal ended with done and band 0, exactly what a good
calibration to code 0 looks like. A part beyond the bank's reach also ended
done at 0 or 15 with nothing to tell it.

Fix: vco_cal has a ``fault`` output, set with done when any window read under
64 counts, or when the search ends at code 15 with a last count of 125 or more,
or at code 0 with one of 119 or less. The last window runs code 15 itself or
code 1, so a plain test of its side of 122 would flag every good code 0 or 15,
and the three counts of margin cover the one-count reading error and a step
of 1.25 to 1.65 counts. The logic bench checks it in every case, and the cal
bench prints it at every corner, where the row ``calibration_status`` holds it
clear.
