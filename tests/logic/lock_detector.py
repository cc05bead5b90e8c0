"""Lock detector cases: a slipping loop, window counts that straddle an FB4 edge, loss and recovery."""

import numpy as np

from scenario import FIRST_ACCESS_US, TARGET, Case, edges_text, expect_no_false_lock, fired, transfer_text, window_s

from pudix import cosim

REFERENCE_HZ = 262.5e6
SLIP = 0.003
SLIP_LOST_S = 2e-6
COUNT_ADDRESS = 4
CTRL_ADDRESS = 0
CTRL_ENABLE_ONLY = 0x0001

DISTURBANCE = 0.05
STALLED_HZ = 1.0
STRADDLE_OFFSET_S = 20e-12


def check_slip(runs, expect):
    run = runs[0]
    start = fired(expect, run, "frequency_override")
    if start is None:
        return
    lost = run.first_status(cosim.STATUS_LOST, after=start)
    expect("lost within 2 us", lost is not None and lost <= start + SLIP_LOST_S,
           "never" if lost is None else f"{(lost - start) * 1e6:.3f} us after the slip began")


def check_cycle_slip(runs, expect):
    run = runs[0]
    start = fired(expect, run, "frequency_override")
    if start is None:
        return
    lost = run.first_status(cosim.STATUS_LOST, after=start)
    limit = start + window_s(REFERENCE_HZ, 2)
    expect("lost within two windows", lost is not None and lost <= limit,
           "never" if lost is None else f"{(lost - start) * 1e9:.0f} ns after the slip")
    rises = [time for time in run.lock_rises() if time > start]
    expect("lock again", rises and run.lock_at(run.stop_s) == 1, edges_text(run))
    expect_no_false_lock(expect, run)


def check_crossing(runs, expect):
    run = runs[0]
    start = fired(expect, run, "fb4_delay")
    if start is None:
        return
    words = [word for time, word in run.polls if time < start]
    held = (words[-1] >> 8 & 0xF) if words else 0
    expect("no lost", not run.first_status(cosim.STATUS_LOST, after=start),
           f"sum {held - 16 if held > 7 else held} before the crossing")
    expect("lock held", len(run.lock_rises()) == 1 and run.lock_at(run.stop_s) == 1, edges_text(run))


def check_straddle(runs, expect):
    run = runs[0]
    if fired(expect, run, "straddle") is None:
        return
    counts = [transfer["data"] for transfer in run.transfers if transfer["tag"].startswith("count")]
    seen = sorted(set(count for count in counts if count is not None))
    expect("counts 127 and 129 seen", 127 in seen and 129 in seen, f"counts {seen}")
    expect("counts within 127 to 129", seen and min(seen) >= 127 and max(seen) <= 129, f"counts {seen}")
    expect("no lost", not run.status_bit(cosim.STATUS_LOST), "")
    expect("lock held", len(run.lock_rises()) == 1 and run.lock_at(run.stop_s) == 1, edges_text(run))


def recalibrated_after(run, time):
    """Whether the filter was forced again after a time (a new calibration)."""
    later = run.times > time
    return bool(np.any(run.cycles["force"][later] == 1))


def check_recovery(runs, expect, auto):
    run = runs[0]
    start = fired(expect, run, "frequency_override")
    if start is None:
        return
    lost = run.first_status(cosim.STATUS_LOST, after=start)
    expect("lost set", lost is not None, "")
    if auto:
        expect("calibrated again", recalibrated_after(run, start), "")
        rises = [time for time in run.lock_rises() if time > start]
        expect("lock again", rises and run.lock_at(run.stop_s) == 1, edges_text(run))
        expect_no_false_lock(expect, run)
    else:
        control = run.transfer("ctrl read")
        expect("CTRL written", control["data"] == CTRL_ENABLE_ONLY, transfer_text(control))
        expect("no new calibration", not recalibrated_after(run, start), "")
        closed = run.closed[run.times > start]
        expect("loop left closed", bool(np.all(closed)), "")
        rises = [time for time in run.lock_rises() if time > start]
        expect("lock again without calibration", rises and run.lock_at(run.stop_s) == 1, edges_text(run))
        expect_no_false_lock(expect, run)
        expect("lost still set at the end", run.last_status() >> cosim.STATUS_LOST & 1, f"0x{run.last_status():04x}")


