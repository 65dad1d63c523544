#!/usr/bin/env python3
"""Every model testbench on the development parameter set, with its CPU time (build/model_dev)."""

import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import modelrun  # noqa: E402

PARAMS = ROOT / "tests" / "cases" / "model_dev.params"
WORK = ROOT / "build" / "model_dev"

RUNS = [
    ("model_lock_tb", f"lock_{mhz}_{temp}", dict(freq_hz=mhz * 1e6, temp_c=temp, out=f"lock_{mhz}_{temp}.csv"))
    for mhz in (1200, 1500, 1800) for temp in (-40, 25, 125)
] + [
    ("model_ramp_tb", f"ramp_{mhz}_{name}", {"freq_hz": mhz * 1e6, "dir": direction, "out": f"ramp_{mhz}_{name}.csv"})
    for mhz in (1200, 1800) for name, direction in (("up", 1), ("down", -1))
] + [
    ("model_bw_tb", f"bw_{mhz}", dict(freq_hz=mhz * 1e6)) for mhz in (1200, 1500, 1800)
] + [
    ("model_step_tb", "step_1500", dict(band=289, vstart=0.4445, period_fs=666667, cycles=400, step_fs=2000,
                                        step_cycle=200, out="step_1500.csv")),
]


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    failed = 0
    for top, name, plusargs in RUNS:
        before = child_cpu()
        try:
            figures = modelrun.run(top, PARAMS, WORK / top, plusargs)
        except modelrun.ModelError as error:
            print(f"# {name}: {error}")
            failed += 1
            continue
        shown = ", ".join(f"{key} {value:g}" for key, value in figures.items() if not key.startswith("transfer"))
        print(f"{name}: {shown}; cpu {child_cpu() - before:.1f} s", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
