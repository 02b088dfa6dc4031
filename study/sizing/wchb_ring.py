#!/usr/bin/env python3
"""Corner and mismatch figures of an eight-stage ovt_wchb ring, for sizing candidates or netlists."""

import argparse
import csv
import itertools
import os
import re
import subprocess
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "benches" / "rings"))

from measure import MeasureError, crossings  # noqa: E402

KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
CELL_TEMPLATE = HERE / "wchb_cell.spice"
RING_TEMPLATE = HERE / "wchb_ring.spice"

VDD = 1.8
STAGES = 8
CORNERS = ["tt", "ss", "ff", "sf", "fs"]
SEEDS = list(range(1, 13))
MISMATCH = "tt_mm"

# falling edges of stage 0's L_E: SKIP at start-up, then ROUNDS round trips of each token
SKIP = 3
ROUNDS = 4
MIN_SWINGS = 3

TROUBLE = re.compile(r"error|aborted|failed|not found|can't|cannot|too small|singular|no such", re.I)
STEPPING = re.compile(r"^Warning: (Dynamic gmin|gmin|source) stepping failed")

LVT = ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt")
HVT = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt")


def sizing(devices, signal, keeper, hold):
    """W and L in um for every device group, with hold for the feedback pairs and reset inverter."""
    groups = {"main": signal, "inverter": signal, "nor": signal,
              "keeper": keeper, "feedback": hold, "reset": hold}
    return devices, groups


def candidates(signal_length):
    return {
        "1": ("ref", sizing(LVT, (1.0, 0.5), (1.0, 0.5), (1.0, 0.5))),
        "2": ("landed", sizing(HVT, (1.0, 1.0), (1.0, 0.5), (1.0, 0.5))),
        "3": (f"target L {signal_length:g}",
              sizing(HVT, (1.0, signal_length), (1.0, 0.15), (0.5, 0.15))),
        "4": ("alternative", sizing(HVT, (1.0, 0.85), (0.5, 0.5), (0.5, 0.5))),
    }


@dataclass
class Subject:
    label: str
    netlist: Path
    cell: str
    flavour: str
    sizes: str

    @property
    def slug(self):
        return re.sub(r"\W+", "_", self.label).strip("_")


@dataclass
class Run:
    subject: Subject
    corner: str
    seed: int | None
    tmax: float
    tstop: float
    suffix: str = ""
    status: str = "not run"
    figures: dict = field(default_factory=dict)
    seconds: float = 0.0

    @property
    def tag(self):
        seed = "" if self.seed is None else f"_s{self.seed}"
        return f"{self.subject.slug}_{self.corner}{seed}{self.suffix}"


# netlists

def number(value):
    text = f"{value:g}"
    return text if "." in text else text + ".0"


def write_candidate(folder, key, name, devices, groups):
    cell = "ovt_wchb_" + re.sub(r"\W+", "_", name.split()[0])
    values = {"cell": cell, "nfet": devices[0], "pfet": devices[1]}
    for group, (width, length) in groups.items():
        values[f"w_{group}"] = number(width)
        values[f"l_{group}"] = number(length)
    path = folder / f"{key}_{re.sub(r'[^0-9A-Za-z.]+', '_', name)}.spice"
    path.write_text(Template(CELL_TEMPLATE.read_text()).substitute(values))
    flavour = "lvt" if devices == LVT else "nfet_01v8 / pfet_01v8_hvt"
    order = ("main", "keeper", "feedback")
    sizes = " / ".join(f"{number(groups[g][0])}/{number(groups[g][1])}" for g in order)
    return Subject(f"{key} {name}", path, cell, flavour, sizes)


def netlist_subject(path, cell):
    path = path.resolve()
    text = path.read_text(errors="replace")
    names = re.findall(r"^\.subckt\s+(\S+)", text, re.I | re.M)
    if cell is None:
        if len(names) != 1:
            sys.exit(f"{path} holds {len(names)} subcircuits, give --cell")
        cell = names[0]
    elif cell.lower() not in (name.lower() for name in names):
        sys.exit(f"no subcircuit {cell} in {path}")
    try:
        label = str(path.relative_to(ROOT))
    except ValueError:
        label = str(path)
    return Subject(label, path, cell, cell, "as in the netlist")


def area(subject):
    """Sum of W * L over the subject's devices, in um2."""
    total = 0.0
    for line in subject.netlist.read_text(errors="replace").splitlines():
        if not line or line[0] not in "xXmM":
            continue
        width = re.search(r"\bw=([\d.eE+-]+)", line)
        length = re.search(r"\bl=([\d.eE+-]+)", line)
        if width and length:
            total += float(width.group(1)) * float(length.group(1))
    return total


