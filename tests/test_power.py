"""Known answers for the power bench's band runs, averaging, lock window and netlist split."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import power  # noqa: E402
from benchcommon import reads_late  # noqa: E402

PERIOD = power.PERIOD
VDD = 0.7


# Synthetic supply currents

SHARES = {"receiver": 90e-6, "line": 420e-6, "tap_buffers": 130e-6, "detector": 40e-6,
          "pump": 70e-6, "pump_gate": 12e-6, "window": 5e-6, "divider": 25e-6}


def pulse(t, peak, width=40e-12, delay=60e-12):
    """A triangular current pulse once a period, of mean peak * width / period."""
    x = (t - delay) % PERIOD
    return peak * np.clip(1 - np.abs(x - width) / width, 0, None)


def waves(cycles=12):
    """Block currents made of a steady part and a pulse each cycle, each block's mean known, on an
    uneven time grid like the simulator's."""
    rng = np.random.default_rng(3)
    t = np.cumsum(rng.uniform(0.2e-12, 2e-12, size=int(cycles * PERIOD / 1.1e-12)))
    t = t[t < cycles * PERIOD]
    # fine points around every pulse, so the trapezoid rule meets the corners
    corners = np.concatenate([k * PERIOD + 60e-12 + np.array([0, 40e-12, 80e-12]) for k in range(cycles)])
    t = np.unique(np.concatenate([[0.0], t, corners]))
    columns = {}
    for block, mean in SHARES.items():
        # half of the mean is steady, half comes in the pulse (of mean peak * 40 ps / T)
        columns[f"i(vsense_{block})"] = mean / 2 + pulse(t, mean / 2 * PERIOD / 40e-12)
    columns["i(vdd)"] = -sum(columns[f"i(vsense_{block})"] for block in SHARES)
    return t, columns


def test_cycle_average_known_answer():
    t, v = waves()
    mean = power.cycle_average(t, v["i(vsense_line)"], 2 * PERIOD, PERIOD, 8)
    assert mean == pytest.approx(SHARES["line"], rel=1e-4)


def test_cycle_average_any_phase_of_whole_cycles():
    t = np.linspace(0, 10 * PERIOD, 20001)
    wave = 1e-4 + 5e-4 * np.sin(2 * np.pi * t / PERIOD)
    for start in (0.3 * PERIOD, 1.77 * PERIOD):
        assert power.cycle_average(t, wave, start, PERIOD, 6) == pytest.approx(1e-4, rel=1e-3)


@pytest.mark.parametrize("cycles", [2.5, 0, -1, True])
def test_cycle_average_whole_cycles_only(cycles):
    t, v = waves()
    with pytest.raises(power.PowerError):
        power.cycle_average(t, v["i(vsense_line)"], PERIOD, PERIOD, cycles)


def test_cycle_average_window_past_the_record_fails():
    t, v = waves(cycles=6)
    with pytest.raises(power.PowerError):
        power.cycle_average(t, v["i(vsense_line)"], 2 * PERIOD, PERIOD, 5)


def test_block_powers_known_answer():
    t, v = waves()
    total, powers = power.block_powers(t, v, VDD, 2 * PERIOD, PERIOD, 8)
    assert total == pytest.approx(VDD * sum(SHARES.values()), rel=1e-4)
    for block, mean in SHARES.items():
        assert powers[block] == pytest.approx(VDD * mean, rel=1e-4)
    assert set(powers) == set(power.BLOCKS)


def test_block_powers_supply_sign():
    t, v = waves()
    v["i(vdd)"] = -v["i(vdd)"]
    with pytest.raises(power.PowerError):
        power.block_powers(t, v, VDD, 2 * PERIOD, PERIOD, 8)


def test_block_powers_reversed_sense_source():
    t, v = waves()
    v["i(vsense_receiver)"] = -v["i(vsense_receiver)"]
    with pytest.raises(power.PowerError):
        power.block_powers(t, v, VDD, 2 * PERIOD, PERIOD, 8)


