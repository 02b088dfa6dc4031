"""Energy, pin capacitance and leakage of the kit's inv_1 against plain ngspice decks."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "char"))

from char import CAP_POINT  # noqa: E402

CELL = "sky130_fd_sc_hd__inv_1"
RESULT = ROOT / "build" / "char" / "tt_025C_1v80" / f"{CELL}.json"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
MODELS = PDK / "libs.tech" / "combined" / "sky130.lib.spice"
NETLIST = PDK / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
VDD = 1.8
EDGE = 1e-9
STOP = 9e-9
ENERGY_POINT = (3, 5)


def characterised():
    assert RESULT.is_file(), f"{RESULT} is missing: run make first"
    return json.loads(RESULT.read_text())


def ramp(start, end, slew_ns):
    # The 20 to 80 % slew spans 0.6 of a straight ramp.
    full = slew_ns * 1e-9 / 0.6
    return f"pwl(0 {start} {EDGE:.6g} {start} {EDGE + full:.9g} {end})"


def stage(name, source, load):
    """One inverter with supply, input source and load of its own."""
    return [
        f"vdd_{name} vdd_{name} 0 {VDD}",
        f"va_{name} a_{name} 0 {source}",
        f"x{name} a_{name} 0 0 vdd_{name} vdd_{name} y_{name} {CELL}",
        f"cload_{name} y_{name} 0 {load:.6g}",
    ]


def simulate(folder, name, circuit, analysis, names):
    deck = folder / f"{name}.spice"
    deck.write_text("\n".join([
        f"* {CELL} {name} check",
        ".option scale=1e-6",
        f'.lib "{MODELS}" tt',
        f'.include "{NETLIST}"',
        ".temp 25",
        *circuit,
        ".control",
        "set num_threads=1",
        *analysis,
        "print " + " ".join(names),
        ".endc",
        ".end",
        "",
    ]))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                         text=True, timeout=600, env=dict(os.environ, OMP_NUM_THREADS="1"))
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    assert run.returncode == 0, f"ngspice failed on {deck}: {run.stderr[-500:]}"

    values = {}
    for line in run.stdout.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match and match.group(1).lower() in names:
            values[match.group(1).lower()] = float(match.group(2))
    missing = [key for key in names if not math.isfinite(values.get(key, math.nan))]
    assert not missing, f"no value for {missing} in {folder / name}.log"
    return values


# switching energy

def test_energy_matches_second_simulation(tmp_path):
    result = characterised()
    i, j = ENERGY_POINT
    slew, load = result["slews_ns"][i], result["loads_pf"][j] * 1e-12
    table = {arc["out_edge"]: arc["energy"][i][j] * 1e-12
             for arc in result["arcs"] if arc["pin"] == "A"}

    # stages named by output edge
    circuit = stage("rise", ramp(VDD, 0, slew), load) + stage("fall", ramp(0, VDD, slew), load)
    # The rise energy is about 2 % of the supply charge times VDD, so we hold the step at
    # 1 ps to keep the integration error well below the tolerance.
    analysis = [f"tran 0.1p {STOP:.6g} 0 1p"]
    for edge in ("rise", "fall"):
        analysis += [
            f"meas tran q_{edge} integ i(vdd_{edge}) from={EDGE:.6g} to={STOP:.6g}",
            f"meas tran i_{edge} avg i(vdd_{edge}) from={STOP - 1e-9:.6g} to={STOP:.6g}",
        ]
    values = simulate(tmp_path, "energy", circuit, analysis,
                      ["q_rise", "i_rise", "q_fall", "i_fall"])

    switching = load * VDD ** 2
    for edge in ("rise", "fall"):
        energy = -(values[f"q_{edge}"] - values[f"i_{edge}"] * (STOP - EDGE)) * VDD
        if edge == "rise":
            energy -= switching
        print(f"energy {edge}: char {table[edge] * 1e15:.3f} fJ, deck {energy * 1e15:.3f} fJ")
        assert table[edge] == pytest.approx(energy, rel=0.05, abs=2e-15), edge

    # A rising output draws C*V^2 from the supply, and the internal part is a few fJ.
    assert 0 < table["rise"] < 0.1 * switching


# pin capacitance

def test_pin_capacitance_matches_second_simulation(tmp_path):
    result = characterised()
    i, j = CAP_POINT
    slew, load = result["slews_ns"][i], result["loads_pf"][j] * 1e-12
    capacitance = result["capacitance"]["A"]

    # stages named by pin edge
    circuit = stage("rise", ramp(0, VDD, slew), load) + stage("fall", ramp(VDD, 0, slew), load)
    analysis = [f"tran 0.1p {STOP:.6g} 0 1p"]
    analysis += [f"meas tran q_{edge} integ i(va_{edge}) from={EDGE:.6g} to={STOP:.6g}"
                 for edge in ("rise", "fall")]
    values = simulate(tmp_path, "capacitance", circuit, analysis, ["q_rise", "q_fall"])

    for edge in ("rise", "fall"):
        ours = abs(values[f"q_{edge}"]) / VDD * 1e12
        print(f"capacitance {edge}: char {capacitance[edge] * 1e3:.4f} fF, "
              f"deck {ours * 1e3:.4f} fF")
        assert capacitance[edge] == pytest.approx(ours, rel=0.05), edge
        assert 0.001 < capacitance[edge] < 0.005, edge


# leakage

def test_leakage_matches_operating_point(tmp_path):
    result = characterised()
    table = {state["when"]: state["power"] for state in result["leakage"]}

    circuit = stage("low", "0", 1e-15) + stage("high", f"{VDD}", 1e-15)
    analysis = ["op",
                f"let p_low = -i(vdd_low) * {VDD}",
                f"let p_high = -i(vdd_high) * {VDD}"]
    values = simulate(tmp_path, "leakage", circuit, analysis, ["p_low", "p_high"])

    for when, name in (("!A", "p_low"), ("A", "p_high")):
        assert when in table, f"no leakage state {when} in {RESULT}"
        print(f"leakage {when}: char {table[when] * 1e12:.4f} pW, "
              f"deck {values[name] * 1e12:.4f} pW")
        assert table[when] == pytest.approx(values[name], rel=0.05), when
