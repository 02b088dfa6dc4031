import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "char"))

import libertyread  # noqa: E402
from logic import Statetable  # noqa: E402
import verilog  # noqa: E402
import verilog_check as check  # noqa: E402
from verilog_check import ModelError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "verilog"
MACRO = ROOT / "block" / "ovtempo_rings.v"
STR_BENCH = CASES / "str_tb.v"
BLACKBOX = ROOT / "verilog" / "blackbox" / verilog.BLACKBOX
TT_LIBERTY = ROOT / "lib" / "ovtempo__tt_085C_1v80.lib"
LIBERTIES = [ROOT / "lib" / "ovtempo__tt_085C_1v80.lib", ROOT / "lib" / "ovtempo__ss_085C_1v80.lib"]
RINGS = {"str_ref": (0, 2, 4), "str_lowvar": (0, 2, 4)}
# rings bench at tt, 85 C, 1.8 V (Rings bench, section Results)
TRANSISTOR_PERIOD_NS = {"str_ref": 4.488, "str_lowvar": 20.28}


def models(folder=ROOT / "verilog"):
    return sorted(Path(folder).glob("*.v"))


def cell_names():
    return re.findall(r'^\s*cell \("(ovt_\w+)"\)', TT_LIBERTY.read_text(), re.M)


def cell_of(liberty, name):
    cell = libertyread.read(liberty).one("cell", name)
    inputs, output = verilog.signal_pins(cell)
    return cell, inputs, output.name


