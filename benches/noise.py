"""Random jitter of tap 16, estimated from charge-kick sensitivities and device noise at the cycle's bias points."""

import csv
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import blocks
import dllmeas
import line
import linetable
import loop
from benchcommon import BenchError, log, simulator_slot

PERIOD = line.PERIOD
FREQ = line.FREQ
PS = 1e12
BAND_LOW, BAND_HIGH = 1e6, 600e6
FREQUENCY_POINTS = 400

# Kicks
KICK_FRACTION = 0.05
RX_KICK_FRACTION = 0.10
KICK_WIDTH = 2e-12
TAUS = (-1.2, -0.6, 0.0, 0.6)
# The receiver and the line stage stay sensitive well beyond their own 20-80 % time, so their kicks
# reach out to -1.8 and +1.8, and the stage's mid node, held only by its starved device before its
# edge, to -2.4. The stage's h peaks sharply and keeps steps of 0.6. The receiver's is broad, and
# steps of 0.9 change its white variance by under 3 % against steps of 0.6, so its group, which
# sets the schedule's length, stays short.
RX_TAUS = (-1.8, -0.9, 0.0, 0.9, 1.8)
STAGE_TAUS = (-2.4, -1.8, -1.2, -0.6, 0.0, 0.6, 1.2, 1.8)
# tap16 read 2 to 15 % of its peak at -1.2 in three runs at ss, so the tap buffer starts at -1.8.
TAPBUF_TAUS = (-1.8, *TAUS)
SIGNS = (1, -1)
# The kick schedule is cut in time into decks that run side by side, each cut at an unkicked wave
# that ends every pair of kicks. A deck per tau instead doubled the kicks' CPU and failed the margin
# check at ff, since its few unkicked waves each carried a disturbance (see the failure note).
KICK_PARTS = 2
SETTLE_CYCLES = 5
TIMING_CYCLES = 5
REFERENCE_EVERY = 4
MAX_STEP = PERIOD / 200
# A kick must move its edge by this many times the scatter of the unkicked cycles.
SHIFT_MARGIN = 5.0
# At the first and the last tau the shift must have fallen to this share of the largest one, or to
# within this many times the scatter, where it cannot be told from zero.
TAIL_LIMIT = 0.10
TAIL_SCATTER = 2.0

# .noise sweep and the white plus flicker fit
NOISE_START, NOISE_STOP, NOISE_PER_DECADE = 1e3, 100e9, 10
FIT_STOP = 10e9

# grid of the detector's bias noise, up to f_in/2
NYQUIST_LOW = 10e3
NYQUIST_POINTS = 800
STAGE = 8


@dataclass(frozen=True)
class NodeClass:
    """A kicked node, the cell copy for .noise with the pins held at their values of its crossing, and
    where its noise enters the loop (source: count)."""
    name: str
    node: str
    group: str
    cell: str
    instance: str
    sensed: str
    held: dict
    counts: dict
    loads: tuple = ()
    scale: str = ""
    kicked_as: str = ""
    taus: tuple = TAUS
    fraction: float = KICK_FRACTION


RX_PINS = {"ckin_p": "ckin_p", "ckin_n": "ckin_n"}
STAGE_PINS = {"in": f"xline.ck{STAGE - 1}", "out": f"xline.ck{STAGE}", "vn": "vn", "vp": "vp"}
STAGE_COUNTS = {"line": 16, "rx": 1}

# A fast node behind a line node stays sensitive for as long as the line node's own edge, so its
# kicks are spread over that edge (scale). Every line stage is alike, so S8 stands for S1 to S16, and
# for S0, whose edge reaches tap 16 the way the receiver's does. Kicks of different groups share a
# cycle, since each group's shift is read between two edges that no other group's kick can reach.
# The detector's inputs switch together in lock, so a kick on an reaches ck0 through the input
# inverter and a kick on bn reaches the next cycle's ck0. The receiver's kicks therefore wait until
# the detector's are done, and bn takes the sensitivity of an, its mirror image.
# The receiver's nodes are kicked with 10 % of their swing, because they are small and fast and at
# ff a kick of 5 % moved rxo by only about five times the read-out's scatter.
CLASSES = (
    NodeClass("rx_pair_a", "xrx.amp_a", "rx", "rx", "xrx", "amp_a", RX_PINS, {"rx": 1}, taus=RX_TAUS,
              fraction=RX_KICK_FRACTION),
    NodeClass("rx_pair_b", "xrx.amp_b", "rx", "rx", "xrx", "amp_b", RX_PINS, {"rx": 1}, taus=RX_TAUS,
              fraction=RX_KICK_FRACTION),
    NodeClass("rx_out", "rxo", "rx", "rx", "xrx", "out", {**RX_PINS, "mid_b": "xrx.mid_b"}, {"rx": 1},
              ("stage",), taus=RX_TAUS, fraction=RX_KICK_FRACTION),
    NodeClass("stage_mid", f"xline.xs{STAGE}.mid", "stage", "dstage", f"xline.xs{STAGE}", "mid",
              STAGE_PINS, STAGE_COUNTS, taus=STAGE_TAUS),
    NodeClass("stage_out", f"xline.ck{STAGE}", "stage", "dstage", f"xline.xs{STAGE}", "out",
              {"in": STAGE_PINS["in"], "mid": f"xline.xs{STAGE}.mid", "vn": "vn", "vp": "vp"}, STAGE_COUNTS,
              ("stage", "tapbuf"), taus=STAGE_TAUS),
    NodeClass("tapbuf_mid", "xline.xtb16.mid", "tapbuf", "tapbuf", "xline.xtb16", "mid",
              {"in": "ck16", "out": "tap16"}, {"tapbuf": 1}, (), "ck16", taus=TAPBUF_TAUS),
    NodeClass("tapbuf_out", "tap16", "tapbuf", "tapbuf", "xline.xtb16", "out",
              {"in": "ck16", "mid": "xline.xtb16.mid"}, {"tapbuf": 1}, ("sampler",), "ck16", taus=TAPBUF_TAUS),
    NodeClass("detector_a", "xpd.an", "detector_a", "pd", "xpd", "an", {"a": "ck0", "b": "ck16"},
              {"detector": 1}, (), "ck0"),
    NodeClass("detector_b", "xpd.bn", "detector_b", "pd", "xpd", "bn", {"a": "ck0", "b": "ck16"},
              {"detector": 1}, (), "ck16", "detector_a"),
)
SOURCES = ("line", "rx", "tapbuf", "detector", "control")

# Edges of one wave, each found as the first crossing after the one before it in this chain.
WAVE = (("xrx.amp_a", "rise", None), ("xrx.amp_b", "fall", None), ("rxo", "rise", None),
        ("ck0", "rise", "rxo"), ("xline.ck4", "rise", "ck0"), (f"xline.xs{STAGE}.mid", "fall", "xline.ck4"),
        (f"xline.ck{STAGE}", "rise", "xline.ck4"), ("xline.ck12", "rise", f"xline.ck{STAGE}"),
        ("ck16", "rise", "xline.ck12"), ("xline.xtb16.mid", "fall", "ck16"), ("tap16", "rise", "ck16"),
        ("xpd.an", "fall", "ck0"), ("xpd.bn", "fall", "ck16"))
