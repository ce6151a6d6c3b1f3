The filtered bias on the redrawn core
=====================================

The filtered bias of doc/notes/quiet-bias.rst met its noise targets, and on
the redrawn core it brought the whole phase-noise estimate from -95.6 to
-109.44 dBc/Hz at tt (pnoise, extracted tank, ISET code 2, the filtered bias
as merged at db9e238, run with the bench of 34799d0). It did not hold the other rows once it met the redrawn core, and
time ran out before it did, so the product keeps the unfiltered vco_tail of
8cd5137. DR18 stays open.

Leakage into the filtered gate line
-----------------------------------

At ff_hot, 1.08 V and IREF 5% low, with ISET code 0, the span bench read
span_down_net 41.8 MHz in the band that calibration lands (band 6), against
67.7 MHz with the unfiltered bias. A DC point of vco_tail alone showed why.
GT sat 17.5 mV above DB, and the tail carried 0.959 mA against 1.159 mA. The
three off segment switches of code 0 hold their gates at VDD and leak from
there into GT, and at 500 kOhm that leakage moves GT. The comment on the
filter resistor (about 2 nA, 1 mV) holds at tt only.

Fix tried: the segment switches and the off switch xpgt at L 0.5 um. GT then
sat 4.1 mV above DB at that corner, and span_down_net read 65.6 MHz in band 6
(ISET 0) and 68.8 MHz in band 5 (ISET 3). This fix is at 34799d0.

Wake-up settling at ss_cold
---------------------------

With that fix, the pdown bench at ss_cold failed in every setting (codes 0,
1 and 3 with IREF 5% high, and code 2 nominal). The amplitude still rose
0.25% between 280 and 340 ns after power-up, where the bench allows 0.2%. On
the first tank the same bias passed there (72.6 ns). The saved nodes of the
code 2 run show VBV still rising from 161 to 172 mV between 280 and 320 ns,
on its way to some 220 mV. Its 20 pF filter cap and the varactor gates are
charged from zero through the replica diode xmr, whose current falls away
as VBV nears its final value, while the bypass is on. VBP took 5 kOhm and
twice the current in one try (50 uA into xrp), and the failure did not move,
so VBV's charge sets it.

Two other changes were needed on the way and are not in the product either.
Code 0 read 0.398 V at ss_hot with IREF 5% low in the amp bench (limit 0.4 V)
with the filtered tail. 23 units for code 0 read 0.418 V.

Operating point at -40 C
------------------------

With the filtered bias the pnoise bench's carrier run at -40 C (tt process,
supply and EN held high from the start) found no DC point: gmin and source
stepping failed at the IREF node, while vco_tail alone converged. The bench's
temperature runs now power the part up from zero with the supply and the
reference ramped over 20 ns, as the cal bench does, and read the carrier while
the bypass is still on. The same runs serve the unfiltered bias.

What it would take
------------------

The VBV filter needs a drive that can charge its cap in the bypass time, for
example a replica leg of several times the current while the bypass is on,
or a smaller cap behind a larger resistor once the varactor gates' DC
current (20 to 70 nA at tt) is taken by a buffer rather than by the filter
resistor. Every setting's wake-up and span rows must then be rerun at
ss_cold and at ff_hot with 1.08 V.
