import math
import json
from pathlib import Path

import numpy as np
import pytest

from pudix import spice
from pudix.blocks import Blocks
from pudix.bench import blocks, ring_table
from pudix.measure import MeasurementError

PS = 1e-12
CASES = Path(__file__).parent / "cases"
PERIOD = 1 / blocks.REFERENCE_HZ


# Decks

def test_complete_sets_parameters_sources_and_control():
    text = "* t\n.param a=1 b=2\nVx x 0 1\n.options rshunt=1e9\n.control\ntran 1p 1n\n.endc\n"
    done = spice.complete(text, {"b": 5}, {"Vx": "Bx x 0 V = 2"}, ".options rshunt=1e8", ".control\nop\n.endc")
    assert ".param a=1 b=5" in done
    assert "Bx x 0 V = 2" in done and "Vx" not in done
    assert ".options rshunt=1e8" in done and "tran" not in done


@pytest.mark.parametrize("values, sources", [({"c": 1}, None), (None, {"Vy": "Vy y 0 1"})])
def test_complete_refuses_a_name_the_deck_lacks(values, sources):
    with pytest.raises(spice.SimulationError):
        spice.complete("* t\n.param a=1\nVx x 0 1\n", values, sources)


@pytest.mark.parametrize("name", ["v2i", "pump", "charge", "filter"])
def test_every_deck_runs_to_the_marker(name):
    assert spice.DONE in blocks.template(name)


def test_ring_and_charge_decks_take_their_generated_sources():
    corner = spice.Corner("tt", "tt", 0.7, 25, 1.0, 1.0, None, Path("header.spice"), Path("cells.spice"))
    timed = blocks.ring_timing(blocks.ring_schedule(blocks.ring_levels(0.7)))
    text = blocks.ring_deck(corner, timed, blocks.ring.STARTS[0], 1e-9, "blocks_ring", 4e-12)
    assert "Bctrl vctrl 0 V =" in text and "Vctrl vctrl" not in text
    assert text.count(".control") == 1 and "tran 4e-12 1e-09" in text
    ref, div = blocks.charge_edges(blocks.ERRORS)
    text = blocks.charge_deck(corner, ref, div, ref[-1] + PERIOD, "blocks_charge", blocks.PUMP_STARTS[1])
    assert "Vdivck divck_source 0 PWL(" in text and "Vgrid grid 0 PWL(" in text
    assert f"{blocks.PUMP_STARTS[1]} {blocks.CHARGE_OPTIONS}" in text
    assert ".param vctrl_level=0.3500 trim=4" in text
    assert "Xdivstage divck div_q div_qb vdd 0 tspc_div2" in text and ".ic v(div_qb)={vdd}" in text
    assert "Xdivbuf div_q div vdd 0 clkbuf" in text


def test_ring_table_runs_the_ring_bench_deck():
    with pytest.raises(spice.SimulationError):
        blocks.template("ring")
    corner = spice.Corner("tt", "tt", 0.7, 25, 1.0, 1.0, None, Path("header.spice"), Path("cells.spice"))
    timed = blocks.ring_timing(blocks.ring_schedule(blocks.ring_levels(0.7)))
    text = blocks.ring_deck(corner, timed, blocks.ring.STARTS[0], 1e-9, "blocks_ring", 4e-12)
    elements = [line for line in spice.template("ring").split("\n") if line[:1] in ("X", "N", "C", ".")
                and not line.startswith((".control", ".endc", ".options", ".param"))]
    assert len(elements) > 10 and all(line in text.split("\n") for line in elements)


def test_stage_clock_rises_ahead_of_each_div_edge_and_half_a_period_later():
    div = np.array([1.5e-9, 1.5e-9 + PERIOD + 10 * PS])
    points = blocks.stage_clock_points(div, 0.7, PERIOD)
    rises = [time for (time, value), (_, before) in zip(points[1:], points[:-1]) if value == 0.7 and before == 0.0]
    starts = np.array(rises) - blocks.EDGE
    expected = np.sort(np.concatenate([div, div + PERIOD / 2])) - blocks.DIV_DELAY
    assert starts == pytest.approx(expected, abs=1e-15)
    assert np.all(np.diff([time for time, _ in points]) >= 0)


