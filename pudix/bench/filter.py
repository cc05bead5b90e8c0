"""Force levels on the loop filter, driven by the bias generator."""

import numpy as np

from pudix import spice
from pudix.bench.loads import ring_level

REFERENCE_HZ = 275e6
SETTLE_CYCLES = 8
PON_RISE = 10e-9
FIRST_STEP = 130e-9
STEP = 40e-9
EDGE = 50e-12
SOURCE_OHMS = 200

# Keep the step at 5 ps. At 20 ps the -40 C runs abort with "timestep too small" at the vsel edges.
TIME_STEP = 5e-12

# Levels after each vsel step: name, vsel0, vsel1, fraction of VDD
STEPS = [("vlo", 1, 0, 0.25), ("vhi", 0, 1, 0.75), ("vmid", 0, 0, 0.5)]

COLUMNS = ["v(vc1)", "v(vctrl)", "v(vref)", "i(vm_iref)", "i(vm_iamp)", "i(vm_ioff)", "i(vbias)"]

# Option lines, tried in turn. The shunt that the operating point needs at ss, -40 C raises the standby
# current by about 0.5 nA and the force error by about 7 uV, so it is taken only where the first line fails.
STARTS = [".options pivrel=1e-6", ".options rshunt=1e11 pivrel=1e-6"]


def deck(corner, stop, options=STARTS[0]):
    """The filter deck with the bench's times, its own stop and an option line."""
    values = {"pon_rise": PON_RISE, "first_step": FIRST_STEP, "step": STEP, "edge": EDGE, "source_ohms": SOURCE_OHMS,
              "ring_level": ring_level(corner.process)}
    commands = spice.control(f"tran {TIME_STEP:.3e} {stop:.6e}", "set wr_singlescale", "set wr_vecnames",
                             f"wrdata filter.txt {' '.join(COLUMNS)}")
    body = spice.complete(spice.template("filter"), values, options=options, commands=commands)
    return spice.deck(corner, "Bias force levels on the loop filter", body.split("\n", 1)[1])


def at(time, values, when):
    return float(np.interp(when, time, values))


def settle_time(time, current, final, start, stop, name="iref"):
    """Time from start until current stays within 1% of final, up to stop."""
    window = (time >= start) & (time <= stop)
    outside = np.abs(current[window] - final) > 0.01 * abs(final)
    if outside[-1]:
        raise spice.SimulationError(f"{name} is not within 1% of its final value before the first vsel step")
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return time[window][last + 1] - start


def evaluate(corner, table):
    time = table["time"]
    vdd = corner.vdd

    # Currents at vmid, just before the first vsel step
    quiet = (time >= FIRST_STEP - 10e-9) & (time <= FIRST_STEP)
    iref = table["i(vm_iref)"][quiet].mean()
    iamp = table["i(vm_iamp)"][quiet].mean()
    ioff = table["i(vm_ioff)"][quiet].mean()
    power = -vdd * table["i(vbias)"][quiet].mean()
    settle = settle_time(time, table["i(vm_iref)"], iref, PON_RISE, FIRST_STEP)
    ioff_settle = settle_time(time, table["i(vm_ioff)"], ioff, PON_RISE, FIRST_STEP, "ioff")

    # Force error a fixed number of reference cycles after each step
    wait = SETTLE_CYCLES / REFERENCE_HZ
    errors = {"vc1": 0.0, "vctrl": 0.0}
    for index, (_, _, _, fraction) in enumerate(STEPS):
        when = FIRST_STEP + index * STEP + wait
        for node in errors:
            error = abs(at(time, table[f"v({node})"], when) - fraction * vdd)
            errors[node] = max(errors[node], error)

    # Current drawn while powered down
    off = time < PON_RISE
    standby = -table["i(vbias)"][off].mean()

    return {
        "force_error_mv": 1e3 * max(errors.values()),
        "vc1_error_mv": 1e3 * errors["vc1"],
        "vctrl_error_mv": 1e3 * errors["vctrl"],
        "iref_ua": 1e6 * iref,
        "iamp_ua": 1e6 * iamp,
        "ioff_ua": 1e6 * ioff,
        "settle_ns": 1e9 * settle,
        "ioff_settle_ns": 1e9 * ioff_settle,
        "power_uw": 1e6 * power,
        "standby_na": 1e9 * standby,
    }


def simulate(corner, stop):
    """Run the deck with the first of STARTS whose run is clean."""
    for attempt, options in enumerate(STARTS):
        try:
            return spice.run(corner, "filter", deck(corner, stop, options))
        except spice.SimulationError:
            if attempt == len(STARTS) - 1:
                raise


def main():
    corner = spice.corner_from_environment()
    stop = FIRST_STEP + len(STEPS) * STEP
    simulate(corner, stop)
    table = spice.read_table(corner.folder / "filter.txt", ["time", *COLUMNS])
    spice.figures(evaluate(corner, table))


if __name__ == "__main__":
    spice.bench(main, "filter")
