Bank switch nodes carry four times their estimated load
=======================================================

The schematic gives each switch node of a bank unit (SA, SB) a wire load of
2 fF to VSS. The drawn vco_bank, extracted alone (`signoff extract` on a
scratch configuration of vco_bank, capacitance only), gives about 8 fF on each
of them. For xu0/SA the parts are as follows.

=====================================  ==========
to                                     fF
=====================================  ==========
VSS (bottom plate, line, dummies)      2.9
TP (own top plate strap)               1.2
bottom plates of neighbouring units    2.2
SB of the same unit (switch stripes)   1.2
gate lines                             0.6
=====================================  ==========

Most of it belongs to the MIM's bottom plate, which the kit's cap_cmim leaves
out, and to the 0.35 um gaps between the switch's Metal1 stripes. The line to
the pull resistor at the array's edge adds little, and narrowing it from 0.5
to 0.3 um took off only 0.24 fF.

An off unit's capacitance is its MIM in series with this node, so a larger
load raises the bank's capacitance at code 0. The pull resistors partly make up
for it. Seen from the switch node at 2.44 GHz with its far end grounded (an
ngspice AC run of the model alone at tt), the former rppd of 0.5 x 192 um
loads the node with 9.2 fF of body capacitance and the rhigh of 0.5 x 30 um
with 1.5 fF. The drawn node therefore carries about as much as the schematic
did with the rppd.

The 2 fF estimate went when vco_tank became the drawn leaf. The extracted
tank carries the real load, and every bench now reads the bands from it.
