#!/usr/bin/env python3
"""Delay-line bench (signoff command bench `line`): the line with its bias and tap buffers, open loop.

We measure every stage's delay at every unit level (0 to 32) at the fast and slow ends of the
usable control range in short chains, and sum them per band code. Direct runs of the whole line,
loaded by the detector, give the range figures and check the sums. With LINE_CARRY=1 two more
runs toggle the band across carries with edges in flight.
"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dllmeas  # noqa: E402
from benchcommon import SPICEINIT, BenchError, band_lines, below_loop, env, log, simulator_slot, workers  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FREQ = 1.5e9
PERIOD = 1.0 / FREQ
EDGE = 25e-12
SKEW = 10e-12
UNITS = 32
STAGES = 16
# T/50 aborts with a time step too small at clock_in, the 50 ohm node, so T/200 stays
MAX_STEP = PERIOD / 200
CARRY_STEP = PERIOD / 200
# One deck at a time suits CI, where six line points run beside the loop corners; LINE_WORKERS raises it.
WORKERS = workers("LINE_WORKERS", 1)


# Band code

def stage_units(band):
    """Units switched on in band stages 0..15."""
    coarse, fine = divmod(band, 16)
    return [coarse + int(i < fine) for i in range(STAGES)]


# Deck pieces

def fet(name, drain, gate, source, bulk, model, fins):
    area = f"asej='{fins}*9.18e-16' adej='{fins}*9.18e-16' psej='{fins}*5.4e-8+6.8e-8' pdej='{fins}*5.4e-8+6.8e-8'"
    return f"{name} {drain} {gate} {source} {bulk} {model} nfin={fins} {area}"


def inverter(name, a, y, fins):
    return [fet(f"n{name}n", y, a, "vss", "vss", "nmos_rvt", fins),
            fet(f"n{name}p", y, a, "vdd", "vdd", "pmos_rvt", fins),
            f"c{name} {y} vss 'cwire*cscale'"]


def detector_lines(netlist):
    """The detector loads ck0 and ck16; its subcircuit must come in the bench's netlist."""
    if not re.search(r"(?im)^\.subckt\s+pd\s", Path(netlist).read_text()):
        raise BenchError("pd is not in the bench's netlist: list it in the line bench's cell")
    return []


def header_lines(title, header, netlist, detector=()):
    return [f"line bench: {title}",
            f"* written by benches/line.py; run in its folder with ngspice -b {title}.sp",
            f".include {header}", f".include {netlist}", *detector,
            f".include {ROOT / 'spice' / 'line.spice'}",
            ".param mm=0",
            ".option method=trap",
            "* off units leave their plates floating: 1 nS on every node, under 1 nA, lets the",
            "* operating point converge without source stepping",
            ".option rshunt=1e9",
            "vsupply vdd 0 'vdd'", "vground vss 0 0"]


def clock_lines(delay=50e-12):
    """rxo from a 50 ohm pulse source through two 2-fin inverters."""
    width = PERIOD / 2 - EDGE
    return [f"vclock source 0 pulse(0 'vdd' {delay:.4e} {EDGE:.4e} {EDGE:.4e} {width:.4e} {PERIOD:.4e})",
            "rclock source clock_in 50"] + inverter("ck1", "clock_in", "clock_mid", 2) + inverter("ck2", "clock_mid", "rxo", 2)


def start_lines(clock_nodes, mid_nodes):
    """Nodesets of the clock-low state. Without them the operating point often needs source
    stepping, which costs 20 to 40 s a run."""
    values = [f"v({node})=0" for node in ["rxo", *clock_nodes]] + [f"v({node})='vdd'" for node in mid_nodes]
    return [".nodeset " + " ".join(values[k:k + 8]) for k in range(0, len(values), 8)]


def line_start():
    return start_lines(["ck0", "ck16"] + [f"xline.ck{k}" for k in range(1, 16)],
                       [f"xline.xs{k}.mid" for k in range(17)] + ["xline.xdummy.mid"])


def bias_lines(vctrl):
    return [f"vcontrol vctrl 0 {vctrl:.6f}", "xbias vctrl vn vp vhi vlo vpf vpm vps vdd vss bias"]


