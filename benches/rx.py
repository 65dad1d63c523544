#!/usr/bin/env python3
"""Receiver bench: cells/rx.sch into S0 and the line at its real bias, open loop, outside CI."""

import argparse
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import crossings  # noqa: E402
import dllmeas  # noqa: E402
import line  # noqa: E402
from benchcommon import BenchError, band_lines, corner_settings, log, write_setup  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("rx", "bias", "dstage", "tapbuf", "pd")
CORNERS = ("tt", "ss", "ff")
COMMON_MODES = (0.30, 0.35, 0.40)
FREQUENCIES = (1.2e9, 1.8e9)
# 150 mV peak to peak on each side, the specification's least swing
SWING = 0.15
EDGE = 25e-12
START = 50e-12
BAND = 256
SETTLE = 3
MEASURED = 8
DUTY_LIMIT = 2.0
NODES = ["ck0"] + [f"xline.ck{k}" for k in range(1, 16)] + ["ck16"]
PROBES = ["v(ckin_p)", "v(ckin_n)", "v(rxo)"] + [f"v({node})" for node in NODES]
# ngspice stops once ck16 has seen every measured edge and one more rising edge; a line that
# loses a pulse runs on to the stop time and shows it in the counts
STOP_SLACK = 4e-9
WORKERS = 2


# Corners and crossings

def case_corners(names):
    """Corner settings in the form of the locked limits' [[corner]] tables, crossings included."""
    found = {cross.name: {"name": cross.name, "process": cross.process, "vdd": cross.vdd, "temp": cross.temp,
                          "params": {"rscale": cross.rscale, "cscale": cross.cscale, "cwire": crossings.CWIRE}}
             for cross in crossings.CROSSINGS}
    picked = []
    for name in names:
        picked.append(corner_settings(name) if name in CORNERS else found.get(name))
        if picked[-1] is None:
            raise BenchError(f"no corner or crossing named {name}")
    return picked


# Deck

def case_name(common_mode, freq):
    return f"rx_cm{round(common_mode * 1000):03d}_f{round(freq / 1e6):04d}"


def receiver_lines(common_mode, period):
    """50 ohm sources, each side crossing its common mode with exactly 50 % duty."""
    low, high = common_mode - SWING / 2, common_mode + SWING / 2
    width = period / 2 - EDGE
    return [f"* forwarded clock: {common_mode:.2f} V common mode, {SWING * 1000:.0f} mV per side, 25 ps edges",
            f"vckp sp 0 pulse({low:.4f} {high:.4f} {START:.4e} {EDGE:.4e} {EDGE:.4e} {width:.5e} {period:.5e})",
            f"vckn sn 0 pulse({high:.4f} {low:.4f} {START:.4e} {EDGE:.4e} {EDGE:.4e} {width:.5e} {period:.5e})",
            "rckp sp ckin_p 50", "rckn sn ckin_n 50", "xrx ckin_p ckin_n rxo vdd vss rx"]


def rx_deck(workdir, header, netlist, vctrl, common_mode, freq, band=BAND):
    period = 1 / freq
    name = case_name(common_mode, freq)
    body = line.header_lines(name, header, netlist, line.detector_lines(netlist))
    body[:2] = [f"receiver bench: {name}", f"* written by benches/rx.py; run in its folder with ngspice -b {name}.sp"]
    coarse, fine = band_lines(band)
    body += receiver_lines(common_mode, period) + line.bias_lines(vctrl) + [f"* band {band} held"]
    body += [f"vhold_c{j} c[{j}] {'vdd' if on else 'vss'} 0" for j, on in enumerate(coarse)]
    body += [f"vhold_f{i} f[{i}] {'vdd' if on else 'vss'} 0" for i, on in enumerate(fine)]
    body += line.line_instance() + line.line_start()
    step = period / 200
    stop = (SETTLE + MEASURED + 2) * period + STOP_SLACK
    body += [".option autostop", f".meas tran done_ck16 when v(ck16)='0.5*vdd' rise={SETTLE + MEASURED + 2}",
             f".tran {step / 2:.3e} {stop:.5e} 0 {step:.3e}", ".control", "run", "set wr_singlescale",
             "set wr_vecnames", f"wrdata {name}.txt " + " ".join(PROBES), "quit", ".endc", ".end"]
    deck = Path(workdir) / f"{name}.sp"
    deck.write_text("\n".join(body) + "\n")
    return deck


def run_deck(deck):
    """Run one deck and return its CPU seconds. A done_ck16 that never fired is left to the
    edge counts; any other sign of a failed run raises."""
    _, seconds = blocks.run_text(deck, allow=("done_ck16",))
    if not deck.with_suffix(".txt").is_file():
        raise BenchError(f"{deck.name} failed: no {deck.with_suffix('.txt').name}")
    return seconds


