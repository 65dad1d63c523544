"""Logic bench: reading the testbench output, and the input frequencies drawn from a set."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import logic  # noqa: E402
from logic import BenchError  # noqa: E402

FINISH = "tb/dll_ctrl_tb.sv:354: $finish called at 9947898741 (1fs)"


def output(result="pass", checks=0, errors=0, label="lock_tt_1.5GHz"):
    lines = []
    for number in range(errors):
        lines += [f"ERROR: tb/dll_ctrl_tb.sv:76: case {label}: check {number}",
                  "       Time: 9947898741  Scope: dll_ctrl_tb.check"]
    lines += [f"case {label}: {result}, lock after 1078 input cycles at band 304",
              f"checks_failed = {checks}", FINISH]
    return "\n".join(lines) + "\n"


# case output

def test_pass_counts_nothing():
    count, line = logic.parse_case(output(), "lock_tt_1.5GHz")
    assert count == 0
    assert line.startswith("case lock_tt_1.5GHz: pass")


def test_every_error_line_counts():
    assert logic.parse_case(output("FAIL", 2, 2), "lock_tt_1.5GHz")[0] == 2
    assert logic.parse_case(output("FAIL", 1, 3), "lock_tt_1.5GHz")[0] == 3


def test_assertion_in_a_passing_case_counts():
    text = ("ERROR: rtl/dll_band_out.sv:45: dll_band_out: coarse lines 101 are not a thermometer code\n"
            "       Time: 120  Scope: dll_ctrl_tb.dut.band_out\n") + output()
    assert logic.parse_case(text, "lock_tt_1.5GHz")[0] == 1


def test_fail_without_error_line_counts_one():
    assert logic.parse_case(output("FAIL"), "lock_tt_1.5GHz")[0] == 1


@pytest.mark.parametrize("text", [
    output() + "lock reached\n",
    output().replace("case lock_tt_1.5GHz: pass", "case lock_tt_1.5GHz passed"),
    output().replace("checks_failed = 0\n", ""),
    output() + "checks_failed = 0\n",
    output() + "case lock_tt_1.5GHz: pass\n",
    output(label="lock_tt_1.2GHz"),
    output("FAIL", 3, 1),
    output("pass", 1, 1),
    "",
])
def test_garbled_case_output_fails(text):
    with pytest.raises(BenchError):
        logic.parse_case(text, "lock_tt_1.5GHz")


# reset test output

def test_reset_unknowns_read():
    text = f"# unknown output at 5: x\nreset_samples = 802\nreset_unknowns = 3\n{FINISH}\n"
    assert logic.parse_reset(text) == 3


@pytest.mark.parametrize("text", [
    "reset_samples = 802\n",
    "reset_unknowns = 0\n",
    "reset_samples = 0\nreset_unknowns = 0\n",
    "reset_samples = 802\nreset_unknowns = 0\nreset_unknowns = 0\n",
    "reset_samples = 802\nreset_unknowns = none\n",
])
def test_garbled_reset_output_fails(text):
    with pytest.raises(BenchError):
        logic.parse_reset(text)


# parameter sets

def params(reverse=False, line_v=(0.30, 0.45, 0.60)):
    """D = (400 ps + b) times 1.2, 1.0 and 0.8 at the three vctrl points, and 1.5 times that at 125 C.
    The default points make D straight in vctrl, which the model's cubic keeps straight."""
    bands = np.arange(512)
    if reverse:
        bands = bands[::-1]
    line_v = np.array(line_v)
    line_t = np.array([-40.0, 125.0])
    line_d = np.array([[(400e-12 + 1e-12 * bands) * (1.2 - i * 0.2) * (1 + 0.5 * j)
                        for i in range(3)] for j in range(2)])
    scalars = {"vps": 0.35, "vpm": 0.45, "vpf": 0.55, "cmp_lo_threshold": 0.32, "cmp_hi_threshold": 0.50,
               "tap_offset": 1e-12, "pd_offset": -1e-12}
    return {"scalars": scalars, "line_v": line_v, "line_t": line_t, "line_d": line_d}


def test_line_delay_interpolates_and_clamps():
    table = params()
    # halfway in vctrl and in temperature: (1.1 * 1.0 + 1.1 * 1.5) / 2 of band 100
    assert logic.line_delay(table, 100, 0.375, 42.5) == pytest.approx(500e-12 * 1.1 * 1.25)
    assert logic.line_delay(table, 0, 0.10, -60.0) == pytest.approx(400e-12 * 1.2)
    assert logic.line_delay(table, 511, 0.70, 200.0) == pytest.approx(911e-12 * 0.8 * 1.5)


