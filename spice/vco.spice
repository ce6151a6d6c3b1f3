* vco: tank, tail, rest switches, coil and prescaler

.subckt vco VDD VSS IREF EN ISET0 ISET1 VCTRL B0 B1 B2 B3 TP TN DIV
xtail IREF EN ISET0 ISET1 VS IBN VBP VBV VDDT VDD VSS vco_tail
xtank TP TN VS VBP VBV VCTRL B0 B1 B2 B3 VDDT VSS vco_tank
xrest TP TN EN VDD VSS vco_rest
xcoil TP TN VSS coil
xpresc TP TN DIV IBN EN VDD VSS presc
.ends vco
