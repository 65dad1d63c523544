#!/usr/bin/env python3
"""Closed-loop bench of the DLL at one corner and 1.5 GHz (signoff command bench `loop`)."""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import dllmeas  # noqa: E402
import modelparams  # noqa: E402
import modelrun  # noqa: E402
from benchcommon import (DETECTOR_REACH, PRESET_LEVELS, BenchError, band_lines, env, log, reads_late, release_point,  # noqa: E402
                         signoff_run, workers)

ROOT = Path(__file__).resolve().parent.parent
FREQ = 1.5e9
PERIOD = 1.0 / FREQ
# simulators at once over all the bench's pools; CI runs the three corners side by side
WORKERS = workers("LOOP_WORKERS", 3)

# the pause bench's lock point at the middle preset
BAND_CODES = (192, 320)
BAND_OFFSET = 2
FIT_OFFSETS = (-0.015, 0.0, 0.015)
BAND_CYCLES = 8
FIT_CYCLES = 8
# From the release level the pump raises vctrl by up to a band step over Kd, 4 to 13 mV, and the
# limit cycle reaches a little below the level.
RELEASE_FIT_OFFSETS = (-0.0075, 0.0, 0.015)
RELEASE_CYCLE = 60
SETTLE_WINDOW = 64
# after the expected slew, to reach the limit cycle
SETTLE_SPARE = 24
SETTLE_MAX_CYCLES = 600
PUMP_NODES = blocks.PUMP_NODES
HELD_CYCLES = 32
HELD_WINDOW = 32
ENABLE_CYCLE = 3
# Two held runs at most: the second starts 1 ps over Kd closer to the lock point, which was
# enough at ss, and a third would cost another whole held and step run.
HELD_ATTEMPTS = 2
HELD_STEP = 1.0e-12
SWAP_STAGES = [("pd", "cp", "obs"), ("cp", "obs")]
STEP = f"{PERIOD / 200:.3e}"

# period step: the smallest step the comparison allows, since its recovery costs a transistor cycle
# for every pump step of about 0.04 ps
PERIOD_STEP = 1.0e-12
# The held figures come from the cycles before the step, so one transistor run serves both. At tt
# and ff the loop starts 0.6 to 0.8 ps short of its limit cycle and reaches it, six cycles
# long, near cycle 20, which leaves two whole limit cycles before the step.
STEP_CYCLE = HELD_CYCLES
STEP_MARGIN = 1.4
# after the reversal, the rest of one limit cycle: at ff its late half lasts five cycles, and the
# recovery there runs about 15 % slower than the expected step
STEP_TAIL = 10
STEP_MAX_CYCLES = 90
SLOPE_SKIP = 3
RELEASE_PUMP_OFFSETS = (-0.0075, 0.0, 0.0075, 0.015, 0.0225)
DETECTOR_ROUNDS = 12
MODEL_STEP_CYCLE = 200
MODEL_ALIGN = 24
MODEL_AFTER = 400
LINE_POINTS = 7


# Deck pieces

def driver_lines(band, pre, cp_en, vdd_net="vdd"):
    """Logic outputs into the core through inverter pairs, as the logic's drivers would."""
    c, f = band_lines(band)
    lines = ["* logic outputs through real drivers",
             f"vlhi lhi 0 {{vdd}}", "vllo llo 0 0"]
    names = [(f"c[{j}]", c[j], 4) for j in range(31)] + [(f"f[{i}]", f[i], 2) for i in range(15)]
    names += [("pre1", (pre >> 1) & 1, 2), ("pre0", pre & 1, 2)]
    for net, value, fins in names:
        src = "lhi" if value else "llo"
        tag = net.replace("[", "_").replace("]", "")
        lines.append(f"xd1_{tag} {src} nd_{tag} {vdd_net} 0 drvinv nf=2")
        lines.append(f"xd2_{tag} nd_{tag} {net} {vdd_net} 0 drvinv nf={fins}")
    return lines


DRVINV = """.subckt drvinv a y vdd vss nf=2
Nn y a vss vss nmos_rvt nfin=nf
Np y a vdd vdd pmos_rvt nfin=nf
.ends drvinv
"""


def header_lines(header, netlist, extra):
    lines = [f".include {header}", f".include {netlist}", ".param mm=0"]
    lines += [f".include {ROOT / 'spice' / name}" for name in extra]
    return lines


CLOCK_HIGH, CLOCK_LOW = 0.45, 0.25
CLOCK_EDGE = 25e-12
CLOCK_DELAY = 20e-12


def clock_source(period):
    """Forwarded clock: 50 ohm sources, 25 ps edges, 0.35 V common mode, 200 mV per side."""
    high, low = CLOCK_HIGH, CLOCK_LOW
    width = period / 2 - CLOCK_EDGE
    return [f"vckp sp 0 pulse({low} {high} 20p 25p 25p {width} {period})",
            f"vckn sn 0 pulse({high} {low} 20p 25p 25p {width} {period})",
            "rckp sp ckin_p 50", "rckn sn ckin_n 50"]


def stepped_edges(period, step, step_cycle, cycles):
    """Start times of the rising edges: period T up to edge `step_cycle`, T + step from there on."""
    if not 0 < step_cycle < cycles:
        raise BenchError(f"step cycle {step_cycle} lies outside 1..{cycles - 1}")
    lengths = np.where(np.arange(cycles) < step_cycle, period, period + step)
    return CLOCK_DELAY + np.concatenate([[0.0], np.cumsum(lengths)[:-1]]), lengths


def stepped_clock(period, step, step_cycle, cycles):
    """The forwarded clock of clock_source() as two PWL sources, since a pulse source cannot change
    its period. Each half period keeps the 25 ps edges and the same 50 ohm sources."""
    starts, lengths = stepped_edges(period, step, step_cycle, cycles)
    points = [(0.0, 0)]
    for start, length in zip(starts, lengths):
        fall = start + length / 2
        points += [(start, 0), (start + CLOCK_EDGE, 1), (fall, 1), (fall + CLOCK_EDGE, 0)]
    lines = []
    for name, node, levels in (("vckp", "sp", (CLOCK_LOW, CLOCK_HIGH)), ("vckn", "sn", (CLOCK_HIGH, CLOCK_LOW))):
        lines.append(f"{name} {node} 0 pwl(")
        lines += [f"+ {t:.6e} {levels[state]}" for t, state in points]
        lines.append("+ )")
    return lines + ["rckp sp ckin_p 50", "rckn sn ckin_n 50"]


def core_instance():
    c = " ".join(f"c[{j}]" for j in range(30, -1, -1))
    f = " ".join(f"f[{i}]" for i in range(14, -1, -1))
    taps = " ".join(f"tap{k}" for k in range(1, 17))
    loads = [f"cl{k} tap{k} 0 2f" for k in range(1, 17)]
    return ["* whole core, every tap loaded by a 2 fF sampler",
            f"xcore ckin_p ckin_n {taps}", f"+ {c}", f"+ {f}",
            "+ pre1 pre0 cp_en late_seen early_seen guard cmp_hi cmp_lo clk_div vdd 0 dll_core"] + loads


def write_deck(path, title, body, stop, probes, step, start=None):
    """A transient deck that writes `probes`. Without `start` it runs from zero volts under uic, and
    with it (the .ic lines of warm_lines) from an operating point held at those voltages."""
    lines = [f"* {title}"] + body + list(start or []) + [
        ".option method=trap",
        f".tran {step} {stop}" + (" uic" if start is None else ""),
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {path.with_suffix('.txt').name} " + " ".join(probes),
        "quit",
        ".endc",
        ".end"]
    path.write_text("\n".join(lines) + "\n")


def ngspice(deck):
    """Run ngspice on a deck in its folder; returns the exit code, the log and the run's own CPU
    seconds."""
    log_path = deck.with_suffix(".log")
    with open(log_path, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=output,
                                   stderr=subprocess.STDOUT)
    # wait4 rather than wait, for the CPU time of this run alone while others run beside it
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, log_path.read_text(), usage.ru_utime + usage.ru_stime


