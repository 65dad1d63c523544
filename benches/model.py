#!/usr/bin/env python3
"""Model bench (signoff command bench `model`): the analog blocks measured at the corner, then the model."""

import os
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import dllmeas  # noqa: E402
import line  # noqa: E402
import linetable  # noqa: E402
import modelparams  # noqa: E402
import modelrun  # noqa: E402
import noise  # noqa: E402
from benchcommon import SPICEINIT, BenchError, CpuTally, below_loop, env, limit_simulators, log  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PS = 1e12
CPU = CpuTally()


# Measurements

def measure(workdir, header, netlist, vdd, passives):
    """Every block figure that the parameter file needs, at the corner."""
    levels, seconds = line.ladder(workdir, header, netlist)
    CPU.add("ladder", seconds)
    log("ladder " + ", ".join(f"{name} {value:.4f} V" for name, value in levels.items()))
    # Both ends of the range at every corner. At tt the model interpolates its own 25 C, which
    # keeps the bench inside its CPU budget.
    line_t = sorted(blocks.RANGE_ENDS)
    headers = {temp: blocks.header_at(header, temp, workdir) for temp in line_t}
    line_v = blocks.line_levels(levels)
    pump_v = np.linspace(levels["vlo"], levels["vhi"], blocks.PUMP_POINTS)
    pump_t = line_t

    # first pass: chains, pump, comparators, receiver
    chains, pumps = {}, {}
    for temp in line_t:
        for deck, key in blocks.chain_decks(workdir, f"t{temp:+.0f}", headers[temp], netlist, line_v).items():
            chains[deck] = (temp,) + key
        pumps[temp] = f"pump_t{temp:+.0f}"
    _, segments, _ = blocks.cmp_schedule(levels)
    receiver = blocks.rx_deck(workdir, header, netlist, levels, line.PERIOD)
    # Slow end first, so the workers finish together. Only the chains hold up the second pass, so
    # the long window run at ff goes on beside it.
    order = sorted(chains, key=lambda deck: chains[deck][1])
    window_cpu = []
    jobs = [(lambda _: blocks.run_window(workdir, header, netlist, levels, window_cpu), "window")]
    jobs += [(blocks.run_wave, deck) for deck in order]
    jobs += [(lambda name, temp=temp: blocks.run_pump(workdir, name, headers[temp], netlist, pump_v, temp), name)
             for temp, name in pumps.items()]
    jobs.append((blocks.run_wave, receiver))
    jobs.append((lambda _: blocks.preset_time_constants(workdir, header, netlist, levels, vdd), "preset"))
    pool = ThreadPoolExecutor(max_workers=blocks.WORKERS)
    try:
        futures = {deck: pool.submit(runner, deck) for runner, deck in jobs}
        for deck in chains:
            futures[deck].result()

        # stage delays at every level, vctrl and temperature
        reference = blocks.LINE_MIDDLE
        stage = {}
        for temp in line_t:
            runs = [(index, units, line.chain_delays(deck.with_suffix(".txt"), len(units), vdd))
                    for deck, (t, index, units) in chains.items() if t == temp]
            stage[temp] = blocks.level_table(runs, line_v.size)
            for index, vctrl in enumerate(line_v):
                log(f"stage delay ps at {temp:g} C, vctrl {vctrl:.4f} V: "
                    + " ".join(f"{d * PS:.2f}" for d in stage[temp][index]))

        # second pass: whole lines across one carry from an even c near D = T, at the middle vctrl,
        # and the supply runs and the detector at the lock band of the middle vctrl
        pd_lines = line.detector_lines(netlist)
        carries, directs = {}, {}
        for temp in line_t:
            coarse = blocks.carry_coarse(stage[temp][reference], line.PERIOD)
            carries[temp] = coarse
            for band in (16 * coarse + 15, 16 * coarse + 16):
                deck = line.direct_deck(workdir, f"direct_t{temp:+.0f}_{band}", headers[temp], netlist, pd_lines,
                                        line_v[reference], band)
                directs[deck] = (temp, band)
        supply_temp = float(env("SIGNOFF_TEMP"))
        supply_band = blocks.supply_band(stage, reference, supply_temp, line.PERIOD)
        supplies = blocks.supply_decks(workdir, header, netlist, levels["vpm"], supply_band, vdd)
        pd_band = blocks.detector_band(supply_band)
        detector = blocks.pd_deck(workdir, header, netlist, levels["vpm"], pd_band)
        futures[detector] = pool.submit(blocks.run_text, detector)
        futures.update({deck: pool.submit(blocks.run_wave, deck) for deck in list(directs) + list(supplies)})
        done = {deck: future.result() for deck, future in futures.items()}
    finally:
        pool.shutdown(cancel_futures=True)

    for part, decks in (("chains", chains), ("direct lines", directs), ("supply runs", supplies),
                        ("pump", pumps.values()), ("detector", [detector]), ("receiver", [receiver])):
        for deck in decks:
            CPU.add(part, done[deck][1])
    for seconds in window_cpu:
        CPU.add("window", seconds)

    direct = {key: line.direct_figures(deck.with_suffix(".txt"), vdd) for deck, key in directs.items()}

    line_d = np.zeros((len(line_t), line_v.size, 512))
    tap_offsets = []
    for j, temp in enumerate(line_t):
        coarse = carries[temp]
        low, high = direct[(temp, 16 * coarse + 15)], direct[(temp, 16 * coarse + 16)]
        excess = blocks.carry_excess(low["rise"], high["rise"], stage[temp][reference], coarse)
        first, last = blocks.end_corrections(low, high)
        line_d[j] = blocks.line_table(stage[temp], first, last, excess, coarse, reference)
        tap_offsets += [high["tb16"] - high["tb0"], low["tb16"] - low["tb0"]]
        table_low, table_high = line_d[j, reference, 16 * coarse + 15], line_d[j, reference, 16 * coarse + 16]
        log(f"carry at {temp:g} C, vctrl {line_v[reference]:.4f} V: direct D {low['rise'] * PS:.2f} ps at "
            f"{16 * coarse + 15}, {high['rise'] * PS:.2f} ps at {16 * coarse + 16}; excess over the chain sums "
            f"{excess * PS:.2f} ps (measured here). Scaled by the smoothed unit step to every carry from an "
            "even c at every vctrl, and returned a code at a time over the odd band after it")
        log(f"end corrections at {temp:g} C: S1 {first * PS:.2f} ps, S16 {last * PS:.2f} ps (measured at the "
            "middle vctrl, scaled by stage delay elsewhere); direct D less table: "
            f"{(low['rise'] - table_low) * PS:+.2f} ps, {(high['rise'] - table_high) * PS:+.2f} ps")
        log(f"line table at {temp:g} C: D(0) {line_d[j, 0, 0] * PS:.1f} to {line_d[j, -1, 0] * PS:.1f} ps, "
            f"D(511) {line_d[j, 0, 511] * PS:.1f} to {line_d[j, -1, 511] * PS:.1f} ps over vctrl")
    if np.any(np.diff(line_d, axis=1) >= 0):
        raise BenchError("the line table does not fall with vctrl at every band")

    # The model adds tap_offset to the table, and the detector sees ck0 and ck16 at its pins,
    # so the table holds the node delay and the offset moves to tap terms.
    tap_offset = float(np.mean(tap_offsets))
    line_d -= tap_offset

    # pump
    pump_up = np.zeros((len(pump_t), pump_v.size))
    pump_down, pump_leak = np.zeros_like(pump_up), np.zeros_like(pump_up)
    for j, temp in enumerate(pump_t):
        text, _, shunt, failures = done[pumps[temp]]
        if failures:
            # the simulator's own message stays in the deck's log: signoff reads it here as a failed run
            log(f"pump at {temp:g} C: the sweeps did not converge with a shunt of "
                f"{blocks.pump_shunts(temp)[0]:g} ohm on every node, so the table is from the sweeps with "
                f"{shunt:g} ohm")
        elif shunt != blocks.PUMP_SHUNTS[0]:
            log(f"pump at {temp:g} C: swept with a shunt of {shunt:g} ohm on every node, since the "
                f"{blocks.PUMP_SHUNTS[0]:g} ohm sweeps never converge cold")
        pump_up[j], pump_down[j], pump_leak[j] = blocks.pump_currents(text, pump_v, shunt)
        for i, vctrl in enumerate(pump_v):
            log(f"pump at {temp:g} C, vctrl {vctrl:.4f} V: up {pump_up[j, i] * 1e9:.3f} nA, down "
                f"{pump_down[j, i] * 1e9:.3f} nA, leakage {pump_leak[j, i] * 1e12:+.2f} pA")
    mismatch = blocks.pump_mismatch(pump_up.ravel(), pump_down.ravel())

    # detector, comparators, receiver, filter
    pd = blocks.pd_figures(done[detector][0], line.PERIOD)
    log(f"detector at band {pd_band}, vctrl {levels['vpm']:.4f} V: ck0 edge {pd['pd_a_rise'] * PS:.1f} ps, "
        f"ck16 edge {pd['pd_b_rise'] * PS:.1f} ps (20 to 80 %), offset {pd['pd_offset'] * PS:+.3f} ps at the pins, "
        f"window {pd['pd_low_edge']:.3f}T to {pd['pd_high_edge']:.3f}T, decision delay "
        f"{pd['pd_decision_delay'] * PS:.1f} ps, so latency {pd['pd_latency']} cycles")
    wave, careful = done["window"]
    if careful:
        log("window: the run from the operating point stopped with a time step too small, so the "
            "comparators were measured from zero volts in 5 ps gear steps")
    t, v = dllmeas.read_wrdata(wave)
    high_threshold, high_sense = blocks.comparator(t, v["v(clk)"], v["v(vctrl)"], v["v(cmp_hi)"], vdd, segments[0])
    low_threshold, low_sense = blocks.comparator(t, v["v(clk)"], v["v(vctrl)"], v["v(cmp_lo)"], vdd, segments[1])
    log(f"comparators: cmp_hi changes at {high_threshold:.4f} V, sense {high_sense:+d}; "
        f"cmp_lo at {low_threshold:.4f} V, sense {low_sense:+d}")
    t, v = dllmeas.read_wrdata(receiver.with_suffix(".txt"))
    rx_duty = blocks.duty(t, v["v(rxo)"], vdd, line.PERIOD)
    cf = blocks.filter_capacitance(Path(netlist).read_text(), passives)
    preset, changes, _ = done["preset"]
    log("preset from 0 V: " + ", ".join(f"{blocks.PRESET_NAMES[code]} within 1 mV after {change['settle'] * 1e9:.1f} ns, "
                                       f"tau {change['tau'] * 1e9:.2f} ns" for code, change in changes.items()))
    supply, slopes, delays = blocks.supply_entries(supplies, vdd, line.PERIOD)
    log(f"supply at {supply_temp:g} C, band {supply_band}, vctrl {levels['vpm']:.4f} V, per 10 mV: "
        + ", ".join(f"{path} {delays[path] * PS:.2f} ps moves {slopes[path] * PS * 0.01:+.3f} ps"
                    for path in blocks.SUPPLY_PATHS)
        + f"; {sum(done[deck][1] for deck in supplies):.0f} CPU s for the two runs")
    log(f"receiver duty {rx_duty * 100:.2f} %, Cf {cf * 1e15:.1f} fF, tap buffer 16 less tap buffer 0 "
        f"{tap_offset * PS:+.3f} ps")

    scalars = {"vdd": vdd, "cf": cf, **{name: levels[name] for name in ("vhi", "vlo", "vpf", "vpm", "vps")},
               "cmp_hi_threshold": high_threshold, "cmp_hi_sense": high_sense,
               "cmp_lo_threshold": low_threshold, "cmp_lo_sense": low_sense,
               "pd_offset": pd["pd_offset"] + tap_offset, "pd_latency": pd["pd_latency"],
               "pd_low_edge": pd["pd_low_edge"], "pd_high_edge": pd["pd_high_edge"],
               "tap_offset": tap_offset, "rx_duty": rx_duty, **supply, **preset,
               # set from the jitter estimate in main()
               "timing_noise_rms": 0.0, "noise_seed": 1}
    tables = {"line_v": line_v, "line_t": line_t, "line_d": line_d, "pump_v": pump_v, "pump_t": pump_t,
              "pump_up": pump_up, "pump_down": pump_down, "pump_leak": pump_leak}
    return scalars, tables, {"pump_mismatch_pct": mismatch}


