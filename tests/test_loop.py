"""Known answers for the loop bench's own measurements."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402

PERIOD = loop.PERIOD


def test_band_lines_thermometer():
    coarse, fine = loop.band_lines(16 * 5 + 3)
    assert coarse == [1] * 5 + [0] * 26
    assert fine == [1, 1, 1] + [0] * 12
    units = [coarse.count(1) + fine[i] if i < 15 else coarse.count(1) for i in range(16)]
    assert sum(units) == 83


def test_band_lines_carry_moves_one_unit_per_stage():
    before = loop.band_lines(255)
    after = loop.band_lines(256)
    stage_before = [before[0].count(1) + (before[1][i] if i < 15 else 0) for i in range(16)]
    stage_after = [after[0].count(1) + (after[1][i] if i < 15 else 0) for i in range(16)]
    assert [b - a for a, b in zip(stage_before, stage_after)] == [0] * 15 + [1]


@pytest.mark.parametrize("band", [-1, 512])
def test_band_lines_out_of_range(band):
    with pytest.raises(loop.BenchError):
        loop.band_lines(band)


def taps(delay, cycles=10, vdd=0.7, step=1e-12):
    """17 clocks with 10 ps linear edges, tap k delayed by k/16 of `delay` from tap 0."""
    t = np.arange(0, cycles * PERIOD, step)
    names = ["v(xcore.tap0)"] + [f"v(tap{k})" for k in range(1, 17)]
    edge = 10e-12
    waves = {}
    for k, name in enumerate(names):
        x = (t - 100e-12 - delay * k / 16) % PERIOD
        rising = np.clip(x / edge, 0, 1)
        falling = np.clip(1 - (x - PERIOD / 2) / edge, 0, 1)
        waves[name] = vdd * np.where(x < PERIOD / 2, rising, falling)
    return t, waves


@pytest.mark.parametrize("delay", [400e-12, 1100e-12, 1400e-12])
def test_chained_delay_known_answer(delay):
    t, v = taps(delay)
    assert loop.chained_delay(t, v, 0.7, 2) == pytest.approx(delay, abs=2e-12)


def test_chained_delay_dead_tap_fails():
    t, v = taps(700e-12)
    v["v(tap9)"] = np.zeros_like(t)
    with pytest.raises(loop.BenchError):
        loop.chained_delay(t, v, 0.7, 2)


def test_judge_limit_cycle_and_sign():
    late = np.array([1, 1, 0, 0] * 16)
    err = np.where(late == 1, 0.3e-12, 0.1e-12)
    within, both, figures, _ = loop.judge(err, late)
    assert within and both
    assert figures["mean"] == pytest.approx(0.2e-12)
    assert figures["peak_to_peak"] == pytest.approx(0.2e-12)
    within, both, figures, _ = loop.judge(-err, 1 - late)
    assert figures["mean"] == pytest.approx(-0.2e-12)


def test_judge_one_sided_is_no_lock():
    err = np.full(64, 1e-12)
    within, both, figures, why = loop.judge(err, np.ones(64, dtype=int))
    assert within and not both and figures is None and why


def test_judge_outside_10ps_and_too_short():
    late = np.array([1, 0] * 32)
    err = np.where(late == 1, 12e-12, -1e-12)
    within, both, _, _ = loop.judge(err, late)
    assert not within and both
    with pytest.raises(loop.BenchError):
        loop.judge(err[:10], late[:10])
