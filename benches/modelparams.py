"""Parameter files of the real-number model: writer and reader."""

import math
import re
from pathlib import Path

import numpy as np

BANDS = 512

SCALARS = (
    "vdd", "cf", "vhi", "vlo", "vpf", "vpm", "vps",
    "cmp_hi_threshold", "cmp_hi_sense", "cmp_lo_threshold", "cmp_lo_sense",
    "pd_offset", "pd_latency", "pd_low_edge", "pd_high_edge",
    "tap_offset", "rx_duty", "timing_noise_rms", "noise_seed",
)

# Supply sensitivities: receiver and tap buffer in s/V, line relative in 1/V. Sets measured before
# the supply was modelled have none of them, so the group is read all or none.
SUPPLY = ("rx_vdd_sens", "line_vdd_sens", "tap_vdd_sens")

# Time constants in s of vctrl's approach to the fast, middle and slow preset levels, from the
# preset settling runs at the corner. Sets measured before them have none, so the group is also read
# all or none, and the model stops on a preset that it cannot settle.
PRESET = ("preset_tau_fast", "preset_tau_middle", "preset_tau_slow")

# name: number of integer indices in front of the value
TABLES = {
    "line_nv": 0, "line_v": 1, "line_nt": 0, "line_t": 1, "line_d": 3,
    "pump_nv": 0, "pump_v": 1, "pump_nt": 0, "pump_t": 1,
    "pump_up": 2, "pump_down": 2, "pump_leak": 2,
}

ARRAYS = ("line_v", "line_t", "line_d", "pump_v", "pump_t", "pump_up", "pump_down", "pump_leak")

INDEX = re.compile(r"^[0-9]+$")


class ParamError(ValueError):
    pass


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ParamError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ParamError(f"{where}: '{text}' is not a finite number")
    return value


def _value(value, name):
    value = float(value)
    if not math.isfinite(value):
        raise ParamError(f"{name} is not a finite number")
    return repr(value)


def _grid(values, name):
    grid = np.asarray(values, dtype=float)
    if grid.ndim != 1 or grid.size < 1:
        raise ParamError(f"{name} must be a list of at least one value")
    if np.any(np.diff(grid) <= 0):
        raise ParamError(f"{name} must be strictly ascending")
    return grid


def _table(values, shape, name):
    table = np.asarray(values, dtype=float)
    if table.shape != shape:
        raise ParamError(f"{name} has shape {table.shape}, expected {shape}")
    if not np.all(np.isfinite(table)):
        raise ParamError(f"{name} holds a value that is not finite")
    return table


def write(path, scalars, line_v, line_t, line_d, pump_v, pump_t, pump_up, pump_down, pump_leak,
          header=()):
    """Write a parameter file. header lines go first as comments."""
    missing = [name for name in SCALARS if name not in scalars]
    unknown = [name for name in scalars if name not in SCALARS + SUPPLY + PRESET]
    if missing or unknown:
        raise ParamError(f"scalars missing {missing}, unknown {unknown}")
    supply = _supply_group(scalars)
    preset = _preset_group(scalars)

    line_v = _grid(line_v, "line_v")
    line_t = _grid(line_t, "line_t")
    pump_v = _grid(pump_v, "pump_v")
    pump_t = _grid(pump_t, "pump_t")
    line_d = _table(line_d, (line_t.size, line_v.size, BANDS), "line_d")
    pump = {name: _table(values, (pump_t.size, pump_v.size), name)
            for name, values in (("pump_up", pump_up), ("pump_down", pump_down),
                                 ("pump_leak", pump_leak))}

    lines = [f"# {text}" for text in header]
    lines += [f"{name} {_value(scalars[name], name)}" for name in SCALARS + supply + preset]

    lines.append(f"line_nv {line_v.size}")
    lines += [f"line_v {i} {_value(v, 'line_v')}" for i, v in enumerate(line_v)]
    lines.append(f"line_nt {line_t.size}")
    lines += [f"line_t {j} {_value(t, 'line_t')}" for j, t in enumerate(line_t)]
    for j in range(line_t.size):
        for i in range(line_v.size):
            lines += [f"line_d {j} {i} {b} {float(line_d[j, i, b])!r}" for b in range(BANDS)]

    lines.append(f"pump_nv {pump_v.size}")
    lines += [f"pump_v {i} {_value(v, 'pump_v')}" for i, v in enumerate(pump_v)]
    lines.append(f"pump_nt {pump_t.size}")
    lines += [f"pump_t {j} {_value(t, 'pump_t')}" for j, t in enumerate(pump_t)]
    for name, table in pump.items():
        for j in range(pump_t.size):
            lines += [f"{name} {j} {i} {float(table[j, i])!r}" for i in range(pump_v.size)]

    Path(path).write_text("\n".join(lines) + "\n")


