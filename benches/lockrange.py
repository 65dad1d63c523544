#!/usr/bin/env python3
"""Loss count bound, input range that locks and the guard near 2T, from the model's parameter sets."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import linetable  # noqa: E402
import model  # noqa: E402
import modelparams  # noqa: E402
from benchcommon import BenchError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SETS = ("tt", "ss", "ff")
BANDS = 512

# clk_div = f/8 is timed at 225 MHz, so nothing above this input is specified
TIMED_INPUT_HZ = 1.8e9

# duty cycles of the taps for the guard near 2T
DUTIES = (0.45, 0.475, 0.5, 0.525, 0.55)


def band_step(params, temp_index, band, vctrl):
    """The larger of the steps from band to its neighbours, in s, at vctrl and one table temperature."""
    curve = linetable.Line(params["line_v"], params["line_t"], params["line_d"])
    temp = float(np.asarray(params["line_t"], dtype=float)[temp_index])
    here = curve.delay(band, vctrl, temp)
    steps = []
    if band + 1 < BANDS:
        steps.append(curve.delay(band + 1, vctrl, temp) - here)
    if band > 0:
        steps.append(here - curve.delay(band - 1, vctrl, temp))
    if not steps or not all(math.isfinite(step) for step in steps):
        raise BenchError(f"no band step at band {band}")
    return max(abs(step) for step in steps)


def loss_bound(params):
    """The loss count K that K * 8 * delta > 2u needs at every usable lock point of the set, as
    (K, point), where point carries the lock point, its step delta and the band step u."""
    line_t = list(np.asarray(params["line_t"], dtype=float))
    worst = None
    for point in model.lock_points(params):
        u = band_step(params, line_t.index(point["temp"]), point["band"], point["vctrl"])
        cycles = 2.0 * u / (8.0 * point["step"])
        if worst is None or cycles > worst[0]:
            worst = (cycles, dict(point, u=u))
    return worst


def lock_range(params):
    """Input periods that the start-up locks on, per temperature of the line table, as
    {temp: (shortest, longest)} in s. Band 0 must read early at the fast preset, or the fast pass
    reads late from its first code and ends on a harmonic. Band 511 must read late at the slow
    preset, or the last pass finds no crossing."""
    scalars = params["scalars"]
    table = np.asarray(params["line_d"], dtype=float)
    if table.ndim != 3 or table.shape[2] != BANDS or np.any(table <= 0):
        raise BenchError("the line table has the wrong shape or a delay that is not positive")
    curve = linetable.Line(params["line_v"], params["line_t"], table)
    offset = scalars["tap_offset"] - scalars["pd_offset"]
    ranges = {}
    for temp in np.asarray(params["line_t"], dtype=float):
        shortest = curve.delay(0, scalars["vpf"], temp) + offset
        longest = curve.delay(BANDS - 1, scalars["vps"], temp) + offset
        if not 0 < shortest < longest:
            raise BenchError(f"no range at {temp:g} C: band 0 at vpf {shortest:g} s, band 511 at vps {longest:g} s")
        ranges[float(temp)] = (float(shortest), float(longest))
    return ranges


def tap_high(k, ratio, duty):
    """Tap k at a tap0 edge, as the model's flags see it: its last rising edge, k D/16 after a
    tap0 edge, lies less than duty T back."""
    phase = -k * ratio / 16.0
    return phase - math.floor(phase) < duty


def guard_high(ratio, duty):
    return not tap_high(4, ratio, duty) and tap_high(12, ratio, duty)


def guard_zone(duty, centre=2.0, span=0.4, points=40001):
    """The D/T where the guard reads high within span of centre, as (lowest, highest), or None."""
    ratios = np.linspace(centre - span, centre + span, points)
    high = [ratio for ratio in ratios if guard_high(ratio, duty)]
    if not high:
        return None
    return min(high), max(high)


RESET = re.compile(r"localparam\s+logic\s*\[(\d+):0\]\s*LOSS_COUNT_RESET\s*=\s*(\d+)'d(\d+)\s*;")


def rtl_loss_count(root=ROOT):
    """The reset value of the loss count, which dll_regs and dll_ctrl must both state alike."""
    values = set()
    for name in ("dll_regs.sv", "dll_ctrl.sv"):
        path = root / "rtl" / name
        if not path.is_file():
            raise BenchError(f"no {path}")
        found = RESET.findall(path.read_text())
        if len(found) != 1:
            raise BenchError(f"{path}: expected one LOSS_COUNT_RESET, found {len(found)}")
        high, width, value = (int(field) for field in found[0])
        if width != high + 1 or int(value) >= 2 ** width:
            raise BenchError(f"{path}: LOSS_COUNT_RESET {value} does not fit {width} bits")
        values.add(value)
    if len(values) != 1:
        raise BenchError(f"the loss count resets to {sorted(values)} in dll_regs and dll_ctrl")
    return values.pop()


def read_set(name, root=ROOT):
    path = root / "tests" / "cases" / f"model_{name}.params"
    if not path.is_file():
        raise BenchError(f"no parameter set {path}")
    return modelparams.read(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()
    bounds = []
    for name in SETS:
        params = read_set(name)
        cycles, point = loss_bound(params)
        bounds.append(cycles)
        print(f"loss_bound_{name} = {cycles:.1f}")
        print(f"# {name}: band {point['band']}, {point['freq'] / 1e9:g} GHz, {point['temp']:g} C, pump "
              f"{point['direction']}, vctrl {point['vctrl']:.4f} V, delta {point['step'] * 1e12:.4g} ps, "
              f"u {point['u'] * 1e12:.3f} ps")
        for temp, (shortest, longest) in lock_range(params).items():
            high = 1 / shortest
            print(f"# {name} {temp:g} C: locks from {1e-9 / longest:.3f} to {high * 1e-9:.3f} GHz "
                  f"({longest * 1e12:.1f} to {shortest * 1e12:.1f} ps), timed to "
                  f"{min(high, TIMED_INPUT_HZ) * 1e-9:.3f} GHz")
        duty = params["scalars"]["rx_duty"]
        zone = guard_zone(duty)
        where = "none" if zone is None else f"{zone[0]:.4f}T to {zone[1]:.4f}T"
        print(f"# {name}: rx_duty {duty:.4f}, guard high near 2T at {where}")
    print(f"loss_bound = {max(bounds):.1f}")
    print(f"loss_count_reset = {rtl_loss_count()}")
    for duty in DUTIES:
        zone = guard_zone(duty)
        where = "none" if zone is None else f"{zone[0]:.4f}T to {zone[1]:.4f}T"
        print(f"# duty {duty:g}: guard high near 2T at {where}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, modelparams.ParamError) as error:
        print(f"lockrange: {error}", file=sys.stderr)
        sys.exit(1)
