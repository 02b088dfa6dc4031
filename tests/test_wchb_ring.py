import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "study" / "sizing"))

import wchb_ring  # noqa: E402
from wchb_ring import (CORNERS, MISMATCH, SEEDS, STAGES, MeasureError, Run, Subject,  # noqa: E402
                       read_raw, ring_figures, summary)

VDD = wchb_ring.VDD
STEP = 1e-12


def square(time, period, delay, high=0.5):
    """A rail that is high for the given share of each period, from the given delay on."""
    phase = np.mod(time - delay, period) / period
    return np.where((time >= delay) & (phase < high), VDD, 0.0)


def ring(period=10e-9, cycles=20, both_high_at=None, stuck=None, supply_amps=-1e-4):
    """Waves of an ideal ring whose stage 0 L_E falls once a period, each rail of each stage
    high for a quarter of two periods, the true and false rails half a round trip apart."""
    time = np.arange(0, cycles * period, STEP)
    waves = {}
    for k in range(STAGES):
        delay = k * period / 4
        waves[f"v(t{k})"] = square(time, 2 * period, delay, 0.25)
        waves[f"v(f{k})"] = square(time, 2 * period, delay + period, 0.25)
        waves[f"v(e{k})"] = VDD - square(time, period, delay + period / 8, 0.5)
    if stuck is not None:
        waves[stuck] = np.zeros_like(time)
    if both_high_at is not None:
        k, when = both_high_at
        index = np.searchsorted(time, when)
        waves[f"v(t{k})"][index] = waves[f"v(f{k})"][index] = VDD
    waves["i(vdd)"] = np.full_like(time, supply_amps)
    return time, waves


# figures of one run

def test_period_and_energy_where_a_hand_calculation_puts_them():
    figures = ring_figures(*ring(period=10e-9))
    assert figures["period_ns"] == pytest.approx(10.0, abs=2e-3)
    assert figures["round_trip_true_ns"] == pytest.approx(20.0, abs=2e-3)
    assert figures["round_trip_false_ns"] == pytest.approx(20.0, abs=2e-3)
    # 0.1 mA from 1.8 V over one 10 ns cycle, shared by eight stages: 225 fJ
    assert figures["energy_fj"] == pytest.approx(1.8 * 1e-4 * 10e-9 / 8 * 1e15, rel=1e-3)


def test_both_rails_high_fails():
    with pytest.raises(MeasureError, match="R_T and R_F of stage 5 both high"):
        ring_figures(*ring(both_high_at=(5, 33e-9)))


def test_stuck_rail_fails():
    with pytest.raises(MeasureError, match="R_F of stage 2 rose 0 and fell 0 times"):
        ring_figures(*ring(stuck="v(f2)"))


def test_too_few_edges_fail():
    needed = wchb_ring.SKIP + 2 * wchb_ring.ROUNDS + 2
    with pytest.raises(MeasureError, match=f"edges of L_E at stage 0, {needed} needed"):
        ring_figures(*ring(cycles=needed - 2))


@pytest.mark.parametrize("swings, fails", [(wchb_ring.MIN_SWINGS - 1, True),
                                           (wchb_ring.MIN_SWINGS, False)])
def test_swings_just_under_the_limit_fail(monkeypatch, swings, fails):
    monkeypatch.setattr(wchb_ring, "full_swings", lambda *args: (swings, swings))
    if fails:
        with pytest.raises(MeasureError, match="rose"):
            ring_figures(*ring())
    else:
        assert ring_figures(*ring())["period_ns"] == pytest.approx(10.0, abs=2e-3)


# raw files

def write_raw(path, names, values, points=None):
    header = "".join(f"\t{i}\t{name}\tvoltage\n" for i, name in enumerate(names))
    rows = len(values) // len(names) if points is None else points
    text = f"Title: test\nNo. Variables: {len(names)}\nNo. Points: {rows}\nVariables:\n{header}Binary:\n"
    path.write_bytes(text.encode() + np.asarray(values, dtype="<f8").tobytes())


