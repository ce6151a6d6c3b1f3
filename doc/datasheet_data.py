#!/usr/bin/env python3
"""Reduce the datasheet's runs to small CSV files in doc/data."""

import argparse
import csv
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import calmodel  # noqa: E402
import measure  # noqa: E402

DATA = ROOT / "doc/data"
SWEEP = ROOT / "mismatch/mismatch.toml"
SCRIPT = "doc/datasheet_data.py"
TARGET_GHZ = calmodel.TARGET_HZ / 1e9
TRACE_BIN_S = 25e-9

# figures each run must print
CALMODEL_DONE = ("settle_us", "done", "band", "f_cal_ghz", "f_err_mhz", "f_reset_ghz", "reset_code", "f_first_ghz",
                 "first_code", "kvco_max_mhz_v", "kvco_min_mhz_v")
CALMODEL_UNDONE = ("settle_us", "done", "f_reset_ghz", "reset_code", "f_first_ghz", "first_code")
TUNING = re.compile(r"f_(\d\d)_ghz")
TRANSISTOR_BAND = re.compile(r"f_transistor_(\d\d)_ghz")

LINE = re.compile(r"^([A-Za-z_]\w*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")


class DataError(ValueError):
    """A run or a table that can't give the figures asked for."""


# bench logs

def parse_figures(text):
    """The 'name = value' lines a bench printed. Any other line fails."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match:
            raise DataError(f"line {number} is not 'name = number': {line.strip()[:80]!r}")
        name, value = match.group(1), float(match.group(2))
        if name in found:
            raise DataError(f"{name} is printed twice")
        if not math.isfinite(value):
            raise DataError(f"{name} is not finite")
        found[name] = value
    if not found:
        raise DataError("the log holds no figures")
    return found


def read_figures(folder, needed=()):
    """Figures of one run folder, from its command.log."""
    log = Path(folder) / "command.log"
    if not log.exists():
        raise DataError(f"{log} is missing")
    figures = parse_figures(log.read_text())
    missing = [name for name in needed if name not in figures]
    if missing:
        raise DataError(f"{log} lacks {', '.join(missing)}")
    return figures


def tuning_points(figures, pattern=TUNING):
    """{key: GHz} from the figures whose names match pattern, the key being its two digits."""
    return {int(match.group(1)): value for name, value in figures.items() if (match := pattern.fullmatch(name))}


def run_setting(folder, pattern):
    """A number from a run's header, such as its seed or supply."""
    header = Path(folder) / "header.spice"
    match = re.search(pattern, header.read_text() if header.exists() else "", re.MULTILINE)
    if not match:
        raise DataError(f"{header} lacks {pattern}")
    return float(match.group(1))


def run_seed(folder):
    return int(run_setting(folder, r"^\.option .*\bseed=(\d+)"))


def run_vdd(folder):
    return run_setting(folder, r"^\.param vdd=([\d.]+)\s*$")


# mismatch sweep

def sweep_row():
    """The sweep's own row in its configuration: (settle limit, sample count)."""
    rows = tomllib.loads(SWEEP.read_text()).get("spec", [])
    sampled = [row for row in rows if row.get("figure") == "calmodel.settle_us" and row.get("samples")]
    if len(sampled) != 1:
        raise DataError(f"{SWEEP} must hold exactly one sampled calmodel.settle_us row")
    return sampled[0]["max"], sampled[0]["samples"]


def sample_row(name, figures, limit):
    """One line of the mismatch table from a run's figures, with its status."""
    row = {"run": name, "status": "met", "reason": ""}
    done = figures.get("done") == 1
    needed = CALMODEL_DONE if done else CALMODEL_UNDONE
    missing = [key for key in needed if key not in figures]
    if missing:
        return {**row, "status": "failed", "reason": f"log lacks {', '.join(missing)}"}
    row.update({key: figures[key] for key in needed if key != "f_err_mhz"})
    row["reset_err_mhz"] = 1e3 * (figures["f_reset_ghz"] - TARGET_GHZ)
    row["first_err_mhz"] = 1e3 * (figures["f_first_ghz"] - TARGET_GHZ)
    if done:
        row["cal_err_mhz"] = math.copysign(figures["f_err_mhz"], figures["f_cal_ghz"] - TARGET_GHZ)
        row.update({f"f_{key:02d}_ghz": value for key, value in tuning_points(figures).items()})
    if not done:
        row.update(status="missed", reason="no stable band after done")
    elif figures["settle_us"] > limit:
        row.update(status="missed", reason=f"settle_us above {limit:g}")
    return row


