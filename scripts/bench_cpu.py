#!/usr/bin/env python3
"""Print the CPU seconds that each bench reported in a signoff run."""

import json
import sys
from pathlib import Path


def cpu_figures(node, path=""):
    if isinstance(node, dict):
        for key, value in node.items():
            yield from cpu_figures(value, f"{path}.{key}" if path else str(key))
    elif isinstance(node, list):
        for index, value in enumerate(node):
            yield from cpu_figures(value, f"{path}[{index}]")
    elif isinstance(node, (int, float)) and "cpu_s" in path:
        yield path, node


def main(argv):
    if len(argv) != 2:
        print("usage: bench_cpu.py REPORT.json", file=sys.stderr)
        return 2
    report = Path(argv[1])
    if not report.is_file():
        print(f"bench_cpu: no report at {report}", file=sys.stderr)
        return 1
    data = json.loads(report.read_text())
    rows = sorted(cpu_figures(data.get("figures", {})))
    print("== CPU seconds of each bench (from the benches' own figures)")
    if not rows:
        print("no bench reported its CPU time")
    for name, seconds in rows:
        print(f"{name} = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
