"""Tests of the waveform measurements."""

import numpy as np
import pytest

from pudix.measure import (MeasurementError, average_power, band_coverage, crossings, detrended_swing, span_frequency,
                           divider_slips, drawn_power, duty_cycle, frequency, largest, pair_edges,
                           peak_phase_error, phase_errors, pulse_skew, pulse_widths, pulses, ripple, spur_dbc,
                           static_phase_error, swing, transition_times)

PS = 1e-12
NS = 1e-9


def clock(period, stop, step, delay=0.0, rise=20 * PS, swing=0.7):
    """Trapezoid clock whose rising mid-swing crossings fall at delay + rise/2 + k * period."""
    starts = np.arange(delay, stop, period)
    corners = np.concatenate([starts, starts + rise, starts + period / 2, starts + period / 2 + rise])
    levels = np.concatenate([np.zeros_like(starts), np.full_like(starts, swing),
                             np.full_like(starts, swing), np.zeros_like(starts)])
    order = np.argsort(corners)
    t = np.arange(0.0, stop, step)
    return t, np.interp(t, corners[order], levels[order], left=0.0)


def pulse_train(period, width, count, delay=0.0, edge=5 * PS, height=50e-6, step=0.5 * PS):
    """Current pulses whose half-height crossings fall at delay + k * period and width later."""
    starts = delay + period * np.arange(count) - edge / 2
    corners = np.sort(np.concatenate([starts, starts + edge, starts + width, starts + width + edge]))
    levels = np.tile([0.0, height, height, 0.0], count)
    t = np.arange(0.0, period * (count + 1), step)
    return t, np.interp(t, corners, levels)


def modulated_edges(beta, fm=250e6, f0=4.0e9, step=1.1 * PS, periods=20):
    """Rising edges of a phase-modulated clock, found with crossings() on its sampled waveform."""
    t = np.arange(0.0, (periods + 1) / fm, step) + 0.37 * PS
    v = 0.35 + 0.35 * np.tanh(3 * np.sin(2 * np.pi * f0 * t + beta * np.sin(2 * np.pi * fm * t + 0.4)))
    edges = crossings(t, v, 0.35)
    return edges[edges > 0.5 / fm][:int(periods * f0 / fm) + 1]


# Crossings and frequency

def test_crossings_of_square_wave():
    t, v = clock(250 * PS, 10 * NS, 1 * PS, delay=3.3 * PS)
    rising = crossings(t, v, 0.35)
    falling = crossings(t, v, 0.35, rising=False)
    expected = 13.3 * PS + 250 * PS * np.arange(40)
    assert rising.size == 40 and falling.size == 40
    np.testing.assert_allclose(rising, expected, rtol=0, atol=1e-16)
    np.testing.assert_allclose(falling, expected + 125 * PS, rtol=0, atol=1e-16)


def test_crossing_interpolates_between_samples():
    assert crossings([0.0, 4 * PS], [0.0, 1.0], 0.25)[0] == pytest.approx(1 * PS, abs=1e-18)
    assert crossings([0.0, 4 * PS], [1.0, 0.0], 0.25, rising=False)[0] == pytest.approx(3 * PS, abs=1e-18)


def test_touching_the_level_is_no_crossing():
    with pytest.raises(MeasurementError):
        crossings([0.0, 1.0, 2.0], [1.0, 0.5, 1.0], 0.5, rising=False)


def test_frequency_of_square_wave():
    t, v = clock(250 * PS, 10 * NS, 1 * PS, delay=3.3 * PS)
    assert frequency(crossings(t, v, 0.35)) == pytest.approx(4.0e9, rel=1e-9)
    assert frequency(crossings(t, v, 0.35, rising=False)) == pytest.approx(4.0e9, rel=1e-9)


def patterned_edges(span=16, runs=3, period=250 * PS, depth=100e-6, noise=0.0, seed=1):
    """Edges whose period moves by depth in a pattern that repeats every span periods, mean exactly period."""
    pattern = depth * np.sin(2 * np.pi * np.arange(span) / span + 0.4)
    periods = period * (1 + np.tile(pattern - pattern.mean(), runs))
    edges = np.concatenate([[3.3 * PS], 3.3 * PS + np.cumsum(periods)])
    return edges + noise * np.random.default_rng(seed).standard_normal(edges.size)


