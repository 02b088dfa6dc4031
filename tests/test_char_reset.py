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

import libertyread  # noqa: E402
from char import (DEGRADE, FINAL_MARGIN, LEVEL_MARGIN, SLEW_HIGH, SLEW_LOW,  # noqa: E402
                  Characteriser, CharError, fitting_step, greatest, least_passing, load_tables,
                  race_passes, settled_at)
from liberty import write_liberty  # noqa: E402
from logic import CellLogic, LogicError  # noqa: E402
from verilog import POINT, write_verilog  # noqa: E402

CASES = ROOT / "tests" / "cases"
FAKE_NGSPICE = CASES / "fake_ngspice.py"
CELL = "ovt_celem2ib_r_ref"
CORNER = "tt_085C_1v80"
NETLIST = ROOT / "cells" / f"{CELL}.cdl"
RESET_ROWS = ["- - L : - : L", "H L H : - : H", "L H H : - : L", "L L H : - : N",
              "H H H : - : N"]
VDD = 1.8


def reset_logic(rows=RESET_ROWS):
    return CellLogic(["A", "B_N", "RESET_B"], "Y",
                     statetable={"inputs": "A B_N RESET_B", "node": "IQ", "rows": rows})


# logic of the clear pin

def test_reset_clears_at_low_level():
    assert reset_logic().clear_level("RESET_B") == 0


@pytest.mark.parametrize("pin, rows", [
    ("RESET_B", ["- - L : - : H", "H L H : - : H", "L H H : - : L", "L L H : - : N",
                 "H H H : - : N"]),
    ("RESET_B", ["L - L : - : L", "H - L : - : N", "H L H : - : H", "L H H : - : L",
                 "L L H : - : N", "H H H : - : N"]),
    ("A", RESET_ROWS),
    ("EN", RESET_ROWS),
])
def test_pin_that_does_not_clear_fails(pin, rows):
    with pytest.raises(LogicError):
        reset_logic(rows).clear_level(pin)


def test_release_races_with_the_edges_that_close_the_set():
    races = reset_logic().races("RESET_B")
    found = {(race["related"], race["related_edge"]): race for race in races}
    assert sorted(found) == [("A", "fall"), ("B_N", "rise")]
    for race in races:
        assert race["start"] == {"A": 1, "B_N": 0, "RESET_B": 0}
        assert (race["released_first"], race["related_first"]) == (1, 0)


def test_pulse_clears_only_held_ones():
    sides = reset_logic().pulse_sides("RESET_B")
    assert sides == [({"A": 0, "B_N": 0, "RESET_B": 1}, 1), ({"A": 1, "B_N": 1, "RESET_B": 1}, 1)]


# pass rule of one run

def run(final=VDD, delay=None, stray=0.0):
    return {"final": final, "delay": delay, "stray": stray}


@pytest.mark.parametrize("share, passes", [(1 - FINAL_MARGIN + 0.001, True),
                                           (1 - FINAL_MARGIN - 0.001, False)])
def test_run_must_end_near_its_rail(share, passes):
    reference = run(delay=0.3e-9)
    assert race_passes(reference, run(final=share * VDD, delay=0.3e-9), 1, VDD) is passes
    assert race_passes(run(final=0.0), run(final=(1 - share) * VDD), 0, VDD) is passes


@pytest.mark.parametrize("factor, passes", [(1 + DEGRADE - 0.001, True),
                                            (1 + DEGRADE + 0.001, False)])
def test_push_out_limit(factor, passes):
    reference = run(delay=0.4e-9)
    assert race_passes(reference, run(delay=factor * 0.4e-9), 1, VDD) is passes


@pytest.mark.parametrize("extra, passes", [(DEGRADE - 0.001, True), (DEGRADE + 0.001, False)])
def test_stray_limit(extra, passes):
    reference = run(final=0.0, stray=0.03)
    assert race_passes(reference, run(final=0.0, stray=0.03 + extra), 0, VDD) is passes


def test_run_without_crossing_fails():
    assert not race_passes(run(delay=0.3e-9), run(delay=None), 1, VDD)


@pytest.mark.parametrize("offset, settled", [(LEVEL_MARGIN - 0.001, True),
                                             (LEVEL_MARGIN + 0.001, False)])