def collect(sweep, limit, samples):
    """Every run of the sweep, failed ones included. The nominal run must exist."""
    folders = [("tt", sweep / "tt")] + [(f"tt_sample_{n}", sweep / f"tt_sample_{n}") for n in range(1, samples + 1)]
    if not folders[0][1].is_dir():
        raise DataError(f"no nominal run in {sweep}: the sweep did not run")
    rows = []
    for name, folder in folders:
        if not folder.is_dir():
            rows.append({"run": name, "status": "failed", "reason": "no run folder"})
            continue
        try:
            row = sample_row(name, read_figures(folder), limit)
        except DataError as error:
            row = {"run": name, "status": "failed", "reason": failure(folder, error)}
        try:
            row["seed"] = run_seed(folder)
        except DataError as error:
            row.update(status="failed", reason="; ".join(filter(None, [row["reason"], str(error)])))
        rows.append(row)
    return rows


def failure(folder, error):
    """Why a run gave no figures: the bench's last word where it crashed."""
    log = Path(folder) / "command.log"
    lines = [line.strip() for line in log.read_text().splitlines() if line.strip()] if log.exists() else []
    if any(line.startswith("Traceback") for line in lines):
        return f"crashed: {lines[-1][:200]}"
    return str(error).replace(str(ROOT) + "/", "")


MISMATCH_FIELDS = ("run", "seed", "status", "settle_us", "done", "band", "reset_code", "reset_err_mhz", "first_code",
                   "first_err_mhz", "cal_err_mhz", "f_reset_ghz", "f_first_ghz", "f_cal_ghz",
                   *[f"f_{key:02d}_ghz" for key in range(2, 11)], "kvco_max_mhz_v", "kvco_min_mhz_v", "reason")


def calibrated(rows):
    """The runs that gave figures and a stable band."""
    return [row for row in rows if row["status"] != "failed" and row["done"] == 1]


def band_counts(rows):
    """How often each band was chosen, in band order."""
    counts = {}
    for row in calibrated(rows):
        counts[int(row["band"])] = counts.get(int(row["band"]), 0) + 1
    return dict(sorted(counts.items()))


def summary(rows):
    """Figures of the sweep for the datasheet: nominal, worst over samples, band counts."""
    good = [row for row in rows if row["status"] != "failed"]
    done = calibrated(rows)
    if not done:
        raise DataError("no run of the sweep calibrated")
    nominal = [row for row in rows if row["run"] == "tt"]
    return {
        "runs": len(rows),
        "nominal": {key: nominal[0].get(key, "") for key in ("status", "band", "settle_us", "reset_err_mhz",
                                                            "first_err_mhz", "cal_err_mhz")} if nominal else {},
        "failed": [row["run"] for row in rows if row["status"] == "failed"],
        "missed": [row["run"] for row in rows if row["status"] == "missed"],
        "bands": band_counts(rows),
        "worst_cal_err_mhz": measure.worst([abs(row["cal_err_mhz"]) for row in done], max),
        "worst_settle_us": measure.worst([row["settle_us"] for row in good], max),
        "kvco_mhz_v": (measure.worst([row["kvco_min_mhz_v"] for row in done], min),
                       measure.worst([row["kvco_max_mhz_v"] for row in done], max)),
    }


# calibration trace

def trace(columns, vdd, stop, step=TRACE_BIN_S):
    """Band code, frequency, enable and done for each bin up to stop."""
    time = columns["time"]
    difference = columns["v(tp)"] - columns["v(tn)"]
    if time[-1] < stop:
        raise DataError(f"the run ends at {time[-1] * 1e9:.0f} ns, before {stop * 1e9:.0f} ns")
    rows = []
    for start in np.arange(0, stop - step / 2, step):
        middle = int(np.searchsorted(time, start + step / 2))
        end = int(np.searchsorted(time, start + step)) - 1
        rows.append({"start_ns": round(start * 1e9, 3), "code": calmodel.code_at(columns, middle, vdd),
                     "f_ghz": round(measure.frequency(time, difference, start, start + step) / 1e9, 6),
                     "enable": int(columns["v(en)"][end] > vdd / 2), "done": int(columns["v(done)"][end] > vdd / 2)})
    return rows


