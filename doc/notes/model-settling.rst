Large-signal readings of the tank before it settled
===================================================

The first large-signal run started the sine drive from the tank's operating
point. The drive's common node floats, so the tank's common mode dropped from
0.50 to 0.39 V within a nanosecond, and the 5.4 pF coupling caps carried that
step onto the varactor gates. The gates recovered through their 5 kOhm with a
time constant of 30 to 40 ns. At code 8 and 0.6 V the capacitance read
1165 fF after 55 ns and was still falling, against 1154 fF after 300 ns.

Fix: a 5 ns run first finds the common mode under drive, and the main run
starts from an operating point with the drive's common node held there
(``.ic``). The same reading is then within 0.2% after 15 ns. Each control
level dwells 20 ns and is read over its last 12 cycles.
