"""Known answers for the pause bench's measurements."""

import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pause  # noqa: E402
from benchcommon import BenchError  # noqa: E402

PERIOD = pause.PERIOD
VDD = 0.7


def test_parse_pause_known_answer():
    assert pause.parse_pause("100low") == (pytest.approx(100e-9), "low")
    assert pause.parse_pause("20.5parked") == (pytest.approx(20.5e-9), "parked")


@pytest.mark.parametrize("text", ["100", "low", "0high", "-5low", "100stopped", "100 low"])
def test_parse_pause_garbled_fails(text):
    with pytest.raises(BenchError):
        pause.parse_pause(text)


def test_paused_edges_hold_each_pause_once():
    pauses = [(20e-9, "low"), (100e-9, "parked")]
    starts = pause.paused_edges(PERIOD, pauses, 4, 3)
    steps = np.diff(starts)
    assert starts.size == 4 + 3 + 3
    assert steps == pytest.approx([PERIOD] * 3 + [PERIOD + 20e-9] + [PERIOD] * 2
                                  + [1.5 * PERIOD + 100e-9] + [PERIOD] * 2)


@pytest.mark.parametrize("pauses, before", [([(0.0, "low")], 4), ([(-1e-9, "low")], 4), ([(20e-9, "low")], 1),
                                            ([(20e-9, "side")], 4), ([], 4)])
def test_paused_edges_bad_input_fails(pauses, before):
    with pytest.raises(BenchError):
        pause.paused_edges(PERIOD, pauses, before, 4)


def levels_between(points, start, stop):
    return {state for time, state in points if start < time < stop}


@pytest.mark.parametrize("mode, held", [("low", {0}), ("high", {1}), ("parked", {0.5})])
def test_clock_points_hold_the_input_through_the_pause(mode, held):
    pauses = [(20e-9, mode)]
    starts = pause.paused_edges(PERIOD, pauses, 3, 3)
    points = pause.clock_points(starts, PERIOD, pauses, 3, 3)
    times = [time for time, _ in points]
    assert times == sorted(times)
    # the middle of the pause, well away from the edges
    middle = starts[2] + PERIOD + 10e-9
    state = [state for time, state in points if time <= middle][-1]
    assert {state} == held
    assert levels_between(points, starts[2] + PERIOD + 1e-9, starts[3] - PERIOD) == set()
    # every other cycle is high for half a period
    assert [state for time, state in points if starts[0] < time < starts[0] + PERIOD / 2] == [1]
    lines = pause.paused_clock(points)
    assert lines[0].startswith("vckp sp 0 pwl(") and lines[-2:] == ["rckp sp ckin_p 50", "rckn sn ckin_n 50"]


def test_paused_clock_parks_both_sides_at_the_common_mode():
    lines = pause.paused_clock([(0.0, 0), (1e-9, 0.5)])
    assert lines[2] == f"+ 1.000000e-09 {pause.CLOCK_PARKED}"
    assert lines[6] == f"+ 1.000000e-09 {pause.CLOCK_PARKED}"
    assert lines[1].endswith(str(pause.loop.CLOCK_LOW)) and lines[5].endswith(str(pause.loop.CLOCK_HIGH))


def test_edges_per_cycle_known_answer():
    starts = np.arange(4) * PERIOD
    edges = starts + 0.1 * PERIOD
    assert pause.edges_per_cycle(np.concatenate([edges, [10 * PERIOD]]), starts, PERIOD) == pytest.approx(edges)


@pytest.mark.parametrize("edges", [[0.1, 1.1, 3.1], [0.1, 0.2, 1.1, 2.1], [0.1, np.nan, 2.1]])
def test_edges_per_cycle_missing_extra_or_garbled_fails(edges):
    with pytest.raises(BenchError):
        pause.edges_per_cycle(np.array(edges) * PERIOD, np.arange(3) * PERIOD, PERIOD)


def gate_wave(fall_at=None, rise_at=None, stop=10e-9):
    t = np.linspace(0, stop, 2001)
    run = np.full(t.size, VDD)
    if fall_at is not None:
        run = np.where(t > fall_at, 0.0, run)
    if rise_at is not None:
        run = np.where(t > rise_at, VDD, run)
    return t, run


def test_run_fall_known_answer():
    t, run = gate_wave(fall_at=3.5e-9)
    assert pause.run_fall(t, run, 3e-9, 8e-9, VDD) == pytest.approx(3.5e-9, abs=1e-11)


def test_run_fall_stays_high():
    t, run = gate_wave()
    assert pause.run_fall(t, run, 3e-9, 8e-9, VDD) is None


@pytest.mark.parametrize("fall, rise", [(3.5e-9, 5e-9), (2e-9, None)])
def test_run_fall_glitch_or_early_fall_fails(fall, rise):
    t, run = gate_wave(fall_at=fall, rise_at=rise)
    with pytest.raises(BenchError):
        pause.run_fall(t, run, 3e-9, 8e-9, VDD)


def test_run_fall_order_fails():
    t, run = gate_wave(fall_at=3.5e-9)
    with pytest.raises(BenchError):
        pause.run_fall(t, run, 8e-9, 3e-9, VDD)


def test_quiet_drift_known_answer():
    t = np.linspace(0, 100e-9, 1001)
    vctrl = 0.45 - 0.26e-6 * t * 1e9
    quiet = pause.quiet_drift(t, vctrl, 10e-9, 90e-9, 0.8e-12)
    assert quiet["drift"] == pytest.approx(-20.8e-6)
    assert quiet["current"] == pytest.approx(-0.8e-12 * 0.26e3)
    assert quiet["seconds"] == pytest.approx(80e-9)


