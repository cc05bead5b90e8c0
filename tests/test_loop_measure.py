import re

import numpy as np
import pytest

from pudix import measure, spice
from pudix.bench import loop, step, transistor


def chirp(f0, change, periods):
    """Rising edges of a clock whose frequency moves linearly in time by `change` (a fraction) over the run."""
    length = periods / f0
    rate = change / length
    # phase f0 (t + rate t^2 / 2) reaches each whole cycle
    cycles = np.arange(periods + 1)
    if rate == 0:
        return cycles / f0
    return (-1 + np.sqrt(1 + 2 * rate * cycles / f0)) / rate


# Preset error

@pytest.mark.parametrize("ppm", [25.0, -40.0])
def test_preset_error_in_ppm(ppm):
    assert transistor.frequency_error_ppm(4e9 * (1 + ppm * 1e-6), 4e9) == pytest.approx(ppm, rel=1e-6)


@pytest.mark.parametrize("frequency, target", [(0.0, 4e9), (4e9, -1.0), (float("nan"), 4e9)])
def test_preset_error_refuses_bad_input(frequency, target):
    with pytest.raises(measure.MeasurementError):
        transistor.frequency_error_ppm(frequency, target)


# Held-run drift

@pytest.mark.parametrize("change", [0.002, -0.0008])
def test_held_drift_of_a_chirp(change):
    edges = chirp(4e9, change, 40)
    expected = change / (1 + change / 2) * 100
    assert transistor.frequency_drift_pct(edges) == pytest.approx(expected, rel=0.02)


def test_held_drift_of_a_steady_clock():
    assert transistor.frequency_drift_pct(np.arange(30) / 4e9 + 1e-9) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("edges", [[1e-9, 2e-9, 3e-9], [1e-9, 3e-9, 2e-9, 4e-9], [1e-9, float("nan"), 3e-9, 4e-9],
                                   "edges"])
def test_held_drift_refuses_bad_edges(edges):
    with pytest.raises(measure.MeasurementError):
        transistor.frequency_drift_pct(edges)


# Phase-error drift

@pytest.mark.parametrize("slope", [0.1e-12, -0.04e-12])
def test_phase_drift_of_a_ramp(slope):
    errors = -3e-12 + slope * np.arange(20)
    assert transistor.phase_drift(errors) == pytest.approx(19 * slope, rel=1e-9)


def test_phase_drift_ignores_a_steady_error():
    assert transistor.phase_drift(np.full(20, 4e-12)) == pytest.approx(0.0, abs=1e-18)