# Measurements

def follow(sources, edges, within):
    """For each source time, the first edge after it if it comes within `within`, else NaN."""
    edges = np.asarray(edges, dtype=float)
    found = []
    for start in np.asarray(sources, dtype=float):
        later = edges[edges > start]
        found.append(later[0] if later.size and later[0] - start <= within else np.nan)
    return np.array(found)


def trace(t, waves, vdd, inputs, period, polarity):
    """Edge times at ck0 to ck16 (one column each) from the given input edges, NaN past a lost
    pulse. The receiver's delay and every stage's are well under half a period."""
    times, previous = [], inputs
    for index, node in enumerate(NODES):
        probe = f"v({node})"
        if probe not in waves:
            raise BenchError(f"the run has no {probe}")
        edges = dllmeas.crossings(t, waves[probe], vdd / 2, polarity)
        previous = follow(previous, edges, period if index == 0 else period / 2)
        times.append(previous)
    return np.stack(times, axis=1)


def duty_pct(rises, falls, period):
    """Mean high time over the period of paired rising and falling edges, in %."""
    rises, falls = np.asarray(rises, dtype=float), np.asarray(falls, dtype=float)
    if rises.size == 0 or rises.size != falls.size:
        raise BenchError(f"{rises.size} rising edges for {falls.size} falling ones")
    if not (np.all(np.isfinite(rises)) and np.all(np.isfinite(falls))):
        raise BenchError("an edge of the measured cycles is missing")
    high = falls - rises
    if np.any(high <= 0) or np.any(high >= period):
        raise BenchError("a falling edge does not lie within the period after its rising edge")
    return float(np.mean(high) / period * 100)


def edge_times(t, values, vdd, centres, polarity, low=0.1, high=0.9):
    """10-90 % time of each edge whose half-supply crossing is given: from the last crossing of
    the starting level before it to the first crossing of the final level after it."""
    first, last = (low, high) if polarity == "rise" else (high, low)
    starts = dllmeas.crossings(t, values, first * vdd, polarity)
    ends = dllmeas.crossings(t, values, last * vdd, polarity)
    durations = []
    for centre in np.asarray(centres, dtype=float):
        before, after = starts[starts <= centre], ends[ends >= centre]
        if not np.isfinite(centre) or before.size == 0 or after.size == 0:
            raise BenchError(f"no whole {polarity} edge around {centre:.4g} s")
        durations.append(after[0] - before[-1])
    return np.array(durations)


def lost_pulses(inputs, edges, latency, stop, period):
    """Input edges that should have reached a node by the end of the run, less the edges there.

    The count ends half a period after the last edge due well before the stop, so a latency that
    wanders by less than that moves no edge across the end."""
    if not np.isfinite(latency) or latency <= 0:
        raise BenchError(f"latency {latency} is not a delay")
    due = np.asarray(inputs, dtype=float) + latency
    due = due[due < stop - period / 2]
    if due.size == 0:
        raise BenchError("no input edge reaches the node before the run ends")
    return int(due.size - np.sum(np.asarray(edges, dtype=float) < due[-1] + period / 2))