# ngspice

def simulate(run, folder):
    runs = folder / "runs"
    deck = runs / f"{run.tag}.spice"
    control = runs / f"{run.tag}.sp"
    raw = runs / f"{run.tag}.raw"
    deck.write_text(Template(RING_TEMPLATE.read_text()).substitute(
        models=KIT_LIB, corner=run.corner, netlist=run.subject.netlist, cell=run.subject.cell))

    # the kit draws its AGAUSS mismatch when the deck is read, so the seed is set before source
    vectors = [f"v({rail}{k})" for k in range(STAGES) for rail in "tfe"] + ["i(vdd)"]
    lines = [f"* {run.tag}", ".control"]
    if run.seed is not None:
        lines.append(f"setseed {run.seed}")
    lines += [
        f"source {deck.name}",
        f"tran {run.tmax:.6g} {run.tstop:.9g} 0 {run.tmax:.6g}",
        f"write {raw.name} {' '.join(vectors)}",
        "quit",
        ".endc",
        ".end",
    ]
    control.write_text("\n".join(lines) + "\n")

    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    started = clock.monotonic()
    log = runs / f"{run.tag}.log"
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", control.name], cwd=runs, stdout=out,
                                stderr=subprocess.STDOUT, env=environment).returncode
    run.seconds = clock.monotonic() - started

    text = log.read_text(errors="replace")
    trouble = [line.strip() for line in text.splitlines()
               if TROUBLE.search(line) and not STEPPING.match(line)]
    if status != 0 or trouble or not raw.is_file():
        run.status = f"ngspice failed ({status}): " + " | ".join(trouble[:3])
        return run
    try:
        time, waves = read_raw(raw)
        run.figures = ring_figures(time, waves)
        run.status = "ok"
    except MeasureError as error:
        run.status = f"failed: {error}"
    raw.unlink()
    return run


def read_raw(path):
    data = path.read_bytes()
    start = data.index(b"Binary:\n")
    header = data[:start].decode()
    names = re.findall(r"^\t\d+\t(\S+)\t", header, re.M)
    points = int(re.search(r"^No\. Points:\s*(\d+)", header, re.M).group(1))
    values = np.frombuffer(data[start + 8:], dtype="<f8")
    if values.size != points * len(names):
        raise MeasureError(f"{path.name} holds {values.size} values, expected {points * len(names)}")
    values = values.reshape(points, len(names))
    return values[:, 0], {name: values[:, i] for i, name in enumerate(names) if i}


# figures

def full_swings(time, volts, start, stop):
    """Rises from below 10 % to above 90 % of VDD, and falls the other way, in the window."""
    inside = volts[(time >= start) & (time <= stop)]
    low, high = inside <= 0.1 * VDD, inside >= 0.9 * VDD
    states = np.where(low, -1, np.where(high, 1, 0))
    states = states[states != 0]
    changes = np.diff(states)
    return int(np.sum(changes > 0)), int(np.sum(changes < 0))


def charge(time, current, start, stop):
    inner = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inner], [stop]))
    values = np.interp(points, time, current)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)))


def ring_figures(time, waves):
    for k in range(STAGES):
        both = (waves[f"v(t{k})"] > VDD / 2) & (waves[f"v(f{k})"] > VDD / 2)
        if both.any():
            raise MeasureError(f"R_T and R_F of stage {k} both high at {time[both][0] * 1e9:.3f} ns")

    edges = crossings(time, waves["v(e0)"], VDD / 2, rising=False)
    needed = SKIP + 2 * ROUNDS + 2
    if len(edges) < needed:
        raise MeasureError(f"{len(edges)} falling edges of L_E at stage 0, {needed} needed")
    edges = edges[SKIP:needed]
    first, last = edges[0], edges[-1]

    for k, rail in itertools.product(range(STAGES), "tf"):
        rises, falls = full_swings(time, waves[f"v({rail}{k})"], first, last)
        if min(rises, falls) < MIN_SWINGS:
            name = "R_T" if rail == "t" else "R_F"
            raise MeasureError(f"{name} of stage {k} rose {rises} and fell {falls} times "
                               f"in the window, {MIN_SWINGS} needed")

    # consecutive edges belong to the two tokens in turn, and the tokens' own round trips
    # differ slightly, so both phases are averaged
    count = 2 * ROUNDS
    period = (edges[count] + edges[count + 1] - edges[0] - edges[1]) / (2 * count)
    supply = waves["i(vdd)"]
    energy = -VDD * (charge(time, supply, edges[0], edges[count])
                     + charge(time, supply, edges[1], edges[count + 1])) / 2 / (STAGES * count)

    trips = {}
    for rail in "tf":
        rises = crossings(time, waves[f"v({rail}0)"], VDD / 2, rising=True)
        rises = rises[(rises >= first) & (rises <= last)]
        trips[rail] = (rises[-1] - rises[0]) / (len(rises) - 1)
    return {"period_ns": float(period) * 1e9, "energy_fj": energy * 1e15,
            "round_trip_true_ns": float(trips["t"]) * 1e9,
            "round_trip_false_ns": float(trips["f"]) * 1e9}


