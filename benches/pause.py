#!/usr/bin/env python3
"""Pauses of the input clock on the whole transistor core at tt, locked at the loop bench's lock point."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cp_corners  # noqa: E402
import dllmeas  # noqa: E402
import loop  # noqa: E402
from benchcommon import SPICEINIT, BenchError, log  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PERIOD = loop.PERIOD
CELLS = ("rx", "bias", "dstage", "tapbuf", "pd", "flags", "cp", "pgen", "cmp", "tspc")
PAUSES = (20e-9, 100e-9, 200e-9)
# The start may lie half a picosecond or more off the lock point, which the pulsed pump takes some
# 25 cycles to cross, so the first pause waits for 40 cycles.
BEFORE_CYCLES = 40
AFTER_CYCLES = 16
ENABLE_CYCLE = 3
# The loop bench's maximum step. At T/50 the receiver stopped the run with a timestep too small at
# its third input edge, so the quiet pauses cost a time point every T/200 too.
STEP = loop.STEP
# complete limit cycles before a pause give its dither band, widened by a margin for the
# simulator's own scatter from one limit cycle to the next
BAND_CYCLES = 12
BAND_MARGIN = 0.05e-12
# We take the drift from 1.5 ns after the last falling tap0 edge up to the first input edge back.
# Before that, vctrl still carries the running line's ripple of some 50 uV and settles about 250 uV
# lower as the last edges leave the line, some 1.3 ns after that tap0 edge.
QUIET_DELAY = 1.5e-9


# Lock point and clock

def lock_point(folder):
    """Band, start vctrl and pump node voltages of the loop bench's last held and step deck."""
    decks = sorted(Path(folder).glob("step[0-9]*.sp"), key=lambda path: int(path.stem[4:]))
    if not decks:
        raise BenchError(f"{folder} holds no step deck of the loop bench")
    text = decks[-1].read_text()
    title = re.search(r"^\* period step: whole transistor core at band (\d+), vctrl ([0-9.]+)$", text, re.M)
    if not title:
        raise BenchError(f"{decks[-1].name} has no title line with band and vctrl")
    state = {node: float(value) for node, value in
             re.findall(r"^\.ic v\(xcore\.xcp\.(\w+)\)=([-0-9.eE+]+)$", text, re.M)}
    missing = [node for node in loop.PUMP_NODES if node not in state]
    if missing:
        raise BenchError(f"{decks[-1].name} sets no initial voltage on {', '.join(missing)}")
    return int(title.group(1)), float(title.group(2)), state


def paused_edges(period, pauses, before, after):
    """Start times of the rising input edges: `before` cycles, then each pause followed by `after`
    cycles. A pause of P makes the cycle before it P longer, with the input held low."""
    if before < 2 or after < 2 or any(not pause > 0 for pause in pauses):
        raise BenchError("pauses must be positive, with two cycles or more around each")
    lengths = [period] * (before - 1)
    for index, pause in enumerate(pauses):
        lengths += [period + pause] + [period] * (after - 1)
    starts = loop.CLOCK_DELAY + np.concatenate([[0.0], np.cumsum(lengths)])
    return starts


def paused_clock(starts, period):
    """The forwarded clock as two PWL sources behind 50 ohm, every high time half a period."""
    points = [(0.0, 0)]
    for start in starts:
        fall = start + period / 2
        points += [(start, 0), (start + loop.CLOCK_EDGE, 1), (fall, 1), (fall + loop.CLOCK_EDGE, 0)]
    lines = []
    for name, node, levels in (("vckp", "sp", (loop.CLOCK_LOW, loop.CLOCK_HIGH)),
                               ("vckn", "sn", (loop.CLOCK_HIGH, loop.CLOCK_LOW))):
        lines.append(f"{name} {node} 0 pwl(")
        lines += [f"+ {t:.6e} {levels[state]}" for t, state in points]
        lines.append("+ )")
    return lines + ["rckp sp ckin_p 50", "rckn sn ckin_n 50"]


