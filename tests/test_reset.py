"""RESET_B of ovt_celem2ib_r from every input pair and power-up state of Y_N."""

import itertools
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
MODELS = PDK / "libs.tech" / "combined" / "sky130.lib.spice"
VDD = 1.8
RELEASE_NS = 6
STOP_NS = 12
LOW = 0.1 * VDD
CASES = list(itertools.product((0, 1), (0, 1), (0, VDD)))


def expected_after_release(a, b_n):
    # C(A, !B_N) from the reset state Y = 0
    return 1 if (a, b_n) == (1, 0) else 0


def reset_deck(cells, corner):
    lines = [
        "* ovt_celem2ib_r reset from every input pair and power-up state",
        ".option scale=1e-6",
        f'.lib "{MODELS}" {corner}',
        *[f'.include "{netlist}"' for netlist in cells.values()],
        ".temp 85",
        f"vdd vdd 0 {VDD}",
        f"vreset reset_b 0 pwl(0 0 {RELEASE_NS}n 0 {RELEASE_NS + 0.1}n {VDD})",
        f"va1 a1 0 {VDD}",
        f"vb1 b1 0 {VDD}",
    ]
    for cell in cells:
        for index, (a, b_n, inner) in enumerate(CASES):
            name = f"{cell}_{index}"
            lines += [
                f"x{name} {'a1' if a else '0'} {'b1' if b_n else '0'} reset_b 0 0 vdd vdd y_{name} {cell}",
                f".ic v(x{name}.y_n)={inner}",
            ]
    lines += [".control", "set num_threads=1", f"tran 50p {STOP_NS}n"]
    for cell in cells:
        for index in range(len(CASES)):
            name = f"{cell}_{index}"
            lines += [
                f"meas tran held_{name} find v(y_{name}) at={RELEASE_NS - 0.5}n",
                f"meas tran after_{name} find v(y_{name}) at={STOP_NS}n",
            ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_reset(tmp_path, cells, corner):
    """Y in reset and after release, per cell and case index."""
    for netlist in cells.values():
        assert Path(netlist).is_file(), f"{netlist} is missing: run make first"
    deck = tmp_path / f"reset_{corner}.spice"
    deck.write_text(reset_deck(cells, corner))
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                         env={**os.environ, "OMP_NUM_THREADS": "1"}, cwd=tmp_path)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    found = re.findall(r"^(held|after)_(\w+)_(\d+)\s*=\s*([-+0-9.eE]+)", run.stdout, re.M)
    values = {cell: {} for cell in cells}
    for kind, cell, index, value in found:
        values[cell][f"{kind}{index}"] = float(value)
    for cell in cells:
        assert len(values[cell]) == 2 * len(CASES), f"measures of {cell} missing:\n{run.stdout[-2000:]}"
    return values


def misses(values):
    found = []
    for index, (a, b_n, inner) in enumerate(CASES):
        held = values[f"held{index}"]
        if held > LOW:
            found.append(f"A={a} B_N={b_n} Y_N={inner}: Y = {held:.3f} V in reset")
        after = values[f"after{index}"]
        want = expected_after_release(a, b_n) * VDD
        if abs(after - want) > LOW:
            found.append(f"A={a} B_N={b_n} Y_N={inner}: Y = {after:.3f} V after release")
    return found


def test_reset_holds_y_low(tmp_path):
    cells = {f"ovt_celem2ib_r_{sizing}": ROOT / "build" / "extracted" / f"ovt_celem2ib_r_{sizing}.spice"
             for sizing in ("ref", "lowvar")}
    corners = ("tt", "ss")
    with ThreadPoolExecutor(len(corners)) as pool:
        runs = dict(zip(corners, pool.map(lambda corner: run_reset(tmp_path, cells, corner), corners)))
    found = {(corner, cell): misses(runs[corner][cell]) for corner in corners for cell in cells}
    assert found == {key: [] for key in found}


def test_reset_without_its_pfet_is_caught(tmp_path):
    # The reset pfet is dropped from a copy of the schematic: a Y_N that powers up low
    # then keeps Y high through reset.
    cell = "ovt_celem2ib_r_ref"
    text = (ROOT / "cells" / f"{cell}.cdl").read_text()
    assert re.search(r"^XMPR .*$\n", text, re.M)
    netlist = tmp_path / "no_reset_pfet.cdl"
    netlist.write_text(re.sub(r"^XMPR .*$\n", "", text, flags=re.M))
    found = misses(run_reset(tmp_path, {cell: netlist}, "tt")[cell])
    assert any("Y_N=0" in line and "in reset" in line for line in found)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(AssertionError, match="missing"):
        run_reset(tmp_path, {"ovt_celem2ib_r_ref": tmp_path / "absent.spice"}, "tt")


def test_threshold_is_a_tenth_of_the_rail():
    index = CASES.index((0, 0, 0))
    values = {f"held{k}": 0.0 for k in range(len(CASES))}
    for k, (a, b_n, _) in enumerate(CASES):
        values[f"after{k}"] = expected_after_release(a, b_n) * VDD
    values[f"held{index}"] = LOW * 0.99
    assert misses(values) == []
    values[f"held{index}"] = LOW * 1.01
    assert len(misses(values)) == 1