def test_span_frequency_reads_the_mean_of_a_patterned_clock():
    edges = patterned_edges(depth=1e-3)
    assert span_frequency(edges, 16) == pytest.approx(4.0e9, rel=1e-12)
    # a part of a run left over at the end still reads the mean, where the fitted period does not
    assert span_frequency(edges[:40], 16) == pytest.approx(4.0e9, rel=1e-12)
    fitted = 1 / np.polyfit(np.arange(40), edges[:40], 1)[0]
    assert abs(fitted / 4.0e9 - 1) > 1e-6
    assert span_frequency(edges[::2], 8) == pytest.approx(2.0e9, rel=1e-12)


def test_span_frequency_averages_edge_noise():
    # 0.3 ps of edge noise gives up to about 75 ppm from two end edges 16 periods apart
    edges = patterned_edges(runs=2, noise=0.3 * PS, seed=4)
    ends = 16 / (edges[16] - edges[0])
    assert abs(span_frequency(edges, 16) / 4.0e9 - 1) < abs(ends / 4.0e9 - 1)
    assert span_frequency(edges, 16) == pytest.approx(4.0e9, rel=40e-6)


@pytest.mark.parametrize("edges, span", [(4 * NS * np.arange(16), 16), ([0.0, 1 * NS, np.nan], 1),
                                          ([0.0, 2 * NS, 1 * NS], 1), ("edges", 1), (4 * NS * np.arange(5), 0),
                                          (4 * NS * np.arange(5), 1.5)])
def test_span_frequency_refuses_bad_input(edges, span):
    with pytest.raises(MeasurementError):
        span_frequency(edges, span)


# Phase error

def test_lagging_divider_reads_positive():
    reference = 4 * NS * np.arange(30)
    errors = pair_edges(reference, reference + 12 * PS)
    np.testing.assert_allclose(errors, 12 * PS, rtol=0, atol=1e-18)


def test_leading_divider_reads_negative():
    reference = 4 * NS * np.arange(30) + 1 * NS
    feedback = np.concatenate([[0.2 * NS], reference - 7 * PS, [reference[-1] + 3 * NS]])
    np.testing.assert_allclose(pair_edges(reference, feedback), -7 * PS, rtol=0, atol=1e-18)


def test_missing_feedback_edge_fails():
    reference = 4 * NS * np.arange(30)
    feedback = np.delete(reference + 12 * PS, 17)
    with pytest.raises(MeasurementError):
        pair_edges(reference, feedback)


def test_phase_errors_take_the_last_cycles():
    reference = 4 * NS * np.arange(40)
    settling = np.where(np.arange(40) < 20, 300 * PS, 12 * PS)
    errors = phase_errors(reference, reference + settling, 20)
    assert errors.size == 20
    np.testing.assert_allclose(errors, 12 * PS, rtol=0, atol=1e-18)
    assert static_phase_error(errors) == pytest.approx(12 * PS, abs=1e-18)


def test_phase_errors_need_enough_cycles():
    reference = 4 * NS * np.arange(10)
    with pytest.raises(MeasurementError):
        phase_errors(reference, reference, 20)
    with pytest.raises(MeasurementError):
        phase_errors(reference, reference, 0)


@pytest.mark.parametrize("errors, peak", [([3 * PS, -5 * PS, 1 * PS], 5 * PS),
                                          ([-3 * PS, 5 * PS, 1 * PS], 5 * PS),
                                          ([1 * PS, 3 * PS, -2 * PS], 3 * PS)])
def test_peak_phase_error_is_largest_magnitude(errors, peak):
    assert peak_phase_error(errors) == pytest.approx(peak, abs=1e-18)


def test_static_phase_error_is_signed_mean():
    assert static_phase_error([3 * PS, -5 * PS, 1 * PS]) == pytest.approx(-1 * PS / 3, abs=1e-18)


# Swing of the phase error

