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


# Band runs at 1.8 GHz, five cycles, from rest

FAST = 1 / 1.8e9


def front(stages, cycles=5, lost=None, vdd=0.7, step=1e-12):
    """17 taps of a line started from rest, 10 ps edges. Pulse j reaches tap k at
    100 ps + j * T + k * stages[j]; `lost` = (pulse, tap) drops that pulse from that tap on."""
    t = np.arange(0, cycles * FAST, step)
    waves = {}
    for k, name in enumerate(loop.TAPS):
        wave = np.zeros_like(t)
        for pulse, stage in enumerate(stages):
            if lost and pulse == lost[0] and k >= lost[1]:
                continue
            rise = 100e-12 + pulse * FAST + k * stage
            wave += np.clip((t - rise) / 10e-12, 0, 1) - np.clip((t - rise - FAST / 2) / 10e-12, 0, 1)
        waves[name] = vdd * wave
    return t, waves


def test_band_delay_whole_run():
    t, v = front([40e-12] * 5)
    delay, whole = loop.band_delay(t, v, 0.7, 0, FAST)
    assert whole
    assert delay == pytest.approx(640e-12, abs=0.5e-12)
    assert delay == loop.chained_delay(t, v, 0.7, 0, FAST)


def test_band_delay_floor_when_the_run_ends_first():
    # the edges reach tap 15 at 2.65 ns and tap 16 only after the run's 2.78 ns
    t, v = front([170e-12] * 5)
    delay, whole = loop.band_delay(t, v, 0.7, 0, FAST)
    assert not whole
    assert delay == pytest.approx(15 * 170e-12, abs=0.5e-12)
    with pytest.raises(loop.BenchError):
        loop.chained_delay(t, v, 0.7, 0, FAST)


@pytest.mark.parametrize("stages, floor", [
    # the shortest step of a stage is its first sample, then a later one
    ([170e-12] * 3 + [190e-12] * 2, 15 * 170e-12),
    ([190e-12] * 3 + [170e-12] * 2, 5 * 170e-12 + 9 * 190e-12),
])
def test_band_delay_floor_takes_the_shortest_step(stages, floor):
    delay, whole = loop.band_delay(*front(stages), 0.7, 0, FAST)
    assert not whole
    assert delay == pytest.approx(floor, abs=0.5e-12)


def test_band_delay_floor_past_a_lost_pulse():
    # the first pulse dies before tap 12, so tap 11's first edge pairs with the second pulse there
    t, v = front([170e-12] * 5, lost=(0, 12))
    delay, whole = loop.band_delay(t, v, 0.7, 0, FAST)
    assert not whole
    assert delay == pytest.approx(12 * 170e-12, abs=0.5e-12)


def test_band_delay_dead_tap_with_edges_beyond_fails():
    t, v = front([40e-12] * 5)
    v["v(tap9)"] = np.zeros_like(t)
    with pytest.raises(loop.BenchError, match="did not run"):
        loop.band_delay(t, v, 0.7, 0, FAST)


def test_band_delay_floor_within_the_detector_reach_fails():
    # taps 11 to 16 dead: the floor of 11 stages is 440 ps, near enough to T to be read
    t, v = front([40e-12] * 5)
    for k in range(11, 17):
        v[f"v(tap{k})"] = np.zeros_like(t)
    with pytest.raises(loop.BenchError, match="reach"):
        loop.band_delay(t, v, 0.7, 0, FAST)


def test_band_delay_missing_tap_fails():
    t, v = front([40e-12] * 5)
    del v["v(tap16)"]
    with pytest.raises(loop.BenchError):
        loop.band_delay(t, v, 0.7, 0, FAST)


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


# Period step

