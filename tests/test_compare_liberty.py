import copy
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "char"))

from compare_liberty import CompareError, compare_files  # noqa: E402

SCRIPT = ROOT / "char" / "compare_liberty.py"
TT_LIBERTY = ROOT / "lib" / "ovtempo__tt_085C_1v80.lib"
SS_LIBERTY = ROOT / "lib" / "ovtempo__ss_085C_1v80.lib"
CELL = "nokit_celem2"
OTHER_CELL = "nokit_inv"
DELAY = "pin Y, timing (related_pin A, when B, timing_type combinational), cell_rise"

BASE = {
    "leakage": {"!A&!B": 10.0, "A&B": 4.0},
    "cell_leakage_power": 7.0,
    "capacitance": 0.0156,
    "rise_capacitance": 0.00005,
    "fall_capacitance": 0.0155,
    "cell_rise": [[0.10, 0.20], [0.30, 0.40]],
    "cell_fall": [[0.0005, 0.15], [0.25, 0.35]],
    "rise_transition": [[0.05, 0.10], [0.20, 0.30]],
    "fall_transition": [[0.04, 0.09], [0.18, 0.28]],
    "rise_power": [[0.030, 0.031], [0.029, 0.032]],
    "fall_power": [[0.080, 0.081], [0.079, 0.082]],
    "fall_constraint": [[0.31, 0.38, 2.5]],
}
SLEWS = "0.0100000, 0.1500000"
LOADS = "0.0005000, 0.0200000"


def table(kind, values, indent=16):
    pad = " " * indent
    rows = ", ".join(f'"{", ".join(repr(value) for value in row)}"' for row in values)
    return (f'{pad}{kind} ("del_1_2_2") {{\n{pad}    index_1("{SLEWS}");\n'
            f'{pad}    index_2("{LOADS}");\n{pad}    values({rows});\n{pad}}}\n')


def liberty_text(values=BASE, cells=(CELL, OTHER_CELL), skip=(), time_unit="1ns"):
    """A small library, with any of cell_fall, the timing group or a cell left out."""
    leakage = "".join(f'        leakage_power () {{\n            value : {value!r};\n'
                      f'            when : "{when}";\n        }}\n'
                      for when, value in values["leakage"].items())
    timing = ""
    if "timing" not in skip:
        tables = [kind for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
                  if kind not in skip]
        timing = ('            timing () {\n                related_pin : "A";\n'
                  '                when : "B";\n                timing_type : "combinational";\n'
                  + "".join(table(kind, values[kind]) for kind in tables) + "            }\n")
    pulse = ", ".join(repr(value) for value in values["fall_constraint"][0])
    cell = f'''    cell ("{CELL}") {{
{leakage}        cell_leakage_power : {values["cell_leakage_power"]!r};
        pin ("A") {{
            direction : "input";
            capacitance : {values["capacitance"]!r};
            rise_capacitance : {values["rise_capacitance"]!r};
            fall_capacitance : {values["fall_capacitance"]!r};
        }}
        pin ("RESET_B") {{
            direction : "input";
            timing () {{
                related_pin : "RESET_B";
                timing_type : "min_pulse_width";
                fall_constraint ("pulse_width_3") {{
                    index_1("0.0100000, 0.1224740, 1.5000000");
                    values("{pulse}");
                }}
            }}
        }}
        pin ("Y") {{
            direction : "output";
            internal_power () {{
                related_pin : "A";
                when : "B";
{table("rise_power", values["rise_power"])}{table("fall_power", values["fall_power"])}            }}
{timing}        }}
    }}
'''
    inverter = f'''    cell ("{OTHER_CELL}") {{
        cell_leakage_power : 1.5;
        pin ("A") {{
            capacitance : 0.002;
        }}
    }}
'''
    body = "".join({CELL: cell, OTHER_CELL: inverter}[name] for name in cells)
    return (f'library ("nokit_compare") {{\n    time_unit : "{time_unit}";\n'
            f'    capacitive_load_unit (1.0000000, "pf");\n{body}}}\n')


def changed(*edits):
    """BASE with each (name, row, column, scale, offset) edit applied."""
    values = copy.deepcopy(BASE)
    for name, row, column, scale, offset in edits:
        if row is None:
            values[name] = values[name] * scale + offset
        elif isinstance(values[name], dict):
            values[name][row] = values[name][row] * scale + offset
        else:
            values[name][row][column] = values[name][row][column] * scale + offset
    return values


