"""Known answers for the pause bench's measurements."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pause  # noqa: E402
from benchcommon import BenchError  # noqa: E402

PERIOD = pause.PERIOD


def test_paused_edges_hold_each_pause_once():
    starts = pause.paused_edges(PERIOD, (20e-9, 100e-9), 4, 3)
    steps = np.diff(starts)
    assert starts.size == 4 + 3 + 3
    assert steps == pytest.approx([PERIOD] * 3 + [PERIOD + 20e-9] + [PERIOD] * 2 + [PERIOD + 100e-9] + [PERIOD] * 2)


@pytest.mark.parametrize("pauses, before", [((0.0,), 4), ((-1e-9,), 4), ((20e-9,), 1)])
def test_paused_edges_bad_input_fails(pauses, before):
    with pytest.raises(BenchError):
        pause.paused_edges(PERIOD, pauses, before, 4)


def test_paused_clock_holds_the_input_low_through_the_pause():
    starts = pause.paused_edges(PERIOD, (20e-9,), 3, 3)
    lines = pause.paused_clock(starts, PERIOD)
    points = [tuple(map(float, line[2:].split())) for line in lines[1:lines.index("+ )")]]
    times = np.array([point[0] for point in points])
    levels = np.array([point[1] for point in points])
    gap = (times > starts[2] + PERIOD / 2 + 30e-12) & (times < starts[3])
    assert not gap.any()
    assert levels[np.searchsorted(times, starts[2] + PERIOD / 2 + 30e-12)] == pause.loop.CLOCK_LOW
    assert np.count_nonzero(levels == pause.loop.CLOCK_HIGH) == 2 * starts.size


def test_split_segments_known_answer():
    rises = np.concatenate([np.arange(5) * PERIOD, 5e-9 + np.arange(4) * PERIOD, 30e-9 + np.arange(3) * PERIOD])
    pieces = pause.split_segments(rises, PERIOD, 3)
    assert [piece.size for piece in pieces] == [5, 4, 3]


@pytest.mark.parametrize("count", [2, 4])
def test_split_segments_wrong_count_fails(count):
    rises = np.concatenate([np.arange(5) * PERIOD, 5e-9 + np.arange(4) * PERIOD, 30e-9 + np.arange(3) * PERIOD])
    with pytest.raises(BenchError, match="runs between pauses"):
        pause.split_segments(rises, PERIOD, count)


def test_split_segments_garbled_fails():
    with pytest.raises(BenchError):
        pause.split_segments([0.0, np.nan, 2e-9], PERIOD, 1)


def limit_cycle(cycles, low=-0.1e-12, high=0.2e-12):
    """Six-cycle bang-bang pattern: three late decisions walking the error down, three early up."""
    errors = np.tile([high, 0.1e-12, 0.0, low, 0.0, 0.1e-12], cycles)
    late = np.tile([1, 1, 1, 0, 0, 0], cycles)
    return errors, late


def test_dither_band_known_answer():
    errors, late = limit_cycle(3)
    low, high = pause.dither_band(errors, late)
    assert low == pytest.approx(-0.1e-12) and high == pytest.approx(0.2e-12)


def test_dither_band_one_sided_fails():
    with pytest.raises(BenchError):
        pause.dither_band(np.full(12, 1e-12), np.ones(12, dtype=int))


def test_return_cycles_known_answer():
    errors = np.array([-3e-12, -1e-12, 0.3e-12, 0.1e-12, 0.0, -0.05e-12])
    assert pause.return_cycles(errors, -0.1e-12, 0.2e-12) == 3
    assert pause.return_cycles(errors[3:], -0.1e-12, 0.2e-12) == 0


def test_return_cycles_takes_the_last_excursion():
    errors = np.array([0.0, 0.5e-12, 0.0, 0.0, -0.4e-12, 0.0, 0.0])
    assert pause.return_cycles(errors, -0.1e-12, 0.2e-12) == 5
    assert pause.return_cycles(-errors, -0.1e-12, 0.2e-12) == 5


@pytest.mark.parametrize("errors, low, high", [
    ([0.0, 1e-12], -0.1e-12, 0.2e-12),
    ([0.0, np.nan, 0.0], -0.1e-12, 0.2e-12),
    ([], -0.1e-12, 0.2e-12),
    ([0.0, 0.0], 0.2e-12, -0.1e-12)])
def test_return_cycles_never_back_or_garbled_fails(errors, low, high):
    with pytest.raises(BenchError):
        pause.return_cycles(np.array(errors), low, high)


def pumped(after_slope=0.0):
    """vctrl steps up by 1 uV in each of two pulses, then drifts at `after_slope` V/s to 20 ns."""
    t = np.linspace(0, 20e-9, 20001)
    pulse = np.zeros_like(t)
    vctrl = np.full_like(t, 0.45)
    for start in (0.5e-9, 1.2e-9):
        on = (t >= start) & (t < start + 0.13e-9)
        pulse[on] = 0.7
        vctrl += np.clip((t - start) / 0.13e-9, 0, 1) * 1e-6
    end = 1.2e-9 + 0.13e-9
    vctrl += np.where(t > end, (t - end) * after_slope, 0.0)
    return t, vctrl, pulse


def test_charge_after_last_pulse_known_answer():
    t, vctrl, pulse = pumped(after_slope=100.0)
    figures = pause.charge_after_last_pulse(t, vctrl, pulse, 20e-9, 1e-12, 0.7)
    assert figures["pulse"] == pytest.approx(1e-18, rel=0.02)
    assert figures["after"] == pytest.approx(1e-12 * 100.0 * (20e-9 - 1.33e-9), rel=0.02)
    assert figures["pulse_end"] == pytest.approx(1.33e-9, abs=2e-12)


def test_charge_after_last_pulse_sign_follows_vctrl():
    t, vctrl, pulse = pumped(after_slope=-100.0)
    figures = pause.charge_after_last_pulse(t, vctrl, pulse, 20e-9, 1e-12, 0.7)
    assert figures["after"] < 0 < figures["pulse"]


def test_charge_after_last_pulse_without_pulse_fails():
    t, vctrl, pulse = pumped()
    with pytest.raises(BenchError, match="no pulse"):
        pause.charge_after_last_pulse(t, vctrl, np.zeros_like(pulse), 20e-9, 1e-12, 0.7)


def test_lock_point_reads_the_last_step_deck(tmp_path):
    state = "\n".join(f".ic v(xcore.xcp.{node})=0.{k + 1}" for k, node in enumerate(pause.loop.PUMP_NODES))
    (tmp_path / "step0.sp").write_text(f"* period step: whole transistor core at band 280, vctrl 0.440000\n{state}\n")
    (tmp_path / "step1.sp").write_text(f"* period step: whole transistor core at band 289, vctrl 0.451234\n{state}\n")
    band, vctrl, pump_state = pause.lock_point(tmp_path)
    assert (band, vctrl) == (289, pytest.approx(0.451234))
    assert pump_state["rep"] == pytest.approx(0.1) and len(pump_state) == len(pause.loop.PUMP_NODES)


def test_lock_point_missing_or_garbled_fails(tmp_path):
    with pytest.raises(BenchError, match="no step deck"):
        pause.lock_point(tmp_path)
    (tmp_path / "step0.sp").write_text("* period step: whole transistor core at band 289, vctrl 0.45\n")
    with pytest.raises(BenchError, match="initial voltage"):
        pause.lock_point(tmp_path)
    (tmp_path / "step0.sp").write_text("* held run\n")
    with pytest.raises(BenchError, match="title"):
        pause.lock_point(tmp_path)
