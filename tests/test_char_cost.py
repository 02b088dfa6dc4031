import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "char"))

import bench  # noqa: E402
from arcs import edge_groups, pair_arcs, plan_arcs, slowest_sides  # noqa: E402
from char import (LEVEL_MARGIN, NODE_RATE, Characteriser, CharError, inner_nets,  # noqa: E402
                  load_tables, next_settle, nodes_quiet, path_key, starts_alike)
from logic import CellLogic  # noqa: E402
from search import bracket, least_by_margin, least_passing  # noqa: E402
from search import push_out_zero as search_push_out_zero  # noqa: E402

CASES = ROOT / "tests" / "cases"
CORNER = "tt_085C_1v80"
VDD = 1.8


# side-state screen

def test_screen_keeps_the_slower_side_in_both_orders():
    slow = {(0, 0): 0.52, (0, 6): 2.10, (6, 0): 0.90, (6, 6): 2.60}
    fast = {point: value * 0.97 for point, value in slow.items()}
    assert slowest_sides([slow, fast]) == [0]
    assert slowest_sides([fast, slow]) == [1]


def test_screen_keeps_every_side_that_is_slowest_somewhere_by_more_than_the_margin():
    first = {(0, 0): 0.53, (0, 6): 2.10, (6, 0): 0.90, (6, 6): 2.60}
    second = {(0, 0): 0.52, (0, 6): 2.09, (6, 0): 0.89, (6, 6): 2.64}
    third = {point: value - 0.05 for point, value in first.items()}
    assert slowest_sides([first, second, third]) == [0, 1]
    assert slowest_sides([third, second, first]) == [1, 2]


@pytest.mark.parametrize("share, kept, reversed_kept", [(1.0099, [0], [1]),
                                                       (1.0101, [0, 1], [0, 1])])
def test_side_just_inside_the_margin_is_not_swept(share, kept, reversed_kept):
    first = {(0, 0): 0.53, (0, 6): 2.10, (6, 0): 0.90, (6, 6): 2.60}
    second = {(0, 0): 0.52, (0, 6): 2.09, (6, 0): 0.89, (6, 6): 2.60 * share}
    assert slowest_sides([first, second]) == kept
    assert slowest_sides([second, first]) == reversed_kept


def test_screen_keeps_the_side_slowest_at_most_points_first():
    first = {(0, 0): 0.53, (0, 6): 2.10, (6, 0): 0.90, (6, 6): 2.600}
    second = {(0, 0): 0.52, (0, 6): 2.09, (6, 0): 0.89, (6, 6): 2.601}
    assert slowest_sides([first, second]) == [0]
    assert slowest_sides([second, first]) == [1]


@pytest.mark.parametrize("delays", [
    [],
    [{(0, 0): 0.5}, {(0, 6): 0.5}],
    [{(0, 0): 0.5}, {(0, 0): None}],
    [{}, {}],
])
def test_screen_refuses_unequal_or_missing_delays(delays):
    with pytest.raises(CharError):
        slowest_sides(delays)


# arcs that share a run

def test_inverter_arcs_share_one_run():
    logic = CellLogic(["A"], "Y", function="!A")
    planned = plan_arcs(logic, [{"pin": "A"}])
    groups = pair_arcs(planned, [arc["sides"] for arc in planned])
    assert [[number for number, _ in group] for group in groups] == [[0, 1]]
    first, second = groups[0]
    assert first[1]["before"] == {"A": 0} and second[1]["before"] == {"A": 1}


def test_celement_arcs_run_alone():
    logic = CellLogic(["A", "B"], "Y", statetable={
        "inputs": "A B", "node": "IQ",
        "rows": ["L L : - : L", "H H : - : H", "L H : - : N", "H L : - : N"]})
    planned = plan_arcs(logic, [{"pin": "A", "when": "B"}, {"pin": "A", "when": "!B"}])
    groups = pair_arcs(planned, [arc["sides"] for arc in planned])
    assert [[number for number, _ in group] for group in groups] == [[0], [1]]


