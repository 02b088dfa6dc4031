#!/usr/bin/env python3
"""Run one characterisation session for each cell and print what each one cost."""

import argparse
import json
import os
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent


class BenchError(Exception):
    pass


def start(char, cell, corner, folder, netlist):
    out = folder / f"{cell}.json"
    command = [sys.executable, str(char), "--cell", cell, "--corner", corner, "--out", str(out)]
    if netlist:
        command += ["--netlist", str(netlist)]
    log = open(folder / f"{cell}.log", "w")
    process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT)
    log.close()
    return process, out


def collect(cell, out, status, usage, wall):
    """One row of figures. ngspice is waited for by the characteriser, so the usage of the
    characteriser's process holds the session's too, and its peak memory is the larger."""
    if status != 0:
        raise BenchError(f"{cell}: the session failed, see {out.with_suffix('.log')}")
    try:
        session = json.loads(out.read_text())["session"]
        transients, points = int(session["transients"]), int(session["time_points"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"{cell}: no session counts in {out}: {error!r}") from error
    return {"cell": cell, "cpu_s": usage.ru_utime + usage.ru_stime, "wall_s": wall,
            "transients": transients, "time_points": points,
            "peak_mb": usage.ru_maxrss / 1024}


def run(cells, corner, folder, jobs, char=HERE / "char.py", netlists=None):
    folder.mkdir(parents=True, exist_ok=True)
    waiting = list(cells)
    running, rows, failures = {}, {}, []
    while waiting or running:
        while waiting and len(running) < jobs:
            cell = waiting.pop(0)
            netlist = netlists.format(cell=cell) if netlists else None
            process, out = start(char, cell, corner, folder, netlist)
            running[process.pid] = (cell, out, time.monotonic())
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        cell, out, began = running.pop(pid)
        try:
            rows[cell] = collect(cell, out, os.waitstatus_to_exitcode(status), usage,
                                 time.monotonic() - began)
        except BenchError as error:
            failures.append(str(error))
    if failures:
        raise BenchError("; ".join(failures))
    return [rows[cell] for cell in cells]


def table(rows):
    lines = [f"{'cell':26s} {'CPU s':>8s} {'wall s':>8s} {'transients':>10s} "
             f"{'time points':>12s} {'peak MB':>8s}"]
    for row in rows:
        lines.append(f"{row['cell']:26s} {row['cpu_s']:8.1f} {row['wall_s']:8.1f} "
                     f"{row['transients']:10d} {row['time_points']:12d} {row['peak_mb']:8.1f}")
    lines.append(f"{'all':26s} {sum(row['cpu_s'] for row in rows):8.1f} {'':8s} "
                 f"{sum(row['transients'] for row in rows):10d} "
                 f"{sum(row['time_points'] for row in rows):12d} "
                 f"{max(row['peak_mb'] for row in rows):8.1f}")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_085C_1v80")
    parser.add_argument("--dir", required=True, type=Path)
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--char", type=Path, default=HERE / "char.py",
                        help="the characteriser to run, for a side-by-side figure")
    parser.add_argument("--netlists", help="netlist of each cell, with {cell}")
    parser.add_argument("cells", nargs="+")
    arguments = parser.parse_args()
    try:
        rows = run(arguments.cells, arguments.corner, arguments.dir, max(1, arguments.jobs),
                   arguments.char, arguments.netlists)
    except (BenchError, OSError) as error:
        print(f"bench-char: {error}", file=sys.stderr)
        return 1
    lines = table(rows)
    (arguments.dir / "bench.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