def run_deck(path):
    """Run a deck that writes waveforms; returns its CPU seconds."""
    returncode, log_text, seconds = ngspice(path)
    bad = [line for line in log_text.splitlines()
           if line.lower().startswith(("error", "fatal")) or "timestep too small" in line
           or "simulation(s) aborted" in line]
    if returncode != 0 or bad or not path.with_suffix(".txt").is_file():
        raise BenchError(f"{path.name} failed: " + "; ".join(bad[:3] or [f"exit {returncode}"]))
    return seconds


def _child_cpu():
    usage = os.times()
    total = usage.children_user + usage.children_system
    return total


# Warm starts

# Under uic every node starts at zero volts and the OSDI models do not start from charges that
# belong to the initial voltages. With the cascoded comparators vctrl then moves by +2.6 to +5.6 mV
# in the first nanosecond through the wide pairs' gates, as their tails and drains come up from zero.
# Every whole-core run therefore starts where a short warm-up of its own deck, at the same band and
# level, ended. An operating point holds the nodes there until the run starts, with vctrl, vn and the
# pump set to the run's own values, so the window, the ladder and the divider start running.
WARM_CYCLES = 3
# the warm-up saves only its last point
WARM_SAVED = 2e-12


def warm_up(path, title, body, cycles, period, step):
    """Run `body` from zero volts under uic for whole input periods; returns the node voltages at
    its end (final_state) and the run's CPU seconds."""
    stop = cycles * period
    lines = [f"* {title}"] + body + [
        ".option method=trap",
        f".tran {step} {stop:.6e} {stop - WARM_SAVED:.6e} {step} uic",
        ".control",
        "run",
        "set filetype=ascii",
        f"write {path.with_suffix('.raw').name}",
        "quit",
        ".endc",
        ".end"]
    path.write_text("\n".join(lines) + "\n")
    returncode, log_text, seconds = ngspice(path)
    bad = [line for line in log_text.splitlines()
           if line.lower().startswith(("error", "fatal")) or "timestep too small" in line
           or "simulation(s) aborted" in line]
    if returncode != 0 or bad:
        raise BenchError(f"{path.name} failed: " + "; ".join(bad[:3] or [f"exit {returncode}"]))
    return final_state(path.with_suffix(".raw"), stop), seconds


def final_state(path, stop):
    """Node voltages at the last point of an ASCII raw file, by node name, leaving out the models'
    own inner nodes (n1#di). The last point must lie at `stop`."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"the warm-up wrote no {path.name}")
    lines = path.read_text().splitlines()
    try:
        head = lines.index("Variables:")
        tail = next(k for k, line in enumerate(lines) if line.startswith("Values:"))
    except (ValueError, StopIteration):
        raise BenchError(f"{path.name} is not an ASCII raw file") from None
    names = []
    for line in lines[head + 1:tail]:
        fields = line.split()
        if len(fields) != 3 or fields[0] != str(len(names)):
            raise BenchError(f"{path.name}: garbled variable line '{line.strip()}'")
        names.append((fields[1], fields[2]))
    values = []
    for line in lines[tail + 1:]:
        fields = line.split()
        if fields:
            try:
                values.append(float(fields[-1]))
            except ValueError:
                raise BenchError(f"{path.name}: '{line.strip()}' is not a number") from None
    if not names or names[0][0] != "time" or not values or len(values) % len(names):
        raise BenchError(f"{path.name}: {len(values)} values for {len(names)} variables")
    last = dict(zip([name for name, _ in names], values[-len(names):]))
    if abs(last["time"] - stop) > 1e-15 + 1e-6 * stop:
        raise BenchError(f"{path.name} ends at {last['time']:.6e} s, not at {stop:.6e} s")
    return {name[2:-1]: value for (name, kind), value in zip(names, values[-len(names):])
            if kind == "voltage" and name.startswith("v(") and "#" not in name}


def source_nodes(body):
    """Nodes of the deck's own voltage sources, outside its subcircuits, but ground."""
    nodes, inside = set(), False
    for line in "\n".join(body).splitlines():
        fields = line.split()
        if not fields:
            continue
        word = fields[0].lower()
        if word == ".subckt":
            inside = True
        elif word == ".ends":
            inside = False
        elif not inside and word.startswith("v") and len(fields) >= 3:
            nodes.update(fields[1:3])
    return nodes - {"0"}


def warm_lines(state, body, fixed):
    """.ic lines for every node of `state` but those of the deck's sources, with the nodes of `fixed`
    set to their own values."""
    missing = [node for node in fixed if node not in state]
    if missing:
        raise BenchError(f"the warm-up has no node {', '.join(missing[:3])}")
    driven = source_nodes(body)
    values = {**state, **fixed}
    return [f".ic v({node})={value:.6f}" for node, value in values.items() if node not in driven]


def core_start(vctrl, pump_state=None, prefix="xcore."):
    """The nodes a whole-core run sets itself at its start: vctrl, vn and the pump's operating point."""
    fixed = {f"{prefix}vctrl": vctrl, f"{prefix}vn": vctrl}
    fixed.update({f"{prefix}{path}": value for path, value in (pump_state or {}).items()})
    return fixed


# Runs

def open_loop(workdir, name, band, vctrl, cycles, header, netlist, pre=0, warm=False):
    """Whole core, pump off, vctrl started at a level (and held there by a preset, if one is given).
    With `warm` the run starts from its own warm-up (warm_up)."""
    deck = workdir / f"{name}.sp"
    body = header_lines(header, netlist, ["line.spice", "div8.spice", "window.spice", "dll_core.spice"])
    body += [DRVINV, "vdd vdd 0 {vdd}"] + clock_source(PERIOD) + core_instance()
    body += driver_lines(band, pre, 0) + ["xdcp llo ndcp vdd 0 drvinv nf=2", "xdcp2 ndcp cp_en vdd 0 drvinv nf=2"]
    title = f"open loop {name}: band {band}, vctrl {vctrl}, preset {pre}"
    start, seconds = None, 0.0
    if warm:
        state, seconds = warm_up(workdir / f"{name}_warm.sp", f"warm-up of {title}",
                                 body + [f".ic v(xcore.vctrl)={vctrl} v(xcore.vn)={vctrl}"], WARM_CYCLES, PERIOD,
                                 STEP)
        start = warm_lines(state, body, core_start(vctrl))
    elif vctrl is not None:
        body.append(f".ic v(xcore.vctrl)={vctrl} v(xcore.vn)={vctrl}")
    probes = ["v(xcore.tap0)", "v(xcore.ck0)", "v(xcore.ck16)", "v(xcore.vctrl)", "v(xcore.late)"]
    probes += [f"v(tap{k})" for k in range(1, 17)]
    write_deck(deck, title, body, f"{cycles * PERIOD:.4e}", probes, STEP, start)
    seconds += run_deck(deck)
    return deck.with_suffix(".txt"), seconds


def ladder(workdir, header, netlist):
    """Ladder levels of the bias cell at this corner (operating point)."""
    deck = workdir / "ladder.sp"
    body = header_lines(header, netlist, [])
    body += ["vdd vdd 0 {vdd}", "vctrl vctrl 0 'vdd/2'", "xbias vctrl vn vp vhi vlo vpf vpm vps vdd 0 bias",
             ".control", "op", "print v(vhi) v(vlo) v(vpf) v(vpm) v(vps)", "quit", ".endc", ".end"]
    deck.write_text("* ladder levels\n" + "\n".join(body) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True)
    deck.with_suffix(".log").write_text(result.stdout + result.stderr)
    levels = {}
    for line in result.stdout.splitlines():
        parts = line.replace("=", " ").split()
        if len(parts) == 2 and parts[0].startswith("v(") and parts[0][2:-1] in ("vhi", "vlo", "vpf", "vpm", "vps"):
            levels[parts[0][2:-1]] = float(parts[1])
    if result.returncode != 0 or len(levels) != 5:
        raise BenchError(f"ladder run failed: found {sorted(levels)}")
    return levels


