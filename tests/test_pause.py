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


# Synthetic vctrl around one pause: a ripple locked to tap0 while the line runs, a 250 uV sag
# once the last edges have left it, a steady drift through the pause, and the sag undone on return.
RUNNING = 8
GAP = 20e-9
RIPPLE = 50e-6
SAG = 250e-6


def paused_vctrl(slope):
    edges = np.arange(RUNNING) * PERIOD
    edges = np.concatenate([edges, edges[-1] + PERIOD + GAP + np.arange(RUNNING) * PERIOD])
    last_fall = edges[RUNNING - 1] + PERIOD / 2
    back = edges[RUNNING] - 0.1e-9
    t = np.arange(0.0, edges[-1] + PERIOD, 1e-12)
    running = (t < last_fall) | (t >= edges[RUNNING])
    vctrl = 0.45 + np.where(running, RIPPLE * np.cos(2 * np.pi * t / PERIOD), 0.0)
    vctrl -= SAG * np.clip((t - last_fall) / 1e-9, 0, 1) * (t < edges[RUNNING])
    vctrl += slope * (np.clip(t, last_fall, back) - last_fall)
    return t, vctrl, edges, last_fall, back


@pytest.mark.parametrize("slope", [1e3, -1e3, 2e3, 0.0])
def test_quiet_drift_gives_the_drift_not_the_ripple(slope):
    t, vctrl, _, last_fall, back = paused_vctrl(slope)
    start = last_fall + pause.QUIET_DELAY
    figures = pause.quiet_drift(t, vctrl, start, back, 0.8e-12)
    assert figures["drift"] == pytest.approx(slope * (back - start), rel=1e-4, abs=1e-9)
    assert figures["charge"] == pytest.approx(0.8e-12 * slope * (back - start), rel=1e-4, abs=1e-21)
    assert figures["current"] == pytest.approx(0.8e-12 * slope, rel=1e-4, abs=1e-15)
    assert figures["seconds"] == pytest.approx(back - start)
    assert figures["bend"] < 1e-9


def test_quiet_drift_catches_a_factor_and_a_sign():
    t, vctrl, _, last_fall, back = paused_vctrl(1e3)
    start = last_fall + pause.QUIET_DELAY
    up = pause.quiet_drift(t, vctrl, start, back, 0.8e-12)["charge"]
    down = pause.quiet_drift(t, 0.9 - vctrl, start, back, 0.8e-12)["charge"]
    double = pause.quiet_drift(t, vctrl, start, back, 1.6e-12)["charge"]
    assert up == pytest.approx(0.8e-12 * 1e3 * (back - start), rel=1e-4)
    assert down == pytest.approx(-up, rel=1e-4)
    assert double == pytest.approx(2 * up, rel=1e-4)


def test_quiet_drift_shows_a_window_that_is_not_quiet():
    t, vctrl, _, last_fall, back = paused_vctrl(0.0)
    assert pause.quiet_drift(t, vctrl, last_fall, back, 0.8e-12)["bend"] > 100e-6


def test_same_phase_change_known_answer():
    t, vctrl, edges, last_fall, back = paused_vctrl(1e3)
    level, change = pause.same_phase_change(t, vctrl, edges[RUNNING - 1], edges[RUNNING + 1])
    assert level == pytest.approx(0.45 + RIPPLE, abs=1e-9)
    assert change == pytest.approx(1e3 * (back - last_fall), abs=1e-9)
    _, flipped = pause.same_phase_change(t, 0.9 - vctrl, edges[RUNNING - 1], edges[RUNNING + 1])
    assert flipped == pytest.approx(-change, abs=1e-9)


def test_falling_to_rising_edge_would_read_the_ripple():
    t, vctrl, edges, last_fall, back = paused_vctrl(0.0)
    _, change = pause.same_phase_change(t, vctrl, last_fall, edges[RUNNING])
    assert abs(change) > RIPPLE


@pytest.mark.parametrize("start, stop", [(5e-9, 5e-9), (6e-9, 5e-9), (-1e-9, 5e-9), (5e-9, 1.0), (np.nan, 5e-9)])
def test_quiet_drift_bad_window_fails(start, stop):
    t, vctrl, *_ = paused_vctrl(1e3)
    with pytest.raises(BenchError):
        pause.quiet_drift(t, vctrl, start, stop, 0.8e-12)


def test_quiet_drift_window_without_points_fails():
    t = np.array([0.0, 1e-9, 2e-9])
    with pytest.raises(BenchError, match="fewer than two"):
        pause.quiet_drift(t, np.full(3, 0.45), 0.2e-9, 0.8e-9, 0.8e-12)


@pytest.mark.parametrize("garble", ["nan", "short", "backwards", "text", "empty"])
def test_vctrl_garbled_fails(garble):
    t, vctrl, edges, last_fall, back = paused_vctrl(1e3)
    if garble == "nan":
        vctrl[len(vctrl) // 2] = np.nan
    elif garble == "short":
        vctrl = vctrl[:-1]
    elif garble == "backwards":
        t = t[::-1].copy()
    elif garble == "text":
        vctrl = ["0.45"] * (len(t) - 1) + ["x"]
    else:
        t, vctrl = np.array([]), np.array([])
    with pytest.raises(BenchError):
        pause.quiet_drift(t, vctrl, last_fall + pause.QUIET_DELAY, back, 0.8e-12)
    with pytest.raises(BenchError):
        pause.same_phase_change(t, vctrl, edges[RUNNING - 1], edges[RUNNING + 1])


def pulses(starts, width=0.13e-9):
    t = np.linspace(0, 20e-9, 20001)
    pulse = np.zeros_like(t)
    for start in starts:
        pulse[(t >= start) & (t < start + width)] = 0.7
    return t, pulse


def test_last_pulse_end_known_answer():
    t, pulse = pulses([0.5e-9, 1.2e-9])
    assert pause.last_pulse_end(t, pulse, 1.17e-9, 20e-9, 0.7) == pytest.approx(1.33e-9, abs=2e-12)


@pytest.mark.parametrize("starts", [[0.5e-9], [0.5e-9, 1.2e-9, 9e-9], []])
def test_last_pulse_end_missing_or_extra_pulse_fails(starts):
    t, pulse = pulses(starts)
    with pytest.raises(BenchError, match="pulse"):
        pause.last_pulse_end(t, pulse, 1.17e-9, 20e-9, 0.7)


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
