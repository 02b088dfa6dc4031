import gc
import itertools
import json
import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "char"))

import libertyread  # noqa: E402
from char import CharError, characterise, keep_slowest, load_tables  # noqa: E402
from liberty import write_liberty  # noqa: E402
from logic import Expression, LogicError, Statetable  # noqa: E402
from verilog import POINT  # noqa: E402

CASES = ROOT / "tests" / "cases"
FAKE_NGSPICE = CASES / "fake_ngspice.py"
EXTRACTED = ROOT / "build" / "extracted" / "ovt_celem2_ref.spice"
TT_LIBERTY = ROOT / "lib" / "ovtempo__tt_085C_1v80.lib"
CELL = "ovt_celem2_ref"
CORNER = "tt_085C_1v80"
CELEMENT_ROWS = ["L L : - : L", "H H : - : H", "L H : - : N", "H L : - : N"]


def liberty_fails(results, tmp_path, cells=(CELL,), corner=CORNER):
    out = tmp_path / "lib" / f"ovtempo__{corner}.lib"
    with pytest.raises(CharError):
        write_liberty(f"ovtempo__{corner}", corner, list(cells), results, out)


def written(folder):
    return sorted(path.name for path in folder.rglob("*") if path.is_file()) \
        if folder.exists() else []


# failed runs

def test_missing_netlist_stops_the_run(tmp_path):
    results = tmp_path / "char"
    with pytest.raises(CharError, match="missing"):
        characterise(CELL, CORNER, results / CORNER / f"{CELL}.json",
                     netlist=tmp_path / "absent.spice")
    assert not list(results.rglob("*.json"))

    liberty_fails(results, tmp_path)
    assert written(tmp_path / "lib") == []


def test_unknown_device_model_stops_the_run(tmp_path):
    results = tmp_path / "char"
    with pytest.raises(CharError, match="nokit"):
        characterise(CELL, CORNER, results / CORNER / f"{CELL}.json",
                     netlist=CASES / "nokit_model.spice", points={(0, 0)})
    assert not list(results.rglob("*.json"))

    liberty_fails(results, tmp_path)
    assert written(tmp_path / "lib") == []


def fake_run(binary, out):
    return characterise(CELL, CORNER, out, netlist=CASES / "ports_only.spice",
                        points={(0, 0)}, binary=str(binary))


def test_fake_ngspice_run_completes(fake_ngspice, tmp_path, monkeypatch):
    monkeypatch.delenv("OVT_FAKE_MODE", raising=False)
    assert os.access(FAKE_NGSPICE, os.X_OK)
    out = tmp_path / "char" / f"{CELL}.json"
    result = fake_run(fake_ngspice, out)
    assert out.is_file()
    assert result["arcs"][0]["delay"][0][0] == pytest.approx(0.05)


@pytest.mark.parametrize("mode, measure, message", [
    ("garbled", "dly", "garbled measure line"),
    ("garbled", "vout", "garbled measure line"),
    ("missing", "tsecond", "measure lines missing"),
    ("missing", "vend", "measure lines missing"),
    ("garbled", "supplyend", "garbled measure line"),
    ("missing", "pinat", "measure lines missing"),
])
def test_bad_measure_line_stops_the_run(fake_ngspice, tmp_path, monkeypatch, mode, measure,
                                        message):
    monkeypatch.setenv("OVT_FAKE_MODE", mode)
    monkeypatch.setenv("OVT_FAKE_MEASURE", measure)
    with pytest.raises(CharError, match=message):
        fake_run(fake_ngspice, tmp_path / "char" / f"{CELL}.json")
    assert not list(tmp_path.rglob("*.json"))


def test_output_turning_back_stops_the_run(fake_ngspice, tmp_path, monkeypatch):
    monkeypatch.setenv("OVT_FAKE_MODE", "turn_back")
    with pytest.raises(CharError, match="turns back"):
        fake_run(fake_ngspice, tmp_path / "char" / f"{CELL}.json")
    assert not list(tmp_path.rglob("*.json"))


@pytest.mark.parametrize("offset, passes", [(0.009, True), (0.011, False)])
def test_output_before_the_edge_within_one_percent(fake_ngspice, tmp_path, monkeypatch,
                                                   offset, passes):
    monkeypatch.delenv("OVT_FAKE_MODE", raising=False)
    monkeypatch.setenv("OVT_FAKE_LEAD_OFFSET", str(offset))
    out = tmp_path / "char" / f"{CELL}.json"
    if passes:
        fake_run(fake_ngspice, out)
        assert out.is_file()
    else:
        with pytest.raises(CharError, match="not settled"):
            fake_run(fake_ngspice, out)
        assert not out.exists()


def fake_processes():
    found = set()
    for status in Path("/proc").glob("[0-9]*/stat"):
        try:
            fields = status.read_text().rsplit(")", 1)[1].split()
            command = (status.parent / "cmdline").read_bytes()
        except (OSError, IndexError):
            continue
        if int(fields[1]) == os.getpid() and fields[0] != "Z" \
                and FAKE_NGSPICE.name.encode() in command:
            found.add(int(status.parent.name))
    return found