def pwl(points, vdd):
    """PWL text of a logic waveform: points are (time, level) steps, level 0 or 1, 20 ps edges."""
    text = [f"0 {vdd * points[0][1]:.4f}"]
    level = points[0][1]
    for at, new in points[1:]:
        if new != level:
            text += [f"{at:.5e} {vdd * level:.4f}", f"{at + 20e-12:.5e} {vdd * new:.4f}"]
            level = new
    return "pwl(" + " ".join(text) + ")"


def driven_lines(schedule, vdd, skew=None):
    """Band lines through real drivers (an inverter each) from a schedule of (time, band) steps.

    skew maps a step time to (coarse delay, fine delay) for the carry runs.
    """
    lines = ["* band lines, each through an inverter sized to its load"]
    nets = [(f"c[{j}]", "c", j, 2) for j in range(31)] + [(f"f[{i}]", "f", i, 1) for i in range(15)]
    for net, kind, index, fins in nets:
        points = []
        for at, band in schedule:
            coarse, fine = band_lines(band)
            on = coarse[index] if kind == "c" else fine[index]
            shift = 0.0 if skew is None or at == 0 else skew(at)[0 if kind == "c" else 1]
            points.append((at + shift, 1 - on))
        if all(level == points[0][1] for _, level in points):
            level = "vdd" if points[0][1] == 0 else "vss"
            lines.append(f"* {net} holds, tied to {level}")
            lines.append(f"vhold_{kind}{index} {net} {level} 0")
            continue
        tag = f"{kind}{index}"
        lines.append(f"vdrive_{tag} drive_{tag} 0 {pwl(points, vdd)}")
        lines += inverter(f"drive_{tag}", f"drive_{tag}", net, fins)
    return lines


def line_instance():
    taps = " ".join(f"tap{k}" for k in range(17))
    coarse = " ".join(f"c[{j}]" for j in range(30, -1, -1))
    fine = " ".join(f"f[{i}]" for i in range(14, -1, -1))
    return ["xline rxo ck0 ck16 " + taps, "+ vn vp " + coarse, "+ " + fine + " vdd vss line",
            "xpd ck0 ck16 late vdd vss pd"] + [f"csampler{k} tap{k} vss 2f" for k in range(17)]


def write_deck(path, body, stop, probes, step=MAX_STEP, done=()):
    """A transient deck. The run ends early once every node in done has risen twice to 0.9 vdd."""
    finish = [".option autostop"] if done else []
    finish += [f".meas tran done_{node} when v({node})='0.9*vdd' rise=2" for node in done]
    # Keep only the written vectors, which cuts a direct run's memory to a third with the waves byte
    # for byte the same. It saves no CPU.
    finish += save_lines(list(probes) + [f"v({node})" for node in done])
    lines = body + finish + [
        f".tran {step / 2:.3e} {stop:.5e} 0 {step:.3e}",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {path.with_suffix('.txt').name} " + " ".join(probes),
        "quit",
        ".endc",
        ".end"]
    path.write_text("\n".join(lines) + "\n")


def save_lines(vectors):
    """.save lines for the vectors, each once and in order."""
    vectors = list(dict.fromkeys(vectors))
    if not vectors:
        raise BenchError("a deck must save at least one vector")
    return [".save " + " ".join(vectors[k:k + 8]) for k in range(0, len(vectors), 8)]


def run_deck(path):
    """Run one deck and return its CPU seconds; any sign of a failed run raises."""
    with simulator_slot():
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=path.parent, text=True,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        text = process.stdout.read()
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    path.with_suffix(".log").write_text(text)
    bad = [line for line in text.splitlines()
           if line.lower().lstrip().startswith(("error", "fatal")) or "timestep too small" in line.lower()
           or "aborted" in line.lower() or "no such vector" in line.lower()]
    wave = path.with_suffix(".txt")
    if any("done_" in line and "out of interval" in line for line in bad):
        raise BenchError(f"{path.name}: the second rising edge never reached the last tap, so the line "
                         "lost its pulses or is slower than the run")
    if process.returncode != 0 or bad or not wave.is_file():
        raise BenchError(f"{path.name} failed: " + "; ".join(bad[:3] or [f"exit {process.returncode}"]))
    return usage.ru_utime + usage.ru_stime


def run_all(decks):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return dict(zip(decks, pool.map(run_deck, decks)))


# Ladder levels

