"""Waveform measurements shared by the DLL benches (times in seconds, voltages in volts)."""

from pathlib import Path
from typing import Mapping, NamedTuple

import numpy as np


class MeasurementError(ValueError):
    """A waveform or a list of figures that cannot give the asked measurement."""


# Input checks

def _floats(values, name):
    try:
        return np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} holds a value that is not a number") from None


def _series(values, name, minimum=1):
    array = _floats(values, name)
    if array.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise MeasurementError(f"{name} needs at least {minimum} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds a NaN or infinite value at index {np.argmin(np.isfinite(array))}")
    return array


def _trace(time, values):
    t = _series(time, "time", 2)
    v = _series(values, "values", 2)
    if t.size != v.size:
        raise MeasurementError(f"time has {t.size} samples but values has {v.size}")
    if np.any(np.diff(t) < 0):
        raise MeasurementError(f"time goes backwards after index {np.argmax(np.diff(t) < 0)}")
    return t, v


def _edge_list(times, name):
    t = _series(times, name, 1)
    if np.any(np.diff(t) <= 0):
        raise MeasurementError(f"{name} edge times are not strictly increasing")
    return t


def _period(edges, period, name):
    if period is None:
        if edges.size < 2:
            raise MeasurementError(f"{name} needs two edges to estimate the period")
        period = float(np.median(np.diff(edges)))
    if not (np.isfinite(period) and period > 0):
        raise MeasurementError(f"period must be positive and finite, got {period}")
    return float(period)


# Waveform file

