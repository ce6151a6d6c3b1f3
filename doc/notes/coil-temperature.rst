The coil did not get hotter
===========================

coil/coil.py gave the coil one series resistance at every corner. The kit's
own model of its aluminium wiring (Rparasitic in resistors_mod.lib) has
TC1 = 3.53e-3/K, so a TopMetal2 coil loses Q as it heats. At 2.44 GHz the
turns run 1.6 skin depths thick, and only about 70% of a change of
resistivity reaches their AC resistance (d ln R / d ln rho = 0.70), so the
series resistors now carry tc1 = 2.50e-3/K (turns, underpass strips and vias
weighted by their share). Rs of a half is 1.675, 2.012 and 2.304 Ohm at -40,
27 and 85 C, and Q falls from 10.0 to 8.96 at 85 C. Rsub and Cox keep their
27 C fit.

With this coil, IREF following rppd (about 10% less current at ss_hot, where
rppd is at its high-resistance corner) and IREF 5% low, the amp bench read
0.427 V in band 15 at 0.2 V at ss_hot with 20 tail units, and 0.439 V at 1.0 V
with 23, against 0.512 V before: 7 to 10% of margin on the amplitude row.

Fix: the tail mirror has 25 units instead of 20, 1.25 mA at tt. At ss_hot
with IREF 5% low band 15 then reads 0.542 V at 0.2 V and 0.516 V at 0.6 V.
The largest device stress at ff_cold stays 1.34 V (the off bank switch), the
tail keeps 0.21 V of V_SD at ss_cold in band 0, and the supply current at tt
rises by about 0.25 mA.
