* presc_tspc2: TSPC divide-by-2 with an output inverter

.subckt presc_tspc2 CK Q EN VDD VSS

* x2 of the delay tables, every device but the power-down pull-up: 186 ps
* clock to Q into 10 fF at ss, against the 333 ps half period of a 1.5 GHz clock

* p-latch, X = not D while CK is low
xm1 N1 D VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2 X CK N1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm3 X D VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* precharged stage, Y falls on the CK edge when X is high
xm4 Y CK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm5 Y X N2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm6 N2 CK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* n-latch, D = not Y while CK is high, fed back to the input
xm7 D Y VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm8 D CK N3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm9 N3 Y VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output inverter, keeps the dynamic node D off the next stage's wire
xm10 Q D VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm11 Q D VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* power-down, Q held low
* With CK stopped low, D is left floating, so the least PMOS holds it at VDD.
* Then X is low, Y is precharged high and every gate input sits at a rail.
xm12 D EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* wire load, estimated until drawn
xwd D VSS cparasitic c=0.5f
.ends presc_tspc2
