The core's flicker noise sets the phase-noise estimate
======================================================

The pnoise bench reads -107.45 dBc/Hz at 1 MHz at tt, where the stretch goal is
-110 dBc/Hz (`signoff sim signoff/vco.toml pnoise --corner tt --samples 0 --at
vdd=1.2 --at iref_tol=1 --out build/exp/noise/base`, extracted tank). It prints
a noise factor of 7.04, a 1/f corner of 10.35 MHz, a coil Q of 9.98 and
0.782 V in band 8 at 0.6 V. The corner alone costs 10.5 dB in Leeson's formula
and the noise factor 8.5 dB, so the corner is where we looked first.

Contributions
-------------

We reran that run's noise.sp with the whole noise1 plot written out and
summed every device's onoise vector by group. Magic writes one device a
finger, so the fingers were grouped by their nodes and sizes in the run's
cells.spice. The shares are of the noise power across the shorted tank.

=============================  =====  =====  ========================
group                          1 kHz  1 MHz  carrier (2.51 GHz point)
=============================  =====  =====  ========================
core PMOS pair                 72.1%  14.8%  45.6%
core NMOS pair                 27.5%  5.9%   28.7%
PMOS gate-bias resistors       0.4%   79.3%  0.3%
varactors                                    23.2%
bank, varactor gate resistors                2.3%
=============================  =====  =====  ========================

At 1 kHz the noise is all flicker of the two pairs, so the 1/f corner falls
only with their gate area and gm. The noise factor less one (6.04) splits as
2.75 from the PMOS pair, 1.73 from the NMOS pair and 1.40 from the varactors.
The pairs' share is mostly channel noise, which grows with their small-signal
gm. At the operating point the tank's net negative conductance is 3.2 times
the coil's loss at tt. The varactors' part is their channel loss, which the
bench counts as noise because it refers everything to the coil alone.

At 1 MHz the gate-bias resistors (xrb1 and xrb2, 20 kOhm) lead. Below the
coupling corner each PMOS gate sees the resistor's whole 4kTR, which the PMOS
gm puts onto the tank. The estimate does not see this, because its 1/f line is
drawn through the 1 kHz point. If the term fc/df is replaced by the measured
S(1 MHz)/S_white (53.4 on the extracted tank), the estimate reads
-100.6 dBc/Hz. Noise below the coupling corner is upconverted as flicker noise
is, so we give this second figure beside the bench's.

Schematic experiments
---------------------

The figures below come from scratch copies of the bench's noise, carrier and
coil decks run on the schematic vco_tank (vco_tank, vco_core, vco_var and
vco_bank), with the tail and prescaler as in the bench. They were run in
build/exp/noise as `python3 tools/sweep.py full16.json tt` and its sibling
files, which call `tools/pn.py` for each variant. The schematic baseline reads
-107.14 dBc/Hz, F 7.47, corner 10.0 MHz and 0.792 V at 2.4927 GHz. That is
0.3 dB worse than the extracted tank, which runs 62 MHz lower with its wiring.
Every variant keeps the core's current. The fixed pair xcfp and xcfn (10.7 um
squares, 343 fF across the tank) was cut to return band 8 to within 20 MHz of
the baseline's 2.4927 GHz, and the column "taken" gives what was cut from it.
Sizes are W/L in um. The amplitude at ss_hot is the amp deck's lowest of bands
0 and 15 at 0.2, 0.6 and 1.0 V with IREF 5% low
(`python3 tools/deck.py NAME amp ss_hot CORE BANK 0.95`), and an empty cell
was not run.

============================  =====  ====  =====  ======  ======  ========  ========  ==========
PMOS, Cc, NMOS, Rb            taken  F     fc     vpk tt  f0 tt   L(1M)     measured  vpk ss_hot
                              (fF)         (MHz)  (V)     (GHz)   (dBc/Hz)  (dBc/Hz)  (V)
