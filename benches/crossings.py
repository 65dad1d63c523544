#!/usr/bin/env python3
"""Each block's shortest bench at the crossings of the specification's ranges, run outside CI."""

import argparse
import csv
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import bench_cpu  # noqa: E402
import cp_corners  # noqa: E402
from benchcommon import SPICEINIT, BenchError  # noqa: E402
from blocks import echoed, run_text  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "dll.limits.toml"
CWIRE = 1.5e-16
DECK_WORKERS = 2


@dataclass(frozen=True)
class Crossing:
    name: str
    about: str
    process: str
    vdd: float
    temp: float
    rscale: float
    cscale: float

    def conditions(self):
        return (f"{self.process}, {self.vdd:g} V, {self.temp:g} C, "
                f"rscale {self.rscale:g}, cscale {self.cscale:g}")


CROSSINGS = (
    Crossing("slow_cold", "slow and cold", "ss", 0.665, -40, 1.2, 1.2),
    Crossing("fast_hot", "fast and hot at low supply", "ff", 0.665, 125, 0.8, 0.8),
    Crossing("ss_light_rc", "slow devices, light passives", "ss", 0.665, 125, 0.8, 0.8),
    Crossing("ff_heavy_rc", "fast devices, heavy passives", "ff", 0.735, -40, 1.2, 1.2),
)


@dataclass
class Row:
    block: str
    crossing: str
    figure: str
    value: float | None
    limit: str
    passed: bool
    cpu_s: float | None
    run: str
    note: str = ""

    @property
    def state(self):
        if self.value is None:
            return "failed"
        return "pass" if self.passed else "miss"


# Limits

def within(value, low=None, high=None):
    if value is None:
        return False
    return (low is None or value >= low) and (high is None or value <= high)


def limit_text(low=None, high=None):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    raise BenchError("a limit needs a low or a high end")


def worst_magnitude(figures, names):
    """The figure of largest magnitude among names, as (name, value)."""
    if not names:
        raise BenchError("no figures to pick a worst from")
    name = max(names, key=lambda key: abs(figures[key]))
    return name, figures[name]


