#!/usr/bin/env python3
"""Pump step over every lock point of the model bench's measured sets, as built and with Icp or Cf shaped."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import linetable  # noqa: E402
import lockrange  # noqa: E402
import model  # noqa: E402
import modelparams  # noqa: E402
from benchcommon import LIMITS, BenchError, corner_settings  # noqa: E402

PS = 1e12
CORNERS = ("tt", "ss", "ff")
PLAN = (0.035e-12, 0.18e-12)
LOSS_COUNT = 32
BANDWIDTH_MHZ = 50.0
MOST_LEGS = 6
SCALE_POINTS = 20001
READINGS = ("table", "smooth")

HEADER_CORNER = re.compile(r"^# model parameters from the model bench .* at corner (\w+)\s*$", re.M)
HEADER_COMMIT = re.compile(r"^# commit (\S+), .*, (-?[0-9.]+) C\s*$", re.M)
BANDWIDTH = re.compile(r"^bandwidth_mhz = (.*)$", re.M)
WIDEST = re.compile(r"^# widest loop: bw_(\d+)_\w+, band (\d+), vctrl (\S+) V\s*$", re.M)


# Inputs

def read_run(folder, limits=LIMITS):
    """One corner of a model bench run: its parameter set, corner, commit, temperature, rscale and
    the widest bandwidth run with its band and input frequency."""
    folder = Path(folder)
    params_path, log_path = folder / "model.params", folder / "command.log"
    for path in (params_path, log_path):
        if not path.is_file():
            raise BenchError(f"no {path}")
    params = modelparams.read(params_path)
    text = params_path.read_text()
    corner, commit = HEADER_CORNER.search(text), HEADER_COMMIT.search(text)
    if not corner or not commit:
        raise BenchError(f"{params_path}: no corner or commit line in its header")
    log = log_path.read_text()
    bandwidth, widest = BANDWIDTH.findall(log), WIDEST.findall(log)
    if len(bandwidth) != 1 or len(widest) != 1:
        raise BenchError(f"{log_path}: expected one bandwidth_mhz and one widest loop line, found "
                         f"{len(bandwidth)} and {len(widest)}")
    try:
        mhz = float(bandwidth[0])
    except ValueError:
        raise BenchError(f"{log_path}: bandwidth_mhz '{bandwidth[0].strip()}' is not a number") from None
    if not (math.isfinite(mhz) and mhz > 0):
        raise BenchError(f"{log_path}: bandwidth_mhz {mhz} is not a positive number")
    settings = corner_settings(corner.group(1), limits)
    return {"name": corner.group(1), "commit": commit.group(1), "temp": float(commit.group(2)),
            "rscale": float(settings["params"]["rscale"]), "params": params,
            "bandwidth_mhz": mhz, "bandwidth_freq": float(widest[0][0]) * 1e6,
            "bandwidth_band": int(widest[0][1]), "folder": str(folder)}


# Line slope

def cubic_slope(x, y, at):
    """Slope at `at` of the monotone cubic (Fritsch and Carlson) through the points x, y."""
    if np.asarray(x).size < 3:
        raise BenchError("a monotone cubic needs at least three points")
    return linetable.slope(x, np.asarray(y, dtype=float), linetable.knot_slopes(x, y), at)


# Lock points

def level_of(scalars, vctrl):
    """The preset level nearest vctrl: 0 slow, 1 middle, 2 fast."""
    levels = [scalars["vps"], scalars["vpm"], scalars["vpf"]]
    return int(np.argmin([abs(vctrl - level) for level in levels]))


def annotate(run, points, reading):
    params = run["params"]
    scalars = params["scalars"]
    line_t = np.asarray(params["line_t"], dtype=float)
    line_v = np.asarray(params["line_v"], dtype=float)
    table = np.asarray(params["line_d"], dtype=float)
    for point in points:
        point["corner"] = run["name"]
        point["coarse"] = point["band"] // 16
        point["level"] = level_of(scalars, point["vctrl"])
        if reading == "smooth":
            # The lock point stays where the model's own table puts it, and only Kd there changes.
            column = [np.interp(point["temp"], line_t, table[:, i, point["band"]]) for i in range(line_v.size)]
            point["kd"] = -float(cubic_slope(line_v, column, point["vctrl"]))
            point["step"] = point["kd"] * point["icp"] / point["freq"] / scalars["cf"]
        elif reading != "table":
            raise BenchError(f"no reading of the line table called {reading}")
        if not (math.isfinite(point["step"]) and point["step"] > 0):
            raise BenchError(f"{run['name']}: step {point['step']} at band {point['band']} is not positive")
        point["per_amp"] = point["step"] / point["icp"] / run["rscale"]
    return points


def corner_points(run, reading="table"):
    """The lock points of one run as the model bench counts them (both table temperatures, both
    pump directions), each with its band step u, and those at the corner's own temperature."""
    params = run["params"]
    line_t = list(np.asarray(params["line_t"], dtype=float))
    table = annotate(run, model.lock_points(params), reading)
    for point in table:
        point["u"] = lockrange.band_step(params, line_t.index(point["temp"]), point["band"], point["vctrl"])
    here = annotate(run, model.lock_points(params, temps=[run["temp"]]), reading)
    for point in here:
        point["here"] = True
    return table, here