def test_far_runs_must_settle_within_one_percent(offset, settled):
    levels = [0, 1, 1]
    assert settled_at({"between": (1 - offset) * VDD, "final": VDD}, levels, VDD) is settled
    assert settled_at({"between": VDD, "final": (1 - offset) * VDD}, levels, VDD) is settled
    assert settled_at({"between": offset * VDD, "final": 0.0}, [1, 0, 0], VDD) is settled


@pytest.mark.parametrize("transitions, step_ps", [
    ([0.2e-9, 0.1e-9], 5.0), ([0.1e-9, 0.2e-9], 5.0), ([None, 0.1e-9], 5.0),
    ([0.401e-9], 20.0), ([0.399e-9], 19.95), ([0.021e-9], 1.05), ([0.019e-9], 1.0),
    ([None, None], 20.0),
])
def test_step_fits_the_fastest_transition(transitions, step_ps):
    assert fitting_step(transitions) == pytest.approx(step_ps * 1e-12)


# search and worst side

@pytest.mark.parametrize("knee", [-0.2837, 0.0, 0.3141])
def test_least_passing_finds_the_knee(knee):
    tried = []

    def passes(value):
        tried.append(value)
        return value >= knee
    found = least_passing(passes, -1.0, 1.0, 0.001)
    assert knee <= found < knee + 0.001
    assert len(tried) == math.ceil(math.log2(2.0 / 0.001))


@pytest.mark.parametrize("low, high, resolution", [(1.0, -1.0, 0.001), (0.0, 1.0, 0.0),
                                                   (0.0, 1.0, float("nan"))])
def test_least_passing_refuses_a_bad_interval(low, high, resolution):
    with pytest.raises(CharError):
        least_passing(lambda value: True, low, high, resolution)


def test_greatest_takes_each_point_from_the_worse_side():
    first = [[0.30, 0.10], [-0.20, 0.40]]
    second = [[0.20, 0.25], [-0.10, 0.15]]
    expected = [[0.30, 0.25], [-0.10, 0.40]]
    assert greatest([first, second]) == expected
    assert greatest([second, first]) == expected
    assert greatest([[0.26, 2.5], [0.25, 2.6]]) == [0.26, 2.6]
    assert greatest([[0.25, 2.6], [0.26, 2.5]]) == [0.26, 2.6]


@pytest.mark.parametrize("tables", [[], [[[0.1, 0.2]], [[0.1]]], [[0.1, 0.2], [[0.1], 0.2]],
                                    [[[0.1, 0.2]], [[0.1, 0.2], [0.3, 0.4]]]])
def test_greatest_refuses_unequal_tables(tables):
    with pytest.raises(CharError):
        greatest(tables)


# event runs on the fake ngspice

@pytest.fixture
def fake_characteriser(tmp_path, monkeypatch):
    wrapper = tmp_path / "ngspice"
    wrapper.write_text(f'#!/bin/sh\nexec "{sys.executable}" "{FAKE_NGSPICE}" "$@"\n')
    wrapper.chmod(0o755)
    cells, corners = load_tables()
    created = []

    def make(mode="", measure=""):
        monkeypatch.setenv("OVT_FAKE_MODE", mode)
        monkeypatch.setenv("OVT_FAKE_MEASURE", measure)
        runner = Characteriser(CELL, cells[CELL], dict(corners[CORNER], name=CORNER),
                               CASES / "reset_ports_only.spice", tmp_path / "run",
                               binary=str(wrapper))
        created.append(runner)
        return runner
    yield make
    for runner in created:
        runner.close()


def fake_events(runner):
    path = [{"A": 1, "B_N": 0, "RESET_B": 0}]
    events = [("RESET_B", 0.0, 0.01e-9), ("A", 0.3e-9, 0.01e-9)]
    return runner.event_run(path, events, 0.5e-15, 2e-12, 1e-9, 0, "rise", 0, between=True)


def test_fake_event_run_completes(fake_characteriser):
    result = fake_events(fake_characteriser())
    assert result["final"] == 0.0 and result["between"] == 0.0


@pytest.mark.parametrize("mode, measure, message", [
    ("garbled", "vend", "garbled measure line"),
    ("garbled", "vtop", "garbled measure line"),
    ("garbled", "tcross", "garbled measure line"),
    ("missing", "vend", "measure lines missing"),
    ("missing", "vbetween", "measure lines missing"),
])
def test_bad_event_measure_stops_the_run(fake_characteriser, mode, measure, message):
    with pytest.raises(CharError, match=message):
        fake_events(fake_characteriser(mode, measure))


