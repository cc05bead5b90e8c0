import math

import numpy as np
import pytest

from pudix import measure, pushing


# DC and step figures

def test_dc_takes_the_high_supply_less_the_low_over_twice_the_step():
    assert pushing.dc(4.19e9, 4.23e9, 10e-3) == pytest.approx(0.04e9 / 0.02)
    assert pushing.dc(4.23e9, 4.19e9, 10e-3) == pytest.approx(-0.04e9 / 0.02)
    for bad in [(4.2e9, None, 10e-3), (4.2e9, -1.0, 10e-3), (4.2e9, float("nan"), 10e-3), (4.2e9, 4.2e9, 0.0),
                ("4.2e9x", 4.2e9, 10e-3)]:
        with pytest.raises(pushing.PushingError):
            pushing.dc(*bad)


def test_fast_takes_the_signed_step():
    assert pushing.fast(4.2e9, 4.205e9, 10e-3) == pytest.approx(0.5e9)
    assert pushing.fast(4.2e9, 4.205e9, -10e-3) == pytest.approx(-0.5e9)
    assert pushing.fast(4.205e9, 4.2e9, 10e-3) == pytest.approx(-0.5e9)
    with pytest.raises(pushing.PushingError):
        pushing.fast(4.2e9, 4.205e9, 0.0)
    with pytest.raises(pushing.PushingError):
        pushing.fast(4.2e9, 0.0, 10e-3)


def test_drift_is_the_move_in_percent_of_frequency():
    # 1 MHz/mV over 20 mV at 4 GHz is 0.5%
    assert pushing.drift_pct(1e9, 20e-3, 4e9) == pytest.approx(0.5)
    assert pushing.drift_pct(-1e9, 20e-3, 4e9) == pytest.approx(-0.5)
    with pytest.raises(pushing.PushingError):
        pushing.drift_pct(1e9, 20e-3, 0.0)


def test_window_frequency_reads_each_series_inside_the_window():
    series = [np.arange(0, 10e-9, 1 / 4e9), np.arange(0.1e-9, 10e-9, 1 / 4.4e9)]
    series.append(np.concatenate([np.arange(0, 4e-9, 1 / 3e9), np.arange(4e-9, 10e-9, 1 / 4.2e9)]))
    assert pushing.window_frequency(series, 4e-9, 9e-9) == pytest.approx((4e9 + 4.4e9 + 4.2e9) / 3, rel=1e-9)
    with pytest.raises(pushing.PushingError):
        pushing.window_frequency(series, 4e-9, 4.5e-9)
    with pytest.raises(pushing.PushingError):
        pushing.window_frequency([], 4e-9, 9e-9)
    with pytest.raises(pushing.PushingError):
        pushing.window_frequency(series, 9e-9, 4e-9)


# Composition

def test_a_pure_fast_term_is_flat_and_keeps_its_sign():
    for fast in (0.5e9, -0.9e9):
        assert pushing.compose(fast, 0.0, 27e3, 0.0) == pytest.approx(fast)
        assert pushing.compose(fast, 0.0, 27e3, [1e6, 10e6]) == pytest.approx([fast, fast])


def test_a_pure_slow_term_falls_to_one_over_root_two_at_its_pole():
    found = pushing.compose(0.0, -7e9, 27e3, 27e3)
    assert abs(found) == pytest.approx(7e9 / math.sqrt(2))
    assert found == pytest.approx(-7e9 * (1 - 1j) / 2)
    assert pushing.compose(0.0, -7e9, 27e3, 0.0) == pytest.approx(-7e9)

    # a hundred times the pole: 1 % of the slow term, 90 degrees behind it
    assert abs(pushing.compose(0.0, 7e9, 27e3, 2.7e6)) == pytest.approx(7e9 / math.sqrt(1 + 1e4))


def test_fast_and_slow_terms_add_as_phasors():
    # fast +0.5, slow -7 at fp 27 kHz: at 1 MHz the slow term is -7 / (1 + j 37.04)
    found = pushing.compose(0.5e9, -7e9, 27e3, 1e6)
    slow = -7e9 / (1 + 1j * 1e6 / 27e3)
    assert found == pytest.approx(0.5e9 + slow)
    # by hand: slow = -0.0051 + 0.1889j, so 0.4949 + 0.1889j and -0.5051 + 0.1889j
    assert abs(found) == pytest.approx(0.5297e9, rel=1e-3)
    assert abs(pushing.compose(-0.5e9, -7e9, 27e3, 1e6)) == pytest.approx(0.5393e9, rel=1e-3)
    # at DC the two add to the DC pushing, whatever the pole
    assert pushing.compose(0.5e9, -7.5e9, 5e3, 0.0) == pytest.approx(-7e9)


