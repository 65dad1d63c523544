import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import mismatch  # noqa: E402
from benchcommon import BenchError  # noqa: E402
from dllmeas import MeasurementError  # noqa: E402

PS = 1e-12
VDD = 0.7
PERIOD = mismatch.PERIOD
STAGE = 40 * PS
BUFFER = 9 * PS


# Spacing statistic

def even_taps():
    return np.arange(17) * STAGE


def test_even_line_has_no_spacing_error():
    assert np.allclose(mismatch.spacing_errors(even_taps()), 0, atol=1e-18)


def test_one_late_tap_gives_plus_and_minus():
    times = even_taps()
    times[5] += 1 * PS
    errors = mismatch.spacing_errors(times)
    # a swapped edge would flip both signs
    assert errors[4] == pytest.approx(1 * PS)
    assert errors[5] == pytest.approx(-1 * PS)
    assert np.allclose(np.delete(errors, [4, 5]), 0, atol=1e-18)
    assert mismatch.rms(errors) == pytest.approx(np.sqrt(2 / 16) * PS)


def test_late_tap16_is_spread_over_the_line():
    times = even_taps()
    times[16] += 1.6 * PS
    errors = mismatch.spacing_errors(times)
    assert errors[:15] == pytest.approx([-0.1 * PS] * 15)
    assert errors[15] == pytest.approx(1.5 * PS)


def test_pooled_over_seeds():
    first = even_taps()
    first[3] += 2 * PS
    second = even_taps()
    second[9] -= 2 * PS
    errors = mismatch.spacing_errors(np.array([first, second]))
    assert errors.shape == (2, 16)
    assert mismatch.rms(errors) == pytest.approx(np.sqrt(16 / 32) * PS)


def test_seventeen_times_needed():
    with pytest.raises(MeasurementError):
        mismatch.spacing_errors(np.arange(16) * STAGE)
    times = even_taps()
    times[7] = np.nan
    with pytest.raises(MeasurementError):
        mismatch.spacing_errors(times)


# Worst and spread

@pytest.mark.parametrize("values", [[0.5, -3.0, 2.0], [2.0, -3.0, 0.5], [-3.0, 2.0], [2.0, -3.0]])
def test_worst_keeps_largest_magnitude(values):
    assert mismatch.worst(values) == -3.0


@pytest.mark.parametrize("values", [[1.0, 4.0], [4.0, 1.0], [-1.0, 4.0, -2.0]])
def test_worst_positive(values):
    assert mismatch.worst(values) == 4.0


def test_spread_is_about_the_mean():
    assert mismatch.spread([10.0, 12.0]) == pytest.approx(1.0)
    assert mismatch.spread([12.0, 10.0, 11.0]) == pytest.approx(np.sqrt(2 / 3))
    with pytest.raises(MeasurementError):
        mismatch.spread([1.0])


def test_empty_input_fails():
    with pytest.raises(MeasurementError):
        mismatch.rms([])
    with pytest.raises(MeasurementError):
        mismatch.worst([])


# Edge times from waves

def node_rises(launch, late=None):
    start = mismatch.LAUNCH_DELAY + launch * PERIOD + 60 * PS
    nodes = start + np.arange(17) * STAGE
    if late:
        nodes[late[0]:] += late[1]
    return nodes, nodes + BUFFER


def square(time, rises):
    """0 to VDD clock with 10 ps linear edges centred on each rise and half a period later."""
    wave = np.zeros_like(time)
    for rise in rises:
        fall = rise + PERIOD / 2
        wave += np.clip((time - rise) / (10 * PS) + 0.5, 0, 1) - np.clip((time - fall) / (10 * PS) + 0.5, 0, 1)
    return wave * VDD


def synthetic(launches=range(5), drop=None, late=None):
    time = np.arange(0, mismatch.CYCLES * PERIOD, 0.5 * PS)
    names = mismatch.node_names() + [f"v(tap{k})" for k in range(17)]
    rises = {name: [] for name in names}
    for launch in launches:
        nodes, taps = node_rises(launch, late)
        for k in range(17):
            rises[names[k]].append(nodes[k])
            rises[f"v(tap{k})"].append(taps[k])
    if drop:
        name, index = drop
        del rises[name][index]
    return time, {name: square(time, edges) for name, edges in rises.items()}


def test_edges_of_each_launch():
    time, waves = synthetic()
    nodes, taps = mismatch.launch_edges(time, waves, VDD, (2, 3))
    for row, launch in enumerate((2, 3)):
        expected_nodes, expected_taps = node_rises(launch)
        assert nodes[row] == pytest.approx(expected_nodes, abs=0.01 * PS)
        assert taps[row] == pytest.approx(expected_taps, abs=0.01 * PS)
    relative_nodes, relative_taps, movement = mismatch.settled_times(nodes, taps)
    assert relative_taps == pytest.approx(np.arange(17) * STAGE, abs=0.01 * PS)
    assert relative_nodes == pytest.approx(np.arange(17) * STAGE - BUFFER, abs=0.01 * PS)
    assert movement < 0.01 * PS


