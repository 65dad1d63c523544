"""Known answers for the search of the start-up's release point."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import benchcommon  # noqa: E402
from benchcommon import BenchError, reads_late, release_point  # noqa: E402

PERIOD = 666.7e-12
LEVELS = ("vpf", "vpm", "vps")


def line(scale, unit=2.0e-12, fixed=250e-12, carry=1.0e-12, offset=0.0):
    """Tap-16 error of a line whose delay is its load over its current, less the detector's offset:
    `scale` is the slowdown of each level, and every carry from an even coarse code adds `carry`
    on top of an ordinary step."""
    def margin(level, band):
        carries = sum(1 for c in range(1, band // 16 + 1) if c % 2 == 1)
        delay = (fixed + unit * band + carry * carries) * scale[level]
        return delay - PERIOD - offset
    return margin


def sequencer(margin):
    """The sequencer's passes as dll_sequencer runs them, reading late where `margin` is positive."""
    for level in LEVELS:
        seen_early = False
        for coarse in range(32):
            late = margin(level, 16 * coarse) > 0
            if late and seen_early:
                band = 16 * (coarse - 1)
                while margin(level, band) <= 0:
                    band += 1
                return level, band
            seen_early |= not late
        band = 497
        while band <= 511:
            if margin(level, band) > 0:
                return level, band
            band += 1
    return None


class Runs:
    """Band runs whose detector reads late `offset` past the error's zero."""
    def __init__(self, margin, offset=0.0):
        self.margin, self.offset, self.points, self.rounds = margin, offset, [], 0

    def __call__(self, points):
        self.rounds += 1
        self.points += points
        return {point: (self.margin(*point), self.margin(*point) > self.offset) for point in points}


@pytest.mark.parametrize("scale, level", [
    ({"vpf": 1.0, "vpm": 1.4, "vps": 2.0}, "vpf"),
    ({"vpf": 0.4, "vpm": 0.5, "vps": 0.72}, "vps"),
    ({"vpf": 0.4, "vpm": 0.6, "vps": 0.9}, "vpm"),
])
def test_release_point_matches_the_sequencer(scale, level):
    margin = line(scale)
    runs = Runs(margin)
    found = release_point(runs, PERIOD)
    assert (found.level, found.band) == sequencer(margin)
    assert found.level == level
    assert found.preset == dict(benchcommon.PRESET_LEVELS)[level]
    assert margin(level, found.band) > 0 >= margin(level, found.band - 1)
    assert found.errors == {point: margin(*point) for point in runs.points}
    assert found.late == {point: margin(*point) > 0 for point in runs.points}
    assert len(runs.points) <= 7


def test_release_point_at_the_fast_level_costs_five_runs():
    runs = Runs(line({"vpf": 1.0, "vpm": 1.4, "vps": 2.0}))
    release_point(runs, PERIOD)
    assert len(runs.points) <= 5 and runs.rounds <= 3
    assert ("vpm", 511) not in runs.points


@pytest.mark.parametrize("offset", [-0.6e-12, 0.6e-12])
def test_release_point_follows_the_detector_not_the_error(offset):
    # a crossing 0.1 ps past code 200: the detector's own offset decides between it and the next
    scale = {"vpf": 1.0, "vpm": 1.4, "vps": 2.0}
    shift = PERIOD - (250e-12 + 2.0e-12 * 200 + 1.0e-12 * 6) - 0.1e-12
    margin = line(scale, fixed=250e-12 + shift)
    runs = Runs(margin, offset)
    found = release_point(runs, PERIOD)
    assert found.band == (200 if offset < 0 else 201)
    assert found.late[("vpf", found.band)] and not found.late[("vpf", found.band - 1)]
    assert sequencer(lambda level, band: margin(level, band) - offset) == ("vpf", found.band)