def case_figures(wave, vdd, freq):
    """Duty, edge times and delay of the measured cycles, and the lost pulses of the whole run."""
    period = 1 / freq
    t, v = dllmeas.read_wrdata(wave)
    for probe in ("v(ckin_p)", "v(ckin_n)", "v(rxo)"):
        if probe not in v:
            raise BenchError(f"{Path(wave).name} has no {probe}")
    difference = v["v(ckin_p)"] - v["v(ckin_n)"]
    every_rise = dllmeas.crossings(t, difference, 0.0, "rise")
    rises_in, falls_in = every_rise, dllmeas.crossings(t, difference, 0.0, "fall")
    if rises_in.size < SETTLE + MEASURED or falls_in.size < SETTLE + MEASURED:
        raise BenchError(f"{Path(wave).name}: the input has fewer than {SETTLE + MEASURED} cycles")
    rises_in, falls_in = rises_in[SETTLE:SETTLE + MEASURED], falls_in[SETTLE:SETTLE + MEASURED]
    if np.any(falls_in <= rises_in) or np.any(falls_in >= rises_in + period):
        raise BenchError(f"{Path(wave).name}: the input's falling edges do not follow its rising ones")
    rise, fall = trace(t, v, vdd, rises_in, period, "rise"), trace(t, v, vdd, falls_in, period, "fall")
    figures = {"lost_measured": int(np.sum(~np.isfinite(rise[:, -1])) + np.sum(~np.isfinite(fall[:, -1])))}
    figures["rxo_duty_pct"] = duty_pct(follow(rises_in, dllmeas.crossings(t, v["v(rxo)"], vdd / 2, "rise"), period),
                                       follow(falls_in, dllmeas.crossings(t, v["v(rxo)"], vdd / 2, "fall"), period),
                                       period)
    for column, node in ((0, "ck0"), (-1, "ck16")):
        probe = f"v({NODES[column]})"
        if figures["lost_measured"]:
            figures[f"{node}_duty_pct"] = float("nan")
        else:
            figures[f"{node}_duty_pct"] = duty_pct(rise[:, column], fall[:, column], period)
            figures[f"{node}_rise_ps"] = float(np.mean(edge_times(t, v[probe], vdd, rise[:, column], "rise")) * 1e12)
            figures[f"{node}_fall_ps"] = float(np.mean(edge_times(t, v[probe], vdd, fall[:, column], "fall")) * 1e12)
        latency = np.nanmean(rise[:, column] - rises_in)
        edges = dllmeas.crossings(t, v[probe], vdd / 2, "rise")
        figures[f"{node}_lost"] = lost_pulses(every_rise, edges, latency, float(t[-1]), period)
    if not figures["lost_measured"]:
        figures["delay_rise_ps"] = float(np.mean(rise[:, 0] - rises_in) * 1e12)
        figures["delay_fall_ps"] = float(np.mean(fall[:, 0] - falls_in) * 1e12)
        figures["line_ps"] = float(np.mean(rise[:, -1] - rise[:, 0]) * 1e12)
    return figures


def worst_duty(duties):
    """Case and duty farthest from 50 %."""
    name, offset = dllmeas.worst({case: duty - 50 for case, duty in duties.items()}, "absmax")
    return name, offset + 50


# Report

COLUMNS = [("corner", "{}"), ("common_mode_v", "{:.2f}"), ("freq_mhz", "{:.0f}"), ("rxo_duty_pct", "{:.2f}"),
           ("ck0_duty_pct", "{:.2f}"), ("ck16_duty_pct", "{:.2f}"), ("ck0_rise_ps", "{:.1f}"), ("ck0_fall_ps", "{:.1f}"),
           ("ck16_rise_ps", "{:.1f}"), ("ck16_fall_ps", "{:.1f}"), ("delay_rise_ps", "{:.1f}"),
           ("delay_fall_ps", "{:.1f}"), ("line_ps", "{:.1f}"), ("lost_measured", "{}"), ("ck0_lost", "{}"),
           ("ck16_lost", "{}"), ("cpu_s", "{:.1f}")]


def cell(value, form):
    if value is None or (isinstance(value, float) and not np.isfinite(value)):
        return "-"
    return form.format(value)


def write_table(path, rows):
    with open(path, "w") as table:
        table.write(",".join(name for name, _ in COLUMNS) + "\n")
        for row in rows:
            table.write(",".join(cell(row.get(name), form) for name, form in COLUMNS) + "\n")


