* vco_core: complementary negative-gm pair, PMOS gates AC coupled

.subckt vco_core TP TN VS VBP VSS

* nmos pair, dc cross-coupled
* L 0.3 for gate area, since the NMOS flicker leads once the PMOS is long. 4 fingers
* of 24 um, as many as before, so the extracted tank costs no more time points.
xmn1 TP TN VSS VSS sg13_lv_nmos w=96u l=0.3u ng=4 as=24.48p ad=16.32p ps=146.04u pd=97.36u
xmn2 TN TP VSS VSS sg13_lv_nmos w=96u l=0.3u ng=4 as=24.48p ad=16.32p ps=146.04u pd=97.36u

* pmos pair, well at VS
* L 0.39 cuts the PMOS flicker about sixfold against L 0.13, and the wider
* channel keeps the amplitude at ss_hot. 10 fingers of 13.8 um.
xmp1 TP GP1 VS VS sg13_lv_pmos w=138u l=0.39u ng=10 as=28.15p ad=23.46p ps=169.68u pd=141.4u
xmp2 TN GP2 VS VS sg13_lv_pmos w=138u l=0.39u ng=10 as=28.15p ad=23.46p ps=169.68u pd=141.4u

* pmos gate coupling, bottom plate on the gate side
* 1.63 pF, so the larger gate keeps most of the swing
xcc1 TN GP1 cap_cmim w=33u l=33u
xcc2 TP GP2 cap_cmim w=33u l=33u

* gate bias at VBP
* 10 kOhm. Below the 7 MHz corner with the coupling cap each gate carries the
* resistor's whole 4kTR, and the long PMOS makes f follow the gates' common mode
* at some 210 MHz/V. A smaller resistor is quieter, but its load cost ISET 0 its
* amplitude at ss_hot (0.379 V at 3.3 kOhm with the varactors' at 2.5 kOhm).
xrb1 GP1 VBP VSS rppd w=0.5u l=19u
xrb2 GP2 VBP VSS rppd w=0.5u l=19u
.ends vco_core