def band_run(workdir, point, ladder_levels, header, netlist):
    """Whole core, pump off, vctrl held at a preset level: the tap-16 error, the node error at the
    detector's inputs, the detector's own decisions and whether the sequencer reads the run late."""
    level, band = point
    wave, seconds = open_loop(workdir, f"band_{level}_{band}", band, ladder_levels[level], BAND_CYCLES, header,
                              netlist, dict(PRESET_LEVELS)[level], warm=True)
    t, v = dllmeas.read_wrdata(wave)
    vdd = float(env("SIGNOFF_VDD"))
    delay, whole = band_delay(t, v, vdd, 2)
    tap_error = delay - PERIOD
    decisions = []
    if abs(tap_error) < DETECTOR_REACH * PERIOD:
        decisions = list(cycle_series(wave, "v(xcore.tap0)", "v(xcore.late)", "v(xcore.vctrl)", vdd)[2])
    node_error = tap_error - buffer_skew(t, v, vdd) if whole else float("nan")
    return {"tap_error": tap_error, "node_error": node_error, "decisions": decisions,
            "late": reads_late(tap_error, decisions, PERIOD), "wave": wave, "cpu_s": seconds}


def buffer_skew(t, v, vdd, skip=2):
    """Delay of tap buffer 16 less that of tap buffer 0, each the median from a node's rising edge
    to its tap's next one."""
    delays = []
    for node, tap in (("v(xcore.ck0)", "v(xcore.tap0)"), ("v(xcore.ck16)", "v(tap16)")):
        nodes = settled(dllmeas.crossings(t, v[node], vdd / 2, "rise"))
        taps = dllmeas.crossings(t, v[tap], vdd / 2, "rise")
        steps = [taps[taps > edge][0] - edge for edge in nodes[skip:] if np.any(taps > edge)]
        if not steps:
            raise BenchError(f"{tap} has no edge after {node}'s")
        delays.append(float(np.median(steps)))
    return delays[1] - delays[0]


def settled(edges, period=PERIOD):
    """Edges after the first two periods; the runs start from zero volts on every node (uic)."""
    return edges[edges > 2 * period]


TAPS = ["v(xcore.tap0)"] + [f"v(tap{k})" for k in range(1, 17)]


def tap_steps(t, v, vdd, skip, period=PERIOD):
    """Rising edges after the first two periods at taps 0 to 16, and the tap-to-tap steps from tap 0
    on, as far as the edges got: each settled edge pairs with the next edge at the tap ahead."""
    missing = [name for name in TAPS if name not in v]
    if missing:
        raise BenchError(f"the waveform has no {', '.join(missing)}")
    edges = [settled(dllmeas.crossings(t, v[name], vdd / 2, "rise"), period) for name in TAPS]
    stages = []
    for before, after in zip(edges, edges[1:]):
        steps = []
        for edge in before[skip:]:
            later = after[after > edge]
            if later.size:
                steps.append(later[0] - edge)
        if not steps:
            break
        stages.append(steps)
    return edges, stages


def chained_delay(t, v, vdd, skip, period=PERIOD):
    """Tap-16 delay from the tap-to-tap steps, each far under half a period, so any D pairs without doubt."""
    _, stages = tap_steps(t, v, vdd, skip, period)
    if len(stages) < 16:
        raise BenchError("a tap has no edge after its neighbour's; the line did not run")
    return _median_sum(stages)


def _median_sum(stages):
    total = 0.0
    for steps in stages:
        total += float(np.median(steps))
    return total


def band_delay(t, v, vdd, skip, period=PERIOD):
    """Tap-16 delay of a band run, and whether it is whole.

    On a slow band the run can end before the edges reach tap 16. The shortest step of every stage
    they did reach is then summed, which D cannot be under, since an edge lost on the way only
    lengthens a step. That floor stands for D only beyond the detector's reach, where the sequencer
    reads the error's sign alone.
    """
    edges, stages = tap_steps(t, v, vdd, skip, period)
    if len(stages) == 16:
        return _median_sum(stages), True
    reached = len(stages)
    beyond = [k for k in range(reached + 1, 17) if edges[k].size]
    if beyond:
        raise BenchError(f"tap {reached + 1} has no edge after tap {reached}'s but tap {beyond[-1]} has edges, "
                         "so the line did not run")
    floor = sum(min(steps) for steps in stages)
    if floor - period < DETECTOR_REACH * period:
        raise BenchError(f"the edges reached tap {reached} only, and D of at least {floor * 1e12:.1f} ps "
                         "lies within the detector's reach")
    return floor, False


def delays(wave, skip):
    t, v = dllmeas.read_wrdata(wave)
    vdd = float(env("SIGNOFF_VDD"))
    r0 = settled(dllmeas.crossings(t, v["v(xcore.tap0)"], vdd / 2, "rise"))
    r16 = settled(dllmeas.crossings(t, v["v(tap16)"], vdd / 2, "rise"))
    c0 = settled(dllmeas.crossings(t, v["v(xcore.ck0)"], vdd / 2, "rise"))
    c16 = settled(dllmeas.crossings(t, v["v(xcore.ck16)"], vdd / 2, "rise"))
    err = dllmeas.phase_error(r0, r16, PERIOD)
    cerr = dllmeas.phase_error(c0, c16, PERIOD)
    if err.size <= skip or cerr.size <= skip:
        raise BenchError(f"{wave.name}: only {err.size} tap-16 edges, {skip} to skip")
    vctrl = float(np.mean(v["v(xcore.vctrl)"][t > t[-1] / 2]))
    return float(np.mean(err[skip:])), float(np.mean(cerr[skip:])), vctrl


def settle_deck(workdir, band, fit, edge_k, header, netlist, cycles, release, behavioural=(), name="settle",
                vmid=0.55, preset=2, pump_state=None):
    """Behavioural receiver and line from the fit; detector, pump, bias, window, divider, flags and the
    tap buffers that they need are transistors, except the blocks named in `behavioural` (pd, cp, obs),
    which the swap runs replace by stand-ins."""
    deck = workdir / f"{name}.sp"
    p = fit.convert().coef
    dexpr = "+".join(f"({c:.6e})*pwr(x,{k})" for k, c in enumerate(p))
    body = header_lines(header, netlist, ["div8.spice", "window.spice"])
    body += [DRVINV, "vdd vdd 0 {vdd}", f".param tper={PERIOD:.6e} kedge={edge_k:.4f} t0=50p",
             "* behavioural receiver and line: ck_k = ck0 delayed by k/16 of D(vctrl), fitted at this corner",
             f".func dline(x) {{{dexpr}}}"]
    for k in (0, 4, 12, 16):
        shift = f"{k}/16*dline(v(vctrl))" if k else "0"
        body.append(f"bck{k} ck{k} 0 v='vdd/2*(1+tanh(kedge*sin(2*pi*(time-t0-{shift})/tper)))'")
    body += ["* tap buffers on the nodes that the detector, divider and flags use",
             "xtb0 ck0 tap0 vdd 0 tapbuf", "xtb16 ck16 tap16 vdd 0 tapbuf", "cl16 tap16 0 2f"]
    if "obs" in behavioural:
        body += ["ctap0 tap0 0 2f"]
    else:
        body += ["xtb4 ck4 tap4 vdd 0 tapbuf", "xtb12 ck12 tap12 vdd 0 tapbuf",
                 "cl4 tap4 0 1.5f", "cl12 tap12 0 1.5f", "ctap0 tap0 0 '1.3f*cscale'",
                 "xwin clk_div vctrl vhi vlo cmp_hi cmp_lo vdd 0 window",
                 "xdiv tap0 clk_div vdd 0 div8",
                 "xflags late tap0 tap4 tap12 clk_div late_seen early_seen guard vdd 0 flags"]
    if "pd" in behavioural:
        body += STANDIN_PD
    else:
        body += ["xpd ck0 ck16 late vdd 0 pd"]
    if "cp" in behavioural:
        body += [f".param vmid_standin={vmid:.5f}"] + STANDIN_CP
    else:
        # the stand-in line has no tap8, so there is no pump gate and run is tied high
        body += ["xbias vctrl vn vp vhi vlo vpf vpm vps vdd 0 bias",
                 "xcp late vdd cp_en pre1 pre0 vpf vpm vps vn vp vctrl vdd 0 cp",
                 f".ic v(vctrl)={vmid:.5f} v(vn)={vmid:.5f}"]
        body += [f".ic v({path})={value:.6f}" for path, value in (pump_state or {}).items()]
    body += release_lines(release, preset)
    probes = ["v(tap0)", "v(tap16)", "v(vctrl)", "v(late)"]
    write_deck(deck, f"{name}: behavioural line at band {band}, preset {preset}, released at cycle {release}",
               body, f"{cycles * PERIOD:.4e}", probes, STEP)
    return deck


