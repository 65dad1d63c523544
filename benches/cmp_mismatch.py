#!/usr/bin/env python3
"""Window comparators under seeded threshold offsets: trip points against the ladder and the presets."""

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import dllmeas  # noqa: E402
import line  # noqa: E402
import mismatch  # noqa: E402
from benchcommon import ROOT, BenchError, corner_settings, log, write_setup  # noqa: E402

CELLS = ("bias", "cmp")
SEEDS = 30
FIRST_SEED = 1
CLOCK_DIV = blocks.CLOCK_DIV
HOLD_CYCLES = 2
WORKERS = 2
# --reuse takes a run whose deck is unchanged and passed before, for a rerun after a fault of the
# bench's own
REUSE = False

# Two ramps a seed through each level. The coarse one runs up only and covers 4.5 sigma of the
# expected 10.6 mV in 3 mV a decision. The fine one runs up and down in 0.8 mV a decision over
# 8 mV either side of the coarse trip, so that the latch's hysteresis, up to 4.6 mV at ss, is
# crossed both ways and averages out. Decisions within the guard of the trip may go either way.
COARSE = (0.048, 32)
FINE = (0.008, 20)
COARSE_GUARD = 0.003
FINE_GUARD = 0.0035

COMPARATORS = {"cmp_hi": ("vhi", "vpf", 1), "cmp_lo": ("vlo", "vps", -1)}

# One device's threshold moved at a time, in both comparators, to split the spread by device.
# The latch's SR stage and output inverter decide nothing, so they are left out.
PROBED = ("Nbd", "Npt", "Npa", "Npb", "Nst", "Nsa", "Nsb", "Nca", "Ncb", "Nqa", "Nqb", "Nra", "Nrb",
          "Nrc", "Nrd")
PROBE_SHIFT = 0.002


# Stimulus

def ramp(centres, span, cycles, down=True, period=1 / CLOCK_DIV):
    """One PWL a comparator input, held below its centre, ramped up by 2 span and, with down, back;
    the corners sit a quarter period off the clock's edges. Returns the PWLs, the judged segment
    and the stop time."""
    start = period / 4
    times = [start, start + HOLD_CYCLES * period, start + (HOLD_CYCLES + cycles) * period]
    if down:
        times.append(start + (HOLD_CYCLES + 2 * cycles) * period)
    waves = {name: [(at, centre + span * (-1 if index in (0, 1, 3) else 1)) for index, at in enumerate(times)]
             for name, centre in centres.items()}
    return waves, (times[1], times[-1]), times[-1] + period


def pwl(points):
    return " ".join(f"{at:.6e} {value:.6f}" for at, value in points)


# Decks

# Numerical forms, tried in turn: at ss a run stops now and then with a time step too small where
# an output flips, and another step limit gets through the same seed.
FORMS = (("10p", False), ("5p", False), ("3p", False), ("5p", True))


def deck(workdir, name, header, netlist, levels, waves, stop, offsets=True, form=FORMS[0], shifts=None):
    """Both comparators, wired to the ladder as in spice/window.spice, each on its own input ramp
    so that both are measured in one run."""
    path = Path(workdir) / f"{name}.sp"
    period = 1 / CLOCK_DIV
    body = [f"comparator mismatch: {name}", f".include {header}", f".include {netlist}",
            f".param mm=0 mm_cmp={1 if offsets else 0}",
            ".param " + " ".join(f"shift_{device.lower()}={(shifts or {}).get(device, 0):g}" for device in PROBED),
            ".option method=gear",
            "vsupply vdd 0 'vdd'", "vground vss 0 0",
            *blocks.clock_drive_lines(period),
            f"vin_hi in_hi 0 pwl({pwl(waves['cmp_hi'])})",
            f"vin_lo in_lo 0 pwl({pwl(waves['cmp_lo'])})",
            f"vcontrol vctrl 0 {levels['vpm']:.6f}",
            "xbias vctrl vn vp vhi vlo vpf vpm vps vdd vss bias",
            "xhigh clk in_hi vhi cmp_hi vdd vss cmp",
            "xlow clk vlo in_lo cmp_lo vdd vss cmp",
            "* next stages: a flop input each",
            "nhi_p hi_next cmp_hi vdd vdd pmos_rvt nfin=1", "nhi_n hi_next cmp_hi vss vss nmos_rvt nfin=1",
            "nlo_p lo_next cmp_lo vdd vdd pmos_rvt nfin=1", "nlo_n lo_next cmp_lo vss vss nmos_rvt nfin=1",
            f".tran 5p {stop:.6e} 0 {form[0]}{' uic' if form[1] else ''}",
            ".control", "run", "set wr_singlescale", "set wr_vecnames",
            f"wrdata {name}.txt v(clk) v(in_hi) v(in_lo) v(cmp_hi) v(cmp_lo)", "quit", ".endc", ".end"]
    path.write_text("\n".join(body) + "\n")
    return path