def commit_name():
    try:
        found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True)
    except FileNotFoundError:
        return "unknown (no git)"
    if found.returncode != 0:
        return "unknown (not a git checkout)"
    return found.stdout.strip() + (" with local changes" if dirty.stdout.strip() else "")


# Main

def main():
    below_loop()
    limit_simulators(blocks.WORKERS)
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    workdir = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    corner = env("SIGNOFF_CORNER")
    corner_temp = float(env("SIGNOFF_TEMP"))
    passives = {"cscale": float(env("SIGNOFF_CSCALE")), "rscale": float(env("SIGNOFF_RSCALE")),
                "cwire": float(env("SIGNOFF_CWIRE"))}
    commit = commit_name()
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT.format(pdk=env("PDK_ROOT")))
    log(f"corner {corner}, {os.environ.get('SIGNOFF_PROCESS', '?')}, vdd {vdd} V, temp {corner_temp:g} C")

    scalars, tables, figures = measure(workdir, header, netlist, vdd, passives)
    print(f"pump_mismatch_pct = {figures['pump_mismatch_pct']:.4g}")
    points = lock_points(dict(scalars=scalars, **tables))
    for name, point in zip(("step_min_ps", "step_max_ps"), step_extremes(points)):
        print(f"{name} = {point['step'] * PS:.4g}")
        log(f"{name} at band {point['band']}, vctrl {point['vctrl']:.4f} V, {point['freq'] / 1e9:g} GHz, "
            f"{point['temp']:g} C, pump {point['direction']}: Kd {point['kd'] * 1e9:.3f} ps/mV, Icp "
            f"{point['icp'] * 1e9:.2f} nA")
    log(f"{len(points) // 2} lock points over 1.2, 1.5 and 1.8 GHz at -40 and 125 C")
    header_lines = [f"model parameters from the model bench (benches/model.py) at corner {corner}",
                    f"commit {commit}, transistor schematics, vdd {vdd} V, {corner_temp:g} C",
                    "line_d and pump tables at -40 and 125 C, other entries at the corner's temperature"]

    # The start-up, ramp and supply runs are noiseless and start at once. The jitter estimate starts
    # once every start-up has locked, and the bandwidth runs wait for its timing noise.
    quiet = workdir / "model_noiseless.params"
    modelparams.write(quiet, scalars, **tables, header=header_lines + ["timing noise off"])
    modelparams.read(quiet)

    def noisy():
        jitter, sigma_e = noise.estimate(workdir, header, netlist, scalars, tables, corner_temp, vdd,
                                         f"model bench at {corner}, commit {commit}, transistor schematics")
        CPU.add("jitter estimate", jitter["noise_cpu_s"])
        params = workdir / "model.params"
        modelparams.write(params, dict(scalars, timing_noise_rms=sigma_e), **tables,
                          header=header_lines + ["timing noise from the jitter estimate"])
        modelparams.read(params)
        log(f"parameters written to {quiet} and {params}")
        return jitter, params

    # slowest lock point of each frequency at the corner's temperature, for the bandwidth runs
    here = lock_points(dict(scalars=scalars, **tables), temps=[corner_temp])
    lowest = slowest_points(here)
    model_figures(quiet, noisy, workdir, corner_temp, lowest)

    usage_self = resource.getrusage(resource.RUSAGE_SELF)
    usage_children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage_self.ru_utime + usage_self.ru_stime + usage_children.ru_utime + usage_children.ru_stime
    log(f"CPU s by part: {CPU.summary()}; {CPU.total():.0f} s in the runs, {cpu - CPU.total():.0f} s in "
        f"compiles and the bench itself, with up to {blocks.WORKERS} simulators at once")
    print(f"cpu_s = {cpu:.1f}")


