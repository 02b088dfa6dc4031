#!/usr/bin/env python3
"""Worst of the four hold cases of each cell, read from the hold deck's ngspice log."""

import math
import os
import re
import sys
from pathlib import Path

CELLS = ("celem2_ref", "celem2_lowvar", "wchb_ref", "wchb_lowvar")
CASES = ("y1_a1b0", "y1_a0b1", "y0_a1b0", "y0_a0b1")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class HoldError(Exception):
    pass


def read_cases(text):
    names = [f"{cell}_{case}" for cell in CELLS for case in CASES]
    found = {name: [] for name in names}
    mention = re.compile(r"\b(" + "|".join(names) + r")\b")
    for line in text.splitlines():
        hit = mention.search(line)
        if not hit:
            continue
        name = hit.group(1)
        if re.search(r"\bfailed\b|\berror\b", line, re.I):
            raise HoldError(f"measure {name} failed: {line.strip()}")
        value = re.fullmatch(rf"\s*{name}\s*=\s*({NUMBER})\s*", line)
        if not value or not math.isfinite(float(value.group(1))):
            raise HoldError(f"unreadable line for {name}: {line.strip()!r}")
        found[name].append(float(value.group(1)))

    for name, values in found.items():
        if not values:
            raise HoldError(f"case {name} is missing")
        if len(values) > 1:
            raise HoldError(f"case {name} printed {len(values)} times")
    return {name: values[0] for name, values in found.items()}


def worst(cases):
    return {cell: min(cases[f"{cell}_{case}"] for case in CASES) for cell in CELLS}


def main(argv):
    if len(argv) > 1:
        log = Path(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print("hold: give the ngspice log, or run under signoff (SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        text = log.read_text(errors="replace")
        figures = worst(read_cases(text))
    except OSError as error:
        print(f"hold: cannot read {log}: {error.strerror}", file=sys.stderr)
        return 1
    except HoldError as error:
        print(f"hold: {log}: {error}", file=sys.stderr)
        return 1
    for cell, value in figures.items():
        print(f"{cell}_held = {value!r}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
