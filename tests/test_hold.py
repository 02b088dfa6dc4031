import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "hold_post.py"
RUN = ROOT / "benches" / "hold_run.py"
CASES = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"
LOG = CASES / "hold_run.out"
CORNERS = ["tt", "ss"]
HELD = ["y1_a1b0", "y1_a0b1", "y0_a1b0", "y0_a0b1"]
CELLS = ["celem2_ref", "celem2_lowvar", "wchb_ref", "wchb_lowvar"]
NAMES = [f"{cell}_{case}" for cell in CELLS for case in HELD]
RECORDED = {"celem2_ref_held": 0.9999907, "celem2_lowvar_held": 0.9997848,
            "wchb_ref_held": 0.9999873, "wchb_lowvar_held": 0.9998058}
FIGURE = re.compile(r"(\w+) = (\S+)")


def post(*args, env=None):
    return subprocess.run([sys.executable, str(POST), *map(str, args)], capture_output=True,
                          text=True, env=env)


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        match = FIGURE.fullmatch(line)
        assert match, f"not a figure: {line!r}"
        assert match.group(1) not in found, f"printed twice: {match.group(1)}"
        found[match.group(1)] = float(match.group(2))
    return found


def log_with(tmp_path, values=None, drop=(), extra=()):
    """The recorded ngspice log with some measures changed, removed or added."""
    lines = []
    for line in LOG.read_text().splitlines():
        name = line.split("=")[0].strip()
        if name in drop:
            continue
        if values and name in values:
            line = f"{name} = {values[name]:.6e}"
        lines.append(line)
    lines += extra
    path = tmp_path / "run.log"
    path.write_text("\n".join(lines) + "\n")
    return path


def refused(result, reason):
    assert result.returncode != 0
    assert result.stdout == ""
    assert reason in result.stderr


# worst of four

def test_recorded_log_gives_the_least_case_of_each_cell():
    result = post(LOG)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "".join(f"{cell} = {value}\n" for cell, value in RECORDED.items())