# The shift of each group is read as the shift of the later edge less that of the earlier.
READOUT = {"rx": (None, "xline.ck4"), "stage": ("xline.ck4", "xline.ck12"), "tapbuf": ("ck16", "tap16"),
           "detector_a": ("ck0", "xpd.an")}
WAITS_FOR = {"rx": "detector_a"}


class NoiseError(BenchError):
    pass


# Lock point

def lock_point(scalars, tables, temp, period=PERIOD):
    """Band, vctrl, Kd and Icp where the line table gives D = T at temp, as the model reads its tables."""
    line_v = np.asarray(tables["line_v"], dtype=float)
    try:
        curve = linetable.Line(line_v, tables["line_t"], tables["line_d"])
    except BenchError as error:
        raise NoiseError(str(error)) from None
    offset = scalars["tap_offset"]
    middle = 0.5 * (line_v[0] + line_v[-1])
    band = int(np.argmin(np.abs(curve.delay(slice(None), middle, temp) + offset - period)))
    if not curve.delay(band, line_v[-1], temp) + offset <= period <= curve.delay(band, line_v[0], temp) + offset:
        raise NoiseError(f"band {band} does not reach D = T inside the line table")
    vctrl = float(curve.crossing(band, period - offset, temp))
    kd = float(curve.kd(band, vctrl, temp))

    pump_t = np.asarray(tables["pump_t"], dtype=float)
    pump_v = np.asarray(tables["pump_v"], dtype=float)
    currents = []
    for name in ("pump_up", "pump_down"):
        at_temp = [np.interp(temp, pump_t, np.asarray(tables[name])[:, i]) for i in range(pump_v.size)]
        currents.append(float(np.interp(vctrl, pump_v, at_temp)))
    icp = float(np.mean(currents))
    if not (kd > 0 and icp > 0):
        raise NoiseError(f"lock point gives Kd {kd:.3g} s/V and Icp {icp:.3g} A")
    return {"band": band, "vctrl": vctrl, "kd": float(kd), "icp": icp}


# Decks

def circuit_lines(title, header, netlist, band, vctrl, vdd):
    """Receiver, line with its bias at a fixed vctrl, tap buffers and the detector, as the line bench
    builds them, with the forwarded clock of the loop bench."""
    body = [f"noise estimate: {title}"] + line.header_lines(title, header, netlist, line.detector_lines(netlist))[2:]
    body += loop.clock_source(PERIOD)
    body += ["xrx ckin_p ckin_n rxo vdd vss rx"]
    body += line.bias_lines(vctrl)
    body += line.driven_lines([(0.0, band)], vdd)
    body += line.line_instance() + line.line_start()
    return body


def transient_lines(deck, stop, probes):
    # Tighter tolerances than the defaults cost four times the CPU. The kicks come in pairs of both
    # signs instead, which cancels most of what the time points add to a shift.
    vectors = [f"v({node})" for node in probes]
    return [*line.save_lines(vectors), f".tran {MAX_STEP / 4:.3e} {stop:.5e} 0 {MAX_STEP:.3e}",
            ".control", "run", "set wr_singlescale", "set wr_vecnames",
            f"wrdata {deck.with_suffix('.txt').name} " + " ".join(vectors),
            "quit", ".endc", ".end"]


def cell_nodes(netlist_text, cell):
    """Ports and internal nodes of a subcircuit in the netlist."""
    ports, body = subckt(netlist_text, cell)
    nodes = []
    for entry in body:
        fields = entry.split()
        if not fields or fields[0].startswith("*"):
            continue
        kind = fields[0][0].lower()
        count = {"n": 4, "m": 4, "c": 2, "r": 2, "v": 2, "i": 2}.get(kind, 0)
        nodes += [node for node in fields[1:1 + count] if "=" not in node]
    internal = [node for node in dict.fromkeys(nodes) if node not in ports and node not in ("0", "vdd", "vss")]
    return ports, internal


def subckt(netlist_text, cell):
    """Ports and body lines of a subcircuit, with continuation lines joined."""
    joined = re.sub(r"\n\+", " ", netlist_text)
    found = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s(.*?)$(.*?)^\.ends", joined)
    if not found:
        raise NoiseError(f"the netlist has no subcircuit {cell}")
    return found.group(1).split(), found.group(2).strip().splitlines()


def timing_probes(netlist_text):
    probes = [node for node, _, _ in WAVE] + ["vn", "vp"]
    for node_class in CLASSES:
        _, internal = cell_nodes(netlist_text, node_class.cell)
        probes += [node_class.node, *node_class.held.values()]
        probes += [f"{node_class.instance}.{node}" for node in internal if not node.startswith("plate")]
    return list(dict.fromkeys(probes))


def timing_deck(workdir, header, netlist, point, vdd):
    deck = Path(workdir) / "noise_timing.sp"
    body = circuit_lines("noise_timing", header, netlist, point["band"], point["vctrl"], vdd)
    body += transient_lines(deck, TIMING_CYCLES * PERIOD, timing_probes(Path(netlist).read_text()))
    deck.write_text("\n".join(body) + "\n")
    return deck


def run(deck, wave=True):
    """Run one deck; returns its CPU seconds. The kit's aborts exit 0, so the log is read too."""
    with simulator_slot():
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, text=True,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        text = process.stdout.read()
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    deck.with_suffix(".log").write_text(text)
    bad = [entry for entry in text.splitlines()
           if entry.lower().lstrip().startswith(("error", "fatal")) or "timestep too small" in entry.lower()
           or "aborted" in entry.lower() or "no such vector" in entry.lower()]
    if code != 0 or bad or (wave and not deck.with_suffix(".txt").is_file()):
        raise NoiseError(f"{deck.name} failed: " + "; ".join(bad[:3] or [f"exit {code}"]))
    return usage.ru_utime + usage.ru_stime


# Edges of the wave

def wave_edges(t, v, start, level):
    """Crossing times of every edge of WAVE in the wave whose input edge starts at `start`."""
    edges = {}
    for node, polarity, after in WAVE:
        name = f"v({node})"
        if name not in v:
            raise NoiseError(f"the waveform has no {name}")
        found = dllmeas.crossings(t, v[name], level[node], polarity)
        begin = start if after is None else edges[after]
        found = found[found > begin]
        if found.size == 0:
            raise NoiseError(f"no {polarity} edge at {node} after {begin:.4g} s")
        edges[node] = float(found[0])
    return edges


def swing(t, values, after):
    keep = t > after
    low, high = float(values[keep].min()), float(values[keep].max())
    if not high - low > 0.2:
        raise NoiseError(f"a node swings only {high - low:.3f} V")
    return low, high


def transition(t, values, at, low, high):
    """20 to 80 % time of the edge that crosses mid-swing at `at`."""
    window = (t > at - PERIOD / 4) & (t < at + PERIOD / 4)
    times, wave = t[window], values[window]
    rising = np.interp(at + 1e-12, times, wave) > np.interp(at - 1e-12, times, wave)
    polarity = "rise" if rising else "fall"
    first = dllmeas.crossings(times, wave, low + (0.2 if rising else 0.8) * (high - low), polarity)
    last = dllmeas.crossings(times, wave, low + (0.8 if rising else 0.2) * (high - low), polarity)
    first, last = first[first < at], last[last > at]
    if first.size == 0 or last.size == 0:
        raise NoiseError(f"the edge at {at:.4g} s is not complete in its window")
    return float(last[0] - first[-1])