def test_stepped_edges_change_period_at_the_step():
    starts, lengths = loop.stepped_edges(PERIOD, 1e-12, 5, 10)
    assert np.diff(starts)[:4] == pytest.approx([PERIOD] * 4, abs=1e-18)
    assert np.diff(starts)[5:] == pytest.approx([PERIOD + 1e-12] * 4, abs=1e-18)
    assert starts[0] == pytest.approx(loop.CLOCK_DELAY)
    assert starts[6] - starts[5] == pytest.approx(PERIOD + 1e-12, abs=1e-18)


@pytest.mark.parametrize("cycle", [0, 10, 12])
def test_stepped_edges_step_outside_the_run_fails(cycle):
    with pytest.raises(loop.BenchError):
        loop.stepped_edges(PERIOD, 1e-12, cycle, 10)


def pwl_points(lines, name):
    start = next(i for i, line in enumerate(lines) if line.startswith(name + " "))
    points = []
    for line in lines[start + 1:]:
        if line == "+ )":
            break
        _, t, v = line.split()
        points.append((float(t), float(v)))
    return np.array(points)


def test_stepped_clock_matches_pulse_source_and_steps():
    lines = loop.stepped_clock(PERIOD, 2e-12, 4, 8)
    positive, negative = pwl_points(lines, "vckp"), pwl_points(lines, "vckn")
    t = np.linspace(0, 8 * PERIOD, 400001)
    vp = np.interp(t, positive[:, 0], positive[:, 1])
    vn = np.interp(t, negative[:, 0], negative[:, 1])
    rises = loop.dllmeas.crossings(t, vp - vn, 0.0, "rise")
    falls = loop.dllmeas.crossings(t, vp - vn, 0.0, "fall")
    # the pulse source crosses half way up its 25 ps edge, 20 ps after its start
    assert rises[0] == pytest.approx(20e-12 + 12.5e-12, abs=1e-14)
    assert np.diff(rises)[:3] == pytest.approx([PERIOD] * 3, abs=1e-14)
    assert np.diff(rises)[4:] == pytest.approx([PERIOD + 2e-12] * 3, abs=1e-14)
    assert falls[5] - rises[5] == pytest.approx((PERIOD + 2e-12) / 2, abs=1e-14)
    assert positive[:, 1].max() == pytest.approx(0.45) and positive[:, 1].min() == pytest.approx(0.25)
    assert "rckp sp ckin_p 50" in lines and "rckn sn ckin_n 50" in lines


def synthetic_step(slope=0.04e-12, cycles=25, before=12, after=8, step=1e-12):
    """Limit cycle, then a longer period: early decisions while the error climbs back at `slope`
    from -step, reversal after `cycles` cycles, then the limit cycle again."""
    pattern = [0.1e-12, 0.1e-12, -0.1e-12, -0.1e-12]
    errors = [pattern[k % 4] for k in range(before)]
    errors += [-step + k * slope for k in range(cycles)]
    errors += [pattern[k % 4] + 0.02e-12 for k in range(after)]
    errors = np.array(errors)
    return errors, (errors > 0).astype(int), before


def test_recovery_known_slope_and_time():
    errors, late, index = synthetic_step()
    result = loop.recovery(errors, late, index, 0)
    assert result.cycles == 25
    assert result.slope == pytest.approx(0.04e-12, rel=1e-6)
    assert result.start_error == pytest.approx(-1e-12)
    result = loop.recovery(*synthetic_step(slope=0.08e-12, cycles=12)[:2], index, 0)
    assert result.cycles == 12 and result.slope == pytest.approx(0.08e-12, rel=1e-6)


def test_recovery_shorter_period_climbs_down():
    errors, late, index = synthetic_step()
    result = loop.recovery(-errors, 1 - late, index, 1)
    assert result.cycles == 25
    assert result.slope == pytest.approx(-0.04e-12, rel=1e-6)


def test_recovery_wrong_direction_fails():
    errors, late, index = synthetic_step()
    with pytest.raises(loop.BenchError):
        loop.recovery(errors, late, index, 1)


def test_recovery_not_in_lock_before_the_step_fails():
    errors, late, index = synthetic_step()
    late[:index] = 0
    with pytest.raises(loop.BenchError, match="not in lock"):
        loop.recovery(errors, late, index, 0)