def test_line_delay_follows_the_model_cubic():
    # Points at 0.30, 0.40 and 0.60 V bend the line. Slopes -2.333 and -1.385 per volt at the
    # first two points give 1.08814 at 0.35 V, where a straight segment would give 1.1.
    table = params(line_v=(0.30, 0.40, 0.60))
    assert logic.line_delay(table, 100, 0.35, -40.0) == pytest.approx(500e-12 * 1.088141, rel=1e-6)


@pytest.mark.parametrize("reverse", [False, True])
def test_out_of_reach_frequencies(reverse):
    freq = logic.frequencies(params(reverse), 25.0)
    shortest = 400e-12 * 0.8
    longest = 911e-12 * 1.2 * 1.5
    assert freq["above"] == pytest.approx(1.25 / shortest)
    assert freq["below"] == pytest.approx(1.0 / (1.25 * longest))


def test_top_band_period_is_drawn_out():
    freq = logic.frequencies(params(), -40.0)
    # band 488 at vps = 0.35, then halfway between bands 510 and 511 at 0.315 V
    assert freq["top_start"] == pytest.approx(1.0 / (888e-12 * (1.2 - 0.2 / 3)))
    assert freq["top_end"] == pytest.approx(1.0 / (910.5e-12 * 1.18))


def test_top_band_stops_at_the_bottom_of_the_table():
    table = params()
    table["scalars"]["cmp_lo_threshold"] = 0.28
    freq = logic.frequencies(table, -40.0)
    assert freq["top_end"] == pytest.approx(1.0 / (910.5e-12 * 1.2))


def test_table_not_positive_fails():
    table = params()
    table["line_d"][0, 0, 7] = 0.0
    with pytest.raises(BenchError):
        logic.frequencies(table, 25.0)


def test_set_falls_back_to_the_development_set(tmp_path):
    cases = tmp_path / "tests" / "cases"
    cases.mkdir(parents=True)
    with pytest.raises(BenchError):
        logic.params_path("tt", tmp_path)
    (cases / "model_dev.params").write_text("vdd 0.7\n")
    assert logic.params_path("tt", tmp_path).name == "model_dev.params"
    (cases / "model_tt.params").write_text("vdd 0.7\n")
    assert logic.params_path("tt", tmp_path).name == "model_tt.params"


def all_sets():
    sets = {}
    for name in logic.SETS:
        table = params()
        sets[name] = logic.frequencies(table, logic.SET_TEMPERATURE[name])
        sets[name].update(logic.range_ends(table, logic.SET_TEMPERATURE[name]))
        sets[name].update(logic.preset_frequencies(table, logic.SET_TEMPERATURE[name]))
    return sets


def test_case_labels_are_unique():
    sets = all_sets()
    labels = [label for label, _, _, _ in logic.cases(sets)]
    assert len(labels) == len(set(labels))
    assert all(any(name in label for label in labels) for name in logic.SETS)


def test_top_fine_period_lies_between_bands_503_and_504_at_the_slow_level():
    freq = logic.frequencies(params(), -40.0)
    # vps = 0.35 lies a third of the way between the first two vctrl points
    assert freq["top_fine"] == pytest.approx(1.0 / (903.5e-12 * (1.2 - 0.2 / 3)))
    assert freq["top_fine"] < freq["top_start"]


def test_bottom_band_period_is_drawn_in():
    freq = logic.frequencies(params(), -40.0)
    # band 24 at vpf = 0.55, then a quarter of the way from band 0 to band 1 at 0.505 V
    assert freq["bottom_start"] == pytest.approx(1.0 / (424e-12 * (1.0 - 0.2 * 0.10 / 0.15)))
    assert freq["bottom_end"] == pytest.approx(1.0 / (400.25e-12 * (1.0 - 0.2 * 0.055 / 0.15)))


def test_bottom_band_stops_at_the_top_of_the_table():
    table = params()
    table["scalars"]["cmp_hi_threshold"] = 0.62
    freq = logic.frequencies(table, -40.0)
    assert freq["bottom_end"] == pytest.approx(1.0 / (400.25e-12 * 0.8))


def test_cpu_seconds_include_the_simulator_runs():
    before = logic.cpu_seconds()
    subprocess.run([sys.executable, "-c", "sum(i * i for i in range(3_000_000))"], check=True)
    assert logic.cpu_seconds() - before > 0.05


def test_pause_cases_at_every_set():
    sets = all_sets()
    pauses = {label: plusargs for label, _, _, plusargs in logic.cases(sets) if label.startswith("pause_")}
    assert sorted(pauses) == sorted(f"pause_{name}_{ns}ns" for name in ("tt", "ss", "ff") for ns in (20, 100, 200))
    assert pauses["pause_ss_200ns"] == {"case": "pause", "freq": 1.5e9, "temp": 125.0, "pause_ns": 200}
    assert pauses["pause_ff_20ns"]["temp"] == -40.0