def test_block_powers_unsensed_path():
    t, v = waves()
    v["i(vdd)"] = 2 * v["i(vdd)"]
    with pytest.raises(power.PowerError):
        power.block_powers(t, v, VDD, 2 * PERIOD, PERIOD, 8)


@pytest.mark.parametrize("name", ["i(vdd)", "i(vsense_divider)", "i(vsense_tap_buffers)"])
def test_block_powers_missing_wave(name):
    t, v = waves()
    del v[name]
    with pytest.raises(power.PowerError):
        power.block_powers(t, v, VDD, 2 * PERIOD, PERIOD, 8)


def test_block_powers_garbled_wave():
    t, v = waves()
    v["i(vsense_pump)"] = v["i(vsense_pump)"].copy()
    v["i(vsense_pump)"][100] = np.nan
    with pytest.raises(power.PowerError):
        power.block_powers(t, v, VDD, 2 * PERIOD, PERIOD, 8)
    t, v = waves()
    v["i(vsense_line)"] = v["i(vsense_line)"][:-5]
    with pytest.raises(power.PowerError):
        power.block_powers(t, v, VDD, 2 * PERIOD, PERIOD, 8)
    t, v = waves()
    t = t.copy()
    t[50] = t[49]
    with pytest.raises(power.PowerError):
        power.block_powers(t, v, VDD, 2 * PERIOD, PERIOD, 8)


# Lock window

ORIGIN = 20e-12


def decisions(pattern):
    at = ORIGIN + (np.arange(len(pattern)) + 3.4) * PERIOD
    return at, np.array([int(c) for c in pattern])


def test_lock_window_starts_after_the_first_change():
    at, late = decisions("1111111111" + "0011001100110011")
    # the first early decision is read in cycle 13, so the window starts at 14 and holds one
    # divided cycle by cycle 29
    assert power.lock_window(at, late, ORIGIN, PERIOD, 6, 29) == (14, 22, True)


def test_lock_window_whole_divided_cycles():
    at, late = decisions("10" * 14)
    assert power.lock_window(at, late, ORIGIN, PERIOD, 6, 31) == (6, 30, True)
    assert power.lock_window(at, late, ORIGIN, PERIOD, 6, 21) == (6, 14, True)
    assert power.lock_window(at, late, ORIGIN, PERIOD, 6, 13)[:2] == (6, 6)


@pytest.mark.parametrize("pattern", ["1" * 24, "0" * 24])
def test_lock_window_one_sided_is_not_locked(pattern):
    at, late = decisions(pattern)
    assert not power.lock_window(at, late, ORIGIN, PERIOD, 6, 27)[2]


@pytest.mark.parametrize("pattern", ["0" * 8 + "1" * 16, "1" * 8 + "0" * 16])
def test_lock_window_single_change_is_one_sided(pattern):
    # after a single change every decision in the window is the same
    at, late = decisions(pattern)
    start, stop, both = power.lock_window(at, late, ORIGIN, PERIOD, 6, 27)
    assert (start, stop, both) == (12, 20, False)


def test_lock_window_garbled_decisions_fail():
    at, late = decisions("1010")
    with pytest.raises(power.PowerError):
        power.lock_window(at, np.array([1, 0, 2, 1]), ORIGIN, PERIOD, 6, 27)
    with pytest.raises(power.PowerError):
        power.lock_window(at[:3], late, ORIGIN, PERIOD, 6, 27)


# Decisions of the held run

def ramp_clock(t, delays, edge=10e-12):
    """Rising edges at 100 ps + k * T + delays[k], falling half a period later, 10 ps ramps."""
    v = np.zeros_like(t)
    for k, delay in enumerate(delays):
        rise = 100e-12 + k * PERIOD + delay
        v += np.clip((t - rise) / edge, 0, 1) - np.clip((t - rise - PERIOD / 2) / edge, 0, 1)
    return VDD * v


