# amrod-tank datasheet

amrod-tank is a 2.4 GHz LC voltage-controlled oscillator with start-up band
calibration, delivered as hard IP for a low-power transceiver on IHP SG13G2.
A complementary cross-coupled core drives a tank made of a TopMetal2 coil, a
PMOS varactor pair and a 4-bit binary MIM bank. A divide-by-8 prescaler
drives the calibration logic, which counts the divided clock against a 40 MHz
reference and binary-searches the bank code after `cal_en` rises. In the
chosen band the oscillator covers 2.40 to 2.48 GHz for a control voltage of
0.2 to 1.0 V. It runs from one supply of 1.08 to 1.32 V over -40 to 85 C and
uses sg13_lv devices only.

The core, varactors and bank form the drawn cell vco_tank. The tail mirror,
the prescaler and the coil model are delivered as netlists, and the logic
as synthesisable SystemVerilog that goes through the kit's stock OpenROAD
flow.

## Pins

The analog top level is the subcircuit `vco` in `spice/vco.spice`.

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, substrate at VSS |
| EN | in | enable, active high, a logic level on VDD. Low turns the VCO off |
| ISET1, ISET0 | in | tail current setting, static while EN is high, logic levels on VDD. Code 2 (ISET1 high) is the default |
| IREF | out | reference current, 50 uA at tt within 5%. The IP sources IREF from VDD through a PMOS diode, and the SoC sinks it. The pin sits one V_SG below VDD, down to about 0.41 V at ss_cold with 1.08 V, so the sink must keep its current down to that voltage, as a simple NMOS mirror does. A sink that needs more, such as a cascode or a V-to-I converter with its resistor at the pin, starves the IP at slow and cold, where the tank fails to start. The current must follow the rppd corner (about 45 uA at the high-resistance corner, 56 uA at the low one), as a bandgap voltage across rppd gives it when a simple mirror carries it to the pin. The phase-noise figure assumes 1.2 pA/rtHz of noise at 1 MHz, that of rppd alone, and each doubling of it moves the figure by 0.04 dB |
| VCTRL | in | control voltage, 0.2 to 1.0 V, higher is lower frequency. The varactors' source, drain and well sit on this pin. VCTRL must be driven from a low impedance at the carrier's harmonics, such as a loop filter whose last shunt capacitor sits at the pin. Through 1 kOhm with no capacitor at the pin, ISET 0 falls below 0.4 V at ss_hot with IREF 5% low |
| B0 to B3 | in | band code from `band[3:0]`, higher is lower frequency |
| TP, TN | out | tank nodes, to the coil and the prescaler |
| DIV | out | prescaler output, f/8, to the logic's `div` |

The calibration logic is `vco_cal` in `rtl/vco_cal.sv`.

| port | direction | description |
|---|---|---|
| clk | in | 40 MHz reference |
| rst_n | in | asynchronous reset, active low |
| cal_en | in | a rising edge starts a calibration |
| div | in | prescaler output |
| manual, band_in[3:0] | in | manual band mode, `band` follows `band_in` |
| band[3:0] | out | bank code, to B0 to B3 |
| done, busy | out | calibration state |
| fault | out | asserted with `done` when a window read under 64 (DIV stalled), or when the search ended at code 15 with a last count of 125 or more or at code 0 with one of 119 or less |
| count[7:0] | out | the last window's count |

## Operation

The VCO runs while EN is high. With EN low the tail mirror, every bias
branch, the prescaler and the bank's supply are off, TP, TN and the core's
source node rest at VSS through switches, and DIV is held low. IREF is then
parked at VSS by an NMOS switch and cut from the reference diode, so a sink
made as a bandgap voltage across rppd draws no current from the IP while it
is off, and the SoC may leave its reference on. After EN rises the tank
reaches 90% of its amplitude within the wake-up time in the table below. A
calibration must start after that, so `cal_en` should rise at least 100 ns
after EN. The logic then waits 8 reference cycles (200 ns) before its first
window, which is the same wait that the cal bench takes from power-up, where
EN rises with the supply.