def pause_deck(workdir, header, netlist, band, vctrl, pump_state, starts, pauses):
    deck = workdir / "pause.sp"
    body = loop.header_lines(header, netlist, ["line.spice", "div8.spice", "window.spice", "dll_core.spice"])
    body += [loop.DRVINV, "vdd vdd 0 {vdd}"] + paused_clock(starts, PERIOD) + loop.core_instance()
    body += loop.driver_lines(band, 0, 0)
    t = ENABLE_CYCLE * PERIOD
    body += [f"vcpe ncpe 0 pwl(0 0 {t:.4e} 0 {t + 20e-12:.4e} {{vdd}})",
             "xr1_cpe ncpe nr_cpe vdd 0 drvinv nf=2", "xr2_cpe nr_cpe cp_en vdd 0 drvinv nf=2",
             f".ic v(xcore.vctrl)={vctrl:.6f} v(xcore.vn)={vctrl:.6f}"]
    body += [f".ic v(xcore.xcp.{node})={value:.6f}" for node, value in pump_state.items()]
    probes = ["v(xcore.tap0)", "v(tap16)", "v(xcore.vctrl)", "v(xcore.late)", "v(xcore.pulse)"]
    stop = starts[-1] + PERIOD
    loop.write_deck(deck, f"pause: whole transistor core at band {band}, vctrl {vctrl:.6f}, pauses of "
                    + ", ".join(f"{pause * 1e9:g}" for pause in pauses) + " ns", body, f"{stop:.5e}", probes, STEP)
    return deck


# Measurements

def split_segments(rises, period, count):
    """Rising edges split at every gap of more than 1.5 periods; exactly `count` pieces."""
    rises = np.asarray(rises, dtype=float)
    if rises.ndim != 1 or rises.size < 2 or not np.all(np.isfinite(rises)) or np.any(np.diff(rises) <= 0):
        raise BenchError("edges must be an ascending series of two or more finite times")
    cuts = np.nonzero(np.diff(rises) > 1.5 * period)[0] + 1
    pieces = np.split(rises, cuts)
    if len(pieces) != count:
        raise BenchError(f"the edges fall into {len(pieces)} runs between pauses, {count} expected")
    return pieces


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


def quiet_drift(t, vctrl, start, stop, cf):
    """Change of vctrl from start to stop, the charge into Cf and the mean current it stands for,
    and the largest departure of vctrl from the straight line between the two ends."""
    t, vctrl = checked_trace(t, vctrl)
    if not (np.isfinite(start) and np.isfinite(stop) and t[0] <= start < stop <= t[-1]):
        raise BenchError("the quiet window must be ordered and lie inside the record")
    inside = (t > start) & (t < stop)
    if np.count_nonzero(inside) < 2:
        raise BenchError("the quiet window holds fewer than two time points")
    ends = np.interp([start, stop], t, vctrl)
    drift = float(ends[1] - ends[0])
    line = ends[0] + drift * (t[inside] - start) / (stop - start)
    return {"drift": drift, "charge": cf * drift, "current": cf * drift / (stop - start),
            "seconds": float(stop - start), "bend": float(np.max(np.abs(vctrl[inside] - line)))}


def same_phase_change(t, vctrl, before, after):
    """vctrl at one edge after the pause less vctrl at one edge before it."""
    t, vctrl = checked_trace(t, vctrl)
    if not (np.isfinite(before) and np.isfinite(after) and t[0] <= before < after <= t[-1]):
        raise BenchError("the edges for vctrl must be ordered and lie inside the record")
    levels = np.interp([before, after], t, vctrl)
    return float(levels[0]), float(levels[1] - levels[0])


