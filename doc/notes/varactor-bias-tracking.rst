Varactor bias did not follow the threshold
==========================================

VBV was a fixed 0.23 V (100 uA into 2 kOhm in vco_tail), while the varactor's
C-V step sits near VBV plus the pmos threshold. In the last whole sign-off run
on the schematic before this change, the chosen band at ss_cold tuned only
6 MHz from 0.2 to 0.4 V, because the higher threshold had moved the step above
mid-range. At tt the chosen band ran 2.613, 2.570, 2.455, 2.331 and 2.291 GHz
at 0.2, 0.4, 0.6, 0.8 and 1.0 V, so KVCO went from 200 to 575 MHz/V and the
pair was sized about twice what the band plan needs.

Fix: VBV now comes from a replica. A mirrored current into an rppd makes VREF,
and a diode-connected pmos with the varactor's own finger and length drops
one V_SG from it, so the step follows the threshold over process and
temperature. What is left is the rppd's own spread of 10%, which moves VREF
and with it the step by some 40 mV either way (up at ss, down at ff). The
varactor pair was then cut to 140 um each, with 4.5 pF coupling caps and a
0.40 pF fixed capacitor. On the schematic, `signoff sim signoff/vco.toml cal`
at ss_cold reads span_up_mhz 73.9 (its worst corner) and at ff_hot
span_down_net_mhz 67.3 (its worst corner).

The first replica fed VREF with 75 uA into 9.4 kOhm and ran the diode at
25 uA. The varactor gates push charge into VBV whenever the tank's common
mode or the control steps, and the replica only sinks it through its source
resistance, so VBV took about 100 ns to recover. In a scratch run on the
schematic at tt (band 9, one run that steps the control through 0.2, 0.4, 0.8
and 1.0 V, 70 ns each), the 0.8 V point still moved 2.8 MHz between its last
two 25 ns windows. The reference now runs 300 uA into 3.7 kOhm and the diode
83 uA, which costs about 0.2 mA of supply current (2.23 mA in all at tt). The same run with these values
and dwells of 110, 60, 120 and 60 ns moved at most 1.5 MHz at any corner.