def write_pair(tmp_path, old_text, new_text):
    old, new = tmp_path / "old.lib", tmp_path / "new.lib"
    old.write_text(old_text)
    new.write_text(new_text)
    return old, new


def run(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], capture_output=True,
                          text=True)


# bounds

@pytest.mark.parametrize("name, row, column, kind", [
    ("cell_rise", 1, 0, "delay"),
    ("fall_constraint", 0, 2, "constraint"),
    ("rise_power", 0, 1, "energy"),
    ("capacitance", None, None, "capacitance"),
    ("leakage", "A&B", None, "leakage"),
    ("cell_leakage_power", None, None, "leakage"),
])
@pytest.mark.parametrize("scale, passes", [(1.0049, True), (1.0051, False),
                                           (0.9951, True), (0.9949, False)])
def test_relative_bound(tmp_path, name, row, column, kind, scale, passes):
    old, new = write_pair(tmp_path, liberty_text(),
                          liberty_text(changed((name, row, column, scale, 0.0))))
    results, past = compare_files(old, new)
    assert results[kind].worst.relative == pytest.approx(abs(scale - 1), rel=1e-6)
    assert [change.kind for change in past] == ([] if passes else [kind])

    completed = run(old, new)
    assert completed.returncode == (0 if passes else 1)
    assert completed.stdout.splitlines()[-1] == \
        f"liberty compare: {'PASS' if passes else 'FAIL'}"


@pytest.mark.parametrize("name, row, column, floor", [
    ("cell_fall", 0, 0, 0.001),
    ("rise_capacitance", None, None, 0.0001),
])
@pytest.mark.parametrize("step, passes", [(0.99, True), (1.01, False), (-0.99, True),
                                          (-1.01, False)])
def test_floor_under_one_picosecond_or_tenth_femtofarad(tmp_path, name, row, column, floor,
                                                        step, passes):
    old, new = write_pair(tmp_path, liberty_text(),
                          liberty_text(changed((name, row, column, 1.0, step * floor))))
    _, past = compare_files(old, new)
    assert (past == []) == passes
    assert run(old, new).returncode == (0 if passes else 1)


@pytest.mark.parametrize("name, row, column, step", [("cell_rise", 0, 0, 0.00099),
                                                     ("capacitance", None, None, 0.000099)])
def test_floor_leaves_larger_values_alone(tmp_path, name, row, column, step):
    # just under the floor, but 0.99 % of 0.1 ns and 0.63 % of 15.6 fF
    old, new = write_pair(tmp_path, liberty_text(),
                          liberty_text(changed((name, row, column, 1.0, step))))
    _, past = compare_files(old, new)
    assert [change.kind for change in past] == ["delay" if row == 0 else "capacitance"]


@pytest.mark.parametrize("name, row, column, kind", [("rise_power", 0, 0, "energy"),
                                                     ("leakage", "A&B", None, "leakage")])
def test_no_floor_for_energy_or_leakage(tmp_path, name, row, column, kind):
    tiny = 0.00005
    old, new = write_pair(tmp_path, liberty_text(changed((name, row, column, 0.0, tiny))),
                          liberty_text(changed((name, row, column, 0.0, tiny * 1.01))))
    _, past = compare_files(old, new)
    assert [change.kind for change in past] == [kind]


# worst change

@pytest.mark.parametrize("large, small", [(("cell_rise", 1, 1), ("cell_rise", 0, 0)),
                                          (("cell_rise", 0, 0), ("cell_rise", 1, 1)),
                                          (("rise_power", 1, 0), ("fall_power", 0, 1)),
                                          (("fall_power", 0, 1), ("rise_power", 1, 0))])
@pytest.mark.parametrize("swap", [False, True])
def test_worst_change_is_the_largest(tmp_path, large, small, swap):
    old_text = liberty_text()
    new_text = liberty_text(changed((*large, 1.02, 0.0), (*small, 0.99, 0.0)))
    old, new = write_pair(tmp_path, *((new_text, old_text) if swap else (old_text, new_text)))
    results, past = compare_files(old, new)
    kind = "delay" if large[0] == "cell_rise" else "energy"
    worst = results[kind].worst
    assert worst.where.endswith(f"{large[0]}[{large[1]}][{large[2]}]")
    assert worst.relative == pytest.approx(1 - 1 / 1.02 if swap else 0.02)
    assert len(past) == 2
    assert past[0].where == worst.where

    line = next(line for line in run(old, new).stdout.splitlines() if line.startswith(kind))
    assert f"{large[0]}[{large[1]}][{large[2]}]" in line


