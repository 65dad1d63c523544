"""Line table reading: known answers of the monotone cubic, in Python and in the model."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import linetable  # noqa: E402
import modelparams  # noqa: E402
import modelrun  # noqa: E402
from benchcommon import BenchError  # noqa: E402

# A bent table: secants -2 and -1 per volt over spacings of 0.1 and 0.2 V. By hand, the slopes at
# the points are -2.3333 (three-point end), -1.3846 (weighted harmonic mean) and -0.3333, and the
# cubic gives 1.088141 at 0.35 V, where the straight segment gives 1.1.
BENT_V = np.array([0.30, 0.40, 0.60])
BENT_Y = np.array([1.2, 1.0, 0.8])
BENT_SLOPES = [-7 / 3, -18 / 13, -1 / 3]


def bent_table(scale=500e-12, temps=(-40.0, 125.0)):
    bands = np.arange(modelparams.BANDS)
    return np.array([[scale * y * (1 + bands / 512) * (1 + 0.5 * j) for y in BENT_Y] for j in range(len(temps))])


def test_knot_slopes_known_answer():
    assert linetable.knot_slopes(BENT_V, BENT_Y) == pytest.approx(BENT_SLOPES, rel=1e-9)
    # reversed in sign, the slopes turn with it
    assert linetable.knot_slopes(BENT_V, -BENT_Y) == pytest.approx([-s for s in BENT_SLOPES], rel=1e-9)


def test_value_and_slope_known_answer():
    slopes = linetable.knot_slopes(BENT_V, BENT_Y)
    assert linetable.value(BENT_V, BENT_Y, slopes, 0.35) == pytest.approx(1.088141, rel=1e-6)
    assert linetable.value(BENT_V, BENT_Y, slopes, 0.40) == pytest.approx(1.0, rel=1e-12)
    assert linetable.slope(BENT_V, BENT_Y, slopes, 0.40) == pytest.approx(-18 / 13, rel=1e-9)
    # flat past both ends, as the model holds D there
    assert linetable.value(BENT_V, BENT_Y, slopes, 0.25) == pytest.approx(1.2)
    assert linetable.value(BENT_V, BENT_Y, slopes, 0.65) == pytest.approx(0.8)
    assert linetable.slope(BENT_V, BENT_Y, slopes, 0.65) == 0.0


def test_slope_is_continuous_at_the_points():
    # The straight segments jump from -2 to -1 at 0.40 V; the cubic does not.
    slopes = linetable.knot_slopes(BENT_V, BENT_Y)
    below = linetable.slope(BENT_V, BENT_Y, slopes, 0.40 - 1e-9)
    above = linetable.slope(BENT_V, BENT_Y, slopes, 0.40 + 1e-9)
    assert below == pytest.approx(above, rel=1e-6)


def test_straight_table_stays_straight():
    v = np.array([0.3, 0.35, 0.45, 0.6])
    y = 700e-12 - 1e-9 * (v - 0.3)
    slopes = linetable.knot_slopes(v, y)
    for at in (0.31, 0.4, 0.52):
        assert linetable.value(v, y, slopes, at) == pytest.approx(700e-12 - 1e-9 * (at - 0.3), rel=1e-12)
        assert linetable.slope(v, y, slopes, at) == pytest.approx(-1e-9, rel=1e-9)
    two = linetable.knot_slopes(v[[0, -1]], y[[0, -1]])
    assert two == pytest.approx([-1e-9, -1e-9], rel=1e-9)


def test_steep_bend_stays_monotone():
    # Kd falls forty times within the table, as near the starved end
    v = np.array([0.31, 0.32, 0.34, 0.38, 0.45, 0.58])
    y = np.array([2000, 1700, 1350, 1120, 1030, 1000]) * 1e-12
    slopes = linetable.knot_slopes(v, y)
    fine = np.linspace(v[0], v[-1], 2001)
    curve = np.array([linetable.value(v, y, slopes, at) for at in fine])
    assert np.all(np.diff(curve) < 0)


def test_line_kd_sign_temperature_and_crossing():
    line = linetable.Line(BENT_V, [-40.0, 125.0], bent_table())
    # Kd is -dD/dv, so positive; band 0 at -40 C is 500 ps times the bent curve
    assert line.kd(0, 0.40, -40.0) == pytest.approx(500e-12 * 18 / 13, rel=1e-9)
    assert line.delay(0, 0.35, -40.0) == pytest.approx(500e-12 * 1.088141, rel=1e-6)
    # linear in temperature: halfway between 1 and 1.5 times
    assert line.delay(0, 0.35, 42.5) == pytest.approx(500e-12 * 1.088141 * 1.25, rel=1e-6)
    assert line.kd(0, 0.40, 42.5) == pytest.approx(1.25 * 500e-12 * 18 / 13, rel=1e-9)
    vctrl = line.crossing(0, 500e-12 * 1.088141, -40.0)
    assert vctrl == pytest.approx(0.35, abs=1e-6)
    with pytest.raises(BenchError):
        line.crossing(0, 700e-12, -40.0)


@pytest.mark.parametrize("change", ["rising", "flat", "one point", "shape", "not positive", "v falls"])
def test_bad_table_fails(change):
    v, table = BENT_V.copy(), bent_table()
    if change == "rising":
        table[1, 2, 300] = table[1, 1, 300] * 1.01
    if change == "flat":
        table[0, 1, 7] = table[0, 0, 7]
    if change == "one point":
        v, table = v[:1], table[:, :1, :]
    if change == "shape":
        table = table[:, :2, :]
    if change == "not positive":
        table[0, 2, 0] = 0.0
    if change == "v falls":
        v = v[::-1]
    with pytest.raises(BenchError):
        linetable.Line(v, [-40.0, 125.0], table)


# The model's own reading

def model_params(table, line_v=BENT_V):
    scalars = {name: 0.0 for name in modelparams.SCALARS}
    scalars.update(vdd=0.7, cf=1e-12, vhi=0.6, vlo=0.3, vpf=0.59, vpm=0.45, vps=0.31,
                   cmp_hi_threshold=0.6, cmp_hi_sense=1, cmp_lo_threshold=0.3, cmp_lo_sense=-1,
                   pd_latency=1, pd_low_edge=0.53, pd_high_edge=1.49, rx_duty=0.5, noise_seed=1)
    pump = [[60e-9] * 2] * 2
    return dict(scalars=scalars, line_v=line_v, line_t=[-40.0, 125.0], line_d=table, pump_v=[0.3, 0.6],
                pump_t=[-40.0, 125.0], pump_up=pump, pump_down=pump, pump_leak=[[0.0] * 2] * 2)


def test_model_reads_the_table_as_the_cubic(tmp_path):
    table = bent_table()
    figures = modelrun.run("model_line_tb", model_params(table), tmp_path,
                           {"band": 256, "temp": 42.5, "v_low": 0.30, "v_high": 0.60, "count": 13})
    line = linetable.Line(BENT_V, [-40.0, 125.0], table)
    for k, v in enumerate(np.linspace(0.30, 0.60, 13)):
        assert figures[f"delay_{k}"] == pytest.approx(line.delay(256, v, 42.5), rel=1e-9)
        if 0 < k < 12:
            assert figures[f"kd_{k}"] == pytest.approx(line.kd(256, v, 42.5), rel=1e-4)
    # band 256 at 0.35 V and 42.5 C: 1.5 times the curve, times 1.25
    assert figures["delay_2"] == pytest.approx(500e-12 * 1.5 * 1.25 * 1.088141, rel=1e-6)


def test_model_stops_on_a_table_that_does_not_fall(tmp_path):
    table = bent_table()
    table[0, 2, 100] = table[0, 1, 100]
    with pytest.raises(modelrun.ModelError, match="must fall"):
        modelrun.run("model_line_tb", model_params(table), tmp_path,
                     {"band": 0, "temp": 25.0, "v_low": 0.3, "v_high": 0.6, "count": 3})