def test_pause_case_that_exceeds_its_bound_fails():
    label = "pause_tt_20ns"
    line = (f"case {label}: FAIL, gap 20.67 ns (3 APB cycles), watchdog quiet, lock kept, "
            "vctrl moved -6.7469 mV (bound 0.3820 mV), tap-16 error -0.41 ps before, +1.26 ps on return")
    text = (f"ERROR: tb/dll_ctrl_tb.sv:80: case {label}: vctrl moved -6.7469 mV over a 20.7 ns gap\n"
            "       Time: 911332422  Scope: dll_ctrl_tb.check\n"
            f"{line}\nchecks_failed = 1\n{FINISH}\n")
    assert logic.parse_case(text, label) == (1, line)
    with pytest.raises(BenchError):
        logic.parse_case(text.replace("checks_failed = 1", "checks_failed = 2"), label)


# lock and loss with the guard

def test_range_ends_take_band_0_at_vpf_and_band_511_at_vps_with_the_offset():
    ends = logic.range_ends(params(), -40.0)
    # band 0 at vpf = 0.55 is 0.8667 times 400 ps, band 511 at vps = 0.35 is 1.1333 times 911 ps,
    # and the detector reads late once D + tap_offset - pd_offset passes T, 2 ps here
    assert ends["past_fast"] == pytest.approx(1.02 / (400e-12 * (1.0 - 0.2 / 1.5) + 2e-12))
    assert ends["past_slow"] == pytest.approx(1.0 / (1.02 * (911e-12 * (1.2 - 0.2 / 3) + 2e-12)))


def test_range_ends_without_a_range_fail():
    table = params()
    table["scalars"]["vps"], table["scalars"]["vpf"] = 0.55, 0.35
    table["line_d"][:, :, 511] = 0.9 * table["line_d"][:, :, 0]
    with pytest.raises(BenchError, match="no range"):
        logic.range_ends(table, -40.0)


def test_offset_set_moves_pd_offset(tmp_path):
    source = tmp_path / "a.params"
    source.write_text("vdd 0.7\npd_offset -3e-13\ntap_offset -2e-13\n")
    target = logic.offset_set(source, tmp_path / "b.params", 1.5e-12)
    lines = target.read_text().splitlines()
    assert lines[0].startswith("#")
    assert float(lines[2].split()[1]) == pytest.approx(1.3e-12)
    assert lines[3] == "tap_offset -2e-13"


@pytest.mark.parametrize("text", [
    "vdd 0.7\ntap_offset -2e-13\n",
    "pd_offset 0\npd_offset 0\ntap_offset 0\n",
    "pd_offset 0\ntap_offset\n",
    "pd_offset 0\ntap_offset none\n",
])
def test_offset_set_on_a_garbled_file_fails(tmp_path, text):
    source = tmp_path / "a.params"
    source.write_text(text)
    with pytest.raises(BenchError):
        logic.offset_set(source, tmp_path / "b.params", 1e-12)


def test_steps_at_every_set_both_ways():
    runs = {label: plusargs for label, _, _, plusargs in logic.cases(all_sets())}
    for name in logic.SETS:
        steps = [(args["freq"], args["step_freq"]) for label, args in runs.items()
                 if label.startswith(f"step_{name}_")]
        assert (1.2e9, 1.8e9) in steps and (1.8e9, 1.2e9) in steps and (1.5e9, 1.25e9) in steps
        for ratio in (1.1, 1.25, 1.4):
            assert (1.2e9, pytest.approx(1.2e9 * ratio)) in steps
            assert (1.8e9, pytest.approx(1.8e9 / ratio)) in steps
        assert runs[f"step_{name}_1.8_to_1.2GHz"]["temp"] == logic.SET_TEMPERATURE[name]
        assert runs[f"past_fast_{name}"]["case"] == "unreachable"


def test_missing_edges_at_all_eight_positions():
    runs = {label: plusargs for label, _, _, plusargs in logic.cases(all_sets())}
    positions = sorted(args["position"] for label, args in runs.items()
                       if label.startswith("missing_edge_"))
    assert positions == list(range(8))
    assert runs["missing_edges_tt_16_apart"]["count"] == 2


def test_listed_misses_count_apart():
    counts = [("a", 2), ("b", 0), ("c", 3), ("d", 1)]
    totals = logic.tally(counts, {"c": "known", "b": "known"})
    assert totals == {"cases_failed": 2, "failures": 3, "cases_missed": 1, "misses": 3}
    assert logic.tally(list(reversed(counts)), {"c": "known", "b": "known"}) == totals
    assert logic.tally(counts, {})["failures"] == 6


def test_listed_misses_are_cases_of_the_bench():
    labels = {label for label, _, _, _ in logic.cases(all_sets())}
    assert set(logic.LISTED_MISSES) <= labels
