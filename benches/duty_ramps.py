#!/usr/bin/env python3
"""The model bench's six 165 C ramps on one parameter set, at an input duty other than 50 %."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model  # noqa: E402
import modelrun  # noqa: E402
from benchcommon import BenchError  # noqa: E402


def ramp_jobs(duty):
    """The model bench's ramp runs, named for the duty; the start-ups and other runs are left out."""
    jobs = [(f"{name}_duty{round(duty * 100)}", top, {**plusargs, "out": f"{name}_duty{round(duty * 100)}.csv"})
            for name, top, plusargs in model.model_jobs(25.0) if top == "model_ramp_tb"]
    if len(jobs) != 2 * len(model.FREQUENCIES):
        raise BenchError(f"{len(jobs)} ramps in the model bench's runs, two a frequency expected")
    return jobs


def run_ramp(params, workdir, duty, job):
    name, top, plusargs = job
    seconds = []
    try:
        figures = modelrun.run(top, params, workdir / name, plusargs, cpu=seconds, input_duty=duty)
    except modelrun.ModelError as error:
        said = [meaning for text, meaning in model.NO_LOCK.items() if text in str(error)]
        checks = model.MODEL_CHECK.findall(str(error))
        if not (said or checks):
            raise
        figures = {"no_lock": said[0] if said else "the model's own check stopped it: " + checks[0]}
    return name, figures, sum(seconds)


def report(results, seconds):
    """`name = value` lines of every ramp and the totals as the model bench prints them."""
    lines = []
    for name, figures in results.items():
        if "no_lock" in figures:
            lines.append(f"# {name}: no ramp figures, {figures['no_lock']}")
            continue
        for figure in ("ramp_lock_drops", "ramp_tap16_ps", "ramp_band_changes", "band_start", "band_end"):
            lines.append(f"{name}_{figure} = {figures[figure]:g}")
    totals = model.ramp_totals(results)
    if totals is None:
        raise BenchError("a ramp never started, so the ramp figures stay unmeasured:\n" + "\n".join(lines))
    lines += [f"ramp_lock_drops = {totals[0]}", f"ramp_tap16_ps = {totals[1]:.4g}", f"cpu_s = {seconds:.1f}"]
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", type=Path, required=True, help="a parameter file of the model bench")
    parser.add_argument("--duty", type=float, required=True, help="input duty as a fraction, such as 0.3")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args()
    modelrun.with_input_duty(args.params, args.duty)
    args.out.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max(1, args.jobs)) as pool:
        done = list(pool.map(lambda job: run_ramp(args.params.resolve(), args.out.resolve(), args.duty, job),
                             ramp_jobs(args.duty)))
    results = {name: figures for name, figures, _ in done}
    print(f"input_duty = {args.duty:g}")
    print("\n".join(report(results, sum(seconds for _, _, seconds in done))))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, modelrun.ModelError) as error:
        print(f"duty ramps failed: {error}", file=sys.stderr)
        sys.exit(1)