def cases(context):
    blocks = context.blocks("tt")
    target = TARGET * REFERENCE_HZ
    found = []

    for sign, label in ((1, "high"), (-1, "low")):
        name = f"ring 0.3% {label} while locked"
        slip = cosim.action("frequency_override", after_lock_us=0.5, value=target * (1 + sign * SLIP))
        plan = cosim.plan(name, blocks, REFERENCE_HZ, stop_us=6.0, stop_after_lock_us=2.7, poll_cycles=1,
                          actions=[slip])
        found.append(Case(name, [plan], check_slip))

    # The ring stalls for one reference period, so DIV and FB4 both lose 16 ring cycles
    name = "one reference-cycle slip after lock"
    stall = [cosim.action("frequency_override", after_lock_us=0.3, value=STALLED_HZ),
             cosim.action("frequency_override", after_lock_us=0.3 + 0.5e6 / REFERENCE_HZ, value=None)]
    plan = cosim.plan(name, blocks, REFERENCE_HZ, stop_us=9.0, stop_after_lock_us=4.5, poll_cycles=1,
                      actions=stall)
    found.append(Case(name, [plan], check_cycle_slip))

    # The straddled edge can only move the sum towards the side it came from, so the FB4 pin is also
    # delayed from reset to put that edge 20 ps after or 20 ps before REF, and both directions are tried
    reads = [cosim.transfer(f"count {k}", COUNT_ADDRESS, after_lock_us=0.4 + 0.06 * k) for k in range(40)]
    for label, delay in (("", 0.0), (", FB4 edge 20 ps after REF", STRADDLE_OFFSET_S),
                         (", FB4 edge 20 ps before REF", 1 / REFERENCE_HZ - STRADDLE_OFFSET_S)):
        name = f"window counts 127 and 129 in lock{label}"
        plan = cosim.plan(name, blocks, REFERENCE_HZ, stop_us=7.0, stop_after_lock_us=3.0, transfers=reads,
                          actions=[cosim.action("straddle", after_lock_us=0.3)], fb4_delay_s=delay)
        found.append(Case(name, [plan], check_straddle))

    # The FB4 edge next to REF moves across it once, as a static phase offset drifting by 40 ps would
    period = 1 / REFERENCE_HZ
    for label, first, second in (("later", period - STRADDLE_OFFSET_S, period + STRADDLE_OFFSET_S),
                                 ("earlier", period + STRADDLE_OFFSET_S, period - STRADDLE_OFFSET_S)):
        name = f"FB4 edge crossing REF {label} in lock"
        plan = cosim.plan(name, blocks, REFERENCE_HZ, stop_us=7.0, stop_after_lock_us=1.5, poll_cycles=1,
                          actions=[cosim.action("fb4_delay", after_lock_us=0.5, value=second)], fb4_delay_s=first)
        found.append(Case(name, [plan], check_crossing))

    disturbance = [cosim.action("frequency_override", after_lock_us=0.3, value=target * (1 + DISTURBANCE)),
                   cosim.action("frequency_override", on_status_bit=cosim.STATUS_LOST, value=None)]
    name = "loss of lock with auto-recover"
    plan = cosim.plan(name, blocks, REFERENCE_HZ, stop_us=9.0, stop_after_lock_us=4.5, poll_cycles=1,
                      actions=disturbance)
    found.append(Case(name, [plan], lambda runs, expect: check_recovery(runs, expect, auto=True)))

    name = "loss of lock without auto-recover"
    transfers = [cosim.transfer("ctrl", CTRL_ADDRESS, CTRL_ENABLE_ONLY, at_us=FIRST_ACCESS_US),
                 cosim.transfer("ctrl read", CTRL_ADDRESS)]
    plan = cosim.plan(name, blocks, REFERENCE_HZ, stop_us=7.0, stop_after_lock_us=2.5, poll_cycles=1,
                      actions=disturbance, transfers=transfers)
    found.append(Case(name, [plan], lambda runs, expect: check_recovery(runs, expect, auto=False)))
    return found
