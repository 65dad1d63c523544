#!/usr/bin/env python3
"""Pauses of the input clock on the whole transistor core at one corner, started at the loop bench's lock point."""

import argparse
import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dllmeas  # noqa: E402
import loop  # noqa: E402
import power  # noqa: E402
import benchcommon  # noqa: E402
from benchcommon import BenchError, log  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PERIOD = loop.PERIOD
CELLS = ("rx", "bias", "dstage", "tapbuf", "pd", "flags", "cp", "pgate", "cmp", "tspc")
# pauses of one deck run one after the other, the decks side by side
PAUSES = ("20low,200low", "100low,100high", "100parked")
MODES = ("low", "high", "parked")
# The start lies within a picosecond of the lock point, and the loop reaches its limit cycle some
# 15 cycles after the pump's enable, so the first pause waits for 30 cycles.
BEFORE_CYCLES = 30
AFTER_CYCLES = 16
ENABLE_CYCLE = 3
# The loop bench's maximum step. At T/50 the receiver once stopped a run with a timestep too small
# at its third input edge, so the quiet pauses cost a time point every T/200 too.
STEP = loop.STEP
BAND_CYCLES = 12
BAND_MARGIN = 0.05e-12
# vctrl still carries the running line's ripple and settles as the last edges leave the line, so
# the drift is taken from 1.5 ns after the last tap0 edge.
QUIET_DELAY = 1.5e-9
# a parked input sits at the common mode of the clock
CLOCK_PARKED = 0.35


# Pauses and the clock

def parse_pause(text):
    """'100low' -> (100e-9, 'low'): length in ns and how the input waits."""
    match = re.fullmatch(r"(\d+(?:\.\d+)?)(low|high|parked)", str(text))
    if not match or not float(match.group(1)) > 0:
        raise BenchError(f"pause '{text}' is not a positive length in ns followed by low, high or parked")
    return float(match.group(1)) * 1e-9, match.group(2)


def paused_edges(period, pauses, before, after):
    """Start times of the rising input edges: `before` cycles, then each pause followed by `after`
    cycles. A pause of P makes the cycle before it P longer, and a parked one P + T/2 longer, since
    the input is parked from the end of that cycle's low half and brought back low before its edge."""
    if before < 2 or after < 2 or not pauses:
        raise BenchError("one pause or more, with two cycles or more around each")
    lengths = [period] * (before - 1)
    for length, mode in pauses:
        if not length > 0 or mode not in MODES:
            raise BenchError(f"pause {length} s {mode} is not a positive length with a known mode")
        extra = length + (period / 2 if mode == "parked" else 0.0)
        lengths += [period + extra] + [period] * (after - 1)
    return loop.CLOCK_DELAY + np.concatenate([[0.0], np.cumsum(lengths)])


def clock_points(starts, period, pauses, before, after):
    """(time, state) corners of the input: 0 low, 1 high, 0.5 parked. Every running cycle is high
    for half a period; the cycle before a pause stays low, stays high or parks through it."""
    stretched = {before - 1 + index * after: mode for index, (_, mode) in enumerate(pauses)}
    edge = loop.CLOCK_EDGE
    points = [(0.0, 0)]
    for index, start in enumerate(starts):
        mode = stretched.get(index)
        fall = start + period / 2
        if mode == "high":
            fall = starts[index + 1] - period / 2
        points += [(start, 0), (start + edge, 1), (fall, 1), (fall + edge, 0)]
        if mode == "parked":
            back = starts[index + 1] - period / 2
            points += [(start + period, 0), (start + period + edge, 0.5), (back, 0.5), (back + edge, 0)]
    return points


