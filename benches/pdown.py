#!/usr/bin/env python3
"""Figures of the pdown bench from the waveforms that benches/pdown.sp writes."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import amp  # noqa: E402
import measure  # noqa: E402

EN_S = 80e-9
# The envelope settles with the varactor gates' bias, some 30 ns at a time,
# so the steady read comes 200 ns after EN.
WINDOW_S = (280e-9, 340e-9)


def figures(folder):
    columns = measure.read_wrdata(Path(folder) / "pdown.txt", amp.NAMES)
    time = columns["time"]
    difference = columns["v(tp)"] - columns["v(tn)"]
    inside = (time >= WINDOW_S[0]) & (time <= WINDOW_S[1])
    common = (columns["v(tp)"] + columns["v(tn)"]) / 2

    # stress over the whole wake-up, since the envelope may overshoot its final value
    awake = {name: values[time >= EN_S] for name, values in columns.items()}
    worst, device = amp.stress(awake)
    return {
        "vpk_steady": amp.steady_amplitude(time, difference, *WINDOW_S),
        "stress_v": worst,
        "vsd_tail_v": float(np.mean(columns["v(vdd)"][inside] - columns["v(xvco.vs)"][inside])),
        "vsd_pmos_v": float(np.mean(columns["v(xvco.vs)"][inside] - common[inside])),
    }, device


def main():
    amp.report(*figures(amp.run_folder("pdown.py")))
    return 0


if __name__ == "__main__":
    sys.exit(main())
