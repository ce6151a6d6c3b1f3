calmodel at 10 ps with trtol 7
==============================

The calmodel bench characterises the extracted tank (an .ac run and two
large-signal runs) and then runs the Verilog-A tank with the logic in
d_cosim for 2.58 us. The logic's bridges made ngspice lower trtol to 1 for the
whole circuit, and the model deck ran at 5 ps. That deck took some 30 s of
the bench's 77 s (518,000 points), 19 s of it system time.

The deck now sets ``xtrtol=7`` before the transient, which restores the
default trtol, and runs at 10 ps. Every tank frequency it reads is corrected
for the trapezoidal rule at the run's own steps (``measure.tank_frequency``),
as the cal bench does. The deck then takes 8.6 s (259,500 points with no
point rejected), in hand runs (``ngspice -b``) of the model deck that the
bench wrote at commit 678f4a6, with its step and trtol edited. At 20 ps it would take 6 s, but
ngspice rejects a few points there after the logic has moved on, and the
Icarus shim stops the bench (see calmodel-time-reversal.rst).

The runs are ``signoff sim signoff/vco.toml calmodel --corner tt --samples 0
--at vdd=1.2 --at iref_tol=1 --at iset=2``, the first at commit 678f4a6 and
the others with ``--at step_ps=10`` and ``--at step_ps=5`` at commit 9b623f7.
The 2.5 ps column is the deck of the 5 ps run by hand with its step halved.
All are the model fitted to the extracted tank at tt.

====================  =============  ==============  =============  ===============
figure                5 ps, trtol 1  10 ps, trtol 7  5 ps, trtol 7  2.5 ps, trtol 7
====================  =============  ==============  =============  ===============
settle_us             2.17007 us     2.17008 us      2.17007 us     2.17007 us
calibrated band       8              7               8              8
f(0.6 V), calibrated  2.43089 GHz    2.45795 GHz     2.43089 GHz    2.43005 GHz
first window, code 8  2.43089 GHz    2.43047 GHz     2.43089 GHz    2.43005 GHz
reset code 0          2.67949 GHz    2.67845 GHz     2.67949 GHz    2.67774 GHz
CPU time              77.4 s         76.1 s          94.6 s
====================  =============  ==============  =============  ===============

The first column's frequencies are corrected here as well, from its saved
waveform. settle_us holds within 0.01 ns. The 10 ps run lands band 7 where
the 5 ps run lands band 8, because band 8 sits at 121.5 counts and the
simulated tank at 10 ps runs 3.5 MHz slower than at 5 ps. The tuning
figures then belong to another band. Like with like, the first count window
(code 8) agrees within 0.42 MHz. The modelfit bench's model reads band 7 at
0.6 V as 2.45835 GHz at 5 ps, 0.40 MHz from the calibrated band 7 here.

The reset code (band 0, 2.68 GHz) differs by 1.04 MHz between 10 and 5 ps,
just over the 1 MHz this comparison allows, and by 1.75 MHz between 5 and
2.5 ps, so the difference does not shrink with the step. The model's
amplitude in band 0 moves with the step (0.8874, 0.8796, 0.8760 and 0.8731 V
at 2.5, 5, 10 and 20 ps) and its swing capacitance moves the frequency with
it. The modelfit bench's model deck, which has no XSPICE device, reads the
same band 0 frequencies at 5, 10 and 20 ps (2.67949, 2.67844 and
2.67870 GHz), so the spread comes from the model and coil at their highest
frequency, not from the co-simulation. No row reads it.

The CPU times above were taken at different loads of the machine. The 5 ps
run with trtol 7 took 94.6 s next to the 10 ps run's 76.1 s, and the hand
runs of the model deck alone took 31.0 s (5 ps, trtol 1), 29.3 s (5 ps,
trtol 7) and 8.6 s (10 ps, trtol 7). The characterisation, about 57 s, is
now most of the bench.

Most of the .ac run's 11 s goes to its 17 operating points, each of which
fails plain Newton and takes some 700 iterations of gmin stepping. A trial
with ``.option gminsteps=0`` (source stepping) took 3 s at tt and gave the
same admittances within 2e-6, but at ss_cold source stepping failed, ngspice
went on without an error, and the admittances came out 33% off. The .ac run
keeps gmin stepping.
