#!/usr/bin/env python3
"""Draw the committed PNG plots from the CSV files that the loop, line and model benches leave in build/."""

import argparse
import csv
import math
import re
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


def phase_noise(run_dir):
    """Tap 16 phase noise by source from the model bench's jitter estimate."""
    data = read_csv(run_dir / "phase_noise.csv")
    frequency = data["frequency_hz"]
    f_in = 1.5e9
    figure, axis = plt.subplots(figsize=(7, 4))
    for key in [key for key in data if key.endswith("_s2_per_hz")]:
        # L(f) = S_phi / 2 with S_phi = (2 pi f_in)^2 S_t, both one-sided
        level = [10 * math.log10(max((2 * math.pi * f_in) ** 2 * value / 2, 1e-300)) for value in data[key]]
        label = key.replace("_s2_per_hz", "").replace("rx", "receiver").replace("tapbuf", "tap buffer 16")
        axis.semilogx(frequency, level, lw=2 if label == "total" else 1, label=label,
                      color="black" if label == "total" else None)
    axis.set_xlabel("offset frequency (Hz)")
    axis.set_ylabel("phase noise of tap 16 (dBc/Hz)")
    axis.set_ylim(bottom=max(axis.get_ylim()[0], -200))
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=7)
    params = run_dir / "model.params"
    found = re.search(r"^# commit ([0-9a-f]+( with local changes)?)", params.read_text(), re.M) if params.is_file() else None
    if not found:
        raise SystemExit(f"plots: {params} names no commit, so the plot could not name its run")
    axis.set_title(f"Tap 16 at 1.5 GHz, {run_dir.name}: estimate from simulated sensitivities and device noise\n"
                   f"(model bench at {run_dir.name}, commit {found.group(1)}, schematic transistors)", fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / f"phase_noise_{run_dir.name}.png", dpi=90)


def main(argv):
    """Defaults are the tt runs of `make loop`, `make line` and `make model`."""
    build = ROOT / "build" / "signoff"
    parser = argparse.ArgumentParser(description="redraw doc/plots from bench runs")
    parser.add_argument("--loop", type=Path, default=build / "dll.sim.loop" / "spec" / "loop" / "tt")
    parser.add_argument("--line", type=Path, nargs="*")
    parser.add_argument("--model", type=Path, default=build / "dll.sim.model" / "spec" / "model" / "tt")
    parser.add_argument("--only", choices=["loop", "line", "model"], nargs="*")
    parser.add_argument("--noise", type=Path, nargs="?", const=build / "dll.sim.model" / "spec" / "model" / "ss",
                        help="draw only the phase noise plot, from this model bench run (default: ss)")
    args = parser.parse_args(argv[1:])
    OUT.mkdir(parents=True, exist_ok=True)
    if args.noise:
        phase_noise(args.noise)
        return 0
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
