import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MERGE = ROOT / "block" / "merge_gds.py"
BUILT_DEF = ROOT / "build" / "block" / "ovtempo_rings.def"


def klayout_python():
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE must name the Python that has the klayout module"
    return python


def merge(block_dir, gds_dir):
    env = dict(os.environ, OVT_BLOCK_DIR=str(block_dir), OVT_GDS_DIR=str(gds_dir),
               OVT_LEF_DIR=str(ROOT / "build" / "lef"))
    return subprocess.run([klayout_python(), str(MERGE)], env=env, capture_output=True, text=True)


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


def test_miscounted_nets_fail(block):
    text = (block / "ovtempo_rings.def").read_text()
    count = re.search(r"^NETS\s+(\d+)\s*;", text, re.M)
    assert count, "no NETS section in the DEF"
    (block / "ovtempo_rings.def").write_text(
        text[:count.start(1)] + str(int(count.group(1)) + 1) + text[count.end(1):])
    result = merge(block, ROOT / "build" / "gds")
    assert result.returncode == 1
    assert "nets" in result.stderr
    assert not (block / "ovtempo_rings.gds").exists()


# top-cell instances and labels of a merged GDS, read by the Python that has klayout
INSPECT = r"""
import json
import sys

import klayout.db as db

LABELS = {(67, 5): (67, 20), (68, 5): (68, 20), (69, 5): (69, 20), (70, 5): (70, 20)}

layout = db.Layout()
layout.read(sys.argv[1])
top = layout.cell("ovtempo_rings")
instances = [[inst.property(61), inst.cell.name] for inst in top.each_inst()]
labels = []
for label, metal in LABELS.items():
    label_index = layout.find_layer(*label)
    metal_index = layout.find_layer(*metal)
    if label_index is None:
        continue
    for shape in top.shapes(label_index).each():
        if not shape.is_text():
            continue
        point = db.Point(0, 0) + shape.text.trans.disp
        nets = set()
        if metal_index is not None:
            for metal_shape in top.shapes(metal_index).each_overlapping(db.Box(point, point)):
                if not metal_shape.is_text() and metal_shape.polygon.inside(point):
                    nets.add(metal_shape.property(1))
        labels.append({"name": shape.text_string, "layer": list(label),
                       "nets": sorted(map(str, nets))})
print(json.dumps({"instances": instances, "labels": labels}))
"""


def inspect(gds):
    result = subprocess.run([klayout_python(), "-c", INSPECT, str(gds)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return json.loads(result.stdout)


def def_section(text, name):
    section = re.search(rf"^{name}\s+\d+\s*;(.*?)^END {name}", text, re.S | re.M)
    assert section, f"no {name} section in the DEF"
    return section.group(1)


def routed_signal_nets(text):
    nets = {}
    for name, body in re.findall(r"^\s*-\s+(\S+)([^;]*);", def_section(text, "NETS"), re.M):
        if re.search(r"\+\s*USE\s+(POWER|GROUND)\b", body):
            continue
        wire = re.search(r"\+\s*ROUTED.*?\(\s*-?\d+\s+-?\d+[^)]*\)\s*\(", body, re.S)
        nets[name] = wire is not None
    return nets


@pytest.fixture(scope="module")
def merged(tmp_path_factory):
    assert BUILT_DEF.is_file(), "no routed DEF: run make block first"
    block_dir = tmp_path_factory.mktemp("merged")
    shutil.copy(BUILT_DEF, block_dir)
    result = merge(block_dir, ROOT / "build" / "gds")
    assert result.returncode == 0, result.stderr
    return BUILT_DEF.read_text(), result.stdout, inspect(block_dir / "ovtempo_rings.gds")


def test_instances_keep_def_names(merged):
    text, _, found = merged
    components = dict(re.findall(r"^\s*-\s+(\S+)\s+(\S+)", def_section(text, "COMPONENTS"), re.M))
    named = [(name, master) for name, master in found["instances"] if name is not None]
    assert len(named) == len({name for name, _ in named}), "an instance name is repeated"
    assert dict(named) == components
    unnamed = {master for name, master in found["instances"] if name is None}
    assert all(master.startswith("VIA_") for master in unnamed), unnamed


def test_routed_nets_have_one_label_on_their_metal(merged):
    text, output, found = merged
    nets = routed_signal_nets(text)
    routed = {name for name, wired in nets.items() if wired}
    assert routed, "the DEF has no routed signal net"
    by_name = {}
    for label in found["labels"]:
        by_name.setdefault(label["name"], []).append(label)
    assert set(by_name) <= set(nets), sorted(set(by_name) - set(nets))
    for name in sorted(routed):
        labels = by_name.get(name, [])
        assert len(labels) == 1, f"{name} has {len(labels)} labels"
        layer = labels[0]["layer"]
        assert name in labels[0]["nets"], f"label {name} on {layer} is not on its net's metal"
    assert f"labelled {len(routed)} of {len(nets)} signal nets" in output


def test_net_without_routing_gets_no_label(block):
    net = "str_ref_y3"
    path = block / "ovtempo_rings.def"
    text = path.read_text()
    entry = re.search(rf"^(\s*-\s+{net}\s[^;]*?)\s*\+\s*ROUTED[^;]*;", text, re.M)
    assert entry, f"no routing of {net} in the DEF"
    path.write_text(text[:entry.start()] + entry.group(1) + " ;" + text[entry.end():])
    assert not routed_signal_nets(path.read_text())[net]

    result = merge(block, ROOT / "build" / "gds")
    assert result.returncode == 0, result.stderr
    unlabelled = [line for line in result.stdout.splitlines() if "no routed wire" in line]
    assert len(unlabelled) == 1 and unlabelled[0].split(": ")[-1].split() == [net], result.stdout
    names = [label["name"] for label in inspect(block / "ovtempo_rings.gds")["labels"]]
    assert net not in names
    assert "str_ref_y2" in names
