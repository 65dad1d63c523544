#!/usr/bin/env python3
"""Margins of every sign-off row at the nominal and the doubled wire load, into doc/wires.rst."""

import argparse
import csv
import itertools
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")
WIRE_PARAMETER = "cwire"


class WireError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    low: float | None
    high: float | None
    unit: str
    corners: tuple
    at: tuple
    stretch: bool = False

    def limit_text(self):
        parts = [f"at least {self.low:g}" for _ in [self.low] if self.low is not None]
        parts += [f"at most {self.high:g}" for _ in [self.high] if self.high is not None]
        return " and ".join(parts) + f" {self.unit}" * bool(self.unit and parts)

    def points(self):
        """(corner, conditions) at which the row binds, conditions as sorted (name, value) pairs."""
        names = [name for name, _ in self.at]
        choices = [values for _, values in self.at]
        return [(corner, tuple(zip(names, combination)))
                for corner in self.corners for combination in itertools.product(*choices)]


@dataclass
class Figure:
    value: float | None = None
    state: str = "not run"
    margin: float | None = None
    runs: list = field(default_factory=list)


# Limits and configuration

def load_rows(limits_path, config_path):
    """Every [[spec]] row of the limits and configuration files."""
    rows = []
    for path in (limits_path, config_path):
        with open(path, "rb") as handle:
            for entry in tomllib.load(handle).get("spec", []):
                if "figure" not in entry or "." not in entry["figure"]:
                    raise WireError(f"{path}: row {entry.get('name')} has no BENCH.NAME figure")
                at = tuple(sorted((name.lower(), tuple(_number(value) for value in (values if isinstance(values, list) else [values])))
                                  for name, values in entry.get("at", {}).items()))
                rows.append(Row(entry["name"], entry["figure"].split(".", 1)[0], entry.get("min"), entry.get("max"),
                                entry.get("unit", ""), tuple(entry.get("corners", CORNERS)), at,
                                bool(entry.get("stretch", False))))
    return rows


def configured_benches(config_path):
    """{bench: True if a corner bears on it} of the configuration's [[bench]] entries."""
    with open(config_path, "rb") as handle:
        return {entry["name"]: "no_corners" not in entry for entry in tomllib.load(handle).get("bench", [])}


def _number(text):
    try:
        value = float(text)
    except (TypeError, ValueError):
        return str(text)
    return int(value) if value.is_integer() else value


# Run folders

def parse_where(where):
    """signoff's `where` (for example "ss cwire=3e-16 temp=-40") as (corner, conditions) without the wire load."""
    words = where.replace(",", " ").split()
    if not words:
        raise WireError("a values.csv line has an empty where")
    conditions = []
    skip = False
    for word in words[1:]:
        if skip:
            skip = False
            continue
        if word == "sample":
            skip = True
            continue
        if "=" not in word:
            continue
        name, value = word.split("=", 1)
        if name.lower() != WIRE_PARAMETER:
            conditions.append((name.lower(), _number(value)))
    return words[0], tuple(sorted(conditions))


