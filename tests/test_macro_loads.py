import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "char"))
sys.path.insert(0, str(ROOT / "benches" / "rings"))

import macro_loads  # noqa: E402
from cut import read_flat, read_verilog  # noqa: E402
from liberty_ring import KitLiberty  # noqa: E402
from macro_loads import LoadError, Libraries, heaviest_loads, slowest_transitions  # noqa: E402

SLEWS = [0.01, 0.1, 1.0]
LOADS_PF = [0.001, 0.01, 0.1]

HEADER = """library ("test") {
    time_unit : "1ns";
    capacitive_load_unit (1.0000000, "pf");
    lu_table_template ("del_1_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
"""


def table_text(kind, function):
    rows = ", ".join('"' + ", ".join(f"{function(slew, load * 1e3):.6f}" for load in LOADS_PF) + '"'
                     for slew in SLEWS)
    return (f'                {kind} ("del_1_3_3") {{\n'
            f'                    index_1("{", ".join(map(str, SLEWS))}");\n'
            f'                    index_2("{", ".join(map(str, LOADS_PF))}");\n'
            f"                    values({rows});\n"
            f"                }}\n")


def linear(slope, per_ff):
    return lambda slew, load_ff: slope * slew + per_ff * load_ff


def cell_text(name, inputs, outputs):
    """inputs: pin -> capacitance in pF; outputs: pin -> list of (related pin, rise, fall)."""
    text = f'    cell ("{name}") {{\n'
    for pin, capacitance in inputs.items():
        text += (f'        pin ("{pin}") {{\n            direction : "input";\n'
                 f"            capacitance : {capacitance};\n        }}\n")
    for pin, arcs in outputs.items():
        text += f'        pin ("{pin}") {{\n            direction : "output";\n'
        for related, rise, fall in arcs:
            text += f'            timing () {{\n                related_pin : "{related}";\n'
            if rise:
                text += table_text("rise_transition", rise)
            if fall:
                text += table_text("fall_transition", fall)
            text += "            }\n"
        text += "        }\n"
    return text + "    }\n"


def liberty(tmp_path, cells, name="ours.lib"):
    path = tmp_path / name
    path.write_text(HEADER + "".join(cells) + "}\n")
    return path


STAGE = cell_text("stage", {"A": 0.002, "E": 0.004},
                  {"Y": [("A", linear(0.5, 0.01), linear(0.4, 0.01))],
                   "Z": [("E", linear(0.2, 0.005), linear(0.2, 0.004))]})
SINK = cell_text("sky130_fd_sc_hd__sink", {"A": 0.003}, {"X": [("A", linear(0.1, 0.001), None)]})

VERILOG = """module top (a, e, out);
  input a; input e; output out;
  stage first (.A(a), .E(n2), .Y(n1), .Z(n3), .VPWR(VPWR), .VGND(VGND));
  stage second (.A(n1), .E(e), .Y(n4), .Z(n2), .VPWR(VPWR), .VGND(VGND));
  sky130_fd_sc_hd__sink buffer (.A(n4), .X(out), .VPWR(VPWR), .VGND(VGND));
endmodule
"""


def flat(capacitors):
    lines = ["X1 n1 a VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=1"]
    lines += [f"C{k} {net} {other} {value}" for k, (net, other, value) in enumerate(capacitors)]
    return read_flat("\n".join(lines))


def libraries(tmp_path):
    return Libraries(KitLiberty(liberty(tmp_path, [STAGE])),
                     KitLiberty(liberty(tmp_path, [SINK], "kit.lib")))


WIRES = [("n1", "VGND", "1f"), ("n1", "n3", "0.5f"), ("n2", "VGND", "2f"), ("n3", "VGND", "3f"),
         ("n4", "VGND", "4f")]


# heaviest load

def test_load_is_wire_and_input_pins_of_the_net(tmp_path):
    loads = heaviest_loads(flat(WIRES), read_verilog(VERILOG), "stage", libraries(tmp_path))
    # Y: n1 has 1.5 fF of wire and second's A (2 fF); n4 has 4 fF and the kit sink (3 fF)
    assert (loads["Y"].instance, loads["Y"].net) == ("second", "n4")
    assert loads["Y"].wire_ff == pytest.approx(4.0) and loads["Y"].pins_ff == pytest.approx(3.0)
    # Z: n3 has 3.5 fF and no sink; n2 has 2 fF and first's E (4 fF)
    assert (loads["Z"].instance, loads["Z"].net) == ("second", "n2")
    assert loads["Z"].total_ff == pytest.approx(6.0)


