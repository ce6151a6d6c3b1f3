* vco_core: complementary negative-gm pair, PMOS gates AC coupled

.subckt vco_core TP TN VS VBP VSS

* nmos pair, dc cross-coupled
* 0.5 mA each at gm/ID 12.6, L 0.13: 10.4 uA/um (gmid_nmos_tt), 12 fingers of 4 um
xmn1 TP TN VSS VSS sg13_lv_nmos w=48u l=0.13u ng=12 as=9.52p ad=8.16p ps=60.76u pd=52.08u
xmn2 TN TP VSS VSS sg13_lv_nmos w=48u l=0.13u ng=12 as=9.52p ad=8.16p ps=60.76u pd=52.08u

* pmos pair, well at VS
* 0.5 mA each at gm/ID 12.8, L 0.13: 5.4 uA/um (gmid_pmos_tt)
xmp1 TP GP1 VS VS sg13_lv_pmos w=92u l=0.13u ng=24 as=16.94p ad=15.64p ps=108.5u pd=100.2u
xmp2 TN GP2 VS VS sg13_lv_pmos w=92u l=0.13u ng=24 as=16.94p ad=15.64p ps=108.5u pd=100.2u

* pmos gate coupling, bottom plate on the gate side
* 570 fF, 5x the 109 fF gate (1.19 fF/um, gmid_pmos_tt), so the pmos keeps 5/6 of its gm
xcc1 TN GP1 cap_cmim w=19.5u l=19.5u
xcc2 TP GP2 cap_cmim w=19.5u l=19.5u

* gate bias at VBP
* 20 kOhm: corner 14 MHz with the coupling cap, 1% of the tank loss
xrb1 GP1 VBP VSS rppd w=0.5u l=38u
xrb2 GP2 VBP VSS rppd w=0.5u l=38u

* wire load, estimated until drawn
* coupling-cap bottom plates and the cross-coupling runs
xwg1 GP1 VSS cparasitic c=12f
xwg2 GP2 VSS cparasitic c=12f
xwp TP VSS cparasitic c=15f
xwn TN VSS cparasitic c=15f
xws VS VSS cparasitic c=20f
.ends vco_core
