import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MERGE = ROOT / "block" / "merge_gds.py"
BUILT_DEF = ROOT / "build" / "block" / "ovtempo_rings.def"


def merge(block_dir, gds_dir):
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE must name the Python that has the klayout module"
    env = dict(os.environ, OVT_BLOCK_DIR=str(block_dir), OVT_GDS_DIR=str(gds_dir),
               OVT_LEF_DIR=str(ROOT / "build" / "lef"))
    return subprocess.run([python, str(MERGE)], env=env, capture_output=True, text=True)


@pytest.fixture
def block(tmp_path):
    assert BUILT_DEF.is_file(), "no routed DEF: run make block first"
    shutil.copy(BUILT_DEF, tmp_path)
    return tmp_path


def test_merge_writes_every_cell(block):
    result = merge(block, ROOT / "build" / "gds")
    assert result.returncode == 0, result.stderr
    assert (block / "ovtempo_rings.gds").stat().st_size > 0


def test_cell_without_gds_fails(block, tmp_path_factory):
    result = merge(block, tmp_path_factory.mktemp("no_gds"))
    assert result.returncode == 1
    assert "ovt_celem2_ref" in result.stderr and "ovt_celem2_lowvar" in result.stderr
    assert not (block / "ovtempo_rings.gds").exists()


def test_missing_def_fails(tmp_path):
    result = merge(tmp_path, ROOT / "build" / "gds")
    assert result.returncode == 1
    assert "missing input" in result.stderr


def test_garbled_def_fails(block):
    text = (block / "ovtempo_rings.def").read_text()
    (block / "ovtempo_rings.def").write_text(text.replace("END COMPONENTS", "END PARTS"))
    result = merge(block, ROOT / "build" / "gds")
    assert result.returncode != 0
    assert not (block / "ovtempo_rings.gds").exists()
