* vco_bank: 4-bit binary switched MIM bank

* one unit pair: 33 fF differential when on
.subckt vco_bank_unit TP TN G OFF VSS
* 65 fF, so a unit pair is 33 fF: 25 MHz steps near 2.44 GHz
xca TP SA cap_cmim w=6.6u l=6.6u
xcb TN SB cap_cmim w=6.6u l=6.6u

* switch, 10 um: about 50 Ohm on, unit Q above 30 at 2.44 GHz. One finger, since
* the gate is a static control and its resistance does not matter.
xms SA G SB VSS sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* switch-node bias
* 100 kOhm keeps an off unit's loss below 3% of the tank's. rhigh 0.5 x 30 um
* is 97.5 kOhm at tt (64 to 142 kOhm over the corners) in one straight bar.
xra SA OFF VSS rhigh w=0.5u l=30u
xrb SB OFF VSS rhigh w=0.5u l=30u
.ends vco_bank_unit

* one bit's drivers
* G follows B. OFF is 0 when the bit is on and VMID when it is off, so an off
* switch sees at most VMID plus the coupled swing across gate and drain.
.subckt vco_bank_driver B G OFF VMID VDD VSS
* x2 of delay_tt: 21 ps and 14 ps edges into 2 fF
xn1 BB B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1 BB B VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* x2 into up to 8 switch gates (110 fF): about 0.3 ns edges by the 2.3 ps/fF
* slope of delay_tt, against a 25 ns settle
xn2 G BB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2 G BB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* bias inverter on the mid-rail, well at VMID, which only charges the pull resistors
xn3 OFF G VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp3 OFF G VMID VMID sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends vco_bank_driver

.subckt vco_bank TP TN B0 B1 B2 B3 VDD VSS

* fixed part
* 20 fF, what the larger core left of the old 0.34 pF, keeps band 8 near its
* frequency and the calibrated codes near the middle. Two halves face
* opposite ways, so each side carries one bottom plate.
xcfp TP TN cap_cmim w=2.6u l=2.6u
xcfn TN TP cap_cmim w=2.6u l=2.6u

* mid-rail for off switch nodes, at 0.6 VDD
* 0.6 VDD gives the bias PMOS 0.65 V of V_SG at ss_cold, where 0.5 VDD left it
* near threshold and an off bit's nodes took microseconds to settle. 28 and
* 41 kOhm (rhigh 0.5 x 10 and 15 um), 18 uA, keep VMID within some 20 ns of
* its level when a trial turns bits off.
xrm1 VDD VMID VSS rhigh w=0.5u l=10u
xrm2 VMID VSS VSS rhigh w=0.5u l=15u
* top plate on VSS, so it shields VMID from the tank's wiring above
xcm VSS VMID cap_cmim w=20u l=20u

* drivers
xd0 B0 G0 OFF0 VMID VDD VSS vco_bank_driver
xd1 B1 G1 OFF1 VMID VDD VSS vco_bank_driver
xd2 B2 G2 OFF2 VMID VDD VSS vco_bank_driver
xd3 B3 G3 OFF3 VMID VDD VSS vco_bank_driver

* bit 0: 1 unit pair
xu0 TP TN G0 OFF0 VSS vco_bank_unit

* bit 1: 2 unit pairs
xu1a TP TN G1 OFF1 VSS vco_bank_unit
xu1b TP TN G1 OFF1 VSS vco_bank_unit

* bit 2: 4 unit pairs
xu2a TP TN G2 OFF2 VSS vco_bank_unit
xu2b TP TN G2 OFF2 VSS vco_bank_unit
xu2c TP TN G2 OFF2 VSS vco_bank_unit
xu2d TP TN G2 OFF2 VSS vco_bank_unit

* bit 3: 8 unit pairs
xu3a TP TN G3 OFF3 VSS vco_bank_unit
xu3b TP TN G3 OFF3 VSS vco_bank_unit
xu3c TP TN G3 OFF3 VSS vco_bank_unit
xu3d TP TN G3 OFF3 VSS vco_bank_unit
xu3e TP TN G3 OFF3 VSS vco_bank_unit
xu3f TP TN G3 OFF3 VSS vco_bank_unit
xu3g TP TN G3 OFF3 VSS vco_bank_unit
xu3h TP TN G3 OFF3 VSS vco_bank_unit
.ends vco_bank
