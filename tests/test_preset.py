"""Preset settling: its measurement, the wait it asks for, the parameter entries and the logic cases."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import blocks  # noqa: E402
import logic  # noqa: E402
import modelparams  # noqa: E402
import preset  # noqa: E402
import preset_params  # noqa: E402
from benchcommon import BenchError  # noqa: E402
from test_modelparams import example  # noqa: E402

BEGIN = 10e-9
END = 210e-9
STEP = 50e-12


def approach(level, start, tau, slew=None):
    """vctrl held at start, then an RC approach to level from BEGIN, slew limited at first if slew is set."""
    t = np.arange(0.0, END + STEP / 2, STEP)
    since = np.clip(t - BEGIN, 0.0, None)
    v = level + (start - level) * np.exp(-since / tau)
    if slew is not None:
        # a ramp until the RC approach is slower than slew, then the RC approach from there
        knee = (abs(start - level) - slew * tau) / slew
        ramp = start + np.sign(level - start) * slew * since
        tail = level + np.sign(start - level) * slew * tau * np.exp(-(since - knee) / tau)
        v = np.where(since < knee, ramp, tail)
    return t, v


# one level change

@pytest.mark.parametrize("start, level", [(0.0, 0.5), (0.5, 0.0), (0.45, 0.33)])
def test_exponential_settle_and_tau(start, level):
    tau = 5e-9
    t, v = approach(level, start, tau)
    change = blocks.preset_change(t, v, BEGIN, END, level)
    assert change["settle"] == pytest.approx(tau * np.log(abs(start - level) / 1e-3), rel=0.01)
    assert change["tau"] == pytest.approx(tau, rel=0.01)
    assert change["step"] == pytest.approx(start - level)
    assert change["slew_ratio"] == pytest.approx(1.0, abs=0.05)
    assert blocks.preset_shape(change) == "exponential"


def test_twice_the_time_constant_takes_twice_as_long():
    fast = blocks.preset_change(*approach(0.4, 0.1, 5e-9), BEGIN, END, 0.4)
    slow = blocks.preset_change(*approach(0.4, 0.1, 10e-9), BEGIN, END, 0.4)
    assert slow["settle"] == pytest.approx(2 * fast["settle"], rel=0.02)
    assert slow["tau"] == pytest.approx(2 * fast["tau"], rel=0.02)


def test_slew_limited_start_is_named():
    t, v = approach(0.5, 0.0, 5e-9, slew=10e6)
    change = blocks.preset_change(t, v, BEGIN, END, 0.5)
    # 500 mV at 10 mV/ns less the RC tail from 50 mV, then the tail down to 1 mV
    assert change["settle"] == pytest.approx(50e-9 - 5e-9 + 5e-9 * np.log(50), rel=0.02)
    assert change["slew"] == pytest.approx(10e6, rel=0.01)
    assert blocks.preset_shape(change) == "slew-limited"


def test_unsettled_small_garbled_or_outside_fails():
    t, v = approach(0.5, 0.0, 100e-9)
    with pytest.raises(BenchError, match="did not settle"):
        blocks.preset_change(t, v, BEGIN, END, 0.5)
    t, v = approach(0.5, 0.498, 5e-9)
    with pytest.raises(BenchError, match="too close"):
        blocks.preset_change(t, v, BEGIN, END, 0.5)
    t, v = approach(0.5, 0.0, 5e-9)
    with pytest.raises(BenchError):
        blocks.preset_change(t, v, BEGIN, END + 1e-9, 0.5)
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(BenchError):
        blocks.preset_change(t, bad, BEGIN, END, 0.5)
    with pytest.raises(BenchError):
        blocks.preset_change(t[::-1], v, BEGIN, END, 0.5)
    with pytest.raises(BenchError):
        blocks.preset_change(t[:-1], v, BEGIN, END, 0.5)


def test_release_step():
    t = np.arange(0.0, 40e-9, STEP)
    v = np.where(t < 20e-9, 0.33, 0.3302)
    assert blocks.preset_release(t, v, 19e-9) == pytest.approx(0.2e-3)
    with pytest.raises(BenchError):
        blocks.preset_release(t, v, 38e-9)


def test_slowest_in_both_orders():
    quick, slow = {"settle": 20e-9}, {"settle": 30e-9}
    assert blocks.slowest([quick, slow]) is slow
    assert blocks.slowest([slow, quick]) is slow
    with pytest.raises(BenchError):
        blocks.slowest([])


def test_wait_cycles():
    # 39.23 ns at 1.8 GHz with half again: 58.8 ns over 4.44 ns
    assert blocks.preset_wait_cycles(39.23e-9, 8 / 1.8e9, 1.5) == 14
    assert blocks.preset_wait_cycles(8.8e-9, 4.4e-9, 1.0) == 2
    for settle, period, margin in ((0.0, 4e-9, 1.5), (3e-8, 0.0, 1.5), (3e-8, 4e-9, 0.5), (np.nan, 4e-9, 1.5)):
        with pytest.raises(BenchError):
            blocks.preset_wait_cycles(settle, period, margin)


# decks and runs

def test_deck_sets_the_codes_in_turn(tmp_path):
    deck, times = blocks.preset_deck(tmp_path, "reset", "header.spice", "cells.spice", 0.25, (1, 2, 3, 0),
                                     segment=100e-9)
    assert times == pytest.approx([BEGIN, 110e-9, 210e-9, 310e-9])
    text = deck.read_text()
    edge = blocks.PRESET_EDGE
    pre0 = f"vpre0 pre0 0 pwl(0 0 {1e-8:.6e} 0 {1e-8 + edge:.6e} 'vdd' {1.1e-7:.6e} 'vdd' {1.1e-7 + edge:.6e} 0 " \
           f"{2.1e-7:.6e} 0 {2.1e-7 + edge:.6e} 'vdd' {3.1e-7:.6e} 'vdd' {3.1e-7 + edge:.6e} 0)"
    pre1 = f"vpre1 pre1 0 pwl(0 0 {1.1e-7:.6e} 0 {1.1e-7 + edge:.6e} 'vdd' {3.1e-7:.6e} 'vdd' {3.1e-7 + edge:.6e} 0)"
    assert pre0 in text and pre1 in text
    assert ".ic v(vctrl)=0.250000" in text
    assert "uic" in text and f"{410e-9:.6e}" in text


def wave_file(path, t, v):
    rows = ["time v(vctrl)"] + [f"{a:.6e} {b:.9f}" for a, b in zip(t, v)]
    path.write_text("\n".join(rows) + "\n")
    return path


def test_changes_of_a_run_with_release(tmp_path):
    t, v = approach(0.5, 0.0, 5e-9)
    t = np.concatenate([t, END + np.arange(1, 400) * STEP])
    v = np.concatenate([v, np.full(399, 0.5003)])
    wave = wave_file(tmp_path / "reset.txt", t, v)
    found = blocks.preset_changes(wave, [BEGIN, END], "zero", (1, 0), {"vpf": 0.5}, segment=END - BEGIN)
    assert [code for code, _ in found] == [1, 0]
    assert found[0][1]["from"] == "zero" and found[1][1]["from"] == 1
    assert found[0][1]["settle"] == pytest.approx(5e-9 * np.log(500), rel=0.01)
    assert found[1][1]["release"] == pytest.approx(0.3e-3, abs=1e-6)


def test_changes_without_vctrl_or_file_fail(tmp_path):
    wave = tmp_path / "reset.txt"
    wave.write_text("time v(out)\n0 0\n1e-9 0\n")
    with pytest.raises(BenchError):
        blocks.preset_changes(wave, [BEGIN], "zero", (1,), {"vpf": 0.5})
    with pytest.raises(Exception):
        blocks.preset_changes(tmp_path / "absent.txt", [BEGIN], "zero", (1,), {"vpf": 0.5})
    with pytest.raises(BenchError):
        blocks.preset_changes(wave, [BEGIN, END], "zero", (1,), {"vpf": 0.5})


def test_start_names():
    levels = {"vlo": 0.3}
    assert blocks.preset_start("zero", levels, 0.7) == 0.0
    assert blocks.preset_start("vdd", levels, 0.7) == 0.7
    assert blocks.preset_start("vlo", levels, 0.7) == 0.3
    with pytest.raises(BenchError):
        blocks.preset_start("vmid", levels, 0.7)


@pytest.mark.parametrize("text, cycles", [
    ("  localparam int PRESET_CYCLES = 16;\n", 16),
    ("localparam int BAND_WAIT_CYCLES = 8;\nlocalparam  int  PRESET_CYCLES=12 ;\n", 12),
])
def test_preset_cycles_of_the_sequencer(tmp_path, text, cycles):
    path = tmp_path / "dll_sequencer.sv"
    path.write_text(text)
    assert preset.preset_cycles(path) == cycles


@pytest.mark.parametrize("text", ["", "localparam int PRESET_CYCLES = 4;\nlocalparam int PRESET_CYCLES = 8;\n",
                                  "localparam int PRESET_CYCLES = four;\n"])
def test_preset_cycles_missing_twice_or_garbled_fails(tmp_path, text):
    path = tmp_path / "dll_sequencer.sv"
    path.write_text(text)
    with pytest.raises(BenchError):
        preset.preset_cycles(path)


def test_committed_sequencer_waits_long_enough_for_the_recorded_run():
    # doc/preset_settling.md: 39.23 ns at slow_cold is the slowest change
    assert preset.preset_cycles() >= blocks.preset_wait_cycles(39.23e-9, 8 / 1.8e9, 1.5)


# parameter entries

PRESET_ENTRIES = {"preset_tau_fast": 3e-9, "preset_tau_middle": 4e-9, "preset_tau_slow": 5e-9}


def test_preset_entries_round_trip(tmp_path):
    arguments = example()
    arguments["scalars"].update(PRESET_ENTRIES)
    path = tmp_path / "model.params"
    modelparams.write(path, **arguments)
    read = modelparams.read(path)
    assert modelparams.has_preset(read)
    assert {name: read["scalars"][name] for name in modelparams.PRESET} == PRESET_ENTRIES


def test_set_without_preset_entries_reads_without_them(tmp_path):
    path = tmp_path / "model.params"
    modelparams.write(path, **example())
    assert not modelparams.has_preset(modelparams.read(path))


@pytest.mark.parametrize("change", [{"preset_tau_slow": None}, {"preset_tau_fast": 0.0},
                                    {"preset_tau_middle": -4e-9}])
def test_partial_or_bad_preset_entries_fail(tmp_path, change):
    arguments = example()
    arguments["scalars"].update(PRESET_ENTRIES)
    for name, value in change.items():
        if value is None:
            del arguments["scalars"][name]
        else:
            arguments["scalars"][name] = value
    with pytest.raises(modelparams.ParamError):
        modelparams.write(tmp_path / "bad.params", **arguments)
    text = "\n".join(f"{name} {value!r}" for name, value in arguments["scalars"].items()
                     if name in modelparams.PRESET)
    good = tmp_path / "good.params"
    modelparams.write(good, **example())
    bad = tmp_path / "bad_read.params"
    bad.write_text(good.read_text() + text + "\n")
    with pytest.raises(modelparams.ParamError):
        modelparams.read(bad)


def test_entries_are_placed_after_the_comments_and_replaced():
    text = "# run: model bench\n# commit abc\nvdd 0.7\ncf 8e-13\n"
    first = preset_params.with_entries(text, PRESET_ENTRIES, "first run")
    rows = first.splitlines()
    assert rows[0] == f"{preset_params.MARK} first run"
    assert rows[1:3] == ["# run: model bench", "# commit abc"]
    assert rows[3:6] == [f"{name} {PRESET_ENTRIES[name]!r}" for name in modelparams.PRESET]
    assert rows[6:] == ["vdd 0.7", "cf 8e-13"]
    second = preset_params.with_entries(first, {name: 2 * value for name, value in PRESET_ENTRIES.items()},
                                        "second run")
    assert second.count(preset_params.MARK) == 1 and "second run" in second
    assert "preset_tau_fast 6e-09" in second and "preset_tau_fast 3e-09" not in second
    with pytest.raises(BenchError):
        preset_params.with_entries("# only a comment\n", PRESET_ENTRIES, "run")


@pytest.mark.parametrize("name", ["tt", "ss", "ff"])
def test_measured_sets_carry_the_preset_entries(name):
    path = ROOT / "tests" / "cases" / f"model_{name}.params"
    assert path.read_text().startswith(preset_params.MARK)
    assert modelparams.has_preset(modelparams.read(path))


# logic cases

def table(reverse=False):
    bands = np.arange(512)[::-1] if reverse else np.arange(512)
    # points at vps, vpm and vpf, so the figures need no reading between them
    line_v = np.array([0.35, 0.45, 0.55])
    line_d = np.array([[(400e-12 + 1e-12 * bands) * k for k in (1.1, 0.95, 0.85)]])
    return {"scalars": {"vpf": 0.55, "vpm": 0.45, "vps": 0.35}, "line_v": line_v, "line_t": np.array([25.0]),
            "line_d": line_d}


def test_first_late_coarse_code():
    # at 0.35 V D(b) = 1.1 (400 ps + b): band 64 gives 510.4 ps, band 48 492.8 ps
    assert logic.first_late(table(), 0.35, 25.0, 500e-12) == 4
    with pytest.raises(logic.BenchError):
        logic.first_late(table(), 0.35, 25.0, 300e-12)
    with pytest.raises(logic.BenchError):
        logic.first_late(table(), 0.35, 25.0, 2e-9)


def test_preset_frequencies():
    found = logic.preset_frequencies(table(), 25.0)
    # D(b) = k (400 ps + b) with k 0.85, 0.95 and 1.1 at vpf, vpm and vps
    # middle: start beyond band 511 at vpf, switch halfway between bands 16 and 32 at vpm
    assert found["preset_middle_start"] == pytest.approx(1 / (1.25 * 911e-12 * 0.85))
    assert found["preset_middle_switch"] == pytest.approx(1 / (424e-12 * 0.95))
    assert found["preset_middle_coarse"] == 2
    assert found["preset_slow_start"] == pytest.approx(1 / (1.25 * 911e-12 * 0.95))
    assert found["preset_slow_switch"] == pytest.approx(1 / (424e-12 * 1.1))
    # fast: 555.6 ps at vpf, first band over it 254, so coarse code 16
    assert found["preset_fast_start"] == found["preset_fast_switch"] == 1.8e9
    assert found["preset_fast_coarse"] == 16
    with pytest.raises(logic.BenchError):
        logic.preset_frequencies(table(reverse=True), 25.0)


def test_preset_cases_at_every_set():
    sets = {name: logic.preset_frequencies(table(), 25.0) for name in logic.SETS}
    runs = {label: (name, plusargs) for label, _, name, plusargs in logic.preset_cases(sets)}
    assert sorted(runs) == sorted(f"preset_{level}_{name}" for level in ("fast", "middle", "slow")
                                  for name in logic.SETS)
    name, plusargs = runs["preset_slow_ss"]
    assert name == "ss" and plusargs["pass"] == 3 and plusargs["coarse"] == 2
    assert plusargs["temp"] == 125.0 and plusargs["switch_freq"] == sets["ss"]["preset_slow_switch"]
