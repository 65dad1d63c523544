"""Block measurements at one corner for the model's parameter file; the benches import them."""

import ast
import operator
import os
import re
import subprocess
from pathlib import Path

import numpy as np

import dllmeas
import line
from benchcommon import BenchError, band_lines, simulator_slot, workers

ROOT = Path(__file__).resolve().parent.parent
RANGE_ENDS = (-40.0, 125.0)
# vctrl points of the line table, as fractions of its span. Kd rises about fifty times from the top
# of the window to its starved end, so the points crowd there. At ff -40 C the top is so flat that
# points 42 to 56 mV apart differed by less than the chains' scatter and the table rose with vctrl
# at ten bands, so the upper points stay a quarter of the span apart. The middle point is vpm,
# where the carry and supply runs are made.
LINE_POINTS = (0.0, 0.075, 0.15, 0.25, 0.35, 0.5, 0.75, 1.0)
LINE_MIDDLE = LINE_POINTS.index(0.5)
PUMP_POINTS = 8
# The loop runs on until the comparators move the band, and the model holds D flat past its table,
# so the table reaches just past the window. Chains at vlo - 15 mV lost their pulses at ss -40 C.
LINE_OVERHANG = 0.003
# Simulator processes of the model bench at once, over its block runs, model runs and estimate; the
# estimate's own pool used to add up to four more. Three suit CI, where three model corners run beside
# the loop in the spec part and the window fault's full bench at ff sets the fault part's length.
WORKERS = workers("MODEL_WORKERS", 3)


# Running decks

def run_text(deck, allow=()):
    """Run a deck that reports by echo; return its log text and CPU seconds. A log line that names
    one of `allow` is not taken as a failure."""
    with simulator_slot():
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, text=True,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        text = process.stdout.read()
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    deck.with_suffix(".log").write_text(text)
    bad = [entry for entry in text.splitlines()
           if (entry.lower().lstrip().startswith(("error", "fatal")) or "timestep too small" in entry.lower()
               or "aborted" in entry.lower() or "no such vector" in entry.lower())
           and not any(name in entry for name in allow)]
    seconds = usage.ru_utime + usage.ru_stime
    if code != 0 or bad:
        error = BenchError(f"{deck.name} failed: " + "; ".join(bad[:3] or [f"exit {code}"]))
        error.cpu_s = seconds
        raise error
    return text, seconds


def run_wave(deck):
    return None, line.run_deck(deck)


def echoed(text, name):
    """The value of a `name = number` line that a deck echoed; exactly one must be there."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"deck printed {name} {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"{name} = {found[0]} is not a number") from None
    if not np.isfinite(value):
        raise BenchError(f"{name} is {found[0]}")
    return value


# Headers at other temperatures

def header_at(header, temp, workdir):
    """A copy of the corner's header at another temperature."""
    text = Path(header).read_text()
    found = re.findall(r"(?im)^\.temp\s+\S+\s*$", text)
    if len(found) != 1:
        raise BenchError(f"{header} has {len(found)} .temp lines, so its temperature cannot be changed")
    path = Path(workdir) / f"header_{temp:+.0f}.spice"
    path.write_text(re.sub(r"(?im)^\.temp\s+\S+\s*$", f".temp {temp:g}", text))
    return path


# Filter capacitor

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15}
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


