"""Tests of the jitter estimate's arithmetic (benches/noise.py)."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dllmeas  # noqa: E402
import noise  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
F_IN = noise.FREQ


# White and flicker parts of one node

def test_white_jitter_matches_a_sampled_noise_current():
    # a flat h of 4e3 s/C over 30 ps under white current noise of 8e-24 A^2/Hz (one-sided):
    # sigma^2 = S/2 * h^2 * W, checked against noise drawn sample by sample
    density, height, width = 8e-24, 4e3, 30e-12
    taus = np.linspace(-1, 1, 5)
    first, second = noise.isf_integrals(taus, [height] * 5, width / 2.5)
    assert second == pytest.approx(height ** 2 * width)
    assert first == pytest.approx(height * width)
    node = noise.NodeClass("flat", "n", "g", "c", "x", "n", {}, {"tapbuf": 1})
    white, _ = noise.white_and_flicker([node], {"flat": (first, second)}, {"flat": (density, 0.0, 0.0)})
    expected = density / 2 * height ** 2 * width
    assert white["tapbuf"] == pytest.approx(expected)

    rng = np.random.default_rng(7)
    step = 0.1e-12
    samples = rng.normal(0, np.sqrt(density / 2 / step), size=(20000, int(round(width / step))))
    shifts = height * samples.sum(axis=1) * step
    assert np.var(shifts) == pytest.approx(expected, rel=0.05)


def test_node_counts_scale_the_variance():
    node = noise.NodeClass("stage", "n", "g", "c", "x", "n", {}, {"line": 16, "rx": 1})
    white, flicker = noise.white_and_flicker([node], {"stage": (2.0, 3.0)}, {"stage": (1.0, 5.0, 0.0)})
    assert white["line"] == pytest.approx(16 * 0.5 * 3.0)
    assert white["rx"] == pytest.approx(0.5 * 3.0)
    assert flicker["line"] == pytest.approx(16 * 4.0 * 5.0)
    assert white["tapbuf"] == 0.0


def test_white_sequence_integrates_to_its_variance():
    frequency = np.linspace(1.0, F_IN / 2, 20001)
    white = {source: 0.0 for source in noise.SOURCES}
    flicker = dict(white)
    white["tapbuf"] = (0.3e-12) ** 2
    spectra = noise.tap16_spectra(frequency, white, flicker, np.zeros_like(frequency), 0.05, 2)
    assert noise.integrate(frequency, spectra["tapbuf"]) == pytest.approx(white["tapbuf"], rel=1e-3)


def test_flicker_integral_over_the_band():
    frequency = np.logspace(6, np.log10(600e6), 4000)
    white = {source: 0.0 for source in noise.SOURCES}
    flicker = dict(white)
    flicker["tapbuf"] = 2e-30
    spectra = noise.tap16_spectra(frequency, white, flicker, np.zeros_like(frequency), 0.05, 2)
    assert noise.integrate(frequency, spectra["tapbuf"]) == pytest.approx(2e-30 * np.log(600), rel=1e-3)


def test_fit_finds_white_and_flicker():
    frequency = np.logspace(3, 11, 81)
    spectrum = 2e-23 + 3e-17 / frequency
    white, flicker, misfit = noise.fit_white_flicker(frequency, spectrum)
    assert white == pytest.approx(2e-23, rel=1e-6)
    assert flicker == pytest.approx(3e-17, rel=1e-6)
    assert misfit < 1e-6


def test_fit_of_white_noise_alone_has_no_flicker():
    frequency = np.logspace(3, 11, 81)
    white, flicker, _ = noise.fit_white_flicker(frequency, np.full(frequency.size, 5e-24))
    assert white == pytest.approx(5e-24, rel=1e-6)
    assert flicker == pytest.approx(0.0, abs=1e-30)


# Loop shaping

def simulate(gain, latency, cycles=200000, seed=3):
    """The model's loop, cycle by cycle, with unit white noise from one source at a time: a line
    edge, the receiver, the detector alone, or a drift per cycle of the control path."""
    rng = np.random.default_rng(seed)
    noise_in = rng.normal(0, 1, cycles + 1)
    out = {}
    for name in ("line", "rx", "detector", "control"):
        delay = np.zeros(cycles + 1)
        errors = np.zeros(cycles)
        for n in range(cycles):
            x = {"line": noise_in[n], "rx": noise_in[n] - noise_in[n + 1], "detector": noise_in[n]}.get(name, 0.0)
            errors[n] = delay[n] + x
            drift = noise_in[n] if name == "control" else 0.0
            delay[n + 1] = delay[n] - (gain * errors[n - latency] if n >= latency else 0.0) + drift
        own = noise_in[:cycles] if name in ("line", "rx") else 0.0
        out[name] = np.var((delay[:cycles] + own)[1000:])
    return out


@pytest.mark.parametrize("latency", [1, 2])
def test_shaping_matches_the_loop_cycle_by_cycle(latency):
    gain = 0.2
    frequency = np.linspace(F_IN * 1e-5, F_IN / 2, 400001)
    shaping = noise.transfers(frequency, gain, latency)
    measured = simulate(gain, latency)
    z = np.exp(2j * np.pi * frequency / F_IN)
    for name in ("line", "rx", "detector", "control"):
        # the control path's drift is a random walk before the loop, W / (z - 1)
        own = 2 / F_IN / (np.abs(z - 1) ** 2 if name == "control" else 1.0)
        predicted = noise.integrate(frequency, own * np.abs(shaping[name]) ** 2)
        assert measured[name] == pytest.approx(predicted, rel=0.03)


def test_shaping_ends():
    shaping = noise.transfers(np.array([1e3, F_IN / 2]), 0.05, 2)
    assert abs(shaping["line"][0]) < 1e-3
    assert abs(shaping["line"][1]) == pytest.approx(1, rel=0.1)
    assert abs(shaping["detector"][0]) == pytest.approx(1, rel=1e-3)
    assert abs(shaping["rx"][0]) == pytest.approx(1, rel=1e-3)


def test_swapped_loop_gain_fails():
    noise.check_stable(0.05, 2)
    with pytest.raises(noise.NoiseError):
        noise.check_stable(-0.05, 2)
    with pytest.raises(noise.NoiseError):
        noise.check_stable(1.5, 2)


def test_bandwidth_of_a_loop_without_latency():
    # a first-order sampled loop: g f_in / 2 pi for a small g
    assert noise.bandwidth(0.02, 0) == pytest.approx(0.02 * F_IN / (2 * np.pi), rel=0.03)
    assert noise.bandwidth(0.02, 2) > noise.bandwidth(0.02, 0)


# Lock point from the line table

def tables(slope=-1.0e-9):
    line_v = np.linspace(0.30, 0.54, 5)
    bands = np.arange(512)
    line_d = np.array([[[600e-12 + 0.5e-12 * b + slope * (v - 0.42) for b in bands] for v in line_v]] * 2)
    return {"line_t": np.array([-40.0, 125.0]), "line_v": line_v, "line_d": line_d,
            "pump_t": np.array([-40.0, 125.0]), "pump_v": np.linspace(0.30, 0.54, 8),
            "pump_up": np.full((2, 8), 60e-9), "pump_down": np.full((2, 8), 40e-9)}


def test_lock_point_reads_the_table():
    point = noise.lock_point({"tap_offset": 0.0}, tables(), 125.0)
    assert point["band"] == 133
    assert noise.PERIOD == pytest.approx(600e-12 + 0.5e-12 * 133 - 1e-9 * (point["vctrl"] - 0.42), rel=1e-9)
    assert point["kd"] == pytest.approx(1e-9)
    assert point["icp"] == pytest.approx(50e-9)


def test_lock_point_fails_on_a_rising_table():
    with pytest.raises(noise.NoiseError):
        noise.lock_point({"tap_offset": 0.0}, tables(slope=+1.0e-9), 125.0)


# Kick extraction

ORDER = ["rxo", "ck0", "xline.ck4", "xline.ck12", "ck16", "tap16"]
POLARITY = {node: edge for node, edge, _ in noise.WAVE}


def synthetic(waves, truth, charges, drift=0.0, jitter=0.0, seed=5):
    """Edges of every read-out node, each wave's edge moved by the kicks upstream of it."""
    rng = np.random.default_rng(seed)
    base = {"rxo": 90e-12, "ck0": 130e-12, "xline.ck4": 300e-12, "xline.ck12": 640e-12,
            "ck16": 795e-12, "tap16": 826e-12, "xpd.an": 146e-12, "xpd.bn": 811e-12}
    timing = {"edges": base, "level": {node: 0.35 for node in base}, "cycle": 0}
    group_after = {"rx": "rxo", "stage": "xline.ck4", "tapbuf": "ck16"}
    stop = (max(waves) + 2) * noise.PERIOD
    t = np.arange(0, stop, 0.5e-12)
    v = {}
    for node in base:
        wave = np.zeros_like(t)
        for index in waves:
            shift = drift * index + jitter * rng.normal()
            for group, (node_class, tau, sign) in waves[index].items():
                moved = sign * truth[(node_class.name, tau)] * charges[node_class.name]
                if group in group_after and node in ORDER and ORDER.index(node) > ORDER.index(group_after[group]):
                    shift += moved
                if group == "detector_a" and node == "xpd.an" or group == "detector_b" and node == "xpd.bn":
                    shift += moved
            if node == "xpd.an":
                shift += sum(s * truth[(c.name, tau)] * charges[c.name] for g, (c, tau, s) in waves[index].items()
                             if g == "rx")
            if node == "xpd.bn":
                shift += sum(s * truth[(c.name, tau)] * charges[c.name] for g, (c, tau, s) in waves[index].items()
                             if g in ("rx", "stage"))
            at = base[node] + index * noise.PERIOD + shift
            pulse = np.clip((t - at) / 10e-12 + 0.5, 0, 1) - np.clip((t - at - noise.PERIOD / 2) / 10e-12 + 0.5, 0, 1)
            wave += pulse
        v[f"v({node})"] = 0.7 * (wave if POLARITY[node] == "rise" else 1 - wave)
    return t, v, timing