def test_cycle_decisions_known_answer():
    t = np.arange(0, 12 * PERIOD, 0.5e-12)
    errors = np.array([0.8, -0.6, 0.4, -0.2, 0.3, -0.5, 0.7, -0.9, 0.1, -0.3, 0.6, -0.4, 0.2]) * 1e-12
    tap16 = ramp_clock(t, PERIOD + errors[:12])
    # the detector sets late 100 ps after each tap16 edge and holds it for a period
    late = np.zeros_like(t)
    for k in range(12):
        decided = 100e-12 + (k + 1) * PERIOD + errors[k] + 100e-12
        late[(t > decided) & (t <= decided + PERIOD)] = VDD * (errors[k] > 0)
    v = {"v(xcore.tap0)": ramp_clock(t, np.zeros(13)), "v(tap16)": tap16, "v(xcore.late)": late}
    error, at, decisions = power.cycle_decisions(t, v, VDD, PERIOD)
    # the first cycles fall before the settled edges, so find where the record starts
    first = int(np.argmin(np.abs(errors - error[0])))
    assert error.size >= 8
    assert error == pytest.approx(errors[first:first + error.size], abs=0.01e-12)
    assert list(decisions) == [int(e > 0) for e in errors[first:first + error.size]]
    assert np.all(np.diff(at) == pytest.approx(PERIOD, abs=2e-12))


def test_cycle_decisions_missing_late_fails():
    t = np.arange(0, 8 * PERIOD, 0.5e-12)
    v = {"v(xcore.tap0)": ramp_clock(t, np.zeros(8)), "v(tap16)": ramp_clock(t, np.full(7, PERIOD))}
    with pytest.raises(power.PowerError):
        power.cycle_decisions(t, v, VDD, PERIOD)


# Band runs

def band_run(delay, late, cycles=5, vctrl=0.535):
    """A band run from rest: tap k follows tap 0 by k/16 of `delay`, late held at `late`."""
    t = np.arange(0, cycles * PERIOD, 0.5e-12)
    v = {"v(xcore.tap0)": ramp_clock(t, np.zeros(cycles))}
    for k in range(1, 17):
        v[f"v(tap{k})"] = ramp_clock(t, np.full(cycles, k * delay / 16))
    v["v(xcore.late)"] = np.full_like(t, VDD * late)
    v["v(xcore.vctrl)"] = np.full_like(t, vctrl)
    return t, v


@pytest.mark.parametrize("error, late", [(1.5e-12, 1), (-1.5e-12, 0), (1.5e-12, 0)])
def test_band_reading_within_the_reach(error, late):
    delay, level, whole, decisions = power.band_reading(*band_run(PERIOD + error, late), VDD)
    assert whole
    assert delay - PERIOD == pytest.approx(error, abs=0.2e-12)
    assert level == pytest.approx(0.535)
    assert len(decisions) >= 2 and set(decisions) == {late}


@pytest.mark.parametrize("share", [0.53, 1.47])
def test_band_reading_beyond_the_reach_reads_the_sign(share):
    # between 0.45T and 0.5T from T the detector's pairing is ambiguous, so it is not read
    delay, _, whole, decisions = power.band_reading(*band_run(share * PERIOD, 1 - int(share > 1)), VDD)
    assert whole
    assert delay == pytest.approx(share * PERIOD, abs=0.2e-12)
    assert list(decisions) == []
    assert reads_late(delay - PERIOD, decisions, PERIOD, power.BAND_SKIP) is (share > 1)


def test_band_reading_run_ended_before_tap_16():
    # 170 ps a stage: tap 15 rises at 2.65 ns, tap 16 only after the run's 2.78 ns
    delay, _, whole, decisions = power.band_reading(*band_run(16 * 170e-12, 0), VDD)
    assert not whole
    assert delay == pytest.approx(15 * 170e-12, abs=0.5e-12)
    assert list(decisions) == []
    assert reads_late(delay - PERIOD, decisions, PERIOD, power.BAND_SKIP)