def planted(tmp_path, patch):
    """A copy of verilog/ with one deliberate test bug applied."""
    copy = tmp_path / "planted"
    shutil.copytree(ROOT / "verilog", copy / "verilog")
    result = subprocess.run(["patch", "-s", "-p1", "-d", str(copy), "-i", str(CASES / patch)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return copy / "verilog"


@pytest.fixture(scope="module")
def unpowered(tmp_path_factory):
    path = tmp_path_factory.mktemp("unpowered") / "ovtempo_rings.v"
    path.write_text(check.unpowered_netlist(MACRO.read_text()))
    return path


# the macro beside the kit's models

def test_macro_compiles_with_power_pins(tmp_path):
    check.compile_verilog([*check.KIT_MODELS, *models(), MACRO], tmp_path / "macro.vvp", True)


def test_unpowered_macro_compiles_without_power_pins(unpowered, tmp_path):
    assert "VPWR" not in unpowered.read_text()
    check.compile_verilog([*check.KIT_MODELS, *models(), unpowered], tmp_path / "macro.vvp", False)


def test_supplies_only_model_fails_the_powered_macro(tmp_path):
    copy = planted(tmp_path, "supplies_only.patch")
    with pytest.raises(ModelError, match="VPWR"):
        check.compile_verilog([*check.KIT_MODELS, *models(copy), MACRO], tmp_path / "m.vvp", True)


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(ModelError, match="missing Verilog"):
        check.compile_verilog([*check.KIT_MODELS, tmp_path / "ovt_celem2_ref.v", MACRO],
                              tmp_path / "m.vvp", True)


def test_garbled_model_file_fails(tmp_path):
    garbled = tmp_path / "ovt_celem2_ref.v"
    text = (ROOT / "verilog" / "ovt_celem2_ref.v").read_text()
    garbled.write_text(text[:len(text) // 2])
    others = [path for path in models() if path.name != garbled.name]
    with pytest.raises(ModelError, match="iverilog exit"):
        check.compile_verilog([*check.KIT_MODELS, *others, garbled, MACRO], tmp_path / "m.vvp", True)


@pytest.mark.parametrize("powered", [True, False], ids=["powered", "unpowered"])
def test_str_from_x_through_reset(powered, unpowered, tmp_path):
    netlist = MACRO if powered else unpowered
    binary = tmp_path / "str.vvp"
    check.compile_verilog([*check.KIT_MODELS, *models(), netlist, STR_BENCH], binary, powered)
    report = check.str_report(check.simulate(binary), RINGS)
    for ring, figures in report.items():
        ratio = figures["period_ns"] / TRANSISTOR_PERIOD_NS[ring]
        print(f"{ring}: period {figures['period_ns']:.3f} ns in Icarus, "
              f"{ratio:.3f} of the transistor-level period")


def test_str_period_is_twice_the_two_data_arcs(tmp_path):
    # In Icarus every STR stage fires from A, once under B_N = 0 and once under B_N = 1,
    # twice in a period.
    binary = tmp_path / "str.vvp"
    check.compile_verilog([*check.KIT_MODELS, *models(), MACRO, STR_BENCH], binary, True)
    report = check.str_report(check.simulate(binary), RINGS)
    for ring in RINGS:
        cell, _, _ = cell_of(TT_LIBERTY, f"ovt_celem2ib_r_{ring.split('_')[1]}")
        # A rises Y under B_N = 0 and lets it fall under B_N = 1
        arcs = {timing.attributes["when"]: verilog.point_value(timing, "cell_rise")
                or verilog.point_value(timing, "cell_fall")
                for timing in cell.one("pin", "Y").find("timing")
                if timing.attributes["related_pin"] == "A"}
        expected = 2 * (arcs["!B_N&RESET_B"] + arcs["B_N&RESET_B"])
        assert report[ring]["period_ns"] == pytest.approx(expected, abs=0.002), ring


# statetables

@pytest.mark.parametrize("powered", [True, False], ids=["powered", "unpowered"])
@pytest.mark.parametrize("liberty", LIBERTIES, ids=lambda path: path.stem)
@pytest.mark.parametrize("name", cell_names())
def test_statetable_rows_and_x_inputs(name, liberty, powered, tmp_path):
    cell, inputs, output = cell_of(liberty, name)
    table = verilog.statetable_of(cell)
    misses = check.check_statetable([ROOT / "verilog" / f"{name}.v"], name, table, inputs, output,
                                    check.statetable_cases(table), tmp_path, powered)
    assert misses == []


# Held states with an x on one input, each as a C-element keeps it: (held, vector, next).
X_CASES = {
    "celem2": [("0", "x0", "0"), ("1", "x1", "1"), ("0", "0x", "0"), ("1", "1x", "1")],
    "celem2ib_r": [("0", "x11", "0"), ("1", "x01", "1"), ("0", "0x1", "0"), ("1", "1x1", "1"),
                   ("0", "01x", "0")],
}


@pytest.mark.parametrize("name", cell_names())
def test_x_on_an_input_holds_the_node(name, tmp_path):
    cell, inputs, output = cell_of(TT_LIBERTY, name)
    table = verilog.statetable_of(cell)
    cases = [(f"{vector} from {held}", held, tuple(vector), following)
             for held, vector, following in X_CASES[name.rsplit("_", 1)[0].removeprefix("ovt_")]]
    misses = check.check_statetable([ROOT / "verilog" / f"{name}.v"], name, table, inputs, output,
                                    cases, tmp_path, False)
    assert misses == []


def test_missing_hold_row_is_found(tmp_path):
    copy = planted(tmp_path, "no_hold_row.patch")
    cell, inputs, output = cell_of(TT_LIBERTY, "ovt_celem2_ref")
    table = verilog.statetable_of(cell)
    misses = check.check_statetable([copy / "ovt_celem2_ref.v"], "ovt_celem2_ref", table, inputs,
                                    output, check.statetable_cases(table), tmp_path, False)
    assert any(": 0x from 0:" in miss for miss in misses), misses


def test_statetable_without_a_row_fails():
    table = Statetable("A B", "IQ", ["L L : - : L", "H H : - : H", "L H : - : N"])
    with pytest.raises(ModelError, match="no row"):
        check.ternary_next(table, ("1", "0"), "0")


# reset from x and power

def reset_delays(name):
    cell, _, _ = cell_of(TT_LIBERTY, name)
    # the release arcs have no fall table
    delays = [verilog.point_value(timing, "cell_fall")
              for timing in cell.one("pin", "Y").find("timing")
              if timing.attributes["related_pin"] == "RESET_B"]
    return [delay for delay in delays if delay is not None]


@pytest.mark.parametrize("powered", [True, False], ids=["powered", "unpowered"])
@pytest.mark.parametrize("name", [name for name in cell_names() if "_r_" in name])
def test_reset_from_x_takes_the_slowest_clear(name, powered, tmp_path):
    _, inputs, output = cell_of(TT_LIBERTY, name)
    delay = check.reset_from_x([ROOT / "verilog" / f"{name}.v"], name, inputs, output, "RESET_B",
                               tmp_path, powered)
    assert delay == pytest.approx(max(reset_delays(name)), abs=0.001)


@pytest.mark.parametrize("patch", ["no_reset_ifnone.patch", "slow_reset_ifnone.patch"])
def test_wrong_reset_from_x_is_found(patch, tmp_path):
    copy = planted(tmp_path, patch)
    name = "ovt_celem2ib_r_ref"
    _, inputs, output = cell_of(TT_LIBERTY, name)
    delay = check.reset_from_x([copy / f"{name}.v"], name, inputs, output, "RESET_B", tmp_path)
    assert delay != pytest.approx(max(reset_delays(name)), abs=0.001)


@pytest.mark.parametrize("name", cell_names())
def test_output_is_x_without_power(name, tmp_path):
    _, inputs, output = cell_of(TT_LIBERTY, name)
    values = check.power_good([ROOT / "verilog" / f"{name}.v"], name, inputs, output, tmp_path)
    assert values == ["0", "x", "0", "x"]


# the slowest arc stands for an x condition, whichever arc is slower

def liberty_with_arcs(first, second):
    """One output with an arc from A under B and one under !B, every table point equal."""
    def table(delay):
        rows = ", ".join(f'"{delay}, {delay}, {delay}"' for _ in range(3))
        return f'(t) {{ index_1 ("0.01, 0.1, 1"); index_2 ("0.001, 0.01, 0.1"); values ({rows}); }}'
    timings = "".join(f"""
            timing () {{
                related_pin : "A";
                when : "{when}";
                cell_rise {table(delay)}
                cell_fall {table(delay)}
            }}""" for when, delay in (("B", first), ("!B", second)))
    return libertyread.parse(f"""library (nokit) {{
    cell ("two_arcs") {{
        pin ("Y") {{
            direction : "output";
            function : "A";{timings}
        }}
    }}
}}""").one("cell", "two_arcs").one("pin", "Y")


@pytest.mark.parametrize("first, second", [(0.3, 0.5), (0.5, 0.3)])
def test_ifnone_takes_the_slower_arc(first, second):
    lines = verilog.specify_lines(liberty_with_arcs(first, second))
    assert lines[-1].strip() == "ifnone (A => Y) = (0.5000000, 0.5000000);"


# Yosys

def test_hierarchy_check_with_powered_black_boxes():
    check.hierarchy_check([check.KIT_BLACKBOX, BLACKBOX, MACRO], "ovtempo_rings")


def test_black_box_without_vnb_fails_the_hierarchy_check(tmp_path):
    copy = planted(tmp_path, "blackbox_no_vnb.patch")
    with pytest.raises(ModelError, match="VNB"):
        check.hierarchy_check([check.KIT_BLACKBOX, copy / "blackbox" / verilog.BLACKBOX, MACRO],
                              "ovtempo_rings")


def test_hierarchy_check_without_our_black_boxes_fails():
    with pytest.raises(ModelError, match="ovt_"):
        check.hierarchy_check([check.KIT_BLACKBOX, MACRO], "ovtempo_rings")


def test_black_boxes_are_the_generator_output(tmp_path):
    verilog.write_verilog(TT_LIBERTY, tmp_path)
    assert (tmp_path / "blackbox" / verilog.BLACKBOX).read_text() == BLACKBOX.read_text()
    for name in cell_names():
        assert (tmp_path / f"{name}.v").read_text() == (ROOT / "verilog" / f"{name}.v").read_text()