# jobs

def run_all(runs, folder, jobs):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(lambda run: simulate(run, folder), runs))


def run_length(pilot):
    """Stop time for the other runs, from the tt period, with room for the slowest corner."""
    return 1.25 * (SKIP + 2 * ROUNDS + 3) * pilot.figures["period_ns"] * 1e-9


def period_or_none(run):
    return run.figures.get("period_ns") if run.status == "ok" else None


def summary(subject, runs):
    mine = [run for run in runs if run.subject is subject]
    corner = {run.corner: period_or_none(run) for run in mine if run.corner in CORNERS}
    seeded = [run for run in mine if run.corner == MISMATCH and not run.suffix]
    repeat = [run for run in mine if run.corner == MISMATCH and run.suffix == "_repeat"]

    values = [corner.get(name) for name in CORNERS]
    spread = None if None in values else (max(values) - min(values)) / values[0] * 100

    samples = [period_or_none(run) for run in seeded]
    again = period_or_none(repeat[0]) if repeat else None
    if None in samples or again is None or len(samples) != len(SEEDS):
        mismatch = "failed"
    elif again != samples[0]:
        mismatch = "not repeatable"
    elif len(set(samples)) != len(samples):
        mismatch = "mismatch off"
    else:
        array = np.array(samples)
        mismatch = f"{array.std(ddof=1) / array.mean() * 100:.2f}"

    tt = next((run for run in mine if run.corner == "tt"), None)
    return values, spread, mismatch, tt


def write_table(folder, subjects, runs, command):
    header = ("| subject | devices | W/L main / keeper / feedback (um) | "
              + " | ".join(f"{name} (ns)" for name in CORNERS)
              + " | corner spread (%) | sigma/mean (%) | tt energy (fJ) "
              "| tt round trip 1 / 0 (ns) | sum W*L (um2) |")
    rows = [header, "|---" * (8 + len(CORNERS)) + "|"]
    for subject in subjects:
        values, spread, mismatch, tt = summary(subject, runs)
        cells = ["failed" if value is None else f"{value:.3f}" for value in values]
        if tt is not None and tt.status == "ok":
            energy = f"{tt.figures['energy_fj']:.1f}"
            trips = f"{tt.figures['round_trip_true_ns']:.3f} / {tt.figures['round_trip_false_ns']:.3f}"
        else:
            energy = trips = "failed"
        rows.append(f"| {subject.label} | {subject.flavour} | {subject.sizes} | "
                    + " | ".join(cells)
                    + f" | {'failed' if spread is None else f'{spread:.1f}'} | {mismatch} "
                    f"| {energy} | {trips} | {area(subject):.2f} |")
    text = "\n".join(rows) + "\n"
    stamp = clock.strftime("%Y-%m-%d %H:%M")
    (folder / "table.md").write_text(f"{stamp}, `{command}`\n\n" + text)
    return text


def write_runs(folder, runs):
    names = ["period_ns", "energy_fj", "round_trip_true_ns", "round_trip_false_ns"]
    with open(folder / "runs.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["subject", "corner", "seed", "run", "tmax_ps", "tstop_ns", "seconds",
                         "status"] + names)
        for run in runs:
            writer.writerow([run.subject.label, run.corner, run.seed or "", run.suffix.strip("_"),
                             f"{run.tmax * 1e12:g}", f"{run.tstop * 1e9:.3f}",
                             f"{run.seconds:.1f}", run.status]
                            + [repr(run.figures[name]) if name in run.figures else ""
                               for name in names])


def same_figures(subjects, runs):
    """Pairs of subjects whose every run gave exactly the same figures."""
    def key(subject):
        return sorted((run.corner, run.seed or 0, run.suffix, run.status,
                       tuple(sorted(run.figures.items())))
                      for run in runs if run.subject is subject)
    return [(a, b) for a, b in itertools.combinations(subjects, 2) if key(a) == key(b)]