@pytest.mark.parametrize("arguments", [(None, 0.0, 27e3, 1e6), (0.5e9, "x", 27e3, 1e6), (0.5e9, 0.0, 0.0, 1e6),
                                       (0.5e9, 0.0, -27e3, 1e6), (0.5e9, 0.0, 27e3, -1e6),
                                       (0.5e9, 0.0, 27e3, [1e6, float("nan")]), (0.5e9, 0.0, 27e3, []),
                                       (0.5e9, 0.0, 27e3, "1 MHz")])
def test_compose_refuses_a_garbled_input(arguments):
    with pytest.raises(pushing.PushingError):
        pushing.compose(*arguments)


# Pole of the slow path

def sweep(fast, slow, pole_hz, low=1.0, high=100e6, points=20):
    frequencies = np.logspace(math.log10(low), math.log10(high), int(round(math.log10(high / low) * points)) + 1)
    return frequencies, fast + slow / (1 + 1j * frequencies / pole_hz)


def test_pole_of_a_single_pole_slow_part():
    for fast, slow in ((2e-6, -30e-6), (-2e-6, 30e-6), (0.0, 5e-6), (30e-6, 1e-6)):
        frequencies, current = sweep(fast, slow, 26.5e3)
        assert pushing.pole(frequencies, current) == pytest.approx(26.5e3, rel=0.01)
    frequencies, current = sweep(1e-6, 10e-6, 100e3)
    assert pushing.pole(frequencies, current) == pytest.approx(100e3, rel=0.01)


def test_pole_refuses_a_sweep_that_cannot_show_it():
    frequencies, current = sweep(1e-6, 10e-6, 27e3)
    with pytest.raises(pushing.PushingError):
        pushing.pole(frequencies, np.full(frequencies.size, 1e-6 + 0j))
    with pytest.raises(pushing.PushingError):
        pushing.pole(frequencies[:60], current[:60])
    with pytest.raises(pushing.PushingError):
        pushing.pole(frequencies[100:], current[100:])
    with pytest.raises(pushing.PushingError):
        pushing.pole(frequencies, current[:-1])
    with pytest.raises(measure.MeasurementError):
        pushing.pole(frequencies[::-1], current[::-1])
    broken = current.copy()
    broken[40] = np.nan
    with pytest.raises(pushing.PushingError):
        pushing.pole(frequencies, broken)


# Control level at a frequency

def test_level_at_interpolates_and_clips_to_the_control_range():
    levels = [0.175, 0.2625, 0.35, 0.4375, 0.525]
    frequencies = [3.9e9, 4.05e9, 4.2e9, 4.3e9, 4.4e9]
    assert pushing.level_at(levels, frequencies, 4.2e9, 0.15, 0.55) == pytest.approx(0.35)
    assert pushing.level_at(levels, frequencies, 4.25e9, 0.15, 0.55) == pytest.approx(0.39375)
    # beyond the levels on the end segments, then clipped
    assert pushing.level_at(levels, frequencies, 3.87e9, 0.15, 0.55) == pytest.approx(0.1575)
    assert pushing.level_at(levels, frequencies, 3.5e9, 0.15, 0.55) == pytest.approx(0.15)
    assert pushing.level_at(levels, frequencies, 4.42e9, 0.15, 0.55) == pytest.approx(0.5425)
    assert pushing.level_at(levels, frequencies, 5e9, 0.15, 0.55) == pytest.approx(0.55)
    with pytest.raises(measure.MeasurementError):
        pushing.level_at(levels, frequencies[::-1], 4.2e9, 0.15, 0.55)
    with pytest.raises(pushing.PushingError):
        pushing.level_at(levels, frequencies[:4], 4.2e9, 0.15, 0.55)
    with pytest.raises(pushing.PushingError):
        pushing.level_at(levels, frequencies, 4.2e9, 0.55, 0.15)