def timing_figures(wave, netlist_text, cycle=3):
    """Crossings, transition times and the bias of every kicked cell at its node's crossing, from
    the timing run's wave that starts at input edge `cycle`."""
    t, v = dllmeas.read_wrdata(wave)
    level, ranges = {}, {}
    for node, _, _ in WAVE:
        ranges[node] = swing(t, v[f"v({node})"], (cycle - 1) * PERIOD)
        level[node] = sum(ranges[node]) / 2
    start = cycle * PERIOD + loop.CLOCK_DELAY
    edges = wave_edges(t, v, start, level)
    figures = {"edges": edges, "level": level, "cycle": cycle, "bias": {}, "rise": {},
               "swing": {node: high - low for node, (low, high) in ranges.items()}}
    for node_class in CLASSES:
        at = edges[node_class.node]
        scale = node_class.scale or node_class.node
        low, high = ranges[scale]
        figures["rise"][node_class.name] = transition(t, v[f"v({scale})"], edges[scale], low, high)
        _, internal = cell_nodes(netlist_text, node_class.cell)
        held = {pin: float(np.interp(at, t, v[f"v({node})"])) for pin, node in node_class.held.items()}
        inside = {node: float(np.interp(at, t, v[f"v({node_class.instance}.{node})"])) for node in internal
                  if f"v({node_class.instance}.{node})" in v}
        figures["bias"][node_class.name] = {"held": held, "inside": inside, "level": level[node_class.node],
                                            "vn": float(np.mean(v["v(vn)"])), "vp": float(np.mean(v["v(vp)"]))}
    return figures


# Device noise at the bias points

def cell_copy(netlist_text, cell, name, exposed):
    """The cell's subcircuit under a new name, with internal nodes brought out as ports."""
    ports, body = subckt(netlist_text, cell)
    return [f".subckt {name} {' '.join(ports + list(exposed))}"] + body + [f".ends {name}"]


def noise_deck(workdir, header, netlist, node_class, bias, band):
    """The node's cell with its pins and the driver's gate held as during the edge, and the node held
    at mid-swing by vsense. hmeter turns the noise current into vsense into volts (1 ohm), so the
    output spectrum is S_i in A^2/Hz."""
    netlist_text = Path(netlist).read_text()
    ports, internal = cell_nodes(netlist_text, node_class.cell)
    exposed = [node for node in list(node_class.held) + [node_class.sensed] if node in internal]
    copy = f"{node_class.cell}_{node_class.name}"
    coarse, fine = divmod(band, 16)
    pins = []
    for port in ports + exposed:
        if port == node_class.sensed:
            pins.append("sense")
        elif port in node_class.held:
            pins.append(f"hold_{port}")
        elif port in ("vdd", "vss"):
            pins.append(port)
        elif re.fullmatch(r"c\[(\d+)\]", port):
            pins.append("vdd" if coarse > int(port[2:-1]) else "vss")
        elif port == "f":
            pins.append("vdd" if STAGE - 1 < fine else "vss")
        else:
            pins.append(f"free_{port}")
    deck = Path(workdir) / f"noise_{node_class.name}.sp"
    body = [f"noise estimate: device noise into {node_class.node} at its crossing", f".include {header}",
            f".include {netlist}", ".param mm=0", ".option rshunt=1e9",
            *cell_copy(netlist_text, node_class.cell, copy, exposed),
            "vsupply vdd 0 'vdd'", "vground vss 0 0",
            f"vsense sense 0 dc {bias['level']:.6f} ac 1", "hmeter meter 0 vsense 1"]
    body += [f"vhold_{pin} hold_{pin} 0 {value:.6f}" for pin, value in bias["held"].items()]
    body.append(f"xcell {' '.join(pins)} {copy}")
    body += load_lines(node_class.loads, bias, band)
    sets = [f"v(xcell.{node})={value:.6f}" for node, value in bias["inside"].items() if node not in exposed]
    body += [".nodeset " + " ".join(sets[k:k + 6]) for k in range(0, len(sets), 6)]
    body += noise_control(deck, "v(meter) vsense")
    deck.write_text("\n".join(body) + "\n")
    return deck


def load_lines(loads, bias, band):
    """The next stages on an output node, so that its capacitance and the kick sized from it are
    those of the core."""
    coarse, fine = line.band_lines(band)
    gates = " ".join("vdd" if coarse[j] else "vss" for j in range(30, -1, -1))
    lines = []
    if "stage" in loads:
        lines += [f"vload_vn load_vn 0 {bias['vn']:.6f}", f"vload_vp load_vp 0 {bias['vp']:.6f}",
                  f"xload_stage sense load_stage load_vn load_vp {gates} {'vdd' if fine[0] else 'vss'} vdd vss dstage"]
    if "tapbuf" in loads:
        lines.append("xload_tapbuf sense load_tapbuf vdd vss tapbuf")
    if "sampler" in loads:
        lines.append("cload_sampler sense vss 2f")
    return lines


def noise_control(deck, output):
    """The node's capacitance at 1 GHz, then the noise spectrum. noise1 holds the spectrum and noise2
    the integrated noise."""
    return [".control", "ac lin 1 1e9 1e9", "let cnode = abs(imag(i(vsense)))/(2*pi*1e9)",
            "echo \"cnode = $&cnode\"", f"noise {output} dec {NOISE_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g}",
            "setplot noise1", "set wr_singlescale", "set wr_vecnames",
            f"wrdata {deck.with_suffix('.txt').name} onoise_spectrum", "quit", ".endc", ".end"]


# Kicks

def kick_plan(taus=None, signs=SIGNS):
    """(class, tau, sign) kicks of each group, at each class's own taus unless `taus` is given. Every
    kick comes in both signs, and half their difference cancels what the kick's own time points and
    the second order add to the shift."""
    groups = {}
    for node_class in CLASSES:
        if node_class.kicked_as:
            continue
        groups.setdefault(node_class.group, []).extend(
            (node_class, tau, sign) for tau in (taus or node_class.taus) for sign in signs)
    return groups


def schedule(groups, settle=SETTLE_CYCLES, every=REFERENCE_EVERY):
    """Waves after the settling cycles: every `every`-th one unkicked, the others each carrying the
    next kick of every group that has one left. Returns {wave: {group: (class, tau, sign)}}."""
    waves, queues, wave = {}, {name: list(kicks) for name, kicks in groups.items()}, settle
    while any(queues.values()):
        if (wave - settle) % every == 0:
            waves[wave] = {}
        else:
            waves[wave] = {name: queue.pop(0) for name, queue in queues.items()
                           if queue and not queues.get(WAITS_FOR.get(name, ""))}
        wave += 1
    waves[wave] = {}
    return waves


