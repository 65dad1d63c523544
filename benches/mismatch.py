#!/usr/bin/env python3
"""Mismatch bench: adjacent-tap spacing of the open line under seeded threshold offsets."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dllmeas  # noqa: E402
import line  # noqa: E402
from benchcommon import (TOP_BAND, SPICEINIT, BenchError, band_lines, below_loop, env, log, reads_late,  # noqa: E402
                         release_point)

FREQ = 1.5e9
PERIOD = 1.0 / FREQ
TAPS = 17
SEEDS = 30
FIRST_SEED = 1
SIGMA_ONE_FIN = 0.015
CYCLES = 4.5
WORKERS = 3

# The first rising edge finds the off plates pulled below ground (see line.py), and the next
# still carries 0.1 ps of it in places, so launches 2 and 3 are averaged. Launch 3 reaches
# tap 16 by about 4.2 periods. The search runs only need launch 2.
LAUNCHES = (2, 3)
SEARCH_LAUNCHES = (2,)
LAUNCH_DELAY = 50e-12
# a stage or a buffer slower than this has lost its edge
LONGEST_HOP = PERIOD / 4

# Nominal search for the lock point. Band 511 at the fast level delays launch 2 by about 2.6 T
# at ss, so its runs are a period longer than the others.
TOP_CYCLES = 5.5
# the first decision after two periods still carries the start from zero volts
SEARCH_SKIP = 1
VCTRL_PROBE = 0.010
LOCK_TOLERANCE = 0.2e-12
VCTRL_STEPS = 3

# Budgets of the spacing error, ps rms
LIMIT = 2.0
BUDGET = {"stage": 1.2, "buffers": np.sqrt(2) * 0.45, "band": 0.8, "load": 0.5}

# Which subcircuits each group of offsets reaches
GROUPS = {"line": ("dstage", "bias"), "tap": ("tapbuf",)}
SETS = {"full": {"line": 1, "tap": 1}, "line": {"line": 1, "tap": 0}, "taps": {"line": 0, "tap": 1}}

PROBES = ([f"v(tap{k})" for k in range(TAPS)]
          + ["v(ck0)"] + [f"v(xline.ck{k})" for k in range(1, 16)] + ["v(ck16)", "v(late)"])


# Edge times

def node_names():
    return ["v(ck0)"] + [f"v(xline.ck{k})" for k in range(1, 16)] + ["v(ck16)"]


def next_rise(edges, after, name, longest):
    """First rising crossing after a time, which must come within longest."""
    later = edges[edges > after]
    if later.size == 0 or later[0] - after > longest:
        raise dllmeas.MeasurementError(f"no rising edge at {name} within {longest * 1e12:.0f} ps "
                                       f"of {after * 1e9:.4f} ns")
    return float(later[0])


def launch_edges(time, waves, vdd, launches=LAUNCHES, period=PERIOD, delay=LAUNCH_DELAY, longest=LONGEST_HOP):
    """Rising edge times of the line nodes and the taps for each launch, shape (launch, 17) each.

    Each node's edge is the first one after the node before it, and each tap's the first one
    after its own node, so a lost or extra edge anywhere raises instead of shifting a count.
    """
    rises = {}
    for name in node_names() + [f"v(tap{k})" for k in range(TAPS)]:
        if name not in waves:
            raise dllmeas.MeasurementError(f"the wave has no {name}")
        rises[name] = dllmeas.crossings(time, waves[name], vdd / 2, "rise")
    nodes = np.zeros((len(launches), TAPS))
    taps = np.zeros((len(launches), TAPS))
    for row, launch in enumerate(launches):
        at = delay + launch * period
        for k, name in enumerate(node_names()):
            # ck0 comes after the input edge through the drivers and S0
            at = next_rise(rises[name], at, name, period / 2 if k == 0 else longest)
            nodes[row, k] = at
            taps[row, k] = next_rise(rises[f"v(tap{k})"], at, f"v(tap{k})", longest)
    return nodes, taps


def settled_times(nodes, taps, tolerance=0.5e-12):
    """Mean edge times against tap 0 over the launches, and the largest launch-to-launch spread.

    A spread above tolerance means the edges have not settled, which fails the run.
    """
    nodes = np.asarray(nodes, dtype=float)
    taps = np.asarray(taps, dtype=float)
    relative_nodes = nodes - taps[:, :1]
    relative_taps = taps - taps[:, :1]
    movement = float(max(np.ptp(relative_nodes, axis=0).max(), np.ptp(relative_taps, axis=0).max()))
    if movement > tolerance:
        raise dllmeas.MeasurementError(f"edge times move by {movement * 1e12:.2f} ps between launches")
    return relative_nodes.mean(axis=0), relative_taps.mean(axis=0), movement


def detector_decisions(time, waves, vdd, period=PERIOD):
    """The detector's output half a period after every rising edge of ck0 past the first two
    periods, 1 for late."""
    for name in ("v(ck0)", "v(late)"):
        if name not in waves:
            raise dllmeas.MeasurementError(f"the wave has no {name}")
    rises = dllmeas.crossings(time, waves["v(ck0)"], vdd / 2, "rise")
    at = rises[rises > 2 * period] + period / 2
    at = at[at < time[-1]]
    return (np.interp(at, time, waves["v(late)"]) > vdd / 2).astype(int)


# Statistics

def spacing_errors(times):
    """(t_k - t_{k-1}) - (t_16 - t_0)/16 for k = 1..16, over the last axis of 17 edge times."""
    times = np.asarray(times, dtype=float)
    if times.shape[-1] != TAPS:
        raise dllmeas.MeasurementError(f"need {TAPS} edge times, got {times.shape[-1]}")
    if not np.all(np.isfinite(times)):
        raise dllmeas.MeasurementError("an edge time is not a number")
    return np.diff(times, axis=-1) - (times[..., -1:] - times[..., :1]) / (TAPS - 1)


def rms(values):
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise dllmeas.MeasurementError("no values for an rms")
    return float(np.sqrt(np.mean(values ** 2)))


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise dllmeas.MeasurementError("no values to pick a worst from")
    return float(values[np.argmax(np.abs(values))])


def spread(values):
    """rms about the mean over seeds."""
    values = np.asarray(values, dtype=float).ravel()
    if values.size < 2:
        raise dllmeas.MeasurementError("a spread needs two seeds or more")
    return float(np.sqrt(np.mean((values - values.mean()) ** 2)))


# Netlist copies

def logical_lines(text):
    """Lines with their + continuations joined."""
    joined = []
    for raw in text.splitlines():
        if raw.startswith("+") and joined:
            joined[-1] += " " + raw[1:].strip()
        else:
            joined.append(raw)
    return joined


def with_offsets(text, groups=GROUPS):
    """The netlist with delvtrand of every device in the grouped subcircuits drawn from its own
    switch parameter mm_GROUP, sigma 15 mV/sqrt(nfin). Devices elsewhere keep their own."""
    owner = {cell: group for group, cells in groups.items() for cell in cells}
    counts = {cell: 0 for cell in owner}
    out, inside = [], None
    for text_line in logical_lines(text):
        words = text_line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            inside = words[1].lower() if len(words) > 1 else None
        elif head == ".ends":
            inside = None
        elif inside in owner and head[:1] == "n":
            fins = re.search(r"\bnfin\s*=\s*'?\s*(\d+)", text_line, re.I)
            if not fins:
                raise BenchError(f"device without nfin in {inside}: {text_line}")
            text_line = re.sub(r"\s+delvtrand\s*=\s*('[^']*'|\{[^}]*\}|\S+)", "", text_line, flags=re.I)
            nfin = int(fins.group(1))
            text_line += f" delvtrand='mm_{owner[inside]}*agauss(0,{SIGMA_ONE_FIN}/sqrt({nfin}),1)'"
            counts[inside] += 1
        out.append(text_line)
    missing = [cell for cell, count in counts.items() if count == 0]
    if missing:
        raise BenchError(f"no devices found in {', '.join(missing)}: list them in the bench's cell")
    return "\n".join(out) + "\n", counts


def with_seed(text, seed):
    """The corner header with its own seed line replaced."""
    kept = [row for row in text.splitlines() if not re.match(r"\s*\.option\s+seed\s*=", row, re.I)]
    return "\n".join(kept + [f".option seed={seed}"]) + "\n"


# Decks

def guard_loads():
    """tap4 and tap12 also drive the guard samplers, whose input is a one-fin pair."""
    lines = []
    for k in (4, 12):
        lines += [line.fet(f"nguard{k}n", f"guard{k}", f"tap{k}", "vss", "vss", "nmos_rvt", 1),
                  line.fet(f"nguard{k}p", f"guard{k}", f"tap{k}", "vdd", "vdd", "pmos_rvt", 1),
                  f"cguard{k} guard{k} vss 'cwire*cscale'"]
    return lines


def deck(workdir, name, header, netlist, band, vctrl, switches, cycles=CYCLES):
    coarse, fine = band_lines(band)
    ties = [f"vhold_c{j} c[{j}] {'vdd' if on else 'vss'} 0" for j, on in enumerate(coarse)]
    ties += [f"vhold_f{i} f[{i}] {'vdd' if on else 'vss'} 0" for i, on in enumerate(fine)]
    path = workdir / f"{name}.sp"
    body = line.header_lines(name, header, netlist)
    body += [f".param mm_line={switches['line']} mm_tap={switches['tap']}"]
    body += line.clock_lines(LAUNCH_DELAY) + line.bias_lines(vctrl) + ties
    body += line.line_instance() + guard_loads() + line.line_start()
    line.write_deck(path, body, cycles * PERIOD, PROBES)
    return path


def measure(path, vdd, launches):
    try:
        t, v = dllmeas.read_wrdata(path.with_suffix(".txt"))
        return settled_times(*launch_edges(t, v, vdd, launches))
    except dllmeas.MeasurementError as error:
        raise BenchError(f"{path.name}: {error}") from None


class Runner:
    def __init__(self, workdir, header, netlist, vdd):
        self.workdir, self.header, self.netlist, self.vdd = workdir, header, netlist, vdd
        self.cpu = {}

    def run(self, jobs, launches=LAUNCHES, cycles=None):
        """jobs: name -> (header, band, vctrl, switches), and cycles: name -> run length in periods
        where it is not CYCLES. Returns name -> (nodes, taps, spread)."""
        cycles = cycles or {}
        decks = {name: deck(self.workdir, name, header, self.netlist, band, vctrl, switches,
                            cycles.get(name, CYCLES))
                 for name, (header, band, vctrl, switches) in jobs.items()}
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            seconds = dict(zip(decks, pool.map(line.run_deck, decks.values())))
        self.cpu.update(seconds)
        return {name: measure(path, self.vdd, launches) for name, path in decks.items()}

    def decisions(self, name):
        """The detector's decisions in one run's wave file."""
        try:
            t, v = dllmeas.read_wrdata(self.workdir / f"{name}.txt")
            return detector_decisions(t, v, self.vdd)
        except dllmeas.MeasurementError as error:
            raise BenchError(f"{name}.txt: {error}") from None


# Lock point with nominal devices

def lock_point(runner, levels):
    """Band and vctrl where the loop settles after the start-up: the band and preset level at which
    the sequencer releases vctrl, then the vctrl there at which ck16 lags ck0 by one period. The
    detector's offset (-0.002 ps in the detector bench) is left out."""
    off = {"line": 0, "tap": 0}

    def error(result):
        return result[0][16] - result[0][0] - PERIOD

    def measure(points):
        names = {point: f"band_{point[0]}_{point[1]}" for point in points}
        found = runner.run({name: (runner.header, band, levels[level], off) for (level, band), name in names.items()},
                           SEARCH_LAUNCHES,
                           {name: TOP_CYCLES for (_, band), name in names.items() if band == TOP_BAND})
        readings = {}
        for point, name in names.items():
            decisions = runner.decisions(name)
            readings[point] = (error(found[name]), reads_late(error(found[name]), decisions, PERIOD, SEARCH_SKIP))
            log(f"{name}: ck16 - ck0 - T {readings[point][0] * 1e12:+.2f} ps, decisions "
                f"{''.join(map(str, decisions))}")
        return readings

    release = release_point(measure, PERIOD)
    band, level_v = release.band, levels[release.level]
    log(f"released at preset {release.preset} ({release.level} {level_v:.4f} V), band {band}, "
        f"{len(release.errors)} band runs")

    # vctrl by secant at that band, from the release level up as the pump moves it
    upper = level_v + VCTRL_PROBE
    found = runner.run({"vctrl1": (runner.header, band, upper, off)}, SEARCH_LAUNCHES)
    probes = {level_v: release.errors[(release.level, band)], upper: error(found["vctrl1"])}
    nominal = None
    for step in range(VCTRL_STEPS):
        (v1, e1), (v2, e2) = sorted(probes.items(), key=lambda item: abs(item[1]))[:2]
        if e1 == e2:
            raise BenchError("vctrl does not move the delay")
        vctrl = v1 - e1 * (v2 - v1) / (e2 - e1)
        nominal = runner.run({f"nominal{step}": (runner.header, band, vctrl, off)})[f"nominal{step}"]
        probes[vctrl] = error(nominal)
        log(f"vctrl {vctrl:.5f} V: ck16 - ck0 - T {probes[vctrl] * 1e12:+.3f} ps")
        if abs(probes[vctrl]) < LOCK_TOLERANCE:
            return band, vctrl, nominal, release
    raise BenchError(f"no vctrl within {LOCK_TOLERANCE * 1e12} ps of lock at band {band} in {VCTRL_STEPS} steps")


