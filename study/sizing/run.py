#!/usr/bin/env python3
"""Corner and mismatch periods of the ovt_celem2 ring for each sizing candidate."""

import argparse
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
BUILD = HERE.parents[1] / "build" / "sizing"
KIT_LIB = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
SEEDS = list(range(1, 9))
GROUPS = ["lmn", "lmp", "lfn", "lfp", "lin", "lip"]
WIDTH = 1.0
DEVICE_COUNT = {"lmn": 2, "lmp": 2, "lfn": 3, "lfp": 3, "lin": 1, "lip": 1}


def sizing(flavour, main, feedback, inverter):
    return {"flavour": flavour, "lmn": main, "lmp": main, "lfn": feedback,
            "lfp": feedback, "lin": inverter, "lip": inverter}


# L in um for main stacks, feedback and output inverter
CANDIDATES = {
    "1 ref": sizing("lvt", 0.5, 0.5, 0.5),
    "2 lvt 0.35": sizing("lvt", 0.35, 0.35, 0.35),
    "3 lvt 1.0/0.5": sizing("lvt", 1.0, 0.5, 1.0),
    "4 svt 0.5": sizing("svt", 0.5, 0.5, 0.5),
    "5 hvt 0.5": sizing("hvt", 0.5, 0.5, 0.5),
    "6 hvt 0.15": sizing("hvt", 0.15, 0.15, 0.15),
    "7 svt 1.0": sizing("svt", 1.0, 1.0, 1.0),
    "8 svt 1.0/0.5": sizing("svt", 1.0, 0.5, 1.0),
    "9 hvt 1.0/0.5": sizing("hvt", 1.0, 0.5, 1.0),
}


def write_deck(path, candidate, corner, seed, tstop, tmax):
    lengths = " ".join(f"{group}={candidate[group]}" for group in GROUPS)
    lines = [f"* ovt_celem2 ring, {path.stem}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [
        f'.lib "{KIT_LIB}" {corner}',
        f'.lib "{HERE / "devices.lib"}" {candidate["flavour"]}',
        f".param {lengths} tstop={tstop:.4g} tmax={tmax:.4g}",
        f'.include "{HERE / "ring.spice"}"',
        ".end",
    ]
    path.write_text("\n".join(lines) + "\n")


def simulate(job):
    name, candidate, corner, seed, tstop, tmax, suffix = job
    tag = re.sub(r"\W+", "_", name) + f"_{corner}" + ("" if seed is None else f"_s{seed}")
    tag += suffix
    deck = BUILD / "decks" / f"{tag}.spice"
    write_deck(deck, candidate, corner, seed, tstop, tmax)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=BUILD,
                            capture_output=True, text=True)
    (BUILD / "logs" / f"{tag}.log").write_text(result.stdout + result.stderr)
    match = re.search(r"^period\s*=\s*(\S+)", result.stdout, re.M)
    try:
        return float(match.group(1))
    except (AttributeError, ValueError):
        return None


def run_all(jobs, workers):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(simulate, jobs))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--only", nargs="*", help="candidate numbers")
    parser.add_argument("--tmax", type=float, default=5e-12, help="maximum time step (s)")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args()

    for folder in ("decks", "logs"):
        (BUILD / folder).mkdir(parents=True, exist_ok=True)
    (BUILD / ".spiceinit").write_text((HERE / ".spiceinit").read_text())

    names = [name for name in CANDIDATES
             if not args.only or name.split()[0] in args.only]

    # tt first, with a long run, to size every other run
    first = run_all([(name, CANDIDATES[name], "tt", None, 500e-9, args.tmax, "")
                     for name in names], args.jobs)
    tt_period = dict(zip(names, first))

    jobs = []
    for name in names:
        if tt_period[name] is not None:
            period = tt_period[name]
            jobs += [(name, CANDIDATES[name], corner, None, 16 * period, args.tmax, "")
                     for corner in CORNERS[1:]]
            jobs += [(name, CANDIDATES[name], "tt_mm", seed, 10 * period, args.tmax, "")
                     for seed in SEEDS]
            jobs += [(name, CANDIDATES[name], "tt_mm", SEEDS[0], 10 * period, args.tmax,
                      "_repeat")]
    results = run_all(jobs, args.jobs)

    rows = ["| candidate | flavour | L main / feedback / inverter (um) | "
            + " | ".join(f"{corner} (ns)" for corner in CORNERS)
            + " | corner spread (%) | mismatch sigma/mean (%) | sum W*L (um2) |",
            "|---" * (6 + len(CORNERS)) + "|"]
    for name in names:
        candidate = CANDIDATES[name]
        mine = [(job[2], value) for job, value in zip(jobs, results) if job[0] == name]
        corner_period = {"tt": tt_period[name], **{c: v for c, v in mine if c != "tt_mm"}}
        seeded = [v for c, v in mine if c == "tt_mm"]

        values = [corner_period.get(corner) for corner in CORNERS]
        cells = ["failed" if v is None else f"{v * 1e9:.3f}" for v in values]
        spread = ("failed" if None in values
                  else f"{(max(values) - min(values)) / values[0] * 100:.1f}")

        # the last seeded run repeats the first one
        if len(seeded) != len(SEEDS) + 1 or None in seeded:
            mismatch = "failed"
        elif seeded[-1] != seeded[0] or len(set(seeded)) == 1:
            mismatch = "mismatch off"
        else:
            samples = np.array(seeded[:-1])
            mismatch = f"{samples.std(ddof=1) / samples.mean() * 100:.2f}"

        area = sum(DEVICE_COUNT[group] * WIDTH * candidate[group] for group in GROUPS)
        lengths = f"{candidate['lmn']} / {candidate['lfn']} / {candidate['lin']}"
        rows.append(f"| {name} | {candidate['flavour']} | {lengths} | " + " | ".join(cells)
                    + f" | {spread} | {mismatch} | {area:.2f} |")
        print(name, corner_period, seeded)

    table = "\n".join(rows)
    (BUILD / f"table_tmax{args.tmax * 1e12:g}ps.md").write_text(table + "\n")
    print(table)


if __name__ == "__main__":
    main()
