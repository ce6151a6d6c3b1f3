Tank capacitance rises with the swing
=====================================

A model whose capacitance was taken at one amplitude, code 8's 0.67 V, ran
0.8% high in band 0 and 0.25% low in band 15 against the transistors at tt,
with a straight trend across the codes. The bank's small-signal steps were
right (code 15 against code 0 differs by 411.2 fF in the AC run and 412.1 fF
driven at 0.68 V). The difference was the swing itself. Driven runs at code 8
read 1147.2, 1153.2 and 1159.6 fF at 0.60, 0.68 and 0.76 V, about 78 fF/V,
and band 0 oscillates at 0.77 V while band 15 does at 0.62 V.

Fix: the model's capacitance has a term c_swing v^2, which adds
c_swing A^2 / 4 to the first harmonic at amplitude A. It is fitted from the
two drive amplitudes of the large-signal run. The worst band then agrees
within 0.18% (modelfit run, tt).
