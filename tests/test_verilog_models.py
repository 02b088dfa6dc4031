import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "char"))

import libertyread  # noqa: E402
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
TRANSISTOR_PERIOD_NS = {"str_ref": 4.490, "str_lowvar": 20.18}


def models(folder=ROOT / "verilog"):
    return sorted(Path(folder).glob("*.v"))


def cell_names():
    return re.findall(r'^\s*cell \("(ovt_\w+)"\)', TT_LIBERTY.read_text(), re.M)


def cell_of(liberty, name):
    """The Liberty cell, its statetable, its inputs and {output: function}."""
    cell = libertyread.read(liberty).one("cell", name)
    return (cell, *check.liberty_cell(cell))


def released(table, inputs):
    """Inputs outside the statetable, such as the reset of ovt_wchb, held at 1."""
    return {pin: "1" for pin in inputs if pin not in table.inputs}


def planted(tmp_path, patch, models=ROOT / "verilog"):
    """A copy of the models with one deliberate test bug applied."""
    copy = tmp_path / "planted"
    shutil.copytree(models, copy / "verilog")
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
        cell, _, _, _ = cell_of(TT_LIBERTY, f"ovt_celem2ib_r_{ring.split('_')[1]}")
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
    _, table, inputs, outputs = cell_of(liberty, name)
    misses = check.check_statetable([ROOT / "verilog" / f"{name}.v"], name, table, inputs, outputs,
                                    check.statetable_cases(table), tmp_path, powered,
                                    released(table, inputs))
    assert misses == []


# Held states with an x on one input, each as a C-element keeps it: (held, vector, next).
X_CASES = {
    "celem2": [("0", "x0", "0"), ("1", "x1", "1"), ("0", "0x", "0"), ("1", "1x", "1")],
    "celem2ib_r": [("0", "x11", "0"), ("1", "x01", "1"), ("0", "0x1", "0"), ("1", "1x1", "1"),
                   ("0", "01x", "0")],
    "wchb": [("00", "x00", "00"), ("10", "1x0", "10"), ("01", "0x1", "01"), ("10", "10x", "10"),
             ("11", "11x", "11")],
}


@pytest.mark.parametrize("name", cell_names())
def test_x_on_an_input_holds_the_node(name, tmp_path):
    _, table, inputs, outputs = cell_of(TT_LIBERTY, name)
    cases = [(f"{vector} from {held}", held, tuple(vector), following)
             for held, vector, following in X_CASES[name.rsplit("_", 1)[0].removeprefix("ovt_")]]
    misses = check.check_statetable([ROOT / "verilog" / f"{name}.v"], name, table, inputs, outputs,
                                    cases, tmp_path, False, released(table, inputs))
    assert misses == []


def test_missing_hold_row_is_found(tmp_path):
    copy = planted(tmp_path, "no_hold_row.patch")
    _, table, inputs, outputs = cell_of(TT_LIBERTY, "ovt_celem2_ref")
    misses = check.check_statetable([copy / "ovt_celem2_ref.v"], "ovt_celem2_ref", table, inputs,
                                    outputs, check.statetable_cases(table), tmp_path, False)
    assert any(": 0x from 0:" in miss for miss in misses), misses


def test_statetable_without_a_row_fails():
    table = check.NodeTable("A B", "IQ", ["L L : - : L", "H H : - : H", "L H : - : N"])
    with pytest.raises(ModelError, match="no row"):
        check.ternary_next(table, ("1", "0"), "0")


# reset from x and power

def reset_delays(name):
    cell, _, _, _ = cell_of(TT_LIBERTY, name)
    # the release arcs have no fall table
    delays = [verilog.point_value(timing, "cell_fall")
              for timing in cell.one("pin", "Y").find("timing")
              if timing.attributes["related_pin"] == "RESET_B"]
    return [delay for delay in delays if delay is not None]


@pytest.mark.parametrize("powered", [True, False], ids=["powered", "unpowered"])
@pytest.mark.parametrize("name", [name for name in cell_names() if "_r_" in name])
def test_reset_from_x_takes_the_slowest_clear(name, powered, tmp_path):
    _, table, inputs, outputs = cell_of(TT_LIBERTY, name)
    steps = check.reset_steps(table, inputs, "RESET_B")
    assert steps == [("RESET_B", "0"), ("A", "0"), ("RESET_B", "1")]
    results = check.reset_from_x([ROOT / "verilog" / f"{name}.v"], name, inputs, outputs, steps,
                                 tmp_path, powered)
    slowest = pytest.approx(max(reset_delays(name)), abs=0.001)
    assert results == [{"Y": ("0", slowest)}, {"Y": ("0", None)}, {"Y": ("0", None)}]


