presc: divide-by-8 prescaler from power-up, tail bias from vco_tail
* The tank is replaced by a sine at fin_ghz, 0.2 V peak a side around 0.55 V,
* through the tank's impedance. Figures are taken over whole DIV periods once
* IBN is close to its final value. presc_i_ma counts the VDD pin and the
* 100 uA that IBN brings in from vco_tail.

.include spice/presc.spice

* supply ramp
vsup SUP 0 pwl(0 0 20n {vdd})
rsup SUP VDD 0.2

* reference: 0.6 V across rppd, as the SoC's bias generator makes IREF, so
* that it follows the rppd corner (50 uA at tt); iref_tol sets its tolerance
.param iref_tol=1
vbg BG 0 pwl(0 0 20n {0.6*iref_tol})
xrbg BG BGS 0 rppd w=1u l=46.4u
vbgs BGS 0 0
bref IREF 0 i=i(vbgs)*(1-exp(-max(v(IREF),0)/25m))
rref IREF 0 1meg

* tail setting, code 2 by default
.param iset=2
eiset0 ISET0 0 VDD 0 {iset-2*floor(iset/2)}
eiset1 ISET1 0 VDD 0 {floor(iset/2)}

* tail bias, core tail loaded as the tank would
xtail IREF VDD ISET0 ISET1 VS IBT VBP VBV VDDT VDD 0 vco_tail
rvs VS 0 400

* prescaler, its supply and bias sensed
vsense VDD VDDP 0
vbias IBT IBN 0
xpresc TP TN DIV IBN VDDP VDDP 0 presc

* logic input pin
cdiv DIV 0 10f

* tank stand-in, 270 Ohm a side
vtp SP 0 sin(0.55 0.2 {fin_ghz*1g} 0 0 0)
vtn SN 0 sin(0.55 0.2 {fin_ghz*1g} 0 0 180)
rtp SP TP 270
rtn SN TN 270

* The window opens at 120 ns, when IBN is within 5% of its final value at ss_cold.
* vco_tail filters its mirror gate over some 25 ns and starts from an off mirror.
* It holds 164 input cycles, so a divider that skips clocks still shows edges.
.option method=gear
.tran 20p {120n + 164/(fin_ghz*1g)}

* figures from the waveforms, in benches/presc.py
.control
set wr_singlescale
set wr_vecnames
save v(tp) v(tn) v(div) v(xpresc.qp) i(vsense) i(vbias)
run
wrdata presc.txt v(tp) v(tn) v(div) v(xpresc.qp) i(vsense) i(vbias)
.endc
.end
