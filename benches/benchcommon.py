"""Pieces that the benches share."""

import contextlib
import math
import os
import threading
import tomllib
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "dll.limits.toml"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {pdk}/asap7/models/osdi/bsimcmg.osdi
"""


class BenchError(RuntimeError):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run this bench through signoff")
    return value


def signoff_run():
    """Header, netlist, supply and run folder that signoff gives a command bench, with the folder
    made and its .spiceinit written."""
    header, netlist, vdd = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), float(env("SIGNOFF_VDD"))
    workdir = Path(env("SIGNOFF_DIR"))
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT.format(pdk=env("PDK_ROOT")))
    return header, netlist, vdd, workdir


def corner_settings(name, limits=LIMITS):
    """One [[corner]] table of the locked limits, by name."""
    with open(limits, "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    for corner in corners:
        if corner["name"] == name:
            return corner
    raise BenchError(f"no corner {name} in {limits}")


def write_setup(workdir, corner, cells):
    """Header, cell netlists and .spiceinit for a bench run outside signoff, at one corner of the
    limits, from the netlists that make netlists writes."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    params = corner["params"]
    header = workdir / "header.spice"
    header.write_text("\n".join([
        f"* {corner['name']}", f".include {pdk}/asap7/models/ngspice/7nm_{corner['process'].upper()}.pm",
        f".temp {corner['temp']}", f".param vdd={corner['vdd']}", f".param rscale={params['rscale']}",
        f".param cscale={params['cscale']}", f".param cwire={params['cwire']}"]) + "\n")
    texts = []
    for cell in cells:
        path = ROOT / "build" / "xschem" / f"{cell}.spice"
        if not path.is_file():
            raise BenchError(f"no netlist {path}: run make netlists")
        texts.append(path.read_text())
    netlist = workdir / "cells.spice"
    netlist.write_text("\n".join(texts))
    (workdir / ".spiceinit").write_text(SPICEINIT.format(pdk=pdk))
    return header, netlist


def below_loop():
    """Run this bench's simulations below the loop bench's priority. The loop's chain of runs is the
    longest of a sign-off run, so it sets the run's wall time when every bench shares the cores."""
    os.nice(10)


def log(text):
    print(f"# {text}", flush=True)


def band_lines(band):
    """Coarse lines c[0..30] and fine lines f[0..14] of b = 16c + f, as thermometer codes."""
    if not 0 <= band <= 511:
        raise BenchError(f"band {band} is outside 0..511")
    coarse, fine = divmod(band, 16)
    return [int(coarse > j) for j in range(31)], [int(i < fine) for i in range(15)]


# Simulator processes

_slots = None


def workers(name, default):
    """How many simulator processes a bench may run at once: the environment variable `name` when
    it is set, else `default`."""
    text = os.environ.get(name, "").strip()
    if not text:
        return default
    try:
        count = int(text)
    except ValueError:
        raise BenchError(f"{name} = {text!r} is not a whole number") from None
    if count < 1:
        raise BenchError(f"{name} = {count}, but a bench needs at least one worker")
    return count


def limit_simulators(count):
    """At most `count` simulator processes of this bench at once, over every pool it runs."""
    global _slots
    if count < 1:
        raise BenchError(f"a bench needs at least one simulator slot, not {count}")
    _slots = threading.BoundedSemaphore(count)


@contextlib.contextmanager
def simulator_slot():
    """Held while one simulator process runs. Without limit_simulators() it never waits."""
    slots = _slots
    if slots is None:
        yield
        return
    with slots:
        yield


class CpuTally:
    """CPU seconds of a bench's simulator runs by part, added from any thread."""

    def __init__(self):
        self._lock = threading.Lock()
        self.parts = {}

    def add(self, part, seconds):
        if not seconds >= 0:
            raise BenchError(f"{part}: {seconds} CPU seconds")
        with self._lock:
            total, count = self.parts.get(part, (0.0, 0))
            self.parts[part] = (total + seconds, count + 1)

    def total(self):
        with self._lock:
            return sum(total for total, _ in self.parts.values())

    def summary(self):
        with self._lock:
            parts = list(self.parts.items())
        return ", ".join(f"{part} {total:.1f} ({count} run{'s' if count > 1 else ''})"
                         for part, (total, count) in parts)


# Where the start-up releases vctrl

# preset levels in the order of the sequencer's passes, with their preset codes
PRESET_LEVELS = (("vpf", 1), ("vpm", 2), ("vps", 3))
TOP_BAND = 511
FIRST_BAND = 256
# the crossing is bracketed by two neighbouring codes once a measured code lies this close to it
NEAR_CODES = 4
RELEASE_ROUNDS = 6


class ReleasePoint(NamedTuple):
    level: str
    preset: int
    band: int
    errors: dict
    late: dict


