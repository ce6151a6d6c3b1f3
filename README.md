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

RESULTS_TABLE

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