def sampled_swing(peak_to_peak, cycles=20, period=16, offset=-2 * PS):
    """A phase error sampled once a cycle whose samples reach both peaks of its sinusoid."""
    return offset + peak_to_peak / 2 * np.sin(2 * np.pi * np.arange(cycles) / period)


@pytest.mark.parametrize("peak_to_peak", [0.65 * PS, 0.2 * PS])
def test_swing_of_a_sampled_sinusoid(peak_to_peak):
    assert swing(sampled_swing(peak_to_peak)) == pytest.approx(peak_to_peak, rel=1e-9)


def test_swing_keeps_its_sign_when_the_error_does_not():
    errors = sampled_swing(0.65 * PS)
    assert swing(-errors) == pytest.approx(swing(errors), rel=1e-12)
    assert swing(-errors) > 0


def test_swing_of_a_steady_error_is_zero():
    assert swing(np.full(20, -3 * PS)) == 0.0


@pytest.mark.parametrize("drift", [0.6 * PS, -0.6 * PS])
def test_a_drift_is_in_the_swing_and_out_of_the_detrended_swing(drift):
    # a cosine even about the middle sample has no share in the fitted line
    index = np.arange(20)
    tone = 0.1 * PS * np.cos(2 * np.pi * (index - 9.5) / 5)
    errors = -2 * PS + drift * index / 19 + tone
    assert swing(errors) == pytest.approx(np.ptp(drift * index / 19 + tone), rel=1e-9)
    assert swing(errors) > 0.6 * PS
    assert detrended_swing(errors) == pytest.approx(np.ptp(tone), rel=1e-6)


def test_detrended_swing_of_a_ramp_is_zero():
    assert detrended_swing(-3 * PS + 0.05 * PS * np.arange(20)) == pytest.approx(0.0, abs=1e-24)


@pytest.mark.parametrize("errors", [[], [1 * PS, np.nan, 2 * PS], "errors", [[1 * PS, 2 * PS]]])
def test_swing_refuses_bad_errors(errors):
    with pytest.raises(MeasurementError):
        swing(errors)
    with pytest.raises(MeasurementError):
        detrended_swing(errors)


def test_detrended_swing_needs_three_cycles():
    with pytest.raises(MeasurementError):
        detrended_swing([1 * PS, 2 * PS])


# Ripple on a bias line

@pytest.mark.parametrize("peak_to_peak, tone", [(0.474, 5.49e9), (2.6e-3, 4.18e9), (20e-6, 17e6)])
def test_ripple_of_a_sinusoid(peak_to_peak, tone):
    t = np.arange(0.0, 100 * NS, 2.2 * PS)
    v = 0.3 + peak_to_peak / 2 * np.sin(2 * np.pi * tone * t + 0.3)
    assert ripple(t, v, 20 * NS, 99 * NS) == pytest.approx(peak_to_peak, rel=2e-3)


def test_ripple_reads_only_its_window():
    t = np.arange(0.0, 10 * NS, 2 * PS)
    v = np.where(t < 3 * NS, 0.4, 0.3) + 1e-5 * np.sin(2 * np.pi * 1e9 * t)
    assert ripple(t, v, 4 * NS, 9 * NS) == pytest.approx(2e-5, rel=1e-3)
    assert ripple(t, v, 2 * NS, 9 * NS) == pytest.approx(0.1, rel=1e-3)


def test_ripple_interpolates_the_window_ends():
    t = np.array([0.0, 1 * NS, 2 * NS])
    v = np.array([0.0, 1.0, 0.0])
    assert ripple(t, v, 0.25 * NS, 0.75 * NS) == pytest.approx(0.5)


@pytest.mark.parametrize("start, stop", [(-1 * NS, 5 * NS), (2 * NS, 11 * NS), (5 * NS, 5 * NS), (6 * NS, 4 * NS)])
def test_ripple_refuses_a_window_outside_the_data(start, stop):
    t = np.arange(0.0, 10 * NS, 2 * PS)
    with pytest.raises(MeasurementError):
        ripple(t, np.zeros_like(t), start, stop)