def test_phase_drift_of_a_settling_tail_is_its_whole_move():
    errors = -2.8e-12 - 8.2e-12 * np.exp(-np.arange(20) / 6.0)
    assert transistor.phase_drift(errors) == pytest.approx(8.2e-12 * (1 - np.exp(-19 / 6.0)), rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_phase_drift_sees_a_hump(sign):
    errors = sign * (2e-12 + 1.2e-12 * np.sin(np.pi * np.arange(20) / 19))
    assert transistor.phase_drift(errors) == pytest.approx(sign * 1.2e-12 * np.sin(np.pi * 9 / 19), rel=1e-9)


@pytest.mark.parametrize("errors", [[1e-12, 2e-12], ["a", "b", "c"], [[1e-12, 2e-12, 3e-12]], [1e-12, np.inf, 0.0]])
def test_phase_drift_refuses_bad_errors(errors):
    with pytest.raises(measure.MeasurementError):
        transistor.phase_drift(errors)


# Deck completion and the start point

def test_parameters_are_set_once():
    text = ".param band=8 trim=4\n.param ref_first=9n\nVref a 0 {ref_first}\n"
    done = spice.complete(text, {"band": 11, "ref_first": 7.5e-9})
    assert ".param band=11 trim=4" in done
    assert ".param ref_first=7.5e-09" in done
    assert "Vref a 0 {ref_first}" in done


@pytest.mark.parametrize("text", [".param band=8\n", ".param trim=4 trim=5\n"])
def test_a_parameter_missing_or_repeated_fails(text):
    with pytest.raises(spice.SimulationError):
        spice.complete(text, {"trim": 3})


def test_the_bench_decks_take_every_value():
    spice.complete(spice.template("loop"), {"band": 1, "trim": 2, "cp_en": 0, "ref_period": 4e-9,
                                                      "ref_first": 1e-9, "release": 1e-9, "ref_edge": 200e-12})
    spice.complete(spice.template("loop_start"), {"band": 1, "trim": 2, "cp_en": 0, "vctrl_hold": 0.3})


def test_start_nodes_map_into_the_ip():
    voltages = {"v(ioff)": 0.34, "v(xring.p1)": 0.05, "v(out)": 0.7, "v(b3)": 0.7, "v(vdd)": 0.7,
                "v(n.xbias.nbias#di)": 0.1}
    assert transistor.node_map(voltages) == {"xdut.ioff": 0.34, "xdut.xring.p1": 0.05, "out": 0.7}


def test_start_holds_pon_high_and_leaves_the_inverted_pon_to_the_whole_deck():
    text = spice.template("loop_start")
    assert re.findall(r"^Vpon pon 0 (\S+)$", text, re.MULTILINE) == ["{vdd}"]
    voltages = {"v(xv2i.ig)": 0.3432, "v(xv2i.ponb)": 0.0, "v(pon)": 0.7, "v(ioff)": 0.3431}
    assert transistor.node_map(voltages) == {"xdut.xv2i.ig": 0.3432, "xdut.ioff": 0.3431}


def test_start_fallbacks_keep_the_shunts_of_the_whole_deck():
    shunt = lambda text: re.findall(r"rshunt=(\S+)", text)
    assert shunt(spice.template("loop_start")) == shunt(spice.template("loop")) == ["1e10"]
    assert transistor.STARTS[0] == ""
    assert all(not shunt(options) for options in transistor.STARTS)


def test_first_point_of_a_rawfile(tmp_path):
    path = tmp_path / "start.raw"
    path.write_text("Title: t\nNo. Variables: 3\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n"
                    "\t2\ti(v1)\tcurrent\nValues:\n 0\t0.0\n\t0.25\n\t-1e-6\n\n 1\t1e-12\n\t0.26\n\t-1e-6\n")
    assert transistor.read_first_point(path) == {"v(a)": 0.25}


def test_a_cut_rawfile_fails(tmp_path):
    path = tmp_path / "start.raw"
    path.write_text("Title: t\nNo. Variables: 3\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n")
    with pytest.raises(spice.SimulationError):
        transistor.read_first_point(path)


# Alignment

def test_reference_is_placed_against_the_first_divider_edge_after_pon():
    edges = np.array([0.2e-9, transistor.RELEASE + 0.5e-9, transistor.RELEASE + 2e-9, transistor.RELEASE + 6e-9])
    first = transistor.first_edge(edges, 2e-12, 20e-12, 0.0)
    assert first == pytest.approx(transistor.RELEASE + 2e-9 - 2e-12 - 10e-12)
    assert transistor.first_edge(edges, -3e-12, 20e-12, 0.0) - first == pytest.approx(5e-12)


def test_a_slow_reference_ramp_starts_half_its_edge_earlier():
    edges = np.array([transistor.RELEASE + 2e-9, transistor.RELEASE + 6e-9])
    fast = transistor.first_edge(edges, 2e-12, 20e-12, 0.0)
    assert transistor.first_edge(edges, 2e-12, 200e-12, 0.0) == pytest.approx(fast - 90e-12)


def test_a_ramp_placed_so_crosses_half_way_at_its_aim():
    edge, aim = 200e-12, 9e-9
    start = aim - transistor.ref_crossing(edge)
    time = np.linspace(8e-9, 10e-9, 4001)
    ramp = np.clip((time - start) / edge, 0, 1) * 0.7
    assert measure.crossings(time, ramp, 0.35)[0] == pytest.approx(aim, abs=1e-15)


# REF edge from the environment

@pytest.mark.parametrize("text, edge", [("200e-12", 200e-12), ("5e-11", 50e-12), (" 1.5e-10 ", 150e-12)])
def test_reference_edge_from_the_environment(text, edge):
    assert transistor.ref_edge_from_environment({"PUDIX_REF_EDGE": text}) == pytest.approx(edge)


def test_reference_edge_defaults_to_the_bench_edge():
    assert transistor.ref_edge_from_environment({}) == 20e-12


@pytest.mark.parametrize("text", ["200p", "", "fast", "0", "-20e-12", "nan", "inf"])
def test_a_garbled_or_non_positive_reference_edge_fails(text):
    with pytest.raises(spice.SimulationError):
        transistor.ref_edge_from_environment({"PUDIX_REF_EDGE": text})


@pytest.mark.parametrize("edge", [1.5e-9, 0.0])
def test_a_reference_edge_that_does_not_fit_the_period_fails(edge):
    setting = transistor.Setting(8, 3, 0.34, 0.34)
    with pytest.raises(spice.SimulationError):
        transistor.whole_deck(None, setting, 1, {}, 2.2e-12, 1e-9, 4e-9, 1e-9, "x", ref_edge=edge)


def held_run(vctrl, frequency):
    setting = transistor.Setting(8, 3, vctrl, vctrl - 0.01)
    start = {"xdut.vctrl": vctrl, "xdut.vc1": vctrl - 0.01, "xdut.xring.gate": 0.31}
    return transistor.Held(setting, frequency, 0.0, 0.0, np.array([8.2e-9]), start, 1.1e-12, 5941)


@pytest.mark.parametrize("error", [+16e-6, -13.5e-6])
def test_the_run_in_lock_takes_out_the_last_held_error_by_the_secant(error):
    target, gain = 4e9, 2.5e9
    runs = [held_run(0.32, target * (1 + error) - gain * 0.005), held_run(0.325, target * (1 + error))]
    locked = transistor.lock_start(runs, None, target, 0.735)
    move = -target * error / gain
    assert locked.setting.vctrl == pytest.approx(0.325 + move, abs=1e-12)
    assert locked.setting.vc1 == pytest.approx(0.315 + move, abs=1e-12)
    assert locked.start["xdut.vctrl"] == locked.setting.vctrl
    assert locked.start["xdut.vc1"] == locked.setting.vc1
    assert locked.start["xdut.xring.gate"] == 0.31
    assert locked.div_edges[0] == pytest.approx(8.2e-9 * (1 + error), rel=1e-9)
    assert locked.ref_lag == runs[-1].ref_lag and runs[-1].div_edges[0] == 8.2e-9
    assert runs[-1].start["xdut.vctrl"] == 0.325


def test_the_run_in_lock_fails_on_a_falling_secant():
    runs = [held_run(0.32, 4.001e9), held_run(0.325, 4.0001e9)]
    with pytest.raises(spice.SimulationError):
        transistor.lock_start(runs, None, 4e9, 0.7)


def test_the_pin_lag_moves_the_ramp_earlier_by_the_lag():
    edges = np.array([transistor.RELEASE + 2e-9, transistor.RELEASE + 6e-9])
    plain = transistor.first_edge(edges, 2e-12, 200e-12, 0.0)
    assert transistor.first_edge(edges, 2e-12, 200e-12, 1.2e-12) == pytest.approx(plain - 1.2e-12, abs=1e-18)
    assert transistor.first_edge(edges, 2e-12, 200e-12, -0.4e-12) == pytest.approx(plain + 0.4e-12, abs=1e-18)


@pytest.mark.parametrize("lag", [1.2e-12, -0.5e-12])
def test_pin_lag_of_crossings_a_whole_number_of_periods_from_the_aim(lag):
    aim, period = 8.21e-9, 4e-9
    crossings = aim + lag + period * np.array([0, 1, 2])
    assert transistor.pin_lag(crossings, aim, period) == pytest.approx(lag, abs=1e-16)


def test_pin_lag_of_a_ramp_through_a_source_resistance_is_its_time_constant():
    tau, edge, start, vdd = 0.8e-12, 20e-12, 8.2e-9, 0.7
    time = np.arange(8.1e-9, 8.3e-9, 0.01e-12)
    source = np.clip((time - start) / edge, 0, 1) * vdd
    pin = np.zeros_like(source)
    for index in range(1, time.size):
        step = time[index] - time[index - 1]
        pin[index] = pin[index - 1] + (source[index] - pin[index - 1]) * step / tau
    crossings = measure.crossings(time, pin, vdd / 2)
    assert transistor.pin_lag(crossings, start + transistor.ref_crossing(edge), 4e-9) == pytest.approx(tau, rel=0.02)


@pytest.mark.parametrize("crossings", [[], [8.2e-9, np.nan], [8.2e-9 + 1.2e-12, 12.2e-9 + 1.5e-12], [9.4e-9]])
def test_a_missing_moving_or_stray_reference_crossing_fails(crossings):
    with pytest.raises(measure.MeasurementError):
        transistor.pin_lag(np.array(crossings), 8.2e-9, 4e-9)


def test_pin_lag_needs_a_positive_period():
    with pytest.raises(measure.MeasurementError):
        transistor.pin_lag(np.array([8.2e-9]), 8.2e-9, 0.0)


def test_alignment_needs_a_divider_edge_after_pon():
    with pytest.raises(spice.SimulationError):
        transistor.first_edge(np.array([0.2e-9, transistor.RELEASE + 0.5e-9]), 0.0, 20e-12, 0.0)


# Model agreement of the step bench

def decay(cycles=60):
    return 100e-12 * np.exp(-np.arange(cycles) / 12.0) * np.cos(np.arange(cycles) / 5.0)


@pytest.mark.parametrize("cycle, moved", [(10, 5e-12), (40, -7e-12)])
def test_step_deviation_is_the_worst_cycle(cycle, moved):
    model = decay()
    errors = model.copy()
    errors[cycle] += moved
    errors[3] += 1e-12
    assert step.deviation_pct(errors, model) == pytest.approx(abs(moved) / 100e-12 * 100, rel=1e-9)
    assert step.deviation_pct(model, errors) == pytest.approx(abs(moved) / 100e-12 * 100, rel=1e-9)


def test_step_deviation_scales_with_the_initial_error():
    model = decay()
    assert step.deviation_pct(model + 2e-12, model, initial=50e-12) == pytest.approx(4.0, rel=1e-9)


@pytest.mark.parametrize("errors, model", [(decay(60), decay(59)), (decay(0), decay(0)),
                                           (np.full(60, np.nan), decay(60))])
def test_step_deviation_refuses_unlike_responses(errors, model):
    with pytest.raises(measure.MeasurementError):
        step.deviation_pct(errors, model)


# Figures of the run in lock

def clock(time, rises, vdd, edge=20e-12):
    """A clock that crosses vdd/2 rising at each given time and stays high for half its spacing."""
    spacing = np.median(np.diff(rises))
    points = []
    for rise in rises:
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, vdd), (rise + spacing / 2 - edge / 2, vdd),
                   (rise + spacing / 2 + edge / 2, 0.0)]
    times, values = zip(*points)
    return np.interp(time, times, values)