TAUS = (-1.0, 0.0, 1.0)


def plan():
    waves = noise.schedule(noise.kick_plan(taus=TAUS), settle=2)
    charges = {node_class.name: 1e-16 for node_class in noise.CLASSES}
    truth = {}
    for k, node_class in enumerate(noise.CLASSES):
        for j, tau in enumerate((-1.0, 0.0, 1.0)):
            truth[(node_class.name, tau)] = (1 + k) * 1e3 * (1 + j) * (-1) ** k
    return waves, charges, truth


def extract(t, v, timing, waves, charges, taus=TAUS):
    """Sensitivities and scatter of a single kick deck that holds every tau."""
    return noise.merge_kick_decks([noise.read_kick_deck(t, v, timing, waves)], charges, taus)


def test_kick_extraction_recovers_known_shifts():
    waves, charges, truth = plan()
    t, v, timing = synthetic(waves, truth, charges, drift=0.02e-12)
    sensitivity, scatter = extract(t, v, timing, waves, charges)
    for (name, tau), value in truth.items():
        if name != "detector_b":
            assert sensitivity[name][tau] == pytest.approx(value, rel=0.02, abs=20.0)
    assert sensitivity["detector_b"] == sensitivity["detector_a"]
    assert max(scatter.values()) < 0.002e-12


