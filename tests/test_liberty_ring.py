import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "rings"))

from liberty_ring import (INV1, INV2, KIT_RING, KIT_RING_SINKS, NAND2, KitLiberty,  # noqa: E402
                          LibertyError, RingError, Stage, Table, bracket, capacitance_ff,
                          net_loads, ring_period, wire_loads)

SCRIPT = ROOT / "benches" / "rings" / "liberty_ring.py"
CASES = ROOT / "tests" / "cases"
CUT = CASES / "kit_ring_cut.spice"
SWAPPED = CASES / "swapped_template.lib"
FIGURE = re.compile(r"kit_ring_liberty_period_ns = (\S+)")

# second and third slews (ns) of the inv_1 tables in the tt_025C_1v80 file
SLEWS = (0.0230506, 0.0531329)


@pytest.fixture(scope="module")
def kit():
    return KitLiberty()


@pytest.fixture(scope="module")
def inv1(kit):
    return kit.arc(INV1, "A")


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True,
                          text=True)


def three_inverters(load_ff):
    stages = [Stage(INV1, "A", f"n{k}") for k in range(3)]
    return stages, {stage.net: load_ff for stage in stages}


# kit templates

def test_kit_template_puts_slew_on_index_1(kit):
    assert kit.templates["del_1_7_7"] == ("input_net_transition", "total_output_net_capacitance")
    assert kit.ff_per_unit == 1000.0


# interpolation

def test_interpolation_matches_hand_calculation(inv1):
    # cell_rise corners at slews 0.0230506, 0.0531329 ns and loads 1.33517, 3.56533 fF
    low_low, low_high = 0.0306373, 0.0439316
    high_low, high_high = 0.0435741, 0.0566328
    s = (0.04 - 0.0230506) / (0.0531329 - 0.0230506)   # 0.563434
    t = (2.5 - 1.33517) / (3.56533 - 1.33517)           # 0.522308
    expected = ((1 - s) * (1 - t) * low_low + s * (1 - t) * high_low
                + (1 - s) * t * low_high + s * t * high_high)
    assert expected == pytest.approx(0.0448007, abs=1e-7)

    value, outside = inv1.tables["cell_rise"](0.04, 2.5)
    assert value == pytest.approx(expected, rel=1e-12)
    assert not outside


def test_grid_point_returns_table_value(inv1):
    table = inv1.tables["fall_transition"]
    assert table.slews_ns[:2] == [0.01, 0.0230506]
    assert table.loads_ff[2] == pytest.approx(3.56533)
    assert table(0.0230506, table.loads_ff[2]) == (0.0214004, False)
    assert table(1.5, table.loads_ff[-1]) == (table.values_ns[-1][-1], False)


def test_extrapolates_linearly_below_smallest_load(inv1):
    value, outside = inv1.tables["cell_rise"](0.01, 0.25)
    assert outside
    assert value == pytest.approx(0.0203433 + (0.25 - 0.5) / (1.33517 - 0.5)
                                  * (0.0255806 - 0.0203433), rel=1e-12)


@pytest.mark.parametrize("slew, load, outside", [
    (0.01, 0.5, False), (0.0099999, 0.5, True),
    (1.5, 181.284, False), (1.5000001, 181.284, True), (1.5, 181.2841, True)])
def test_table_edge_is_inside(inv1, slew, load, outside):
    assert inv1.tables["cell_fall"](slew, load)[1] is outside


def test_bracket_takes_end_segments_outside():
    axis = [1.0, 2.0, 4.0]
    assert bracket(axis, 0.5) == (0, True)
    assert bracket(axis, 1.0) == (0, False)
    assert bracket(axis, 2.0) == (1, False)
    assert bracket(axis, 4.0) == (1, False)
    assert bracket(axis, 5.0) == (1, True)


@pytest.mark.parametrize("slews", [[0.02, 0.1], [0.1, 0.02], [0.05, 0.05]])
def test_axis_must_ascend(slews):
    values = [[0.01, 0.02], [0.03, 0.04]]
    if slews[0] < slews[1]:
        assert Table("t", slews, [1.0, 5.0], values)(slews[0], 1.0) == (0.01, False)
    else:
        with pytest.raises(LibertyError):
            Table("t", slews, [1.0, 5.0], values)


def test_swapped_template_reads_load_from_index_1():
    arc = KitLiberty(SWAPPED).arc("nokit_inv_swapped", "A")
    # loads 1 and 5 fF on index_1, slews 0.02 and 0.1 ns on index_2
    at_1ff = 0.03 + (0.04 - 0.02) / (0.1 - 0.02) * (0.05 - 0.03)    # 0.035
    at_5ff = 0.06 + (0.04 - 0.02) / (0.1 - 0.02) * (0.09 - 0.06)    # 0.0675
    expected = at_1ff + (4.0 - 1.0) / (5.0 - 1.0) * (at_5ff - at_1ff)   # 0.059375
    assert expected == pytest.approx(0.059375)
    assert arc.tables["cell_rise"](0.04, 4.0) == (pytest.approx(expected), False)