def run_step(run):
    """The model's step at the lock point of the widest bandwidth run, the mean of the two pump
    directions."""
    found = [point for point in model.lock_points(run["params"], frequencies=(run["bandwidth_freq"],),
                                                  margin=0.0, temps=[run["temp"]])
             if point["band"] == run["bandwidth_band"]]
    if len(found) != 2:
        raise BenchError(f"{run['name']}: band {run['bandwidth_band']} has no lock point at "
                         f"{run['bandwidth_freq'] / 1e9:g} GHz inside the comparators' window")
    return float(np.mean([point["step"] for point in found]))


# Shaping

def fit(steps, groups, factors, lower=PLAN[0], upper=PLAN[1], scale_points=SCALE_POINTS):
    """The common scale and the factor of each group that keep steps * scale * factor furthest
    inside lower..upper (a number, or one a step). Returns (scale, {group: factor}, margin), where
    margin is the least ratio of a step to its nearer limit (1 or more fits)."""
    steps = np.asarray(steps, dtype=float)
    factors = np.sort(np.asarray(factors, dtype=float))
    if steps.ndim != 1 or steps.size == 0 or len(groups) != steps.size or factors.size == 0:
        raise BenchError("no steps or factors, or not one group a step")
    try:
        lower = np.broadcast_to(np.asarray(lower, dtype=float), steps.shape)
        upper = np.broadcast_to(np.asarray(upper, dtype=float), steps.shape)
    except ValueError:
        raise BenchError("the limits are neither a number nor one a step") from None
    for values in (steps, factors, lower, upper):
        if not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise BenchError("a step, factor or limit is not a positive number")
    names = sorted(set(groups))
    index = {name: k for k, name in enumerate(names)}
    where = np.array([index[name] for name in groups])

    # A group's room at scale times factor x is min(x * rise, fall / x).
    rise = np.array([np.min(steps[where == k] / lower[where == k]) for k in range(len(names))])
    fall = np.array([np.min(upper[where == k] / steps[where == k]) for k in range(len(names))])
    centre = np.sqrt(fall / rise)
    low, high = math.log(centre.min() / factors[-1]), math.log(centre.max() / factors[0])
    scales = np.exp(np.linspace(low - 0.5, high + 0.5, scale_points))

    # The room peaks at the factor nearest the centre in log, so only the factors either side of
    # it are tried.
    right = np.clip(np.searchsorted(factors, centre[None, :] / scales[:, None]), 0, factors.size - 1)
    best_room, best_index = None, None
    for choice in (np.clip(right - 1, 0, None), right):
        shaped = scales[:, None] * factors[choice]
        room = np.minimum(shaped * rise, fall / shaped)
        if best_room is None:
            best_room, best_index = room, choice
        else:
            better = room > best_room
            best_room = np.where(better, room, best_room)
            best_index = np.where(better, choice, best_index)
    margins = best_room.min(axis=1)
    k = int(margins.argmax())
    chosen = {name: float(factors[best_index[k, index[name]]]) for name in names}
    return float(scales[k]), chosen, float(margins[k])


CANDIDATES = (
    ("as built", "built"),
    ("one scale on Icp or Cf", "scale"),
    ("own reference, I/rscale", "reference"),
    ("Icp legs on the coarse code", "coarse"),
    ("Icp legs on coarse code and preset level", "coarse_level"),
    ("Cf units on the coarse code", "cf_coarse"),
)


TARGETS = (
    ("plan", "0.035 to 0.18 ps"),
    ("loss", "and K = 32"),
    ("bandwidth", "and K = 32 and 50 MHz"),
)


def limits(target, points, runs):
    """Lower and upper limit of each point's step. The loss count needs delta >= 2u / (8K) at every
    table point, and the bandwidth row needs delta * f_in under the corner's slew limit at the
    corner's own temperature."""
    lower = np.full(len(points), PLAN[0])
    upper = np.full(len(points), PLAN[1])
    if target not in [name for name, _ in TARGETS]:
        raise BenchError(f"no target called {target}")
    slew = {run["name"]: run["slew_limit"] for run in runs}
    for k, point in enumerate(points):
        if target != "plan" and not point.get("here"):
            lower[k] = max(PLAN[0], 2 * point["u"] / (8 * LOSS_COUNT))
        if target == "bandwidth" and point.get("here"):
            upper[k] = min(PLAN[1], slew[point["corner"]] / point["freq"])
    return lower, upper


