"""Pieces that the benches share."""

import contextlib
import os
import threading
import tomllib
from pathlib import Path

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
