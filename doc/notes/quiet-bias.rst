A quiet bias for the tail, VBV and VBP
======================================

This design was built and run on the first tank but is not in the product.
On the redrawn core it failed the wake-up's settling at ss_cold, and
doc/notes/quiet-bias-not-adopted.rst gives the runs. The netlist is
spice/vco_tail.spice at commit 34799d0.

vco_tail used to hand the reference diode's noise straight to the tank. The
gate line (GT) was filtered at 6 MHz, above the 1 MHz offset, and VBV and VBP
were copies of GT through small mirrors into rppd. At tt, code 2, band 8 and
0.6 V the tail current carried 210 pA/rtHz at 1 MHz and VBV 68 nV/rtHz, which
put the bias alone near -95 dBc/Hz.

The block now filters GT, VBV and VBP at a few kHz to some 50 kHz, and a pulse
made from EN bypasses the three filters while the bias settles after power-up.

Design
------

The reference current is copied up tenfold before it reaches the filter. IREF
flows through the diode xmd, xmc copies it into the NMOS diode xnr, and xnb
sinks ten times that (500 uA) from the PMOS diode xmdb at DB. DB feeds GT
through 500 kOhm of rhigh (xrf). GT holds 16 pF of MIM to VDD (xcg), 8 pF of
MIM to GP (xcgp) and some 12 pF of mirror gates. We need the tenfold current
because 50 uA alone would take about 400 ns to slew that much capacitance. GP
rests at VDD while the block is off and drops to VSS with EN, so GT falls
about 0.3 V at once. That drop stays short of the V_SG at ff_hot.

Every mirror is now 40 um units at L 1 um in place of 10 um units at
L 0.25 um. The longer channels cut the tail's own flicker, which now leads
the tail current's noise. The tail keeps 22, 2, 1 and 4 units, and the VREF
mirror was trimmed to 242 um so that VBV stays within 2 mV of its old value.

VBV and VBP get their own filters at the tank's pins:

=====  ========================  ============================================
pin    filter                    notes
=====  ========================  ============================================
GT     500 kOhm, 24 pF + gates   about 9 kHz, GT sits 1 mV above DB
VBV    100 kOhm, 20 pF           plus the varactor gates' 11 pF, about 50 kHz
VBP    2 MOhm, 2 pF              plus the core's gate network, about 25 kHz
=====  ========================  ============================================

The VBV resistor is small because the varactor gates pass a DC current (see
vbv-filter-gate-current.rst).

The bypass pulse BYP is high from EN until node ED, charged from EN through
1.5 MOhm of rhigh into 290 fF, crosses an inverter's threshold. The pulse
lasts 402 ns at tt and 621 ns at ss_cold (from the release runs below). ED
follows EN rather than ENB, so a part whose EN is tied to the supply still
gets its pulse as the supply ramps up. BYP closes a transmission gate of
80 um halves across xrf and NMOS switches across the VBV and VBP resistors.
The two halves of the GT switch have the same width, so that their overlap
charges cancel at release. This matters because a step on GT reaches VBV
about three times larger through VREF.

Area
----

The new MIM comes to about 31,000 um2 (xcg 104 um, xcgp 73 um, xcvf 115.5 um
and xcpf 36.5 um squares), against 1,700 um2 removed. The mirrors hold some
2,000 um2 of PMOS gate and 200 um2 of NMOS gate, and the four rhigh resistors
are 1,390 um long at 0.5 um. The MIM can be placed above the mirrors and the
resistors. The copy of IREF adds 0.55 mA to the supply current while EN is
high.

Frequency sensitivities
-----------------------

K was measured at tt, band 8, 0.6 V, on the old netlist (commit 8cd5137)
with a source of +5 and -5 mV in series between a vco_tail output and the
drawn tank, and f read from zero crossings over 220 to 250 ns at a 30 ps
step. The figures below are scaled by 1.017, which is the bench's correction
for the trapezoidal rule at that step.

=========  ==============  ===========================================
node       K               notes
=========  ==============  ===========================================
VBV        +453 MHz/V      the tail current moved by 0.02 mA/V
VBP        +93.9 MHz/V     of which +9.8 MHz/V through the tail current
                           (-0.171 mA/V), so +84.0 MHz/V direct
tail       -57 MHz/mA      from the ISET table
=========  ==============  ===========================================

Noise densities and terms
-------------------------

The densities come from a .noise of vco_tail loaded as in the pnoise bench's
noise deck (extracted tank shorted by a noiseless 1 Ohm, band 8, 0.6 V, tt,
code 2). A 0 V source in series with VS, read through a unit CCVS, gives the
tail current. Only vco_tail's devices and the IREF source's rppd are summed
here. The tank's own resistors also appear at these nodes, but the pnoise
bench counts them. Each term is K^2 S / (2 fm^2) at 1 MHz. The last row is a
.noise of the sum K_VBV v(VBV) + K_I i(VS) + K_VBP,direct v(VBP), built from
linear controlled sources, so every source adds with its own signs.