def run(make):
    """Run a deck in its first numerical form, and in the next ones while a run stops with a time
    step too small. make(form) writes the deck. Returns the deck, CPU seconds and the form used."""
    for form in FORMS:
        path = make(form)
        done, stopped = path.with_suffix(".ok"), path.with_suffix(".stopped")
        if REUSE and done.is_file() and done.read_text() == path.read_text() and path.with_suffix(".txt").is_file():
            return path, 0.0, form
        if REUSE and stopped.is_file() and stopped.read_text() == path.read_text():
            continue
        try:
            seconds = line.run_deck(path)
            done.write_text(path.read_text())
            return path, seconds, form
        except BenchError as error:
            if "timestep too small" not in str(error).lower():
                raise
            stopped.write_text(path.read_text())
    raise BenchError(f"{path.name}: every numerical form stopped with a time step too small")


def hysteresis(t, clock, vin, out, vdd, window):
    """Spread of the inputs at which the decision changes on one ramp up and down, paired as the
    window bench pairs them: the decision before the next rising edge with the input at its own."""
    sampled, _, changes = blocks.ramp_decisions(t, clock, vin, out, vdd, window)
    middles = (sampled[changes] + sampled[changes + 1]) / 2
    return float(np.max(middles) - np.min(middles))


def trips(wave, segment, vdd, with_hysteresis=False):
    """Trip point and sense of each comparator from one run's waves, and with_hysteresis the
    spread of its changes."""
    t, v = dllmeas.read_wrdata(wave)
    found, spreads = {}, {}
    for name, inp in (("cmp_hi", "v(in_hi)"), ("cmp_lo", "v(in_lo)")):
        guard = FINE_GUARD if "_fine" in Path(wave).stem else COARSE_GUARD
        try:
            found[name] = blocks.comparator(t, v["v(clk)"], v[inp], v[f"v({name})"], vdd, segment, guard)
            if with_hysteresis:
                spreads[name] = hysteresis(t, v["v(clk)"], v[inp], v[f"v({name})"], vdd, segment)
        except KeyError as missing:
            raise BenchError(f"{Path(wave).name} has no column {missing}") from None
        except BenchError as error:
            raise BenchError(f"{Path(wave).name}, {name}: {error}") from None
    return (found, spreads) if with_hysteresis else found


def with_shifts(text):
    """The comparator's offsets, each device's with its own added shift parameter."""
    out, inside, seen = [], False, set()
    for row in text.splitlines():
        words = row.split()
        if words and words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "cmp"
        elif words and words[0].lower() == ".ends":
            inside = False
        elif inside and words and words[0] in PROBED:
            if "delvtrand='mm_cmp*" not in row:
                raise BenchError(f"device {words[0]} of cmp carries no drawn offset")
            row = row.rstrip()
            if not row.endswith("'"):
                raise BenchError(f"device {words[0]} of cmp does not end with its offset")
            row = row[:-1] + f"+shift_{words[0].lower()}'"
            seen.add(words[0])
        out.append(row)
    missing = sorted(set(PROBED) - seen)
    if missing:
        raise BenchError(f"no device {', '.join(missing)} in cmp")
    return "\n".join(out) + "\n"


def fins(text):
    """nfin of every probed device of the comparator."""
    found = {}
    for row in text.splitlines():
        words = row.split()
        if words and words[0] in PROBED:
            match = re.search(r"\bnfin\s*=\s*(\d+)", row)
            if not match:
                raise BenchError(f"device {words[0]} without nfin")
            found[words[0]] = int(match.group(1))
    if set(found) != set(PROBED):
        raise BenchError(f"no nfin for {', '.join(sorted(set(PROBED) - set(found)))}")
    return found


def predicted_sigma(gains, fin_counts, sigma_one_fin=mismatch.SIGMA_ONE_FIN):
    """Trip spread from each device's gain (trip shift per volt of its threshold) and its own
    sigma, the devices taken as independent."""
    if set(gains) != set(fin_counts):
        raise BenchError("gains and fin counts name different devices")
    return float(np.sqrt(sum((gains[name] * sigma_one_fin / np.sqrt(fin_counts[name])) ** 2 for name in gains)))


# Statistics