def test_release_and_clear_share_one_run():
    logic = CellLogic(["A", "B_N", "RESET_B"], "Y", statetable={
        "inputs": "A B_N RESET_B", "node": "IQ",
        "rows": ["- - L : - : L", "H L H : - : H", "L H H : - : L", "L L H : - : N",
                 "H H H : - : N"]})
    planned = plan_arcs(logic, [{"pin": "RESET_B", "when": "A&!B_N"}])
    groups = pair_arcs(planned, [arc["sides"] for arc in planned])
    assert [[planned[number]["out_edge"] for number, _ in group] for group in groups] \
        == [["fall", "rise"]]


def test_arcs_with_several_side_states_are_not_paired():
    logic = CellLogic(["A", "B"], "Y", function="!(A&B)")
    planned = plan_arcs(logic, [{"pin": "A"}])
    sides = [arc["sides"] * 2 for arc in planned]
    groups = pair_arcs(planned, sides)
    assert len(groups) == 4 and all(len(group) == 1 for group in groups)


# constraint searches

def knee_search(knee, low, high, resolution, with_margin=True):
    tried = []

    def evaluate(value):
        tried.append(value)
        passed = value >= knee
        # a push-out that grows as the gap shrinks, and no figure once the cell fails
        if value < knee - 0.3:
            return False, None
        return passed, ((knee - value) * 0.8 + 0.05 * (knee - value) ** 2) \
            if with_margin else None
    found = least_by_margin(evaluate, low, high, None, -0.1, resolution)
    return found, tried


@pytest.mark.parametrize("knee", [-0.2837, 0.0, 0.3141, 0.9995])
def test_margin_search_finds_the_knee(knee):
    found, tried = knee_search(knee, -1.0, 1.0, 0.001)
    assert knee <= found < knee + 0.001
    assert len(tried) < math.ceil(math.log2(2.0 / 0.001))


@pytest.mark.parametrize("knee", [-0.2837, 0.3141])
def test_margin_search_without_margins_is_a_bisection(knee):
    found, tried = knee_search(knee, -1.0, 1.0, 0.001, with_margin=False)
    assert knee <= found < knee + 0.001
    bisected = least_passing(lambda value: value >= knee, -1.0, 1.0, 0.001)
    assert len(tried) <= math.ceil(math.log2(2.0 / 0.001)) + 1
    assert abs(found - bisected) < 0.001


@pytest.mark.parametrize("low, high, resolution", [(1.0, -1.0, 0.001), (0.0, 1.0, 0.0)])
def test_margin_search_refuses_a_bad_interval(low, high, resolution):
    with pytest.raises(CharError):
        least_by_margin(lambda value: (True, -1.0), low, high, None, -1.0, resolution)


def bracket_of(knee, guess, width, low_limit=-5.0, high_limit=5.0, floor=False):
    tried = []

    def evaluate(value):
        tried.append(value)
        return value >= knee, knee - value
    found = bracket(evaluate, guess, width, low_limit, high_limit, -0.1, not floor)
    return found, tried


@pytest.mark.parametrize("knee, guess", [(0.42, 0.40), (0.38, 0.40)])
def test_bracket_around_a_good_guess(knee, guess):
    (low, high, low_margin, high_margin), tried = bracket_of(knee, guess, 0.08)
    assert low < knee <= high and high - low == pytest.approx(0.08)
    assert tried == [guess, guess + 0.08 if knee > guess else guess - 0.08]


@pytest.mark.parametrize("knee, guess", [(1.19, 0.45), (-1.6, -0.3), (0.45, 1.19)])
def test_bracket_that_misses_widens_and_still_finds_the_knee(knee, guess):
    (low, high, low_margin, high_margin), tried = bracket_of(knee, guess, 0.09)
    assert low < knee <= high
    assert low_margin > 0 >= high_margin
    found = least_by_margin(lambda value: (value >= knee, knee - value), low, high,
                            low_margin, high_margin, 0.0005)
    assert knee <= found < knee + 0.0005


def test_bracket_stops_at_the_known_ends():
    (low, high, _, high_margin), _ = bracket_of(4.9, 0.0, 1.0)
    assert low < 4.9 <= high == 5.0 and high_margin == -0.1
    (low, high, low_margin, _), tried = bracket_of(-4.99, 0.0, 1.0)
    assert low == -5.0 and low_margin is None and high >= -4.99
    assert -5.0 not in tried