def test_missing_edge_fails():
    time, waves = synthetic(drop=("v(tap9)", 3))
    with pytest.raises(MeasurementError, match="tap9"):
        mismatch.launch_edges(time, waves, VDD, (2, 3))


def test_missing_node_edge_fails():
    time, waves = synthetic(drop=("v(xline.ck12)", 2))
    with pytest.raises(MeasurementError):
        mismatch.launch_edges(time, waves, VDD, (2, 3))


def test_missing_column_fails():
    time, waves = synthetic()
    del waves["v(tap16)"]
    with pytest.raises(MeasurementError, match="tap16"):
        mismatch.launch_edges(time, waves, VDD, (2, 3))


def test_edges_that_move_between_launches_fail():
    nodes = np.array([node_rises(2)[0], node_rises(3)[0]])
    taps = np.array([node_rises(2)[1], node_rises(3)[1]])
    taps[1, 8:] += 1 * PS
    with pytest.raises(MeasurementError, match="move"):
        mismatch.settled_times(nodes, taps)


def write_wave(path, time, waves):
    names = list(waves)
    rows = ["time " + " ".join(names)]
    rows += [f"{t:.6e} " + " ".join(f"{waves[name][i]:.6e}" for name in names) for i, t in enumerate(time)]
    path.write_text("\n".join(rows) + "\n")


def test_wave_file_measures(tmp_path):
    time, waves = synthetic()
    write_wave(tmp_path / "seed1.txt", time, waves)
    _, taps, _ = mismatch.measure(tmp_path / "seed1.sp", VDD, (2, 3))
    assert taps[16] == pytest.approx(16 * STAGE, abs=0.01 * PS)


def test_garbled_wave_file_fails(tmp_path):
    time, waves = synthetic()
    write_wave(tmp_path / "seed1.txt", time, waves)
    text = (tmp_path / "seed1.txt").read_text().splitlines()
    text[40] = text[40].replace("e", "x", 1)
    (tmp_path / "seed1.txt").write_text("\n".join(text) + "\n")
    with pytest.raises((BenchError, MeasurementError)):
        mismatch.measure(tmp_path / "seed1.sp", VDD, (2, 3))


def test_missing_wave_file_fails(tmp_path):
    with pytest.raises((BenchError, FileNotFoundError)):
        mismatch.measure(tmp_path / "seed2.sp", VDD, (2, 3))


def test_seed_with_missing_edge_fails_in_file(tmp_path):
    time, waves = synthetic(drop=("v(tap15)", 2))
    write_wave(tmp_path / "seed3.txt", time, waves)
    with pytest.raises(BenchError, match="seed3"):
        mismatch.measure(tmp_path / "seed3.sp", VDD, (2, 3))


# Netlist transform

NETLIST = """* cells
.subckt tapbuf in out vdd vss
N1 vdd in mid vdd pmos_rvt nfin=3 delvtrand='mm*agauss(0,0.015/sqrt(3 ),1)'
N2 mid in vss vss nmos_rvt nfin=3
C1 mid vss 'cwire*cscale' m=1
.ends
.subckt dstage in out vn vp vdd vss
N1 vdd vp sp1 vdd pmos_slvt nfin=32 asej='32 *9.18e-16'
+ delvtrand='mm*agauss(0,0.015/sqrt(32 ),1)'
.ends
.subckt bias vctrl vn vp vdd vss
N1 vdd vp pa vdd pmos_slvt nfin=10
.ends
.subckt pd a b late vdd vss
N1 late a vss vss nmos_rvt nfin=2 delvtrand='mm*agauss(0,0.015/sqrt(2 ),1)'
.ends
"""


def test_offsets_reach_every_device_of_the_groups():
    text, counts = mismatch.with_offsets(NETLIST)
    assert counts == {"dstage": 1, "bias": 1, "tapbuf": 2}
    lines = text.splitlines()
    tapbuf = lines[lines.index(".subckt tapbuf in out vdd vss") + 1:][:2]
    assert len(tapbuf) == 2
    assert all(row.count("delvtrand") == 1 and "mm_tap*agauss(0,0.015/sqrt(3),1)" in row for row in tapbuf)
    assert "mm_line*agauss(0,0.015/sqrt(32),1)" in text
    assert "mm_line*agauss(0,0.015/sqrt(10),1)" in text
    assert "asej='32 *9.18e-16'" in text
    # the detector keeps its own
    assert "N1 late a vss vss nmos_rvt nfin=2 delvtrand='mm*agauss(0,0.015/sqrt(2 ),1)'" in lines


