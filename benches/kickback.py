#!/usr/bin/env python3
"""Window comparators' kickback into vctrl on the pump's own filter, with the ladder in place."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import cmp_mismatch  # noqa: E402
import dllmeas  # noqa: E402
import line  # noqa: E402
import modelparams  # noqa: E402
from benchcommon import ROOT, BenchError, corner_settings, log, write_setup  # noqa: E402
from crossings import CROSSINGS  # noqa: E402

CELLS = ("bias", "cmp", "cp")
CLOCK_DIV = 225e6
SETTLE_CYCLES = 4
CYCLES = 16
WORKERS = 2
# Cf of cells/cp.sch, before cscale
CF = 0.8e-12
KICK_LIMIT = 0.2e-3
# levels inside the window: 2 mV from each edge, and the two outer presets on request
EDGE_INSET = 0.002
CHOICES = ("vlo_inside", "vps", "vpf", "vhi_inside")
LEVELS = ("vlo_inside", "vhi_inside")


def corner(name):
    """A corner of the locked limits, or one of the crossings of doc/crossings.rst."""
    for crossing in CROSSINGS:
        if crossing.name == name:
            return {"name": name, "process": crossing.process, "vdd": crossing.vdd, "temp": crossing.temp,
                    "params": {"rscale": crossing.rscale, "cscale": crossing.cscale, "cwire": 1.5e-16}}
    return corner_settings(name)


def level(levels, name):
    if name == "vlo_inside":
        return levels["vlo"] + EDGE_INSET
    if name == "vhi_inside":
        return levels["vhi"] - EDGE_INSET
    return levels[name]


# Deck

def deck(workdir, name, header, netlist, vctrl, form=cmp_mismatch.FORMS[0]):
    """vctrl on the pump cell's Cf, released from its level after the operating point, with the
    pump enabled and steered into its dummy (run low), so that only its leakage reaches Cf. The
    window's vctrl pins hang behind a zero-volt source whose current is their charge."""
    path = Path(workdir) / f"{name}.sp"
    period = 1 / CLOCK_DIV
    stop = (SETTLE_CYCLES + CYCLES + 0.5) * period
    body = [f"kickback: {name}", f".include {header}", f".include {netlist}",
            f".include {ROOT / 'spice' / 'window.spice'}", ".param mm=0", ".option method=gear",
            "vsupply vdd 0 'vdd'", "vground vss 0 0",
            *blocks.clock_drive_lines(period),
            "xbias vctrl vn vp vhi vlo vpf vpm vps vdd vss bias",
            "vlate late 0 0", "vrun run 0 0", "ven en 0 'vdd'", "vpre1 pre1 0 0", "vpre0 pre0 0 0",
            "xcp late run en pre1 pre0 vpf vpm vps vn vp vctrl vdd vss cp",
            "xwin clk vctrl vhi vlo cmp_hi cmp_lo vdd vss window",
            "xbias_ref vctrl_ref vn_ref vp_ref vhi_ref vlo_ref vpf_ref vpm_ref vps_ref vdd vss bias",
            "xcp_ref late run en pre1 pre0 vpf_ref vpm_ref vps_ref vn_ref vp_ref vctrl_ref vdd vss cp",
            "* next stages: a flop input each",
            "nhi_p hi_next cmp_hi vdd vdd pmos_rvt nfin=1", "nhi_n hi_next cmp_hi vss vss nmos_rvt nfin=1",
            "nlo_p lo_next cmp_lo vdd vdd pmos_rvt nfin=1", "nlo_n lo_next cmp_lo vss vss nmos_rvt nfin=1",
            f".ic v(vctrl)={vctrl:.6f} v(vctrl_ref)={vctrl:.6f}",
            f".tran 5p {stop:.6e} 0 {form[0]}{' uic' if form[1] else ''}",
            ".control", "run", "set wr_singlescale", "set wr_vecnames",
            f"wrdata {name}.txt v(clk) v(vctrl) v(vctrl_ref) v(vhi) v(vlo) v(cmp_hi) v(cmp_lo)",
            "quit", ".endc", ".end"]
    path.write_text("\n".join(body) + "\n")
    return path


# Measurement

def cycle_starts(t, clock, vdd):
    """Times a fifth of a period before each rising clock edge, where the latches are in reset."""
    edges = dllmeas.crossings(t, clock, vdd / 2, "rise")
    if edges.size < SETTLE_CYCLES + 3:
        raise BenchError(f"only {edges.size} clock edges in the run")
    period = float(np.median(np.diff(edges)))
    return edges - 0.2 * period, period


def kickback(t, waves, vdd, cf, settle=SETTLE_CYCLES):
    """Net charge drawn from vctrl per divided cycle, from the drift of vctrl against the copy
    without the window, the step it makes on Cf, and the largest excursions of vctrl and of the
    ladder taps within a cycle. The charge is Cf times the step, so positive lowers vctrl."""
    try:
        clock, vctrl, reference = waves["v(clk)"], waves["v(vctrl)"], waves["v(vctrl_ref)"]
        taps = {name: waves[f"v({name})"] for name in ("vhi", "vlo")}
    except KeyError as missing:
        raise BenchError(f"the run has no column {missing}") from None
    if cf <= 0:
        raise BenchError(f"Cf must be positive, got {cf}")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(reference))):
        raise BenchError("vctrl holds a value that is not a number")
    starts, period = cycle_starts(t, clock, vdd)
    starts = starts[settle:]
    if starts.size < 3:
        raise BenchError("fewer than two whole cycles after the settling cycles")
    apart = np.interp(starts, t, vctrl) - np.interp(starts, t, reference)
    steps = np.diff(apart)
    step = float(np.polyfit(np.arange(apart.size), apart, 1)[0])
    figures = {"period_s": period, "cycles": int(steps.size), "net_step_v": step,
               "net_charge_c": -step * cf,
               "largest_cycle_charge_c": float(-steps[np.argmax(np.abs(steps))] * cf)}
    excursions = {"vctrl": vctrl, **taps}
    for name, wave in excursions.items():
        worst, residue = 0.0, 0.0
        for begin, end in zip(starts[:-1], starts[1:]):
            inside = (t >= begin) & (t <= end)
            reference_level = np.interp(begin, t, wave)
            worst = max(worst, float(np.max(np.abs(wave[inside] - reference_level))))
            residue = max(residue, abs(float(np.interp(end, t, wave)) - reference_level))
        figures[f"{name}_peak_v"] = worst
        figures[f"{name}_cycle_change_v"] = residue
    return figures


