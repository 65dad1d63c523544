#!/usr/bin/env python3
"""Logic bench: dll_ctrl closed around the core model in Icarus, and the reset test."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import linetable  # noqa: E402
import modelparams  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SETS = ("tt", "ss", "ff")
SET_TEMPERATURE = {"tt": 25.0, "ss": 125.0, "ff": -40.0}
FALLBACK_SET = "dev"
# the ss set with the comparator thresholds of the least-room seeds of the comparator mismatch bench
SPREAD_SET = "ss_cmp_spread"

# out-of-reach inputs sit this far beyond the line's whole table
REACH_MARGIN = 1.25

# input pauses while locked, at 1.5 GHz on every set
PAUSES_NS = (20, 100, 200)

# ---- Lock and loss with the guard: input steps and missing edges while locked, the ends of the
# range that locks, and a harmonic lock that the guard lets through

# Input steps while locked, at every set: across the whole range both ways, 1.5 to 1.25 GHz, and
# about 10, 25 and 40 % up from 1.2 GHz and down from 1.8 GHz.
STEP_RATIOS = (1.10, 1.25, 1.40)
STEP_PAIRS = ((1.2e9, 1.8e9), (1.8e9, 1.2e9), (1.5e9, 1.25e9))

# missing input edges, at each of the eight positions of a divided cycle
MISSING_EDGE_SET = "tt"
MISSING_EDGE_FREQUENCY = 1.5e9

# inputs this far past the ends of the range that the start-up locks on
PAST_END_MARGIN = 1.02

# At a tap duty just under 50 % the guard reads high just past 2T (doc/lock_range.md). This
# detector offset, as a fraction of T past the tap offset, puts the loop's lock point on 2T inside
# that zone for an input past the fast end.
HARMONIC_SET = "tt"
HARMONIC_OFFSET = 0.0064

# cases that fail, kept in the bench as listed misses, whose failures count apart
COUNT_ONLY = ("the step leaves D inside the guard's window, so only the loss count clears locked "
              "and the error stays over 20 ps for more than 48 divided cycles")
COUNT_ONLY_STEPS = ("1.5_to_1.25", "1.2_to_1.32", "1.2_to_1.5", "1.8_to_1.636", "1.8_to_1.44",
                    "1.8_to_1.286")
LISTED_MISSES = {
    **{f"step_{name}_{step}GHz": COUNT_ONLY for name in SETS for step in COUNT_ONLY_STEPS},
    "step_ff_1.8_to_1.2GHz": "the step lands on the guard's edge at 2T/3, and the pump carries D "
                             "back inside within a divided cycle, so only the loss count is left",
    "harmonic_tt": "the guard reads high just past 2T at a tap duty under 50 %, so the loop locks "
                   "on the harmonic of an input above the range",
}


# Preset cases: the pass whose first codes are read right after its preset, by level before it and
# its own. The passes overlap, so the middle and slow cases start below the reach of the passes
# before them and move the input to a crossing at coarse code 2 when their preset is set, mostly
# above the specified range. The fast case starts from reset at the top of the range.
PRESET_PASSES = {"fast": (1, None, "vpf"), "middle": (2, "vpf", "vpm"), "slow": (3, "vpm", "vps")}
PRESET_COARSE = 2
PRESET_FAST_HZ = 1.8e9

RESULT = re.compile(r"^case (\S+): (pass|FAIL)\b.*$")
CHECKS = re.compile(r"^checks_failed = (\d+)$")
FIGURE = re.compile(r"^(reset_samples|reset_unknowns) = (\d+)$")
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(1fs\)$")
ERROR = re.compile(r"^(ERROR|FATAL)\b")
ERROR_DETAIL = re.compile(r"^\s+Time: \d+\s+Scope: \S+$")


class BenchError(RuntimeError):
    pass


def params_path(name, root=ROOT):
    """The set's parameter file, or the model's development set while the set is not measured."""
    path = root / "tests" / "cases" / f"model_{name}.params"
    if path.is_file():
        return path
    fallback = root / "tests" / "cases" / f"model_{FALLBACK_SET}.params"
    if not fallback.is_file():
        raise BenchError(f"no parameter set {path} and no {fallback}")
    return fallback


def line_delay(params, band, vctrl, temp):
    """D(b, vctrl, temp) from the table, read as the model reads it."""
    curve = linetable.Line(params["line_v"], params["line_t"], params["line_d"])
    return float(curve.delay(band, vctrl, temp))


def frequencies(params, temp):
    """Input frequencies in Hz that the cases of one set need."""
    line = np.asarray(params["line_d"], dtype=float)
    if line.size == 0 or not np.all(np.isfinite(line)) or np.any(line <= 0):
        raise BenchError("line table empty or not positive")
    scalars = params["scalars"]

    # Top band: a period between the delays of bands 510 and 511 at the lowest vctrl that the
    # model can use, 5 mV under the lower threshold or the bottom of the table. Band 510 then
    # can't reach T, so tracking must carry the band to 511 and hold it there.
    low_v = max(params["line_v"][0], scalars["cmp_lo_threshold"] - 0.005)
    top_end = 0.5 * (line_delay(params, 510, low_v, temp) + line_delay(params, 511, low_v, temp))

    # A crossing among the fine codes of the top coarse code (497 to 511) at the slow level, which
    # the start-up must find with no coarse code above it.
    top_fine = 0.5 * (line_delay(params, 503, scalars["vps"], temp)
                      + line_delay(params, 504, scalars["vps"], temp))
    # Bottom band: the mirror image, from band 24 at the fast level to a quarter of the step from
    # band 0 to band 1 at 5 mV over the upper threshold. Halfway would leave vctrl on the threshold
    # itself, because the steps at the bottom are small, and the refusals would go untested.
    high_v = min(params["line_v"][-1], scalars["cmp_hi_threshold"] + 0.005)
    bottom_end = 0.75 * line_delay(params, 0, high_v, temp) + 0.25 * line_delay(params, 1, high_v, temp)
    return {
        "above": REACH_MARGIN / line.min(),
        "below": 1.0 / (REACH_MARGIN * line.max()),
        "top_start": 1.0 / line_delay(params, 488, scalars["vps"], temp),
        "top_end": 1.0 / top_end,
        "top_fine": 1.0 / top_fine,
        "bottom_start": 1.0 / line_delay(params, 24, scalars["vpf"], temp),
        "bottom_end": 1.0 / bottom_end,
    }


def range_ends(params, temp):
    """Inputs just past both ends of the range that the start-up locks on, at temp. Band 0 must read
    early at the fast preset and band 511 late at the slow preset, with the detector's offset."""
    scalars = params["scalars"]
    offset = scalars["tap_offset"] - scalars["pd_offset"]
    shortest = line_delay(params, 0, scalars["vpf"], temp) + offset
    longest = line_delay(params, 511, scalars["vps"], temp) + offset
    if not 0 < shortest < longest:
        raise BenchError(f"no range that locks at {temp:g} C")
    return {"past_fast": PAST_END_MARGIN / shortest, "past_slow": 1.0 / (PAST_END_MARGIN * longest)}