# Bias ripple of each net in the synthetic run, peak to peak in volts, and its frequency
RIPPLES = {"vref": 0.474, "iref": 2.6e-3, "iamp": 3.4e-3, "ioff": 2.6e-3, "pb": 1.1e-3, "ig": 1.9e-3}
TONE_HZ = 5.49e9

# The swing is a cosine about the middle of the measured cycles, so a fitted line leaves it whole
LEAD_IN = 15
CENTRE = LEAD_IN + (loop.CYCLES - 1) / 2


def cosine_swing(swing, cycles):
    """Peak-to-peak of the synthetic swing over the measured cycles."""
    return abs(swing) / 2 * np.ptp(np.cos(2 * np.pi * (np.arange(loop.CYCLES) - (loop.CYCLES - 1) / 2) / cycles))


def locked_table(offset, ramp, beta=0.02, tone=1.0, swing=0.0, swing_cycles=15):
    fref, vdd = 250e6, 0.7
    ref_edges = 1e-9 + np.arange(LEAD_IN + loop.CYCLES + 1) / fref
    time = np.arange(0, ref_edges[-1] + 1e-9, 0.5e-12)
    cycle = np.arange(ref_edges.size)
    errors = offset + ramp * cycle / (loop.CYCLES - 1) + swing / 2 * np.cos(2 * np.pi * (cycle - CENTRE) / swing_cycles)
    cycles = np.arange(int(16 * (time[-1] - 0.2e-9) * fref))
    outs = 0.1e-9 + cycles / (16 * fref) + beta / (2 * np.pi * 16 * fref) * np.sin(2 * np.pi * tone * cycles / 16)
    table = {"time": time, "v(ref)": clock(time, ref_edges, vdd), "v(div)": clock(time, ref_edges + errors, vdd),
             "v(out)": clock(time, outs, vdd), "i(vdd)": np.full_like(time, -2e-3)}
    for share, vector in zip(SHARES, transistor.PROBES.values()):
        table[vector] = np.full_like(time, 2e-3 * share)
    for net, vector in transistor.BIAS_NETS.items():
        table[vector] = 0.3 + RIPPLES[net] / 2 * np.cos(2 * np.pi * TONE_HZ * time)
    return table, vdd, ref_edges, fref, LEAD_IN


