"""Model runner: known answers of the model and failures that must be reported."""

import csv
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import modelparams  # noqa: E402
import modelrun  # noqa: E402
from modelrun import ModelError  # noqa: E402

PERIOD_FS = 666667
V0 = 0.45
KD = 1.0e-9          # s/V, D falls as vctrl rises
ICP = 60e-9
CF = 1.0e-12
LATENCY = 2
STEP_CYCLE = 100


def known_params(latency=LATENCY, leak=0.0):
    """A line whose D depends on vctrl alone, with D = T at V0, and a constant pump."""
    scalars = {name: 0.0 for name in modelparams.SCALARS}
    scalars.update(vdd=0.7, cf=CF, vhi=0.6, vlo=0.3, vpf=0.59, vpm=V0, vps=0.31,
                   cmp_hi_threshold=0.6, cmp_hi_sense=1, cmp_lo_threshold=0.3, cmp_lo_sense=-1,
                   pd_latency=latency, pd_low_edge=0.53, pd_high_edge=1.49, rx_duty=0.5, noise_seed=1,
                   preset_tau_fast=3e-9, preset_tau_middle=4e-9, preset_tau_slow=4e-9)
    line_v = [0.3, 0.6]
    delay = [PERIOD_FS * 1e-15 - KD * (v - V0) for v in line_v]
    line_d = [[[d] * modelparams.BANDS for d in delay]]
    pump = [[ICP, ICP]]
    return dict(scalars=scalars, line_v=line_v, line_t=[25.0], line_d=line_d, pump_v=line_v,
                pump_t=[25.0], pump_up=pump, pump_down=pump, pump_leak=[[leak, leak]])


def step_run(workdir, step_fs, latency=LATENCY):
    figures = modelrun.run("model_step_tb", known_params(latency), workdir,
                           dict(band=100, vstart=V0, period_fs=PERIOD_FS, cycles=260, step_fs=step_fs,
                                step_cycle=STEP_CYCLE, out="step.csv"))
    with open(Path(workdir) / "step.csv") as handle:
        rows = list(csv.DictReader(handle))
    return figures, rows


@pytest.mark.parametrize("step_fs, sign", [(2000, -1), (-2000, 1)])
def test_period_step_slope_and_recovery(tmp_path, step_fs, sign):
    figures, rows = step_run(tmp_path, step_fs)
    assert figures["cycles"] == 260
    assert len(rows) == 260

    # vctrl moves by Icp T / Cf a cycle, against the step
    period = (PERIOD_FS + step_fs) * 1e-15
    vctrl = np.array([float(row["vctrl"]) for row in rows])
    start = STEP_CYCLE + LATENCY + 5
    slope = (vctrl[start + 30] - vctrl[start]) / 30
    assert slope == pytest.approx(sign * ICP * period / CF, rel=5e-3)

    # the error closes at Kd Icp T / Cf a cycle: 2 ps in about 50 cycles, plus the latency
    late = [int(row["late"]) for row in rows]
    after = late[STEP_CYCLE:]
    settled = int(sign < 0)
    assert all(value != settled for value in after[:40])
    recovery = next(k for k, value in enumerate(after) if value == settled)
    expected = abs(step_fs) * 1e-15 / (KD * ICP * period / CF) + LATENCY
    assert abs(recovery - expected) <= 4


@pytest.mark.parametrize("ratio, share", [(0.5, 0.75), (0.6, -0.9)])
def test_pump_gated_by_the_taps(tmp_path, ratio, share):
    # run = tap0 ^ tap8 | tap4 ^ tap12 is high 3D/4 after every tap0 edge, so Icp reaches Cf for
    # 1.5 D/T of the cycle below D = 2T/3: late at 0.5 T (under the window), early at 0.6 T
    period_fs = int(round(PERIOD_FS / ratio))
    modelrun.run("model_step_tb", known_params(), tmp_path,
                 dict(band=0, vstart=V0, period_fs=period_fs, cycles=60, out="gate.csv"))
    vctrl = np.array([float(row["vctrl"]) for row in csv.DictReader(open(tmp_path / "gate.csv"))])
    slope = (vctrl[50] - vctrl[20]) / 30
    assert slope == pytest.approx(share * ICP * period_fs * 1e-15 / CF, rel=1e-2)


