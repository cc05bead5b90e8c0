"""Stopped clocks: FB4 absent from reset, FB4 stopped while locked, REF stopped for a while."""

from scenario import LOCK_TIME_S, Case, edges_text, expect_no_false_lock, fired, window_s

from pudix import cosim

REFERENCE_HZ = 262.5e6
REF_STOP_S = 1e-6
LOCK_DROP_S = 100e-9


def check_fb4_held(runs, expect):
    run = runs[0]
    failed = run.first_status(cosim.STATUS_CAL_FAIL, after=0.0)
    expect("cal_fail within 3 us", failed is not None and failed <= LOCK_TIME_S,
           "never" if failed is None else f"{failed * 1e6:.3f} us")
    expect("timeout set", run.status_bit(cosim.STATUS_TIMEOUT), "")
    expect("lock never asserted", not run.lock_rises(), edges_text(run))


def check_fb4_stopped(runs, expect):
    run = runs[0]
    stopped = fired(expect, run, "stop_fb4")
    if stopped is None:
        return
    limit = stopped + window_s(REFERENCE_HZ, 2)
    lost = run.first_status(cosim.STATUS_LOST, after=stopped)
    expect("lost within two windows", lost is not None and lost <= limit,
           "never" if lost is None else f"{(lost - stopped) * 1e9:.0f} ns after the stop")
    falls = [time for time in run.lock_falls() if time >= stopped]
    expect("lock low within two windows", falls and falls[0] <= limit and run.lock_at(run.stop_s) == 0,
           "stayed high" if not falls else f"{(falls[0] - stopped) * 1e9:.0f} ns after the stop")


def check_ref_stopped(runs, expect):
    run = runs[0]
    stopped = fired(expect, run, "stop_ref")
    if stopped is None:
        return
    stopped += 1 / REFERENCE_HZ
    restarted = stopped + REF_STOP_S
    falls = [time for time in run.lock_falls() if time >= stopped - 1 / REFERENCE_HZ]
    expect("lock low within 100 ns", falls and falls[0] <= stopped + LOCK_DROP_S,
           "stayed high" if not falls else f"{(falls[0] - stopped) * 1e9:.0f} ns after the last edge")
    rises = [time for time in run.lock_rises() if time > restarted]
    expect("relock within 3 us", rises and rises[0] <= restarted + LOCK_TIME_S and run.lock_at(run.stop_s) == 1,
           "no relock" if not rises else f"{(rises[0] - restarted) * 1e6:.3f} us after the restart")
    expect_no_false_lock(expect, run)


def cases(context):
    blocks = context.blocks("tt")
    found = []

    name = "fb4 held low from reset"
    plan = cosim.plan(name, blocks, REFERENCE_HZ, stop_us=4.0, fb4_held=True, poll_cycles=1)
    found.append(Case(name, [plan], check_fb4_held))

    name = "fb4 stopped while locked"
    plan = cosim.plan(name, blocks, REFERENCE_HZ, stop_us=6.0, stop_after_lock_us=1.0, poll_cycles=1,
                      actions=[cosim.action("stop_fb4", after_lock_us=0.5)])
    found.append(Case(name, [plan], check_fb4_stopped))

    name = "ref stopped for 1 us"
    plan = cosim.plan(name, blocks, REFERENCE_HZ, stop_us=9.5, poll_cycles=1,
                      actions=[cosim.action("stop_ref", after_lock_us=0.5, duration_s=REF_STOP_S)])
    found.append(Case(name, [plan], check_ref_stopped))
    return found