def offset_set(source, target, offset_s):
    """A copy of a parameter file with pd_offset moved to tap_offset + offset_s."""
    lines = Path(source).read_text().splitlines()
    tap = [line for line in lines if line.split()[:1] == ["tap_offset"]]
    found = [index for index, line in enumerate(lines) if line.split()[:1] == ["pd_offset"]]
    if len(tap) != 1 or len(found) != 1:
        raise BenchError(f"{source}: expected one tap_offset and one pd_offset entry")
    try:
        tap_offset = float(tap[0].split()[1])
    except (IndexError, ValueError):
        raise BenchError(f"{source}: tap_offset unreadable") from None
    lines[found[0]] = f"pd_offset {tap_offset + offset_s!r}"
    header = f"# {Path(source).name} with pd_offset moved to tap_offset + {offset_s:.6g} s by benches/logic.py"
    Path(target).write_text("\n".join([header] + lines) + "\n")
    return Path(target)


def lock_guard_cases(sets):
    runs = []
    for name, freq in sets.items():
        temp = SET_TEMPERATURE[name]
        pairs = list(STEP_PAIRS)
        pairs += [(1.2e9, 1.2e9 * ratio) for ratio in STEP_RATIOS]
        pairs += [(1.8e9, 1.8e9 / ratio) for ratio in STEP_RATIOS]
        for start, end in pairs:
            runs.append((f"step_{name}_{start / 1e9:.4g}_to_{end / 1e9:.4g}GHz", "dll_ctrl_tb", name,
                         {"case": "step", "freq": start, "step_freq": end, "temp": temp}))
        for end in ("past_fast", "past_slow"):
            runs.append((f"{end}_{name}", "dll_ctrl_tb", name,
                         {"case": "unreachable", "freq": freq[end], "temp": temp}))
    name = MISSING_EDGE_SET
    for position in range(8):
        runs.append((f"missing_edge_{name}_{position}", "dll_ctrl_tb", name,
                     {"case": "missing_edge", "freq": MISSING_EDGE_FREQUENCY, "position": position,
                      "temp": SET_TEMPERATURE[name]}))
    runs.append((f"missing_edges_{name}_16_apart", "dll_ctrl_tb", name,
                 {"case": "missing_edge", "freq": MISSING_EDGE_FREQUENCY, "position": 3, "count": 2,
                  "temp": SET_TEMPERATURE[name]}))
    runs.append((f"harmonic_{HARMONIC_SET}", "dll_ctrl_tb", f"{HARMONIC_SET}_harmonic",
                 {"case": "unreachable", "freq": sets[HARMONIC_SET]["past_fast"],
                  "temp": SET_TEMPERATURE[HARMONIC_SET]}))
    return runs


