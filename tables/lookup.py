#!/usr/bin/env python3
"""Interpolate a gm/ID table at a length and gm/ID, for sizing."""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np


def load(path):
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"no gm/ID table at {path}: run `make tables`")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows or "gm_id" not in rows[0]:
        raise ValueError(f"{path} is not a gm/ID table")
    return {key: np.array([float(row[key]) for row in rows]) for key in rows[0]}


def at(table, length_um, gm_id):
    """Every column at one length, interpolated at a gm/ID in strong to moderate inversion."""
    lengths = np.unique(table["l_um"])
    if not np.any(np.isclose(lengths, length_um)):
        raise ValueError(f"length {length_um} um is not in the table ({', '.join(f'{value:g}' for value in lengths)})")
    chosen = np.isclose(table["l_um"], length_um)
    above = chosen & (table["vgs_v"] > 0.2)
    order = np.argsort(table["gm_id"][above])
    gm_id_column = table["gm_id"][above][order]
    if not gm_id_column[0] <= gm_id <= gm_id_column[-1]:
        raise ValueError(f"gm/ID {gm_id} is outside {gm_id_column[0]:.3g} to {gm_id_column[-1]:.3g} at L {length_um} um")
    return {key: float(np.interp(gm_id, gm_id_column, table[key][above][order])) for key in table}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("device", choices=["nmos", "pmos"])
    parser.add_argument("length_um", type=float)
    parser.add_argument("gm_id", type=float)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--current_ua", type=float, help="drain current, to print the width")
    arguments = parser.parse_args()
    row = at(load(Path(__file__).parent / f"gmid_{arguments.device}_{arguments.corner}.csv"), arguments.length_um, arguments.gm_id)
    print(" ".join(f"{key}={value:.4g}" for key, value in row.items()))
    if arguments.current_ua:
        print(f"w_um={arguments.current_ua / row['id_w_ua_um']:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