def step_check(subjects, folder, pilots, corners, tmax, jobs):
    runs = []
    for subject, pilot in zip(subjects, pilots):
        if pilot.status == "ok":
            for corner in corners:
                runs.append(Run(subject, corner, None, tmax, run_length(pilot), "_coarse"))
                runs.append(Run(subject, corner, None, tmax / 5, run_length(pilot), "_fine"))
    run_all(runs, folder, jobs)

    lines = ["| subject | corner | tmax (ps) | period (ns) | at tmax / 5 (ns) | difference (%) "
             "| energy difference (%) |", "|---" * 7 + "|"]
    for coarse, fine in zip(runs[::2], runs[1::2]):
        label = f"| {coarse.subject.label} | {coarse.corner} | {tmax * 1e12:g} |"
        if coarse.status != "ok" or fine.status != "ok":
            lines.append(f"{label} {coarse.status} | {fine.status} | | |")
            continue
        a, b = coarse.figures, fine.figures
        lines.append(f"{label} {a['period_ns']:.4f} | {b['period_ns']:.4f} "
                     f"| {(a['period_ns'] / b['period_ns'] - 1) * 100:+.3f} "
                     f"| {(a['energy_fj'] / b['energy_fj'] - 1) * 100:+.3f} |")
    return runs, "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("subjects", nargs="*", default=["1", "2", "3", "4"],
                        help="candidate numbers (1 to 4) or netlist files")
    parser.add_argument("--cell", help="subcircuit in the netlist files (default: the only one)")
    parser.add_argument("--signal-length", type=float, default=0.93,
                        help="signal-path L of candidate 3 (um)")
    parser.add_argument("--tmax", type=float, default=20.0, help="maximum time step (ps)")
    parser.add_argument("--pilot", type=float, default=640.0,
                        help="length of the first tt run, which sizes the others (ns)")
    parser.add_argument("--step-check", nargs="+", metavar="CORNER",
                        help="compare these corners with a run at a 5x smaller step, and nothing else")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "sizing_wchb")
    args = parser.parse_args()

    folder = args.out.resolve()
    if args.step_check:
        folder = folder / "step_check"
    for name in ("netlists", "runs"):
        (folder / name).mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text((HERE / ".spiceinit").read_text())

    table = candidates(args.signal_length)
    subjects = []
    for item in args.subjects:
        if item in table:
            name, (devices, groups) = table[item]
            subjects.append(write_candidate(folder / "netlists", item, name, devices, groups))
        elif Path(item).is_file():
            subjects.append(netlist_subject(Path(item), args.cell))
        else:
            sys.exit(f"{item} is neither a candidate (1 to 4) nor a netlist file")

    command = "python3 study/sizing/wchb_ring.py " + " ".join(sys.argv[1:])
    started = clock.monotonic()
    tmax = args.tmax * 1e-12

    # tt first, long enough for any candidate, to size every other run
    pilots = run_all([Run(subject, "tt", None, tmax, args.pilot * 1e-9) for subject in subjects],
                     folder, args.jobs)
    for pilot in pilots:
        print(f"{pilot.subject.label}: tt {pilot.status} {pilot.figures} ({pilot.seconds:.0f} s)")

    if args.step_check:
        runs, text = step_check(subjects, folder, pilots, args.step_check, tmax, args.jobs)
        (folder / "step_check.md").write_text(f"{clock.strftime('%Y-%m-%d %H:%M')}, `{command}`\n\n"
                                              + text)
        write_runs(folder, pilots + runs)
        print(text)
        print(f"wall time {(clock.monotonic() - started) / 60:.1f} minutes")
        return

    runs = []
    for subject, pilot in zip(subjects, pilots):
        if pilot.status != "ok":
            continue
        stop = run_length(pilot)
        runs += [Run(subject, corner, None, tmax, stop) for corner in CORNERS[1:]]
        runs += [Run(subject, MISMATCH, seed, tmax, stop) for seed in SEEDS]
        runs.append(Run(subject, MISMATCH, SEEDS[0], tmax, stop, "_repeat"))
    runs = pilots + run_all(runs, folder, args.jobs)
    write_runs(folder, runs)

    for run in runs:
        if run.status != "ok":
            print(f"{run.tag}: {run.status}")
    for subject in subjects:
        seconds = sum(run.seconds for run in runs if run.subject is subject)
        print(f"{subject.label}: {seconds / 60:.1f} ngspice minutes")
    for a, b in same_figures(subjects, runs):
        print(f"identical figures in every run: {a.label} and {b.label}")
    print(write_table(folder, subjects, runs, command))
    print(f"wall time {(clock.monotonic() - started) / 60:.1f} minutes")


if __name__ == "__main__":
    main()
