import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LINT = ROOT / "cells" / "cdl_lint.py"
CASES = ROOT / "tests" / "cases"
CELLS = sorted((ROOT / "cells").glob("*.cdl"))


def lint(*paths):
    return subprocess.run([sys.executable, str(LINT), *map(str, paths)], capture_output=True, text=True)


def floating(result):
    return re.findall(r"inner node (\S+) ", result.stdout)


def test_printed_listing_fails_on_open_feedback():
    result = lint(ROOT / "tests" / "fixtures" / "celement2-as-printed.spice")
    assert result.returncode == 1
    assert sorted(floating(result)) == ["d_1", "d_3", "s_4"]
    assert all(": Celement2: " in line for line in result.stdout.splitlines())


# An empty glob would otherwise leave pytest with nothing to run, which reads as a pass.
@pytest.mark.parametrize("path", CELLS or [None], ids=lambda path: path.name if path else "no_cells")
def test_cell_netlist_passes(path):
    assert path is not None, "no CDL found under cells/"
    result = lint(path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert re.fullmatch(r"\d+ subcircuits checked, no floating inner node\n", result.stdout)


def test_two_terminals_pass_and_one_fails():
    assert lint(CASES / "inner_two_terminals.cdl").returncode == 0

    result = lint(CASES / "inner_one_terminal.cdl")
    assert (result.returncode, floating(result)) == (1, ["mid"])


def test_gate_only_node_fails():
    result = lint(CASES / "gate_only.cdl")
    assert (result.returncode, floating(result)) == (1, ["bias"])


def test_port_touched_once_passes():
    assert lint(CASES / "port_once.cdl").returncode == 0


@pytest.mark.parametrize("name, reason", [
    ("garbled_line.cdl", "expected key=value"),
    ("missing_ends.cdl", "has no .ends"),
    ("empty.cdl", "no .subckt found"),
])
def test_garbled_input_is_an_error(name, reason):
    result = lint(CASES / name)
    assert result.returncode == 2
    assert reason in result.stderr
    assert result.stdout == ""


def test_missing_file_is_an_error():
    result = lint(CASES / "no_such_file.cdl", CASES / "port_once.cdl")
    assert result.returncode == 2
    assert "cannot read" in result.stderr
    assert "no floating inner node" not in result.stdout