def test_receiver_kicks_wait_for_the_detector():
    waves = noise.schedule(noise.kick_plan())
    detector = [wave for wave, kicks in waves.items() if "detector_a" in kicks]
    receiver = [wave for wave, kicks in waves.items() if "rx" in kicks]
    assert detector and receiver
    assert max(detector) < min(receiver)
    # every wave off the reference grid carries a kick, and the last one is a reference after the kicks
    last = max(waves)
    assert all(kicks for wave, kicks in waves.items() if (wave - noise.SETTLE_CYCLES) % noise.REFERENCE_EVERY
               and wave != last)
    assert not waves[last]


def test_kick_extraction_fails_when_shifts_sink_in_the_scatter():
    waves, charges, truth = plan()
    truth = {key: value * 1e-3 for key, value in truth.items()}
    t, v, timing = synthetic(waves, truth, charges, jitter=0.02e-12)
    with pytest.raises(noise.NoiseError, match="scatter"):
        extract(t, v, timing, waves, charges)


@pytest.mark.parametrize("reverse", [False, True])
def test_largest_shift_is_found_in_either_order(reverse):
    # one class has a single large kick among small ones, first or last in tau
    waves, charges, truth = plan()
    taus = (-1.0, 0.0, 1.0)
    for node_class in noise.CLASSES:
        for tau in taus:
            truth[(node_class.name, tau)] = 30.0
        truth[(node_class.name, taus[-1] if reverse else taus[0])] = 3000.0
    t, v, timing = synthetic(waves, truth, charges, jitter=0.002e-12)
    sensitivity, _ = extract(t, v, timing, waves, charges)
    big = taus[-1] if reverse else taus[0]
    assert sensitivity["stage_mid"][big] == pytest.approx(3000.0, rel=0.05)


# Kick decks, one per tau

