"""Model runs at an input duty other than 50 %: the shift of rx_duty and the pump's time in the model."""

import csv
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import modelparams  # noqa: E402
import modelrun  # noqa: E402
from modelrun import ModelError  # noqa: E402
from test_modelrun import CF, ICP, PERIOD_FS, V0, known_params  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


@pytest.mark.parametrize("duty, expected", [(0.3, 0.2982595738794612), (0.7, 0.6982595738794612)])
def test_input_duty_shifts_rx_duty_of_a_file(duty, expected):
    params = modelrun.with_input_duty(CASES / "model_tt.params", duty)
    assert params["scalars"]["rx_duty"] == pytest.approx(expected, abs=1e-12)
    untouched = modelparams.read(CASES / "model_tt.params")
    assert untouched["scalars"]["rx_duty"] == pytest.approx(0.4982595738794612, abs=1e-12)
    assert params["scalars"]["vpm"] == untouched["scalars"]["vpm"]


def test_input_duty_leaves_the_given_set_alone():
    params = known_params()
    shifted = modelrun.with_input_duty(params, 0.3)
    assert shifted["scalars"]["rx_duty"] == pytest.approx(0.3)
    assert params["scalars"]["rx_duty"] == 0.5


@pytest.mark.parametrize("duty", [0.0, 1.0, -0.3, 1.2, "thirty", None])
def test_input_duty_out_of_range_or_garbled_fails(duty):
    with pytest.raises(ModelError):
        modelrun.with_input_duty(known_params(), duty)


def test_input_duty_pushing_rx_duty_out_fails():
    params = known_params()
    params["scalars"]["rx_duty"] = 0.2
    with pytest.raises(ModelError, match="rx_duty"):
        modelrun.with_input_duty(params, 0.25)


def test_input_duty_of_a_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(ModelError):
        modelrun.with_input_duty(tmp_path / "none.params", 0.3)
    garbled = tmp_path / "garbled.params"
    garbled.write_text((CASES / "model_tt.params").read_text().replace("rx_duty 0.", "rx_duty x0."))
    with pytest.raises(ModelError):
        modelrun.with_input_duty(garbled, 0.3)


@pytest.mark.parametrize("duty", [0.3, 0.7])
def test_pump_runs_for_the_shifted_high_time_over_a_pause(tmp_path, duty):
    # Over a pause Icp flows for tap0's last high time and 3D/4 after its fall, so the charge of the
    # gap tells the duty the model used: 0.3 T or 0.7 T of it, never 0.5 T or the other one.
    pause_cycle = 150
    modelrun.run("model_step_tb", known_params(), tmp_path,
                 dict(band=100, vstart=V0, period_fs=PERIOD_FS, cycles=200, out="pause.csv",
                      pause_fs=20_000_000, pause_cycle=pause_cycle), input_duty=duty)
    rows = list(csv.DictReader(open(tmp_path / "pause.csv")))
    change = abs(float(rows[pause_cycle + 1]["vctrl"]) - float(rows[pause_cycle]["vctrl"]))
    on = duty * PERIOD_FS * 1e-15 + 0.75 * float(rows[pause_cycle]["delay_s"])
    assert change == pytest.approx(ICP * on / CF, rel=1e-3)
    written = (tmp_path / "model_step_tb.params").read_text()
    assert f"input duty of {duty:g}" in written and f"rx_duty {duty!r}" in written


def test_duty_ramps_are_the_model_benchs_six():
    import duty_ramps
    jobs = duty_ramps.ramp_jobs(0.3)
    assert sorted((job[2]["freq_hz"], job[2]["dir"]) for job in jobs) == [
        (1.2e9, -1), (1.2e9, 1), (1.5e9, -1), (1.5e9, 1), (1.8e9, -1), (1.8e9, 1)]
    assert {job[1] for job in jobs} == {"model_ramp_tb"}
    assert len({job[2]["out"] for job in jobs}) == 6 and all("duty30" in job[0] for job in jobs)


def ramp_figures(drops, tap16):
    return {"ramp_lock_drops": drops, "ramp_tap16_ps": tap16, "ramp_band_changes": 3, "band_start": 300,
            "band_end": 303}


@pytest.mark.parametrize("order", [1, -1])
def test_duty_ramps_report_sums_drops_and_takes_the_widest(order):
    import duty_ramps
    results = dict(list({"ramp_1200_rising": ramp_figures(0, 2.5), "ramp_1800_falling": ramp_figures(1, 7.25)}
                        .items())[::order])
    lines = duty_ramps.report(results, 12.0)
    assert "ramp_lock_drops = 1" in lines and "ramp_tap16_ps = 7.25" in lines
    assert "ramp_1800_falling_ramp_tap16_ps = 7.25" in lines


def test_duty_ramps_report_without_a_ramp_fails():
    import duty_ramps
    with pytest.raises(duty_ramps.BenchError):
        duty_ramps.report({"ramp_1200_rising": ramp_figures(0, 2.5),
                           "ramp_1500_rising": {"no_lock": "no lock within the cycle limit before the ramp"}}, 1.0)
    with pytest.raises(ModelError):
        duty_ramps.report({}, 1.0)
