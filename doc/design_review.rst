Design review
=============

Before design, concrete cases were worked through the plan at its worst
corner, and each fault found is kept here with the test or run that now covers
it. Unless a row says otherwise, figures are from the run of ``.ci/run`` on a
clean clone of commit 11ae166, whose ``signoff run signoff/vco.toml``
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
     - cal raises cal_en at power-up at every corner; the logic bench
       checks the 87 cycles from cal_en to done on every search. The cal run calibrates from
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
       steps through 0.2, 0.4, 0.8 and 1.0 V after done) and the band step
       from the search's own windows, and solves with KLU. The core, varactors
       and bank switches are drawn with as few fingers as gate resistance
       allows (varactor gates contacted at both ends), so the extracted tank
       holds 101 MOS against 206 in the first count.
     - One extracted cal run at ss_cold took 18.0 min (1078 s CPU) on the
       first layout, with 138 MOS fingers and before KLU. cal now takes the
       neighbour band's step from the search's own last two count windows,
       which always run neighbouring codes, so the separate step run is gone
       (25.51 MHz at tt, against 25.46 MHz from the old run). In the run of
       ``.ci/run`` at 11ae166 the benches of both configurations summed
       168 min of CPU: cal 111, presc 18, amp 9, the planted converter fault
       7, startup 5, the planted fixed-pair fault 5, calmodel 5, modelfit 5,
       supply, pnoise, the tank bench and the flow 4. The run took 31 min
       on 8 cores.
   * - DR8
     - Once the tank is extracted, its netlists only feed LVS, so a circuit
       fault planted there never reaches a simulation.
     - serious
     - The circuit fault goes into presc_c2c, which stays schematic. The
       layout fault patches ``layout/vco_tank.py``, and the fault that moves
       the model patches ``spice/vco_bank.spice`` and the layout script
       together, each rebuilt with ``make layout``.
     - The faults check of both configurations in CI, which caught all four
       at 11ae166. ``tests/faults/presc_c2c_narrow_pmos.patch`` is caught by
       the prescaler row at ss_cold, ``tests/faults/tank_unit_wrong_bit.patch``
       by lvs, and the fixed-pair fault by cal_settle (DR9).
   * - DR9
     - Calibration absorbs a fault that only shifts the tank, so a fault that
       moves the model must move it beyond the bank's reach at every corner.
     - serious
     - The planted model fault leaves the varactors' coupling caps out of
       both the netlist and the layout script, so LVS still matches and the
       extracted tank carries it. It left the fixed capacitor pair out until
       the redrawn core cut that pair to 20 fF, which no longer moves the
       tank beyond the bank.
     - ``tests/faults/tank_varactor_caps_left_out.patch``, rebuilt with
       ``make layout``. The fixed-pair fault was caught at all five corners
       in the run of ``.ci/run`` at 11ae166 (band 15 at 2.588 to 2.652 GHz,
       settle_us 2.55 us). In the run of ``.ci/run`` at 45dc423 the new
       patch was not caught by cal_settle, because the model refused the
       tank's flat C-V curve and the row gave no value. It now names
       span_up_iset0, which caught it at 0 MHz in the run at d3461d2.
       A fault that moves the model stays open in signoff/pending.
   * - DR10
     - A model tank of the coil's 3.476 nH and the blocks' capacitance runs
       1.9 to 2.7% high, because the coil model carries about 51 fF of its
       own.
     - serious
     - The model decks include ``coil/coil.spice``. The tank's capacitance
       and conductance come from the extracted vco_tank as a whole, biased
       from vco_tail with the prescaler as its load, driven at TP and TN by
       a sine at the oscillation amplitude, from the first-harmonic current.
     - modelfit compares the model with the extracted transistors in all 16
       bands at 0.6 V. In the run of ``.ci/run`` at 11ae166 the worst band differed by
       0.121% (band 15), and cal_settle read 2.170 us at every corner with
       bands 6 to 10.
   * - DR11
     - vco_cal clears its edge counter only on a DIV edge, so a stopped DIV
       leaves a stale count that every later trial trusts.
     - moderate
     - The counter and its window synchroniser are reset from the reference
       domain during the settle cycle before each window, so a window with
       no DIV edge reads zero.
     - The logic bench (``benches/vco_cal_tb.sv``) stops DIV after the
       first trial, in the middle of the second window and for a whole
       search. Stopped after the first trial, the counts read 124, 0, 0 and
       0. Stopped in the second window, that window reads 60 and the later
       ones 0. Stopped throughout, every window reads 0. Each search ends
       done on cycle 84, at code 8, 8 and 0. The logic before the repair
       fails exactly these checks and ends at code 15. logic_bench and logic_reset read zero failures and zero
       unknown outputs, and the planted keep-bit fault
       (``tests/faults/cal_keep_off_by_one.patch``) gives 368 failures.
   * - DR12
     - VREF is 6 x IREF into rppd and VBV one V_SG below it, so the varactor
       step moved with IREF x R. Every bench fed an exact 50 uA, and a 10%
       lower IREF cut the tuning below f(0.6 V) at ff_hot and 1.08 V from
       96.8 to 78.5 MHz.
     - serious
     - The IP expects IREF as a bandgap voltage across an rppd resistor,
       50 uA at tt within 5%, so it follows rppd's corner and VREF becomes a
       ratio of rppd resistors. The benches make it that way at the pin, and
       ``iref_tol`` sets the tolerance's ends.
     - Rows at the adverse ends, found with short tuning runs in band 0 at
       ss_hot (``doc/notes/reference-current.rst``): ``band_high_edge_iref_high``
       and ``span_up_iref_high`` at ss_cold with IREF 5% high,
       ``amplitude_iref_low`` at ss_hot with IREF 5% low, and the ff_hot rows at
       1.08 V with IREF 5% low. In the run of ``.ci/run``
       at 633d833, IREF 5% high at ss_cold read a highest frequency of 2.514 GHz
       and 94.0 MHz of tuning above; IREF 5% low at ss_hot read 0.482 V of
       amplitude; and ff_hot at 1.08 V with IREF 5% low read 2.379 and
       2.567 GHz and 81.3 MHz of net tuning below.
   * - DR13
     - The coil's series resistance had no temperature coefficient, and a
       trial with the aluminium TC1 on it read 0.425 V of amplitude at
       ss_hot, 6% above the row.
     - serious
     - coil/coil.py gives the series resistors tc1 = 2.50e-3/K, the kit's
       3.53e-3/K less the skin effect's share, so Q falls from 10.0 to 8.96 at
       85 C. The tail mirror has 25 units (1.25 mA at tt) instead of 20.
     - ``tests/test_coil.py`` (Rs at -40, 27 and 85 C, the skin share, Q at
       85 C by hand and in ngspice). Every row was rerun with the hot coil in
       the run of ``.ci/run`` at 633d833: the worst amplitude is 0.509 V
       (ss_hot), the largest device voltage 1.342 V (ff_cold), the tail's
       headroom 0.214 V (ss_cold) and the supply 2.48 mA at tt.
   * - DR14
     - With DIV stuck every window reads 0 and vco_cal ends done at band 0,
       as a good calibration to code 0 does. A part beyond the bank's reach
       ends done at 0 or 15.
     - moderate
     - A ``fault`` output, set with done when a window read under 64 counts,
       or when the search ends at code 15 with a last count of 125 or more,
       or at code 0 with one of 119 or less.
     - The logic bench checks it in every case, among them the three
       DIV-stopped cases, a DIV that stalls for one window, and both ends at
       and beyond reach. The reset test covers it. The cal bench prints it,
       held clear by ``calibration_status`` at every corner. In the run of
       ``.ci/run`` at 633d833 it read 0 at every corner and mismatch sample.
   * - DR15
     - The tank's own row fed vco_tank from an ideal 1 mA and fixed VBP and
       VBV, and read 0.582 V at ss_hot where the whole circuit read 0.512 V.
     - moderate
     - benches/tank.sp includes vco_tail and feeds IREF as the other benches
       do.
     - ``tank_amplitude`` of signoff/vco_tank.toml. In the run of
       ``.ci/run`` at 633d833 it read 0.727 V at tt and 0.546 V at ss_hot in
       band 15 at 0.6 V, where the amp bench, the worst of bands 0 and 15
       over the control range, read 0.509 V at ss_hot.
   * - DR16
     - The PMOS finger order gave xmp1 both row-end drains (4 fF more on
       TP), the bank's gate lines ran under the TP trunk (4 fF more), and the
       pairs had no dummy gates.
     - moderate
     - Finger orders -AABB-BBAA- and -AABBBB-AAAABBBB-AAAABB- with dummy
       gates tied to the row's source, gate lines between the trunks, switch
       gates contacted near the axis and bias lines run on to the right edge.
     - ``signoff extract signoff/vco_tank.toml vco_tank``: TP 98.96 fF and
       TN 98.92 fF, drain junctions 26.60 um2 on both; drc and lvs of
       signoff/vco_tank.toml.
   * - DR17
     - The cal bench's 10 ps step read the tank 0.2% slow, in f_lo's passing
       direction. amp and tank read the amplitude at 45 to 60 ns, while the
       varactor gates still recovered. The first count window read up to
       11.5 MHz below later windows at the same code.
     - serious
     - The cal bench corrects its readings for the trapezoidal rule at the
       run's own steps. amp and tank read at 100 to 130 ns, and amp refuses a
       window whose halves differ by 0.2%. The first-window drift came from
       the tail gate filter (20 kOhm, some 85 ns), now 5 kOhm. VMID also
       moved to 0.6 VDD with a stiffer divider, because its bias PMOS was
       near threshold at ss_cold and an off bit's nodes lagged there.
     - ``doc/notes/time-step-dispersion.rst`` (runs at 7.5 and 5 ps, the
       code read by hand after done within 0.23 MHz of the 5 ps run),
       ``tests/test_measure.py`` (the correction against a fixed and a mixed
       step), ``tests/test_benches.py`` (steady amplitude), and the row
       ``first_window_drift``, at most 2 MHz at tt and ss_cold. In the run of
       ``.ci/run`` at 633d833 it read 0.49 MHz at tt and 0.39 MHz at
       ss_cold. The cal bench now takes 20 ps steps with xtrtol 7, within
       0.25 MHz of a run at 10 ps (same note).
   * - MD1
     - With EN low the prescaler's bias diode took vco_tail's mirror leakage,
       so every CML tail still conducted, the converter's output node floated
       at 0.92 V inside a conducting inverter, and the TSPC stages held D by
       charge, leaving DIV at whatever level the last edge set. The block drew
       0.72 uA at tt.
     - moderate
     - An NMOS clamps IBN to VSS while EN is low, and the least PMOS holds the
       converter's output node and each TSPC stage's D node at VDD, so every
       gate input sits at a rail and DIV is held low
       (``doc/notes/presc-power-down.rst``).
     - ``power_down_current`` at tt, printed at every corner by the pdown
       bench, and the planted fault ``tests/faults/tail_header_left_on.patch``,
       a bank supply header left on, which that row catches. In the run of
       ``.ci/run`` at 710d0a0 the pdown bench read 0.034 uA at tt and
       0.47 uA at ff_hot with EN low.
   * - MD2
     - With the tail's gate line parked at VDD, only the 50 uA of IREF brought
       it down on wake-up, through the filter resistor, and the wake-up took
       96 ns at ss_cold against the 100 ns row.
     - moderate
     - Half of the filter capacitor rests at VSS while off and is switched onto
       the gate line by EN, which drops it most of a V_SG at once without
       overshoot (``doc/notes/wake-gate-line-slew.rst``).
     - ``wake_up`` at every corner and ``wake_up_iset0`` to ``wake_up_iset3``
       at ss_hot with IREF 5% low. In the run of ``.ci/run`` at 710d0a0 the
       wake-up read at most 63 ns (ss_hot) in the default setting and
       66.7 ns with ISET 3.
   * - MD3
     - The pnoise estimate draws its 1/f line through 1 kHz, where the core
       pairs' flicker leads, and so leaves out the PMOS gate-bias resistors'
       white noise below the coupling corner, which gives 79% of the core's
       noise at 1 MHz and is upconverted as flicker noise is. With the
       measured noise at 1 MHz in place of the line, the estimate reads
       -100.6 dBc/Hz rather than -107.5.
     - serious
     - Not fixed. The bench prints the resistors' share beside its figure,
       and ``doc/notes/phase-noise-contributions.rst`` gives both figures and
       a core with longer pairs and 10 kOhm resistors that reads -111.0 and
       -104.8 dBc/Hz on the schematic. The stretch stays open in
       signoff/pending.
     - pnoise prints ``gate_bias_share_pct`` and ``gate_bias_to_white``.
   * - DR18
     - Bias noise reached the frequency through VBV and the tail. VBV carried
       70 nV/rtHz at 1 MHz, which with KVCO near 400 MHz/V gives some
       -93 dBc/Hz alone, and the gate line's 6 MHz filter was above the
       offset of use.
     - serious
     - Not fixed. A filtered bias (GT, VBV and VBP filtered at some 10 to
       50 kHz, long-channel mirrors, a tenfold reference and a bypass pulse
       after EN) met its noise targets and read -109.44 dBc/Hz for the whole
       estimate on the redrawn core. On that core it failed the wake-up's
       settling at ss_cold, and its off segment switches leaked into the
       filtered gate line at ff_hot. The product keeps the unfiltered bias.
     - ``doc/notes/quiet-bias.rst`` and
       ``doc/notes/quiet-bias-not-adopted.rst`` (the runs that failed and
       their causes). DR18 stands open in signoff/pending.
   * - DR19
     - The phase-noise estimate read only the core's Leeson term, from a
       differential .noise, which can't see common-mode bias noise.
     - serious
     - pnoise prints the core's term as ``core_dbc`` and adds every
       low-frequency path. The gains on VBV, VBP, the tail current and the
       supply come from one transient with each source stepped both ways and
       the frequency read from zero crossings. The frequency noise comes from
       a .noise whose output sums the varactor gates, the PMOS gates and the
       tail current with those gains, so every source counts once with its
       signs, the tank's own gate resistors included. ``l1m_dbc`` is the sum,
       and the bench prints each path's gain, density and term, the device
       shares and the IREF term. The core's white term was checked against
       the impulse sensitivity function.
     - ``doc/notes/phase-noise-estimate.rst``,
       ``doc/notes/pnoise-step-dwell.rst``, ``doc/notes/isf-check.rst``
       (0.3 dB between the two white terms on the first core),
       ``tests/test_pnoise.py`` and ``tests/test_isf_check.py``, and the
       stretch rows. At d3461d2 the whole estimate reads -94.63 dBc/Hz at tt
       against -111.88 for the core's term alone.
   * - DR21
     - The band's movement after calibration with supply, reference and
       temperature was not stated.
     - moderate
     - pnoise prints df/dVDD and df/dIREF at the fixed code from the gains
       and the bias's DC transfers, and f at band 8 and 0.6 V at -40, 27 and
       85 C (tt process). The datasheet states them with the temperature
       change after calibration that uses up the span margin.
     - ``doc/notes/phase-noise-estimate.rst`` (the pushing checked against
       carriers at the supply and IREF ends) and the datasheet's section on
       drift after calibration.
   * - DR20
     - The tail settings were not judged where they bind. The headroom rows of
       codes 0 and 1 read band 15, though the headroom binds in band 0, some
       38 mV lower. Code 3's took IREF nominal, though VS rises with IREF. The
       wake-up rows of codes 0, 1 and 3 ran at ss_hot alone, while the gate
       line is slowest at ss_cold. The tuning spans were held for code 2
       alone, though f(0.6 V) moves some 20 MHz between codes 0 and 3.
     - moderate
     - Every headroom row reads the amp bench (bands 0 and 15) at ss_cold,
       code 3 with IREF 5% high. Wake-up rows at ss_cold for codes 0, 1
       and 3, with IREF 5% high, which wakes slower there than 5% low
       (51.6 against 49.7 ns for code 0). A short span bench forces the band
       that calibration lands for each setting and corner and tunes it across
       the control range (``doc/notes/span-bench.rst``).
     - ``tail_headroom_iset0``, ``tail_headroom_iset1`` and
       ``tail_headroom_iset3``, ``wake_up_iset0_cold`` to
       ``wake_up_iset3_cold``, ``span_up_iset0`` and ``span_up_iset3`` at
       ss_cold with IREF 5% high, and ``span_down_net_iset0`` and
       ``span_down_net_iset3`` at ff_hot with 1.08 V and IREF 5% low. In
       the run of ``.ci/run`` at 7b079f4 they read 0.240, 0.223 and 0.173 V of headroom, wake-up in
       51.6, 52.6 and 55.9 ns, 92.0 and 96.3 MHz above and 79.6 and 80.8 MHz
       below. The crossings rerun found code 3's headroom short at
       ss_cold_bcs (``doc/notes/iset3-headroom-fast-passives.rst``), which
       stands open in signoff/pending.
   * - DR22
     - IREF shown entering the IP, no pin voltage or VCTRL source given,
       first-core figures shown as the product's.
     - moderate
     - Pins give the sink's 0.41 V floor and VCTRL's drive. Figures name
       their core and run.
     - Datasheet's Pins and Results.
   * - DR23
     - The core's NMOS row had its only substrate tap below its 24 um
       fingers, so their top 4.6 um lay over 20 um from a tie (LU.b). The
       kit's deck, which signoff runs, passed it.
     - serious
     - A second tap above the gate buses, strapped to VSS through the middle
       dummy: every part within 13.7 um of a tie.
     - ``doc/notes/core-nmos-upper-tap.rst``. The kit's run_drc.py in full
       and a scratch reading of the rule, both run outside CI at d3461d2; no
       committed check catches this form of the rule.

SR1 came from a second reading of the plan, after the first review's fixes.
DR7 to DR11 came from a review of the drawn-tank and model plans after the
first landing, and DR12 to DR17 from a review of the signed-off VCO, whose
cases were checked against the files and, where a row says so, by a run of
the landed benches with one change. MD1 to MD3 were met while building the
power-down and the tail setting. DR18 to DR21 came from a review of the
landed modes. DR18 stands open in signoff/pending. DR23 came from a
reading of the drawn tank against the kit's latch-up rule.