def test_bracket_gives_the_floor_when_it_passes():
    found, tried = bracket_of(-1.0, 0.3, 0.1, low_limit=0.2, floor=True)
    assert found[0] is None and found[1] == 0.2 and tried[-1] == 0.2


# settling rules

@pytest.mark.parametrize("share, quiet", [(0.999, True), (1.001, False)])
def test_inner_node_rate_limit(share, quiet):
    window = 2.5e-9
    limit = NODE_RATE * VDD * window * 1e9
    assert nodes_quiet({"n1": 0.001, "p1": share * limit}, window, VDD) is quiet
    assert nodes_quiet({"n1": share * limit, "p1": 0.001}, window, VDD) is quiet


@pytest.mark.parametrize("share, alike", [(0.999, True), (1.001, False)])
def test_return_edge_must_start_where_its_own_run_would(share, alike):
    offset = share * LEVEL_MARGIN * VDD
    rests = [0.3, 1.8, 0.0]
    assert starts_alike([0.3, 1.8 - offset, 0.0], rests, VDD) is alike
    assert starts_alike([0.3 + offset, 1.8, 0.0], rests, VDD) is alike
    with pytest.raises(CharError):
        starts_alike([0.3, 1.8], rests, VDD)


def test_settle_follows_the_load():
    # three spans, grown by a third of the load's growth
    assert next_settle(0.5e-9, 0.0005, 0.0013352) == pytest.approx(3 * 0.5e-9 * (1 + 1.6704 / 3))
    assert next_settle(0.5e-9, 0.0005, 0.0005) == pytest.approx(3 * 0.5e-9)
    assert next_settle(1e-12, 0.0005, 0.0013352) == pytest.approx(0.2e-9)


# netlists

def test_inner_nets_of_an_extracted_cell():
    netlist = ROOT / "build" / "extracted" / "ovt_celem2ib_r_ref.spice"
    assert netlist.is_file(), f"{netlist} is missing: run make first"
    assert inner_nets(netlist, "ovt_celem2ib_r_ref") == ["b", "foot", "n1", "n2", "p1", "p2",
                                                         "y_n"]


@pytest.mark.parametrize("case, message", [("unknown_element.spice", "cannot read"),
                                           ("no_ends.spice", "no .ends"),
                                           ("empty.cdl", "no subcircuit")])
def test_unreadable_subcircuit_fails(case, message):
    folder = CASES / "char" if (CASES / "char" / case).exists() else CASES
    with pytest.raises(CharError, match=message):
        inner_nets(folder / case, "ovt_celem2_ref")


def test_pin_named_as_a_measure_is_refused(tmp_path, fake_ngspice):
    table = tmp_path / "cells.toml"
    table.write_text('[ovt_dly_case]\nnetlist = "tests/cases/char/pin_named_as_measure.spice"\n'
                     'lef = "none"\ngrid = "sky130_fd_sc_hd__inv_1"\ninputs = ["DLY"]\n'
                     'output = "Y"\nfunction = "!DLY"\narcs = [{ pin = "DLY" }]\n')
    cells, corners = load_tables(table)
    with pytest.raises(CharError, match="named as measures"):
        Characteriser("ovt_dly_case", cells["ovt_dly_case"], dict(corners[CORNER], name=CORNER),
                      CASES / "char" / "pin_named_as_measure.spice", tmp_path / "run",
                      binary=str(fake_ngspice))


# runs on the fake ngspice

@pytest.fixture
def fake_runner(tmp_path, fake_ngspice, monkeypatch):
    created = []

    def make(cell, netlist, table=ROOT / "char" / "cells.toml", settle_ns=0.0, mode=""):
        monkeypatch.setenv("OVT_FAKE_NODE_SETTLE_NS", str(settle_ns))
        monkeypatch.setenv("OVT_FAKE_MODE", mode)
        cells, corners = load_tables(table)
        runner = Characteriser(cell, cells[cell], dict(corners[CORNER], name=CORNER), netlist,
                               tmp_path / f"run{len(created)}", binary=str(fake_ngspice))
        created.append(runner)
        return runner
    yield make
    for runner in created:
        runner.session.close()


