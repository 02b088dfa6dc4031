import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "rings"))

import cut  # noqa: E402

CASES = ROOT / "tests" / "cases" / "rings"
FLAT = (CASES / "two_rings.spice").read_text()
VERILOG = (CASES / "two_rings.v").read_text()
COUNTS = {"sky130_fd_sc_hd__inv_1": 2}


def cut_of(ring, flat=FLAT, verilog=VERILOG, counts=COUNTS):
    return cut.cut(cut.read_flat(flat), cut.read_verilog(verilog), ring, counts)


def test_each_ring_gets_its_own_devices_and_nets():
    first, second = cut_of("aa"), cut_of("bb")
    assert first.nets == {"aa_n0", "aa_n1"} and second.nets == {"bb_n0", "bb_n1"}
    assert [device.name for device in first.devices] != [device.name for device in second.devices]
    assert sorted(device.name for device in first.devices) == ["X0", "X1", "X2", "X3"]
    assert first.ports == ["aa_n0"]


def test_coupling_to_another_ring_moves_to_ground():
    first, second = cut_of("aa"), cut_of("bb")
    assert sorted(capacitor.name for capacitor in first.capacitors) == ["C0", "C1", "C2"]
    assert [(capacitor.name, capacitor.nodes) for capacitor in first.moved] == [("C3", ("aa_n0", "VGND"))]
    assert first.moved_ff == pytest.approx(0.0625)
    assert [(capacitor.name, capacitor.nodes) for capacitor in second.moved] == [("C3", ("bb_n1", "VGND"))]
    assert sorted(capacitor.name for capacitor in second.capacitors) == ["C4", "C5"]


def test_written_cut_is_a_subcircuit(tmp_path):
    result = cut_of("aa")
    cut.write_cut(result, tmp_path / "aa.spice", "two_rings.spice")
    lines = (tmp_path / "aa.spice").read_text().splitlines()
    assert lines[1] == ".subckt aa aa_n0 VPWR VGND"
    assert "C3_moved aa_n0 VGND 0.0625f" in lines
    assert lines[-1] == ".ends"


def test_missing_net_name_fails():
    renamed = FLAT.replace("aa_n1", "aa_inv0/Y")
    with pytest.raises(cut.CutError, match="aa_n1"):
        cut_of("aa", flat=renamed)


def test_device_joining_two_rings_fails():
    joined = FLAT + "X8 aa_n1 aa_n0 bb_n0 VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
    with pytest.raises(cut.CutError, match="reaches"):
        cut_of("aa", flat=joined)


def test_device_of_another_instance_fails():
    stranger = FLAT + "X8 aa_n1 aa_n0 cc_inv0/x VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
    with pytest.raises(cut.CutError, match="cc_inv0"):
        cut_of("aa", flat=stranger)


def test_device_count_one_short_or_over_fails():
    short = FLAT.replace("X3 aa_n0 aa_n1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n", "")
    with pytest.raises(cut.CutError, match="3 devices"):
        cut_of("aa", flat=short)
    over = FLAT + "X8 aa_n0 aa_n1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
    with pytest.raises(cut.CutError, match="5 devices"):
        cut_of("aa", flat=over)


def test_master_without_device_count_fails():
    with pytest.raises(cut.CutError, match="no device count"):
        cut_of("aa", counts={})


def test_body_off_the_supplies_fails():
    floating = FLAT.replace("X1 aa_n1 aa_n0 VPWR VPWR", "X1 aa_n1 aa_n0 VPWR w_12_34#")
    with pytest.raises(cut.CutError, match="body"):
        cut_of("aa", flat=floating)


def test_supplies_do_not_join_rings():
    result = cut_of("aa")
    assert "VPWR" not in result.nets and "VGND" not in result.nets


@pytest.mark.parametrize("line", ["C9 aa_n0 VGND 1.5x", "C9 aa_n0 VGND", "R1 aa_n0 aa_n1 10", "V1 aa_n0 0 1"])
def test_garbled_or_unknown_line_fails(line):
    with pytest.raises(cut.CutError):
        cut.read_flat(FLAT + line + "\n")


def test_empty_netlist_fails():
    with pytest.raises(cut.CutError, match="no device"):
        cut.read_flat("* nothing\n")


def test_garbled_verilog_fails():
    with pytest.raises(cut.CutError):
        cut.read_verilog(VERILOG.replace("endmodule", ""))
    with pytest.raises(cut.CutError, match="no instance of ring"):
        cut_of("cc")


@pytest.mark.parametrize("text, value", [("1.5f", 1.5e-15), ("0", 0.0), ("9e-19", 9e-19), (".5p", 0.5e-12)])
def test_capacitor_values(text, value):
    assert cut.farads(text) == pytest.approx(value, abs=1e-30)


@pytest.mark.parametrize("text", ["2e-15", "1e-18", "1.5fF", "f"])
def test_bare_or_garbled_capacitor_value_fails(text):
    with pytest.raises(cut.CutError):
        cut.farads(text)


def test_garbled_capacitor_value_names_its_line():
    with pytest.raises(cut.CutError, match="line 10"):
        cut.read_flat(FLAT.replace("C0 aa_n0 VGND 1.5f", "C0 aa_n0 VGND 1.5q"))