def test_a_longer_stage_delay_moves_the_stage_clock_and_its_grid_earlier():
    div = np.array([1.5e-9, 1.5e-9 + PERIOD])
    rises = lambda points: [time for (time, value), (_, before) in zip(points[1:], points[:-1])
                            if value == 0.7 and before == 0.0]
    short = rises(blocks.stage_clock_points(div, 0.7, PERIOD, 40 * PS))
    long = rises(blocks.stage_clock_points(div, 0.7, PERIOD, 60 * PS))
    assert np.array(short) - np.array(long) == pytest.approx(np.full(len(short), 20 * PS), abs=1e-15)
    first = lambda delay: min(time for time, _ in blocks.grid_points(div, div, delay)[1:]
                              if time > blocks.RELEASE + blocks.START_WINDOW)
    assert first(40 * PS) - first(60 * PS) == pytest.approx(20 * PS, abs=1e-15)


def test_pin_errors_take_a_wider_slack_for_the_delay_run():
    time = np.linspace(0, 4e-9, 40001)
    ref = np.clip((time - 1.5e-9) / (20 * PS), 0, 1) * 0.7
    div = np.clip((time - 1.5e-9 - 20 * PS) / (20 * PS), 0, 1) * 0.7
    with pytest.raises(MeasurementError):
        blocks.pin_errors(time, ref, div, 0.35, [1.5e-9], [0.0], PERIOD)
    errors = blocks.pin_errors(time, ref, div, 0.35, [1.5e-9], [0.0], PERIOD, slack=PERIOD / 4)
    assert errors[0] == pytest.approx(20 * PS, abs=0.01 * PS)


def test_every_pump_start_sets_the_shunt_that_the_leak_is_corrected_for():
    for options in blocks.PUMP_STARTS:
        assert spice.complete(blocks.template("pump"), options=options).count("rshunt=") == 1
        assert "rshunt=1e" in options


# Ring schedule and table

def test_schedule_covers_both_ends_and_the_shape_and_holds_band_0_at_the_top():
    levels = blocks.ring_levels(0.7)
    segments = blocks.ring_schedule(levels)
    points = [(band, level) for band, level, _, _ in segments]
    assert len(points) == len(set(points))
    ends = {(band, float(level)) for band in range(16) for level in (levels[0], levels[-1])}
    shape = {(blocks.SHAPE_BAND, float(level)) for level in levels}
    assert set(points) == ends | shape
    divider = [segment for segment in segments if segment[3] == blocks.DIVIDER_WINDOW]
    assert len(divider) == 1 and divider[0][:2] == (0, levels[-1])
    assert segments[0][2] == blocks.START
    for before, after in zip(segments, segments[1:]):
        band_step = abs(after[0] - before[0])
        level_step = after[1] != before[1]
        assert (band_step == 1 and not level_step) or (band_step == 0 and level_step)
        assert after[2] == (blocks.LEVEL_SETTLE if level_step else blocks.slow_period(after[0]))
        if after[3] != blocks.DIVIDER_WINDOW:
            assert after[3] / blocks.slow_period(after[0]) == pytest.approx(blocks.WINDOW_PERIODS)


def test_levels_span_the_control_range():
    levels = blocks.ring_levels(0.665)
    assert levels[0] == pytest.approx(0.15) and levels[-1] == pytest.approx(0.515)
    assert levels.size >= 5


def synthetic_ring(frequencies, timed, vdd=0.7, tail=None):
    """outp as a sine at each segment's own frequency, phase continuous.

    A tail (share, tau) makes every vctrl step approach its frequency as the V2I does: a share of the
    step is still missing at the step and decays with tau.
    """
    time = np.arange(0, timed[-1][4], 1 * PS)
    rate = np.zeros_like(time)
    for (_, _, start, _, stop), f in zip(timed, frequencies):
        rate[(time >= start) & (time < stop)] = f
    if tail is not None:
        share, tau = tail
        for before, after, f_before, f_after in zip(timed, timed[1:], frequencies, frequencies[1:]):
            if after[1] != before[1]:
                later = time >= after[2]
                rate[later] *= 1 - share * (1 - f_before / f_after) * np.exp(-(time[later] - after[2]) / tau)
    phase = np.cumsum(rate) * PS
    return {"time": time, "v(outp)": vdd / 2 * (1 + np.sin(2 * np.pi * phase)),
            "v(outn)": vdd / 2 * (1 - np.sin(2 * np.pi * phase)),
            "v(div)": vdd / 2 * (1 + np.sin(2 * np.pi * phase / 16))}