@pytest.mark.parametrize("old, new", [
    ('variable_2 : "input_net_transition"', 'variable_2 : "normalized_voltage"'),
    ('index_2("0.0200000000, 0.1000000000");\n                    values("0.0300000000',
     'index_2("0.1000000000, 0.0200000000");\n                    values("0.0300000000'),
    ('values("0.0300000000, 0.0500000000", ', 'values("0.0300000000", '),
    ('time_unit : "1ns"', 'time_unit : "1ps"')])
def test_garbled_liberty_fails(tmp_path, old, new):
    text = SWAPPED.read_text()
    assert old in text
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(LibertyError):
        KitLiberty(path).arc("nokit_inv_swapped", "A")


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(LibertyError):
        KitLiberty(tmp_path / "nokit.lib")


def test_missing_cell_fails(kit):
    with pytest.raises(LibertyError):
        kit.arc("nokit_inv_1", "A")
    with pytest.raises(LibertyError):
        kit.pin_capacitance("nokit_inv_1", "A")


def test_missing_pin_fails(kit):
    with pytest.raises(LibertyError):
        kit.arc(INV1, "B")
    with pytest.raises(LibertyError):
        kit.pin_capacitance(INV1, "Y")


# net loads

@pytest.mark.parametrize("text, femtofarads", [
    ("0.0123f", 0.0123), ("1.2F", 1.2), ("0.12p", 120.0), ("0", 0.0), ("9e-19", 9e-4)])
def test_capacitance_values(text, femtofarads):
    assert capacitance_ff(text) == pytest.approx(femtofarads)


@pytest.mark.parametrize("text", ["0.0x12f", "1.2fF", "1.2q", "f", "", "1e-18", "2.5"])
def test_garbled_capacitance_fails(text):
    with pytest.raises(RingError):
        capacitance_ff(text)


def test_net_loads_from_cut(kit):
    loads = net_loads(CUT.read_text(), KIT_RING_SINKS, kit)
    wires = {"kit_ring_n0": 1.25 + 0.2 + 0.15, "kit_ring_n1": 0.2 + 0.95,
             "kit_ring_n2": 1.1 + 0, "kit_ring_n3": 0.0123 + 0.31,
             "kit_ring_n4": 0.0123 + 0.88, "kit_ring_n5": 0.4 + 0.6,
             "kit_ring_n6": 2.5 + 0.15}
    assert {net: load.wire_ff for net, load in loads.items()} == pytest.approx(wires)
    # pin capacitance 0.002302 pF on inv_1 A, 0.002324 on nand2_1 B, 0.004459 on inv_2 A
    assert loads["kit_ring_n3"].pins_ff == pytest.approx(2.302)
    assert loads["kit_ring_n6"].pins_ff == pytest.approx(2.324 + 4.459)
    assert loads["kit_ring_n6"].total_ff == pytest.approx(2.65 + 6.783)


@pytest.mark.parametrize("old, new", [
    ("C6 kit_ring_n3 VGND 0.31f", "C6 kit_ring_n3 VGND 0.3.1f"),
    ("C6 kit_ring_n3 VGND 0.31f", "C6 kit_ring_n3 VGND"),
    ("C6 kit_ring_n3 VGND 0.31f", "C6 kit_ring_n3 VGND 0.31f m=2")])
def test_garbled_capacitor_line_fails(old, new):
    text = CUT.read_text()
    assert old in text
    with pytest.raises(RingError, match="line 11"):
        wire_loads(text.replace(old, new), KIT_RING_SINKS)


def test_net_without_capacitor_fails():
    text = "\n".join(line for line in CUT.read_text().splitlines() if "kit_ring_n5" not in line)
    with pytest.raises(RingError, match="kit_ring_n5"):
        wire_loads(text, KIT_RING_SINKS)


def test_net_driving_no_pin_fails(kit):
    with pytest.raises(RingError):
        net_loads(CUT.read_text(), {"kit_ring_n0": []}, kit)


# ring period

