Design review
=============

Before design, concrete cases were worked through the plan at its worst
corner, and each fault found is kept here with the test or run that now covers
it. Figures are from one ``signoff run signoff/vco.toml`` on the schematic,
with estimated wire loads and the coil model. Nothing here is extracted yet,
and the crossings of the specification's ranges have not been run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - Varactor gate at the tank's common mode: from 0.2 to 0.6 V the varactor
       stays in depletion, frequency rises with control, and the band gains
       almost nothing above f(0.6 V).
     - serious
     - Varactor gates coupled through 6.3 pF MIMs and biased through 5 kOhm at
       VBV, 0.23 V from 100 uA into 2 kOhm in vco_tail, which puts the C-V
       step near 0.6 V. VBV is fixed, not yet a replica of the PMOS
       threshold.
     - cal prints ``monotonic`` from five control points and both side spans
       (``span_up_mhz``, ``span_down_mhz``). At tt the chosen band tunes
       +158 and -164 MHz about f(0.6 V). Every corner and sample reads
       monotonic, and the narrowest spans are +90 MHz (ss_cold) and -107 MHz
       (ff_hot).
   * - DR2
     - Both pairs DC cross-coupled need V_GS,n + abs(V_GS,p) plus the tail,
       1.3 to 1.4 V at ss_cold against 1.08 V.
     - serious
     - PMOS gates coupled through 570 fF MIMs and biased at VBP (0.25 V), so
       the stack is V_GS,n + V_SD,p + V_SD,tail.
     - amp prints ``vsd_tail_min`` and ``vsd_pmos_min``. The tail keeps
       0.41 V at tt and 0.24 V at ss_cold, the PMOS 0.34 V and 0.35 V.
   * - DR3
     - Off bank switch nodes pulled to VDD see 1.7 V from drain to gate at
       ff_hot in band 0.
     - serious
     - Off switch nodes are pulled through 100 kOhm to a 0.6 V mid-rail made
       in vco_bank, by a bias inverter on that rail.
     - amp prints ``stress_v`` over the core, varactors, tail and one switch
       of each state, held below 1.5 V by the project's row
       ``device_stress``. It reads 1.22 V at tt and 1.34 V at worst
       (ff_cold).
   * - DR4
     - A tank that decays after the kick reads t90 well under 100 ns, because
       its "final" amplitude is near zero.
     - moderate
     - t90 counts only when the last tenth of the run is steady within 2% and
       at least 0.4 V peak, otherwise the run length is printed.
     - ``tests/test_measure.py`` (decaying and small steady envelopes), and
       startup prints ``vpk_final``. t90 is 8.0 ns at tt to a steady
       0.63 V, and 10.1 ns at worst (ss_hot).
   * - DR5
     - A prescaler bench with an ideal bias voltage fails at ss_cold where the
       product would not.
     - moderate
     - presc takes IBN, a current from vco_tail, and makes its own tail
       bias. The presc bench instantiates vco_tail fed from the bench IREF.
     - presc bench, every corner and 8 mismatch samples.
   * - DR6
     - With cal_en at power-up the MSB window opens before the tank runs and
       clears the MSB.
     - moderate
     - The search waits 8 CLK40 cycles after cal_en and settles 1 cycle a
       bit, 84 cycles (2.10 us) in all.
     - cal raises cal_en at power-up at every corner; the Icarus smoke test
       checks the 87 cycles from cal_en to done. The cal run calibrates from
       power-up at every corner and sample, with f(0.6 V) at most 15 MHz
       from 2.44 GHz.
   * - SR1
     - The band-edge rows read one landing. A count of 121 or 122 at the
       threshold depends on the phase of DIV against CLK40, so a band that
       tunes only 45 MHz above f(0.6 V) passes in simulation and misses
       2.48 GHz on one part in four.
     - serious
     - cal computes the edges at the plan's worst landings, f_hi = 2.42 GHz +
       upper span and f_lo = 2.46 GHz + one step - lower span, and reports
       the worse of these and the landed edges. The project's rows
       ``span_up`` and ``span_down_net`` hold the spans.
     - ``tests/test_measure.py`` (a band landed at 2.453 GHz that tunes
       +45 MHz reports 2.465 GHz). cal prints both the landed and the
       worst-landing edges, and the rows hold the worst-landing ones. At tt
       they are 2.321 and 2.578 GHz against the landed 2.292 and 2.613 GHz.

SR1 came from a second reading of the plan, after the first review's fixes.
