"""Known answers for the block measurements of the model bench."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import blocks  # noqa: E402
from benchcommon import BenchError  # noqa: E402

VDD = 0.7


# Echoed figures

def test_echoed_value():
    assert blocks.echoed("x\npd_low_edge = 0.537\ny = 2\n", "pd_low_edge") == pytest.approx(0.537)


@pytest.mark.parametrize("text", ["nothing here\n", "a = 1\na = 2\n", "a = 1.2.3\n", "a = nan\n"])
def test_echoed_missing_twice_or_garbled_fails(text):
    with pytest.raises(BenchError):
        blocks.echoed(text, "a")


# Headers

HEADER = "* ss\n.include models.pm\n.temp 125\n.param vdd=0.665\n"


def test_header_at_other_temperature(tmp_path):
    source = tmp_path / "header.spice"
    source.write_text(HEADER)
    text = blocks.header_at(source, -40.0, tmp_path).read_text()
    assert ".temp -40\n" in text and ".temp 125" not in text
    assert ".param vdd=0.665" in text


@pytest.mark.parametrize("text", ["* no temperature\n", HEADER + ".temp 25\n"])
def test_header_without_one_temp_line_fails(tmp_path, text):
    source = tmp_path / "header.spice"
    source.write_text(text)
    with pytest.raises(BenchError):
        blocks.header_at(source, -40.0, tmp_path)


# Filter capacitor

PASSIVES = {"cscale": 1.2, "rscale": 0.8, "cwire": 1.5e-16}


@pytest.mark.parametrize("text, value", [
    ("'0.8p*cscale'", 0.96e-12),
    ("{cwire*cscale}", 1.8e-16),
    ("2f", 2e-15),
    ("1meg", 1e6),
    ("'10k*rscale'", 8e3),
    ("1.5e-12", 1.5e-12),
])
def test_spice_value(text, value):
    assert blocks.spice_value(text, PASSIVES) == pytest.approx(value, rel=1e-9)


@pytest.mark.parametrize("text", ["'0.8p*'", "'0.8p*cfactor'", "'import os'", "''"])
def test_spice_value_garbled_fails(text):
    with pytest.raises(BenchError):
        blocks.spice_value(text, PASSIVES)


NETLIST = """* cells
.subckt cmp clk inp inn out vdd vss
Cx inp vss 5p m=1
.ends
.subckt cp late en pre1 pre0 vpf vpm vps vn vp vctrl vdd vss
Cf vctrl vss '0.8p*cscale' m=1
Cdum dummy vss '100f*cscale' m=1
Cw0 lateb vss 'cwire*cscale' m=1
.ends
"""


def test_filter_capacitance_from_netlist():
    assert blocks.filter_capacitance(NETLIST, PASSIVES) == pytest.approx(0.96e-12)


@pytest.mark.parametrize("text", [NETLIST.replace(".subckt cp ", ".subckt cpx "),
                                  NETLIST.replace("Cf vctrl", "Cf other"),
                                  NETLIST.replace("'0.8p*cscale' m=1", "'0.8p*cscale' m=2")])
def test_filter_capacitance_missing_or_garbled_fails(text):
    with pytest.raises(BenchError):
        blocks.filter_capacitance(text, PASSIVES)


# Line table

LEVELS = {"vhi": 0.574, "vlo": 0.315}


def test_line_levels_reach_past_the_window():
    grid = blocks.line_levels(LEVELS)
    assert grid[0] == pytest.approx(0.312) and grid[-1] == pytest.approx(0.577)
    assert np.all(np.diff(grid) > 0)
    # the middle point is vpm, and the starved end has the finest steps
    assert grid[blocks.LINE_MIDDLE] == pytest.approx(0.4445)
    assert np.argmin(np.diff(grid)) == 0 and grid[1] - grid[0] == pytest.approx(0.075 * 0.265)


@pytest.mark.parametrize("points", [(0.0, 0.5, 0.4, 1.0), (0.0, 1.0), (0.1, 0.5, 1.0), (0.0, 0.5, 0.9)])
def test_line_levels_bad_points_fail(points):
    with pytest.raises(BenchError):
        blocks.line_levels(LEVELS, points)


@pytest.mark.parametrize("levels", [{"vhi": 0.39, "vlo": 0.40}, {"vhi": 0.40, "vlo": 0.002}])
def test_line_levels_bad_window_fails(levels):
    with pytest.raises(BenchError):
        blocks.line_levels(levels)


def straight(base, step):
    return base + step * np.arange(33)


def test_level_table_and_band_sum():
    runs = []
    for index, scale in enumerate((1.0, 2.0)):
        level = straight(20e-12, 2e-12) * scale
        for units in ([0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10], list(range(11, 22)), list(range(22, 33))):
            runs.append((index, units, [level[n] for n in units]))
    table = blocks.level_table(runs, 2)
    assert table[1, 32] == pytest.approx(2 * (20e-12 + 64e-12))
    # band 16*3 + 5: five stages at 4 units, eleven at 3
    assert blocks.band_sum(table[0], 53) == pytest.approx(5 * 28e-12 + 11 * 26e-12)


def test_level_table_missing_level_fails():
    runs = [(0, list(range(0, 11)), [1e-11] * 11), (0, list(range(22, 33)), [1e-11] * 11)]
    with pytest.raises(BenchError):
        blocks.level_table(runs, 1)


def test_unit_steps_known_and_flat_fails():
    assert blocks.unit_steps(straight(20e-12, 2e-12)) == pytest.approx(np.full(33, 2e-12), rel=1e-6)
    with pytest.raises(BenchError):
        blocks.unit_steps(np.full(33, 2e-11))


def test_carry_coarse_nearest_even():
    level = straight(20e-12, 2e-12)
    # D(16c+16) = 16 (20 + 2 (c + 1)) ps: 666.7 ps lies nearest c = 10 (672 ps), and c is even
    assert blocks.carry_coarse(level, 1 / 1.5e9) == 10
    assert blocks.carry_coarse(level, 1 / 1.2e9) == 16


def test_carry_excess_sign_and_size():
    level = straight(20e-12, 2e-12)
    low, high = 700e-12, 705e-12
    assert blocks.carry_excess(low, high, level, 30) == pytest.approx(3e-12)
    assert blocks.carry_excess(high, low, level, 30) == pytest.approx(-7e-12)
    with pytest.raises(BenchError):
        blocks.carry_excess(low, high, level, 29)


def test_line_table_places_excess_at_even_carries():
    levels = np.array([straight(30e-12, 3e-12), straight(20e-12, 2e-12)])
    excess, first, last = 1.6e-12, 0.2e-12, 0.4e-12
    table = blocks.line_table(levels, first, last, excess, 30, 1)
    step = np.diff(table, axis=1)
    # at the reference: ordinary steps 2 ps, the carry from an even c adds the excess ...
    assert step[1, 16 * 30 + 15] == pytest.approx(2e-12 + excess)
    assert step[1, 16 * 4 + 15] == pytest.approx(2e-12 + excess)
    # ... and the odd band after it gives it back a sixteenth a code
    assert step[1, 16 * 5 + 3] == pytest.approx(2e-12 - excess / 16)
    assert step[1, 16 * 5 + 15] == pytest.approx(2e-12 - excess / 16)
    # even bands carry the chain sums and the end corrections alone
    assert table[1, 16 * 6 + 7] == pytest.approx(blocks.band_sum(levels[1], 103) + first + last)
    # the other vctrl scales the excess with its unit step and the corrections with its delay
    assert step[0, 16 * 30 + 15] == pytest.approx(3e-12 + 1.5 * excess)
    assert table[0, 0] == pytest.approx(16 * 30e-12 + (first + last) * 123 / 82)


def test_end_corrections():
    low = {"s1": 21e-12, "s2": 20e-12, "s15": 20e-12, "s16": 19e-12}
    high = {"s1": 22e-12, "s2": 20e-12, "s15": 20e-12, "s16": 20.5e-12}
    first, last = blocks.end_corrections(low, high)
    assert first == pytest.approx(1.5e-12)
    assert last == pytest.approx(0.5e-12)


# Charge pump

POINTS = np.array([0.30, 0.40, 0.50])


def pump_text(up, down, leak, points=POINTS, count=17):
    lines = []
    for state, values in (("up", up), ("down", [-d for d in down]), ("leak", leak)):
        lines.append(f"pump_{state}_count = {count}")
        for k, (value, vctrl) in enumerate(zip(values, points)):
            lines += [f"pump_{state}_{k} = {value}", f"pump_{state}_v{k} = {vctrl}"]
    return "\n".join(lines) + "\n"


def test_pump_currents_signs_and_shunt():
    text = pump_text([1e-8, 2e-8, 3e-8], [1.1e-8, 2e-8, 3e-8], [-3e-12, 4e-12, 0.0])
    up, down, leak = blocks.pump_currents(text, POINTS, 1e11)
    assert up == pytest.approx([1e-8 + 3e-12, 2e-8 + 4e-12, 3e-8 + 5e-12])
    assert down == pytest.approx([1.1e-8 - 3e-12, 2e-8 - 4e-12, 3e-8 - 5e-12])
    assert leak == pytest.approx([0.0, 8e-12, 5e-12])


@pytest.mark.parametrize("text", [
    pump_text([1e-8, 2e-8, 3e-8], [-1e-8, 2e-8, 3e-8], [0.0] * 3),
    pump_text([1e-8, 2e-8, 3e-8], [1e-8, 2e-8, 3e-8], [0.0] * 3, count=16),
    pump_text([1e-8, 2e-8, 3e-8], [1e-8, 2e-8, 3e-8], [0.0] * 3, points=[0.30, 0.41, 0.50]),
    pump_text([1e-8, 2e-8], [1e-8, 2e-8], [0.0] * 2),
])
def test_pump_currents_wrong_direction_short_or_missing_fails(text):
    with pytest.raises(BenchError):
        blocks.pump_currents(text, POINTS, 1e12)


def test_pump_deck_sweeps_down_through_every_point(tmp_path):
    deck = blocks.pump_deck(tmp_path, "pump", "header.spice", "cells.spice", POINTS, 1e11).read_text()
    assert deck.count("dc vforce 0.5000000 0.2937500 -0.0125000") == 3
    assert ".option rshunt=1e+11" in deck
    # the sweep runs from the top, so the lowest point is its last row
    assert "let value = current[16]\necho \"pump_up_0 = $&value\"" in deck


def test_pump_deck_uneven_points_fail(tmp_path):
    with pytest.raises(BenchError):
        blocks.pump_deck(tmp_path, "pump", "header.spice", "cells.spice", [0.3, 0.35, 0.5])


def test_pump_mismatch_worst_in_both_orders():
    up, down = [100.0, 10.0, 50.0], [100.0, 11.0, 52.0]
    assert blocks.pump_mismatch(up, down) == pytest.approx(100 / 10.5)
    assert blocks.pump_mismatch(down, up) == pytest.approx(100 / 10.5)
    assert blocks.pump_mismatch(up[::-1], down[::-1]) == pytest.approx(100 / 10.5)


@pytest.mark.parametrize("up, down", [([], []), ([1.0], [1.0, 2.0]), ([1.0], [0.0])])
def test_pump_mismatch_garbled_fails(up, down):
    with pytest.raises(BenchError):
        blocks.pump_mismatch(up, down)


# Detector

PD_TEXT = """pd_a_rise = 4.06e-11
pd_b_rise = 3.53e-11
pd_path_lag = 7.84e-11
pd_low_lo_late = 1
pd_low_hi_late = 0
pd_low_edge = 5.359375e-01
pd_high_lo_late = 1
pd_high_hi_late = 0
pd_high_edge = 1.539063e+00
pd_offset_lo_late = 0
pd_offset_hi_late = 1
pd_bracket = 3.9e-14
pd_pin_offset = 1.333e-12
pd_decision_late = 1.09e-10
pd_decision_early = 9.5e-11
"""


def test_pd_figures():
    figures = blocks.pd_figures(PD_TEXT, 1 / 1.5e9)
    assert figures["pd_offset"] == pytest.approx(1.333e-12)
    assert figures["pd_low_edge"] == pytest.approx(0.5359375)
    assert figures["pd_high_edge"] == pytest.approx(1.539063)
    assert figures["pd_decision_delay"] == pytest.approx(1.09e-10)
    assert figures["pd_latency"] == 1
    assert figures["pd_a_rise"] == pytest.approx(4.06e-11)
    assert figures["pd_b_rise"] == pytest.approx(3.53e-11)


def test_pd_figures_late_decision_is_the_slower():
    text = PD_TEXT.replace("pd_decision_early = 9.5e-11", "pd_decision_early = 1.2e-10")
    assert blocks.pd_figures(text, 1 / 1.5e9)["pd_decision_delay"] == pytest.approx(1.2e-10)


@pytest.mark.parametrize("old, new", [("pd_low_hi_late = 0", "pd_low_hi_late = 1"),
                                      ("pd_offset_lo_late = 0", "pd_offset_lo_late = 1"),
                                      ("pd_high_edge = 1.539063e+00", "pd_high_edge = 0.9"),
                                      ("pd_decision_late = 1.09e-10", "pd_decision_late = 7e-10"),
                                      ("pd_pin_offset = 1.333e-12\n", ""),
                                      ("pd_path_lag = 7.84e-11", "pd_path_lag = -7.84e-11"),
                                      ("pd_path_lag = 7.84e-11", "pd_path_lag = 5.88e-10"),
                                      ("pd_a_rise = 4.06e-11\n", ""),
                                      ("pd_b_rise = 3.53e-11", "pd_b_rise = 0")])
def test_pd_figures_bad_bracket_or_missing_fails(old, new):
    with pytest.raises(BenchError):
        blocks.pd_figures(PD_TEXT.replace(old, new), 1 / 1.5e9)


def pd_stages(text):
    """Instance name to (input, output, fine line) of every delay stage in a detector deck."""
    stages = {}
    for entry in text.splitlines():
        words = entry.split()
        if words and words[-1] == "dstage":
            stages[words[0]] = (words[1], words[2], words[-4])
    return stages


def test_pd_deck_drives_the_pins_as_the_core(tmp_path):
    text = blocks.pd_deck(tmp_path, "header.spice", "cells.spice", 0.4223, 170).read_text()
    stages = pd_stages(text)
    # ck0 behind the receiver and S0, ck16 behind two more stages and S16 with no fine unit
    assert stages["xs0"] == ("rxa", "a", "f[0]")
    assert stages["xs16"] == ("ck15", "b", "vss")
    assert stages["xs14"][0] == "rxb" and stages["xs15"] == ("ck14", "ck15", "f[14]")
    assert stages["xdummy"][0] == "b" and stages["xs1"][0] == "a"
    assert "xpd a b late vdd vss pd" in text
    assert "vcontrol vctrl 0 0.422300" in text
    # band 170 is c = 10, f = 10
    holds = dict(entry.split()[1:3] for entry in text.splitlines() if entry.startswith("vhold_"))
    assert [holds[f"c[{j}]"] for j in (0, 9, 10, 30)] == ["vdd", "vdd", "vss", "vss"]
    assert [holds[f"f[{i}]"] for i in (0, 9, 10, 14)] == ["vdd", "vdd", "vss", "vss"]
    # every decision moves b's source earlier by the lag of its longer path
    assert text.count("- shift") >= 5
    # late is positive: b's edge after a's, paired within half a period
    assert "let offset = tb - ta" in text and "let lag = tb - ta" in text
    assert "let t_from = ta - per/2" in text
    assert "meas tran tb when v(b)=$&vh rise=1 td=$&t_from" in text


@pytest.mark.parametrize("band, chosen", [(151, 151), (288, 289), (0, 1), (511, 511), (497, 497)])
def test_detector_band_has_the_fine_unit_on(band, chosen):
    assert blocks.detector_band(band) == chosen


@pytest.mark.parametrize("band", [-1, 512])
def test_detector_band_outside_the_code_fails(band):
    with pytest.raises(BenchError):
        blocks.detector_band(band)


def test_pd_deck_band_outside_the_code_fails(tmp_path):
    with pytest.raises(BenchError):
        blocks.pd_deck(tmp_path, "header.spice", "cells.spice", 0.4223, 512)


@pytest.mark.parametrize("delay, cycles", [(0.1, 1), (0.99, 1), (1.2, 2), (2.5, 3)])
def test_latency_cycles(delay, cycles):
    assert blocks.latency_cycles(delay * 667e-12, 667e-12) == cycles


@pytest.mark.parametrize("delay, period", [(-1e-12, 667e-12), (87e-12, 0.0)])
def test_latency_cycles_bad_input_fails(delay, period):
    with pytest.raises(BenchError):
        blocks.latency_cycles(delay, period)


# Comparators

def clocked(threshold, sense, levels=LEVELS, step=20e-12):
    """A registered comparator on the bench's ramp: clock, vctrl and the output."""
    points, segments, stop = blocks.cmp_schedule({**levels, "vpm": 0.44})
    t = np.arange(0, stop, step)
    period = 1 / blocks.CLOCK_DIV
    phase = (t % period) / period
    clock = VDD * ((phase > 0.5) & (phase < 1.0))
    vctrl = np.interp(t, [p[0] for p in points], [p[1] for p in points])
    edges = (np.arange(int(stop / period) + 1) + 0.5) * period
    out = np.zeros_like(t)
    for edge in edges:
        sampled = np.interp(edge, t, vctrl)
        high = (sampled > threshold) if sense > 0 else (sampled < threshold)
        out[t >= edge + 100e-12] = VDD * high
    return t, clock, vctrl, out, segments


