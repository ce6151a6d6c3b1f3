Prescaler latches held balanced at small input
==============================================

The first presc_cml2 had 1.5 kOhm loads, so the latch pairs had a gm R of only
about 1.1. With 0.1 V peak a side at the input the latches stayed at their
balanced point and the divider did not toggle (schematic, tt, scratch runs).

Fix: the loads were raised to 3.4 kOhm and the tails cut to 67 uA, which gives
gm R of 1.7 at balance.
