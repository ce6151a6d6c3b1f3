pdown: supply current while off, and wake-up in the lowest band

.include spice/presc.spice
.include spice/vco.spice

* supply, ramped
vsup SUP 0 pwl(0 0 20n {vdd})
rsup SUP VDD 0.2

* reference: 0.6 V across rppd, as the SoC's bias generator makes IREF, so
* that it follows the rppd corner (50 uA at tt); iref_tol sets its tolerance.
* It stays on while the IP is off.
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

* enable, low until 80 ns, from a logic output
ven ENS 0 pwl(0 0 80n 0 80.05n {vdd})
ren ENS EN 1k

* band 15 at 1.0 V, where the amp bench reads its least amplitude at every corner
vctl CTL 0 1.0
rctl CTL VCTRL 1k
vb B 0 {vdd}
rb0 B B0 2k
rb1 B B1 2k
rb2 B B2 2k
rb3 B B3 2k

xvco VDD 0 IREF EN ISET0 ISET1 VCTRL B0 B1 B2 B3 TP TN DIV vco
cdiv DIV 0 5f

* kicks of 1 mV every 10 ns after EN rises
* A quiet simulation has no noise to start from, and a single kick dies in the
* tank before the bias is up.
ikick TP TN pulse(0 20u 80n 20p 20p 60p 10n 10)

.control
set wr_singlescale
set wr_vecnames
save i(vsup) v(tp) v(tn) v(vdd) v(vctrl) v(xvco.vs) v(xvco.xtail.gt) v(xvco.xtank.xcore_gp1) v(xvco.xtank.xcore_gp2)
+ v(xvco.xtank.xvar_gv1) v(xvco.xtank.xvar_gv2) v(xvco.xtank.xbank_g0) v(xvco.xtank.xbank_g3)
+ v(xvco.xtank.xbank_xu0_sa) v(xvco.xtank.xbank_xu0_sb) v(xvco.xtank.xbank_xu3a_sa) v(xvco.xtank.xbank_xu3a_sb)
tran 25p 340n
wrdata pdown.txt v(tp) v(tn) v(vdd) v(vctrl) v(xvco.vs) v(xvco.xtail.gt) v(xvco.xtank.xcore_gp1) v(xvco.xtank.xcore_gp2) v(xvco.xtank.xvar_gv1) v(xvco.xtank.xvar_gv2) v(xvco.xtank.xbank_g0) v(xvco.xtank.xbank_g3) v(xvco.xtank.xbank_xu0_sa) v(xvco.xtank.xbank_xu0_sb) v(xvco.xtank.xbank_xu3a_sa) v(xvco.xtank.xbank_xu3a_sb)

* off current, after the nodes have settled
meas tran i_off avg i(vsup) from=60n to=80n
let idd_off_ua = -1e6 * i_off

* final amplitude, from two halves of a window that must agree within 2%
let vd = abs(v(tp) - v(tn))
meas tran vpk_early max vd from=280n to=310n
meas tran vpk_late max vd from=310n to=340n
let vpk_final = vpk_late
let v90 = 0.9 * vpk_final

* wake-up, the whole window after EN when unsteady, low or never reached
let t_reach = 340e-9
meas tran t_reach when vd=$&v90 rise=1 td=80n
let t_wake_ns = 1e9 * (t_reach - 80e-9)
if abs(vpk_late - vpk_early) > 0.02 * vpk_late
  let t_wake_ns = 260
end
if vpk_final < 0.4
  let t_wake_ns = 260
end
print idd_off_ua
print vpk_final
print t_wake_ns
.endc