@pytest.mark.parametrize("settle_ns, lead_ns", [(0.0, 5.0), (2.4, 5.0), (2.6, 10.0),
                                                (6.0, 20.0)])
def test_lead_too_short_for_an_inner_node_is_caught(fake_runner, settle_ns, lead_ns):
    # The fake's inner node moves for settle_ns after each input change, and its output is
    # quiet at once, so only the inner node can ask for the longer lead.
    runner = fake_runner("ovt_celem2_ref", CASES / "char" / "celem_inner_node.spice",
                         settle_ns=settle_ns)
    assert runner.inner == ["y_n"]
    path = runner.logic.path_to({"A": 1, "B": 0}, 0)
    assert len(path) == 2
    volts = runner.start_state(path, 0)
    assert len(volts) == 2
    assert runner.leads[path_key(path)] == pytest.approx(lead_ns * 1e-9)


def test_inner_node_that_never_settles_stops_the_run(fake_runner):
    runner = fake_runner("ovt_celem2_ref", CASES / "char" / "celem_inner_node.spice",
                         settle_ns=1e9)
    with pytest.raises(CharError, match="not settled"):
        runner.start_state(runner.logic.path_to({"A": 1, "B": 0}, 0), 0)


def return_gap(runner, folder):
    """Time from the end of the first edge's ramp to the return edge, from the last run."""
    runner.session.log.flush()
    log = (folder / "session.log").read_text()
    found = re.findall(r"^alter @vin_a\[pwl\] = \[ (.*) \]$", log, re.M)[-1]
    times = [float(value) for value in found.split()[::2]]
    return times[3] - times[2]


@pytest.mark.parametrize("settle_ns, least_gap_ns", [(0.0, 0.0), (3.0, 6.0)])
def test_return_edge_waits_for_inner_nodes(fake_runner, tmp_path, settle_ns, least_gap_ns):
    runner = fake_runner("ovt_buffer_case", CASES / "char" / "buffer_inner_node.spice",
                         table=CASES / "char" / "buffer.toml", settle_ns=settle_ns)
    planned = plan_arcs(runner.logic, runner.spec["arcs"])
    groups = edge_groups(planned, [arc["sides"] for arc in planned])
    assert len(groups) == 1 and len(groups[0]) == 2
    items = groups[0]
    results, _ = runner.group_point(items, 0.01e-9, 0.5e-15, [1e-9, 1e-9], [20e-12, 20e-12])
    assert len(results) == 2 and None not in results
    gap = return_gap(runner, tmp_path / "run0")
    assert gap >= least_gap_ns * 1e-9
    if not least_gap_ns:
        assert gap == pytest.approx(1e-9)


def test_session_counts_its_runs(fake_runner):
    runner = fake_runner("ovt_celem2_ref", CASES / "char" / "celem_inner_node.spice")
    runner.start_state(runner.logic.path_to({"A": 1, "B": 0}, 0), 0)
    counts = runner.close()
    assert counts == {"transients": 1, "time_points": 1000}


def test_missing_count_of_time_points_fails(fake_runner):
    runner = fake_runner("ovt_celem2_ref", CASES / "char" / "celem_inner_node.spice",
                         mode="no_count")
    with pytest.raises(CharError, match="time points"):
        runner.close()


# make bench-char

FAKE_CHAR = '''import json, sys
arguments = dict(zip(sys.argv[1::2], sys.argv[2::2]))
if arguments["--cell"] == "broken":
    sys.exit(1)
session = {"transients": 7, "time_points": 1234}
if arguments["--cell"] == "uncounted":
    session = {"transients": 7}
with open(arguments["--out"], "w") as handle:
    json.dump({"session": session}, handle)
'''


def test_bench_prints_each_session(tmp_path):
    script = tmp_path / "char.py"
    script.write_text(FAKE_CHAR)
    rows = bench.run(["first", "second"], CORNER, tmp_path / "out", 2, script)
    assert [row["cell"] for row in rows] == ["first", "second"]
    assert all(row["transients"] == 7 and row["time_points"] == 1234 for row in rows)
    assert all(row["cpu_s"] >= 0 and row["peak_mb"] > 0 for row in rows)
    lines = bench.table(rows)
    assert lines[-1].split()[:1] == ["all"] and " 14 " in lines[-1]