@pytest.mark.parametrize("sense", [1, -1])
def test_comparator_threshold_and_sense(sense):
    t, clock, vctrl, out, segments = clocked(0.5795, sense)
    threshold, found = blocks.comparator(t, clock, vctrl, out, VDD, segments[0])
    assert threshold == pytest.approx(0.5795, abs=1.1e-3)
    assert found == sense


def test_comparator_low_threshold_on_its_own_ramp():
    t, clock, vctrl, out, segments = clocked(0.309, -1)
    threshold, sense = blocks.comparator(t, clock, vctrl, out, VDD, segments[1])
    assert threshold == pytest.approx(0.309, abs=1.1e-3)
    assert sense == -1


def test_comparator_without_change_or_chattering_fails():
    t, clock, vctrl, out, segments = clocked(0.70, 1)
    with pytest.raises(BenchError):
        blocks.comparator(t, clock, vctrl, out, VDD, segments[0])
    period = 1 / blocks.CLOCK_DIV
    chatter = VDD * ((t // period) % 2)
    with pytest.raises(BenchError):
        blocks.comparator(t, clock, vctrl, chatter, VDD, segments[0])


# Receiver duty

def test_duty_known_and_short_fails():
    period = 1 / 1.5e9
    t = np.arange(0, 12 * period, period / 400)
    wave = VDD * (((t / period) % 1) < 0.4)
    assert blocks.duty(t, wave, VDD, period) == pytest.approx(0.4, abs=0.005)
    with pytest.raises(BenchError):
        blocks.duty(t[t < 5 * period], wave[t < 5 * period], VDD, period)


def test_window_and_receiver_decks_save_what_they_write(tmp_path):
    levels = {"vhi": 0.55, "vlo": 0.30, "vpf": 0.54, "vpm": 0.42, "vps": 0.31}
    deck, _ = blocks.cmp_deck(tmp_path, "header.spice", "cells.spice", levels)
    text = deck.read_text().splitlines()
    assert ".save " + " ".join(blocks.WINDOW_PROBES) in text
    assert "wrdata window.txt " + " ".join(blocks.WINDOW_PROBES) in text
    text = blocks.rx_deck(tmp_path, "header.spice", "cells.spice", levels, 1 / 1.5e9).read_text().splitlines()
    assert ".save v(rxo)" in text and "wrdata receiver.txt v(rxo)" in text
