import json
import math

import numpy as np
import pytest

from pudix import cosim

PERIOD = 4e-9


# REF edges

def test_reference_edges_sit_on_the_grid():
    reference = cosim.Reference(250e6, origin=1e-9)
    edges = [reference.take() for _ in range(4)]
    assert edges == pytest.approx([1e-9, 5e-9, 9e-9, 13e-9], abs=1e-18)


def test_reference_stop_skips_edges_and_resumes_on_the_grid():
    reference = cosim.Reference(250e6)
    assert reference.take() == 0.0
    reference.stop(2e-9, 10e-9)
    index, time = reference.peek()
    assert (index, time) == (3, pytest.approx(12e-9))
    assert reference.take() == pytest.approx(12e-9)
    assert reference.take() == pytest.approx(16e-9)


@pytest.mark.parametrize("frequency", [0.0, -1e6, math.nan, "250e6"])
def test_reference_rejects_a_bad_frequency(frequency):
    with pytest.raises(cosim.CosimError):
        cosim.Reference(frequency)


# Pin events

def test_schedule_orders_events_in_femtoseconds():
    events = cosim.schedule(0.0, PERIOD, [(2e-9, "ref_clk", 0), (0.5e-9, "fb4", 1), (1.0e-9, "fb4", 0)])
    assert events == [(500_000, "fb4", 1), (1_000_000, "fb4", 0), (2_000_000, "ref_clk", 0)]


def test_schedule_moves_an_event_off_the_ref_edge():
    start = 8e-9
    events = cosim.schedule(start, start + PERIOD, [(start, "fb4", 1)])
    assert events == [(8_000_001, "fb4", 1)]


def test_schedule_keeps_an_event_just_before_the_next_edge_in_its_cycle():
    start, stop = 2.0836363636363637e-06, 2.0872727272727274e-06
    events = cosim.schedule(start, stop, [(2.087272726522683e-06, "fb4", 1)])
    assert events == [(cosim.femtoseconds(stop) - 1, "fb4", 1)]


@pytest.mark.parametrize("event", [(4e-9, "fb4", 1), (-1e-12, "fb4", 0), (1e-9, "fb4", 2), (1e-9, "fb4"),
                                   (math.nan, "fb4", 1), ("1e-9", "fb4", 1)])
def test_schedule_rejects_a_garbled_event(event):
    with pytest.raises(cosim.CosimError):
        cosim.schedule(0.0, PERIOD, [event])


def test_toggles_accepts_model_pairs():
    assert cosim.toggles([(1e-9, 1), (np.float64(2e-9), 0)]) == [(1e-9, 1), (2e-9, 0)]


@pytest.mark.parametrize("pairs", [[(2e-9, 1), (1e-9, 0)], [(1e-9, 3)], [(math.inf, 1)], [(1e-9,)], [None]])
def test_toggles_rejects_garbled_pairs(pairs):
    with pytest.raises(cosim.CosimError):
        cosim.toggles(pairs)


# Window counts that straddle an FB4 edge

def locked_fb4(start, stop, offset):
    """FB4 at 4 x REF, a rising edge `offset` after every REF edge and the three between."""
    quarter = PERIOD / 4
    times = np.arange(start + offset, stop, quarter / 2)
    return [(time, 1 - k % 2) for k, time in enumerate(times)]


@pytest.mark.parametrize("window_phase", [0, 5, 31])
def test_straddle_makes_counts_alternate_127_and_129(window_phase):
    cycles = 32 * 8
    pairs = locked_fb4(0.0, cycles * PERIOD, 0.5e-12)
    straddle = cosim.Straddle(first_index=0)
    driven = []
    for index in range(cycles):
        t0, t1 = index * PERIOD, (index + 1) * PERIOD
        inside = [pair for pair in pairs if t0 <= pair[0] < t1]
        shaped = straddle.shape(index, t0, t1, inside)
        assert all(t0 <= time < t1 + 10e-12 for time, _ in shaped)
        driven += shaped
    rises = np.array(sorted(time for time, level in driven if level == 1))

    # A free-running count sampled at every 32nd REF edge
    boundaries = np.arange(window_phase + 32, cycles, 32) * PERIOD
    samples = np.searchsorted(rises, boundaries, side="left")
    counts = np.diff(samples)
    assert set(counts) == {127, 129}
    assert np.all(np.abs(np.cumsum(counts - 128)) <= 1)