# Decisions are read only where D lies within this share of T from T: the detector reads early from
# 0.55T, and tap-16 edges further out pair with tap0 edges ambiguously.
DETECTOR_REACH = 0.45


def reads_late(error, decisions, period, skip=2):
    """Whether the sequencer reads a band run as late. Inside the detector's window (D within
    DETECTOR_REACH * T of T) that is the detector's own reading, late if any decision after the first
    `skip` cycles is, since one late sets late_seen. Outside it the sign of the tap-16 error decides,
    because a pass meets the crossing before it reaches such a code."""
    if not math.isfinite(error):
        raise BenchError("the tap-16 error of a band run is not a number")
    if abs(error) >= DETECTOR_REACH * period:
        return error > 0
    read = [int(value) for value in list(decisions)[skip:]]
    if not read or any(value not in (0, 1) for value in read):
        raise BenchError(f"a band run gave decisions {list(decisions)}, so the detector's reading is unknown")
    return any(read)


def release_point(measure, period, first_band=FIRST_BAND, near=NEAR_CODES, rounds=RELEASE_ROUNDS):
    """Preset level and band at which the sequencer's start-up releases vctrl, from open-loop runs.

    `measure` takes a list of (level, band) points and returns, for each, the tap-16 error D - T in
    seconds and whether the sequencer reads it late (reads_late). A pass holds the crossing when
    band 511 reads late at its level, and the fine search then ends at the first late code. The
    search stops at a late code whose neighbour below has been run and reads early. Codes are
    chosen by the secant of the error, whose zero lies within a picosecond of the detector's.
    """
    errors, late = {}, {}

    def run(points):
        new = [point for point in dict.fromkeys(points) if point not in errors]
        found = measure(new)
        for point in new:
            if point not in found:
                raise BenchError(f"the runs gave no reading at {point[0]}, band {point[1]}")
            error, reading = found[point]
            if not math.isfinite(float(error)) or reading not in (True, False):
                raise BenchError(f"the reading at {point[0]}, band {point[1]} is garbled: {found[point]}")
            errors[point], late[point] = float(error), bool(reading)

    def codes(level):
        return {band: value for (name, band), value in errors.items() if name == level}

    for level, preset in PRESET_LEVELS:
        shaped = [name for name, _ in PRESET_LEVELS if len(codes(name)) >= 2]
        run([(level, TOP_BAND)] + ([] if shaped else [(level, first_band)]))
        if not late[(level, TOP_BAND)]:
            continue

        for attempt in range(rounds + 1):
            at = codes(level)
            first = min(band for band in at if late[(level, band)])
            early = [band for band in at if not late[(level, band)] and band < first]
            if early and max(early) == first - 1:
                return ReleasePoint(level, preset, first, dict(errors), dict(late))
            if attempt == rounds:
                break
            if first == 0:
                raise BenchError(f"band 0 reads late at {level}, so the pass sees no early first")
            guess = _crossing(at, period, codes(shaped[0]) if shaped else {})
            lowest = max(early) + 1 if early else 1
            candidate = min(first, max(lowest, math.floor(guess) + 1))
            single = min(first, max(lowest, round(guess)))
            if min(abs(band - guess) for band in at) <= near or single in at:
                run([(level, candidate - 1), (level, candidate)])
            else:
                run([(level, single)])
        raise BenchError(f"no early code next to a late one at {level} after {rounds} rounds of runs")
    raise BenchError("band 511 reads late at no preset level, so the start-up would end in FAIL")


def _crossing(at, period, shape):
    """Fractional code where the error crosses zero: the secant of the two codes nearest to it, or
    with one code, the delay of another level scaled to it. A stage's delay is its load over its
    current, so D(b) at one level is D(b) at another times a constant."""
    if len(at) >= 2:
        (first, low), (second, high) = sorted(at.items(), key=lambda item: abs(item[1]))[:2]
        slope = (high - low) / (second - first)
        if not slope > 0:
            raise BenchError(f"the delay does not grow with the band: {dict(sorted(at.items()))}")
        return first - low / slope
    if len(shape) < 2:
        raise BenchError("one code at this level and no other level with two codes to scale from")
    bands = sorted(shape)
    slope, offset = _line(bands, [shape[band] + period for band in bands])
    if not slope > 0:
        raise BenchError(f"the delay does not grow with the band: {dict(sorted(shape.items()))}")
    (band, value), = at.items()
    target = (offset + slope * band) * period / (value + period)
    return (target - offset) / slope


def _line(x, y):
    """Least-squares slope and offset of y against x."""
    mean_x, mean_y = sum(x) / len(x), sum(y) / len(y)
    slope = (sum((a - mean_x) * (b - mean_y) for a, b in zip(x, y))
             / sum((a - mean_x) ** 2 for a in x))
    return slope, mean_y - slope * mean_x
