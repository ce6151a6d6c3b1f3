#!/usr/bin/env python3
"""Figures of the startup bench from the waveform that benches/startup.sp writes."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

KICK_S = 1e-9


def figures(folder):
    columns = measure.read_wrdata(Path(folder) / "startup.txt", ["v(tp)", "v(tn)"])
    t90, final = measure.settle_time(columns["time"], columns["v(tp)"] - columns["v(tn)"], KICK_S)
    return {"t90_ns": t90 * 1e9, "vpk_final": final}


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("startup.py: give the run folder, or set SIGNOFF_DIR")
    for name, value in figures(folder).items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