@pytest.mark.parametrize("values", [np.full(5000, np.nan), np.zeros(4999), "v"])
def test_ripple_refuses_a_garbled_waveform(values):
    t = np.arange(0.0, 10 * NS, 2 * PS)
    with pytest.raises(MeasurementError):
        ripple(t, values, 1 * NS, 9 * NS)


# Largest of named figures

@pytest.mark.parametrize("figures", [{"vref": 474000.0, "iref": 2600.0, "pb": 900.0},
                                     {"pb": 900.0, "iref": 2600.0, "vref": 474000.0}])
def test_largest_names_the_worst_in_any_order(figures):
    assert largest(figures) == ("vref", 474000.0)


@pytest.mark.parametrize("figures", [{"iamp": 3.4, "ioff": 2.6}, {"ioff": 2.6, "iamp": 3.4}])
def test_largest_of_two_close_figures(figures):
    assert largest(figures) == ("iamp", 3.4)


@pytest.mark.parametrize("figures", [{}, {"vref": float("nan")}, {"vref": "high"}, [("vref", 1.0)], None])
def test_largest_refuses_bad_figures(figures):
    with pytest.raises(MeasurementError):
        largest(figures)


# Reference spur

def test_spur_known_answer():
    assert spur_dbc(modulated_edges(35.6e-3), 250e6) == pytest.approx(-35.0, abs=0.5)


def test_spur_doubles_with_beta():
    single = spur_dbc(modulated_edges(35.6e-3), 250e6)
    double = spur_dbc(modulated_edges(71.2e-3), 250e6)
    assert double - single == pytest.approx(6.02, abs=0.1)


def test_clean_clock_has_no_spur():
    assert spur_dbc(modulated_edges(0.0), 250e6) < -100


def test_spur_ignores_second_harmonic():
    edges = modulated_edges(35.6e-3, fm=500e6, periods=40)
    assert spur_dbc(edges[:328], 250e6) < -90
    assert spur_dbc(edges, 500e6) == pytest.approx(-35.0, abs=0.5)


def test_spur_over_two_reference_periods():
    assert spur_dbc(modulated_edges(35.6e-3, periods=2), 250e6) == pytest.approx(-35.0, abs=0.05)


def test_spur_from_known_edge_times():
    period = 250 * PS
    index = np.arange(321)
    ideal = index * period
    edges = ideal - 35.6e-3 / (2 * np.pi) * period * np.cos(2 * np.pi * 250e6 * ideal)
    assert spur_dbc(edges + 2 * NS, 250e6) == pytest.approx(20 * np.log10(17.8e-3), abs=0.01)


@pytest.mark.parametrize("fref", [0.0, -250e6, np.nan, 3.0e9])
def test_spur_rejects_bad_reference(fref):
    with pytest.raises(MeasurementError):
        spur_dbc(250 * PS * np.arange(321), fref)


# Pump pulses

def test_pulses_drop_unfinished_ends():
    t, i = pulse_train(4 * NS, 40 * PS, 6, delay=1 * NS)
    inside = (t > 1.02 * NS) & (t < 21.02 * NS)
    rise, fall = pulses(t[inside], i[inside], 25e-6)
    assert rise.size == 4
    np.testing.assert_allclose(rise, 5 * NS + 4 * NS * np.arange(4), rtol=0, atol=1e-16)
    np.testing.assert_allclose(pulse_widths(rise, fall), 40 * PS, rtol=0, atol=1e-16)


def test_pulses_need_a_whole_pulse():
    t = np.linspace(0.0, 1 * NS, 101)
    with pytest.raises(MeasurementError):
        pulses(t, np.where(t > 0.5 * NS, 50e-6, 0.0), 25e-6)
    with pytest.raises(MeasurementError):
        pulses(t, np.full_like(t, 10e-6), 25e-6)


def test_pulses_reject_negative_level():
    t, i = pulse_train(4 * NS, 40 * PS, 3, delay=1 * NS)
    with pytest.raises(MeasurementError):
        pulses(t, -i, -25e-6)