def last_pulse_end(t, pulse, last_fall, resume, vdd):
    """End of the pulse that follows the last falling tap0 edge, checked to be the last pulse
    before the clock returns."""
    t, pulse = checked_trace(t, pulse)
    rises = dllmeas.crossings(t, pulse, vdd / 2, "rise")
    falls = dllmeas.crossings(t, pulse, vdd / 2, "fall")
    rises = rises[(rises > last_fall) & (rises < resume)]
    falls = falls[(falls > last_fall) & (falls < resume)]
    if rises.size == 0 or falls.size == 0:
        raise BenchError("no pulse follows the last falling tap0 edge before the return of the clock")
    if rises.size > 1 or falls.size > 1 or falls[0] < rises[0]:
        raise BenchError(f"{rises.size} pulse starts and {falls.size} ends between the last falling tap0 edge "
                         "and the return, one of each expected")
    return float(falls[0])


def series(t, v, rises, vdd):
    """Per-cycle tap-16 error, decision and vctrl of one run between pauses."""
    r16 = dllmeas.crossings(t, v["v(tap16)"], vdd / 2, "rise")
    r16 = r16[(r16 > rises[0] - PERIOD / 2) & (r16 < rises[-1] + PERIOD / 2)]
    error = dllmeas.phase_error(rises, r16, PERIOD)
    at = r16[-error.size:] + PERIOD / 2
    late = (np.interp(at, t, v["v(xcore.late)"]) > vdd / 2).astype(int)
    return error, late


# Run