def test_three_inverter_period_matches_hand_iteration(kit):
    stages, loads = three_inverters(3.56533)
    ring = ring_period(stages, loads, kit)

    # At 3.56533 fF (a grid load) both settled slews lie between the grid slews s0 and s1,
    # where every table is a straight line in the slew.
    s0, s1 = SLEWS
    rise_gain = (0.0404175 - 0.0393699) / (s1 - s0)     # rise_transition against fall slew
    fall_gain = (0.0253538 - 0.0214004) / (s1 - s0)     # fall_transition against rise slew
    # r = 0.0393699 + rise_gain (f - s0) and f = 0.0214004 + fall_gain (r - s0), solved
    rise_slew = s0 + (0.0393699 - s0 + rise_gain * (0.0214004 - s0)) / (1 - rise_gain * fall_gain)
    fall_slew = 0.0214004 + fall_gain * (rise_slew - s0)
    assert s0 < fall_slew < rise_slew < s1
    rise = 0.0439316 + (0.0566328 - 0.0439316) * (fall_slew - s0) / (s1 - s0)
    fall = 0.0299354 + (0.0410519 - 0.0299354) * (rise_slew - s0) / (s1 - s0)
    assert 3 * (rise + fall) == pytest.approx(0.2403411, abs=1e-7)

    assert ring.period_ns == pytest.approx(3 * (rise + fall), abs=1e-6)
    for timing in ring.stages:
        assert timing.rise_slew_ns == pytest.approx(rise_slew, abs=1e-6)
        assert timing.fall_slew_ns == pytest.approx(fall_slew, abs=1e-6)
        assert timing.outside == []


def test_kit_ring_with_wire_load(kit):
    loads = {net: 2.0 + sum(kit.pin_capacitance(cell, pin) for cell, pin in pins)
             for net, pins in KIT_RING_SINKS.items()}
    ring = ring_period(KIT_RING, loads, kit)
    assert [timing.stage.cell for timing in ring.stages] == [NAND2] + [INV1] * 6
    assert ring.period_ns == pytest.approx(
        sum(timing.rise_ns + timing.fall_ns for timing in ring.stages))
    assert loads["kit_ring_n6"] == pytest.approx(2.0 + kit.pin_capacitance(NAND2, "B")
                                                 + kit.pin_capacitance(INV2, "A"))
    assert ring.stages[6].rise_ns > ring.stages[4].rise_ns


def test_pass_limit(kit):
    stages, loads = three_inverters(3.56533)
    needed = ring_period(stages, loads, kit).passes
    assert needed > 1
    assert ring_period(stages, loads, kit, passes=needed).passes == needed
    with pytest.raises(RingError, match="settle"):
        ring_period(stages, loads, kit, passes=needed - 1)


@pytest.mark.parametrize("count", [2, 4])
def test_even_ring_fails(kit, count):
    stages = [Stage(INV1, "A", f"n{k}") for k in range(count)]
    with pytest.raises(RingError):
        ring_period(stages, {stage.net: 3.0 for stage in stages}, kit)


def test_non_inverting_stage_fails(kit):
    stages, loads = three_inverters(3.0)
    stages[1] = Stage("sky130_fd_sc_hd__buf_1", "A", "n1")
    with pytest.raises(RingError, match="not inverting"):
        ring_period(stages, loads, kit)


@pytest.mark.parametrize("load", [-0.001, float("nan")])
def test_bad_load_fails(kit, load):
    stages, loads = three_inverters(3.0)
    loads["n2"] = load
    with pytest.raises(RingError):
        ring_period(stages, loads, kit)


def test_missing_load_fails(kit):
    stages, loads = three_inverters(3.0)
    del loads["n1"]
    with pytest.raises(RingError):
        ring_period(stages, loads, kit)


# command line

def test_cli_with_cut():
    result = run("--cut", CUT)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert FIGURE.fullmatch(lines[0])
    assert 0.3 < float(FIGURE.fullmatch(lines[0]).group(1)) < 1.5
    assert sum("kit_ring_n" in line for line in lines) == 7


def test_cli_with_wire_load_notes_extrapolation():
    inside, outside = run("--wire-ff", 2), run("--wire-ff", 180)
    assert inside.returncode == outside.returncode == 0
    assert FIGURE.fullmatch(inside.stdout.splitlines()[0])
    assert "extrapolated" not in inside.stdout
    assert outside.stdout.count("extrapolated") == 7


@pytest.mark.parametrize("args", [
    ["--cut", "nokit_cut.spice"], ["--wire-ff", "-1"], ["--wire-ff", "nan"], [],
    ["--wire-ff", "2", "--liberty", "nokit.lib"]])
def test_cli_fails(args):
    result = run(*args)
    assert result.returncode != 0
    assert "kit_ring_liberty_period_ns" not in result.stdout


def test_cli_fails_on_garbled_cut(tmp_path):
    cut = tmp_path / "garbled.spice"
    cut.write_text(CUT.read_text().replace("0.95f", "0.9?5f"))
    result = run("--cut", cut)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "line 7" in result.stderr
