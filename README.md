# amrod-tank

amrod-tank is a 2.4 GHz LC voltage-controlled oscillator with start-up band
calibration, built as hard IP for a low-power transceiver on IHP SG13G2. A
complementary cross-coupled core drives a tank made of a TopMetal2 coil, a PMOS
varactor pair and a 4-bit binary bank of MIM capacitors. A divide-by-8
prescaler feeds a SystemVerilog calibration that counts the divided clock
against a 40 MHz reference for 400 ns and binary-searches the bank code, so
that the chosen band covers 2.40 to 2.48 GHz for a control voltage of 0.2 to
1.0 V. The supply is 1.08 to 1.32 V and the temperature -40 to 85 C.

The IP takes a reference current of 50 uA at IREF. The IP sources IREF from
VDD through a PMOS diode, and the SoC sinks it. The pin sits one V_SG below
VDD, down to about 0.41 V at ss_cold with 1.08 V, so the sink must keep its
current down to that voltage, as a simple NMOS mirror does. A sink that needs
more, such as a cascode or a V-to-I converter with its resistor at the pin,
starves the IP at slow and cold, where the tank fails to start. The current
must follow the rppd corner of this kit (about 45 uA at the high-resistance
corner and 56 uA at the low one), as a bandgap voltage across an rppd
resistor gives it when a simple mirror carries it to the pin, and it must
stay within 5% of that value. vco_tail mirrors it into rppd to set the
varactors' bias, which is then a ratio of rppd resistors and holds over the
corners.

EN switches the VCO off between bursts, when it draws only leakage, and
ISET[1:0] sets the core's tail current from a low-power value to one with
more amplitude. The datasheet gives both modes.

The circuits are hand-written SPICE on the kit's sg13_lv devices, rppd and
rhigh resistors and cap_cmim capacitors. Device sizes come from gm/ID tables made by
`tables/gmid.py` and delay tables made by `tables/delay.py`. The coil is a
lumped model written by `coil/coil.py` from the spiral's geometry.

## Block diagram

```
               VDD
                |
   IREF <--- [vco_tail] -- VS --> PMOS sources of vco_core
   (50 uA to    |  VBP, VBV (replica)       IBN (prescaler bias, 100 uA)
   a sink)      |  VDDT (bank supply)           |
   EN --------->|  ISET1, ISET0 (tail setting)  |
                |                              |
        +------------------ vco_tank ---------|----------+
        | [vco_core]  NMOS pair DC cross-coupled          |
        |             PMOS pair gates via cap_cmim, at VBP |
        | [vco_var]   PMOS varactors, gates via cap_cmim   |
        |             at VBV, S/D/well at VCTRL            |
        | [vco_bank]  4-bit cap_cmim + NMOS switches       |
        +-------------------- TP  TN --------------------+
                              |    |
                            [coil] (model)
                              |    |
   EN -> [vco_rest]: TP, TN to VSS while off
   TP, TN -> [presc]: MIM coupling -> CML /2 -> C2C -> TSPC /2 -> TSPC /2 -> DIV
             (EN: bias clamped, DIV held low while off)                  |
   CLK40 -> [vco_cal] <--------------------------------------------------+
              band[3:0] -> B0..B3 of vco_bank, done, fault
```

## Results

The run of `.ci/run` on a clean clone of commit d3461d2 ended `SIGNOFF PASS`
for both `signoff/vco.toml` and `signoff/vco_tank.toml`, and every row of
both passed, with the phase noise's stretch goal reported as missed. The
open items, the stretch among them, are listed in signoff/pending. The
run's figures, typical and worst of each row, are in the Results section of the datasheet,
`doc/datasheet.md`. In every bench the tank (core, varactors and bank) is the
layout drawn by `layout/vco_tank.py` and extracted by signoff, with the coil
as its generated model. The tail mirror, the rest switches (vco_rest) and the
prescaler are schematics with junction areas and estimated wire loads, and
the logic runs in d_cosim. signoff labels the figures of `signoff/vco.toml`
"schematic" because the tail, the rest switches and the prescaler are not
drawn. The model rows come from the Verilog-A model, whose parameters each
run derives from the extracted tank at its own corner. The logic rows come
from Icarus and the flow rows from the routed logic. The phase noise is an
estimate, since ngspice has no periodic noise analysis: the core's Leeson
term from .noise and the coil's Q, plus every bias path through the
frequency's measured gain on that node. It reads -94.6 dBc/Hz at 1 MHz
against the stretch goal of -110 dBc/Hz, because the bias is not yet
filtered (DR18 in signoff/pending).

