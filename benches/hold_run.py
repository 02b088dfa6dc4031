#!/usr/bin/env python3
"""Run the hold deck outside signoff, on the given cell netlists, at one corner."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from hold_post import CASES, CELLS, HoldError, read_cases, worst

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "hold.sp"
CORNERS = ROOT / "signoff" / "ovtempo.limits.toml"
TROUBLE = re.compile(r"error|aborted|failed|not found|can't|cannot|too small|singular", re.I)


def corner_of(name):
    corners = tomllib.loads(CORNERS.read_text()).get("corner", [])
    for corner in corners:
        if corner["name"] == name:
            return corner
    known = ", ".join(corner["name"] for corner in corners)
    raise HoldError(f"no corner {name} in {CORNERS.name} (known: {known})")


def write_run(folder, corner, netlists):
    title, *body = DECK.read_text().splitlines()
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    models, init = kit / "sky130.lib.spice", kit / "spinit"
    for path in (models, init):
        if not path.is_file():
            raise HoldError(f"no {path}")
    lines = [
        title,
        ".option scale=1e-6",
        f'.lib "{models}" {corner["process"]}',
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    lines += [f'.include "{Path(netlist).resolve()}"' for netlist in netlists]
    folder.mkdir(parents=True, exist_ok=True)
    # the kit's spinit sets HSPICE compatibility and skips the model check on load
    (folder / ".spiceinit").write_text(init.read_text() + "\nset num_threads=1\n")
    deck = folder / "run.sp"
    deck.write_text("\n".join(lines + body) + "\n")
    return deck


def simulate(deck):
    log = deck.with_name("run.log")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as out:
        try:
            status = subprocess.run([os.environ.get("OVT_NGSPICE", "ngspice"), "-b", deck.name],
                                    cwd=deck.parent, stdout=out,
                                    stderr=subprocess.STDOUT, env=environment).returncode
        except OSError as error:
            raise HoldError(f"ngspice did not start: {error}") from error
    text = log.read_text(errors="replace")
    trouble = [line.strip() for line in text.splitlines() if TROUBLE.search(line)]
    if status != 0 or trouble:
        raise HoldError(f"ngspice run failed (exit status {status}) in {log}: "
                        + " | ".join(trouble[:4]))
    return text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", type=Path, default=ROOT / "build" / "hold")
    parser.add_argument("netlists", nargs="+", type=Path)
    options = parser.parse_args()

    try:
        missing = [str(path) for path in options.netlists if not path.is_file()]
        if missing:
            raise HoldError("missing netlist " + ", ".join(missing))
        deck = write_run(options.dir / options.corner, corner_of(options.corner), options.netlists)
        cases = read_cases(simulate(deck))
        figures = worst(cases)
    except HoldError as error:
        print(f"hold: {error}", file=sys.stderr)
        return 1

    for cell in CELLS:
        for case in CASES:
            print(f"{cell}_{case} = {cases[f'{cell}_{case}']!r}")
    for cell, value in figures.items():
        print(f"{cell}_held = {value!r}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