# Model runs

FREQUENCIES = (1.2e9, 1.5e9, 1.8e9)
SUPPLY_FREQUENCY = 1.5e9
LOCK_LIMIT = 8000
# Bandwidth lock points, as fractions of the usable window from its slow end. The slow end itself
# was never the worst point at any corner, since Icp falls away there faster than Kd grows.
WINDOW_POINTS = (0.25, 0.5)
# the ramp testbench stops with these when dll_ctrl never locks before the ramp or raises fail
# an $error of the model's own modules (model/*.sv) during a run; compile errors and $fatal stay crashes
MODEL_CHECK = re.compile(r"^ERROR: \S*/model/\w+\.sv:\d+: (.+)$", re.M)
NO_LOCK = {"no lock in": "no lock within the cycle limit before the ramp",
           "dll_ctrl failed": "dll_ctrl raised fail before or during the ramp"}


# the usable window lies this far inside the comparators' window at each end
WINDOW_MARGIN = 0.010
BANDS = 512


def lock_points(params, frequencies=FREQUENCIES, margin=WINDOW_MARGIN, temps=None):
    """Every lock point that the set allows: each band whose D over the usable window reaches the
    period, at each temperature of the line table (or at temps, interpolated as the model does),
    with vctrl where the detector's decisions balance and the pump step there.

    D and Kd = -dD/dvctrl come from the model's own reading of the table (linetable.Line). The step
    is Kd * Icp * T / Cf with the pump's up and down currents in turn.
    """
    missing = [name for name in ("line_v", "line_t", "line_d", "pump_v", "pump_t", "pump_up", "pump_down")
               if name not in params]
    if missing:
        raise BenchError(f"the set has no {', '.join(missing)}")
    scalars = params["scalars"]
    line_v = np.asarray(params["line_v"], dtype=float)
    line_t = np.asarray(params["line_t"], dtype=float)
    table = np.asarray(params["line_d"], dtype=float)
    if table.ndim != 3 or table.shape[:2] != (line_t.size, line_v.size) or table.shape[2] != BANDS:
        raise BenchError("the line table has the wrong shape")
    curve = linetable.Line(line_v, line_t, table)
    low, high = scalars["vlo"] + margin, scalars["vhi"] - margin
    if not low < high:
        raise BenchError("the usable window is empty")
    pump_t = np.asarray(params["pump_t"], dtype=float)
    pump_v = np.asarray(params["pump_v"], dtype=float)
    for name in ("pump_up", "pump_down"):
        if not np.all(np.asarray(params[name], dtype=float) > 0):
            raise BenchError(f"{name} must be positive")
    if not scalars["cf"] > 0:
        raise BenchError("cf must be positive")
    temps = line_t if temps is None else np.asarray(temps, dtype=float)

    # The model's detector reads late when D + tap_offset - T passes pd_offset.
    offset = scalars["tap_offset"] - scalars["pd_offset"]
    every = np.arange(BANDS)
    points = []
    for temp in temps:
        slow = curve.delay(every, low, temp) + offset
        fast = curve.delay(every, high, temp) + offset
        for freq in frequencies:
            period = 1 / freq
            for band in np.nonzero((fast <= period) & (period <= slow))[0]:
                vctrl = curve.crossing(int(band), period - offset, temp)
                kd = float(curve.kd(int(band), vctrl, temp))
                for name in ("pump_up", "pump_down"):
                    current = np.array([np.interp(vctrl, pump_v, row) for row in np.asarray(params[name], dtype=float)])
                    icp = float(np.interp(temp, pump_t, current))
                    points.append({"band": int(band), "vctrl": float(vctrl), "freq": freq, "temp": float(temp),
                                   "kd": kd, "icp": icp, "direction": name[5:],
                                   "step": float(kd * icp * period / scalars["cf"])})
    missing = [freq for freq in frequencies if not any(point["freq"] == freq for point in points)]
    if missing:
        raise BenchError(f"no band locks {missing[0] / 1e9:g} GHz inside the usable window")
    return points


