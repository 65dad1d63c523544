import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import dllmeas  # noqa: E402
from dllmeas import MeasurementError  # noqa: E402

CASES = ROOT / "tests" / "cases"
PS = 1e-12

# The clock of tests/cases/wrdata_rc.sp
VDD = 0.7
TAU = 100 * PS
RAMPS = [(100 * PS, 20 * PS, 1.0), (500 * PS, 40 * PS, -1.0), (1100 * PS, 20 * PS, 1.0)]


def rc_output(t):
    """Exact RC response to the piecewise-linear pulse, as a sum of ramp responses."""
    def ramp(s):
        return s - TAU * (1 - math.exp(-s / TAU)) if s > 0 else 0.0
    return sum(sign * VDD / width * (ramp(t - start) - ramp(t - start - width))
               for start, width, sign in RAMPS)


def solve(function, level, low, high):
    f_low = function(low) - level
    for _ in range(200):
        middle = 0.5 * (low + high)
        if (function(middle) - level > 0) == (f_low > 0):
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


@pytest.fixture(scope="module")
def rc():
    return dllmeas.read_wrdata(CASES / "wrdata_rc.txt")


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


# Waveform file

def test_read_ngspice_output(rc):
    time, columns = rc
    assert list(columns) == ["v(in)", "v(out)"]
    assert time.size == columns["v(in)"].size == columns["v(out)"].size == 286
    assert time[0] == 0 and time[-1] == pytest.approx(1.3e-9, abs=1e-18)
    assert columns["v(in)"].max() == pytest.approx(VDD)
    assert columns["v(out)"][-1] == pytest.approx(rc_output(time[-1]), abs=1e-4)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n\n", "empty"),
    (" time v(a) v(b)\n 0 0.1 0.2\n 1e-12 0.3\n", "line 3: 2 values"),
    (" time v(a)\n 0 0.1\n 1e-12 0.3x\n", "'0.3x' is not a number"),
    (" time v(a)\n 0 0.1\n 1e-12 nan\n", "NaN"),
    (" 0 0.1\n 1e-12 0.3\n", "vector names"),
    (" time v(a) time v(b)\n 0 0.1 0 0.2\n", "wr_singlescale"),
    (" time v(a)\n", "no data rows"),
    (" time v(a)\n 0 0.1\n 2e-12 0.2\n 1e-12 0.3\n", "goes backwards"),
])
def test_read_garbled(tmp_path, text, message):
    with pytest.raises(MeasurementError, match=message):
        dllmeas.read_wrdata(write(tmp_path, text))


def test_read_missing(tmp_path):
    with pytest.raises(FileNotFoundError, match="does not exist"):
        dllmeas.read_wrdata(tmp_path / "absent.txt")


# Crossings

def test_crossings_of_input_ramps(rc):
    time, columns = rc
    rises = dllmeas.crossings(time, columns["v(in)"], 0.35, "rise")
    falls = dllmeas.crossings(time, columns["v(in)"], 0.35, "fall")
    np.testing.assert_allclose(rises, [110 * PS, 1110 * PS], atol=1e-4 * PS)
    np.testing.assert_allclose(falls, [520 * PS], atol=1e-4 * PS)


def test_crossings_of_rc_output(rc):
    time, columns = rc
    rise = solve(rc_output, 0.35, 100 * PS, 400 * PS)
    fall = solve(rc_output, 0.35, 500 * PS, 900 * PS)
    assert rise == pytest.approx(179.48 * PS, abs=0.5 * PS)
    np.testing.assert_allclose(dllmeas.crossings(time, columns["v(out)"], 0.35, "rise")[0], rise, atol=0.05 * PS)
    np.testing.assert_allclose(dllmeas.crossings(time, columns["v(out)"], 0.35, "fall"), [fall], atol=0.05 * PS)


def test_crossings_interpolate_and_alternate():
    time = np.arange(6.0)
    values = np.array([0.0, 1.0, 0.5, 0.5, 0.0, 1.0])
    np.testing.assert_allclose(dllmeas.crossings(time, values, 0.25, "rise"), [0.25, 4.25])
    np.testing.assert_allclose(dllmeas.crossings(time, values, 0.25, "fall"), [3.5])
    # a sample sitting on the level counts as above it
    np.testing.assert_allclose(dllmeas.crossings(time, values, 0.5, "rise"), [0.5, 4.5])
    np.testing.assert_allclose(dllmeas.crossings(time, values, 0.5, "fall"), [3.0])


