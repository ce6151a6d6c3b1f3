* vco_tail: core tail mirror and the block's bias voltages

.subckt vco_tail IREF VS IBN VBP VBV VDD VSS

* reference diode
* 50 uA at gm/ID 10, L 0.25: 4.95 uA/um (gmid_pmos_tt), one 10 um unit
xmd IREF IREF VDD VDD sg13_lv_pmos w=10u l=0.25u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u

* tail gate filter
* 5 kOhm and 2 pF with the mirror gates: some 25 ns, so every bias is within
* 2% of its final value 150 ns after power-up, before the first count window.
* 20 kOhm took 0.5 us and read the first window 14 MHz low at ss_cold. The pole
* at 6 MHz still takes the diode's noise off the tail above the offsets of use.
xrf IREF GT VSS rppd w=0.5u l=9.5u
xcf GT VDD cap_cmim w=36.5u l=36.5u

* core tail, 25 units: 1.25 mA, 0.45 to 0.95 V peak across the tank over the corners
* V_SD,sat about 2/(gm/ID) = 0.2 V, which the slow cold stack can spare
xmt VS GT VDD VDD sg13_lv_pmos w=250u l=0.25u ng=50 as=44.6p ad=42.5p ps=280.4u pd=267u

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

* wire load, estimated until drawn
* The filter cap's bottom plate sits on VDD. The decoupling caps keep theirs
* on VSS, where the plate's load to substrate is shorted.
xwcf VDD VSS cparasitic c=27f
xws VS VSS cparasitic c=20f
.ends vco_tail