def test_pulse_widths():
    np.testing.assert_allclose(pulse_widths([1 * NS, 5 * NS], [1.04 * NS, 5.05 * NS]), [40 * PS, 50 * PS])


@pytest.mark.parametrize("rise, fall", [([1.0, 5.0], [2.0]), ([2.0, 6.0], [1.0, 5.0]),
                                        ([1.0, 2.0], [3.0, 4.0])])
def test_pulse_widths_reject_unpaired_edges(rise, fall):
    with pytest.raises(MeasurementError):
        pulse_widths(rise, fall)


def test_skew_of_offset_pulse_trains():
    t, up = pulse_train(4 * NS, 40 * PS, 5, delay=1 * NS)
    _, dn = pulse_train(4 * NS, 40 * PS, 5, delay=1 * NS + 3 * PS)
    skew = pulse_skew(*pulses(t, up, 25e-6), *pulses(t, dn, 25e-6))
    assert skew == pytest.approx(3 * PS, abs=1e-16)


@pytest.mark.parametrize("rising, falling", [(3 * PS, 1 * PS), (1 * PS, 3 * PS),
                                             (-3 * PS, 1 * PS), (1 * PS, -3 * PS)])
def test_skew_takes_the_worse_edge(rising, falling):
    up_rise = 4 * NS * np.arange(5)
    up_fall = up_rise + 40 * PS
    skew = pulse_skew(up_rise, up_fall, up_rise + rising, up_fall + falling)
    assert skew == pytest.approx(3 * PS, abs=1e-18)


def test_skew_takes_the_worst_pulse():
    up_rise = 4 * NS * np.arange(5)
    dn_rise = up_rise + np.array([0.5, 1.0, -2.5, 0.0, 0.2]) * PS
    skew = pulse_skew(up_rise, up_rise + 40 * PS, dn_rise, dn_rise + 40 * PS)
    assert skew == pytest.approx(2.5 * PS, abs=1e-18)


# Divider

def divider_stream(counts, ratio_period=250 * PS, delay=30 * PS):
    ck = ratio_period * np.arange(sum(counts) + 4)
    div = ck[np.concatenate([[0], np.cumsum(counts)])] + delay
    return ck, div


def test_divider_without_slips():
    ck, div = divider_stream([16] * 10)
    assert divider_slips(ck, div) == 0


def test_divider_with_one_short_period():
    ck, div = divider_stream([16] * 4 + [15] + [16] * 5)
    assert divider_slips(ck, div) == 1


def test_divider_counts_long_and_short_periods():
    ck, div = divider_stream([16, 17, 16, 16, 14, 16])
    assert divider_slips(ck, div) == 2
    assert divider_slips(*divider_stream([4, 4, 4]), ratio=4) == 0


def test_divider_from_waveforms():
    t, v = clock(250 * PS, 45 * NS, 1 * PS)
    _, divided = clock(16 * 250 * PS, 45 * NS, 1 * PS, delay=35 * PS)
    assert divider_slips(crossings(t, v, 0.35), crossings(t, divided, 0.35)) == 0


def test_divider_needs_clock_over_its_periods():
    ck, div = divider_stream([16] * 10)
    with pytest.raises(MeasurementError):
        divider_slips(ck[40:], div)
    with pytest.raises(MeasurementError):
        divider_slips(ck, div[:1])
    with pytest.raises(MeasurementError):
        divider_slips(ck, div, ratio=0)


# Band coverage

GHZ = 1e9
BANDS = [(4.78, 5.20), (4.30, 4.80), (4.05, 4.50), (3.80, 4.25), (3.55, 4.00), (3.40, 3.60)]


def table(bands):
    return [low * GHZ for low, _ in bands], [high * GHZ for _, high in bands]


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1), [3, 0, 5, 1, 4, 2]])
def test_band_coverage_in_any_order(order):
    bands = [BANDS[index] for index in np.arange(len(BANDS))[order]]
    f_low_min, f_high_max, overlap = band_coverage(*table(bands))
    assert f_low_min == pytest.approx(3.40 * GHZ)
    assert f_high_max == pytest.approx(5.20 * GHZ)
    assert overlap == pytest.approx((4.50 - 4.30) / 4.30 * 100, abs=1e-9)