def law(band, level):
    return (3e9 + 0.1e9 * (15 - band)) * (1 + 0.6 * (level - 0.15)) ** (1 + 0.01 * band)


def test_ring_points_and_table_of_a_synthetic_ring():
    levels = blocks.ring_levels(0.7)
    segments = blocks.ring_schedule(levels)
    timed = blocks.ring_timing(segments)
    table = synthetic_ring([law(band, level) for band, level, _, _ in segments], timed)
    measured = blocks.ring_points(timed, blocks.ring_edges(table, 0.7))
    assert measured[3, float(levels[0])] == pytest.approx(law(3, levels[0]), rel=2e-4)
    freq = blocks.reconstruct(levels, measured)
    expected = np.array([[law(band, level) for level in levels] for band in range(16)])
    assert freq.shape == (16, levels.size)
    assert freq == pytest.approx(expected, rel=1e-3)


# The V2I's NMOS half turning on near 0.3 V left 40% of the vctrl step with a tail of about 0.5 ns
# (ff, band 0, the step from 0.259 to 0.313 V), which 0.7 ns of settling read as 0.13 to 0.26% low.
@pytest.mark.parametrize("settle, within", [(None, 3e-4), (0.7e-9, None)])
def test_table_waits_out_the_v2i_tail(monkeypatch, settle, within):
    if settle is not None:
        monkeypatch.setattr(blocks, "LEVEL_SETTLE", settle)
    levels = blocks.ring_levels(0.7)
    segments = blocks.ring_schedule(levels)
    timed = blocks.ring_timing(segments)
    table = synthetic_ring([law(band, level) for band, level, _, _ in segments], timed, tail=(0.4, 0.5e-9))
    freq = blocks.reconstruct(levels, blocks.ring_points(timed, blocks.ring_edges(table, 0.7)))
    expected = np.array([[law(band, level) for level in levels] for band in range(16)])
    error = np.max(np.abs(freq / expected - 1))
    if within is None:
        assert error > 1e-3
    else:
        assert error < within


# Listed miss: against the recorded full table at ss the reduced table is 0.36% off, against the 0.3% aim.
# That table's first segments (band 0 and band 8 at vlo) read up to 0.58% low, and band 0's shape matches
# a full table of the mended bench within 0.03%, so the miss goes once the recorded tables are read again.
@pytest.mark.parametrize("corner", [
    "tt",
    pytest.param("ss", marks=pytest.mark.xfail(strict=True, reason="reduced ring table 0.36% off at ss")),
])
def test_reduced_table_reproduces_a_full_transistor_table(corner):
    case = json.loads((CASES / f"blocks_ring_reference_{corner}.json").read_text())
    levels, full = np.array(case["vctrl"]), np.array(case["freq"])
    measured = {(band, float(level)): full[band, column] for band in range(16) for column, level in enumerate(levels)}
    freq = blocks.reconstruct(levels, measured)
    assert np.max(np.abs(freq / full - 1)) < 0.003


def test_full_table_runs_every_band_up_from_a_long_start():
    segments = ring_table.segments([3, 4], [0.15, 0.35, 0.55])
    start, settle, window = ring_table.BAND_START, ring_table.SETTLE, ring_table.WINDOW
    assert segments == [(3, 0.15, window, start), (3, 0.35, window, settle), (3, 0.55, window, settle),
                        (4, 0.15, window, start), (4, 0.35, window, settle), (4, 0.55, window, settle)]
    assert start > 2 * settle


@pytest.mark.parametrize("bands, levels", [([], [0.15, 0.55]), ([3], [0.55, 0.15]), ([3], [0.35])])
def test_full_table_refuses_a_garbled_schedule(bands, levels):
    with pytest.raises(ValueError):
        ring_table.segments(bands, levels)


def test_ring_segment_without_edges_raises():
    levels = blocks.ring_levels(0.7)
    timed = blocks.ring_timing(blocks.ring_schedule(levels))
    table = synthetic_ring([4e9] * len(timed), timed)
    dead = (table["time"] > timed[5][2]) & (table["time"] < timed[5][4])
    table["v(outn)"][dead] = 0.0
    with pytest.raises(MeasurementError):
        blocks.ring_points(timed, blocks.ring_edges(table, 0.7))