# Main

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "rx")
    parser.add_argument("--corner", action="append",
                        help="tt, ss, ff or a crossing (repeatable); every one when left out")
    parser.add_argument("--common-mode", type=float, action="append", help="V (repeatable)")
    parser.add_argument("--freq-mhz", type=float, action="append", help="MHz (repeatable)")
    parser.add_argument("--band", type=int, default=BAND)
    parser.add_argument("--level", choices=("vpf", "vpm", "vps"), default="vpm", help="preset level of vctrl")
    parser.add_argument("--reuse", action="store_true",
                        help="measure the waveforms of an earlier run in --out again instead of running its decks")
    args = parser.parse_args()
    names = args.corner or list(CORNERS) + [cross.name for cross in crossings.CROSSINGS]
    common_modes = args.common_mode or list(COMMON_MODES)
    frequencies = [mhz * 1e6 for mhz in args.freq_mhz] if args.freq_mhz else list(FREQUENCIES)

    # decks at the middle preset level of each corner's own ladder
    cases, ladder_cpu = {}, 0.0
    for corner in case_corners(names):
        workdir = args.out / corner["name"]
        workdir.mkdir(parents=True, exist_ok=True)
        header, netlist = write_setup(workdir, corner, CELLS)
        levels, seconds = line.ladder(workdir, header, netlist)
        ladder_cpu += seconds
        log(f"{corner['name']}: {corner['process']}, {corner['vdd']} V, {corner['temp']} C, rscale "
            f"{corner['params']['rscale']}, cscale {corner['params']['cscale']}; band {args.band}, vctrl at "
            f"{args.level} {levels[args.level]:.4f} V")
        for common_mode in common_modes:
            for freq in frequencies:
                deck = rx_deck(workdir, header, netlist, levels[args.level], common_mode, freq, args.band)
                cases[deck] = {"corner": corner["name"], "common_mode_v": common_mode, "freq_mhz": freq / 1e6,
                               "vdd": corner["vdd"]}

    def attempt(deck):
        kept = deck.with_suffix(".cpu")
        if args.reuse and kept.is_file() and deck.with_suffix(".txt").is_file():
            return float(kept.read_text()), None
        try:
            seconds = run_deck(deck)
        except BenchError as error:
            return None, str(error)
        kept.write_text(f"{seconds:.2f}\n")
        return seconds, None

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        outcomes = dict(zip(cases, pool.map(attempt, cases)))

    rows, failed = [], []
    for deck, row in cases.items():
        seconds, error = outcomes[deck]
        row["cpu_s"] = seconds
        if error is None:
            try:
                row.update(case_figures(deck.with_suffix(".txt"), row["vdd"], row["freq_mhz"] * 1e6))
            except (BenchError, dllmeas.MeasurementError, FileNotFoundError) as problem:
                error = f"{deck.name}: {problem}"
        if error is not None:
            failed.append(error)
            log(f"failed: {error}")
        else:
            log(f"{row['corner']} {row['common_mode_v']:.2f} V {row['freq_mhz']:.0f} MHz: duty rxo "
                f"{row['rxo_duty_pct']:.2f} %, ck0 {cell(row['ck0_duty_pct'], '{:.2f}')} %, ck16 "
                f"{cell(row['ck16_duty_pct'], '{:.2f}')} %; 10-90 % ck0 rise {cell(row.get('ck0_rise_ps'), '{:.1f}')}"
                f" fall {cell(row.get('ck0_fall_ps'), '{:.1f}')} ps, ck16 rise {cell(row.get('ck16_rise_ps'), '{:.1f}')}"
                f" fall {cell(row.get('ck16_fall_ps'), '{:.1f}')} ps; input to ck0 rise "
                f"{cell(row.get('delay_rise_ps'), '{:.1f}')} fall {cell(row.get('delay_fall_ps'), '{:.1f}')} ps; "
                f"lost in the measured cycles {row['lost_measured']}, over the run at ck0 {row['ck0_lost']}, "
                f"ck16 {row['ck16_lost']}; {seconds:.1f} CPU s")
        rows.append(row)
    write_table(args.out / "cases.csv", rows)

    # worst duty, and the checks of 50 +- 2 % and no lost pulse
    misses = []
    measured = [row for row in rows if row.get("ck16_duty_pct") is not None and np.isfinite(row["ck16_duty_pct"])]
    for node in ("ck0", "ck16"):
        if not measured:
            break
        duties = {f"{row['corner']} {row['common_mode_v']:.2f} V {row['freq_mhz']:.0f} MHz": row[f"{node}_duty_pct"]
                  for row in measured}
        name, value = worst_duty(duties)
        print(f"{node}_duty_worst_pct = {value:.4g}")
        log(f"worst duty at {node}: {value:.2f} % ({name})")
        if abs(value - 50) > DUTY_LIMIT:
            misses.append(f"duty at {node} {value:.2f} % ({name}) is outside 50 +- {DUTY_LIMIT:g} %")
    lost = [row for row in rows if "lost_measured" in row
            and (row["lost_measured"] or row["ck0_lost"] or row["ck16_lost"])]
    print(f"cases_lost_pulses = {len(lost)}")
    misses += [f"{row['corner']} {row['common_mode_v']:.2f} V {row['freq_mhz']:.0f} MHz lost pulses" for row in lost]
    print(f"cases_failed = {len(failed)}")
    print(f"cases = {len(rows)}")
    # the decks' own CPU, so that a measurement of kept waveforms still gives what they cost
    usage = resource.getrusage(resource.RUSAGE_SELF)
    spice = ladder_cpu + sum(row["cpu_s"] for row in rows if row["cpu_s"] is not None)
    print(f"cpu_s = {spice + usage.ru_utime + usage.ru_stime:.1f}")
    for text in failed + misses:
        print(f"# miss: {text}", file=sys.stderr)
    return 1 if failed or misses or len(measured) < len(rows) else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, dllmeas.MeasurementError, FileNotFoundError) as error:
        print(f"# receiver bench failed: {error}", file=sys.stderr)
        sys.exit(1)