@pytest.mark.parametrize("cell", ["broken", "uncounted"])
def test_bench_fails_on_a_failed_or_uncounted_session(tmp_path, cell):
    script = tmp_path / "char.py"
    script.write_text(FAKE_CHAR)
    with pytest.raises(bench.BenchError, match=cell):
        bench.run(["first", cell], CORNER, tmp_path / "out", 2, script)


# push-out near the knee, where runs short of it do not switch at all

def push_out_search(knee, baseline):
    pole, scale = knee - 0.05, 0.01
    tried = []

    def evaluate(value):
        tried.append(value)
        if value <= pole:
            return False, None
        margin = -0.1 + scale / (value - pole)
        if margin > 0:
            return False, None
        return True, margin
    found = least_by_margin(evaluate, knee - 1.0, knee + 1.0, None, -0.1, 0.0005, baseline)
    # the margin is zero where scale / (value - pole) is 0.1
    return found, tried, pole + scale / 0.1


@pytest.mark.parametrize("knee", [-0.41, 0.3141, 1.2])
def test_push_out_model_finds_the_knee_with_fewer_runs(knee):
    found, tried, zero = push_out_search(knee, -0.1)
    assert zero <= found < zero + 0.0005
    bisected, bisection_tried, _ = push_out_search(knee, None)
    assert zero <= bisected < zero + 0.0005
    assert len(tried) < len(bisection_tried)


def test_push_out_zero_of_an_exact_curve():
    pole, scale = 0.2, 0.004

    def margin(value):
        return -0.1 + scale / (value - pole)
    points = [(0.3, margin(0.3)), (0.45, margin(0.45))]
    assert search_push_out_zero(points, -0.1) == pytest.approx(pole + scale / 0.1)
    assert search_push_out_zero(list(reversed(points)), -0.1) is None
    assert search_push_out_zero([(0.3, -0.05), (0.45, -0.05)], -0.1) is None
    assert search_push_out_zero(points, 0.0) is None


# runs on ngspice against a second simulation

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" \
    / "sky130.lib.spice"
KIT_SPICE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" \
    / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"


def real_runner(cell, folder, netlist=None):
    cells, corners = load_tables()
    netlist = netlist or ROOT / "build" / "extracted" / f"{cell}.spice"
    assert netlist.is_file(), f"{netlist} is missing: run make first"
    return Characteriser(cell, cells[cell], dict(corners[CORNER], name=CORNER), netlist, folder)