def test_offsets_need_the_cells():
    with pytest.raises(BenchError, match="bias"):
        mismatch.with_offsets(NETLIST.replace(".subckt bias", ".subckt notbias"))


def test_device_without_fins_fails():
    with pytest.raises(BenchError, match="nfin"):
        mismatch.with_offsets(NETLIST.replace("pmos_slvt nfin=10", "pmos_slvt"))


def test_seed_line_replaced():
    header = "* ss\n.include models.pm\n.option seed=1 \n.temp 125\n"
    text = mismatch.with_seed(header, 17)
    assert ".option seed=1 " not in text
    assert text.count(".option seed=") == 1 and ".option seed=17" in text
    assert ".temp 125" in text


# Lock point after the start-up

LEVELS = {"vhi": 0.545, "vpf": 0.536, "vpm": 0.422, "vps": 0.309, "vlo": 0.299}


class FakeRunner:
    """Nominal line whose delay is (250 ps + 2 ps a code) times a factor that falls by 1 % a mV,
    and whose detector reads late `offset` past one period."""
    header = "header.spice"

    def __init__(self, fast=1.0, offset=0.0):
        self.fast, self.offset, self.jobs, self.late, self.cycles = fast, offset, [], {}, {}

    def delay(self, band, vctrl):
        return (250 * PS + 2 * PS * band) * self.fast * (1 + 10.0 * (LEVELS["vpf"] - vctrl))

    def run(self, jobs, launches=mismatch.LAUNCHES, cycles=None):
        self.jobs += list(jobs.items())
        self.cycles.update({name: (cycles or {}).get(name, mismatch.CYCLES) for name in jobs})
        found = {}
        for name, (_, band, vctrl, switches) in jobs.items():
            assert switches == {"line": 0, "tap": 0}
            nodes = np.linspace(0, self.delay(band, vctrl), 17)
            found[name] = (nodes, nodes + BUFFER, 0.0)
            self.late[name] = int(self.delay(band, vctrl) > PERIOD + self.offset)
        return found

    def decisions(self, name):
        return np.array([1, self.late[name], self.late[name]])


@pytest.mark.parametrize("fast, level", [(1.0, "vpf"), (0.3, "vpm"), (0.2, "vps")])
def test_lock_point_starts_at_the_release_band(fast, level):
    runner = FakeRunner(fast)
    band, vctrl, nominal, release = mismatch.lock_point(runner, LEVELS)
    assert release.level == level
    first_late = min(b for b in range(512) if runner.delay(b, LEVELS[level]) > PERIOD)
    assert band == release.band == first_late
    assert runner.delay(band, vctrl) == pytest.approx(PERIOD, abs=mismatch.LOCK_TOLERANCE)
    # the pump only raises vctrl from a late release
    assert vctrl >= LEVELS[level]
    assert nominal[0][16] - nominal[0][0] == pytest.approx(PERIOD, abs=mismatch.LOCK_TOLERANCE)
    # only band 511 needs the longer run
    assert {name for name, value in runner.cycles.items() if value == mismatch.TOP_CYCLES} == {
        name for name, job in runner.jobs if job[1] == 511}
    assert set(runner.cycles.values()) == {mismatch.CYCLES, mismatch.TOP_CYCLES}


@pytest.mark.parametrize("offset", [-1.5 * PS, 1.5 * PS])
def test_lock_point_follows_the_detector(offset):
    runner = FakeRunner(1.0, offset)
    band, _, _, release = mismatch.lock_point(runner, LEVELS)
    first_late = min(b for b in range(512) if runner.delay(b, LEVELS["vpf"]) > PERIOD + offset)
    assert band == first_late


def test_detector_decisions_read_half_a_period_after_ck0():
    t = np.arange(0, 6 * PERIOD, 1 * PS)
    ck0 = VDD * (((t - 10 * PS) % PERIOD) < PERIOD / 2)
    late = VDD * (((t // PERIOD) % 2) == 1)
    decisions = mismatch.detector_decisions(t, {"v(ck0)": ck0, "v(late)": late}, VDD)
    # ck0 rises 10 ps after 2T to 5T, and late is high from 3T to 4T and from 5T on
    assert list(decisions) == [0, 1, 0, 1]


def test_detector_decisions_without_late_fail():
    t = np.arange(0, 6 * PERIOD, 1 * PS)
    with pytest.raises(MeasurementError):
        mismatch.detector_decisions(t, {"v(ck0)": VDD * ((t % PERIOD) < PERIOD / 2)}, VDD)


def test_lock_point_without_a_crossing_fails():
    with pytest.raises(BenchError):
        mismatch.lock_point(FakeRunner(0.1), LEVELS)