def test_recovery_without_reversal_or_return_fails():
    errors, late, index = synthetic_step()
    with pytest.raises(loop.BenchError, match="never reversed"):
        loop.recovery(errors[:index + 20], late[:index + 20], index, 0)
    cut = index + 26
    with pytest.raises(loop.BenchError, match="limit cycle"):
        loop.recovery(errors[:cut], late[:cut], index, 0)


def test_recovery_garbled_input_fails():
    errors, late, index = synthetic_step()
    bad = errors.copy()
    bad[5] = np.nan
    with pytest.raises(loop.BenchError):
        loop.recovery(bad, late, index, 0)
    with pytest.raises(loop.BenchError):
        loop.recovery(errors, late[:-1], index, 0)
    garbled = late.copy()
    garbled[3] = 2
    with pytest.raises(loop.BenchError):
        loop.recovery(errors, garbled, index, 0)
    with pytest.raises(loop.BenchError):
        loop.recovery(errors, late, errors.size, 0)


def test_step_error_takes_the_larger_piece_in_either_order():
    errors, late, index = synthetic_step()
    transistors = loop.recovery(errors, late, index, 0)
    # slope 10 % off, time 20 % off: the time sets the figure
    model = loop.recovery(*synthetic_step(slope=0.044e-12, cycles=20)[:2], index, 0)
    worst, slope, cycles = loop.step_error(transistors, model)
    assert slope == pytest.approx(10, abs=1e-6) and cycles == pytest.approx(20)
    assert worst == pytest.approx(20)
    # slope 50 % off, time 4 % off: the slope sets it
    model = loop.recovery(*synthetic_step(slope=0.06e-12, cycles=24, step=1.4e-12)[:2], index, 0)
    worst, slope, cycles = loop.step_error(transistors, model)
    assert worst == pytest.approx(50, abs=1e-6) and cycles == pytest.approx(4)
    # relative to the transistors: swapping the runs changes the figure
    worst_swapped, _, _ = loop.step_error(model, transistors)
    assert worst_swapped == pytest.approx(100 / 3, abs=1e-6)


def test_step_error_catches_a_factor_of_two_and_a_sign():
    errors, late, index = synthetic_step()
    transistors = loop.recovery(errors, late, index, 0)
    halved = loop.recovery(*synthetic_step(slope=0.02e-12, cycles=50)[:2], index, 0)
    assert loop.step_error(transistors, halved)[0] == pytest.approx(100)
    flipped = transistors._replace(slope=-transistors.slope)
    assert loop.step_error(transistors, flipped)[0] == pytest.approx(200)


def test_step_index_of_reading_times():
    step_time = 10 * PERIOD
    tap0 = np.arange(30) * PERIOD + 80e-12
    at = tap0 + 1.5 * PERIOD
    assert loop.step_index_of(at, step_time) == 10
    with pytest.raises(loop.BenchError):
        loop.step_index_of(at[:5], step_time)


def test_save_recoveries_aligns_on_the_step(tmp_path):
    errors, late, index = synthetic_step()
    transistors = loop.recovery(errors, late, index, 0)
    longer = np.concatenate([np.full(30, 0.1e-12), errors])
    longer_late = np.concatenate([np.tile([1, 0], 15), late])
    model = loop.recovery(longer, longer_late, index + 30, 0)
    path = tmp_path / "recovery.csv"
    loop.save_recoveries(path, transistors, model)
    rows = [line.split(",") for line in path.read_text().splitlines()[1:]]
    zero = next(row for row in rows if row[0] == "0")
    assert float(zero[1]) == pytest.approx(-1.0) and float(zero[3]) == pytest.approx(-1.0)
    assert rows[0][0] == "-8" and len(rows) == 8 + errors.size - index