@pytest.mark.parametrize("pause_ns, leak", [(100, -2e-9), (20, 3e-9)])
def test_pause_gives_the_tail_and_leakage(tmp_path, pause_ns, leak):
    # Icp flows for tap0's high time and 3D/4 after its last falling edge, leakage for the rest of
    # the gap, and the first edge back integrates it all
    pause_cycle = 150
    figures = modelrun.run("model_step_tb", known_params(leak=leak), tmp_path,
                           dict(band=100, vstart=V0, period_fs=PERIOD_FS, cycles=200, out="pause.csv",
                                pause_fs=pause_ns * 1000000, pause_cycle=pause_cycle))
    assert figures["cycles"] == 200
    rows = list(csv.DictReader(open(tmp_path / "pause.csv")))
    gap = PERIOD_FS * 1e-15 + pause_ns * 1e-9
    assert float(rows[pause_cycle]["period_s"]) == pytest.approx(gap)
    change = float(rows[pause_cycle + 1]["vctrl"]) - float(rows[pause_cycle]["vctrl"])
    delay = float(rows[pause_cycle]["delay_s"])
    on = 0.5 * PERIOD_FS * 1e-15 + 0.75 * delay
    assert abs(change - leak * (gap - on) / CF) == pytest.approx(ICP * on / CF, rel=1e-3)

    # the cycles either side are whole cycles of Icp
    for cycle in (pause_cycle - 1, pause_cycle + 1):
        step = float(rows[cycle + 1]["vctrl"]) - float(rows[cycle]["vctrl"])
        assert abs(step) == pytest.approx(ICP * PERIOD_FS * 1e-15 / CF, rel=1e-3)


def test_error_and_delay_columns(tmp_path):
    _, rows = step_run(tmp_path, 2000)
    row = rows[STEP_CYCLE]
    error = float(row["error_s"])
    assert error == pytest.approx(float(row["delay_s"]) - float(row["period_s"]), abs=2e-18)
    assert float(row["period_s"]) == pytest.approx((PERIOD_FS + 2000) * 1e-15)
    assert error == pytest.approx(-2e-12, abs=0.3e-12)


def test_latency_moves_recovery(tmp_path):
    _, short = step_run(tmp_path / "one", 2000, latency=1)
    _, long = step_run(tmp_path / "four", 2000, latency=4)

    def first_late(rows):
        return next(k for k, row in enumerate(rows[STEP_CYCLE:]) if row["late"] == "1")

    assert first_late(long) - first_late(short) == pytest.approx(3, abs=1)


def test_missing_params_file_fails(tmp_path):
    with pytest.raises(ModelError):
        modelrun.run("model_step_tb", tmp_path / "none.params", tmp_path,
                     dict(band=0, vstart=V0, period_fs=PERIOD_FS, cycles=10, out="step.csv"))


@pytest.mark.parametrize("old, new", [
    ("cf 1e-12", "cf 1e-12x"),
    ("cf 1e-12", "cf 1e-12#farad"),
    ("cf 1e-12", "cf nan"),
    ("cf 1e-12", "cf one"),
    ("cf 1e-12", "cf"),
    ("line_d 0 1 5 ", "line_d 0 x 5 "),
    ("vdd 0.7", "vddd 0.7"),
])
def test_garbled_params_file_fails(tmp_path, old, new):
    path = tmp_path / "garbled.params"
    modelparams.write(path, **known_params())
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ModelError, match="FATAL"):
        modelrun.run("model_step_tb", path, tmp_path,
                     dict(band=0, vstart=V0, period_fs=PERIOD_FS, cycles=10, out="step.csv"))


@pytest.mark.parametrize("line", ["line_d 0 1 511 ", "pump_leak 0 0 ", "pd_latency "])
def test_missing_entry_fails(tmp_path, line):
    path = tmp_path / "short.params"
    modelparams.write(path, **known_params())
    text = path.read_text()
    start = text.index(line)
    path.write_text(text[:start] + text[text.index("\n", start) + 1:])
    with pytest.raises(ModelError, match="missing"):
        modelrun.run("model_step_tb", path, tmp_path,
                     dict(band=0, vstart=V0, period_fs=PERIOD_FS, cycles=10, out="step.csv"))


def test_duplicated_entry_fails(tmp_path):
    path = tmp_path / "twice.params"
    modelparams.write(path, **known_params())
    path.write_text(path.read_text() + "line_d 0 0 7 6e-10\n")
    with pytest.raises(ModelError, match="twice"):
        modelrun.run("model_step_tb", path, tmp_path,
                     dict(band=0, vstart=V0, period_fs=PERIOD_FS, cycles=10, out="step.csv"))


def test_parse_figures():
    text = "# note\na = 1.5\n  b_2 = -3e-3\nx.sv:9: $finish called at 100 (1fs)\n"
    assert modelrun.parse(text, ("a", "b_2")) == {"a": 1.5, "b_2": -3e-3}


