ISET 3 runs out of tail headroom with fast resistors at slow and cold
=====================================================================

The crossings were run again with the tail settings (``make -j 3 crossings``
at commit 73ce165). At ss_cold_bcs (slow transistors at -40 C and 1.08 V,
with bcs resistors and capacitors) the amp bench read the tail's source-drain
voltage in band 0 as 0.197, 0.181, 0.174 and 0.148 V for codes 0 to 3. Code 3
misses the 0.15 V that the headroom rows hold. With IREF 5% high as well
(``signoff sim crossings/crossings.toml amp -j 1 --corner ss_cold_bcs --samples 0
--at vdd=1.08 --at iref_tol=1.05 --at iset=3``) it read 0.138 V.

The benches make IREF as the SoC does, a bandgap voltage over rppd, so with
bcs resistors IREF runs some 10% high while the transistors are slow. Code 3
mirrors 29 units of that current into the core, VBP and the core's V_SG rise
with it, and VS climbs toward VDD. At ss_cold with wcs resistors the same code
keeps 0.173 V with IREF 5% high, which is why the corner rows pass.

Not fixed yet. Each tail unit costs some 7 mV of headroom here, so code 3
would need about three units fewer (26 against the default's 25) to keep
0.15 V with IREF 5% high at this crossing, which leaves little of the setting.
The other ways are a tail with a lower saturation voltage (wider units, which
load VS) or a code 3 that the datasheet limits to a reference without rppd's
spread. The item stands in ``signoff/pending`` with its figure.
