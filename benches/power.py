#!/usr/bin/env python3
"""Power bench of the whole transistor core in lock at 1.8 GHz (signoff command bench `power`)."""

import math
import os
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import dllmeas  # noqa: E402
import loop  # noqa: E402
from benchcommon import (DETECTOR_REACH, PRESET_LEVELS, SPICEINIT, BenchError, below_loop, env, log,  # noqa: E402
                         reads_late, release_point)

ROOT = Path(__file__).resolve().parent.parent
FREQ = 1.8e9
PERIOD = 1.0 / FREQ
STEP = f"{PERIOD / 200:.3e}"

# Each block of dll_core gets its own supply net. The tap buffers sit inside the line, so the
# line's copy gets a second supply pin for them.
CORE_BLOCKS = {
    "xrx": "receiver",
    "xline": "line",
    "xpd": "detector",
    "xflags": "detector",
    "xbias": "pump",
    "xcp": "pump",
    "xpg": "pump_gate",
    "xwin": "window",
    "xdiv": "divider",
}
BLOCKS = ("receiver", "line", "tap_buffers", "detector", "pump", "pump_gate", "window", "divider")
TAP_BUFFERS = 17
SUPPLY = "vdd"

BAND_CYCLES = 5
# A five-cycle run reads three decisions. The first carried the start from zero volts before the
# runs were warmed up, and the search still reads only the next two.
BAND_SKIP = 1
FIT_STEP = 0.015
# The loop settles with tap 16 a little off the next input edge: +0.36, -0.10 and +0.47 ps at tt, ss
# and ff in this bench's held runs. The held run starts in the middle, because the pump moves tap 16
# by only 0.03 ps a cycle.
LOCK_ERROR = 0.2e-12
CYCLE_LIMIT = 60
# the held run keeps this many cycles however many band runs the release point took
HELD_MIN = 35
ENABLE_CYCLE = 2
# averaging never starts before this cycle, which kept clear of the cold start before the warm-ups
FIRST_AVERAGED = 6
# the comparators and the divider run on clk_div, so the average takes whole divided cycles
DIVIDED = 8
PUMP_NODES = blocks.PUMP_NODES
# the bias cell's own nodes and outputs, which start the held runs beside the pump
BIAS_NODES = ("xbias.pa", "xbias.na", "vp", "vhi", "vlo", "vpf", "vpm", "vps")


class PowerError(BenchError):
    pass


# Netlist with a supply net per block

