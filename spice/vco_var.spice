* vco_var: inversion-mode pmos varactor pair, gates AC coupled at VBV

.subckt vco_var TP TN VCTRL VBV VSS

* varactors, source, drain and well at VCTRL
* 0.93 pF inverted, 0.26 pF depleted at tt (6.2 fF/um at L 0.5). 15 fingers
* rather than 17 take KVCO down by the spans' margin, since every bias path to the
* gates scales with its square. The worst corner, ff_hot at 1.08 V with IREF 5%
* low, keeps some 70 MHz below f(0.6 V) after one band step.
* 10 um fingers with each gate contacted at both ends: the gate's 7 Ohm/sq poly
* gives 0.7 Ohm and a Q near 90 at 2.44 GHz, as 5 um fingers contacted at one end
* would, in half as many fingers.
xmv1 VCTRL GV1 VCTRL VCTRL sg13_lv_pmos w=150u l=0.5u ng=15 as=27.2p ad=27.2p ps=165.44u pd=165.44u
xmv2 VCTRL GV2 VCTRL VCTRL sg13_lv_pmos w=150u l=0.5u ng=15 as=27.2p ad=27.2p ps=165.44u pd=165.44u

* gate coupling, bottom plate on the gate side
* 5.4 pF, 5x the largest varactor capacitance
xcv1 TP GV1 cap_cmim w=60u l=60u
xcv2 TN GV2 cap_cmim w=60u l=60u

* gate bias at VBV
* 5 kOhm: about 4% of the tank loss, and 32 ns with the coupling cap, so the gates
* follow a control step or the tank's common-mode step at start-up
xrv1 GV1 VBV VSS rppd w=0.5u l=9.5u
xrv2 GV2 VBV VSS rppd w=0.5u l=9.5u
.ends vco_var
