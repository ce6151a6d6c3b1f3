* vco_rest: tank rest switches while off

.subckt vco_rest TP TN EN VDD VSS

* enable
xnen ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpen ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* rest switches, one a side
* 1 um, so an off switch loads its side with 0.94 fF and 8 nS at 2.44 GHz
* (tt, drain at 0.4 V). Both share one gate line and one size, so TP and TN
* see the same load.
xrp TP ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrn TN ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire load, estimated until drawn
* a 20 um Metal2 tap off each tank trunk, and the gate line
xwtp TP VSS cparasitic c=2f
xwtn TN VSS cparasitic c=2f
xwg ENB VSS cparasitic c=1f
.ends vco_rest
