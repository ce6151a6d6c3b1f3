* vco_tank: core, varactors and bank

.subckt vco_tank TP TN VS VBP VBV VCTRL B0 B1 B2 B3 VDD VSS
xcore TP TN VS VBP VSS vco_core
xvar TP TN VCTRL VBV VSS vco_var
xbank TP TN B0 B1 B2 B3 VDD VSS vco_bank
.ends vco_tank
