import concurrent.futures
import itertools
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "rings"))

import cut  # noqa: E402
import liberty_ring  # noqa: E402
import rings  # noqa: E402

sys.path.insert(0, str(ROOT / "char"))

from char import Session  # noqa: E402

BUILD = ROOT / "build"
RUNS = BUILD / "pytest-rings"
EXTRACTION = BUILD / "block" / "ovtempo_rings.spice"
VERILOG = ROOT / "block" / "ovtempo_rings.v"
CASES = ROOT / "tests" / "cases" / "rings"
KIT_SPICE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
OWN = ["ovt_celem2_ref", "ovt_celem2_lowvar", "ovt_celem2ib_r_ref", "ovt_celem2ib_r_lowvar",
       "ovt_wchb_ref", "ovt_wchb_lowvar"]
PIPELINES = ["pipe_ref", "pipe_lowvar", "rpipe_ref", "rpipe_lowvar", "wpipe_ref", "wpipe_lowvar"]
LIMITS = {row["name"]: row for row in
          tomllib.loads((ROOT / "signoff" / "ovtempo.limits.toml").read_text())["spec"]}


def holds(row, value):
    limits = LIMITS[row]
    return limits.get("min", float("-inf")) <= value <= limits.get("max", float("inf"))


def built(path):
    assert path.is_file(), f"no {path}: run make block first"
    return path


@pytest.fixture(scope="module")
def macro():
    flat = cut.read_flat(built(EXTRACTION).read_text())
    verilog = cut.read_verilog(VERILOG.read_text())
    texts = [built(BUILD / "extracted" / f"{cell}.spice").read_text() for cell in OWN]
    counts = cut.kit_device_counts(os.environ.get("PDK_ROOT", "/opt/pdk")) | cut.subckt_devices("\n".join(texts))
    return flat, verilog, counts


def bench(folder, *arguments):
    """rings.py in its own folder; gives its figures, or its error text."""
    command = [sys.executable, str(ROOT / "benches" / "rings" / "rings.py"), "--dir", str(folder), *arguments]
    done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    if done.returncode != 0:
        return done.stderr or done.stdout
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}


def no_junction_case(folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "str_ref.cut.spice").write_text((CASES / "str_ref_no_junctions.spice").read_text())
    corner = rings.corner_of("ss")
    header = rings.own_header(folder, corner, corner["temp"])
    cells = rings.own_cells(folder)
    cells.write_text(cells.read_text() + "\n" + KIT_SPICE.read_text(errors="replace"))
    return rings.measure_rings(folder, {"str_ref": ["str_ref_out", "str_ref_reset_b"]}, header, cells,
                               corner["vdd"])


@pytest.fixture(scope="module")
def runs():
    """Every simulation of this file at once, each in its own folder with one ngspice."""
    built(EXTRACTION)
    jobs = {
        "ss": lambda: bench(RUNS / "ss", "--corner", "ss"),
        "tt": lambda: bench(RUNS / "tt", "--corner", "tt", "--rings", "kit_ring", "kit_dlygate", "kit_chain"),
        "tt25": lambda: bench(RUNS / "tt25", "--corner", "tt", "--temp", "25", "--rings", "kit_ring"),
        "tt_2ps": lambda: bench(RUNS / "tt_2ps", "--corner", "tt", "--rings", "kit_ring", "--step-ps", "2"),
        "no_junctions": lambda: no_junction_case(RUNS / "no_junctions"),
    }
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


# cuts of the routed macro

def test_macro_cuts_into_separate_rings(macro):
    flat, verilog, counts = macro
    names = PIPELINES + [ring.name for ring in rings.RINGS]
    cuts = {name: cut.cut(flat, verilog, name, counts) for name in names}
    for name, result in cuts.items():
        expected = sum(counts[instance.master] for instance in cut.ring_instances(verilog, name).values())
        assert len(result.devices) == expected, name
    for first, second in itertools.combinations(names, 2):
        assert not cuts[first].nets & cuts[second].nets, (first, second)
        assert not {device.name for device in cuts[first].devices} & {device.name for device in cuts[second].devices}


def test_every_ring_keeps_some_coupling_inside(macro):
    flat, verilog, counts = macro
    for ring in rings.RINGS:
        result = cut.cut(flat, verilog, ring.name, counts)
        assert result.capacitors, ring.name
        assert result.moved_ff >= 0


def test_missing_label_fails(macro, tmp_path):
    flat, verilog, counts = macro
    text = EXTRACTION.read_text()
    unnamed = re.sub(r"(?<![\w/])str_ref_y3(?![\w/#])", "str_ref_stage3/Y", text)
    assert unnamed != text
    with pytest.raises(cut.CutError, match="str_ref_y3"):
        cut.cut(cut.read_flat(unnamed), verilog, "str_ref", counts)
    (tmp_path / "unnamed.spice").write_text(unnamed)
    result = bench(tmp_path / "run", "--corner", "tt", "--rings", "str_ref", "--extraction", str(tmp_path / "unnamed.spice"))
    assert isinstance(result, str) and "str_ref_y3" in result


def test_missing_instance_name_fails(macro):
    flat, verilog, counts = macro
    text = EXTRACTION.read_text()
    numbered = text.replace("str_ref_stage2/", "ovt_celem2ib_r_ref_2/")
    assert numbered != text
    with pytest.raises(cut.CutError, match="ovt_celem2ib_r_ref_2"):
        cut.cut(cut.read_flat(numbered), verilog, "str_ref", counts)


# simulations

