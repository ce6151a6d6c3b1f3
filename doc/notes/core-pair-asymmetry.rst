The core PMOS pair was not symmetric about TP and TN
====================================================

The PMOS finger order A + BBAA x 4 + BBA gave xmp1 (on TP) both row-end drain
stripes, 6 against 5, and 29.36 against 26.60 um2 of drain junction. LVS
compares W and L, not junction areas, so it passed. TP also carried the
bank's gate lines under its trunk and read 100.91 fF of wiring against
96.63 fF on TN, and neither pair had dummy gates at its row ends.

Fix: the rows are -AABB-BBAA- (NMOS) and -AABBBB-AAAABBBB-AAAABB- (PMOS),
where - is a dummy gate tied to the row's source net. Every drain stripe lies
between two fingers of one device and every stripe next to a row end or a
dummy is a source, so both devices own equal drain and source stripes, and
both rows stay common-centroid. Ten drain pairs at one pitch can't be
common-centroid, which the two inner PMOS dummies solve. The bank's gate lines
run on Metal4 between the TP and TN trunks, each unit switch is contacted at
its end near the axis, and the bias lines run on to the right edge. The
extracted TP and TN now read 98.96 and 98.93 fF (``signoff extract
signoff/vco_tank.toml vco_tank``), and the drain junctions 26.60 um2 on both.