def read_wrdata(path):
    """Read an ngspice wrdata file (wr_singlescale and wr_vecnames set).

    Returns the scale column (time) and a dict of the other columns by name.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"waveform file {path} does not exist")
    lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasurementError(f"waveform file {path} is empty")

    header_line, names = lines[0]
    if all(_is_number(name) for name in names):
        raise MeasurementError(f"{path}: the first line holds numbers, not vector names (set wr_vecnames)")
    if len(set(names)) != len(names):
        repeated = sorted({name for name in names if names.count(name) > 1})
        raise MeasurementError(f"{path}: column names repeat ({', '.join(repeated)}); set wr_singlescale")
    if len(names) < 2:
        raise MeasurementError(f"{path}: header names only the scale column")
    if len(lines) < 2:
        raise MeasurementError(f"{path}: header but no data rows")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasurementError(f"{path} line {number}: {len(fields)} values, header has {len(names)} names")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            bad = next(field for field in fields if not _is_number(field))
            raise MeasurementError(f"{path} line {number}: '{bad}' is not a number") from None
        if not all(np.isfinite(row)):
            raise MeasurementError(f"{path} line {number}: NaN or infinite value")
        rows.append(row)

    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        step = int(np.argmax(np.diff(time) < 0))
        raise MeasurementError(f"{path}: {names[0]} goes backwards at data row {step + 2}")
    return time, {name: data[:, column] for column, name in enumerate(names) if column > 0}


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# Crossings and edges

def crossings(time, values, level, edge="rise"):
    """Times where values cross level in the given direction, linearly interpolated.

    A sample exactly at level counts as above it, so rising and falling crossings alternate.
    """
    t, v = _trace(time, values)
    if not np.isfinite(level):
        raise MeasurementError(f"crossing level must be finite, got {level}")
    if edge == "rise":
        index = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    elif edge == "fall":
        index = np.nonzero((v[:-1] >= level) & (v[1:] < level))[0]
    else:
        raise MeasurementError(f"edge must be 'rise' or 'fall', got {edge!r}")
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def transition_times(time, values, vdd, low=0.2, high=0.8):
    """Rise (low to high) and fall (high to low) times of every complete edge of a 0 to vdd clock."""
    if not (0 < low < high < 1):
        raise MeasurementError(f"need 0 < low < high < 1, got low={low}, high={high}")
    if not (np.isfinite(vdd) and vdd > 0):
        raise MeasurementError(f"vdd must be positive, got {vdd}")
    rise = _edge_durations(crossings(time, values, low * vdd, "rise"),
                           crossings(time, values, high * vdd, "rise"), "rising")
    fall = _edge_durations(crossings(time, values, high * vdd, "fall"),
                           crossings(time, values, low * vdd, "fall"), "falling")
    return rise, fall


def _edge_durations(starts, ends, name):
    # Each edge runs from the last start crossing before its end crossing. An end
    # crossing that shares its start with the previous one is a runt pulse.
    if starts.size == 0 or ends.size == 0:
        raise MeasurementError(f"no complete {name} edge in the waveform")
    ends = ends[ends > starts[0]]
    if ends.size == 0:
        raise MeasurementError(f"no complete {name} edge in the waveform")
    start_index = np.searchsorted(starts, ends) - 1
    runts = np.nonzero(np.diff(start_index) == 0)[0]
    if runts.size:
        raise MeasurementError(f"runt {name} edge near t = {ends[runts[0] + 1]:.6g} s")
    return ends - starts[start_index]


def duty_cycle(time, values, level):
    """High fraction of each full period between consecutive rising crossings of level."""
    rises = crossings(time, values, level, "rise")
    falls = crossings(time, values, level, "fall")
    if rises.size < 2:
        raise MeasurementError(f"duty cycle needs two rising crossings of {level} V, got {rises.size}")
    first_fall = np.searchsorted(falls, rises[:-1])
    if np.any(first_fall >= falls.size) or np.any(falls[np.minimum(first_fall, falls.size - 1)] >= rises[1:]):
        raise MeasurementError("a period holds no falling crossing")
    return (falls[first_fall] - rises[:-1]) / np.diff(rises)


# Phase error of tap 16

def phase_error(tap0_rises, tap16_rises, period=None, guard=0.05):
    """t16[n] - t0[n+1] for every tap16 edge, positive when tap 16 is late.

    Each tap16 edge is paired with the nearest tap0 edge, which must lie within
    (0.5 - guard) periods, and the pairs must cover consecutive tap0 edges.
    Tap16 edges whose partner would fall outside the tap0 record are dropped.
    """
    t0 = _edge_list(tap0_rises, "tap0")
    t16 = _edge_list(tap16_rises, "tap16")
    period = _period(t0, period, "tap0")
    if not 0 <= guard < 0.5:
        raise MeasurementError(f"guard must be in [0, 0.5), got {guard}")

    steps = np.diff(t0)
    odd = np.nonzero((steps < 0.5 * period) | (steps > 1.5 * period))[0]
    if odd.size:
        raise MeasurementError(f"tap0 edge missing or extra after t = {t0[odd[0]]:.6g} s "
                               f"(step {steps[odd[0]]:.4g} s, period {period:.4g} s)")

    inside = t16[(t16 > t0[0] - 0.5 * period) & (t16 < t0[-1] + 0.5 * period)]
    if inside.size == 0:
        raise MeasurementError("no tap16 edge lies within the tap0 record")
    if t0.size == 1:
        nearest = np.zeros(inside.size, dtype=int)
    else:
        after = np.clip(np.searchsorted(t0, inside), 1, t0.size - 1)
        nearest = np.where(inside - t0[after - 1] <= t0[after] - inside, after - 1, after)
    error = inside - t0[nearest]

    far = np.nonzero(np.abs(error) > (0.5 - guard) * period)[0]
    if far.size:
        raise MeasurementError(f"tap16 edge at t = {inside[far[0]]:.6g} s is {error[far[0]]:.4g} s "
                               f"from the nearest tap0 edge, so its pairing is ambiguous")
    gaps = np.diff(nearest)
    if np.any(gaps == 0):
        where = t0[nearest[np.argmax(gaps == 0)]]
        raise MeasurementError(f"two tap16 edges pair with the tap0 edge at t = {where:.6g} s")
    if np.any(gaps > 1):
        where = t0[nearest[np.argmax(gaps > 1)] + 1]
        raise MeasurementError(f"no tap16 edge pairs with the tap0 edge at t = {where:.6g} s")
    return error


# Bang-bang limit cycle

class LimitCycles(NamedTuple):
    start: int
    stop: int
    count: int


def limit_cycles(decisions):
    """Index range [start, stop) of the complete limit cycles after the first change of decision.

    Decisions are per cycle, 1 (or True) for late and 0 for early. A cycle runs from one
    change of decision to the next change in the same direction.
    """
    raw = np.asarray(decisions)
    if raw.ndim != 1 or raw.size == 0:
        raise MeasurementError(f"decisions must be a non-empty series, got shape {raw.shape}")
    if not np.all((raw == 0) | (raw == 1)):
        raise MeasurementError("decisions must be 0 (early) or 1 (late)")
    late = raw.astype(bool)
    if late.all() or not late.any():
        raise MeasurementError(f"every decision is {'late' if late.all() else 'early'}, so there is no limit cycle")
    changes = np.nonzero(late[1:] != late[:-1])[0] + 1
    bounds = changes[late[changes] == late[changes[0]]]
    if bounds.size < 2:
        raise MeasurementError("no complete limit cycle after the first change of decision")
    return LimitCycles(int(bounds[0]), int(bounds[-1]), int(bounds.size - 1))


def dither(errors, decisions=None):
    """Mean and peak-to-peak phase error over the complete limit cycles.

    Without decisions, a positive error counts as late.
    """
    error = _series(errors, "phase errors", 2)
    if decisions is None:
        decisions = (error > 0).astype(int)
    elif len(decisions) != error.size:
        raise MeasurementError(f"{len(decisions)} decisions for {error.size} phase errors")
    cycles = limit_cycles(decisions)
    window = error[cycles.start:cycles.stop]
    return {
        "mean": float(window.mean()),
        "peak_to_peak": float(window.max() - window.min()),
        "start": cycles.start,
        "stop": cycles.stop,
        "cycles": cycles.count,
    }


# Tap spacing

def tap_edges(tap_rises, period=None):
    """Edge times of taps 0 to 16 for every launch of tap 0, as an array of shape (cycles, 17).

    Tap k takes its first edge after tap k-1's. Launches whose later taps run past the
    record are dropped; a chain longer than 1.5 periods means an edge is missing.
    """
    if len(tap_rises) != 17:
        raise MeasurementError(f"need edge times for 17 taps, got {len(tap_rises)}")
    taps = [_edge_list(times, f"tap{k}") for k, times in enumerate(tap_rises)]
    period = _period(taps[0], period, "tap0")

    chain = [taps[0]]
    complete = np.ones(taps[0].size, dtype=bool)
    for times in taps[1:]:
        index = np.searchsorted(times, chain[-1], side="right")
        complete &= index < times.size
        chain.append(times[np.minimum(index, times.size - 1)])
    edges = np.stack(chain, axis=1)[complete]
    if edges.shape[0] == 0:
        raise MeasurementError("no tap0 edge is followed by an edge on every tap")

    span = edges[:, 16] - edges[:, 0]
    odd = np.nonzero((span < 0.5 * period) | (span > 1.5 * period))[0]
    if odd.size:
        raise MeasurementError(f"taps launched at t = {edges[odd[0], 0]:.6g} s span {span[odd[0]]:.4g} s "
                               f"for a period of {period:.4g} s, so an edge is missing")
    return edges


def spacing_error(edges):
    """Spacing errors (t_k - t_(k-1)) - (t_16 - t_0)/16 for k = 1 to 16, and their pooled rms.

    edges has taps 0 to 16 on its last axis; any leading axes (cycles, samples) are pooled.
    """
    t = _floats(edges, "edges")
    if t.ndim == 0 or t.shape[-1] != 17:
        raise MeasurementError(f"edges need 17 taps on the last axis, got shape {t.shape}")
    if not np.all(np.isfinite(t)):
        raise MeasurementError("edges hold a NaN or infinite value")
    steps = np.diff(t, axis=-1)
    if np.any(steps <= 0):
        raise MeasurementError("tap edges are out of order (a spacing is zero or negative)")
    error = steps - (t[..., 16:17] - t[..., 0:1]) / 16
    return error, float(np.sqrt(np.mean(error ** 2)))


# Delay against control voltage

def fit_delay(control, delay, order=3):
    """Least-squares polynomial D(v); its domain is the fitted range of v."""
    v = _series(control, "control voltages")
    d = _series(delay, "delays")
    if v.size != d.size:
        raise MeasurementError(f"{v.size} control voltages for {d.size} delays")
    if np.unique(v).size <= order:
        raise MeasurementError(f"order {order} fit needs more than {order} distinct voltages, got {np.unique(v).size}")
    return np.polynomial.Polynomial.fit(v, d, order)


def delay_gain(fit, v):
    """Kd = -dD/dv at v, in seconds per volt."""
    low, high = fit.domain
    if not low <= v <= high:
        raise MeasurementError(f"v = {v} V lies outside the fitted range [{low}, {high}] V")
    return float(-fit.deriv()(v))


def control_for_delay(fit, target):
    """The control voltage where the fitted D(v) equals target (for lock, the input period)."""
    low, high = fit.domain
    span = high - low
    roots = (fit - target).roots()
    real = roots[np.abs(roots.imag) <= 1e-9 * span].real
    inside = real[(real >= low - 1e-9 * span) & (real <= high + 1e-9 * span)]
    if inside.size == 0:
        ends = sorted((float(fit(low)), float(fit(high))))
        raise MeasurementError(f"delay {target:.4g} s is outside the fitted delays "
                               f"{ends[0]:.4g} to {ends[1]:.4g} s over [{low}, {high}] V")
    if inside.size > 1:
        raise MeasurementError(f"fitted D(v) reaches {target:.4g} s at {len(inside)} voltages "
                               f"({', '.join(f'{root:.4g}' for root in np.sort(inside))} V); it is not monotonic")
    return float(np.clip(inside[0], low, high))


# Worst case

def worst(figures: Mapping[str, float], mode="absmax"):
    """Name and value of the worst figure: largest |x| ('absmax'), largest x ('max') or smallest x ('min').

    The first name in order wins a tie.
    """
    if mode not in ("absmax", "max", "min"):
        raise MeasurementError(f"mode must be 'absmax', 'max' or 'min', got {mode!r}")
    if not figures:
        raise MeasurementError("no figures to pick the worst from")
    names = list(figures)
    values = _floats([figures[name] for name in names], "figures")
    if not np.all(np.isfinite(values)):
        bad = names[int(np.argmin(np.isfinite(values)))]
        raise MeasurementError(f"figure {bad!r} is not a finite number")
    score = {"absmax": np.abs(values), "max": values, "min": -values}[mode]
    index = int(np.argmax(score))
    return names[index], float(values[index])
