#!/usr/bin/env python3
"""flow bench: vco_cal through the kit's stock OpenROAD flow, timed at the slow and fast corners."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "vco_cal.sdc"
STA_SCRIPT = FLOW / "sta.tcl"
PLATFORM = "ihp-sg13g2"
DESIGN = "vco_cal"
CORNERS = ("slow", "fast")
THREADS = 2
TOOLS = ("make", "yosys", "openroad", "klayout")

# flow metrics that count violations
ROUTE_METRICS = (
    "detailedroute__route__drc_errors",
    "detailedroute__antenna__violating__nets",
    "detailedroute__antenna__violating__pins",
)
FINISH_METRICS = (
    "finish__timing__drv__max_slew",
    "finish__timing__drv__max_cap",
    "finish__timing__drv__max_fanout",
)

# A worst slack this large means that no path was timed at all
NO_PATH_NS = 1e6


class FlowError(Exception):
    pass


# report parsing

def metric_count(path, key):
    """An integer count from an ORFS metrics file."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: metrics file missing")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict) or key not in metrics:
        raise FlowError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{path}: {key} = {value!r} is not a count")
    return value


def klayout_items(path):
    """Markers in a KLayout report database."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: DRC report missing")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise FlowError(f"{path}: not a report database ({error})") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError(f"{path}: not a report database")
    return len(items.findall("item"))


def slack_figure(text, name):
    values = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise FlowError(f"{name}: found {len(values)} times in the timing log")
    try:
        value = float(values[0])
    except ValueError:
        raise FlowError(f"{name} = {values[0]} is not a number") from None
    if not math.isfinite(value) or abs(value) >= NO_PATH_NS:
        raise FlowError(f"{name} = {values[0]}: no path was timed")
    return value


def worst_slack(text):
    """The worst of setup and hold slack in a timing log, in ns."""
    return min(slack_figure(text, "setup_slack_ns"), slack_figure(text, "hold_slack_ns"))


def make_variable(text, name):
    """A variable's value from the output of the flow's print-NAME target."""
    for line in text.splitlines():
        if line.startswith(f"{name}: "):
            words = line.split()[1:]
            if words:
                return words
    raise FlowError(f"the flow did not print {name}")


# running

def run(command, log, env=None):
    with open(log, "w") as out:
        result = subprocess.run([str(word) for word in command], stdout=out,
                                stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        raise FlowError(f"{Path(command[0]).name} exited with {result.returncode}, see {log}")


def check_tools():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError(f"not installed: {', '.join(missing)}")
    flow_home = Path(os.environ.get("FLOW_HOME", ""))
    if not (flow_home / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the OpenROAD flow")
    return flow_home


def run_flow(flow_home, work, log_dir):
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"NUM_CORES={THREADS}"]

    # The flow's own lvs target fails as installed, so it is never made here
    run(make + ["finish"], log_dir / "flow.log")

    run(make + ["print-SLOW_LIB_FILES", "print-FAST_LIB_FILES"], log_dir / "libraries.log")
    text = (log_dir / "libraries.log").read_text()
    return {corner: make_variable(text, f"{corner.upper()}_LIB_FILES") for corner in CORNERS}


def run_drc(flow_home, results, log_dir):
    # The global density and fill coverage rules are left out. They are chip
    # rules, met by the fill of the chip this block is placed in.
    report = log_dir / "drc.lyrdb"
    deck = flow_home / "platforms" / PLATFORM / "drc" / "sg13g2_minimal.lydrc"
    run(["klayout", "-zz", "-rd", f"in_gds={results / '6_final.gds'}",
         "-rd", f"report_file={report}", "-rd", "densityRules=false", "-rd", "threads=1",
         "-r", deck], log_dir / "drc.log")
    return klayout_items(report)


def run_timing(libraries, results, log_dir):
    slacks = {}
    for corner in CORNERS:
        if len(libraries[corner]) != 1:
            raise FlowError(f"{corner}: expected one Liberty file, got {libraries[corner]}")
        env = dict(os.environ,
                   TIMING_LIBERTY=libraries[corner][0],
                   TIMING_ODB=str(results / "6_final.odb"),
                   TIMING_SPEF=str(results / "6_final.spef"),
                   TIMING_SDC=str(SDC))
        log = log_dir / f"timing_{corner}.log"
        run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", STA_SCRIPT], log, env)
        slacks[corner] = worst_slack(log.read_text())
    return slacks


def main():
    flow_home = check_tools()
    out = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/scratch/flow/run")).resolve()
    work = out / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    libraries = run_flow(flow_home, work, out)
    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    violations = sum(metric_count(logs / "5_2_route.json", key) for key in ROUTE_METRICS)
    violations += sum(metric_count(logs / "6_report.json", key) for key in FINISH_METRICS)
    violations += run_drc(flow_home, results, out)
    slacks = run_timing(libraries, results, out)

    print(f"violations = {violations}")
    print(f"slack_slow_ns = {slacks['slow']:.4f}")
    print(f"slack_fast_ns = {slacks['fast']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"flow: {error}")
