cal bench stopped on repeated time points
=========================================

The first whole cal run at tt stopped after its 2.45 us calibration run, with
the measurement refusing cal.txt. The XSPICE bridges and d_cosim put events
on the same time point more than once, so ngspice's wrdata output held time
values that repeat, which the reader took as a broken file.

Fix: the reader accepts time that repeats, keeps the last sample of each time
point, and still refuses time that runs back. A test covers both. The run also
saves only its last 0.75 us, which cut the file from 82 MB.