def test_failed_deck_leaves_no_ngspice_running(fake_ngspice, tmp_path, monkeypatch):
    monkeypatch.setenv("OVT_FAKE_MODE", "deck_error")
    before = fake_processes()
    with pytest.raises(CharError, match="nokit"):
        fake_run(fake_ngspice, tmp_path / "char" / f"{CELL}.json")
    gc.collect()
    assert fake_processes() - before == set()


# slowest side state

def side(delay, offset):
    def shifted(shift):
        return [[None if value is None else value + shift for value in row] for row in delay]
    return {"delay": delay, "transition": shifted(offset), "energy": shifted(2 * offset)}


def test_keep_slowest_takes_every_table_from_the_slower_side():
    first = side([[0.30, 0.10], [0.10, 0.40]], 0.01)
    second = side([[0.20, 0.25], [0.35, 0.15]], 0.02)
    slower = {(0, 0): first, (0, 1): second, (1, 0): second, (1, 1): first}
    expected = {key: [[slower[i, j][key][i][j] for j in range(2)] for i in range(2)]
                for key in first}
    assert keep_slowest([first, second]) == expected
    assert keep_slowest([second, first]) == expected

    with pytest.raises(CharError):
        keep_slowest([])


def test_keep_slowest_leaves_points_not_simulated_empty():
    first = side([[0.30, None], [None, None]], 0.01)
    second = side([[0.20, None], [None, None]], 0.02)
    assert keep_slowest([first, second])["delay"] == [[0.30, None], [None, None]]


# Verilog specify delays

def truth(condition, inputs):
    if not condition:
        return None
    expression = Expression(condition)
    return tuple(expression(dict(zip(inputs, bits)))
                 for bits in itertools.product((0, 1), repeat=len(inputs)))


def point_delays(cell):
    inputs = [pin.name for pin in cell.find("pin") if pin.attributes.get("direction") == "input"]
    outputs = [pin for pin in cell.find("pin") if pin.attributes.get("direction") == "output"]
    # a clear and the plain arc of its release share a key, and so one specify path
    values = {}
    for output in outputs:
        for timing in output.find("timing"):
            key = (timing.attributes["related_pin"], output.name,
                   truth(timing.attributes.get("when"), inputs))
            for kind in ("cell_rise", "cell_fall"):
                for table in timing.find(kind):
                    assert kind not in values.setdefault(key, {}), (key, kind)
                    values[key][kind] = libertyread.table(table)[2][POINT[0]][POINT[1]]
    delays = {key: (found.get("cell_rise", found.get("cell_fall")),
                    found.get("cell_fall", found.get("cell_rise")))
              for key, found in values.items()}
    return inputs, delays


def committed_cells():
    """Our cells in the committed tt Liberty, or the first two when it is missing."""
    if not TT_LIBERTY.is_file():
        return ["ovt_celem2_ref", "ovt_celem2_lowvar"]
    return re.findall(r'^\s*cell \("(ovt_\w+)"\)', TT_LIBERTY.read_text(), re.M)


@pytest.mark.parametrize("cell_name", committed_cells())
def test_specify_delays_match_liberty_point(cell_name):
    model = ROOT / "verilog" / f"{cell_name}.v"
    assert TT_LIBERTY.is_file(), f"{TT_LIBERTY} is not committed"
    assert model.is_file(), f"{model} is not committed"
    inputs, expected = point_delays(libertyread.read(TT_LIBERTY).one("cell", cell_name))

    found = {}
    pattern = r"^\s*(?:if \((.+)\) )?\((\w+) => (\w+)\) = \(([^,]+), ([^)]+)\);"
    for condition, pin, output, rise, fall in re.findall(pattern, model.read_text(), re.M):
        found[pin, output, truth(condition, inputs)] = (float(rise), float(fall))
    assert found.keys() == expected.keys()
    for key, delays in found.items():
        assert delays == pytest.approx(expected[key], abs=1e-7), key


# time step

def fastest_point():
    """Grid point of the smallest delay of ovt_celem2_ref in the committed tt Liberty."""
    assert TT_LIBERTY.is_file(), f"{TT_LIBERTY} is not committed"
    cell = libertyread.read(TT_LIBERTY).one("cell", CELL)
    output = next(pin for pin in cell.find("pin") if pin.attributes.get("direction") == "output")
    best = None
    for timing in output.find("timing"):
        for kind in ("cell_rise", "cell_fall"):
            for table in timing.find(kind):
                for i, row in enumerate(libertyread.table(table)[2]):
                    for j, value in enumerate(row):
                        if best is None or value < best[0]:
                            best = (value, (i, j))
    assert best is not None
    return best[1]


def test_own_step_agrees_with_fixed_2ps(tmp_path):
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing: run make first"
    point = fastest_point()
    runs = [characterise(CELL, CORNER, tmp_path / f"{name}.json", netlist=EXTRACTED,
                         points={point}, fixed_step_ps=step)
            for name, step in (("own", None), ("fixed", 2))]
    own, fixed = (run["arcs"] for run in runs)
    assert len(own) == len(fixed) > 0
    i, j = point
    for arc, reference in zip(own, fixed):
        assert arc["step_ps"][i][j] > 2
        for key in ("delay", "transition"):
            difference = abs(arc[key][i][j] - reference[key][i][j])
            assert difference < 0.5e-3, (arc["pin"], arc["when"], arc["out_edge"], key)


