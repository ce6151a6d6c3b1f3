* presc_cml2: CML master-slave divide-by-2 with clocked tails

.subckt presc_cml2 CKP CKN QP QN IBN VDD VSS

* bias diode
* 100 uA in 12 um: 8.3 uA/um, gm/ID 13.5 at L 0.13 (gmid_nmos_tt)
xmb IBN IBN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=6 as=2.72p ad=2.04p ps=18.72u pd=14.04u
* 150 fF holds the bias node against the C2C tail's kick
xcb IBN VSS cap_cmim w=10u l=10u

* master, tracks while CKP is high
* loads: 3.4 kOhm swings 0.23 V at rest and about 0.6 V with a full input
xr1 VDD MP VSS rppd w=1u l=13u
xr2 VDD MN VSS rppd w=1u l=13u

* pairs: 33 uA a side in 6 um, gm/ID 15, so gm R = 1.7 at balance
* We keep gm R well above 1 on purpose. With the hold pair near gm R = 1 the
* latches stayed balanced and never divided at 0.1 V input.
xm1 MN QN SM VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u
xm2 MP QP SM VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u
xm3 MN MP HM VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u
xm4 MP MN HM VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u

* clock devices, which are also the tails
* Their gates sit at the diode's voltage through the bias resistors in presc,
* so 8 of the diode's 12 um gives 67 uA at rest and the current follows IBN.
xm5 SM CKP VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u
xm6 HM CKN VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u

* slave, tracks while CKN is high, sized as the master
xr3 VDD QP VSS rppd w=1u l=13u
xr4 VDD QN VSS rppd w=1u l=13u
xm7 QN MP SS VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u
xm8 QP MN SS VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u
xm9 QN QP HS VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u
xm10 QP QN HS VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u
xm11 SS CKN VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u
xm12 HS CKP VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u

* wire load, estimated until drawn
xwmp MP VSS cparasitic c=1.5f
xwmn MN VSS cparasitic c=1.5f
.ends presc_cml2