def test_read_model_series(tmp_path):
    path = tmp_path / "model_step.csv"
    path.write_text("cycle,time_s,period_s,delay_s,error_s,late,vctrl\n"
                    "0,1e-9,6.6e-10,6.6e-10,1e-13,1,0.44\n1,2e-9,6.6e-10,6.6e-10,-1e-13,0,0.44\n")
    series = loop.read_model_series(path)
    assert list(series["late"]) == [1, 0] and series["error_s"][1] == pytest.approx(-1e-13)


@pytest.mark.parametrize("text", [
    "",
    "cycle,period_s,late\n0,6.6e-10,1\n",
    "cycle,period_s,error_s,late\n0,6.6e-10,abc,1\n",
    "cycle,period_s,error_s,late\n0,6.6e-10,1e-13\n",
])
def test_read_model_series_garbled_fails(tmp_path, text):
    path = tmp_path / "model_step.csv"
    path.write_text(text)
    with pytest.raises(loop.BenchError):
        loop.read_model_series(path)


def test_read_model_series_missing_file_fails(tmp_path):
    with pytest.raises(loop.BenchError):
        loop.read_model_series(tmp_path / "none.csv")


# Block runs for the model

def test_decision_delay_known_answer():
    a = np.arange(8) * PERIOD + 50e-12
    late = a[[2, 4, 6]] + 87e-12
    assert loop.decision_delay(a, late) == pytest.approx(87e-12)
    # a late edge before the first A edge is left out
    assert loop.decision_delay(a, np.concatenate([[10e-12], late])) == pytest.approx(87e-12)


def test_decision_delay_bad_input_fails():
    a = np.arange(8) * PERIOD + 50e-12
    with pytest.raises(loop.BenchError):
        loop.decision_delay(a, [])
    with pytest.raises(loop.BenchError):
        loop.decision_delay(a[:1], a[:1] + 87e-12)




def test_netlist_capacitor_with_cscale(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\nCf a b 5p\n.ends\n"
                       ".subckt cp late vctrl vss\nCw0 vctrl vss 'cwire*cscale'\nCf vctrl vss '0.8p*cscale' m=1\n.ends\n")
    assert loop.netlist_capacitor(netlist, "cp", "Cf", 1.2) == pytest.approx(0.96e-12)
    assert loop.netlist_capacitor(netlist, "other", "Cf", 1.2) == pytest.approx(5e-12)
    with pytest.raises(loop.BenchError):
        loop.netlist_capacitor(netlist, "cp", "Cx", 1.0)


def test_netlist_capacitor_garbled_value_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cp vctrl vss\nCf vctrl vss 'big*cscale'\n.ends\n")
    with pytest.raises(loop.BenchError):
        loop.netlist_capacitor(netlist, "cp", "Cf", 1.0)


def test_aligned_step_cycle_matches_the_transistor_phase():
    model = np.tile([1, 1, 1, 0, 0, 0], 10)
    assert loop.aligned_step_cycle(model, [0, 1, 1, 1, 0, 0, 0, 1], 20, 40) == 25
    assert loop.aligned_step_cycle(model, [1, 0, 0, 0, 1, 1, 1, 0], 20, 40) == 22
    # the longest match wins over an earlier shorter one
    model = np.array([0] * 10 + [1, 0, 1, 1, 0, 0] + [1, 1, 0, 0, 0, 0, 1, 1] + [0] * 10)
    assert loop.aligned_step_cycle(model, [1, 1, 0, 0, 0, 0, 1, 1], 8, 30) == 24
    # a model limit cycle shorter than the transistors' aligns at the end of its late half
    model = np.tile([0, 0, 0, 1, 1, 1], 10)
    assert loop.aligned_step_cycle(model, [0, 0, 0, 0, 0, 1, 1, 1, 1, 1], 20, 40) == 24


def test_aligned_step_cycle_without_a_match_fails():
    model = np.tile([1, 0], 30)
    with pytest.raises(loop.BenchError):
        loop.aligned_step_cycle(model, [1, 1, 1, 0, 0, 0], 20, 40)
    with pytest.raises(loop.BenchError):
        loop.aligned_step_cycle(model, [1, 0, 1, 0], 20, 80)


