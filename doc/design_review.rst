Design review
=============

Before design, concrete cases were worked through the plan at its worst
corner, and each fault found is kept here with the test or run that now covers
it. Unless a row says otherwise, figures are from the run of ``.ci/run`` on a
clean clone of commit bd693d1, whose ``signoff run signoff/vco.toml``
simulates the drawn tank extracted, with the coil model, and the tail and
prescaler as schematics with estimated wire loads.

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
     - Varactor gates coupled through 5.4 pF MIMs and biased through 5 kOhm at
       VBV, which a diode-connected PMOS replica of the varactor holds one
       V_SG below a 0.75 V reference in vco_tail, so the C-V step follows the
       threshold and stays near 0.6 V at every corner.
     - cal prints ``monotonic`` from five control points and both side spans
       (``span_up_mhz``, ``span_down_mhz``). At tt the chosen band tunes
       +111 and -138 MHz about f(0.6 V). Every corner and sample reads
       monotonic, and the narrowest spans are +83 MHz (ss_cold) and, less one
       step, -81 MHz (ff_hot) and -72 MHz (ff_hot at 1.08 V).
   * - DR2
     - Both pairs DC cross-coupled need V_GS,n + abs(V_GS,p) plus the tail,
       1.3 to 1.4 V at ss_cold against 1.08 V.
     - serious
     - PMOS gates coupled through 570 fF MIMs and biased at VBP (0.25 V), so
       the stack is V_GS,n + V_SD,p + V_SD,tail.
     - amp prints ``vsd_tail_min`` and ``vsd_pmos_min``. The tail keeps
       0.42 V at tt and 0.25 V at ss_cold, the PMOS 0.35 V and 0.36 V.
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
       startup prints ``vpk_final``. t90 is 7.6 ns at tt to a steady
       0.62 V, and 10.0 ns at worst (ss_hot).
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
       power-up at every corner and sample, with f(0.6 V) at most 22 MHz
       from 2.44 GHz (ss_hot).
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
       they are 2.348 and 2.531 GHz against the landed 2.306 and 2.555 GHz.
   * - DR7
     - Extraction writes one MOS a finger, so an extracted cal run is two to
       three times slower than the 12 minutes one takes on the schematic, and
       nine of them push CI far past 30 minutes.
     - serious
     - cal takes its tuning points inside the calibration run (the control
       steps through 0.2, 0.4, 0.8 and 1.0 V after done) plus one run for
       the neighbour band's step, and solves with KLU. The core, varactors
       and bank switches are drawn with as few fingers as gate resistance
       allows (varactor gates contacted at both ends), so the extracted tank
       holds 101 MOS against 206 in the first count.
     - One extracted cal run at ss_cold took 18.0 min (1078 s CPU) on the
       first layout, with 138 MOS fingers and before KLU. In the run of
       ``.ci/run`` a cal run on the final tank took 13 to 14 min of CPU for
       its calibration and 1.4 min for the step run, and all benches of both
       configurations summed 200 min of CPU (cal 149, presc 20, amp 11, the
       planted converter fault 9, startup 6, supply, pnoise and the tank
       bench 4), about 5% over the 190 min budgeted for a CI machine with
       2 cores. The run took 42 min on 8 cores, partly shared with other
       simulations.
   * - DR8
     - Once the tank is extracted, its netlists only feed LVS, so a circuit
       fault planted there never reaches a simulation.
     - serious
     - The circuit fault goes into presc_c2c, which stays schematic. The
       layout fault patches ``layout/vco_tank.py`` and is rebuilt with
       ``make layout``.
     - The faults check of both configurations in CI.
       ``tests/faults/presc_c2c_narrow_pmos.patch`` is caught by the
       prescaler row at ss_cold (div_ratio 7.899 at 2.5 GHz and 164, a lower
       bound with DIV stopped, at 3.0 GHz), and
       ``tests/faults/tank_unit_wrong_bit.patch`` by lvs.
   * - DR9
     - Calibration absorbs a fault that only shifts the tank, so a fault that
       moves the model must move it beyond the bank's reach at every corner.
     - serious
     - The model's planted fault leaves out the fixed capacitor pair.
     - Not built yet. The Verilog-A model, its calmodel bench and the fault
       are listed in ``signoff/pending``.
   * - DR10
     - A model tank of the coil's 3.476 nH and the blocks' capacitance runs
       1.9 to 2.7% high, because the coil model carries about 51 fF of its
       own.
     - serious
     - The model deck includes ``coil/coil.spice``, and the tank's
       capacitance and conductance come from the extracted vco_tank as a
       whole, driven at TP and TN at the oscillation amplitude.
     - Not built yet. The calmodel and modelfit benches are listed in
       ``signoff/pending``.
   * - DR11
     - vco_cal clears its edge counter only on a DIV edge, so a stopped DIV
       leaves a stale count that every later trial trusts.
     - moderate
     - The count is to be cleared from the reference domain before each
       window, and a window with no DIV edge read as zero.
     - Not built yet. The logic is unchanged, and its bench, which stops DIV
       in the middle of a search, is listed in ``signoff/pending``.

SR1 came from a second reading of the plan, after the first review's fixes.
DR7 to DR11 came from a review of the drawn-tank and model plans after the
first landing.
