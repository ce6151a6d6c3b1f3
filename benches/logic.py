#!/usr/bin/env python3
"""logic bench: vco_cal's self-checking testbench and reset test in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "rtl" / "vco_cal.sv"
BENCH = ROOT / "benches" / "vco_cal_tb.sv"
RESET_BENCH = ROOT / "benches" / "vco_cal_reset_tb.sv"
TIMEOUT_S = 600

BENCH_SUMMARY = re.compile(r"vco_cal_tb finished with (\d+) failures")
RESET_SUMMARY = re.compile(r"vco_cal_reset_tb finished with (\d+) unknown outputs and (\d+) failures")


class LogicError(RuntimeError):
    """A bench that did not run to its summary, or a log that can't be read."""


# Log parsing

def summary(log, pattern):
    """Numbers on the one line of log that matches pattern in full."""
    found = [pattern.fullmatch(line.strip()) for line in log.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise LogicError(f"{len(found)} summary lines where one was expected")
    return [int(value) for value in found[0].groups()]


def checked_failures(log, reported):
    """The reported failure count, which must agree with the FAIL lines."""
    listed = sum(1 for line in log.splitlines() if line.startswith("FAIL"))
    if listed != reported:
        raise LogicError(f"{listed} FAIL lines against {reported} failures in the summary")
    return reported


def bench_failures(log):
    """Failed checks of the self-checking testbench."""
    (reported,) = summary(log, BENCH_SUMMARY)
    return checked_failures(log, reported)


def reset_results(log):
    """Unknown-output observations and failed checks of the reset test."""
    unknown, reported = summary(log, RESET_SUMMARY)
    return unknown, checked_failures(log, reported)


# Simulation

def simulate(folder, top, bench):
    """Compile and run one testbench in folder and return its log."""
    image = folder / f"{top}.vvp"
    compile_log = folder / f"{top}.compile.log"
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), str(DESIGN), str(bench)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    compile_log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        raise LogicError(f"iverilog failed on {bench.name}, see {compile_log}")

    log_path = folder / f"{top}.log"
    try:
        result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                                timeout=TIMEOUT_S, cwd=folder)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{top} ran past {TIMEOUT_S} s") from None
    log = result.stdout + result.stderr
    log_path.write_text(log)
    if result.returncode != 0:
        raise LogicError(f"vvp exited with {result.returncode} on {top}, see {log_path}")
    return log


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    try:
        failures = bench_failures(simulate(folder, "vco_cal_tb", BENCH))
        unknown, reset_failures = reset_results(simulate(folder, "vco_cal_reset_tb", RESET_BENCH))
    except (LogicError, OSError, subprocess.SubprocessError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    # A search in the reset test that ends without done is a failed check too
    print(f"failures = {failures + reset_failures}")
    print(f"x_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
