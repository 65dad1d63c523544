import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import cmp_mismatch  # noqa: E402
from benchcommon import BenchError  # noqa: E402
from dllmeas import MeasurementError  # noqa: E402

LEVELS = {"vhi": 0.5453, "vpf": 0.5358, "vpm": 0.4223, "vps": 0.3088, "vlo": 0.2993}
VDD = 0.665


# Statistics

def test_summary_known_answer():
    stats = cmp_mismatch.summary([-0.010, 0.000, 0.010, 0.020])
    assert stats["mean"] == pytest.approx(0.005)
    assert stats["sigma"] == pytest.approx(np.sqrt(5e-4 / 3))
    assert stats["three_sigma"] == pytest.approx(3 * np.sqrt(5e-4 / 3))


@pytest.mark.parametrize("values", [[0.01], [], [0.01, float("nan")]])
def test_summary_needs_two_finite_samples(values):
    with pytest.raises(BenchError):
        cmp_mismatch.summary(values)


def test_rooms_to_the_presets():
    found = {1: {"cmp_hi": (0.5400, 1), "cmp_lo": (0.3000, -1)}}
    rooms = cmp_mismatch.margins(found, LEVELS)
    # cmp_hi above the fast preset and cmp_lo below the slow one give positive room
    assert rooms[1]["cmp_hi"] == pytest.approx(0.0042)
    assert rooms[1]["cmp_lo"] == pytest.approx(0.0088)


def test_trip_beyond_the_preset_gives_negative_room():
    found = {1: {"cmp_hi": (0.5300, 1), "cmp_lo": (0.3100, -1)}}
    rooms = cmp_mismatch.margins(found, LEVELS)
    assert rooms[1]["cmp_hi"] == pytest.approx(-0.0058)
    assert rooms[1]["cmp_lo"] == pytest.approx(-0.0012)


def test_wrong_sense_fails():
    found = {4: {"cmp_hi": (0.5400, -1), "cmp_lo": (0.3000, -1)}}
    with pytest.raises(BenchError, match="seed 4: cmp_hi has sense -1"):
        cmp_mismatch.margins(found, LEVELS)


@pytest.mark.parametrize("order", [(1, 2, 3), (3, 2, 1)])
def test_worst_seed_in_either_order(order):
    rooms = {1: {"cmp_hi": 0.004}, 2: {"cmp_hi": -0.002}, 3: {"cmp_hi": 0.009}}
    rooms = {seed: rooms[seed] for seed in order}
    assert cmp_mismatch.worst(rooms, "cmp_hi") == (2, -0.002)


def test_worst_of_nothing_fails():
    with pytest.raises(BenchError):
        cmp_mismatch.worst({}, "cmp_hi")


# Trip points from a wave file

def comparator_waves(path, high, low, span=0.048, cycles=32, centres=None, down=True, hysteresis=0.0):
    """A wave file of ideal clocked comparators on the bench's own ramps: cmp_hi high while in_hi
    was above high at the last rising edge, cmp_lo high while in_lo was below low."""
    period = 1 / cmp_mismatch.CLOCK_DIV
    centres = centres or {"cmp_hi": high, "cmp_lo": low}
    waves, segment, stop = cmp_mismatch.ramp(centres, span, cycles, down)
    t = np.arange(0, stop, period / 100)
    phase = (t / period) % 1
    clock = np.where((phase > 0.5) & (phase < 0.97), VDD, 0.0)
    ramps = {name: np.interp(t, *zip(*points)) for name, points in waves.items()}
    edges = (np.arange(int(stop / period) + 1) + 0.5) * period
    last = np.searchsorted(edges, t) - 1
    sampled = {name: np.where(last >= 0, np.interp(edges[np.maximum(last, 0)], t, wave), wave[0])
               for name, wave in ramps.items()}
    hi = np.where(sampled["cmp_hi"] > high, VDD, 0.0)
    if hysteresis:
        # the decision holds until the input passes the threshold by half the hysteresis
        state, held = False, np.zeros_like(t)
        for index, value in enumerate(sampled["cmp_hi"]):
            if value > high + hysteresis / 2:
                state = True
            elif value < high - hysteresis / 2:
                state = False
            held[index] = VDD if state else 0.0
        hi = held
    lo = np.where(sampled["cmp_lo"] < low, VDD, 0.0)
    columns = np.column_stack([t, clock, ramps["cmp_hi"], ramps["cmp_lo"], hi, lo])
    np.savetxt(path, columns, header="time v(clk) v(in_hi) v(in_lo) v(cmp_hi) v(cmp_lo)", comments=" ")
    return segment


def test_trips_known_answer(tmp_path):
    wave = tmp_path / "seed1_coarse.txt"
    segment = comparator_waves(wave, 0.5402, 0.3051)
    found = cmp_mismatch.trips(wave, segment, VDD)
    # the coarse ramp decides every 3 mV
    assert found["cmp_hi"][0] == pytest.approx(0.5402, abs=0.0015)
    assert found["cmp_lo"][0] == pytest.approx(0.3051, abs=0.0015)
    assert found["cmp_hi"][1] == 1
    assert found["cmp_lo"][1] == -1