def test_model_parameters_line_table_and_offsets(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    v = np.array([0.43, 0.445, 0.46])
    fit = loop.dllmeas.fit_delay(v, PERIOD - 0.62e-9 * (v - 0.445), order=2)
    ladder = dict(vhi=0.57, vlo=0.32, vpf=0.56, vpm=0.445, vps=0.33)
    levels = np.array([0.43, 0.445, 0.46])
    pump = dict(up=np.array([8e-8, 9e-8, 1e-7]), down=np.array([8.1e-8, 9.1e-8, 1.01e-7]), leak=np.zeros(3))
    detector = dict(offset=0.3e-12, decision=87e-12)
    params = loop.model_parameters(ladder, 0.7, 0.8e-12, fit, 289, 2e-12, -0.44e-12, levels, pump, detector)
    line_v, line_d = np.asarray(params["line_v"]), np.asarray(params["line_d"])
    assert line_v[0] == pytest.approx(0.43) and line_v[-1] == pytest.approx(0.46)
    middle = int(np.argmin(abs(line_v - 0.445)))
    assert line_d[0, middle, 289] == pytest.approx(PERIOD, abs=1e-15)
    assert line_d[0, middle, 299] - line_d[0, middle, 289] == pytest.approx(20e-12)
    assert line_d[0, 0, 289] - line_d[0, -1, 289] == pytest.approx(0.62e-9 * 0.03, rel=1e-6)
    scalars = params["scalars"]
    assert scalars["pd_offset"] == pytest.approx(-0.14e-12)
    assert scalars["tap_offset"] == pytest.approx(-0.44e-12)
    assert scalars["pd_latency"] == 1 and scalars["cf"] == pytest.approx(0.8e-12)
    assert list(params["pump_down"][0]) == list(pump["down"]) and params["line_t"] == [25.0]


def test_model_parameters_negative_delay_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    v = np.array([0.43, 0.445, 0.46])
    fit = loop.dllmeas.fit_delay(v, np.full(3, 100e-12) - 0.62e-9 * (v - 0.445), order=2)
    ladder = dict(vhi=0.57, vlo=0.32, vpf=0.56, vpm=0.445, vps=0.33)
    pump = dict(up=np.ones(3) * 1e-7, down=np.ones(3) * 1e-7, leak=np.zeros(3))
    with pytest.raises(loop.BenchError):
        loop.model_parameters(ladder, 0.7, 0.8e-12, fit, 289, 2e-12, 0.0, v, pump,
                              dict(offset=0.0, decision=87e-12))


@pytest.mark.parametrize("code, text, ok", [
    (0, "noise line\noffset = -2e-15\n", True),
    (0, "offset = -2e-15 x\n", False),
    (0, "nothing printed\n", False),
    (1, "offset = -2e-15\n", False),
    (0, "Error: no such vector\noffset = -2e-15\n", False),
])
def test_block_figures_parse_or_fail(monkeypatch, tmp_path, code, text, ok):
    monkeypatch.setattr(loop, "ngspice", lambda deck: (code, text, 1.5))
    deck = tmp_path / "detector.sp"
    if ok:
        figures = loop._ngspice_figures(deck, ["offset"])
        assert figures["offset"] == pytest.approx(-2e-15) and figures["cpu_s"] == 1.5
    else:
        with pytest.raises(loop.BenchError):
            loop._ngspice_figures(deck, ["offset"])


def test_held_start_is_the_fit_zero():
    kd = 0.68e-9
    v = np.array([0.4077, 0.4227, 0.4377])
    assert loop.held_start(v, -kd * (v - 0.4350)) == pytest.approx(0.4350, abs=1e-6)
    # the same errors read in the other order of the levels give the same start
    assert loop.held_start(v[::-1], (-kd * (v - 0.4350))[::-1]) == pytest.approx(0.4350, abs=1e-6)
    # a tap 1 ps later everywhere needs a faster line, so a higher vctrl
    assert loop.held_start(v, -kd * (v - 0.4350) + 1e-12) == pytest.approx(0.4350 + 1e-12 / kd, abs=1e-6)


def test_held_start_bad_input_fails():
    v = np.array([0.40, 0.42, 0.44])
    with pytest.raises(loop.BenchError):
        loop.held_start(v, [5e-12, 4e-12, 3e-12])
    with pytest.raises(loop.BenchError):
        loop.held_start(v, [1e-12, 0.0])
    with pytest.raises(loop.BenchError):
        loop.held_start(v, [1e-12, float("nan"), -1e-12])


def nodes_and_taps(skew0, skew16, delay=660e-12, cycles=10, vdd=0.7, step=1e-12):
    """ck0, ck16 and their tap buffer outputs, each a clock with 10 ps linear edges."""
    t = np.arange(0, cycles * PERIOD, step)
    edge = 10e-12

    def clock(shift):
        x = (t - 100e-12 - shift) % PERIOD
        rising = np.clip(x / edge, 0, 1)
        falling = np.clip(1 - (x - PERIOD / 2) / edge, 0, 1)
        return vdd * np.where(x < PERIOD / 2, rising, falling)
    return t, {"v(xcore.ck0)": clock(0), "v(xcore.tap0)": clock(skew0),
               "v(xcore.ck16)": clock(delay), "v(tap16)": clock(delay + skew16)}


@pytest.mark.parametrize("skew0, skew16", [(20e-12, 21.4e-12), (21.4e-12, 20e-12)])
def test_buffer_skew_known_answer_both_orders(skew0, skew16):
    t, v = nodes_and_taps(skew0, skew16)
    assert loop.buffer_skew(t, v, 0.7) == pytest.approx(skew16 - skew0, abs=0.05e-12)


def test_buffer_skew_dead_tap_fails():
    t, v = nodes_and_taps(20e-12, 21e-12)
    v["v(tap16)"] = np.zeros_like(t)
    with pytest.raises(loop.BenchError):
        loop.buffer_skew(t, v, 0.7)


@pytest.mark.parametrize("preset, held", [(1, {"0"}), (2, {"1"}), (3, {"1", "0"})])
def test_release_lines_hold_the_preset_bits(preset, held):
    lines = loop.release_lines(60, preset)
    for bit in ("1", "0"):
        source = next(line for line in lines if line.startswith(f"vpre{bit} "))
        assert ("pwl(" in source) == (bit in held)
    enable = next(line for line in lines if line.startswith("vcpe "))
    assert f"{60 * PERIOD:.4e}" in enable


@pytest.mark.parametrize("preset", [0, 4])
def test_release_lines_bad_preset_fails(preset):
    with pytest.raises(loop.BenchError):
        loop.release_lines(60, preset)


# Warm starts

def raw_file(path, names, points):
    """An ASCII raw file as ngspice writes it: `names` as (name, kind) after time, and rows of values."""
    lines = ["Title: * warm-up", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names) + 1}", f"No. Points: {len(points)}", "Variables:", "\t0\ttime\ttime"]
    lines += [f"\t{k}\t{name}\t{kind}" for k, (name, kind) in enumerate(names, 1)]
    lines.append("Values:")
    for index, row in enumerate(points):
        lines.append(f" {index}\t{row[0]:.16e}")
        lines += [f"\t{value:.16e}" for value in row[1:]]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")
    return path