@pytest.mark.parametrize("name", ["v(xcore.vctrl)", "v(xcore.late)"])
def test_band_reading_missing_wave_fails(name):
    t, v = band_run(PERIOD + 1e-12, 1)
    del v[name]
    with pytest.raises(power.PowerError):
        power.band_reading(t, v, VDD)


# Band and start level

def test_start_level_known_answer():
    # Kd 0.6 ps/mV: 3 ps too slow at 0.45 V needs 5 mV more
    level, kd = power.start_level(PERIOD + 3e-12, 0.45, PERIOD + 3e-12 - 9e-12, 0.465, PERIOD)
    assert kd == pytest.approx(0.6e-9)
    assert level == pytest.approx(0.455)
    level, _ = power.start_level(PERIOD - 3e-12, 0.45, PERIOD - 12e-12, 0.465, PERIOD)
    assert level == pytest.approx(0.445)


def test_start_level_wrong_slope_fails():
    with pytest.raises(power.PowerError):
        power.start_level(PERIOD, 0.45, PERIOD + 9e-12, 0.465, PERIOD)


# Netlist split

def test_split_core_of_the_project():
    text = power.split_core((ROOT / "spice" / "dll_core.spice").read_text())
    lines = power.logical_lines(text)
    assert lines[0].split()[-len(power.BLOCKS) - 1:] == [f"vdd_{block}" for block in power.BLOCKS] + ["vss"]
    inner = [line.split() for line in lines[1:-1] if line and not line.startswith("*")]
    assert not any("vdd" in fields for fields in inner)
    by_name = {fields[0]: fields for fields in inner}
    assert "vdd_receiver" in by_name["xrx"] and "vdd_pump" in by_name["xcp"]
    assert "vdd_pump_gate" in by_name["xpg"] and "vdd_pump" not in by_name["xpg"]
    assert by_name["xline"][-4:] == ["vdd_line", "vdd_tap_buffers", "vss", "line_split"]


def test_split_line_of_the_project():
    text = power.split_line((ROOT / "spice" / "line.spice").read_text())
    lines = [line.split() for line in power.logical_lines(text)]
    assert lines[0][-3:] == ["vdd", "vdd_tap", "vss"]
    buffers = [fields for fields in lines if fields and fields[-1] == "tapbuf"]
    stages = [fields for fields in lines if fields and fields[-1] == "dstage"]
    assert len(buffers) == 17 and all("vdd_tap" in fields for fields in buffers)
    assert len(stages) == 18 and all("vdd" in fields and "vdd_tap" not in fields for fields in stages)


CORE = """.subckt dll_core a b vdd vss
xrx a b o vdd vss rx
xline o vdd vss line
xbias v vdd vss bias
xpd o o l vdd vss pd
xcp l vdd vss cp
xpg o r vdd vss pgate
xwin o vdd vss window
xdiv o d vdd vss div8
xflags l d vdd vss flags
.ends dll_core
"""


def test_split_core_unknown_block_fails():
    with pytest.raises(power.PowerError):
        power.split_core(CORE.replace(".ends", "xextra o vdd vss inv\n.ends"))
    with pytest.raises(power.PowerError):
        power.split_core(CORE.replace(".ends", "cdecap vdd vss 1p\n.ends"))


def test_split_core_missing_block_fails():
    with pytest.raises(power.PowerError):
        power.split_core(CORE.replace("xcp l vdd vss cp\n", ""))


def test_split_line_missing_buffer_fails():
    text = (ROOT / "spice" / "line.spice").read_text().replace("xtb7 ck7 tap7 vdd vss tapbuf\n", "")
    with pytest.raises(power.PowerError):
        power.split_line(text)
