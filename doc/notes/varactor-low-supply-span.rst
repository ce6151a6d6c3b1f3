Varactor span short at ff_hot with a 1.08 V supply
==================================================

After calibration the chosen band must reach 2.40 GHz and 2.48 GHz from the
plan's worst landings, so we need some 60 MHz of tuning on each side of
f(0.6 V), less one band step on the lower side. The varactor pair sets this
span. The bank's fixed pair (xcfp, xcfn) sets where code 0 lands.

The crossings run (`make crossings`, extracted tank) missed at ff_hot_low,
which is ff at 85 C with bcs passives and a 1.08 V supply. The cal bench chose
band 9 there and read span_down_net_mhz 55.8 and f_lo_ghz 2.4042, against at
least 60 MHz and at most 2.40 GHz. In the last whole sign-off run on the
extracted tank the same bench read 65.6 MHz and 2.3945 GHz at ff_hot (1.32 V)
and span_up_mhz 66.6 and f_hi_ghz 2.4866 at ss_cold, so both sides were
already tight.

Cause
-----

At ff the replica's rppd is low, so VBV and with it the C-V step sit some
40 mV low (see the note on varactor bias tracking). At 0.6 V the band is then
already down the step and little tuning is left below it. The lower supply
took another 10 MHz off that lower span (65.6 MHz net at 1.32 V, 55.8 MHz at
1.08 V). We did not isolate the mechanism, since the cure is the same
either way.

Fix
---

The varactors xmv1 and xmv2 were widened from 14 to 17 fingers of 10 um
(140 um to 170 um, L 0.5 um, gates still contacted at both ends), which gives
about 21% more capacitance swing. The gate resistance falls from 0.8 Ohm to
0.7 Ohm, so the varactor Q stays near 90 at 2.44 GHz. The coupling caps xcv1
and xcv2 grew from 55 um to 60 um squares (4.5 pF to 5.4 pF), about 5.2x the
inverted varactor's 1.04 pF at tt. Note that the gate bias time constant with
the 5 kOhm rppd grows from about 27 ns to about 32 ns.

By hand, the wider pair adds about 0.055 pF across the tank at 0.6 V, so each
fixed cap went from 11.5 um to 10.7 um (0.40 pF to 0.34 pF for the pair). In a
scratch run of the tank bench's deck at tt with band 9 (extracted tank, VBV
fixed at 0.23 V), f(0.6 V) moved from 2.3744 GHz to 2.3738 GHz. With the
replica's VBV the codes still came out up to one lower at some corners (see
the runs below).

In the layout only the tables changed. The varactor rows are 17 fingers wide
and still centred under their caps, and the larger caps reach 65.5 um from the
axis, inside the bank's 73.3 um half width. The cell grew 4.2 um in height
(37,423 to 38,038 um2) and stays mirror symmetric about the axis, apart from
the bank drivers as before. The context of the layout fault patch did not
move.

Runs
----

Every figure below is from the extracted tank, with vco_tail and the
prescaler as schematics. The cal figures come from `signoff sim CONFIG cal
--corner X --samples 0 -j 1`, with crossings/crossings.toml for ff_hot_low and
signoff/vco.toml for the others. The first column repeats the runs quoted
above.

===========================  ==========  ==========
figure (limit)               before      170 um
===========================  ==========  ==========
ff_hot_low band              9           8
ff_hot_low span_down_net     55.8 MHz    72.2 MHz
ff_hot_low f_lo (<= 2.40)    2.4042 GHz  2.3878 GHz
ff_hot_low f_hi (>= 2.48)    2.5493 GHz  2.5818 GHz
ff_hot band                              9
ff_hot span_down_net         65.6 MHz    81.1 MHz
ff_hot span_up                           144.0 MHz
ff_hot f_lo (<= 2.40)        2.3945 GHz  2.3789 GHz
ff_hot f_hi (>= 2.48)                    2.5640 GHz
ss_cold band                             7
ss_cold span_up              66.6 MHz    83.3 MHz
ss_cold span_down_net                    135.7 MHz
ss_cold f_lo (<= 2.40)                   2.3243 GHz
ss_cold f_hi (>= 2.48)       2.4866 GHz  2.5033 GHz
===========================  ==========  ==========

Calibration finished (done 1) and the band tuned monotonically at all three
corners. The same bench at the other corners of signoff/vco.toml read the
following, so calibration now picks codes 6 to 9 over the corners, where it
picked 7 to 11 before.

===================  =========  =========  =========
figure               tt         ss_hot     ff_cold
===================  =========  =========  =========
band                 8          6          9
span_up (MHz)        111.1      97.1       134.5
span_down_net (MHz)  112.1      116.9      108.1
f_lo (GHz)           2.3479     2.3431     2.3519
f_hi (GHz)           2.5311     2.5171     2.5545
===================  =========  =========  =========

`signoff sim signoff/vco.toml amp startup --corner ss_hot,ff_hot` on the new
tank read the following.

==================  ========  ========  ===============  ===============
figure              ss_hot    ff_hot    ss_hot, 1.08 V   ff_hot, 1.08 V
==================  ========  ========  ===============  ===============
amp vpk_min (V)     0.512     0.583     0.512            0.548
amp stress_v (V)    1.106     1.335     1.106            1.097
startup t90 (ns)    10.0      8.0       10.0             8.7
==================  ========  ========  ===============  ===============

`signoff run signoff/vco_tank.toml -j 2` passed in full (DRC, LVS, the fault
and tank_amplitude, worst 0.582 V at ss_hot).