WARM_NAMES = [("v(xcore.vctrl)", "voltage"), ("v(n.xcore.xwin.xhigh.npa#di)", "voltage"),
              ("v(xcore.xwin.xhigh.ptail)", "voltage"), ("v(c[3])", "voltage"), ("i(vdd)", "current")]


def test_final_state_takes_the_last_point_and_node_voltages(tmp_path):
    stop = 3 * PERIOD
    path = raw_file(tmp_path / "warm.raw", WARM_NAMES,
                    [(stop - 1e-12, 0.569, 0.1, 0.31, 0.7, -1e-3), (stop, 0.5655, 0.2, 0.33, 0.0, -2e-3)])
    state = loop.final_state(path, stop)
    assert state == pytest.approx({"xcore.vctrl": 0.5655, "xcore.xwin.xhigh.ptail": 0.33, "c[3]": 0.0})


def test_final_state_short_of_its_stop_fails(tmp_path):
    path = raw_file(tmp_path / "warm.raw", WARM_NAMES, [(2 * PERIOD, 0.5655, 0.2, 0.33, 0.0, -2e-3)])
    with pytest.raises(loop.BenchError):
        loop.final_state(path, 3 * PERIOD)


@pytest.mark.parametrize("damage", ["missing", "binary", "short", "word", "order"])
def test_final_state_missing_or_garbled_fails(tmp_path, damage):
    stop = 3 * PERIOD
    path = raw_file(tmp_path / "warm.raw", WARM_NAMES, [(stop, 0.5655, 0.2, 0.33, 0.0, -2e-3)])
    text = path.read_text()
    if damage == "missing":
        path.unlink()
    elif damage == "binary":
        path.write_text(text.replace("Values:", "Binary:"))
    elif damage == "short":
        path.write_text(text.rstrip().rsplit("\n", 1)[0] + "\n")
    elif damage == "word":
        lines = text.splitlines()
        lines[-3] = "\tabc"
        path.write_text("\n".join(lines) + "\n")
    else:
        path.write_text(text.replace("\t2\tv(n.xcore", "\t7\tv(n.xcore"))
    with pytest.raises(loop.BenchError):
        loop.final_state(path, stop)