def split_waves(waves, parts, settle=SETTLE_CYCLES):
    """The schedule cut into `parts` decks at unkicked waves where every group has finished its
    pairs, as near equal lengths as those allow. Each deck keeps the cut wave at both its ends and
    is renumbered to start after its own settling cycles."""
    order = sorted(waves)
    done, cuts = {}, []
    for before, wave in zip(order, order[1:-1]):
        for group in waves[before]:
            done[group] = done.get(group, 0) + 1
        if not waves[wave] and all(count % 2 == 0 for count in done.values()):
            cuts.append(wave)
    chosen = []
    for part in range(1, parts):
        target = order[0] + part * (order[-1] - order[0]) / parts
        candidates = [wave for wave in cuts if wave not in chosen and (not chosen or wave > chosen[-1])]
        if not candidates:
            raise NoiseError(f"the kick schedule has no place for cut {part} of {parts - 1}")
        chosen.append(min(candidates, key=lambda wave: abs(wave - target)))
    bounds = [order[0]] + chosen + [order[-1]]
    decks = []
    for first, last in zip(bounds, bounds[1:]):
        deck = {wave - first + settle: dict(waves[wave]) for wave in order if first <= wave <= last}
        if sum(1 for kicks in deck.values() if not kicks) < 4:
            raise NoiseError(f"a kick deck from wave {first} to {last} has fewer than four unkicked waves")
        decks.append(deck)
    return decks


def kick_charge(capacitance, swing, fraction=KICK_FRACTION):
    return fraction * capacitance * swing


def kick_deck(workdir, name, header, netlist, point, vdd, timing, charges, waves):
    """One transient with triangular charge kicks on the scheduled nodes, each placed at tau times
    the node's 20-80 % time from its crossing."""
    deck = Path(workdir) / f"{name}.sp"
    body = circuit_lines(name, header, netlist, point["band"], point["vctrl"], vdd)
    pulses = {}
    for wave, kicks in waves.items():
        for node_class, tau, sign in kicks.values():
            at = nominal(timing, node_class.node, wave) + tau * timing["rise"][node_class.name]
            peak = 2 * sign * charges[node_class.name] / KICK_WIDTH
            pulses.setdefault(node_class.node, []).append((at, peak))
    body.append("* charge kicks, current into the node")
    for index, (node, kicks) in enumerate(sorted(pulses.items())):
        points = ["0 0"]
        for at, peak in sorted(kicks):
            start = at - KICK_WIDTH / 2
            points += [f"{start:.6e} 0", f"{at:.6e} {peak:.6e}", f"{start + KICK_WIDTH:.6e} 0"]
        body.append(f"ikick{index} 0 {node} pwl(")
        body += [f"+ {entry}" for entry in points] + ["+ )"]
    last = max(waves)
    stop = nominal(timing, "tap16", last) + PERIOD / 4
    probes = sorted({node for pair in READOUT.values() for node in pair if node})
    body += transient_lines(deck, stop, probes)
    deck.write_text("\n".join(body) + "\n")
    return deck


def nominal(timing, node, wave):
    return timing["edges"][node] + (wave - timing["cycle"]) * PERIOD


def wave_offsets(t, v, timing, waves):
    """Measured minus nominal crossing of every read-out node in every wave."""
    polarity = {node: edge for node, edge, _ in WAVE}
    offsets = {}
    for node in sorted({node for pair in READOUT.values() for node in pair if node}):
        name = f"v({node})"
        if name not in v:
            raise NoiseError(f"the kick run wrote no {name}")
        found = dllmeas.crossings(t, v[name], timing["level"][node], polarity[node])
        offsets[node] = {}
        for wave in waves:
            expected = nominal(timing, node, wave)
            if found.size == 0:
                raise NoiseError(f"no {polarity[node]} edge at {node} in the kick run")
            nearest = float(found[np.argmin(np.abs(found - expected))])
            if abs(nearest - expected) > PERIOD / 8:
                raise NoiseError(f"the {node} edge of wave {wave} is {(nearest - expected) * PS:+.1f} ps "
                                 "from where the timing run put it")
            offsets[node][wave] = nearest - expected
    return offsets


def read_kick_deck(t, v, timing, waves):
    """Shifts of one kick deck's edges by (class, tau, sign), and the second differences of each
    group's read-out over the deck's unkicked waves.

    The line is still settling by a fraction of a ps over the run, so each kicked wave is compared
    with the unkicked waves on either side of it, interpolated. The second differences leave that
    slow drift out of the scatter.
    """
    offsets = wave_offsets(t, v, timing, waves)
    references = np.array(sorted(wave for wave, kicks in waves.items() if not kicks))
    if references.size < 4:
        raise NoiseError(f"only {references.size} unkicked waves in a kick deck, 4 are needed")

    def readout(group, wave):
        early, late = READOUT[group]
        return offsets[late][wave] - (offsets[early][wave] if early else 0.0)

    # The last unkicked wave comes off the grid when the kicks run out early, so each unkicked wave
    # is compared with the straight line through its neighbours, not with their mean.
    trend, second = {}, {}
    between = (references[1:-1] - references[:-2]) / (references[2:] - references[:-2])
    for group in READOUT:
        trend[group] = np.array([readout(group, wave) for wave in references])
        second[group] = trend[group][1:-1] - ((1 - between) * trend[group][:-2] + between * trend[group][2:])

    found = {}
    for wave, kicks in waves.items():
        if not references[0] < wave < references[-1] and kicks:
            raise NoiseError(f"kicked wave {wave} has no unkicked wave on one side")
        for group, (node_class, tau, sign) in kicks.items():
            shift = readout(group, wave) - float(np.interp(wave, references, trend[group]))
            found.setdefault((node_class.name, tau), []).append((sign, shift))

    # both signs of a kick in the same deck, once each
    shifts = {}
    for (name, tau), kicks in found.items():
        signs = sorted(sign for sign, _ in kicks)
        if signs != [-1, 1]:
            raise NoiseError(f"{name} at tau {tau:g} was kicked with signs {signs} in its deck, "
                             "not once in both signs")
        shifts.update({(name, tau, sign): shift for sign, shift in kicks})
    return shifts, second


