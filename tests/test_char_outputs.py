import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "char"))

from arcs import edge_groups, pair_arcs, plan_arcs  # noqa: E402
from char import cell_logic, load_tables  # noqa: E402
from liberty import output_lines  # noqa: E402
from logic import CellLogic, LogicError, Statetable  # noqa: E402
from session import CharError  # noqa: E402

ROWS = ["L L L : - - : L L", "L H L : - - : L N", "H L L : - - : N L", "H H L : - - : N N",
        "H H H : - - : H H", "H L H : - - : H N", "L H H : - - : N H", "L L H : - - : N N"]
FUNCTIONS = {"R_T": "IQ_T", "R_F": "IQ_F", "L_E": "!(IQ_T|IQ_F|!RESET_B)"}
INPUTS = ["L_T", "L_F", "R_E", "RESET_B"]
OUTPUTS = ["R_T", "R_F", "L_E"]


def wchb(functions=FUNCTIONS, rows=ROWS):
    return CellLogic(INPUTS, OUTPUTS, statetable={"inputs": "L_T L_F R_E",
                                                  "node": "IQ_T IQ_F", "rows": rows},
                     state_function=functions)


def muller(first, second, held):
    return first if first == second else held


# two-node statetable

@pytest.mark.parametrize("l_t, l_f, r_e", [(a, b, c) for a in (0, 1) for b in (0, 1)
                                           for c in (0, 1)])
@pytest.mark.parametrize("state", [(0, 0), (0, 1), (1, 0), (1, 1)])
def test_each_rail_is_its_own_c_element(l_t, l_f, r_e, state):
    logic = wchb()
    vector = {"L_T": l_t, "L_F": l_f, "R_E": r_e, "RESET_B": 1}
    following, levels = logic.settle_all(vector, state)
    assert following == (muller(l_t, r_e, state[0]), muller(l_f, r_e, state[1]))
    assert levels == {"R_T": following[0], "R_F": following[1],
                      "L_E": int(not (following[0] or following[1]))}


def test_reset_holds_only_the_enable_low():
    logic = wchb()
    following, levels = logic.settle_all({"L_T": 1, "L_F": 0, "R_E": 1, "RESET_B": 0}, (0, 0))
    assert following == (1, 0) and levels["L_E"] == 0
    _, levels = logic.settle_all({"L_T": 0, "L_F": 0, "R_E": 0, "RESET_B": 0}, (0, 0))
    assert levels == {"R_T": 0, "R_F": 0, "L_E": 0}


@pytest.mark.parametrize("row", ["L L L : - : L L", "L L L : - - : L", "L L : - - : L L",
                                 "L L L : - - : L X", "L L L : - X : L L"])
def test_two_node_row_that_does_not_fit_fails(row):
    with pytest.raises(LogicError):
        Statetable("L_T L_F R_E", "IQ_T IQ_F", [row])


def test_a_state_with_no_row_fails():
    table = Statetable("L_T L_F R_E", "IQ_T IQ_F", ROWS[:4])
    with pytest.raises(LogicError):
        table.next_state({"L_T": 1, "L_F": 1, "R_E": 1}, (0, 0))


def test_two_node_text_round_trips():
    table = Statetable("L_T L_F R_E", "IQ_T IQ_F", ROWS)
    assert table.text() == ", ".join(ROWS)


def test_every_output_needs_a_state_function():
    with pytest.raises(LogicError):
        wchb({"R_T": "IQ_T", "R_F": "IQ_F"})
    with pytest.raises(LogicError):
        wchb(dict(FUNCTIONS, L_E="!(IQ_T|IQ_X)"))
    with pytest.raises(LogicError):
        CellLogic(INPUTS, OUTPUTS, statetable={"inputs": "L_T L_F R_E", "node": "IQ_T IQ_F",
                                               "rows": ROWS})


def test_leakage_names_the_outputs_that_show_a_node():
    logic = wchb()
    assert logic.state_outputs == ["R_T", "R_F"]
    assert sum(len(logic.stable_states(vector)) for vector in logic.vectors()) == 36


# paths to a stored state