def summary(values):
    """Mean, sigma and 3 sigma of a set of trip offsets."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise BenchError(f"a spread needs two samples or more, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise BenchError("a trip point is not a number")
    sigma = float(np.std(values, ddof=1))
    return {"mean": float(np.mean(values)), "sigma": sigma, "three_sigma": 3 * sigma}


def margins(found, levels):
    """Room from each comparator's trip to its preset level, positive while the preset lies inside
    the window that the comparator sees. found: seed -> name -> (trip, sense)."""
    rooms = {}
    for seed, pair in found.items():
        rooms[seed] = {}
        for name, (_, preset, sense) in COMPARATORS.items():
            trip, measured = pair[name][:2]
            if measured != sense:
                raise BenchError(f"seed {seed}: {name} has sense {measured:+d}, expected {sense:+d}")
            rooms[seed][name] = sense * (trip - levels[preset])
    return rooms


def worst(rooms, name):
    """Seed with the least room for one comparator, and that room."""
    if not rooms:
        raise BenchError("no seeds to pick a worst from")
    seed = min(rooms, key=lambda key: (rooms[key][name], key))
    return seed, rooms[seed][name]


# Runs

def run_ramp(workdir, name, header, netlist, levels, vdd, middles, stage, offsets, shifts=None):
    """One coarse or fine ramp about the given middles; returns the trips, CPU seconds of the run
    that passed and whether it needed a later numerical form."""
    span, cycles = COARSE if stage == "coarse" else FINE
    waves, segment, stop = ramp(middles, span, cycles, down=stage == "fine")
    name = f"{name}_{stage}"

    def make(form):
        suffix = "" if form == FORMS[0] else f"_{form[0]}{'_uic' if form[1] else ''}"
        return deck(workdir, name + suffix, header, netlist, levels, waves, stop, offsets, form, shifts)
    used, seconds, form = run(make)
    if stage == "coarse":
        return trips(used.with_suffix(".txt"), segment, vdd), seconds, form != FORMS[0]
    found, spreads = trips(used.with_suffix(".txt"), segment, vdd, with_hysteresis=True)
    return {name: (*found[name], spreads[name]) for name in found}, seconds, form != FORMS[0]


def measure_seeds(workdir, header, netlist, levels, vdd, seeds, offsets):
    """Coarse then fine ramps for every seed; returns seed -> name -> (trip, sense) and CPU seconds."""
    header_text = Path(header).read_text()
    headers = {}
    for seed in seeds:
        if offsets:
            headers[seed] = Path(workdir) / f"header_seed{seed}.spice"
            headers[seed].write_text(mismatch.with_seed(header_text, seed))
        else:
            headers[seed] = Path(header)
    centres = {name: levels[level] for name, (level, _, _) in COMPARATORS.items()}
    label = "seed" if offsets else "nominal"

    def one(seed, stage, middles):
        return run_ramp(workdir, f"{label}{seed}", headers[seed], netlist, levels, vdd, middles, stage, offsets)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        coarse = dict(zip(seeds, pool.map(lambda seed: one(seed, "coarse", centres), seeds)))
        middles = {seed: {name: found[name][0] for name in COMPARATORS} for seed, (found, _, _) in coarse.items()}
        fine = dict(zip(seeds, pool.map(lambda seed: one(seed, "fine", middles[seed]), seeds)))
    cpu, careful = 0.0, []
    for seed in seeds:
        cpu += coarse[seed][1] + fine[seed][1]
        careful += [f"{seed} {stage}" for stage, result in (("coarse", coarse[seed]), ("fine", fine[seed]))
                    if result[2]]
    if careful:
        log("later numerical forms for: " + ", ".join(careful))
    return {seed: fine[seed][0] for seed in seeds}, cpu


def sensitivities(workdir, header, netlist, levels, vdd, nominal):
    """Trip shift per volt of each probed device's threshold, for both comparators."""
    middles = {name: nominal[name][0] for name in COMPARATORS}

    def one(device):
        found, seconds, _ = run_ramp(workdir, f"probe_{device.lower()}", header, netlist, levels, vdd, middles,
                                     "fine", False, {device: PROBE_SHIFT})
        return found, seconds

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = dict(zip(PROBED, pool.map(one, PROBED)))
    gains = {name: {device: (results[device][0][name][0] - nominal[name][0]) / PROBE_SHIFT for device in PROBED}
             for name in COMPARATORS}
    return gains, sum(seconds for _, seconds in results.values())


