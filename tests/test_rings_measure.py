import sys
import tomllib
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "rings"))

import measure  # noqa: E402

VDD = 1.8
LIMITS = {row["name"]: row for row in
          tomllib.loads((ROOT / "signoff" / "ovtempo.limits.toml").read_text())["spec"]}
INVERTED = (0, 2, 4)


def holds(row, value):
    limits = LIMITS[row]
    return limits.get("min", -numpy.inf) <= value <= limits.get("max", numpy.inf)


def square(period, cycles, lead=0.0, low=0.0, high=VDD, points=200):
    """A trapezoid wave of the given period, idle low for lead, then cycles periods."""
    time = numpy.linspace(0, lead + period * cycles, points * (cycles + 1) + 1)
    phase = numpy.mod(time - lead, period) / period
    shape = numpy.clip(numpy.minimum(phase, 1 - phase) * 10 - 2, 0, 1)
    shape[time < lead] = 0
    return time, low + (high - low) * shape


# period and cycles

def test_period_is_the_mean_of_the_last_three():
    time, volts = square(2e-9, 8)
    assert measure.period(time, volts, VDD) == pytest.approx(2e-9, rel=1e-6)
    stretched = numpy.where(time > 6e-9, 6e-9 + (time - 6e-9) * 1.5, time)
    assert measure.period(stretched, volts, VDD) == pytest.approx(3e-9, rel=1e-6)


def test_period_needs_four_edges():
    time, volts = square(2e-9, 3)
    assert measure.period(time, volts, VDD) is None
    time, volts = square(2e-9, 4)
    assert measure.period(time, volts, VDD) == pytest.approx(2e-9, rel=1e-6)


def test_cycles_count_the_second_half_only():
    time, volts = square(1e-9, 12, lead=12e-9)
    assert measure.cycles(time, volts, VDD) == 12
    time, volts = square(1e-9, 6, lead=18e-9)
    assert measure.cycles(time, volts, VDD) == 6


@pytest.mark.parametrize("count, passes", [(3, True), (2, False)])
def test_cycles_row_at_its_limit(count, passes):
    time, volts = square(1e-9, count, lead=count * 1e-9 + 0.1e-9)
    value = measure.cycles(time, volts, VDD)
    assert value == count
    assert holds("rings_str_ref_cycles", value) is passes


def test_half_swing_is_no_cycle():
    time, volts = square(1e-9, 10, low=0.3 * VDD, high=0.8 * VDD)
    assert measure.cycles(time, volts, VDD) == 0
    time, volts = square(1e-9, 10, low=0.05 * VDD, high=0.89 * VDD)
    assert measure.cycles(time, volts, VDD) == 0


def test_cycles_take_the_fewer_of_rises_and_falls():
    time = numpy.arange(8, dtype=float)
    low, middle, high = 0.0, VDD / 2, VDD
    more_rises = numpy.array([middle] * 4 + [low, high, low, high])
    more_falls = numpy.array([middle] * 4 + [high, low, high, low])
    assert measure.full_swings(time, more_rises, VDD, 3.5) == (2, 1)
    assert measure.full_swings(time, more_falls, VDD, 3.5) == (1, 2)
    assert measure.cycles(time, more_rises, VDD) == 1
    assert measure.cycles(time, more_falls, VDD) == 1


# energy

def test_energy_of_a_steady_current():
    time, volts = square(1e-9, 8)
    current = numpy.full_like(time, -1e-3)
    energy = measure.energy_per_cycle(time, volts, current, VDD)
    assert energy == pytest.approx(1.8e-12, rel=1e-6)


def test_energy_reads_the_last_three_periods():
    time, volts = square(1e-9, 8)
    current = numpy.where(time < 4.2e-9, -5e-3, -1e-3)
    assert measure.energy_per_cycle(time, volts, current, VDD) == pytest.approx(1.8e-12, rel=1e-6)


def test_charge_window_outside_the_run_fails():
    time = numpy.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.charge(time, numpy.ones_like(time), 0, 2e-9)


# delay

def test_delay_takes_the_first_output_edge_after_the_input():
    time = numpy.linspace(0, 10e-9, 1001)
    source = numpy.where(time >= 2e-9, VDD, 0.0)
    sink = numpy.where((time >= 1e-9) & (time < 1.5e-9) | (time >= 3e-9), VDD, 0.0)
    assert measure.delay(time, source, sink, VDD, rising_source=True) == pytest.approx(1e-9, abs=2e-11)
    sink = numpy.where(time >= 2.5e-9, 0.0, VDD)
    assert measure.delay(time, source, sink, VDD, rising_source=True) == pytest.approx(0.5e-9, abs=2e-11)


def test_delay_without_an_output_edge_fails():
    time = numpy.linspace(0, 10e-9, 101)
    source = numpy.where(time >= 2e-9, VDD, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.delay(time, source, numpy.zeros_like(time), VDD, rising_source=True)


# tokens

def levels(bits):
    return [VDD * bit for bit in bits]


def test_reset_str_holds_three_tokens():
    tokens = measure.str_tokens(levels([0] * 6), INVERTED, VDD)
    assert tokens == 3 and holds("rings_str_ref_tokens", tokens)


def test_firing_keeps_three_tokens():
    assert measure.str_tokens(levels([1, 0, 0, 0, 0, 0]), INVERTED, VDD) == 3
    assert measure.str_tokens(levels([0, 1, 0, 0, 0, 0]), INVERTED, VDD) == 3


@pytest.mark.parametrize("bits, tokens", [
    ([0, 1, 1, 0, 0, 0], 1),
    ([0, 0, 0, 1, 1, 0], 1),
    ([1, 1, 0, 0, 0, 0], 5),
    ([0, 0, 0, 0, 1, 1], 5),
])
def test_one_or_five_tokens_fail_the_row(bits, tokens):
    value = measure.str_tokens(levels(bits), INVERTED, VDD)
    assert value == tokens
    assert not holds("rings_str_ref_tokens", value)
    assert not holds("rings_str_lowvar_tokens", value)


def test_token_count_reads_vdd_half():
    assert measure.str_tokens([0.91, 0, 0, 0, 0, 0], INVERTED, VDD) == 3
    assert measure.str_tokens([0.89, 0, 0, 0, 0, 0], INVERTED, VDD) == 3
    assert measure.str_tokens([0.91, 0, 0, 0, 0, 0], (), VDD) == 2
    assert measure.str_tokens([0.89, 0, 0, 0, 0, 0], (), VDD) == 0


def test_bad_ring_description_fails():
    with pytest.raises(measure.MeasureError):
        measure.str_tokens(levels([0, 0]), (), VDD)
    with pytest.raises(measure.MeasureError):
        measure.str_tokens(levels([0] * 6), (0, 6), VDD)


def test_garbled_waveform_fails():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1, 1], [0, 1, 0], 0.5, True)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1], [0, 1, 0], 0.5, True)