KICKED = [node_class for node_class in noise.CLASSES if not node_class.kicked_as]


def deck(taus, truth, charges, **options):
    """A synthetic kick deck that holds the kicks at `taus`, read as the estimate reads it."""
    waves = noise.schedule(noise.kick_plan(taus=taus), settle=2)
    t, v, timing = synthetic(waves, truth, charges, **options)
    return noise.read_kick_deck(t, v, timing, waves)


def reading(taus, seconds, shift=0.5e-12):
    """A deck's reading without its wave: every kick moves its edge by `shift` in its own sign, and
    every group has the same second differences."""
    shifts = {(node_class.name, tau, sign): sign * shift for node_class in KICKED for tau in taus for sign in (1, -1)}
    return shifts, {group: np.array(seconds) for group in noise.READOUT}


def test_merging_two_decks_recovers_the_shifts_of_both():
    # The decks drift in opposite directions, and each is read against its own unkicked waves. The
    # last unkicked wave of each deck is 2 or 3 waves after the one before it, off the grid of 4.
    _, charges, truth = plan()
    decks = [deck(TAUS[:2], truth, charges, drift=0.02e-12), deck(TAUS[2:], truth, charges, drift=-0.03e-12)]
    assert {tau for _, tau, _ in decks[0][0]} == set(TAUS[:2])
    assert {tau for _, tau, _ in decks[1][0]} == set(TAUS[2:])
    sensitivity, scatter = noise.merge_kick_decks(decks, charges, TAUS)
    for (name, tau), value in truth.items():
        if name != "detector_b":
            assert sensitivity[name][tau] == pytest.approx(value, rel=0.02, abs=20.0)
    assert sensitivity["detector_b"] == sensitivity["detector_a"]
    assert max(scatter.values()) < 0.002e-12


def test_pooled_scatter_is_the_rms_of_every_deck_second_differences():
    # 2 values of 0.01 ps, 6 of 0.03 ps and 2 of 0.02 ps: sqrt((2 + 54 + 8) / 10 / 1.5) * 0.01 ps.
    # The mean of the decks' own scatters would give 0.0163 ps, their RMS 0.0176 ps and the
    # largest 0.0245 ps.
    charges = {node_class.name: 1e-16 for node_class in noise.CLASSES}
    decks = [reading([-1.0], [0.01e-12, -0.01e-12]), reading([0.0], [0.03e-12, -0.03e-12] * 3),
             reading([1.0], [0.02e-12, 0.02e-12])]
    _, scatter = noise.merge_kick_decks(decks, charges, TAUS)
    for group in noise.READOUT:
        assert scatter[group] == pytest.approx(0.020656e-12, rel=1e-4)


@pytest.mark.parametrize("largest, passes", [(0.11e-12, True), (0.095e-12, False)])
def test_margin_check_uses_the_pooled_scatter(largest, passes):
    # 5 times the pooled 0.0207 ps is 0.103 ps, between the two largest shifts
    charges = {node_class.name: 1e-16 for node_class in noise.CLASSES}
    decks = [reading([-1.0], [0.01e-12, -0.01e-12]), reading([0.0], [0.03e-12, -0.03e-12] * 3),
             reading([1.0], [0.02e-12, 0.02e-12])]
    for shifts, _ in decks:
        for name, tau, sign in shifts:
            if name == "stage_mid":
                shifts[(name, tau, sign)] = sign * (largest if tau == 0.0 else 0.01e-12)
    if passes:
        sensitivity, _ = noise.merge_kick_decks(decks, charges, TAUS)
        assert sensitivity["stage_mid"][0.0] == pytest.approx(largest / 1e-16)
    else:
        with pytest.raises(noise.NoiseError, match="stage_mid"):
            noise.merge_kick_decks(decks, charges, TAUS)


def test_deck_with_three_unkicked_waves_fails():
    _, charges, truth = plan()
    waves = noise.schedule(noise.kick_plan(taus=(0.0,)), settle=2, every=5)
    assert sum(1 for kicks in waves.values() if not kicks) == 3
    t, v, timing = synthetic(waves, truth, charges)
    with pytest.raises(noise.NoiseError, match="unkicked"):
        noise.read_kick_deck(t, v, timing, waves)


