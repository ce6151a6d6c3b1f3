Via arrays of the tank too dense for the kit's array rule
=========================================================

The first DRC of the drawn core and varactors (`signoff run` with only drc and
lvs, on a scratch configuration holding those two blocks) found about 1,500
errors of V2.b1, V3.b1 and V4.b1. The via arrays were drawn at the 0.22 um
single-via space of V2.b, but an array of more than 3 by 3 vias needs a wider
space in at least one direction. The stacks under the varactor gate strips and
at the TP and TN straps are such arrays.

Fix: layout/vco_tank.py draws every Via1 to Via4 array at 0.29 um, and the same
run then had no error of these rules.
