"""Loss count bound, range that locks and the guard near 2T."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import lockrange  # noqa: E402
from benchcommon import BenchError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def params(up=10e-9, down=20e-9, carry=2e-12):
    """A line with Kd = 1 ps/mV and 1 ps band steps, except one of 1 ps + carry from 100 to 101."""
    bands = np.arange(512)
    base = 500e-12 + 1e-12 * bands + carry * (bands > 100)
    line_v = np.array([0.3, 0.6])
    line_d = np.array([[base - (v - 0.3) * 1e-9 for v in line_v] for _ in range(2)])
    scalars = {"vlo": 0.3, "vhi": 0.6, "cf": 1e-12, "tap_offset": 0.0, "pd_offset": 0.0,
               "vpf": 0.59, "vps": 0.31}
    pump = lambda current: np.full((2, 2), current)  # noqa: E731
    return {"scalars": scalars, "line_v": line_v, "line_t": np.array([-40.0, 125.0]),
            "line_d": line_d, "pump_v": line_v, "pump_t": np.array([-40.0, 125.0]),
            "pump_up": pump(up), "pump_down": pump(down)}


# loss count bound

def test_band_step_is_the_larger_neighbour():
    table = params()
    assert lockrange.band_step(table, 0, 100, 0.4) == pytest.approx(3e-12)
    assert lockrange.band_step(table, 0, 101, 0.4) == pytest.approx(3e-12)
    assert lockrange.band_step(table, 0, 50, 0.4) == pytest.approx(1e-12)
    assert lockrange.band_step(table, 1, 0, 0.4) == pytest.approx(1e-12)
    assert lockrange.band_step(table, 1, 511, 0.4) == pytest.approx(1e-12)


@pytest.mark.parametrize("up, down", [(10e-9, 20e-9), (20e-9, 10e-9)])
def test_loss_bound_known_answer(up, down):
    # The worst point has the 3 ps step at 1.8 GHz with the smaller current: delta = Kd Icp T / Cf
    # = 1e-9 * 10e-9 * 555.6e-12 / 1e-12 = 5.556 fs, so K = 2 * 3 ps / (8 * 5.556 fs) = 135.
    cycles, point = lockrange.loss_bound(params(up, down))
    assert cycles == pytest.approx(135.0, rel=1e-6)
    assert point["freq"] == 1.8e9
    assert point["band"] in (100, 101)
    assert point["u"] == pytest.approx(3e-12)


def test_loss_bound_without_a_carry():
    cycles, _ = lockrange.loss_bound(params(carry=0.0))
    assert cycles == pytest.approx(45.0, rel=1e-6)


def test_loss_bound_on_a_set_without_pump_tables_fails():
    table = params()
    del table["pump_up"]
    with pytest.raises(BenchError):
        lockrange.loss_bound(table)


# range that locks

def test_lock_range_known_answer():
    table = params()
    table["scalars"]["tap_offset"] = 1e-12
    table["scalars"]["pd_offset"] = -1e-12
    ranges = lockrange.lock_range(table)
    # band 0 at vpf = 0.59: 500 - 290 ps; band 511 at vps = 0.31: 1013 - 10 ps; 2 ps of offset
    assert set(ranges) == {-40.0, 125.0}
    shortest, longest = ranges[125.0]
    assert shortest == pytest.approx(212e-12)
    assert longest == pytest.approx(1005e-12)


def test_lock_range_with_the_presets_swapped_fails():
    table = params()
    table["scalars"]["vpf"], table["scalars"]["vps"] = 0.31, 0.59
    table["line_d"][:, :, 511] = 400e-12
    with pytest.raises(BenchError):
        lockrange.lock_range(table)


def test_lock_range_on_a_short_table_fails():
    table = params()
    table["line_d"] = table["line_d"][:, :, :300]
    with pytest.raises(BenchError):
        lockrange.lock_range(table)


# guard near 2T

def test_guard_at_the_fundamental_and_the_harmonics():
    for duty in (0.3, 0.5, 0.7):
        assert lockrange.guard_high(1.0, duty)
        assert not lockrange.guard_high(2.0, duty)
        assert not lockrange.guard_high(3.0, duty)
    assert not lockrange.guard_high(0.6, 0.5)
    assert not lockrange.guard_high(1.4, 0.5)


def test_guard_zone_below_half_duty():
    # tap 4 low and tap 12 high need 0.5 - 3x/4 < duty <= 0.5 - x/4 with D = (2 + x) T
    low, high = lockrange.guard_zone(0.45)
    assert low == pytest.approx(2.0 + 0.2 / 3, abs=1e-4)
    assert high == pytest.approx(2.2, abs=1e-4)
    assert lockrange.guard_zone(0.5) is None
    assert lockrange.guard_zone(0.55) is None


# the reset value in the RTL

def test_rtl_loss_count_meets_the_bound_of_the_committed_sets():
    bound = max(lockrange.loss_bound(lockrange.read_set(name))[0] for name in lockrange.SETS)
    assert lockrange.rtl_loss_count() >= bound


def test_rtl_loss_count_read(tmp_path):
    (tmp_path / "rtl").mkdir()
    text = "  localparam logic [9:0] LOSS_COUNT_RESET = 10'd288;\n"
    (tmp_path / "rtl" / "dll_regs.sv").write_text(text)
    (tmp_path / "rtl" / "dll_ctrl.sv").write_text(text)
    assert lockrange.rtl_loss_count(tmp_path) == 288


@pytest.mark.parametrize("regs, ctrl", [
    ("localparam logic [9:0] LOSS_COUNT_RESET = 10'd288;", "localparam logic [9:0] LOSS_COUNT_RESET = 10'd32;"),
    ("localparam logic [7:0] LOSS_COUNT_RESET = 8'd288;", "localparam logic [7:0] LOSS_COUNT_RESET = 8'd288;"),
    ("localparam logic [9:0] LOSS_COUNT_RESET = 8'd200;", "localparam logic [9:0] LOSS_COUNT_RESET = 8'd200;"),
    ("", "localparam logic [9:0] LOSS_COUNT_RESET = 10'd288;"),
])
def test_rtl_loss_count_garbled_fails(tmp_path, regs, ctrl):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "dll_regs.sv").write_text(regs + "\n")
    (tmp_path / "rtl" / "dll_ctrl.sv").write_text(ctrl + "\n")
    with pytest.raises(BenchError):
        lockrange.rtl_loss_count(tmp_path)


def test_committed_sets_read():
    with pytest.raises(BenchError):
        lockrange.read_set("xx")
