"""Detector bench: UP and DN pump current pulses of the CML detector with aligned REF and DIV."""

import resource

import numpy as np

from pudix import measure, spice

# Aligned REF and DIV after pon, through the source resistance with real edges
REFERENCE_HZ = 250e6
CYCLES = 3
PON_RISE = 0.5e-9
FIRST_EDGE = 1.5e-9
EDGE = 20e-12
SOURCE_OHMS = 200

# Pump at mid trim, enabled
TRIM = 4

# Trim sweep: one held run at mid-rail for each code. Stepping the code within one run reads up
# to 0.8% low, because iref takes several nanoseconds to settle after each step.
CODES = range(8)

# Time steps. The step is held near FINE_STEP for FINE_AFTER after every rising clock edge and
# for START_WINDOW after pon, and may grow to MAX_STEP elsewhere. Against a 1 ps grid, skew_ps
# moves by under 0.1 ps at 3 ps, but by 0.5 ps at 4 ps. Without the window after pon, a 20 ps
# step across its release failed to converge.
TIME_STEP = 0.5e-12
MAX_STEP = 40e-12
FINE_STEP = 3e-12
FINE_AFTER = 200e-12
START_WINDOW = 100e-12

# Edge crossings of half Icp closer than this are one edge
GLITCH = 10e-12

# Operating-point aids. With the bias generator, pump and replica amplifier together the
# operating point at ff, -40 C fails in gmin stepping and then in source stepping. A 10 Gohm
# shunt on every node (under 0.1 nA) and going straight to source stepping let it converge,
# and the shunts also clear the singular first iterations on gate lines that start floating.
# The pump's trim gate lines still float early in source stepping, and at some codes and corners
# ngspice then prints a "singular matrix" warning, which voids the run although stepping goes on.
# A smaller relative pivot threshold clears most cases, and a 1 Gohm shunt the rest (under 1 nA
# on a held current). Every deck runs with the first start that runs clean.
SOLVER = ".options rshunt=1e10 gminsteps=0 pivrel=1e-6"
STARTS = [SOLVER, ".options rshunt=1e9 gminsteps=0 pivrel=1e-6", ".options rshunt=1e9"]

# Held pump current: the DN pair switches on at HOLD_START and its current is read at HOLD_STOP
HOLD_START = 0.2e-9
HOLD_STOP = 1.2e-9
HOLD_STEP = 5e-12

# Detector power is averaged over whole reference cycles after the first
POWER_CYCLES = 2


def control_levels(vdd):
    """The held vctrl levels: both ends of the control range and mid-rail."""
    return [("low", 0.15), ("mid", vdd / 2), ("high", vdd - 0.15)]


def clock_points(vdd, first, cycles):
    period = 1 / REFERENCE_HZ
    points = [(0.0, 0.0)]
    for cycle in range(cycles + 1):
        rise = first + cycle * period
        points += [(rise, 0.0), (rise + EDGE, vdd), (rise + period / 2, vdd), (rise + period / 2 + EDGE, 0.0)]
    return points


def bias():
    """The bias generator, powered and at vsel 00, with its pump and replica references."""
    return [
        "Xbias vdd 0 0 iref iamp ioff vref vdd 0 bias",
        "Vsense_iref iref iref_sense 0",
        "Vsense_iamp iamp iamp_sense 0",
    ]


def pump(side, level, up_inputs, dn_inputs, first=True):
    """A pump core with its replica amplifier, its vctrl held by its own source.

    The first pump takes its references from the bias generator. A second pump gets
    copies of the same two currents from controlled sources, because each bias output
    feeds exactly one diode.
    """
    trim = " ".join("vdd" if (TRIM >> bit) & 1 else "0" for bit in range(3))
    (upp, upn), (dnp, dnn) = up_inputs, dn_inputs
    if first:
        lines = [f"Viref_{side} iref_sense iref_{side} 0", f"Viamp_{side} iamp_sense iamp_{side} 0"]
    else:
        lines = [f"Firef_{side} vdd iref_{side} Vsense_iref 1", f"Fiamp_{side} vdd iamp_{side} Vsense_iamp 1"]
    return lines + [
        f"Vctrl_{side} vctrl_{side} 0 {level:.4f}",
        f"Xpump_{side} {upp} {upn} {dnp} {dnn} vctrl_{side} dump_{side} vbp_{side} vdd {trim} iref_{side} vdd 0 cp",
        f"Xreplica_{side} vctrl_{side} dump_{side} vbp_{side} iamp_{side} vdd 0 cp_amp",
    ]


