"""Known answers for the supply sensitivity of the model bench."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import blocks  # noqa: E402
import ripple  # noqa: E402
from benchcommon import BenchError  # noqa: E402

VDD = 0.7
PERIOD = 1 / 1.5e9
PS = 1e-12


# Slopes

def table(slopes, delays, supplies=(0.69, 0.70, 0.71)):
    return [(supply, {path: delays[path] + slopes[path] * (supply - VDD) for path in blocks.SUPPLY_PATHS})
            for supply in supplies]


SLOPES = {"rx": -121 * PS / 1.0, "line": -880 * PS, "tb0": -74 * PS, "tb16": -72 * PS}
DELAYS = {"rx": 78 * PS, "line": 669 * PS, "tb0": 25.6 * PS, "tb16": 25.2 * PS}


def test_known_slopes_and_nominal_delays():
    slopes, delays = blocks.supply_slopes(table(SLOPES, DELAYS), VDD)
    for path in blocks.SUPPLY_PATHS:
        assert slopes[path] == pytest.approx(SLOPES[path], rel=1e-9)
        assert delays[path] == pytest.approx(DELAYS[path], rel=1e-9)


def test_row_order_does_not_matter():
    forward = blocks.supply_slopes(table(SLOPES, DELAYS), VDD)[0]
    backward = blocks.supply_slopes(table(SLOPES, DELAYS)[::-1], VDD)[0]
    assert forward == pytest.approx(backward)


def test_sign_follows_the_delays():
    rising = {path: -slope for path, slope in SLOPES.items()}
    slopes, _ = blocks.supply_slopes(table(rising, DELAYS), VDD)
    assert all(slopes[path] > 0 for path in blocks.SUPPLY_PATHS)
    # supplies swapped against their delays flip every sign
    swapped = [(supply, figures) for supply, (_, figures) in
               zip((0.71, 0.70, 0.69), table(SLOPES, DELAYS))]
    slopes, _ = blocks.supply_slopes(swapped, VDD)
    assert slopes["line"] == pytest.approx(-SLOPES["line"])


def test_two_supplies_are_enough_and_nominal_is_interpolated():
    slopes, delays = blocks.supply_slopes(table(SLOPES, DELAYS, (0.69, 0.71)), VDD)
    assert slopes["rx"] == pytest.approx(SLOPES["rx"])
    assert delays["line"] == pytest.approx(DELAYS["line"])


def test_model_entries():
    entries = blocks.supply_parameters(SLOPES, DELAYS)
    assert entries["rx_vdd_sens"] == pytest.approx(-121e-12)
    assert entries["line_vdd_sens"] == pytest.approx(-880 / 669)
    assert entries["tap_vdd_sens"] == pytest.approx(-73e-12)


@pytest.mark.parametrize("rows", [
    table(SLOPES, DELAYS, (0.70,)),
    table(SLOPES, DELAYS, (0.70, 0.70)),
    [(0.69, {"rx": 1e-10, "line": 6e-10, "tb0": 2e-11}), (0.71, {"rx": 1e-10, "line": 6e-10, "tb0": 2e-11})],
    [(0.69, dict(DELAYS, line=float("nan"))), (0.71, DELAYS)],
    [(0.69, dict(DELAYS, tb16=-1e-12)), (0.71, DELAYS)],
    [(float("nan"), DELAYS), (0.71, DELAYS)],
])
def test_missing_or_garbled_rows_fail(rows):
    with pytest.raises(BenchError):
        blocks.supply_slopes(rows, VDD)


# Edges of one run

def ramps(edges, vdd=VDD, rise=20e-12, step=1e-12, stop=6 * PERIOD):
    """A node that rises at each of edges (time of the half-way point) and falls half a period on."""
    t = np.arange(0.0, stop, step)
    v = np.zeros_like(t)
    for at in edges:
        up = np.clip((t - at) / rise + 0.5, 0, 1)
        down = np.clip((t - at - PERIOD / 2) / rise + 0.5, 0, 1)
        v = np.maximum(v, vdd * (up - down))
    return t, v


def run(rx=78e-12, line=669e-12, tb0=25e-12, tb16=26e-12):
    inputs = 40e-12 + PERIOD * np.arange(6)
    t, positive = ramps(inputs, vdd=0.2)
    wave = {"v(sp)": 0.25 + positive, "v(sn)": 0.45 - positive}
    ck0 = inputs + rx
    for node, at in (("ck0", ck0), ("tap0", ck0 + tb0), ("ck16", ck0 + line), ("tap16", ck0 + line + tb16)):
        wave[f"v({node})"] = ramps(at)[1]
    return t, wave


def write(path, t, wave):
    names = ["time"] + list(wave)
    rows = [" ".join(f"{value:.12e}" for value in [t[k]] + [wave[name][k] for name in wave]) for k in range(t.size)]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


def test_path_delays_from_a_run(tmp_path):
    wave = tmp_path / "supply.txt"
    write(wave, *run())
    delays = blocks.supply_delays(wave, VDD, PERIOD)
    assert delays["rx"] == pytest.approx(78e-12, abs=0.05e-12)
    assert delays["line"] == pytest.approx(669e-12, abs=0.05e-12)
    assert delays["tb0"] == pytest.approx(25e-12, abs=0.05e-12)
    assert delays["tb16"] == pytest.approx(26e-12, abs=0.05e-12)


def test_line_far_from_lock_fails():
    t, wave = run(line=400e-12)
    with pytest.raises(BenchError, match="not near lock"):
        blocks.path_edges(t, wave, VDD, PERIOD)


def test_tap_before_its_node_fails():
    t, wave = run(tb16=-10e-12)
    with pytest.raises(BenchError, match="tap16"):
        blocks.path_edges(t, wave, VDD, PERIOD)


def test_missing_probe_fails():
    t, wave = run()
    del wave["v(ck16)"]
    with pytest.raises(BenchError, match="ck16"):
        blocks.path_edges(t, wave, VDD, PERIOD)


def test_missing_wave_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        blocks.supply_delays(tmp_path / "none.txt", VDD, PERIOD)


# Transistor ripple check


def test_whole_period_pp_of_a_sampled_sine():
    cycles = 6.0
    values = 3e-12 * np.sin(2 * np.pi * np.arange(30) / cycles + 0.3)
    pp, periods = ripple.whole_period_pp(values, cycles)
    assert periods == 5
    expected = values[:30].max() - values[:30].min()
    assert pp == pytest.approx(expected)
    assert 5.5e-12 < pp <= 6e-12


def test_partial_period_is_left_out():
    values = np.r_[np.zeros(12), 9e-12, 0.0]
    pp, periods = ripple.whole_period_pp(values, 6.0)
    assert (pp, periods) == (0.0, 2)
    # a longer period reaches the outlier
    assert ripple.whole_period_pp(values, 7.0) == (pytest.approx(9e-12), 2)


@pytest.mark.parametrize("values, cycles", [([1e-12] * 5, 6.0), ([1e-12, float("nan")] * 6, 6.0),
                                            ([1e-12] * 12, 0.0), ([], 6.0)])
def test_too_short_or_garbled_times_fail(values, cycles):
    with pytest.raises(BenchError):
        ripple.whole_period_pp(values, cycles)


def test_tap16_against_the_next_input_edge():
    t, wave = run(rx=78e-12, line=669e-12, tb16=26e-12)
    times = ripple.tap16_times(t, wave, VDD, PERIOD, [1, 2, 3])
    assert times == pytest.approx([78e-12 + 669e-12 + 26e-12 - PERIOD] * 3, abs=0.05e-12)
    # the input stops after edge 4, so edge 4 has no next edge to be measured against
    quiet = t > 4.5 * PERIOD
    wave["v(sp)"][quiet], wave["v(sn)"][quiet] = 0.25, 0.45
    assert ripple.tap16_times(t, wave, VDD, PERIOD, [1, 2, 3]).size == 3
    with pytest.raises(BenchError, match="input edge 5"):
        ripple.tap16_times(t, wave, VDD, PERIOD, [1, 2, 3, 4])


def test_setup_header_and_cells_from_the_corner(tmp_path, monkeypatch):
    import benchcommon
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    corner = benchcommon.corner_settings("ss")
    header, netlist = benchcommon.write_setup(tmp_path, corner, ("rx",))
    text = header.read_text()
    assert "7nm_SS.pm" in text and ".param vdd=0.665" in text and ".param cscale=1.2" in text
    assert ".subckt rx" in netlist.read_text()
    assert "/pdk/asap7" in (tmp_path / ".spiceinit").read_text()


def test_setup_fails_without_pdk_corner_or_netlist(tmp_path, monkeypatch):
    import benchcommon
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(benchcommon.BenchError):
        benchcommon.write_setup(tmp_path, benchcommon.corner_settings("tt"), ("rx",))
    with pytest.raises(benchcommon.BenchError):
        benchcommon.corner_settings("nokit")
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    with pytest.raises(benchcommon.BenchError):
        benchcommon.write_setup(tmp_path, benchcommon.corner_settings("tt"), ("nocell",))