def test_table_with_a_missing_point_raises():
    levels = np.array([0.15, 0.35, 0.55])
    measured = {(band, float(level)): 4e9 + level for band in range(16) for level in (0.15, 0.55)}
    with pytest.raises(MeasurementError):
        blocks.reconstruct(levels, measured)


# Divider

def clock(frequencies, periods_each=64):
    times, now = [], 0.0
    for f in frequencies:
        for _ in range(periods_each):
            now += 1 / f
            times.append(now)
    return np.array(times)


def test_divider_limit_is_the_fastest_good_period():
    ck = clock([4e9, 5e9, 6e9])
    div = ck[::16]
    assert blocks.divider_limit(ck, div) == pytest.approx(6e9, rel=1e-6)


@pytest.mark.parametrize("order", [[4e9, 5e9, 6e9], [6e9, 5e9, 4e9]])
def test_divider_limit_stops_below_a_slip(order):
    ck = clock(order)
    index = np.arange(0, ck.size, 16)
    # one extra clock edge in a divider period at 6 GHz
    fast = order.index(6e9) * 64
    index[(index > fast + 16)] += 1
    div = ck[index[index < ck.size]]
    limit = blocks.divider_limit(ck, div)
    assert 5e9 * (1 - 1e-6) <= limit < 5.9e9


def test_divider_without_periods_raises():
    ck = clock([4e9])
    with pytest.raises(MeasurementError):
        blocks.divider_limit(ck, ck[:1])


# V2I pole

def one_pole(hertz, pole, gain=3e-4, delay=0.0):
    return gain * np.exp(-2j * np.pi * hertz * delay) / (1 + 1j * hertz / pole)


@pytest.mark.parametrize("pole", [0.5e9, 1.5e9, 7e9])
def test_pole_of_a_one_pole_gain(pole):
    hertz = np.logspace(6, 11, 101)
    assert blocks.pole_from_phase(hertz, one_pole(hertz, pole)) == pytest.approx(pole, rel=1e-3)


def test_pole_of_two_poles_matches_their_phase_lag():
    hertz = np.logspace(6, 11, 101)
    gain = one_pole(hertz, 2e9) / (1 + 1j * hertz / 3e9)
    assert blocks.pole_from_phase(hertz, gain) == pytest.approx(1.2e9, rel=1e-3)


def test_pole_of_a_garbled_or_inverted_gain_raises():
    hertz = np.logspace(6, 11, 101)
    gain = one_pole(hertz, 1e9)
    with pytest.raises(MeasurementError):
        blocks.pole_from_phase(hertz, -gain)
    with pytest.raises(MeasurementError):
        blocks.pole_from_phase(hertz, np.conj(gain))
    gain[3] = np.nan
    with pytest.raises(MeasurementError):
        blocks.pole_from_phase(hertz, gain)
    with pytest.raises(MeasurementError):
        blocks.pole_from_phase(hertz[60:], one_pole(hertz[60:], 1e9))


def test_a_small_lead_from_the_source_zero_gives_no_pole():
    hertz = np.logspace(6, 11, 101)
    # A zero at 15 GHz leads by 0.38 deg at 100 MHz, and one at 5 GHz by 1.15 deg, which is no V2I
    assert blocks.pole_from_phase(hertz, 3e-4 * (1 + 1j * hertz / 15e9)) == math.inf
    with pytest.raises(MeasurementError):
        blocks.pole_from_phase(hertz, 3e-4 * (1 + 1j * hertz / 5e9))
    # A lag that the zero only trims still gives its pole
    gain = one_pole(hertz, 2e9) * (1 + 1j * hertz / 15e9)
    assert blocks.pole_from_phase(hertz, gain) == pytest.approx(1 / (1 / 2e9 - 1 / 15e9), rel=1e-2)


@pytest.mark.parametrize("poles", [[math.inf, 2e9, 1.2e9], [1.2e9, 2e9, math.inf]])
def test_lowest_pole_skips_levels_without_lag_in_either_order(poles):
    assert blocks.lowest_pole(poles) == pytest.approx(1.2e9)


@pytest.mark.parametrize("poles", [[], [math.inf, math.inf], [1e9, math.nan]])
def test_no_lagging_level_or_a_garbled_pole_fails(poles):
    with pytest.raises(MeasurementError):
        blocks.lowest_pole(poles)


# Charge