def ladder(workdir, header, netlist):
    """Window and preset levels from an operating point of the bias cell."""
    deck = workdir / "ladder.sp"
    body = ["line bench: ladder", f".include {header}", f".include {netlist}", ".param mm=0",
            "vsupply vdd 0 'vdd'", "vground vss 0 0", "vcontrol vctrl 0 0.4",
            "xbias vctrl vn vp vhi vlo vpf vpm vps vdd vss bias",
            ".op", ".control", "run",
            "print v(vhi) v(vpf) v(vpm) v(vps) v(vlo) i(vsupply)", "quit", ".endc", ".end"]
    deck.write_text("\n".join(body) + "\n")
    with simulator_slot():
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=workdir, text=True,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        text = process.stdout.read()
        _, _, usage = os.wait4(process.pid, 0)
    deck.with_suffix(".log").write_text(text)
    levels = {}
    for name in ("vhi", "vpf", "vpm", "vps", "vlo"):
        found = re.search(rf"^v\({name}\)\s*=\s*([-+0-9.eE]+)", text, re.M)
        if not found:
            raise BenchError(f"ladder.sp gave no value for {name}")
        levels[name] = float(found.group(1))
    if not levels["vlo"] < levels["vps"] < levels["vpm"] < levels["vpf"] < levels["vhi"]:
        raise BenchError(f"ladder levels out of order: {levels}")
    return levels, usage.ru_utime + usage.ru_stime


# Stage delays at every unit level

# Short chains cost less than whole lines, since every stage is simulated for as long as the
# edge takes to cross the chain. Each chain is led by a stage one level below its first, so
# every measured stage sees the input edge that it would see in the line.
# Even coarse units load mid, odd ones and the fine unit load out. The chains switch f first,
# then c[0], c[1] ..., so an odd level here has its extra unit on out, while in the line a stage
# without the fine unit has it on mid. The sums ignore that difference, a fraction of a ps a
# stage, which one chain stage cannot resolve. It adds up at a carry from an even c, where 15
# stages trade f for c[c], so the direct run at 495 next to 496 measures that step.
CHAINS = [list(range(0, 11)), list(range(11, 22)), list(range(22, 33))]


def chain_instances(units):
    """Lead stage, the measured stages and a dummy, each node with its tap buffer and sampler."""
    off = " ".join(["vss"] * UNITS)

    def gates(count):
        return " ".join("vdd" if j < count else "vss" for j in range(UNITS - 1, -1, -1))

    lines = [f"xs0 rxo ck0 vn vp {gates(max(units[0] - 1, 0))} vdd vss dstage"]
    for k, count in enumerate(units, 1):
        lines.append(f"xs{k} ck{k - 1} ck{k} vn vp {gates(count)} vdd vss dstage")
    lines.append(f"xdummy ck{len(units)} dummy_out vn vp {off} vdd vss dstage")
    lines += [f"xtb{k} ck{k} tap{k} vdd vss tapbuf" for k in range(len(units) + 1)]
    lines += [f"csampler{k} tap{k} vss 2f" for k in range(len(units) + 1)]
    lines += start_lines([f"ck{k}" for k in range(len(units) + 1)],
                         [f"xs{k}.mid" for k in range(len(units) + 1)] + ["xdummy.mid"])
    return lines


def stage_deck(workdir, name, header, netlist, vctrl, units):
    deck = workdir / f"{name}.sp"
    body = header_lines(name, header, netlist) + clock_lines() + bias_lines(vctrl) + chain_instances(units)
    last = len(units)
    write_deck(deck, body, 12 * PERIOD, [f"v(tap{k})" for k in range(last + 1)], done=[f"tap{last}"])
    return deck


# The operating point has every mid node high with its off plates at 0 V, so the first rising
# edge pulls each plate below ground and loses charge through the off switch. The first falling
# edge and the second rising edge find the plates settled, and only they are measured.
SETTLED = {"rise": 1, "fall": 0}


def settled_edges(wave, nodes, vdd, polarity):
    t, v = dllmeas.read_wrdata(wave)
    edges = []
    for node in nodes:
        found = dllmeas.crossings(t, v[f"v({node})"], vdd / 2, polarity)
        if found.size <= SETTLED[polarity]:
            raise BenchError(f"{wave.name}: no settled {polarity} edge at {node}")
        edges.append(float(found[SETTLED[polarity]]))
    return np.array(edges)


