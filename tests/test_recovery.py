import numpy as np
import pytest

from pudix import cosim, recovery
from pudix.blocks import Blocks
from pudix.spice import ROOT

PERIOD = 4e-9
CYCLES = 400
STEP = 150 * PERIOD
LOST = 1 << cosim.STATUS_LOST


def record(lock_edges=((100, 1), (180, 0), (300, 1)), lost_from=170, fired=(("reference_frequency", 150),),
           settled_from=320, **changes):
    """A locked run, a step at cycle 150, lost read from cycle lost_from, and lock edges at the given cycles."""
    times = np.arange(CYCLES) * PERIOD
    errors = np.where((times >= STEP) & (times < settled_from * PERIOD), 100e-12, 2e-12)
    lock = np.zeros(CYCLES, int)
    for cycle, level in lock_edges:
        lock[cycle:] = level
    polls = [[3 * k * PERIOD, 0x0071 | (LOST if lost_from is not None and 3 * k >= lost_from else 0)]
             for k in range(CYCLES // 3)]
    base = {
        "name": "step", "fref_hz": 250e6, "stop_s": float(times[-1]), "error": None,
        "cycles": {"t": times.tolist(), "band": [8] * 200 + [3] * 200, "trim": [3] * 200 + [2] * 200,
                   "cp_en": [1] * CYCLES, "force": [0] * CYCLES, "vsel": [0] * CYCLES, "pon": [1] * CYCLES,
                   "lock": lock.tolist(), "vctrl": [0.35] * CYCLES, "vc1": [0.35] * CYCLES,
                   "freq": [4e9] * CYCLES},
        "div_edges": (times + errors).tolist(),
        "lock_edges": [[-1e-9, 0]] + [[cycle * PERIOD, level] for cycle, level in lock_edges],
        "apb": [], "status": polls, "unknown": [], "fired": [[kind, cycle * PERIOD] for kind, cycle in fired],
    }
    base.update(changes)
    return cosim.Run(base)


# Step and lost

def test_step_time_reads_the_fired_action():
    assert recovery.step_time(record()) == pytest.approx(STEP)


@pytest.mark.parametrize("fired", [(), (("reference_frequency", 150), ("reference_frequency", 160)),
                                   (("frequency_override", 150),)])
def test_step_time_needs_exactly_one_step(fired):
    with pytest.raises(recovery.RecoveryError):
        recovery.step_time(record(fired=fired))


def test_time_to_lost_is_the_first_read_after_the_step():
    # Reads every 3 cycles, so the first at or after cycle 170 is cycle 171
    assert recovery.time_to_lost(record(), STEP) == pytest.approx(21 * PERIOD)
    assert recovery.time_to_lost(record(lost_from=240), STEP) == pytest.approx(90 * PERIOD)


def test_time_to_lost_without_lost_raises():
    with pytest.raises(recovery.RecoveryError):
        recovery.time_to_lost(record(lost_from=None), STEP)


def test_lost_before_the_step_raises():
    with pytest.raises(recovery.RecoveryError):
        recovery.time_to_lost(record(lost_from=120), STEP)


def test_step_while_unlocked_raises():
    with pytest.raises(recovery.RecoveryError):
        recovery.time_to_lost(record(lock_edges=((160, 1), (180, 0), (300, 1))), STEP)


def test_lock_low_takes_the_fall_not_a_rise():
    assert recovery.time_to_lock_low(record(), STEP) == pytest.approx(30 * PERIOD)
    with pytest.raises(recovery.RecoveryError):
        recovery.time_to_lock_low(record(lock_edges=((100, 1),)), STEP)


# Back to lock

def test_relock_and_the_later_of_lock_and_settling():
    relock, settled = recovery.time_to_relock(record(), STEP)
    assert relock == pytest.approx(150 * PERIOD)
    assert settled == pytest.approx(170 * PERIOD)

    # Settled before lock: the lock rise sets the lock time
    relock, settled = recovery.time_to_relock(record(settled_from=250), STEP)
    assert settled == pytest.approx(150 * PERIOD)


def test_relock_takes_the_rise_that_holds():
    chatter = ((100, 1), (180, 0), (250, 1), (260, 0), (300, 1))
    assert recovery.time_to_relock(record(lock_edges=chatter), STEP)[0] == pytest.approx(150 * PERIOD)
    early = ((100, 1), (180, 0), (200, 1), (260, 0), (330, 1))
    assert recovery.time_to_relock(record(lock_edges=early), STEP)[0] == pytest.approx(180 * PERIOD)


@pytest.mark.parametrize("changes", [{"lock_edges": ((100, 1), (180, 0))},
                                     {"lock_edges": ((100, 1), (180, 0), (300, 1), (390, 0))},
                                     {"settled_from": CYCLES}])
def test_no_relock_raises(changes):
    with pytest.raises(recovery.RecoveryError):
        recovery.time_to_relock(record(**changes), STEP)


def test_empty_record_raises():
    with pytest.raises(cosim.CosimError):
        record(cycles={name: [] for name in cosim.Run.COLUMNS})


def test_status_levels_hold_the_last_read():
    levels = recovery.status_levels(record(), cosim.STATUS_LOST)
    assert levels[170] == 0 and levels[171] == 1 and levels[-1] == 1
    assert not np.any(levels[:171])
    with pytest.raises(recovery.RecoveryError):
        recovery.status_levels(record(status=[]), cosim.STATUS_LOST)


# Step size against the band's reach

def test_band_reach_and_step_check():
    blocks = Blocks.from_json(ROOT / "tests" / "cases" / "blocks_tt.json")
    low, high = recovery.band_reach(blocks, 6)

    # The table's end segments carried on straight to the rails give 210.4 and 286.0 MHz
    assert low == pytest.approx(210.4e6, abs=1.5e6)
    assert high == pytest.approx(286.0e6, abs=1.5e6)
    recovery.check_step(blocks, 6, 250e6, 310e6)
    recovery.check_step(blocks, 6, 250e6, 200e6)
    for inside in (280e6, 215e6, 295e6):
        with pytest.raises(recovery.RecoveryError):
            recovery.check_step(blocks, 6, 250e6, inside)


def test_reference_retune_continues_from_the_last_edge():
    reference = cosim.Reference(250e6)
    for _ in range(3):
        last = reference.take()
    reference.retune(last, 300e6)
    assert reference.take() == pytest.approx(last + 1 / 300e6, abs=1e-18)
    assert reference.take() == pytest.approx(last + 2 / 300e6, abs=1e-18)
    with pytest.raises(cosim.CosimError):
        reference.retune(last, 0.0)


# Trace and table

def test_trace_round_trip(tmp_path):
    run = record()
    recovery.write_trace(run, tmp_path / "trace.csv")
    trace = recovery.read_trace(tmp_path / "trace.csv")
    assert trace["t_us"][150] == pytest.approx(0.0, abs=1e-6)
    assert trace["ref_mhz"][10] == pytest.approx(250.0)
    assert trace["lost"][171] == 1 and trace["lost"][170] == 0
    assert trace["band"][0] == 8 and trace["band"][-1] == 3


@pytest.mark.parametrize("text", ["", "t_us,ref_mhz\n1,2\n3,4\n",
                                  "t_us,ref_mhz,band,trim,vctrl,lock,lost\n1,2,x,4,5,6,7\n1,2,3,4,5,6,7\n"])
def test_garbled_trace_raises(tmp_path, text):
    (tmp_path / "trace.csv").write_text(text)
    with pytest.raises(recovery.RecoveryError):
        recovery.read_trace(tmp_path / "trace.csv")


def test_table_rows(monkeypatch):
    blocks = Blocks.from_json(ROOT / "tests" / "cases" / "blocks_tt.json")
    monkeypatch.setitem(recovery.STEPS_HZ, "tt", 310e6)
    auto = recovery.outcome(record(), "tt", "auto", blocks)
    assert (auto.band_before, auto.band_after, auto.trim_after, auto.lock_end, auto.lost_end) == (8, 3, 2, 1, 1)
    assert auto.state_end == "LOCKED"
    text = recovery.table([auto], ["tt, no auto-recover: broken"], "run X", "python3 -m pudix.recovery")
    assert text.startswith(".. Generated by python3 -m pudix.recovery from run X.")
    assert "     - 250 to 310 (+24%)" in text
    assert "     - 120\n     - 84\n     - 0.600\n     - 0.680\n" in text
    assert "* tt, no auto-recover: broken" in text
    with pytest.raises(recovery.RecoveryError):
        recovery.table([], [], "run X", "command")


def test_held_case_needs_auto_recover_cleared(monkeypatch):
    blocks = Blocks.from_json(ROOT / "tests" / "cases" / "blocks_tt.json")
    monkeypatch.setitem(recovery.STEPS_HZ, "tt", 310e6)
    held = dict(tag="ctrl read", write=False, addr=0, slverr=0, t=1e-7, done=True)
    lost = record(lock_edges=((100, 1), (180, 0)), apb=[{**held, "data": recovery.CTRL_ENABLE_ONLY}])
    found = recovery.outcome(lost, "tt", "held", blocks)
    assert (found.relock_s, found.lock_end, found.lost_end, found.band_after) == (None, 0, 1, 3)
    with pytest.raises(cosim.CosimError):
        recovery.outcome(record(lock_edges=((100, 1), (180, 0))), "tt", "held", blocks)
    with pytest.raises(recovery.RecoveryError):
        recovery.outcome(record(lock_edges=((100, 1), (180, 0)), apb=[{**held, "data": 0x0003}]), "tt", "held", blocks)