def test_log_is_found_through_signoff_dir(tmp_path):
    log_with(tmp_path)
    result = post(env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == RECORDED


@pytest.mark.parametrize("order", ["rising", "falling"])
@pytest.mark.parametrize("position", range(4))
def test_least_wins_in_any_case(tmp_path, position, order):
    others = [0.93, 0.95, 0.97] if order == "rising" else [0.97, 0.95, 0.93]
    least = {"celem2_ref": 0.61, "celem2_lowvar": 0.72, "wchb_ref": 0.63, "wchb_lowvar": 0.74}
    values = []
    for index, cell in enumerate(CELLS):
        place = position if index % 2 == 0 else 3 - position
        values += others[:place] + [least[cell]] + others[place:]

    result = post(log_with(tmp_path, dict(zip(NAMES, values))))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {f"{cell}_held": value for cell, value in least.items()}


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("least, printed", [(0.8999999, "0.8999999"), (0.9, "0.9")])
def test_figure_is_not_rounded_across_the_bar(tmp_path, cell, least, printed):
    values = {name: 0.99 for name in NAMES}
    values[f"{cell}_y0_a1b0"] = least
    result = post(log_with(tmp_path, values))
    assert result.returncode == 0, result.stderr
    assert f"{cell}_held = {printed}\n" in result.stdout


@pytest.mark.parametrize("name", ["celem2_ref_y1_a1b0", "celem2_lowvar_y0_a0b1",
                                  "wchb_ref_y0_a1b0", "wchb_lowvar_y1_a0b1"])
def test_missing_case_fails(tmp_path, name):
    refused(post(log_with(tmp_path, drop={name})), f"case {name} is missing")


def test_failed_measure_fails():
    refused(post(CASES / "hold_failed_measure.out"), "measure celem2_lowvar_y0_a0b1 failed")


@pytest.mark.parametrize("name", ["celem2_ref_y0_a1b0", "wchb_lowvar_y0_a1b0"])
def test_failed_param_measure_fails(tmp_path, name):
    path = log_with(tmp_path, drop={name}, extra=[f"{name}  =   failed"])
    refused(post(path), f"measure {name} failed")


@pytest.mark.parametrize("name", ["celem2_ref_y1_a0b1", "wchb_ref_y1_a0b1"])
def test_duplicated_case_fails(tmp_path, name):
    path = log_with(tmp_path, extra=[f"{name}  =  9.999999e-01"])
    refused(post(path), f"case {name} printed 2 times")


@pytest.mark.parametrize("name", ["celem2_ref_y0_a0b1", "wchb_lowvar_y1_a1b0"])
@pytest.mark.parametrize("line", [
    "{name}  =  9.99x907e-01",
    "{name}  =",
    "{name}  =  nan",
    "{name}  9.999907e-01",
    "{name}  =  9.999907e-01 9.1e-01",
])
def test_garbled_line_fails(tmp_path, name, line):
    path = log_with(tmp_path, drop={name}, extra=[line.format(name=name)])
    refused(post(path), f"unreadable line for {name}")


def test_missing_log_fails(tmp_path):
    refused(post(tmp_path / "run.log"), "cannot read")
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    refused(post(env=environment), "SIGNOFF_DIR")


# standalone runner

def test_runner_refuses_a_missing_netlist(tmp_path):
    result = subprocess.run([sys.executable, str(RUN), "--dir", str(tmp_path),
                             str(tmp_path / "absent.spice")], capture_output=True, text=True)
    refused(result, "missing netlist")


def test_runner_refuses_an_unknown_corner(tmp_path):
    result = subprocess.run([sys.executable, str(RUN), "--corner", "nocorner", "--dir", str(tmp_path),
                             str(ROOT / "cells" / "ovt_celem2_ref.cdl")], capture_output=True, text=True)
    refused(result, "no corner nocorner")


def fake_ngspice(folder, extra="", status=0):
    """Stands in for ngspice: prints the recorded log, maybe one more line, and exits."""
    binary = folder / "ngspice"
    binary.write_text(f"#!/bin/sh\ncat '{LOG}'\necho '{extra}'\nexit {status}\n")
    binary.chmod(0o755)
    return binary


def run_with(tmp_path, binary):
    environment = dict(os.environ, OVT_NGSPICE=str(binary))
    return subprocess.run([sys.executable, str(RUN), "--dir", str(tmp_path / "run"),
                           str(ROOT / "cells" / "ovt_celem2_ref.cdl")],
                          capture_output=True, text=True, env=environment)


def test_runner_prints_every_case_and_the_worst(tmp_path):
    result = run_with(tmp_path, fake_ngspice(tmp_path))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert list(found) == NAMES + list(RECORDED)
    assert found["celem2_lowvar_y0_a0b1"] == found["celem2_lowvar_held"] == 0.9997848
    assert found["wchb_lowvar_y0_a0b1"] == found["wchb_lowvar_held"] == 0.9998058
    deck = (tmp_path / "run" / "tt" / "run.sp").read_text().splitlines()
    assert deck[0] == (ROOT / "benches" / "hold.sp").read_text().splitlines()[0]
    assert ".option scale=1e-6" in deck


@pytest.mark.parametrize("extra, status", [
    ("Error: unknown subckt: xref_y1_a1b0 ovt_celem2_ref", 0),
    ("", 1),
])
def test_runner_fails_on_an_ngspice_error(tmp_path, extra, status):
    refused(run_with(tmp_path, fake_ngspice(tmp_path, extra, status)), "ngspice run failed")


def test_runner_fails_without_ngspice(tmp_path):
    refused(run_with(tmp_path, tmp_path / "absent"), "ngspice did not start")


# printed listing against our schematics

def subcircuit(path, name):
    found = re.search(rf"^\.subckt {re.escape(name)}\s.*?^\.ends\b[^\n]*", path.read_text(),
                      re.M | re.S | re.I)
    assert found, f"{name} not in {path.name}"
    return found.group(0)


def printed_as_ref(path):
    """The printed Celement2 renamed to stand in for ovt_celem2_ref, its devices unchanged."""
    ports = {"i[0]": "A", "i[1]": "B", "o": "Y", "p.vdd": "VPWR", "p.gnd": "VGND", "_o": "Y_N"}
    header, *body = subcircuit(FIXTURES / "celement2-as-printed.spice", "Celement2").splitlines()
    assert header.split()[2:] == ["i[0]", "i[1]", "o", "p.vdd", "p.gnd"], header
    lines = [".subckt ovt_celem2_ref A B VGND VNB VPB VPWR Y"]
    lines += [" ".join(ports.get(token, token) for token in line.split()) for line in body]
    inverter = subcircuit(FIXTURES / "wchb-listing-as-printed.spice",
                          "Inv_p_strength_1_n_strength_1_vt_svt")
    path.write_text("\n".join(lines) + "\n" + inverter + "\n")
    return path


def run_bench(folder, corner, netlists):
    result = subprocess.run([sys.executable, str(RUN), "--corner", corner, "--dir", str(folder),
                             *map(str, netlists)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return figures(result.stdout)


@pytest.fixture(scope="module")
def schematic_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hold")
    printed = printed_as_ref(folder / "printed.spice")
    ours = [ROOT / "cells" / f"ovt_{cell}.cdl" for cell in CELLS]
    jobs = {(corner, kind): (folder / f"{kind}_{corner}", corner, netlists)
            for corner in CORNERS
            for kind, netlists in (("ours", ours), ("printed", [printed, *ours[1:]]))}
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = {key: pool.submit(run_bench, *job) for key, job in jobs.items()}
        return {key: future.result() for key, future in futures.items()}


@pytest.mark.parametrize("corner", CORNERS)
def test_printed_listing_flips_and_ours_hold(schematic_runs, corner):
    ours, printed = schematic_runs[corner, "ours"], schematic_runs[corner, "printed"]
    for cell in CELLS:
        assert ours[f"{cell}_held"] >= 0.9, cell
    assert printed["celem2_ref_held"] < 0.9


@pytest.mark.parametrize("corner", CORNERS)
def test_printed_listing_holds_only_where_its_keeper_is_wired(schematic_runs, corner):
    # Y high with B = 1 is the one state whose keeper path (through t255_0) is complete.
    printed = schematic_runs[corner, "printed"]
    assert printed["celem2_ref_y1_a0b1"] >= 0.9
    assert printed["celem2_ref_y1_a1b0"] < 0.9
    assert printed["celem2_ref_y0_a1b0"] < 0.9


# Listed miss: the printed Y_N floats in this case too, but the pulse's charge is shared
# with the nodes that the on devices join to it, and the output has moved only 9 % of
# the rail 2 ns later. A cell that floated only here would pass celem2_*_hold.
@pytest.mark.xfail(strict=True, reason="miss:hold:floating_y0_a0b1 in signoff/pending")
@pytest.mark.parametrize("corner", CORNERS)
def test_printed_listing_flips_with_both_inputs_low_at_the_start(schematic_runs, corner):
    assert schematic_runs[corner, "printed"]["celem2_ref_y0_a0b1"] < 0.9