def test_missing_crossing_is_a_failed_run(fake_characteriser):
    result = fake_events(fake_characteriser("missing", "tcross"))
    assert result["delay"] is None
    assert not race_passes({"final": VDD, "delay": 0.3e-9, "stray": 0.0},
                           dict(result, final=VDD), 1, VDD)


@pytest.mark.parametrize("offset, passes", [(0.009, True), (0.011, False)])
def test_output_at_its_level_before_the_first_edge(fake_characteriser, monkeypatch, offset,
                                                   passes):
    monkeypatch.setenv("OVT_FAKE_LEAD_OFFSET", str(offset))
    runner = fake_characteriser()
    if passes:
        fake_events(runner)
    else:
        with pytest.raises(CharError, match="not at 0 at the first edge"):
            fake_events(runner)


def test_race_that_never_settles_stops(fake_characteriser):
    # The fake is a C-element of all three inputs, so Y never rises on the release.
    runner = fake_characteriser()
    race = runner.logic.races("RESET_B")[0]
    with pytest.raises(CharError, match="not settled"):
        runner.recovery_removal(race, "recovery", 0.01e-9, 0.01e-9, 0.5e-15)


def test_overlapping_edges_of_one_pin_stop_the_run(fake_characteriser):
    runner = fake_characteriser()
    path = [{"A": 1, "B_N": 1, "RESET_B": 1}]
    events = [("RESET_B", 0.0, 0.6e-9), ("RESET_B", 0.5e-9, 0.6e-9)]
    with pytest.raises(CharError, match="overlap"):
        runner.event_run(path, events, 0.5e-15, 2e-12, 1e-9, 1, "fall", 0)


# Liberty and Verilog from constraint results

def synthetic_result(spec, corner=CORNER):
    slews, loads = libertyread.read_grid(spec["grid"])
    logic = CellLogic(spec["inputs"], spec["output"], statetable=spec["statetable"])
    arcs = []
    for arc in spec["arcs"]:
        pin, when = arc["pin"], arc["when"]
        sense = "negative_unate" if pin == "B_N" else "positive_unate"
        edges = ["fall", "rise"] if (pin, when) == ("RESET_B", "A&!B_N") else \
            ["rise"] if when in ("!B_N&RESET_B", "A&RESET_B") else ["fall"]
        for number, edge in enumerate(edges):
            base = 0.3 + 0.1 * len(arcs) + 0.01 * number
            table = [[base + 0.01 * i + 0.1 * j for j in range(len(loads))]
                     for i in range(len(slews))]
            arcs.append({"pin": pin, "when": when, "out_edge": edge, "sense": sense,
                         "delay": table, "transition": table, "energy": table})
    check_slews = [slews[0], slews[3], slews[6]]
    constraints = []
    for race in logic.races("RESET_B"):
        for kind, sign in (("recovery", 1), ("removal", -1)):
            constraints.append({
                "kind": kind, "pin": "RESET_B", "related": race["related"],
                "related_edge": race["related_edge"], "pin_edge": "rise",
                "slews_ns": check_slews,
                "values": [[sign * (0.3 + 0.01 * i + 0.001 * j) for j in range(3)]
                           for i in range(3)]})
    constraints.append({"kind": "min_pulse_width", "pin": "RESET_B", "related": "RESET_B",
                        "pin_edge": "fall", "slews_ns": check_slews,
                        "values": [0.25, 0.33, 2.5]})
    return {"cell": CELL, "corner": corner, "vdd": VDD, "temp": 85, "slews_ns": slews,
            "loads_pf": loads, "arcs": arcs, "constraints": constraints,
            "leakage": [{"when": "!A&!B_N&!RESET_B&!Y", "power": 1e-11}],
            "capacitance": {pin: {"rise": 0.002, "fall": 0.002, "mean": 0.002}
                            for pin in spec["inputs"]}}


@pytest.fixture
def reset_results(tmp_path):
    specs, _ = load_tables()
    folder = tmp_path / "char"
    (folder / CORNER).mkdir(parents=True)
    (folder / CORNER / f"{CELL}.json").write_text(json.dumps(synthetic_result(specs[CELL])))
    return folder