def plain_path_run(folder, cell, netlist, path, pin, slew, load, lead, settle):
    """The path held `lead` a vector, then the pin's edge, at a fixed 1 ps step, with the
    supply charge integrated from the saved current."""
    ramp = slew / 0.6
    edge = lead * len(path)
    stop = edge + ramp + settle
    lines = [f"* {cell} path run", ".option scale=1e-6", f'.lib "{MODELS}" tt',
             f'.include "{netlist}"', ".temp 85", "vpwr vpwr 0 1.8", "vgnd vgnd 0 0",
             f"xdut a b vgnd vgnd vpwr vpwr y {cell}", f"cload y 0 {load:.6g}"]
    for name in ("A", "B"):
        level, track = path[0][name], [(0.0, path[0][name])]
        for k, vector in enumerate(path[1:] + [dict(path[-1], **{pin: 1 - path[-1][pin]})], 1):
            if vector[name] != level:
                width = ramp if k == len(path) else 0.01e-9 / 0.6
                track += [(k * lead, level), (k * lead + width, vector[name])]
                level = vector[name]
        points = " ".join(f"{time:.12g} {1.8 * value:.4g}" for time, value in track)
        lines.append(f"v{name.lower()} {name.lower()} 0 pwl({points} {stop * 2:.6g} "
                     f"{1.8 * level:.4g})")
    deck = folder / "path.spice"
    deck.write_text("\n".join(lines + [
        ".control", "set num_threads=1", f"tran 0.1p {stop:.9g} 0 1p",
        f"meas tran dly trig v({pin.lower()}) val=0.9 rise=1 td={edge * 0.999:.9g} "
        f"targ v(y) val=0.9 rise=1 td={edge * 0.999:.9g}",
        f"meas tran charge integ i(vpwr) from={edge:.9g} to={stop:.9g}",
        ".endc", ".end", ""]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                          text=True, timeout=600, env=dict(os.environ, OMP_NUM_THREADS="1"))
    (folder / "path.log").write_text(done.stdout + done.stderr)
    values = {}
    for line in done.stdout.splitlines():
        match = re.match(r"\s*(dly|charge)\s*=\s*(\S+)", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    assert set(values) == {"dly", "charge"}, f"no measures in {folder / 'path.log'}"
    return values


def test_held_start_and_charge_meter_match_a_run_through_the_path(tmp_path):
    # ovt_celem2_lowvar at its fastest slew runs at 20 ps, where integrating the saved
    # supply current came out 2 to 3 % off a 1 ps run
    runner = real_runner("ovt_celem2_lowvar", tmp_path / "run")
    try:
        arc = next(arc for arc in plan_arcs(runner.logic, runner.spec["arcs"])
                   if arc["pin"] == "A" and arc["out_edge"] == "rise")
        side = arc["sides"][0]
        item = {"pin": "A", "outputs": [("Y", "rise")], "side": side}
        slew, load, settle = 0.01e-9, 1.3352e-15, 12e-9
        results, used = runner.group_point([item], slew, load, [settle], [20e-12])
        path = runner.logic.path_to(side["before"], side["state"])
        lead = runner.leads[path_key(path)]
    finally:
        runner.close()
    ours = dict(results[0], **results[0]["outputs"]["Y"])
    assert ours["step"] == pytest.approx(20e-12)
    plain = plain_path_run(tmp_path, "ovt_celem2_lowvar", runner.netlist, path, "A", slew,
                           load, lead, used[0])
    print(f"delay {ours['delay'] * 1e12:.2f} ps against {plain['dly'] * 1e12:.2f} ps, "
          f"supply charge {ours['supply_charge'] * 1e15:.3f} fC against "
          f"{-plain['charge'] * 1e15:.3f} fC")
    assert ours["delay"] == pytest.approx(plain["dly"], rel=0.005)
    assert ours["supply_charge"] == pytest.approx(-plain["charge"], rel=0.005)


def test_release_after_a_clear_runs_alone(tmp_path):
    # The reset stack's nodes are far from their operating point when RESET_B rises again,
    # so the rise under A & !B_N must not share the clear's run.
    runner = real_runner("ovt_celem2ib_r_ref", tmp_path / "run")
    try:
        planned = plan_arcs(runner.logic, [{"pin": "RESET_B", "when": "A&!B_N"}])
        items = edge_groups(planned, [arc["sides"] for arc in planned])[0]
        results, _ = runner.group_point(items, 0.0531329e-9, 3.5653e-15, [1e-9, 1e-9],
                                        [20e-12, 20e-12])
    finally:
        runner.close()
    assert results[0] is not None and results[1] is None


def test_inverter_return_edge_matches_its_own_run(tmp_path):
    runner = real_runner("sky130_fd_sc_hd__inv_1", tmp_path / "run", KIT_SPICE)
    try:
        planned = plan_arcs(runner.logic, runner.spec["arcs"])
        items = edge_groups(planned, [arc["sides"] for arc in planned])[0]
        point = (0.0531329e-9, 3.5653e-15)
        paired, _ = runner.group_point(items, *point, [1e-9, 1e-9], [5e-12, 5e-12])
        alone, _ = runner.group_point(items[1:], *point, [1e-9], [5e-12])
    finally:
        runner.close()
    assert paired[1] is not None
    for key in ("delay", "transition"):
        assert paired[1]["outputs"]["Y"][key] == pytest.approx(alone[0]["outputs"]["Y"][key],
                                                               rel=0.002), key
    assert paired[1]["supply_charge"] == pytest.approx(alone[0]["supply_charge"], rel=0.002)
