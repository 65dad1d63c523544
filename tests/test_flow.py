"""Flow bench: reading the timing, DRC and power reports and the workload's waveform."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)
FlowError = flow.FlowError

SLOW = (CASES / "flow_sta_slow.txt").read_text()
TYPICAL = (CASES / "flow_sta_typical.txt").read_text()
# A short waveform in the shape that Icarus writes, built here rather than kept as a file: one
# clock pair, a bus that starts unknown, two registers and a parameter that must not count as activity.
VCD = """$date
	a hand-written waveform for the flow bench's tests
$end
$timescale
	1fs
$end
$scope module dll_ctrl_tb $end
$var wire 1 ! ckin $end
$scope module dut $end
$var wire 1 " clk_div $end
$var wire 3 # paddr [2:0] $end
$var reg 1 $ rst_n $end
$var parameter 4 % WIDTH [3:0] $end
$scope module band_out $end
$var reg 2 & pre [1:0] $end
$var wire 1 " clk_div $end
$upscope $end
$upscope $end
$upscope $end
$enddefinitions $end
$comment The parameter is shown once. $end
$dumpall
b100 %
$end
#0
$dumpvars
0!
0"
bx #
0$
b1 &
$end
#100000
1"
1!
b101 #
#200000
0"
1$
#300000
1"
0!
b1 #
#400000
0"
b10 &
#500000
1"
b0 #
#600000
0"
#700000
1"
#800000
0"
b1 &
"""


# timing

def test_worst_slacks_of_a_real_report():
    assert flow.worst_slacks(SLOW) == (479.28, 46.22)


def test_negative_slack_keeps_its_sign():
    text = "worst slack max -12.50\nworst slack min 3.00\n"
    assert flow.worst_slacks(text) == (-12.5, 3.0)


@pytest.mark.parametrize("text", [
    "worst slack max 479.28\n",
    "worst slack min 46.22\n",
    "worst slack max 479.28\nworst slack min n/a\n",
    "worst slack max 479.28\nworst slack max 400.00\nworst slack min 46.22\n",
    "worst slack max INF\nworst slack min 46.22\n",
    "",
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(FlowError):
        flow.worst_slacks(text)


def test_size_lines():
    assert flow.tagged(SLOW, "cells") == 1996
    assert flow.tagged(SLOW, "area_um2") == pytest.approx(288.63)
    with pytest.raises(FlowError):
        flow.tagged(SLOW, "annotated_nets")
    with pytest.raises(FlowError):
        flow.tagged("flow cells many\n", "cells")


# skew

def test_band_skew_of_a_real_report():
    last, window, spread = flow.skew(flow.arrivals(SLOW), flow.BAND)
    assert last == pytest.approx(285.137482)            # c[9] rising, late
    assert window == pytest.approx(285.137482 - 216.467606)   # from f[8] falling, early
    assert spread == pytest.approx(285.137482 - 261.199554)   # f[6] falling, late


@pytest.mark.parametrize("first, second", [("c[0]", "c[1]"), ("c[1]", "c[0]")])
def test_skew_picks_the_extremes_in_either_order(first, second):
    found = {first: (300.0, 290.0, 250.0, 240.0), second: (280.0, 285.0, 260.0, 255.0)}
    assert flow.skew(found, ["c[0]", "c[1]"]) == (300.0, 60.0, 20.0)


def test_missing_or_garbled_arrival_fails():
    found = flow.arrivals(SLOW)
    del found["cp_en"]
    with pytest.raises(FlowError):
        flow.skew(found, flow.PRESET)
    with pytest.raises(FlowError):
        flow.arrivals("flow arrival c[0] 275.9 266.8 229.8\n")
    with pytest.raises(FlowError):
        flow.arrivals("flow arrival c[0] 275.9 266.8 229.8 late\n")


# router's violations

def test_drc_count_agrees_with_the_log():
    report = (CASES / "flow_route_drc.rpt").read_text()
    log = (CASES / "flow_route_log.txt").read_text()
    assert flow.drc_violations(report, log) == 4
    assert flow.drc_violations("", "[INFO DRT-0199]   Number of violations = 0.\n") == 0


def test_drc_count_disagreeing_or_missing_fails():
    report = (CASES / "flow_route_drc.rpt").read_text()
    with pytest.raises(FlowError):
        flow.drc_violations(report, "[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(FlowError):
        flow.drc_violations(report, "")
    with pytest.raises(FlowError):
        flow.drc_violations("", "[INFO DRT-0199]   Number of violations = 2.\n")


# power

def test_power_of_a_real_report_in_mw():
    assert flow.power_mw(TYPICAL) == pytest.approx(0.2154864)


@pytest.mark.parametrize("text", [
    TYPICAL.replace("Total ", "Sum "),
    TYPICAL.replace("2.154864e-04", "0.2155mW"),
    TYPICAL + TYPICAL,
    "",
])
def test_missing_or_garbled_power_fails(text):
    with pytest.raises(FlowError):
        flow.power_mw(text)


# workload

def test_waveform_toggles_and_duty():
    activity, length = flow.vcd_activity(VCD, "dll_ctrl_tb.dut")
    assert length == 800000
    assert activity["clk_div"] == (8, 0.5)
    assert activity["band_out.clk_div"] == (8, 0.5)
    assert activity["rst_n"] == (1, 0.75)
    assert activity["paddr[2]"] == (1, 0.25)
    assert activity["paddr[1]"] == (0, 0.0)
    assert activity["paddr[0]"] == (1, 0.5)
    assert activity["band_out.pre[1]"] == (2, 0.5)
    assert activity["band_out.pre[0]"] == (2, 0.5)
    assert "WIDTH[0]" not in activity and "ckin" not in activity


def test_density_per_ps():
    activity, length = flow.vcd_activity(VCD, "dll_ctrl_tb.dut")
    text = flow.activity_tcl(activity, length / 1e3)
    assert "  {clk_div} {1.000000e-02 0.5000}" in text.splitlines()
    assert "  {rst_n} {1.250000e-03 0.7500}" in text.splitlines()


@pytest.mark.parametrize("text", [
    VCD.replace("$enddefinitions $end", ""),
    VCD.replace("b101 #", "b1q1 #"),
    VCD.replace("dll_ctrl_tb", "other_tb"),
    VCD.split("#0")[0] + "#0\n",
    VCD.replace("#0\n$dumpvars", "$dumpvars"),
])
def test_missing_or_garbled_waveform_fails(text):
    with pytest.raises(FlowError):
        flow.vcd_activity(text, "dll_ctrl_tb.dut")
