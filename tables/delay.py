#!/usr/bin/env python3
"""Delay tables of sg13_lv inverters and a TSPC divide-by-2 stage from ngspice transients."""

import argparse
import csv
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
LENGTH_UM = 0.13
DIFFUSION_UM = 0.34

# process, supply and temperature
# Slow is taken hot and fast cold, where the inverters are slowest and fastest
# at each supply.
CORNERS = {
    "tt": ("tt", 1.2, 27),
    "ss": ("ss", 1.08, 85),
    "ff": ("ff", 1.32, -40),
}

# NMOS and PMOS width of every device in the cell, um
INVERTER_SIZES = {"x1": (0.5, 1.0), "x2": (1.0, 2.0), "x4": (2.0, 4.0)}
TSPC_SIZES = {"x1": (0.5, 1.0), "x2": (1.0, 2.0), "x4": (2.0, 4.0)}
LOADS_FF = [2, 5, 10, 20]

INVERTER_PERIOD_S = 2e-9
TSPC_CLOCK_HZ = 1.5e9
EDGE_S = 20e-12
SETTLE_S = 1e-9
STOP_S = 7e-9

COLUMNS = ["cell", "size", "wn_um", "wp_um", "load_ff", "tplh_ps", "tphl_ps", "tp_ps", "trise_ps", "tfall_ps"]


class MeasureError(ValueError):
    """A waveform that can't give the delay asked for."""


def device(name, drain, gate, source, polarity, width_um):
    """One sg13_lv device of one finger with its junction areas."""
    bulk = "0" if polarity == "nmos" else "vdd"
    area = width_um * DIFFUSION_UM
    perimeter = 2 * (width_um + DIFFUSION_UM)
    return (f"x{name} {drain} {gate} {source} {bulk} sg13_lv_{polarity} w={width_um:g}u l={LENGTH_UM}u ng=1 "
            f"as={area:.4g}p ad={area:.4g}p ps={perimeter:.4g}u pd={perimeter:.4g}u")


def inverter(name, output, node_in, size):
    wn, wp = size
    return [device(f"{name}n", output, node_in, "0", "nmos", wn), device(f"{name}p", output, node_in, "vdd", "pmos", wp)]


def tspc(name, clock, output, size):
    """Three dynamic stages with the third fed back to the first, then an output inverter."""
    wn, wp = size
    node = lambda label: f"{name}_{label}"
    return [
        device(f"{name}1", node("n1"), node("d"), "vdd", "pmos", wp),
        device(f"{name}2", node("x"), clock, node("n1"), "pmos", wp),
        device(f"{name}3", node("x"), node("d"), "0", "nmos", wn),
        device(f"{name}4", node("y"), clock, "vdd", "pmos", wp),
        device(f"{name}5", node("y"), node("x"), node("n2"), "nmos", wn),
        device(f"{name}6", node("n2"), clock, "0", "nmos", wn),
        device(f"{name}7", node("d"), node("y"), "vdd", "pmos", wp),
        device(f"{name}8", node("d"), clock, node("n3"), "nmos", wn),
        device(f"{name}9", node("n3"), node("y"), "0", "nmos", wn),
        *inverter(f"{name}o", output, node("d"), size),
    ]


def cases():
    """(cell, size, load) in the order of the deck's saved nodes."""
    return [(cell, size, load) for cell, sizes in (("inv", INVERTER_SIZES), ("tspc", TSPC_SIZES))
            for size in sizes for load in LOADS_FF]