def test_lost_doubled_or_unplanned_deck_fails():
    _, charges, truth = plan()
    decks = [deck((tau,), truth, charges) for tau in TAUS]
    noise.merge_kick_decks(decks, charges, TAUS)
    with pytest.raises(noise.NoiseError, match="tau 0"):
        noise.merge_kick_decks([decks[0], decks[2]], charges, TAUS)
    with pytest.raises(noise.NoiseError, match="two decks"):
        noise.merge_kick_decks(decks + [decks[1]], charges, TAUS)
    with pytest.raises(noise.NoiseError, match="no kick decks"):
        noise.merge_kick_decks([], charges, TAUS)
    with pytest.raises(noise.NoiseError, match="outside the planned taus"):
        noise.merge_kick_decks(decks, charges, TAUS[:2])


@pytest.mark.parametrize("reverse", [False, True])
def test_margin_check_finds_the_largest_shift_in_any_deck(reverse):
    # the deck of tau -1 holds the only kicks above the floor, first or last in the merge
    _, charges, _ = plan()
    truth = {(node_class.name, tau): 3000.0 if tau == TAUS[0] else 30.0
             for node_class in noise.CLASSES for tau in TAUS}
    decks = [deck((tau,), truth, charges, jitter=0.002e-12, seed=seed) for seed, tau in enumerate(TAUS)]
    if reverse:
        decks.reverse()
    sensitivity, scatter = noise.merge_kick_decks(decks, charges, TAUS)
    for node_class in KICKED:
        floor = noise.SHIFT_MARGIN * scatter[node_class.group]
        assert sensitivity[node_class.name][TAUS[0]] == pytest.approx(3000.0, rel=0.05)
        assert all(abs(sensitivity[node_class.name][tau]) * charges[node_class.name] < floor for tau in TAUS[1:])


def test_missing_probe_in_the_kick_run_fails():
    waves, charges, truth = plan()
    t, v, timing = synthetic(waves, truth, charges)
    del v["v(tap16)"]
    with pytest.raises(noise.NoiseError, match="tap16"):
        extract(t, v, timing, waves, charges)


def test_garbled_kick_log_fails(tmp_path):
    path = tmp_path / "noise_kicks_t0.txt"
    path.write_text(" time v(tap16)\n 0.0 0.1\n 1e-12 garbled\n")
    with pytest.raises(dllmeas.MeasurementError):
        dllmeas.read_wrdata(path)


def test_every_kick_needs_both_signs():
    waves, charges, truth = plan()
    t, v, timing = synthetic(waves, truth, charges)
    first = next(index for index, kicks in waves.items() if kicks)
    waves[first] = {group: (node_class, tau, -sign) for group, (node_class, tau, sign) in waves[first].items()}
    with pytest.raises(noise.NoiseError, match="both signs"):
        extract(t, v, timing, waves, charges)


# .noise tables

def test_noise_table_reads_density_squared():
    frequency, spectrum = noise.read_spectrum(CASES / "noise_resistor.txt")
    # 1 kOhm at 27 C: 4kT/R
    assert spectrum[0] == pytest.approx(4 * 1.380649e-23 * 300.15 / 1e3, rel=1e-3)
    assert frequency[0] == pytest.approx(1e3)


def test_missing_noise_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        noise.read_spectrum(tmp_path / "noise_absent.txt")


def test_garbled_noise_table_fails(tmp_path):
    path = tmp_path / "noise_garbled.txt"
    path.write_text((CASES / "noise_resistor.txt").read_text().replace("4.0713715295e-12", "4.07e-12x", 1))
    with pytest.raises(dllmeas.MeasurementError):
        noise.read_spectrum(path)


def test_noise_table_without_the_spectrum_fails(tmp_path):
    path = tmp_path / "noise_other.txt"
    path.write_text((CASES / "noise_resistor.txt").read_text().replace("onoise_spectrum", "inoise_spectrum"))
    with pytest.raises(noise.NoiseError, match="onoise_spectrum"):
        noise.read_spectrum(path)


def test_split_keeps_every_kick_pair_in_one_deck():
    waves = noise.schedule(noise.kick_plan())
    decks = noise.split_waves(waves, 2)
    assert len(decks) == 2
    seen = {}
    for index, deck in enumerate(decks):
        assert min(deck) == noise.SETTLE_CYCLES
        assert not deck[min(deck)] and not deck[max(deck)]
        for kicks in deck.values():
            for node_class, tau, sign in kicks.values():
                key = (node_class.name, tau)
                assert (key, sign) not in seen
                seen[(key, sign)] = index
    assert len(seen) == sum(len(kicks) for kicks in waves.values())
    for (key, sign), index in seen.items():
        assert seen[(key, -sign)] == index