def test_glitch_before_the_edge_is_not_timed(tmp_path):
    # A fast falling A dips the held Y of lowvar below 80 % well before the real fall.
    netlist = ROOT / "build" / "extracted" / "ovt_celem2_lowvar.spice"
    assert netlist.is_file(), f"{netlist} is missing: run make first"
    result = characterise("ovt_celem2_lowvar", "ss_085C_1v80", tmp_path / "lowvar.json",
                          netlist=netlist, points={(0, 0)})
    falls = {arc["pin"]: arc["transition"][0][0] for arc in result["arcs"]
             if arc["out_edge"] == "fall"}
    assert falls["A"] == pytest.approx(falls["B"], rel=0.05)


# Liberty from bad results

KIT_CELLS = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"]
KIT_CORNER = "tt_025C_1v80"


def kit_result(cell, spec):
    slews, loads = libertyread.read_grid(spec["grid"])
    table = [[0.1] * len(loads) for _ in slews]
    arcs = [{"pin": pin, "when": None, "out_edge": edge, "sense": "negative_unate",
             "delay": table, "transition": table, "energy": table}
            for pin in spec["inputs"] for edge in ("fall", "rise")]
    return {"cell": cell, "corner": KIT_CORNER, "vdd": 1.8, "temp": 25,
            "slews_ns": slews, "loads_pf": loads, "arcs": arcs,
            "leakage": [{"when": "!A", "power": 1e-12}],
            "capacitance": {pin: {"rise": 0.002, "fall": 0.002, "mean": 0.002}
                            for pin in spec["inputs"]}}


@pytest.fixture
def kit_results(tmp_path):
    specs, _ = load_tables()
    folder = tmp_path / "char"
    (folder / KIT_CORNER).mkdir(parents=True)
    for cell in KIT_CELLS:
        text = json.dumps(kit_result(cell, specs[cell]))
        (folder / KIT_CORNER / f"{cell}.json").write_text(text)
    return folder


def test_kit_results_give_a_liberty(kit_results, tmp_path):
    out = tmp_path / "lib" / "check.lib"
    write_liberty("check", KIT_CORNER, KIT_CELLS, kit_results, out)
    assert len(libertyread.read(out).find("cell")) == 2


@pytest.mark.parametrize("damage", ["missing", "garbled", "not_an_object", "incomplete"])
def test_bad_result_writes_no_liberty(kit_results, tmp_path, damage):
    path = kit_results / KIT_CORNER / f"{KIT_CELLS[1]}.json"
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        path.write_text(path.read_text()[:200])
    elif damage == "not_an_object":
        path.write_text("[]\n")
    else:
        result = json.loads(path.read_text())
        result["arcs"][0]["delay"][3][4] = None
        path.write_text(json.dumps(result))

    liberty_fails(kit_results, tmp_path, KIT_CELLS, KIT_CORNER)
    assert written(tmp_path / "lib") == []


# logic

@pytest.mark.parametrize("text, function", [
    ("!(A&B)", lambda a, b: 1 - (a & b)),
    ("A^B", lambda a, b: a ^ b),
    ("A'", lambda a, b: 1 - a),
])
def test_expression_values(text, function):
    expression = Expression(text)
    for a, b in itertools.product((0, 1), repeat=2):
        assert expression({"A": a, "B": b}) == function(a, b)


@pytest.mark.parametrize("text", ["A&&", "A $ B", ""])
def test_garbled_expression_fails(text):
    with pytest.raises(LogicError):
        Expression(text)


def test_celement_statetable_holds_on_disagreement():
    table = Statetable("A B", "IQ", CELEMENT_ROWS)
    for state in (0, 1):
        assert table.next_state({"A": 0, "B": 0}, state) == 0
        assert table.next_state({"A": 1, "B": 1}, state) == 1
        assert table.next_state({"A": 0, "B": 1}, state) == state
        assert table.next_state({"A": 1, "B": 0}, state) == state


@pytest.mark.parametrize("row", ["L : - : L", "L L H : - : L", "L L : L", "L L : - : L : H"])
def test_statetable_row_with_wrong_field_count_fails(row):
    with pytest.raises(LogicError):
        Statetable("A B", "IQ", [row])


# Liberty reader

def test_kit_inv_1_grid():
    slews, loads = libertyread.read_grid("sky130_fd_sc_hd__inv_1")
    assert len(slews) == len(loads) == 7
    assert (slews[0], slews[-1]) == (0.01, 1.5)
    assert (loads[0], loads[-1]) == (0.0005, 0.181284)


def test_truncated_liberty_fails():
    text = f'library (grid) {{ {libertyread.kit_cell_text("sky130_fd_sc_hd__inv_1")} }}'
    libertyread.parse(text)
    for length in range(0, len(text) - 1, 61):
        with pytest.raises(libertyread.LibertyError):
            libertyread.parse(text[:length])
