"""Cold starts over the reference range at each corner, and over the DIV phase at loop release."""

import numpy as np

from scenario import Case, expect_lock

from pudix import cosim

CORNERS = ("tt", "ss", "ff")
REFERENCES_MHZ = (250, 262.5, 275)

# The fastest and the slowest ring of the supply range, each at its process's far supply end at 125 C
SUPPLY_ENDS = ("ff_125c_665mv", "ss_125c_735mv")
SWEEP_MHZ = [float(reference) for reference in np.arange(255, 275, 5) if reference not in REFERENCES_MHZ]
SWEEP_HOLD_US = 0.5
PHASES = 8
PHASE_CORNER = "ss"
PHASE_REFERENCE_MHZ = 250
STOP_US = 6.0
HOLD_US = 1.5


def check_lock(vdd):
    return lambda runs, expect: expect_lock(expect, runs[0], vdd)


def cases(context):
    found = []
    for corner in CORNERS:
        blocks = context.blocks(corner)
        vdd = context.load(corner).vdd
        for reference in REFERENCES_MHZ:
            name = f"cold start {corner} {reference:g} MHz"
            found.append(Case(name, [cosim.plan(name, blocks, reference * 1e6, stop_us=STOP_US,
                                                 stop_after_lock_us=HOLD_US)], check_lock(vdd)))

    for point in SUPPLY_ENDS:
        blocks = context.blocks(point)
        loaded = context.load(point)
        for reference in REFERENCES_MHZ:
            name = f"cold start {loaded.process} {loaded.temp:g} C {loaded.vdd:g} V {reference:g} MHz"
            found.append(Case(name, [cosim.plan(name, blocks, reference * 1e6, stop_us=STOP_US,
                                                 stop_after_lock_us=HOLD_US)], check_lock(loaded.vdd)))

    # The band search's decisions over the whole reference range, held more briefly
    for corner in CORNERS:
        blocks = context.blocks(corner)
        vdd = context.load(corner).vdd
        for reference in SWEEP_MHZ:
            name = f"sweep {corner} {reference:g} MHz"
            plan = cosim.plan(name, blocks, reference * 1e6, stop_us=STOP_US, stop_after_lock_us=SWEEP_HOLD_US)
            found.append(Case(name, [plan], check_lock(vdd)))

    # DIV phase at release, which the lock detector's running sum must not keep
    blocks = context.blocks(PHASE_CORNER)
    vdd = context.load(PHASE_CORNER).vdd
    for step in range(PHASES):
        phase = step / PHASES
        name = f"div phase {phase:.3f} at release, {PHASE_CORNER} {PHASE_REFERENCE_MHZ:g} MHz"
        plan = cosim.plan(name, blocks, PHASE_REFERENCE_MHZ * 1e6, stop_us=STOP_US, div_phase=phase,
                          stop_after_lock_us=HOLD_US)
        found.append(Case(name, [plan], check_lock(vdd)))
    return found