# Stand-ins for the swap runs only; never part of the IP.
STANDIN_PD = [
    "* stand-in detector: late when ck16 is still low at ck0's rising edge",
    "apdin [ck0 ck16] [dck0 dck16] pdadc",
    ".model pdadc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-13 fall_delay=1e-13)",
    "apdff dck16 dck0 pdnul pdnul pdq pdqb pdff",
    ".model pdff d_dff(clk_delay=1e-13 set_delay=1e-13 reset_delay=1e-13 rise_delay=1e-13 fall_delay=1e-13)",
    "apdout [pdqb] [late] pddac",
    ".model pddac dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)",
]
STANDIN_CP = [
    "* stand-in pump: Icp into an ideal Cf, steered by late while cp_en, held at its start level by preset",
    ".param cf_standin=1p icp_standin='60u*cf_standin/tper'",
    "cfs vctrl 0 {cf_standin}",
    "bcp 0 vctrl i='(v(cp_en)>vdd/2)*icp_standin*(2*(v(late)>vdd/2)-1)'",
    "bpre 0 vctrl i='((v(pre1)+v(pre0))>vdd/2)*1e-4*(vmid_standin-v(vctrl))'",
    ".ic v(vctrl)={vmid_standin}",
]


def release_lines(release, preset=2):
    """Preset held (1 fast, 2 middle, 3 slow level) and pump off until the release cycle, through
    real drivers."""
    if preset not in (1, 2, 3):
        raise BenchError(f"preset {preset} is not a ladder level")
    t = release * PERIOD
    lines = [f"vpre{bit} npre{bit} 0 pwl(0 {{vdd}} {t:.4e} {{vdd}} {t + 20e-12:.4e} 0)"
             if (preset >> bit) & 1 else f"vpre{bit} npre{bit} 0 0" for bit in (1, 0)]
    lines.append(f"vcpe ncpe 0 pwl(0 0 {t:.4e} 0 {t + 20e-12:.4e} {{vdd}})")
    for net, src in (("pre1", "npre1"), ("pre0", "npre0"), ("cp_en", "ncpe")):
        lines += [f"xr1_{net} {src} nr_{net} vdd 0 drvinv nf=2", f"xr2_{net} nr_{net} {net} vdd 0 drvinv nf=2"]
    return lines


def held_deck(workdir, name, band, vctrl, cycles, enable, header, netlist, pump_state, clock=None):
    """Whole transistor core from a settled vctrl, pump enabled after `enable` cycles. The run starts
    from its own warm-up with the pump off, and the pump and bias from their operating point, since
    they settle in tens of ns from zero. Returns the deck and the warm-up's CPU seconds."""
    deck = workdir / f"{name}.sp"
    body = header_lines(header, netlist, ["line.spice", "div8.spice", "window.spice", "dll_core.spice"])
    body += [DRVINV, "vdd vdd 0 {vdd}"] + (clock or clock_source(PERIOD)) + core_instance()
    body += driver_lines(band, 0, 0)
    title = "held" if clock is None else "period step"
    title = f"{title}: whole transistor core at band {band}, vctrl {vctrl:.6f}"
    drivers = ["xr1_cpe ncpe nr_cpe vdd 0 drvinv nf=2", "xr2_cpe nr_cpe cp_en vdd 0 drvinv nf=2"]
    state, seconds = warm_up(workdir / f"{name}_warm.sp", f"warm-up of {title}, pump off",
                             body + ["vcpe ncpe 0 0"] + drivers + [f".ic v(xcore.vctrl)={vctrl} v(xcore.vn)={vctrl}"],
                             WARM_CYCLES, PERIOD, STEP)
    t = enable * PERIOD
    body += [f"vcpe ncpe 0 pwl(0 0 {t:.4e} 0 {t + 20e-12:.4e} {{vdd}})"] + drivers
    probes = ["v(xcore.tap0)", "v(tap16)", "v(xcore.ck0)", "v(xcore.ck16)", "v(xcore.vctrl)", "v(xcore.late)",
              "v(late_seen)", "v(early_seen)", "v(guard)", "v(clk_div)"]
    write_deck(deck, title, body, f"{cycles * PERIOD:.4e}", probes, STEP,
               warm_lines(state, body, core_start(vctrl, pump_state)))
    return deck, seconds


# Block runs for the model's parameters

def _ngspice_figures(deck, names):
    """Run a deck whose control block echoes `name = value` lines, and return those figures."""
    returncode, text, seconds = ngspice(deck)
    figures = {"cpu_s": seconds}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in names:
            try:
                figures[parts[0].strip()] = float(parts[1])
            except ValueError:
                raise BenchError(f"{deck.name}: '{line.strip()}' does not end in a number") from None
    missing = [name for name in names if name not in figures]
    bad = [line for line in text.splitlines() if line.lower().startswith(("error", "fatal"))]
    if returncode != 0 or bad or missing:
        raise BenchError(f"{deck.name} failed: exit {returncode}; "
                         + "; ".join(bad[:2] + [f"missing {', '.join(missing[:4])}"] * bool(missing)))
    return figures


def pump_block(workdir, header, netlist, levels):
    """Pump currents on the real bias cell with vctrl held at each level, by the model bench's DC
    sweeps: up with late high, down with late low, and the net leakage into vctrl with cp_en low."""
    temp = float(env("SIGNOFF_TEMP"))
    text, seconds, shunt, _ = blocks.run_pump(workdir, "pump", header, netlist, levels, temp)
    up, down, leak = blocks.pump_currents(text, levels, shunt)
    return {"up": up, "down": down, "leak": leak, "cpu_s": seconds}


DETECTOR_DECK = """* detector block: offset by bisection of the B-minus-A skew, and the decision delay
.include {header}
.include {netlist}
.param mm=0
.param per={period} edge=25p start=50p
.csparam vdd={{vdd}}
.csparam per={{per}}
.csparam start={{start}}
.csparam edge={{edge}}
.option method=trap
vdd vdd 0 {{vdd}}

* line-like nodes: 50 ohm source, an inverter pair into a stage input's load and a tap buffer
.subckt node_driver in out vdd vss
rsrc in in_r 50
xinv1 in_r mid vdd vss node_inv nf=2
xinv2 mid out vdd vss node_inv nf=1
cline out vss 0.25f
xtap out tap vdd vss tapbuf
ctap tap vss 2f
.ends
.subckt node_inv in out vdd vss nf=1
Np out in vdd vdd pmos_rvt nfin=nf asej='nf*9.18e-16' adej='nf*9.18e-16' psej='nf*5.4e-8+6.8e-8' pdej='nf*5.4e-8+6.8e-8'
Nn out in vss vss nmos_rvt nfin=nf asej='nf*9.18e-16' adej='nf*9.18e-16' psej='nf*5.4e-8+6.8e-8' pdej='nf*5.4e-8+6.8e-8'
cw out vss {{cwire}}
.ends

* b is the sum of two sources so that its delay can alternate from cycle to cycle
va a_src 0 pulse(0 {{vdd}} {{start}} {{edge}} {{edge}} {{per/2-edge}} {{per}})
vb1 b_src b_mid pulse(0 {{vdd}} {{start+per}} {{edge}} {{edge}} {{per/2-edge}} {{per}})
vb2 b_mid 0 pulse(0 0 0 {{edge}} {{edge}} {{per/2-edge}} {{2*per}})
xda a_src a vdd 0 node_driver
xdb b_src b vdd 0 node_driver
xpd a b late vdd 0 pd
xload1 late load_n vdd 0 node_inv nf=2
xload2 late load_f vdd 0 node_inv nf=1

.control
let vh = vdd/2
let pw = per/2 - edge
let t_sample = start + 4.4*per
let lo = -10p
let hi = 10p
let n = 0
while n < {rounds}
  let x = (lo + hi) / 2
  let td = start + per + x
  alter @vb1[pulse] = [ 0 $&vdd $&td $&edge $&edge $&pw $&per ]
  tran 1p $&t_sample uic
  let vlate = v(late)[length(v(late)) - 1]
  set result = 0
  if vlate > vh
    set result = 1
  end
  destroy all
  if $result
    let hi = x
  else
    let lo = x
  end
  let n = n + 1
end
let mid = (lo + hi) / 2
let td = start + per + mid
alter @vb1[pulse] = [ 0 $&vdd $&td $&edge $&edge $&pw $&per ]
tran 1p $&t_sample uic
meas tran ta when v(a)=$&vh rise=4
meas tran tb when v(b)=$&vh rise=3
let offset = tb - ta
echo "offset = $&offset"
destroy all
let per2 = 2 * per
let dlate = start + per + mid + 5p
let dearly = start + 2 * per + mid - 5p
alter @vb1[pulse] = [ 0 $&vdd $&dlate $&edge $&edge $&pw $&per2 ]
alter @vb2[pulse] = [ 0 $&vdd $&dearly $&edge $&edge $&pw $&per2 ]
let t_stop = start + 8.9 * per
tran 1p $&t_stop uic
set wr_singlescale
set wr_vecnames
wrdata detector.txt v(a) v(late)
quit
.endc
.end
"""


