"""Known answers for the model bench's own figures."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model  # noqa: E402
import modelrun  # noqa: E402


def ramp(drops, excursion):
    return {"ramp_lock_drops": drops, "ramp_tap16_ps": excursion, "ramp_band_changes": 3.0,
            "band_start": 300.0, "band_end": 297.0}


def test_ramp_totals_sum_drops_and_take_the_worst_in_both_orders():
    results = {"lock_1200": {}, "ramp_1200_rising": ramp(0, 4.4), "ramp_1200_falling": ramp(2, 9.5),
               "ramp_1500_rising": ramp(1, 2.0)}
    assert model.ramp_totals(results) == (3, 9.5)
    reverse = dict(reversed(list(results.items())))
    assert model.ramp_totals(reverse) == (3, 9.5)


def test_ramp_totals_without_a_ramp():
    assert model.ramp_totals({"ramp_1200_rising": ramp(0, 1.0), "ramp_1200_falling": {"no_lock": "x"}}) is None
    with pytest.raises(modelrun.ModelError):
        model.ramp_totals({"lock_1200": {}})


def test_widest_bandwidth_in_both_orders():
    runs = {"bw_1200": {"bandwidth_mhz": 62.7}, "bw_1500": {"bandwidth_mhz": 96.3}, "bw_1800": {"bandwidth_mhz": 63.0},
            "lock_1200": {"bandwidth_mhz": 500.0}}
    assert model.widest(runs)["bandwidth_mhz"] == 96.3
    assert model.widest(dict(reversed(list(runs.items()))))["bandwidth_mhz"] == 96.3
    with pytest.raises(modelrun.ModelError):
        model.widest({"lock_1200": {}})


def test_lock_cycles_counts_a_failed_start_as_the_limit():
    assert model.lock_cycles({"lock_cycles": 1105.0, "fail": 0.0}) == 1105.0
    assert model.lock_cycles({"lock_cycles": 2300.0, "fail": 1.0}) == model.LOCK_LIMIT
    with pytest.raises(KeyError):
        model.lock_cycles({"lock_cycles": 1105.0})


def test_model_jobs_cover_every_run():
    names = [name for name, _, _ in model.model_jobs(25.0)]
    assert sorted(names) == sorted([f"lock_{mhz}" for mhz in (1200, 1500, 1800)]
                                   + [f"bw_{mhz}_{point}" for mhz in (1200, 1500, 1800) for point in (25, 50)]
                                   + [f"ramp_{mhz}_{way}" for mhz in (1200, 1500, 1800)
                                      for way in ("rising", "falling")] + ["supply"])
    plusargs = dict((name, args) for name, _, args in model.model_jobs(125.0))
    assert plusargs["supply"] == {"freq_hz": 1.5e9, "temp_c": 125.0}
    assert plusargs["lock_1200"]["freq_hz"] == 1.2e9 and plusargs["lock_1200"]["temp_c"] == 125.0
    assert plusargs["ramp_1800_falling"]["dir"] == -1
    assert plusargs["bw_1500_25"]["window_point"] == 0.25 and plusargs["bw_1200_25"]["freq_hz"] == 1.2e9


def test_ramp_without_lock_is_no_figure_and_other_stops_raise(monkeypatch):
    def stop(text):
        def run(*args, **kwargs):
            raise modelrun.ModelError(text)
        return run

    monkeypatch.setattr(modelrun, "run", stop("model run stopped:\nFATAL: tb.sv:94: dll_ctrl failed before or during the ramp"))
    figures = model.run_model("p", "d", ("ramp_1200_rising", "model_ramp_tb", {}))
    assert figures == {"no_lock": model.NO_LOCK["dll_ctrl failed"]}
    with pytest.raises(modelrun.ModelError):
        model.run_model("p", "d", ("lock_1200", "model_lock_tb", {}))
    monkeypatch.setattr(modelrun, "run", stop("model run stopped:\nERROR: assertion failed"))
    with pytest.raises(modelrun.ModelError):
        model.run_model("p", "d", ("ramp_1200_rising", "model_ramp_tb", {}))


def test_model_check_counts_as_failed_run(monkeypatch):
    text = ("model run stopped:\nERROR: /tmp/x/main/model/dll_core_model.sv:64: locked with vctrl = 0.3277 V "
            "outside the line table (0.3277 to 0.6057 V)\n       Time: 17191252096  Scope: model_ramp_tb.core")

    def run(*args, **kwargs):
        raise modelrun.ModelError(text)

    monkeypatch.setattr(modelrun, "run", run)
    ramp = model.run_model("p", "d", ("ramp_1800_rising", "model_ramp_tb", {}))
    assert "outside the line table" in ramp["no_lock"] and "ERROR" not in ramp["no_lock"]
    lock = model.run_model("p", "d", ("lock_1200", "model_lock_tb", {}))
    assert lock["fail"] == 1 and lock["lock_cycles"] == model.LOCK_LIMIT
    assert model.lock_cycles(lock) == model.LOCK_LIMIT
    # the bandwidth runs have no such reading, and a testbench's own error is no model check
    with pytest.raises(modelrun.ModelError):
        model.run_model("p", "d", ("bw_1200", "model_bw_tb", {}))
    monkeypatch.setattr(modelrun, "run", lambda *a, **k: (_ for _ in ()).throw(
        modelrun.ModelError("model run stopped:\nERROR: /tmp/x/main/tb/model_lock_tb.sv:80: bad case")))
    with pytest.raises(modelrun.ModelError):
        model.run_model("p", "d", ("lock_1200", "model_lock_tb", {}))


# Lock points and steps

import numpy as np  # noqa: E402

STEP_CF = 1e-12
KD = 1e-9   # 1 ps/mV everywhere in the table
TAP_OFFSET, PD_OFFSET = 2e-12, 0.5e-12


def step_set(base=lambda b: 500e-12 + 0.5e-12 * b, up=(100e-9, 120e-9), down=(80e-9, 60e-9)):
    """D = D0(b) - KD (v - 0.45), straight in vctrl; pump currents flat in vctrl, one per temperature."""
    line_v = np.array([0.30, 0.40, 0.50, 0.60])
    bands = np.arange(512)
    line_d = np.array([[base(bands) - KD * (v - 0.45) for v in line_v]] * 2)
    return {"scalars": {"vlo": 0.32, "vhi": 0.58, "cf": STEP_CF, "tap_offset": TAP_OFFSET, "pd_offset": PD_OFFSET},
            "line_v": line_v, "line_t": [-40.0, 125.0], "line_d": line_d, "pump_v": [0.3, 0.6],
            "pump_t": [-40.0, 125.0], "pump_up": [[up[0]] * 2, [up[1]] * 2],
            "pump_down": [[down[0]] * 2, [down[1]] * 2]}


def test_steps_known_answer():
    points = model.lock_points(step_set())
    smallest, largest = model.step_extremes(points)
    # the step grows as T, and the largest current is up at 125 C, the smallest down at 125 C
    assert largest["step"] == pytest.approx(KD * 120e-9 / 1.2e9 / STEP_CF, rel=1e-9)
    assert (largest["freq"], largest["temp"], largest["direction"]) == (1.2e9, 125.0, "up")
    assert smallest["step"] == pytest.approx(KD * 60e-9 / 1.8e9 / STEP_CF, rel=1e-9)
    assert (smallest["freq"], smallest["temp"], smallest["direction"]) == (1.8e9, 125.0, "down")
    assert all(point["kd"] == pytest.approx(KD, rel=1e-9) for point in points)
    # band 300 at 1.5 GHz: 650 ps - KD (v - 0.45) + 2 ps - 0.5 ps = 666.67 ps
    point = next(p for p in points if p["band"] == 300 and p["freq"] == 1.5e9)
    assert point["vctrl"] == pytest.approx(0.45 + (650e-12 + 1.5e-12 - 1 / 1.5e9) / KD, abs=1e-7)


def test_steps_worst_in_both_orders():
    forward = model.step_extremes(model.lock_points(step_set(up=(120e-9, 100e-9), down=(60e-9, 80e-9))))
    assert (forward[0]["temp"], forward[1]["temp"]) == (-40.0, -40.0)
    backward = model.step_extremes(model.lock_points(step_set(), frequencies=(1.8e9, 1.5e9, 1.2e9)))
    assert (backward[0]["freq"], backward[1]["freq"]) == (1.8e9, 1.2e9)
    points = model.lock_points(step_set())
    assert model.step_extremes(points[::-1])[1]["step"] == model.step_extremes(points)[1]["step"]


def test_usable_window_bounds_the_bands():
    points = model.lock_points(step_set())
    for point in points:
        assert 0.33 - 1e-9 <= point["vctrl"] <= 0.57 + 1e-9
    bands = {p["band"] for p in points if p["freq"] == 1.5e9 and p["temp"] == -40.0}
    # D + 1.5 ps over the usable window: D0 + 121.5 ps down to D0 - 118.5 ps
    period = 1 / 1.5e9
    expected = {b for b in range(512) if 500e-12 + 0.5e-12 * b - 118.5e-12 <= period <= 500e-12 + 0.5e-12 * b + 121.5e-12}
    assert bands == expected


@pytest.mark.parametrize("reverse", [False, True])
def test_slowest_points_in_both_orders(reverse):
    points = model.lock_points(step_set(), temps=[25.0])
    if reverse:
        points = points[::-1]
    lowest = model.slowest_points(points)
    # at 1.5 GHz the first band whose D reaches T at vlo + 10 mV is 91 (D0 545.5 ps)
    assert lowest[1.5e9]["band"] == 91
    assert lowest[1.5e9]["vctrl"] == pytest.approx(0.45 + (545.5e-12 + 1.5e-12 - 1 / 1.5e9) / KD, abs=1e-7)
    assert set(lowest) == set(model.FREQUENCIES)


@pytest.mark.parametrize("change", ["short line", "rising line", "negative current", "no pump table", "no filter"])
def test_steps_bad_set_fails(change):
    params = step_set()
    if change == "short line":
        params = step_set(base=lambda b: np.full(b.shape, 300e-12))
    if change == "rising line":
        params["line_d"] = params["line_d"][:, ::-1, :]
    if change == "negative current":
        params = step_set(down=(-80e-9, 60e-9))
    if change == "no pump table":
        del params["pump_down"]
    if change == "no filter":
        params["scalars"]["cf"] = 0.0
    with pytest.raises(model.BenchError):
        model.step_extremes(model.lock_points(params))


def test_lock_points_at_the_corner_temperature():
    params = step_set()
    params["line_d"][1] += 10e-12
    points = model.lock_points(params, frequencies=(1.5e9,), temps=[42.5])
    assert {point["temp"] for point in points} == {42.5}
    point = next(p for p in points if p["band"] == 300)
    # halfway in temperature: D0 = 650 ps + 5 ps
    assert point["vctrl"] == pytest.approx(0.45 + (655e-12 + 1.5e-12 - 1 / 1.5e9) / KD, abs=1e-7)
    # the currents interpolate to the same temperature: 110 nA up
    up = next(p for p in points if p["band"] == 300 and p["direction"] == "up")
    assert up["icp"] == pytest.approx(100e-9 + 20e-9 * (42.5 + 40) / 165, rel=1e-9)


def test_bandwidth_jobs_at_the_slowest_and_the_startup_points():
    lowest = {freq: {"vctrl": 0.33 + freq / 1e12} for freq in model.FREQUENCIES}
    locks = {"lock_1200": {"fail": 0, "vctrl": 0.51}, "lock_1500": {"fail": 1, "vctrl": float("nan")},
             "lock_1800": {"fail": 0, "vctrl": 0.55}}
    jobs = {name: plusargs for name, top, plusargs in model.bandwidth_jobs(25.0, lowest, locks)}
    assert sorted(jobs) == ["bw_1200_lowest", "bw_1200_startup", "bw_1500_lowest", "bw_1800_lowest",
                            "bw_1800_startup"]
    assert jobs["bw_1500_lowest"]["vlock"] == "0.331500"
    assert jobs["bw_1800_startup"]["vlock"] == "0.550000"
    assert jobs["bw_1200_startup"]["temp_c"] == 25.0
    with pytest.raises(KeyError):
        model.bandwidth_jobs(25.0, lowest, {"lock_1200": locks["lock_1200"]})


def test_unlocked_frequencies_name_each_failed_start_in_order():
    locks = {"lock_1800": {"fail": 1}, "lock_1200": {"fail": 0}, "lock_1500": {"fail": 1}}
    assert model.unlocked_frequencies(locks) == ["1500", "1800"]
    assert model.unlocked_frequencies({"lock_1200": {"fail": 0}}) == []


def test_unlocked_frequencies_without_runs_or_results_fail():
    with pytest.raises(modelrun.ModelError):
        model.unlocked_frequencies({})
    with pytest.raises(KeyError):
        model.unlocked_frequencies({"lock_1200": {}})


def test_no_estimate_or_bandwidth_without_a_lock(monkeypatch, tmp_path, capsys):
    def fake_run(params, rundir, job):
        name, top, _ = job
        assert top != "model_bw_tb"
        if name.startswith("lock_"):
            (rundir / "startup_1200.csv").write_text("cycle\n")
            return {"fail": int(name == "lock_1500"), "lock_cycles": 900.0, "band": 200.0, "vctrl": 0.5,
                    "error_ps": 0.1}
        if name.startswith("ramp_"):
            return {"ramp_lock_drops": 0.0, "ramp_tap16_ps": 2.0, "ramp_band_changes": 3.0,
                    "band_start": 200.0, "band_end": 203.0}
        return {"supply_jitter_pp_ps": 20.0, "supply_pp_100MHz": 20.0}

    def noisy():
        raise AssertionError("the estimate ran without a lock")

    monkeypatch.setattr(model.modelrun, "compile_bench", lambda top, rundir: None)
    monkeypatch.setattr(model, "run_model", fake_run)
    model.model_figures(tmp_path / "quiet.params", noisy, tmp_path, 25.0, {})
    printed = capsys.readouterr().out
    assert "lock_cycles_1500 = 8000" in printed
    assert "supply_jitter_pp_ps = 20" in printed
    assert "bandwidth_mhz" not in printed and "jitter_rms_ps" not in printed


def test_model_runs_add_their_cpu_to_their_part_even_when_they_fail(monkeypatch):
    def run(top, params, rundir, plusargs, cpu):
        cpu.append(2.5 if top == "model_ramp_tb" else 4.0)
        if top == "model_bw_tb":
            raise modelrun.ModelError("model_bw_tb exited with 1")
        return {"ramp_lock_drops": 0.0}

    monkeypatch.setattr(model, "CPU", model.CpuTally())
    monkeypatch.setattr(modelrun, "run", run)
    model.run_model("p", "d", ("ramp_1200_rising", "model_ramp_tb", {}))
    model.run_model("p", "d", ("ramp_1200_falling", "model_ramp_tb", {}))
    with pytest.raises(modelrun.ModelError):
        model.run_model("p", "d", ("bw_1200_25", "model_bw_tb", {}))
    assert model.CPU.parts == {"ramps": (5.0, 2), "bandwidth runs": (4.0, 1)}
