import math

import numpy as np
import pytest

from pudix import jitter, noise_check
from pudix.measure import MeasurementError
from pudix.noise_check import NoiseCheckError

PERIOD = 250e-12
SEGMENT = 0.5e-6


def close(expected, rel):
    return pytest.approx(expected, rel=rel, abs=0.0)


def edge_train(count, period=PERIOD, jitter_s=0.0, amplitude_s=0.0, tone_hz=0.0, seed=5):
    """Edges with white period jitter of jitter_s rms and a sinusoidal time error of amplitude_s at tone_hz."""
    generator = np.random.default_rng(seed)
    ideal = period * np.arange(count)
    wander = np.cumsum(generator.normal(0.0, jitter_s, count)) if jitter_s else 0.0
    return 1e-9 + ideal + wander + amplitude_s * np.sin(2 * math.pi * tone_hz * ideal + 0.3)


def white_level(jitter_s, offset, period=PERIOD):
    # Period errors of variance jitter_s^2 have the density 2 T jitter_s^2, and the phase is 2 pi / T times
    # their running sum
    return (2 * math.pi / period) ** 2 * 2 * period * jitter_s ** 2 / (2 * math.sin(math.pi * offset * period)) ** 2


# Phase noise from edges

def test_white_period_jitter_reads_back():
    records = [edge_train(100_000, jitter_s=20e-15, seed=seed) for seed in (1, 2)]
    spectrum = noise_check.phase_spectrum(records, SEGMENT)
    assert spectrum.carrier == close(1 / PERIOD, rel=1e-6)
    for offset in (10e6, 30e6):
        level, error = spectrum.level(offset)
        assert level == close(white_level(20e-15, offset), rel=0.06)
        assert 0 < error < 0.05 * level


def test_white_period_jitter_reads_back_at_the_lowest_bins():
    # The first bin reads white noise 16% low, because its lobe reaches the mean that each segment loses
    records = [edge_train(100_000, jitter_s=20e-15, seed=seed) for seed in range(1, 13)]
    spectrum = noise_check.phase_spectrum(records, SEGMENT)
    assert spectrum.offsets[0] == close(2 / SEGMENT, rel=1e-3)
    level, _ = spectrum.level(4e6, 1.5)
    assert level == close(white_level(20e-15, 4e6), rel=0.06)


def test_doubled_jitter_reads_four_times_the_density():
    quiet = noise_check.phase_spectrum([edge_train(100_000, jitter_s=20e-15)], SEGMENT).level(20e6)[0]
    loud = noise_check.phase_spectrum([edge_train(100_000, jitter_s=40e-15)], SEGMENT).level(20e6)[0]
    assert loud / quiet == close(4.0, rel=0.12)


def test_sinusoidal_phase_modulation_reads_back_its_power():
    # Undoing the difference tilts the window's lobe by (f / tone)^2, so the segment is long against the tone
    amplitude, tone = 0.5e-12, 12e6
    spectrum = noise_check.phase_spectrum([edge_train(60_000, amplitude_s=amplitude, tone_hz=tone)], 2e-6)
    width = spectrum.offsets[1] - spectrum.offsets[0]
    near = np.abs(spectrum.offsets - tone) < 4 * width
    peak = 2 * math.pi * amplitude / PERIOD
    assert np.sum(spectrum.density[near]) * width == close(peak ** 2 / 2, rel=0.02)
    far = np.abs(spectrum.offsets - tone) > 10 * width
    assert np.max(spectrum.density[far]) < 1e-6 * np.max(spectrum.density)


def test_phase_modulation_sits_at_its_offset():
    spectrum = noise_check.phase_spectrum([edge_train(60_000, amplitude_s=0.5e-12, tone_hz=24e6)], SEGMENT)
    assert spectrum.offsets[np.argmax(spectrum.density)] == close(24e6, rel=0.01)


def test_a_linear_drift_of_the_period_is_no_phase_noise():
    edges = edge_train(60_000, jitter_s=20e-15)
    drift = edges + 1e-3 * (edges - edges[0]) ** 2 / (edges[-1] - edges[0])
    plain = noise_check.phase_spectrum([edges], SEGMENT).level(20e6)[0]
    drifted = noise_check.phase_spectrum([drift], SEGMENT).level(20e6)[0]
    assert drifted == close(plain, rel=0.05)


def test_time_errors_against_the_fitted_line():
    edges = edge_train(1000) + np.where(np.arange(1000) == 500, 1e-12, 0.0)
    errors, period = noise_check.time_errors(edges)
    assert period == close(PERIOD, rel=1e-6)
    assert errors[500] - np.median(errors) == close(1e-12, rel=1e-3)


@pytest.mark.parametrize("records", [
    [],
    [[]],
    [edge_train(100)],
    [edge_train(10_000)[::-1]],
    [np.append(edge_train(10_000), np.nan)],
    [edge_train(10_000), edge_train(10_000, period=1.05 * PERIOD)],
])
def test_missing_or_garbled_edges_raise(records):
    with pytest.raises(MeasurementError):
        noise_check.phase_spectrum(records, SEGMENT)


