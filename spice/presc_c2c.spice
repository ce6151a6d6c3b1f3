* presc_c2c: CML to CMOS, a mirror-loaded pair and an inverter

.subckt presc_c2c INP INN OUT IBN EN VDD VSS

* tail, 100 uA: the 12 um of presc_cml2's diode, 1:1
xmt TAIL IBN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=6 as=2.72p ad=2.04p ps=18.72u pd=14.04u

* pair, 50 uA a side in 4 um: gm/ID 12, switched fully by 0.2 V of CML swing
xm1 D INN TAIL VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xm2 Y INP TAIL VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u

* mirror, 50 uA in 3 um: PMOS gm/ID 8, a fast diode node
xm3 D D VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm4 Y D VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* output inverter, x2 of the delay tables with the PMOS widened to 3 um
* Y swings from the tail node to VDD, so its middle lies above VDD/2. The wider
* PMOS lifts the threshold to meet it and keeps the duty cycle within 40 to 55%.
xm5 OUT Y VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm6 OUT Y VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* power-down, OUT held low
* Y would float between two off devices once the tail is off, so the least
* PMOS holds it at VDD. It adds some 0.1 fF to Y.
xm7 Y EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* wire load, estimated until drawn
xwy Y VSS cparasitic c=1f
.ends presc_c2c
