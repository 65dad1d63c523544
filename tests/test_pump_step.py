"""Pump step study: step, loss bound and bandwidth over the lock points, and the shaping fit."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import modelparams  # noqa: E402
import pump_step  # noqa: E402
from benchcommon import BenchError  # noqa: E402

PS = 1e12


def write_run(folder, corner="tt", temp=25, up=100e-9, down=200e-9, bandwidth="30", log=None, header=None):
    """A set whose line has Kd = 1 ps/mV and 1 ps band steps at every band, with constant pump
    currents, so delta = 1e-9 * Icp * T / 1 pF, and its command.log with one widest run."""
    folder.mkdir(parents=True, exist_ok=True)
    bands = np.arange(512)
    line_v = np.array([0.3, 0.4, 0.5, 0.6])
    line_d = np.array([[500e-12 + 1e-12 * bands - (v - 0.3) * 1e-9 for v in line_v] for _ in range(2)])
    scalars = {"vdd": 0.7, "cf": 1e-12, "vhi": 0.6, "vlo": 0.3, "vpf": 0.59, "vpm": 0.45, "vps": 0.31,
               "cmp_hi_threshold": 0.6, "cmp_hi_sense": 1, "cmp_lo_threshold": 0.3, "cmp_lo_sense": 1,
               "pd_offset": 0.0, "pd_latency": 1, "pd_low_edge": 0.5, "pd_high_edge": 1.5,
               "tap_offset": 0.0, "rx_duty": 0.5, "timing_noise_rms": 0.0, "noise_seed": 1}
    pump = lambda current: np.full((2, 4), current)  # noqa: E731
    if header is None:
        header = [f"model parameters from the model bench (benches/model.py) at corner {corner}",
                  f"commit abc1234, transistor schematics, vdd 0.7 V, {temp} C"]
    modelparams.write(folder / "model.params", scalars, line_v, [-40.0, 125.0], line_d, line_v, [-40.0, 125.0],
                      pump(up), pump(down), pump(0.0), header=header)
    if log is None:
        log = f"bandwidth_mhz = {bandwidth}\n# widest loop: bw_1200_50, band 400, vctrl 0.4500 V\n"
    (folder / "command.log").write_text(log)
    return folder


def runs(tmp_path, order=("tt", "ff"), **currents):
    settings = {"tt": {"temp": 25}, "ff": {"temp": -40, "up": 300e-9, "down": 300e-9}}
    found = []
    for name in order:
        options = dict(settings[name], **currents.get(name, {}))
        found.append(pump_step.read_run(write_run(tmp_path / name, corner=name, **options)))
    return found


# reading a run

def test_read_run(tmp_path):
    run = pump_step.read_run(write_run(tmp_path / "ff", corner="ff", temp=-40))
    assert (run["name"], run["commit"], run["temp"], run["rscale"]) == ("ff", "abc1234", -40.0, 0.8)
    assert (run["bandwidth_mhz"], run["bandwidth_freq"], run["bandwidth_band"]) == (30.0, 1.2e9, 400)


@pytest.mark.parametrize("log", [
    "",
    "bandwidth_mhz = 30\n",
    "# widest loop: bw_1200_50, band 400, vctrl 0.4500 V\n",
    "bandwidth_mhz = abc\n# widest loop: bw_1200_50, band 400, vctrl 0.4500 V\n",
    "bandwidth_mhz = nan\n# widest loop: bw_1200_50, band 400, vctrl 0.4500 V\n",
    "bandwidth_mhz = -3\n# widest loop: bw_1200_50, band 400, vctrl 0.4500 V\n",
    "bandwidth_mhz = 30\nbandwidth_mhz = 31\n# widest loop: bw_1200_50, band 400, vctrl 0.4500 V\n",
])
def test_garbled_log_fails(tmp_path, log):
    with pytest.raises(BenchError):
        pump_step.read_run(write_run(tmp_path / "tt", log=log))


def test_missing_files_fail(tmp_path):
    folder = write_run(tmp_path / "tt")
    (folder / "command.log").unlink()
    with pytest.raises(BenchError):
        pump_step.read_run(folder)
    with pytest.raises(BenchError):
        pump_step.read_run(tmp_path / "nothing")


def test_garbled_set_fails(tmp_path):
    folder = write_run(tmp_path / "tt")
    path = folder / "model.params"
    path.write_text(path.read_text().replace("cf 1e-12", "cf one"))
    with pytest.raises(modelparams.ParamError):
        pump_step.read_run(folder)


def test_header_without_corner_or_an_unknown_corner_fails(tmp_path):
    with pytest.raises(BenchError):
        pump_step.read_run(write_run(tmp_path / "a", header=["commit abc1234, vdd 0.7 V, 25 C"]))
    with pytest.raises(BenchError):
        pump_step.read_run(write_run(tmp_path / "b", corner="xx"))


def test_widest_run_off_the_window_fails(tmp_path):
    log = "bandwidth_mhz = 30\n# widest loop: bw_1800_50, band 500, vctrl 0.4500 V\n"
    run = pump_step.read_run(write_run(tmp_path / "tt", log=log))
    with pytest.raises(BenchError):
        pump_step.run_step(run)


# known answers

def test_built_step_loss_and_bandwidth(tmp_path):
    # delta = 1e-9 * Icp * T / 1e-12: at tt 0.0556 ps (100 nA, 1.8 GHz) to 0.1667 ps (200 nA,
    # 1.2 GHz), at ff 0.1667 to 0.25 ps. Loss bound 2 * 1 ps / (8 delta min). delta * f is
    # 0.1 and 0.2 ps/ns at tt, so the widest run (30 MHz, mean 0.15 ps/ns) scales to 40 MHz.
    title, about, rows = pump_step.study(runs(tmp_path))[0]
    assert title == "as built"
    tt, ff, both = rows["tt"], rows["ff"], rows["all"]
    assert tt["min"] * PS == pytest.approx(1 / 18, rel=1e-6)
    assert tt["max"] * PS == pytest.approx(1 / 6, rel=1e-6)
    assert tt["ratio"] == pytest.approx(3.0, rel=1e-6)
    assert tt["loss"] == pytest.approx(2 / (8 / 18), rel=1e-6)
    assert tt["slew"] * PS / 1e9 == pytest.approx(0.2, rel=1e-6)
    assert tt["bandwidth"] == pytest.approx(40.0, rel=1e-6)
    assert ff["min"] * PS == pytest.approx(1 / 6, rel=1e-6)
    assert ff["max"] * PS == pytest.approx(0.25, rel=1e-6)
    assert ff["bandwidth"] == pytest.approx(30.0, rel=1e-6)
    assert (both["min"], both["max"]) == (tt["min"], ff["max"])
    assert both["ratio"] == pytest.approx(4.5, rel=1e-6)
    assert both["bandwidth"] == pytest.approx(40.0, rel=1e-6)
    assert about["margin"] == pytest.approx(0.18 / 0.25, rel=1e-6)


def test_worst_does_not_hang_on_order(tmp_path):
    # the larger pump at ff in one case and at tt in the other
    first = pump_step.study(runs(tmp_path / "a", ("tt", "ff")))[0][2]
    second = pump_step.study(runs(tmp_path / "b", ("ff", "tt")))[0][2]
    for name in ("tt", "ff", "all"):
        for key in ("min", "max", "loss", "slew", "bandwidth"):
            assert first[name][key] == pytest.approx(second[name][key], rel=1e-9)
    swapped = runs(tmp_path / "c", ("ff", "tt"), tt={"up": 300e-9, "down": 300e-9},
                   ff={"up": 100e-9, "down": 200e-9})
    rows = pump_step.study(swapped)[0][2]
    assert rows["ff"]["min"] * PS == pytest.approx(1 / 18, rel=1e-6)
    assert rows["tt"]["max"] * PS == pytest.approx(0.25, rel=1e-6)


def test_one_scale_and_own_reference(tmp_path):
    # Over all, 0.0556 to 0.25 ps is 4.5 times, under the plan's 5.14, so one scale centres it:
    # margin sqrt(5.143 / 4.5). The own reference at rscale 1 (tt) and 0.8 (ff) gives
    # Kd * T * I / (rscale Cf), which spreads 1.5 * 1.25 times.
    results = {title: about for title, about, _ in pump_step.study(runs(tmp_path))}
    assert results["one scale on Icp or Cf"]["margin"] == pytest.approx(math.sqrt(0.18 / 0.035 / 4.5), rel=1e-3)
    assert results["own reference, I/rscale"]["margin"] == pytest.approx(math.sqrt(0.18 / 0.035 / 1.875), rel=1e-3)


def test_smooth_reading_of_a_straight_line_is_the_table(tmp_path):
    table = pump_step.study(runs(tmp_path), reading="table")[0][2]
    smooth = pump_step.study(runs(tmp_path), reading="smooth")[0][2]
    for key in ("min", "max", "loss", "bandwidth"):
        assert smooth["all"][key] == pytest.approx(table["all"][key], rel=1e-9)


def test_targets(tmp_path):
    found = runs(tmp_path)
    points = pump_step.prepare(found)
    lower, upper = pump_step.limits("bandwidth", points, found)
    # tt's slew limit is 50 MHz * 0.15 ps/ns / 30 MHz = 0.25 ps/ns, so 0.1389 ps at 1.8 GHz
    here = [k for k, point in enumerate(points) if point.get("here") and point["corner"] == "tt"
            and point["freq"] == 1.8e9]
    assert upper[here[0]] * PS == pytest.approx(0.25 / 1.8, rel=1e-6)
    with pytest.raises(BenchError):
        pump_step.limits("nothing", points, found)


# shaping fit

@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_fit_known_answer(order):
    # Group a needs four times group b. With 1, 2 or 3 units the best is 3 against 1, which pools
    # 0.03 to 0.08 (2.67 times) inside the plan's 5.14 times: margin sqrt(5.143 / 2.667) = 1.389.
    values = {"a": [0.01e-12, 0.02e-12], "b": [0.04e-12, 0.08e-12]}
    steps = values[order[0]] + values[order[1]]
    groups = [order[0]] * 2 + [order[1]] * 2
    scale, chosen, margin = pump_step.fit(steps, groups, [1.0, 2.0, 3.0])
    assert margin == pytest.approx(math.sqrt(0.18 / 0.035 / (0.08 / 0.03)), rel=2e-3)
    assert chosen == {"a": 3.0, "b": 1.0}
    shaped = [step * scale * chosen[group] for step, group in zip(steps, groups)]
    assert min(shaped) / 0.035e-12 == pytest.approx(margin, rel=1e-6)


def test_fit_with_limits_a_step():
    scale, _, margin = pump_step.fit([1.0, 1.0], [0, 0], [1.0], lower=[0.5, 0.25], upper=[2.0, 4.0])
    assert scale == pytest.approx(1.0, rel=1e-3)
    assert margin == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("steps, groups, factors, lower", [
    ([], [], [1.0], 0.035e-12),
    ([1e-13], [0, 1], [1.0], 0.035e-12),
    ([1e-13, -1e-13], [0, 0], [1.0], 0.035e-12),
    ([1e-13, float("nan")], [0, 0], [1.0], 0.035e-12),
    ([1e-13], [0], [0.0], 0.035e-12),
    ([1e-13, 2e-13], [0, 0], [1.0], [0.035e-12] * 3),
])
def test_fit_rejects_bad_input(steps, groups, factors, lower):
    with pytest.raises(BenchError):
        pump_step.fit(steps, groups, factors, lower=lower)


def test_legs_never_lose_to_one_scale(tmp_path):
    results = {title: about for title, about, _ in pump_step.study(runs(tmp_path), most=3)}
    for title in ("Icp legs on the coarse code", "Icp legs on coarse code and preset level",
                  "Cf units on the coarse code"):
        assert results[title]["margin"] >= results["one scale on Icp or Cf"]["margin"] * 0.999


def test_cubic_slope():
    x = [0.3, 0.4, 0.5, 0.6]
    assert pump_step.cubic_slope(x, [3 - 2 * v for v in x], 0.43) == pytest.approx(-2.0, rel=1e-9)
    # between the secants around an inner point of a convex falling curve
    y = [math.exp(-10 * v) for v in x]
    slope = pump_step.cubic_slope(x, y, 0.4)
    assert (y[1] - y[0]) / 0.1 < slope < (y[2] - y[1]) / 0.1
    with pytest.raises(BenchError):
        pump_step.cubic_slope([0.3, 0.4], [1.0, 0.5], 0.35)


def test_main_fails_on_a_missing_corner(tmp_path):
    write_run(tmp_path / "tt")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "pump_step.py"), "--run", str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "pump_step:" in done.stderr
