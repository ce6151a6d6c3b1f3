Core and tank redrawn for low-frequency noise
=============================================

The core now uses long channels in both pairs, so that their flicker noise
falls, and the varactor pair is two fingers shorter, so that KVCO falls. The
fixed pair gave up most of its capacitance to the larger devices, and band 8
stays within 13 MHz of its old frequency. Sizes are W/L in um.

=========================  ======================  ======================
part                       before (8cd5137)        now (5210cf1)
=========================  ======================  ======================
NMOS pair (xmn1, xmn2)     48/0.13, 4 fingers      96/0.3, 4 fingers
PMOS pair (xmp1, xmp2)     92/0.13, 10 fingers     138/0.39, 10 fingers
PMOS coupling (xcc1, 2)    570 fF                  1.63 pF
PMOS gate bias (xrb1, 2)   20 kOhm                 10 kOhm
varactors (xmv1, xmv2)     170/0.5, 17 fingers     150/0.5, 15 fingers
varactor gate bias         5 kOhm                  5 kOhm
fixed pair (xcfp, xcfn)    343 fF                  20 fF
=========================  ======================  ======================

The finger counts did not change, so the extracted tank has as many MOS
instances as before and a cal run costs the same. ``signoff run
signoff/vco_tank.toml`` at 5210cf1 passes DRC, LVS, extraction, the layout
fault and the tank's own row, whose worst amplitude is now 0.509 V at ss_hot
against 0.546 V before (171 s of CPU).

Why these sizes
---------------

On the extracted tank of the proposal in ``phase-noise-contributions.rst``
(NMOS 72/0.2, PMOS 138/0.39, commit 3e9a470) the shorted-tank noise at 1 kHz
came 66% from the NMOS pair and 34% from the PMOS pair, and the bench's 1/f
line is drawn through that point. So we spent the remaining capacitance on
NMOS gate area. Going from L 0.2 to 0.3 at about the same W/L took the 1/f
corner from 3.0 to 2.3 MHz. The capacitance for it came from two varactor
fingers, which also bring KVCO down, since every bias path to the varactor
gates scales with its square.

Every row below is the pnoise bench at tt on the extracted tank
(``signoff sim signoff/vco.toml pnoise --corner tt --samples 0 --at vdd=1.2
--at iref_tol=1 --at iset=2``). The rows other than the first, second and
last were uncommitted edits of 3e9a470 made with ``layout/vco_tank.py`` and
the schematics together. K(VBP) is from ``tank_paths.py`` (below).

=========================================  ========  =====  =====  =======  =====  =========
NMOS, PMOS, Rb, Rv, varactor fingers,      L(1 MHz)  F      fc     f0       vpk    K(VBP)
fixed pair side                            (dBc/Hz)         (MHz)  (GHz)    (V)    (MHz/V)
=========================================  ========  =====  =====  =======  =====  =========
48/0.13, 92/0.13, 20k, 5k, 17, 10.7 um     -107.42   7.05   10.34  2.4339   0.781  83
72/0.2, 138/0.39, 10k, 5k, 17, 4.94 um     -111.29   6.93   3.03   2.4310   0.721  229
96/0.26, 138/0.39, 10k, 5k, 17, 4.94 um    -112.00   6.75   2.45   2.3644   0.688
72/0.3, 138/0.39, 10k, 5k, 17, 4.94 um     -111.95   6.66   2.50   2.3969   0.697
96/0.3, 138/0.39, 10k, 5k, 17, 4.94 um     -112.23   6.64   2.29   2.3476   0.678
72/0.3, 138/0.45, 10k, 5k, 17, 4.94 um     -112.27   6.67   2.24   2.3701   0.685
72/0.3, 92/0.39, 10k, 2.5k, 17, 3.5 um     -111.01   6.65   2.83   2.5231   0.699  180
96/0.3, 138/0.39, 3.3k, 2.5k, 15, 2.6 um   -111.57   6.88   2.31   2.4293   0.670  213
96/0.3, 138/0.39, 10k, 5k, 15, 2.6 um      -111.87   6.77   2.35   2.4212   0.690  213
=========================================  ========  =====  =====  =======  =====  =========

Several rows read better than the one we kept, but only with band 8 some 40
to 90 MHz low, which the 20 fF left in the fixed pair can't restore. The row
with 3.3 and 2.5 kOhm bias resistors failed the ISET 0 amplitude at ss_hot
(``iset0-amplitude-bias-resistors.rst``), which is why both resistors stay
where they were.

The tank's own low-frequency paths
----------------------------------

Each gate-bias resistor puts its own 4kTR on its gate below the corner with
its coupling cap, and each gate moves f by half of K, the sensitivity of f to
the bias that feeds both gates. So the pair adds (K/2)^2 (S1 + S2) / (2 fm^2)
at fm = 1 MHz. ``tank_paths.py`` takes a pnoise run folder of signoff sim and
measures both parts on its extracted tank in band 8 at 0.6 V. K comes from
three transients of the whole VCO with a source of 0, +5 and -5 mV in series
between vco_tail's VBP (or VBV) and the tank's pin, read from zero crossings
over 220 to 300 ns at 10 ps. S comes from a .noise at the operating point
with the output at each gate, keeping that gate's own resistor. The runs are
``python3 doc/notes/tank_paths.py RUN OUT``, with RUN the pnoise run folder
of the bench command above, at 8cd5137 for the first column and 5210cf1 for
the second.

