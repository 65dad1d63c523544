#!/usr/bin/env python3
"""Add the preset time constants to the logic bench's measured parameter sets, each from the model
bench's preset run at the set's own corner."""

import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402
import line  # noqa: E402
import modelparams  # noqa: E402
from benchcommon import BenchError, corner_settings, write_setup  # noqa: E402

SETS = ("tt", "ss", "ff")
MARK = "# preset_tau entries:"


def commit_of():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise BenchError("not a git checkout, so the entries cannot name their commit")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", "cells"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" with changed cells" if dirty else "")


def with_entries(text, entries, note):
    """The set's text with the preset entries and their note line replaced or added. The note goes
    first and the entries follow the comment lines at the top."""
    kept = [row for row in text.splitlines()
            if not row.startswith(MARK) and (row.split() or [""])[0] not in modelparams.PRESET]
    top = 0
    while top < len(kept) and kept[top].startswith("#"):
        top += 1
    if top == len(kept):
        raise BenchError("the parameter set holds no entries")
    rows = [f"{name} {entries[name]!r}" for name in modelparams.PRESET]
    return "\n".join([f"{MARK} {note}"] + kept[:top] + rows + kept[top:]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--set", nargs="+", choices=SETS, default=list(SETS))
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "preset_params")
    args = parser.parse_args(argv)
    commit = commit_of()
    for name in args.set:
        path = ROOT / "tests" / "cases" / f"model_{name}.params"
        modelparams.read(path)
        folder = (args.out / name).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        setting = corner_settings(name)
        header, netlist = write_setup(folder, setting, ["bias", "cp"])
        levels, _ = line.ladder(folder, header, netlist)
        entries, changes, cpu = blocks.preset_time_constants(folder, header, netlist, levels, setting["vdd"])
        note = (f"added by scripts/preset_params.py from the preset run of benches/blocks.py at corner {name} "
                f"({setting['temp']:g} C), bias and pump schematics at commit {commit}, run folder {folder}")
        path.write_text(with_entries(path.read_text(), entries, note))
        if not modelparams.has_preset(modelparams.read(path)):
            raise BenchError(f"{path} lacks the preset entries after writing them")
        print(f"{name}: " + ", ".join(f"{key} {value * 1e9:.3f} ns" for key, value in entries.items())
              + f", {cpu:.1f} CPU s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, modelparams.ParamError) as error:
        print(f"preset_params: {error}", file=sys.stderr)
        sys.exit(1)