The datasheet also gives the modes, the model's figures over mismatch and
its plots. The crossings of the specification's ranges are recorded in
`doc/crossings.rst`, and the drawn tank is shown in `doc/vco_tank_layout.png`.

## Model

`models/vco_tank.va` is a behavioural tank for ngspice, compiled by OpenVAF
(`make models`). Between TP and TN it holds a capacitance set by the band
code and VCTRL, which rises with the square of the swing, a loss, and the
core as a current i_limit tanh(gm v / i_limit). It uses ddt and smooth
functions only. Its parameters are not stored anywhere: calmodel and modelfit
derive them at their own corner, sample and tail setting from the extracted
vco_tank, biased from vco_tail and loaded by the prescaler, in three runs.
The tail setting reaches the model through its core parameters, which the
runs take at the bench's `iset` (`--at iset=N`), and modelfit's row stays on
the default setting. An AC run
gives the capacitance and conductance of every code at the operating point,
a short transient finds the tank's common mode under drive, and a transient
driven at TP and TN by a sine at the oscillation amplitude gives the
varactor's large-signal curve and two amplitudes from the first-harmonic
current. The model decks include the coil model, whose own 51 fF a bare
inductor would lose, and drive the logic through a comparator bridge on TP
and an XSPICE divide-by-8.

## Logic

Besides the band, `done` and the last count, `rtl/vco_cal.sv` asserts `fault`
with `done` when a window read under 64 counts (DIV stalled or never
started), or when the search ended at code 15 with a last count of 125 or
more, or at code 0 with one of 119 or less (the part is out of the bank's
reach). The cal bench prints it at every corner, where it must read clear.

`rtl/vco_cal.sv` is checked by a self-checking Icarus testbench around a
behavioural VCO (`benches/vco_cal_tb.sv`) and a reset test that fails on any
unknown output (`benches/vco_cal_reset_tb.sv`), both run by the logic bench.
The flow bench runs the kit's stock OpenROAD flow on it with the files in
`flow/` (clk at 40 MHz, div at 375 MHz, both library corners), and times the
routed design at the slow and fast corners with a 5% derate. The density and
fill rules of the platform's DRC deck are left out, because they are met by
the chip's own fill and not by a 122 um block.

## Layout

`layout/vco_tank.py` draws vco_tank from the kit's PCells, made one at a time
by KLayout's Python and placed with gdstk, from placement tables and straight
wires. The cell is symmetric about a vertical axis, with TP on the left and
TN on the right. The coil lands on TopMetal2 pins at the top edge, where the
NMOS and PMOS pairs sit in common-centroid rows with their coupling MIMs.
The rows are -AABB-BBAA- (NMOS) and -AABBBB-AAAABBBB-AAAABB- (PMOS), where -
is a dummy gate tied to the row's source net, so both devices of a pair own
equal drain and source stripes with sources at the row ends. The bank's gate
lines run between the TP and TN trunks, and the extracted TP and TN wiring
read 98.96 and 98.92 fF on the first tank (`signoff extract
signoff/vco_tank.toml vco_tank`, summing every capacitor on each net), and
were not read again on the redrawn core. The varactor pair lies below them, mirrored about the axis, and the bank fills
the bottom, with its 30 unit MIMs in common centroid by bit inside dummies and
each switch in the channel between its two units. VS, VBP, VBV and VCTRL leave
by the left edge towards vco_tail (and run on to the right edge, so that TP
and TN see the same lines), and B0 to B3, VDD and VSS by the bottom
edge.