def test_split_cuts_near_the_middle():
    waves = noise.schedule(noise.kick_plan())
    first, second = noise.split_waves(waves, 2)
    assert abs(len(first) - len(second)) <= 6
    assert len(first) + len(second) == len(waves) + 1


def test_one_part_is_the_schedule_itself():
    waves = noise.schedule(noise.kick_plan())
    (deck,) = noise.split_waves(waves, 1)
    assert deck == waves


def test_split_into_too_many_decks_fails():
    waves = noise.schedule(noise.kick_plan())
    with pytest.raises(noise.NoiseError):
        noise.split_waves(waves, 8)


# Control path from the simulated spectra

def noise_sweep(start=noise.NOISE_START, stop=noise.NOISE_STOP):
    decades = np.log10(stop / start)
    return start * 10 ** (np.arange(int(round(decades * noise.NOISE_PER_DECADE)) + 1) / noise.NOISE_PER_DECADE)


def pole_spectrum(frequency, low=4e-16, high=4e-18, pole=300e6):
    """White above and below a pole: high + (low - high) / (1 + (f/pole)^2)."""
    return high + (low - high) / (1 + (frequency / pole) ** 2)


def pole_integral(f1, f2, low=4e-16, high=4e-18, pole=300e6):
    return high * (f2 - f1) + (low - high) * pole * (np.arctan(f2 / pole) - np.arctan(f1 / pole))


def test_interpolated_pole_spectrum_integrates_to_the_analytic_answer():
    sweep = noise_sweep()
    table = (sweep, pole_spectrum(sweep))
    band = np.logspace(np.log10(noise.BAND_LOW), np.log10(noise.BAND_HIGH), noise.FREQUENCY_POINTS)
    kd = 0.75e-9
    expected = kd ** 2 * pole_integral(noise.BAND_LOW, noise.BAND_HIGH)
    assert noise.integrate(band, noise.bias_spectrum(band, kd, table)) == pytest.approx(expected, rel=0.02)

    # the white plus K/f fit of the same table is out by more than a factor of two in the band
    white, flicker, misfit = noise.fit_white_flicker(*table)
    fitted = kd ** 2 * noise.integrate(band, white + flicker / band)
    assert fitted < expected / 2
    assert misfit > 0.9
    assert noise.fit_misfit_in_band(table) > 20


def test_fit_misfit_in_band_counts_misses_above_and_below():
    sweep = noise_sweep()
    smooth = 2e-23 + 3e-17 / sweep
    assert noise.fit_misfit_in_band((sweep, smooth)) == pytest.approx(1.0, abs=1e-6)
    # a fit that undershoots a bump and one that overshoots a notch, both of 20 times
    band = (sweep > 50e6) & (sweep < 100e6)
    bump, notch = smooth.copy(), smooth.copy()
    bump[band] *= 20
    notch[band] /= 20
    assert noise.fit_misfit_in_band((sweep, bump)) > 15
    assert noise.fit_misfit_in_band((sweep, notch)) > 15


def test_spectrum_interpolates_in_log_log():
    table = (np.array([1e6, 1e8]), np.array([1e-20, 1e-24]))
    # 1/f^2 between the points: a tenth of the frequency span in log is a fifth of the density's
    assert noise.spectrum_at(1e7, table) == pytest.approx(1e-22, rel=1e-9)
    assert noise.spectrum_at(np.array([1e6, 1e8]), table) == pytest.approx([1e-20, 1e-24], rel=1e-9)


@pytest.mark.parametrize("frequency", [0.9e6, 1.1e8])
def test_spectrum_outside_the_sweep_fails(frequency):
    table = (np.array([1e6, 1e7, 1e8]), np.array([1e-20, 1e-22, 1e-24]))
    with pytest.raises(noise.NoiseError, match="not inside the noise sweep"):
        noise.spectrum_at(np.array([2e6, frequency]), table)


@pytest.mark.parametrize("bad", [0.0, -1e-22, np.nan])
def test_spectrum_with_a_bad_density_fails(bad):
    table = (np.array([1e6, 1e7, 1e8]), np.array([1e-20, bad, 1e-24]))
    with pytest.raises(noise.NoiseError, match="positive"):
        noise.spectrum_at(np.array([2e6]), table)