@pytest.mark.parametrize("target, state", [
    ({"L_T": 0, "L_F": 0, "R_E": 1, "RESET_B": 1}, (1, 0)),
    ({"L_T": 1, "L_F": 0, "R_E": 0, "RESET_B": 1}, (1, 0)),
    ({"L_T": 0, "L_F": 1, "R_E": 0, "RESET_B": 0}, (0, 1)),
    ({"L_T": 0, "L_F": 0, "R_E": 1, "RESET_B": 1}, (1, 1)),
    ({"L_T": 1, "L_F": 1, "R_E": 0, "RESET_B": 1}, (0, 0)),
])
def test_path_reaches_every_kind_of_stored_state(target, state):
    logic = wchb()
    assert bool(logic.forcing_vectors(state)) == (state[0] == state[1])
    path = logic.path_to(target, state)
    assert path[-1] == target
    held = {logic.table.next_state(path[0], q) for q in logic.table.states()}
    assert len(held) == 1
    held = held.pop()
    for before, after in zip(path, path[1:]):
        assert sum(before[pin] != after[pin] for pin in INPUTS) == 1
        held = logic.table.next_state(after, held)
    assert held == state


def test_unreachable_state_fails():
    logic = CellLogic(["A"], "Y", statetable={"inputs": "A", "node": "IQ",
                                              "rows": ["- : - : L"]})
    with pytest.raises(LogicError):
        logic.path_to({"A": 1}, 1)


# arcs of several outputs

def test_arc_names_its_output():
    logic = wchb()
    planned = plan_arcs(logic, [{"pin": "L_T", "output": "L_E"}])
    assert [(arc["out_edge"], arc["sense"], len(arc["sides"])) for arc in planned] \
        == [("fall", "negative_unate", 1), ("rise", "negative_unate", 2)]
    side = planned[0]["sides"][0]
    assert side["before"] == {"L_T": 0, "L_F": 0, "R_E": 1, "RESET_B": 1}
    assert side["state"] == (0, 0) and side["levels_after"] == {"R_T": 1, "R_F": 0, "L_E": 0}


@pytest.mark.parametrize("arc", [{"pin": "L_T", "output": "Y"},
                                 {"pin": "R_T", "output": "L_E"},
                                 {"pin": "L_F", "output": "R_T"}])
def test_arc_to_a_wrong_or_unmoved_output_fails(arc):
    with pytest.raises(CharError):
        plan_arcs(wchb(), [arc])


def test_one_edge_measures_both_outputs_that_it_switches():
    logic = wchb()
    planned = plan_arcs(logic, [{"pin": "L_T", "output": "R_T", "when": "R_E"},
                                {"pin": "L_T", "output": "L_E"}])
    rise = planned[0]
    kept = [side for side in rise["sides"]
            if side["before"]["RESET_B"] and not side["before"]["L_F"]
            and side["state"] == (0, 0)]
    sides = [kept, planned[1]["sides"], planned[2]["sides"]]
    groups = edge_groups(planned, sides)
    shared = [item for group in groups for item in group
              if item["side"]["before"] == {"L_T": 0, "L_F": 0, "R_E": 1, "RESET_B": 1}]
    assert len(shared) == 1
    assert shared[0]["outputs"] == [("R_T", "rise"), ("L_E", "fall")]
    assert sorted(number for number, _ in shared[0]["uses"]) == [0, 1]


def test_single_output_groups_are_pair_arcs_groups():
    logic = CellLogic(["A"], "Y", function="!A")
    planned = plan_arcs(logic, [{"pin": "A"}])
    sides = [arc["sides"] for arc in planned]
    groups = edge_groups(planned, sides)
    assert [[number for item in group for number, _ in item["uses"]] for group in groups] \
        == [[number for number, _ in group] for group in pair_arcs(planned, sides)]
    assert [item["outputs"] for item in groups[0]] == [[("Y", "fall")], [("Y", "rise")]]


# the table of the cells

@pytest.mark.parametrize("cell", ["ovt_wchb_ref", "ovt_wchb_lowvar"])
def test_wchb_table_entry_is_the_tested_function(cell):
    cells, _ = load_tables()
    logic = cell_logic(cells[cell])
    reference = wchb()
    for vector in logic.vectors():
        for state in reference.table.states():
            assert logic.settle_all(vector, state) == reference.settle_all(vector, state)
    planned = plan_arcs(logic, cells[cell]["arcs"])
    edges = {(arc["pin"], arc["output"], arc["out_edge"]) for arc in planned}
    for pin in INPUTS:
        for output in OUTPUTS:
            moved = {edge for p, o, edge in edges if (p, o) == (pin, output)}
            switches = any(
                reference.settle_all(dict(v, **{pin: 1 - v[pin]}), q)[1][output]
                != reference.settle_all(v, q)[1][output]
                for v in reference.vectors() for q in reference.stable_states(v))
            assert (moved == {"rise", "fall"}) == switches, (pin, output)


