import itertools
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "char"))
sys.path.insert(0, str(ROOT / "benches" / "rings"))

import measure  # noqa: E402
import verilog_check as check  # noqa: E402
from verilog_check import ModelError  # noqa: E402

RUN = (ROOT / "tests" / "cases" / "verilog" / "str_run.out").read_text().splitlines()
RINGS = {"str_ref": (0, 2, 4), "str_lowvar": (0, 2, 4)}
CELEM2 = check.NodeTable("A B", "IQ", ["L L : - : L", "H H : - : H", "L H : - : N", "H L : - : N"])


def with_state(ring, label, bits, lines=RUN):
    out = []
    for line in lines:
        fields = line.split()
        if fields[:3] == ["state", ring, label]:
            line = " ".join(fields[:4] + [bits])
        out.append(line)
    return out


def test_recorded_run_gives_three_tokens_and_the_period():
    report = check.str_report(RUN, RINGS)
    assert report["str_ref"]["tokens"] == {"release": 3, "cycles": 3}
    assert report["str_ref"]["period_ns"] == pytest.approx(2.358, abs=0.001)
    assert report["str_lowvar"]["period_ns"] == pytest.approx(11.982, abs=0.001)


# With three inverted junctions in six the count is odd, so 1 and 5 lie next to 3.
@pytest.mark.parametrize("bits, count", [("000110", 1), ("100001", 1), ("000011", 5),
                                         ("001100", 5)])
@pytest.mark.parametrize("label", ["release", "cycles"])
def test_tokens_next_to_three_fail(bits, count, label):
    assert measure.str_tokens([int(bit) for bit in reversed(bits)], (0, 2, 4), 1) == count
    with pytest.raises(ModelError, match=f"{count} tokens at {label}"):
        check.str_report(with_state("str_lowvar", label, bits), RINGS)


@pytest.mark.parametrize("bits", ["00000x", "z00000"])
def test_x_or_z_on_a_stage_fails(bits):
    with pytest.raises(ModelError, match="hold x or z"):
        check.str_report(with_state("str_ref", "release", bits), RINGS)


def test_missing_state_fails():
    lines = [line for line in RUN if not line.startswith("state str_ref cycles")]
    with pytest.raises(ModelError, match="no state at cycles"):
        check.str_report(lines, RINGS)


def test_too_few_periods_fail():
    lines = [line for line in RUN if not line.startswith("edge str_lowvar")]
    lines += [f"edge str_lowvar {60 + 12 * index}.000" for index in range(19)]
    with pytest.raises(ModelError, match="19 output periods"):
        check.str_report(lines, RINGS)


def test_missing_end_fails():
    with pytest.raises(ModelError, match="did not reach its end"):
        check.str_report([line for line in RUN if not line.startswith("end")], RINGS)


@pytest.mark.parametrize("line", ["edge str_ref 5x.0", "state str_ref release 50.000",
                                  "state str_other release 50.000 000000", "VCD info: dumpfile"])
def test_garbled_line_fails(line):
    with pytest.raises(ModelError, match="unread line"):
        check.str_report(RUN + [line], RINGS)


def test_empty_run_fails():
    with pytest.raises(ModelError):
        check.str_report([], RINGS)


def test_unpowered_netlist_drops_every_power_connection():
    text = """module top (VPWR, VGND, a, y);
    inout VPWR;
    inout VGND;
    input a;
    output y;
    wire n;
    cell_a first (.A(a), .Y(n), .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND));
    cell_a second (.A(n), .Y(y), .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND));
endmodule
"""
    assert check.unpowered_netlist(text) == """module top (a, y);
    input a;
    output y;
    wire n;
    cell_a first (.A(a), .Y(n));
    cell_a second (.A(n), .Y(y));
endmodule
"""


@pytest.mark.parametrize("text", ["", "module a (x); input x; endmodule\nmodule b (y); input y; endmodule\n",
                                  "module top (a); input a; endmodule\n"])
def test_garbled_netlist_fails(text):
    with pytest.raises(ModelError):
        check.unpowered_netlist(text)


# the next state of a C-element with x on its inputs or its node

@pytest.mark.parametrize("vector, held, following", [
    ("x0", "0", "0"), ("x0", "1", "x"), ("0x", "0", "0"), ("1x", "1", "1"), ("1x", "0", "x"),
    ("00", "x", "0"), ("01", "x", "x"), ("xx", "0", "x")])
def test_ternary_next_of_a_c_element(vector, held, following):
    assert check.ternary_next(CELEM2, tuple(vector), held) == following


def test_paths_end_one_change_from_the_held_state():
    for name, held, vector, expected in check.statetable_cases(CELEM2):
        path = check.path_to(CELEM2, held, vector)
        state = "x"
        for step in path[:-1]:
            state = check.ternary_next(CELEM2, step, state)
        assert state == held, name
        assert path[-1] == vector
        assert all(sum(a != b for a, b in zip(before, after)) == 1
                   for before, after in zip((("x", "x"),) + tuple(path), path))