def report(found, nominal, levels):
    """The figures as name = value lines, in mV."""
    lines = []
    rooms = margins(found, levels)
    for name, (level, preset, sense) in COMPARATORS.items():
        offsets = [found[seed][name][0] - levels[level] for seed in sorted(found)]
        stats = summary(offsets)
        seed, room = worst(rooms, name)
        lines += [f"{name}_nominal_offset_mv = {(nominal[name][0] - levels[level]) * 1e3:.3f}",
                  f"{name}_mean_offset_mv = {stats['mean'] * 1e3:.3f}",
                  f"{name}_sigma_mv = {stats['sigma'] * 1e3:.3f}",
                  f"{name}_three_sigma_mv = {stats['three_sigma'] * 1e3:.3f}",
                  f"{name}_largest_offset_mv = {max(offsets, key=abs) * 1e3:.3f}",
                  f"{name}_preset_room_mv = {sense * (levels[level] - levels[preset]) * 1e3:.3f}",
                  f"{name}_least_room_mv = {room * 1e3:.3f}",
                  f"{name}_least_room_seed = {seed}",
                  f"{name}_least_room_trip_v = {found[seed][name][0]:.5f}"]
        lines.append(f"{name}_seeds_past_preset = "
                     f"{sum(1 for seed in rooms if rooms[seed][name] < 0)}")
        spreads = [found[seed][name][2] for seed in found if len(found[seed][name]) > 2]
        if len(spreads) != len(found):
            raise BenchError(f"{name}: a seed has no hysteresis")
        lines.append(f"{name}_largest_hysteresis_mv = {max(spreads) * 1e3:.3f}")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ss", choices=("tt", "ss", "ff"))
    parser.add_argument("--seeds", type=int, default=SEEDS)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "cmp_mismatch")
    parser.add_argument("--reuse", action="store_true", help="keep earlier passed runs of unchanged decks")
    parser.add_argument("--sensitivity", action="store_true",
                        help="move one device's threshold at a time instead of drawing seeds")
    args = parser.parse_args()

    global REUSE
    REUSE = args.reuse
    args.out = args.out.resolve()
    corner = corner_settings(args.corner)
    args.out.mkdir(parents=True, exist_ok=True)
    header, plain = write_setup(args.out, corner, CELLS)
    text, counts = mismatch.with_offsets(plain.read_text(), {"cmp": ("cmp",)})
    netlist = args.out / "cells_offsets.spice"
    netlist.write_text(with_shifts(text))
    log(f"corner {args.corner}: {corner['process']}, {corner['vdd']} V, {corner['temp']} C; "
        f"offsets on {counts['cmp']} devices of each comparator, sigma 15 mV/sqrt(nfin)")

    levels, ladder_cpu = line.ladder(args.out, header, netlist)
    log("ladder " + ", ".join(f"{name} {value:.4f} V" for name, value in levels.items()))
    vdd = corner["vdd"]
    nominal, nominal_cpu = measure_seeds(args.out, header, netlist, levels, vdd, [0], offsets=False)
    if args.sensitivity:
        gains, probe_cpu = sensitivities(args.out, header, netlist, levels, vdd, nominal[0])
        fin_counts = fins(text)
        for name in COMPARATORS:
            for device in PROBED:
                print(f"{name}_gain_{device.lower()} = {gains[name][device]:.4f}")
            print(f"{name}_predicted_sigma_mv = {predicted_sigma(gains[name], fin_counts) * 1e3:.3f}")
        log(f"ngspice CPU: ladder {ladder_cpu:.1f} s, nominal {nominal_cpu:.1f} s, probes {probe_cpu:.1f} s")
        own = os.times()
        print(f"cpu_s = {own.user + own.system + own.children_user + own.children_system:.1f}")
        return
    seeds = list(range(FIRST_SEED, FIRST_SEED + args.seeds))
    found, seeds_cpu = measure_seeds(args.out, header, netlist, levels, vdd, seeds, offsets=True)
    for seed in seeds:
        log(f"seed {seed}: cmp_hi {found[seed]['cmp_hi'][0]:.5f} V, cmp_lo {found[seed]['cmp_lo'][0]:.5f} V")
    with open(args.out / "trips.csv", "w") as handle:
        handle.write("seed,cmp_hi_v,cmp_lo_v\n")
        for seed in seeds:
            handle.write(f"{seed},{found[seed]['cmp_hi'][0]:.6f},{found[seed]['cmp_lo'][0]:.6f}\n")
    print("\n".join(report(found, nominal[0], levels)))
    print(f"seeds = {len(seeds)}")
    own = os.times()
    log(f"ngspice CPU: ladder {ladder_cpu:.1f} s, nominal {nominal_cpu:.1f} s, seeds {seeds_cpu:.1f} s")
    print(f"cpu_s = {own.user + own.system + own.children_user + own.children_system:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, dllmeas.MeasurementError, FileNotFoundError) as error:
        print(f"comparator mismatch bench failed: {error}", file=sys.stderr)
        sys.exit(1)
