tank: drawn tank with the coil, amplitude in band 15 at VCTRL 0.6 V

* supply
vsup SUP 0 {vdd}
rsup SUP VDD 0.2

.include spice/vco_tail.spice

* reference: 0.6 V across rppd, as the SoC's bias generator makes IREF, so
* that it follows the rppd corner (50 uA at tt)
vbg BG 0 0.6
xrbg BG BGS 0 rppd w=1u l=46.4u
vbgs BGS 0 0
bref IREF 0 i=i(vbgs)*(1-exp(-max(v(IREF),0)/25m))
rref IREF 0 1meg

* tail setting, code 2 by default
.param iset=2
eiset0 ISET0 0 VDD 0 {iset-2*floor(iset/2)}
eiset1 ISET1 0 VDD 0 {floor(iset/2)}

* tail mirror and bias voltages, the prescaler's bias into its input resistors
xtail IREF VDD ISET0 ISET1 VS IBN VBP VBV VDDT VDD 0 vco_tail
rbn IBN 0 3k

* control and band 15, through source and driver impedance
vctl CTL 0 0.6
rctl CTL VCTRL 1k
vb B 0 {vdd}
rb0 B B0 2k
rb1 B B1 2k
rb2 B B2 2k
rb3 B B3 2k

xtank TP TN VS VBP VBV VCTRL B0 B1 B2 B3 VDDT 0 vco_tank
xcoil TP TN 0 coil

* prescaler input, 40 fF a side
cpp TP 0 40f
cpn TN 0 40f

* start-up kick, about 1 mV across the tank
ikick TP TN pulse(0 20u 1n 20p 20p 60p 1)

.control
save v(tp) v(tn)
tran 10p 130n 95n
let swing = v(tp) - v(tn)
meas tran swing_max max swing from=100n to=130n
meas tran swing_min min swing from=100n to=130n
let vpk = (swing_max - swing_min) / 2
print vpk
.endc