def test_straddle_keeps_levels_alternating():
    pairs = locked_fb4(0.0, 64 * PERIOD, -1e-12)
    straddle = cosim.Straddle(first_index=0)
    driven = []
    for index in range(64):
        t0, t1 = index * PERIOD, (index + 1) * PERIOD
        driven += straddle.shape(index, t0, t1, [pair for pair in pairs if t0 <= pair[0] < t1])
    levels = [level for _, level in sorted(driven)]
    assert all(a != b for a, b in zip(levels, levels[1:]))


# Forced gain count

def rising(pairs):
    return sum(1 for _, level in pairs if level == 1)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("offset", [20e-12, PERIOD / 8 + 20e-12])
def test_count_edit_adds_or_takes_one_rising_edge(sign, offset):
    pairs = locked_fb4(0.0, PERIOD, offset)
    edited = cosim.edit_count(pairs, sign)
    assert rising(pairs) == 4
    assert rising(edited) == 4 + sign
    assert [level for _, level in edited][0] == pairs[0][1]
    levels = [level for _, level in sorted(edited)]
    assert all(a != b for a, b in zip(levels, levels[1:]))
    assert all(0 <= time < PERIOD for time, _ in edited)


def test_count_edit_splits_the_first_whole_high_stretch():
    pairs = [(0.5e-9, 0), (1.0e-9, 1), (1.6e-9, 0), (2.0e-9, 1)]
    added = cosim.edit_count(pairs, 1)
    assert [level for _, level in added] == [0, 1, 0, 1, 0, 1]
    assert [time for time, _ in added] == pytest.approx([0.5e-9, 1.0e-9, 1.2e-9, 1.4e-9, 1.6e-9, 2.0e-9])
    assert cosim.edit_count(pairs, -1) == [(0.5e-9, 0), (2.0e-9, 1)]


@pytest.mark.parametrize("sign", [0, 2, True, 1.0])
def test_count_edit_refuses_a_garbled_sign(sign):
    with pytest.raises(cosim.CosimError):
        cosim.edit_count(locked_fb4(0.0, PERIOD, 20e-12), sign)


def test_count_edit_without_a_high_stretch_raises():
    with pytest.raises(cosim.CosimError):
        cosim.edit_count([(1e-9, 0), (2e-9, 1)], 1)


@pytest.mark.parametrize("value", [1.5, "1", True, 9, -9, None])
def test_plan_refuses_a_garbled_count_offset(value):
    with pytest.raises(cosim.CosimError):
        cosim.plan("x", "blocks.json", 250e6, vhi_count_offset=value)


# Phase error, settling and false lock

def test_phase_errors_keep_their_sign():
    ref = np.arange(10) * PERIOD
    assert cosim.phase_errors(ref, ref + 10e-12) == pytest.approx(np.full(10, 10e-12))
    assert cosim.phase_errors(ref, ref - 30e-12) == pytest.approx(np.full(10, -30e-12))


def test_phase_errors_without_div_are_nan():
    assert np.all(np.isnan(cosim.phase_errors(np.arange(5) * PERIOD, [])))


def test_settled_time_is_the_start_of_the_last_good_stretch():
    times = np.arange(6) * PERIOD
    errors = np.array([50, 10, 30, 15, 5, 3]) * 1e-12
    assert cosim.settled_time(times, errors, np.ones(6, bool)) == pytest.approx(3 * PERIOD)
    assert cosim.settled_time(times, errors[::-1], np.ones(6, bool)) is None
    closed = np.array([1, 1, 1, 1, 0, 1], bool)
    assert cosim.settled_time(times, errors, closed) == pytest.approx(5 * PERIOD)


def test_slip_range_tells_a_false_lock():
    ref = np.arange(300) * PERIOD
    mask = np.ones(300, bool)
    assert cosim.slip_range(ref, ref + 1e-12, mask) <= 1
    fast = np.arange(310) * PERIOD / 1.01
    assert cosim.slip_range(ref, fast, mask) >= 2
    assert cosim.slip_range(ref, fast, np.zeros(300, bool)) == 0


# Results

def record(**changes):
    cycles = 200
    times = (np.arange(cycles) * PERIOD).tolist()
    base = {
        "name": "known", "fref_hz": 250e6, "stop_s": times[-1], "error": None,
        "cycles": {"t": times, "band": [5] * cycles, "trim": [3] * cycles, "cp_en": [1] * cycles,
                   "force": [0] * cycles, "vsel": [0] * cycles, "pon": [1] * cycles,
                   "lock": [0] * 100 + [1] * 100, "vctrl": [0.3] * cycles, "vc1": [0.31] * cycles,
                   "freq": [4e9] * cycles},
        "div_edges": [time + (40e-12 if k < 50 else 2e-12) for k, time in enumerate(times)],
        "lock_edges": [[-1e-9, 0], [times[100], 1]], "apb": [], "status": [[times[-1], 0x0071]],
        "unknown": [], "fired": [],
    }
    base.update(changes)
    return base