@pytest.mark.parametrize("bands", [[(4.30, 4.80), (4.10, 4.34), (3.80, 4.22)],
                                   [(4.30, 4.80), (3.98, 4.40), (3.70, 4.02)]])
def test_band_coverage_takes_the_least_overlap(bands):
    *_, overlap = band_coverage(*table(bands))
    least = min((bands[1][1] - bands[0][0]) / bands[0][0], (bands[2][1] - bands[1][0]) / bands[1][0])
    assert overlap == pytest.approx(least * 100, abs=1e-9)


def test_band_gap_is_negative():
    *_, overlap = band_coverage(*table([(4.25, 4.60), (3.90, 4.20)]))
    assert overlap == pytest.approx((4.20 - 4.25) / 4.25 * 100, abs=1e-9)


@pytest.mark.parametrize("band, margin", [((3.90, 4.60), 2.5), ((3.80, 4.50), 0.1 / 4.4 * 100)])
def test_one_band_over_the_range_gives_its_margin(band, margin):
    *_, overlap = band_coverage(*table([(4.70, 5.20), band]))
    assert overlap == pytest.approx(margin, abs=1e-9)


def test_band_coverage_fails_outside_the_range():
    with pytest.raises(MeasurementError):
        band_coverage(*table([(4.50, 5.00)]))


def test_band_coverage_rejects_swapped_columns():
    low, high = table(BANDS)
    with pytest.raises(MeasurementError):
        band_coverage(high, low)


# Edge times and duty cycle

def trapezoid(rise, top, fall, period=250 * PS, stop=2.6 * NS, step=0.25 * PS, delay=40 * PS, swing=0.7):
    """Clock that ramps up over rise, stays high for top and ramps down over fall, once a period."""
    starts = np.arange(delay, stop, period)
    corners = np.concatenate([starts, starts + rise, starts + rise + top, starts + rise + top + fall])
    levels = np.concatenate([np.zeros_like(starts), np.full_like(starts, swing),
                             np.full_like(starts, swing), np.zeros_like(starts)])
    order = np.argsort(corners)
    t = np.arange(0.0, stop, step)
    return t, np.interp(t, corners[order], levels[order], left=0.0)


@pytest.mark.parametrize("rise, fall", [(12 * PS, 7 * PS), (7 * PS, 12 * PS)])
def test_edge_times_of_trapezoid(rise, fall):
    t, v = trapezoid(rise, 100 * PS, fall)
    rising = transition_times(t, v, 0.07, 0.63)
    falling = transition_times(t, v, 0.07, 0.63, rising=False)
    assert rising.size == 11 and falling.size == 10
    np.testing.assert_allclose(rising, 0.8 * rise, rtol=0, atol=1e-16)
    np.testing.assert_allclose(falling, 0.8 * fall, rtol=0, atol=1e-16)


def test_edge_cut_by_the_record_is_left_out():
    t, v = trapezoid(12 * PS, 100 * PS, 7 * PS)
    late = t >= 45 * PS
    rising = transition_times(t[late], v[late], 0.07, 0.63)
    assert rising.size == 10
    np.testing.assert_allclose(rising, 9.6 * PS, rtol=0, atol=1e-16)


def test_edge_times_interpolate_between_samples():
    t = np.array([0.0, 10.0, 20.0, 30.0]) * PS
    assert transition_times(t, [0.0, 0.0, 1.0, 1.0], 0.1, 0.9)[0] == pytest.approx(8 * PS, abs=1e-18)
    assert transition_times(t, [1.0, 0.5, 0.0, 0.0], 0.1, 0.9, rising=False)[0] == pytest.approx(16 * PS, abs=1e-18)


@pytest.mark.parametrize("rise, top, fall, duty", [(12 * PS, 100 * PS, 7 * PS, 43.8), (7 * PS, 150 * PS, 12 * PS, 63.8)])
def test_duty_cycle_of_trapezoid(rise, top, fall, duty):
    t, v = trapezoid(rise, top, fall)
    assert duty_cycle(t, v, 0.35) == pytest.approx(duty, abs=1e-9)