def deck(corner):
    """Every case in one transient. Each has an inverter of its own size as driver, so its input edge is a real one."""
    process, vdd, temp = CORNERS[corner]
    period = 1 / TSPC_CLOCK_HZ
    lines = [
        f"* delay tables at {corner}",
        f".lib {KIT}/models/cornerMOSlv.lib mos_{process}",
        f".temp {temp}",
        f"vdd vdd 0 {vdd}",
        f"vslow slow 0 pulse({vdd} 0 0.2n {EDGE_S} {EDGE_S} {INVERTER_PERIOD_S / 2 - EDGE_S} {INVERTER_PERIOD_S})",
        f"vfast fast 0 pulse({vdd} 0 0.2n {EDGE_S} {EDGE_S} {period / 2 - EDGE_S} {period})",
    ]
    saved = []
    for index, (cell, size, load) in enumerate(cases()):
        name = f"{cell}{index}"
        if cell == "inv":
            lines += inverter(f"{name}d", f"{name}_in", "slow", INVERTER_SIZES[size])
            lines += inverter(name, f"{name}_out", f"{name}_in", INVERTER_SIZES[size])
        else:
            lines += inverter(f"{name}d", f"{name}_in", "fast", TSPC_SIZES[size])
            lines += tspc(name, f"{name}_in", f"{name}_out", TSPC_SIZES[size])
        lines.append(f"c{name} {name}_out 0 {load}f")
        saved += [f"v({name}_in)", f"v({name}_out)"]
    lines += [
        ".option method=gear reltol=1e-4",
        ".control",
        f"tran 1p {STOP_S}",
        f"wrdata delay.txt {' '.join(saved)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_wrdata(text, signals):
    """Time and each signal from ngspice wrdata text, which repeats the time before every column."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows:
        raise MeasureError("wrdata output is empty")
    if any(len(row) != 2 * signals for row in rows):
        raise MeasureError(f"wrdata output should have {2 * signals} columns in every row")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError("wrdata output holds a value that is not a number") from None
    time = data[:, 0]
    if len(time) < 3 or not np.all(np.isfinite(data)) or np.any(np.diff(time) <= 0):
        raise MeasureError("wrdata output has too few rows, a value that is not finite, or time that does not rise")
    return time, data[:, 1::2].T


def crossings(time, value, level):
    """Times at which value crosses level, interpolated, and +1 where it rises or -1 where it falls."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index]), np.where(above[index + 1], 1, -1)


def transitions(time, value, low, high):
    """Mean 20-80% rise and fall time of the output's edges."""
    rise, fall = [], []
    times_low, directions_low = crossings(time, value, low)
    times_high, directions_high = crossings(time, value, high)
    for moment, direction in zip(times_low, directions_low):
        if direction > 0:
            later = times_high[(times_high > moment) & (directions_high > 0)]
            if len(later):
                rise.append(later[0] - moment)
    for moment, direction in zip(times_high, directions_high):
        if direction < 0:
            later = times_low[(times_low > moment) & (directions_low < 0)]
            if len(later):
                fall.append(later[0] - moment)
    if not rise or not fall:
        raise MeasureError("the output has no whole rising or falling edge")
    return float(np.mean(rise)), float(np.mean(fall))


def gate_delays(time, node_in, node_out, vdd, start):
    """Mean delay of an inverter to its rising and to its falling output, each from the input edge before it."""
    edges_in, directions_in = crossings(time, node_in, vdd / 2)
    edges_out, directions_out = crossings(time, node_out, vdd / 2)
    rise, fall = [], []
    for moment, direction in zip(edges_out, directions_out):
        if moment < start:
            continue
        before = np.nonzero(edges_in < moment)[0]
        if not len(before):
            raise MeasureError(f"output edge at {moment * 1e9:.3f} ns has no input edge before it")
        cause = before[-1]
        if direction != -directions_in[cause]:
            raise MeasureError(f"output edge at {moment * 1e9:.3f} ns follows its input the same way, not inverted")
        (rise if direction > 0 else fall).append(moment - edges_in[cause])
    if not rise or not fall:
        raise MeasureError("the inverter output has no rising or no falling edge after the settling time")
    return float(np.mean(rise)), float(np.mean(fall))


def clocked_delays(time, clock, node_out, vdd, start):
    """Mean clock-to-output delay of a divide-by-2, to its rising and to its falling output.

    The output must change exactly once after each rising clock edge, or the stage
    does not divide by 2.
    """
    edges_clock, directions_clock = crossings(time, clock, vdd / 2)
    rising_clock = edges_clock[(directions_clock > 0) & (edges_clock >= start)]
    edges_out, directions_out = crossings(time, node_out, vdd / 2)
    rise, fall = [], []
    for first, second in zip(rising_clock[:-1], rising_clock[1:]):
        inside = (edges_out > first) & (edges_out <= second)
        if np.count_nonzero(inside) != 1:
            raise MeasureError(f"output changes {np.count_nonzero(inside)} times after the clock edge at "
                               f"{first * 1e9:.3f} ns, so the stage does not divide by 2")
        moment, direction = edges_out[inside][0], directions_out[inside][0]
        (rise if direction > 0 else fall).append(moment - first)
    if not rise or not fall:
        raise MeasureError("the divider output has no rising or no falling edge after the settling time")
    return float(np.mean(rise)), float(np.mean(fall))


def measure(time, signals, vdd):
    """One table row for each case, from the saved input and output of every case."""
    rows = []
    for index, (cell, size, load) in enumerate(cases()):
        node_in, node_out = signals[2 * index], signals[2 * index + 1]
        delays = gate_delays if cell == "inv" else clocked_delays
        try:
            tplh, tphl = delays(time, node_in, node_out, vdd, SETTLE_S)
            trise, tfall = transitions(time, node_out, 0.2 * vdd, 0.8 * vdd)
        except MeasureError as error:
            raise MeasureError(f"{cell} {size} with {load} fF: {error}") from None
        wn, wp = (INVERTER_SIZES if cell == "inv" else TSPC_SIZES)[size]
        rows.append([cell, size, wn, wp, load] + [round(value * 1e12, 2) for value in (tplh, tphl, (tplh + tphl) / 2, trise, tfall)])
    return rows


def simulate(corner, folder):
    (folder / "delay.sp").write_text(deck(corner))
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {path}\n" for path in sorted((KIT / "osdi").glob("*.osdi"))))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", "delay.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    result = folder / "delay.txt"
    if done.returncode != 0 or not result.exists():
        raise RuntimeError(f"ngspice failed at {corner}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return result.read_text()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--out", default="tables", help="folder for delay_<corner>.csv")
    arguments = parser.parse_args()
    process, vdd, temp = CORNERS[arguments.corner]

    with tempfile.TemporaryDirectory() as scratch:
        text = simulate(arguments.corner, Path(scratch))
    time, signals = read_wrdata(text, 2 * len(cases()))
    rows = measure(time, signals, vdd)

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"delay_{arguments.corner}.csv"
    with path.open("w", newline="") as handle:
        handle.write(f"# generated by tables/delay.py: {arguments.corner} (mos_{process}, {vdd} V, {temp} C), L {LENGTH_UM} um, "
                     f"50% delays from the input (TSPC: its rising clock at {TSPC_CLOCK_HZ / 1e9:g} GHz), "
                     f"20-80% transitions, each cell driven by an inverter of its own size\n")
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        writer.writerows(rows)
    print(f"wrote {path} ({len(rows)} rows)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
