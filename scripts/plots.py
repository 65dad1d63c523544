#!/usr/bin/env python3
"""Draw the committed PNG plots from the CSV files that the loop, line and model benches leave in build/."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "doc" / "plots"


def read_csv(path):
    if not path.is_file():
        raise SystemExit(f"plots: {path} is missing; run the bench first")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"plots: {path} has no rows")
    return {key: [float(row[key]) for row in rows] for key in rows[0]}


def lock_transient(run_dir):
    settle = read_csv(run_dir / "settle_cycles.csv")
    held = read_csv(run_dir / "held_cycles.csv")
    period = (settle["time_s"][-1] - settle["time_s"][0]) / (len(settle["time_s"]) - 1)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), sharex=False)
    top.plot([t / period for t in settle["time_s"]], [e * 1e12 for e in settle["phase_error_s"]],
             ".-", ms=3, lw=0.8, label="settle run (behavioural line, transistor detector and pump)")
    top.axhline(0, color="grey", lw=0.5)
    top.set_ylabel("tap 16 error (ps)")
    top.set_xlabel("input cycle")
    top.legend(fontsize=7)
    bottom.plot([t / period for t in held["time_s"]], [e * 1e12 for e in held["phase_error_s"]],
                ".-", ms=3, lw=0.8, color="C1", label="held run (whole core on transistors)")
    bottom.axhline(0, color="grey", lw=0.5)
    bottom.set_ylabel("tap 16 error (ps)")
    bottom.set_xlabel("input cycle")
    bottom.legend(fontsize=7)
    figure.suptitle("Lock transient at tt, 1.5 GHz (loop bench, schematic transistors)", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT / "lock_transient_tt.png", dpi=90)


def tuning_curve(run_dirs):
    figure, axis = plt.subplots(figsize=(7, 4))
    for run_dir in run_dirs:
        data = read_csv(run_dir / "tuning.csv")
        where = run_dir.name.replace("_temp_", " at ") + " C"
        for key, label in (("d_fast_ps", "usable fast end (vpf)"), ("d_slow_ps", "usable slow end (vps)")):
            axis.plot(data["band"], data[key], lw=1, label=f"{label}, {where}")
    for period_ps in (1e12 / 1.8e9, 1e12 / 1.5e9, 1e12 / 1.2e9):
        axis.axhline(period_ps, color="grey", lw=0.5, ls=":")
    axis.set_xlabel("band code b")
    axis.set_ylabel("tap 16 delay D (ps)")
    axis.set_title("Tuning curves at tt (line bench, stage sums of schematic transistors)", fontsize=9)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(OUT / "tuning_tt.png", dpi=90)


def startup(run_dir):
    data = read_csv(run_dir / "startup_1200.csv")
    time_us = [t * 1e6 for t in data["time_s"]]
    figure, (band, vctrl, locked) = plt.subplots(3, 1, figsize=(7, 5.5), sharex=True)
    band.step(time_us, data["band"], where="post", lw=1)
    band.set_ylabel("band code b")
    vctrl.plot(time_us, data["vctrl"], lw=1, color="C1")
    vctrl.set_ylabel("vctrl (V)")
    locked.step(time_us, data["locked"], where="post", lw=1, color="C2", label="locked")
    locked.step(time_us, [1.2 if p else 0 for p in data["pre"]], where="post", lw=0.8, color="grey",
                ls="--", label="preset held")
    locked.set_ylabel("state")
    locked.set_yticks([0, 1])
    locked.set_xlabel("time from reset release (us)")
    locked.legend(fontsize=7, loc="center right")
    corner = run_dir.name
    figure.suptitle(f"Start-up from reset at 1.2 GHz, {corner} (real-number model with dll_ctrl, "
                    "parameters from the model bench)", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT / f"startup_{corner}.png", dpi=90)


def main(argv):
    """Defaults are the tt runs of `make loop`, `make line` and `make model`."""
    build = ROOT / "build" / "signoff"
    parser = argparse.ArgumentParser(description="redraw doc/plots from bench runs")
    parser.add_argument("--loop", type=Path, default=build / "dll.sim.loop" / "spec" / "loop" / "tt")
    parser.add_argument("--line", type=Path, nargs="*")
    parser.add_argument("--model", type=Path, default=build / "dll.sim.model" / "spec" / "model" / "tt")
    parser.add_argument("--only", choices=["loop", "line", "model"], nargs="*")
    args = parser.parse_args(argv[1:])
    OUT.mkdir(parents=True, exist_ok=True)
    chosen = set(args.only or ["loop", "line", "model"])
    if "loop" in chosen:
        lock_transient(args.loop)
    if "line" in chosen:
        tuning_curve(args.line or sorted((build / "dll.sim.line" / "spec" / "line").glob("tt_temp_*")))
    if "model" in chosen:
        startup(args.model)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
