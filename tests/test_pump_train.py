"""Tests of the pump pulse-train bench: schedule, gate waveforms, charges and figures."""

import re
from pathlib import Path

import numpy as np
import pytest

from pudix import measure, spice
from pudix.bench import pump_train

PS = 1e-12
NS = 1e-9
ICP = 46e-6
CORNER = spice.Corner("tt", "tt", 0.7, 25, 1.0, 1.0, Path("."), Path("header.spice"), Path("cells.spice"))


def pwl_wave(text):
    values = np.array([float(word) for word in text.split()])
    return values[0::2], values[1::2]


def ideal_current(rows, scale=None, idle=0.0, step=1 * PS, stop=None):
    """A pump current of Icp times scale during each pulse, on a 1 ps grid, with an idle offset."""
    scale = np.ones(len(rows)) if scale is None else np.asarray(scale)
    stop = rows[-1][0] + 2 / pump_train.REFERENCE_HZ if stop is None else stop
    samples = np.arange(int(round(stop / step)))
    time = samples * step
    current = np.full(time.size, idle)
    for (start, width, _), factor in zip(rows, scale):
        first = int(round(start / step))
        current[(samples >= first) & (samples < first + int(round(width / step)))] += ICP * factor
    return time, current


def test_schedule_spaces_pulses_by_the_period_and_returns_each_train():
    rows, returns, hold = pump_train.schedule(widths=(25 * PS, 100 * PS), pulses=3, rest=2,
                                              long_short=(200 * PS, 25 * PS))
    starts = np.array([row[0] for row in rows])
    assert [row[1] for row in rows] == [25 * PS] * 3 + [100 * PS] * 3 + [200 * PS, 25 * PS]
    assert [row[1] for row in returns] == [row[1] for row in rows]
    assert [row[2] for row in rows] == [0, 0, 0, 1, 1, 1, 2, 2]
    # three UP pulses, a gap of two cycles, three DN pulses and a rest of two cycles
    assert np.allclose(np.diff(starts), [4 * NS, 4 * NS, 24 * NS, 4 * NS, 4 * NS, 24 * NS, 4 * NS])
    assert returns[0][0] == pytest.approx(starts[2] + 8 * NS)
    assert hold == pytest.approx(returns[-1][0] + 12 * NS)


def test_gate_pulses_are_their_width_at_mid_swing():
    rows, _, hold = pump_train.schedule(widths=(25 * PS, 150 * PS), pulses=1, long_short=())
    time, level = pwl_wave(pump_train.gate_pwl(rows, 0.7, stop=hold))
    falls = measure.crossings(time, level, 0.35, rising=False)
    rises = measure.crossings(time, level, 0.35, rising=True)
    assert np.allclose(rises - falls, [25 * PS, 150 * PS])
    assert np.allclose(falls, [row[0] for row in rows])
    _, complement = pwl_wave(pump_train.gate_pwl(rows, 0.7, stop=hold, inverted=True))
    assert np.allclose(level + complement, 0.7)


def test_dn_gate_carries_the_returns_and_then_holds():
    returns = [(4 * NS, 50 * PS, 0)]
    time, level = pwl_wave(pump_train.gate_pwl(returns, 0.7, stop=12 * NS, inverted=True, hold=8 * NS))
    rises = measure.crossings(time, level, 0.35, rising=True)
    assert np.allclose(rises, [4 * NS, 8 * NS])
    assert level[-1] == 0.7


def test_zero_width_pulses_leave_the_gate_alone():
    rows = [(4 * NS, 0.0, 0)]
    _, level = pwl_wave(pump_train.gate_pwl(rows, 0.7, stop=10 * NS))
    assert np.all(level == 0.7)


def test_overlapping_pulses_fail():
    with pytest.raises(pump_train.TrainError):
        pump_train.gate_pwl([(4 * NS, 200 * PS, 0), (4.1 * NS, 25 * PS, 0)], 0.7)


def test_charges_are_icp_times_width_less_the_idle_current():
    rows, _, _ = pump_train.schedule(widths=(50 * PS, 200 * PS), pulses=2, rest=1, long_short=())
    time, current = ideal_current(rows, idle=-0.2e-6)
    charges, idle = pump_train.pulse_charges(time, current, rows)
    assert idle == pytest.approx(-0.2e-6)
    assert np.allclose(charges, ICP * np.array([50, 50, 200, 200]) * PS, rtol=1e-3)