def chain_delays(wave, count, vdd):
    """Stage delays of a chain from the settled rising edge at each tap and the edge before it
    at the tap ahead, so that a first pulse lost on the way does not shift the count."""
    t, v = dllmeas.read_wrdata(wave)
    arrivals = settled_edges(wave, [f"tap{k}" for k in range(1, count + 1)], vdd, "rise")
    return [float(arrival - source_edge(t, v, f"tap{k}", vdd, "rise", arrival)) for k, arrival in enumerate(arrivals)]


def level_delays(runs, first, last):
    """Delay at each unit level from the chains, with the end corrections of S1 and S16."""
    level = {}
    for units, delays in runs:
        for count, delay in zip(units, delays):
            level.setdefault(count, []).append(delay)
    missing = [n for n in range(UNITS + 1) if n not in level]
    if missing:
        raise BenchError(f"no stage delay for unit levels {missing}")
    return {n: float(np.mean(values)) for n, values in level.items()}, first, last


def chain_sum(delay, band):
    """D(b) from the per-level stage delays and the two end corrections."""
    level, first, last = delay
    return float(sum(level[n] for n in stage_units(band)) + first + last)


# Direct runs of the line

PROBES = ["v(tap0)", "v(tap1)", "v(tap2)", "v(tap14)", "v(tap15)", "v(tap16)", "v(ck0)", "v(xline.ck8)", "v(ck16)"]


def direct_deck(workdir, name, header, netlist, detector, vctrl, band):
    """The line at one fixed code, with the detector on ck0 and ck16."""
    coarse, fine = band_lines(band)
    ties = [f"vhold_c{j} c[{j}] {'vdd' if on else 'vss'} 0" for j, on in enumerate(coarse)]
    ties += [f"vhold_f{i} f[{i}] {'vdd' if on else 'vss'} 0" for i, on in enumerate(fine)]
    deck = workdir / f"{name}.sp"
    body = header_lines(name, header, netlist, detector) + clock_lines()
    body += bias_lines(vctrl) + ["* band lines held, no edge on them"] + ties + line_instance() + line_start()
    write_deck(deck, body, 12 * PERIOD, PROBES, done=["ck16", "tap16"])
    return deck


def source_edge(t, wave, node, vdd, polarity, arrival, delay=0.0):
    """The edge at node that an edge arriving downstream at arrival came from: the last one
    before it for a neighbour, or the one nearest arrival - delay for a far node."""
    found = dllmeas.crossings(t, wave[f"v({node})"], vdd / 2, polarity)
    if delay:
        return float(found[np.argmin(abs(found - (arrival - delay)))])
    before = found[found < arrival]
    if before.size == 0:
        raise BenchError(f"no {polarity} edge at {node} before {arrival:.4g} s")
    return float(before[-1])


def direct_figures(wave, vdd):
    """Rise and fall D, the four end stage delays and the edge times of one direct run.

    At the slow end of ss -40 C the first high phase dies a few stages before tap16, since the
    plates are still settling, so the settled edges at tap16 are paired with the edges that
    made them rather than by count.
    """
    t, v = dllmeas.read_wrdata(wave)
    result = {"time": float(t[-1])}
    stages = {}
    for polarity in ("rise", "fall"):
        arrival = settled_edges(wave, ["tap16"], vdd, polarity)[0]
        tap15 = source_edge(t, v, "tap15", vdd, polarity, arrival)
        tap14 = source_edge(t, v, "tap14", vdd, polarity, tap15)
        late_stages = (arrival - tap15, tap15 - tap14)
        # the first stages see settled edges early in the run
        tap2 = settled_edges(wave, ["tap2"], vdd, polarity)[0]
        tap1 = source_edge(t, v, "tap1", vdd, polarity, tap2)
        tap0 = source_edge(t, v, "tap0", vdd, polarity, tap1)
        early_stages = (tap1 - tap0, tap2 - tap1)
        estimate = sum(early_stages) + sum(late_stages) + 6 * (early_stages[1] + late_stages[1])
        start = source_edge(t, v, "tap0", vdd, polarity, arrival, estimate)
        result[polarity] = arrival - start
        stages[polarity] = early_stages + late_stages[::-1]
    result.update(zip(("s1", "s2", "s15", "s16"), stages["rise"]))
    arrival = settled_edges(wave, ["tap16"], vdd, "rise")[0]
    rise = {"tap0": arrival - result["rise"], "tap16": arrival}
    for node, probe in (("ck0", "v(ck0)"), ("ck8", "v(xline.ck8)"), ("ck16", "v(ck16)")):
        edge_rise, edge_fall = dllmeas.transition_times(t, v[probe], vdd)
        if edge_rise.size <= SETTLED["rise"]:
            raise BenchError(f"{wave.name}: no settled rising edge at {node}")
        result[node] = (float(edge_rise[SETTLED["rise"]]), float(edge_fall[SETTLED["fall"]]))
    for k in (0, 16):
        start = source_edge(t, v, f"ck{k}", vdd, "rise", rise[f"tap{k}"])
        result[f"tb{k}"] = rise[f"tap{k}"] - start
    if not 0 < result["rise"] < 6 * PERIOD:
        raise BenchError(f"{wave.name}: rising D of {result['rise']:.4g} s is not a delay of this line")
    return result