def detector_block(workdir, header, netlist):
    """Detector offset at its pins (late when ck16 trails the next ck0 by more) and the delay from
    ck0's edge to the late output, in seconds, from the detector alone between line-like nodes."""
    deck = workdir / "detector.sp"
    deck.write_text(DETECTOR_DECK.format(header=header, netlist=netlist, period=f"{PERIOD:.6e}",
                                         rounds=DETECTOR_ROUNDS))
    figures = _ngspice_figures(deck, ["offset"])
    t, v = dllmeas.read_wrdata(deck.with_suffix(".txt"))
    vdd = float(env("SIGNOFF_VDD"))
    figures["decision"] = decision_delay(dllmeas.crossings(t, v["v(a)"], vdd / 2, "rise"),
                                         dllmeas.crossings(t, v["v(late)"], vdd / 2, "rise"))
    return figures


def decision_delay(a_rises, late_rises):
    """Median delay from a rising edge of A to the next rising edge of late, over every late edge
    after the first A edge, in seconds. It must lie within a period."""
    a_rises = np.asarray(a_rises, dtype=float)
    late_rises = np.asarray(late_rises, dtype=float)
    if a_rises.size < 2 or late_rises.size < 2:
        raise BenchError(f"decision delay: {a_rises.size} A edges and {late_rises.size} late edges, two of each needed")
    late_rises = late_rises[late_rises > a_rises[0]]
    if late_rises.size == 0:
        raise BenchError("decision delay: late never rises after an edge of A")
    before = a_rises[np.searchsorted(a_rises, late_rises) - 1]
    delay = float(np.median(late_rises - before))
    if not 0 < delay < PERIOD:
        raise BenchError(f"decision delay {delay:.3e} s is not within a period")
    return delay


def netlist_capacitor(netlist, cell, name, cscale):
    """Value of one capacitor of a cell in the netlist, with cscale applied where the netlist uses it."""
    inside = False
    for raw in Path(netlist).read_text().splitlines():
        fields = raw.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and fields[0] == name:
            if len(fields) < 4:
                break
            return _spice_value(fields[3].strip("'{}"), cscale)
    raise BenchError(f"capacitor {name} of {cell} is not in {netlist}")


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def _spice_value(text, cscale):
    factors = text.split("*")
    value = 1.0
    for factor in factors:
        if factor == "cscale":
            value *= cscale
            continue
        number = factor.lower()
        scale = SUFFIXES.get(number[-1:], 1.0) if number[-1:].isalpha() else 1.0
        try:
            value *= float(number[:-1] if number[-1:].isalpha() else number) * scale
        except ValueError:
            raise BenchError(f"cannot read the capacitor value '{text}'") from None
    return value


def cycle_series(wave, tap0_name, late_name, vctrl_name, vdd):
    """Per-cycle phase error at the tap outputs, the detector's decision and vctrl."""
    t, v = dllmeas.read_wrdata(wave)
    r0 = settled(dllmeas.crossings(t, v[tap0_name], vdd / 2, "rise"))
    r16 = settled(dllmeas.crossings(t, v["v(tap16)"], vdd / 2, "rise"))
    err = dllmeas.phase_error(r0, r16, PERIOD)
    # tap16 edges paired with later tap0 edges, in order: read the decision half a period after each
    at = r16[-err.size:] + PERIOD / 2 if err.size else np.array([])
    at = at[at < t[-1]]
    err = err[:at.size]
    late = np.interp(at, t, v[late_name]) > vdd / 2
    vctrl = np.interp(at, t, v[vctrl_name])
    return at, err, late.astype(int), vctrl


def judge(err, late, window=64):
    """Lock over the last `window` cycles: within 10 ps, both decisions; figures over whole limit cycles."""
    if err.size < window:
        raise BenchError(f"only {err.size} cycles, {window} needed to judge lock")
    tail_err, tail_late = err[-window:], late[-window:]
    within = bool(np.all(np.abs(tail_err) < 10e-12))
    try:
        figures = dllmeas.dither(tail_err, tail_late)
    except dllmeas.MeasurementError as error:
        return within, False, None, str(error)
    return within, True, figures, ""


# Period step and its recovery

class Recovery(NamedTuple):
    step_index: int
    cycles: int
    slope: float
    start_error: float
    errors: np.ndarray
    decisions: np.ndarray


def recovery(errors, decisions, step_index, stepped_decision, skip=SLOPE_SKIP):
    """Recovery of the loop from a period step whose first stepped error is errors[step_index].

    Before the step the loop must be in its limit cycle (both decisions). From the step on, every
    decision must be `stepped_decision` (0 early for a longer period) until the first reversal, and
    both decisions must follow it, so the loop is back in its limit cycle. The recovery time is the
    count of cycles from the step to the reversal, and the recovery slope (s per cycle) is the
    least-squares slope of the error over the one-sided cycles, leaving out the first `skip`, in
    which the pump still acts on decisions made before the step.
    """
    error = np.asarray(errors, dtype=float)
    late = np.asarray(decisions)
    if error.ndim != 1 or error.size != late.size:
        raise BenchError(f"recovery: {error.size} errors for {late.size} decisions")
    if not np.all(np.isfinite(error)) or not np.all((late == 0) | (late == 1)):
        raise BenchError("recovery: an error is not finite or a decision is not 0 or 1")
    if not 0 < step_index < error.size:
        raise BenchError(f"recovery: step index {step_index} lies outside the {error.size} cycles")
    before = late[:step_index]
    if before.min() == before.max():
        raise BenchError("recovery: the loop showed one decision only before the step, so it was not in lock")
    if late[step_index] != stepped_decision:
        raise BenchError(f"recovery: the first decision after the step is {late[step_index]}, "
                         f"not {stepped_decision}")
    reversed_at = np.nonzero(late[step_index:] != stepped_decision)[0]
    if reversed_at.size == 0:
        raise BenchError("recovery: the decisions never reversed after the step")
    reversal = step_index + int(reversed_at[0])
    if not np.any(late[reversal:] == stepped_decision):
        raise BenchError("recovery: the run ended before the loop was back in its limit cycle")
    first = step_index + skip
    if reversal - first < 4:
        raise BenchError(f"recovery: {reversal - first} one-sided cycles after the first {skip}, 4 needed for a slope")
    index = np.arange(first, reversal)
    slope = float(np.polyfit(index, error[first:reversal], 1)[0])
    return Recovery(step_index, reversal - step_index, slope, float(error[step_index]), error, late)


def step_error(transistors, model):
    """loop.step_error_pct: the larger of the relative differences, model against transistors, of
    the recovery slope (ps per cycle) and of the recovery time (cycles), in percent."""
    if transistors.slope == 0 or transistors.cycles <= 0:
        raise BenchError("step error: the transistor recovery has no slope or no length")
    slope = abs(model.slope - transistors.slope) / abs(transistors.slope) * 100
    cycles = abs(model.cycles - transistors.cycles) / transistors.cycles * 100
    return max(slope, cycles), slope, cycles


def step_index_of(at, step_time):
    """Index of the first error that holds the longer period. An error's reading time `at` lies
    1.5 periods after its own tap0 edge, and tap0 follows the source within half a period."""
    later = np.nonzero(np.asarray(at) > step_time + PERIOD)[0]
    if later.size == 0:
        raise BenchError("the step run ended before its step")
    return int(later[0])