@pytest.mark.parametrize("time, values, level, edge, message", [
    ([0, 1, 2], [0, 1, 0], 0.5, "up", "'rise' or 'fall'"),
    ([0, 1, 2], [0, 1], 0.5, "rise", "3 samples but values has 2"),
    ([0, 1, 2], [0, float("nan"), 0], 0.5, "rise", "NaN"),
    ([0, 2, 1], [0, 1, 0], 0.5, "rise", "backwards"),
    ([0], [0], 0.5, "rise", "at least 2"),
    ([0, 1, 2], [0, 1, 0], float("nan"), "rise", "level must be finite"),
    ([0, 1, 2], [0, "high", 0], 0.5, "rise", "not a number"),
])
def test_crossings_reject(time, values, level, edge, message):
    with pytest.raises(MeasurementError, match=message):
        dllmeas.crossings(time, values, level, edge)


# Edge times

def test_transition_times_of_input(rc):
    time, columns = rc
    rise, fall = dllmeas.transition_times(time, columns["v(in)"], VDD)
    np.testing.assert_allclose(rise, [12 * PS, 12 * PS], atol=1e-4 * PS)
    np.testing.assert_allclose(fall, [24 * PS], atol=1e-4 * PS)


def test_transition_times_of_rc_output(rc):
    time, columns = rc
    expected = (solve(rc_output, 0.8 * VDD, 100 * PS, 500 * PS)
                - solve(rc_output, 0.2 * VDD, 100 * PS, 500 * PS))
    assert expected == pytest.approx(TAU * math.log(4), rel=0.02)
    rise, _ = dllmeas.transition_times(time, columns["v(out)"], VDD)
    assert rise[0] == pytest.approx(expected, abs=0.05 * PS)


def test_transition_times_skip_partial_edges():
    # starts halfway up a rising edge and ends halfway down a falling one
    time = np.array([0, 10, 50, 60, 100]) * PS
    values = np.array([0.35, 0.7, 0.7, 0.35, 0.35])
    with pytest.raises(MeasurementError, match="no complete rising edge"):
        dllmeas.transition_times(time, values, VDD)
    time = np.array([0, 10, 20, 60, 70, 100, 110]) * PS
    values = np.array([0.35, 0.7, 0.7, 0.0, 0.0, 0.7, 0.35])
    rise, fall = dllmeas.transition_times(time, values, VDD)
    np.testing.assert_allclose(rise, [18 * PS])
    np.testing.assert_allclose(fall, [24 * PS])


def test_transition_times_reject_runt():
    time = np.array([0, 10, 20, 30, 40, 50, 60]) * PS
    values = np.array([0.0, 0.7, 0.7, 0.4, 0.7, 0.7, 0.0])
    with pytest.raises(MeasurementError, match="runt rising edge near t = 3.533"):
        dllmeas.transition_times(time, values, VDD)


@pytest.mark.parametrize("vdd, low, high, message", [
    (0.7, 0.8, 0.2, "low < high"),
    (0.0, 0.2, 0.8, "vdd must be positive"),
    (1.4, 0.2, 0.8, "no complete rising edge"),
])
def test_transition_times_reject(rc, vdd, low, high, message):
    time, columns = rc
    with pytest.raises(MeasurementError, match=message):
        dllmeas.transition_times(time, columns["v(in)"], vdd, low, high)


# Duty cycle

def test_duty_cycle_of_input(rc):
    time, columns = rc
    np.testing.assert_allclose(dllmeas.duty_cycle(time, columns["v(in)"], 0.35), [0.41], atol=1e-9)


def test_duty_cycle_of_square_wave():
    sample = np.arange(500)
    time = sample * PS
    values = np.where(sample % 100 < 25, VDD, 0.0)
    duty = dllmeas.duty_cycle(time, values, VDD / 2)
    assert duty.size == 3
    np.testing.assert_allclose(duty, 0.25, atol=1e-9)
    np.testing.assert_allclose(dllmeas.duty_cycle(time, VDD - values, VDD / 2), 0.75, atol=1e-9)


def test_duty_cycle_needs_a_period(rc):
    time, columns = rc
    with pytest.raises(MeasurementError, match="two rising crossings"):
        dllmeas.duty_cycle(time, columns["v(out)"], 0.6)


# Phase error

