supply: core and prescaler supply current

.include spice/presc.spice
.include spice/vco.spice

* supply, ramped
vsup SUP 0 pwl(0 0 20n {vdd})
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

* control and band 8, the code logic drives from the same supply
vctl CTL 0 0.6
rctl CTL VCTRL 1k
vlo LO 0 0
rb0 LO B0 2k
rb1 LO B1 2k
rb2 LO B2 2k
rb3 SUP B3 2k

xvco VDD 0 IREF VDD ISET0 ISET1 VCTRL B0 B1 B2 B3 TP TN DIV vco
cdiv DIV 0 5f

* start-up kick
ikick TP TN pulse(0 20u 25n 20p 20p 60p 1)

.control
save i(vsup) v(div)
tran 30p 265n
meas tran t_first when v(div)=0.6 rise=1 td=150n
meas tran t_last when v(div)=0.6 rise=31 td=150n
meas tran i_mean avg i(vsup) from=$&t_first to=$&t_last
let i_ma = -1000 * i_mean
print i_ma
.endc
