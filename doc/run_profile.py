#!/usr/bin/env python3
"""Time of every bench run in a finished sign-off, from its run folder's files.

Each run is one single-threaded ngspice (or Icarus, or flow) job, so the time
from its deck to its last output is close to its CPU time when the machine has
a core for every job. Prints a reStructuredText table, one row a bench.
"""

import argparse
import sys
from collections import defaultdict
from pathlib import Path


def run_seconds(folder):
    """Seconds from the first file written in a run folder to the last."""
    # a link's target, such as the logic's build, was written before the run
    times = [path.lstat().st_mtime for path in folder.rglob("*") if path.is_file() and not path.is_symlink()]
    if len(times) < 2:
        raise SystemExit(f"run_profile.py: {folder} holds fewer than two files")
    return max(times) - min(times)


def runs(root):
    """{(bench, fault or ''): [seconds of each run]} for one configuration's folder."""
    found = defaultdict(list)
    for spec in root.rglob("spec"):
        if not spec.is_dir():
            continue
        relative = spec.relative_to(root).parts
        fault = relative[1] if relative[0] == "faults" else ""
        for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
            for run in sorted(path for path in bench.iterdir() if path.is_dir()):
                found[(bench.name, fault)].append(run_seconds(run))
    if not found:
        raise SystemExit(f"run_profile.py: no bench runs under {root}")
    return found


def table(found):
    benches = sorted({bench for bench, _ in found})
    lines = ["=============  ====  ============  ===========  ==========  ==========",
             "bench          runs  fault reruns  each run, s  total, min  faults, min",
             "=============  ====  ============  ===========  ==========  =========="]
    grand = 0.0
    for bench in benches:
        own = found.get((bench, ""), [])
        faults = [seconds for (name, fault), values in found.items() if name == bench and fault for seconds in values]
        each = f"{min(own):.0f}-{max(own):.0f}" if own else "-"
        total = sum(own) / 60
        fault_total = sum(faults) / 60
        grand += total + fault_total
        lines.append(f"{bench:<13}  {len(own):>4}  {len(faults):>12}  {each:>11}  {total:>10.1f}  {fault_total:>10.1f}")
    lines.append(lines[0])
    lines.append(f"{'sum':<13}  {'':>4}  {'':>12}  {'':>11}  {grand:>10.1f}")
    lines.append(lines[0])
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folders", nargs="+", type=Path, help="build/signoff/NAME of a finished run")
    arguments = parser.parse_args()
    for folder in arguments.folders:
        print(f"{folder}\n")
        print(table(runs(folder)))
        print()
    return 0


if __name__ == "__main__":
    sys.exit(main())