# Carries with edges in flight

def line_edges(wave, vdd):
    t, v = dllmeas.read_wrdata(wave)
    edges = {}
    for polarity in ("rise", "fall"):
        t0 = dllmeas.crossings(t, v["v(tap0)"], vdd / 2, polarity)
        t16 = dllmeas.crossings(t, v["v(tap16)"], vdd / 2, polarity)
        # The line is first in first out, so the k-th edge at tap16 is the k-th at tap0.
        count = min(t0.size, t16.size)
        if count == 0:
            raise BenchError(f"{wave.name}: no {polarity} edge at tap16")
        edges[polarity] = (t0[:count], t16[:count])
    return t, v, edges


def carry_deck(workdir, name, header, netlist, detector, vctrl, vdd, low, high, delay):
    """Toggle low/high under every skew, each step at its own phase of the input.

    A short hold lets the edges in flight land before the next step; the first and last holds
    are longer so that whole edges give the steady D of each code.
    """
    skews = [(0.0, 0.0), (0.0, SKEW), (SKEW, 0.0)]
    # steps to either code land at six phases of the input, so edges in flight sit at many places
    phases = [0.05, 0.55, 0.22, 0.72, 0.38, 0.88, 0.55, 0.05, 0.72, 0.22, 0.88, 0.38]
    short, long = delay + 0.3 * PERIOD, delay + 1.5 * PERIOD
    steps, skew_at, at = [(0.0, low)], {}, long + 2 * PERIOD
    count = 0
    for coarse_delay, fine_delay in skews:
        for _ in range(2):
            for band in (high, low):
                at = (np.ceil(at / PERIOD) + phases[count % len(phases)]) * PERIOD
                steps.append((at, band))
                skew_at[round(at, 15)] = (coarse_delay, fine_delay)
                count += 1
                at += short
    at = (np.ceil(at / PERIOD) + 0.5) * PERIOD
    steps.append((at, high))
    skew_at[round(at, 15)] = (0.0, 0.0)
    stop = at + long
    deck = workdir / f"{name}.sp"
    body = header_lines(name, header, netlist, detector) + clock_lines() + bias_lines(vctrl)
    body += driven_lines(steps, vdd, skew=lambda when: skew_at[round(when, 15)]) + line_instance() + line_start()
    write_deck(deck, body, stop, ["v(tap0)", "v(tap16)"], step=CARRY_STEP)
    return deck, steps, skew_at, stop


