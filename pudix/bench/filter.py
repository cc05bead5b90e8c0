"""Force levels on the loop filter, driven by the bias generator."""

import numpy as np

from pudix import spice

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

# Stand-ins for the diodes that the bias feeds, sized as in cp, cp_amp and v2i
LOADS = """
Vm_iref iref iref_load 0
Nload_iref iref_load iref_load 0 0 nmos_rvt l=40n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Vm_iamp iamp iamp_load 0
Nload_iamp iamp_load iamp_load 0 0 nmos_lvt l=40n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Vm_ioff ioff_load ioff 0
Nload_ioff ioff_load ioff_load vdd vdd pmos_lvt l=40n nfin=32 asej={32*ajunc} adej={32*ajunc} psej={32*pjunc} pdej={32*pjunc}
"""

COLUMNS = ["v(vc1)", "v(vctrl)", "v(vref)", "i(vm_iref)", "i(vm_iamp)", "i(vm_ioff)", "i(vbias)"]


def control_wave(vdd, levels):
    """A CMOS control input that starts at levels[0] and takes each later level at its vsel step."""
    points = [(0.0, vdd * levels[0])]
    for index, level in enumerate(levels[1:]):
        time = FIRST_STEP + index * STEP
        points += [(time, points[-1][1]), (time + EDGE, vdd * level)]
    return points


def body(corner, stop):
    vdd = corner.vdd
    vsel0 = control_wave(vdd, [0] + [step[1] for step in STEPS])
    vsel1 = control_wave(vdd, [0] + [step[2] for step in STEPS])
    pon = [(0.0, 0.0), (PON_RISE, 0.0), (PON_RISE + EDGE, vdd)]
    lines = [
        f"Vdd vdd 0 {vdd}",
        f"Vbias vdd_bias 0 {vdd}",
        f"Vpon pon_source 0 PWL({spice.pwl(pon)})",
        f"Rpon pon_source pon {SOURCE_OHMS}",
        f"Vforce force_source 0 {vdd}",
        f"Rforce force_source force {SOURCE_OHMS}",
        f"Vsel0 vsel0_source 0 PWL({spice.pwl(vsel0)})",
        f"Rsel0 vsel0_source vsel0 {SOURCE_OHMS}",
        f"Vsel1 vsel1_source 0 PWL({spice.pwl(vsel1)})",
        f"Rsel1 vsel1_source vsel1 {SOURCE_OHMS}",
        "Xbias pon vsel0 vsel1 iref iamp ioff vref vdd_bias 0 bias",
        "Xlpf vctrl vc1 vref force vdd 0 lpf",
        LOADS.strip(),
        spice.control(
            f"tran {TIME_STEP:.3e} {stop:.6e}",
            "set wr_singlescale",
            "set wr_vecnames",
            f"wrdata filter.txt {' '.join(COLUMNS)}",
        ),
    ]
    return "\n".join(lines)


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


def main():
    corner = spice.corner_from_environment()
    stop = FIRST_STEP + len(STEPS) * STEP
    spice.run(corner, "filter", spice.deck(corner, "Bias force levels on the loop filter", body(corner, stop)))
    table = spice.read_table(corner.folder / "filter.txt", ["time", *COLUMNS])
    spice.figures(evaluate(corner, table))


if __name__ == "__main__":
    spice.bench(main, "filter")