# tables

def write_table(path, comments, fields, rows):
    """A CSV file whose first lines are '# ' comments. Absent figures stay empty."""
    with open(path, "w", newline="") as file:
        for comment in comments:
            file.write(f"# {comment}\n")
        writer = csv.DictWriter(file, fieldnames=fields, extrasaction="raise", lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value) for key, value in row.items()})


def read_table(path):
    """Comments and rows of a table that write_table made; numbers become floats."""
    path = Path(path)
    if not path.exists():
        raise DataError(f"{path} is missing")
    lines = path.read_text().splitlines()
    comments = [line[2:] for line in lines if line.startswith("# ")]
    if not comments or not comments[0].startswith("Generated by "):
        raise DataError(f"{path} does not say what generated it")
    body = [line for line in lines if not line.startswith("#")]
    rows = []
    for row in csv.DictReader(body):
        if None in row or None in row.values():
            raise DataError(f"{path}: a row has the wrong number of fields")
        rows.append({key: number(value) for key, value in row.items()})
    if not rows:
        raise DataError(f"{path} holds no rows")
    return comments, rows


def number(text):
    """A field as a float where it is one, else as text; empty stays empty."""
    try:
        return float(text)
    except ValueError:
        return text


def seed_text(seeds):
    """Sorted seeds as short ranges: 1 to 4, 7."""
    spans = []
    for seed in seeds:
        if spans and seed == spans[-1][1] + 1:
            spans[-1][1] = seed
        else:
            spans.append([seed, seed])
    return ", ".join(f"{first}" if first == last else f"{first} to {last}" for first, last in spans) or "none"


def run_line(comments):
    """The 'Run:' comment of a table, which names the run that made it."""
    lines = [comment[5:] for comment in comments if comment.startswith("Run: ")]
    if len(lines) != 1:
        raise DataError("a table must name its run once")
    return lines[0]


def tree():
    """The commit the data were made at, marked where the work tree had changes."""
    found = subprocess.run(["git", "describe", "--always", "--dirty=+"], cwd=ROOT, capture_output=True, text=True)
    if found.returncode != 0 or not found.stdout.strip():
        raise DataError(f"git can't name the commit: {found.stderr.strip()}")
    return f"commit {found.stdout.strip()}" + (" (uncommitted changes)" if found.stdout.strip().endswith("+") else "")