def spice_value(text, params):
    """A SPICE value or expression in quotes or braces, with unit suffixes and parameters."""
    body = text.strip().strip("'{}\"").strip()
    number = r"(?<![A-Za-z_])(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|[tgkmunpf])?[a-z]*"

    def scale(match):
        value = float(match.group(1) + (match.group(2) or ""))
        return repr(value * SUFFIX.get((match.group(3) or "").lower(), 1.0))

    body = re.sub(number, scale, body, flags=re.I)
    try:
        tree = ast.parse(body, mode="eval")
    except SyntaxError:
        raise BenchError(f"cannot read the value '{text}'") from None

    def evaluate(node):
        if isinstance(node, ast.Expression):
            return evaluate(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in params:
                raise BenchError(f"'{text}' uses {node.id}, which has no value here")
            return float(params[node.id.lower()])
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](evaluate(node.left), evaluate(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -evaluate(node.operand)
        raise BenchError(f"cannot read the value '{text}'")

    return evaluate(tree)


def filter_capacitance(netlist_text, params, cell="cp", node="vctrl"):
    """Sum of the capacitors on the pump's vctrl pin inside its subcircuit."""
    found = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends", netlist_text)
    if not found:
        raise BenchError(f"the netlist has no subcircuit {cell}")
    total, count = 0.0, 0
    for entry in found.group(0).splitlines():
        fields = entry.split()
        if not fields or not fields[0].lower().startswith("c") or len(fields) < 4:
            continue
        if node not in (fields[1].lower(), fields[2].lower()):
            continue
        extra = [field for field in fields[4:] if field.lower() != "m=1"]
        if extra:
            raise BenchError(f"capacitor line with more than a value: {entry}")
        total += spice_value(fields[3], params)
        count += 1
    if count == 0 or total <= 0:
        raise BenchError(f"no capacitor on {node} in {cell}")
    return total


# Delay line

def line_levels(levels, points=LINE_POINTS):
    """vctrl grid of the line table over the window and just past it."""
    low, high = levels["vlo"] - LINE_OVERHANG, levels["vhi"] + LINE_OVERHANG
    if not levels["vlo"] < levels["vhi"] or low <= 0:
        raise BenchError(f"window from {levels['vlo']:.4f} to {levels['vhi']:.4f} V gives no line table")
    points = np.asarray(points, dtype=float)
    if points.size < 3 or points[0] != 0.0 or points[-1] != 1.0 or np.any(np.diff(points) <= 0):
        raise BenchError(f"line table points {list(points)} must rise from 0 to 1 in at least three steps")
    return low + (high - low) * points


def chain_decks(workdir, tag, header, netlist, vctrls):
    decks = {}
    for index, vctrl in enumerate(vctrls):
        for number, units in enumerate(line.CHAINS):
            deck = line.stage_deck(workdir, f"stages_{tag}_v{index}_{number}", header, netlist, vctrl, units)
            decks[deck] = (index, units)
    return decks


def level_table(runs, count):
    """Stage delay at unit levels 0..32 for each vctrl, from (index, units, delays) of the chains."""
    table = np.full((count, line.UNITS + 1), np.nan)
    for index in range(count):
        mine = [(units, delays) for i, units, delays in runs if i == index]
        level = line.level_delays(mine, 0.0, 0.0)[0]
        table[index] = [level[n] for n in range(line.UNITS + 1)]
    if np.any(~np.isfinite(table)) or np.any(table <= 0):
        raise BenchError("a stage delay is missing or not positive")
    return table


def band_sum(level, band):
    """Sum of the stage delays of a band from the stage delays at each level."""
    return float(sum(level[n] for n in line.stage_units(band)))


def unit_steps(level):
    """Smoothed step of one unit at each level, from a cubic through the stage delays.

    A single chain stage is good to about half a ps, so differences of neighbouring levels
    are too noisy to scale by.
    """
    level = np.asarray(level, dtype=float)
    fit = np.polynomial.Polynomial.fit(np.arange(level.size), level, 3)
    steps = fit.deriv()(np.arange(level.size))
    if np.any(steps <= 0):
        raise BenchError("stage delay does not grow with every unit")
    return steps


def carry_coarse(level, period):
    """Even coarse code c whose carry 16c+15 to 16c+16 lies nearest to D = period."""
    return min(range(0, 31, 2), key=lambda c: abs(band_sum(level, 16 * c + 16) - period))


def carry_excess(direct_low, direct_high, level, coarse):
    """Direct step across the carry from even c less the step of the chain sums."""
    if coarse % 2 or not 0 <= coarse <= 30:
        raise BenchError(f"carry from c = {coarse} is not a carry from an even c")
    summed = band_sum(level, 16 * coarse + 16) - band_sum(level, 16 * coarse + 15)
    return (direct_high - direct_low) - summed


def line_table(levels, first, last, excess, coarse, reference):
    """D(b) at every vctrl of one temperature.

    levels: stage delays [vctrl][0..32]. first, last: end corrections of S1 and S16 at the
    reference vctrl index. excess: measured carry excess from even c = coarse at the reference.

    A stage without the fine unit at an odd level n carries c[n-1] on mid where the chains had
    the fine unit on out. Such stages give the odd-c bands 16c+f an error of (16 - f) e(c), so
    the whole excess e = excess/16 per stage appears at the carry from even c and is returned a
    code at a time over the odd band that follows. e(c) is scaled from the measured one by the
    smoothed unit step, and the end corrections by the stage delay at the reference's level.
    """
    levels = np.asarray(levels, dtype=float)
    steps = np.array([unit_steps(row) for row in levels])
    per_stage = excess / 16.0 / steps[reference][coarse + 1]
    table = np.zeros((levels.shape[0], 512))
    for index, level in enumerate(levels):
        size = level[coarse + 1] / levels[reference][coarse + 1]
        for band in range(512):
            c, f = divmod(band, 16)
            swap = (16 - f) * per_stage * steps[index][c] if c % 2 else 0.0
            table[index, band] = band_sum(level, band) + (first + last) * size + swap
    return table


def end_corrections(low, high):
    """S1 and S16 excess over S2 and S15 from direct runs at 16c+15 and 16c+16.

    At 16c+15 band stage 15 (S16) has one unit less than S15, so only 16c+16 gives S16.
    """
    first = float(np.mean([low["s1"] - low["s2"], high["s1"] - high["s2"]]))
    last = float(high["s16"] - high["s15"])
    return first, last


# Charge pump

PUMP_CIRCUIT = """* Static logic levels on the pump's inputs: the sweeps are DC, so no edge needs a driver, and
* cold the driver stages stopped every operating point with a time step too small.
elate late 0 vdd 0 1
een en 0 vdd 0 1
vpre1 pre1 0 0
vpre0 pre0 0 0
xbias vctrl vn vp vhi vlo vpf vpm vps vdd vss bias
xcp late vdd en pre1 pre0 vpf vpm vps vn vp vctrl vdd vss cp
vforce force 0 0.4
rforce force vctrl 1
"""
PUMP_STATES = (("up", 1, 1), ("down", 0, 1), ("leak", 0, 0))
PUMP_SUBSTEPS = 8
# Cold, the bias cell's operating point does not converge with a 1 TOhm shunt on every node, so
# the sweep takes 100 GOhm there. That shunt moved Icp by 1 % and leakage by 35 pA at tt 25 C.
# The 1 TOhm sweep failed at -40 C at tt, ss and ff alike, after up to 97 CPU s, so cold sweeps
# start at 100 GOhm.
PUMP_SHUNTS = (1e12, 1e11)

# every node of the pump that is neither a port nor a logic gate's output
PUMP_NODES = ("rel", "prea", "pset", "pb", "nb", "vpu", "rep", "dummy", "bo", "rx", "bx", "nt", "btail", "rtail",
              "upr", "dnr", "upx", "dnx", "ref_1", "ref_2", "ref_3", "ref_4", "ref_5", "ref_6", "ref_7",
              "mir_1", "mir_2", "mir_3", "mir_4", "mir_5", "mir_6", "mir_7", "mir_8", "nbd_1", "nbd_2", "nbd_3",
              "dn_1", "dn_2", "dn_3", "dnr_1", "dnr_2", "dnr_3", "rt_1", "rt_2", "rt_3", "tb_1", "tb_2", "tb_3")
COLD_SHUNTS = (1e11,)


def pump_shunts(temp):
    return COLD_SHUNTS if temp < 0 else PUMP_SHUNTS


def pump_deck(workdir, name, header, netlist, points, shunt=PUMP_SHUNTS[0]):
    """DC sweeps of the forced vctrl from the top of the window down, in each pump state.

    Separate operating points each needed gmin stepping and minutes cold, and a sweep in coarse
    steps lost convergence on the way, so each sweep takes eight steps between table points.
    """
    points = np.asarray(points, dtype=float)
    step = (points[-1] - points[0]) / (points.size - 1)
    if points.size < 2 or not np.allclose(np.diff(points), step, rtol=1e-6, atol=0):
        raise BenchError("pump points must be evenly spaced")
    fine = step / PUMP_SUBSTEPS
    deck = Path(workdir) / f"{name}.sp"
    body = [f"model bench: pump currents {name}", f".include {header}", f".include {netlist}", ".param mm=0",
            "vsupply vdd 0 'vdd'", "vground vss 0 0", f".option rshunt={shunt:g}", PUMP_CIRCUIT, ".control"]
    for state, late, enable in PUMP_STATES:
        body += [f"alter elate gain = {late}", f"alter een gain = {enable}",
                 f"dc vforce {points[-1]:.7f} {points[0] - fine / 2:.7f} {-fine:.7f}",
                 "let current = i(vforce)", "let swept = v(force)", "let count = length(current)",
                 f"echo \"pump_{state}_count = $&count\""]
        for index in range(points.size):
            row = (points.size - 1 - index) * PUMP_SUBSTEPS
            body += [f"let value = current[{row}]", f"echo \"pump_{state}_{index} = $&value\"",
                     f"let value = swept[{row}]", f"echo \"pump_{state}_v{index} = $&value\""]
        body.append("destroy all")
    body += ["quit", ".endc", ".end"]
    deck.write_text("\n".join(body) + "\n")
    return deck


def run_pump(workdir, name, header, netlist, points, temp):
    """The pump sweeps with the smallest shunt that converges at temp; returns log text, CPU, the
    shunt and the failures before it."""
    cpu, reasons = 0.0, []
    for shunt in pump_shunts(temp):
        deck = pump_deck(workdir, f"{name}_r{shunt:.0e}", header, netlist, points, shunt)
        try:
            text, used = run_text(deck)
        except BenchError as error:
            reasons.append(str(error))
            cpu += getattr(error, "cpu_s", 0.0)
            continue
        return text, cpu + used, shunt, reasons
    raise BenchError("pump sweeps failed with every shunt: " + " / ".join(reasons))


def pump_currents(text, points, shunt):
    """Up, down (both positive when they move vctrl the right way) and signed leakage into vctrl.

    Current into vctrl flows on through rforce into vforce's positive pin. The shunt on vctrl
    itself draws v/R from the source, which is added back.
    """
    points = np.asarray(points, dtype=float)
    count = points.size
    values = {}
    for state, _, _ in PUMP_STATES:
        total = echoed(text, f"pump_{state}_count")
        if total != (count - 1) * PUMP_SUBSTEPS + 1:
            raise BenchError(f"the {state} sweep has {total:g} points")
        swept = np.array([echoed(text, f"pump_{state}_v{k}") for k in range(count)])
        if not np.allclose(swept, points, rtol=0, atol=1e-5):
            raise BenchError(f"the {state} sweep did not visit the pump points")
        values[state] = np.array([echoed(text, f"pump_{state}_{k}") for k in range(count)]) + points / shunt
    up, down, leak = values["up"], -values["down"], values["leak"]
    if np.any(up <= 0) or np.any(down <= 0):
        raise BenchError("the pump does not source while late and sink while early at every point")
    return up, down, leak


def pump_mismatch(up, down):
    """Largest |up - down| over their mean, in %."""
    up, down = np.asarray(up, dtype=float), np.asarray(down, dtype=float)
    if up.size == 0 or up.shape != down.shape or np.any(up <= 0) or np.any(down <= 0):
        raise BenchError("pump currents must be positive and come in pairs")
    return float(np.max(np.abs(up - down) / ((up + down) / 2)) * 100)


# Detector

# The detector sees ck0 and ck16 as the core drives them, since its offset depends on their edges:
# ck0 comes from S0 behind the receiver and ck16 from S16 behind two more stages, and at ss the
# slower ck0 puts the decision 1.3 ps past the node crossing. Faster line-like drivers read zero.
PD_CIRCUIT = """.param fin=1.5e9 per={{1/fin}} edge=25p start=50p
.csparam vdd={{vdd}}
.csparam per={{per}}
.csparam start={{start}}
.csparam edge={{edge}}
.option method=trap
vsupply vdd 0 {{vdd}}
vground vss 0 0

* a is ck0: forwarded clock into a receiver and S0, with S1 and tap buffer 0 on it
vap ap 0 pulse(0.25 0.45 {{start}} {{edge}} {{edge}} {{per/2-edge}} {{per}})
ban an 0 v=0.7-v(ap)
rap ap a_p 50
ran an a_n 50
xrxa a_p a_n rxa vdd vss rx
xs0 rxa a vn vp {coarse} f[0] vdd vss dstage
xs1 a ck1 vn vp {coarse} f[0] vdd vss dstage
xtb0 a tap0 vdd vss tapbuf
xtb1 ck1 tap1 vdd vss tapbuf

* b is ck16: a receiver, then S14 to S16 as at the end of the line, with the dummy stage and tap
* buffer 16 on it; its clock is the sum of two sources so that its delay can alternate by cycle
vb1 bp bp_mid pulse(0.25 0.45 {{start+per}} {{edge}} {{edge}} {{per/2-edge}} {{per}})
vb2 bp_mid 0 pulse(0 0 0 {{edge}} {{edge}} {{per/2-edge}} {{2*per}})
bbn bn 0 v=0.7-v(bp)
rbp bp b_p 50
rbn bn b_n 50
xrxb b_p b_n rxb vdd vss rx
xs14 rxb ck14 vn vp {coarse} f[13] vdd vss dstage
xs15 ck14 ck15 vn vp {coarse} f[14] vdd vss dstage
xs16 ck15 b vn vp {coarse} vss vdd vss dstage
xdummy b dummy_out vn vp {coarse} f[0] vdd vss dstage
xtb14 ck14 tap14 vdd vss tapbuf
xtb15 ck15 tap15 vdd vss tapbuf
xtb16 b tap16 vdd vss tapbuf
csampler0 tap0 vss 2f
csampler1 tap1 vss 2f
csampler14 tap14 vss 2f
csampler15 tap15 vss 2f
csampler16 tap16 vss 2f

* bias and band lines of the lock point
vcontrol vctrl 0 {vctrl:.6f}
xbias vctrl vn vp vhi vlo vpf vpm vps vdd vss bias
{holds}

xpd a b late vdd vss pd

* next stages: pump switch and flags input
xload1 late load_n vdd vss node_inv nf=2
xload2 late load_f vdd vss node_inv nf=1
.subckt node_inv in out vdd vss nf=1
Np out in vdd vdd pmos_rvt nfin=nf asej='nf*9.18e-16' adej='nf*9.18e-16' psej='nf*5.4e-8+6.8e-8' pdej='nf*5.4e-8+6.8e-8'
Nn out in vss vss nmos_rvt nfin=nf asej='nf*9.18e-16' adej='nf*9.18e-16' psej='nf*5.4e-8+6.8e-8' pdej='nf*5.4e-8+6.8e-8'
cw out vss {{cwire*cscale}}
.ends
"""

# one decision with b's pins `frac` periods after a's; sets the variable result to 1 for late,
# since destroy all also drops vectors made after the run
PD_DECIDE = """let td = start + {frac} * per - shift
alter @vb1[pulse] = [ 0.25 0.45 $&td $&edge $&edge $&pw $&per ]
alter @vb2[pulse] = [ 0 0 0 $&edge $&edge $&pw $&per ]
tran 1p $&t_sample 0 4p uic
let vlate = v(late)[length(v(late)) - 1]
set result = 0
if vlate > vh
  set result = 1
end
destroy all"""

# a's fifth edge, and the edge of b that follows it within half a period before or after
PD_PINS = """meas tran ta when v(a)=$&vh rise=1 td=$&t_look
let t_from = ta - per/2
meas tran tb when v(b)=$&vh rise=1 td=$&t_from"""


def detector_band(band):
    """The lock band itself, or the code above it when its fine code is 0.

    S0 carries S1's fine unit and S16 none, so for 15 codes in 16 ck0 has one unit more load than
    ck16 and the detector decides about a picosecond later (0.86 ps at tt, 1.33 ps at ss). At a fine
    code of 0 the two loads match and the offset is near zero. The model takes one offset, so we
    measure it where the fine unit is on.
    """
    if not 0 <= band <= 511:
        raise BenchError(f"band {band} is outside 0..511")
    return band + 1 if band % 16 == 0 else band


def pd_deck(workdir, header, netlist, vctrl, band, edge_steps=5, offset_steps=9):
    """Window edges and offset by bisection of b's delay at the band and vctrl of a lock point,
    then the decision delay."""
    deck = Path(workdir) / "detector.sp"
    coarse_on, fine_on = band_lines(band)
    coarse = " ".join(f"c[{j}]" for j in range(30, -1, -1))
    holds = [f"vhold_c{j} c[{j}] {'vdd' if on else 'vss'} 0" for j, on in enumerate(coarse_on)]
    holds += [f"vhold_f{i} f[{i}] {'vdd' if on else 'vss'} 0" for i, on in enumerate(fine_on)]
    circuit = PD_CIRCUIT.format(coarse=coarse, vctrl=vctrl, holds="\n".join(holds))
    control = [".control", "let vh = vdd/2", "let pw = per/2 - edge", "let t_look = start + 3.5*per",
               "let vhs_v = vdd/2", "set vhs = \"$&vhs_v\"", "let level = 0.1*vdd", "set v10 = \"$&level\"",
               "let level = 0.2*vdd", "set v20 = \"$&level\"", "let level = 0.8*vdd", "set v80 = \"$&level\"",
               "let level = 0.9*vdd", "set v90 = \"$&level\"",
               # b's path is two stages longer: one run with the sources a period apart gives the
               # lag at the pins, and every later run puts b's source that much earlier
               "let t_sample = start + 5.5*per", "let td = start + per",
               "alter @vb1[pulse] = [ 0.25 0.45 $&td $&edge $&edge $&pw $&per ]",
               "tran 1p $&t_sample 0 4p uic", PD_PINS,
               "meas tran a_rise trig v(a) val=$v20 rise=1 td=$&t_look targ v(a) val=$v80 rise=1 td=$&t_look",
               "meas tran b_rise trig v(b) val=$v20 rise=1 td=$&t_from targ v(b) val=$v80 rise=1 td=$&t_from",
               "echo \"pd_a_rise = $&a_rise\"", "echo \"pd_b_rise = $&b_rise\"",
               "let lag = tb - ta", "echo \"pd_path_lag = $&lag\"", "set lag_s = \"$&lag\"",
               "let path = ta - start - 4*per", "set path_s = \"$&path\"", "destroy all",
               # the decision after a's fifth edge has settled well before its sixth
               "let shift = $lag_s", "let path = $path_s", "let t_sample = start + 4.4*per + path"]
    # each bracket must show the decision it is bisected on at both ends
    for name, low, high in (("low", 0.40, 0.70), ("high", 1.30, 1.60)):
        control += [f"let lo = {low}", f"let hi = {high}"]
        for end, frac in (("lo", low), ("hi", high)):
            control += [PD_DECIDE.format(frac=frac), f"echo \"pd_{name}_{end}_late = $result\""]
        control += ["let n = 0", f"while n < {edge_steps}", "let x = (lo + hi)/2",
                    PD_DECIDE.format(frac="x"), "if $result", "let lo = x", "else", "let hi = x", "end",
                    "let n = n + 1", "end", "let edge_at = (lo + hi)/2", f"echo \"pd_{name}_edge = $&edge_at\""]
    control += ["let lo = 1 - 10p/per", "let hi = 1 + 10p/per"]
    for end, frac in (("lo", "lo"), ("hi", "hi")):
        control += [PD_DECIDE.format(frac=frac), f"echo \"pd_offset_{end}_late = $result\""]
    control += ["let n = 0", f"while n < {offset_steps}", "let x = (lo + hi)/2", PD_DECIDE.format(frac="x"),
                "if $result", "let hi = x", "else", "let lo = x", "end", "let n = n + 1", "end",
                "let mid = (lo + hi)/2", "let bracket = (hi - lo)*per", "echo \"pd_bracket = $&bracket\"",
                # the same skew measured at the pins
                "let td = start + mid*per - shift", "alter @vb1[pulse] = [ 0.25 0.45 $&td $&edge $&edge $&pw $&per ]",
                "tran 1p $&t_sample 0 4p uic", PD_PINS,
                "let offset = tb - ta", "echo \"pd_pin_offset = $&offset\"", "destroy all",
                # alternating decisions 5 ps either side: delay from a's edge to the settled output
                "let per2 = 2*per", "let t_stop = start + 8.9*per",
                "let dlate = start + mid*per - shift + 5p", "let dearly = start + (mid + 1)*per - shift - 5p",
                "alter @vb1[pulse] = [ 0.25 0.45 $&dlate $&edge $&edge $&pw $&per2 ]",
                "alter @vb2[pulse] = [ 0 0.2 $&dearly $&edge $&edge $&pw $&per2 ]",
                "tran 1p $&t_stop 0 4p uic",
                # a's eighth and ninth edges read late and early; a decision that does not settle
                # within the period after its edge shows as a delay of a period or more
                "let t_look = start + 6.5*per + path", "meas tran t_late_edge when v(a)=$vhs rise=1 td=$&t_look",
                "meas tran t_late_set when v(late)=$v90 rise=1 td=$&t_late_edge",
                "let t_look = start + 7.5*per + path", "meas tran t_early_edge when v(a)=$vhs rise=1 td=$&t_look",
                "meas tran t_early_set when v(late)=$v10 fall=1 td=$&t_early_edge",
                "let decision_late = t_late_set - t_late_edge", "let decision_early = t_early_set - t_early_edge",
                "echo \"pd_decision_late = $&decision_late\"", "echo \"pd_decision_early = $&decision_early\"",
                "quit", ".endc"]
    body = ["model bench: detector window, offset and decision delay", f".include {header}",
            f".include {netlist}", ".param mm=0", circuit] + control + [".end"]
    deck.write_text("\n".join(body) + "\n")
    return deck


def pd_figures(text, period):
    """Offset, latency and window edges of the detector from its deck's log."""
    expected = {"pd_low_lo_late": 1, "pd_low_hi_late": 0, "pd_high_lo_late": 1, "pd_high_hi_late": 0,
                "pd_offset_lo_late": 0, "pd_offset_hi_late": 1}
    for name, want in expected.items():
        if echoed(text, name) != want:
            raise BenchError(f"detector: {name} is {echoed(text, name):g}, so the bisection has no bracket")
    delay = max(echoed(text, "pd_decision_late"), echoed(text, "pd_decision_early"))
    if not 0 < delay < period:
        raise BenchError(f"detector decision delay {delay:.4g} s is not within one period")
    # b's edges pair with a's half a period either side, so b's longer path must lag by less
    lag = echoed(text, "pd_path_lag")
    if not 0 < lag < period / 2:
        raise BenchError(f"detector: b's path lags a's by {lag:.4g} s, not two stages")
    edges = {name: echoed(text, f"pd_{name}_rise") for name in ("a", "b")}
    for name, rise in edges.items():
        if not 0 < rise < period / 2:
            raise BenchError(f"detector: the rising edge at {name} takes {rise:.4g} s")
    figures = {
        "pd_offset": echoed(text, "pd_pin_offset"),
        "pd_low_edge": echoed(text, "pd_low_edge"),
        "pd_high_edge": echoed(text, "pd_high_edge"),
        "pd_decision_delay": delay,
        "pd_latency": latency_cycles(delay, period),
        "pd_a_rise": edges["a"],
        "pd_b_rise": edges["b"],
    }
    if not 0 < figures["pd_low_edge"] < 1 < figures["pd_high_edge"] < 2:
        raise BenchError(f"detector window edges {figures['pd_low_edge']:.3f} and {figures['pd_high_edge']:.3f} "
                         "do not enclose D = T")
    return figures


def latency_cycles(delay, period):
    """The model's pd_latency: cycles from the edge that a decision is about to the first edge whose
    whole flight sees it, less one.

    The decision on edge n is taken at edge n+1 of tap0 and settles `delay` later, so the first
    edge launched after it is n + 1 + ceil(delay / T). The model's pump acts on the decision about
    cycle n - L in cycle n, so that edge is n + 1 + L.
    """
    if not (delay > 0 and period > 0):
        raise BenchError("decision delay and period must be positive")
    return int(np.ceil(delay / period))


# Window comparators

CLOCK_DIV = 225e6
CMP_SPAN = 0.015
CMP_CYCLES = 15


def cmp_schedule(levels):
    """vctrl as a PWL: up and down through vhi, then down and up through vlo, one point a clock."""
    period = 1 / CLOCK_DIV
    # corners a quarter period off the clock's own, since coincident breakpoints stop the run
    points, at = [], period / 4
    for centre, sign in ((levels["vhi"], 1), (levels["vlo"], -1)):
        start, end = centre - sign * CMP_SPAN, centre + sign * CMP_SPAN
        points += [(at, start), (at + 2 * period, start)]
        at += 2 * period
        points.append((at + CMP_CYCLES * period, end))
        at += CMP_CYCLES * period
        points.append((at + CMP_CYCLES * period, start))
        at += CMP_CYCLES * period
    # each ramp is judged after its hold, so a first decision from the start-up state never counts
    segments = [(points[1][0], points[3][0]), (points[5][0], points[7][0])]
    return points, segments, at + period


WINDOW_PROBES = ("v(clk)", "v(vctrl)", "v(cmp_hi)", "v(cmp_lo)", "v(vhi)", "v(vlo)")


def cmp_deck(workdir, header, netlist, levels, careful=False):
    """The window on a slow vctrl ramp. careful: 5 ps steps from zero volts (uic) with gear
    integration, which ff -40 C needs, since there every trapezoidal run from the operating point or
    with 5 ps steps stopped a few clock edges in with a time step too small. Trapezoidal 2 ps steps
    gave the same thresholds at ff to 0.1 uV for 2.5 times the CPU."""
    deck = Path(workdir) / ("window_careful.sp" if careful else "window.sp")
    period = 1 / CLOCK_DIV
    points, segments, stop = cmp_schedule(levels)
    pwl = " ".join(f"{at:.6e} {value:.6f}" for at, value in points)
    body = ["model bench: window comparators", f".include {header}", f".include {netlist}",
            f".include {ROOT / 'spice' / 'window.spice'}", ".param mm=0",
            ".option method=gear" if careful else ".option method=trap",
            "vsupply vdd 0 'vdd'", "vground vss 0 0",
            # rising edges at half periods, so each one samples a point of the PWL
            *clock_drive_lines(period),
            f"vcontrol vctrl 0 pwl({pwl})",
            "xbias vctrl vn vp vhi vlo vpf vpm vps vdd vss bias",
            "xwin clk vctrl vhi vlo cmp_hi cmp_lo vdd vss window",
            "* next stages: a flop input each",
            "nhi_p hi_next cmp_hi vdd vdd pmos_rvt nfin=1", "nhi_n hi_next cmp_hi vss vss nmos_rvt nfin=1",
            "nlo_p lo_next cmp_lo vdd vdd pmos_rvt nfin=1", "nlo_n lo_next cmp_lo vss vss nmos_rvt nfin=1",
            *line.save_lines(WINDOW_PROBES),
            f".tran 5p {stop:.6e} 0 5p uic" if careful else f".tran 5p {stop:.6e} 0 10p",
            ".control", "run", "set wr_singlescale", "set wr_vecnames",
            f"wrdata {deck.stem}.txt {' '.join(WINDOW_PROBES)}", "quit", ".endc", ".end"]
    deck.write_text("\n".join(body) + "\n")
    return deck, segments


def run_window(workdir, header, netlist, levels, cpu=None):
    """The window deck, and its careful form where the first stops; returns the wave file and
    whether the careful form was needed. cpu, a list, gets the CPU seconds of each run that ended."""
    try:
        deck, _ = cmp_deck(workdir, header, netlist, levels)
        _, seconds = run_wave(deck)
        if cpu is not None:
            cpu.append(seconds)
        return deck.with_suffix(".txt"), False
    except BenchError as error:
        if "timestep too small" not in str(error).lower():
            raise
    deck, _ = cmp_deck(workdir, header, netlist, levels, careful=True)
    _, seconds = run_wave(deck)
    if cpu is not None:
        cpu.append(seconds)
    return deck.with_suffix(".txt"), True


def clock_drive_lines(period):
    """A two-inverter driver (subckt drive) and the comparators' clock clk through it, rising at
    every half period."""
    return [".subckt drive in out vdd vss",
            "nip mid in vdd vdd pmos_rvt nfin=2", "nin mid in vss vss nmos_rvt nfin=2",
            "nop out mid vdd vdd pmos_rvt nfin=4", "non out mid vss vss nmos_rvt nfin=4",
            "cmid mid vss 'cwire*cscale'", "cout out vss 'cwire*cscale'", ".ends",
            f"vclock clk_src 0 pulse(0 'vdd' {period / 2 - 25e-12:.6e} 25p 25p {period / 2 - 25e-12:.6e} {period:.6e})",
            "xdrive_clk clk_src clk vdd vss drive"]


def ramp_decisions(t, clock, vin, out, vdd, window):
    """A clocked comparator's decisions on a ramp: each is the output just before the next rising
    clock edge, paired with the input at its own edge. Returns the sampled inputs, the decisions and
    the indices after which the decision changes, of which there must be one at least."""
    edges = dllmeas.crossings(t, clock, vdd / 2, "rise")
    edges = edges[(edges > window[0]) & (edges < window[1])]
    if edges.size < 4:
        raise BenchError(f"only {edges.size} clock edges in the ramp")
    period = float(np.median(np.diff(edges)))
    sampled = np.interp(edges[:-1], t, vin)
    decision = np.interp(edges[1:] - 0.05 * period, t, out) > vdd / 2
    changes = np.nonzero(decision[1:] != decision[:-1])[0]
    if changes.size == 0:
        raise BenchError("the comparator never changed its decision on the ramp")
    return sampled, decision, changes


def comparator(t, clock, vctrl, out, vdd, window, guard=0.003):
    """Threshold and sense of a clocked comparator from a slow vctrl ramp up and down.

    The threshold is the mean of the midpoints where the decision changes (ramp_decisions).
    Sense +1 means the output is high while vctrl is above the threshold.
    """
    sampled, decision, changes = ramp_decisions(t, clock, vctrl, out, vdd, window)
    if changes.size > 4:
        raise BenchError(f"the comparator changed its decision {changes.size} times on one ramp")
    threshold = float(np.mean((sampled[changes] + sampled[changes + 1]) / 2))
    above = decision[sampled > threshold + guard]
    below = decision[sampled < threshold - guard]
    if above.size == 0 or below.size == 0:
        raise BenchError("the ramp does not reach both sides of the threshold")
    if above.all() and not below.any():
        return threshold, 1
    if below.all() and not above.any():
        return threshold, -1
    raise BenchError("the comparator's decisions do not follow vctrl on either side")


# Receiver duty

def rx_deck(workdir, header, netlist, levels, period):
    deck = Path(workdir) / "receiver.sp"
    width = period / 2 - 25e-12
    units = " ".join(["vss"] * line.UNITS)
    body = ["model bench: receiver duty", f".include {header}", f".include {netlist}", ".param mm=0",
            ".option method=trap", "vsupply vdd 0 'vdd'", "vground vss 0 0",
            "* forwarded clock: 50 ohm sources, 25 ps edges, 0.35 V common mode, 200 mV per side",
            f"vckp sp 0 pulse(0.25 0.45 20p 25p 25p {width:.5e} {period:.5e})",
            f"vckn sn 0 pulse(0.45 0.25 20p 25p 25p {width:.5e} {period:.5e})",
            "rckp sp ckin_p 50", "rckn sn ckin_n 50",
            "xrx ckin_p ckin_n rxo vdd vss rx",
            f"vcontrol vctrl 0 {levels['vpm']:.6f}", "xbias vctrl vn vp vhi vlo vpf vpm vps vdd vss bias",
            "* S0 as its load",
            f"xs0 rxo ck0 vn vp {units} vdd vss dstage",
            ".save v(rxo)", f".tran {period / 400:.4e} {12 * period:.5e} 0 {period / 200:.4e}",
            ".control", "run", "set wr_singlescale", "set wr_vecnames", "wrdata receiver.txt v(rxo)", "quit",
            ".endc", ".end"]
    deck.write_text("\n".join(body) + "\n")
    return deck


def duty(t, values, vdd, period, skip=4):
    """Mean duty cycle after the first `skip` periods."""
    keep = t > skip * period
    if keep.sum() < 2:
        raise BenchError("the receiver run is shorter than its settling time")
    try:
        cycles = dllmeas.duty_cycle(t[keep], values[keep], vdd / 2)
    except dllmeas.MeasurementError as error:
        raise BenchError(f"receiver duty: {error}") from None
    if cycles.size < 3:
        raise BenchError(f"only {cycles.size} whole receiver cycles")
    return float(np.mean(cycles))


# Supply sensitivity

SUPPLY_STEP = 0.010
SUPPLY_CYCLES = 6
# input edges measured, after the first rising edge has charged the plates
SUPPLY_EDGES = (2, 3, 4)
SUPPLY_PATHS = ("rx", "line", "tb0", "tb16")
SUPPLY_PROBES = ["v(sp)", "v(sn)", "v(ck0)", "v(tap0)", "v(ck16)", "v(tap16)"]


def receiver_lines(period):
    """The forwarded clock as the receiver bench drives it: 50 ohm, 25 ps edges, 0.35 V common
    mode, 200 mV per side."""
    width = period / 2 - 25e-12
    return [f"vckp sp 0 pulse(0.25 0.45 20p 25p 25p {width:.5e} {period:.5e})",
            f"vckn sn 0 pulse(0.45 0.25 20p 25p 25p {width:.5e} {period:.5e})",
            "rckp sp ckin_p 50", "rckn sn ckin_n 50", "xrx ckin_p ckin_n rxo vdd vss rx"]


def supply_body(title, header, netlist, vctrl, band, supply, period, writer="benches/blocks.py"):
    """Receiver, line with the detector, tap buffers and bias at a fixed band and vctrl. supply is
    the text of the supply source's value, a number or a sin()."""
    coarse, fine = line.band_lines(band)
    body = [entry if entry != "vsupply vdd 0 'vdd'" else f"vsupply vdd 0 {supply}"
            for entry in line.header_lines(title, header, netlist, line.detector_lines(netlist))]
    body[:2] = [title, f"* written by {writer}"]
    if f"vsupply vdd 0 {supply}" not in body:
        raise BenchError("the line deck's supply source has changed, so its value cannot be set")
    body += receiver_lines(period) + line.bias_lines(vctrl) + ["* band lines held on the core supply"]
    body += [f"vhold_c{j} c[{j}] {'vdd' if on else 'vss'} 0" for j, on in enumerate(coarse)]
    body += [f"vhold_f{i} f[{i}] {'vdd' if on else 'vss'} 0" for i, on in enumerate(fine)]
    return body + line.line_instance() + line.line_start()


def supply_deck(workdir, name, header, netlist, vctrl, band, supply, period=line.PERIOD):
    deck = Path(workdir) / f"{name}.sp"
    body = supply_body(f"model bench: supply sensitivity {name}", header, netlist, vctrl, band, f"{supply:.6f}",
                       period)
    line.write_deck(deck, body, SUPPLY_CYCLES * period, SUPPLY_PROBES)
    return deck


def path_edges(t, v, vdd, period, edges=SUPPLY_EDGES):
    """Rising edges at ck0, tap0, ck16 and tap16 that come from the given input edges.

    ck0 and tap0 follow their input edge within a period. ck16 is the edge nearest a period after
    ck0, which holds for a line locked near D = T.
    """
    missing = [probe for probe in SUPPLY_PROBES if probe not in v]
    if missing:
        raise BenchError(f"the run has no {', '.join(missing)}")
    inputs = dllmeas.crossings(t, v["v(sp)"] - v["v(sn)"], 0.0, "rise")
    nodes = {node: dllmeas.crossings(t, v[f"v({node})"], vdd / 2, "rise") for node in ("ck0", "tap0", "ck16", "tap16")}
    found = []
    for k in edges:
        if k >= inputs.size:
            raise BenchError(f"input edge {k} is missing")
        start = inputs[k]
        ck0 = _next_edge(nodes["ck0"], start, period, "ck0")
        tap0 = _next_edge(nodes["tap0"], ck0, period / 4, "tap0")
        if nodes["ck16"].size == 0:
            raise BenchError("no rising edge at ck16")
        ck16 = float(nodes["ck16"][np.argmin(abs(nodes["ck16"] - ck0 - period))])
        if abs(ck16 - ck0 - period) > period / 4:
            raise BenchError(f"ck16 lies {(ck16 - ck0) / period:.3f} periods after ck0, so the line is not near lock")
        tap16 = _next_edge(nodes["tap16"], ck16, period / 4, "tap16")
        found.append((start, ck0, tap0, ck16, tap16))
    return np.array(found)


def _next_edge(edges, after, within, name):
    later = edges[edges > after]
    if later.size == 0 or later[0] - after > within:
        raise BenchError(f"no rising edge at {name} within {within * 1e12:.0f} ps of {after * 1e12:.1f} ps")
    return float(later[0])


def supply_delays(wave, vdd, period):
    """Mean delays of the receiver (input to ck0), the line (ck0 to ck16) and tap buffers 0 and 16."""
    t, v = dllmeas.read_wrdata(wave)
    start, ck0, tap0, ck16, tap16 = path_edges(t, v, vdd, period).T
    return {"rx": float(np.mean(ck0 - start)), "line": float(np.mean(ck16 - ck0)),
            "tb0": float(np.mean(tap0 - ck0)), "tb16": float(np.mean(tap16 - ck16))}


def supply_slopes(rows, nominal):
    """Least-squares slope of each path's delay against the supply, in s/V, and its delay at the
    nominal supply. rows: (supply, {path: delay}) for at least two supplies."""
    supplies = np.array([supply for supply, _ in rows], dtype=float)
    if np.unique(supplies).size < 2:
        raise BenchError("the supply sensitivity needs runs at two supplies at least")
    if not np.all(np.isfinite(supplies)):
        raise BenchError("a supply of the sensitivity runs is not a number")
    slopes, delays = {}, {}
    for path in SUPPLY_PATHS:
        missing = [supply for supply, figures in rows if path not in figures]
        if missing:
            raise BenchError(f"no {path} delay at {missing[0]:.4f} V")
        values = np.array([figures[path] for _, figures in rows], dtype=float)
        if not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise BenchError(f"the {path} delays are not all positive numbers")
        slope, intercept = np.polyfit(supplies - nominal, values, 1)
        slopes[path], delays[path] = float(slope), float(intercept)
    return slopes, delays


def supply_parameters(slopes, delays):
    """The model's entries: receiver and mean tap buffer in s/V, line relative in 1/V."""
    return {"rx_vdd_sens": slopes["rx"], "line_vdd_sens": slopes["line"] / delays["line"],
            "tap_vdd_sens": (slopes["tb0"] + slopes["tb16"]) / 2}


def lock_band(level, period):
    """The band whose chain sum at one vctrl lies nearest the period."""
    return min(range(512), key=lambda band: abs(band_sum(level, band) - period))


def supply_band(stage, reference, temp, period):
    """Band nearest D = period at the reference vctrl, from chain sums interpolated to temp."""
    temps = sorted(stage)
    levels = np.array([stage[t][reference] for t in temps])
    level = [float(np.interp(temp, temps, levels[:, n])) for n in range(levels.shape[1])]
    return lock_band(level, period)


def supply_decks(workdir, header, netlist, vctrl, band, vdd):
    """Runs SUPPLY_STEP either side of the nominal supply; returns {deck: supply}. A run at the
    nominal supply would not move the least-squares slope of two symmetric ones, so there is none."""
    decks = {}
    for sign, tag in ((-1, "low"), (1, "high")):
        supply = vdd + sign * SUPPLY_STEP
        decks[supply_deck(workdir, f"supply_{tag}", header, netlist, vctrl, band, supply)] = supply
    return decks


def supply_entries(decks, vdd, period):
    """The model's supply entries from the runs, with the slopes and nominal delays they came from."""
    rows = [(supply, supply_delays(deck.with_suffix(".txt"), supply, period)) for deck, supply in decks.items()]
    slopes, delays = supply_slopes(rows, vdd)
    return supply_parameters(slopes, delays), slopes, delays


# Preset settling

LOGIC = ("0", "'vdd'")
PRESET_LEVELS = {1: "vpf", 2: "vpm", 3: "vps"}
PRESET_NAMES = {0: "released", 1: "fast", 2: "middle", 3: "slow"}
PRESET_START_NAMES = {"zero": "0 V", "vlo": "vlo", "vdd": "vdd", **PRESET_NAMES}
PRESET_TOLERANCE = 1e-3
PRESET_START = 10e-9
PRESET_EDGE = 20e-12
PRESET_STEP = 50e-12
PRESET_SEGMENT = 200e-9
PRESET_RELEASE = 5e-9
# the model bench's shorter run, which still ends with every level settled to well inside 1 mV
PRESET_MODEL_SEGMENT = 150e-9
# Where vctrl starts and the preset codes it then gets, one segment each. reset starts from 0 V,
# as at power-up, and ends with the release. A loss of lock returns to the fast level from
# wherever the pump left vctrl, anywhere from vlo to the top rail, since band search only follows
# the window.
PRESET_RUNS = {"reset": ("zero", (1, 2, 3, 0)), "loss_low": ("vlo", (1,)), "loss_rail": ("vdd", (1,))}


def preset_start(where, levels, vdd):
    if where == "zero":
        return 0.0
    if where == "vdd":
        return vdd
    if where not in levels:
        raise BenchError(f"preset start {where} is neither a ladder level, zero nor vdd")
    return levels[where]


def preset_deck(workdir, name, header, netlist, start, codes, segment=PRESET_SEGMENT, step=PRESET_STEP):
    """Bias and pump cells with Cf. vctrl is held at start by .ic with the preset released, then
    given each preset code in turn for one segment; returns the deck and the change times."""
    times = [PRESET_START + k * segment for k in range(len(codes))]
    stop = times[-1] + segment
    bits = {"pre1": [(code >> 1) & 1 for code in codes], "pre0": [code & 1 for code in codes]}
    sources = []
    for pin, values in bits.items():
        points, level = ["0 0"], 0
        for at, value in zip(times, values):
            if value != level:
                points += [f"{at:.6e} {LOGIC[level]}", f"{at + PRESET_EDGE:.6e} {LOGIC[value]}"]
                level = value
        sources.append(f"v{pin} {pin} 0 pwl({' '.join(points)})")
    deck = Path(workdir) / f"{name}.sp"
    body = [f"preset settling: {name}", f".include {header}", f".include {netlist}", ".param mm=0",
            "vsupply vdd 0 'vdd'", "vground vss 0 0",
            "* the pump disabled and steered to its dummy, as the sequencer holds it through a preset",
            "vlate late 0 0", "erun run 0 vdd 0 1", "ven en 0 0", *sources,
            "xbias vctrl vn vp vhi vlo vpf vpm vps vdd vss bias",
            "xcp late run en pre1 pre0 vpf vpm vps vn vp vctrl vdd vss cp",
            "* Cold, the bias cell has no operating point that ngspice finds, so every node starts from",
            "* 0 V (uic) but vctrl, and the bias and pump come up before the first preset change.",
            f".ic v(vctrl)={start:.6f}",
            f".tran {step:.3e} {stop:.6e} 0 {step:.3e} uic",
            ".control", "run", "set wr_singlescale", "set wr_vecnames",
            f"wrdata {deck.stem}.txt v(vctrl)", "rusage totcputime", "quit", ".endc", ".end"]
    deck.write_text("\n".join(body) + "\n")
    return deck, times


def preset_change(t, vctrl, begin, end, level, tolerance=PRESET_TOLERANCE):
    """One level change: time to within tolerance of level for good, the time constant of the
    tail, the steepest slope and their ratio to an exponential's start."""
    t, vctrl = np.asarray(t, dtype=float), np.asarray(vctrl, dtype=float)
    if t.shape != vctrl.shape or t.ndim != 1:
        raise BenchError("preset waveform: time and vctrl differ in shape")
    if not np.all(np.isfinite(vctrl)) or np.any(np.diff(t) <= 0):
        raise BenchError("preset waveform: vctrl not finite or time not ascending")
    if not (t[0] <= begin < end <= t[-1] + 1e-15):
        raise BenchError(f"preset change from {begin:g} s to {end:g} s lies outside the run")
    inside = (t >= begin) & (t <= end)
    if np.count_nonzero(inside) < 20:
        raise BenchError("preset change has fewer than 20 samples")
    time, error = t[inside] - begin, vctrl[inside] - level
    step = float(error[0])
    if abs(step) < 4 * tolerance:
        raise BenchError(f"preset change starts {step * 1e3:.2f} mV from its level, too close to measure")
    if abs(error[-1]) > tolerance / 2:
        raise BenchError(f"vctrl ends {error[-1] * 1e3:.2f} mV from the level, so it did not settle within the run")
    outside = np.nonzero(np.abs(error) > tolerance)[0]
    last = outside[-1]
    # where |error| crosses the tolerance between the last sample outside it and the next
    e0, e1 = abs(error[last]), abs(error[last + 1])
    settle = time[last] + (time[last + 1] - time[last]) * (e0 - tolerance) / (e0 - e1)

    tail = (np.abs(error) < 0.3 * abs(step)) & (np.abs(error) > tolerance) & (time < settle)
    if np.count_nonzero(tail) < 10:
        raise BenchError("preset change has fewer than 10 samples in its tail to fit")
    slope, _ = np.polyfit(time[tail], np.log(np.abs(error[tail])), 1)
    if not slope < 0:
        raise BenchError("preset error does not decay in its tail")
    tau = -1.0 / slope
    rate = float(np.max(np.abs(np.diff(vctrl[inside]) / np.diff(t[inside]))))
    return {"start": level + step, "level": level, "step": step, "settle": float(settle), "tau": float(tau),
            "slew": rate, "slew_ratio": rate * tau / abs(step)}


def preset_shape(change, limit=0.8):
    """An RC approach starts at step/tau. A start much slower than that is slew limited."""
    return "exponential" if change["slew_ratio"] >= limit else "slew-limited"


def preset_release(t, vctrl, at, after=PRESET_RELEASE):
    """The step of vctrl from the release of the preset to after seconds later."""
    t, vctrl = np.asarray(t, dtype=float), np.asarray(vctrl, dtype=float)
    if not (t[0] < at and at + after <= t[-1] + 1e-15):
        raise BenchError(f"preset release at {at:g} s lies outside the run")
    return float(np.interp(at + after, t, vctrl) - np.interp(at, t, vctrl))


def preset_changes(wave, times, start, codes, levels, segment=PRESET_SEGMENT, tolerance=PRESET_TOLERANCE):
    """Every change of one run, as (code, figures); code 0 releases the preset."""
    if len(times) != len(codes):
        raise BenchError("preset run: change times and codes differ in number")
    t, v = dllmeas.read_wrdata(wave)
    if "v(vctrl)" not in v:
        raise BenchError(f"{wave} holds no v(vctrl)")
    found, before = [], start
    for at, code in zip(times, codes):
        if code == 0:
            found.append((code, {"from": before, "release": preset_release(t, v["v(vctrl)"], at)}))
        else:
            figures = preset_change(t, v["v(vctrl)"], at, at + segment, levels[PRESET_LEVELS[code]], tolerance)
            found.append((code, dict(figures, **{"from": before})))
        before = code
    return found


def slowest(changes):
    """The change that takes longest to settle."""
    if not changes:
        raise BenchError("no preset changes to compare")
    return max(changes, key=lambda change: change["settle"])


def preset_wait_cycles(settle, divided_period, margin):
    """Divided cycles that cover settle with margin."""
    if not (settle > 0 and divided_period > 0 and margin >= 1):
        raise BenchError("preset wait needs a positive settling time and period and a margin of at least 1")
    return int(np.ceil(margin * settle / divided_period))


def preset_time_constants(workdir, header, netlist, levels, vdd, segment=PRESET_MODEL_SEGMENT):
    """The model's preset entries from the reset run without its release: 0 V to the fast level,
    then the middle and the slow one. Returns the entries and the CPU seconds."""
    where, codes = PRESET_RUNS["reset"]
    codes = tuple(code for code in codes if code != 0)
    deck, times = preset_deck(workdir, "preset_model", header, netlist, preset_start(where, levels, vdd), codes,
                              segment=segment)
    cpu = line.run_deck(deck)
    changes = dict(preset_changes(deck.with_suffix(".txt"), times, where, codes, levels, segment=segment))
    return {f"preset_tau_{PRESET_NAMES[code]}": changes[code]["tau"] for code in (1, 2, 3)}, changes, cpu