def test_raw_file_is_read_by_name(tmp_path):
    path = tmp_path / "run.raw"
    write_raw(path, ["time", "v(e0)", "i(vdd)"], [0, 1.8, -1, 1e-9, 0.0, -2])
    time, waves = read_raw(path)
    assert list(time) == [0, 1e-9]
    assert list(waves["v(e0)"]) == [1.8, 0.0] and list(waves["i(vdd)"]) == [-1, -2]


def test_short_raw_file_fails(tmp_path):
    path = tmp_path / "run.raw"
    write_raw(path, ["time", "v(e0)"], [0, 1.8, 1e-9], points=2)
    with pytest.raises(MeasureError, match="holds 3 values, expected 4"):
        read_raw(path)


def test_raw_file_without_data_fails(tmp_path):
    path = tmp_path / "run.raw"
    path.write_text("Title: test\nNo. Points: 2\n")
    with pytest.raises(ValueError):
        read_raw(path)


# spread and mismatch over runs

SUBJECT = Subject("test", Path("test.spice"), "cell", "cell", "as in the netlist")


def runs_with(corners, seeded, repeat):
    runs = [Run(SUBJECT, corner, None, 20e-12, 1e-6) for corner in CORNERS]
    for run, period in zip(runs, corners):
        run.status, run.figures = "ok", {"period_ns": period}
    for seed, period in zip(SEEDS, seeded):
        run = Run(SUBJECT, MISMATCH, seed, 20e-12, 1e-6)
        run.status, run.figures = "ok", {"period_ns": period}
        runs.append(run)
    run = Run(SUBJECT, MISMATCH, SEEDS[0], 20e-12, 1e-6, "_repeat")
    run.status, run.figures = "ok", {"period_ns": repeat}
    return runs + [run]


SEEDED = [20.0 + 0.1 * k for k in range(len(SEEDS))]


@pytest.mark.parametrize("corners", [[20.0, 23.0, 18.0, 21.0, 19.0],
                                     [20.0, 18.0, 23.0, 19.0, 21.0]])
def test_spread_takes_the_greatest_and_least_in_either_order(corners):
    _, spread, _, _ = summary(SUBJECT, runs_with(corners, SEEDED, SEEDED[0]))
    assert spread == pytest.approx((23.0 - 18.0) / 20.0 * 100)


def test_mismatch_where_a_hand_calculation_puts_it():
    _, _, mismatch, _ = summary(SUBJECT, runs_with([20.0] * 5, SEEDED, SEEDED[0]))
    # periods 20.0 to 21.1 in steps of 0.1: mean 20.55, sample sigma 0.1 * sqrt(13)
    assert float(mismatch) == pytest.approx(0.1 * np.sqrt(13) / 20.55 * 100, abs=0.005)


def test_repeat_that_differs_fails():
    _, _, mismatch, _ = summary(SUBJECT, runs_with([20.0] * 5, SEEDED, SEEDED[0] + 1e-6))
    assert mismatch == "not repeatable"


def test_equal_seeds_read_as_mismatch_off():
    seeded = [20.0] * len(SEEDS)
    _, _, mismatch, _ = summary(SUBJECT, runs_with([20.0] * 5, seeded, 20.0))
    assert mismatch == "mismatch off"


def test_failed_run_leaves_no_figure():
    runs = runs_with([20.0] * 5, SEEDED, SEEDED[0])
    runs[1].status = "failed: 3 falling edges of L_E at stage 0, 13 needed"
    runs[7].status = "ngspice failed (1): error"
    values, spread, mismatch, _ = summary(SUBJECT, runs)
    assert values[1] is None and spread is None and mismatch == "failed"


def test_missing_seed_fails():
    runs = [run for run in runs_with([20.0] * 5, SEEDED, SEEDED[0]) if run.seed != 12]
    assert summary(SUBJECT, runs)[2] == "failed"