==========================  ==============  ===============  ============  ============
path at 1 MHz               before          after            before        after
                            density         density          (dBc/Hz)      (dBc/Hz)
==========================  ==============  ===============  ============  ============
VBV at the tank's pin       68.4 nV/rtHz    2.06 nV/rtHz     -93.2         -123.6
tail current at VS          210 pA/rtHz     21.8 pA/rtHz     -101.4        -121.1
VBP at the tank's pin       77.0 nV/rtHz    4.23 nV/rtHz     -105.8        -131.0
sum with signs                                               -95.1         -120.1
==========================  ==============  ===============  ============  ============

After the change the tail current is led by the tail's own flicker (xmt0,
17.8 pA/rtHz), then xrf's thermal noise (9.3 pA/rtHz). VBV is led by xrvf
(1.9 nV/rtHz) and VBP by xrpf (4.1 nV/rtHz). IREF's rppd adds 0.2 pA/rtHz.
At 10 kHz the densities are 279 nV/rtHz (VBV), 844 pA/rtHz (tail) and
279 nV/rtHz (VBP), so the filters act only above their corners.

The operating point is close to the old one. The tail carries 1.2050 mA
(1.2052 before), VBV is 0.2419 V (0.2440) and VBP 0.2696 V (0.2661).

Release of the bypass
---------------------

A transient of band 8 at 0.6 V from power-up (supply and IREF ramped over
20 ns, EN tied to the supply, extracted tank, 30 ps step) reads f over
100 ns windows. VBV has settled into its filter before BYP falls. At release
VBV steps by -0.5 mV (tt) and VBP by -1.4 mV. Afterwards the varactor gates'
current pulls VBV down by 0.7 mV/us at tt and 2.3 mV/us at ss_cold, with a
time constant of 3.1 us. f moves -0.26 MHz over the first microsecond after
release at tt and -0.84 MHz at ss_cold. The cal bench's first count window
(code 8, 325 to 725 ns) lies inside the pulse at ss_cold and across the
release at tt.

Rows rerun on the final netlist
-------------------------------

Runs at commit e2717b0, extracted tank, with
``signoff sim signoff/vco.toml BENCH --corner CORNER --samples 0 --at vdd=1.2
--at iref_tol=1 --at iset=2`` unless the table names another setting. The
figures before come from the closing run of .ci/run at 7b079f4, whose
netlists are those of 8cd5137, except where the table names a rerun.

=====================================  ========  ===========  ==========
figure                                 corner    before       after
=====================================  ========  ===========  ==========
first_window_drift_mhz                 tt        0.231        0.079
first_window_drift_mhz                 ss_cold   0.396        0.397
span_up_mhz                            tt        110.54       111.12
span_up_mhz                            ss_cold   100.53       93.94
span_down_net_mhz                      tt        109.81       109.51
span_down_net_mhz                      ss_cold   120.87       119.46
f_lo_ghz                               tt        2.3502       2.3505
f_hi_ghz                               tt        2.5305       2.5311
f_lo_ghz                               ss_cold   2.3391       2.3405
f_hi_ghz                               ss_cold   2.5205       2.5139
t_wake_ns                              tt        37.0         50.4
t_wake_ns (rerun at 8cd5137)           ss_cold   53.3         72.6
t_wake_ns, ISET 0, IREF 5% high        ss_cold   51.6         71.8
t_wake_ns, ISET 1, IREF 5% high        ss_cold   52.6         71.4
t_wake_ns, ISET 3, IREF 5% high        ss_cold   55.9         70.9
idd_off_ua                             tt        0.034        0.133
t_wake_ns                              ss_hot    63.5         69.7
t_wake_ns, ISET 3, IREF 5% low         ss_hot    67.1         71.2
amp vpk_min (V)                        tt        0.694        0.685
amp vpk_min (V)                        ss_cold   0.678        0.728
amp stress_v (V)                       tt        1.214        1.213
amp stress_v (V)                       ss_cold   1.137        1.216
supply i_ma                            tt        2.476        3.028
startup t90_ns                         tt        6.35         6.36
=====================================  ========  ===========  ==========

The bottom-plate loads of xcg and xcgp were added afterwards (commit
fd7be2f). The pdown bench at ss_cold then read the same 72.6 ns and
0.742 V.

The span above f(0.6 V) loses 6.6 MHz at ss_cold. A control step pushes
charge from the varactors into VBV, which now holds it in its 31 pF for
microseconds rather than some 30 ns, so part of each step is taken back.