def fine_grid():
    """Dummy sources whose corners are breakpoints, one window after pon and one every clock edge."""
    period = 1 / REFERENCE_HZ

    def window(length):
        return [(index * FINE_STEP, index % 2) for index in range(int(round(length / FINE_STEP)) + 1)]

    return [
        f"Vgrid grid 0 PWL({spice.pwl(window(FINE_AFTER) + [(period, 0)])}) td={FIRST_EDGE:.6e} r=0",
        "Rgrid grid 0 1k",
        f"Vstart start 0 PWL({spice.pwl(window(START_WINDOW))}) td={PON_RISE:.6e}",
        "Rstart start 0 1k",
    ]


def transient_body(corner, stop, levels=None, solver=SOLVER):
    """Detector, converters and the two pumps, one transient for each held vctrl level."""
    vdd = corner.vdd
    levels = levels or control_levels(vdd)
    lines = [solver] + fine_grid() + [
        f"Vdd vdd 0 {vdd}",
        f"Vdet vdd_det 0 {vdd}",
        f"Vref ref_source 0 PWL({spice.pwl(clock_points(vdd, FIRST_EDGE, CYCLES))})",
        f"Rref ref_source ref {SOURCE_OHMS}",
        f"Vdiv div_source 0 PWL({spice.pwl(clock_points(vdd, FIRST_EDGE, CYCLES))})",
        f"Rdiv div_source div {SOURCE_OHMS}",
        f"Vpon pon_source 0 PWL({spice.pwl([(0, 0), (PON_RISE, 0), (PON_RISE + EDGE, vdd)])})",
        f"Rpon pon_source pon {SOURCE_OHMS}",
        "Xdetector ref div pon upp upn dnp dnn vdd_det 0 pfd",
    ]

    # One pump for UP and one for DN, each with the other pair tied off, so that each vctrl
    # source carries one current alone while both drivers see the loads they have in the loop
    lines += bias()
    lines += pump("up", levels[0][1], ("upp", "upn"), ("0", "vdd"))
    lines += pump("dn", levels[0][1], ("0", "vdd"), ("dnp", "dnn"), first=False)

    columns = "i(vctrl_up) i(vctrl_dn) i(vdet)"
    commands = ["set wr_singlescale", "set wr_vecnames", f"wrdata pfd_{levels[0][0]}.txt {columns}"]
    for name, level in levels[1:]:
        commands += [f"alter vctrl_up dc={level:.4f}", f"alter vctrl_dn dc={level:.4f}",
                     f"tran {TIME_STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}", f"wrdata pfd_{name}.txt {columns}"]
    lines.append(spice.control(f"tran {TIME_STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}", *commands))
    return "\n".join(lines)


def static_body(corner, solver=SOLVER):
    """The DN pair switched on and held, for the pump current at each level.

    The replica loop sets the UP source to match the DN sink with both pairs idle, so the DN
    current serves as Icp for both. An operating point with a pair held on opens that loop and
    can fail to converge, so the pair is switched on in a short transient from the idle state.
    """
    vdd = corner.vdd
    levels = control_levels(vdd)
    drive = [(0, 0), (HOLD_START, 0), (HOLD_START + EDGE, vdd)]
    lines = [
        solver,
        f"Vdd vdd 0 {vdd}",
        f"Vdnp dnp 0 PWL({spice.pwl(drive)})",
        f"Vdnn dnn 0 PWL({spice.pwl([(time, vdd - value) for time, value in drive])})",
    ]
    lines += bias() + pump("dn", levels[0][1], ("0", "vdd"), ("dnp", "dnn"))
    analysis = f"tran {HOLD_STEP:.3e} {HOLD_STOP:.4e} 0 {HOLD_STEP:.3e}"
    commands = [f"meas tran icp_low find i(vctrl_dn) at={HOLD_STOP:.4e}"]
    for name, level in levels[1:]:
        commands += [f"alter vctrl_dn dc={level:.4f}", analysis,
                     f"meas tran icp_{name} find i(vctrl_dn) at={HOLD_STOP:.4e}"]
    lines.append(spice.control(analysis, *commands))
    return "\n".join(lines)


def code_body(corner, code, solver):
    """The DN pair held on at mid-rail at one trim code."""
    vdd = corner.vdd
    trim = " ".join("vdd" if (code >> bit) & 1 else "0" for bit in range(3))
    drive = [(0, 0), (HOLD_START, 0), (HOLD_START + EDGE, vdd)]
    lines = [
        solver,
        f"Vdd vdd 0 {vdd}",
        f"Vdnp dnp 0 PWL({spice.pwl(drive)})",
        f"Vdnn dnn 0 PWL({spice.pwl([(time, vdd - value) for time, value in drive])})",
    ]
    lines += bias()
    lines += [
        "Viref_dn iref_sense iref_dn 0",
        "Viamp_dn iamp_sense iamp_dn 0",
        f"Vctrl_dn vctrl_dn 0 {vdd / 2:.4f}",
        f"Xpump_dn 0 vdd dnp dnn vctrl_dn dump_dn vbp_dn vdd {trim} iref_dn vdd 0 cp",
        "Xreplica_dn vctrl_dn dump_dn vbp_dn iamp_dn vdd 0 cp_amp",
    ]
    analysis = f"tran {HOLD_STEP:.3e} {HOLD_STOP:.4e} 0 {HOLD_STEP:.3e}"
    lines.append(spice.control(analysis, f"meas tran icp_code{code} find i(vctrl_dn) at={HOLD_STOP:.4e}"))
    return "\n".join(lines)


