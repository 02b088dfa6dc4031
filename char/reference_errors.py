#!/usr/bin/env python3
"""Median error of our tables against the kit's, per cell and edge, from signoff's reference CSV."""

import csv
import statistics
import sys

EDGES = {"cell_rise": "rise", "rise_transition": "rise",
         "cell_fall": "fall", "fall_transition": "fall"}


def median_errors(path):
    errors = {}
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path} has no entries")
    for row in rows:
        try:
            own, kit = float(row["own_ps"]), float(row["kit_ps"])
            edge = EDGES[row["table"]]
            kind = "delay" if row["table"].startswith("cell_") else "slew"
        except (KeyError, TypeError, ValueError) as error:
            raise ValueError(f"{path}: unreadable row {row}") from error
        if kit <= 0:
            raise ValueError(f"{path}: kit value {kit} is not positive")
        errors.setdefault((row["cell"], edge, kind), []).append(100 * (own - kit) / kit)
    return {key: (statistics.median(abs(e) for e in values), statistics.median(values), len(values))
            for key, values in sorted(errors.items())}


def main():
    if len(sys.argv) != 2:
        print("usage: reference_errors.py models/reference.CORNER.csv", file=sys.stderr)
        return 2
    try:
        table = median_errors(sys.argv[1])
    except (OSError, ValueError) as error:
        print(f"reference_errors: {error}", file=sys.stderr)
        return 1
    print(f"{'cell':32} {'edge':5} {'table':6} {'median |error| %':>17} {'median error %':>15} {'entries':>8}")
    for (cell, edge, kind), (absolute, signed, count) in table.items():
        print(f"{cell:32} {edge:5} {kind:6} {absolute:17.1f} {signed:15.1f} {count:8d}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