def test_noise_sweep_that_stops_short_of_the_band_fails():
    # the resistor's sweep ends at 100 MHz
    table = noise.read_spectrum(CASES / "noise_resistor.txt")
    band = np.logspace(np.log10(noise.BAND_LOW), np.log10(noise.BAND_HIGH), 50)
    with pytest.raises(noise.NoiseError, match="not inside the noise sweep"):
        noise.bias_spectrum(band, 1e-9, table)


def test_truncated_noise_table_fails(tmp_path):
    path = tmp_path / "noise_control_bias.txt"
    path.write_text("\n".join((CASES / "noise_resistor.txt").read_text().splitlines()[:6]) + "\n")
    with pytest.raises(noise.NoiseError, match="rising frequency sweep"):
        noise.read_spectrum(path)


@pytest.mark.parametrize("reverse", [False, True])
def test_common_sweep_is_the_narrowest(reverse):
    wide = (np.array([1e2, 1e12]), np.ones(2))
    short_top = (np.array([1e2, 1e9]), np.ones(2))
    late_start = (np.array([1e4, 1e12]), np.ones(2))
    tables = [wide, short_top, late_start]
    if reverse:
        tables.reverse()
    assert noise.common_sweep(tables) == (1e4, 1e9)


def test_pump_spectrum_integrates_white_current_on_cf():
    sweep = noise_sweep()
    up = (sweep, np.full(sweep.size, 6e-26))
    down = (sweep, np.full(sweep.size, 2e-26))
    kd, cf = 0.75e-9, 0.96e-12
    frequency = np.array([1e6, 1e7, 1e8])
    expected = kd ** 2 * 4e-26 / (2 * np.pi * frequency * cf) ** 2
    assert noise.pump_spectrum(frequency, kd, cf, up, down) == pytest.approx(expected, rel=1e-9)


def test_control_spectrum_is_the_pump_and_the_bias_together():
    sweep = noise_sweep()
    up, down = (sweep, np.full(sweep.size, 6e-26)), (sweep, np.full(sweep.size, 2e-26))
    bias = (sweep, pole_spectrum(sweep))
    frequency = np.array([1e6, 1e8])
    kd, cf = 0.75e-9, 0.96e-12
    both = noise.control_spectrum(frequency, kd, cf, up, down, bias)
    assert both == pytest.approx(noise.pump_spectrum(frequency, kd, cf, up, down)
                                 + kd ** 2 * pole_spectrum(frequency), rel=1e-3)
    # the pump falls as 1/f^2 on Cf, so at 1 MHz it dominates and at 100 MHz the bias does
    assert noise.pump_spectrum(frequency, kd, cf, up, down)[0] > both[0] / 2
    assert noise.pump_spectrum(frequency, kd, cf, up, down)[1] < both[1] / 100


# sigma_e with the shared bias noise

def nyquist_grid():
    return np.logspace(np.log10(noise.NYQUIST_LOW), np.log10(F_IN / 2), noise.NYQUIST_POINTS)


def test_sigma_e_without_bias_noise_is_the_white_part():
    frequency = nyquist_grid()
    white, step = (0.6e-12) ** 2, 0.036e-12
    sigma, gain, bias = noise.detector_noise(white, frequency, np.zeros_like(frequency), step, 1)
    assert sigma == pytest.approx(0.6e-12, rel=1e-9)
    assert gain == pytest.approx(step * np.sqrt(2 / np.pi) / 0.6e-12, rel=1e-9)
    assert bias == 0.0


def test_sigma_e_matches_the_closed_loop_of_white_bias_noise():
    # L = 0 and white bias noise of variance b per cycle: E(z) passes b * 2 / (2 - g) to the
    # detector, and g = step sqrt(2/pi) / sigma_e closes the loop on sigma_e itself
    frequency = nyquist_grid()
    white, step, per_cycle = (0.5e-12) ** 2, 0.1e-12, (0.4e-12) ** 2
    density = np.full(frequency.size, 2 * per_cycle / F_IN)
    sigma, gain, bias = noise.detector_noise(white, frequency, density, step, 0)

    low, high = np.sqrt(white), 2e-12
    for _ in range(100):
        middle = (low + high) / 2
        g = step * np.sqrt(2 / np.pi) / middle
        if middle ** 2 - white - per_cycle * 2 / (2 - g) > 0:
            high = middle
        else:
            low = middle
    assert sigma == pytest.approx(middle, rel=2e-3)
    assert gain == pytest.approx(step * np.sqrt(2 / np.pi) / middle, rel=2e-3)
    assert bias == pytest.approx(sigma ** 2 - white, rel=1e-6)
    # about 0.65 ps, against 0.5 ps without the bias noise
    assert 0.6e-12 < sigma < 0.7e-12