@pytest.mark.parametrize("patch", ["no_reset_ifnone.patch", "slow_reset_ifnone.patch"])
def test_wrong_reset_from_x_is_found(patch, tmp_path):
    copy = planted(tmp_path, patch)
    name = "ovt_celem2ib_r_ref"
    _, table, inputs, outputs = cell_of(TT_LIBERTY, name)
    results = check.reset_from_x([copy / f"{name}.v"], name, inputs, outputs,
                                 check.reset_steps(table, inputs, "RESET_B"), tmp_path)
    level, delay = results[0]["Y"]
    assert level == "0"
    assert delay != pytest.approx(max(reset_delays(name)), abs=0.001)


@pytest.mark.parametrize("name", cell_names())
def test_output_is_x_without_power(name, tmp_path):
    _, _, inputs, outputs = cell_of(TT_LIBERTY, name)
    values = check.power_good([ROOT / "verilog" / f"{name}.v"], name, inputs, outputs, tmp_path)
    assert values == {output: ["0", "x", "0", "x"] for output in outputs}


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


# ovt_wchb, from the fixture Liberty

WCHB_LIBERTY = CASES / "wchb_fixture.lib"
WCHB_CELLS = ["ovt_wchb_ref", "ovt_wchb_lowvar"]
# the fixture cells, and the committed ones once our Liberty has them
WCHB_SOURCES = [(WCHB_LIBERTY, name) for name in WCHB_CELLS] + \
    [(TT_LIBERTY, name) for name in cell_names() if name.startswith("ovt_wchb")]
WCHB_IDS = [f"{liberty.stem}-{name}" for liberty, name in WCHB_SOURCES]
PAIR = CASES / "wchb_pair.v"
PAIR_BENCH = CASES / "wchb_pair_tb.v"


@pytest.fixture(scope="module")
def wchb_models(tmp_path_factory):
    folder = tmp_path_factory.mktemp("wchb") / "verilog"
    verilog.write_verilog(WCHB_LIBERTY, folder)
    return folder


def model_of(liberty, name, wchb_models):
    return (wchb_models if liberty == WCHB_LIBERTY else ROOT / "verilog") / f"{name}.v"


def point_delays(cell, output, pin, when=None):
    """(rise, fall) of the timing groups from pin to output under when, at the Verilog point."""
    delays = {}
    for timing in cell.one("pin", output).find("timing"):
        if timing.attributes["related_pin"] == pin and timing.attributes.get("when") == when:
            for edge in ("rise", "fall"):
                value = verilog.point_value(timing, f"cell_{edge}")
                if value is not None:
                    delays[edge] = value
    return delays.get("rise"), delays.get("fall")


def udp_rows(text):
    return re.findall(r"^        ([01x?b ]+ : [01x?b] : [01x]) ;$", text, re.M)


# RESET_B is outside the statetable. Held at 0 or x, it shows L_E against every node state.
@pytest.mark.parametrize("powered", [True, False], ids=["powered", "unpowered"])
@pytest.mark.parametrize("reset", ["1", "0", "x"])
@pytest.mark.parametrize("liberty, name", WCHB_SOURCES, ids=WCHB_IDS)
def test_wchb_statetable_rows_and_x_inputs(liberty, name, reset, powered, wchb_models, tmp_path):
    _, table, inputs, outputs = cell_of(liberty, name)
    assert list(outputs) == ["R_T", "R_F", "L_E"]
    cases = check.statetable_cases(table)
    assert len(cases) == 8 * 9 + 19 * 9
    misses = check.check_statetable([model_of(liberty, name, wchb_models)], name, table, inputs,
                                    outputs, cases, tmp_path, powered, {"RESET_B": reset})
    assert misses == []


