Varactor gate resistors drawn on top of each other
==================================================

The first LVS of the drawn core and varactors reported the gates GV1 and GV2
shorted, with one rppd and one varactor fewer than the schematic. Both xrv
resistors had been laid from the axis in the same direction, so they lay over
each other and joined the two gate nets through their heads.

Fix: the resistor on the TN side is laid rightward, mirrored, and both now run
from their head at the axis (VBV) out to their own varactor's gate strip. DRC
and LVS of the core and varactors then passed.
