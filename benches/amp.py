#!/usr/bin/env python3
"""Figures of the amp bench from the waveforms that benches/amp.sp writes."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

BANDS = (0, 15)
# One run a band steps the control through its levels. The varactor gates
# recover from the tank's common-mode step at start-up over some 100 ns, and
# follow a control step within some 30 ns, so each level is read over its last
# 30 ns, in two halves that must agree.
WINDOWS_S = {"0.2": (100e-9, 130e-9), "0.6": (160e-9, 190e-9), "1.0": (220e-9, 250e-9)}
STEADY = 2e-3

# gate, drain, source of each tank device; one unit stands for every unit of its bit
DEVICES = {
    "core nmos 1": ("v(tn)", "v(tp)", None),
    "core nmos 2": ("v(tp)", "v(tn)", None),
    "core pmos 1": ("v(xvco.xtank.xcore_gp1)", "v(tp)", "v(xvco.vs)"),
    "core pmos 2": ("v(xvco.xtank.xcore_gp2)", "v(tn)", "v(xvco.vs)"),
    "varactor 1": ("v(xvco.xtank.xvar_gv1)", "v(vctrl)", "v(vctrl)"),
    "varactor 2": ("v(xvco.xtank.xvar_gv2)", "v(vctrl)", "v(vctrl)"),
    "tail": ("v(xvco.xtail.gt)", "v(xvco.vs)", "v(vdd)"),
    "bank switch bit 0": ("v(xvco.xtank.xbank_g0)", "v(xvco.xtank.xbank_xu0_sa)", "v(xvco.xtank.xbank_xu0_sb)"),
    "bank switch bit 3": ("v(xvco.xtank.xbank_g3)", "v(xvco.xtank.xbank_xu3a_sa)", "v(xvco.xtank.xbank_xu3a_sb)"),
}
NAMES = sorted({name for nodes in DEVICES.values() for name in nodes if name})


def stress(columns):
    """Largest |V_GD| or |V_GS| of any listed device, and which."""
    def node(name):
        return columns[name] if name else np.zeros_like(columns["time"])

    found = {}
    for device, (gate, drain, source) in DEVICES.items():
        found[device] = max(np.max(np.abs(node(gate) - node(drain))), np.max(np.abs(node(gate) - node(source))))
    device = max(found, key=found.get)
    return float(found[device]), device


def steady_amplitude(time, difference, start, stop, tolerance=STEADY):
    """Amplitude over a window whose two halves agree within tolerance, else an error."""
    centre = (start + stop) / 2
    halves = [measure.amplitude(time, difference, start, centre), measure.amplitude(time, difference, centre, stop)]
    if abs(halves[1] - halves[0]) > tolerance * halves[0]:
        raise measure.MeasureError(f"amplitude still moves from {halves[0]:.4f} to {halves[1]:.4f} V "
                                   f"between {start * 1e9:g} and {stop * 1e9:g} ns")
    return measure.amplitude(time, difference, start, stop)


def figures(folder):
    amplitudes, tail_sd, pmos_sd, stresses = [], [], [], []
    for band in BANDS:
        columns = measure.read_wrdata(Path(folder) / f"amp_{band}.txt", NAMES)
        time = columns["time"]
        if time[-1] < max(stop for _, stop in WINDOWS_S.values()) - 1e-12:
            raise measure.MeasureError(f"band {band} run ends at {time[-1] * 1e9:g} ns, before its last window")
        difference = columns["v(tp)"] - columns["v(tn)"]
        common = (columns["v(tp)"] + columns["v(tn)"]) / 2
        for start, stop in WINDOWS_S.values():
            inside = (time >= start) & (time <= stop)
            amplitudes.append(steady_amplitude(time, difference, start, stop))
            tail_sd.append(float(np.mean(columns["v(vdd)"][inside] - columns["v(xvco.vs)"][inside])))
            pmos_sd.append(float(np.mean(columns["v(xvco.vs)"][inside] - common[inside])))
            # stress where the level is steady, since the bench's control steps are sharper than any loop filter's
            stresses.append(stress({name: values[inside] for name, values in columns.items()}))
    worst_stress = max(stresses)
    return {
        "vpk_min": measure.worst(amplitudes, min),
        "vpk_max": measure.worst(amplitudes, max),
        "vsd_tail_min": measure.worst(tail_sd, min),
        "vsd_pmos_min": measure.worst(pmos_sd, min),
        "stress_v": worst_stress[0],
    }, worst_stress[1]


def run_folder(script):
    """The run folder from the command line or SIGNOFF_DIR."""
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit(f"{script}: give the run folder, or set SIGNOFF_DIR")
    return folder


def report(values, device):
    """Print each figure as signoff reads it, then the most stressed device."""
    for name, value in values.items():
        print(f"{name} = {value:.5g}")
    print(f"* largest stress on the {device}")


def main():
    report(*figures(run_folder("amp.py")))
    return 0


if __name__ == "__main__":
    sys.exit(main())