ISET selects how much of the tail mirror drives the core. The lower codes
trade amplitude for current, and code 3 gives the most amplitude. It should
be changed only while EN is low or before a calibration, since the band
chosen at 0.6 V moves with the amplitude.

After `cal_en` rises the logic waits 8 reference cycles for the tank to
start, then tries the bank bits from the MSB. Each trial settles for one
cycle, counts DIV over a 16-cycle (400 ns) window and takes 2 cycles to bring
the count across to the reference domain. A bit is kept when the count is at
least 122, which is 2.44 GHz, so the search ends 87 cycles after the `cal_en`
edge, 84 of them in the search itself. The counter is cleared from the
reference domain before every window, so a window without DIV edges reads
zero. The control voltage must be held at 0.6 V during the search. Once done
is asserted the band holds until the next `cal_en` edge or reset.

A count of 121 or 122 depends on the phase of DIV against the reference, so
the calibrated f(0.6 V) lands anywhere from about 2.42 GHz to 2.46 GHz plus
one band step (25 to 33 MHz). The band-edge figures below are taken at the
worse of these landings.

## Modes

The figures below come from the run of `.ci/run` on a clean clone of commit
d3461d2 (extracted tank), which ended `SIGNOFF PASS`. The amplitude and
wake-up of codes 0, 1 and 3 are from the pdown bench, in band 15 at 1.0 V,
the case of least amplitude in the amp bench at every corner, and code 2's
from the amp and pdown rows. The tail headroom is the amp bench's least over
bands 0 and 15, which binds in band 0. The phase noise is the whole estimate
of the pnoise bench (core and bias paths), and the figure of merit takes the
core's power as the supply times the tail's nominal current.

| ISET | tail | supply current at tt | amplitude, ss_hot, IREF 5% low | wake-up, ss_hot, IREF 5% low | largest device voltage, ff_cold | tail headroom, ss_cold | phase noise at 1 MHz, tt (estimate) | figure of merit |
|---|---|---|---|---|---|---|---|---|
| 0 | 22 units, 1.10 mA | 2.28 mA | 0.404 V | 57.6 ns | 1.340 V | 0.283 V | -95.1 dBc/Hz | 161.7 dB |
| 1 | 24 units, 1.20 mA | 2.39 mA | 0.443 V | 55.7 ns | 1.344 V | 0.268 V | -95.2 dBc/Hz | 161.4 dB |
| 2 (default) | 25 units, 1.25 mA | 2.44 mA | 0.459 V (amp, bands 0 and 15) | 55.5 ns (IREF nominal) | 1.346 V (amp) | 0.260 V | -94.6 dBc/Hz | 160.6 dB |
| 3 | 29 units, 1.45 mA | 2.64 mA | 0.522 V | 59.0 ns | 1.349 V | 0.216 V (IREF 5% high) | -95.5 dBc/Hz | 160.7 dB |

Code 0 was chosen on the first core as the least tail that keeps 0.4 V at
ss_hot with IREF 5% low (21 units read 0.393 V), and on the redrawn core it
keeps 4 mV of that in the pdown bench. That bench drives VCTRL through
1 kOhm, but its IREF source has 1 MOhm from the pin to VSS, so its IREF 5% low
is only 3.9% low at ss_hot. With IREF exactly 5% low, code 0 keeps 0.4 V only
with VCTRL driven as the pin table asks. Code 3 stops where the tail keeps
some 0.19 V at ss_cold, about the knee of its output conductance. The whole
estimate barely moves with the setting, because the unfiltered bias sets it
in every code. Code 0 has the best figure of merit by 0.3 dB, which is within
the estimate's uncertainty (see Phase noise). The stretch goal of
-110 dBc/Hz is missed in every setting.