def preset_frequencies(params, temp):
    """Start and switch frequencies and the expected coarse code of the preset cases of one set."""
    scalars = params["scalars"]
    found = {}
    for name, (_, before, level) in PRESET_PASSES.items():
        if before is None:
            found[f"preset_{name}_start"] = found[f"preset_{name}_switch"] = PRESET_FAST_HZ
            found[f"preset_{name}_coarse"] = first_late(params, scalars[level], temp, 1.0 / PRESET_FAST_HZ)
            continue
        found[f"preset_{name}_start"] = 1.0 / (REACH_MARGIN * line_delay(params, 511, scalars[before], temp))
        crossing = 0.5 * (line_delay(params, 16 * (PRESET_COARSE - 1), scalars[level], temp)
                          + line_delay(params, 16 * PRESET_COARSE, scalars[level], temp))
        found[f"preset_{name}_switch"] = 1.0 / crossing
        found[f"preset_{name}_coarse"] = PRESET_COARSE
    return found


def first_late(params, vctrl, temp, period):
    """The first coarse code whose band reads late at one vctrl, which must lie above code 0."""
    for coarse in range(32):
        if line_delay(params, 16 * coarse, vctrl, temp) > period:
            if coarse == 0:
                raise BenchError(f"band 0 is already slower than {period * 1e12:.1f} ps")
            return coarse
    raise BenchError(f"no coarse code reaches {period * 1e12:.1f} ps")


def cases(sets):
    """(label, testbench, parameter set, plusargs) for every case of the bench."""
    runs = []
    for name, freq in sets.items():
        temp = SET_TEMPERATURE[name]
        for ghz in (1.2, 1.5, 1.8):
            runs.append((f"lock_{name}_{ghz}GHz", "dll_ctrl_tb", name,
                         {"case": "lock", "freq": ghz * 1e9, "temp": temp}))
        for pause in PAUSES_NS:
            runs.append((f"pause_{name}_{pause}ns", "dll_ctrl_tb", name,
                         {"case": "pause", "freq": 1.5e9, "temp": temp, "pause_ns": pause}))
        for end in ("above", "below"):
            runs.append((f"unreachable_{name}_{end}", "dll_ctrl_tb", name,
                         {"case": "unreachable", "freq": freq[end], "temp": temp}))
    runs += [
        ("frequency_step_tt", "dll_ctrl_tb", "tt",
         {"case": "frequency_step", "freq": 1.5e9, "temp": 25.0, "step_freq": 1.44e9}),
        ("clock_stop_tt", "dll_ctrl_tb", "tt",
         {"case": "clock_stop", "freq": 1.5e9, "temp": 25.0}),
        ("registers_tt", "dll_ctrl_tb", "tt",
         {"case": "registers", "freq": 1.5e9, "temp": 25.0}),
        ("reset_in_pass_tt", "dll_ctrl_tb", "tt",
         {"case": "reset_in_pass", "freq": 1.5e9, "temp": 25.0, "seed": 3}),
        ("ramp_tt_1.5GHz", "dll_ctrl_tb", "tt",
         {"case": "ramp", "freq": 1.5e9, "temp": -40.0, "temp_end": 125.0,
          "ramp_cycles": 150000}),
        ("top_band_ff", "dll_ctrl_tb", "ff",
         {"case": "top_band", "freq": sets["ff"]["top_start"], "temp": -40.0,
          "end_freq": sets["ff"]["top_end"]}),
        ("bottom_band_tt", "dll_ctrl_tb", "tt",
         {"case": "bottom_band", "freq": sets["tt"]["bottom_start"], "temp": 25.0,
          "end_freq": sets["tt"]["bottom_end"]}),
        ("top_fine_ff", "dll_ctrl_tb", "ff",
         {"case": "lock", "freq": sets["ff"]["top_fine"], "temp": -40.0}),
    ]
    for ghz in (1.2, 1.5, 1.8):
        runs.append((f"lock_{SPREAD_SET}_{ghz}GHz", "dll_ctrl_tb", SPREAD_SET,
                     {"case": "lock", "freq": ghz * 1e9, "temp": 125.0}))
    runs.append((f"ramp_{SPREAD_SET}_1.5GHz", "dll_ctrl_tb", SPREAD_SET,
                 {"case": "ramp", "freq": 1.5e9, "temp": -40.0, "temp_end": 125.0, "ramp_cycles": 150000}))
    runs += preset_cases(sets)
    for ghz in (1.2, 1.8):
        for ratio in ("pclk_half", "pclk_twice"):
            runs.append((f"crossings_{ratio}_{ghz}GHz", "dll_ctrl_cross_tb", None,
                         {"freq": ghz * 1e9, ratio: None, "seed": 11}))
    runs += lock_guard_cases(sets)
    return runs