def relative(path):
    """A path from the project's root where it lies inside it."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# commands

def make_mismatch(arguments):
    limit, samples = sweep_row()
    rows = collect(arguments.sweep, limit, samples)
    seeds = sorted({row["seed"] for row in rows if "seed" in row and row["run"] != "tt"})
    comments = [f"Generated by {SCRIPT} mismatch from the sweep mismatch/mismatch.toml, calmodel at tt, nominal "
                f"and {samples} samples with seeds {seed_text(seeds)}. Failed, crashed and missed runs are kept.",
                f"Run: {relative(arguments.sweep)} at {tree()}, by `signoff sim mismatch/mismatch.toml calmodel "
                "--corner tt`",
                "Verilog-A tank model with the logic, parameters from the extracted tank at each run's corner "
                "and sample. Errors are from 2.44 GHz at 0.6 V, signed. "
                f"Status is against settle_us at most {limit:g} us."]
    write_table(DATA / "mismatch.csv", comments, MISMATCH_FIELDS, rows)
    figures = summary(rows)
    print(f"mismatch: {figures['runs']} runs, missed {figures['missed'] or 'none'}, failed {figures['failed'] or 'none'}")
    for key in ("nominal", "bands", "worst_cal_err_mhz", "worst_settle_us", "kvco_mhz_v"):
        print(f"  {key} = {figures[key]}")
    return 0


def make_points(arguments):
    fit = read_figures(arguments.modelfit, ("err_pct", "worst_band"))
    bands = tuning_points(fit, TRANSISTOR_BAND)
    cal = read_figures(arguments.cal, ("band", "f_mid_ghz"))
    controls = tuning_points(cal)
    if sorted(bands) != list(range(16)) or len(controls) < 3:
        raise DataError(f"modelfit gave bands {sorted(bands)}, cal gave controls {sorted(controls)}")
    rows = [{"source": "modelfit", "band": band, "vctrl_v": 0.6, "f_ghz": value} for band, value in sorted(bands.items())]
    rows += [{"source": "cal", "band": int(cal["band"]), "vctrl_v": key / 10, "f_ghz": value}
             for key, value in sorted(controls.items())]
    comments = [f"Generated by {SCRIPT} points from the modelfit and cal runs at tt.",
                f"Run: {relative(arguments.modelfit)} and {relative(arguments.cal)} at {tree()}, by "
                "`signoff sim signoff/vco.toml modelfit|cal --corner tt --samples 0`",
                "Extracted tank at tt on transistors. modelfit: every band at 0.6 V, model error "
                f"{fit['err_pct']:.3g}% worst (band {int(fit['worst_band'])}). cal: the calibrated band, "
                "calibrated by the logic."]
    write_table(DATA / "transistor_points.csv", comments, ("source", "band", "vctrl_v", "f_ghz"), rows)
    return 0


def make_trace(arguments):
    vdd = run_vdd(arguments.run)
    columns = measure.read_wrdata(arguments.run / "model.txt", calmodel.NAMES)
    rows = trace(columns, vdd, calmodel.HOLD_S)
    comments = [f"Generated by {SCRIPT} trace from the waveform model.txt of a calmodel run.",
                f"Run: {relative(arguments.run)} at {tree()}, the nominal run of "
                "`signoff sim mismatch/mismatch.toml calmodel --corner tt`",
                f"Verilog-A tank model with the logic at tt, control at 0.6 V. Each row is {TRACE_BIN_S * 1e9:g} ns: "
                "the band code at its middle, the mean frequency over it, and cal_en and done at its end."]
    write_table(DATA / "cal_trace.csv", comments, ("start_ns", "code", "f_ghz", "enable", "done"), rows)
    return 0


NOISE_TERMS = ("core", "vbv_pin", "vbp_pin", "tail", "varactor_gates", "pmos_gates", "bias", "whole")


def make_noise(arguments):
    path = arguments.run / "phase_noise.txt"
    if not path.exists():
        raise DataError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or tuple(lines[0]) != ("frequency", *NOISE_TERMS) or len(lines) < 3:
        raise DataError(f"{path} does not hold the terms {', '.join(NOISE_TERMS)}")
    try:
        rows = [dict(zip(("offset_hz", *NOISE_TERMS), (float(value) for value in line), strict=True))
                for line in lines[1:]]
    except ValueError:
        raise DataError(f"{path} holds a line that is not numbers") from None
    comments = [f"Generated by {SCRIPT} noise from phase_noise.txt of a pnoise run.",
                f"Run: {relative(arguments.run)} at {tree()}, by `signoff sim signoff/vco.toml pnoise --corner tt "
                "--samples 0 --at vdd=1.2 --at iref_tol=1 --at iset=2`",
                "Extracted tank at tt, ISET code 2, band 8 at 0.6 V. L(f) in dBc/Hz: the core's Leeson term, each "
                "bias path on its own, the correlated sum of the paths (bias) and the whole estimate."]
    write_table(DATA / "phase_noise.csv", comments, ("offset_hz", *NOISE_TERMS), rows)
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    sweep = commands.add_parser("mismatch", help="collect the mismatch sweep")
    sweep.add_argument("sweep", type=Path, help="the sweep's spec/calmodel folder")
    points = commands.add_parser("points", help="transistor points of modelfit and cal at tt")
    points.add_argument("modelfit", type=Path, help="modelfit's tt run folder")
    points.add_argument("cal", type=Path, help="cal's tt run folder")
    run = commands.add_parser("trace", help="calibration trace of a calmodel run")
    run.add_argument("run", type=Path, help="calmodel's tt run folder")
    noise = commands.add_parser("noise", help="phase-noise terms of a pnoise run")
    noise.add_argument("run", type=Path, help="pnoise's tt run folder")
    arguments = parser.parse_args()
    DATA.mkdir(parents=True, exist_ok=True)
    try:
        return {"mismatch": make_mismatch, "points": make_points, "trace": make_trace,
                "noise": make_noise}[arguments.command](arguments)
    except (DataError, measure.MeasureError) as error:
        sys.exit(f"{SCRIPT}: {error}")


if __name__ == "__main__":
    sys.exit(main())