T = 666.7 * PS
OFFSETS = np.array([2.0, -3.0, 0.5, 1.0, -0.2, 4.0, 0.0, -1.0, 2.5]) * PS


def launches(count=10):
    return 7 * PS + T * np.arange(count) + 0.1 * PS * np.sin(np.arange(count))


def test_phase_error_sign_and_pairing():
    t0 = launches()
    # tap 16 of launch n lands near tap0 edge n + 1; the last one falls past the record
    t16 = t0[1:] + OFFSETS
    t16 = np.append(t16, t0[-1] + T)
    np.testing.assert_allclose(dllmeas.phase_error(t0, t16), OFFSETS, atol=1e-6 * PS)
    np.testing.assert_allclose(dllmeas.phase_error(t0, t16, period=T), OFFSETS, atol=1e-6 * PS)


def test_phase_error_with_edge_before_record():
    t0 = launches()
    t16 = np.concatenate([[t0[0] - 1.5 * PS], t0[1:] + OFFSETS])
    np.testing.assert_allclose(dllmeas.phase_error(t0, t16), np.concatenate([[-1.5 * PS], OFFSETS]),
                               atol=1e-6 * PS)


def test_phase_error_large_but_unambiguous():
    t0 = launches()
    t16 = t0[1:] + 0.4 * T
    np.testing.assert_allclose(dllmeas.phase_error(t0, t16), 0.4 * T, rtol=1e-9)
    np.testing.assert_allclose(dllmeas.phase_error(t0, t0[1:] - 0.4 * T), -0.4 * T, rtol=1e-9)


def test_phase_error_rejects_missing_and_extra_edges():
    t0 = launches()
    t16 = t0[1:] + OFFSETS
    with pytest.raises(MeasurementError, match="no tap16 edge pairs with the tap0 edge at t = 2.0"):
        dllmeas.phase_error(t0, np.delete(t16, 2))
    with pytest.raises(MeasurementError, match="two tap16 edges"):
        dllmeas.phase_error(t0, np.sort(np.append(t16, t16[4] + 20 * PS)))
    with pytest.raises(MeasurementError, match="tap0 edge missing"):
        dllmeas.phase_error(np.delete(t0, 5), t16)
    with pytest.raises(MeasurementError, match="ambiguous"):
        dllmeas.phase_error(t0, t0[1:] + 0.48 * T)
    with pytest.raises(MeasurementError, match="no tap16 edge lies within"):
        dllmeas.phase_error(t0, t0[-1] + 2 * T + OFFSETS[:1])


@pytest.mark.parametrize("t0, t16, message", [
    ([], [1e-9], "at least 1"),
    ([1e-9, 2e-9], [], "at least 1"),
    ([2e-9, 1e-9], [1.5e-9], "not strictly increasing"),
    ([1e-9], [1e-9], "two edges to estimate the period"),
    ([1e-9, 2e-9], [1e-9, float("nan")], "NaN"),
])
def test_phase_error_rejects_garbled(t0, t16, message):
    with pytest.raises(MeasurementError, match=message):
        dllmeas.phase_error(t0, t16)


# Limit cycles and dither

def test_limit_cycles_range():
    decisions = [1, 1, 1, 1, 0, 0, 1, 1, 0, 0, 1, 1, 0]
    assert dllmeas.limit_cycles(decisions) == (4, 12, 2)
    assert dllmeas.limit_cycles([1 - d for d in decisions]) == (4, 12, 2)
    assert dllmeas.limit_cycles([0, 0, 1, 0, 1, 1, 0, 1]) == (2, 7, 2)
    assert dllmeas.limit_cycles(np.array(decisions, dtype=bool)) == (4, 12, 2)


@pytest.mark.parametrize("decisions, message", [
    ([1, 1, 1], "every decision is late"),
    ([0, 0, 0], "every decision is early"),
    ([1, 1, 0, 0, 0], "no complete limit cycle"),
    ([1, 0, 2, 0], "0 \\(early\\) or 1 \\(late\\)"),
    ([], "non-empty"),
])
def test_limit_cycles_reject(decisions, message):
    with pytest.raises(MeasurementError, match=message):
        dllmeas.limit_cycles(decisions)