def logical_lines(text):
    """SPICE lines with their '+' continuations joined, comments and blank lines kept as they are."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines and not lines[-1].startswith("*"):
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def _subckt(lines, name):
    start = [k for k, line in enumerate(lines) if line.split()[:2] == [".subckt", name]]
    stop = [k for k, line in enumerate(lines) if line.split()[:1] == [".ends"]]
    if len(start) != 1:
        raise PowerError(f"found {len(start)} definitions of subckt {name}, one expected")
    stop = [k for k in stop if k > start[0]]
    if not stop:
        raise PowerError(f"subckt {name} has no .ends")
    return start[0], stop[0]


def _swap_pin(fields, old, new, where):
    if fields.count(old) != 1:
        raise PowerError(f"{where}: {fields.count(old)} '{old}' pins, one expected")
    index = fields.index(old)
    return fields[:index] + new + fields[index + 1:]


def split_line(text):
    """Copy of the line subckt as line_split, with the tap buffers on their own pin vdd_tap."""
    lines = logical_lines(text)
    start, stop = _subckt(lines, "line")
    out = []
    buffers = 0
    for k, line in enumerate(lines):
        fields = line.split()
        if k == start:
            line = " ".join(_swap_pin([".subckt", "line_split"] + fields[2:], "vdd", ["vdd", "vdd_tap"],
                                      "line pins"))
        elif start < k < stop and fields and fields[0].lower().startswith("x"):
            if fields[-1] == "tapbuf":
                line = " ".join(_swap_pin(fields, "vdd", ["vdd_tap"], fields[0]))
                buffers += 1
        elif k == stop:
            line = ".ends line_split"
        if start <= k <= stop:
            out.append(line)
    if buffers != TAP_BUFFERS:
        raise PowerError(f"the line holds {buffers} tap buffers, {TAP_BUFFERS} expected")
    return "\n".join(out) + "\n"


def split_core(text):
    """Copy of dll_core as dll_core_split, with one supply pin vdd_BLOCK for every block."""
    lines = logical_lines(text)
    start, stop = _subckt(lines, "dll_core")
    supplies = [f"vdd_{block}" for block in BLOCKS]
    out, seen = [], set()
    for k in range(start, stop + 1):
        line = lines[k]
        fields = line.split()
        if k == start:
            line = " ".join(_swap_pin([".subckt", "dll_core_split"] + fields[2:], "vdd", supplies, "core pins"))
        elif k == stop:
            line = ".ends dll_core_split"
        elif fields and not fields[0].startswith("*") and "vdd" in fields[1:]:
            name = fields[0].lower()
            if name not in CORE_BLOCKS:
                raise PowerError(f"{fields[0]} draws from vdd but belongs to no block of the power bench")
            block = CORE_BLOCKS[name]
            if name == "xline":
                if fields[-1] != "line":
                    raise PowerError(f"xline is a {fields[-1]}, not the line")
                fields = fields[:-1] + ["line_split"]
                line = " ".join(_swap_pin(fields, "vdd", ["vdd_line", "vdd_tap_buffers"], name))
            else:
                line = " ".join(_swap_pin(fields, "vdd", [f"vdd_{block}"], name))
            seen.add(name)
        out.append(line)
    missing = sorted(set(CORE_BLOCKS) - seen)
    if missing:
        raise PowerError(f"dll_core has no {', '.join(missing)}")
    return "\n".join(out) + "\n"


def write_split_core(workdir):
    path = workdir / "core_split.spice"
    text = ["* dll_core and line with a supply net per block, written by benches/power.py from spice/"]
    text.append(split_line((ROOT / "spice" / "line.spice").read_text()))
    text.append(split_core((ROOT / "spice" / "dll_core.spice").read_text()))
    path.write_text("\n".join(text))
    return path


def supply_lines():
    """The core's supply and a 0 V sense source into every block's own net. The bench's drivers run
    from vdd_drv, so they stay out of the total."""
    lines = ["* core supply, one sense source a block", f"{SUPPLY} vdd 0 {{vdd}}"]
    lines += [f"vsense_{block} vdd vdd_{block} 0" for block in BLOCKS]
    return lines + ["vdrv vdd_drv 0 {vdd}"]


def core_lines():
    lines = loop.core_instance()
    tail = "vdd 0 dll_core"
    if not lines[4].endswith(tail):
        raise PowerError(f"the core instance ends in '{lines[4][-20:]}', not '{tail}'")
    lines[4] = lines[4][:-len(tail)] + " ".join(f"vdd_{block}" for block in BLOCKS) + " 0 dll_core_split"
    return lines


# Decks

def core_deck(workdir, name, split, band, cycles, vctrl, preset=0, enable=None, pump_state=None):
    """Whole transistor core at 1.8 GHz. Pump off unless `enable` gives the cycle that turns it on.
    The run starts from its own warm-up with the pump off (loop.warm_up), with vctrl, vn and the
    pump's operating point set. Returns the deck and the warm-up's CPU seconds."""
    deck = workdir / f"{name}.sp"
    body = loop.header_lines(env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), ["div8.spice", "window.spice"])
    body += [f".include {split}", loop.DRVINV] + supply_lines() + loop.clock_source(PERIOD) + core_lines()
    body += loop.driver_lines(band, preset, 0, vdd_net="vdd_drv")
    drivers = ["xdcp1 ncpe ndcp vdd_drv 0 drvinv nf=2", "xdcp2 ndcp cp_en vdd_drv 0 drvinv nf=2"]
    title = f"{name}: whole core at 1.8 GHz, band {band}, vctrl {vctrl:.5f} V, preset {preset}"
    state, seconds = loop.warm_up(workdir / f"{name}_warm.sp", f"warm-up of {title}, pump off",
                                  body + ["vcpe ncpe 0 0"] + drivers
                                  + [f".ic v(xcore.vctrl)={vctrl:.6f} v(xcore.vn)={vctrl:.6f}"],
                                  loop.WARM_CYCLES, PERIOD, STEP)
    if enable is None:
        body += ["vcpe ncpe 0 0"] + drivers
    else:
        t = enable * PERIOD
        body += [f"vcpe ncpe 0 pwl(0 0 {t:.4e} 0 {t + 20e-12:.4e} {{vdd}})"] + drivers
    probes = ["v(xcore.tap0)"] + [f"v(tap{k})" for k in range(1, 17)] + ["v(xcore.vctrl)", "v(xcore.late)",
                                                                       "v(xcore.ck0)", "v(xcore.ck16)"]
    if enable is not None:
        probes += [f"i({SUPPLY})"] + [f"i(vsense_{block})" for block in BLOCKS]
    loop.write_deck(deck, title, body, f"{cycles * PERIOD:.5e}", probes, STEP,
                    loop.warm_lines(state, body, loop.core_start(vctrl, pump_state)))
    return deck, seconds


PUMP_DECK = """* pump state at the start level: bias and pump alone, vctrl held, cp_en high, late low
.include {header}
.include {netlist}
.param mm=0
.option rshunt={shunt:g}
vdd vdd 0 {{vdd}}
vvctrl vctrl 0 {vctrl:.6f}
vlate late 0 0
ven en 0 {{vdd}}
vpre1 pre1 0 0
vpre0 pre0 0 0
xbias vctrl vn vp vhi vlo vpf vpm vps vdd 0 bias
xcp late vdd en pre1 pre0 vpf vpm vps vn vp vctrl vdd 0 cp
.control
op
print {nodes}
quit
.endc
.end
"""


def pump_state(workdir, vctrl):
    """Operating point of the pump and the bias cell at the start level, keyed by node path inside the
    core (xcp.rep, xbias.pa, vp). From zero volts the pump's replica loop and the bias take tens of
    ns to settle, longer than a held run, so the held runs start from these."""
    paths = [f"xcp.{node}" for node in PUMP_NODES] + list(BIAS_NODES)
    nodes = " ".join(f"v({path})" for path in paths)
    # The operating point fails at ff without a shunt on every node, as the model bench's pump sweeps
    # do, so it takes the same shunts, smallest first.
    for shunt in blocks.PUMP_SHUNTS:
        deck = workdir / f"pump_state_r{shunt:.0e}.sp"
        deck.write_text(PUMP_DECK.format(header=env("SIGNOFF_HEADER"), netlist=env("SIGNOFF_NETLIST"),
                                         vctrl=vctrl, nodes=nodes, shunt=shunt))
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True)
        deck.with_suffix(".log").write_text(result.stdout + result.stderr)
        state = {}
        for line in result.stdout.splitlines():
            parts = line.replace("=", " ").split()
            if len(parts) == 2 and parts[0].startswith("v(") and parts[0][2:-1] in paths:
                state[parts[0][2:-1]] = float(parts[1])
        if result.returncode == 0 and len(state) == len(paths):
            return state
    raise PowerError(f"pump operating point failed with every shunt: found {sorted(state)}")


# Measurements

def wave(columns, name):
    if name not in columns:
        raise PowerError(f"the waveform has no {name}")
    return columns[name]


def band_reading(t, v, vdd):
    """Tap-16 delay, mean vctrl over the second half, whether the delay is whole (loop.band_delay)
    and the detector's decisions of a band run. The decisions are read only within the detector's
    reach, as in the loop bench."""
    delay, whole = loop.band_delay(t, v, vdd, 0, PERIOD)
    level = float(np.mean(wave(v, "v(xcore.vctrl)")[t > t[-1] / 2]))
    decisions = cycle_decisions(t, v, vdd, PERIOD)[2] if abs(delay - PERIOD) < DETECTOR_REACH * PERIOD else []
    return delay, level, whole, decisions


def open_loop(workdir, name, split, band, vctrl, preset):
    """band_reading of one short run with the pump off."""
    deck, seconds = core_deck(workdir, name, split, band, BAND_CYCLES, vctrl, preset)
    seconds += loop.run_deck(deck)
    t, v = dllmeas.read_wrdata(deck.with_suffix(".txt"))
    vdd = float(env("SIGNOFF_VDD"))
    delay, level, whole, decisions = band_reading(t, v, vdd)
    if whole:
        node = delay - loop.buffer_skew(t, v, vdd, skip=0)
        reading = f"D {delay * 1e12:.2f} ps, at the nodes {node * 1e12:.2f} ps"
    else:
        reading = f"D over {delay * 1e12:.2f} ps (the run ended before its edges reached tap 16)"
    log(f"{name}: band {band}, vctrl {level:.5f} V, {reading}, decisions {''.join(map(str, decisions))}, "
        f"{seconds:.1f} s")
    return delay, level, whole, decisions


def start_level(delay, level, delay_up, level_up, target):
    """vctrl where the line delay equals `target`, from the delay at `level` and the local
    Kd = -dD/dvctrl of two runs at one band."""
    if level_up == level:
        raise PowerError("the two levels of the Kd runs are equal")
    kd = -(delay_up - delay) / (level_up - level)
    if not kd > 0:
        raise PowerError(f"Kd {kd:.3e} s/V is not positive, so vctrl does not speed the line")
    return level + (delay - target) / kd, kd


def cycle_decisions(t, v, vdd, period):
    """Per-cycle tap-16 error, the time at which each decision is read, and the decision (1 late)."""
    rises0 = dllmeas.crossings(t, wave(v, "v(xcore.tap0)"), vdd / 2, "rise")
    rises16 = dllmeas.crossings(t, wave(v, "v(tap16)"), vdd / 2, "rise")
    rises0, rises16 = rises0[rises0 > 2 * period], rises16[rises16 > 2 * period]
    error = dllmeas.phase_error(rises0, rises16, period)
    paired = rises16[(rises16 > rises0[0] - period / 2) & (rises16 < rises0[-1] + period / 2)]
    at = paired + period / 2
    keep = at < t[-1]
    late = (np.interp(at[keep], t, wave(v, "v(xcore.late)")) > vdd / 2).astype(int)
    return error[keep], at[keep], late


def lock_window(at, late, origin, period, first, last):
    """Input cycles [start, stop) to average, from the first change of decision on (the loop has
    reached its lock point) and never before cycle `first`, as many whole divided cycles as end by
    cycle `last`. Cycle k runs from origin + k * period. Returns start, stop and whether both
    decisions are read inside the window."""
    at = np.asarray(at, dtype=float)
    late = np.asarray(late)
    if at.size != late.size or at.size == 0:
        raise PowerError(f"{at.size} decision times for {late.size} decisions")
    if not np.all((late == 0) | (late == 1)):
        raise PowerError("a decision is not 0 or 1")
    changes = np.nonzero(late[1:] != late[:-1])[0] + 1
    if changes.size == 0:
        return first, first, False
    start = max(first, math.ceil((at[changes[0]] - origin) / period - 1e-9))
    stop = start + max(0, last - start) // DIVIDED * DIVIDED
    inside = (at >= origin + start * period) & (at < origin + stop * period)
    return start, stop, bool(inside.any() and late[inside].min() == 0 and late[inside].max() == 1)


def cycle_average(time, values, start, period, cycles):
    """Mean of a waveform over `cycles` whole periods from `start`, by the trapezoid rule on the
    simulator's own time points."""
    if isinstance(cycles, bool) or not float(cycles).is_integer() or cycles < 1:
        raise PowerError(f"average over {cycles} cycles: a whole number of at least one is needed")
    if not (np.isfinite(period) and period > 0):
        raise PowerError(f"period {period} is not positive")
    try:
        t = np.asarray(time, dtype=float)
        y = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise PowerError("a waveform holds a value that is not a number") from None
    if t.ndim != 1 or t.shape != y.shape or t.size < 2:
        raise PowerError(f"time has shape {t.shape} and values {y.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise PowerError("a waveform holds a NaN or infinite value")
    if np.any(np.diff(t) <= 0):
        raise PowerError("time does not increase at every sample")
    stop = start + int(cycles) * period
    if start < t[0] or stop > t[-1]:
        raise PowerError(f"cycles from {start:.4e} to {stop:.4e} s lie outside the record "
                         f"{t[0]:.4e} to {t[-1]:.4e} s")
    inner = (t > start) & (t < stop)
    grid = np.concatenate([[start], t[inner], [stop]])
    wave = np.concatenate([[np.interp(start, t, y)], y[inner], [np.interp(stop, t, y)]])
    return float(np.sum((wave[1:] + wave[:-1]) * np.diff(grid)) / 2 / (stop - start))


def block_powers(time, waves, vdd, start, period, cycles):
    """Power of the core and of each block, in W, averaged over whole cycles.

    The core's supply delivers current out of its + pin, which ngspice reads as negative. Every sense
    source is placed with its + pin on the supply side, so a block's current reads positive.
    """
    names = [f"i({SUPPLY})"] + [f"i(vsense_{block})" for block in BLOCKS]
    missing = [name for name in names if name not in waves]
    if missing:
        raise PowerError(f"the waveform has no {', '.join(missing)}")
    total = -vdd * cycle_average(time, waves[f"i({SUPPLY})"], start, period, cycles)
    powers = {block: vdd * cycle_average(time, waves[f"i(vsense_{block})"], start, period, cycles)
              for block in BLOCKS}
    if not total > 0:
        raise PowerError(f"the core supply delivers {total:.3e} W; its current has the wrong sign")
    low = [block for block, power in powers.items() if power < -1e-3 * total]
    if low:
        raise PowerError(f"{', '.join(low)} return power to the supply, so a sense source is reversed")
    gap = total - sum(powers.values())
    if abs(gap) > 1e-3 * total:
        raise PowerError(f"the blocks add up to {gap:+.3e} W off the total, so a supply path is not sensed")
    return total, powers


# Bench

def main():
    below_loop()
    vdd = float(env("SIGNOFF_VDD"))
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    workdir = Path(env("SIGNOFF_DIR"))
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT.format(pdk=env("PDK_ROOT")))
    split = write_split_core(workdir)
    cpu = {}

    # band runs: where the sequencer's start-up releases vctrl
    mark = _child_cpu()
    levels = loop.ladder(workdir, header, netlist)
    log("ladder: " + ", ".join(f"{name} {value:.4f} V" for name, value in levels.items()))
    found = {}
    presets = dict(PRESET_LEVELS)
    with ThreadPoolExecutor(2) as pool:
        def measure(points):
            jobs = {point: pool.submit(open_loop, workdir, f"band_{point[0]}_{point[1]}", split, point[1],
                                       levels[point[0]], presets[point[0]])
                    for point in points}
            found.update({point: job.result() for point, job in jobs.items()})
            return {point: (found[point][0] - PERIOD,
                            reads_late(found[point][0] - PERIOD, found[point][3], PERIOD, BAND_SKIP))
                    for point in points}

        release = release_point(measure, PERIOD)
    runs = len(found)

    # Kd at the release band, from the release level and a free run above it
    band, level_v = release.band, levels[release.level]
    delay_mid, level_mid, whole_mid, _ = found[(release.level, band)]
    delay_up, level_up, whole_up, _ = open_loop(workdir, f"kd{band}_up", split, band, level_v + FIT_STEP, 0)
    runs += 1
    if not (whole_mid and whole_up):
        raise PowerError(f"a Kd run at band {band} ended before its edges reached tap 16")
    start_v, kd = start_level(delay_mid, level_mid, delay_up, level_up, PERIOD + LOCK_ERROR)
    # the free Kd run shows how far vctrl moves on its own after the start, so the held run's
    # initial condition is lowered by the same
    kick = level_up - (level_v + FIT_STEP)
    cpu["band"] = _child_cpu() - mark
    log(f"release: preset {release.preset} ({release.level} {level_v:.4f} V), band {band}, tap-16 error "
        f"{release.errors[(release.level, band)] * 1e12:+.2f} ps, {runs - 1} band runs")
    log(f"start: band {band}, Kd {kd * 1e9:.3f} ps/mV, vctrl {start_v:.5f} V, "
        f"start kick {kick * 1e3:+.2f} mV")

    # held run: pump enabled, supply currents averaged over whole cycles in lock
    mark = _child_cpu()
    held_cycles = max(HELD_MIN, CYCLE_LIMIT - runs * BAND_CYCLES)
    state = pump_state(workdir, start_v)
    deck, _ = core_deck(workdir, "held", split, band, held_cycles, start_v - kick, 0, ENABLE_CYCLE, state)
    loop.run_deck(deck)
    cpu["held"] = _child_cpu() - mark
    t, v = dllmeas.read_wrdata(deck.with_suffix(".txt"))
    error, at, late = cycle_decisions(t, v, vdd, PERIOD)
    enabled = at > (ENABLE_CYCLE + 1) * PERIOD
    origin = loop.CLOCK_DELAY
    stop = int(np.floor((t[-1] - origin) / PERIOD + 1e-9))
    first, stop, both = lock_window(at[enabled], late[enabled], origin, PERIOD, FIRST_AVERAGED, stop)
    averaged = stop - first
    inside = (at >= origin + first * PERIOD) & (at < origin + stop * PERIOD)
    within = bool(inside.any() and np.all(np.abs(error[inside]) < 10e-12))
    locked = int(both and within and averaged >= DIVIDED)
    log(f"held run: decisions {''.join(map(str, late[enabled]))}, averaged from cycle {first} to {stop}")

    print(f"band = {band}")
    print(f"release_band = {band}")
    print(f"release_level = {release.preset}")
    print(f"release_vctrl_v = {level_v:.5f}")
    print(f"release_error_ps = {release.errors[(release.level, band)] * 1e12:.3f}")
    print(f"band_runs = {runs - 1}")
    print(f"vctrl_start_v = {start_v:.5f}")
    print(f"kd_ps_per_mv = {kd * 1e9:.4f}")
    print(f"transistor_cycles = {(runs + 1) * loop.WARM_CYCLES + runs * BAND_CYCLES + held_cycles}")
    print(f"cycles_averaged = {max(averaged, 0)}")
    print(f"both_decisions = {int(both)}")
    print(f"locked = {locked}")
    if inside.any():
        print(f"phase_error_mean_ps = {np.mean(error[inside]) * 1e12:.3f}")
    if averaged >= 1:
        total, powers = block_powers(t, v, vdd, origin + first * PERIOD, PERIOD, averaged)
        print(f"power_mw = {total * 1e3:.4f}")
        for block, power in powers.items():
            print(f"power_{block}_mw = {power * 1e3:.4f}")
        for block, power in sorted(powers.items(), key=lambda item: -item[1]):
            log(f"{block}: {power * 1e6:.1f} uW, {power / total * 100:.1f} %")
    for name, seconds in cpu.items():
        print(f"{name}_cpu_s = {seconds:.1f}")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(u.ru_utime + u.ru_stime for u in usage):.1f}")
    if not locked:
        raise PowerError("the loop was not in lock over the averaged cycles")


def _child_cpu():
    usage = os.times()
    return usage.children_user + usage.children_system


if __name__ == "__main__":
    try:
        main()
    except (BenchError, dllmeas.MeasurementError, FileNotFoundError) as error:
        print(f"power bench failed: {error}", file=sys.stderr)
        sys.exit(1)
