* vco: tank, tail, coil and prescaler

.subckt vco VDD VSS IREF VCTRL B0 B1 B2 B3 TP TN DIV
xtail IREF VS IBN VBP VBV VDD VSS vco_tail
xtank TP TN VS VBP VBV VCTRL B0 B1 B2 B3 VDD VSS vco_tank
xcoil TP TN VSS coil
xpresc TP TN DIV IBN VDD VSS presc
.ends vco
