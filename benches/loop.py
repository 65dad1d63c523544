#!/usr/bin/env python3
"""Closed-loop bench of the DLL at one corner and 1.5 GHz (signoff command bench `loop`)."""

import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dllmeas  # noqa: E402
from benchcommon import SPICEINIT, BenchError, band_lines, env, log  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FREQ = 1.5e9
PERIOD = 1.0 / FREQ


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


def clock_source(period):
    """Forwarded clock: 50 ohm sources, 25 ps edges, 0.35 V common mode, 200 mV per side."""
    high, low = 0.45, 0.25
    width = period / 2 - 25e-12
    return [f"vckp sp 0 pulse({low} {high} 20p 25p 25p {width} {period})",
            f"vckn sn 0 pulse({high} {low} 20p 25p 25p {width} {period})",
            "rckp sp ckin_p 50", "rckn sn ckin_n 50"]


def core_instance():
    c = " ".join(f"c[{j}]" for j in range(30, -1, -1))
    f = " ".join(f"f[{i}]" for i in range(14, -1, -1))
    taps = " ".join(f"tap{k}" for k in range(1, 17))
    loads = [f"cl{k} tap{k} 0 2f" for k in range(1, 17)]
    return ["* whole core, every tap loaded by a 2 fF sampler",
            f"xcore ckin_p ckin_n {taps}", f"+ {c}", f"+ {f}",
            "+ pre1 pre0 cp_en late_seen early_seen guard cmp_hi cmp_lo clk_div vdd 0 dll_core"] + loads


def write_deck(path, title, body, stop, probes, step):
    lines = [f"* {title}"] + body + [
        ".option method=trap",
        f".tran {step} {stop} uic",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {path.with_suffix('.txt').name} " + " ".join(probes),
        "quit",
        ".endc",
        ".end"]
    path.write_text("\n".join(lines) + "\n")


def run_deck(path):
    start = time.process_time()
    begun = time.time()
    result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent,
                            capture_output=True, text=True)
    log_text = result.stdout + result.stderr
    (path.with_suffix(".log")).write_text(log_text)
    cpu = _child_cpu()
    bad = [line for line in log_text.splitlines()
           if line.lower().startswith(("error", "fatal")) or "timestep too small" in line
           or "simulation(s) aborted" in line]
    if result.returncode != 0 or bad or not path.with_suffix(".txt").is_file():
        raise BenchError(f"{path.name} failed: " + "; ".join(bad[:3] or [f"exit {result.returncode}"]))
    return time.time() - begun



def _child_cpu():
    usage = os.times()
    total = usage.children_user + usage.children_system
    return total


# Runs

def open_loop(workdir, name, band, vctrl, cycles, header, netlist, pre=0):
    """Whole core, pump off, vctrl started at a level (and held there by a preset, if one is given)."""
    deck = workdir / f"{name}.sp"
    body = header_lines(header, netlist, ["line.spice", "div8.spice", "window.spice", "dll_core.spice"])
    body += [DRVINV, "vdd vdd 0 {vdd}"] + clock_source(PERIOD) + core_instance()
    body += driver_lines(band, pre, 0) + ["xdcp llo ndcp vdd 0 drvinv nf=2", "xdcp2 ndcp cp_en vdd 0 drvinv nf=2"]
    if vctrl is not None:
        body.append(f".ic v(xcore.vctrl)={vctrl} v(xcore.vn)={vctrl}")
    probes = ["v(xcore.tap0)", "v(xcore.ck0)", "v(xcore.ck16)", "v(xcore.vctrl)", "v(xcore.late)"]
    probes += [f"v(tap{k})" for k in range(1, 17)]
    write_deck(deck, f"open loop {name}: band {band}, vctrl {vctrl}, preset {pre}",
               body, f"{cycles * PERIOD:.4e}", probes, STEP)
    seconds = run_deck(deck)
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


def settled(edges):
    """Edges after the first two periods; the runs start from zero volts on every node (uic)."""
    return edges[edges > 2 * PERIOD]


