#!/usr/bin/env python3
"""Charge pump testbench (cp_tb.sp) at each process corner and at both ends of the temperature range."""

import argparse
import os
import re
import resource
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from benchcommon import SPICEINIT, BenchError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "cp_tb.sp"
LIMITS = ROOT / "signoff" / "dll.limits.toml"
LEVELS = range(9)
PER_LEVEL = ("vctrl", "icp_up_na", "icp_dn_na", "leak_na", "idle_up_na", "idle_dn_na")
MIDDLE = 4
CURRENTS = [f"{name}_{level}" for level in LEVELS for name in PER_LEVEL] + ["vlo", "vpm", "vhi"]
CURRENTS += ["run_charge_up_ac", "run_charge_dn_ac"]
TRANSIENTS = ["replica_settle_ns", "dv_up_uv", "dv_dn_uv", "drift_alt_uv",
              "preset_settle_ns", "preset_fast_settle_ns", "preset_error_mv"]
FIGURES = CURRENTS + TRANSIENTS
TRANSIENT_MARK = "* Replica start-up"
DRIVEN = ("late", "en", "pre1", "pre0")
# Every node carries the shunt. A tenth of it lets the cold sweeps converge where the first fails,
# but then draws some 15 pA more from vctrl at tt -40 C than the pump's own leakage.
SHUNTS = (1e12, 1e11)
SHUNT_LINES = (".option rshunt=1e12 ", "set shunt = 1e12")
NODESET = ".nodeset v(xdrive_pre1.mid)={vdd} v(pre1)=0 v(xdrive_pre0.mid)={vdd} v(pre0)=0\n"
FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (.*)$")
FAILURE_LINE = re.compile(r"timestep too small|error|aborted|no convergence", re.IGNORECASE)