def carry_shift(wave, vdd, steps, skew_at, first, second):
    """Largest excess of an in-flight edge over the interval between its old-code and new-code D.

    With D under a period a step may catch no rising edge, so rising and falling edges both
    count, and each direction of step must catch at least four edges in all.
    """
    _, _, edges = line_edges(wave, vdd)
    reference, worst, caught = {}, 0.0, {first: 0, second: 0}
    for polarity, (t0, t16) in edges.items():
        delay = t16 - t0
        # edges wholly inside a hold give the steady D of each code
        steady = {first: [], second: []}
        for index, (at, band) in enumerate(steps):
            end = steps[index + 1][0] if index + 1 < len(steps) else np.inf
            pick = (t0 > at + 60e-12) & (t16 < end)
            steady[band] += list(delay[pick])
        for band, values in steady.items():
            if not values:
                raise BenchError(f"carry run: no steady {polarity} edge at band {band}")
            reference[(polarity, band)] = float(np.median(values))
        low, high = sorted((reference[(polarity, first)], reference[(polarity, second)]))
        for at, band in steps[1:-1]:
            skewed = at + max(skew_at[round(at, 15)])
            flight = (t0 < at) & (t16 > skewed)
            caught[band] += int(flight.sum())
            for d in delay[flight]:
                worst = max(worst, d - high, low - d)
    for band, count in caught.items():
        if count < 4:
            raise BenchError(f"carry run: steps to {band} caught only {count} edges in flight")
    return worst, reference, caught


def carries(workdir, header, netlist, detector, levels, vdd, measured, slow, cpu):
    runs = {}
    for first, second in ((255, 256), (127, 128)):
        guess = 1.1 * max(measured[("pm", 496)]["rise"], slow[second] * measured[("pm", 496)]["rise"] / slow[496])
        deck, steps, skew_at, _ = carry_deck(workdir, f"carry_{first}", header, netlist, detector,
                                             levels["vpm"], vdd, first, second, guess)
        runs[deck] = (first, second, steps, skew_at)
    cpu.update(run_all(list(runs)))
    shifts = {}
    for deck, (first, second, steps, skew_at) in runs.items():
        shifts[first], reference, caught = carry_shift(deck.with_suffix(".txt"), vdd, steps, skew_at, first, second)
        log(f"carry {first}/{second}: steady D "
            + ", ".join(f"{p} {b} {d * 1e12:.2f} ps" for (p, b), d in reference.items())
            + f"; edges in flight at steps to {first}: {caught[first]}, to {second}: {caught[second]}"
            + f"; largest excess {shifts[first] * 1e12:.2f} ps")
    return max(shifts.values())


# Main