def test_zero_old_value_counts_as_infinite(tmp_path):
    old_values = changed(("rise_power", 0, 0, 0.0, 0.0))
    old, new = write_pair(tmp_path, liberty_text(old_values), liberty_text())
    results, past = compare_files(old, new)
    assert results["energy"].worst.relative == float("inf")
    assert len(past) == 1


def test_identical_files_pass(tmp_path):
    old, new = write_pair(tmp_path, liberty_text(), liberty_text())
    results, past = compare_files(old, new)
    assert past == []
    assert {kind: result.count for kind, result in results.items()} == {
        "delay": 8, "transition": 8, "constraint": 3, "energy": 8, "capacitance": 4,
        "leakage": 4}
    assert all(result.worst.relative == 0 for result in results.values())

    completed = run(old, new)
    assert completed.returncode == 0
    assert completed.stdout.splitlines()[-1] == "liberty compare: PASS"
    assert all("worst 0 %" in line for line in completed.stdout.splitlines()[:-1])


# errors

@pytest.mark.parametrize("left_out, place", [
    ({"cells": (CELL,)}, f"cell {OTHER_CELL}"),
    ({"skip": ("cell_fall",)}, f"cell {CELL}, {DELAY[:-len('cell_rise')]}cell_fall"),
    ({"skip": ("timing",)}, f"cell {CELL}, {DELAY[:-len(', cell_rise')]}"),
])
@pytest.mark.parametrize("swap", [False, True])
def test_missing_cell_table_or_group_fails(tmp_path, left_out, place, swap):
    texts = (liberty_text(), liberty_text(**left_out))
    old, new = write_pair(tmp_path, *(texts[::-1] if swap else texts))
    completed = run(old, new)
    assert completed.returncode == 2
    here, there = (f"NEW {new}", f"OLD {old}") if swap else (f"OLD {old}", f"NEW {new}")
    assert completed.stderr == f"compare_liberty: {place} is in {here} but missing from {there}\n"
    assert completed.stdout == ""


@pytest.mark.parametrize("new_text, message", [
    (liberty_text()[:liberty_text().index('        pin ("RESET_B")')], "file ends inside a group"),
    (liberty_text().replace('"B";', '"B" }', 1), "lacks ';'"),
    (liberty_text().replace("0.0156;", "0.0156x;"), "'0.0156x', not a number"),
    (liberty_text().replace("0.3, 0.4", "0.3, nan"), "not a number"),
    (liberty_text().replace('"0.1, 0.2", ', ""), "values have rows of [2]"),
    (liberty_text().replace(LOADS, "0.0005000, 0.0200001"), "index_2 differs"),
    (liberty_text(time_unit="1ps"), "time_unit is 1ps"),
    (liberty_text().replace('(1.0000000, "pf")', '(1, "ff")'), "capacitive_load_unit is (1, ff)"),
    (liberty_text(cells=()), "new.lib has no cells"),
])
def test_garbled_or_unusable_file_fails(tmp_path, new_text, message):
    old, new = write_pair(tmp_path, liberty_text(), new_text)
    with pytest.raises(CompareError):
        compare_files(old, new)
    completed = run(old, new)
    assert completed.returncode == 2
    assert message in completed.stderr
    assert len(completed.stderr.splitlines()) == 1


def test_missing_file_fails(tmp_path):
    old, _ = write_pair(tmp_path, liberty_text(), liberty_text())
    for paths in ((old, tmp_path / "absent.lib"), (tmp_path / "absent.lib", old)):
        completed = run(*paths)
        assert completed.returncode == 2
        assert "absent.lib is missing" in completed.stderr
        assert len(completed.stderr.splitlines()) == 1


# the committed corners

def test_committed_liberty_against_itself_passes():
    completed = run(TT_LIBERTY, TT_LIBERTY)
    assert completed.returncode == 0, completed.stderr
    lines = completed.stdout.splitlines()
    assert lines[-1] == "liberty compare: PASS"
    for kind in ("delay", "transition", "constraint", "energy", "capacitance", "leakage"):
        line = next(line for line in lines if line.startswith(kind))
        assert int(line.split()[1]) > 0 and "worst 0 %" in line


def test_tt_against_ss_fails():
    completed = run(TT_LIBERTY, SS_LIBERTY)
    assert completed.returncode == 1, completed.stderr
    lines = completed.stdout.splitlines()
    assert lines[-1] == "liberty compare: FAIL"
    assert sum(line.startswith("past bound") for line in lines) == 20
    assert lines[-2].startswith("and ")
