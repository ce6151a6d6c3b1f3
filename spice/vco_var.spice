* vco_var: inversion-mode pmos varactor pair, gates AC coupled at VBV

.subckt vco_var TP TN VCTRL VBV

* varactors, source, drain and well at VCTRL
* 1.25 pF inverted, 0.38 pF depleted with the gate near 0.2 V (6.2 fF/um at L 0.5).
* Sized for 280 MHz over 0.2 to 1.0 V, so corners keep the 185 MHz needed
xmv1 VCTRL GV1 VCTRL VCTRL sg13_lv_pmos w=200u l=0.5u ng=40 as=35.7p ad=34p ps=224.3u pd=213.6u
xmv2 VCTRL GV2 VCTRL VCTRL sg13_lv_pmos w=200u l=0.5u ng=40 as=35.7p ad=34p ps=224.3u pd=213.6u

* gate coupling, bottom plate on the gate side
* 6.3 pF, 5x the largest varactor capacitance
xcv1 TP GV1 cap_cmim w=65u l=65u
xcv2 TN GV2 cap_cmim w=65u l=65u

* gate bias at VBV
* 5 kOhm: 3% of the tank loss. Larger values leave the gates 150 ns to follow
* the tank's common-mode step at start-up or a band change.
xrv1 GV1 VBV VBV rppd w=0.5u l=9.5u
xrv2 GV2 VBV VBV rppd w=0.5u l=9.5u

* wire load, estimated until drawn
* bottom plate of each coupling cap, about 0.02 fF/um2 to substrate.
* The cell has no substrate pin, so these and the resistor bodies go to VBV,
* which is a decoupled node in vco_tail.
xwv1 GV1 VBV cparasitic c=85f
xwv2 GV2 VBV cparasitic c=85f
.ends vco_var