def test_reset_case_with_x_inputs_changes_several_at_once():
    table = check.NodeTable("A B_N RESET_B", "IQ", ["- - L : - : L", "H L H : - : H", "L H H : - : L",
                                               "L L H : - : N", "H H H : - : N"])
    path = check.path_to(table, "1", ("x", "x", "0"))
    assert path[-1] == ("x", "x", "0")
    assert sum(a != b for a, b in zip(path[-2], path[-1])) > 1


def test_unreadable_table_output_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(check, "simulate", lambda binary: ["case 0 step 0 1", "garbage"])
    monkeypatch.setattr(check, "compile_verilog", lambda sources, binary, powered: None)
    with pytest.raises(ModelError, match="unread line"):
        check.check_statetable([], "c", CELEM2, ["A", "B"], {"Y": "IQ"},
                               [("00 from 0", "0", ("0", "0"), "0")], tmp_path, False)


def test_missing_table_output_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(check, "simulate", lambda binary: ["end"])
    monkeypatch.setattr(check, "compile_verilog", lambda sources, binary, powered: None)
    with pytest.raises(ModelError, match="no output"):
        check.check_statetable([], "c", CELEM2, ["A", "B"], {"Y": "IQ"},
                               [("00 from 0", "0", ("0", "0"), "0")], tmp_path, False)


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    source = tmp_path / "a.v"
    source.write_text("module a; endmodule\n")
    with pytest.raises(ModelError, match="iverilog"):
        check.compile_verilog([source], tmp_path / "a.vvp", False)
    with pytest.raises(ModelError, match="yosys"):
        check.hierarchy_check([source], "a")


# ovt_wchb: two nodes, each a C-element of its own data pin and R_E

WCHB = check.NodeTable("L_T L_F R_E", "IQ_T IQ_F", [
    "L L L : - - : L L", "L H L : - - : L N", "H L L : - - : N L", "H H L : - - : N N",
    "H H H : - - : H H", "H L H : - - : H N", "L H H : - - : N H", "L L H : - - : N N"])
WCHB_PINS = ["L_T", "L_F", "R_E", "RESET_B"]
ENABLE = "!(IQ_T|IQ_F|!RESET_B)"


@pytest.mark.parametrize("vector, held, following", [
    ("1x0", "01", "0x"), ("0x1", "10", "1x"), ("000", "xx", "00"), ("111", "x0", "11"),
    ("x00", "10", "x0"), ("xx0", "00", "00"), ("xx1", "11", "11"), ("110", "x1", "x1")])
def test_ternary_next_of_two_nodes(vector, held, following):
    assert check.ternary_next(WCHB, tuple(vector), held) == following


def test_two_node_cases_cover_every_row_and_held_state():
    cases = check.statetable_cases(WCHB)
    rows = [case for case in cases if case[0].startswith("row")]
    assert len(rows) == 8 * 9 and len(cases) == 8 * 9 + 19 * 9
    assert ("row 'H L H : - - : H N' from x1", "x1", ("1", "0", "1"), "11") in rows
    assert ("row 'H H L : - - : N N' from x0", "x0", ("1", "1", "0"), "x0") in rows


# Some two-node cases have no path of single changes, such as 01x from 10: the last step
# then changes two inputs, and every order of them must end in the same state.
def test_two_node_paths_end_at_the_held_state():
    start = ("x",) * 3
    several = []
    for name, held, vector, expected in check.statetable_cases(WCHB):
        path = check.path_to(WCHB, held, vector)
        state = "x" * 2
        for step in path[:-1]:
            state = check.ternary_next(WCHB, step, state)
        assert state == held, name
        assert path[-1] == vector
        changes = [[index for index in range(3) if before[index] != after[index]]
                   for before, after in zip((start,) + tuple(path), path)]
        assert all(len(changed) == 1 for changed in changes[:-1]), name
        if len(changes[-1]) > 1:
            several.append(name)
            for order in itertools.permutations(changes[-1]):
                step, now = list(path[-2]), state
                for index in order:
                    step[index] = vector[index]
                    now = check.ternary_next(WCHB, tuple(step), now)
                assert now == expected, name
    assert "01x from 10" in several


@pytest.mark.parametrize("nodes, reset, enable", [
    ("00", "1", "1"), ("10", "1", "0"), ("01", "1", "0"), ("x0", "1", "x"), ("0x", "1", "x"),
    ("1x", "1", "0"), ("x1", "1", "0"), ("xx", "1", "x"), ("00", "0", "0"), ("xx", "0", "0"),
    ("00", "x", "x"), ("1x", "x", "0")])
def test_enable_from_the_nodes_and_reset(nodes, reset, enable):
    values = {"IQ_T": nodes[0], "IQ_F": nodes[1], "RESET_B": reset}
    assert check.ternary_value(ENABLE, values) == enable


@pytest.mark.parametrize("text, values, message", [
    ("!(IQ_T|", {"IQ_T": "0"}, "ends early"), ("IQ_T&C", {"IQ_T": "0"}, r"\['C'\]")])