def preset_cases(sets):
    """A crossing early in each pass, at every set."""
    runs = []
    for name, freq in sets.items():
        for level, (number, _, _) in PRESET_PASSES.items():
            runs.append((f"preset_{level}_{name}", "dll_ctrl_tb", name,
                         {"case": "preset", "freq": freq[f"preset_{level}_start"], "temp": SET_TEMPERATURE[name],
                          "switch_freq": freq[f"preset_{level}_switch"], "pass": number,
                          "coarse": freq[f"preset_{level}_coarse"]}))
    return runs


def compile_image(top, files, image):
    for path in files:
        if not path.is_file():
            raise BenchError(f"missing source {path}")
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image)] + [str(p) for p in files]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("iverilog is not installed") from None
    messages = result.stdout + result.stderr
    if result.returncode != 0 or not image.is_file() or re.search(r"(?i)\b(error|sorry)\b", messages):
        raise BenchError(f"compile of {top} failed:\n{messages}")


def run_image(image, plusargs, log):
    command = ["vvp", "-n", str(image)]
    for name, value in plusargs.items():
        command.append(f"+{name}" if value is None else f"+{name}={value}")
    try:
        result = subprocess.run(command, capture_output=True, text=True, cwd=image.parent)
    except FileNotFoundError:
        raise BenchError("vvp is not installed") from None
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        tail = "\n".join(output.splitlines()[-6:])
        raise BenchError(f"{log.name}: vvp exited with {result.returncode}:\n{tail}")
    return output


def parse_case(text, label):
    """Failures of one case run and its result line. Every error line counts, and a run that
    reads FAIL counts at least one."""
    results, checks, errors = [], None, 0
    for line in text.splitlines():
        if not line.strip() or line.startswith("#") or FINISH.match(line):
            continue
        if ERROR.match(line):
            errors += 1
        elif ERROR_DETAIL.match(line):
            continue
        elif (match := RESULT.match(line)):
            results.append(match)
        elif (match := CHECKS.match(line)):
            if checks is not None:
                raise BenchError(f"{label}: checks_failed printed twice")
            checks = int(match.group(1))
        else:
            raise BenchError(f"{label}: unparsed line {line!r}")
    if len(results) != 1 or results[0].group(1) != label:
        raise BenchError(f"{label}: expected one result line for the case, found {len(results)}")
    if checks is None:
        raise BenchError(f"{label}: no checks_failed line")
    if checks > errors:
        raise BenchError(f"{label}: {checks} failed checks but {errors} error lines")
    failed = results[0].group(2) == "FAIL"
    if not failed and checks > 0:
        raise BenchError(f"{label}: reads pass with {checks} failed checks")
    return max(errors, 1 if failed else 0), results[0].group(0)


def parse_reset(text):
    """Unknown output samples of the reset test."""
    figures = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("#") or FINISH.match(line):
            continue
        match = FIGURE.match(line)
        if not match:
            raise BenchError(f"reset test: unparsed line {line!r}")
        if match.group(1) in figures:
            raise BenchError(f"reset test: {match.group(1)} printed twice")
        figures[match.group(1)] = int(match.group(2))
    if set(figures) != {"reset_samples", "reset_unknowns"}:
        raise BenchError("reset test: missing figures")
    if figures["reset_samples"] == 0:
        raise BenchError("reset test: no samples taken")
    return figures["reset_unknowns"]