# Liberty

def fake_arc(pin, output, when, edge, sense):
    table = [[0.1] * 2 for _ in range(2)]
    return {"pin": pin, "output": output, "when": when, "out_edge": edge, "sense": sense,
            "delay": table, "transition": table, "energy": table}


def test_liberty_output_of_a_state_and_of_a_function_of_nodes():
    cells, _ = load_tables()
    spec = cells["ovt_wchb_ref"]
    logic = cell_logic(spec)
    arcs = [fake_arc("L_T", "R_T", "R_E", "rise", "positive_unate")]
    text = "\n".join(output_lines("R_T", logic, spec, arcs, [0.1, 0.2], [0.001, 0.002],
                                  "2_2"))
    assert 'state_function : "IQ_T";' in text and 'internal_node : "IQ_T";' in text
    assert 'when : "R_E";' in text and "cell_rise" in text
    arcs = [fake_arc("RESET_B", "L_E", None, "rise", "positive_unate")]
    text = "\n".join(output_lines("L_E", logic, spec, arcs, [0.1, 0.2], [0.001, 0.002],
                                  "2_2"))
    assert 'state_function : "!(IQ_T|IQ_F|!RESET_B)";' in text
    assert "internal_node" not in text and "when" not in text


def test_liberty_output_without_arcs_fails():
    cells, _ = load_tables()
    spec = cells["ovt_wchb_ref"]
    with pytest.raises(CharError):
        output_lines("R_F", cell_logic(spec), spec, [], [0.1], [0.001], "1_1")


# the step of a slow point, against a run at a fixed 10 ps

def test_slow_point_at_its_own_step_agrees_with_fixed_10ps(tmp_path):
    from char import ARC_STEP_PS, Characteriser
    cell, corner = "ovt_wchb_lowvar", "tt_085C_1v80"
    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    assert netlist.is_file(), f"{netlist} is missing: run make first"
    cells, corners = load_tables()
    found = {}
    for name, fixed in (("own", None), ("fixed", 10)):
        runner = Characteriser(cell, cells[cell], dict(corners[corner], name=corner), netlist,
                               tmp_path / name, fixed_step_ps=fixed)
        try:
            arc = next(arc for arc in plan_arcs(runner.logic, cells[cell]["arcs"])
                       if arc["pin"] == "RESET_B" and arc["out_edge"] == "rise")
            side = arc["sides"][0]
            item = {"pin": "RESET_B", "side": side, "outputs": [("L_E", "rise")]}
            results, _ = runner.group_point([item], 1.5e-9, 0.1813e-12, [120e-9],
                                            [ARC_STEP_PS * 1e-12])
        finally:
            runner.close()
        found[name] = results[0]
    own, fixed = found["own"], found["fixed"]
    print(f"delay {own['outputs']['L_E']['delay'] * 1e9:.4f} against "
          f"{fixed['outputs']['L_E']['delay'] * 1e9:.4f} ns, transition "
          f"{own['outputs']['L_E']['transition'] * 1e9:.4f} against "
          f"{fixed['outputs']['L_E']['transition'] * 1e9:.4f} ns, supply charge "
          f"{own['supply_charge'] * 1e15:.2f} against {fixed['supply_charge'] * 1e15:.2f} fC")
    assert own["step"] == pytest.approx(ARC_STEP_PS * 1e-12)
    for key in ("delay", "transition"):
        assert own["outputs"]["L_E"][key] == pytest.approx(fixed["outputs"]["L_E"][key],
                                                           rel=0.002), key
    assert own["supply_charge"] == pytest.approx(fixed["supply_charge"], rel=0.005)


# screened points across a gap in the row

def test_settle_across_a_gap_grows_as_if_each_load_had_run():
    from char import SETTLE_SPANS, next_settle, settle_across
    loads = [0.0005, 0.0013, 0.0035, 0.0094]
    assert settle_across(1e-9, loads, 0, 1) == next_settle(1e-9, loads[0], loads[1])
    stepped = next_settle(next_settle(1e-9, loads[0], loads[1]) / SETTLE_SPANS,
                          loads[1], loads[2])
    assert settle_across(1e-9, loads, 0, 2) == pytest.approx(stepped)
    assert settle_across(1e-9, loads, 0, 3) > settle_across(1e-9, loads, 0, 2) \
        > settle_across(1e-9, loads, 0, 1)
    # a third of the load's growth for each step, not for the whole gap
    assert settle_across(1e-9, loads, 0, 3) < next_settle(1e-9, loads[0], loads[3])