def test_dither_over_complete_cycles():
    errors = np.array([3.0, 2.0, 1.0, 0.5, -0.2, -0.4, 0.1, 0.3, -0.2, -0.4, 0.1, 0.3, -0.2, -0.4, 0.1]) * PS
    figures = dllmeas.dither(errors)
    assert (figures["start"], figures["stop"], figures["cycles"]) == (4, 12, 2)
    assert figures["mean"] == pytest.approx(-0.05 * PS, abs=1e-6 * PS)
    assert figures["peak_to_peak"] == pytest.approx(0.7 * PS, abs=1e-6 * PS)

    # decisions given apart from the errors, one cycle later
    decisions = [1, 1, 1, 1, 1, 0, 0, 1, 1, 0, 0, 1, 1, 0, 0]
    figures = dllmeas.dither(errors, decisions)
    assert (figures["start"], figures["stop"]) == (5, 13)
    assert figures["mean"] == pytest.approx(-0.05 * PS, abs=1e-6 * PS)


def test_dither_rejects():
    with pytest.raises(MeasurementError, match="every decision is late"):
        dllmeas.dither(np.array([1.0, 2.0, 0.5]) * PS)
    with pytest.raises(MeasurementError, match="3 decisions for 4 phase errors"):
        dllmeas.dither([1.0, -1.0, 1.0, -1.0], [1, 0, 1])


# Tap spacing

def ideal_taps(start=3 * PS, cycles=1):
    return start + T * np.arange(cycles)[:, None] + T / 16 * np.arange(17)


def test_spacing_error_ideal():
    error, rms = dllmeas.spacing_error(ideal_taps()[0])
    assert error.shape == (16,)
    np.testing.assert_allclose(error, 0, atol=1e-9 * PS)
    assert rms == pytest.approx(0, abs=1e-9 * PS)


def test_spacing_error_of_late_taps():
    edges = ideal_taps()[0]
    edges[5] += 1 * PS
    error, rms = dllmeas.spacing_error(edges)
    expected = np.zeros(16)
    expected[4], expected[5] = 1 * PS, -1 * PS
    np.testing.assert_allclose(error, expected, atol=1e-6 * PS)
    assert rms == pytest.approx(math.sqrt(2 / 16) * PS, rel=1e-6)

    edges = ideal_taps()[0]
    edges[16] += 1.6 * PS
    error, rms = dllmeas.spacing_error(edges)
    expected = np.full(16, -0.1 * PS)
    expected[15] = 1.5 * PS
    np.testing.assert_allclose(error, expected, atol=1e-6 * PS)
    assert rms == pytest.approx(math.sqrt(2.4 / 16) * PS, rel=1e-6)


def test_spacing_error_pooled_over_samples_and_cycles():
    edges = np.stack([ideal_taps(cycles=3)] * 2)
    edges[0, :, 5] += 1 * PS
    edges[1, 1, 9] -= 2 * PS
    error, rms = dllmeas.spacing_error(edges)
    assert error.shape == (2, 3, 16)
    # three cycles of +-1 ps and one of +-2 ps, out of 96 spacings
    assert rms == pytest.approx(math.sqrt((3 * 2 + 2 * 4) / 96) * PS, rel=1e-6)


@pytest.mark.parametrize("edges, message", [
    (np.arange(16.0), "17 taps"),
    (np.arange(17.0)[::-1], "out of order"),
    (np.append(np.arange(16.0), np.nan), "NaN"),
    ([[0.0] * 17, [0.0] * 16], "not a number"),
])
def test_spacing_error_rejects(edges, message):
    with pytest.raises(MeasurementError, match=message):
        dllmeas.spacing_error(edges)


def test_tap_edges_collects_launches():
    edges = ideal_taps(cycles=4)
    edges[:, 7] += 0.3 * PS
    rises = [edges[:, k] for k in range(17)]
    # tap 16 of a launch before the record, and a launch that leaves the record at tap 9
    rises[16] = np.append(edges[0, 0] - 0.2 * PS, rises[16])
    rises = [np.append(times, edges[-1, 0] + T) if k <= 9 else times for k, times in enumerate(rises)]
    collected = dllmeas.tap_edges(rises)
    np.testing.assert_allclose(collected, edges, atol=1e-9 * PS)


def test_tap_edges_rejects_missing_edge():
    edges = ideal_taps(cycles=4)
    rises = [edges[:, k] for k in range(17)]
    rises[7] = np.delete(rises[7], 1)
    with pytest.raises(MeasurementError, match="an edge is missing"):
        dllmeas.tap_edges(rises)
    with pytest.raises(MeasurementError, match="17 taps"):
        dllmeas.tap_edges(rises[:16])


