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

* reference diode
* 50 uA at gm/ID 10, L 0.25: 4.95 uA/um (gmid_pmos_tt), one 10 um unit
xmd DI DI VDD VDD sg13_lv_pmos w=10u l=0.25u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u

* tail gate filter
* 5 kOhm and 2 pF with the mirror gates: some 25 ns, so every bias is within
* 2% of its final value 150 ns after power-up, before the first count window.
* 20 kOhm took 0.5 us and read the first window 14 MHz low at ss_cold. The pole
* at 6 MHz still takes the diode's noise off the tail above the offsets of use.
* The cap is two halves of 1 pF, one of them switched (below).
xrf DI GT VSS rppd w=0.5u l=9.5u
xcf GT VDD cap_cmim w=25.8u l=25.8u
xcfs GS VDD cap_cmim w=25.8u l=25.8u

* off, gate line at VDD
xpgt GT EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wake-up charge
* The switched half rests with its gate-side plate at VSS, so at EN charge
* sharing pulls the gate line 0.27 V (ss_cold) to 0.44 V (ff_hot) below VDD at
* once, short of the V_SG there (0.61 and 0.49 V) so that the tail never
* overshoots. The 50 uA of IREF alone took 96 ns at ss_cold to bring the gate
* line down through the filter resistor.
xnfs GS EN GT VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpfs GS ENB GT VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnfd GS ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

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
* An off segment's gate is held at VDD. The gates draw no current, so the
* switches move no operating point and their size sets only a time constant
* of a few ns.
xns1 GT ON1 G1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xps1 GT OFF1 G1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpu1 G1 ON1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xns2 GT ON2 G2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xps2 GT OFF2 G2 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpu2 G2 ON2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xns3 GT ON3 G3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xps3 GT OFF3 G3 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpu3 G3 ON3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* core tail, segments of 10 um units: 22, 24, 25 and 29 units for codes 0 to 3
* V_SD,sat about 2/(gm/ID) = 0.2 V, which the slow cold stack can spare at code 2
* 22 units, the least for 0.4 V at ss_hot with IREF 5% low (0.417 V, 21 read 0.393 V)
xmt0 VS GT VDD VDD sg13_lv_pmos w=220u l=0.25u ng=44 as=39.1p ad=37.4p ps=245.64u pd=234.96u
* 2 units, code 1 halfway to the default
xmt1 VS G1 VDD VDD sg13_lv_pmos w=20u l=0.25u ng=4 as=5.1p ad=3.4p ps=32.04u pd=21.36u
* 1 unit, code 2 the default 25 units, 1.25 mA at tt
xmt2 VS G2 VDD VDD sg13_lv_pmos w=10u l=0.25u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
* 4 units, code 3: the tail keeps 0.185 V at ss_cold, at its knee, where its
* current still follows the units. Stress stays 1.34 V at ff_cold.
xmt3 VS G3 VDD VDD sg13_lv_pmos w=40u l=0.25u ng=8 as=8.5p ad=6.8p ps=53.4u pd=42.72u

* off, VS at VSS
xnvs VS ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* prescaler bias, 2 units: 100 uA out of IBN
xmb IBN GT VDD VDD sg13_lv_pmos w=20u l=0.25u ng=4 as=5.1p ad=3.4p ps=32.04u pd=21.36u

* VBP: 25 uA into 10 kOhm and the resistor's heads, 0.27 V at tt
xmp VBP GT VDD VDD sg13_lv_pmos w=5u l=0.25u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xrp VBP VSS VSS rppd w=0.5u l=19u
xcp VBP VSS cap_cmim w=20u l=20u

* VBV reference: 300 uA into 3.7 kOhm and the replica, 0.75 V at tt
* IREF is a bandgap voltage over rppd, so VREF is a ratio of rppd resistors and
* holds over the corners. Low resistance so that VBV recovers within some 30 ns
* when the varactor gates push charge into it at start-up or on a control step.
xmv VREF GT VDD VDD sg13_lv_pmos w=60u l=0.25u ng=12 as=11.9p ad=10.2p ps=74.76u pd=64.08u
xrr VREF VSS VSS rppd w=0.5u l=6.9u
xcr VREF VSS cap_cmim w=20u l=20u

* VBV: replica of the varactor, a diode below VREF
* L 0.5 as the varactors, in 5 um fingers at 2 uA/um. VBV = VREF less one
* pmos V_SG, so the varactors' C-V step follows their threshold and stays near
* VCTRL 0.6 V at every corner. 0.24 V at tt, 0.22 V at ss_cold, 0.25 V at ff_hot.
xmr VBV VBV VREF VREF sg13_lv_pmos w=40u l=0.5u ng=8 as=8.5p ad=6.8p ps=53.4u pd=42.72u
xrv VBV VSS VSS rppd w=0.5u l=5.3u
xcv VBV VSS cap_cmim w=20u l=20u

* tank supply header, for the bank's drivers and mid-rail, off with EN
xmh VDDT ENB VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u

* wire load, estimated until drawn
* The filter cap's bottom plate sits on VDD. The decoupling caps keep theirs
* on VSS, where the plate's load to substrate is shorted.
xwcf VDD VSS cparasitic c=27f
xws VS VSS cparasitic c=20f
.ends vco_tail