def merge_kick_decks(decks, charges, taus=None):
    """h(tau) of every class in s/C from the (shifts, second differences) of every kick deck, at each
    class's own taus unless `taus` is given, and the scatter of each group's read-out, pooled as the
    RMS of every deck's second differences."""
    if not decks:
        raise NoiseError("no kick decks to merge")
    shifts = {}
    for deck_shifts, _ in decks:
        for key, shift in deck_shifts.items():
            if key in shifts:
                raise NoiseError(f"{key[0]} at tau {key[1]:g} was kicked in two decks")
            shifts[key] = shift

    scatter = {}
    for group in READOUT:
        second = np.concatenate([np.asarray(differences[group], dtype=float) for _, differences in decks])
        if second.size == 0:
            raise NoiseError(f"the kick decks give no second differences for {group}")
        scatter[group] = float(np.sqrt(np.mean(second ** 2) / 1.5))

    kicked = [node_class for node_class in CLASSES if not node_class.kicked_as]
    sensitivity = {}
    for node_class in kicked:
        sensitivity[node_class.name] = {}
        for tau in taus or node_class.taus:
            pair = [shifts.pop((node_class.name, tau, sign), None) for sign in (1, -1)]
            if None in pair:
                raise NoiseError(f"{node_class.name} has no kick pair at tau {tau:g} in any deck")
            sensitivity[node_class.name][tau] = (pair[0] - pair[1]) / (2 * charges[node_class.name])
    if shifts:
        name, tau, _ = sorted(shifts)[0]
        raise NoiseError(f"{name} was kicked at tau {tau:g}, outside the planned taus")
    for node_class in CLASSES:
        if node_class.kicked_as:
            sensitivity[node_class.name] = dict(sensitivity[node_class.kicked_as])

    for node_class in kicked:
        largest = max(abs(h) for h in sensitivity[node_class.name].values()) * charges[node_class.name]
        floor = SHIFT_MARGIN * scatter[node_class.group]
        if not largest > floor:
            raise NoiseError(f"{node_class.name}: the largest kick moved its edge by {largest * PS:.4f} ps, "
                             f"under {SHIFT_MARGIN:g} times the scatter of the unkicked waves "
                             f"({scatter[node_class.group] * PS:.4f} ps)")
    return sensitivity, scatter


def kick_tails(sensitivity, charges, scatter):
    """Shift at the first and the last tau as shares of the largest, for every kicked class. Fails
    where either end is above TAIL_LIMIT and clear of the scatter, since h would then be cut off."""
    tails = {}
    for node_class in CLASSES:
        if node_class.kicked_as:
            continue
        order = sorted(sensitivity[node_class.name])
        shifts = np.array([abs(sensitivity[node_class.name][tau]) for tau in order]) * charges[node_class.name]
        peak = float(shifts.max())
        if not peak > 0:
            raise NoiseError(f"{node_class.name}: no kick moved its edge")
        floor = TAIL_SCATTER * scatter[node_class.group]
        for end, tau, shift in (("first", order[0], shifts[0]), ("last", order[-1], shifts[-1])):
            if shift > TAIL_LIMIT * peak and shift > floor:
                raise NoiseError(f"{node_class.name}: the kick at the {end} tau ({tau:+g}) still moves its edge by "
                                 f"{shift * PS:.4f} ps, {100 * shift / peak:.0f} % of the largest shift and above "
                                 f"{TAIL_SCATTER:g} times the scatter ({scatter[node_class.group] * PS:.4f} ps)")
        tails[node_class.name] = (float(shifts[0] / peak), float(shifts[-1] / peak))
    return tails


def largest_tails(tails):
    """The largest share at the first tau and the largest at the last, over the classes."""
    if not tails:
        raise NoiseError("no kicked class to take the ends of h from")
    return max(lead for lead, _ in tails.values()), max(tail for _, tail in tails.values())


def isf_integrals(taus, h, rise):
    """Integrals of h and h^2 over tau. Each sample stands for the interval halfway to its neighbours,
    and the end samples for half a spacing beyond them."""
    taus = np.asarray(taus, dtype=float) * rise
    h = np.asarray(h, dtype=float)
    if taus.size < 2 or taus.shape != h.shape or np.any(np.diff(taus) <= 0):
        raise NoiseError("sensitivity samples must be two or more at rising tau")
    edges = np.concatenate([[taus[0] - (taus[1] - taus[0]) / 2], (taus[1:] + taus[:-1]) / 2,
                            [taus[-1] + (taus[-1] - taus[-2]) / 2]])
    width = np.diff(edges)
    return float(np.sum(width * h)), float(np.sum(width * h ** 2))


# Spectra

def read_spectrum(path):
    """Frequency and noise density squared (A^2/Hz through the 1 ohm meter) of a .noise run."""
    t, v = dllmeas.read_wrdata(path)
    if "onoise_spectrum" not in v:
        raise NoiseError(f"{Path(path).name} holds no onoise_spectrum")
    if t.size < 10 or np.any(np.diff(t) <= 0) or t[0] <= 0:
        raise NoiseError(f"{Path(path).name} is not a rising frequency sweep")
    density = np.asarray(v["onoise_spectrum"], dtype=float)
    if np.any(density < 0):
        raise NoiseError(f"{Path(path).name} has a negative noise density")
    return t, density ** 2


def fit_white_flicker(frequency, spectrum, stop=FIT_STOP):
    """S = white + K/f by least squares on the relative error, up to `stop`. Returns white, K and the
    largest relative misfit."""
    keep = frequency <= stop
    f, s = frequency[keep], spectrum[keep]
    if f.size < 4 or np.any(s <= 0):
        raise NoiseError("too few positive points to fit the noise spectrum")
    matrix = np.column_stack([1 / s, 1 / (f * s)])
    (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones_like(f), rcond=None)
    if flicker < 0:
        flicker = 0.0
        white = float(np.sum(1 / s) / np.sum(1 / s ** 2))
    if white < 0:
        white = 0.0
        flicker = float(np.sum(1 / (f * s)) / np.sum(1 / (f * s) ** 2))
    misfit = float(np.max(np.abs((white + flicker / f) / s - 1)))
    return float(white), float(flicker), misfit


# Loop shaping
#
# The model steps once per input edge. With D the tap-16 delay less T, x the white timing noise at
# the detector and w the control path's own drift per cycle:
#     e[n] = D[n] + x[n],   D[n+1] = D[n] - g e[n-L] + w[n]
# so that D(z) (z - 1 + g z^-L) = -g z^-L X(z) + W(z). Tap 16 carries D plus the noise of its own
# edge, which gives for each source:
#     line (x = l, and l at tap 16):      E(z) = (z - 1) / (z - 1 + g z^-L)
#     control (open-loop drift W/(z-1)):  E(z)
#     receiver (x = r[n] - r[n+1], r at tap 16 too):  R(z) = 1 + g z^-L (z - 1) / (z - 1 + g z^-L)
#     detector (x = p only):              E(z) - 1 = -g z^-L / (z - 1 + g z^-L)
#     tap buffer 16 (outside the loop):   1

def transfers(frequency, gain, latency, f_in=FREQ):
    z = np.exp(2j * np.pi * np.asarray(frequency, dtype=float) / f_in)
    loop_denominator = z - 1 + gain * z ** (-latency)
    shaped = (z - 1) / loop_denominator
    return {"line": shaped, "control": shaped,
            "rx": 1 + gain * z ** (-latency) * (z - 1) / loop_denominator,
            "detector": shaped - 1, "tapbuf": np.ones_like(z)}


def check_stable(gain, latency):
    """Poles of z^(L+1) - z^L + g = 0 inside the unit circle."""
    if not gain > 0:
        raise NoiseError(f"loop gain {gain:.4g} is not positive")
    poles = np.roots([1.0, -1.0] + [0.0] * (latency - 1) + [gain]) if latency >= 1 else np.array([1 - gain])
    if np.any(np.abs(poles) >= 1):
        raise NoiseError(f"the linearised loop with g = {gain:.4g} and L = {latency} is unstable")