| port | edge | meaning |
|---|---|---|
| TP, TN | top | tank nodes, to the coil and the prescaler |
| VS | left | core PMOS sources and well, from the tail mirror |
| VBP | left | core PMOS gate bias |
| VBV | left | varactor gate bias from the replica |
| VCTRL | left | control voltage, varactor source, drain and well |
| B0 to B3 | bottom | band code from the calibration logic |
| VDD, VSS | bottom | bank drivers' supply (VDDT, switched off with EN by vco_tail) and substrate |

`make layout` writes `build/gds/vco_tank.gds`, which is never committed.
`signoff/vco_tank.toml` holds its DRC, LVS and a row on the tank alone, and
`signoff/vco.toml` lists vco_tank as a drawn leaf, so every bench simulates
the extracted cell.

## Getting started

The project needs ngspice 45 with XSPICE and d_cosim, OpenVAF, Icarus
Verilog, Yosys with read_slang, OpenROAD-flow-scripts under `$FLOW_HOME`,
Magic, Netgen and KLayout, Python 3, the IHP SG13G2 kit under `$PDK_ROOT`,
and `signoff`. `make deps` installs the Python packages (pytest, numpy,
matplotlib, gdstk and klayout), and each command below runs it first.

Calibrate at typical on the model, with the logic, in about a minute,
and print the chosen band, the calibration time and the tuning curve:

    make calmodel

Calibrate the whole VCO on transistors at typical, with the tank extracted,
in about 8 to 10 minutes of one core, and print the chosen band, its frequencies
over the control range, the band step and the calibration's fault flag:

    make cal

Both build what they need first (the Python packages, the logic, the model
and the layout) and run at the nominal supply and reference alone. Each ends
with the rows it met, from `signoff sim`.

Run the tests and the whole sign-off, as CI does:

    bash .ci/run

`.ci/run` installs what the project uses and then runs `make check`, which
builds the logic, the Verilog-A model, the coil model and the layout, runs
the product-code tests, and signs off `signoff/vco_tank.toml` and
`signoff/vco.toml`. On an 8-core machine the whole of `.ci/run` took 26
to 33 minutes of wall and 149 to 185 CPU-minutes (at commits 7b079f4 and
d362361, the same benches), and 26.3 minutes and 153.5 CPU-minutes at
3a4ffee, so a 2-core machine needs some 75 to 95 minutes
(`doc/notes/signoff-cost.rst` has each bench's share). At d3461d2 it took
75.1 minutes and 432 CPU-minutes on an 8-core machine some 2.3 to 3.3 times slower
by the note's speed check, and on 2 cores of that speed it would need some
3.6 hours, beyond CI's 120 minutes.
Longer runs are make targets of their own, which CI does
not run: `make crossings` for the crossings of the specification's ranges,
`make datasheet-data` for the model's mismatch sweep and the datasheet's
tables in `doc/data/`, and `make plots` for the datasheet's plots from those
tables. `make flow` runs the logic through the OpenROAD flow alone.

## Sign-off

`signoff` is the project's sign-off tool, and the project needs it to run
the benches at every corner and to check the drawn tank.
`signoff run signoff/vco.toml` runs every bench of the configuration at
typical, slow and fast corners of process, supply and temperature, with
fixed-seed mismatch samples at typical, and holds each figure to the
specification. `signoff run signoff/vco_tank.toml` runs DRC and LVS of the
drawn tank and its own row. Both run the planted faults. Only a run whose last
line reads `SIGNOFF PASS` is signed off. Until then the open items are listed,
with their reasons and figures, in `signoff/pending`, which CI prints.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block, and the top level `vco` |
| `coil/` | the coil generator, its geometry and the generated model |
| `rtl/` | the calibration logic and its d_cosim wrapper |
| `models/` | the Verilog-A tank model |
| `flow/` | the OpenROAD flow's configuration and constraints for the logic |
| `benches/` | ngspice decks, command benches, the logic's testbenches and their measurement code |
| `tables/` | gm/ID and delay table generators and the tables |
| `layout/` | the layout script of the drawn tank |
| `signoff/` | the sign-off configurations, the locked rows and corners, and the open items |
| `crossings/` | the configuration of the crossing runs |
| `mismatch/` | the configuration of the model's mismatch sweep |
| `tests/` | tests of the product code; inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the datasheet with its tables, plots and their generators, the design review table, the crossings and notes on design failures |