def pump_charge(params, vctrl, temp, period):
    """The smaller of Icp up and down at vctrl and temp from a model parameter set, and its
    charge over one input period."""
    up = [np.interp(vctrl, params["pump_v"], params["pump_up"][j]) for j in range(len(params["pump_t"]))]
    down = [np.interp(vctrl, params["pump_v"], params["pump_down"][j]) for j in range(len(params["pump_t"]))]
    icp = min(float(np.interp(temp, params["pump_t"], up)), float(np.interp(temp, params["pump_t"], down)))
    if not icp > 0:
        raise BenchError(f"the parameter set gives no pump current at {vctrl:.4f} V")
    return icp, icp * period


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt",
                        help="tt, ss, ff or a crossing of doc/crossings.rst (ff_heavy_rc)")
    parser.add_argument("--params", type=Path,
                        help="model parameter set for Icp (default tests/cases/model_PROCESS.params)")
    parser.add_argument("--input-ghz", type=float, default=1.2,
                        help="input frequency of the pump's charge per cycle Icp*T")
    parser.add_argument("--levels", nargs="+", default=list(LEVELS), choices=CHOICES)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "kickback")
    args = parser.parse_args()

    args.out = args.out.resolve()
    settings = corner(args.corner)
    args.out.mkdir(parents=True, exist_ok=True)
    header, netlist = write_setup(args.out, settings, CELLS)
    vdd, cscale, temp = settings["vdd"], settings["params"]["cscale"], settings["temp"]
    cf = CF * cscale
    params_path = args.params or ROOT / "tests" / "cases" / f"model_{settings['process']}.params"
    params = modelparams.read(params_path)
    levels, _ = line.ladder(args.out, header, netlist)
    log(f"corner {args.corner}: {settings['process']}, {vdd} V, {temp} C, rscale {settings['params']['rscale']}, "
        f"cscale {cscale}; Cf {cf * 1e15:.0f} fF; clk_div {CLOCK_DIV / 1e6:.0f} MHz")
    log("ladder " + ", ".join(f"{name} {value:.4f} V" for name, value in levels.items()))
    log(f"Icp from {params_path.relative_to(ROOT) if params_path.is_relative_to(ROOT) else params_path} "
        f"at {temp:g} C, input period at {args.input_ghz:g} GHz")

    def one(name):
        def make(form):
            suffix = "" if form == cmp_mismatch.FORMS[0] else f"_{form[0]}{'_uic' if form[1] else ''}"
            return deck(args.out, f"kick_{name}{suffix}", header, netlist, level(levels, name), form)
        path, _, form = cmp_mismatch.run(make)
        if form != cmp_mismatch.FORMS[0]:
            log(f"{name}: run with a {form[0]} step limit{' from zero volts' if form[1] else ''}")
        return path

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        decks = dict(zip(args.levels, pool.map(one, args.levels)))

    misses = []
    for name, path in decks.items():
        t, waves = dllmeas.read_wrdata(path.with_suffix(".txt"))
        figures = kickback(t, waves, vdd, cf)
        vctrl = level(levels, name)
        icp, pump = pump_charge(params, vctrl, temp, 1 / (args.input_ghz * 1e9))
        print(f"{name}_vctrl_v = {vctrl:.5f}")
        print(f"{name}_net_charge_c = {figures['net_charge_c']:.4e}")
        print(f"{name}_largest_cycle_charge_c = {figures['largest_cycle_charge_c']:.4e}")
        print(f"{name}_net_step_mv = {figures['net_step_v'] * 1e3:.3e}")
        print(f"{name}_vctrl_peak_mv = {figures['vctrl_peak_v'] * 1e3:.4f}")
        print(f"{name}_vhi_peak_mv = {figures['vhi_peak_v'] * 1e3:.4f}")
        print(f"{name}_vlo_peak_mv = {figures['vlo_peak_v'] * 1e3:.4f}")
        print(f"{name}_vhi_cycle_change_mv = {figures['vhi_cycle_change_v'] * 1e3:.4f}")
        print(f"{name}_vlo_cycle_change_mv = {figures['vlo_cycle_change_v'] * 1e3:.4f}")
        print(f"{name}_icp_na = {icp * 1e9:.3f}")
        print(f"{name}_pump_charge_c = {pump:.4e}")
        print(f"{name}_net_to_pump = {abs(figures['net_charge_c']) / pump:.3e}")
        for figure in ("net_step_v", "vctrl_peak_v"):
            if abs(figures[figure]) > KICK_LIMIT:
                misses.append(f"{name} {figure} {figures[figure] * 1e3:.3f} mV")
    own = os.times()
    print(f"cpu_s = {own.user + own.system + own.children_user + own.children_system:.1f}")
    if misses:
        raise BenchError("over the 0.2 mV kickback budget: " + ", ".join(misses))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, dllmeas.MeasurementError, modelparams.ParamError, FileNotFoundError) as error:
        print(f"kickback bench failed: {error}", file=sys.stderr)
        sys.exit(1)
