LVS of the drawn bank refuses the schematic's wire loads
========================================================

The first LVS of the drawn vco_bank alone (`signoff run` with only drc and lvs,
on a scratch configuration of kind analog holding vco_bank) failed before any
matching: "the schematic holds ideal elements, which can't be drawn: xwfp,
xwfn, xwcm, xu0/xwa, xu0/xwb and 28 more". These are the cparasitic wire loads
that the schematic carries while the bank is not drawn. LVS treats them as
ideal capacitors with no drawn counterpart.

Fix: the drawn bank was checked against spice/vco_bank.spice with its
cparasitic lines left out, and the same run then matched 104 devices and 8
ports. The loads then stayed in the netlist for the schematic benches, and
when vco_tank became the drawn leaf the cparasitic lines of vco_core,
vco_var and vco_bank went with it, so the tank's own LVS matches.
