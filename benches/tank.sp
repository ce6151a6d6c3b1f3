tank: drawn tank with the coil, amplitude in band 15 at VCTRL 0.6 V

* supply
vsup SUP 0 {vdd}
rsup SUP VDD 0.2

* tail current into VS, as the 1 mA of vco_tail's mirror.
* The shunt is the mirror's own output capacitance (0.13 pF in vco_tail at tt)
* with its wire. 20 kOhm keeps the DC current within 2% of 1 mA.
itail VDD VS 1m
rtail VDD VS 20k
ctail VS 0 0.15p

* gate biases through vco_tail's resistors and filter caps
vbp BP 0 0.25
rbp BP VBP 10k
cbp VBP 0 0.6p
vbv BV 0 0.23
rbv BV VBV 2k
cbv VBV 0 0.6p

* control and band 15, through source and driver impedance
vctl CTL 0 0.6
rctl CTL VCTRL 1k
vb B 0 {vdd}
rb0 B B0 2k
rb1 B B1 2k
rb2 B B2 2k
rb3 B B3 2k

xtank TP TN VS VBP VBV VCTRL B0 B1 B2 B3 VDD 0 vco_tank
xcoil TP TN 0 coil

* prescaler input, 40 fF a side
cpp TP 0 40f
cpn TN 0 40f

* start-up kick, about 1 mV across the tank
ikick TP TN pulse(0 20u 1n 20p 20p 60p 1)

.control
save v(tp) v(tn)
tran 10p 60n 40n
let swing = v(tp) - v(tn)
meas tran swing_max max swing from=45n to=60n
meas tran swing_min min swing from=45n to=60n
let vpk = (swing_max - swing_min) / 2
print vpk
.endc
