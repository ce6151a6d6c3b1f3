* vco_tail: core tail mirror and the block's bias voltages

.subckt vco_tail IREF EN ISET0 ISET1 VS IBN VBP VBV VDDT VDD VSS

* enable
xnen ENB EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpen ENB EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reference pin
* While off, the pin is parked at VSS and the diode is cut from it, so neither
* the pin nor VDD carries current whatever the SoC does with its reference.
* The series switch is a full transmission gate because the diode node sits
* from 0.47 V (ss_cold) to 0.83 V (ff_hot), where either half alone runs short
* of drive. 8 um a half drops 39 mV (tt) and 57 mV (ss_cold) at 50 uA.
xnpk IREF ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnps DI EN IREF VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=11.36u pd=5.68u
xpps DI ENB IREF VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=11.36u pd=5.68u

* reference diode, copied into an nmos diode
xmd DI DI VDD VDD sg13_lv_pmos w=40u l=1u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u
xmc NR DI VDD VDD sg13_lv_pmos w=40u l=1u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u
xnr NR NR VSS VSS sg13_lv_nmos w=10u l=2u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
xnro NR ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* mirror reference, 10 units at 500 uA
* The filter cap and the mirror gates come to some 40 pF, which the 50 uA of
* IREF alone would take 400 ns to slew. Ten times the current does it within
* the wake-up, and the extra 0.5 mA flows only while EN is high.
xnb DB NR VSS VSS sg13_lv_nmos w=93u l=2u ng=20 as=16.6p ad=15.81p ps=107.6u pd=102.2u
xmdb DB DB VDD VDD sg13_lv_pmos w=400u l=1u ng=40 as=71.4p ad=68p ps=434.28u pd=413.6u

* bypass pulse
* BYP is high from EN until ED, charged from EN through 1.5 MOhm into 290 fF,
* crosses the inverter's threshold, some 400 ns at tt and 600 ns at ss_cold,
* by when VBV has settled into its 31 pF. ED follows EN rather than ENB so that
* a part whose EN rises with the supply gets its pulse too.
xrd EN ED VSS rhigh w=0.5u l=507u
xcd ED VSS cap_cmim w=14u l=14u
xnd EDB ED VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpd EDB ED VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnba BYPB EN NBA VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnbb NBA EDB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpba BYPB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpbb BYPB EDB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnbi BYP BYPB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpbi BYP BYPB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* tail gate filter
* 500 kOhm of rhigh into 16 pF of MIM here, 8 pF below and the mirror gates,
* some 9 kHz. The resistor carries only the gates' tunnelling current, about
* 2 nA, so GT sits 1 mV from DB. A MOS cap here would add its own tunnelling.
xrf DB GT VSS rhigh w=0.5u l=169u
xcg GT VDD cap_cmim w=104u l=104u

* wake-up charge
* The other 8 pF of the filter hangs from GP, which rests at VDD while off and
* drops to VSS with EN, so GT falls some 0.3 V at once. The booster then slews
* only the rest, and the drop stays short of the V_SG at ff_hot.
xcgp GT GP cap_cmim w=73u l=73u
xngp GP EN VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4 as=5.1p ad=3.4p ps=32.04u pd=21.36u
xpgp GP EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* filter bypass
* Both sides sit mid-rail, where a small switch is too weak at ss_cold to
* slew 40 pF. The halves are of one width so that their overlap charges
* cancel at release, since GT moves VBV three times over through VREF.
xnbg DB BYP GT VSS sg13_lv_nmos w=80u l=0.13u ng=16 as=14.45p ad=13.6p ps=88.16u pd=82.88u
xpbg DB BYPB GT VDD sg13_lv_pmos w=80u l=0.13u ng=16 as=14.45p ad=13.6p ps=88.16u pd=82.88u

