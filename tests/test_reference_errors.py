import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "char"))

from reference_errors import median_errors  # noqa: E402

HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"
ROWS = ["inv,A-Y,combinational,cell_rise,0 0,120,100\n",
        "inv,A-Y,combinational,cell_rise,0 1,90,100\n",
        "inv,A-Y,combinational,cell_rise,0 2,104,100\n",
        "inv,A-Y,combinational,fall_transition,0 0,50,100\n"]


def write(tmp_path, rows):
    path = tmp_path / "reference.csv"
    path.write_text(HEADER + "".join(rows))
    return path


@pytest.mark.parametrize("order", [ROWS, ROWS[::-1]])
def test_medians_per_cell_edge_and_table(tmp_path, order):
    table = median_errors(write(tmp_path, order))
    assert table[("inv", "rise", "delay")] == pytest.approx((10.0, 4.0, 3))
    assert table[("inv", "fall", "slew")] == pytest.approx((50.0, -50.0, 1))


@pytest.mark.parametrize("bad", ["inv,A-Y,combinational,cell_rise,0 0,abc,100\n",
                                 "inv,A-Y,combinational,hold_rising,0 0,1,1\n",
                                 "inv,A-Y,combinational,cell_rise,0 0,1,0\n",
                                 "inv,A-Y,combinational,cell_rise\n"])
def test_garbled_row_fails(tmp_path, bad):
    with pytest.raises(ValueError):
        median_errors(write(tmp_path, ROWS + [bad]))


def test_missing_or_empty_file_fails(tmp_path):
    script = [sys.executable, str(ROOT / "char" / "reference_errors.py")]
    assert subprocess.run(script + [str(tmp_path / "absent.csv")], capture_output=True).returncode == 1
    assert subprocess.run(script + [str(write(tmp_path, []))], capture_output=True).returncode == 1