def line_limits(limits=LIMITS):
    """The line rows' limits from the locked limits file, {figure: (low, high)}."""
    with open(limits, "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    found = {}
    for row_name in ("range_fast", "range_slow", "band_overlap"):
        row = rows.get(row_name)
        if row is None:
            raise BenchError(f"{limits} has no row {row_name}")
        found[row["figure"].split(".", 1)[1]] = (row.get("min"), row.get("max"))
    return found


# Block decks

def prepared_deck(text, crossing, netlists):
    """A block deck with the crossing's models, temperature, supply and passives and absolute includes."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    swaps = [
        (r"(?m)^\.include /opt/pdk/asap7/models/ngspice/7nm_TT\.pm$",
         f".include {pdk}/asap7/models/ngspice/7nm_{crossing.process.upper()}.pm"),
        (r"(?m)^\.temp 25$", f".temp {crossing.temp:g}"),
        (r"(?m)^\.param vdd=0\.7 rscale=1 cscale=1 cwire=1\.5e-16",
         f".param vdd={crossing.vdd:g} rscale={crossing.rscale:g} cscale={crossing.cscale:g} cwire={CWIRE:g}"),
    ]
    for pattern, new in swaps:
        text, count = re.subn(pattern, new, text)
        if count != 1:
            raise BenchError(f"deck has {count} lines matching {pattern!r}, one expected")
    text = re.sub(r"(?m)^\.include build/xschem/", f".include {netlists}/", text)
    text = re.sub(r"(?m)^\.include spice/", f".include {ROOT / 'spice'}/", text)
    if relative := re.findall(r"(?m)^\.include (?!/)(\S+)", text):
        raise BenchError(f"deck includes {relative[0]} by a relative path")
    return text


def rx_rows(text):
    duty, power = echoed(text, "duty_pct"), echoed(text, "power_uw")
    return [("duty_pct", duty, 48, 52), ("power_uw", power, None, 250)]


def pd_rows(text):
    expected = {"04": 1, "07": 0, "13": 1, "16": 0}
    window = sum(echoed(text, f"late_at_{frac}") == want for frac, want in expected.items())
    decisions = sum(echoed(text, f"correct_of_8_at_{skew}") for skew in ("5", "1", "0.3"))
    return [("offset_abs_ps", abs(echoed(text, "offset_ps")), None, 1.2),
            ("window_correct_of_4", window, 4, None),
            ("decisions_correct_of_24", decisions, 24, None)]


def flags_rows(text):
    cycles = echoed(text, "div_cycles")
    if cycles < 1:
        raise BenchError("flags bench counted no divided cycle")
    missed = cycles - echoed(text, "both_flags_cycles")
    guard_missed = cycles - echoed(text, "guard_cycles")
    return [("both_flags_missed_cycles", missed, None, 0),
            ("guard_missed_cycles", guard_missed, None, 0),
            ("late_only_cycles_of_3", echoed(text, "late_only_cycles"), 3, None),
            ("clear_margin_ps", echoed(text, "clear_margin_ps"), 0, None)]


def cp_rows(text):
    figures = cp_corners.parse_figures(text, cp_corners.CURRENTS)
    errors = cp_corners.pump_errors(figures)
    return [("mismatch_abs_pct", abs(errors["mismatch_pct"]), None, 2),
            ("leak_pct", errors["leak_pct"], None, 2)]


def maybe_echoed(text, name):
    """Like echoed, but a line left empty by a failed measurement gives None."""
    if re.search(rf"^{re.escape(name)}\s*=\s*$", text, re.M):
        return None
    return echoed(text, name)


def cmp_rows(text):
    # a common mode at which the comparator never switched prints an empty offset
    modes = ("cm054", "cm035", "cm070")
    offsets = {mode: maybe_echoed(text, f"offset_mv_{mode}") for mode in modes}
    kicks = {mode: echoed(text, f"kickback_mv_inn_{mode}") for mode in modes}
    decided = [mode for mode in modes if offsets[mode] is not None]
    rows = [("cm_cases_decided_of_3", len(decided), 3, None)]
    if decided:
        _, offset = worst_magnitude(offsets, decided)
        rows.append(("offset_abs_mv", abs(offset), None, 10))
    _, kickback = worst_magnitude(kicks, list(modes))
    return rows + [("kickback_inn_mv", abs(kickback), None, 0.2)]


def div8_rows(text):
    return [(f"div_ratio_{tag}", echoed(text, f"div_ratio_{tag}"), 7.99, 8.01) for tag in ("1g2", "1g8")]


@dataclass(frozen=True)
class Block:
    name: str
    deck: str
    rows: object
    cut: object = None


BLOCKS = (
    Block("flags", "flags_tb.sp", flags_rows),
    Block("pd", "pd_tb.sp", pd_rows),
    Block("cmp", "cmp_tb.sp", cmp_rows),
    Block("div8", "div8_tb.sp", div8_rows),
    Block("cp", "cp_tb.sp", cp_rows, cp_corners.currents_only),
    Block("rx", "rx_tb.sp", rx_rows),
)


def judged(block, crossing, rows, cpu_s, run):
    return [Row(block, crossing, figure, value, limit_text(low, high), within(value, low, high), cpu_s, run)
            for figure, value, low, high in rows]


def run_block(block, crossing, out, netlists, commit, earlier=None):
    workdir = out / crossing.name / block.name
    if earlier is not None:
        return judge_again(block, crossing, workdir / block.deck, earlier)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT.format(pdk=os.environ.get("PDK_ROOT", "/opt/pdk")))
    text = (ROOT / "benches" / block.deck).read_text()
    if block.cut:
        text = block.cut(text)
    deck = workdir / block.deck
    deck.write_text(prepared_deck(text, crossing, netlists))
    run = f"{commit}, ngspice -b {deck.relative_to(ROOT) if deck.is_relative_to(ROOT) else deck}"
    try:
        log, cpu_s = run_text(deck)
        return judged(block.name, crossing.name, block.rows(log), cpu_s, run)
    except BenchError as error:
        return [Row(block.name, crossing.name, "run", None, "completes", False, getattr(error, "cpu_s", None),
                    run, str(error))]


def judge_again(block, crossing, deck, earlier):
    """A block's rows from the log that an earlier run left, with that run's CPU seconds and command."""
    log = deck.with_suffix(".log")
    before = earlier.get((block.name, crossing.name))
    if before is None or not log.is_file():
        raise BenchError(f"no earlier run of {block.name} at {crossing.name} to judge again")
    cpu_s, run = before
    try:
        return judged(block.name, crossing.name, block.rows(log.read_text()), cpu_s, run)
    except BenchError as error:
        return [Row(block.name, crossing.name, "run", None, "completes", False, cpu_s, run, str(error))]


def earlier_runs(results_csv):
    """{(block, crossing): (cpu_s, run)} of an earlier results.csv."""
    found = {}
    with open(results_csv, newline="") as handle:
        for entry in csv.DictReader(handle):
            found[(entry["block"], entry["crossing"])] = (float(entry["cpu_s"]) if entry["cpu_s"] else None, entry["run"])
    return found


# Line bench through signoff

def line_command(crossing, folder):
    return ["signoff", "sim", "signoff/dll.toml", "line", "--corner", crossing.process,
            "--at", f"vdd={crossing.vdd:g}", "--at", f"temp={crossing.temp:g}",
            "--at", f"rscale={crossing.rscale:g}", "--at", f"cscale={crossing.cscale:g}",
            "--out", str(folder), "-j", "1"]


def line_values(values_csv, limits):
    """{figure: value} of the line rows in a signoff values.csv; each must be there exactly once."""
    names = {"tmin_ps": "range_fast", "tmax_ps": "range_slow", "overlap_pct": "band_overlap"}
    found = {}
    with open(values_csv, newline="") as handle:
        for entry in csv.DictReader(handle):
            row = entry.get("row")
            for figure, row_name in names.items():
                if row == row_name:
                    if figure in found:
                        raise BenchError(f"{values_csv}: row {row_name} appears twice")
                    try:
                        found[figure] = float(entry["value"])
                    except (TypeError, ValueError):
                        raise BenchError(f"{values_csv}: row {row_name} has no number") from None
    if missing := [names[figure] for figure in limits if figure not in found]:
        raise BenchError(f"{values_csv}: no row {', '.join(missing)}")
    return found


def run_line(crossing, out, commit):
    folder = out / crossing.name / "line"
    command = line_command(crossing, folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder)
    run = f"{commit}, {' '.join(command)}"
    limits = line_limits()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out / crossing.name / "line.log").write_text(result.stdout + result.stderr)
    try:
        cpu_s = sum(bench_cpu.collect(folder / "spec").values())
    except bench_cpu.CpuError:
        cpu_s = None
    try:
        values = line_values(folder / "spec" / "values.csv", limits)
    except (BenchError, OSError) as error:
        return [Row("line", crossing.name, "run", None, "completes", False, cpu_s, run,
                    f"{error}; signoff exited {result.returncode}")]
    return judged("line", crossing.name, [(figure, values[figure], *limits[figure]) for figure in limits],
                  cpu_s, run)


# Tables

def rst_table(rows, crossings):
    about = {crossing.name: crossing.conditions() for crossing in crossings}
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Block", "     - Crossing", "     - Figure", "     - Value", "     - Limit",
             "     - State", "     - CPU (s)", "     - Run"]
    for row in rows:
        value = "none" if row.value is None else f"{row.value:.4g}"
        cpu = "" if row.cpu_s is None else f"{row.cpu_s:.0f}"
        lines += [f"   * - {row.block}", f"     - {row.crossing} ({about.get(row.crossing, '')})",
                  f"     - {row.figure}", f"     - {value}", f"     - {row.limit}", f"     - {row.state}",
                  f"     - {cpu}", f"     - {row.run}"]
    return "\n".join(lines) + "\n"


def write_results(rows, out, crossings):
    with open(out / "results.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["block", "crossing", "figure", "value", "limit", "state", "cpu_s", "run", "note"])
        for row in rows:
            writer.writerow([row.block, row.crossing, row.figure, "" if row.value is None else f"{row.value:.6g}",
                             row.limit, row.state, "" if row.cpu_s is None else f"{row.cpu_s:.1f}", row.run,
                             row.note])
    (out / "table.rst").write_text(rst_table(rows, crossings))


def commit_of():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise BenchError("not a git checkout, so the run cannot name its commit")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + ("+changes" if dirty else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--crossing", nargs="+", choices=[crossing.name for crossing in CROSSINGS])
    parser.add_argument("--block", nargs="+", choices=["line", *(block.name for block in BLOCKS)])
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "crossings")
    parser.add_argument("--netlists", type=Path, default=ROOT / "build" / "xschem")
    parser.add_argument("--judge-again", action="store_true",
                        help="judge the block decks' logs of the last run again instead of running them")
    args = parser.parse_args(argv)

    crossings = [crossing for crossing in CROSSINGS if not args.crossing or crossing.name in args.crossing]
    blocks = [block for block in BLOCKS if not args.block or block.name in args.block]
    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    commit = commit_of()
    earlier = earlier_runs(out / "results.csv") if args.judge_again else None
    if earlier is not None:
        kept = [row for row in csv.DictReader(open(out / "results.csv", newline="")) if row["block"] == "line"]

    # block decks two at a time, then the line runs alone since each runs two simulators itself
    jobs = [(block, crossing) for block in blocks for crossing in crossings]
    with ThreadPoolExecutor(max_workers=DECK_WORKERS) as pool:
        futures = [pool.submit(run_block, block, crossing, out, args.netlists.resolve(), commit, earlier)
                   for block, crossing in jobs]
        rows = [row for future in futures for row in future.result()]
    if earlier is not None:
        rows += [Row(entry["block"], entry["crossing"], entry["figure"], float(entry["value"]) if entry["value"] else None,
                     entry["limit"], entry["state"] == "pass", float(entry["cpu_s"]) if entry["cpu_s"] else None,
                     entry["run"], entry["note"]) for entry in kept]
    elif not args.block or "line" in args.block:
        for crossing in crossings:
            rows += run_line(crossing, out, commit)

    write_results(rows, out, crossings)
    for row in rows:
        value = "none" if row.value is None else f"{row.value:.6g}"
        print(f"{row.block}.{row.crossing}.{row.figure} = {value}  # {row.limit}, {row.state}"
              + f", {row.note}" * bool(row.note))
    runs = {(row.block, row.crossing): row.cpu_s or 0 for row in rows}
    print(f"cpu_s = {sum(runs.values()):.1f}")
    bad = [row for row in rows if row.state != "pass"]
    print(f"# {len(rows) - len(bad)} of {len(rows)} figures pass; table in {out / 'table.rst'}")
    return 1 if bad else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(1)