def shape(kind, points, lower=PLAN[0], upper=PLAN[1], legs=None):
    """Steps of every point under one way of shaping, fitted over every point given, as
    (steps, about)."""
    steps = np.array([point["step"] for point in points])
    ones = [0] * len(points)
    if kind == "built":
        room = np.minimum(steps / lower, upper / steps)
        return steps, {"legs": 0, "margin": float(room.min()), "map": {}, "scale": 1.0}
    if kind == "scale":
        scale, _, margin = fit(steps, ones, [1.0], lower, upper)
        return steps * scale, {"legs": 0, "margin": margin, "map": {}, "scale": scale}
    if kind == "reference":
        per_amp = np.array([point["per_amp"] for point in points])
        current, _, margin = fit(per_amp, ones, [1.0], lower, upper)
        return per_amp * current, {"legs": 0, "margin": margin, "map": {}, "scale": current}
    if legs is None or legs < 1:
        raise BenchError(f"{kind} needs one leg or more")
    weights = np.arange(1, 2 ** legs, dtype=float)
    if kind == "coarse":
        groups, factors = [point["coarse"] for point in points], weights
    elif kind == "coarse_level":
        groups, factors = [(point["coarse"], point["level"]) for point in points], weights
    elif kind == "cf_coarse":
        groups, factors = [point["coarse"] for point in points], 1.0 / weights
    else:
        raise BenchError(f"no way of shaping called {kind}")
    scale, chosen, margin = fit(steps, groups, factors, lower, upper)
    shaped = steps * scale * np.array([chosen[group] for group in groups])
    return shaped, {"legs": legs, "margin": margin, "map": chosen, "scale": scale}


def fewest_legs(kind, points, lower=PLAN[0], upper=PLAN[1], most=MOST_LEGS):
    """The fewest binary-weighted legs that fit. When none fits, the fewest within 1 % of the
    best margin."""
    results = [shape(kind, points, lower, upper, legs) for legs in range(1, most + 1)]
    fitting = [result for result in results if result[1]["margin"] >= 1.0]
    if fitting:
        return fitting[0]
    best = max(about["margin"] for _, about in results)
    return next(result for result in results if result[1]["margin"] >= best / 1.01)


# Figures

def figures(points, steps, runs):
    """Per corner and over all: smallest and largest step with their lock points, the loss count
    bound max 2u / (8 delta), the largest slew delta * f_in, and the bandwidth of the corner's
    widest run scaled by the largest delta * f_in at the corner's own temperature."""
    rows = {}
    for name in [run["name"] for run in runs] + ["all"]:
        mine = [k for k, point in enumerate(points) if not point.get("here")
                and name in ("all", point["corner"])]
        if not mine:
            raise BenchError(f"no lock points at {name}")
        delta = steps[mine]
        u = np.array([points[k]["u"] for k in mine])
        slew = delta * np.array([points[k]["freq"] for k in mine])
        row = {"min": float(delta.min()), "max": float(delta.max()), "ratio": float(delta.max() / delta.min()),
               "loss": float(np.max(2 * u / (8 * delta))), "slew": float(slew.max()),
               "min_at": points[mine[int(delta.argmin())]], "max_at": points[mine[int(delta.argmax())]]}
        if name != "all":
            run = next(run for run in runs if run["name"] == name)
            here = [k for k, point in enumerate(points) if point.get("here") and point["corner"] == name]
            if not here:
                raise BenchError(f"no lock points at {name}'s own temperature")
            reach = max(steps[k] * points[k]["freq"] for k in here)
            row["bandwidth"] = run["bandwidth_mhz"] * reach / (run["step_at_run"] * run["bandwidth_freq"])
        rows[name] = row
    rows["all"]["bandwidth"] = max(rows[run["name"]]["bandwidth"] for run in runs)
    return rows


def prepare(runs, reading="table"):
    """The pooled lock points of every run, with each run's step at its widest bandwidth run and
    the slew delta * f_in that would put that run at 50 MHz."""
    if not runs:
        raise BenchError("no runs")
    names = [run["name"] for run in runs]
    if len(set(names)) != len(names):
        raise BenchError(f"a corner is given twice: {names}")
    points = []
    for run in runs:
        table, here = corner_points(run, reading)
        points += table + here
        run["step_at_run"] = run_step(run)
        run["slew_limit"] = BANDWIDTH_MHZ * run["step_at_run"] * run["bandwidth_freq"] / run["bandwidth_mhz"]
    return points