@pytest.fixture
def cell_table(tmp_path):
    # The cell's LEF may not be built yet, so the table points at a stand-in.
    lef = tmp_path / "cell.lef"
    lef.write_text(f"MACRO {CELL}\n  SIZE 5.52 BY 2.72 ;\nEND {CELL}\n")
    specs, _ = load_tables()
    text = (ROOT / "char" / "cells.toml").read_text()
    text = text.replace(f'lef = "build/lef/{CELL}.lef"', f'lef = "{lef}"')
    table = tmp_path / "cells.toml"
    table.write_text(text)
    return table


def reset_liberty(results, table, tmp_path):
    out = tmp_path / "lib" / f"ovtempo__{CORNER}.lib"
    write_liberty(f"ovtempo__{CORNER}", CORNER, [CELL], results, out, cells_file=table)
    return out


def test_reset_liberty_groups(reset_results, cell_table, tmp_path):
    library = libertyread.read(reset_liberty(reset_results, cell_table, tmp_path))
    cell = library.one("cell", CELL)
    assert cell.one("statetable").names == ["A B_N RESET_B", "IQ"]

    output = cell.one("pin", "Y")
    kinds = {(timing.attributes["related_pin"], timing.attributes.get("when"),
              timing.attributes["timing_type"]):
             sorted(group.kind for group in timing.groups) for timing in output.find("timing")}
    assert kinds[("RESET_B", "A&!B_N", "clear")] == ["cell_fall", "fall_transition"]
    assert kinds[("RESET_B", "A&!B_N", "combinational")] == ["cell_rise", "rise_transition"]
    assert kinds[("RESET_B", "A&B_N", "clear")] == ["cell_fall", "fall_transition"]
    assert kinds[("A", "!B_N&RESET_B", "combinational")] == ["cell_rise", "rise_transition"]

    checks = {(timing.attributes["related_pin"], timing.attributes["timing_type"]):
              timing for timing in cell.one("pin", "RESET_B").find("timing")}
    assert sorted(checks) == [("A", "recovery_falling"), ("A", "removal_falling"),
                              ("B_N", "recovery_rising"), ("B_N", "removal_rising"),
                              ("RESET_B", "min_pulse_width")]
    recovery = checks[("A", "recovery_falling")].one("rise_constraint")
    index_1, index_2, values = libertyread.table(recovery)
    slews, _ = libertyread.read_grid("sky130_fd_sc_hd__inv_1")
    assert index_1 == index_2 == [slews[0], slews[3], slews[6]] == [0.01, 0.122474, 1.5]
    assert values[2][1] == pytest.approx(0.321)
    pulse = checks[("RESET_B", "min_pulse_width")].one("fall_constraint")
    assert libertyread.table(pulse)[2] == [[0.25, 0.33, 2.5]]
    assert not [timing for pin in ("A", "B_N") for timing in cell.one("pin", pin).find("timing")]
    templates = {group.name: group.attributes for group in library.find("lu_table_template")}
    assert templates["constraint_3_3"]["variable_2"] == "constrained_pin_transition"
    assert templates["pulse_width_3"]["variable_1"] == "related_pin_transition"


def test_reset_verilog_models_the_clear(reset_results, cell_table, tmp_path):
    liberty = reset_liberty(reset_results, cell_table, tmp_path)
    write_verilog(liberty, tmp_path / "verilog")
    text = (tmp_path / "verilog" / f"{CELL}.v").read_text()
    assert f"{CELL}_udp state (IQ, A, B_N, RESET_B);" in text
    rows = re.findall(r"^\s+([01?b] [01?b] [01?b] : [01?b] : [01x]) ;", text, re.M)
    assert rows == ["? ? 0 : ? : 0", "0 1 ? : ? : 0", "1 0 1 : ? : 1",
                    "0 ? ? : 0 : 0", "? 0 1 : 1 : 1", "? 1 ? : 0 : 0", "1 ? 1 : 1 : 1"]

    # The clear and the plain release arc under A & !B_N make one path.
    result = json.loads((reset_results / CORNER / f"{CELL}.json").read_text())
    point = {(arc["when"], arc["out_edge"]): arc["delay"][POINT[0]][POINT[1]]
             for arc in result["arcs"] if arc["pin"] == "RESET_B"}
    paths = re.findall(r"if \((.*)\) \(RESET_B => Y\) = \(([^,]+), ([^)]+)\);", text)
    assert len(paths) == 3
    delays = {condition: (float(rise), float(fall)) for condition, rise, fall in paths}
    assert delays["(A & !B_N)"] == pytest.approx((point["A&!B_N", "rise"],
                                                  point["A&!B_N", "fall"]), abs=1e-7)
    assert delays["(A & B_N)"] == pytest.approx((point["A&B_N", "fall"],) * 2, abs=1e-7)