@pytest.mark.parametrize("first, second", [("9f", "1f"), ("1f", "9f")])
def test_heaviest_wins_in_either_order(tmp_path, first, second):
    wires = [("n1", "VGND", first), ("n2", "VGND", "1f"), ("n3", "VGND", "1f"),
             ("n4", "VGND", second)]
    loads = heaviest_loads(flat(wires), read_verilog(VERILOG), "stage", libraries(tmp_path))
    assert loads["Y"].net == ("n1" if first == "9f" else "n4")


def test_net_without_capacitor_fails(tmp_path):
    with pytest.raises(LoadError, match="no capacitor on n4"):
        heaviest_loads(flat(WIRES[:-1]), read_verilog(VERILOG), "stage", libraries(tmp_path))


def test_unconnected_output_fails(tmp_path):
    text = VERILOG.replace(".Z(n2), ", "")
    with pytest.raises(LoadError, match="second leaves output Z unconnected"):
        heaviest_loads(flat(WIRES), read_verilog(text), "stage", libraries(tmp_path))


def test_cell_not_in_the_macro_fails(tmp_path):
    with pytest.raises(LoadError, match="no instance of other"):
        heaviest_loads(flat(WIRES), read_verilog(VERILOG), "other", libraries(tmp_path))


def test_sink_pin_unknown_to_its_liberty_fails(tmp_path):
    text = VERILOG.replace("sink buffer (.A(n4)", "sink buffer (.B(n4)")
    with pytest.raises(LoadError, match="pin B"):
        heaviest_loads(flat(WIRES), read_verilog(text), "stage", libraries(tmp_path))


# transition at the load

def test_transition_where_a_hand_calculation_puts_it(tmp_path):
    # Y rises in 0.5 s + 0.01 L and falls in 0.4 s + 0.01 L, Z in 0.2 s + 0.005 L (ns, fF),
    # so at 0.2 ns and the loads above (7 and 6 fF) Y takes 0.17 ns and Z 0.07 ns
    libs = libraries(tmp_path)
    loads = heaviest_loads(flat(WIRES), read_verilog(VERILOG), "stage", libs)
    found = slowest_transitions(libs.ours, "stage", loads, 0.2)
    assert found["Y"].transition_ns == pytest.approx(0.17, abs=1e-5)
    assert found["Y"].table == "rise_transition from A"
    assert found["Z"].transition_ns == pytest.approx(0.07, abs=1e-5)
    assert not found["Y"].outside


@pytest.mark.parametrize("rise_slope, fall_slope, slower", [(0.3, 0.1, "rise_transition"),
                                                            (0.1, 0.3, "fall_transition")])
def test_slowest_table_wins_in_either_order(tmp_path, rise_slope, fall_slope, slower):
    cell = cell_text("stage", {"A": 0.002, "E": 0.004},
                     {"Y": [("A", linear(rise_slope, 0.01), linear(fall_slope, 0.01))],
                      "Z": [("E", linear(0.1, 0.001), linear(0.1, 0.001))]})
    libs = Libraries(KitLiberty(liberty(tmp_path, [cell])),
                     KitLiberty(liberty(tmp_path, [SINK], "kit.lib")))
    loads = heaviest_loads(flat(WIRES), read_verilog(VERILOG), "stage", libs)
    assert slowest_transitions(libs.ours, "stage", loads, 0.2)["Y"].table.startswith(slower)


def test_load_past_the_grid_is_flagged(tmp_path):
    libs = libraries(tmp_path)
    wires = [("n1", "VGND", "1f"), ("n2", "VGND", "1f"), ("n3", "VGND", "1f"),
             ("n4", "VGND", "200f")]
    loads = heaviest_loads(flat(wires), read_verilog(VERILOG), "stage", libs)
    assert slowest_transitions(libs.ours, "stage", loads, 0.2)["Y"].outside


def test_output_without_transition_table_fails(tmp_path):
    cell = cell_text("stage", {"A": 0.002, "E": 0.004},
                     {"Y": [("A", linear(0.5, 0.01), None)], "Z": [("E", None, None)]})
    libs = Libraries(KitLiberty(liberty(tmp_path, [cell])),
                     KitLiberty(liberty(tmp_path, [SINK], "kit.lib")))
    loads = heaviest_loads(flat(WIRES), read_verilog(VERILOG), "stage", libs)
    with pytest.raises(LoadError, match="stage Z has no transition table"):
        slowest_transitions(libs.ours, "stage", loads, 0.2)


# command line

