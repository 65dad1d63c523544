"""Known answers for the receiver bench's measurements."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dllmeas  # noqa: E402
import rx  # noqa: E402
from benchcommon import BenchError  # noqa: E402

VDD = 0.7
FREQ = 1.8e9
PERIOD = 1 / FREQ
STEP = 0.5e-12


# Synthetic runs

def square(t, first, high, rise=20e-12, fall=30e-12, vdd=VDD, low=0.0):
    """Clock from low to vdd with its rising crossing at first + n T and its falling one high later."""
    phase = np.mod(t - first + PERIOD / 4, PERIOD) - PERIOD / 4
    up = (phase + rise / 2) / rise
    down = (high - phase) / fall + 0.5
    wave = low + (vdd - low) * np.clip(np.minimum(up, down), 0, 1)
    wave[t < first - PERIOD / 4] = low
    return wave


def synthetic_run(path, ck0_high, ck16_high, drop=None, cycles=rx.SETTLE + rx.MEASURED + 3):
    """Input, rxo and every line node as delayed clocks; drop removes pulse n at ck16."""
    t = np.arange(0, cycles * PERIOD + 1e-9, STEP)
    start = 50e-12
    columns = {"v(ckin_p)": square(t, start, PERIOD / 2, 25e-12, 25e-12, 0.375, 0.225)}
    columns["v(ckin_n)"] = 0.6 - columns["v(ckin_p)"]
    columns["v(rxo)"] = square(t, start + 60e-12, PERIOD / 2)
    for k, node in enumerate(rx.NODES):
        high = ck0_high + (ck16_high - ck0_high) * k / 16
        wave = square(t, start + 80e-12 + 40e-12 * k, high)
        if drop is not None and node == "ck16":
            centre = start + 80e-12 + 640e-12 + drop * PERIOD
            wave[(t > centre - PERIOD / 4) & (t < centre + high + PERIOD / 4)] = 0.0
        columns[f"v({node})"] = wave
    names = ["time"] + list(columns)
    data = np.column_stack([t] + list(columns.values()))
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.6e")
    return path


# Duty, edges and delay

def test_duty_known_answer_not_inverted(tmp_path):
    figures = rx.case_figures(synthetic_run(tmp_path / "run.txt", 0.55 * PERIOD, 0.40 * PERIOD), VDD, FREQ)
    assert figures["ck0_duty_pct"] == pytest.approx(55.0, abs=0.05)
    assert figures["ck16_duty_pct"] == pytest.approx(40.0, abs=0.05)
    assert figures["rxo_duty_pct"] == pytest.approx(50.0, abs=0.05)


def test_edge_times_known_answer_rise_and_fall_apart(tmp_path):
    figures = rx.case_figures(synthetic_run(tmp_path / "run.txt", PERIOD / 2, PERIOD / 2), VDD, FREQ)
    # 10-90 % of a 20 ps rising ramp and a 30 ps falling one
    assert figures["ck0_rise_ps"] == pytest.approx(16.0, abs=0.1)
    assert figures["ck0_fall_ps"] == pytest.approx(24.0, abs=0.1)
    assert figures["ck16_rise_ps"] == pytest.approx(16.0, abs=0.1)
    assert figures["ck16_fall_ps"] == pytest.approx(24.0, abs=0.1)


def test_delay_and_line_known_answer(tmp_path):
    figures = rx.case_figures(synthetic_run(tmp_path / "run.txt", PERIOD / 2, PERIOD / 2), VDD, FREQ)
    assert figures["delay_rise_ps"] == pytest.approx(80.0, abs=0.1)
    assert figures["delay_fall_ps"] == pytest.approx(80.0, abs=0.1)
    assert figures["line_ps"] == pytest.approx(640.0, abs=0.1)
    assert figures["lost_measured"] == figures["ck0_lost"] == figures["ck16_lost"] == 0


def test_edge_times_of_one_ramp():
    t = np.arange(0, 200e-12, STEP)
    ramp = np.clip((t - 50e-12) / 40e-12, 0, 1) * VDD
    assert rx.edge_times(t, ramp, VDD, [70e-12], "rise") == pytest.approx([32e-12], abs=0.1e-12)
    with pytest.raises(BenchError):
        rx.edge_times(t, ramp, VDD, [70e-12], "fall")


# Lost pulses

def test_pulse_lost_in_the_measured_cycles(tmp_path):
    figures = rx.case_figures(synthetic_run(tmp_path / "run.txt", PERIOD / 2, PERIOD / 2, drop=rx.SETTLE + 2),
                              VDD, FREQ)
    assert figures["lost_measured"] == 2
    assert figures["ck16_lost"] == 1
    assert figures["ck0_lost"] == 0
    assert np.isnan(figures["ck16_duty_pct"])


def test_first_pulse_lost_is_counted(tmp_path):
    figures = rx.case_figures(synthetic_run(tmp_path / "run.txt", PERIOD / 2, PERIOD / 2, drop=0), VDD, FREQ)
    assert figures["lost_measured"] == 0
    assert figures["ck16_lost"] == 1
    assert figures["ck16_duty_pct"] == pytest.approx(50.0, abs=0.05)


def test_lost_pulses_count():
    inputs = np.arange(10) * PERIOD
    edges = inputs + 100e-12
    assert rx.lost_pulses(inputs, edges, 100e-12, 10 * PERIOD, PERIOD) == 0
    assert rx.lost_pulses(inputs, np.delete(edges, 4), 100e-12, 10 * PERIOD, PERIOD) == 1
    assert rx.lost_pulses(inputs, np.sort(np.append(edges, 4.5 * PERIOD)), 100e-12, 10 * PERIOD, PERIOD) == -1
    with pytest.raises(BenchError):
        rx.lost_pulses(inputs, edges, float("nan"), 10 * PERIOD, PERIOD)


def test_duty_needs_paired_edges():
    with pytest.raises(BenchError):
        rx.duty_pct([0.0, PERIOD], [PERIOD / 2], PERIOD)
    with pytest.raises(BenchError):
        rx.duty_pct([0.0], [PERIOD * 1.2], PERIOD)
    with pytest.raises(BenchError):
        rx.duty_pct([0.0], [float("nan")], PERIOD)


# Worst case

@pytest.mark.parametrize("duties, name, value", [
    ({"a": 51.0, "b": 47.5}, "b", 47.5),
    ({"b": 47.5, "a": 51.0}, "b", 47.5),
    ({"a": 48.9, "b": 51.5}, "b", 51.5),
    ({"b": 51.5, "a": 48.9}, "b", 51.5),
])
def test_worst_duty_is_farthest_from_50(duties, name, value):
    assert rx.worst_duty(duties) == (name, pytest.approx(value))


def test_worst_duty_of_nothing_fails():
    with pytest.raises(dllmeas.MeasurementError):
        rx.worst_duty({})


# Missing or garbled runs

def test_missing_waveform_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        rx.case_figures(tmp_path / "absent.txt", VDD, FREQ)


def test_garbled_waveform_fails(tmp_path):
    path = synthetic_run(tmp_path / "run.txt", PERIOD / 2, PERIOD / 2)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace(lines[100].split()[3], "x1.2", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(dllmeas.MeasurementError):
        rx.case_figures(path, VDD, FREQ)


def test_waveform_without_a_node_fails(tmp_path):
    path = synthetic_run(tmp_path / "run.txt", PERIOD / 2, PERIOD / 2)
    lines = path.read_text().splitlines()
    column = lines[0].split().index("v(ck16)")
    path.write_text("\n".join(" ".join(f for k, f in enumerate(entry.split()) if k != column) for entry in lines) + "\n")
    with pytest.raises(BenchError):
        rx.case_figures(path, VDD, FREQ)


def test_run_too_short_fails(tmp_path):
    path = synthetic_run(tmp_path / "run.txt", PERIOD / 2, PERIOD / 2, cycles=rx.SETTLE + 4)
    with pytest.raises(BenchError):
        rx.case_figures(path, VDD, FREQ)


# Corners and deck

def test_crossing_settings():
    slow_cold, = rx.case_corners(["slow_cold"])
    assert (slow_cold["process"], slow_cold["vdd"], slow_cold["temp"]) == ("ss", 0.665, -40)
    assert slow_cold["params"] == {"rscale": 1.2, "cscale": 1.2, "cwire": 1.5e-16}
    tt, = rx.case_corners(["tt"])
    assert (tt["vdd"], tt["temp"], tt["params"]["rscale"]) == (0.7, 25, 1.0)
    with pytest.raises(BenchError):
        rx.case_corners(["tt_hot"])


def test_deck_sources_and_band(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pd a b late vdd vss\n.ends\n")
    deck = rx.rx_deck(tmp_path, tmp_path / "header.spice", netlist, 0.44, 0.35, 1.2e9).read_text()
    assert "vckp sp 0 pulse(0.2750 0.4250 " in deck
    assert "vckn sn 0 pulse(0.4250 0.2750 " in deck
    assert "vhold_c15 c[15] vdd 0" in deck and "vhold_c16 c[16] vss 0" in deck
    assert "vhold_f0 f[0] vss 0" in deck
    assert "vcontrol vctrl 0 0.440000" in deck
    assert "xrx ckin_p ckin_n rxo vdd vss rx" in deck


def test_deck_at_the_top_band(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pd a b late vdd vss\n.ends\n")
    deck = rx.rx_deck(tmp_path, tmp_path / "header.spice", netlist, 0.40, 0.30, 1.8e9, band=511).read_text()
    assert "vhold_c30 c[30] vdd 0" in deck and "vhold_f14 f[14] vdd 0" in deck
    assert "vckp sp 0 pulse(0.2250 0.3750 " in deck