============================  =====  ====  =====  ======  ======  ========  ========  ==========
92/0.13, 570f, 48/0.13, 20k   0      7.47  10.0   0.792   2.4927  -107.14   -100.34   0.488
92/0.39, 1.09p, 48/0.13, 20k  111    6.70  4.25   0.751   2.4910  -110.37   -103.89
92/0.39, 1.09p, 72/0.2, 20k   158    6.82  3.27   0.729   2.4848  -110.96   -103.78   0.419
92/0.39, 1.09p, 96/0.26, 20k  216    6.85  2.67   0.708   2.4747  -111.40   -103.68
92/0.39, 1.09p, 96/0.26, 10k  232    6.92  2.66   0.708   2.4918  -111.29   -105.71   0.429
92/0.39, 1.09p, 96/0.26, 5k   215    6.89  2.64   0.700   2.4772  -111.30   -107.45
92/0.5, 1.35p, 96/0.26, 20k   262    7.02  2.18   0.695   2.4744  -111.74   -104.44   0.398
138/0.39, 1.63p, 72/0.2, 10k  270    7.47  2.87   0.735   2.4921  -111.04   -104.81   0.470
============================  =====  ====  =====  ======  ======  ========  ========  ==========

A longer PMOS channel does most of the work, because it cuts the PMOS gm and
adds gate area at once. Three times the length takes the PMOS flicker at 1 kHz
down some sixfold. Once the PMOS is long, the NMOS flicker leads at 1 kHz and
its area pays too. Any lower gm also costs amplitude, more at ss_hot than at
tt. We did not isolate why. The tank nodes already swing from ground to near
VS, so we suspect the longer devices' higher saturation voltage. The longest
PMOS (0.5 um) gives the best estimate but takes the ss_hot amplitude under
0.4 V. A wider PMOS keeps more of the amplitude at the same length and costs
noise factor instead. A larger coupling capacitor gives back part of the PMOS
gate swing that the larger gate takes (0.25 dB and 26 mV at tt, against keeping
570 fF with the 96 um NMOS row and 10 kOhm).

The gate-bias resistor barely moves the bench's figure, since its load on the
tank is 2R against the coil's 583 Ohm, but it sets the measured figure. Halving
it to 10 kOhm costs 0.03 dB and gains 2.1 dB there, and 5 kOhm costs 0.1 dB
and gains 3.8 dB (both against the 20 kOhm row with the same fixed pair). A
larger resistor does not help at 1 MHz unless its corner with the coupling
capacitor lies well below 1 MHz, which takes some megaohms.

Every variant that we ran through the startup deck at ss_hot (band 15) settled
within 15 ns of the kick, against 9.3 ns for the baseline. The tank's net
negative conductance at the operating point, against the coil's loss, stays at
1.9 or more at ss_hot for every row (2.4 for the baseline).

Proposal
--------

We propose the last row: PMOS pair 138 um by 0.39 um in 14 fingers, coupling
capacitors of 33 um squares (1.63 pF), NMOS pair 72 um by 0.2 um in 6 fingers,
gate-bias resistors of 10 kOhm (rppd 0.5 by 19 um), and the fixed pair cut to
4.94 um squares. On the schematic it reads -111.04 dBc/Hz at tt (F 7.47, corner
2.87 MHz, 0.735 V at 2.4921 GHz), or -104.81 dBc/Hz with the measured noise at
1 MHz, and 0.470 V at ss_hot with IREF 5% low against 0.488 V for the baseline.
The amp deck at ff_cold gives a largest device voltage of 1.339 V against
1.336 V (the bank switch in both).
With the baseline's offset the extracted tank would read about -111.4 dBc/Hz.
The 96 um NMOS row reads 0.25 dB lower but leaves only 0.429 V at ss_hot.

Note that the larger devices take 270 fF of the fixed pair's 343 fF, so the
redrawn tank's extra wiring must stay within the rest. Their capacitance also
tracks the corners differently from the MIM it replaces. Band 8 at 0.6 V then
reads 2.4951 GHz at ss_hot and 2.4745 GHz at ff_hot, against 2.4504 and
2.5172 GHz for the baseline, so the codes that calibration picks move closer
together. The drawn vco_tank has to be redrawn for this change, and the bench's
figures on the extracted tank, the cal bench's spans and the amp row are still
to be run.
