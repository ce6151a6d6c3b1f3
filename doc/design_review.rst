Design review
=============

The plan was reviewed before design by working concrete cases through it at
the worst corner. This table keeps each finding with the test or run that now
covers it. Figures are from the schematic at tt (``signoff sim signoff/vco.toml
BENCH --corner tt``) unless a line says otherwise. The corners are closed in
later work, so a "covered by" entry that names a bench means the bench prints
the figure at every corner of ``signoff run``, not that every corner meets it.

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
     - Varactor gates coupled through 6.3 pF MIMs and biased at VBV (0.2 V
       from vco_tail) through 20 kOhm, which puts the C-V step near 0.6 V.
     - cal prints ``monotonic`` from five control points and both side spans
       (``span_up_mhz``, ``span_down_mhz``). TT_SPANS
   * - DR2
     - Both pairs DC cross-coupled need V_GS,n + abs(V_GS,p) plus the tail,
       1.3 to 1.4 V at ss_cold against 1.08 V.
     - serious
     - PMOS gates coupled through 570 fF MIMs and biased at VBP (0.25 V), so
       the stack is V_GS,n + V_SD,p + V_SD,tail.
     - amp prints ``vsd_tail_min`` and ``vsd_pmos_min``. TT_VSD
   * - DR3
     - Off bank switch nodes pulled to VDD see 1.7 V from drain to gate at
       ff_hot in band 0.
     - serious
     - Off switch nodes are pulled through 100 kOhm to a 0.6 V mid-rail made
       in vco_bank, by a bias inverter on that rail.
     - amp prints ``stress_v`` over the core, varactors, tail and one switch
       of each state, held below 1.5 V by the project's row
       ``device_stress``. TT_STRESS
   * - DR4
     - A tank that decays after the kick reads t90 well under 100 ns, because
       its "final" amplitude is near zero.
     - moderate
     - t90 counts only when the last tenth of the run is steady within 2% and
       at least 0.4 V peak, otherwise the run length is printed.
     - ``tests/test_measure.py`` (decaying and small steady envelopes), and
       startup prints ``vpk_final``. TT_STARTUP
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
       checks the 87 cycles from cal_en to done. TT_CAL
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
       +45 MHz reports 2.465 GHz). TT_EDGES