BODY = [".include header.spice", loop.DRVINV, "vdd vdd 0 {vdd}", "vckp sp 0 pulse(0.25 0.45 20p)",
        "rckp sp ckin_p 50", "Vsense_line vdd vdd_line 0", "xcore ckin_p ckin_n vdd 0 dll_core"]


def test_source_nodes_are_the_top_level_sources_only():
    assert loop.source_nodes(BODY) == {"vdd", "sp", "vdd_line"}


def test_warm_lines_fix_the_start_and_leave_the_sources():
    state = {"vdd": 0.7, "sp": 0.25, "ckin_p": 0.25, "xcore.vctrl": 0.5685, "xcore.vn": 0.5684,
             "xcore.xwin.xhigh.ptail": 0.3301, "xcore.xcp.rep": 0.41}
    lines = loop.warm_lines(state, BODY, loop.core_start(0.564, {"xcp.rep": 0.5339}))
    assert sorted(lines) == sorted([".ic v(ckin_p)=0.250000", ".ic v(xcore.vctrl)=0.564000",
                                    ".ic v(xcore.vn)=0.564000", ".ic v(xcore.xwin.xhigh.ptail)=0.330100",
                                    ".ic v(xcore.xcp.rep)=0.533900"])


def test_warm_lines_node_missing_from_the_warm_up_fails():
    with pytest.raises(loop.BenchError):
        loop.warm_lines({"xcore.vctrl": 0.5685}, BODY, loop.core_start(0.564))


def test_write_deck_starts_warm_without_uic(tmp_path):
    deck = tmp_path / "band.sp"
    loop.write_deck(deck, "band", BODY, "5.3e-09", ["v(xcore.vctrl)"], loop.STEP)
    assert f".tran {loop.STEP} 5.3e-09 uic" in deck.read_text()
    loop.write_deck(deck, "band", BODY, "5.3e-09", ["v(xcore.vctrl)"], loop.STEP, [".ic v(xcore.vctrl)=0.564000"])
    text = deck.read_text()
    assert f".tran {loop.STEP} 5.3e-09\n" in text and "uic" not in text
    assert text.index(".ic v(xcore.vctrl)=0.564000") < text.index(".tran")
