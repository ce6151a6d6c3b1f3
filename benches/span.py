#!/usr/bin/env python3
"""span bench: one forced band across the control range, and the step to its neighbours."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cal  # noqa: E402
import measure  # noqa: E402
import modelfit  # noqa: E402

# Every frequency is read less the trapezoidal rule's error, 1.8% at 30 ps
STEP_PS = 30
CONTROLS = (0.2, 0.6, 1.0)

# Each level as (band offset, control, dwell), read over the last READ_S of
# its dwell. The tank starts at 0.2 V, where it settles within 0.2 MHz in
# 160 ns. After a control step the varactor bias follows with a time constant
# of some 60 ns, so the control steps dwell longest. A band step settles
# within 0.3 MHz in 30 ns.
LEVELS = ((0, 0.2, 170e-9), (0, 0.6, 200e-9), (1, 0.6, 30e-9), (-1, 0.6, 30e-9), (0, 1.0, 175e-9))
READ_S = 8e-9

DECK = """* span: band {band} across the control range, {corner}
.include {header}
.include {netlist}
{levels}
{solver}
vsup SUP 0 {vdd}
rsup SUP VDD 0.2
{reference}
vctl CTL 0 pwl({control})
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
wrdata span.txt v(tp) v(tn)
.endc
.end
"""


def forced_band(environment=None):
    """Band code from SIGNOFF_BAND, which must have a neighbour on either side."""
    environment = os.environ if environment is None else environment
    text = environment.get("SIGNOFF_BAND")
    if text is None:
        raise measure.MeasureError("SIGNOFF_BAND is not set: give the band with --at band=N")
    try:
        band = int(float(text))
    except ValueError:
        raise measure.MeasureError(f"SIGNOFF_BAND is not a number: {text!r}") from None
    if band != float(text) or not 1 <= band <= 14:
        raise measure.MeasureError(f"SIGNOFF_BAND {text} is not a band from 1 to 14")
    return band


def schedule(band, levels=LEVELS, read_s=READ_S):
    """Each level as (code, control, start, stop, read_from)."""
    found, start = [], 0.0
    for offset, control, dwell in levels:
        if dwell <= read_s:
            raise measure.MeasureError(f"a dwell of {dwell:g} s is no longer than its read")
        found.append((band + offset, control, start, start + dwell, start + dwell - read_s))
        start += dwell
    return found


def control_wave(steps, edge_s=0.5e-9):
    """PWL points of the control over the schedule."""
    points = [(0.0, steps[0][1])]
    for _, control, start, _, _ in steps[1:]:
        if control != points[-1][1]:
            points += [(start, points[-1][1]), (start + edge_s, control)]
    return " ".join(f"{time * 1e9:.6g}n {level:g}" for time, level in points)


def readings(time, difference, steps):
    """Frequency of each (code, control) at the end of its last level, corrected for the time step."""
    found = {}
    for code, control, _, stop, read_from in steps:
        found[(code, control)] = measure.tank_frequency(time, difference, read_from, stop)
    return found


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    band = forced_band()

    # a half-step run, for the record of the time-step error, sets SIGNOFF_STEP_PS
    step = f"{float(os.environ.get('SIGNOFF_STEP_PS', STEP_PS)):g}p"
    steps = schedule(band)
    levels = [(code, start, stop, read_from) for code, _, start, stop, read_from in steps]
    cal.run(folder, "span", DECK.format(
        band=band, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
        levels=cal.UPPER_LEVELS.format(root=cal.ROOT), solver=cal.SOLVER, vdd=vdd, reference=measure.reference(),
        control=control_wave(steps), bits=modelfit.stepped_bits(levels, vdd, "2k"), step=step,
        stop=f"{steps[-1][3] * 1e9:g}n", corner=os.environ.get("SIGNOFF_CORNER", "?")))
    columns = measure.read_wrdata(folder / "span.txt", ["v(tp)", "v(tn)"])
    found = readings(columns["time"], columns["v(tp)"] - columns["v(tn)"], steps)

    tuning = {control: found[(band, control)] for control in CONTROLS}
    spans = measure.band_spans(tuning, [found[(band - 1, 0.6)], found[(band + 1, 0.6)]])
    figures = {f"{name}_mhz": spans[name] / 1e6 for name in ("span_up", "span_down", "step", "span_down_net")}
    figures["monotonic"] = spans["monotonic"]
    figures.update({f"f_{int(round(control * 10)):02d}_ghz": hz / 1e9 for control, hz in tuning.items()})
    figures.update(f_below_ghz=found[(band + 1, 0.6)] / 1e9, f_above_ghz=found[(band - 1, 0.6)] / 1e9, band=band)
    for name, value in figures.items():
        if not np.isfinite(value):
            raise measure.MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