# Power

def test_power_of_constant_supply_current():
    t = np.linspace(0.0, 10 * NS, 11)
    assert average_power(t, np.full_like(t, -2e-3), 0.7, 1 * NS, 9 * NS) == pytest.approx(1.4e-3, rel=1e-12)


def test_power_interpolates_window_ends():
    t = np.linspace(0.0, 10 * NS, 11)
    assert average_power(t, 1e-3 * np.arange(11), 0.7, 2.5 * NS, 7.5 * NS) == pytest.approx(3.5e-3, rel=1e-12)


def test_power_is_time_weighted():
    t = np.array([0.0, 8.999, 9.0, 9.25, 9.5, 9.75, 10.0]) * NS
    current = np.array([1, 1, 10, 10, 10, 10, 10]) * 1e-3
    average = (8.999 * 1 + 0.001 * 5.5 + 1.0 * 10) / 10 * 1e-3
    assert average_power(t, current, 1.0, 0.0, 10 * NS) == pytest.approx(average, rel=1e-12)


def test_drawn_power_keeps_the_sign():
    t = np.array([0.0, 5.0, 5.0, 10.0]) * NS
    current = np.array([1.0, 1.0, -0.5, -0.5]) * 1e-3
    assert drawn_power(t, current, 0.7, 1 * NS, 9 * NS) == pytest.approx(0.7 * 0.25e-3, rel=1e-9)
    assert average_power(t, current, 0.7, 1 * NS, 9 * NS) == pytest.approx(0.7 * 0.75e-3, rel=1e-9)


@pytest.mark.parametrize("start, stop, vdd", [(-1 * NS, 5 * NS, 0.7), (1 * NS, 11 * NS, 0.7),
                                              (5 * NS, 5 * NS, 0.7), (1 * NS, 5 * NS, 0.0)])
def test_power_rejects_bad_window(start, stop, vdd):
    t = np.linspace(0.0, 10 * NS, 11)
    with pytest.raises(MeasurementError):
        average_power(t, np.full_like(t, 1e-3), vdd, start, stop)


# Garbled input

