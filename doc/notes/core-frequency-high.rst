Tank frequency far above plan at code 0
=======================================

The first tank run (ideal 3.5 nH coil, Q 10, schematic, tt) oscillated at
3.63 GHz in band 0 against the planned 2.64 GHz. The core, varactor and bank
off-state added only about 0.55 pF, where the plan assumed parasitics would
bring code 0 near 1.04 pF.

Fix: the varactor pair was doubled (200 um by 0.5 um each), which also gives
tuning margin for the corners, the core current was cut from 1.5 to 1.0 mA
because amplitude was 1.13 V, and a fixed 0.25 pF MIM across the tank was added
in vco_bank. With the generated coil model and a 33 fF bank unit, code 0 ran
at 2.66 GHz at 0.6 V, and calibration at tt now chooses code 9 (2.455 GHz).
