The wake-up envelope still crept at 300 ns
==========================================

The first whole sign-off with the pdown bench stopped at ss_hot with IREF 5%
low and ISET 3. The bench read its steady amplitude over 240 to 300 ns, and
its two halves read 0.5579 and 0.5591 V, 0.21% apart against the 0.2% that
the steady read allows (`.ci/run` at 6d86192). The envelope rose by 3.5, 1.9,
1.0 and 0.6 mV in successive 20 ns windows from 200 ns, so it settles with a
time constant of some 30 ns, the varactor gates' bias recovering from the
wake-up. The higher setting swings more and takes longest.

Fix: the run is 340 ns and the steady read takes 280 to 340 ns, 200 ns after
EN. The same case then reads 0.5599 and 0.5602 V in its halves (0.05%),
0.5595 V steady and a wake-up of 66.7 ns.
