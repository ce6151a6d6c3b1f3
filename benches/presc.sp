presc: divide-by-8 prescaler from power-up, tail bias from vco_tail
* The tank is replaced by a sine at fin_ghz, 0.2 V peak a side around 0.55 V,
* through the tank's impedance. Figures are taken over whole DIV periods once
* IBN is close to its final value. presc_i_ma counts the VDD pin and the
* 100 uA that IBN brings in from vco_tail.

.include spice/presc.spice

* supply ramp and reference
vsup SUP 0 pwl(0 0 20n {vdd})
rsup SUP VDD 0.2
iref IREF 0 pwl(0 0 20n 50u)
rref IREF 0 1meg

* tail bias, core tail loaded as the tank would
xtail IREF VS IBT VBP VBV VDD 0 vco_tail
rvs VS 0 400

* prescaler, its supply and bias sensed
vsense VDD VDDP 0
vbias IBT IBN 0
xpresc TP TN DIV IBN VDDP 0 presc

* logic input pin
cdiv DIV 0 10f

* tank stand-in, 270 Ohm a side
vtp SP 0 sin(0.55 0.2 {fin_ghz*1g} 0 0 0)
vtn SN 0 sin(0.55 0.2 {fin_ghz*1g} 0 0 180)
rtp SP TP 270
rtn SN TN 270

* The window opens at 300 ns, when IBN is within 10% of its final value at ss.
* vco_tail filters its mirror gate over 40 ns and starts from an off mirror.
.option method=gear reltol=1e-4
.tran 10p {300n + 76/(fin_ghz*1g)}

* eight DIV periods, and 64 input cycles for the current
.meas tran t_first when v(div)='vdd/2' rise=1 td=300n
.meas tran t_last when v(div)='vdd/2' rise=9 td=300n
.meas tran div_ratio param='fin_ghz*1g*(t_last - t_first)/8'
.meas tran i_supply avg i(vsense) from=300n to={300n + 64/(fin_ghz*1g)}
.meas tran i_bias avg i(vbias) from=300n to={300n + 64/(fin_ghz*1g)}
.meas tran presc_i_ma param='1000*(i_supply + i_bias)'
.meas tran cml_high max v(xpresc.qp) from=300n to={300n + 64/(fin_ghz*1g)}
.meas tran cml_low min v(xpresc.qp) from=300n to={300n + 64/(fin_ghz*1g)}
.meas tran cml_swing_v param='cml_high - cml_low'
.end