@pytest.mark.parametrize("damage", ["missing", "no_pulse", "short_row", "not_a_number",
                                    "wrong_edge", "twice"])
def test_bad_constraints_write_no_liberty(reset_results, cell_table, tmp_path, damage):
    path = reset_results / CORNER / f"{CELL}.json"
    result = json.loads(path.read_text())
    checks = result["constraints"]
    if damage == "missing":
        del result["constraints"]
    elif damage == "no_pulse":
        checks.pop()
    elif damage == "short_row":
        checks[0]["values"][1].pop()
    elif damage == "not_a_number":
        checks[-1]["values"][0] = None
    elif damage == "wrong_edge":
        checks[0]["related_edge"] = "rise"
    else:
        checks.append(dict(checks[0]))
    path.write_text(json.dumps(result))

    with pytest.raises(CharError):
        reset_liberty(reset_results, cell_table, tmp_path)
    assert not (tmp_path / "lib" / f"ovtempo__{CORNER}.lib").exists()


# recovery, removal and pulse width against a second simulation

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" \
    / "sky130.lib.spice"
LOAD = 0.5e-15
FAST = 0.01e-9
EDGE = 1e-9
SETUP = 3e-9
FAR = 3e-9


@pytest.fixture(scope="module")
def reset_runner(tmp_path_factory):
    cells, corners = load_tables()
    runner = Characteriser(CELL, cells[CELL], dict(corners[CORNER], name=CORNER),
                           NETLIST.resolve(), tmp_path_factory.mktemp("reset"))
    yield runner
    runner.close()


@pytest.fixture(scope="module")
def figures(reset_runner):
    races = {race["related"]: race for race in reset_runner.logic.races("RESET_B")}
    return {
        "recovery": reset_runner.recovery_removal(races["A"], "recovery", FAST, FAST, LOAD)[0],
        "removal": reset_runner.recovery_removal(races["B_N"], "removal", FAST, FAST, LOAD)[0],
        "pulse": reset_runner.pulse_width({"A": 1, "B_N": 1, "RESET_B": 1}, 1, FAST, LOAD)[0],
    }


def ramp(level, edges):
    """PWL of a pin from level, turned over at each 50 % time with a straight ramp."""
    points = [(0.0, level)]
    for middle, slew in edges:
        full = slew / (SLEW_HIGH - SLEW_LOW)
        points += [(middle - full / 2, level), (middle + full / 2, 1 - level)]
        level = 1 - level
    return "pwl(" + " ".join(f"{time:.12g} {VDD * value:.4g}" for time, value in points) + ")"