# Delay fit

def quadratic_delay(v):
    return (1.2 - 0.8 * v + 0.3 * v ** 2) * 1e-9


@pytest.fixture(scope="module")
def delay_fit():
    control = np.linspace(0.30, 0.60, 7)
    return dllmeas.fit_delay(control, quadratic_delay(control), order=2)


def test_delay_fit_slope_and_root(delay_fit):
    assert delay_fit(0.37) == pytest.approx(quadratic_delay(0.37), rel=1e-9)
    assert dllmeas.delay_gain(delay_fit, 0.4) == pytest.approx(0.56e-9, rel=1e-6)
    assert dllmeas.delay_gain(delay_fit, 0.6) == pytest.approx(0.44e-9, rel=1e-6)
    assert dllmeas.control_for_delay(delay_fit, quadratic_delay(0.45)) == pytest.approx(0.45, abs=1e-9)
    assert dllmeas.control_for_delay(delay_fit, quadratic_delay(0.30)) == pytest.approx(0.30, abs=1e-9)


def test_delay_fit_cubic_default():
    control = np.linspace(0.2, 0.7, 11)
    delay = 1e-9 / (0.5 + control)
    fit = dllmeas.fit_delay(control, delay)
    assert dllmeas.delay_gain(fit, 0.5) == pytest.approx(1e-9, rel=0.01)
    assert dllmeas.control_for_delay(fit, 1e-9 / 0.9) == pytest.approx(0.4, abs=1e-3)


def test_delay_fit_rejects(delay_fit):
    with pytest.raises(MeasurementError, match="outside the fitted delays"):
        dllmeas.control_for_delay(delay_fit, 0.80e-9)
    with pytest.raises(MeasurementError, match="outside the fitted delays"):
        dllmeas.control_for_delay(delay_fit, 1.00e-9)
    with pytest.raises(MeasurementError, match="outside the fitted range"):
        dllmeas.delay_gain(delay_fit, 0.65)
    bowl = dllmeas.fit_delay([0.3, 0.4, 0.5, 0.6], [1.1e-9, 1.0e-9, 1.0e-9, 1.1e-9], order=2)
    with pytest.raises(MeasurementError, match="not monotonic"):
        dllmeas.control_for_delay(bowl, 1.05e-9)
    with pytest.raises(MeasurementError, match="more than 3 distinct"):
        dllmeas.fit_delay([0.3, 0.4, 0.4, 0.5], [1e-9, 0.9e-9, 0.9e-9, 0.8e-9])
    with pytest.raises(MeasurementError, match="3 control voltages for 2 delays"):
        dllmeas.fit_delay([0.3, 0.4, 0.5], [1e-9, 0.9e-9], order=1)
    with pytest.raises(MeasurementError, match="NaN"):
        dllmeas.fit_delay([0.3, 0.4, 0.5], [1e-9, float("nan"), 0.8e-9], order=1)


# Worst case

FIGURES = {"tt": 1.0, "ss": -2.5, "ff": 2.0, "ss_cold": 0.5}


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("mode, name, value", [
    ("absmax", "ss", -2.5),
    ("max", "ff", 2.0),
    ("min", "ss", -2.5),
])
def test_worst_in_both_orders(order, mode, name, value):
    figures = dict(list(FIGURES.items())[::order])
    assert dllmeas.worst(figures, mode) == (name, value)


def test_worst_of_positive_figures_in_both_orders():
    assert dllmeas.worst({"a": 3.0, "b": 4.0}, "min") == ("a", 3.0)
    assert dllmeas.worst({"b": 4.0, "a": 3.0}, "min") == ("a", 3.0)
    assert dllmeas.worst({"a": 3.0, "b": -4.0}) == ("b", -4.0)
    assert dllmeas.worst({"b": -4.0, "a": 3.0}) == ("b", -4.0)


@pytest.mark.parametrize("figures, mode, message", [
    ({}, "absmax", "no figures"),
    ({"tt": 1.0, "ss": float("nan")}, "absmax", "'ss' is not a finite number"),
    ({"tt": 1.0, "ss": "slow"}, "max", "not a number"),
    ({"tt": 1.0}, "largest", "mode must be"),
])
def test_worst_rejects(figures, mode, message):
    with pytest.raises(MeasurementError, match=message):
        dllmeas.worst(figures, mode)
