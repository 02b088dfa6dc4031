import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "rings"))

import rings  # noqa: E402

VDD = 1.8
KIT_RING = next(ring for ring in rings.RINGS if ring.name == "kit_ring")
STR_REF = next(ring for ring in rings.RINGS if ring.name == "str_ref")


def wave(period, stop, first):
    time = numpy.linspace(0, stop, 20001)
    phase = numpy.mod(time - first, period) / period
    volts = numpy.where((time >= first) & (phase < 0.5), VDD, 0.0)
    return time, volts


def kit_ring_waves(period, stop, first):
    time, volts = wave(period, stop, first)
    return time, {"v(kit_ring_en)": numpy.full_like(time, VDD), "v(kit_ring_out)": volts,
                  "i(vpwr)": numpy.full_like(time, -1e-4)}


def test_run_with_eight_periods_after_start_is_measured():
    time, waves = kit_ring_waves(1e-9, 10.5e-9, 2.4e-9)
    figures = rings.ring_figures(KIT_RING, time, waves, VDD)
    assert figures["kit_ring_period_ns"] == pytest.approx(1.0, rel=1e-3)
    assert figures["kit_ring_energy_fj"] == pytest.approx(VDD * 1e-4 * 1e-9 * 1e15, rel=1e-3)


def test_run_just_short_of_eight_periods_fails():
    time, waves = kit_ring_waves(1e-9, 10.3e-9, 2.4e-9)
    with pytest.raises(rings.RingsError, match="7.9 periods"):
        rings.ring_figures(KIT_RING, time, waves, VDD)


def test_stopped_ring_gives_no_period_and_no_cycles():
    time = numpy.linspace(0, 30e-9, 3001)
    waves = {"v(kit_ring_en)": numpy.full_like(time, VDD), "v(kit_ring_out)": numpy.zeros_like(time),
             "i(vpwr)": numpy.zeros_like(time)}
    assert rings.ring_figures(KIT_RING, time, waves, VDD) == {"kit_ring_cycles": 0}


def test_str_tokens_come_from_the_last_sample():
    time = numpy.linspace(0, 80e-9, 801)
    waves = {f"v(xring.{stage})": numpy.zeros_like(time) for stage in STR_REF.stages}
    waves["v(xring.str_ref_y1)"] = numpy.where(time < 80e-9, 0.0, VDD)
    waves |= {"v(str_ref_reset_b)": numpy.full_like(time, VDD), "v(str_ref_out)": numpy.zeros_like(time),
              "i(vpwr)": numpy.zeros_like(time)}
    figures = rings.ring_figures(STR_REF, time, waves, VDD)
    assert figures == {"str_ref_cycles": 0, "str_ref_tokens": 3}


def test_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "kit_ring.data"
    path.write_text("0 0 0 0 0 0\n1e-12 0 1e-12 0 1e-12 0\n")
    assert rings.read_waves(path, KIT_RING)[0].size == 2
    path.write_text("0 0 0 0\n")
    with pytest.raises(rings.RingsError, match="columns"):
        rings.read_waves(path, KIT_RING)
    path.write_text("0 0 0 0 0 x\n")
    with pytest.raises(rings.RingsError):
        rings.read_waves(path, KIT_RING)


def test_falling_sample_times_fail(tmp_path):
    path = tmp_path / "kit_ring.data"
    path.write_text("0 0 0 0 0 0\n2e-12 0 2e-12 0 2e-12 0\n1e-12 0 1e-12 0 1e-12 0\n")
    with pytest.raises(rings.RingsError, match="fall"):
        rings.read_waves(path, KIT_RING)


def test_repeated_sample_time_keeps_the_first(tmp_path):
    path = tmp_path / "kit_ring.data"
    path.write_text("0 0 0 0 0 0\n1e-12 1 1e-12 1 1e-12 1\n1e-12 2 1e-12 2 1e-12 2\n")
    time, waves = rings.read_waves(path, KIT_RING)
    assert list(time) == [0, 1e-12] and list(waves["v(kit_ring_out)"]) == [0, 1]


def test_model_section_is_written_out(tmp_path):
    library = tmp_path / "models.lib"
    (tmp_path / "inner.lib").write_text(".lib deep\n.param depth=2\n.endl deep\n")
    library.write_text("* models\n.lib tt\n.param depth=1\n.include 'fet.spice'\n.lib inner.lib deep\n.endl tt\n"
                       ".lib ss\n.param depth=9\n.endl ss\n")
    lines = rings.library_section(library, "tt")
    assert lines == [".param depth=1", f'.include "{tmp_path / "fet.spice"}"', ".param depth=2"]
    with pytest.raises(rings.RingsError, match="no section ff"):
        rings.library_section(library, "ff")


@pytest.mark.parametrize("arguments, message", [
    (["--rings", "nokit_ring"], "no ring nokit_ring"),
    (["--corner", "nokit"], "no corner nokit"),
    (["--extraction", "missing.spice"], "no extraction"),
])
def test_bad_command_line_fails(tmp_path, capsys, arguments, message):
    base = ["--corner", "tt", "--dir", str(tmp_path)]
    assert rings.main(base + arguments) == 1
    assert message in capsys.readouterr().err