def chained_delay(t, v, vdd, skip):
    """Tap-16 delay from the tap-to-tap steps, each far under half a period, so any D pairs without doubt."""
    names = ["v(xcore.tap0)"] + [f"v(tap{k})" for k in range(1, 17)]
    edges = [settled(dllmeas.crossings(t, v[name], vdd / 2, "rise")) for name in names]
    total = 0.0
    for before, after in zip(edges, edges[1:]):
        steps = []
        for edge in before[skip:]:
            later = after[after > edge]
            if later.size:
                steps.append(later[0] - edge)
        if not steps:
            raise BenchError("a tap has no edge after its neighbour's; the line did not run")
        total += float(np.median(steps))
    return total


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
                vmid=0.55):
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
        body += ["xbias vctrl vn vp vhi vlo vpf vpm vps vdd 0 bias",
                 "xcp late cp_en pre1 pre0 vpf vpm vps vn vp vctrl vdd 0 cp",
                 f".ic v(vctrl)={vmid:.5f} v(vn)={vmid:.5f}"]
    body += release_lines(release)
    probes = ["v(tap0)", "v(tap16)", "v(vctrl)", "v(late)"]
    if "cp" not in behavioural:
        probes += [f"v(xcp.{node})" for node in PUMP_NODES]
    write_deck(deck, f"{name}: behavioural line at band {band}, released at cycle {release}",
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
    "* stand-in pump: Icp into an ideal Cf, steered by late while cp_en, held at the middle level by preset",
    ".param cf_standin=1p icp_standin='60u*cf_standin/tper'",
    "cfs vctrl 0 {cf_standin}",
    "bcp 0 vctrl i='(v(cp_en)>vdd/2)*icp_standin*(2*(v(late)>vdd/2)-1)'",
    "bpre 0 vctrl i='(v(pre1)>vdd/2)*1e-4*(vmid_standin-v(vctrl))'",
    ".ic v(vctrl)={vmid_standin}",
]


def release_lines(release):
    """Preset at the middle level and pump off until the release cycle, through real drivers."""
    t = release * PERIOD
    lines = [f"vpre1 npre1 0 pwl(0 {{vdd}} {t:.4e} {{vdd}} {t + 20e-12:.4e} 0)",
             "vpre0 npre0 0 0",
             f"vcpe ncpe 0 pwl(0 0 {t:.4e} 0 {t + 20e-12:.4e} {{vdd}})"]
    for net, src in (("pre1", "npre1"), ("pre0", "npre0"), ("cp_en", "ncpe")):
        lines += [f"xr1_{net} {src} nr_{net} vdd 0 drvinv nf=2", f"xr2_{net} nr_{net} {net} vdd 0 drvinv nf=2"]
    return lines


def held_deck(workdir, name, band, vctrl, cycles, enable, header, netlist, pump_state):
    """Whole transistor core from a settled vctrl, pump enabled after `enable` cycles."""
    deck = workdir / f"{name}.sp"
    body = header_lines(header, netlist, ["line.spice", "div8.spice", "window.spice", "dll_core.spice"])
    body += [DRVINV, "vdd vdd 0 {vdd}"] + clock_source(PERIOD) + core_instance()
    body += driver_lines(band, 0, 0)
    t = enable * PERIOD
    body += [f"vcpe ncpe 0 pwl(0 0 {t:.4e} 0 {t + 20e-12:.4e} {{vdd}})",
             "xr1_cpe ncpe nr_cpe vdd 0 drvinv nf=2", "xr2_cpe nr_cpe cp_en vdd 0 drvinv nf=2",
             f".ic v(xcore.vctrl)={vctrl:.6f} v(xcore.vn)={vctrl:.6f}"]
    # the pump's replica and dummy settle in tens of ns from zero, so they start where the settle run left them
    body += [f".ic v(xcore.xcp.{node})={value:.6f}" for node, value in pump_state.items()]
    probes = ["v(xcore.tap0)", "v(tap16)", "v(xcore.ck0)", "v(xcore.ck16)", "v(xcore.vctrl)", "v(xcore.late)",
              "v(late_seen)", "v(early_seen)", "v(guard)", "v(clk_div)"]
    write_deck(deck, f"held: whole transistor core at band {band}, vctrl {vctrl:.6f}",
               body, f"{cycles * PERIOD:.4e}", probes, STEP)
    return deck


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


