Time steps and run lengths of the transient benches
===================================================

The amp, pdown, startup, supply and presc decks all ran with a 10 ps step.
Each gives ``tran`` no maximum step, so ngspice takes the print step as the
maximum (it is shorter than a fiftieth of the run), and every deck was held
at 10 ps. The envelope now takes each peak from a parabola through the
largest sample and its neighbours, so the amplitude reads hold at longer
steps, and we raised the step of each deck as far as its readings allow.

The tank benches (amp, pdown, startup) take 25 ps. At 30 ps the amp deck
cost the same CPU time as at 25 ps, because the truncation error then sets
the step. The supply deck takes 30 ps. The presc deck takes 20 ps and drops
its reltol of 1e-4 for ngspice's default of 1e-3. At 1e-4 a quarter of its
20 ps points were rejected, and the run cost 21.4 s against 12.4 s.

Some runs were also cut to what their readings need:

- amp runs one transient a band instead of one a band and control level.
  The control starts at 0.2 V and steps to 0.6 V at 130 ns and to 1.0 V at
  190 ns, and each level is read over its last 30 ns (100 to 130, 160 to 190
  and 220 to 250 ns). After a control step the envelope settles within some
  10 ns at tt, against some 100 ns after start-up. At ss_cold it still crept
  by 0.3% in band 15 over the 35 ns after the step to 1.0 V, so each level
  is held 60 ns. The stress is read inside the windows, since the bench's
  control steps are far sharper than any loop filter's.
- startup runs 120 ns instead of 200 ns. The final amplitude is read over
  the last tenth of the run, and a tank that never settles still reads the
  whole run (119 ns), over the 100 ns limit.
- supply averages over 30 DIV periods from 150 ns and ran on to 300 ns. The
  run now stops at 265 ns, since the last of those periods ends near 251 ns.
  The supply current still creeps up by some 0.2% over the 30 ns after
  150 ns, so the window was not moved earlier.
- pdown keeps its 340 ns. Its off current still falls from 0.038 to 0.030 uA
  over 60 to 80 ns, so EN was not moved earlier.

Runs
----

Every run is at tt, 1.2 V, with IREF at its nominal value and ISET 2::

    signoff sim signoff/vco.toml BENCH --corner tt --samples 0 --at vdd=1.2 \
        --at iref_tol=1 --at iset=2

with ``--at fin_ghz=2.0,2.5,3.0`` for presc. The 10 ps runs are at commit
df50565. The new runs are at 57da4d7 (startup and supply), 209c3bf (presc),
cd31d6a (pdown) and 3b5cc4d (amp). The step checks are the decks that signoff wrote
for the new runs, with only the ``tran`` step (and for presc the reltol)
changed, run by ``ngspice -b`` in a copy of the run folder. Every figure is
from the extracted tank with the schematic tail, rest switches and prescaler,
except presc, which is the prescaler schematic alone.

============================  ===========  ===========  ===========  =============
figure                        10 ps        new          check        new against
                              (before)                               10 ps
============================  ===========  ===========  ===========  =============
amp.vpk_min                   0.69318 V    0.69379 V    0.69333 V    +0.09%
amp.vpk_max                   0.87780 V    0.87742 V    0.87780 V    -0.04%
amp.vsd_tail_min              0.36690 V    0.36750 V    0.36690 V    +0.6 mV
amp.vsd_pmos_min              0.37683 V    0.37812 V    0.37802 V    +1.3 mV
amp.stress_v                  1.2144 V     1.2141 V     1.2145 V     -0.3 mV
pdown.idd_off_ua              0.033903 uA  0.033900 uA  0.033901 uA  -0.01%
pdown.t_wake_ns               37.273 ns    36.999 ns    37.383 ns    -0.27 ns
pdown.vpk_steady              0.69357 V    0.69406 V    0.69388 V    +0.07%
pdown.stress_v                1.2212 V     1.2223 V     1.2223 V     +1.1 mV
pdown.vsd_tail_v              0.41523 V    0.41513 V    0.41518 V    -0.1 mV
pdown.vsd_pmos_v              0.37815 V    0.37823 V    0.37818 V    +0.1 mV
startup.t90_ns                6.2944 ns    6.3485 ns    6.2944 ns    +0.05 ns
startup.vpk_final             0.72395 V    0.72381 V    0.72323 V    -0.02%
supply.i_ma                   2.4777 mA    2.4760 mA    2.4773 mA    -0.07%
presc.div_ratio, 2.0 GHz      7.9995       7.9996                    +0.0001
presc.div_ratio, 2.5 GHz      7.9995       7.9994                    -0.0001
presc.div_ratio, 3.0 GHz      7.9994       7.9993       7.9994       -0.0001
presc.presc_i_ma, 3.0 GHz     0.66993 mA   0.66935 mA   0.67024 mA   -0.09%
presc.cml_swing_v, 3.0 GHz    0.5829 V     0.5692 V     0.5826 V     -2.4%
============================  ===========  ===========  ===========  =============

