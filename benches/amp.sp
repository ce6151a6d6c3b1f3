amp: tank amplitude, stress and headroom in bands 0 and 15

.include spice/presc.spice
.include spice/vco.spice

.param band=0

* supply
vsup SUP 0 {vdd}
rsup SUP VDD 0.2

* reference: 0.6 V across rppd, as the SoC's bias generator makes IREF, so
* that it follows the rppd corner (50 uA at tt); iref_tol sets its tolerance
.param iref_tol=1
vbg BG 0 {0.6*iref_tol}
xrbg BG BGS 0 rppd w=1u l=46.4u
vbgs BGS 0 0
bref IREF 0 i=i(vbgs)*(1-exp(-max(v(IREF),0)/25m))
rref IREF 0 1meg

* tail setting, code 2 by default
.param iset=2
eiset0 ISET0 0 VDD 0 {iset-2*floor(iset/2)}
eiset1 ISET1 0 VDD 0 {floor(iset/2)}

* control and band code, through source and driver impedance
* The control starts at 0.2 V and steps to 0.6 and 1.0 V, 60 ns a level. The
* varactor gates follow a step within some 30 ns, so the last 30 ns of each level
* is steady.
vctl CTL 0 pwl(0 0.2 130n 0.2 130.1n 0.6 190n 0.6 190.1n 1.0)
rctl CTL VCTRL 1k
vb0 BD0 0 {vdd*(band-2*floor(band/2))}
vb1 BD1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 BD2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3 BD3 0 {vdd*floor(band/8)}
rb0 BD0 B0 2k
rb1 BD1 B1 2k
rb2 BD2 B2 2k
rb3 BD3 B3 2k

xvco VDD 0 IREF VDD ISET0 ISET1 VCTRL B0 B1 B2 B3 TP TN DIV vco
* logic input pin
cdiv DIV 0 5f

* start-up kick, about 1 mV across the tank
ikick TP TN pulse(0 20u 1n 20p 20p 60p 1)

.control
set wr_singlescale
set wr_vecnames
save v(tp) v(tn) v(vdd) v(vctrl) v(xvco.vs) v(xvco.xtail.gt) v(xvco.xtank.xcore_gp1) v(xvco.xtank.xcore_gp2)
+ v(xvco.xtank.xvar_gv1) v(xvco.xtank.xvar_gv2)
+ v(xvco.xtank.xbank_g0) v(xvco.xtank.xbank_g3)
+ v(xvco.xtank.xbank_xu0_sa) v(xvco.xtank.xbank_xu0_sb) v(xvco.xtank.xbank_xu3a_sa) v(xvco.xtank.xbank_xu3a_sb)
foreach code 0 15
  alterparam band = $code
  reset
  tran 25p 250n 95n
  wrdata amp_{$code}.txt v(tp) v(tn) v(vdd) v(vctrl) v(xvco.vs) v(xvco.xtail.gt) v(xvco.xtank.xcore_gp1) v(xvco.xtank.xcore_gp2) v(xvco.xtank.xvar_gv1) v(xvco.xtank.xvar_gv2) v(xvco.xtank.xbank_g0) v(xvco.xtank.xbank_g3) v(xvco.xtank.xbank_xu0_sa) v(xvco.xtank.xbank_xu0_sb) v(xvco.xtank.xbank_xu3a_sa) v(xvco.xtank.xbank_xu3a_sb)
end
.endc