At ss_cold with IREF 5% high, where the gate line is slowest, the wake-up
takes 42.0, 44.3 and 50.4 ns for codes 0, 1 and 3. The span bench forces the
band that calibration lands for each setting and tunes it across the control
range. Code 0 tunes 77.2 MHz above f(0.6 V) in band 9 and code 3 80.5 MHz in
band 7 at ss_cold with IREF 5% high, and 67.8 and 68.4 MHz below it, less one
band step, in bands 6 and 5 at ff_hot with 1.08 V and IREF 5% low (at least
60 MHz). At tt code 2 calibrates to band 7 at 2.4451 GHz. The other codes
were not calibrated at tt on the redrawn core. At the crossing of slow
transistors with fast resistors (ss_cold_bcs) code 3 kept only 0.148 V of
tail headroom on the first core, or 0.138 V with IREF 5% high, and this was
not rerun on the redrawn core (`doc/crossings.rst`).

With EN low the supply current reads 0.034 uA at tt and 0.47 uA at ff_hot,
where leakage peaks (pdown bench). From EN rising to 90% of the final
amplitude in band 15 at 1.0 V takes 34 ns at tt and at most 55 ns over the
corners (ss_hot).

## Phase noise

The phase noise is an estimate, because ngspice has no periodic noise
analysis. The pnoise bench adds two kinds of term. The core's own term is
Leeson's formula, with the noise factor and 1/f corner from a .noise of the
shorted tank and the coil's Q. Every low-frequency source then reaches the
frequency through a bias node, and adds K^2 S / (2 fm^2), where K is the
frequency's gain on that node and S its noise density. The gains come from a
short transient at band 8 and 0.6 V with VBV, VBP, the tail current and the
supply each stepped up and down, read from zero crossings. The densities come
from one .noise whose output is the frequency noise itself, so a source that
reaches the tank by two paths (the gate line feeds VBV, VBP and the tail)
counts once with its signs (`doc/notes/phase-noise-estimate.rst`).

At tt, ISET code 2, band 8 and 0.6 V (pnoise, extracted tank, `signoff sim
signoff/vco.toml pnoise --corner tt --samples 0 --at vdd=1.2 --at iref_tol=1
--at iset=2` at d3461d2, whose figures equal those of the pnoise run at tt in
the run of `.ci/run` there):