def paused_clock(points):
    """The forwarded clock as two PWL sources behind the loop bench's 50 ohm."""
    levels = {0: (loop.CLOCK_LOW, loop.CLOCK_HIGH), 1: (loop.CLOCK_HIGH, loop.CLOCK_LOW),
              0.5: (CLOCK_PARKED, CLOCK_PARKED)}
    lines = []
    for side, (name, node) in enumerate((("vckp", "sp"), ("vckn", "sn"))):
        lines.append(f"{name} {node} 0 pwl(")
        lines += [f"+ {t:.6e} {levels[state][side]}" for t, state in points]
        lines.append("+ )")
    return lines + ["rckp sp ckin_p 50", "rckn sn ckin_n 50"]


# The pause decks still start under uic, where the kit's BSIM-CMG models (through OSDI) start
# their charges from zero, so in the first femtoseconds every node without a linear capacitor to
# ground jumps away from its .ic value. Each start node is held at its value through a switch for
# the first 50 ps, and the kick run measures what is left of vctrl's move. The loop and power
# benches start from a warm-up instead (doc/window.md).
START_CLAMP = 50e-12


def start_clamps(state, prefix):
    """Initial conditions that hold: .ic and a switch to a source at the value until START_CLAMP."""
    lines = [f"vclampctl nclampctl 0 pwl(0 1 {START_CLAMP:.3e} 1 {START_CLAMP + 10e-12:.3e} 0)",
             ".model swclamp sw vt=0.5 vh=0 ron=100 roff=1e16"]
    for k, (path, value) in enumerate(state.items()):
        lines += [f".ic v({prefix}{path})={value:.6f}", f"vcl{k} ncl{k} 0 {value:.6f}",
                  f"scl{k} {prefix}{path} ncl{k} nclampctl 0 swclamp"]
    return lines


def pause_deck(workdir, name, header, netlist, lock, points, stop, title):
    deck = workdir / f"{name}.sp"
    body = loop.header_lines(header, netlist, ["line.spice", "div8.spice", "window.spice", "dll_core.spice"])
    body += [loop.DRVINV, "vdd vdd 0 {vdd}"] + paused_clock(points) + loop.core_instance()
    body += loop.driver_lines(lock["band"], 0, 0)
    t = ENABLE_CYCLE * PERIOD
    body += [f"vcpe ncpe 0 pwl(0 0 {t:.4e} 0 {t + 20e-12:.4e} {{vdd}})",
             "xr1_cpe ncpe nr_cpe vdd 0 drvinv nf=2", "xr2_cpe nr_cpe cp_en vdd 0 drvinv nf=2"]
    body += start_clamps({"vctrl": lock["start"], "vn": lock["start"], **lock["state"]}, "xcore.")
    probes = ["v(xcore.tap0)", "v(tap4)", "v(tap8)", "v(tap12)", "v(tap16)", "v(xcore.vctrl)", "v(xcore.late)",
              "v(xcore.run)", "v(ckin_p)", "v(ckin_n)"]
    loop.write_deck(deck, f"{title}: whole transistor core at band {lock['band']}, vctrl {lock['start']:.6f}",
                    body, f"{stop:.5e}", probes, STEP)
    return deck


# Lock point

def band_crossing(workdir, header, netlist, vdd, jobs, level, preset):
    """Band runs at one preset level: the band whose tap-16 error crosses zero, by the secant of the
    runs, unrounded and unclamped, so that a crossing beyond the codes shows."""

    def band_error(band):
        wave, _ = loop.open_loop(workdir, f"band_{preset}_{band}", band, level, loop.BAND_CYCLES, header,
                                 netlist, preset)
        t, v = dllmeas.read_wrdata(wave)
        return loop.chained_delay(t, v, vdd, 2) - PERIOD

    with ThreadPoolExecutor(min(jobs, 2)) as pool:
        err = dict(zip(loop.BAND_CODES, pool.map(band_error, loop.BAND_CODES)))
    low, high = loop.BAND_CODES
    step = (err[high] - err[low]) / (high - low)
    if not step > 0:
        raise BenchError(f"band run: delay does not grow with the band ({err})")
    guess = min(511, max(0, int(round(low - err[low] / step))))
    if guess not in err:
        err[guess] = band_error(guess)
    first, second = sorted(err, key=lambda band: abs(err[band]))[:2]
    step = (err[second] - err[first]) / (second - first)
    if not step > 0:
        raise BenchError(f"band run: delay does not grow with the band ({err})")
    crossing = first - err[first] / step
    log(f"band run at preset {preset} ({level:.4f} V): "
        + ", ".join(f"error {err[b] * 1e12:+.2f} ps at {b}" for b in sorted(err)) + f"; crossing at {crossing:.1f}")
    return crossing