=================================  ==============  ==============
figure (tt, extracted tank)        before          now
=================================  ==============  ==============
K(VBV)                             445.3 MHz/V     421.8 MHz/V
varactor gate resistor at 1 MHz    8.76 nV/rtHz    8.77 nV/rtHz
varactor gate resistors' path      -114.20 dBc/Hz  -114.66 dBc/Hz
K(VBP)                             82.8 MHz/V      212.9 MHz/V
PMOS gate resistor at 1 MHz        17.75 nV/rtHz   12.26 nV/rtHz
PMOS gate resistors' path          -122.68 dBc/Hz  -117.69 dBc/Hz
VBP's own noise at the PMOS gates  76.7 nV/rtHz    73.6 nV/rtHz
VBP's path                         -107.0 dBc/Hz   -99.1 dBc/Hz
=================================  ==============  ==============

VBP's own noise at the gates is the root of the difference of the squares
of the densities from every source and from the gate's resistor, and its
path is K^2 v^2 / (2 fm^2), both worked out from the printed figures.

Note that the long PMOS makes f follow the PMOS gates' common mode 2.6 times
as much as before. The PMOS gate voltage sets VS, since the tail fixes the
current, and the larger, longer devices' capacitance follows their
source-drain voltage. The PMOS gate resistors' path therefore rose although
the resistor was halved. More important, VBP's own noise from vco_tail
reaches the frequency through the same K. Unfiltered it now gives
-99.1 dBc/Hz at 1 MHz, so VBP needs a filter like VBV's. At 212.9 MHz/V,
VBP must carry at most 8.4 nV/rtHz at 1 MHz for -118 dBc/Hz.

The two resistor paths are not under the -121 dBc/Hz that we aimed for.
Lower resistors are quieter but load the tank, and at 3.3 and 2.5 kOhm the
ISET 0 amplitude failed. Larger ones only help once their corner with the
coupling cap lies well below 1 MHz, which would take microseconds to settle.
With the core's Leeson term, the tank alone sums to -109.35 dBc/Hz at 1 MHz
(-111.87, -114.66 and -117.69), against -106.49 before.

Figures before and after
------------------------

The runs are ``signoff sim signoff/vco.toml BENCH --samples 0`` with the
corner and at-points given, on the extracted tank. The after column is at
commit 5210cf1. The before column is our own run at 8cd5137 at tt, and
elsewhere the closing run of ``.ci/run`` at 7b079f4 (README), whose tank is
the same. CPU is user plus system time of each run on this machine, with
other runs sharing it.

============================================  ===================  ==========  ==========  ============
row and figure                                corner, at-points    before      now         CPU now (before)
============================================  ===================  ==========  ==========  ============
phase_noise, core's Leeson term               tt                   -107.42     -111.87     37 s (33 s)
amplitude, vpk_min                            tt                   0.694 V     0.625 V     81 s (77 s)
amplitude_iref_low, vpk_min                   ss_hot, IREF 0.95    0.482 V     0.459 V     79 s
device_stress, stress_v                       ff_cold              1.33 V      1.346 V     102 s
startup, t90                                  tt                   6.35 ns     6.32 ns     19 s (21 s)
startup, t90                                  ss_hot               10.0 ns     10.7 ns     20 s
amplitude_iset0, vpk_steady                   ss_hot, IREF 0.95    0.416 V     0.404 V     40 s
wake_up_iset0, t_wake                         ss_hot, IREF 0.95    61.2 ns     57.6 ns     (same run)
wake_up_iset0_cold, t_wake                    ss_cold, IREF 1.05   not known   42.0 ns     46 s
band_low_edge, f_lo                           tt                   2.3502 GHz  2.3634 GHz  486 s (513 s)
band_high_edge, f_hi                          tt                   2.5305 GHz  2.5157 GHz  (same run)
span_up                                       tt                   110.5 MHz   95.7 MHz    (same run)
span_down_net                                 tt                   109.8 MHz   96.6 MHz    (same run)
calibrates_tt, f_err                          tt                   20.8 MHz    5.2 MHz     (same run)
count_window, count_error                     tt                   0.08        0.69        (same run)
first_window_drift                            tt                   0.23 MHz    0.42 MHz    (same run)
band_high_edge_iref_high, f_hi                ss_cold, IREF 1.05   2.514 GHz   2.501 GHz   477 s
span_up_iref_high                             ss_cold, IREF 1.05   94 MHz      80.9 MHz    (same run)
first_window_drift                            ss_cold, IREF 1.05               0.68 MHz    (same run)
band_low_edge_ff_hot_low_supply, f_lo         ff_hot 1.08 V, 0.95  2.377 GHz   2.3897 GHz  471 s
span_down_net_ff_hot_low_supply               ff_hot 1.08 V, 0.95  83 MHz      70.3 MHz    (same run)
span_up_iset0, band 7                         ss_cold, IREF 1.05   91.98 MHz   83.5 MHz    328 s in 4
span_up_iset3, band 6                         ss_cold, IREF 1.05   96.26 MHz   82.7 MHz    (same runs)
span_down_net_iset0, band 8                   ff_hot 1.08 V, 0.95  79.62 MHz   63.2 MHz    312 s in 4
span_down_net_iset3, band 8                   ff_hot 1.08 V, 0.95  80.84 MHz   63.6 MHz    (same runs)
============================================  ===================  ==========  ==========  ============

The span rows' before figures are from ``span-bench.rst``. Every row holds. The largest losses of margin are the ISET 0 amplitude at
ss_hot (4 mV left), the span bench's tuning below f(0.6 V) at ff_hot with
1.08 V and IREF 5% low (3 MHz left), which the shorter varactor costs, and
the lowest frequency there (10 MHz left). The larger devices' capacitance follows the process
where the MIM did not, so the band that calibration lands spreads further
over the corners: band 7 at tt, 8 at ss_cold with IREF 5% high and 5 at
ff_hot with 1.08 V and IREF 5% low (ISET 2). The span rows that fix a band
for these corners were chosen on the old tank.