def second_simulation(folder, cases, stop):
    """Each case is (name, starting levels of A, B_N, RESET_B, edges of each pin)."""
    lines = [f"* {CELL} constraint check", ".option scale=1e-6", f'.lib "{MODELS}" tt',
             f'.include "{NETLIST}"', ".temp 85", f"vpwr vpwr 0 {VDD}", "vgnd vgnd 0 0"]
    measures, names = [], []
    for name, levels, edges in cases:
        nets = {pin: f"{pin.lower()}_{name}" for pin in ("A", "B_N", "RESET_B")}
        lines.append(f"x{name} {nets['A']} {nets['B_N']} {nets['RESET_B']} vgnd vgnd vpwr vpwr "
                     f"y_{name} {CELL}")
        lines += [f"v{net} {net} 0 {ramp(levels[pin], edges.get(pin, []))}"
                  for pin, net in nets.items()]
        lines.append(f"c{name} y_{name} 0 {LOAD:.4g}")
        measures += [f"meas tran end_{name} find v(y_{name}) at={stop:.9g}",
                     f"meas tran top_{name} max v(y_{name}) from={EDGE / 2:.9g} to={stop:.9g}",
                     f"meas tran rise_{name} when v(y_{name})={VDD / 2} rise=LAST",
                     f"meas tran fall_{name} when v(y_{name})={VDD / 2} fall=LAST"]
        names += [f"end_{name}", f"top_{name}"]
    deck = folder / "constraints.spice"
    deck.write_text("\n".join(lines + [".control", "set num_threads=1",
                                       f"tran 0.1p {stop:.9g} 0 1p", *measures, ".endc",
                                       ".end", ""]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                          text=True, timeout=900, env=dict(os.environ, OMP_NUM_THREADS="1"))
    (folder / "constraints.log").write_text(done.stdout + done.stderr)
    assert done.returncode == 0, f"ngspice failed on {deck}"
    values = {}
    for line in done.stdout.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
        if match and match.group(1).lower() in names + [f"{kind}_{name}" for kind in
                                                         ("rise", "fall") for name, _, _ in cases]:
            values[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name not in values]
    assert not missing, f"no value for {missing} in {folder / 'constraints.log'}"
    return values


def margin(value):
    return max(0.15 * abs(value), 10e-12)


def test_constraints_match_second_simulation(figures, tmp_path):
    recovery, removal, pulse = figures["recovery"], figures["removal"], figures["pulse"]
    start = {"A": 1, "B_N": 0, "RESET_B": 0}
    cases = []
    # recovery: RESET_B rises at EDGE, A falls `gap` later
    for name, gap in (("rf", FAR), ("rs", recovery + margin(recovery)),
                      ("rt", recovery - margin(recovery))):
        cases.append((name, start, {"RESET_B": [(EDGE, FAST)], "A": [(EDGE + gap, FAST)]}))
    # removal: B_N rises at EDGE, RESET_B rises `gap` later
    for name, gap in (("mf", FAR), ("ms", removal + margin(removal)),
                      ("mt", removal - margin(removal))):
        cases.append((name, start, {"B_N": [(EDGE, FAST)], "RESET_B": [(EDGE + gap, FAST)]}))
    # pulse: Y set, B_N rises to hold it, then RESET_B is low for `width`
    held = {"A": 1, "B_N": 0, "RESET_B": 1}
    for name, width in (("pf", FAR), ("ps", pulse + margin(pulse)),
                        ("pt", pulse - margin(pulse))):
        cases.append((name, held, {"B_N": [(EDGE, FAST)],
                                   "RESET_B": [(SETUP, FAST), (SETUP + width, FAST)]}))
    values = second_simulation(tmp_path, cases, SETUP + FAR + 2e-9)
    print(f"recovery {recovery * 1e12:.1f} ps, removal {removal * 1e12:.1f} ps, "
          f"pulse {pulse * 1e12:.1f} ps")

    def delay(kind, name, edge):
        return values.get(f"{kind}_{name}", math.inf) - edge

    def recovers(name):
        return values[f"end_{name}"] > 0.9 * VDD and \
            delay("rise", name, EDGE) <= (1 + DEGRADE) * delay("rise", "rf", EDGE)

    def stands(name):
        return values[f"end_{name}"] < 0.1 * VDD and \
            values[f"top_{name}"] <= values["top_mf"] + DEGRADE * VDD

    def clears(name):
        return values[f"end_{name}"] < 0.1 * VDD and \
            delay("fall", name, SETUP) <= (1 + DEGRADE) * delay("fall", "pf", SETUP)

    assert recovers("rf") and stands("mf") and clears("pf")
    assert recovers("rs") and not recovers("rt")
    assert stands("ms") and not stands("mt")
    assert clears("ps") and not clears("pt")


def test_slow_pulse_is_one_full_edge(reset_runner):
    # At 1.5 ns the clear wins long before its own edges end, so the width is the 0 to 100 %
    # ramp of a 20 to 80 % slew: 1.5 / 0.6 = 2.5 ns.
    width, _ = reset_runner.pulse_width({"A": 0, "B_N": 0, "RESET_B": 1}, 1, 1.5e-9, LOAD)
    assert width == pytest.approx(2.5e-9, abs=1e-15)


def test_edges_that_do_not_race_are_refused(reset_runner):
    def events(gap):
        return [("RESET_B", 0.0, FAST), ("A", gap, FAST)]
    with pytest.raises(CharError, match="does not matter"):
        reset_runner.least_time({"A": 0, "B_N": 0, "RESET_B": 0}, 0, events, LOAD)