def test_quiet_drift_garbled_fails():
    t = np.linspace(0, 100e-9, 11)
    vctrl = np.full(11, 0.45)
    vctrl[4] = np.nan
    with pytest.raises(BenchError):
        pause.quiet_drift(t, vctrl, 10e-9, 90e-9, 0.8e-12)
    with pytest.raises(BenchError):
        pause.quiet_drift(t, np.full(11, 0.45), 90e-9, 10e-9, 0.8e-12)


def test_same_phase_change_sign():
    t = np.linspace(0, 10e-9, 101)
    level, change = pause.same_phase_change(t, 0.45 + 1e-3 * t * 1e9, 2e-9, 5e-9)
    assert level == pytest.approx(0.452) and change == pytest.approx(3e-3)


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


def test_return_cycles_never_back_fails():
    with pytest.raises(BenchError):
        pause.return_cycles(np.array([0.0, 0.1e-12, 1e-12]), -0.1e-12, 0.2e-12)


@pytest.mark.parametrize("crossings, expected", [
    ({"vpm": 287.2}, ("vpm", 287.2)),
    ({"vpm": 516.3, "vps": 341.8}, ("vps", 341.8)),
    ({"vpm": -4.0, "vpf": 12.0}, ("vpf", 12.0)),
    ({"vpm": 511.4}, ("vpm", 511.4)),
])
def test_lock_level_known_answer(crossings, expected):
    asked = []

    def crossing_at(name):
        asked.append(name)
        return crossings[name]

    assert pause.lock_level(crossing_at) == expected
    assert asked == list(crossings)


@pytest.mark.parametrize("crossings", [{"vpm": 516.3, "vps": 530.0}, {"vpm": -4.0, "vpf": -1.0}])
def test_lock_level_beyond_the_codes_at_both_fails(crossings):
    with pytest.raises(BenchError, match="outside the codes"):
        pause.lock_level(lambda name: crossings[name])


def lock_file(path, **changes):
    state = {f"xcp.{node}": 0.3 for node in pause.loop.PUMP_NODES}
    lock = {"corner": "ss", "band": 289, "vctrl": 0.45, "kick": 0.004, "start": 0.446, "state": state}
    lock.update(changes)
    path.write_text(json.dumps(lock))
    return lock


def test_read_lock_point(tmp_path):
    path = tmp_path / "lock.json"
    lock = lock_file(path)
    assert pause.read_lock_point(path, "ss") == lock
    path.write_text("{band: 289")
    with pytest.raises(BenchError):
        pause.read_lock_point(path, "ss")


@pytest.mark.parametrize("changes", [{"corner": "tt"}, {"corner": None}, {"kick": None}, {"start": 1.2},
                                     {"state": {"xcp.bo": 0.3}}, {"state": [0.3]}, {"band": 600}])
def test_read_lock_point_other_corner_or_garbled_fails(tmp_path, changes):
    path = tmp_path / "lock.json"
    lock_file(path, **changes)
    with pytest.raises(BenchError):
        pause.read_lock_point(path, "ss")


def test_read_lock_point_without_kick_fails(tmp_path):
    path = tmp_path / "lock.json"
    lock = lock_file(path)
    del lock["kick"]
    path.write_text(json.dumps(lock))
    with pytest.raises(BenchError, match="kick"):
        pause.read_lock_point(path, "ss")


def test_pause_deck_starts_at_the_kicked_level(tmp_path):
    lock = {"band": 289, "start": 0.446, "state": {"xcp.bo": 0.31}}
    starts = pause.paused_edges(pause.PERIOD, [(20e-9, "low")], 4, 2)
    points = pause.clock_points(starts, pause.PERIOD, [(20e-9, "low")], 4, 2)
    deck = pause.pause_deck(tmp_path, "deck", "h.spice", "n.spice", lock, points, 1e-9, "test")
    text = deck.read_text()
    assert ".ic v(xcore.vctrl)=0.446000" in text and ".ic v(xcore.vn)=0.446000" in text
    assert ".ic v(xcore.xcp.bo)=0.310000" in text and "vctrl 0.446000" in text.splitlines()[0]


def test_write_setup_takes_the_corner(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    monkeypatch.setattr(pause.benchcommon, "ROOT", tmp_path)
    for env in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(env, raising=False)
    cells = tmp_path / "build" / "xschem"
    cells.mkdir(parents=True)
    for cell in pause.CELLS:
        (cells / f"{cell}.spice").write_text(f"* {cell}\n")
    for env in ("SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CSCALE", "SIGNOFF_CORNER"):
        monkeypatch.delenv(env, raising=False)
    header, _, vdd, cscale = pause.write_setup(tmp_path, "ss")
    assert (vdd, cscale) == (0.665, 1.2)
    assert "7nm_SS.pm" in header.read_text() and ".temp 125" in header.read_text()
    assert pause.os.environ["SIGNOFF_TEMP"] == "125" and pause.os.environ["SIGNOFF_CORNER"] == "ss"
    assert pause.os.environ["SIGNOFF_HEADER"] == str(header)
    header, _, vdd, _ = pause.write_setup(tmp_path, "ff")
    assert vdd == 0.735 and ".temp -40" in header.read_text()
    with pytest.raises(BenchError):
        pause.write_setup(tmp_path, "nokit")
