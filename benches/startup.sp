startup: growth from a 1 mV differential kick, lowest band

.include spice/presc.spice
.include spice/vco.spice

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

* control and band 15
vctl CTL 0 0.6
rctl CTL VCTRL 1k
vb B 0 {vdd}
rb0 B B0 2k
rb1 B B1 2k
rb2 B B2 2k
rb3 B B3 2k

xvco VDD 0 IREF VDD ISET0 ISET1 VCTRL B0 B1 B2 B3 TP TN DIV vco
cdiv DIV 0 5f

* kick: 20 uA for 80 ps, 1.6 fC into about 1.4 pF
ikick TP TN pulse(0 20u 1n 20p 20p 60p 1)

.control
set wr_singlescale
set wr_vecnames
save v(tp) v(tn)
* The run outlasts the 100 ns limit, so a tank that never settles reads the
* whole run and fails.
tran 25p 120n
wrdata startup.txt v(tp) v(tn)
.endc
