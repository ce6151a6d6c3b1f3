* presc: divide-by-8 prescaler, tank to DIV

.subckt presc INP INN DIV IBN EN VDD VSS

* input coupling, 61 fF a side
* About 0.7 of the tank's swing reaches the clock gates, and the tank sees
* about 22 fF a side.
xcp INP CKP cap_cmim w=6.4u l=6.4u
xcn INN CKN cap_cmim w=6.4u l=6.4u

* gate bias from the CML diode through 20 kOhm, a 90 MHz high-pass
xrp IBN CKP VSS rppd w=0.5u l=38u
xrn IBN CKN VSS rppd w=0.5u l=38u

* power-down
* With EN low, IBN is clamped to VSS, so every CML and converter tail and both
* clock gates are off even while vco_tail's mirror still leaks into IBN.
* EN inverter, x1 of the delay tables
xm1 ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm2 ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* clamp: holds IBN within 0.1 mV of VSS against the off mirror at ff_hot
xm3 IBN ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* dividers
xcml CKP CKN QP QN IBN VDD VSS presc_cml2
xc2c QP QN CK1 IBN EN VDD VSS presc_c2c
xdiv1 CK1 CK2 EN VDD VSS presc_tspc2
xdiv2 CK2 DIV EN VDD VSS presc_tspc2

* wire load, estimated until drawn
* coupling capacitors' bottom plates, then the routes between stages
xwcp CKP VSS cparasitic c=1f
xwcn CKN VSS cparasitic c=1f
xwqp QP VSS cparasitic c=2f
xwqn QN VSS cparasitic c=2f
xwk1 CK1 VSS cparasitic c=1.5f
xwk2 CK2 VSS cparasitic c=1.5f
xwdv DIV VSS cparasitic c=2f
.ends presc