@pytest.mark.parametrize("text", [
    "a = 1\nsomething odd\n",
    "a = 1\nERROR: x.sv:3: out of range\n       Time: 0\n",
    "FATAL: x.sv:3: bad\n",
    "a = nan\n",
    "a = 1\na = 2\n",
    "",
])
def test_parse_rejects(text):
    with pytest.raises(ModelError):
        modelrun.parse(text)


def test_parse_missing_figure():
    with pytest.raises(ModelError, match="missing"):
        modelrun.parse("a = 1\n", ("a", "b"))


@pytest.mark.parametrize("ratio, late_fraction", [
    (0.8, 0.0),     # inside the window, early
    (1.2, 1.0),     # inside the window, late
    (0.5, 1.0),     # below pd_low_edge the detector reads late
    (1.6, 0.0),     # above pd_high_edge it compares with the edge after next
])
def test_detector_window(tmp_path, ratio, late_fraction):
    period_fs = int(round(PERIOD_FS / ratio))
    figures = modelrun.run("model_step_tb", known_params(), tmp_path,
                           dict(band=0, vstart=V0, period_fs=period_fs, cycles=40, out="window.csv"))
    assert figures["late_fraction"] == late_fraction


def test_timing_noise_is_seeded(tmp_path):
    params = known_params()
    params["scalars"].update(timing_noise_rms=1e-12, noise_seed=7)
    arguments = dict(band=0, vstart=V0, period_fs=PERIOD_FS, cycles=400, out="noise.csv")
    first = modelrun.run("model_step_tb", params, tmp_path / "a", arguments)
    again = modelrun.run("model_step_tb", params, tmp_path / "b", arguments)
    params["scalars"]["noise_seed"] = 8
    other = modelrun.run("model_step_tb", params, tmp_path / "c", arguments)
    assert first == again
    assert first["vctrl_end"] != other["vctrl_end"]
    # noise of 1 ps against a 0.04 ps step makes decisions close to a coin toss
    assert 0.4 < first["late_fraction"] < 0.6


@pytest.mark.parametrize("ratio, guard", [(1.0, 1.0), (0.9, 1.0), (2.0, 0.0), (3.0, 0.0)])
def test_guard_against_harmonics(tmp_path, ratio, guard):
    period_fs = int(round(PERIOD_FS / ratio))
    figures = modelrun.run("model_step_tb", known_params(), tmp_path,
                           dict(band=0, vstart=V0, period_fs=period_fs, cycles=200, out="guard.csv"))
    assert figures["guard_fraction"] == guard


def test_both_flags_in_lock(tmp_path):
    seconds = []
    figures = modelrun.run("model_step_tb", known_params(), tmp_path,
                           dict(band=0, vstart=V0, period_fs=PERIOD_FS, cycles=400, out="lock.csv"), cpu=seconds)
    assert figures["both_flags_fraction"] == 1.0
    # one run gives one CPU figure, and the figures stay free of it
    assert len(seconds) == 1 and 0 <= seconds[0] < 60
    assert "cpu_s" not in figures


def banded_params(delay_at_vpm):
    """Known line with D = delay_at_vpm(b) at V0, Kd as above."""
    params = known_params()
    bands = np.arange(modelparams.BANDS)
    params["line_d"] = [[delay_at_vpm(bands) - KD * (v - V0) for v in params["line_v"]]]
    return params


def test_lock_from_reset(tmp_path):
    # D = T at band 300 and V0, 1 ps a code
    params = banded_params(lambda b: PERIOD_FS * 1e-15 + 1e-12 * (b - 300))
    figures = modelrun.run("model_lock_tb", params, tmp_path, dict(freq_hz=1e15 / PERIOD_FS, out="lock.csv"))
    assert figures["fail"] == 0
    assert figures["lock_cycles"] < 4000
    assert abs(figures["error_ps"]) < 0.5
    assert 150 <= figures["band"] <= 450
    rows = list(csv.DictReader(open(tmp_path / "lock.csv")))
    assert rows[-1]["locked"] == "1" and rows[0]["locked"] == "0"


def test_lock_fails_when_line_too_short(tmp_path):
    # D near T/3 at every band and level: the detector reads late throughout and no crossing exists
    params = banded_params(lambda b: np.full(b.shape, PERIOD_FS * 1e-15 / 3))
    figures = modelrun.run("model_lock_tb", params, tmp_path, dict(freq_hz=1e15 / PERIOD_FS, out="lock.csv"))
    assert figures["fail"] == 1
    assert figures["lock_cycles"] == 8000
    assert figures["fail_cycle"] < 4000