def tally(counts, listed=None):
    """Failures over (label, count) pairs. A listed miss counts apart, in misses."""
    listed = LISTED_MISSES if listed is None else listed
    totals = {"cases_failed": 0, "cases_missed": 0, "misses": 0, "failures": 0}
    for label, count in counts:
        if label in listed:
            totals["misses"] += count
            totals["cases_missed"] += count > 0
        else:
            totals["failures"] += count
            totals["cases_failed"] += count > 0
    return totals


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    # sources, the model's package first
    model = sorted((ROOT / "model").glob("*.sv"),
                   key=lambda path: (not path.stem.endswith("_pkg"), path.name))
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not model:
        raise BenchError(f"no model sources in {ROOT / 'model'}")
    if not rtl:
        raise BenchError(f"no RTL sources in {ROOT / 'rtl'}")

    # parameter sets
    sets, paths = {}, {}
    for name in SETS:
        paths[name] = params_path(name)
        print(f"# set {name}: {paths[name].relative_to(ROOT)} at {SET_TEMPERATURE[name]:g} C")
        try:
            params = modelparams.read(paths[name])
        except modelparams.ParamError as error:
            raise BenchError(f"parameter set {name}: {error}") from None
        if not modelparams.has_preset(params):
            raise BenchError(f"parameter set {name} has no preset time constants ({', '.join(modelparams.PRESET)}), "
                             "so the model cannot settle a preset; scripts/preset_params.py adds them")
        sets[name] = frequencies(params, SET_TEMPERATURE[name]) | preset_frequencies(params, SET_TEMPERATURE[name])
        sets[name].update(range_ends(params, SET_TEMPERATURE[name]))

    # the harmonic case's set, its lock point on 2T moved into the guard's high zone
    period = 1.0 / sets[HARMONIC_SET]["past_fast"]
    paths[f"{HARMONIC_SET}_harmonic"] = offset_set(paths[HARMONIC_SET], workdir / "harmonic.params",
                                                   HARMONIC_OFFSET * period)
    modelparams.read(paths[f"{HARMONIC_SET}_harmonic"])

    paths[SPREAD_SET] = ROOT / "tests" / "cases" / f"model_{SPREAD_SET}.params"
    if not paths[SPREAD_SET].is_file():
        raise BenchError(f"no parameter set {paths[SPREAD_SET]}")

    # reset test
    reset_image = workdir / "dll_ctrl_reset_tb.vvp"
    compile_image("dll_ctrl_reset_tb", rtl + [ROOT / "tb" / "dll_ctrl_reset_tb.sv"], reset_image)
    unknowns = parse_reset(run_image(reset_image, {}, workdir / "reset.log"))

    # cases
    images = {
        "dll_ctrl_tb": model + rtl + [ROOT / "tb" / "dll_ctrl_tb.sv"],
        "dll_ctrl_cross_tb": rtl + [ROOT / "tb" / "dll_ctrl_cross_tb.sv"],
    }
    for top, files in images.items():
        compile_image(top, files, workdir / f"{top}.vvp")
    counts = []
    runs = cases(sets)
    for label, top, name, plusargs in runs:
        args = {"label": label, **plusargs}
        if name is not None:
            args["params"] = paths[name]
        output = run_image(workdir / f"{top}.vvp", args, workdir / f"{label}.log")
        count, line = parse_case(output, label)
        if count and line.startswith(f"case {label}: pass"):
            line = line.replace(": pass", f": FAIL by {count} assertions", 1)
        print(line, flush=True)
        if label in LISTED_MISSES:
            state = "still fails" if count else "now passes"
            print(f"# listed miss {label} {state}: {LISTED_MISSES[label]}", flush=True)
        counts.append((label, count))

    totals = tally(counts)
    print(f"cases = {len(runs)}")
    for name in ("cases_failed", "cases_missed", "misses", "failures"):
        print(f"{name} = {totals[name]}")
    print(f"reset_unknowns = {unknowns}")


def cpu_seconds():
    """User and system CPU of this process and of every simulator run it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


if __name__ == "__main__":
    # the figure is printed on a failed run too, because the CPU was spent all the same
    status = 0
    try:
        main()
    except (BenchError, modelparams.ParamError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        status = 1
    print(f"cpu_s = {cpu_seconds():.1f}", flush=True)
    sys.exit(status)