T = np.linspace(0.0, 1 * NS, 5)
V = np.array([0.0, 0.7, 0.0, 0.7, 0.0])
EDGES = 250 * PS * np.arange(6)
BACKWARDS = np.array([0.0, 250, 500, 400, 1000]) * PS
GARBLED = {
    "crossings empty": lambda: crossings([], [], 0.35),
    "crossings nan": lambda: crossings(T, np.where(np.arange(5) == 2, np.nan, V), 0.35),
    "crossings unequal": lambda: crossings(T, V[:4], 0.35),
    "crossings backwards": lambda: crossings(BACKWARDS, V, 0.35),
    "crossings never": lambda: crossings(T, V, 0.9),
    "crossings nan level": lambda: crossings(T, V, np.nan),
    "crossings none": lambda: crossings(None, V, 0.35),
    "crossings table": lambda: crossings(np.tile(T, (2, 1)), np.tile(V, (2, 1)), 0.35),
    "frequency empty": lambda: frequency([]),
    "frequency single": lambda: frequency([1 * NS]),
    "frequency nan": lambda: frequency([0.0, np.nan, 2 * NS]),
    "frequency backwards": lambda: frequency(BACKWARDS),
    "frequency repeated": lambda: frequency([0.0, 1 * NS, 1 * NS]),
    "frequency text": lambda: frequency(["edge", "edge"]),
    "pair empty": lambda: pair_edges(EDGES, []),
    "pair backwards": lambda: pair_edges(BACKWARDS, EDGES),
    "pair infinite": lambda: pair_edges(EDGES, np.append(EDGES[:-1], np.inf)),
    "phase backwards": lambda: phase_errors(EDGES, BACKWARDS, 3),
    "phase fraction": lambda: phase_errors(EDGES, EDGES, 2.5),
    "static empty": lambda: static_phase_error([]),
    "static nan": lambda: static_phase_error([1 * PS, np.nan]),
    "peak empty": lambda: peak_phase_error([]),
    "peak infinite": lambda: peak_phase_error([1 * PS, -np.inf]),
    "spur empty": lambda: spur_dbc([], 250e6),
    "spur few": lambda: spur_dbc(EDGES, 250e6),
    "spur backwards": lambda: spur_dbc(np.concatenate([EDGES, BACKWARDS + 2 * NS]), 250e6),
    "spur short": lambda: spur_dbc(250 * PS * np.arange(12), 250e6),
    "pulses unequal": lambda: pulses(T, V[1:] * 1e-4, 25e-6),
    "pulses nan": lambda: pulses(T, np.append(V[:-1], np.nan) * 1e-4, 25e-6),
    "pulses backwards": lambda: pulses(BACKWARDS, V * 1e-4, 25e-6),
    "widths empty": lambda: pulse_widths([], []),
    "skew empty": lambda: pulse_skew([], [], EDGES, EDGES + 40 * PS),
    "skew unequal": lambda: pulse_skew(EDGES, EDGES[:-1] + 40 * PS, EDGES, EDGES + 40 * PS),
    "skew swapped": lambda: pulse_skew(EDGES + 40 * PS, EDGES, EDGES, EDGES + 40 * PS),
    "slips empty": lambda: divider_slips([], EDGES),
    "slips nan": lambda: divider_slips(EDGES, [0.0, np.nan]),
    "slips backwards": lambda: divider_slips(EDGES, BACKWARDS),
    "bands empty": lambda: band_coverage([], []),
    "bands unequal": lambda: band_coverage([4.0 * GHZ, 4.2 * GHZ], [4.5 * GHZ]),
    "bands nan": lambda: band_coverage([3.9 * GHZ, np.nan], [4.5 * GHZ, 4.6 * GHZ]),
    "bands negative": lambda: band_coverage([-3.9 * GHZ], [4.5 * GHZ]),
    "bands inverted range": lambda: band_coverage([3.9 * GHZ], [4.5 * GHZ], 4.4 * GHZ, 4.0 * GHZ),
    "power empty": lambda: average_power([], [], 0.7, 0.0, 1 * NS),
    "power unequal": lambda: average_power(T, V[:3], 0.7, 0.0, 1 * NS),
    "power nan": lambda: average_power(T, np.append(V[:-1], np.nan), 0.7, 0.0, 1 * NS),
    "power backwards": lambda: average_power(BACKWARDS, V, 0.7, 0.0, 1 * NS),
    "drawn empty": lambda: drawn_power([], [], 0.7, 0.0, 1 * NS),
    "drawn nan": lambda: drawn_power(T, np.append(V[:-1], np.nan), 0.7, 0.0, 1 * NS),
    "drawn outside": lambda: drawn_power(T, V, 0.7, 0.0, 2 * NS),
    "edges flat": lambda: transition_times(T, np.full(5, 0.35), 0.07, 0.63),
    "edges partial": lambda: transition_times(T, [0.0, 0.3, 0.0, 0.3, 0.0], 0.07, 0.63),
    "edges one sample": lambda: transition_times([0.0], [0.7], 0.07, 0.63),
    "edges swapped levels": lambda: transition_times(T, V, 0.63, 0.07),
    "edges unequal": lambda: transition_times(T, V[:4], 0.07, 0.63),
    "edges nan": lambda: transition_times(T, np.where(np.arange(5) == 1, np.nan, V), 0.07, 0.63),
    "edges backwards": lambda: transition_times(BACKWARDS, V, 0.07, 0.63),
    "duty flat": lambda: duty_cycle(T, np.zeros(5), 0.35),
    "duty one rise": lambda: duty_cycle(T, [0.0, 0.7, 0.7, 0.0, 0.0], 0.35),
    "duty one sample": lambda: duty_cycle([0.0], [0.7], 0.35),
    "duty nan": lambda: duty_cycle(T, np.where(np.arange(5) == 3, np.nan, V), 0.35),
}


@pytest.mark.parametrize("call", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_input_fails(call):
    with pytest.raises(MeasurementError):
        call()