def trapezoid(time, start, stop, ramp=10 * PS):
    """A unit pulse from start to stop at half height, with linear edges."""
    return np.clip((time - start) / ramp + 0.5, 0, 1) * np.clip((stop - time) / ramp + 0.5, 0, 1)


def pin_clock(time, edges, vdd=0.7, ramp=20 * PS):
    """A pin that crosses vdd/2 rising at each edge and falls half a period later."""
    return vdd * np.clip(sum(trapezoid(time, edge, edge + PERIOD / 2, ramp) for edge in edges), 0, 1)


def pulse_train(errors, icp=50e-6, reset=40 * PS, leak=2e-9, skew=0.0, pin_offset=0.0, step=1 * PS):
    """UP and DN source currents of the two bench pumps, each pump leaking `leak`, and the pins.

    The DIV pin crosses pin_offset after the error asked for, and the pulses follow the pins."""
    ref, div = blocks.charge_edges(errors)
    div = div + pin_offset
    time = np.arange(0, ref[-1] + PERIOD, step)
    up = np.full_like(time, leak)
    dn = np.full_like(time, leak)
    for r, d in zip(ref, div):
        end = max(r, d + skew) + reset
        up += icp * trapezoid(time, r, end)
        dn -= icp * trapezoid(time, d + skew, end)
    return ref, {"time": time, "i(vctrl_up)": up, "i(vctrl_dn)": dn, "v(ref)": pin_clock(time, ref),
                 "v(div)": pin_clock(time, div)}


def test_window_charge_of_a_pulse():
    time = np.arange(0, 1e-9, 1 * PS)
    current = np.where((time >= 100 * PS) & (time < 300 * PS), 50e-6, 0.0)
    assert blocks.window_charge(time, current, 0, 0.9e-9) == pytest.approx(50e-6 * 200 * PS, rel=1e-2)


def test_window_outside_the_waveform_raises():
    time = np.arange(0, 1e-9, 1 * PS)
    with pytest.raises(MeasurementError):
        blocks.window_charge(time, np.zeros_like(time), -1e-10, 0.5e-9)


def test_charge_curve_of_a_pulse_train():
    errors = np.array([0, -10, 10, -100, 100]) * PS
    ref, table = pulse_train(errors, leak=2e-9)
    result = blocks.evaluate_charge(table, ref, errors, 50e-6, 0.35)
    # Icp times the error in ascending order, without the leakage, which the model adds; DIV late
    # raises vctrl
    expected = 50e-6 * np.sort(errors)
    assert result["charge_error"] == pytest.approx(np.sort(errors), abs=0.01 * PS)
    assert result["charge"] == pytest.approx(expected, abs=0.02e-15)
    assert result["charge"][-1] > 0 > result["charge"][0]
    assert result["reset"] == pytest.approx(40 * PS, abs=1 * PS)


@pytest.mark.parametrize("offset", [4 * PS, -6 * PS])
def test_charge_curve_takes_its_errors_at_the_pins(offset):
    # The DIV pin crosses later (or earlier) than asked, and the pump follows the pin: the curve is
    # Icp times the pin error, and its zero is where the pins align
    errors = np.array([0, -20, 20, -100, 100]) * PS
    ref, table = pulse_train(errors, pin_offset=offset)
    result = blocks.evaluate_charge(table, ref, errors, 50e-6, 0.35)
    assert result["charge_error"] == pytest.approx(np.sort(errors) + offset, abs=0.01 * PS)
    assert result["charge"] == pytest.approx(50e-6 * (np.sort(errors) + offset), abs=0.02e-15)
    assert result["lead_error"] == pytest.approx(np.full(blocks.LEAD_CYCLES, offset), abs=0.01 * PS)
    assert result["skew"] == pytest.approx(0.0, abs=0.1 * PS)


def test_pin_error_beyond_the_slack_raises():
    errors = np.array([0, -100, 100]) * PS
    ref, table = pulse_train(errors, pin_offset=blocks.PIN_SLACK + 2 * PS)
    with pytest.raises(MeasurementError, match="at the pins"):
        blocks.evaluate_charge(table, ref, errors, 50e-6, 0.35)


def test_div_stage_in_the_wrong_state_raises():
    # A stage that starts with DIV high rises half a period late in every cycle
    errors = np.array([0, -100, 100]) * PS
    ref, table = pulse_train(errors, pin_offset=PERIOD / 2)
    with pytest.raises(MeasurementError, match="DIV rising edges"):
        blocks.evaluate_charge(table, ref, errors, 50e-6, 0.35)


