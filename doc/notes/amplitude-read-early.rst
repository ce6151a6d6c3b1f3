Amplitude read while the varactor gates recover
===============================================

The amp and tank benches read the amplitude at 45 to 60 ns after the kick.
The tank's common mode moves as it starts, the 5.4 pF coupling caps carry
that step onto the varactor gates, and the gates return through 5 kOhm over
some 100 ns, so the varactors' loss and capacitance were still moving. A
400 ns run at ss_hot settled at 0.505 V where the row had read 0.512 V, and
in band 0 at 0.2 V the envelope rose from 0.679 V at 45 ns to 0.682 V at
200 ns.

Fix: both benches read from 100 to 130 ns, where the envelope has settled,
and amp refuses a window whose two halves differ by more than 0.2%. The
startup bench takes its final amplitude over 180 to 200 ns, where it is the
same steady value.