def main():
    below_loop()
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    workdir = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    with_carry = os.environ.get("LINE_CARRY") == "1"
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT.format(pdk=pdk))
    log(f"corner {corner}, vdd {vdd} V, temp {os.environ.get('SIGNOFF_TEMP', '?')} C")

    levels, ladder_cpu = ladder(workdir, header, netlist)
    cpu = {workdir / "ladder.sp": ladder_cpu}
    log("ladder " + ", ".join(f"{k} {v:.4f} V" for k, v in levels.items()))
    ends = {"pf": levels["vpf"], "ps": levels["vps"]}

    # Direct runs at the preset levels
    detector = detector_lines(netlist)
    direct = {"pf": [0, 496], "pm": [0, 496], "ps": [0, 495, 496, 511]}
    runs = {}
    for level, codes in direct.items():
        for band in codes:
            deck = direct_deck(workdir, f"direct_{level}{band}", header, netlist, detector, levels["v" + level], band)
            runs[deck] = (level, band)

    # Stage delays at every unit level, three chains at each end
    chains = {}
    for end, vctrl in ends.items():
        for number, units in enumerate(CHAINS):
            chains[stage_deck(workdir, f"stages_{end}{number}", header, netlist, vctrl, units)] = (end, units)

    # longest runs first, so the workers finish together
    order = sorted(list(runs) + list(chains), key=lambda deck: (deck.stem[-3:] not in ("511", "496", "495"), deck.stem))
    cpu.update(run_all(order))

    measured = {}
    for deck, key in runs.items():
        measured[key] = direct_figures(deck.with_suffix(".txt"), vdd)
        figures = measured[key]
        log(f"{deck.stem}: D rise {figures['rise'] * 1e12:.2f} ps, fall {figures['fall'] * 1e12:.2f} ps; "
            f"S1 {figures['s1'] * 1e12:.2f}, S2 {figures['s2'] * 1e12:.2f}, "
            f"S15 {figures['s15'] * 1e12:.2f}, S16 {figures['s16'] * 1e12:.2f} ps")

    # S1 and S16 carry the detector, so their excess over S2 and S15 in the direct runs is
    # added to every sum as an end correction.
    delay = {}
    for end in ends:
        at_end = [measured[(end, band)] for band in (0, 496)]
        first = float(np.mean([m["s1"] - m["s2"] for m in at_end]))
        last = float(np.mean([m["s16"] - m["s15"] for m in at_end]))
        chain_runs = []
        for deck, (level, units) in chains.items():
            if level == end:
                chain_runs.append((units, chain_delays(deck.with_suffix(".txt"), len(units), vdd)))
        delay[end] = level_delays(chain_runs, first, last)
        level = delay[end][0]
        log(f"stage delay ps at {end}: " + " ".join(f"{level[n] * 1e12:.2f}" for n in range(UNITS + 1)))
        log(f"end corrections at {end}: S1 {first * 1e12:.2f} ps, S16 {last * 1e12:.2f} ps")

    bands = np.arange(512)
    summed = {end: np.array([chain_sum(delay[end], b) for b in bands]) for end in ends}
    fast, slow = summed["pf"], summed["ps"]
    if np.any(slow <= fast):
        raise BenchError("a band is not slower at the slow end than at the fast end")
    overlap = np.minimum(slow[:-1], slow[1:]) - np.maximum(fast[:-1], fast[1:])
    share = overlap / np.minimum(slow[:-1] - fast[:-1], slow[1:] - fast[1:])
    steps = np.concatenate([np.diff(fast), np.diff(slow)])
    with open(workdir / "tuning.csv", "w") as table:
        table.write("band,d_fast_ps,d_slow_ps\n")
        for band in bands:
            table.write(f"{band},{fast[band] * 1e12:.3f},{slow[band] * 1e12:.3f}\n")

    ps = 1e12
    check = [measured[("pf", 0)]["rise"] - fast[0], measured[("pf", 496)]["rise"] - fast[496],
             measured[("ps", 496)]["rise"] - slow[496], measured[("ps", 511)]["rise"] - slow[511]]
    log("direct D less the sum of stages, ps: " + ", ".join(f"{c * ps:.2f}" for c in check))
    results = {
        "tmin_ps": measured[("pf", 0)]["rise"] * ps,
        "tmax_ps": measured[("ps", 511)]["rise"] * ps,
        "overlap_pct": float(share.min() * 100),
        "u_max_ps": float(steps.max() * ps),
        "u_min_ps": float(steps.min() * ps),
        "sum_check_ps": float(max(check, key=abs) * ps),
        "carry_495_ps": float((measured[("ps", 496)]["rise"] - measured[("ps", 495)]["rise"]) * ps),
    }
    for level in ("pf", "pm", "ps"):
        results[f"d0_{level}_ps"] = measured[(level, 0)]["rise"] * ps
        results[f"d496_{level}_ps"] = measured[(level, 496)]["rise"] * ps
    for level in ("pf", "pm", "ps"):
        log(f"rise less fall D at {level}: " + ", ".join(
            f"band {band} {(measured[(level, band)]['rise'] - measured[(level, band)]['fall']) * ps:.2f} ps"
            for band in direct[level]))
    duty = [measured[("pm", band)]["rise"] - measured[("pm", band)]["fall"] for band in (0, 496)]
    results["rise_fall_ps"] = float(max(duty, key=abs) * ps)

    # Edge times and tap buffer skew at the fast end, band 0
    fastest = measured[("pf", 0)]
    for node in ("ck0", "ck8", "ck16"):
        results[f"{node}_rise_ps"] = fastest[node][0] * ps
        results[f"{node}_fall_ps"] = fastest[node][1] * ps
    results["tb_skew_ps"] = (fastest["tb0"] - fastest["tb16"]) * ps

    if with_carry:
        results["carry_shift_ps"] = carries(workdir, header, netlist, detector, levels, vdd, measured, slow, cpu) * ps
    else:
        log("carry runs left out: set LINE_CARRY=1 (make carry)")

    main_deck = [deck for deck, key in runs.items() if key == ("ps", 511)][0]
    results["cpu_s_per_cycle"] = cpu[main_deck] / (measured[("ps", 511)]["time"] / PERIOD)
    results["cpu_s"] = sum(cpu.values())
    log("cpu s: " + ", ".join(f"{d.stem} {c:.1f}" for d, c in cpu.items()) + f", total {sum(cpu.values()):.0f}")
    for name, value in results.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, dllmeas.MeasurementError, FileNotFoundError) as error:
        print(f"# line bench failed: {error}", file=sys.stderr)
        sys.exit(1)