def lock_level(crossing_at):
    """Preset level and crossing band for the lock point: the middle level, or the slow (fast) one
    when the middle level's crossing lies above band 511 (below band 0)."""
    name = "vpm"
    crossing = crossing_at(name)
    if not -0.5 <= crossing <= 511.5:
        name = "vps" if crossing > 511.5 else "vpf"
        crossing = crossing_at(name)
        if not -0.5 <= crossing <= 511.5:
            raise BenchError(f"band run: the crossing lies at {crossing:.1f} at {name} too, outside the codes")
    return name, crossing


def find_lock_point(workdir, header, netlist, vdd, jobs):
    """The loop bench's band (its band run at the middle preset level, two codes past the crossing)
    and the vctrl at which its fit run puts tap 16 on the next input edge. Where the middle level
    leaves the crossing above band 511 (below band 0), the runs move to the slow (fast) level."""
    levels = loop.ladder(workdir, header, netlist)
    presets = dict(benchcommon.PRESET_LEVELS)
    name, crossing = lock_level(
        lambda name: band_crossing(workdir, header, netlist, vdd, jobs, levels[name], presets[name]))
    band = min(511, int(round(crossing)) + loop.BAND_OFFSET)
    log(f"band {band} at {name}")

    def fit_point(item):
        index, level = item
        wave, _ = loop.open_loop(workdir, f"fit{index}", band, level, loop.FIT_CYCLES, header, netlist)
        return loop.delays(wave, 4)

    offsets = [levels[name] + dv for dv in loop.FIT_OFFSETS]
    with ThreadPoolExecutor(min(jobs, 3)) as pool:
        measured = list(pool.map(fit_point, enumerate(offsets)))
    held_v = np.array([m[2] for m in measured])
    tap_delay = np.array([m[0] for m in measured]) + PERIOD
    fit = dllmeas.fit_delay(held_v, tap_delay, order=2)
    vctrl = dllmeas.control_for_delay(fit, PERIOD)
    for level, delay in zip(held_v, tap_delay):
        log(f"fit run: vctrl {level:.4f} V, tap-16 error {(delay - PERIOD) * 1e12:+.2f} ps")
    return {"band": band, "level": name, "vctrl": vctrl, "kd_ps_per_mv": dllmeas.delay_gain(fit, vctrl) * 1e9}


def start_kick(workdir, header, netlist, lock):
    """Start level and state for the decks, as the loop bench's held runs take them. The core's first
    edges move vctrl before the pump is enabled (a few mV with the cascoded window comparators), so a
    run of the deck up to the enable measures the move and the decks start lower by as much."""
    state = power.pump_state(workdir, lock["vctrl"])
    trial = {**lock, "start": lock["vctrl"], "state": state}
    starts = paused_edges(PERIOD, [(PERIOD, "low")], ENABLE_CYCLE + 2, 2)
    points = clock_points(starts, PERIOD, [(PERIOD, "low")], ENABLE_CYCLE + 2, 2)
    deck = pause_deck(workdir, "kick", header, netlist, trial, points, ENABLE_CYCLE * PERIOD, "kick run")
    loop.run_deck(deck)
    t, v = dllmeas.read_wrdata(deck.with_suffix(".txt"))
    kick = float(np.interp(ENABLE_CYCLE * PERIOD, t, v["v(xcore.vctrl)"])) - lock["vctrl"]
    log(f"kick run: vctrl moved {kick * 1e3:+.3f} mV from its start to the pump's enable")
    start = lock["vctrl"] - kick
    return {"kick": kick, "start": start, "state": power.pump_state(workdir, start)}


