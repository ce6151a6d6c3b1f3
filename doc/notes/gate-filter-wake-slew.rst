Wake-up with a large gate-line filter
=====================================

The first try at a quiet gate line put 2 MOhm of rhigh and a 9 pF PMOS
capacitor on GT, with L 1 um mirrors that add some 12 pF of gate. The DC
point showed GT 10 mV above the diode node. The mirrors' gate tunnelling
and the MOS capacitor's own tunnelling (about 5 nA together) flowed through
the resistor, and the capacitor's share alone took 4.5% off the tail
current. So the filter became 500 kOhm into MIM, and IREF is copied tenfold
into the diode that drives it, because 50 uA alone slews some 40 pF far too
slowly.

That version failed the pdown bench at tt and at ss_cold with "amplitude
still moves" at 280 to 340 ns. A transient with the internal nodes saved
showed GT still 40 mV above its final value 120 ns after EN at ss_cold. The
bypass switch of 8 um halves was too weak, since both of its sides sit
mid-rail. VBP then followed GT through a 5 pF filter cap and 10 kOhm, and was
still rising 260 ns after EN.

Fix: the bypass halves are 80 um each, and 8 pF of the filter cap is
precharged so that GT drops about 0.3 V at EN. The VBP filter cap is 2 pF,
and VBR lost its own 0.6 pF. The wake-up then reads 50.4 ns at tt and
72.6 ns at ss_cold (commit e2717b0), against 37.0 and 53.3 ns before.