@pytest.mark.parametrize("skew", [3 * PS, -3 * PS])
def test_skew_is_dn_minus_up(skew):
    errors = np.array([0, -100, 100]) * PS
    ref, table = pulse_train(errors, skew=skew)
    result = blocks.evaluate_charge(table, ref, errors, 50e-6, 0.35)
    assert result["skew"] == pytest.approx(skew, abs=0.1 * PS)


def test_zero_error_cycle_without_a_dn_pulse_raises():
    errors = np.array([0, -100, 100]) * PS
    ref, table = pulse_train(errors)
    table["i(vctrl_dn)"] = np.full_like(table["time"], 2e-9)
    with pytest.raises(MeasurementError):
        blocks.evaluate_charge(table, ref, errors, 50e-6, 0.35)


def test_charge_table_without_its_pins_raises():
    errors = np.array([0, -100, 100]) * PS
    ref, table = pulse_train(errors)
    del table["v(div)"]
    with pytest.raises((MeasurementError, KeyError)):
        blocks.evaluate_charge(table, ref, errors, 50e-6, 0.35)


# Filter

def admittance(hertz, r1, c1, c2, conductance=0.0):
    omega = 2 * np.pi * hertz
    return conductance + 1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * r1 * c1)


@pytest.mark.parametrize("r1, c1, c2", [(6e3, 18e-12, 0.6e-12), (7.2e3, 21.6e-12, 0.72e-12), (4.8e3, 30e-12, 1e-12)])
def test_filter_fit_recovers_r1_c1_c2(r1, c1, c2):
    hertz = np.logspace(np.log10(blocks.FIT_LOW), np.log10(blocks.FIT_HIGH), 81)
    fit = blocks.filter_fit(hertz, admittance(hertz, r1, c1, c2, conductance=2e-9))
    assert fit["r1"] == pytest.approx(r1, rel=1e-6)
    assert fit["c1"] == pytest.approx(c1, rel=1e-6)
    assert fit["c2"] == pytest.approx(c2, rel=1e-6)


def test_filter_fit_refuses_a_resistor_and_a_garbled_sweep():
    hertz = np.logspace(5, 9, 41)
    with pytest.raises(MeasurementError):
        blocks.filter_fit(hertz, np.full(hertz.size, 1e-3, dtype=complex))
    garbled = admittance(hertz, 6e3, 18e-12, 0.6e-12)
    garbled[7] = np.nan
    with pytest.raises(MeasurementError):
        blocks.filter_fit(hertz, garbled)
    with pytest.raises(MeasurementError):
        blocks.filter_fit(hertz[:5], garbled[:5])


def test_a_garbled_or_missing_table_raises(tmp_path):
    path = tmp_path / "blocks_filter.txt"
    with pytest.raises(spice.SimulationError):
        spice.read_table(path, ["frequency", "admittance_re"])
    path.write_text(" frequency admittance_re admittance_im\n 1e5 2e-7 1e-5\n 2e5 x 2e-5\n")
    with pytest.raises(spice.SimulationError):
        spice.read_table(path, ["frequency", "admittance_re"])


# Figures

def test_kvco_near_picks_the_band_nearest_the_target():
    vctrl = np.linspace(0.15, 0.55, 5)
    freq = np.array([[4.0e9 + 1.5e9 * (v - 0.15) - 0.1e9 * band for v in vctrl] for band in range(16)])
    band, level, slope = blocks.kvco_near(vctrl, freq)
    assert freq[band, np.argmin(np.abs(vctrl - level))] == pytest.approx(4.2e9, rel=0.02)
    assert slope == pytest.approx(1.5e9, rel=1e-6)


# Fixtures

FIXTURES = sorted(path for path in CASES.glob("blocks_*.json") if "reference" not in path.name)


def test_the_typical_fixture_is_there():
    assert CASES / "blocks_tt.json" in FIXTURES


@pytest.mark.parametrize("path", FIXTURES, ids=[path.stem for path in FIXTURES])
def test_fixture_loads_and_names_its_run(path):
    blocks = Blocks.from_json(path)
    assert blocks.generated_by.startswith("signoff sim signoff/pudix.toml blocks --corner ")
    assert "run folder" in blocks.generated_by
    assert path.stem.split("_")[1] == blocks.corner