def _parse(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ParamError(f"cannot read {path}: {error}") from None

    entries = {}
    for number, raw in enumerate(text.splitlines(), 1):
        where = f"{path}:{number}"
        # a comment starts a word, as in the model's own reader
        fields = raw.split()
        for position, field in enumerate(fields):
            if field.startswith("#"):
                fields = fields[:position]
                break
        if not fields:
            continue
        name = fields[0]
        if name in SCALARS + SUPPLY + PRESET:
            indices = 0
        elif name in TABLES:
            indices = TABLES[name]
        else:
            raise ParamError(f"{where}: unknown entry '{name}'")
        if len(fields) != indices + 2:
            raise ParamError(f"{where}: {name} takes {indices} indices and one value")
        for field in fields[1:1 + indices]:
            if not INDEX.match(field):
                raise ParamError(f"{where}: index '{field}' is not a whole number")
        key = (name,) + tuple(int(field) for field in fields[1:1 + indices])
        if key in entries:
            raise ParamError(f"{where}: {' '.join(map(str, key))} is given twice")
        entries[key] = _number(fields[-1], where)
    return entries


def _supply_group(scalars):
    """The supply entries present, which must be all of them or none."""
    present = tuple(name for name in SUPPLY if name in scalars)
    if present and len(present) != len(SUPPLY):
        missing = [name for name in SUPPLY if name not in present]
        raise ParamError(f"missing entry {missing[0]}: the supply entries come all together or not at all")
    return present


def _preset_group(scalars):
    """The preset time constants present, all of them or none, each positive."""
    present = tuple(name for name in PRESET if name in scalars)
    if present and len(present) != len(PRESET):
        missing = [name for name in PRESET if name not in present]
        raise ParamError(f"missing entry {missing[0]}: the preset entries come all together or not at all")
    for name in present:
        if not scalars[name] > 0:
            raise ParamError(f"{name} = {scalars[name]} is not a positive time constant")
    return present


def has_preset(params):
    """Whether a set read by read() carries the preset time constants."""
    return all(name in params["scalars"] for name in PRESET)


def _count(entries, name):
    if (name,) not in entries:
        raise ParamError(f"missing entry {name}")
    value = entries.pop((name,))
    if value != int(value) or value < 1:
        raise ParamError(f"{name} = {value} is not a positive count")
    return int(value)


def _collect(entries, name, shape):
    table = np.empty(shape)
    for index in np.ndindex(*shape):
        key = (name,) + index
        if key not in entries:
            raise ParamError(f"missing entry {' '.join(map(str, key))}")
        table[index] = entries.pop(key)
    return table


def read(path):
    """Read a parameter file into the arguments of write(), as numpy arrays."""
    entries = _parse(path)

    scalars = {}
    for name in SCALARS:
        if (name,) not in entries:
            raise ParamError(f"missing entry {name}")
        scalars[name] = entries.pop((name,))
    for name in SUPPLY + PRESET:
        if (name,) in entries:
            scalars[name] = entries.pop((name,))
    _supply_group(scalars)
    _preset_group(scalars)

    line_nv = _count(entries, "line_nv")
    line_nt = _count(entries, "line_nt")
    pump_nv = _count(entries, "pump_nv")
    pump_nt = _count(entries, "pump_nt")

    result = {"scalars": scalars}
    result["line_v"] = _grid(_collect(entries, "line_v", (line_nv,)), "line_v")
    result["line_t"] = _grid(_collect(entries, "line_t", (line_nt,)), "line_t")
    result["line_d"] = _collect(entries, "line_d", (line_nt, line_nv, BANDS))
    result["pump_v"] = _grid(_collect(entries, "pump_v", (pump_nv,)), "pump_v")
    result["pump_t"] = _grid(_collect(entries, "pump_t", (pump_nt,)), "pump_t")
    for name in ("pump_up", "pump_down", "pump_leak"):
        result[name] = _collect(entries, name, (pump_nt, pump_nv))

    # anything left over lies outside the stated table sizes
    if entries:
        key = sorted(entries)[0]
        raise ParamError(f"entry {' '.join(map(str, key))} lies outside its table size")
    return result