def test_garbled_function_fails(text, values, message):
    with pytest.raises(ModelError, match=message):
        check.ternary_value(text, values)


def test_reset_steps():
    assert check.reset_steps(WCHB, WCHB_PINS, "RESET_B") == [
        ("RESET_B", "0"), ("L_T", "0"), ("L_F", "0"), ("R_E", "0"), ("RESET_B", "1")]
    table = check.NodeTable("A B_N RESET_B", "IQ", ["- - L : - : L", "H L H : - : H",
                                                    "L H H : - : L", "L L H : - : N",
                                                    "H H H : - : N"])
    assert check.reset_steps(table, ["A", "B_N", "RESET_B"], "RESET_B") == [
        ("RESET_B", "0"), ("A", "0"), ("RESET_B", "1")]


def test_reset_steps_without_a_clear_fail():
    table = check.NodeTable("A", "IQ", ["L : - : N", "H : - : H"])
    with pytest.raises(ModelError, match="no inputs clear"):
        check.reset_steps(table, ["A", "RESET_B"], "RESET_B")
    with pytest.raises(ModelError, match="no pin RESET"):
        check.reset_steps(WCHB, WCHB_PINS, "RESET")


@pytest.mark.parametrize("rows, message", [
    (["L L : - - : L L"], "does not fit"), (["L L L : - : L L"], "does not fit"),
    (["L L X : - - : L L"], "other than"), (["L L L : - - : L -"], "other than")])
def test_garbled_two_node_row_fails(rows, message):
    with pytest.raises(ModelError, match=message):
        check.NodeTable("L_T L_F R_E", "IQ_T IQ_F", rows)


def test_two_node_table_without_a_row_fails():
    table = check.NodeTable("L_T L_F R_E", "IQ_T IQ_F", WCHB.rows and [
        "L L L : - - : L L", "H H H : - - : H H"])
    with pytest.raises(ModelError, match="no row for 010 from 00"):
        check.ternary_next(table, ("0", "1", "0"), "00")


def wchb_outputs():
    return {"R_T": "IQ_T", "R_F": "IQ_F", "L_E": ENABLE}


def test_pin_outside_the_statetable_needs_a_level(tmp_path):
    with pytest.raises(ModelError, match="RESET_B outside the statetable"):
        check.check_statetable([], "c", WCHB, WCHB_PINS, wchb_outputs(),
                               [("000 from 00", "00", ("0", "0", "0"), "00")], tmp_path, False)


@pytest.mark.parametrize("line", ["case 0 step 0 00", "case 0 step 0 0000", "case 0 step 0 0y0"])
def test_table_output_of_the_wrong_width_fails(line, tmp_path, monkeypatch):
    monkeypatch.setattr(check, "simulate", lambda binary: [line, "end"])
    monkeypatch.setattr(check, "compile_verilog", lambda sources, binary, powered: None)
    with pytest.raises(ModelError, match="unread line"):
        check.check_statetable([], "c", WCHB, WCHB_PINS, wchb_outputs(),
                               [("000 from 00", "00", ("0", "0", "0"), "00")], tmp_path, False,
                               {"RESET_B": "1"})


@pytest.mark.parametrize("lines, message", [
    (["change L_E 10.200 0", "change R_T 10.x 0", "end"], "unread line"),
    (["change Q 10.200 0", "end"], "unread line"),
    (["change L_E 10.200 0"], "did not reach its end")])
def test_garbled_reset_run_fails(lines, message, tmp_path, monkeypatch):
    monkeypatch.setattr(check, "simulate", lambda binary: lines)
    monkeypatch.setattr(check, "compile_verilog", lambda sources, binary, powered: None)
    with pytest.raises(ModelError, match=message):
        check.reset_from_x([], "c", WCHB_PINS, wchb_outputs(), [("RESET_B", "0")], tmp_path)


def test_reset_step_on_an_unknown_pin_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot set RESET to 0"):
        check.reset_from_x([], "c", WCHB_PINS, wchb_outputs(), [("RESET", "0")], tmp_path)


def test_reset_run_reports_each_step(tmp_path, monkeypatch):
    lines = ["change L_E 0.000 x", "change R_T 0.000 x", "change R_F 0.000 x",
             "change L_E 10.150 0", "change R_T 110.540 0", "change R_F 110.560 0",
             "change L_E 210.210 1", "end"]
    monkeypatch.setattr(check, "simulate", lambda binary: lines)
    monkeypatch.setattr(check, "compile_verilog", lambda sources, binary, powered: None)
    results = check.reset_from_x([], "c", WCHB_PINS, wchb_outputs(),
                                 [("RESET_B", "0"), ("R_E", "0"), ("RESET_B", "1")], tmp_path)
    assert results == [{"R_T": ("x", None), "R_F": ("x", None), "L_E": ("0", 0.15)},
                       {"R_T": ("0", 0.54), "R_F": ("0", 0.56), "L_E": ("0", None)},
                       {"R_T": ("0", None), "R_F": ("0", None), "L_E": ("1", 0.21)}]