def command(tmp_path, extraction_text, **paths):
    extraction = tmp_path / "macro.spice"
    extraction.write_text(extraction_text)
    verilog = tmp_path / "macro.v"
    verilog.write_text(VERILOG)
    arguments = {"--cell": "stage", "--liberty": str(liberty(tmp_path, [STAGE])),
                 "--kit-liberty": str(liberty(tmp_path, [SINK], "kit.lib")),
                 "--extraction": str(extraction), "--verilog": str(verilog), **paths}
    return macro_loads.main([word for pair in arguments.items() for word in pair])


EXTRACTION = "X1 n1 a VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=1\n" + "\n".join(
    f"C{k} {net} {other} {value}" for k, (net, other, value) in enumerate(WIRES)) + "\n"


def test_command_prints_every_output(tmp_path, capsys):
    assert command(tmp_path, EXTRACTION) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split()[0] for line in lines] == ["pin", "Y", "Z", "Y", "Z"]


@pytest.mark.parametrize("text, reason", [
    (EXTRACTION.replace("C4 n4 VGND 4f", "C4 n4 VGND 4x"), "is not a number"),
    (EXTRACTION.replace("C4 n4 VGND 4f", "C4 n4 4f"), "capacitor line not understood"),
    ("", "holds no device"),
])
def test_garbled_extraction_fails(tmp_path, capsys, text, reason):
    assert command(tmp_path, text) == 1
    assert reason in capsys.readouterr().err


@pytest.mark.parametrize("option", ["--liberty", "--kit-liberty", "--verilog"])
def test_missing_file_fails(tmp_path, capsys, option):
    assert command(tmp_path, EXTRACTION, **{option: str(tmp_path / "nothing")}) == 1
    assert "nothing" in capsys.readouterr().err


def test_garbled_liberty_fails(tmp_path, capsys):
    path = liberty(tmp_path, [STAGE.replace('values("', 'values("x, ', 1)], "garbled.lib")
    assert command(tmp_path, EXTRACTION, **{"--liberty": str(path)}) == 1
    assert "macro_loads:" in capsys.readouterr().err


# a second simulation at one point

def test_lowvar_l_e_against_a_plain_deck(tmp_path):
    """L_E of ovt_wchb_lowvar at its heaviest macro load at ss, released from reset, in a
    deck written here rather than by the characteriser."""
    netlist = ROOT / "build" / "extracted" / "ovt_wchb_lowvar.spice"
    extraction = ROOT / "build" / "block" / "ovtempo_rings.spice"
    for path in (netlist, extraction):
        assert path.is_file(), f"{path} is missing: run make first"
    ours = KitLiberty(ROOT / "lib" / "ovtempo__ss_085C_1v80.lib")
    libs = Libraries(ours, KitLiberty())
    loads = heaviest_loads(read_flat(extraction.read_text()),
                           read_verilog((ROOT / "block" / "ovtempo_rings.v").read_text()),
                           "ovt_wchb_lowvar", libs)
    found = slowest_transitions(ours, "ovt_wchb_lowvar", loads, 0.0531)["L_E"]
    assert found.table == "rise_transition from RESET_B" and not found.outside

    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    load = f"{found.load.total_ff:.3f}f"
    # a straight ramp whose 20 to 80 % takes the table's slew
    ramp = 0.0531e-9 / 0.6
    deck = tmp_path / "deck.spice"
    deck.write_text("\n".join([
        "* ovt_wchb_lowvar L_E at its heaviest macro load, ss",
        ".option scale=1e-6",
        f'.lib "{models}" ss',
        f'.include "{netlist}"',
        ".temp 85",
        "vpwr vpwr 0 1.8",
        "vgnd vgnd 0 0",
        f"vreset reset_b 0 pwl(0 0 1n 0 {1e-9 + ramp:.6e} 1.8)",
        "xdut l_e vgnd vgnd reset_b vgnd r_f r_t vgnd vgnd vpwr vpwr ovt_wchb_lowvar",
        f"cle l_e 0 {load}",
        f"crt r_t 0 {load}",
        f"crf r_f 0 {load}",
        ".tran 5p 40n 0 10p",
        ".meas tran t20 when v(l_e)=0.36 rise=1",
        ".meas tran t80 when v(l_e)=1.44 rise=1",
        ".meas tran transition param='t80-t20'",
        ".end"]) + "\n")
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                          text=True)
    match = re.search(r"^transition\s*=\s*(\S+)", done.stdout, re.M)
    assert match, done.stdout[-2000:] + done.stderr[-2000:]
    simulated = float(match.group(1)) * 1e9
    print(f"L_E rise at {load}F: table {found.transition_ns:.4f} ns, plain deck {simulated:.4f} ns")
    assert found.transition_ns == pytest.approx(simulated, rel=0.05)
