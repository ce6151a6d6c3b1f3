pnoise carrier run at 30 ps
===========================

The pnoise bench reads its carrier and amplitude from a transient of the whole
VCO in band 8 at 0.6 V (extracted tank), and the rest of the bench is a
.noise and an .ac run that take about a second. The transient took 95 s of
its 97 s. It ran 300 ns at 10 ps and read 260 to 300 ns, uncorrected, so its
carrier was 4.7 MHz slow.

It now runs 250 ns at 30 ps and reads 220 to 250 ns, corrected for the
trapezoidal rule at the run's own steps (``measure.tank_frequency``). At
30 ps the rule reads the tank 1.8% slow, and the correction restores it. The
carrier still drifts up by about 0.05 MHz every 10 ns at 220 ns, as the
varactor bias recovers from the start-up, so the earlier window reads some
0.3 MHz below the old one.

The runs are ``signoff sim signoff/vco.toml pnoise --corner tt --samples 0
--at vdd=1.2 --at iref_tol=1 --at iset=N`` with ``--at step_ps=15`` for the
half-step runs. The first column is at commit 678f4a6 and the others at
commit c9497b1. All are on the extracted tank at tt.

====================  ===============  ===============  ===============  ===============  ===============
figure                10 ps, ISET 2    30 ps, ISET 2    15 ps, ISET 2    30 ps, ISET 0    15 ps, ISET 0
====================  ===============  ===============  ===============  ===============  ===============
phase noise, 1 MHz    -107.45 dBc      -107.38 dBc      -107.41 dBc      -107.35 dBc      -107.37 dBc
carrier               2.4288 GHz       2.4339 GHz       2.4337 GHz       2.4420 GHz       2.4414 GHz
amplitude (peak)      0.7808 V         0.7777 V         0.7800 V         0.7217 V         0.7233 V
noise factor          7.031            7.050            7.049            6.690            6.687
coil Q                9.980            9.989            9.989            10.004           10.002
CPU time              96.7 s           39.2 s           69.9 s           40.8 s           69.6 s
====================  ===============  ===============  ===============  ===============  ===============

Against the half-step runs the carrier holds within 0.6 MHz and the phase
noise within 0.03 dB. Against the old run the phase noise moved by 0.07 dB,
mostly through the carrier, which is now corrected (4.7 MHz) and read 40 ns
earlier. The amplitude reads 0.3% lower at 30 ps, which is 0.03 dB of
carrier power. Runs by hand (``ngspice -b``) of the carrier deck that the
bench wrote at commit 678f4a6, saved from 0 and run to 300 ns at 10, 15, 20
and 30 ps, read the corrected carrier over 220 to 250 ns as 2433.25, 2433.69, 2433.72
and 2433.92 MHz, and over 260 to 300 ns 0.26 MHz higher in each.