def test_wchb_rails_are_c_elements_on_their_own_pins(wchb_models):
    text = (wchb_models / "ovt_wchb_ref.v").read_text()
    instances = re.findall(r"^    (ovt_wchb_ref_\w+_udp) \w+ \((.*)\);$", text, re.M)
    assert instances == [("ovt_wchb_ref_iq_t_udp", "IQ_T, L_T, R_E"),
                         ("ovt_wchb_ref_iq_f_udp", "IQ_F, L_F, R_E")]
    assert "assign L_E = !((IQ_T | IQ_F) | !RESET_B);" in text
    rows = udp_rows(text)
    celem2 = udp_rows((ROOT / "verilog" / "ovt_celem2_ref.v").read_text())
    assert rows == celem2 + celem2


@pytest.mark.parametrize("liberty, name", WCHB_SOURCES, ids=WCHB_IDS)
def test_wchb_ifnone_only_where_every_path_is_conditional(liberty, name, wchb_models):
    cell = libertyread.read(liberty).one("cell", name)
    text = model_of(liberty, name, wchb_models).read_text()
    ifnone = re.findall(r"^        ifnone \((\w+) => (\w+)\) = \(([\d.]+), ([\d.]+)\);$", text,
                        re.M)
    plain = re.findall(r"^        \((\w+) => (\w+)\)", text, re.M)
    assert [(pin, output) for pin, output, _, _ in ifnone] == \
        [("L_T", "R_T"), ("R_E", "R_T"), ("L_F", "R_F"), ("R_E", "R_F")]
    assert plain == [("L_T", "L_E"), ("L_F", "L_E"), ("R_E", "L_E"), ("RESET_B", "L_E")]
    for pin, output, rise, fall in ifnone:
        other = "R_E" if pin != "R_E" else f"L_{output[-1]}"
        slowest = max(point_delays(cell, output, pin, other)[0],
                      point_delays(cell, output, pin, f"!{other}")[1])
        assert (float(rise), float(fall)) == (pytest.approx(slowest, abs=5e-8),) * 2


# In reset L_E is low whatever the rails hold, and the rails clear on L_T = L_F = R_E = 0.
@pytest.mark.parametrize("powered", [True, False], ids=["powered", "unpowered"])
@pytest.mark.parametrize("liberty, name", WCHB_SOURCES, ids=WCHB_IDS)
def test_wchb_reset_from_x(liberty, name, powered, wchb_models, tmp_path):
    cell, table, inputs, outputs = cell_of(liberty, name)
    steps = check.reset_steps(table, inputs, "RESET_B")
    assert steps == [("RESET_B", "0"), ("L_T", "0"), ("L_F", "0"), ("R_E", "0"), ("RESET_B", "1")]
    results = check.reset_from_x([model_of(liberty, name, wchb_models)], name, inputs, outputs,
                                 steps, tmp_path, powered)
    enable_rise, enable_fall = point_delays(cell, "L_E", "RESET_B")
    true_clear = point_delays(cell, "R_T", "R_E", "!L_T")[1]
    false_clear = point_delays(cell, "R_F", "R_E", "!L_F")[1]
    waiting = {"R_T": ("x", None), "R_F": ("x", None), "L_E": ("0", None)}
    assert results == [
        {**waiting, "L_E": ("0", pytest.approx(enable_fall, abs=0.001))},
        waiting,
        waiting,
        {"R_T": ("0", pytest.approx(true_clear, abs=0.001)),
         "R_F": ("0", pytest.approx(false_clear, abs=0.001)), "L_E": ("0", None)},
        {"R_T": ("0", None), "R_F": ("0", None),
         "L_E": ("1", pytest.approx(enable_rise, abs=0.001))}]


def test_wchb_release_with_x_on_the_rails_fails(wchb_models, tmp_path):
    _, _, inputs, outputs = cell_of(WCHB_LIBERTY, "ovt_wchb_ref")
    with pytest.raises(ModelError, match="R_T, R_F, L_E at x or z"):
        check.reset_from_x([wchb_models / "ovt_wchb_ref.v"], "ovt_wchb_ref", inputs, outputs,
                           [("RESET_B", "0"), ("RESET_B", "1")], tmp_path)


@pytest.mark.parametrize("liberty, name", WCHB_SOURCES, ids=WCHB_IDS)
def test_wchb_outputs_are_x_without_power(liberty, name, wchb_models, tmp_path):
    _, _, inputs, outputs = cell_of(liberty, name)
    values = check.power_good([model_of(liberty, name, wchb_models)], name, inputs, outputs,
                              tmp_path)
    assert values == {output: ["0", "x", "0", "x"] for output in ("R_T", "R_F", "L_E")}