def save_recoveries(path, transistors, model, before=8):
    """Both recoveries by cycle from the step, in ps, as far as the shorter record reaches."""
    start = -min(before, transistors.step_index, model.step_index)
    stop = min(transistors.errors.size - transistors.step_index, model.errors.size - model.step_index)
    rows = ["cycle_from_step,transistor_error_ps,transistor_late,model_error_ps,model_late"]
    for k in range(start, stop):
        t_index, m_index = transistors.step_index + k, model.step_index + k
        rows.append(f"{k},{transistors.errors[t_index] * 1e12:.4f},{int(transistors.decisions[t_index])},"
                    f"{model.errors[m_index] * 1e12:.4f},{int(model.decisions[m_index])}")
    Path(path).write_text("\n".join(rows) + "\n")


def model_parameters(ladder_levels, vdd, cf, fit, band, code_step, tap_offset, pump_levels, pump, detector):
    """The model's parameters from this bench's own runs at this corner, as modelparams.write takes them.

    The line is the fit run's D(vctrl) at the lock band, moved by the band run's step per code for
    the other bands. The comparator thresholds and the detector's window edges are not measured
    here, since the step run holds the band and stays near D = T; they take the ladder levels and
    the detector bench's edges at tt.
    """
    temp = float(env("SIGNOFF_TEMP"))
    low, high = fit.domain
    line_v = np.linspace(low, high, LINE_POINTS)
    bands = np.arange(512)
    line_d = np.array([[fit(v) + (bands - band) * code_step for v in line_v]])
    if np.any(line_d <= 0):
        raise BenchError("model line table: a band's delay comes out negative")
    scalars = {
        "vdd": vdd, "cf": cf,
        "vhi": ladder_levels["vhi"], "vlo": ladder_levels["vlo"], "vpf": ladder_levels["vpf"],
        "vpm": ladder_levels["vpm"], "vps": ladder_levels["vps"],
        "cmp_hi_threshold": ladder_levels["vhi"], "cmp_hi_sense": 1,
        "cmp_lo_threshold": ladder_levels["vlo"], "cmp_lo_sense": -1,
        # the model compares the tap-level error with its offset, the detector sees the nodes
        "pd_offset": detector["offset"] + tap_offset,
        "pd_latency": blocks.latency_cycles(detector["decision"], PERIOD),
        "pd_low_edge": 0.53, "pd_high_edge": 1.49,
        "tap_offset": tap_offset, "rx_duty": 0.5, "timing_noise_rms": 0.0, "noise_seed": 1,
    }
    return dict(scalars=scalars, line_v=line_v, line_t=[temp], line_d=line_d,
                pump_v=pump_levels, pump_t=[temp], pump_up=[pump["up"]], pump_down=[pump["down"]],
                pump_leak=[pump["leak"]])


def model_step(workdir, params, band, start_v, transistors):
    """The period step in the model from the transistor runs' start, and its recovery.

    A first run without a step gives the model's own limit cycle, and the step is then placed in
    the cycle whose preceding decisions match those before the transistor step. Without that, the
    two steps would land at unrelated points of their limit cycles, which alone moves the recovery
    time by up to L + 1 cycles either way.
    """
    rundir = workdir / "model"
    rundir.mkdir(exist_ok=True)
    path = workdir / "step_model.params"
    header = [f"measured by the loop bench at corner {env('SIGNOFF_CORNER')}: fit, band, pump and detector runs",
              "comparator thresholds are the ladder levels and the window edges are typed in, not measured"]
    plusargs = {"band": band, "vstart": f"{start_v:.6f}", "period_fs": round(PERIOD * 1e15),
                "step_fs": round(PERIOD_STEP * 1e15), "temp_c": env("SIGNOFF_TEMP")}
    try:
        modelparams.write(path, header=header, **params)
        modelrun.run("model_step_tb", path, rundir,
                     dict(plusargs, cycles=MODEL_STEP_CYCLE + MODEL_ALIGN, step_cycle=MODEL_STEP_CYCLE + MODEL_ALIGN,
                          out="model_held.csv"))
        held = read_model_series(rundir / "model_held.csv")
        step_cycle = aligned_step_cycle(held["late"], transistors.decisions[:transistors.step_index],
                                        MODEL_STEP_CYCLE - MODEL_ALIGN, MODEL_STEP_CYCLE + MODEL_ALIGN)
        modelrun.run("model_step_tb", path, rundir,
                     dict(plusargs, cycles=step_cycle + MODEL_AFTER, step_cycle=step_cycle, out="model_step.csv"))
    except (modelparams.ParamError, modelrun.ModelError) as error:
        raise BenchError(f"model step run: {error}") from None
    series = read_model_series(rundir / "model_step.csv")
    stepped = np.nonzero(series["period_s"] > PERIOD + PERIOD_STEP / 2)[0]
    if stepped.size == 0:
        raise BenchError("the model step run holds no cycle of the longer period")
    return recovery(series["error_s"], series["late"], int(stepped[0]), 0)


def aligned_step_cycle(model_late, transistor_before, first, last, longest=8, shortest=2):
    """First cycle in [first, last) whose preceding model decisions equal the last decisions before
    the transistor step, trying the longest match first.

    The model's limit cycle can be shorter than the transistors' (three cycles a side against five
    at ff), so a match may be shorter than the transistors' half cycle: four late decisions before
    the step then align with the model's last three.
    """
    model_late = np.asarray(model_late).astype(int)
    before = np.asarray(transistor_before).astype(int)
    if last > model_late.size or first < longest:
        raise BenchError(f"alignment: cycles {first} to {last} do not fit the {model_late.size} model cycles")
    for length in range(min(longest, before.size), shortest - 1, -1):
        pattern = before[-length:]
        for cycle in range(first, last):
            if np.array_equal(model_late[cycle - length:cycle], pattern):
                return cycle
    raise BenchError(f"alignment: no model cycle repeats the last {shortest} decisions before the transistor step")