def write_setup(workdir):
    vdd, rscale, cscale = cp_corners.corner_settings("tt")
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    header = workdir / "header.spice"
    header.write_text("\n".join([
        "* tt", f".include {pdk}/asap7/models/ngspice/7nm_TT.pm", ".temp 25", f".param vdd={vdd}",
        f".param rscale={rscale}", f".param cscale={cscale}", ".param cwire=1.5e-16"]) + "\n")
    texts = []
    for cell in CELLS:
        path = ROOT / "build" / "xschem" / f"{cell}.spice"
        if not path.is_file():
            raise BenchError(f"no netlist {path}: run make netlists")
        texts.append(path.read_text())
    netlist = workdir / "cells.spice"
    netlist.write_text("\n".join(texts))
    (workdir / ".spiceinit").write_text(SPICEINIT.format(pdk=pdk))
    return header, netlist, vdd, cscale


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--loop", type=Path, default=ROOT / "build" / "loop-tt" / "spec" / "loop" / "tt",
                        help="run folder of the loop bench at tt, for its lock point")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "pause")
    parser.add_argument("--pauses", type=float, nargs="+", default=[pause * 1e9 for pause in PAUSES],
                        help="pause lengths in ns, in the order run")
    parser.add_argument("--measure-only", action="store_true",
                        help="measure the waveforms of an earlier run in --out again, without ngspice")
    args = parser.parse_args()
    args.out = args.out.resolve()
    args.out.mkdir(parents=True, exist_ok=True)
    kept = ("pause.sp", "header.spice", "cells.spice")
    earlier = {name: (args.out / name).read_text() for name in kept if (args.out / name).is_file()}
    header, netlist, vdd, cscale = write_setup(args.out)
    band, vctrl, state = lock_point(args.loop)
    cf = loop.netlist_capacitor(netlist, "cp", "Cf", cscale)
    pauses = [pause * 1e-9 for pause in args.pauses]
    starts = paused_edges(PERIOD, pauses, BEFORE_CYCLES, AFTER_CYCLES)
    log(f"pause run: band {band}, vctrl {vctrl:.6f} V, {starts.size} input cycles, Cf {cf * 1e12:.3f} pF")

    deck = pause_deck(args.out, header, netlist, band, vctrl, state, starts, pauses)
    seconds = None
    if not args.measure_only:
        seconds = loop.run_deck(deck)
    elif earlier != {name: (args.out / name).read_text() for name in kept} or not deck.with_suffix(".txt").is_file():
        # put the earlier run's deck and netlists back, so the folder still matches its waveforms
        for name, text in earlier.items():
            (args.out / name).write_text(text)
        raise BenchError(f"{args.out} holds no finished run of this deck and these netlists to measure")
    t, v = dllmeas.read_wrdata(deck.with_suffix(".txt"))
    tap0, vctrl_wave = v["v(xcore.tap0)"], v["v(xcore.vctrl)"]
    rises = dllmeas.crossings(t, tap0, vdd / 2, "rise")
    falls = dllmeas.crossings(t, tap0, vdd / 2, "fall")
    pieces = split_segments(rises[rises > 2 * PERIOD], PERIOD, len(pauses) + 1)
    runs = [series(t, v, piece, vdd) for piece in pieces]

    print(f"band = {band}")
    print(f"vctrl_start_v = {vctrl:.6f}")
    print(f"input_cycles = {starts.size}")
    print(f"time_points = {t.size}")
    failures = []
    for index, pause in enumerate(pauses):
        tag = f"{pause * 1e9:g}ns"
        before, after = runs[index], runs[index + 1]
        resume = pieces[index + 1][0]
        last_fall = falls[falls < resume][-1]
        back = starts[np.searchsorted(starts, last_fall)]
        quiet = quiet_drift(t, vctrl_wave, last_fall + QUIET_DELAY, back, cf)
        level, change = same_phase_change(t, vctrl_wave, pieces[index][-1], pieces[index + 1][1])
        pulse_end = last_pulse_end(t, v["v(xcore.pulse)"], last_fall, resume, vdd)
        print(f"pause_{tag}_quiet_ns = {quiet['seconds'] * 1e9:.3f}")
        print(f"pause_{tag}_quiet_drift_uv = {quiet['drift'] * 1e6:.3f}")
        print(f"pause_{tag}_quiet_charge_ac = {quiet['charge'] * 1e18:.3f}")
        print(f"pause_{tag}_quiet_current_pa = {quiet['current'] * 1e12:.2f}")
        print(f"pause_{tag}_quiet_bend_uv = {quiet['bend'] * 1e6:.3f}")
        print(f"pause_{tag}_vctrl_before_mv = {level * 1e3:.4f}")
        print(f"pause_{tag}_vctrl_same_phase_change_uv = {change * 1e6:.3f}")
        print(f"pause_{tag}_pulse_end_after_last_fall_ps = {(pulse_end - last_fall) * 1e12:.1f}")
        print(f"pause_{tag}_error_before_ps = {before[0][-1] * 1e12:.3f}")
        for cycle in range(3):
            print(f"pause_{tag}_error_{cycle}_ps = {after[0][cycle] * 1e12:.3f}")
        # the return is judged against the limit cycle before the pause, which must be there
        try:
            low, high = dither_band(before[0][-BAND_CYCLES:], before[1][-BAND_CYCLES:])
            low, high = low - BAND_MARGIN, high + BAND_MARGIN
            print(f"pause_{tag}_dither_low_ps = {low * 1e12:.3f}")
            print(f"pause_{tag}_dither_high_ps = {high * 1e12:.3f}")
            print(f"pause_{tag}_return_cycles = {return_cycles(after[0], low, high)}")
        except BenchError as error:
            failures.append(f"{tag}: {error}")
        # the limit cycle the loop settles into after the return, for comparison, without the margin
        try:
            low, high = dither_band(after[0][-BAND_CYCLES:], after[1][-BAND_CYCLES:])
            print(f"pause_{tag}_dither_after_low_ps = {low * 1e12:.3f}")
            print(f"pause_{tag}_dither_after_high_ps = {high * 1e12:.3f}")
        except BenchError as error:
            log(f"{tag} after the return: {error}")
    if seconds is not None:
        print(f"cpu_s = {seconds:.1f}")
    np.savetxt(args.out / "pause_cycles.csv", np.concatenate([run[0] for run in runs]) * 1e12, fmt="%.4f",
               header="tap-16 error by cycle (ps), the runs between pauses one after the other")
    if failures:
        raise BenchError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, dllmeas.MeasurementError, FileNotFoundError) as error:
        print(f"pause bench failed: {error}", file=sys.stderr)
        sys.exit(1)
