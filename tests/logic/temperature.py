"""A loop calibrated at one end of the temperature range, then moved to the other end while locked."""

from scenario import Case, edges_text, expect_in_range, fired

from pudix import cosim
from pudix.blocks import Blocks

PROCESSES = ("ss", "tt", "ff")
ENDS = (125, -40)
REFERENCES_MHZ = (250, 275)
MOVE_US = 2.0
HOLD_US = 1.0


def check_move(runs, expect, vdd):
    run = runs[0]
    start = fired(expect, run, "blend")
    if start is None:
        return
    before, after = run.cycles["vctrl"][run.times <= start][-1], run.final("vctrl")
    expect("no lost", not run.first_status(cosim.STATUS_LOST, after=start),
           f"band {int(run.cycles['band'][-1])}, vctrl {before:.3f} V before the move, {after:.3f} V after")
    expect("lock held", len(run.lock_rises()) == 1 and run.lock_at(run.stop_s) == 1, edges_text(run))
    expect_in_range(expect, "vctrl within the control range", run.cycles["vctrl"][run.times >= start], vdd)
    expect("reached the far end", run.times[-1] >= start + (MOVE_US + HOLD_US) * 1e-6 - 0.1e-6, "")


def cases(context):
    found = []
    for process in PROCESSES:
        for first, second in (ENDS, ENDS[::-1]):
            found += moves(context, process, first, second)
    return found


def moves(context, process, first, second):
    start, end = context.measured_at(process, first), context.measured_at(process, second)
    vdd = min(Blocks.from_json(start).vdd, Blocks.from_json(end).vdd)
    found = []
    for reference in REFERENCES_MHZ:
        name = f"{process} from {first} C to {second} C at {reference:g} MHz"
        move = cosim.action("blend", after_lock_us=0.3, path=str(end), duration_s=MOVE_US * 1e-6)
        plan = cosim.plan(name, start, reference * 1e6, stop_us=9.0, stop_after_lock_us=0.3 + MOVE_US + HOLD_US,
                          actions=[move])
        found.append(Case(name, [plan], lambda runs, expect: check_move(runs, expect, vdd)))
    return found