def study(runs, reading="table", target="plan", most=MOST_LEGS):
    """Every way of shaping over the runs' pooled lock points, as [(title, about, rows)]."""
    points = prepare(runs, reading)
    lower, upper = limits(target, points, runs)
    results = []
    for title, kind in CANDIDATES:
        if kind in ("built", "scale", "reference"):
            steps, about = shape(kind, points, lower, upper)
        else:
            steps, about = fewest_legs(kind, points, lower, upper, most)
        results.append((title, about, figures(points, steps, runs)))
    return results


def where(point):
    return (f"{point['corner']} band {point['band']}, {point['vctrl']:.3f} V, {point['freq'] / 1e9:g} GHz, "
            f"{point['temp']:g} C")


def markdown(results, names):
    lines = ["| Shaping | Legs | Corner | delta min (ps) | delta max (ps) | Ratio | Loss bound | K = 32 | "
             "Slew (ps/ns) | Bandwidth (MHz) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for title, about, rows in results:
        for name in list(names) + ["all"]:
            row = rows[name]
            label = f"{title} (margin {about['margin']:.2f})" if name == names[0] else ""
            legs = str(about["legs"]) if name == names[0] and about["legs"] else ""
            lines.append(f"| {label} | {legs} | {name} | {row['min'] * PS:.4f} | {row['max'] * PS:.4f} | "
                         f"{row['ratio']:.1f} | {row['loss']:.1f} | {'yes' if row['loss'] <= LOSS_COUNT else 'no'} | "
                         f"{row['slew'] * PS / 1e9:.3f} | {row['bandwidth']:.0f} |")
    return "\n".join(lines) + "\n"


def summary(found):
    """Legs and margin of every way of shaping, for each reading and target."""
    columns = [(reading, target) for reading in READINGS for target, _ in TARGETS]
    lines = ["| Shaping | " + " | ".join(f"{reading}, {about}" for reading in READINGS for _, about in TARGETS) + " |",
             "|---|" + "---|" * len(columns)]
    for k, (title, _) in enumerate(CANDIDATES):
        cells = []
        for column in columns:
            about = found[column][k][1]
            legs = f"{about['legs']} legs, " if about["legs"] else ""
            cells.append(f"{legs}{about['margin']:.2f}")
        lines.append(f"| {title} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="model bench folder holding tt, ss and ff")
    parser.add_argument("--out", help="folder for the markdown tables")
    args = parser.parse_args()
    runs = [read_run(Path(args.run) / name) for name in CORNERS]
    found = {}
    for reading in READINGS:
        for target, _ in TARGETS:
            found[(reading, target)] = study(runs, reading, target)
    for run in runs:
        print(f"# {run['name']}: {run['folder']}, commit {run['commit']}, {run['temp']:g} C, rscale "
              f"{run['rscale']:g}, widest bandwidth run {run['bandwidth_mhz']:g} MHz at band "
              f"{run['bandwidth_band']}, {run['bandwidth_freq'] / 1e9:g} GHz, step there "
              f"{run['step_at_run'] * PS:.4f} ps, slew for 50 MHz {run['slew_limit'] * PS / 1e9:.4f} ps/ns")
    tables = {}
    for (reading, target), results in found.items():
        for title, about, rows in results:
            print(f"# {reading}, {target}, {title}: legs {about['legs']}, scale {about['scale']:.4g}, "
                  f"margin {about['margin']:.3f}")
            if about["map"]:
                print("#   map " + " ".join(f"{group}:{value:.4g}" for group, value in about["map"].items()))
            for name, row in rows.items():
                print(f"#   {name}: delta {row['min'] * PS:.4f} ps ({where(row['min_at'])}) to "
                      f"{row['max'] * PS:.4f} ps ({where(row['max_at'])}), {row['ratio']:.1f} times, loss bound "
                      f"{row['loss']:.1f}, slew {row['slew'] * PS / 1e9:.3f} ps/ns, bandwidth {row['bandwidth']:.0f} MHz")
        if target == "plan":
            tables[reading] = markdown(results, [run["name"] for run in runs])
    tables["summary"] = summary(found)
    for name, text in tables.items():
        print(f"# table: {name}")
        print(text, end="")
        if args.out:
            Path(args.out).mkdir(parents=True, exist_ok=True)
            (Path(args.out) / f"{name}.md").write_text(text)
    built = found[("table", "plan")][0][2]["all"]
    print(f"step_min_ps = {built['min'] * PS:.4g}")
    print(f"step_max_ps = {built['max'] * PS:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, modelparams.ParamError) as error:
        print(f"pump_step: {error}", file=sys.stderr)
        sys.exit(1)