def read_model_series(path):
    """Per-cycle error_s and late of the model's step run, from the CSV that its testbench writes."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"the model step run wrote no {path.name}")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise BenchError(f"{path.name} holds no cycles")
    names = [name.strip() for name in lines[0].split(",")]
    for name in ("period_s", "error_s", "late"):
        if name not in names:
            raise BenchError(f"{path.name} has no column {name}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        if len(fields) != len(names):
            raise BenchError(f"{path.name} line {number}: {len(fields)} fields, {len(names)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise BenchError(f"{path.name} line {number}: a field is not a number") from None
    data = np.array(rows)
    return {name: data[:, column] for column, name in enumerate(names)}


def main():
    header, netlist, vdd, workdir = signoff_run()
    for name in ["line.spice", "div8.spice", "window.spice", "dll_core.spice"]:
        if not (ROOT / "spice" / name).is_file():
            raise BenchError(f"spice/{name} is missing")
    cpu = {}

    # band runs: where the sequencer's start-up releases vctrl, with the detector block beside them
    mark = _child_cpu()
    ladder_levels = ladder(workdir, header, netlist)
    log("ladder: " + ", ".join(f"{k} {v:.4f} V" for k, v in ladder_levels.items()))
    runs = {}
    with ThreadPoolExecutor(WORKERS) as pool:
        detector_job = pool.submit(detector_block, workdir, header, netlist)

        def measure(points):
            jobs = {point: pool.submit(band_run, workdir, point, ladder_levels, header, netlist)
                    for point in points}
            runs.update({point: job.result() for point, job in jobs.items()})
            return {point: (runs[point]["tap_error"], runs[point]["late"]) for point in points}

        release = release_point(measure, PERIOD)
        detector = detector_job.result()
    level_v = ladder_levels[release.level]
    band = release.band
    below = runs[(release.level, band - 1)]
    at_release = runs[(release.level, band)]
    step = at_release["node_error"] - below["node_error"]
    # the core's detector flips between the release band and the one below
    flip_error = (below["tap_error"] + at_release["tap_error"]) / 2
    cpu["band"] = _child_cpu() - mark - detector["cpu_s"]
    for (name, code), run in sorted(runs.items()):
        log(f"band run: {name}, band {code}, node error {run['node_error']*1e12:+.2f} ps, "
            f"tap-16 error {run['tap_error']*1e12:+.2f} ps, decisions {''.join(map(str, run['decisions']))}, "
            f"{'late' if run['late'] else 'early'}")
    log(f"detector block: offset {detector['offset']*1e12:+.3f} ps, decision {detector['decision']*1e12:.1f} ps "
        f"after ck0")
    log(f"release: preset {release.preset} ({release.level} {level_v:.4f} V), band {band}, node error "
        f"{at_release['node_error']*1e12:+.2f} ps, {step*1e12:.3f} ps from band {band - 1}, {len(runs)} band runs")

    # fit run: D(v) of the whole core at the release band, pump off; the band run there is its middle point
    mark = _child_cpu()
    levels = [level_v + dv for dv in RELEASE_FIT_OFFSETS]
    pump_levels = np.array([level_v + dv for dv in RELEASE_PUMP_OFFSETS])
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = {k: pool.submit(open_loop, workdir, f"fit{k}", band, v, FIT_CYCLES, header, netlist, warm=True)
                for k, v in enumerate(levels) if v != level_v}
        pump_job = pool.submit(pump_block, workdir, header, netlist, pump_levels)
        waves = [jobs[k].result()[0] if k in jobs else at_release["wave"] for k in range(len(levels))]
        pump = pump_job.result()
    measured = [delays(w, 4) for w in waves]
    tap_err = np.array([m[0] for m in measured])
    node_delay = np.array([m[1] for m in measured]) + PERIOD
    held_v = np.array([m[2] for m in measured])
    fit = dllmeas.fit_delay(held_v, node_delay, order=2)
    kd_release = dllmeas.delay_gain(fit, float(np.clip(level_v, *fit.domain)))
    tap_offset = float(np.mean(tap_err - (node_delay - PERIOD)))
    t, v = dllmeas.read_wrdata(at_release["wave"])
    rise, fall = dllmeas.transition_times(t, v["v(xcore.ck0)"], vdd)
    edge = float(np.mean(np.concatenate([rise, fall])))
    edge_k = 1.386 * PERIOD / (2 * np.pi * edge)
    cpu["blocks"] = pump["cpu_s"] + detector["cpu_s"]
    cpu["fit"] = _child_cpu() - mark - pump["cpu_s"]
    for level, e in zip(held_v, tap_err):
        log(f"fit run: vctrl {level:.4f} V, tap-16 error {e*1e12:+.2f} ps")
    log(f"fit run: Kd {kd_release*1e9:.3f} ps/mV at the release level, tap minus node offset "
        f"{tap_offset*1e12:+.2f} ps, ck0 edge {edge*1e12:.1f} ps")
    for level, up, down, leak in zip(pump_levels, pump["up"], pump["down"], pump["leak"]):
        log(f"pump block: vctrl {level:.4f} V, up {up*1e9:.2f} nA, down {down*1e9:.2f} nA, "
            f"leakage {leak*1e12:+.2f} pA")

    # settle run length from the pump step expected at release, as the step run is sized
    cf = netlist_capacitor(netlist, "cp", "Cf", float(env("SIGNOFF_CSCALE")))
    icp_release = float(np.interp(level_v, pump_levels, (pump["up"] + pump["down"]) / 2))
    release_step = kd_release * icp_release * PERIOD / cf
    if not release_step > 0:
        raise BenchError(f"expected pump step {release_step:.3e} s at release is not positive")
    # the release band is the first late code, so the lock point lies within one code step of it
    settle_cycles = min(SETTLE_MAX_CYCLES, RELEASE_CYCLE + int(np.ceil(STEP_MARGIN * step / release_step))
                        + SETTLE_SPARE + SETTLE_WINDOW)
    log(f"settle run: Icp {icp_release*1e9:.2f} nA at release, expected step {release_step*1e12:.4f} ps a cycle, "
        f"{settle_cycles} cycles")

    # swap runs (LOOP_SWAPS=1, outside CI): stand-ins replaced one block at a time
    if os.environ.get("LOOP_SWAPS") == "1":
        for stage, standins in enumerate(SWAP_STAGES):
            mark = _child_cpu()
            deck = settle_deck(workdir, band, fit, edge_k, header, netlist, settle_cycles, RELEASE_CYCLE,
                               standins, f"swap{stage}", level_v, release.preset)
            run_deck(deck)
            at, e, late, vc = cycle_series(deck.with_suffix(".txt"), "v(tap0)", "v(late)", "v(vctrl)", vdd)
            keep = at > (RELEASE_CYCLE + 2) * PERIOD
            within, both, figures, why = judge(e[keep], late[keep], SETTLE_WINDOW)
            names = ", ".join(standins) or "none"
            log(f"swap run {stage}: stand-ins {names}; within 10 ps {within}, both decisions {both} {why}")
            print(f"swap{stage}_locked = {int(within and both)}")
            print(f"swap{stage}_cpu_s = {_child_cpu() - mark:.1f}")

    # The held runs start where the fit runs put tap 16 on the input edge, so the settle run and the
    # held runs are independent and run side by side.
    import power
    start_v = held_start(held_v, tap_err)
    kd = dllmeas.delay_gain(fit, float(np.clip(start_v, *fit.domain)))

    # step size in cycles from the pump step expected at the lock point
    icp = float(np.interp(start_v, pump_levels, (pump["up"] + pump["down"]) / 2))
    expected = kd * icp * PERIOD / cf
    if not expected > 0:
        raise BenchError(f"expected pump step {expected:.3e} s is not positive")
    step_cycles = min(STEP_MAX_CYCLES,
                      STEP_CYCLE + int(np.ceil(STEP_MARGIN * PERIOD_STEP / expected)) + STEP_TAIL)
    starts, _ = stepped_edges(PERIOD, PERIOD_STEP, STEP_CYCLE, step_cycles + 2)
    clock = stepped_clock(PERIOD, PERIOD_STEP, STEP_CYCLE, step_cycles + 2)
    step_time = starts[STEP_CYCLE]
    log(f"held start: the fit run puts tap 16 on the input edge at {start_v:.5f} V, Kd there {kd*1e9:.3f} ps/mV")
    log(f"step run: Cf {cf*1e12:.3f} pF, Icp {icp*1e9:.2f} nA, expected step {expected*1e12:.4f} ps a cycle, "
        f"period +{PERIOD_STEP*1e12:.1f} ps at cycle {STEP_CYCLE}, {step_cycles} cycles")

    # The pump and bias start the settle run from their operating point at the release level. From
    # zero volts they take longer than the preset hold to settle, and at ff such a cold pump moved
    # vctrl by a tenth of its step, so the run never reached its limit cycle. Every operating point
    # writes the same deck name, so this one runs before the held runs' thread starts.
    settle_state = power.pump_state(workdir, level_v)

    def settle():
        """Released at the release band and level with the pump on, as the sequencer does."""
        deck = settle_deck(workdir, band, fit, edge_k, header, netlist, settle_cycles, RELEASE_CYCLE, ("obs",),
                           vmid=level_v, preset=release.preset, pump_state=settle_state)
        seconds = run_deck(deck)
        return cycle_series(deck.with_suffix(".txt"), "v(tap0)", "v(late)", "v(vctrl)", vdd), seconds

    def held(start_v):
        """Kick run, then the held and step runs, a second one where the first stays one-sided."""
        # The window's decisions and the pump's start still move vctrl a little before the pump is
        # enabled. A run of the same deck up to the enable measures it, and the held runs start lower
        # by as much, so that vctrl stands at the fit's lock point when the pump starts.
        kick_deck, kick_cpu = held_deck(workdir, "kick", band, start_v, ENABLE_CYCLE, ENABLE_CYCLE, header, netlist,
                                        power.pump_state(workdir, start_v), clock)
        kick_cpu += run_deck(kick_deck)
        t_k, v_k = dllmeas.read_wrdata(kick_deck.with_suffix(".txt"))
        kick = float(np.interp(ENABLE_CYCLE * PERIOD, t_k, v_k["v(xcore.vctrl)"])) - start_v
        log(f"kick run: vctrl moved {kick * 1e3:+.3f} mV from its start to the pump's enable")
        start_v -= kick
        tries, step_cpu = [], 0.0
        for attempt in range(HELD_ATTEMPTS):
            deck, warm_cpu = held_deck(workdir, f"step{attempt}", band, start_v, step_cycles, ENABLE_CYCLE, header,
                                       netlist, power.pump_state(workdir, start_v), clock)
            step_cpu += warm_cpu + run_deck(deck)
            series = cycle_series(deck.with_suffix(".txt"), "v(xcore.tap0)", "v(xcore.late)", "v(xcore.vctrl)",
                                  vdd)
            at = series[0]
            enabled = at > (ENABLE_CYCLE + 2) * PERIOD
            window = enabled & (np.arange(at.size) < step_index_of(at, step_time))
            err_h, late_h = series[1][window], series[2][window]
            verdict = judge(err_h, late_h, min(HELD_WINDOW, err_h.size))
            log(f"held run {attempt}: start vctrl {start_v:.5f} V, {err_h.size} cycles before the step, mean error "
                f"{np.mean(err_h)*1e12:+.2f} ps, within 10 ps {verdict[0]}, both decisions {verdict[1]} {verdict[3]}")
            tries.append((series, enabled, window, verdict))
            if verdict[1]:
                break
            # One-sided: the detector's lock point lies further in the direction of its decisions.
            # The start moves by the run's own mean error less the error at which the core's
            # detector flipped in the band runs, at least by HELD_STEP. Where Kd is steep (5.4 ps/mV
            # at ff on the slow level) a start at zero error leaves no whole limit cycle before the step.
            direction = 1.0 if np.mean(late_h) > 0.5 else -1.0
            start_v = start_v + direction * max(HELD_STEP, abs(float(np.mean(err_h)) - flip_error)) / kd
        return tries, start_v, kick, kick_cpu, step_cpu

    with ThreadPoolExecutor(min(2, WORKERS)) as pool:
        settle_job = pool.submit(settle)
        held_job = pool.submit(held, start_v)
        (at, err_s, late_s, vctrl_s), cpu["settle"] = settle_job.result()
        tries, start_v, kick, cpu["kick"], cpu["step"] = held_job.result()

    released = at > (RELEASE_CYCLE + 2) * PERIOD
    within_s, both_s, fig_s, why_s = judge(err_s[released], late_s[released], SETTLE_WINDOW)
    save_series(workdir / "settle_cycles.csv", at, err_s, late_s, vctrl_s)
    start_error = float(err_s[released][0]) if released.any() else float("nan")
    settled_v = float(np.mean(vctrl_s[-32:]))
    log(f"settle run: error at release {start_error*1e12:+.2f} ps, settled vctrl {settled_v:.5f} V "
        f"({(ladder_levels['vhi'] - settled_v)*1e3:.2f} mV under vhi), within 10 ps {within_s}, "
        f"both decisions {both_s} {why_s}")

    (at, err_t, late_t, vctrl_t), enabled, window, (within_h, both_h, fig_h, why_h) = tries[-1]
    attempt = len(tries) - 1
    err_h, late_h, vctrl_h, at_h = err_t[window], late_t[window], vctrl_t[window], at[window]
    save_series(workdir / "held_cycles.csv", at_h, err_h, late_h, vctrl_h)
    core_cycles = (WARM_CYCLES + step_cycles) * (attempt + 1)

    # transistor recovery from the period step
    save_series(workdir / "step_cycles.csv", at, err_t, late_t, vctrl_t)
    comparison, why_step = None, ""
    try:
        transistors = recovery(err_t[enabled], late_t[enabled], step_index_of(at[enabled], step_time), 0)
        log(f"step run: recovery in {transistors.cycles} cycles at {transistors.slope*1e12:+.4f} ps a cycle, "
            f"from {transistors.start_error*1e12:+.2f} ps")

        # the same step in the model, with the parameters measured above
        mark = _child_cpu()
        params = model_parameters(ladder_levels, vdd, cf, fit, band, step, tap_offset, pump_levels, pump,
                                  detector)
        model = model_step(workdir, params, band, start_v, transistors)
        cpu["model"] = _child_cpu() - mark
        log(f"model step: recovery in {model.cycles} cycles at {model.slope*1e12:+.4f} ps a cycle, "
            f"from {model.start_error*1e12:+.2f} ps")
        save_recoveries(workdir / "step_recovery.csv", transistors, model)
        comparison = (transistors, model, step_error(transistors, model))
    except BenchError as error:
        why_step = str(error)
        log(f"period step not compared: {why_step}")

    locked = int(within_s and both_s and within_h and both_h)
    print(f"locked = {locked}")
    print(f"band = {band}")
    print(f"release_band = {band}")
    print(f"release_level = {release.preset}")
    print(f"release_vctrl_v = {level_v:.5f}")
    print(f"release_error_ps = {at_release['tap_error'] * 1e12:.3f}")
    print(f"release_node_error_ps = {at_release['node_error'] * 1e12:.3f}")
    print(f"band_runs = {len(runs)}")
    print(f"settled_vctrl_v = {settled_v:.5f}")
    print(f"held_vctrl_v = {np.mean(vctrl_h):.5f}")
    print(f"held_under_vhi_mv = {(ladder_levels['vhi'] - np.mean(vctrl_h)) * 1e3:.2f}")
    print(f"kd_ps_per_mv = {kd * 1e9:.4f}")
    print(f"settle_start_error_ps = {start_error * 1e12:.3f}")
    print(f"settle_cycles = {settle_cycles}")
    print(f"start_kick_mv = {kick * 1e3:.4f}")
    if fig_s is not None:
        print(f"settle_dither_pp_ps = {fig_s['peak_to_peak'] * 1e12:.3f}")
    if fig_h is not None:
        print(f"phase_error_ps = {abs(fig_h['mean']) * 1e12:.3f}")
        print(f"phase_error_signed_ps = {fig_h['mean'] * 1e12:.3f}")
        print(f"dither_pp_ps = {fig_h['peak_to_peak'] * 1e12:.3f}")
        print(f"held_limit_cycles = {fig_h['cycles']}")
    print(f"held_runs = {attempt + 1}")
    print(f"step_ps = {PERIOD_STEP * 1e12:.2f}")
    print(f"step_run_cycles = {step_cycles}")
    print(f"step_compared = {int(comparison is not None)}")
    if comparison is not None:
        transistors, model, (worst, slope_pct, cycles_pct) = comparison
        print(f"step_error_pct = {worst:.2f}")
        print(f"step_slope_error_pct = {slope_pct:.2f}")
        print(f"step_time_error_pct = {cycles_pct:.2f}")
        print(f"step_slope_ps_per_cycle = {transistors.slope * 1e12:.5f}")
        print(f"step_slope_model_ps_per_cycle = {model.slope * 1e12:.5f}")
        print(f"step_recovery_cycles = {transistors.cycles}")
        print(f"step_recovery_model_cycles = {model.cycles}")
    for name, seconds in cpu.items():
        print(f"{name}_cpu_s = {seconds:.1f}")
    print(f"core_cpu_s_per_cycle = {cpu['step'] / core_cycles:.2f}")
    own = os.times()
    print(f"cpu_s = {own.user + own.system + _child_cpu():.1f}")


def held_start(fit_v, tap_error):
    """Start of the held runs: the vctrl at which the fit runs' whole core puts tap 16 on the next
    input edge (a quadratic through their tap-16 errors)."""
    try:
        tap_fit = dllmeas.fit_delay(fit_v, np.asarray(tap_error, dtype=float) + PERIOD, order=2)
        start = dllmeas.control_for_delay(tap_fit, PERIOD)
    except dllmeas.MeasurementError as error:
        raise BenchError(f"no held start from the fit runs: {error}") from None
    # the roots of a nearly straight fit come out to a tenth of a mV, so Newton steps finish them
    slope = tap_fit.deriv()
    for _ in range(3):
        start -= (tap_fit(start) - PERIOD) / slope(start)
    return float(start)


def save_series(path, at, err, late, vctrl):
    rows = ["time_s,phase_error_s,late,vctrl_v"]
    rows += [f"{a:.6e},{e:.6e},{int(l)},{v:.6f}" for a, e, l, v in zip(at, err, late, vctrl)]
    path.write_text("\n".join(rows) + "\n")



if __name__ == "__main__":
    try:
        main()
    except (BenchError, dllmeas.MeasurementError, FileNotFoundError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
