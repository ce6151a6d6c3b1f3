* vco_core: complementary negative-gm pair, PMOS gates AC coupled

.subckt vco_core TP TN VS VBP VSS

* nmos pair, dc cross-coupled
* 0.5 mA each at gm/ID 12.6, L 0.13: 10.4 uA/um (gmid_nmos_tt). 4 fingers of
* 12 um: 54 Ohm of 7 Ohm/sq gate poly, about 1% of the tank loss.
xmn1 TP TN VSS VSS sg13_lv_nmos w=48u l=0.13u ng=4 as=12.24p ad=8.16p ps=74.04u pd=49.36u
xmn2 TN TP VSS VSS sg13_lv_nmos w=48u l=0.13u ng=4 as=12.24p ad=8.16p ps=74.04u pd=49.36u

* pmos pair, well at VS
* 0.5 mA each at gm/ID 12.8, L 0.13: 5.4 uA/um (gmid_pmos_tt). 10 fingers
* of 9.2 um: 17 Ohm of gate poly, about 1% of the tank loss.
xmp1 TP GP1 VS VS sg13_lv_pmos w=92u l=0.13u ng=10 as=18.77p ad=15.64p ps=114.5u pd=95.4u
xmp2 TN GP2 VS VS sg13_lv_pmos w=92u l=0.13u ng=10 as=18.77p ad=15.64p ps=114.5u pd=95.4u

* pmos gate coupling, bottom plate on the gate side
* 570 fF, 5x the 109 fF gate (1.19 fF/um, gmid_pmos_tt), so the pmos keeps 5/6 of its gm
xcc1 TN GP1 cap_cmim w=19.5u l=19.5u
xcc2 TP GP2 cap_cmim w=19.5u l=19.5u

* gate bias at VBP
* 20 kOhm: corner 14 MHz with the coupling cap, 1% of the tank loss
xrb1 GP1 VBP VSS rppd w=0.5u l=38u
xrb2 GP2 VBP VSS rppd w=0.5u l=38u
.ends vco_core