def read_lock_point(path, corner):
    try:
        lock = json.loads(Path(path).read_text())
        lock = {"corner": str(lock["corner"]), "band": int(lock["band"]), "vctrl": float(lock["vctrl"]),
                "kick": float(lock["kick"]), "start": float(lock["start"]),
                "state": {str(node): float(value) for node, value in lock["state"].items()}}
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise BenchError(f"lock point {path}: {error}") from None
    if lock["corner"] != corner:
        raise BenchError(f"lock point {path} was found at {lock['corner']}, not at {corner}")
    if not 0 <= lock["band"] <= 511 or not 0 < lock["vctrl"] < 1 or not 0 < lock["start"] < 1:
        raise BenchError(f"lock point {path}: band {lock['band']}, vctrl {lock['vctrl']} or start "
                         f"{lock['start']} out of range")
    missing = [f"xcp.{node}" for node in loop.PUMP_NODES if f"xcp.{node}" not in lock["state"]]
    if missing:
        raise BenchError(f"lock point {path}: no start state for {missing}")
    return lock


# Measurements

def checked_trace(t, values):
    try:
        t = np.asarray(t, dtype=float)
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise BenchError("a waveform holds a value that is not a number") from None
    if t.ndim != 1 or t.shape != values.shape or t.size < 2:
        raise BenchError("a waveform needs matching time and value series of two or more samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(values))) or np.any(np.diff(t) <= 0):
        raise BenchError("a waveform must be finite and its time strictly increasing")
    return t, values


def edges_per_cycle(edges, starts, period):
    """The one edge in [start, start + T) of every input cycle."""
    edges = np.asarray(edges, dtype=float)
    starts = np.asarray(starts, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or not np.all(np.isfinite(starts)):
        raise BenchError("edges and input cycles must be finite times")
    picked = []
    for start in starts:
        inside = edges[(edges >= start) & (edges < start + period)]
        if inside.size != 1:
            raise BenchError(f"{inside.size} tap0 edges in the input cycle at {start * 1e9:.3f} ns, one expected")
        picked.append(inside[0])
    return np.array(picked)


def last_edge(edges, before):
    """The last edge before a time, or None when there is none."""
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges < before]
    return float(edges[-1]) if edges.size else None


def run_fall(t, run, last_tap0, resume, vdd):
    """Time of the fall of run after the last tap0 edge, checked to be its only crossing up to the
    return of the clock; None when run stays high."""
    t, run = checked_trace(t, run)
    if not t[0] <= last_tap0 < resume <= t[-1]:
        raise BenchError("the last tap0 edge and the return must be ordered and lie inside the record")
    rises = dllmeas.crossings(t, run, vdd / 2, "rise")
    falls = dllmeas.crossings(t, run, vdd / 2, "fall")
    rises = rises[(rises > last_tap0) & (rises < resume)]
    falls = falls[(falls > last_tap0) & (falls < resume)]
    if falls.size == 0 and rises.size == 0:
        if np.interp(resume, t, run) > vdd / 2:
            return None
        raise BenchError("run was already low at the last tap0 edge")
    if falls.size != 1 or rises.size != 0:
        raise BenchError(f"run fell {falls.size} times and rose {rises.size} times between the last tap0 edge "
                         "and the return, one fall expected")
    return float(falls[0])


def quiet_drift(t, vctrl, start, stop, cf):
    """Change of vctrl from start to stop, the charge into Cf and the mean current it stands for."""
    t, vctrl = checked_trace(t, vctrl)
    if not (np.isfinite(start) and np.isfinite(stop) and t[0] <= start < stop <= t[-1]):
        raise BenchError("the quiet window must be ordered and lie inside the record")
    ends = np.interp([start, stop], t, vctrl)
    drift = float(ends[1] - ends[0])
    return {"drift": drift, "charge": cf * drift, "current": cf * drift / (stop - start),
            "seconds": float(stop - start)}


def same_phase_change(t, vctrl, before, after):
    """vctrl at one edge after the pause less vctrl at one edge before it."""
    t, vctrl = checked_trace(t, vctrl)
    if not (np.isfinite(before) and np.isfinite(after) and t[0] <= before < after <= t[-1]):
        raise BenchError("the edges for vctrl must be ordered and lie inside the record")
    levels = np.interp([before, after], t, vctrl)
    return float(levels[0]), float(levels[1] - levels[0])


def dither_band(errors, decisions):
    """Least and largest error over the complete limit cycles of a held stretch."""
    try:
        figures = dllmeas.dither(errors, decisions)
    except dllmeas.MeasurementError as error:
        raise BenchError(f"dither band: {error}") from None
    window = np.asarray(errors, dtype=float)[figures["start"]:figures["stop"]]
    return float(window.min()), float(window.max())


def return_cycles(errors, low, high):
    """Cycles after the return until the error lies within [low, high] and stays there to the end
    of the record; 0 when the first cycle is already inside."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size == 0 or not np.all(np.isfinite(errors)) or not low <= high:
        raise BenchError("return cycles: the errors must be finite and the band ordered")
    outside = np.nonzero((errors < low) | (errors > high))[0]
    if outside.size == 0:
        return 0
    if outside[-1] == errors.size - 1:
        raise BenchError("return cycles: the error is still outside the dither band at the end of the run")
    return int(outside[-1] + 1)


def series(t, v, rises, vdd):
    """Per-cycle tap-16 error and decision of one run between pauses."""
    r16 = dllmeas.crossings(t, v["v(tap16)"], vdd / 2, "rise")
    r16 = r16[(r16 > rises[0] - PERIOD / 2) & (r16 < rises[-1] + PERIOD / 2)]
    error = dllmeas.phase_error(rises, r16, PERIOD)
    at = r16[-error.size:] + PERIOD / 2
    late = (np.interp(at, t, v["v(xcore.late)"]) > vdd / 2).astype(int)
    return error, late


def measure(wave, pauses, starts, vdd, cf):
    """Figures of every pause in one run, as `name = value` lines, and the failures."""
    t, v = dllmeas.read_wrdata(wave)
    tap0, vctrl, run = v["v(xcore.tap0)"], v["v(xcore.vctrl)"], v["v(xcore.run)"]
    tap0_rises = dllmeas.crossings(t, tap0, vdd / 2, "rise")
    tap0_edges = np.sort(np.concatenate([tap0_rises, dllmeas.crossings(t, tap0, vdd / 2, "fall")]))
    # the running stretches: input cycles between pauses, the first two left out as the start from zero
    first = 2
    stretches = []
    for index in range(len(pauses) + 1):
        stop = BEFORE_CYCLES + index * AFTER_CYCLES
        stretches.append(starts[first:stop])
        first = stop
    rises = [edges_per_cycle(tap0_rises, stretch, PERIOD) for stretch in stretches]
    runs = [series(t, v, stretch_rises, vdd) for stretch_rises in rises]
    lines, failures = [], []
    for index, (length, mode) in enumerate(pauses):
        tag = f"pause_{length * 1e9:g}{mode}"
        before, after = runs[index], runs[index + 1]
        resume = stretches[index + 1][0]
        stopped = stretches[index][-1] + PERIOD
        # a parked input is brought back low, and a held-high one falls, half a period before the
        # first rising edge back
        back = resume if mode == "low" else resume - PERIOD / 2
        last = last_edge(tap0_edges, back)
        if last is None or last < rises[index][-1]:
            raise BenchError(f"{tag}: no tap0 edge in the cycle before the pause")
        edges_in_pause = int(np.count_nonzero((tap0_edges > stopped) & (tap0_edges < back)))
        lines.append(f"{tag}_tap0_edges_in_pause = {edges_in_pause}")
        level, change = same_phase_change(t, vctrl, rises[index][-1], rises[index + 1][1])
        lines.append(f"{tag}_vctrl_before_mv = {level * 1e3:.4f}")
        lines.append(f"{tag}_vctrl_same_phase_change_uv = {change * 1e6:.3f}")
        if last is not None and last + QUIET_DELAY < back:
            quiet = quiet_drift(t, vctrl, last + QUIET_DELAY, back, cf)
            lines.append(f"{tag}_quiet_ns = {quiet['seconds'] * 1e9:.3f}")
            lines.append(f"{tag}_quiet_drift_uv = {quiet['drift'] * 1e6:.3f}")
            lines.append(f"{tag}_quiet_current_pa = {quiet['current'] * 1e12:.2f}")
        try:
            fall = run_fall(t, run, last, back, vdd)
            if fall is None:
                lines.append(f"{tag}_run_stayed_high = 1")
            else:
                lines.append(f"{tag}_run_fall_after_last_tap0_ps = {(fall - last) * 1e12:.1f}")
        except BenchError as error:
            failures.append(f"{tag}: {error}")
        running = (t > rises[index][2]) & (t < last)
        lines.append(f"{tag}_run_min_before_v = {float(np.min(run[running])):.4f}")
        lines.append(f"{tag}_error_before_ps = {before[0][-1] * 1e12:.3f}")
        for cycle in range(3):
            lines.append(f"{tag}_error_{cycle}_ps = {after[0][cycle] * 1e12:.3f}")
        try:
            low, high = dither_band(before[0][-BAND_CYCLES:], before[1][-BAND_CYCLES:])
            low, high = low - BAND_MARGIN, high + BAND_MARGIN
            lines.append(f"{tag}_dither_low_ps = {low * 1e12:.3f}")
            lines.append(f"{tag}_dither_high_ps = {high * 1e12:.3f}")
            lines.append(f"{tag}_return_cycles = {return_cycles(after[0], low, high)}")
        except BenchError as error:
            failures.append(f"{tag}: {error}")
        try:
            low, high = dither_band(after[0][-BAND_CYCLES:], after[1][-BAND_CYCLES:])
            lines.append(f"{tag}_limit_cycle_after = 1")
            lines.append(f"{tag}_dither_after_low_ps = {low * 1e12:.3f}")
            lines.append(f"{tag}_dither_after_high_ps = {high * 1e12:.3f}")
        except BenchError as error:
            lines.append(f"{tag}_limit_cycle_after = 0")
            failures.append(f"{tag} after the return: {error}")
    errors = np.concatenate([run[0] for run in runs])
    return lines, failures, errors


# Run

def write_setup(workdir, name="tt"):
    corner = benchcommon.corner_settings(name)
    header, netlist = benchcommon.write_setup(workdir, corner, CELLS)
    vdd, cscale = corner["vdd"], corner["params"]["cscale"]
    # the loop bench's helpers read the corner from the environment, as under signoff
    os.environ.update({"SIGNOFF_VDD": str(vdd), "SIGNOFF_CSCALE": str(cscale), "SIGNOFF_TEMP": str(corner["temp"]),
                       "SIGNOFF_CORNER": corner["name"], "SIGNOFF_HEADER": str(header),
                       "SIGNOFF_NETLIST": str(netlist)})
    return header, netlist, vdd, cscale


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "pause")
    parser.add_argument("--corner", default="tt", help="a corner of the locked limits (tt, ss, ff)")
    parser.add_argument("--pauses", nargs="+", default=list(PAUSES),
                        help="one deck a word, its pauses in the order run and joined by commas, each a length "
                             "in ns and low, high or parked")
    parser.add_argument("--lock", type=Path, help="lock point of an earlier --lock-only run")
    parser.add_argument("--lock-only", action="store_true", help="find the lock point, write lock.json and stop")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--measure-only", action="store_true",
                        help="measure the waveforms of an earlier run in --out again, without ngspice")
    args = parser.parse_args()
    args.out = args.out.resolve()
    args.out.mkdir(parents=True, exist_ok=True)
    kept = {path: path.read_text() for path in args.out.glob("*.sp*") if path.suffix in (".sp", ".spice")}
    header, netlist, vdd, cscale = write_setup(args.out, args.corner)
    groups = [[parse_pause(text) for text in group.split(",")] for group in args.pauses]

    mark = loop._child_cpu()
    if args.lock:
        lock = read_lock_point(args.lock, args.corner)
    else:
        lock = {"corner": args.corner, **find_lock_point(args.out, header, netlist, vdd, args.jobs)}
        lock.update(start_kick(args.out, header, netlist, lock))
        (args.out / "lock.json").write_text(json.dumps(lock, indent=1) + "\n")
        print(f"lock_cpu_s = {loop._child_cpu() - mark:.1f}")
    print(f"corner = {args.corner}")
    print(f"band = {lock['band']}")
    print(f"vctrl_lock_v = {lock['vctrl']:.6f}")
    print(f"start_kick_mv = {lock['kick'] * 1e3:.4f}")
    print(f"vctrl_start_v = {lock['start']:.6f}")
    if args.lock_only:
        return

    cf = loop.netlist_capacitor(netlist, "cp", "Cf", cscale)
    decks = []
    for index, (words, pauses) in enumerate(zip(args.pauses, groups)):
        starts = paused_edges(PERIOD, pauses, BEFORE_CYCLES, AFTER_CYCLES)
        points = clock_points(starts, PERIOD, pauses, BEFORE_CYCLES, AFTER_CYCLES)
        title = "pauses of " + words.replace(",", ", ")
        deck = pause_deck(args.out, f"pause{index}", header, netlist, lock, points, starts[-1] + PERIOD, title)
        log(f"{deck.name}, {title}: {starts.size} input cycles, Cf {cf * 1e12:.3f} pF")
        decks.append((deck, pauses, starts))
    if args.measure_only:
        changed = [path.name for path, text in kept.items() if path.read_text() != text]
        missing = [deck.name for deck, _, _ in decks if deck not in kept or not deck.with_suffix(".txt").is_file()]
        if changed or missing:
            # put the earlier run's files back, so the folder still matches its waveforms
            for path, text in kept.items():
                path.write_text(text)
            raise BenchError(f"{args.out} holds no finished run of these decks and netlists to measure "
                             f"(changed {changed}, missing {missing})")
        seconds = [float("nan")] * len(decks)
    else:
        with ThreadPoolExecutor(max(1, args.jobs)) as pool:
            seconds = list(pool.map(loop.run_deck, [deck for deck, _, _ in decks]))

    failures = []
    for (deck, pauses, starts), used in zip(decks, seconds):
        lines, failed, errors = measure(deck.with_suffix(".txt"), pauses, starts, vdd, cf)
        t, _ = dllmeas.read_wrdata(deck.with_suffix(".txt"))
        print(f"{deck.stem}_input_cycles = {starts.size}")
        print(f"{deck.stem}_time_points = {t.size}")
        if not args.measure_only:
            print(f"{deck.stem}_cpu_s = {used:.1f}")
        print("\n".join(lines))
        np.savetxt(deck.with_name(f"{deck.stem}_cycles.csv"), errors * 1e12, fmt="%.4f",
                   header="tap-16 error by cycle (ps), the runs between pauses one after the other")
        failures += failed
    if not args.measure_only:
        print(f"cpu_s = {loop._child_cpu():.1f}")
    if failures:
        raise BenchError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, dllmeas.MeasurementError, FileNotFoundError) as error:
        print(f"pause bench failed: {error}", file=sys.stderr)
        sys.exit(1)