def corner_settings(process, limits=LIMITS):
    """Supply and passive scale of the process corner from the locked limits."""
    with open(limits, "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    for corner in corners:
        if corner["process"] == process:
            return corner["vdd"], corner["params"]["rscale"], corner["params"]["cscale"]
    raise BenchError(f"no corner of process {process} in {limits}")


def corner_deck(text, process, temp, vdd, rscale, cscale, netlists):
    """cp_tb.sp with the corner's models, temperature, supply and scales."""
    swaps = [
        (".include /opt/pdk/asap7/models/ngspice/7nm_TT.pm",
         f".include {os.environ.get('PDK_ROOT', '/opt/pdk')}/asap7/models/ngspice/7nm_{process.upper()}.pm"),
        (".temp 25", f".temp {temp}"),
        (".param vdd=0.7 rscale=1 cscale=1", f".param vdd={vdd} rscale={rscale} cscale={cscale}"),
        (".include build/xschem/", f".include {netlists}/"),
    ]
    for old, new in swaps:
        if old not in text:
            raise BenchError(f"cp_tb.sp has no line starting '{old}'")
        text = text.replace(old, new)
    return text


def currents_only(text):
    """The deck cut before its long transient runs, which leaves the ladder, the pump currents and
    the run pulse.

    These hold every logic input static, so the inputs come straight from their sources: cold, the
    driver pairs stopped the sweeps at tt -40 C with a time step too small in the late driver, as
    they once did in the model bench's sweeps.
    """
    if TRANSIENT_MARK not in text:
        raise BenchError(f"cp_tb.sp has no line starting '{TRANSIENT_MARK}'")
    for net in DRIVEN:
        driver = f"xdrive_{net} {net}_src {net} vdd vss drive\n"
        if driver not in text:
            raise BenchError(f"cp_tb.sp has no line '{driver.strip()}'")
        text = text.replace(driver, f"vdirect_{net} {net}_src {net} 0\n")
    if NODESET not in text:
        raise BenchError(f"cp_tb.sp has no line '{NODESET.strip()}'")
    text = text.replace(NODESET, "")
    return text[:text.index(TRANSIENT_MARK)] + ".endc\n.end\n"


def parse_figures(log, names=FIGURES):
    """The `name = number` lines of a run. A missing, repeated or garbled figure fails."""
    figures = {}
    for line in log.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in figures:
            raise BenchError(f"figure {name} printed twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise BenchError(f"figure {name} is not a number: '{value}'") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"figures missing: {', '.join(missing)}")
    return figures


def pump_errors(figures):
    """Up/down mismatch and leakage at each level, in % of the mean of up and down."""
    errors = {}
    for level in LEVELS:
        up, down = figures[f"icp_up_na_{level}"], figures[f"icp_dn_na_{level}"]
        if up <= 0 or down <= 0:
            raise BenchError(f"level {level}: up {up} nA and down {down} nA must both be positive")
        mean = (up + down) / 2
        errors[f"mismatch_pct_{level}"] = (up - down) / mean * 100
        errors[f"leak_pct_{level}"] = abs(figures[f"leak_na_{level}"]) / mean * 100
    for name in ("mismatch_pct", "leak_pct"):
        errors[name] = max((errors[f"{name}_{level}"] for level in LEVELS), key=abs)
    return errors


def gate_figures(figures):
    """Current into vctrl with run low, in % of the mean of up and down, and the charge of one run
    pulse split into its steered part and what the switching injects."""
    gate = {}
    for level in LEVELS:
        mean = (figures[f"icp_up_na_{level}"] + figures[f"icp_dn_na_{level}"]) / 2
        if mean <= 0:
            raise BenchError(f"level {level}: no pump current to compare the idle current with")
        idle = max(figures[f"idle_up_na_{level}"], figures[f"idle_dn_na_{level}"], key=abs)
        gate[f"idle_na_{level}"] = idle
        gate[f"idle_pct_{level}"] = abs(idle) / mean * 100
    gate["idle_pct"] = max(gate[f"idle_pct_{level}"] for level in LEVELS)
    up, down = figures["run_charge_up_ac"], figures["run_charge_dn_ac"]
    if not up > 0 > down:
        raise BenchError(f"run pulse: {up} aC with late high and {down} aC with late low, "
                         "positive and negative expected")
    gate["run_injection_ac"] = (up + down) / 2
    gate["run_steered_ac"] = (up - down) / 2
    middle = (figures[f"icp_up_na_{MIDDLE}"] + figures[f"icp_dn_na_{MIDDLE}"]) / 2
    gate["run_width_ps"] = gate["run_steered_ac"] / middle * 1e3
    return gate


def worst(runs, name):
    """Run and value with the largest magnitude of a figure."""
    if not runs:
        raise BenchError("no runs")
    label = max(runs, key=lambda run: abs(runs[run][name]))
    return label, runs[label][name]


def with_shunt(text, shunt):
    """The deck with another shunt on every node, and the same value in the currents' correction."""
    for line in SHUNT_LINES:
        if line not in text:
            raise BenchError(f"cp_tb.sp has no line starting '{line}'")
        text = text.replace(line, line.replace("1e12", f"{shunt:g}"))
    return text


def run_one(process, temp, workdir, netlists, names):
    """The deck at one corner and temperature. A run that stops is repeated with the next shunt
    for the currents only, since only those decks correct their figures for it."""
    vdd, rscale, cscale = corner_settings(process)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT.format(pdk=os.environ.get("PDK_ROOT", "/opt/pdk")))
    text = DECK.read_text() if names == FIGURES else currents_only(DECK.read_text())
    reasons = []
    for shunt in SHUNTS if names != FIGURES else SHUNTS[:1]:
        deck = corner_deck(with_shunt(text, shunt), process, temp, vdd, rscale, cscale, netlists)
        (workdir / "cp_tb.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "cp_tb.sp"], cwd=workdir, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (workdir / f"cp_tb_r{shunt:.0e}.log").write_text(log)
        failures = [line for line in log.splitlines()
                    if FAILURE_LINE.search(line) and not FIGURE_LINE.match(line.strip())]
        if result.returncode != 0:
            failures.insert(0, f"ngspice exited with {result.returncode}")
        if failures:
            reasons.append(f"shunt {shunt:.0e}: {failures[0].strip()}")
            continue
        figures = parse_figures(log, names)
        figures.update(pump_errors(figures))
        figures.update(gate_figures(figures))
        figures["shunt_ohm"] = shunt
        return figures
    raise BenchError(f"{process} {temp:g} C: " + "; ".join(reasons))


def table(runs):
    """Markdown table: Icp up and down, mismatch and leakage at every level of every run."""
    rows = ["Generated by benches/cp_corners.py from cp_tb.sp on the schematic (transistors). Mismatch is",
            "up minus down and leakage the current into vctrl with the pump disabled, both in % of the",
            "mean of up and down. Run low is the larger current into vctrl with the pump enabled, late",
            "high or low, and run low. Every node carries a 1 TOhm shunt, whose current is taken out of",
            "the figures on vctrl itself. A run named with a smaller shunt failed with 1 TOhm, and its",
            "leakage then holds the shunts' pull on the pump's other nodes as well.", "",
            "| Run | vctrl (V) | Icp up (nA) | Icp down (nA) | Mismatch (%) | Leakage (nA) | Leakage (%) "
            "| Run low (nA) | Run low (%) |",
            "|---|---|---|---|---|---|---|---|---|"]
    for label, figures in runs.items():
        if figures["shunt_ohm"] != SHUNTS[0]:
            label = f"{label} (shunt {figures['shunt_ohm'] / 1e9:g} GOhm)"
        for level in LEVELS:
            rows.append(
                f"| {label} | {figures[f'vctrl_{level}']:.3f} | {figures[f'icp_up_na_{level}']:.2f} "
                f"| {figures[f'icp_dn_na_{level}']:.2f} | {figures[f'mismatch_pct_{level}']:+.2f} "
                f"| {figures[f'leak_na_{level}']:+.3f} | {figures[f'leak_pct_{level}']:.2f} "
                f"| {figures[f'idle_na_{level}']:+.3f} | {figures[f'idle_pct_{level}']:.2f} |")
    rows += ["", "One 0.5 ns run pulse at vpm with vctrl held, charge into vctrl. The injected part is half the",
             "sum of the charges with late high and low, the steered part half their difference.", "",
             "| Run | Late high (aC) | Late low (aC) | Injected (aC) | Steered (aC) | Steered over Icp (ps) |",
             "|---|---|---|---|---|---|"]
    for label, figures in runs.items():
        rows.append(f"| {label} | {figures['run_charge_up_ac']:+.2f} | {figures['run_charge_dn_ac']:+.2f} "
                    f"| {figures['run_injection_ac']:+.2f} | {figures['run_steered_ac']:.2f} "
                    f"| {figures['run_width_ps']:.0f} |")
    return "\n".join(rows) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--process", nargs="+", default=["tt", "ss", "ff"])
    parser.add_argument("--temp", nargs="+", type=float, default=[-40, 125])
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "cp_corners")
    parser.add_argument("--netlists", type=Path, default=ROOT / "build" / "xschem")
    parser.add_argument("--currents-only", action="store_true",
                        help="run the ladder and the pump currents, not the transient runs")
    args = parser.parse_args()

    names = CURRENTS if args.currents_only else FIGURES
    cases = [(process, temp) for process in args.process for temp in args.temp]
    labels = [f"{process} {temp:g} C" for process, temp in cases]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(run_one, process, temp, args.out / f"{process}_{temp:g}",
                               args.netlists.resolve(), names)
                   for process, temp in cases]
        runs = {label: future.result() for label, future in zip(labels, futures)}

    for label, figures in runs.items():
        tag = label.replace(" C", "").replace(" ", "_").replace("-", "m")
        for name in names + ["mismatch_pct", "leak_pct", "idle_pct", "run_injection_ac", "run_steered_ac",
                             "shunt_ohm"]:
            print(f"{tag}.{name} = {figures[name]:.6g}")
    for name in ("mismatch_pct", "leak_pct", "idle_pct", "run_injection_ac"):
        label, value = worst(runs, name)
        print(f"# worst {name} in {label}")
        print(f"{name} = {value:.6g}")
    (args.out / "table.md").write_text(table(runs))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"cp_corners: {error}", file=sys.stderr)
        sys.exit(1)