def test_a_pump_that_moves_after_a_long_pulse_is_caught_in_either_order():
    rows, _, _ = pump_train.schedule(widths=(25 * PS, 200 * PS), pulses=3, rest=1, long_short=(200 * PS, 25 * PS))
    for scale, worst in (([1, 1, 1, 1, 1.1, 1, 1, 0.8], 20), ([1, 1, 1, 1, 0.9, 1, 1, 1.3], 30)):
        time, current = ideal_current(rows, scale)
        charges, _ = pump_train.pulse_charges(time, current, rows)
        figures = pump_train.train_figures(rows, charges, ICP)
        assert figures["train_memory_worst_pct"] == pytest.approx(worst, abs=0.2)
        assert figures["charge_ratio_worst_pct"] == pytest.approx(worst, abs=0.2)


def test_an_icp_off_by_two_is_caught_by_the_ratio_but_not_the_memory():
    rows, _, _ = pump_train.schedule(widths=(50 * PS, 100 * PS), pulses=2, rest=1, long_short=())
    time, current = ideal_current(rows)
    charges, _ = pump_train.pulse_charges(time, current, rows)
    figures = pump_train.train_figures(rows, charges, 2 * ICP)
    assert figures["charge_ratio_min"] == pytest.approx(0.5, abs=1e-3)
    assert figures["train_memory_worst_pct"] == pytest.approx(0, abs=0.1)


def test_a_pump_of_the_wrong_sign_fails():
    rows, _, _ = pump_train.schedule(widths=(50 * PS,), pulses=2, rest=1, long_short=())
    time, current = ideal_current(rows)
    charges, _ = pump_train.pulse_charges(time, -current, rows)
    with pytest.raises(pump_train.TrainError):
        pump_train.train_figures(rows, charges, ICP)


def test_held_current_is_the_window_mean():
    time = np.arange(0, 10, 0.5) * NS
    current = np.where(time >= 5 * NS, 40e-6, 0.0)
    assert pump_train.held_current(time, current, 6 * NS, 9 * NS) == pytest.approx(40e-6)


ROWS = [(4 * NS, 50 * PS, 0), (8 * NS, 50 * PS, 0)]
TIME = np.arange(0, 12, 0.001) * NS
CURRENT = np.zeros(TIME.size)

GARBLED = {
    "unequal": lambda: pump_train.pulse_charges(TIME, CURRENT[:-1], ROWS),
    "no pulses": lambda: pump_train.pulse_charges(TIME, CURRENT, []),
    "outside": lambda: pump_train.pulse_charges(TIME, CURRENT, ROWS + [(20 * NS, 50 * PS, 0)]),
    "no idle time": lambda: pump_train.pulse_charges(TIME, CURRENT, [(0.5 * NS, 50 * PS, 0)]),
    "nan": lambda: pump_train.pulse_charges(TIME, np.where(TIME > 5 * NS, np.nan, 0.0), ROWS),
    "backwards": lambda: pump_train.pulse_charges(TIME[::-1], CURRENT, ROWS),
    "count": lambda: pump_train.train_figures(ROWS, [1e-15], ICP),
    "no icp": lambda: pump_train.train_figures(ROWS, [1e-15, 1e-15], 0.0),
    "only zero widths": lambda: pump_train.train_figures([(4 * NS, 0.0, 0)], [0.0], ICP),
    "text": lambda: pump_train.train_figures(ROWS, ["a", "b"], ICP),
    "empty hold": lambda: pump_train.held_current(TIME, CURRENT, 20 * NS, 21 * NS),
}


@pytest.mark.parametrize("call", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_input_fails(call):
    with pytest.raises(measure.MeasurementError):
        call()


def test_deck_runs_to_the_marker_with_one_option_line_and_control_block():
    text = spice.template("pump_train")
    assert text.startswith("* PUDIX")
    assert spice.DONE in text.split(".control")[1]
    assert len(re.findall(r"^\.options?\s", text, re.MULTILINE)) == 1
    assert len(re.findall(r"^\.control\s*$", text, re.MULTILINE)) == 1


def test_train_deck_carries_the_gate_waveforms_and_the_run_values():
    rows, returns, hold = pump_train.schedule()
    text = pump_train.train_deck(CORNER, 5, 0.31, rows, returns, hold)
    assert "vctrl_level=0.3100" in text and "trim=5" in text
    for name in ("Vupn", "Vupp", "Vdnp", "Vdnn", "Vshort"):
        assert re.search(rf"^{name} \S+ 0 PWL\(", text, re.MULTILINE), name
    assert f"tran {pump_train.MAX_STEP:.4g} {hold + pump_train.HOLD:.6e}" in text


def test_corners_come_from_the_limits_file(tmp_path):
    corner = pump_train.prepare("ss", tmp_path / "ss")
    assert (corner.vdd, corner.temp, corner.rscale, corner.cscale) == (0.665, 125, 1.2, 1.2)
    header = corner.header.read_text()
    assert "7nm_SS.pm" in header and ".temp 125" in header
    assert ".subckt cp_amp" in corner.netlist.read_text()
    with pytest.raises(spice.SimulationError):
        pump_train.prepare("sf", tmp_path / "sf")