def main():
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    vdd = float(env("SIGNOFF_VDD"))
    workdir = Path(env("SIGNOFF_DIR"))
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT.format(pdk=env("PDK_ROOT")))
    for name in ["line.spice", "div8.spice", "window.spice", "dll_core.spice"]:
        if not (ROOT / "spice" / name).is_file():
            raise BenchError(f"spice/{name} is missing")
    cpu = {}

    # band run: two codes at the middle preset level place T inside a band
    mark = _child_cpu()
    levels = ladder(workdir, header, netlist)
    log("ladder: " + ", ".join(f"{k} {v:.4f} V" for k, v in levels.items()))
    with ThreadPoolExecutor(2) as pool:
        jobs = {b: pool.submit(open_loop, workdir, f"band{b}", b, levels["vpm"], BAND_CYCLES, header, netlist, 2)
                for b in BAND_CODES}
        waves = {b: job.result()[0] for b, job in jobs.items()}
    low, high = BAND_CODES
    vdd_level = float(env("SIGNOFF_VDD"))
    err = {}
    for b, wave in waves.items():
        t, v = dllmeas.read_wrdata(wave)
        err[b] = chained_delay(t, v, vdd_level, 2) - PERIOD
    t, v = dllmeas.read_wrdata(waves[low])
    vmid = float(np.mean(v["v(xcore.vctrl)"][t > t[-1] / 2]))
    step = (err[high] - err[low]) / (high - low)
    if step <= 0:
        raise BenchError(f"band run: delay does not grow with the band ({err})")
    # D(b) bends, so one more code from a secant of the nearer pair places the crossing
    guess = min(511, max(0, int(round(low - err[low] / step))))
    if guess not in err:
        wave, _ = open_loop(workdir, f"band{guess}", guess, levels["vpm"], BAND_CYCLES, header, netlist, 2)
        t, v = dllmeas.read_wrdata(wave)
        err[guess] = chained_delay(t, v, vdd_level, 2) - PERIOD
    codes = sorted(err, key=lambda b: abs(err[b]))[:2]
    first, second = codes
    step = (err[second] - err[first]) / (second - first) if second != first else step
    if step <= 0:
        raise BenchError(f"band run: delay does not grow with the band ({err})")
    lock_band = int(round(first - err[first] / step))
    band = min(511, max(0, lock_band + BAND_OFFSET))
    cpu["band"] = _child_cpu() - mark
    log("band run: " + ", ".join(f"error {err[b]*1e12:.2f} ps at {b}" for b in sorted(err))
        + f"; {step*1e12:.3f} ps a code near the crossing, vpm {vmid:.4f} V; band {band} "
        f"({BAND_OFFSET:+d} codes from the crossing, for a phase error at release)")

    # fit run: D(v) of the whole core at that band, pump off
    mark = _child_cpu()
    levels = [vmid + dv for dv in FIT_OFFSETS]
    with ThreadPoolExecutor(3) as pool:
        jobs = [pool.submit(open_loop, workdir, f"fit{k}", band, v, FIT_CYCLES, header, netlist)
                for k, v in enumerate(levels)]
        waves = [job.result()[0] for job in jobs]
    measured = [delays(w, 4) for w in waves]
    tap_err = np.array([m[0] for m in measured])
    node_delay = np.array([m[1] for m in measured]) + PERIOD
    held_v = np.array([m[2] for m in measured])
    fit = dllmeas.fit_delay(held_v, node_delay, order=2)
    kd = dllmeas.delay_gain(fit, vmid)
    tap_offset = float(np.mean(tap_err - (node_delay - PERIOD)))
    t, v = dllmeas.read_wrdata(waves[1])
    rise, fall = dllmeas.transition_times(t, v["v(xcore.ck0)"], vdd)
    edge = float(np.mean(np.concatenate([rise, fall])))
    edge_k = 1.386 * PERIOD / (2 * np.pi * edge)
    cpu["fit"] = _child_cpu() - mark
    for level, e in zip(held_v, tap_err):
        log(f"fit run: vctrl {level:.4f} V, tap-16 error {e*1e12:+.2f} ps")
    log(f"fit run: Kd {kd*1e9:.3f} ps/mV, tap minus node offset {tap_offset*1e12:+.2f} ps, "
        f"ck0 edge {edge*1e12:.1f} ps")

    # swap runs (LOOP_SWAPS=1, outside CI): stand-ins replaced one block at a time
    if os.environ.get("LOOP_SWAPS") == "1":
        for stage, standins in enumerate(SWAP_STAGES):
            mark = _child_cpu()
            deck = settle_deck(workdir, band, fit, edge_k, header, netlist, SETTLE_CYCLES, RELEASE_CYCLE,
                               standins, f"swap{stage}", vmid)
            run_deck(deck)
            at, e, late, vc = cycle_series(deck.with_suffix(".txt"), "v(tap0)", "v(late)", "v(vctrl)", vdd)
            keep = at > (RELEASE_CYCLE + 2) * PERIOD
            within, both, figures, why = judge(e[keep], late[keep])
            names = ", ".join(standins) or "none"
            log(f"swap run {stage}: stand-ins {names}; within 10 ps {within}, both decisions {both} {why}")
            print(f"swap{stage}_locked = {int(within and both)}")
            print(f"swap{stage}_cpu_s = {_child_cpu() - mark:.1f}")

    # settle run: behavioural line, transistors elsewhere, from the middle preset
    mark = _child_cpu()
    deck = settle_deck(workdir, band, fit, edge_k, header, netlist, SETTLE_CYCLES, RELEASE_CYCLE, ("obs",),
                       vmid=vmid)
    run_deck(deck)
    at, err_s, late_s, vctrl_s = cycle_series(deck.with_suffix(".txt"), "v(tap0)", "v(late)", "v(vctrl)", vdd)
    cpu["settle"] = _child_cpu() - mark
    released = at > (RELEASE_CYCLE + 2) * PERIOD
    within_s, both_s, fig_s, why_s = judge(err_s[released], late_s[released])
    save_series(workdir / "settle_cycles.csv", at, err_s, late_s, vctrl_s)
    start_error = float(err_s[released][0]) if released.any() else float("nan")
    settled_v = float(np.mean(vctrl_s[-32:]))
    t_s, v_s = dllmeas.read_wrdata(deck.with_suffix(".txt"))
    pump_state = {node: float(v_s[f"v(xcp.{node})"][-1]) for node in PUMP_NODES}
    log(f"settle run: error at release {start_error*1e12:+.2f} ps, settled vctrl {settled_v:.5f} V, "
        f"within 10 ps {within_s}, both decisions {both_s} {why_s}")

    # held run: whole transistor core from the settled point; until the decisions alternate,
    # move the start by the mean error over Kd and run again
    mark = _child_cpu()
    start_v = settled_v
    for attempt in range(HELD_ATTEMPTS):
        deck = held_deck(workdir, f"held{attempt}", band, start_v, HELD_CYCLES, ENABLE_CYCLE, header, netlist,
                         pump_state)
        run_deck(deck)
        at, err_h, late_h, vctrl_h = cycle_series(deck.with_suffix(".txt"), "v(xcore.tap0)", "v(xcore.late)",
                                                  "v(xcore.vctrl)", vdd)
        enabled = at > (ENABLE_CYCLE + 2) * PERIOD
        err_h, late_h, vctrl_h, at = err_h[enabled], late_h[enabled], vctrl_h[enabled], at[enabled]
        within_h, both_h, fig_h, why_h = judge(err_h, late_h, min(HELD_WINDOW, err_h.size))
        log(f"held run {attempt}: start vctrl {start_v:.5f} V, mean error {np.mean(err_h)*1e12:+.2f} ps, "
            f"within 10 ps {within_h}, both decisions {both_h} {why_h}")
        if both_h:
            break
        # one-sided: the detector's lock point lies further in the direction of its decisions
        direction = 1.0 if np.mean(late_h) > 0.5 else -1.0
        start_v = start_v + direction * HELD_STEP / kd
    save_series(workdir / "held_cycles.csv", at, err_h, late_h, vctrl_h)
    cpu["held"] = _child_cpu() - mark
    held_cycles = HELD_CYCLES * (attempt + 1)

    locked = int(within_s and both_s and within_h and both_h)
    print(f"locked = {locked}")
    print(f"band = {band}")
    print(f"kd_ps_per_mv = {kd * 1e9:.4f}")
    print(f"settle_start_error_ps = {start_error * 1e12:.3f}")
    print(f"settle_cycles = {SETTLE_CYCLES}")
    if fig_s is not None:
        print(f"settle_dither_pp_ps = {fig_s['peak_to_peak'] * 1e12:.3f}")
    if fig_h is not None:
        print(f"phase_error_ps = {abs(fig_h['mean']) * 1e12:.3f}")
        print(f"phase_error_signed_ps = {fig_h['mean'] * 1e12:.3f}")
        print(f"dither_pp_ps = {fig_h['peak_to_peak'] * 1e12:.3f}")
        print(f"held_limit_cycles = {fig_h['cycles']}")
    for name, seconds in cpu.items():
        print(f"{name}_cpu_s = {seconds:.1f}")
    print(f"held_cpu_s_per_cycle = {cpu['held'] / held_cycles:.2f}")


def save_series(path, at, err, late, vctrl):
    rows = ["time_s,phase_error_s,late,vctrl_v"]
    rows += [f"{a:.6e},{e:.6e},{int(l)},{v:.6f}" for a, e, l, v in zip(at, err, late, vctrl)]
    path.write_text("\n".join(rows) + "\n")


BAND_CODES = (192, 320)
BAND_CYCLES = 8
BAND_OFFSET = 2
FIT_OFFSETS = (-0.015, 0.0, 0.015)
FIT_CYCLES = 8
SETTLE_CYCLES = 400
RELEASE_CYCLE = 60
PUMP_NODES = ("rep", "vpu", "dummy", "nb", "pb", "bo")
HELD_CYCLES = 40
HELD_WINDOW = 32
ENABLE_CYCLE = 3
HELD_ATTEMPTS = 2
HELD_STEP = 1.0e-12
SWAP_STAGES = [("pd", "cp", "obs"), ("cp", "obs")]
STEP = f"{PERIOD / 200:.3e}"


if __name__ == "__main__":
    try:
        main()
    except (BenchError, dllmeas.MeasurementError, FileNotFoundError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
