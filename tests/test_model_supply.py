"""Known answers of the model under supply ripple."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import modelrun  # noqa: E402
from modelrun import ModelError  # noqa: E402
from test_modelrun import PERIOD_FS, V0, known_params  # noqa: E402

PERIOD = PERIOD_FS * 1e-15
AMPLITUDE = 0.010


def supply_params(rx=0.0, line=0.0, tap=0.0):
    params = known_params()
    params["scalars"].update(rx_vdd_sens=rx, line_vdd_sens=line, tap_vdd_sens=tap)
    return params


def ripple(workdir, params, mhz, cp_en):
    figures = modelrun.run("model_supply_tb", params, workdir,
                           dict(freq_hz=1 / PERIOD, vlock=V0, ripple_mhz=mhz, cp_en=cp_en),
                           expect=["supply_jitter_pp_ps", f"supply_pp_{mhz}mhz"])
    return figures[f"supply_pp_{mhz}mhz"]


def test_open_loop_adds_every_share(tmp_path):
    # 6.67 ps per 10 mV from each of receiver, line and tap buffer, all slower at low supply
    share = 0.667e-12 / AMPLITUDE
    alone = ripple(tmp_path, supply_params(rx=-share), 5, 0)
    assert alone == pytest.approx(2 * 0.667, rel=0.01)
    together = ripple(tmp_path, supply_params(rx=-share, line=-share / PERIOD, tap=-share), 5, 0)
    assert together == pytest.approx(6 * 0.667, rel=0.01)


def test_line_share_opposing_the_receiver_cancels(tmp_path):
    share = 0.667e-12 / AMPLITUDE
    assert ripple(tmp_path, supply_params(rx=-share, line=share / PERIOD), 5, 0) < 0.05


def test_loop_removes_the_line_share_but_not_the_receiver(tmp_path):
    line = -1.0
    open_loop = ripple(tmp_path, supply_params(line=line), 1, 0)
    assert open_loop == pytest.approx(2 * AMPLITUDE * PERIOD * 1e12, rel=0.01)
    assert ripple(tmp_path, supply_params(line=line), 1, 1) < 0.2 * open_loop
    # the receiver's 2 ps stays, with the limit cycle of about 2(L+1) pump steps on top
    receiver = ripple(tmp_path, supply_params(rx=-1e-10), 1, 1)
    assert 1.98 < receiver < 2.0 + 0.3


def test_ripple_on_a_set_without_sensitivities_fails(tmp_path):
    with pytest.raises(ModelError, match="no supply sensitivities"):
        modelrun.run("model_supply_tb", known_params(), tmp_path, dict(freq_hz=1 / PERIOD, vlock=V0),
                     expect=["supply_jitter_pp_ps"])


@pytest.mark.parametrize("mhz", [750, -5])
def test_ripple_the_edges_cannot_sample_fails(tmp_path, mhz):
    with pytest.raises(ModelError, match="half the input frequency"):
        ripple(tmp_path, supply_params(rx=-1e-10), mhz, 0)


def test_timing_noise_of_the_set_is_switched_off(tmp_path):
    # with the pump on, noise would move the decisions and so vctrl and tap 16
    quiet = ripple(tmp_path, supply_params(line=-1.0), 5, 1)
    noisy = supply_params(line=-1.0)
    noisy["scalars"]["timing_noise_rms"] = 2e-12
    assert ripple(tmp_path, noisy, 5, 1) == quiet