def test_sigma_e_grid_must_reach_half_the_input_frequency():
    frequency = np.logspace(4, np.log10(F_IN / 4), 100)
    with pytest.raises(noise.NoiseError, match="f_in/2"):
        noise.detector_noise(1e-24, frequency, np.zeros_like(frequency), 1e-13, 1)


def test_sigma_e_with_a_swapped_pump_step_fails():
    frequency = nyquist_grid()
    with pytest.raises(noise.NoiseError):
        noise.detector_noise(1e-24, frequency, np.zeros_like(frequency), -1e-13, 1)


# Ends of h

def kicked_sensitivity(ends, taus=(-1.2, -0.6, 0.0, 0.6, 1.2)):
    """h of every kicked class with a peak of 1e4 s/C at tau 0 and the given (first, last) shares."""
    sensitivity = {}
    for node_class in noise.CLASSES:
        first, last = ends.get(node_class.name, (0.02, 0.03))
        values = {tau: 0.5e4 for tau in taus}
        values[0.0] = 1e4
        values[taus[0]], values[taus[-1]] = first * 1e4, -last * 1e4
        sensitivity[node_class.name] = values
    return sensitivity


CHARGES = {node_class.name: 1e-16 for node_class in noise.CLASSES}
QUIET = {group: 0.01e-15 for group in noise.READOUT}


def test_kick_tails_give_both_ends_as_shares_of_the_peak():
    tails = noise.kick_tails(kicked_sensitivity({"stage_mid": (0.04, 0.08)}), CHARGES, QUIET)
    assert tails["stage_mid"] == pytest.approx((0.04, 0.08))
    assert tails["rx_out"] == pytest.approx((0.02, 0.03))
    assert "detector_b" not in tails


@pytest.mark.parametrize("name", ["rx_pair_a", "detector_a"])
@pytest.mark.parametrize("end", [0, 1])
def test_kick_tail_above_the_limit_fails(name, end):
    # the first and the last kicked class, at either end of tau
    ends = [0.02, 0.03]
    ends[end] = 0.4
    with pytest.raises(noise.NoiseError, match=f"{name}.*{'first' if end == 0 else 'last'} tau"):
        noise.kick_tails(kicked_sensitivity({name: tuple(ends)}), CHARGES, QUIET)


def test_kick_tail_within_the_scatter_passes():
    # 0.4 of a 1 fs shift is 0.4 fs, under twice a scatter of 0.3 fs
    sensitivity = kicked_sensitivity({"stage_out": (0.02, 0.4)})
    noisy = dict(QUIET, stage=0.3e-15)
    charges = dict(CHARGES, stage_out=1e-19)
    tails = noise.kick_tails(sensitivity, charges, noisy)
    assert tails["stage_out"][1] == pytest.approx(0.4)
    with pytest.raises(noise.NoiseError, match="stage_out"):
        noise.kick_tails(sensitivity, charges, QUIET)


@pytest.mark.parametrize("reverse", [False, True])
def test_largest_tails_in_either_order(reverse):
    tails = {"a": (0.03, 0.09), "b": (0.07, 0.01), "c": (0.05, 0.05)}
    if reverse:
        tails = dict(reversed(list(tails.items())))
    assert noise.largest_tails(tails) == (0.07, 0.09)


def test_largest_tails_of_nothing_fails():
    with pytest.raises(noise.NoiseError):
        noise.largest_tails({})


def test_kick_charge_takes_each_class_share():
    assert noise.kick_charge(2e-15, 0.7) == pytest.approx(0.05 * 2e-15 * 0.7)
    shares = {node_class.name: node_class.fraction for node_class in noise.CLASSES}
    assert shares["rx_out"] == pytest.approx(2 * shares["stage_mid"])
    assert noise.kick_charge(2e-15, 0.7, shares["rx_pair_a"]) == pytest.approx(0.1 * 2e-15 * 0.7)


def test_transients_save_exactly_the_vectors_they_write(tmp_path):
    lines = noise.transient_lines(tmp_path / "noise_kicks_0.sp", 2e-8, ["ck0", "xline.ck4", "ck0"])
    assert lines[0] == ".save v(ck0) v(xline.ck4)"
    assert lines[1].startswith(".tran")
    assert "wrdata noise_kicks_0.txt v(ck0) v(xline.ck4) v(ck0)" in lines