def bandwidth(gain, latency, f_in=FREQ):
    """-3 dB frequency of the closed loop g z^-L / (z - 1 + g z^-L), the share of an input period
    change that D follows."""
    frequency = np.linspace(f_in * 1e-6, f_in / 2, 20001)
    follow = np.abs(transfers(frequency, gain, latency, f_in)["detector"])
    below = np.nonzero(follow < 1 / np.sqrt(2))[0]
    if below.size == 0:
        raise NoiseError("the closed loop never falls 3 dB below Nyquist")
    k = below[0]
    if k == 0:
        return float(frequency[0])
    return float(np.interp(1 / np.sqrt(2), [follow[k], follow[k - 1]], [frequency[k], frequency[k - 1]]))


def integrate(frequency, density):
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    return float(np.sum(np.diff(frequency) * (density[1:] + density[:-1]) / 2))


# Control path

def control_lines(title, header, netlist, vctrl, vdd, band):
    """Bias cell and pump with vctrl held by vsense, and every stage's starve gates as the load of vn
    and vp."""
    coarse, fine = line.band_lines(band)
    gates = " ".join("vdd" if coarse[j] else "vss" for j in range(30, -1, -1))
    body = [f"noise estimate: {title}", f".include {header}", f".include {netlist}", ".param mm=0",
            ".option rshunt=1e9", "vsupply vdd 0 'vdd'", "vground vss 0 0",
            f"vlate late 0 {vdd:.4f}", f"ven en 0 {vdd:.4f}", "vpre1 pre1 0 0", "vpre0 pre0 0 0",
            f"vsense vctrl 0 dc {vctrl:.6f} ac 1", "hmeter meter 0 vsense 1",
            "xbias vctrl vn vp vhi vlo vpf vpm vps vdd vss bias",
            "xcp late vdd en pre1 pre0 vpf vpm vps vn vp vctrl vdd vss cp"]
    body += [f"xload{k} vss load{k} vn vp {gates} {'vdd' if k < len(fine) and fine[k] else 'vss'} vdd vss dstage"
             for k in range(line.STAGES + 2)]
    return body


def gain_deck(workdir, header, netlist, vctrl, vdd, band, span=0.005):
    deck = Path(workdir) / "noise_bias_gain.sp"
    body = control_lines("bias gains", header, netlist, vctrl, vdd, band)
    body += [".control", f"dc vsense {vctrl - span:.6f} {vctrl + span:.6f} {span:.6f}",
             f"let gain_vn = (v(vn)[2] - v(vn)[0]) / {2 * span:g}",
             f"let gain_vp = (v(vp)[2] - v(vp)[0]) / {2 * span:g}",
             "echo \"gain_vn = $&gain_vn\"", "echo \"gain_vp = $&gain_vp\"", "quit", ".endc", ".end"]
    deck.write_text("\n".join(body) + "\n")
    return deck


def control_deck(workdir, header, netlist, vctrl, vdd, band, weights):
    """Pump current noise into vctrl while it sources and while it sinks, then the bias cell's own
    noise on vn and vp, summed with weights that refer it to vctrl."""
    deck = Path(workdir) / "noise_control.sp"
    body = control_lines("control path", header, netlist, vctrl, vdd, band)
    body.append(f"bsum sum 0 v = {weights[0]:.6e} * v(vn) + {weights[1]:.6e} * v(vp)")
    sweep = f"dec {NOISE_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g}"
    body += [".control", "set wr_singlescale", "set wr_vecnames"]
    for name, late, output in (("up", vdd, "v(meter)"), ("down", 0.0, "v(meter)"), ("bias", vdd, "v(sum)")):
        body += [f"alter vlate dc = {late:.4f}", f"noise {output} vsense {sweep}", "setplot noise1",
                 f"wrdata noise_control_{name}.txt onoise_spectrum", "destroy all"]
    body += ["quit", ".endc", ".end"]
    deck.write_text("\n".join(body) + "\n")
    return deck


