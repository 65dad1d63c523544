"""Known answers for the crossing runner's decks, figures and limits."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import crossings  # noqa: E402
from benchcommon import BenchError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SLOW_COLD = crossings.CROSSINGS[0]


def by_figure(rows):
    return {figure: (value, crossings.within(value, low, high)) for figure, value, low, high in rows}


# decks

def test_deck_takes_the_crossing():
    text = crossings.prepared_deck((ROOT / "benches" / "flags_tb.sp").read_text(), SLOW_COLD, Path("/nets"))
    assert "7nm_SS.pm" in text and "7nm_TT.pm" not in text
    assert "\n.temp -40\n" in text
    assert ".param vdd=0.665 rscale=1.2 cscale=1.2 cwire=1.5e-16 mm=0" in text
    assert ".include /nets/pd.spice" in text
    assert f".include {ROOT / 'spice'}/div8.spice" in text


def test_every_block_deck_can_be_prepared():
    for block in crossings.BLOCKS:
        text = (ROOT / "benches" / block.deck).read_text()
        crossings.prepared_deck(block.cut(text) if block.cut else text, crossings.CROSSINGS[1], Path("/nets"))


def test_deck_without_its_temperature_line_fails():
    text = (ROOT / "benches" / "rx_tb.sp").read_text().replace(".temp 25", "")
    with pytest.raises(BenchError, match="temp"):
        crossings.prepared_deck(text, SLOW_COLD, Path("/nets"))


def test_deck_with_a_relative_include_left_fails():
    text = (ROOT / "benches" / "rx_tb.sp").read_text() + ".include other/thing.spice\n"
    with pytest.raises(BenchError, match="relative"):
        crossings.prepared_deck(text, SLOW_COLD, Path("/nets"))


# figures

def test_rx_duty_both_sides():
    assert by_figure(crossings.rx_rows("duty_pct = 50.17\npower_uw = 86\n")) == {
        "duty_pct": (50.17, True), "power_uw": (86.0, True)}
    assert not by_figure(crossings.rx_rows("duty_pct = 47.9\npower_uw = 86\n"))["duty_pct"][1]
    assert not by_figure(crossings.rx_rows("duty_pct = 52.1\npower_uw = 86\n"))["duty_pct"][1]
    assert not by_figure(crossings.rx_rows("duty_pct = 50\npower_uw = 251\n"))["power_uw"][1]


def test_rx_missing_figure_fails():
    with pytest.raises(BenchError, match="power_uw"):
        crossings.rx_rows("duty_pct = 50.17\n")


PD_LOG = """late_at_04 = 1
late_at_07 = 0
late_at_13 = 1
late_at_16 = 0
offset_ps = -0.002
correct_of_8_at_5 = 8
correct_of_8_at_1 = 8
correct_of_8_at_0.3 = 8
"""


def test_pd_known_answer():
    assert by_figure(crossings.pd_rows(PD_LOG)) == {
        "offset_abs_ps": (0.002, True), "window_correct_of_4": (4, True), "decisions_correct_of_24": (24, True)}


def test_pd_swapped_window_edge_and_negative_offset_miss():
    log = PD_LOG.replace("late_at_16 = 0", "late_at_16 = 1").replace("offset_ps = -0.002", "offset_ps = -1.3")
    figures = by_figure(crossings.pd_rows(log))
    assert figures["window_correct_of_4"] == (3, False)
    assert figures["offset_abs_ps"] == (1.3, False)


def test_flags_missed_cycle():
    log = "div_cycles = 8\nboth_flags_cycles = 7\nguard_cycles = 8\nlate_only_cycles = 3\nclear_margin_ps = 40\n"
    figures = by_figure(crossings.flags_rows(log))
    assert figures["both_flags_missed_cycles"] == (1, False)
    assert figures["guard_missed_cycles"] == (0, True)
    assert figures["late_only_cycles_of_3"] == (3, True)
    log = log.replace("both_flags_cycles = 7", "both_flags_cycles = 8").replace("= 40", "= -5")
    log = log.replace("guard_cycles = 8", "guard_cycles = 7")
    figures = by_figure(crossings.flags_rows(log))
    assert figures["both_flags_missed_cycles"] == (0, True)
    assert figures["guard_missed_cycles"] == (1, False)
    assert figures["clear_margin_ps"] == (-5, False)


def cmp_log(offsets, kicks):
    return "".join(f"offset_mv_{mode} = {offset}\nkickback_mv_inn_{mode} = {kick}\n"
                   for mode, offset, kick in zip(("cm054", "cm035", "cm070"), offsets, kicks))


def test_cmp_worst_in_both_orders():
    assert by_figure(crossings.cmp_rows(cmp_log((0.1, -12, 3), (0.05, 0.3, 0.1)))) == {
        "cm_cases_decided_of_3": (3, True), "offset_abs_mv": (12, False), "kickback_inn_mv": (0.3, False)}
    assert by_figure(crossings.cmp_rows(cmp_log((-12, 3, 0.1), (0.3, 0.1, 0.05)))) == {
        "cm_cases_decided_of_3": (3, True), "offset_abs_mv": (12, False), "kickback_inn_mv": (0.3, False)}


def test_cmp_undecided_case_misses_and_garbled_fails():
    figures = by_figure(crossings.cmp_rows(cmp_log((0.04, 0.035, ""), (0.16, 0.16, 0.2015))))
    assert figures == {"cm_cases_decided_of_3": (2, False), "offset_abs_mv": (0.04, True),
                       "kickback_inn_mv": (0.2015, False)}
    with pytest.raises(BenchError, match="offset_mv_cm035"):
        crossings.cmp_rows(cmp_log((0.04, "nan", 0.1), (0.16, 0.16, 0.1)))
    assert by_figure(crossings.cmp_rows(cmp_log((0.015, 0.01, -0.02), (0.023, 0.01, 0.02))))["kickback_inn_mv"] == (0.023, True)


def test_div8_ratio_of_four_misses():
    figures = by_figure(crossings.div8_rows("div_ratio_1g2 = 8\ndiv_ratio_1g8 = 4\n"))
    assert figures == {"div_ratio_1g2": (8, True), "div_ratio_1g8": (4, False)}


def test_cp_known_answer():
    rows = by_figure(crossings.cp_rows((ROOT / "tests" / "cases" / "cp_tb_log.txt").read_text()))
    assert rows["mismatch_abs_pct"][1] and rows["leak_pct"][1]


# line rows

def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))


def test_line_values_and_limits(tmp_path):
    limits = crossings.line_limits()
    assert limits == {"tmin_ps": (None, 555.6), "tmax_ps": (833.3, None), "overlap_pct": (10, None)}
    write_values(tmp_path / "values.csv", ["range_fast,ss temp=-40,328.8,ps,schematic",
                                           "range_slow,ss temp=-40,2930,ps,schematic",
                                           "band_overlap,ss temp=-40,99.61,%,schematic"])
    assert crossings.line_values(tmp_path / "values.csv", limits) == {
        "tmin_ps": 328.8, "tmax_ps": 2930.0, "overlap_pct": 99.61}


def test_line_missing_or_repeated_row_fails(tmp_path):
    limits = crossings.line_limits()
    write_values(tmp_path / "values.csv", ["range_fast,ss temp=-40,328.8,ps,schematic",
                                           "band_overlap,ss temp=-40,99.61,%,schematic"])
    with pytest.raises(BenchError, match="range_slow"):
        crossings.line_values(tmp_path / "values.csv", limits)
    write_values(tmp_path / "values.csv", ["range_fast,ss temp=-40,328.8,ps,schematic",
                                           "range_fast,ss temp=125,385.5,ps,schematic"])
    with pytest.raises(BenchError, match="twice"):
        crossings.line_values(tmp_path / "values.csv", limits)


def test_line_command_sets_every_condition():
    command = crossings.line_command(crossings.CROSSINGS[3], Path("build/x"))
    assert command[:6] == ["signoff", "sim", "signoff/dll.toml", "line", "--corner", "ff"]
    assert ["--at", "vdd=0.735", "--at", "temp=-40", "--at", "rscale=1.2", "--at", "cscale=1.2"] == command[6:14]


def test_limits_text_and_within():
    assert crossings.limit_text(48, 52) == "48 to 52"
    assert crossings.limit_text(high=1.2) == "at most 1.2"
    assert crossings.limit_text(low=10) == "at least 10"
    assert crossings.within(10, low=10) and not crossings.within(9.99, low=10)
    assert crossings.within(1.2, high=1.2) and not crossings.within(1.21, high=1.2)
    assert not crossings.within(None, high=1)


def test_judge_again_reads_the_earlier_log(tmp_path):
    block = next(block for block in crossings.BLOCKS if block.name == "rx")
    (tmp_path / "rx_tb.log").write_text("duty_pct = 53\npower_uw = 86\n")
    earlier = {("rx", SLOW_COLD.name): (12.5, "abc, ngspice -b rx_tb.sp")}
    rows = crossings.judge_again(block, SLOW_COLD, tmp_path / "rx_tb.sp", earlier)
    assert [(row.figure, row.state, row.cpu_s) for row in rows] == [("duty_pct", "miss", 12.5), ("power_uw", "pass", 12.5)]
    (tmp_path / "rx_tb.log").unlink()
    with pytest.raises(BenchError, match="no earlier run"):
        crossings.judge_again(block, SLOW_COLD, tmp_path / "rx_tb.sp", earlier)