def step_extremes(points):
    """The lock points with the smallest and the largest step."""
    if not points:
        raise BenchError("no lock points")
    steps = [point["step"] for point in points]
    if not all(np.isfinite(steps)) or min(steps) <= 0:
        raise BenchError("a lock point's step is not a positive number")
    return min(points, key=lambda point: point["step"]), max(points, key=lambda point: point["step"])


def slowest_points(points, frequencies=FREQUENCIES):
    """The lock point with the lowest vctrl at each frequency."""
    lowest = {}
    for freq in frequencies:
        here = [point for point in points if point["freq"] == freq]
        if not here:
            raise BenchError(f"no lock point at {freq / 1e9:g} GHz")
        lowest[freq] = min(here, key=lambda point: point["vctrl"])
    return lowest


def model_jobs(corner_temp):
    jobs = []
    for freq in FREQUENCIES:
        mhz = round(freq / 1e6)
        jobs.append((f"lock_{mhz}", "model_lock_tb", {"freq_hz": freq, "temp_c": corner_temp,
                                                       "max_cycles": LOCK_LIMIT, "out": f"startup_{mhz}.csv"}))
        for direction, name in ((1, "rising"), (-1, "falling")):
            jobs.append((f"ramp_{mhz}_{name}", "model_ramp_tb", {"freq_hz": freq, "dir": direction,
                                                                 "max_cycles": LOCK_LIMIT,
                                                                 "out": f"ramp_{mhz}_{name}.csv"}))
        for point in WINDOW_POINTS:
            jobs.append((f"bw_{mhz}_{round(point * 100)}", "model_bw_tb",
                         {"freq_hz": freq, "temp_c": corner_temp, "window_point": point}))
    jobs.append(("supply", "model_supply_tb", {"freq_hz": SUPPLY_FREQUENCY, "temp_c": corner_temp}))
    return jobs