The check column holds, for amp, the new one-run-a-band deck at 10 ps. For
pdown it holds the same deck at 20 ps, and for supply the 20 ps step over the
old 300 ns. For startup it holds the 10 ps run read as if it had stopped at
120 ns, and for presc the new deck at 10 ps with the default reltol.

Against the 10 ps runs, every amplitude holds within 0.1%, the headroom
within 1.3 mV, the stress within 1.1 mV, the wake-up and start-up within
0.3 ns and the supply current within 0.1%. The divide ratio holds to 1e-4,
and the prescaler current within 0.1% at each frequency (0.64755, 0.66063
and 0.66935 mA against 0.6472, 0.66119 and 0.66993 mA).

Only the CML swing moves further, by 1.4 to 2.4% (0.66841, 0.61633 and
0.56916 V at 2.0, 2.5 and 3.0 GHz). It is the largest less the smallest
sample of QP over 64 input cycles, and its peaks are short spikes that the
20 ps points catch less often. The same deck at 10 ps reads 0.5826 V. The
swing gates no row.

The new amp deck reads the tank after a control step, where the varactor
gates have settled. The old runs read each level 100 ns after start-up while
the gates still recovered, so their amplitudes at 0.6 and 1.0 V were some
0.1% lower (band 0 at 0.6 V, 0.85739 against 0.85829 V at 10 ps), and the
varactor's own stress in band 0 at 1.0 V read 1.1105 V against 1.0774 V. The
largest stress is the bank switch's in band 15 in both.

At ss_cold, 2.5 GHz, where the planted fault of presc_c2c misses clocks, the
new deck reads 7.9965 against 7.99649 with the old settings. With the fault
patched in, it reads no DIV edge at 2.5 and 3.0 GHz (164, the window's input
cycles), so the fault is still caught.

CPU time
--------

User plus system time of one run, from ``/usr/bin/time -v`` around the
commands above, on this machine:

=========  ===========  ===========
bench      10 ps        new
=========  ===========  ===========
amp        256.3 s      82.0 s
pdown      100.2 s      47.4 s
startup    65.4 s       22.7 s
supply     95.3 s       36.3 s
presc      25.5 s       13.6 s
=========  ===========  ===========

The presc time is a third of the three frequencies' run.

The saved time points confirm the maximum step. At tt the amp and pdown runs
take 25 ps at nearly every point. At ff_cold the truncation error holds the
amp run to some 18 ps, and one run there costs 149 s. The other corners cost
close to tt (amp 79 to 103 s, pdown 42 to 60 s, presc 11 to 16 s, startup 21
to 26 s).

The planted power-down fault is still caught: with the tail header left on,
pdown reads 14.94 uA off at tt against the 1 uA limit.

Rows of the tail settings
-------------------------

The tail's headroom of every setting is now read by the amp bench at
ss_cold, where it binds in band 0, and code 3 takes IREF 5% high, since VBP
and so VS rise with IREF. The wake-up of codes 0, 1 and 3 also has rows at
ss_cold, where the gate line slews slowest. There code 0 read 51.648 ns with
IREF 5% high and 49.749 ns with IREF 5% low, so all three rows take the high
end. The runs are ``signoff sim signoff/vco.toml BENCH --corner ss_cold
--samples 0 --at vdd=1.08 --at iset=N --at iref_tol=T``, for pdown at 57da4d7
and cd31d6a (whose pdown decks are equal) and for amp at 3b5cc4d:

====================  =============================  ==========
row                   at                             figure
====================  =============================  ==========
tail_headroom_iset0   ISET 0, IREF nominal           0.23968 V
tail_headroom_iset1   ISET 1, IREF nominal           0.22289 V
tail_headroom_iset3   ISET 3, IREF 5% high           0.17281 V
wake_up_iset0_cold    ISET 0, IREF 5% high           51.648 ns
wake_up_iset1_cold    ISET 1, IREF 5% high           52.599 ns
wake_up_iset3_cold    ISET 3, IREF 5% high           55.948 ns
====================  =============================  ==========