def test_trips_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        cmp_mismatch.trips(tmp_path / "seed1_coarse.txt", (0, 1), VDD)


def test_trips_missing_column_fails(tmp_path):
    wave = tmp_path / "seed1_coarse.txt"
    segment = comparator_waves(wave, 0.5402, 0.3051)
    text = wave.read_text().replace("v(cmp_lo)", "v(other)")
    wave.write_text(text)
    with pytest.raises(BenchError, match="no column"):
        cmp_mismatch.trips(wave, segment, VDD)


def test_trips_garbled_file_fails(tmp_path):
    wave = tmp_path / "seed1_coarse.txt"
    segment = comparator_waves(wave, 0.5402, 0.3051)
    rows = wave.read_text().splitlines()
    rows[50] = rows[50].replace("e", "x", 1)
    wave.write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasurementError):
        cmp_mismatch.trips(wave, segment, VDD)


def test_trip_outside_the_ramp_fails(tmp_path):
    wave = tmp_path / "seed1_fine.txt"
    # the fine ramp spans 8 mV each side, so a trip 12 mV off its centre is never crossed
    segment = comparator_waves(wave, 0.5402, 0.3051, *cmp_mismatch.FINE,
                               centres={"cmp_hi": 0.5282, "cmp_lo": 0.3051})
    with pytest.raises(BenchError, match="cmp_hi"):
        cmp_mismatch.trips(wave, segment, VDD)


def test_fine_ramp_resolves_a_quarter_millivolt(tmp_path):
    wave = tmp_path / "seed1_fine.txt"
    segment = comparator_waves(wave, 0.5402, 0.3051, *cmp_mismatch.FINE,
                               centres={"cmp_hi": 0.5410, "cmp_lo": 0.3040})
    found = cmp_mismatch.trips(wave, segment, VDD)
    assert found["cmp_hi"][0] == pytest.approx(0.5402, abs=0.00025)
    assert found["cmp_lo"][0] == pytest.approx(0.3051, abs=0.00025)


# Spread by device

def test_predicted_sigma_of_the_input_pair():
    gains = {"Npa": 1.0, "Npb": -1.0}
    sigma = cmp_mismatch.predicted_sigma(gains, {"Npa": 4, "Npb": 4})
    assert sigma == pytest.approx(np.sqrt(2) * 0.015 / 2)


def test_predicted_sigma_weights_by_fins():
    sigma = cmp_mismatch.predicted_sigma({"Npa": 0.5, "Nsa": 0.1}, {"Npa": 16, "Nsa": 1})
    assert sigma == pytest.approx(np.hypot(0.5 * 0.015 / 4, 0.1 * 0.015))


def test_predicted_sigma_needs_the_same_devices():
    with pytest.raises(BenchError):
        cmp_mismatch.predicted_sigma({"Npa": 1.0}, {"Npb": 4})


def comparator_text():
    rows = [".subckt cmp clk inp inn out vdd vss"]
    rows += [f"{name} a b c vss nmos_rvt nfin=2 delvtrand='mm_cmp*agauss(0,0.015/sqrt(2),1)'"
             for name in cmp_mismatch.PROBED]
    rows += ["Nlap q sb vdd vdd pmos_rvt nfin=1 delvtrand='mm_cmp*agauss(0,0.015/sqrt(1),1)'", ".ends"]
    return "\n".join(rows) + "\n"


def test_shift_parameters_on_every_probed_device():
    text = cmp_mismatch.with_shifts(comparator_text())
    assert "agauss(0,0.015/sqrt(2),1)+shift_npa'" in text
    assert "shift_nlap" not in text
    assert cmp_mismatch.fins(text) == {name: 2 for name in cmp_mismatch.PROBED}


def test_shift_on_a_missing_device_fails():
    text = "\n".join(row for row in comparator_text().splitlines() if not row.startswith("Nsb "))
    with pytest.raises(BenchError, match="Nsb"):
        cmp_mismatch.with_shifts(text)


def test_coarse_ramp_up_only(tmp_path):
    wave = tmp_path / "seed1_coarse.txt"
    segment = comparator_waves(wave, 0.5402, 0.3051, down=False)
    found = cmp_mismatch.trips(wave, segment, VDD)
    assert found["cmp_hi"][0] == pytest.approx(0.5402, abs=0.0015)
    assert found["cmp_lo"][0] == pytest.approx(0.3051, abs=0.0015)


def test_hysteresis_known_answer(tmp_path):
    wave = tmp_path / "seed1_fine.txt"
    segment = comparator_waves(wave, 0.5402, 0.3051, *cmp_mismatch.FINE, hysteresis=0.004)
    found, spreads = cmp_mismatch.trips(wave, segment, VDD, with_hysteresis=True)
    # the mean of the two changes stays on the threshold, their spread is the hysteresis
    assert found["cmp_hi"][0] == pytest.approx(0.5402, abs=0.0004)
    assert spreads["cmp_hi"] == pytest.approx(0.004, abs=0.0008)
    assert spreads["cmp_lo"] < 0.0008