MODEL_PARTS = {"model_lock_tb": "start-ups", "model_ramp_tb": "ramps", "model_bw_tb": "bandwidth runs",
               "model_supply_tb": "supply model run"}


def run_model(params, rundir, job):
    name, top, plusargs = job
    seconds = []
    try:
        return modelrun.run(top, params, rundir, plusargs, cpu=seconds)
    except modelrun.ModelError as error:
        # the testbench's own words stay out of our log, where signoff would read them as a crash
        said = [meaning for text, meaning in NO_LOCK.items() if text in str(error)]
        checks = MODEL_CHECK.findall(str(error))
        if top == "model_ramp_tb" and (said or checks):
            return {"no_lock": said[0] if said else "the model's own check stopped it: " + checks[0]}
        # A start-up that trips the model's own checks has not shown a lock that the model can vouch
        # for, so it counts as a start-up that never locked.
        if top == "model_lock_tb" and checks:
            nan = float("nan")
            return {"fail": 1, "lock_cycles": float(LOCK_LIMIT), "band": nan, "vctrl": nan, "error_ps": nan,
                    "stopped": checks[0]}
        raise
    finally:
        for value in seconds:
            CPU.add(MODEL_PARTS.get(top, top), value)


def ramp_totals(results):
    """Lock drops summed and the largest tap-16 excursion over every ramp run, or None when a
    ramp could not start."""
    ramps = [figures for name, figures in results.items() if name.startswith("ramp_")]
    if not ramps:
        raise modelrun.ModelError("no ramp runs")
    if any("no_lock" in figures for figures in ramps):
        return None
    return (sum(int(figures["ramp_lock_drops"]) for figures in ramps),
            max(figures["ramp_tap16_ps"] for figures in ramps))


