#!/usr/bin/env python3
"""Supply ripple on transistors against the model's open-loop prediction, at tt and 1.5 GHz."""

import argparse
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import dllmeas  # noqa: E402
import line  # noqa: E402
import modelparams  # noqa: E402
import modelrun  # noqa: E402
from benchcommon import BenchError, corner_settings, log, write_setup  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("rx", "bias", "dstage", "tapbuf", "pd")
PARAMS = ROOT / "build" / "signoff" / "dll.sim.model" / "spec" / "model" / "tt" / "model.params"
CORNER = "tt"
RIPPLE_MHZ = 250
AMPLITUDE = 0.010
# The ripple starts at input edge 2, once the plates have settled, and the line needs a few
# cycles for its bias to follow. Edges 8 to 37 are five whole ripple periods at 250 MHz.
RIPPLE_EDGE = 2
FIRST_EDGE = 8
RIPPLE_PERIODS = 5
CYCLES = 40


# Measurements

def tap16_times(t, v, vdd, period, edges):
    """t(tap16, n) - t(input, n+1) for each input edge n, from the receiver deck's probes."""
    found = blocks.path_edges(t, v, vdd, period, edges)
    inputs = dllmeas.crossings(t, v["v(sp)"] - v["v(sn)"], 0.0, "rise")
    if inputs.size <= edges[-1] + 1:
        raise BenchError(f"input edge {edges[-1] + 1} is missing")
    return found[:, 4] - inputs[np.asarray(edges) + 1]


def whole_period_pp(values, cycles_per_period):
    """Peak to peak over the whole ripple periods at the start of values, one value a cycle."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise BenchError("the tap-16 times are not a list of numbers")
    if not cycles_per_period > 0:
        raise BenchError(f"{cycles_per_period} cycles a ripple period")
    periods = int(np.floor(values.size / cycles_per_period + 1e-9))
    if periods < 1:
        raise BenchError(f"{values.size} cycles hold no whole ripple period of {cycles_per_period:g} cycles")
    kept = values[:int(round(periods * cycles_per_period))]
    return float(kept.max() - kept.min()), periods


# Setup

def ripple_deck(workdir, header, netlist, vctrl, band, vdd, period):
    """The supply source carries the ripple, zero phase at input edge RIPPLE_EDGE."""
    start = 20e-12 + 12.5e-12 + RIPPLE_EDGE * period
    supply = f"sin({vdd} {AMPLITUDE} {RIPPLE_MHZ * 1e6:.6e} {start:.6e} 0 0)"
    deck = workdir / "ripple.sp"
    body = blocks.supply_body("ripple check: core supply ripple, open loop", header, netlist, vctrl, band, supply,
                              period, writer="benches/ripple.py")
    line.write_deck(deck, body, CYCLES * period, blocks.SUPPLY_PROBES)
    return deck


# Main

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", type=Path, default=PARAMS,
                        help="the model bench's parameter file at tt, with supply entries")
    parser.add_argument("--workdir", type=Path, default=ROOT / "build" / "ripple")
    args = parser.parse_args()

    corner = corner_settings(CORNER)
    params = modelparams.read(args.params)
    if not set(modelparams.SUPPLY) <= set(params["scalars"]):
        raise BenchError(f"{args.params} has no supply entries: run the model bench at tt first")
    args.workdir.mkdir(parents=True, exist_ok=True)
    period = line.PERIOD
    cycles_per_period = 1 / (RIPPLE_MHZ * 1e6 * period)

    # model, open loop: the pump held off at the lock point
    model = modelrun.run("model_supply_tb", args.params, args.workdir / "model",
                         {"freq_hz": 1 / period, "temp_c": corner["temp"], "ripple_mhz": RIPPLE_MHZ, "cp_en": 0},
                         expect=["band", "vlock", f"supply_pp_{RIPPLE_MHZ}mhz"])
    band, vlock = int(model["band"]), model["vlock"]
    model_pp = model[f"supply_pp_{RIPPLE_MHZ}mhz"] * 1e-12
    log(f"model at {corner['name']}, {corner['temp']} C, band {band}, vctrl {vlock:.4f} V, pump off: "
        f"{model_pp * 1e12:.3f} ps peak to peak at {RIPPLE_MHZ} MHz")

    # transistors, the same band and vctrl
    header, netlist = write_setup(args.workdir, corner, CELLS)
    deck = ripple_deck(args.workdir, header, netlist, vlock, band, corner["vdd"], period)
    spice_cpu = line.run_deck(deck)
    t, v = dllmeas.read_wrdata(deck.with_suffix(".txt"))
    count = int(round(RIPPLE_PERIODS * cycles_per_period))
    times = tap16_times(t, v, corner["vdd"], period, list(range(FIRST_EDGE, FIRST_EDGE + count)))
    transistor_pp, periods = whole_period_pp(times, cycles_per_period)
    log(f"transistors: tap 16 against the next input edge over {periods} ripple periods, edges {FIRST_EDGE} to "
        f"{FIRST_EDGE + count - 1}: " + " ".join(f"{(value - times.mean()) * 1e12:+.2f}" for value in times))

    print(f"ripple_mhz = {RIPPLE_MHZ}")
    print(f"ripple_band = {band}")
    print(f"ripple_transistor_pp_ps = {transistor_pp * 1e12:.4g}")
    print(f"ripple_model_pp_ps = {model_pp * 1e12:.4g}")
    print(f"ripple_model_error_pct = {(model_pp - transistor_pp) / transistor_pp * 100:.3g}")
    print(f"ripple_spice_cpu_s = {spice_cpu:.1f}")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(use.ru_utime + use.ru_stime for use in usage):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, dllmeas.MeasurementError, modelparams.ParamError, modelrun.ModelError,
            FileNotFoundError) as error:
        print(f"# ripple check failed: {error}", file=sys.stderr)
        sys.exit(1)