# Seeded runs

def seeded(runner, header_text, band, vctrl, switches, label):
    jobs = {}
    for seed in range(FIRST_SEED, FIRST_SEED + SEEDS):
        header = runner.workdir / f"header_seed{seed}.spice"
        header.write_text(with_seed(header_text, seed))
        jobs[f"{label}_seed{seed}"] = (header, band, vctrl, switches)
    results = runner.run(jobs)
    nodes = np.array([results[name][0] for name in jobs])
    taps = np.array([results[name][1] for name in jobs])
    settle = max(results[name][2] for name in jobs)
    return nodes, taps, settle


def report(label, nodes, taps, nominal_taps):
    """Spacing figures of one set of seeds: at the taps, at the line nodes, the buffers' part
    (tap minus node) and the taps less the nominal errors."""
    ps = 1e12
    tap_errors = spacing_errors(taps)
    node_errors = spacing_errors(nodes)
    return {
        f"{label}_rms_ps": rms(tap_errors) * ps,
        f"{label}_node_rms_ps": rms(node_errors) * ps,
        f"{label}_buffer_rms_ps": rms(tap_errors - node_errors) * ps,
        f"{label}_random_rms_ps": rms(tap_errors - spacing_errors(nominal_taps)) * ps,
    }


def main():
    below_loop()
    header = Path(env("SIGNOFF_HEADER"))
    netlist = Path(env("SIGNOFF_NETLIST"))
    workdir = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    split = os.environ.get("MISMATCH_SPLIT") == "1"
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT.format(pdk=env("PDK_ROOT")))
    log(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, vdd {vdd} V, temp {os.environ.get('SIGNOFF_TEMP', '?')} C")

    # netlist with switchable offsets
    text, counts = with_offsets(netlist.read_text())
    copy = workdir / "cells_mismatch.spice"
    copy.write_text(text)
    line.detector_lines(copy)
    log("offsets on " + ", ".join(f"{count} devices of {cell}" for cell, count in counts.items())
        + f", sigma {SIGMA_ONE_FIN * 1e3:.0f} mV/sqrt(nfin)")
    header_text = header.read_text()

    runner = Runner(workdir, header, copy, vdd)
    levels, ladder_cpu = line.ladder(workdir, header, netlist)
    runner.cpu["ladder"] = ladder_cpu

    # lock point with nominal devices
    band, vctrl, nominal, release = lock_point(runner, levels)
    _, nominal_taps, _ = nominal
    search_cpu = sum(runner.cpu.values())

    # every seed with offsets on the line, bias and buffers
    ps = 1e12
    figures = {"band": band, "vctrl_v": vctrl, "release_band": band, "release_level": release.preset,
               "release_vctrl_v": levels[release.level], "band_runs": len(release.errors)}
    figures["spacing_nominal_rms_ps"] = rms(spacing_errors(nominal_taps)) * ps
    nodes, taps, settle = seeded(runner, header_text, band, vctrl, SETS["full"], "full")
    figures.update(report("spacing", nodes, taps, nominal_taps))
    figures["spacing_worst_ps"] = abs(worst(spacing_errors(taps))) * ps
    figures["tap16_spread_ps"] = spread(taps[:, 16]) * ps
    buffer_skew = (taps[:, 16] - nodes[:, 16]) - (taps[:, 0] - nodes[:, 0])
    figures["tap16_buffer_spread_ps"] = spread(buffer_skew) * ps
    figures["settle_ps"] = settle * ps
    full_cpu = sum(runner.cpu.values()) - search_cpu

    # line alone and tap buffers alone, on the same draws
    if split:
        for label in ("line", "taps"):
            nodes, taps, settle = seeded(runner, header_text, band, vctrl, SETS[label], label)
            figures.update(report(f"spacing_{label}", nodes, taps, nominal_taps))
            figures["settle_ps"] = max(figures["settle_ps"], settle * ps)
    else:
        log("line alone and tap buffers alone left out: set MISMATCH_SPLIT=1 (make mismatch)")

    # contributors against the budget
    plan = float(np.sqrt(sum(value ** 2 for value in BUDGET.values())))
    rows = [("spacing at the taps", "spacing_rms_ps", f"{LIMIT:.2f} (plan {plan:.2f})"),
            ("nominal devices: band and load", "spacing_nominal_rms_ps", np.hypot(BUDGET["band"], BUDGET["load"])),
            ("at the line nodes: stage and band", "spacing_node_rms_ps", np.hypot(BUDGET["stage"], BUDGET["band"])),
            ("buffers' part, tap minus node", "spacing_buffer_rms_ps", BUDGET["buffers"]),
            ("less the nominal errors", "spacing_random_rms_ps", np.hypot(BUDGET["stage"], BUDGET["buffers"])),
            ("line alone, less the nominal errors", "spacing_line_random_rms_ps", BUDGET["stage"]),
            ("buffers alone, less the nominal errors", "spacing_taps_random_rms_ps", BUDGET["buffers"])]
    log(f"{'spacing error, ps rms':40s} {'measured':>9s}  budget")
    for text, name, budget in rows:
        if name in figures:
            limit = budget if isinstance(budget, str) else f"{budget:.2f}"
            log(f"{text:40s} {figures[name]:9.3f}  {limit}")
    log(f"worst spacing error {figures['spacing_worst_ps']:.3f} ps; tap 16 over seeds {figures['tap16_spread_ps']:.3f} ps "
        f"rms open loop, of which TB16 - TB0 {figures['tap16_buffer_spread_ps']:.3f} ps, the part that a locked loop keeps")

    figures["search_cpu_s"] = search_cpu
    figures["seeds_cpu_s"] = full_cpu
    figures["cpu_s"] = sum(runner.cpu.values())
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, dllmeas.MeasurementError, FileNotFoundError) as error:
        print(f"# mismatch bench failed: {error}", file=sys.stderr)
        sys.exit(1)