def test_release_point_in_the_top_fine_codes():
    # D(496) below T at the fast level, D(511) above: the top fine search ends there
    scale = {"vpf": PERIOD / (250e-12 + 2.0e-12 * 504 + 16e-12 + 0.5e-12), "vpm": 2.0, "vps": 3.0}
    margin = line(scale)
    found = release_point(Runs(margin), PERIOD)
    assert (found.level, found.band) == sequencer(margin)
    assert 497 <= found.band <= 511


def test_release_point_without_a_crossing_fails():
    with pytest.raises(BenchError, match="FAIL"):
        release_point(Runs(line({"vpf": 0.3, "vpm": 0.35, "vps": 0.4})), PERIOD)


def test_release_point_late_at_band_zero_fails():
    with pytest.raises(BenchError, match="band 0"):
        release_point(Runs(line({"vpf": 3.0, "vpm": 4.0, "vps": 5.0})), PERIOD)


def test_release_point_falling_delay_fails():
    def margin(level, band):
        return (1200e-12 - 1e-12 * band) - PERIOD
    with pytest.raises(BenchError, match="does not grow"):
        release_point(Runs(margin), PERIOD)


@pytest.mark.parametrize("bad", ["missing", "nan", "reading"])
def test_release_point_garbled_runs_fail(bad):
    margin = line({"vpf": 1.0, "vpm": 1.4, "vps": 2.0})

    def measure(points):
        found = {point: (margin(*point), margin(*point) > 0) for point in points}
        if bad == "missing":
            found.pop(points[-1])
        elif bad == "nan":
            found[points[-1]] = (math.nan, True)
        else:
            found[points[-1]] = (margin(*points[-1]), "late")
        return found
    with pytest.raises(BenchError):
        release_point(measure, PERIOD)


@pytest.mark.parametrize("error, decisions, late", [
    (-0.9e-12, [1, 0, 0, 0, 0, 0], False),
    (-0.9e-12, [0, 0, 0, 1, 0, 0], True),
    (+1.8e-12, [1, 1, 1, 1, 1, 1], True),
    # D = 2.6 T reads early at the detector, but the pass has met its crossing long before
    (1094e-12, [1, 0, 0, 0, 0, 0], True),
    (-400e-12, [1, 1, 1, 1, 1, 1], False),
    # D = 0.54 T and 1.46 T: beyond the detector's reach, where its edges pair ambiguously
    (-306e-12, [], False),
    (+306e-12, [], True),
])
def test_reads_late_known_answers(error, decisions, late):
    assert reads_late(error, decisions, PERIOD) is late


@pytest.mark.parametrize("error, decisions", [(math.nan, [0, 0, 0, 0]), (0.1e-12, [1, 0]),
                                              (0.1e-12, [0, 0, 2, 0])])
def test_reads_late_garbled_fails(error, decisions):
    with pytest.raises(BenchError):
        reads_late(error, decisions, PERIOD)


def test_release_point_scales_the_fast_level_to_the_slow_one():
    # With one code at the slow level, its guess comes from the fast level's shape; on a line
    # whose levels differ only by a factor it lands on the crossing, so the pair follows at once.
    scale = {"vpf": 0.4, "vpm": 0.5, "vps": 0.72}
    margin = line(scale, carry=0.0)
    runs = Runs(margin)
    found = release_point(runs, PERIOD)
    assert found.level == "vps"
    slow = [band for level, band in runs.points if level == "vps"]
    assert slow[0] == 511 and sorted(slow[1:]) == [found.band - 1, found.band]


def test_release_point_checks_after_its_last_round():
    # the detector reads late 2 ps past the error's zero, so the secant's pair misses first
    margin = line({"vpf": 1.0, "vpm": 1.4, "vps": 2.0})
    runs = Runs(margin, 2.0e-12)
    found = release_point(runs, PERIOD)
    rounds = runs.rounds - 1
    assert found.band == sequencer(lambda level, band: margin(level, band) - 2.0e-12)[1]
    assert release_point(Runs(margin, 2.0e-12), PERIOD, rounds=rounds).band == found.band
    with pytest.raises(BenchError, match="rounds"):
        release_point(Runs(margin, 2.0e-12), PERIOD, rounds=rounds - 1)
