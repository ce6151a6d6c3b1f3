The tank's own row ran on ideal bias
====================================

benches/tank.sp fed the drawn tank from an ideal 1 mA source and fixed VBP
and VBV (0.25 and 0.23 V) at every corner, which stood in for vco_tail. It
read 0.582 V at ss_hot where the whole circuit read 0.512 V.

Fix: the deck includes vco_tail's netlist and feeds IREF as the other benches
do, from 0.6 V across rppd, with the prescaler's bias current drawn from IBN.