def echoed(text, name):
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise NoiseError(f"the log printed {name} {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise NoiseError(f"{name} = {found[0]} is not a number") from None
    if not np.isfinite(value):
        raise NoiseError(f"{name} is {found[0]}")
    return value


# Estimate

def white_and_flicker(classes, isf, fits):
    """Per-edge white variance (s^2) and flicker coefficient (s^2, times 1/f) of each source."""
    white = {source: 0.0 for source in SOURCES}
    flicker = {source: 0.0 for source in SOURCES}
    for node_class in classes:
        first, second = isf[node_class.name]
        s_white, s_flicker, _ = fits[node_class.name]
        for source, count in node_class.counts.items():
            white[source] += count * 0.5 * s_white * second
            flicker[source] += count * first ** 2 * s_flicker
    return white, flicker


def tap16_spectra(frequency, white, flicker, control, gain, latency, f_in=FREQ):
    """One-sided PSD of tap 16's timing (s^2/Hz) from each source. A white per-edge sequence of
    variance s^2 has 2 s^2 / f_in on [0, f_in/2]."""
    shaping = transfers(frequency, gain, latency, f_in)
    spectra = {}
    for source in SOURCES:
        own = 2 * white[source] / f_in + flicker[source] / frequency
        if source == "control":
            own = own + control
        spectra[source] = own * np.abs(shaping[source]) ** 2
    return spectra


def spectrum_at(frequency, table):
    """Density of a .noise table (frequency, density) at `frequency`, interpolated in log-log between
    the sweep's points. Nothing is extrapolated, so a frequency outside the sweep fails."""
    table_frequency, table_density = (np.asarray(values, dtype=float) for values in table)
    frequency = np.asarray(frequency, dtype=float)
    if table_frequency.ndim != 1 or table_frequency.shape != table_density.shape or table_frequency.size < 2:
        raise NoiseError("a noise table needs two or more points of frequency and density")
    if np.any(np.diff(table_frequency) <= 0) or table_frequency[0] <= 0:
        raise NoiseError("a noise table's frequencies must rise from above zero")
    if not np.all(np.isfinite(table_density)) or np.any(table_density <= 0):
        raise NoiseError("a noise table holds a density that is not a positive number")
    low, high = table_frequency[0] * (1 - 1e-9), table_frequency[-1] * (1 + 1e-9)
    if frequency.size and (frequency.min() < low or frequency.max() > high):
        raise NoiseError(f"{frequency.min():.3g} to {frequency.max():.3g} Hz is not inside the noise sweep, "
                         f"{table_frequency[0]:.3g} to {table_frequency[-1]:.3g} Hz")
    return np.exp(np.interp(np.log(frequency), np.log(table_frequency), np.log(table_density)))


def common_sweep(tables):
    """Lowest and highest frequency that every .noise table reaches."""
    tables = list(tables)
    if not tables:
        raise NoiseError("no noise tables")
    return max(float(table[0][0]) for table in tables), min(float(table[0][-1]) for table in tables)


def pump_spectrum(frequency, kd, cf, up, down):
    """Open-loop tap-16 delay noise (s^2/Hz) of the pump: the mean of its noise currents while it
    sources and while it sinks, integrated on Cf and through Kd. The pump steers its current into
    vctrl for the whole cycle."""
    current = (spectrum_at(frequency, up) + spectrum_at(frequency, down)) / 2
    return kd ** 2 * current / (2 * np.pi * np.asarray(frequency, dtype=float) * cf) ** 2


def bias_spectrum(frequency, kd, bias):
    """Open-loop tap-16 delay noise (s^2/Hz) of the bias cell's noise on vn and vp, referred to vctrl."""
    return kd ** 2 * spectrum_at(frequency, bias)


def control_spectrum(frequency, kd, cf, up, down, bias):
    return pump_spectrum(frequency, kd, cf, up, down) + bias_spectrum(frequency, kd, bias)


def fit_misfit_in_band(table, low=BAND_LOW, high=BAND_HIGH):
    """The largest factor by which a white plus K/f fit (to FIT_STOP) misses the table in the band,
    for the log, since the control path uses the table itself."""
    frequency, density = (np.asarray(values, dtype=float) for values in table)
    white, flicker, _ = fit_white_flicker(frequency, density)
    keep = (frequency >= low) & (frequency <= high)
    if not np.any(keep):
        raise NoiseError("the noise table has no point in the band")
    ratio = (white + flicker / frequency[keep]) / density[keep]
    return float(max(ratio.max(), 1 / ratio.min()))


def detector_noise(white_variance, frequency, bias, step, latency, f_in=FREQ):
    """sigma_e (s), the loop gain g and the bias share of sigma_e^2 (s^2), from the white timing
    noise at the detector (variance per decision) and the shared bias noise (open-loop density on
    `frequency`, which must run up to f_in/2).

    The detector sees the bias noise as the loop shapes D, through E(z), and E(z) depends on g and so
    on sigma_e itself. The two are solved together by iteration, which converges because more noise
    lowers g and the loop then passes a little more of it.
    """
    frequency, bias = np.asarray(frequency, dtype=float), np.asarray(bias, dtype=float)
    if frequency.size < 2 or frequency.shape != bias.shape or np.any(np.diff(frequency) <= 0):
        raise NoiseError("the bias noise for sigma_e needs a rising frequency grid")
    if abs(frequency[-1] / (f_in / 2) - 1) > 1e-6:
        raise NoiseError(f"the bias noise for sigma_e ends at {frequency[-1]:.4g} Hz, not at f_in/2")
    if not white_variance > 0 or not step > 0:
        raise NoiseError(f"white variance {white_variance:.3g} s^2 and pump step {step:.3g} s must be positive")
    sigma = np.sqrt(white_variance)
    for _ in range(200):
        gain = step * np.sqrt(2 / np.pi) / sigma
        check_stable(gain, latency)
        shaped = integrate(frequency, bias * np.abs(transfers(frequency, gain, latency, f_in)["control"]) ** 2)
        updated = np.sqrt(white_variance + shaped)
        if abs(updated - sigma) <= 1e-9 * updated:
            gain = step * np.sqrt(2 / np.pi) / updated
            check_stable(gain, latency)
            return float(updated), float(gain), float(shaped)
        sigma = updated
    raise NoiseError("sigma_e with the bias noise did not converge")


def write_csv(path, frequency, spectra):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz", *[f"{source}_s2_per_hz" for source in SOURCES], "total_s2_per_hz"])
        for k, f in enumerate(frequency):
            row = [spectra[source][k] for source in SOURCES]
            writer.writerow([f"{f:.6e}", *[f"{value:.6e}" for value in row], f"{sum(row):.6e}"])


def estimate(workdir, header, netlist, scalars, tables, temp, vdd, label, workers=None):
    """The jitter estimate at one corner; returns its figures. Its decks run in workdir/noise with
    the .spiceinit of workdir, the timing run first and the others side by side on `workers` threads
    (blocks.WORKERS by default)."""
    if workers is None:
        workers = blocks.WORKERS
    folder = Path(workdir) / "noise"
    folder.mkdir(exist_ok=True)
    init = Path(workdir) / ".spiceinit"
    if not init.is_file():
        raise NoiseError(f"{init} is missing")
    (folder / ".spiceinit").write_text(init.read_text())
    netlist_text = Path(netlist).read_text()

    point = lock_point(scalars, tables, temp)
    latency = int(scalars["pd_latency"])
    cf = float(scalars["cf"])
    log(f"noise: lock point at {temp:g} C from the line table: band {point['band']}, vctrl {point['vctrl']:.4f} V, "
        f"Kd {point['kd'] * 1e9:.3f} ps/mV, Icp {point['icp'] * 1e9:.2f} nA")

    deck = timing_deck(folder, header, netlist, point, vdd)
    parts = {"timing": run(deck)}
    timing = timing_figures(deck.with_suffix(".txt"), netlist_text)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        try:
            # The kick decks need the charges from the .noise decks, and the control deck needs the
            # bias gains. The gain deck goes first, so that the control deck is done soon after the
            # first kick deck.
            gain = gain_deck(folder, header, netlist, point["vctrl"], vdd, point["band"])
            gain_run = pool.submit(run, gain, False)
            noise_runs = {}
            for node_class in CLASSES:
                deck = noise_deck(folder, header, netlist, node_class, timing["bias"][node_class.name], point["band"])
                noise_runs[node_class.name] = deck, pool.submit(run, deck)

            fits, charges = {}, {}
            parts["device noise"] = 0.0
            for node_class in CLASSES:
                deck, done = noise_runs[node_class.name]
                parts["device noise"] += done.result()
                capacitance = echoed(deck.with_suffix(".log").read_text(), "cnode")
                charges[node_class.name] = kick_charge(capacitance, timing["swing"][node_class.node],
                                                       node_class.fraction)
                fits[node_class.name] = fit_white_flicker(*read_spectrum(deck.with_suffix(".txt")))
                white, flicker, misfit = fits[node_class.name]
                log(f"noise: {node_class.name} ({node_class.node}): {capacitance * 1e15:.2f} fF at its crossing, "
                    f"S_i {white:.3e} A^2/Hz white + {flicker:.3e} A^2 / f, fit within {misfit * 100:.0f} % "
                    f"to {FIT_STOP / 1e9:g} GHz, kick {charges[node_class.name] * 1e15:.4f} fC")

            # kick decks, each with its own settling cycles and unkicked waves
            kick_runs = []
            for index, waves in enumerate(split_waves(schedule(kick_plan()), KICK_PARTS)):
                deck = kick_deck(folder, f"noise_kicks_{index}", header, netlist, point, vdd, timing, charges,
                                 waves)
                kick_runs.append((deck, waves, pool.submit(run, deck)))

            parts["bias gains"] = gain_run.result()
            text = gain.with_suffix(".log").read_text()
            gains = echoed(text, "gain_vn"), echoed(text, "gain_vp")
            if gains[0] <= 0 or gains[1] >= 0:
                raise NoiseError(f"bias gains dvn/dvctrl {gains[0]:.3g} and dvp/dvctrl {gains[1]:.3g} "
                                 "have the wrong sign")
            # The rising edge's delay splits between the falling mid (vn) and the rising out (vp) of
            # every stage, so each bias line is taken to carry half of Kd.
            weights = (0.5 / gains[0], 0.5 / gains[1])
            deck = control_deck(folder, header, netlist, point["vctrl"], vdd, point["band"], weights)
            parts["control path"] = pool.submit(run, deck, False).result()
            control_tables = {name: read_spectrum(folder / f"noise_control_{name}.txt")
                              for name in ("up", "down", "bias")}
            sweep = common_sweep(control_tables.values())
            log(f"noise: control path from the simulated spectra, log-log between their points over "
                f"{sweep[0]:.3g} to {sweep[1]:.3g} Hz; a white + K/f fit would miss the pump up, pump down and "
                "bias spectra in the band by up to "
                + ", ".join(f"{fit_misfit_in_band(control_tables[name]):.1f}" for name in ("up", "down", "bias"))
                + f" times; dvn/dvctrl {gains[0]:.3f}, dvp/dvctrl {gains[1]:.3f}")

            decks, kick_cpu = [], 0.0
            for deck, waves, done in kick_runs:
                kick_cpu += done.result()
                t, v = dllmeas.read_wrdata(deck.with_suffix(".txt"))
                decks.append(read_kick_deck(t, v, timing, waves))
            parts["kicks"] = kick_cpu
        except BaseException:
            # decks already running are left to finish, the queued ones never start
            pool.shutdown(cancel_futures=True)
            raise
    kicks = sum(len(group) for _, waves, _ in kick_runs for group in waves.values())
    cycles = max(max(waves) + 1 for _, waves, _ in kick_runs)
    log(f"noise: {kicks} kicks in {len(kick_runs)} deck(s) of up to {cycles} cycles, each with its own "
        f"{SETTLE_CYCLES} settling cycles, {kick_cpu:.0f} CPU s in all")
    cpu = sum(parts.values())
    log("noise: CPU s " + ", ".join(f"{name} {seconds:.1f}" for name, seconds in parts.items())
        + f", {cpu:.0f} in all")
    sensitivity, scatter = merge_kick_decks(decks, charges)
    isf = {}
    for node_class in CLASSES:
        taus = sorted(sensitivity[node_class.name])
        h = [sensitivity[node_class.name][tau] for tau in taus]
        isf[node_class.name] = isf_integrals(taus, h, timing["rise"][node_class.name])
        scale = node_class.scale or node_class.node
        if node_class.kicked_as:
            log(f"noise: {node_class.node} not kicked, it takes the sensitivity of {node_class.kicked_as}")
            continue
        log(f"noise: shift of {node_class.node} kicks at tau/t " + ", ".join(f"{tau:+.1f}" for tau in taus)
            + f" (t {timing['rise'][node_class.name] * PS:.1f} ps, the 20-80 % time of {scale}): "
            + ", ".join(f"{value * charges[node_class.name] * PS:+.4f}" for value in h)
            + f" ps for {charges[node_class.name] * 1e15:.4f} fC")

    tails = kick_tails(sensitivity, charges, scatter)
    for node_class in CLASSES:
        if node_class.name in tails:
            lead, tail = tails[node_class.name]
            log(f"noise: {node_class.name} kicks at the first and last tau move its edge by {lead * 100:.1f} "
                f"and {tail * 100:.1f} % of its largest shift")

    white, flicker = white_and_flicker(CLASSES, isf, fits)
    white_detector = white["line"] + 2 * white["rx"] + white["detector"]
    step = point["kd"] * point["icp"] * PERIOD / cf
    nyquist = np.logspace(np.log10(NYQUIST_LOW), np.log10(FREQ / 2), NYQUIST_POINTS)
    bias_open = bias_spectrum(nyquist, point["kd"], control_tables["bias"])
    sigma_e, gain, bias_variance = detector_noise(white_detector, nyquist, bias_open, step, latency)
    log(f"noise: sigma_e {sigma_e * PS:.3f} ps from white noise at the detector {np.sqrt(white_detector) * PS:.3f} ps "
        f"and the shared bias noise {np.sqrt(bias_variance) * PS:.3f} ps rms, shaped by E(z) up to f_in/2")
    frequency = np.logspace(np.log10(BAND_LOW), np.log10(BAND_HIGH), FREQUENCY_POINTS)
    control = control_spectrum(frequency, point["kd"], cf, control_tables["up"], control_tables["down"],
                               control_tables["bias"])
    spectra = tap16_spectra(frequency, white, flicker, control, gain, latency)
    variance = {source: integrate(frequency, spectra[source]) for source in SOURCES}
    total = sum(variance.values())
    closed = np.abs(transfers(frequency, gain, latency)["control"]) ** 2
    parts = {"pump": pump_spectrum(frequency, point["kd"], cf, control_tables["up"], control_tables["down"]),
             "bias": bias_spectrum(frequency, point["kd"], control_tables["bias"])}
    log("noise: control path at tap 16, 1 to 600 MHz, " + ", ".join(
        f"{name} {np.sqrt(integrate(frequency, density * closed)) * PS:.3f} ps" for name, density in parts.items())
        + f" rms, together {np.sqrt(variance['control']) * PS:.3f} ps")
    write_csv(Path(workdir) / "phase_noise.csv", frequency, spectra)

    log(f"noise: ESTIMATE from simulated sensitivities and device noise ({label}), not a noise simulation: "
        "ngspice has no periodic noise analysis and its devices are silent in transient")
    corners = [fits[c.name][1] / fits[c.name][0] for c in CLASSES if fits[c.name][1] > 0 and fits[c.name][0] > 0]
    if corners:
        log(f"noise: the kit's models give flicker noise (K/f) on {len(corners)} of {len(CLASSES)} node classes, "
            f"with corners up to {max(corners) / 1e6:.1f} MHz")
    else:
        log("noise: the kit's models give no flicker noise on any node class")
    log(f"noise: per-edge white rms line {np.sqrt(white['line']) * PS:.3f} ps (stage S{STAGE} times "
        f"{STAGE_COUNTS['line']}), receiver {np.sqrt(white['rx']) * PS:.3f} ps (with S0), tap buffer 16 "
        f"{np.sqrt(white['tapbuf']) * PS:.3f} ps, detector {np.sqrt(white['detector']) * PS:.3f} ps")
    log(f"noise: pump step {step * PS:.4f} ps, latency {latency}, loop gain {gain:.4f}, sampled-loop "
        f"formula {-np.log(1 - min(gain, 0.999)) * FREQ / (2 * np.pi) / 1e6:.2f} MHz")
    lead, tail = largest_tails(tails)
    figures = {"jitter_rms_ps": np.sqrt(total) * PS, "sigma_e_ps": sigma_e * PS,
               **{f"jitter_share_{source}_pct": 100 * variance[source] / total for source in SOURCES},
               "noise_loop_gain": gain, "noise_bandwidth_mhz": bandwidth(gain, latency) / 1e6,
               "noise_control_rms_ps": np.sqrt(variance["control"]) * PS,
               "noise_sigma_e_bias_ps": np.sqrt(bias_variance) * PS,
               "noise_control_sweep_low_hz": sweep[0], "noise_control_sweep_high_hz": sweep[1],
               "noise_kicks": kicks, "noise_kick_lead_pct": 100 * lead, "noise_kick_tail_pct": 100 * tail,
               "noise_scatter_ps": max(scatter.values()) * PS, "noise_cpu_s": cpu}
    return figures, sigma_e
