#!/usr/bin/env python3
"""CPU seconds of every bench run of a signoff run, from the benches' own logs, with each run's wall time."""

import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*cpu_s\s*=\s*(\S+)\s*$")


class CpuError(RuntimeError):
    pass


def run_cpu(log):
    """The `cpu_s` figure that one bench run printed; a run without one, or with two, is an error."""
    found = [match.group(1) for match in map(FIGURE.match, log.read_text(errors="replace").splitlines()) if match]
    if len(found) != 1:
        raise CpuError(f"{log}: {len(found)} cpu_s figures, one expected")
    try:
        seconds = float(found[0])
    except ValueError:
        raise CpuError(f"{log}: cpu_s is not a number: {found[0]!r}") from None
    if not seconds >= 0:
        raise CpuError(f"{log}: cpu_s is {seconds}")
    return seconds


def run_wall(log):
    """Seconds from the start of a bench run to the last write of its log. signoff writes the
    command's .cmd file beside the log as it starts the command."""
    command = log.with_name(log.name + ".cmd")
    if not command.is_file():
        raise CpuError(f"{log}: no {command.name}, so the run's start is unknown")
    seconds = log.stat().st_mtime - command.stat().st_mtime
    if seconds < 0:
        raise CpuError(f"{log}: written {-seconds:.0f} s before its command started")
    return seconds


def walls(spec):
    """{(bench, point): wall seconds} for every command.log under the run's spec folder."""
    logs = sorted(spec.glob("*/*/command.log"))
    if not logs:
        raise CpuError(f"no bench log under {spec}")
    return {(log.parent.parent.name, log.parent.name): run_wall(log) for log in logs}


def collect(spec):
    """{(bench, point): seconds} for every command.log under the run's spec folder."""
    logs = sorted(spec.glob("*/*/command.log"))
    if not logs:
        raise CpuError(f"no bench log under {spec}")
    return {(log.parent.parent.name, log.parent.name): run_cpu(log) for log in logs}


def main(argv):
    if len(argv) != 2:
        print("usage: bench_cpu.py BUILD/signoff/NAME", file=sys.stderr)
        return 2
    try:
        table = collect(Path(argv[1]) / "spec")
        wall = walls(Path(argv[1]) / "spec")
    except CpuError as error:
        print(f"bench_cpu: {error}", file=sys.stderr)
        return 1
    print("== CPU seconds of each bench run (each bench's own cpu_s), and its wall seconds")
    width = max(len(f"{bench} {point}") for bench, point in table)
    for (bench, point), seconds in table.items():
        print(f"{bench + ' ' + point:<{width}}  {seconds:9.1f}  {wall[(bench, point)]:7.0f}")
    print(f"{'total':<{width}}  {sum(table.values()):9.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