def widest(results):
    """The bandwidth run with the highest -3 dB frequency."""
    runs = [figures for name, figures in results.items() if name.startswith("bw_")]
    if not runs:
        raise modelrun.ModelError("no bandwidth runs")
    return max(runs, key=lambda figures: figures["bandwidth_mhz"])


def unlocked_frequencies(locks):
    """Start-up frequencies in MHz, as text, whose lock run never locked."""
    if not locks:
        raise modelrun.ModelError("no start-up runs")
    return [name.split("_")[1] for name, figures in sorted(locks.items()) if figures["fail"] != 0]


def lock_cycles(figures):
    """Cycles to a lock that holds, or the run's limit when the loop never locked or lost it."""
    return figures["lock_cycles"] if figures["fail"] == 0 else float(LOCK_LIMIT)


def bandwidth_jobs(corner_temp, lowest, locks):
    """Bandwidth runs at the slowest lock point of each frequency and at the point where its
    start-up locked, which need the start-ups' results first."""
    jobs = []
    for freq in FREQUENCIES:
        mhz = round(freq / 1e6)
        jobs.append((f"bw_{mhz}_lowest", "model_bw_tb", {"freq_hz": freq, "temp_c": corner_temp,
                                                          "vlock": f"{lowest[freq]['vctrl']:.6f}"}))
        lock = locks[f"lock_{mhz}"]
        if lock["fail"] == 0 and np.isfinite(lock["vctrl"]):
            jobs.append((f"bw_{mhz}_startup", "model_bw_tb", {"freq_hz": freq, "temp_c": corner_temp,
                                                               "vlock": f"{lock['vctrl']:.6f}"}))
        else:
            log(f"bandwidth at {mhz} MHz: no run at the start-up's lock point, since the start-up never locked")
    return jobs