def read_values(values_csv):
    """{(row, corner, conditions): [values]} of one signoff values.csv; a garbled line fails."""
    found = {}
    with open(values_csv, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise WireError(f"{values_csv}: no row, where and value columns")
        for entry in reader:
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise WireError(f"{values_csv}: row {entry.get('row')} at {entry.get('where')} is not a number") from None
            if not math.isfinite(value):
                raise WireError(f"{values_csv}: row {entry['row']} at {entry['where']} is {entry['value']}")
            corner, conditions = parse_where(entry["where"])
            found.setdefault((entry["row"], corner, conditions), []).append(value)
    return found


def worst(row, values):
    """The value of a row that sits nearest its limit, over samples or repeated points."""
    if row.high is not None and row.low is None:
        return max(values)
    if row.low is not None and row.high is None:
        return min(values)
    return min(values, key=lambda value: margin(row, value))


def margin(row, value):
    """Margin to the limit as a share of the limit: above zero when met, below when failed."""
    shares = []
    if row.high is not None:
        if row.low is None and value < 0 < row.high:
            return -math.inf
        shares.append((row.high - value) / abs(row.high) if row.high else (-math.inf if value > 0 else 0.0))
    if row.low is not None:
        shares.append((value - row.low) / abs(row.low) if row.low else (-math.inf if value < 0 else 0.0))
    if not shares:
        raise WireError(f"row {row.name} has no limit")
    return min(shares)


def is_check(row):
    """A row without a unit is a count or a 0/1 figure, met or failed, with no margin worth ranking."""
    return not row.unit


def judge(row, values, runs):
    figure = Figure(runs=runs)
    if values is None:
        figure.state = "no figure"
        return figure
    figure.value = worst(row, values)
    figure.margin = margin(row, figure.value)
    figure.state = "met" if figure.margin >= 0 else "fails"
    return figure


# The study

def nominal_figures(rows, folders, benches):
    """{(row, corner, conditions): Figure} from the nominal run folders."""
    values, runs = {}, {}
    for folder in folders:
        path = Path(folder) / "spec" / "values.csv"
        if not path.is_file():
            raise WireError(f"{path} does not exist: give a folder that a signoff run or sim left")
        for key, found in read_values(path).items():
            values.setdefault(key, []).extend(found)
            runs.setdefault(key, []).append(str(folder))
    ran = {key[0] for key in values}
    table = {}
    for row in rows:
        for corner, conditions in row.points():
            key = (row.name, corner, conditions)
            if row.bench not in benches or not any(name in ran for name in _bench_rows(rows, row.bench)):
                table[key] = Figure()
            else:
                table[key] = judge(row, values.get(key), runs.get(key, []))
    return table


def doubled_figures(rows, folder, benches):
    """{(row, corner, conditions): Figure} from the doubled runs, one folder BENCH-CORNER each."""
    table = {}
    for row in rows:
        for corner, conditions in row.points():
            key = (row.name, corner, conditions)
            run = Path(folder) / f"{row.bench}-{corner}"
            values_csv = run / "spec" / "values.csv"
            if row.bench not in benches or not run.is_dir():
                table[key] = Figure()
                continue
            found = read_values(values_csv) if values_csv.is_file() else {}
            table[key] = judge(row, found.get(key), [str(run)])
    return table


def _bench_rows(rows, bench):
    return [row.name for row in rows if row.bench == bench]


def least(rows, table):
    """Bound, non-stretch points ranked from the first to fail to the most margin: [(margin, row, key)].

    A failed check or a missing figure ranks ahead of every margin."""
    ranked = []
    for row in rows:
        if row.stretch:
            continue
        for corner, conditions in row.points():
            key = (row.name, corner, conditions)
            figure = table[key]
            if figure.state == "not run":
                continue
            if figure.state == "no figure":
                ranked.append((-math.inf, row, key))
            elif is_check(row):
                if figure.state == "fails":
                    ranked.append((-math.inf, row, key))
            else:
                ranked.append((figure.margin, row, key))
    return sorted(ranked, key=lambda entry: entry[0])


def point_text(key):
    _, corner, conditions = key
    return " ".join([corner, *(f"{name} {value}" for name, value in conditions)])


def cell(row, figure):
    if figure.state in ("not run", "no figure"):
        return figure.state
    text = f"{figure.value:.4g}"
    if is_check(row):
        return f"{text} ({figure.state})"
    return f"{text} ({figure.margin * 100:+.1f} %)" + " fails" * (figure.state == "fails")


def rst(rows, nominal, doubled, nominal_runs, doubled_folder, why=None):
    lines = [".. Generated by scripts/wires.py from the signoff run folders named below; do not edit.", "",
             "Doubled wire load", "=================", "",
             "Every local net carries a wire capacitor cwire, 0.15 fF at every corner. Here each bench is run",
             "again with cwire = 0.3 fF (``signoff sim signoff/dll.toml BENCH --corner X --at cwire=3e-16``) and",
             "its rows are compared with the nominal run. The margin is the distance to the limit as a share",
             "of the limit, positive where the row is met. Rows without a unit are counts or 0/1 figures and",
             "are only met or failed.", "",
             f"The nominal column comes from {', '.join(nominal_runs)}. The doubled column comes from",
             f"{doubled_folder}/BENCH-CORNER, one ``signoff sim`` run each. All figures are transistors or the",
             "model as the bench states, on the schematic netlists. A doubled run without a figure stopped",
             "before its rows, and its log is in its folder.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Point", "     - Limit", "     - Nominal (margin)", "     - Doubled (margin)"]
    for row in rows:
        for corner, conditions in row.points():
            key = (row.name, corner, conditions)
            lines += [f"   * - {row.name}" + " (stretch)" * row.stretch, f"     - {point_text(key)}",
                      f"     - {row.limit_text()}", f"     - {cell(row, nominal[key])}",
                      f"     - {cell(row, doubled[key])}"]
    made = sorted(Path(doubled_folder).glob("*-*/spec"))
    if made:
        lines += ["", "Doubled runs:", ""]
        for spec in made:
            run = spec.parent
            commit = run.with_suffix(".commit")
            code = run.with_suffix(".rc")
            lines.append(f"- {run.name}: commit {commit.read_text().strip() if commit.is_file() else 'not recorded'}, "
                         f"signoff exit {code.read_text().strip() if code.is_file() else 'not recorded'}")
    lines += ["", "Least margin", "------------", ""]
    ranked = least(rows, doubled)
    if ranked:
        value, row, key = ranked[0]
        figure = doubled[key]
        if figure.state in ("fails", "no figure"):
            lines.append(f"At the doubled wire load, {row.name} at {point_text(key)} fails first ({cell(row, figure)}).")
            met = [entry for entry in ranked if entry[0] >= 0]
            if met:
                value, row, key = met[0]
                lines.append(f"Of the rows that are met, {row.name} at {point_text(key)} has the least margin left "
                             f"({value * 100:.1f} % of its limit).")
        else:
            lines.append(f"At the doubled wire load every row that ran is met, and {row.name} at {point_text(key)} "
                         f"has the least margin left ({value * 100:.1f} % of its limit).")
    else:
        lines.append("No bench has run at the doubled wire load yet.")
    if why is not None:
        if not why.strip():
            raise WireError("the reasons for the least margin are empty")
        lines += [""] + why.strip().splitlines()
    unrun = sorted({row.bench for row in rows if all(doubled[(row.name, *point)].state == "not run" for point in row.points())})
    if unrun:
        lines += ["", "Not run at the doubled wire load: " + ", ".join(unrun) + "."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--nominal", nargs="+", default=[str(ROOT / "build" / "signoff" / "dll")],
                        help="signoff run or sim folders with the nominal figures")
    parser.add_argument("--nominal-name", help="words that name the nominal run in the document, in place of its folders")
    parser.add_argument("--doubled", default=str(ROOT / "build" / "wires"))
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "dll.limits.toml"))
    parser.add_argument("--config", default=str(ROOT / "signoff" / "dll.toml"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "wires.rst"))
    parser.add_argument("--why", help="a text file that says why the first row fails, placed under the least margin")
    args = parser.parse_args(argv)

    benches = configured_benches(args.config)
    # a bench on which no corner bears cannot see the wire load
    rows = [row for row in load_rows(args.limits, args.config) if benches.get(row.bench, True)]
    nominal = nominal_figures(rows, args.nominal, benches)
    doubled = doubled_figures(rows, args.doubled, benches)
    names = [args.nominal_name] if args.nominal_name else args.nominal
    why = Path(args.why).read_text() if args.why else None
    Path(args.out).write_text(rst(rows, nominal, doubled, names, args.doubled, why))

    for row in rows:
        for point in row.points():
            key = (row.name, *point)
            print(f"{row.name} {point_text(key)}: nominal {cell(row, nominal[key])}, doubled {cell(row, doubled[key])}")
    ranked = least(rows, doubled)
    if ranked:
        value, row, key = ranked[0]
        print(f"# least margin at the doubled load: {row.name} at {point_text(key)}, {cell(row, doubled[key])}")
    stretch = {row.name for row in rows if row.stretch}
    bad = [key for table in (nominal, doubled) for key, figure in table.items()
           if figure.state in ("fails", "no figure") and key[0] not in stretch]
    return 1 if bad else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (WireError, OSError) as error:
        print(f"wires: {error}", file=sys.stderr)
        sys.exit(1)
