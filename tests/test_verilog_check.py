import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "char"))
sys.path.insert(0, str(ROOT / "benches" / "rings"))

import measure  # noqa: E402
import verilog_check as check  # noqa: E402
from logic import Statetable  # noqa: E402
from verilog_check import ModelError  # noqa: E402

RUN = (ROOT / "tests" / "cases" / "verilog" / "str_run.out").read_text().splitlines()
RINGS = {"str_ref": (0, 2, 4), "str_lowvar": (0, 2, 4)}
CELEM2 = Statetable("A B", "IQ", ["L L : - : L", "H H : - : H", "L H : - : N", "H L : - : N"])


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
    table = Statetable("A B_N RESET_B", "IQ", ["- - L : - : L", "H L H : - : H", "L H H : - : L",
                                               "L L H : - : N", "H H H : - : N"])
    path = check.path_to(table, "1", ("x", "x", "0"))
    assert path[-1] == ("x", "x", "0")
    assert sum(a != b for a, b in zip(path[-2], path[-1])) > 1


def test_unreadable_table_output_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(check, "simulate", lambda binary: ["case 0 step 0 1", "garbage"])
    monkeypatch.setattr(check, "compile_verilog", lambda sources, binary, powered: None)
    with pytest.raises(ModelError, match="unread line"):
        check.check_statetable([], "c", CELEM2, ["A", "B"], "Y",
                               [("00 from 0", "0", ("0", "0"), "0")], tmp_path, False)


def test_missing_table_output_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(check, "simulate", lambda binary: ["end"])
    monkeypatch.setattr(check, "compile_verilog", lambda sources, binary, powered: None)
    with pytest.raises(ModelError, match="no output"):
        check.check_statetable([], "c", CELEM2, ["A", "B"], "Y",
                               [("00 from 0", "0", ("0", "0"), "0")], tmp_path, False)


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    source = tmp_path / "a.v"
    source.write_text("module a; endmodule\n")
    with pytest.raises(ModelError, match="iverilog"):
        check.compile_verilog([source], tmp_path / "a.vvp", False)
    with pytest.raises(ModelError, match="yosys"):
        check.hierarchy_check([source], "a")
