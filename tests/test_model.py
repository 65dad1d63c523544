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
