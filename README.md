# amrod-tank

amrod-tank is a 2.4 GHz LC voltage-controlled oscillator with start-up band
calibration, built as hard IP for a low-power transceiver on IHP SG13G2. A
complementary cross-coupled core drives a tank made of a TopMetal2 coil, a PMOS
varactor pair and a 4-bit binary bank of MIM capacitors. A divide-by-8
prescaler feeds a SystemVerilog calibration that counts the divided clock
against a 40 MHz reference for 400 ns and binary-searches the bank code, so
that the chosen band covers 2.40 to 2.48 GHz for a control voltage of 0.2 to
1.0 V. The supply is 1.08 to 1.32 V and the temperature -40 to 85 C.

The circuits are hand-written SPICE on the kit's sg13_lv devices, rppd
resistors and cap_cmim capacitors. Device sizes come from gm/ID tables made by
`tables/gmid.py` and delay tables made by `tables/delay.py`. The coil is a
lumped model written by `coil/coil.py` from the spiral's geometry.

## Block diagram

```
               VDD
                |
   IREF ---> [vco_tail] -- VS --> PMOS sources of vco_core
   (50 uA)      |  VBP, VBV                 IBN (prescaler bias, 100 uA)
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
   TP, TN -> [presc]: MIM coupling -> CML /2 -> C2C -> TSPC /2 -> TSPC /2 -> DIV
                                                                         |
   CLK40 -> [vco_cal] <--------------------------------------------------+
              band[3:0] -> B0..B3 of vco_bank, done
```

## Results

All figures below come from one `signoff run signoff/vco.toml` on the
schematic (every block on transistors with estimated wire loads, the coil as
its generated model, the logic in d_cosim). The typical column is the tt
corner; the worst column is the worst of the five corners, or of the four
mismatch samples where the row has them. Nothing here is extracted yet.

| figure | limit | typical | worst (where) | bench |
|---|---|---|---|---|
| calibrated band, lowest frequency | at most 2.40 GHz | 2.321 GHz | 2.376 GHz (ff_hot) | cal |
| calibrated band, highest frequency | at least 2.48 GHz | 2.578 GHz | 2.510 GHz (ss_cold) | cal |
| band chosen, f at 0.6 V | | code 9, 2.455 GHz | codes 8 to 11 over corners | cal |
| f(0.6 V) from 2.44 GHz after calibration | at most 50 MHz | 15.3 MHz | 15.3 MHz (tt) | cal |
| calibration done with a stable code | 1 | 1 | 1 | cal |
| count window against measured frequency | at most 1 count | 0.24 | 0.50 (tt sample 4) | cal |
| tuning above f(0.6 V) | at least 60 MHz | 158 MHz | 90 MHz (ss_cold) | cal |
| tuning below f(0.6 V), less one step | at least 60 MHz | 139 MHz | 84 MHz (ff_hot) | cal |
| tank amplitude, peak differential | at least 0.4 V | 0.585 V | 0.508 V (ss_hot) | amp |
| start-up from a 1 mV kick, band 15 | at most 100 ns | 8.0 ns | 10.1 ns (ss_hot) | startup |
| prescaler divide ratio, 2.0 to 3.0 GHz | 7.99 to 8.01 | 7.9996 | 7.9986 (ss_cold, 2.5 GHz) | presc |
| core and prescaler supply current | at most 6 mA | 2.04 mA | | supply |
| largest device gate-drain or gate-source voltage | below 1.5 V | 1.22 V | 1.34 V (ff_cold) | amp |
| phase noise at 1 MHz, Leeson estimate (stretch) | -110 dBc/Hz | -107.3 dBc/Hz | | pnoise |

The calibration time on the model, the model's agreement with the
transistors, the logic's bench and the flow are not built yet and are listed
in `signoff/pending`, as are the drawn and extracted core.

## Getting started

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Python 3
with numpy and pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`.

Calibrate at typical and print the chosen band and its frequencies:

    make cal

Run the tests and the whole sign-off, as CI does:

    make check

`.ci/run` installs what the project uses and then runs `make check`.

## Sign-off

`signoff` is the project's sign-off tool and is needed to run the benches at
every corner. `signoff run signoff/vco.toml` runs every bench of the
configuration at typical, slow and fast corners of process, supply and
temperature, with fixed-seed mismatch samples at typical, and holds each
figure to the specification. Only a run whose last line reads `SIGNOFF PASS`
is signed off. Until then the open items are listed, with their reasons and
figures, in `signoff/pending`, which CI prints.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block, and the top level `vco` |
| `coil/` | the coil generator, its geometry and the generated model |
| `rtl/` | the calibration logic and its d_cosim wrapper |
| `benches/` | ngspice decks, command benches and their measurement code |
| `tables/` | gm/ID and delay table generators and the tables |
| `signoff/` | the sign-off configuration, the locked rows and corners, and the open items |
| `tests/` | tests of the product code; inputs in `tests/cases/` |
| `doc/` | the design review table and notes on design failures |
