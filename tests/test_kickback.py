import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import kickback  # noqa: E402
from benchcommon import BenchError  # noqa: E402

VDD = 0.7
PERIOD = 1 / kickback.CLOCK_DIV
CF = 0.8e-12
STEP = PERIOD / 400


def waves(steps, bump=1e-4, cycles=kickback.SETTLE_CYCLES + 8, tap_kick=2e-3, drift=-3e-7):
    """Clock, vctrl, its reference copy and the ladder taps over whole cycles: the reference drifts
    by drift a cycle, vctrl moves by steps[k % len(steps)] more in cycle k, just after the rising
    edge, and vctrl and vhi carry a short bump inside every cycle."""
    t = np.arange(0, (cycles + 0.5) * PERIOD, STEP)
    phase = (t / PERIOD) % 1
    clock = np.where((phase >= 0.5) & (phase < 0.98), VDD, 0.0)
    reference = 0.32 + drift * t / PERIOD
    cycle = np.floor(t / PERIOD - 0.5).astype(int)
    moved = np.zeros_like(t)
    total = 0.0
    for k in range(-1, cycles + 1):
        after = (cycle == k) & (phase >= 0.55)
        before_next = (cycle == k) & (phase < 0.55)
        moved[before_next] = total
        total += steps[k % len(steps)]
        moved[after] = total
    inside = (phase >= 0.6) & (phase < 0.62)
    vctrl = reference + moved + np.where(inside, bump, 0.0)
    columns = {"v(clk)": clock, "v(vctrl)": vctrl, "v(vctrl_ref)": reference,
               "v(vhi)": 0.57 + np.where(inside, tap_kick, 0.0), "v(vlo)": np.full_like(t, 0.31)}
    return t, columns


def test_net_charge_and_step_known_answer():
    t, columns = waves([-4e-6])
    figures = kickback.kickback(t, columns, VDD, CF)
    # vctrl falling against the reference means charge drawn out of it
    assert figures["net_step_v"] == pytest.approx(-4e-6, rel=1e-3)
    assert figures["net_charge_c"] == pytest.approx(4e-6 * CF, rel=1e-3)
    assert figures["cycles"] >= 6
    assert figures["period_s"] == pytest.approx(PERIOD, rel=1e-3)


def test_common_drift_cancels():
    t, columns = waves([0.0], drift=-5e-6)
    figures = kickback.kickback(t, columns, VDD, CF)
    assert abs(figures["net_charge_c"]) < 1e-22


def test_excursions_known_answer():
    t, columns = waves([0.0], bump=1e-4, tap_kick=2e-3, drift=0.0)
    figures = kickback.kickback(t, columns, VDD, CF)
    assert figures["vctrl_peak_v"] == pytest.approx(1e-4)
    assert figures["vhi_peak_v"] == pytest.approx(2e-3)
    assert figures["vlo_peak_v"] == pytest.approx(0.0, abs=1e-15)
    assert figures["vhi_cycle_change_v"] == pytest.approx(0.0, abs=1e-15)


@pytest.mark.parametrize("steps, largest", [([1e-6, -4e-6], 4e-6), ([-4e-6, 1e-6], 4e-6),
                                            ([2e-6, 5e-6], -5e-6), ([5e-6, 2e-6], -5e-6)])
def test_largest_cycle_in_either_order(steps, largest):
    t, columns = waves(steps)
    figures = kickback.kickback(t, columns, VDD, CF)
    assert figures["largest_cycle_charge_c"] == pytest.approx(largest * CF, rel=1e-3)
    assert figures["net_step_v"] == pytest.approx(np.mean(steps), rel=0.1)


def test_missing_column_fails():
    t, columns = waves([1e-6])
    del columns["v(vctrl_ref)"]
    with pytest.raises(BenchError, match="no column"):
        kickback.kickback(t, columns, VDD, CF)


def test_garbled_vctrl_fails():
    t, columns = waves([1e-6])
    columns["v(vctrl)"][100] = np.nan
    with pytest.raises(BenchError, match="not a number"):
        kickback.kickback(t, columns, VDD, CF)


def test_run_too_short_fails():
    t, columns = waves([1e-6], cycles=kickback.SETTLE_CYCLES + 1)
    with pytest.raises(BenchError):
        kickback.kickback(t, columns, VDD, CF)


def test_no_filter_fails():
    t, columns = waves([1e-6])
    with pytest.raises(BenchError, match="Cf"):
        kickback.kickback(t, columns, VDD, 0.0)


def test_pump_charge_takes_the_smaller_current():
    params = {"pump_v": np.array([0.3, 0.4]), "pump_t": np.array([-40.0, 125.0]),
              "pump_up": np.array([[10e-9, 30e-9], [20e-9, 40e-9]]),
              "pump_down": np.array([[12e-9, 28e-9], [18e-9, 44e-9]])}
    icp, charge = kickback.pump_charge(params, 0.35, -40.0, 1e-9)
    assert icp == pytest.approx(20e-9)
    assert charge == pytest.approx(20e-18)
    icp, _ = kickback.pump_charge(params, 0.30, 125.0, 1e-9)
    assert icp == pytest.approx(18e-9)


def test_pump_without_current_fails():
    params = {"pump_v": np.array([0.3, 0.4]), "pump_t": np.array([-40.0, 125.0]),
              "pump_up": np.zeros((2, 2)), "pump_down": np.zeros((2, 2))}
    with pytest.raises(BenchError):
        kickback.pump_charge(params, 0.35, -40.0, 1e-9)


def test_crossing_conditions():
    heavy = kickback.corner("ff_heavy_rc")
    assert (heavy["process"], heavy["vdd"], heavy["temp"]) == ("ff", 0.735, -40)
    assert heavy["params"]["rscale"] == 1.2 and heavy["params"]["cscale"] == 1.2
    assert kickback.corner("ss")["params"]["cscale"] == 1.2