def model_figures(quiet, noisy, workdir, corner_temp, lowest):
    """Model runs: every run but the bandwidth's on the noiseless parameters. Once the start-ups
    have locked, noisy() makes the parameter file with the timing noise, which the bandwidth runs use."""
    rundir = workdir / "model_runs"
    rundir.mkdir(exist_ok=True)
    jobs = model_jobs(corner_temp)
    # compiled one top at a time, since two runs of a top would compile into the same image
    for top in sorted({top for _, top, _ in jobs}):
        modelrun.compile_bench(top, rundir)
    with ThreadPoolExecutor(max_workers=blocks.WORKERS) as pool:
        # start-ups first, since the estimate waits for them and the ramps do not
        first = sorted((job for job in jobs if job[1] != "model_bw_tb"), key=lambda job: job[1] != "model_lock_tb")
        futures = {name: pool.submit(run_model, quiet, rundir, (name, top, plusargs)) for name, top, plusargs in first}
        locks = {name: futures[name].result() for name, _, _ in jobs if name.startswith("lock_")}

        # The estimate and the bandwidth runs sit at lock points that a start-up must have reached.
        # Without one they are not run, and their figures stay unprinted, so their rows fail.
        unlocked = unlocked_frequencies(locks)
        jitter = {}
        if unlocked:
            log(f"start-up never locked at {', '.join(unlocked)} MHz: the jitter estimate and the bandwidth "
                "runs are not run, so the jitter, sigma_e and bandwidth rows stay unmeasured")
            jobs = [job for job in jobs if job[1] != "model_bw_tb"]
        else:
            jitter, params = noisy()
            extra = bandwidth_jobs(corner_temp, lowest, locks)
            futures.update({name: pool.submit(run_model, params, rundir, (name, top, plusargs))
                            for name, top, plusargs in jobs + extra if top == "model_bw_tb"})
            jobs += extra
        results = {name: futures[name].result() for name, _, _ in jobs}
    for name, value in jitter.items():
        print(f"{name} = {value:.4g}")

    for freq in FREQUENCIES:
        mhz = round(freq / 1e6)
        lock = results[f"lock_{mhz}"]
        if "stopped" in lock:
            log(f"start-up at {mhz} MHz: counted as never locked, since the model's own check stopped it: "
                f"{lock['stopped']}")
        log(f"start-up at {mhz} MHz: locked {lock['fail'] == 0} after {lock['lock_cycles']:.0f} cycles, band "
            f"{lock['band']:.0f}, vctrl {lock['vctrl']:.4f} V, mean error {lock['error_ps']:+.3f} ps")
        name = "lock_cycles" if mhz == 1200 else f"lock_cycles_{mhz}"
        print(f"{name} = {lock_cycles(lock):.0f}")
    shutil.copy(rundir / "startup_1200.csv", workdir / "startup_1200.csv")

    for name, figures in results.items():
        if name.startswith("ramp_") and "no_lock" in figures:
            log(f"{name}: no ramp figures, {figures['no_lock']}")
        elif name.startswith("ramp_"):
            log(f"{name}: {figures['ramp_lock_drops']:.0f} lock drops, tap 16 within {figures['ramp_tap16_ps']:.2f} "
                f"ps, {figures['ramp_band_changes']:.0f} band changes from {figures['band_start']:.0f} to "
                f"{figures['band_end']:.0f}")
    totals = ramp_totals(results)
    if totals is None:
        log("ramp figures left out, so their rows stay unmeasured")
    else:
        print(f"ramp_lock_drops = {totals[0]}")
        print(f"ramp_tap16_ps = {totals[1]:.4g}")

    if unlocked:
        print_supply(results)
        return
    for name, bw in results.items():
        if name.startswith("bw_"):
            log(f"bandwidth {name}: {bw['bandwidth_mhz']:.2f} MHz at band {bw['band']:.0f}, started at vctrl "
                f"{bw['vlock']:.4f} V, period modulated by {bw['bw_amplitude_ps']:.2f} ps")
    worst = widest(results)
    worst_name = next(name for name, figures in results.items() if figures is worst)
    log(f"widest loop: {worst_name}, band {worst['band']:.0f}, vctrl {worst['vlock']:.4f} V")
    print(f"bandwidth_mhz = {worst['bandwidth_mhz']:.4g}")
    print(f"bw_amplitude_ps = {worst['bw_amplitude_ps']:.4g}")
    print_supply(results)


def print_supply(results):
    supply = results["supply"]
    if "supply_jitter_pp_ps" not in supply:
        raise modelrun.ModelError("the supply run printed no supply_jitter_pp_ps")
    log("supply ripple of 10 mV amplitude at 1.5 GHz, noiseless, tap 16 peak to peak: "
        + ", ".join(f"{name[10:-3]} MHz {value:.2f} ps" for name, value in supply.items()
                    if name.startswith("supply_pp_")))
    print(f"supply_jitter_pp_ps = {supply['supply_jitter_pp_ps']:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, dllmeas.MeasurementError, modelparams.ParamError, modelrun.ModelError,
            FileNotFoundError) as error:
        print(f"# model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
