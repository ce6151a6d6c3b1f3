Bank strap leaves a TopMetal1 notch at the 20 um MIM
====================================================

The first DRC of the drawn vco_bank (`signoff run` with only drc and lvs, on a
scratch configuration of vco_bank alone) found one TM1.b error (space or notch
under 1.64 um) at the VMID decoupling cap, and four V2.c1 errors (Metal2 endcap
enclosure of Via2) where the OFF risers of the drivers meet their lines.

The cap's strap to VSS was drawn from 0.15 um inside the MIM edge, which is
where the kit's cmim puts the TopMetal1 plate of the 6.6 um unit. The 20 um
cmim draws its plate 0.55 um inside (the 9.1 um one 0.14 um), so the strap and
the plate left a 0.4 um notch between them. The OFF risers ended exactly at the
Via2 they land on.

Fix: every strap onto a MIM's top plate starts 1 um inside the plate, whatever
the MIM's size, and the risers run 0.2 um past their Via2. The same run then
had no error.
