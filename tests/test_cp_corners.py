"""Known answers for the charge pump corner runner."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cp_corners  # noqa: E402
from benchcommon import BenchError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_parse_known_answer():
    figures = cp_corners.parse_figures((CASES / "cp_tb_log.txt").read_text())
    assert figures["icp_up_na_0"] == pytest.approx(10.7499)
    assert figures["icp_dn_na_0"] == pytest.approx(10.7571)
    assert figures["leak_na_7"] == pytest.approx(-0.0201462)
    assert figures["idle_dn_na_4"] == pytest.approx(-0.0115086)
    assert figures["run_charge_up_ac"] == pytest.approx(39.1707)
    assert figures["replica_settle_ns"] == pytest.approx(12.692)
    errors = cp_corners.pump_errors(figures)
    assert errors["mismatch_pct"] == pytest.approx(-0.0669549, rel=1e-4)
    gate = cp_corners.gate_figures(figures)
    assert gate["run_injection_ac"] == pytest.approx(-5.22055, rel=1e-4)
    assert gate["run_steered_ac"] == pytest.approx(44.39125, rel=1e-4)


def test_parse_ignores_simulator_chatter():
    log = "Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\nv_fast              =  5.3e-01\nx = 2\n"
    assert cp_corners.parse_figures(log, ["x"]) == {"x": 2.0}


def test_parse_failed_measurement_fails():
    log = (CASES / "cp_tb_log.txt").read_text().replace("replica_settle_ns = 12.692", "replica_settle_ns = ")
    with pytest.raises(BenchError, match="replica_settle_ns"):
        cp_corners.parse_figures(log)


def test_parse_missing_figure_fails():
    log = (CASES / "cp_tb_log.txt").read_text().replace("icp_dn_na_3 =", "icp_dn_na_3:")
    with pytest.raises(BenchError, match="icp_dn_na_3"):
        cp_corners.parse_figures(log)


def test_parse_repeated_figure_fails():
    with pytest.raises(BenchError, match="twice"):
        cp_corners.parse_figures("x = 1\nx = 2\n", ["x"])


def levels(ups, downs, leaks):
    figures = {}
    for level, (up, down, leak) in enumerate(zip(ups, downs, leaks)):
        figures.update({f"icp_up_na_{level}": up, f"icp_dn_na_{level}": down, f"leak_na_{level}": leak})
    return figures


def test_pump_errors_known_answer():
    errors = cp_corners.pump_errors(levels([102.0] * 9, [98.0] * 9, [-0.5] * 9))
    assert errors["mismatch_pct_0"] == pytest.approx(4.0)
    assert errors["leak_pct_8"] == pytest.approx(0.5)


def test_pump_errors_sign_follows_up_minus_down():
    errors = cp_corners.pump_errors(levels([98.0] * 9, [102.0] * 9, [0.0] * 9))
    assert errors["mismatch_pct"] == pytest.approx(-4.0)


@pytest.mark.parametrize("order", [1, -1])
def test_pump_errors_worst_level_in_either_order(order):
    ups = [10.0, 10.0, 10.3, 10.0, 10.0, 10.0, 10.0, 9.6, 10.0][::order]
    errors = cp_corners.pump_errors(levels(ups, [10.0] * 9, [0.01] * 9))
    assert errors["mismatch_pct"] == pytest.approx(-100 * 0.4 / 9.8)


def test_pump_errors_dead_pump_fails():
    with pytest.raises(BenchError):
        cp_corners.pump_errors(levels([10.0] * 8 + [0.0], [10.0] * 9, [0.0] * 9))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_largest_magnitude_in_either_order(order):
    runs = dict(list({"ss 125 C": {"m": -5.0}, "ff 125 C": {"m": 3.0}, "tt 25 C": {"m": 0.1}}.items())[::order])
    assert cp_corners.worst(runs, "m") == ("ss 125 C", -5.0)
    runs["ff 125 C"]["m"] = 6.0
    assert cp_corners.worst(runs, "m") == ("ff 125 C", 6.0)


def test_currents_only_stops_before_the_long_transients():
    text = cp_corners.currents_only(cp_corners.DECK.read_text())
    assert "dc vforce" in text and "tran 1p 1.3n" in text and text.endswith(".endc\n.end\n")
    assert "tran 5p" not in text and "tran 100p" not in text


def test_currents_only_without_mark_fails():
    with pytest.raises(BenchError):
        cp_corners.currents_only("* no transient mark\n.end\n")


def test_corner_settings_from_limits():
    assert cp_corners.corner_settings("ss") == (0.665, 1.2, 1.2)
    assert cp_corners.corner_settings("ff") == (0.735, 0.8, 0.8)


def test_unknown_process_fails():
    with pytest.raises(BenchError):
        cp_corners.corner_settings("nokit")


def test_corner_deck_swaps_models_and_conditions():
    text = cp_corners.DECK.read_text()
    deck = cp_corners.corner_deck(text, "ss", -40, 0.665, 1.2, 1.2, Path("/x"))
    assert "7nm_SS.pm" in deck and "7nm_TT.pm" not in deck
    assert ".temp -40\n" in deck
    assert ".param vdd=0.665 rscale=1.2 cscale=1.2" in deck
    assert ".include /x/cp.spice" in deck


def test_corner_deck_without_header_line_fails():
    text = cp_corners.DECK.read_text().replace(".temp 25", ".temp 27")
    with pytest.raises(BenchError, match="temp"):
        cp_corners.corner_deck(text, "tt", 125, 0.7, 1, 1, Path("/x"))


def gate(ups=(100.0,) * 9, downs=(100.0,) * 9, idle_up=(0.01,) * 9, idle_dn=(-0.01,) * 9, up=60.0, down=-40.0):
    figures = levels(ups, downs, [0.0] * 9)
    for level in range(9):
        figures[f"idle_up_na_{level}"] = idle_up[level]
        figures[f"idle_dn_na_{level}"] = idle_dn[level]
    figures.update({"run_charge_up_ac": up, "run_charge_dn_ac": down})
    return figures


def test_gate_figures_known_answer():
    figures = cp_corners.gate_figures(gate())
    assert figures["run_injection_ac"] == pytest.approx(10.0)
    assert figures["run_steered_ac"] == pytest.approx(50.0)
    assert figures["run_width_ps"] == pytest.approx(500.0)
    assert figures["idle_pct"] == pytest.approx(0.01)


def test_gate_figures_injection_sign():
    figures = cp_corners.gate_figures(gate(up=40.0, down=-60.0))
    assert figures["run_injection_ac"] == pytest.approx(-10.0)
    assert figures["run_steered_ac"] == pytest.approx(50.0)


@pytest.mark.parametrize("order", [1, -1])
def test_gate_figures_worst_idle_in_either_order(order):
    idle_up = [0.01, 0.01, 0.5, 0.01, 0.01, 0.01, 0.01, 0.2, 0.01][::order]
    idle_dn = [-0.01, -0.01, -0.01, -0.01, -0.01, -0.01, -0.01, -0.3, -0.01][::order]
    figures = cp_corners.gate_figures(gate(idle_up=idle_up, idle_dn=idle_dn))
    assert figures["idle_pct"] == pytest.approx(0.5)
    worst = 2 if order == 1 else 6
    assert figures[f"idle_na_{worst}"] == pytest.approx(0.5)
    other = 7 if order == 1 else 1
    assert figures[f"idle_na_{other}"] == pytest.approx(-0.3)


@pytest.mark.parametrize("up, down", [(-40.0, -60.0), (60.0, 40.0), (0.0, -40.0)])
def test_gate_figures_wrong_signs_fail(up, down):
    with pytest.raises(BenchError):
        cp_corners.gate_figures(gate(up=up, down=down))


def test_gate_figures_missing_idle_fails():
    figures = gate()
    del figures["idle_dn_na_3"]
    with pytest.raises(KeyError):
        cp_corners.gate_figures(figures)


def test_parse_missing_gate_figure_fails():
    log = (CASES / "cp_tb_log.txt").read_text().replace("run_charge_dn_ac =", "run_charge_dn:")
    with pytest.raises(BenchError, match="run_charge_dn_ac"):
        cp_corners.parse_figures(log)


def test_with_shunt_swaps_both_lines():
    text = cp_corners.with_shunt(cp_corners.DECK.read_text(), 1e11)
    assert ".option rshunt=1e+11 " in text and "set shunt = 1e+11" in text and "1e12" not in text


def test_with_shunt_without_its_line_fails():
    text = cp_corners.DECK.read_text().replace("set shunt = 1e12", "set shunt = 1e9")
    with pytest.raises(BenchError, match="set shunt"):
        cp_corners.with_shunt(text, 1e11)


def test_currents_only_drives_the_inputs_straight():
    text = cp_corners.currents_only(cp_corners.DECK.read_text())
    assert "xdrive_late" not in text and "vdirect_late late_src late 0" in text and "xdrive_pre1.mid" not in text