| term at 1 MHz | gain | density at 1 MHz | L(1 MHz) |
|---|---|---|---|
| core, Leeson (F 6.77, 1/f corner 2.35 MHz, coil Q 9.97) | | | -111.88 dBc/Hz |
| VBV at the tank | 368 MHz/V | 68.4 nV/rtHz | -95.00 dBc/Hz |
| VBP at the tank | 278 MHz/V | 74.2 nV/rtHz | -96.71 dBc/Hz |
| tail current | -119 MHz/mA | 205 pA/rtHz | -95.25 dBc/Hz |
| IREF (the reference's own rppd) | | 1.18 pA/rtHz | -118.41 dBc/Hz |
| every bias source, summed with signs | | | -94.72 dBc/Hz |
| whole estimate | | | -94.63 dBc/Hz |

On this circuit the frequency answers the two directions of a bias step
unequally. In the runs of `doc/notes/pnoise-step-dwell.rst`, 200 ns holds in
place of 60 ns moved the whole estimate from -95.64 to -98.27 dBc/Hz, so the
figure is uncertain by some 3 dB. The VBV and VBP lines count the noise at
the tank's pins. The sum also counts
the varactor and PMOS gate resistors inside the tank. Most of the bias noise
comes from the VBP leg (53%), the reference diode (23%) and the VBV leg (12%)
of vco_tail, whose gate line is filtered at 6 MHz only. A filtered bias that
read -109.44 dBc/Hz in its runs is described in
`doc/notes/quiet-bias-not-adopted.rst` and is not yet in the product. The
specification's stretch of -110 dBc/Hz is not met.

![Phase noise terms](vco_phase_noise.png)

The core's white term was checked against the impulse sensitivity function
on the schematic tank, from charge injected at 32 phases and the devices'
noise over the cycle (`doc/notes/isf-check.rst`). On the first core the two
agree within 0.4 dB.

## Drift after calibration

Calibration absorbs static errors, but what moves after it comes out of the
band's margins. At tt, ISET code 2, band 8 and 0.6 V, carrier runs of the
pnoise bench give:

| figure | value | runs |
|---|---|---|
| df/dVDD | -11.7 MHz/V (2.4218 GHz at 1.14 V, 2.4204 GHz at 1.26 V) | pnoise with `--at vdd=1.14` and `--at vdd=1.26`, at fd27e6f |
| df/dIREF | +0.34 MHz per % (-2.8 MHz at IREF 5% low, +0.6 MHz at 5% high) | pnoise with `--at iref_tol=0.95` and `--at iref_tol=1.05`, at fd27e6f |
| f at -40, 27 and 85 C | 2.4126, 2.4187 and 2.4130 GHz | the bench's carrier runs at each temperature, powered up from zero and read over 220 to 250 ns, in the run of `.ci/run` at d3461d2 |

The bench prints only the two ends of the temperature range, but f peaks
near 27 C, so the ends understate the drift. The 27 C figure was read from
that run's waveform with the bench's own frequency measure. Over the whole
range f moves 6.1 MHz, and no slope describes it. The bench also prints
df/dVDD and df/dIREF from its gains and the bias's DC transfers, but on this
circuit its gains are not linear over the steps (see Phase noise), and those
prints scatter from run to run, so we give the carrier figures.

At tt the calibrated band's edges lie 36.6 and 35.7 MHz outside the channel
range (2.3634 and 2.5157 GHz in the run at d3461d2). Less the 6.1 MHz over
temperature and the 2.8 MHz of the supply's whole range, at least 26 MHz is
left, so a part calibrated at any temperature and supply keeps its band over
the ranges at tt. The drift over temperature was measured at tt only, and the
other process corners must be measured before this is stated for them.

## Results

Every figure below comes from the run of `.ci/run` on a clean clone of
commit d3461d2, on the redrawn core, whose `signoff run signoff/vco.toml` and
`signoff run signoff/vco_tank.toml` both ended `SIGNOFF PASS`. "Extracted
layout" means the drawn vco_tank extracted, with the coil model, and the tail,
the rest switches and the prescaler as schematics with estimated wire loads.
"Schematic" means the prescaler bench, which has no tank. The typical column
is tt, and the worst column is the worst of the five corners, or of the
mismatch samples where the row has them.

| figure | limit | typical | worst (where) | origin | bench |
|---|---|---|---|---|---|
| calibrated band, lowest frequency | at most 2.40 GHz | 2.363 GHz | 2.373 GHz (ff_hot) | extracted layout | cal |
| calibrated band, highest frequency | at least 2.48 GHz | 2.516 GHz | 2.509 GHz (ss_cold) | extracted layout | cal |
| f(0.6 V) from 2.44 GHz after calibration | at most 50 MHz at tt | 5.1 MHz | | extracted layout | cal |
| calibration done with a stable code | 1 | 1 | 1 (every corner and sample) | extracted layout | cal |
| count window against measured frequency | at most 1 count | 0.69 | 0.90 (ff_hot) | extracted layout | cal |
| tuning above f(0.6 V) | at least 60 MHz | 95.7 MHz | 89.1 MHz (ss_cold) | extracted layout | cal |
| tuning below f(0.6 V), less one step | at least 60 MHz | 96.6 MHz | 86.5 MHz (ff_hot) | extracted layout | cal |
| calibration fault flag | 0 | 0 | 0 (every corner and sample) | extracted layout | cal |
| first count window against a reading after done | at most 2 MHz at tt and ss_cold | 0.45 MHz | 0.45 MHz (tt) | extracted layout | cal |
| tank amplitude, peak differential | at least 0.4 V | 0.625 V | 0.480 V (ss_hot) | extracted layout | amp |
| start-up from a 1 mV kick, band 15 | at most 100 ns | 6.3 ns | 10.7 ns (ss_hot) | extracted layout | startup |
| prescaler divide ratio, 2.0 to 3.0 GHz | 7.99 to 8.01 | 7.9993 | 7.9965 (ss_cold, 2.5 GHz) | schematic | presc |
| core and prescaler supply current | at most 6 mA at tt | 2.44 mA | | extracted layout | supply |
| largest device gate-drain or gate-source voltage | at most 1.5 V | 1.21 V | 1.35 V (ff_cold) | extracted layout | amp |
| highest frequency, ss_cold with IREF 5% high | at least 2.48 GHz | | 2.501 GHz | extracted layout | cal |
| tuning above f(0.6 V), ss_cold with IREF 5% high | at least 60 MHz | | 80.9 MHz | extracted layout | cal |
| tank amplitude, ss_hot with IREF 5% low | at least 0.4 V | | 0.459 V | extracted layout | amp |
| lowest frequency, ff_hot at 1.08 V, IREF 5% low | at most 2.40 GHz |  | 2.390 GHz | extracted layout | cal |
| highest frequency, ff_hot at 1.08 V, IREF 5% low | at least 2.48 GHz |  | 2.556 GHz | extracted layout | cal |
| tuning below f(0.6 V) less one step, ff_hot at 1.08 V, IREF 5% low | at least 60 MHz |  | 70.3 MHz | extracted layout | cal |
| tank amplitude, ff_hot at 1.08 V | at least 0.4 V |  | 0.547 V | extracted layout | amp |
| start-up, ff_hot at 1.08 V | at most 100 ns |  | 7.5 ns | extracted layout | startup |
| prescaler divide ratio, ff_hot at 1.08 V | 7.99 to 8.01 |  | 7.9998 | schematic | presc |
| supply current with EN low | at most 1 uA at tt (own row) | 0.034 uA | 0.47 uA (ff_hot, printed) | extracted layout | pdown |
| wake-up from EN to 90% of amplitude, band 15 at 1.0 V | at most 100 ns (own row) | 34 ns | 55 ns (ss_hot) | extracted layout | pdown |
| calibration time from cal_en, model with the logic | at most 2.5 us | 2.170 us | 2.170 us (every corner), bands 4 to 8 | model, from the extracted tank | calmodel |
| model against transistors, worst of 16 bands at 0.6 V | at most 1% at tt | 0.424% (band 15) | | model, from the extracted tank | modelfit |
| logic testbench, failed checks | 0 | 0 | | RTL | logic |
| reset test, unknown outputs | 0 | 0 | | RTL | logic |
| OpenROAD flow, routing, antenna, DRV and DRC violations | 0 | 0 | | routed | flow |
| worst setup or hold slack, slow and fast corners, 5% derate | at least 0 ns | | 0.299 ns (slow), 0.097 ns (fast) | routed | flow |
| tank alone, amplitude in band 15 at 0.6 V (vco_tank.toml) | at least 0.4 V | 0.649 V | 0.509 V (ss_hot) | extracted layout | tank |
| phase noise at 1 MHz, whole estimate (stretch) | at most -110 dBc/Hz | -94.6 dBc/Hz | | extracted layout | pnoise |

At tt calibration lands band 7 at 2.445 GHz, and in the four mismatch
samples band 6 at 2.469 to 2.475 GHz, within the landing range given under
Operation. In the
calibrated band at tt the cal bench's five control points, 0.2 V apart, read
KVCO from 113 to 415 MHz/V on the transistors.

## From the model

The model is the Verilog-A tank in `models/vco_tank.va`, with the coil model,
an XSPICE divide-by-8 and the logic in d_cosim. Its parameters come from the
extracted vco_tank at the same corner and sample: capacitance per bit and the
varactor's large-signal curve from a sine drive at the oscillation amplitude,
a swing term from two drive amplitudes, and the core's gm, current limit and
loss from the operating point and both amplitudes. In all 16 bands at 0.6 V
the model agrees with the extracted transistors within 0.424% at tt (worst in
band 15, the modelfit run of `.ci/run` at d3461d2, on the redrawn core).

Every other figure and plot of this section is the first core's, and none
was rerun on the redrawn core. The figures below are from `make mismatch`
(calmodel at tt, nominal and 20 fixed-seed mismatch samples), recorded in
`doc/data/mismatch.csv` from a run at commit ad05d20 with the coil's temperature coefficient, IREF from a
bandgap voltage over rppd and the 25-unit tail. All 21 runs settled in
2.170 us.

| figure | nominal | over the 20 samples |
|---|---|---|
| band chosen | 8 | 8 in 19 samples, 7 in 1 |
| f(0.6 V) - 2.44 GHz at the reset code 0, before calibration | +239.3 MHz | +233.6 to +249.3 MHz |
| f(0.6 V) - 2.44 GHz at code 8, before calibration | -8.9 MHz | -13.7 to -0.5 MHz |
| f(0.6 V) - 2.44 GHz after calibration | -8.9 MHz | -11.8 to +13.8 MHz |
| KVCO in the calibrated band, 0.2 to 1.0 V, first core's model | 150 to 404 MHz/V | 130 to 418 MHz/V |

A window's count is the whole number of DIV periods in its 400 ns plus the
edge that opens it, so a code that runs 121.3 to 121.6 periods (2.426 to
2.431 GHz) reads 121 or 122 depending on the phase of DIV against the
reference. In the nominal run code 8 ran 121.56 periods and read 122, so bit 3
was kept, and codes 12, 10 and 9 (116.5, 119.0 and 120.2 periods) were
dropped, which leaves band 8 at -8.9 MHz. In sample 8 code 8 ran 121.32
periods and read 121, so bit 3 was dropped, and codes 4, 6 and 7 (127.0, 124.1
and 122.7 periods) were kept, which ends in band 7 at +13.8 MHz. Both are
within one band step of 2.44 GHz, as the search promises. The periods were
read from each run's model waveform over its count windows. KVCO peaks near
0.65 V, where the varactors turn from depletion to inversion. The model is
fitted at 0.6 V, and near 0.2 and 1.0 V the shipped core's transistors tune
well below this (see Results), so a loop must not be designed on the KVCO
range above.

![Tuning curves of the 16 bands on the first core's model (ad05d20), with its extracted points (633d833)](vco_tuning.png)

![KVCO in the calibrated band against VCTRL, the first core's model (ad05d20)](vco_kvco.png)

![Calibration trace on the first core's model at tt (ad05d20)](vco_cal_trace.png)

![Frequency error before and after calibration, and the band chosen, over mismatch, on the first core's model (ad05d20)](vco_cal_mismatch.png)

## Layout

![vco_tank](vco_tank_layout.png)

TP and TN leave by the top edge on TopMetal2
towards the coil, VS, VBP, VBV and VCTRL by the left edge towards vco_tail,
and B0 to B3, VDD and VSS by the bottom edge. Both devices of each core pair
own equal drain and source stripes, with a dummy gate at each row end. The
NMOS pair's 24 um fingers have a substrate tap at both ends, tied to VSS
through the middle dummy. The two taps are drawn 27.3 um apart, so every part
of the active lies within 13.7 um of one, inside the 20 um of LU.b. The
redrawn cell is 39,284 um2 (`signoff run signoff/vco_tank.toml` in the run of
`.ci/run` at d3461d2). On the first tank the extracted wiring of TP and TN
read 98.96 and 98.92 fF (`signoff extract signoff/vco_tank.toml vco_tank` at
commit c160d21), and it was not read again on the redrawn tank.

## Notes

- The cal bench takes 20 ps steps, at which the trapezoidal rule reads an LC
  tank about 0.8% (19 MHz) slow, and corrects its frequencies for that at the
  run's own steps, to within about a third of a MHz. The logic counts the
  simulated DIV, so a run can land one band away from where the circuit
  would, and the rows then judge that band. The calmodel bench takes
  10 ps, modelfit 20 ps, and pnoise and span 30 ps, and each corrects its
  tank frequencies the same way.
- The phase noise is an estimate, the core's Leeson term plus every bias
  path (see Phase noise). The 1/f corner of the core's term comes from the
  devices' flicker at the DC point, which the impulse sensitivity check does
  not test.
- The coil is a lumped model, not drawn. Its inductance and loss come from
  the spiral's geometry in `coil/coil.py`.