def test_a_segment_of_a_few_periods_raises():
    with pytest.raises(NoiseCheckError):
        noise_check.phase_spectrum([edge_train(10_000)], 10 * PERIOD)


def test_a_reading_outside_the_spectrum_raises():
    spectrum = noise_check.phase_spectrum([edge_train(10_000, jitter_s=20e-15)], SEGMENT)
    with pytest.raises(NoiseCheckError):
        spectrum.level(1e12)
    with pytest.raises(NoiseCheckError):
        spectrum.level(-1e6)


def test_difference_is_measured_over_estimated():
    assert noise_check.difference_db(2e-12, 1e-12) == close(10 * math.log10(2), rel=1e-9)
    assert noise_check.difference_db(1e-12, 2e-12) == close(-10 * math.log10(2), rel=1e-9)
    with pytest.raises(NoiseCheckError):
        noise_check.difference_db(0.0, 1e-12)
    with pytest.raises(NoiseCheckError):
        noise_check.difference_db(1e-12, float("nan"))


# Seeded sources

def averaged_density(series, step, length):
    parts = series[:series.size // length * length].reshape(-1, length)
    window = np.hanning(length)
    spectra = np.abs(np.fft.rfft((parts - parts.mean(axis=1, keepdims=True)) * window, axis=1)) ** 2
    return np.fft.rfftfreq(length, step), 2 * step * spectra.mean(axis=0) / np.sum(window ** 2)


def test_shaped_noise_follows_white_and_flicker_density():
    frequency = np.logspace(4, 8, 41)
    density = 1e-22 * (1 + 1e6 / frequency)
    series = noise_check.shaped_noise(frequency, density, 1e-9, 400_000, seed=3)
    grid, found = averaged_density(series, 1e-9, 4000)
    for point in (1e6, 10e6, 100e6):
        near = np.abs(grid - point) < 0.15 * point
        assert np.mean(found[near]) == close(1e-22 * (1 + 1e6 / point), rel=0.1)


def test_shaped_noise_is_reproducible_by_seed():
    frequency, density = np.array([1e4, 1e8]), np.array([1e-22, 1e-22])
    first = noise_check.shaped_noise(frequency, density, 1e-9, 1000, seed=1)
    assert np.array_equal(first, noise_check.shaped_noise(frequency, density, 1e-9, 1000, seed=1))
    assert not np.allclose(first, noise_check.shaped_noise(frequency, density, 1e-9, 1000, seed=2))
    assert first.size == 1000


@pytest.mark.parametrize("frequency, density", [
    ([1e4, 1e8], [1e-22]),
    ([1e8, 1e4], [1e-22, 1e-22]),
    ([1e4, 1e8], [1e-22, -1e-22]),
    ([0.0, 1e8], [1e-22, 1e-22]),
    ([1e4, 1e8], [1e-22, float("nan")]),
])
def test_garbled_source_density_raises(frequency, density):
    with pytest.raises(MeasurementError):
        noise_check.shaped_noise(frequency, density, 1e-9, 100, seed=1)


def test_held_white_noise_loses_the_sinc_at_each_harmonic():
    phases = 2 * math.pi * np.arange(32) / 32
    assert noise_check.held_white_factor(np.full(32, 3e12), 4e9) == close(1.0, rel=1e-12)
    assert noise_check.held_white_factor(np.cos(phases), 4e9, 24e-12) == close(np.sinc(0.096) ** 2, rel=1e-9)
    # Equal power at DC and the fundamental
    mixed = 1 + math.sqrt(2) * np.cos(phases)
    assert noise_check.held_white_factor(mixed, 4e9, 48e-12) == close((1 + np.sinc(0.192) ** 2) / 2, rel=1e-9)
    with pytest.raises(NoiseCheckError):
        noise_check.held_white_factor(np.zeros(32), 4e9)


# Estimate for the transient's sources

class FakeRing:
    offsets = jitter.offset_grid()
    carrier = 4e9
    gain = 2e13
    gamma_points = 1e13 * (0.2 + np.cos(2 * math.pi * np.arange(32) / 32))
    feed = {"mirror": np.full(offsets.size, 3e-22), "bias": 1e-22 * (1 + 1e6 / offsets)}
    white = np.vstack([np.linspace(1e-23, 3e-23, 32), np.full(32, 2e-23)])
    flicker = np.zeros((2, 32, offsets.size))

    def feed_phase(self, density):
        return self.gain ** 2 * density / self.offsets ** 2

    def __init__(self):
        self.ring_white, self.ring_flicker = jitter.ring_phase_noise(self.offsets, self.gamma_points, self.white,
                                                                     self.flicker, 6)


def test_sources_are_the_feed_and_the_stationary_white_noise():
    ring = FakeRing()
    found = noise_check.sources(ring)
    offsets = ring.offsets
    assert found.feed == pytest.approx(4e-22 + 1e-16 / offsets, rel=1e-12)
    assert found.node_white == close(2e-23 + 2e-23, rel=1e-12)
    assert found.feed_phase == pytest.approx(4e26 * found.feed / offsets ** 2, rel=1e-12)
    hold = noise_check.held_white_factor(ring.gamma_points, 4e9)
    expected = 6 * np.mean(ring.gamma_points ** 2) * 4e-23 / (2 * math.pi * offsets) ** 2 * hold
    assert found.white_phase == pytest.approx(expected, rel=1e-9)
    assert found.phase == pytest.approx(found.feed_phase + found.white_phase, rel=1e-12)


def test_estimate_is_read_over_the_same_offsets():
    spectrum = noise_check.phase_spectrum([edge_train(20_000, jitter_s=20e-15)], 2e-6)
    offsets = jitter.offset_grid()
    sources = noise_check.Sources(offsets, offsets, 1e-23, 1e-2 / offsets ** 2, 0 * offsets, 0 * offsets,
                                  0 * offsets, 1.0, 4e9)
    for centre in (1e6, 10e6):
        assert noise_check.estimated_level(sources, spectrum, centre) == close(1e-2 / centre ** 2, rel=1e-6)
    flicker = dataclass_with(sources, feed_phase=1e4 / offsets ** 3)
    pick = spectrum.pick(10e6)
    expected = np.mean(1e4 / spectrum.offsets[pick] ** 3 * (spectrum.offsets[pick] / 10e6) ** 2)
    assert noise_check.estimated_level(flicker, spectrum, 10e6) == close(expected, rel=1e-6)


def dataclass_with(item, **changes):
    import dataclasses
    return dataclasses.replace(item, **changes)


def test_feed_source_is_a_whole_pwl():
    text = noise_check.feed_source([0.0, 1e-6, -2e-6], 1e-9)
    assert text.startswith("Inoise_feed 0 iring pwl(")
    words = " ".join(line[1:] for line in text.split("\n")[1:] if line.startswith("+")).replace(")", "").split()
    assert [float(word) for word in words] == pytest.approx([0.0, 0.0, 1e-9, 1e-6, 2e-9, -2e-6], abs=1e-15)


def test_record_edges_are_the_rising_crossings_after_the_settling():
    time = np.arange(0, 60e-9, 1e-12)
    values = 0.35 + 0.3 * np.sin(2 * math.pi * 4e9 * time)
    edges = noise_check.record_edges(time, values)
    assert edges[0] > noise_check.SETTLE
    assert np.diff(edges) == pytest.approx(np.full(edges.size - 1, 250e-12), rel=1e-6)
    assert edges == pytest.approx(np.round(edges / 250e-12) * 250e-12, abs=1e-15)
    with pytest.raises(NoiseCheckError):
        noise_check.record_edges(time[time < 10e-9], values[time < 10e-9])


def test_sources_round_trip_and_a_missing_file_raises(tmp_path):
    found = noise_check.sources(FakeRing())
    noise_check.save_sources(tmp_path, found)
    again = noise_check.load_sources(tmp_path)
    assert again.node_white == found.node_white
    assert np.array_equal(again.phase, found.phase)
    with pytest.raises(NoiseCheckError):
        noise_check.load_sources(tmp_path / "elsewhere")



def test_a_run_whose_held_values_never_change_raises():
    stop = 100e-9
    steps = int(stop / noise_check.STEP)
    noise_check.check_held_values(np.linspace(0, stop, int(1.6 * steps)), stop)
    with pytest.raises(NoiseCheckError):
        noise_check.check_held_values(np.linspace(0, stop, steps + 1), stop)


def table_result(differences):
    rows = [{"offset_hz": offset, "measured_dbc_hz": -100.0, "error_db": 0.5, "estimated_dbc_hz": -101.0,
             "difference_db": difference, "feed_dbc_hz": -101.0, "white_dbc_hz": -105.0,
             "cyclostationary_white_dbc_hz": -106.0, "whole_dbc_hz": -100.5}
            for offset, difference in zip((1e6, 10e6), differences)]
    return {"name": "tt", "carrier_hz": 4e9, "estimate_carrier_hz": 4e9, "segments": 9, "segment_s": 1.25e-6,
            "cpu_minutes_runs": [58.0, 58.0, 58.0], "cpu_minutes_estimate": 1.2, "node_white_a2_hz": 2e-22,
            "hold_factor": 0.975, "offsets": rows}


@pytest.mark.parametrize("differences, verdict", [
    ((-1.9, 1.9), "Within 2 dB at every offset."),
    ((-2.1, 0.3), "More than 2 dB apart at 1 MHz."),
    ((0.3, 2.1), "More than 2 dB apart at 10 MHz."),
    ((2.5, -2.5), "More than 2 dB apart at 1, 10 MHz."),
])
def test_table_names_the_offsets_beyond_the_agreement(differences, verdict):
    assert noise_check.table_text(table_result(differences)).rstrip().split("\n")[-1] == verdict