* off, gate line at VDD, long for its leakage into the filtered line
xpgt GT EN VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* setting decode
* ON1 for codes 1 to 3, ON2 for codes 2 and 3, ON3 for code 3
xno1a OFF1 ISET0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xno1b OFF1 ISET1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpo1a PO1 ISET0 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpo1b OFF1 ISET1 PO1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xni1 ON1 OFF1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpi1 ON1 OFF1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xno2 OFF2 ISET1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpo2 OFF2 ISET1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xni2 ON2 OFF2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpi2 ON2 OFF2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xno3a OFF3 ISET0 NO3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xno3b NO3 ISET1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpo3a OFF3 ISET0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpo3b OFF3 ISET1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xni3 ON3 OFF3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpi3 ON3 OFF3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* segment gate switches
* An off segment's gate is held at VDD, and its switch leaks from there into
* the filtered gate line. At L 0.13 the three off switches of code 0 raised
* GT 17 mV above DB at ff_hot and 1.08 V, and the tail lost 17% of its
* current. L 0.5 leaves 4 mV.
xns1 GT ON1 G1 VSS sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xps1 GT OFF1 G1 VDD sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
xpu1 G1 ON1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xns2 GT ON2 G2 VSS sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xps2 GT OFF2 G2 VDD sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
xpu2 G2 ON2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xns3 GT ON3 G3 VSS sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xps3 GT OFF3 G3 VDD sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
xpu3 G3 ON3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* core tail, segments of 40 um units at L 1: 22, 24, 25 and 29 units for codes 0 to 3
* V_SD,sat about 2/(gm/ID) = 0.2 V, which the slow cold stack can spare at code 2
* 22 units, the least for 0.4 V at ss_hot with IREF 5% low (0.417 V, 21 read 0.393 V)
xmt0 VS GT VDD VDD sg13_lv_pmos w=880u l=1u ng=88 as=153p ad=149.6p ps=930.6u pd=909.92u
* 2 units, code 1 halfway to the default
xmt1 VS G1 VDD VDD sg13_lv_pmos w=80u l=1u ng=8 as=17p ad=13.6p ps=103.4u pd=82.72u
* 1 unit, code 2 the default 25 units, 1.25 mA at tt
xmt2 VS G2 VDD VDD sg13_lv_pmos w=40u l=1u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u
* 4 units, code 3: the tail keeps 0.185 V at ss_cold, at its knee, where its
* current still follows the units. Stress stays 1.34 V at ff_cold.
xmt3 VS G3 VDD VDD sg13_lv_pmos w=160u l=1u ng=16 as=30.6p ad=27.2p ps=186.12u pd=165.44u

* off, VS at VSS
xnvs VS ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* prescaler bias, 2 units: 100 uA out of IBN
xmb IBN GT VDD VDD sg13_lv_pmos w=80u l=1u ng=8 as=17p ad=13.6p ps=103.4u pd=82.72u

* VBP: 25 uA into 10 kOhm and the resistor's heads, 0.27 V at tt
xmp VBR GT VDD VDD sg13_lv_pmos w=22u l=1u ng=2 as=7.48p ad=3.74p ps=45.36u pd=22.68u
xrp VBR VSS VSS rppd w=0.5u l=19u

* VBP filter, 2 MOhm into 2 pF and the core's gate network, some 25 kHz
xrpf VBR VBP VSS rhigh w=0.5u l=676u
xcpf VBP VSS cap_cmim w=36.5u l=36.5u
xnbp VBR BYP VBP VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* VBV reference: 300 uA into 3.7 kOhm and the replica, 0.75 V at tt
* IREF is a bandgap voltage over rppd, so VREF is a ratio of rppd resistors and
* holds over the corners. Low resistance so that VBF charges the VBV filter
* quickly while the bypass is on.
xmv VREF GT VDD VDD sg13_lv_pmos w=242u l=1u ng=22 as=44.51p ad=41.14p ps=270.2u pd=249.6u
xrr VREF VSS VSS rppd w=0.5u l=6.9u
xcr VREF VSS cap_cmim w=20u l=20u

* VBV: replica of the varactor, a diode below VREF
* L 0.5 as the varactors, in 5 um fingers at 2 uA/um. VBV = VREF less one
* pmos V_SG, so the varactors' C-V step follows their threshold and stays near
* VCTRL 0.6 V at every corner. 0.24 V at tt, 0.22 V at ss_cold, 0.25 V at ff_hot.
xmr VBF VBF VREF VREF sg13_lv_pmos w=40u l=0.5u ng=8 as=8.5p ad=6.8p ps=53.4u pd=42.72u
xrv VBF VSS VSS rppd w=0.5u l=5.3u
xcv VBF VSS cap_cmim w=20u l=20u

* VBV filter, 100 kOhm into 20 pF and the varactor gates' 11 pF, 50 kHz
* The tank's swing drives 20 to 70 nA of DC current out of the varactor
* gates, and that current flows through this resistor. 2 MOhm left VBV 60 mV
* low and drifting through the calibration, so the resistor stays small and
* the cap does the filtering.
xrvf VBF VBV VSS rhigh w=0.5u l=33.8u
xcvf VBV VSS cap_cmim w=115.5u l=115.5u
xnbv VBF BYP VBV VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=11.36u pd=5.68u

* tank supply header, for the bank's drivers and mid-rail, off with EN
xmh VDDT ENB VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u

* wire load, estimated until drawn
* The bottom plates of xcg and xcgp sit on VDD and GP. The other caps keep
* theirs on VSS, where the plate's load to substrate is shorted.
xwcg VDD VSS cparasitic c=430f
xwgp GP VSS cparasitic c=216f
xws VS VSS cparasitic c=20f
.ends vco_tail