# Lock-in and tone runs

def test_lock_in_reads_each_tone_with_its_phase_beside_a_slope():
    times = np.linspace(0, 2e-6, 20001)
    values = 4.2e9 + 1e12 * times + 2e6 * np.cos(2 * math.pi * 1e6 * times + 0.3) \
        + 0.5e6 * np.sin(2 * math.pi * 10e6 * times)
    one, ten = pushing.lock_in(times, values, [1e6, 10e6], 1e-6, 2e-6)
    assert one == pytest.approx(2e6 * np.exp(0.3j), rel=1e-6)
    assert ten == pytest.approx(0.5e6 * np.exp(-0.5j * math.pi), rel=1e-6)


def test_lock_in_refuses_a_short_or_garbled_window():
    times = np.linspace(0, 2e-6, 2001)
    values = np.cos(2 * math.pi * 1e6 * times)
    with pytest.raises(pushing.PushingError):
        pushing.lock_in(times, values, [1e6], 1.5e-6, 2e-6)
    with pytest.raises(pushing.PushingError):
        pushing.lock_in(times, values[:-1], [1e6], 1e-6, 2e-6)
    with pytest.raises(pushing.PushingError):
        pushing.lock_in(times, values, [], 1e-6, 2e-6)
    with pytest.raises(pushing.PushingError):
        pushing.lock_in(times, values, [0.0], 1e-6, 2e-6)
    with pytest.raises(measure.MeasurementError):
        pushing.lock_in(times, np.full(times.size, np.nan), [1e6], 1e-6, 2e-6)


def ring_edges(frequency, start, stop):
    """Edges of a ring whose frequency follows frequency(t), by integrating its phase finely."""
    times = np.arange(start, stop, 1e-12)
    cycles = np.cumsum(frequency(times)) * 1e-12
    whole = np.arange(math.ceil(cycles[0]), math.floor(cycles[-1]))
    return np.interp(whole, cycles, times)


def test_tone_pushing_of_a_ring_that_follows_the_supply():
    # +0.5 MHz/mV at 1 MHz in phase with the supply, and -0.2 MHz/mV at 10 MHz
    supply = lambda t: 5e-3 * np.sin(2 * math.pi * 1e6 * t) + 2e-3 * np.sin(2 * math.pi * 10e6 * t)
    ring = lambda t: 4.2e9 + 0.5e12 * 5e-3 * np.sin(2 * math.pi * 1e6 * t) \
        - 0.2e12 * 2e-3 * np.sin(2 * math.pi * 10e6 * t)
    edges = ring_edges(ring, 0.0, 2e-6)
    one, ten = pushing.tone_pushing([edges, edges + 1e-13], [1e6, 10e6], [5e-3, 2e-3], 1e-6, 2e-6)
    assert one == pytest.approx(0.5e12, rel=1e-3, abs=1e9)
    assert ten == pytest.approx(-0.2e12, rel=1e-3, abs=1e9)
    assert supply(0.0) == 0.0

    # a ring a quarter period behind the 1 MHz tone reads -90 degrees
    late = lambda t: 4.2e9 - 0.5e12 * 5e-3 * np.cos(2 * math.pi * 1e6 * t)
    one, _ = pushing.tone_pushing([ring_edges(late, 0.0, 2e-6)], [1e6, 10e6], [5e-3, 2e-3], 1e-6, 2e-6)
    assert one == pytest.approx(-0.5e12j, abs=2e9)
    with pytest.raises(pushing.PushingError):
        pushing.tone_pushing([edges], [1e6, 10e6], [5e-3], 1e-6, 2e-6)
    with pytest.raises(pushing.PushingError):
        pushing.tone_pushing([edges], [1e6], [0.0], 1e-6, 2e-6)


def test_edge_frequency_is_each_period_at_its_middle():
    times, frequencies = pushing.edge_frequency([0.0, 1e-9, 3e-9])
    assert times == pytest.approx([0.5e-9, 2e-9])
    assert frequencies == pytest.approx([1e9, 0.5e9])
    with pytest.raises(pushing.PushingError):
        pushing.edge_frequency([1e-9])
    with pytest.raises(measure.MeasurementError):
        pushing.edge_frequency([1e-9, 0.5e-9])