# A true token on R_F shows the swap, and R_F going x while L_F = 0 shows the missing row.
@pytest.mark.parametrize("patch, miss", [
    ("wchb_swapped_rails.patch", "row 'H L H : - - : H N' from 00: R_T R_F L_E = 010, 100"),
    ("wchb_no_hold_row.patch", "x0x from 00: R_T R_F L_E = xxx, x0x")],
    ids=["swapped_rails", "no_hold_row"])
def test_wchb_planted_bug_is_found(patch, miss, wchb_models, tmp_path):
    copy = planted(tmp_path, patch, wchb_models)
    _, table, inputs, outputs = cell_of(WCHB_LIBERTY, "ovt_wchb_ref")
    misses = check.check_statetable([copy / "ovt_wchb_ref.v"], "ovt_wchb_ref", table, inputs,
                                    outputs, check.statetable_cases(table), tmp_path, False,
                                    {"RESET_B": "1"})
    assert any(f": {miss} expected" in line for line in misses), misses


@pytest.mark.parametrize("powered", [True, False], ids=["powered", "unpowered"])
def test_wchb_pair_passes_four_tokens(powered, wchb_models, tmp_path):
    netlist = PAIR
    if not powered:
        netlist = tmp_path / "wchb_pair.v"
        netlist.write_text(check.unpowered_netlist(PAIR.read_text()))
    binary = tmp_path / "pair.vvp"
    check.compile_verilog([*models(wchb_models), netlist, PAIR_BENCH], binary, powered)
    lines = [line for line in check.simulate(binary) if not check.FINISH.match(line)]
    assert lines == ["reset 00 0", "token 1", "token 1", "token 0", "token 1", "end"]


def test_wchb_black_boxes_have_every_pin(wchb_models):
    check.hierarchy_check([wchb_models / "blackbox" / verilog.BLACKBOX, PAIR], "wchb_pair")
    text = (wchb_models / "blackbox" / verilog.BLACKBOX).read_text()
    ports = re.search(r"module ovt_wchb_ref \((.*?)\);", text, re.S)[1].split(",")
    assert [port.strip() for port in ports] == ["R_T", "R_F", "L_E", "L_T", "L_F", "R_E", "RESET_B",
                                                "VPWR", "VGND", "VPB", "VNB"]


# statetables the generator refuses

def statetable_cell(inputs, nodes, table, function=None):
    outputs = "".join(f"""
        pin ("{node}_OUT") {{
            direction : "output";
            state_function : "{function or node}";
        }}""" for node in nodes.split())
    pins = "".join(f"""
        pin ("{pin}") {{ direction : "input"; }}""" for pin in inputs.split())
    return libertyread.parse(f"""library (nokit) {{
    cell ("states") {{{pins}{outputs}
        statetable ("{inputs}", "{nodes}") {{
            table : "{table}";
        }}
    }}
}}""").one("cell", "states")


@pytest.mark.parametrize("inputs, nodes, table, message", [
    # the first draft of the ovt_wchb table, whose false rail never moves
    ("L_T L_F R_E", "IQ_T IQ_F", "L - L : - - : L N, H - H : - - : H N, L - H : - - : N N, "
     "H - L : - - : N N", "IQ_F depends on no pin"),
    # Q takes the held P
    ("A", "P Q", "L : L - : L L, L : H - : L H, H : L - : H L, H : H - : H H",
     r"node Q depends on \['P'\]"),
    ("A B", "P Q", "L L : - - : L L, H H : - - : H H", "no row"),
    ("A B", "P Q", "L L : - : L L", "does not fit"),
    ("A B", "P Q", "L X : - - : L L", "other than"),
])
def test_garbled_statetable_fails(inputs, nodes, table, message):
    cell = statetable_cell(inputs, nodes, table)
    with pytest.raises(libertyread.LibertyError, match=message):
        verilog.module_text(cell, "nokit.lib")


def test_function_of_an_unknown_name_fails():
    cell = statetable_cell("A B", "IQ", "L L : - : L, H H : - : H, L H : - : N, H L : - : N",
                           "IQ&C")
    with pytest.raises(libertyread.LibertyError, match=r"names \['C'\]"):
        verilog.module_text(cell, "nokit.lib")