def test_cold_start_result_takes_the_later_of_lock_and_settling():
    result = cosim.cold_start_result(cosim.Run(record()))
    assert result.lock_asserted_s == pytest.approx(100 * PERIOD)
    assert result.settled_s == pytest.approx(50 * PERIOD)
    assert result.lock_time_s == pytest.approx(100 * PERIOD)
    assert (result.band, result.trim, result.cal_fail, result.false_lock) == (5, 3, False, False)
    assert result.lock_voltage == pytest.approx(0.3)

    late = record(lock_edges=[[-1e-9, 0], [10 * PERIOD, 1]])
    assert cosim.cold_start_result(cosim.Run(late)).lock_time_s == pytest.approx(50 * PERIOD)


def test_status_bits_are_decoded():
    result = cosim.cold_start_result(cosim.Run(record(status=[[0.0, 0x008C]])))
    assert result.cal_fail and result.timeout


@pytest.mark.parametrize("changes", [{"error": "Traceback: boom"}, {"cycles": {"t": [0.0, 1.0]}},
                                     {"div_edges": "none"}, {"apb": [{"tag": "x"}]}])
def test_garbled_result_raises(changes):
    with pytest.raises(cosim.CosimError):
        cosim.Run(record(**changes))


def test_missing_status_raises():
    with pytest.raises(cosim.CosimError):
        cosim.cold_start_result(cosim.Run(record(status=[])))


def test_result_file_missing_or_not_json_raises(tmp_path):
    with pytest.raises(cosim.CosimError):
        cosim.read_result(tmp_path / "000.json", "known", "log")
    (tmp_path / "001.json").write_text("{not json")
    with pytest.raises(cosim.CosimError):
        cosim.read_result(tmp_path / "001.json", "known", "log")
    (tmp_path / "002.json").write_text(json.dumps(record()))
    assert cosim.read_result(tmp_path / "002.json", "known", "log").name == "known"


def test_missing_rtl_source_raises(tmp_path):
    with pytest.raises(cosim.CosimError):
        cosim.run_plans([], tmp_path, sources=[tmp_path / "absent.sv"], top="absent")


def test_action_needs_one_trigger():
    with pytest.raises(cosim.CosimError):
        cosim.action("stop_fb4")
    with pytest.raises(cosim.CosimError):
        cosim.action("stop_fb4", at_us=1.0, after_lock_us=1.0)
    assert cosim.action("stop_fb4", after_lock_us=0.5) == {"kind": "stop_fb4", "after_lock_s": 0.5e-6}


# Supply drift

class Figures:
    def __init__(self, pushing_hz_per_v=None):
        self.pushing_hz_per_v = pushing_hz_per_v


def test_supply_drift_ramps_by_pushing_times_volts():
    action = cosim.action("supply", at_us=1.0, volts=-0.02, duration_s=1e-6, pushing_hz_per_v=1e9)
    drift = cosim.supply_drift(action, Figures(), 2e-6, shift_hz=5e6)
    assert drift.shift(1.5e-6) == (pytest.approx(5e6), False)
    assert drift.shift(2.25e-6) == (pytest.approx(0.0, abs=1.0), False)
    assert drift.shift(3e-6) == (pytest.approx(5e6 - 20e6), True)
    assert drift.shift(9e-6) == (pytest.approx(-15e6), True)


def test_supply_drift_takes_the_block_figures_pushing_without_its_own():
    action = cosim.action("supply", at_us=1.0, volts=0.02, duration_s=1e-6)
    assert cosim.supply_drift(action, Figures(-4e9), 0.0).end_hz == pytest.approx(-80e6)
    own = dict(action, pushing_hz_per_v=1e9)
    assert cosim.supply_drift(own, Figures(-4e9), 0.0).end_hz == pytest.approx(20e6)


@pytest.mark.parametrize("values", [{"volts": 0.02, "duration_s": 1e-6},
                                    {"volts": None, "duration_s": 1e-6, "pushing_hz_per_v": 1e9},
                                    {"volts": "20 mV", "duration_s": 1e-6, "pushing_hz_per_v": 1e9},
                                    {"volts": 0.02, "duration_s": 0.0, "pushing_hz_per_v": 1e9},
                                    {"volts": 0.02, "duration_s": 1e-6, "pushing_hz_per_v": math.nan}])
