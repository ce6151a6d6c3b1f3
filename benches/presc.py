#!/usr/bin/env python3
"""Divide ratio of the presc bench from the waveforms that benches/presc.sp writes."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

WINDOW_START_S = 120e-9
CURRENT_CYCLES = 64


def divide_ratio(time, clock, divided, level, start=WINDOW_START_S):
    """Input cycles per divided cycle over the window that opens at start.

    The input frequency comes from the clock's whole periods in the window and
    the divided period from its first and last rising edges there. With fewer
    than two divided edges the output period is longer than the window, so the
    window's input cycle count is returned as a lower bound.
    """
    input_hz = measure.frequency(time, clock, start, time[-1])
    edges = measure.crossings(time, divided, level)
    edges = edges[edges >= start]
    if len(edges) < 2:
        return input_hz * (time[-1] - start), len(edges)
    return input_hz * (edges[-1] - edges[0]) / (len(edges) - 1), len(edges)


def figures(folder, vdd):
    names = ["v(tp)", "v(tn)", "v(div)", "v(xpresc.qp)", "i(vsense)", "i(vbias)"]
    columns = measure.read_wrdata(Path(folder) / "presc.txt", names)
    time = columns["time"]
    clock = columns["v(tp)"] - columns["v(tn)"]
    ratio, edges = divide_ratio(time, clock, columns["v(div)"], vdd / 2)

    # supply and CML swing over the first 64 input cycles of the window
    period = 1 / measure.frequency(time, clock, WINDOW_START_S, time[-1])
    stop = WINDOW_START_S + CURRENT_CYCLES * period
    supply = measure.mean_over_cycles(time, columns["i(vsense)"], clock, WINDOW_START_S, stop, 0.0)
    bias = measure.mean_over_cycles(time, columns["i(vbias)"], clock, WINDOW_START_S, stop, 0.0)
    inside = (time >= WINDOW_START_S) & (time <= stop)
    swing = columns["v(xpresc.qp)"][inside]
    return {
        "div_ratio": ratio,
        "div_edges": edges,
        "presc_i_ma": 1000 * (supply + bias),
        "cml_swing_v": float(swing.max() - swing.min()),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        sys.exit("presc.py: SIGNOFF_DIR and SIGNOFF_VDD must be set")
    values = figures(folder, float(vdd))
    if values["div_edges"] < 2:
        print("* fewer than two DIV edges in the window: div_ratio is a lower bound")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