def run_clean(corner, name, title, body, parents=()):
    """Run the deck that body(solver) gives with the first start in STARTS that runs clean."""
    failures = []
    for solver in STARTS:
        try:
            return spice.run(corner, name, spice.deck(corner, title, body(solver), parents=parents))
        except spice.SimulationError as error:
            failures.append(f"{solver.removeprefix('.options ')}: {error}")
    raise spice.SimulationError(f"{name} failed with every start ({'; '.join(failures)})")


def edges(time, current, full, level):
    """Rise and fall times of the pulses at half of full, with the median current of each pulse.

    Gate feedthrough can make a pump current recross half of Icp within a few picoseconds of
    an edge. Crossings closer than GLITCH are taken as one edge, at its first rise and last fall.
    """
    rise, fall = measure.merged_pulses(time, current, full / 2, GLITCH)
    if rise.size != CYCLES + 1:
        raise measure.MeasurementError(f"{rise.size} pulses at vctrl {level:.3f} V, {CYCLES + 1} expected")
    plateau = [np.median(current[(time >= start) & (time <= end)]) for start, end in zip(rise, fall)]
    return rise, fall, np.array(plateau) / full


def main():
    corner = spice.corner_from_environment()
    period = 1 / REFERENCE_HZ
    stop = FIRST_EDGE + (CYCLES + 0.5) * period
    levels = control_levels(corner.vdd)

    static = run_clean(corner, "pfd_static", "Pump current held on", lambda solver: static_body(corner, solver))
    held = spice.measures(static, [f"icp_{name}" for name, _ in levels])
    icp = [-held[f"icp_{name}"] for name, _ in levels]

    icp_codes = []
    for code in CODES:
        output = run_clean(corner, f"pfd_code{code}", f"Pump current at trim code {code}",
                           lambda solver: code_body(corner, code, solver))
        icp_codes.append(-spice.measures(output, [f"icp_code{code}"])[f"icp_code{code}"])
    if min(icp_codes) <= 0:
        raise measure.MeasurementError("a trim code gives no pump current")

    run_clean(corner, "pfd", "CML detector with the pump as its load",
              lambda solver: transient_body(corner, stop, solver=solver), parents=["pfd"])

    skews, widths, plateaus, powers = [], [], [], []
    for index, (name, level) in enumerate(levels):
        table = spice.read_table(corner.folder / f"pfd_{name}.txt", ["time", "i(vctrl_up)", "i(vctrl_dn)", "i(vdet)"])
        time = table["time"]

        # Currents into vctrl, less the leakage of the idle pump before pon
        quiet = time < PON_RISE
        up = table["i(vctrl_up)"] - np.median(table["i(vctrl_up)"][quiet])
        dn = np.median(table["i(vctrl_dn)"][quiet]) - table["i(vctrl_dn)"]
        if icp[index] <= 0:
            raise measure.MeasurementError(f"no pump current at vctrl {level:.3f} V")

        up_rise, up_fall, up_plateau = edges(time, up, icp[index], level)
        dn_rise, dn_fall, dn_plateau = edges(time, dn, icp[index], level)
        skews.append(measure.pulse_skew(up_rise, up_fall, dn_rise, dn_fall))
        widths += list(measure.pulse_widths(up_rise, up_fall)) + list(measure.pulse_widths(dn_rise, dn_fall))
        plateaus += list(up_plateau) + list(dn_plateau)

        window = (FIRST_EDGE + period / 4, FIRST_EDGE + (POWER_CYCLES + 0.25) * period)
        powers.append(measure.average_power(time, table["i(vdet)"], corner.vdd, *window))

    spice.figures({
        "skew_ps": max(skews) * 1e12,
        "reset_ps": float(np.mean(widths)) * 1e12,
        "reset_min_ps": min(widths) * 1e12,
        "reset_max_ps": max(widths) * 1e12,
        "pulse_level_pct": min(plateaus) * 100,
        "icp_ua": float(np.mean(icp)) * 1e6,
        **{f"icp_code{code}_ua": value * 1e6 for code, value in zip(CODES, icp_codes)},
        "detector_power_mw": float(np.mean(powers)) * 1e3,
        "cpu_minutes": resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60,
    })


if __name__ == "__main__":
    spice.bench(main, "pfd")
