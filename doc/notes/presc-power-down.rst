Prescaler biased and floating with EN low
=========================================

With EN low, vco_tail stops sourcing IBN, but its off mirror device still
leaks into the prescaler's bias diode. We ran the prescaler alone at tt with
IBN switched off by EN and vco_tail's 20 um mirror device left across it with
its gate at VDD (schematic, scratch runs). IBN settled at 0.22 V, and since
every CML and converter tail mirrors that diode, the block still drew 0.72 uA.
The converter's pair output Y was left between its off mirror and its off
pair at 0.92 V, where the output inverter conducts. With the clock stopped
low, the D node of each TSPC stage was held by charge alone (1.18 V in the
first stage, 4 mV in the second), so DIV rested at whatever level the last
edge had left, in this run at VDD.

Fix: an inverter makes ENB from EN, and a 0.5 um NMOS clamps IBN to VSS while
EN is low. Every tail is then off, and the clock gates follow IBN to VSS
through their bias resistors. A 0.15 um PMOS holds Y at VDD, so CK1 rests
low, and a 0.15 um PMOS in each TSPC stage holds D at VDD. X is then low, Y is
precharged high and Q is low, so every CMOS gate input sits at a rail and DIV
is held low. Each pull-up adds about 0.13 fF to its node.

The same runs give, from the operating point with EN low:

=========  ====================  ===============  =====
corner     VDD pin, EN low       sunk from IBN    DIV
=========  ====================  ===============  =====
tt         2.1 nA                0.16 nA          0 V
ss_cold    0.09 nA               0.002 nA         0 V
ss_hot     2.3 nA                0.69 nA          0 V
ff_cold    1.8 nA                0.06 nA          0 V
ff_hot     133 nA                10.5 nA          0 V
=========  ====================  ===============  =====

At ff_hot, 97 nA of that is the off tails of the CML divider and the
converter, 44 um of NMOS with nearly VDD across them, and 17 nA is in each
TSPC stage. The second column is vco_tail's mirror leakage, which the clamp
returns to VSS. When EN rises again with IBN, DIV divides by 8 from its first
periods. The scratch runs bring IBN back at once, so vco_tail's own restart is
not in them.

With EN high the presc bench reads as before, within 0.0001 in the divide
ratio at every corner. The prescaler's own VDD current at 2.5 GHz rose by
0.2 uA (0.5550 to 0.5552 mA at tt), which is the added drains' charge.
