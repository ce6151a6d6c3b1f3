* vco_tail: core tail mirror and the block's bias voltages

.subckt vco_tail IREF VS IBN VBP VBV VDD VSS

* reference diode
* 50 uA at gm/ID 10, L 0.25: 4.95 uA/um (gmid_pmos_tt), one 10 um unit
xmd IREF IREF VDD VDD sg13_lv_pmos w=10u l=0.25u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u

* tail gate filter
* 20 kOhm and 2 pF: 40 ns, so the bias has settled before the first count window
xrf IREF GT VSS rppd w=0.5u l=38u
xcf GT VDD cap_cmim w=36.5u l=36.5u

* core tail, 20 units: 1.0 mA, 0.6 to 0.8 V peak across the tank's 500 Ohm
* V_SD,sat about 2/(gm/ID) = 0.2 V, which the slow cold stack can spare
xmt VS GT VDD VDD sg13_lv_pmos w=200u l=0.25u ng=40 as=35.7p ad=34p ps=224.3u pd=213.6u

* prescaler bias, 2 units: 100 uA out of IBN
xmb IBN GT VDD VDD sg13_lv_pmos w=20u l=0.25u ng=4 as=5.1p ad=3.4p ps=32.04u pd=21.36u

* VBP: 25 uA into 10 kOhm and the resistor's heads, 0.26 V
xmp VBP GT VDD VDD sg13_lv_pmos w=5u l=0.25u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xrp VBP VSS VSS rppd w=0.5u l=19u
xcp VBP VSS cap_cmim w=20u l=20u

* VBV: 100 uA into 2 kOhm and the resistor's heads, 0.23 V
* puts the varactor's C-V step near VCTRL 0.6 V. The varactor coupling caps
* load this node with 12.6 pF of common mode, so it is kept stiff.
xmv VBV GT VDD VDD sg13_lv_pmos w=20u l=0.25u ng=4 as=5.1p ad=3.4p ps=32.04u pd=21.36u
xrv VBV VSS VSS rppd w=0.5u l=3.8u
xcv VBV VSS cap_cmim w=20u l=20u

* wire load, estimated until drawn
xws VS VSS cparasitic c=20f
.ends vco_tail
