#!/usr/bin/env python3
"""modelfit bench: the tank model against the extracted transistors in all 16 bands at 0.6 V."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import tankmodel  # noqa: E402

CODES = range(16)
# The tank starts from its operating point and its varactor gates take some
# 100 ns to recover from the common-mode drop, so the first band is long.
# A code step then settles within 0.01% in 12 ns.
FIRST_S = 150e-9
DWELL_S = 18e-9
READ_S = 6e-9
MODEL_FIRST_S = 30e-9
MODEL_DWELL_S = 20e-9
MODEL_READ_S = 10e-9

# Both runs read their frequencies less the trapezoidal rule's error at their
# own steps, which is 0.8% at 20 ps.
STEP_PS = 20

TRANSISTOR_DECK = """* modelfit: the VCO on transistors, every band at 0.6 V, {corner}
.include {header}
.include {netlist}
.include {root}/spice/presc.spice
.include {root}/spice/vco.spice
.option klu
vsup SUP 0 {vdd}
rsup SUP VDD 0.2
{reference}
vctl CTL 0 0.6
rctl CTL VCTRL 1k
{bits}
xvco VDD 0 IREF VDD ISET0 ISET1 VCTRL B0 B1 B2 B3 TP TN DIV vco
cdiv DIV 0 5f
ikick TP TN pulse(0 20u 1n 20p 20p 60p 1)

.control
set wr_singlescale
set wr_vecnames
save v(tp) v(tn)
tran {step} {stop}
wrdata transistors.txt v(tp) v(tn)
.endc
.end
"""

MODEL_DECK = """* modelfit: the tank model, every band at 0.6 V, {corner}
.include {header}
{card}
ntank TP TN VCTRL B0 B1 B2 B3 tankmodel
xcoil TP TN 0 coil
vctl VCTRL 0 0.6
{bits}
ikick TP TN pulse(0 20u 1n 20p 20p 60p 1)

.control
set wr_singlescale
set wr_vecnames
save v(tp) v(tn)
tran {step} {stop}
wrdata model.txt v(tp) v(tn)
.endc
.end
"""


def schedule(first, dwell, read):
    """Each code's level and the window it is read over: [(code, start, stop, read_from)]."""
    levels = []
    for code in CODES:
        start = 0.0 if code == 0 else first + (code - 1) * dwell
        stop = first + code * dwell
        levels.append((code, start, stop, stop - read))
    return levels


def stepped_bits(levels, vdd, resistance):
    """PWL sources that step the band code through the levels, MSB pins included."""
    lines = []
    for bit in range(4):
        points = [(0.0, vdd if levels[0][0] >> bit & 1 else 0.0)]
        for code, start, _, _ in levels[1:]:
            level = vdd if code >> bit & 1 else 0.0
            points += [(start, points[-1][1]), (start + 0.1e-9, level)]
        wave = " ".join(f"{time * 1e9:.6g}n {level:g}" for time, level in points)
        if resistance:
            lines.append(f"vb{bit} BD{bit} 0 pwl({wave})\nrb{bit} BD{bit} B{bit} {resistance}")
        else:
            lines.append(f"vb{bit} B{bit} 0 pwl({wave})")
    return "\n".join(lines)


def band_table(path, levels):
    """Frequency of each code over its reading window."""
    columns = measure.read_wrdata(path, ["v(tp)", "v(tn)"])
    difference = columns["v(tp)"] - columns["v(tn)"]
    return {code: measure.tank_frequency(columns["time"], difference, read_from, stop) for code, _, stop, read_from in levels}


def worst_error(model, transistors):
    """Worst relative difference of the model from the transistors, in percent, and its band."""
    if sorted(model) != sorted(transistors) or not model:
        raise measure.MeasureError(f"band tables differ: {sorted(model)} against {sorted(transistors)}")
    errors = {code: 100 * abs(model[code] / transistors[code] - 1) for code in transistors}
    band = max(errors, key=lambda code: errors[code])
    return measure.worst(errors.values(), max), band


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    if not tankmodel.OSDI.exists():
        sys.exit(f"modelfit.py: {tankmodel.OSDI} is missing: run `make`")
    settings = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
                "blocks": tankmodel.BLOCKS.format(root=tankmodel.ROOT, vdd=vdd, reference=measure.reference()),
                "corner": os.environ.get("SIGNOFF_CORNER", "?"), "vdd": vdd, "reference": measure.reference()}

    # a half-step run, for the record of the time-step error, sets SIGNOFF_STEP_PS
    step = f"{float(os.environ.get('SIGNOFF_STEP_PS', STEP_PS)):g}p"

    values, _ = tankmodel.characterise(folder, settings)
    card = tankmodel.model_card(values)
    (folder / "tankmodel.card").write_text(card + "\n")

    levels = schedule(FIRST_S, DWELL_S, READ_S)
    tankmodel.run(folder, "transistors", TRANSISTOR_DECK.format(
        root=tankmodel.ROOT, bits=stepped_bits(levels, vdd, "2k"), step=step, stop=f"{levels[-1][2] * 1e9:g}n",
        **{key: settings[key] for key in ("header", "netlist", "corner", "vdd", "reference")}))
    transistors = band_table(folder / "transistors.txt", levels)

    model_levels = schedule(MODEL_FIRST_S, MODEL_DWELL_S, MODEL_READ_S)
    tankmodel.run(folder, "model", MODEL_DECK.format(
        card=card, bits=stepped_bits(model_levels, vdd, None), step=step, stop=f"{model_levels[-1][2] * 1e9:g}n",
        **{key: settings[key] for key in ("header", "corner")}))
    model = band_table(folder / "model.txt", model_levels)

    error, band = worst_error(model, transistors)
    print(f"err_pct = {error:.6g}")
    print(f"worst_band = {band}")
    for code in CODES:
        print(f"f_transistor_{code:02d}_ghz = {transistors[code] / 1e9:.6g}")
        print(f"f_model_{code:02d}_ghz = {model[code] / 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