def test_healthy_rings_run_at_ss(runs):
    figures = runs["ss"]
    assert isinstance(figures, dict), figures
    for ring in ("str_ref", "str_lowvar", "kit_ring"):
        assert figures[f"{ring}_cycles"] >= 3 and holds(f"rings_{ring}_cycles", figures[f"{ring}_cycles"])
    for ring in ("str_ref", "str_lowvar"):
        assert figures[f"{ring}_tokens"] == 3 and holds(f"rings_{ring}_tokens", figures[f"{ring}_tokens"])
    for name in ("kit_dlygate_delay_ns", "kit_chain_delay_ns"):
        assert 0 < figures[name] < 5


def test_kit_ring_period_at_its_step_within_half_a_percent_of_2ps(runs):
    coarse, fine = runs["tt"], runs["tt_2ps"]
    assert next(ring for ring in rings.RINGS if ring.name == "kit_ring").step_ps == 10
    assert isinstance(coarse, dict) and isinstance(fine, dict), (coarse, fine)
    assert abs(coarse["kit_ring_period_ns"] / fine["kit_ring_period_ns"] - 1) < 0.005


def test_str_without_junction_inverters_stops(runs):
    figures = runs["no_junctions"]
    assert figures["str_ref_cycles"] == 0
    assert not holds("rings_str_ref_cycles", figures["str_ref_cycles"])


@pytest.mark.xfail(strict=True, reason="the token rule takes each junction's inversion from the design, "
                                       "so a ring drawn without its inverters still reads 3 after reset")
def test_str_without_junction_inverters_fails_tokens(runs):
    figures = runs["no_junctions"]
    assert not holds("rings_str_ref_tokens", figures["str_ref_tokens"])


# second calculations

LIBERTY_TOLERANCE = 0.2


def test_kit_ring_period_against_kit_liberty(runs):
    """The kit Liberty is at tt, 25 C, so the ring is run there too."""
    figures = runs["tt25"]
    assert isinstance(figures, dict), figures
    liberty = liberty_ring.KitLiberty()
    loads = liberty_ring.net_loads((RUNS / "tt25" / "kit_ring.cut.spice").read_text(),
                                   liberty_ring.KIT_RING_SINKS, liberty)
    predicted = liberty_ring.ring_period(liberty_ring.KIT_RING, {net: load.total_ff for net, load in loads.items()},
                                         liberty).period_ns
    simulated = figures["kit_ring_period_ns"]
    assert abs(simulated / predicted - 1) < LIBERTY_TOLERANCE
    for wrong in (2 * simulated, simulated / 2):
        assert abs(wrong / predicted - 1) >= LIBERTY_TOLERANCE


def ngspice_measures(folder, circuit, ring, commands):
    """A second ngspice run of a bench circuit, in a folder of its own."""
    own = folder.parent / f"{folder.name}_second_{Path(circuit).stem}_{len(commands)}"
    own.mkdir(exist_ok=True)
    (own / ".spiceinit").write_text((folder / ".spiceinit").read_text())
    session = Session(own, str(folder / circuit))
    try:
        step = ring.step_ps * 1e-12
        session.run([f"tran {step:.6g} {ring.stop_ns * 1e-9 + step / 2:.9g} 0 {step:.6g}"])
        return session.run(commands)
    finally:
        session.close()


def value(lines, name):
    found = [float(match[1]) for match in (re.match(rf"^{name}\s*=\s*(\S+)", line.strip()) for line in lines) if match]
    assert len(found) == 1, (name, lines)
    return found[0]


def test_ring_figures_against_ngspice_measures(runs):
    """ngspice's own measures in a second run of the same circuit: one steady period by
    trig and targ, and the supply charge over three periods by integ."""
    figures = runs["tt"]
    assert isinstance(figures, dict), figures
    folder = RUNS / "tt"
    ring = next(ring for ring in rings.RINGS if ring.name == "kit_ring")
    lines = ngspice_measures(folder, "kit_ring.cir", ring, [
        "meas tran onep trig v(kit_ring_out) val=0.9 rise=10 targ v(kit_ring_out) val=0.9 rise=11",
        "meas tran from10 when v(kit_ring_out)=0.9 rise=10",
        "meas tran to13 when v(kit_ring_out)=0.9 rise=13",
    ])
    start, stop = value(lines, "from10"), value(lines, "to13")
    charge = ngspice_measures(folder, "kit_ring.cir", ring, [
        f"meas tran charge integ i(vpwr) from={start:.6e} to={stop:.6e}"])
    assert figures["kit_ring_period_ns"] * 1e-9 == pytest.approx(value(lines, "onep"), rel=0.005)
    assert figures["kit_ring_period_ns"] * 1e-9 == pytest.approx((stop - start) / 3, rel=0.005)
    energy = -rings.corner_of("tt")["vdd"] * value(charge, "charge") / 3
    assert figures["kit_ring_energy_fj"] * 1e-15 == pytest.approx(energy, rel=0.02)


def test_chain_delay_against_ngspice_measures(runs):
    figures = runs["tt"]
    assert isinstance(figures, dict), figures
    ring = next(ring for ring in rings.RINGS if ring.name == "kit_chain")
    lines = ngspice_measures(RUNS / "tt", "kit_chain.cir", ring, [
        "meas tran rise trig v(kit_chain_in) val=0.9 rise=1 targ v(kit_chain_out) val=0.9 rise=1",
        "meas tran fall trig v(kit_chain_in) val=0.9 fall=1 targ v(kit_chain_out) val=0.9 fall=1",
    ])
    delay = (value(lines, "rise") + value(lines, "fall")) / 2
    assert figures["kit_chain_delay_ns"] * 1e-9 == pytest.approx(delay, rel=0.005)