SHARES = np.arange(1, len(transistor.BLOCKS) + 1) / np.sum(np.arange(1, len(transistor.BLOCKS) + 1))


@pytest.mark.parametrize("offset, ramp", [(-4e-12, 0.5e-12), (6e-12, -2e-12)])
def test_lock_figures_read_the_measured_cycles(offset, ramp):
    table, vdd, ref_edges, fref, _ = locked_table(offset, ramp)
    figures = loop.lock_figures(table, vdd, ref_edges, fref, LEAD_IN)
    start = LEAD_IN / (loop.CYCLES - 1)
    mean = offset + ramp * (start + 0.5)
    assert figures["phase_offset_ps"] == pytest.approx(mean * 1e12, abs=0.01)
    assert figures["static_phase_error_ps"] == pytest.approx(abs(mean) * 1e12, abs=0.01)
    assert figures["drift_ps"] == pytest.approx(ramp * 1e12, abs=0.01)
    assert figures["initial_error_ps"] == pytest.approx(offset * 1e12, abs=0.01)
    assert figures["power_mw"] == pytest.approx(1.4, rel=1e-6)
    assert figures["spur_dbc"] == pytest.approx(20 * np.log10(0.01), abs=0.2)
    for share, block in zip(SHARES, transistor.BLOCKS):
        assert figures[f"power_{block}_mw"] == pytest.approx(1.4 * share, rel=1e-6)
    assert figures["power_sum_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["out_duty_pct"] == pytest.approx(50.0, abs=0.05)
    assert figures["out_rise_ps"] == pytest.approx(16.0, abs=0.01)
    assert figures["out_fall_ps"] == pytest.approx(16.0, abs=0.01)


@pytest.mark.parametrize("lead_in", [5, 10])
def test_a_shorter_lead_in_reads_earlier_cycles(lead_in):
    # the ramp runs on through the table, so the mean of cycles lead_in to lead_in + 19 tells the window
    offset, ramp = -4e-12, 0.5e-12
    table, vdd, ref_edges, fref, _ = locked_table(offset, ramp)
    figures = loop.lock_figures(table, vdd, ref_edges, fref, lead_in)
    mean = offset + ramp * (lead_in + (loop.CYCLES - 1) / 2) / (loop.CYCLES - 1)
    assert figures["phase_offset_ps"] == pytest.approx(mean * 1e12, abs=0.01)
    assert figures["drift_ps"] == pytest.approx(ramp * 1e12, abs=0.01)


def test_the_spur_floor_reads_no_tone_at_the_reference():
    figures = loop.lock_figures(*locked_table(0.0, 0.0))
    assert figures["spur_dbc"] == pytest.approx(-40.0, abs=0.2)
    assert figures["spur_floor_dbc"] < -90


def test_the_spur_floor_reads_a_tone_between_the_harmonics():
    figures = loop.lock_figures(*locked_table(0.0, 0.0, tone=loop.FLOOR_RATIO))
    assert figures["spur_floor_dbc"] == pytest.approx(-40.0, abs=0.2)
    assert figures["spur_dbc"] < -90


def test_lock_figures_show_a_block_left_out_of_the_sum():
    table, vdd, ref_edges, fref, _ = locked_table(0.0, 0.0)
    table[transistor.PROBES["ring"]] = np.zeros_like(table["time"])
    figures = loop.lock_figures(table, vdd, ref_edges, fref, LEAD_IN)
    assert figures["power_sum_error_pct"] == pytest.approx(-SHARES[transistor.BLOCKS.index("ring")] * 100, rel=1e-6)


def test_lock_figures_need_the_whole_window():
    table, vdd, ref_edges, fref, _ = locked_table(0.0, 0.0)
    cut = table["time"] < ref_edges[LEAD_IN + 5]
    with pytest.raises(measure.MeasurementError):
        loop.lock_figures({name: values[cut] for name, values in table.items()}, vdd, ref_edges, fref, LEAD_IN)


# Stimulus in the bench deck

def deck_bit(code, weight):
    """The deck's .func bit(code, weight), in Python."""
    return int(np.floor(code / weight) - 2 * np.floor(code / (2 * weight)))


def test_codes_are_least_significant_first():
    text = spice.template("loop")
    assert "bit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}" in text
    for name, width in (("b", 4), ("t", 3)):
        weights = [int(re.search(rf"^V{name}{bit} {name}{bit}_source 0 {{vdd\*bit\(\w+, (\d+)\)}}", text, re.M).group(1))
                   for bit in range(width)]
        assert weights == [1 << bit for bit in range(width)]
    assert [deck_bit(6, 1 << bit) for bit in range(4)] == [0, 1, 1, 0]
    assert [deck_bit(1, 1 << bit) for bit in range(3)] == [1, 0, 0]


def test_reference_rises_at_ref_first_over_its_edge():
    text = spice.template("loop")
    assert "Vref ref_source 0 PULSE(0 {vdd} {ref_first} {ref_edge} {ref_edge} {ref_period/2 - ref_edge} " \
           "{ref_period})" in text
    assert re.search(r"^\.param .*\bref_edge=20p\b", text, re.M)
    assert transistor.REF_EDGE == 20e-12
    assert "Rref ref_source ref 200" in text
    assert "Cout out 0 20f" in text


# Phase swing and bias ripple of the run in lock

@pytest.mark.parametrize("swing", [0.65e-12, -0.2e-12])
def test_lock_figures_read_the_phase_swing(swing):
    figures = loop.lock_figures(*locked_table(-1e-12, 0.0, swing=swing))
    expected = cosine_swing(swing, 15) * 1e12
    assert expected == pytest.approx(abs(swing) * 1e12, rel=0.02)
    assert figures["phase_pp_ps"] == pytest.approx(expected, abs=0.005)
    assert figures["phase_pp_detrended_ps"] == pytest.approx(expected, abs=0.005)


@pytest.mark.parametrize("ramp", [0.6e-12, -0.6e-12])
def test_lock_figures_keep_the_drift_in_the_raw_swing(ramp):
    figures = loop.lock_figures(*locked_table(-1e-12, ramp, swing=0.1e-12, swing_cycles=5))
    raw = np.ptp(ramp * np.arange(loop.CYCLES) / (loop.CYCLES - 1)
                 + 0.05e-12 * np.cos(2 * np.pi * (np.arange(loop.CYCLES) - (loop.CYCLES - 1) / 2) / 5))
    assert figures["phase_pp_ps"] == pytest.approx(raw * 1e12, abs=0.005)
    assert figures["phase_pp_detrended_ps"] == pytest.approx(cosine_swing(0.1e-12, 5) * 1e12, abs=0.005)


def test_lock_figures_read_the_bias_ripple():
    figures = loop.lock_figures(*locked_table(0.0, 0.0))
    for net, ripple in RIPPLES.items():
        assert figures[f"{net}_pp_uv"] == pytest.approx(ripple * 1e6, rel=0.002)
    assert figures["bias_pp_uv"] == pytest.approx(RIPPLES["vref"] * 1e6, rel=0.002)


@pytest.mark.parametrize("net", ["vref", "pb"])
def test_a_bias_net_left_unsaved_fails(net):
    table, vdd, ref_edges, fref, _ = locked_table(0.0, 0.0)
    del table[transistor.BIAS_NETS[net]]
    with pytest.raises(measure.MeasurementError):
        loop.lock_figures(table, vdd, ref_edges, fref, LEAD_IN)


def test_the_bias_nets_are_saved_by_their_names_in_the_ip():
    assert transistor.BIAS_NETS == {"vref": "v(xdut.vref)", "iref": "v(xdut.iref)", "iamp": "v(xdut.iamp)",
                                    "ioff": "v(xdut.ioff)", "pb": "v(xdut.xbias.pb)", "ig": "v(xdut.xv2i.ig)"}
    assert set(transistor.BIAS_NETS.values()) <= set(transistor.LOCKED_SAVED)


# Step limits

def corner_named(name):
    return spice.Corner(name, name[:2], 0.7, 25, 1.0, 1.0, None, None, None)


def test_every_corner_has_its_own_lead_in():
    assert set(loop.LEAD_INS) == {"tt", "ss", "ff"}
    assert transistor.per_corner(loop.LEAD_INS, corner_named("ss"), "lead-in") == 15
    assert transistor.per_corner(loop.LEAD_INS, corner_named("tt"), "lead-in") == 5
    with pytest.raises(spice.SimulationError):
        transistor.per_corner(loop.LEAD_INS, corner_named("nokit"), "lead-in")


@pytest.mark.parametrize("steps", [loop.STEPS, step.STEPS])
def test_every_bench_corner_has_its_own_step_limit(steps):
    assert set(steps) == {"tt", "ss", "ff"}
    for name, limit in steps.items():
        assert transistor.per_corner(steps, corner_named(name)) == limit
        assert 1e-12 <= limit <= 4.4e-12


def test_the_step_limits_differ_by_corner_as_the_study_found():
    assert transistor.per_corner(step.STEPS, corner_named("tt")) == 4.4e-12
    assert transistor.per_corner(step.STEPS, corner_named("ff")) == 2.2e-12
    assert transistor.per_corner(loop.STEPS, corner_named("ss")) == 3.3e-12
    assert transistor.per_corner(loop.STEPS, corner_named("tt")) == 2.2e-12


@pytest.mark.parametrize("name", ["nokit", "tt_temp_25", ""])
def test_a_corner_without_a_step_limit_fails(name):
    with pytest.raises(spice.SimulationError):
        transistor.per_corner(loop.STEPS, corner_named(name))


# First correction of the held runs

class RingTable:
    def __init__(self, vctrl, freq):
        self.vctrl, self.freq = vctrl, freq


LEVELS = [0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55]


@pytest.mark.parametrize("vctrl", [0.325, 0.3506, 0.17])
def test_slope_of_a_curved_band_is_its_derivative(vctrl):
    # f = 4 GHz + 2 GHz/V (v - 0.35) - 3 GHz/V^2 (v - 0.35)^2, a V2I that flattens as vctrl rises
    levels = np.array(LEVELS)
    band = 4e9 + 2e9 * (levels - 0.35) - 3e9 * (levels - 0.35) ** 2
    table = RingTable(levels, [band * 0.95, band])
    exact = 2e9 - 6e9 * (vctrl - 0.35)
    assert transistor.slope_at(table, 1, vctrl) == pytest.approx(exact, rel=1e-9)
    assert transistor.slope_at(table, 0, vctrl) == pytest.approx(0.95 * exact, rel=1e-9)


def test_a_cubic_band_reads_its_slope_where_the_midpoint_gradients_do_not():
    # the gradients between levels read 2.1 GHz/V either side of 0.35 V, where the slope is 2 GHz/V
    levels = np.array(LEVELS)
    band = 4e9 + 2e9 * (levels - 0.35) + 40e9 * (levels - 0.35) ** 3
    gradients = np.diff(band) / np.diff(levels)
    assert gradients[3] == pytest.approx(2.1e9, rel=1e-9) and gradients[4] == pytest.approx(2.1e9, rel=1e-9)
    assert transistor.slope_at(RingTable(levels, [band]), 0, 0.35) == pytest.approx(2.0e9, rel=1e-9)


@pytest.mark.parametrize("vctrl, freq", [
    (LEVELS, [[4e9] * 8]),
    (LEVELS[::-1], [np.linspace(3.8e9, 4.4e9, 9)]),
    (LEVELS[:3], [[3.9e9, 4e9, 4.1e9]]),
    (LEVELS, [[np.nan] + [4e9] * 8]),
    (LEVELS, "freq"),
])
def test_a_garbled_ring_table_fails(vctrl, freq):
    with pytest.raises(spice.SimulationError):
        transistor.slope_at(RingTable(vctrl, freq), 0, 0.35)


@pytest.mark.parametrize("vctrl", [0.1, 0.6])
def test_a_slope_outside_the_table_fails(vctrl):
    table = RingTable(LEVELS, [np.linspace(3.8e9, 4.4e9, 9)])
    with pytest.raises(spice.SimulationError):
        transistor.slope_at(table, 0, vctrl)