def test_garbled_supply_drift_raises(values):
    with pytest.raises(cosim.CosimError):
        cosim.supply_drift(cosim.action("supply", at_us=1.0, **values), Figures(), 0.0)


# Whole path through Icarus, on a stand-in controller that logs its pin edges

def hand_blocks():
    from pudix.blocks import Blocks

    vctrl = np.linspace(0.1, 0.6, 11)
    bands = 4.65e9 / 1.042 ** np.arange(16)
    error = np.linspace(-200e-12, 200e-12, 21)
    icp = 25e-6 * 1.21 ** np.arange(8)
    return Blocks(corner="tt", process="tt", vdd=0.7, temp=25.0, vctrl=vctrl,
                  freq=np.outer(bands, 1 + 0.24 * (vctrl - 0.35)), divider_max_hz=6e9, v2i_pole_hz=8e8, icp=icp,
                  charge_error=error, charge=icp[4] * error, charge_trim=4, leak=0.0, reset=45e-12, skew=0.0,
                  r1=9e3, c1=12e-12, c2=0.4e-12, vlo=0.175, vmid=0.35, vhi=0.525, generated_by="test_cosim")


def test_pin_edges_land_on_the_femtosecond(tmp_path):
    reference = 262.5e6
    blocks = tmp_path / "blocks.json"
    hand_blocks().to_json(blocks)
    probe = cosim.ROOT / "tests" / "logic" / "edge_probe.sv"
    run, = cosim.run_plans([cosim.plan("probe", blocks, reference, stop_us=0.2)], tmp_path, sources=[probe],
                           top="edge_probe")

    ref, fb4 = [], []
    for line in (tmp_path / "edges.txt").read_text().split("\n"):
        words = line.split()
        if words and words[0] == "ref":
            ref.append(round(float(words[1]) * 1000))
        elif words and words[0] == "fb4" and float(words[1]) > 0:
            fb4.append((round(float(words[1]) * 1000), int(words[2])))

    assert np.all(np.abs(np.diff(ref) - 1e15 / reference) <= 1)
    assert all(a[1] != b[1] for a, b in zip(fb4, fb4[1:]))
    release = (cosim.RESET_CYCLES + 1.5) / reference
    times = np.array([time for time, _ in fb4])
    div = np.round((run.div_edges + release) * 1e15)
    assert len(div) > 40
    assert np.all(np.min(np.abs(times[None, :] - div[:, None]), axis=1) <= 1)


def test_supply_drift_moves_the_locked_vctrl(tmp_path):
    # Band 2 of the hand figures has a gain of 0.24 times its frequency a volt, so a ring pushed up by
    # 20 MHz settles about 19.5 mV lower
    reference = 262.5e6
    blocks = tmp_path / "blocks.json"
    hand_blocks().to_json(blocks)
    probe = cosim.ROOT / "tests" / "logic" / "edge_probe.sv"
    drift = cosim.action("supply", at_us=1.0, volts=0.02, duration_s=0.2e-6, pushing_hz_per_v=1e9)
    plans = [cosim.plan("still", blocks, reference, stop_us=3.0),
             cosim.plan("drifted", blocks, reference, stop_us=3.0, actions=[drift])]
    still, drifted = cosim.run_plans(plans, tmp_path, sources=[probe], top="edge_probe")
    gain = 0.24 * 4.65e9 / 1.042 ** 2
    assert [name for name, _ in drifted.record["fired"]] == ["supply"]
    assert drifted.final("vctrl") - still.final("vctrl") == pytest.approx(-20e6 / gain, rel=0.05)
    assert drifted.final("freq") == pytest.approx(16 * reference, rel=1e-4)


def test_forced_count_moves_the_controllers_gain_reading(tmp_path):
    reference = 262.5e6
    blocks = tmp_path / "blocks.json"
    hand_blocks().to_json(blocks)
    read = [cosim.transfer("gain", cosim.GAIN_ADDRESS, after_lock_us=0.1)]
    plans = [cosim.plan(f"count {offset:+d}", blocks, reference, stop_us=4.0, stop_after_lock_us=0.3,
                        transfers=read, vhi_count_offset=offset) for offset in (0, 1, -1, 2)]
    runs = cosim.run_plans(plans, tmp_path)
    gains = [run.transfer("gain")["data"] for run in runs]
    assert [len(run.record["count_edits"]) for run in runs] == [0, 1, 1, 2]
    assert [gain - gains[0] for gain in gains] == [0, 1, -1, 2]
    # 32 x 16 x 0.24 x 0.35 = 43 counts for a band locked near 0.35 V
    assert 40 <= gains[0] <= 46
