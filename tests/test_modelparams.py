"""Parameter file writer and reader."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import modelparams  # noqa: E402
from modelparams import ParamError  # noqa: E402


def example():
    scalars = {name: 0.0 for name in modelparams.SCALARS}
    scalars.update(vdd=0.7, cf=8e-13, vhi=0.52, vlo=0.36, vpf=0.51, vpm=0.44, vps=0.37,
                   cmp_hi_threshold=0.521, cmp_hi_sense=1, cmp_lo_threshold=0.359,
                   cmp_lo_sense=-1, pd_latency=2, pd_low_edge=0.53, pd_high_edge=1.49,
                   rx_duty=0.5, noise_seed=1, timing_noise_rms=1.0 / 3.0 * 1e-13)
    line_v = [0.36, 0.44, 0.52]
    line_t = [-40.0, 125.0]
    bands = np.arange(512)
    line_d = [[(500e-12 + 1e-12 * bands) * (1 - 0.3 * i) * (1 + 0.1 * j) for i in range(3)]
              for j in range(2)]
    pump_v = [0.3, 0.4, 0.5, 0.6]
    pump_t = [-40.0, 27.0, 125.0]
    pump_up = [[1e-8 * (i + 1) * (j + 1) for i in range(4)] for j in range(3)]
    pump_down = [[1.01e-8 * (i + 1) * (j + 1) for i in range(4)] for j in range(3)]
    pump_leak = [[-1e-11 * (i - j) for i in range(4)] for j in range(3)]
    return dict(scalars=scalars, line_v=line_v, line_t=line_t, line_d=line_d, pump_v=pump_v,
                pump_t=pump_t, pump_up=pump_up, pump_down=pump_down, pump_leak=pump_leak)


@pytest.fixture
def written(tmp_path):
    path = tmp_path / "model.params"
    modelparams.write(path, **example())
    return path


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_round_trip_is_exact(written):
    original = example()
    result = modelparams.read(written)
    assert result["scalars"] == original["scalars"]
    for name in modelparams.ARRAYS:
        assert isinstance(result[name], np.ndarray)
        assert np.array_equal(result[name], np.asarray(original[name])), name
    assert result["line_d"].shape == (2, 3, 512)
    assert result["line_d"][1, 2, 511] == original["line_d"][1][2][511]
    assert result["pump_leak"][0, 3] == pytest.approx(-3e-11)


def test_comments_and_blank_lines(written):
    text = written.read_text().replace("vdd 0.7", "\n# supply\nvdd 0.7   # volts\n")
    written.write_text(text)
    assert modelparams.read(written)["scalars"]["vdd"] == 0.7


def test_missing_file(tmp_path):
    with pytest.raises(ParamError):
        modelparams.read(tmp_path / "none.params")


@pytest.mark.parametrize("line", ["cf 8e-13\n", "line_d 1 2 511 ", "pump_down 2 3 ", "line_nt 2\n"])
def test_missing_entry(written, line):
    text = written.read_text()
    start = text.index(line)
    end = text.index("\n", start) + 1
    written.write_text(text[:start] + text[end:])
    with pytest.raises(ParamError, match="missing"):
        modelparams.read(written)


@pytest.mark.parametrize("line", ["vhi 0.52", "line_d 0 1 7 ", "pump_t 1 "])
def test_duplicated_entry(written, line):
    text = written.read_text()
    start = text.index(line)
    end = text.index("\n", start) + 1
    written.write_text(text + text[start:end])
    with pytest.raises(ParamError, match="twice"):
        modelparams.read(written)


@pytest.mark.parametrize("old, new", [
    ("vdd 0.7", "vdd 0,7"),
    ("vdd 0.7", "vdd 0.7e"),
    ("vdd 0.7", "vdd nan"),
    ("vdd 0.7", "vdd"),
    ("vdd 0.7", "vdd 0.7 0.8"),
    ("line_v 1 ", "line_v x "),
    ("line_v 1 ", "line_v -1 "),
    ("pump_nv 4", "pump_nv 3.5"),
    ("vdd 0.7", "vddd 0.7"),
    ("vdd 0.7", "vdd 0.7#volts"),
])
def test_garbled_entry(written, old, new):
    edit(written, old, new)
    with pytest.raises(ParamError):
        modelparams.read(written)


def test_table_size_in_file(written):
    # one more grid point than the table holds, and one less
    edit(written, "line_nv 3", "line_nv 4")
    with pytest.raises(ParamError, match="missing"):
        modelparams.read(written)
    edit(written, "line_nv 4", "line_nv 2")
    with pytest.raises(ParamError, match="outside"):
        modelparams.read(written)


def test_grid_not_ascending(written):
    edit(written, "line_t 1 125.0", "line_t 1 -50.0")
    with pytest.raises(ParamError, match="ascending"):
        modelparams.read(written)


@pytest.mark.parametrize("name, change", [
    ("line_d", lambda d: np.asarray(d)[:, :, :511]),
    ("line_d", lambda d: np.asarray(d)[:, :2, :]),
    ("pump_up", lambda d: np.asarray(d).T),
    ("pump_leak", lambda d: np.asarray(d)[:2]),
    ("line_v", lambda d: d[::-1]),
])
def test_wrong_table_size_on_write(tmp_path, name, change):
    arguments = example()
    arguments[name] = change(arguments[name])
    with pytest.raises(ParamError):
        modelparams.write(tmp_path / "bad.params", **arguments)


def test_missing_scalar_on_write(tmp_path):
    arguments = example()
    del arguments["scalars"]["pd_offset"]
    with pytest.raises(ParamError, match="pd_offset"):
        modelparams.write(tmp_path / "bad.params", **arguments)


# Supply sensitivities

SUPPLY = {"rx_vdd_sens": -1.5e-10, "line_vdd_sens": -1.25, "tap_vdd_sens": -2.5e-11}


@pytest.fixture
def with_supply(tmp_path):
    arguments = example()
    arguments["scalars"].update(SUPPLY)
    path = tmp_path / "supply.params"
    modelparams.write(path, **arguments)
    return path


def test_supply_round_trip(with_supply):
    scalars = modelparams.read(with_supply)["scalars"]
    assert {name: scalars[name] for name in SUPPLY} == SUPPLY


def test_set_without_supply_reads_without_it(written):
    scalars = modelparams.read(written)["scalars"]
    assert not set(SUPPLY) & set(scalars)


@pytest.mark.parametrize("name", sorted(SUPPLY))
def test_partial_supply_group_fails(with_supply, tmp_path, name):
    text = with_supply.read_text()
    start = text.index(f"{name} ")
    end = text.index("\n", start) + 1
    with_supply.write_text(text[:start] + text[end:])
    with pytest.raises(ParamError, match=f"missing entry {name}"):
        modelparams.read(with_supply)
    arguments = example()
    arguments["scalars"].update({other: value for other, value in SUPPLY.items() if other != name})
    with pytest.raises(ParamError, match=name):
        modelparams.write(tmp_path / "bad.params", **arguments)


@pytest.mark.parametrize("old, new", [("line_vdd_sens -1.25", "line_vdd_sens -1,25"),
                                      ("tap_vdd_sens -2.5e-11", "tap_vdd_sens inf")])
def test_garbled_supply_entry(with_supply, old, new):
    edit(with_supply, old, new)
    with pytest.raises(ParamError):
        modelparams.read(with_supply)


def test_duplicated_supply_entry(with_supply):
    with_supply.write_text(with_supply.read_text() + "rx_vdd_sens -1.5e-10\n")
    with pytest.raises(ParamError, match="twice"):
        modelparams.read(with_supply)


@pytest.mark.parametrize("case", ["model_dev", "model_tt", "model_ss", "model_ff"])
def test_kept_sets_still_read(case):
    path = Path(__file__).resolve().parent / "cases" / f"{case}.params"
    assert modelparams.read(path)["scalars"]["vdd"] > 0
