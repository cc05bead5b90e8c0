"""Detector bench: UP and DN pump current pulses of the CML detector with aligned REF and DIV."""

import math
import os
import resource
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from pudix import measure, spice

# Aligned REF and DIV after pon, with real edges. Every edge of the pulses repeats within 0.05 ps
# from the first pulse on, so three pulses are timed.
REFERENCE_HZ = 250e6
CYCLES = 2
PON_RISE = 0.5e-9
FIRST_EDGE = 1.5e-9
EDGE = 20e-12

# Pump at mid trim, enabled
TRIM = 4

# Trim sweep: one held transient at mid-rail for each code. Stepping the code within one transient
# reads up to 0.8% low, because iref takes several nanoseconds to settle after each step.
CODES = range(8)

# Time steps. The step is held near FINE_STEP for FINE_AFTER after every rising clock edge and
# for START_WINDOW after pon, and may grow to MAX_STEP elsewhere. Against a 1 ps grid, skew_ps
# moves by under 0.1 ps at 3 ps, but by 0.5 ps at 4 ps. Without the window after pon, a 20 ps
# step across its release failed to converge, and a rising clock edge without its window stopped
# the transient on a step that was too small.
TIME_STEP = 0.5e-12
MAX_STEP = 40e-12
FINE_STEP = 3e-12
FINE_AFTER = 200e-12
START_WINDOW = 100e-12

# Edge crossings of half Icp closer than this are one edge
GLITCH = 10e-12

# A pump pulse pairs with a clock edge when it rises and falls again within the edge's ramp and this long after it
REACH = 250e-12

# The slow REF run and the reference-input runs time two pulses, which is enough to show a pulse on REF's
# falling edge and the rising edge that it leaves without one
REFERENCE_PULSES = 2

# Slow REF run at every point, with DIV at the bench's edge. The reference-input study at tt gives the same
# pulses and offsets at 40, 50 and 60% duty with 400 ps edges, so the run takes 40%.
SLOW_EDGE = 400e-12
SLOW_DUTY = 0.4

# Operating-point aids. With the bias generator, pump and replica amplifier together the
# operating point at ff, -40 C fails in gmin stepping and then in source stepping. A 10 Gohm
# shunt on every node (under 0.1 nA) and going straight to source stepping let it converge,
# and the shunts also clear the singular first iterations on gate lines that start floating.
# The pump's trim gate lines still float early in source stepping, and at some codes and corners
# ngspice then prints a "singular matrix" warning, which voids the run although stepping goes on.
# A smaller relative pivot threshold clears most cases, and a 1 Gohm shunt the rest (under 1 nA
# on a held current). Every deck runs with the first start that runs clean. The direct Newton
# iteration that ngspice tries first failed on every operating point in the logs at tt, ss and ff,
# so noopiter skips it. That gives the same operating point to the last digit, a sixth sooner.
SOLVER = ".options rshunt=1e10 gminsteps=0 pivrel=1e-6 noopiter"
STARTS = [SOLVER, ".options rshunt=1e9 gminsteps=0 pivrel=1e-6 noopiter", ".options rshunt=1e9 noopiter"]

# Held pump current: the DN pair switches on at HOLD_START and its current is read at HOLD_STOP
HOLD_START = 0.2e-9
HOLD_STOP = 1.2e-9
HOLD_STEP = 5e-12

# Detector power is averaged over whole reference cycles after the first
POWER_CYCLES = 2


def control_levels(vdd):
    """The held vctrl levels: both ends of the control range and mid-rail."""
    return [("low", 0.15), ("mid", vdd / 2), ("high", vdd - 0.15)]


def clock_points(vdd, first, cycles, duty=0.5, edge=EDGE):
    """A clock whose first ramp starts at first, with duty taken between its VDD/2 crossings."""
    period = 1 / REFERENCE_HZ
    points = [(0.0, 0.0)]
    for cycle in range(cycles + 1):
        rise = first + cycle * period
        fall = rise + duty * period
        points += [(rise, 0.0), (rise + edge, vdd), (fall, vdd), (fall + edge, 0.0)]
    return points


def fine_window(length):
    return [(index * FINE_STEP, index % 2) for index in range(int(round(length / FINE_STEP)) + 1)]


def fine_grid(length=FINE_AFTER, delay=0.0):
    """Dummy sources whose corners are breakpoints, one window after pon and one every rising clock edge.

    Each clock window starts delay after the clock's ramp starts.
    """
    period = 1 / REFERENCE_HZ
    return {
        "Vgrid": f"Vgrid grid 0 PWL({spice.pwl(fine_window(length) + [(period, 0)])}) td={FIRST_EDGE + delay:.6e} r=0",
        "Vstart": f"Vstart start 0 PWL({spice.pwl(fine_window(START_WINDOW))}) td={PON_RISE:.6e}",
    }


def reference_edge(environ=None):
    """REF's edge (0 to 100%) from PUDIX_REF_EDGE in seconds, or the bench's own edge when it is unset."""
    environ = os.environ if environ is None else environ
    text = environ.get("PUDIX_REF_EDGE")
    if text is None:
        return EDGE
    try:
        edge = float(text)
    except ValueError:
        raise measure.MeasurementError(f"PUDIX_REF_EDGE={text!r} is not a time in seconds") from None
    if not math.isfinite(edge) or edge <= 0 or edge >= 0.25 / REFERENCE_HZ:
        raise measure.MeasurementError(f"PUDIX_REF_EDGE={text!r} is not a time between 0 and a quarter period")
    return edge


def reference_sources(vdd, duty, edge):
    """REF at duty and edge, and DIV at 50% with the bench's edge, their rising VDD/2 crossings aligned.

    REF's ramp starts at the bench's first edge, and DIV follows by half the difference of the two
    edge times. Every ramp of REF gets a fine window, since a 100 ps falling edge without one stopped the
    transient on a step that was too small. On a slow ramp the window starts a quarter of the extra ramp
    time late, where the converter begins to switch, and ends as long after the crossing as the bench's.
    """
    period = 1 / REFERENCE_HZ
    delay = max(edge - EDGE, 0.0) / 4
    length = FINE_AFTER + delay
    reference = clock_points(vdd, FIRST_EDGE, CYCLES, duty, edge)
    divider = clock_points(vdd, FIRST_EDGE + (edge - EDGE) / 2, CYCLES)
    falling = (f"Vfall fall 0 PWL({spice.pwl(fine_window(length) + [(period, 0)])}) "
               f"td={FIRST_EDGE + duty * period + delay:.6e} r=0\nRfall fall 0 1k")
    return {"Vref": f"Vref ref_source 0 PWL({spice.pwl(reference)})\n{falling}",
            "Vdiv": f"Vdiv div_source 0 PWL({spice.pwl(divider)})", **fine_grid(length, delay)}


def without_title(text):
    """A completed deck without its title line, which spice.deck writes."""
    return text.split("\n", 1)[1]


def trim_bits(code):
    return [code >> bit & 1 for bit in range(3)]


def transient_body(corner, stop, levels=None, solver=SOLVER, sources=None, trim=TRIM):
    """Detector, converters and the two pumps at a trim code, one transient for each held vctrl level.

    REF and DIV are the bench's aligned clocks unless sources gives others.
    """
    if trim not in CODES:
        raise measure.MeasurementError(f"trim code {trim!r} is not one of 0 to 7")
    vdd = corner.vdd
    levels = levels or control_levels(vdd)
    clocks = spice.pwl(clock_points(vdd, FIRST_EDGE, CYCLES))
    values = {"vctrl_level": f"{levels[0][1]:.4f}", "trim": trim, "ref_period": f"{1 / REFERENCE_HZ:.6e}",
              "ref_first": f"{FIRST_EDGE:.6e}", "release": f"{PON_RISE:.6e}", "edge": f"{EDGE:.6e}"}
    sources = sources or {"Vref": f"Vref ref_source 0 PWL({clocks})", "Vdiv": f"Vdiv div_source 0 PWL({clocks})",
                          **fine_grid()}

    analysis = f"tran {TIME_STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}"
    columns = "i(vctrl_up) i(vctrl_dn) i(vdet)"
    commands = ["set wr_singlescale", "set wr_vecnames", f"wrdata pfd_{levels[0][0]}.txt {columns}"]
    for name, level in levels[1:]:
        commands += [f"alter vctrl_up dc={level:.4f}", f"alter vctrl_dn dc={level:.4f}", analysis,
                     f"wrdata pfd_{name}.txt {columns}"]
    text = spice.complete(spice.template("pfd"), values, sources, solver, spice.control(analysis, *commands))
    return without_title(text)


def hold_commands(vdd, levels, codes=()):
    """Held runs at trim code TRIM for each level, then at mid-rail for each other code.

    Code TRIM at mid-rail is the run at the mid level.
    """
    analysis = f"tran {HOLD_STEP:.3e} {HOLD_STOP:.4e} 0 {HOLD_STEP:.3e}"
    commands = [analysis, f"meas tran icp_{levels[0][0]} find i(vctrl_dn) at={HOLD_STOP:.4e}"]
    for name, level in levels[1:]:
        commands += [f"alter vctrl_dn dc={level:.4f}", analysis,
                     f"meas tran icp_{name} find i(vctrl_dn) at={HOLD_STOP:.4e}"]

    # An operating point solved from the state that the previous code left failed at ff, -40 C,
    # so each code starts from the reset deck
    for code in codes:
        if code != TRIM:
            commands += ["reset", f"alter vctrl_dn dc={vdd / 2:.4f}"]
            commands += [f"alter vt{bit} dc={vdd * value:.4g}" for bit, value in enumerate(trim_bits(code))]
            commands += [analysis, f"meas tran icp_code{code} find i(vctrl_dn) at={HOLD_STOP:.4e}"]
    return commands


def static_body(corner, solver=SOLVER, codes=()):
    """The DN pair switched on and held, for the pump current at each level and each trim code given.

    The replica loop sets the UP source to match the DN sink with both pairs idle, so the DN
    current serves as Icp for both.
    """
    levels = control_levels(corner.vdd)
    values = {"vctrl_level": f"{levels[0][1]:.4f}", "trim": TRIM, "hold_start": f"{HOLD_START:.4e}",
              "edge": f"{EDGE:.6e}"}
    commands = spice.control(*hold_commands(corner.vdd, levels, codes))
    return without_title(spice.complete(spice.template("pfd_hold"), values, options=solver, commands=commands))


def held_currents(output, levels, codes):
    """Pump currents of the held runs, at each level and at each trim code, as positive numbers."""
    held = spice.measures(output, [f"icp_{name}" for name, _ in levels])
    coded = spice.measures(output, [f"icp_code{code}" for code in codes if code != TRIM])
    coded[f"icp_code{TRIM}"] = held["icp_mid"]
    icp = [-held[f"icp_{name}"] for name, _ in levels]
    icp_codes = [-coded[f"icp_code{code}"] for code in codes]
    if min(icp_codes) <= 0:
        raise measure.MeasurementError("a trim code gives no pump current")
    return icp, icp_codes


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


def worst_signed(values):
    """The value of the largest magnitude, with its sign."""
    try:
        values = np.asarray(values, dtype=float)
    except ValueError:
        raise measure.MeasurementError("a worst offset needs numbers") from None
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise measure.MeasurementError("a worst offset needs finite values")
    return float(values[np.argmax(np.abs(values))])


def edge_offsets(up_rise, up_fall, dn_rise, dn_fall):
    """Signed UP minus DN offset of the rising and of the falling edges, each from its worst pulse."""
    rising, falling = measure.signed_skews(up_rise, up_fall, dn_rise, dn_fall)
    return worst_signed(rising), worst_signed(falling)


def edge_figures(offsets):
    """Figures in ps from the (rising, falling) offsets at each level: signed at each, and the worst magnitude."""
    if not offsets:
        raise measure.MeasurementError("no levels")
    figures = {}
    for index, edge in enumerate(["rise", "fall"]):
        for name, pair in offsets.items():
            figures[f"{edge}_{name}_ps"] = pair[index] * 1e12
        figures[f"{edge}_skew_ps"] = abs(worst_signed([pair[index] for pair in offsets.values()])) * 1e12
    return figures


def pump_currents(table):
    """UP and DN currents into vctrl, less the leakage of the idle pump before pon."""
    quiet = table["time"] < PON_RISE
    up = table["i(vctrl_up)"] - np.median(table["i(vctrl_up)"][quiet])
    dn = np.median(table["i(vctrl_dn)"][quiet]) - table["i(vctrl_dn)"]
    return up, dn


def ramp_starts(duty, edge, stop):
    """Starts of REF's rising and falling ramps and of DIV's rising ramps that a run to stop can answer.

    A ramp counts when a pulse that it sets could rise before the run ends.
    """
    period = 1 / REFERENCE_HZ
    rising = FIRST_EDGE + np.arange(CYCLES + 1) * period
    divider = rising + (edge - EDGE) / 2
    falling = rising + duty * period
    answered = lambda starts, ramp: starts[starts + ramp + REACH <= stop]
    return answered(rising, edge), answered(falling, edge), answered(divider, EDGE)


def within(rises, starts, span):
    """For each start, the indices of the rises from it to span after it."""
    rises = np.asarray(rises, dtype=float)
    return [np.flatnonzero((rises >= start) & (rises <= start + span)) for start in np.asarray(starts, dtype=float)]


def pairing(rises, falls, starts, span):
    """The pulse that each clock ramp sets, one to one: for each start, the index of the first pulse that
    rises and falls again within span of it, or -1. Every other pulse is unpaired.

    A pulse that the reset does not end within the span is not the edge's pulse: at 400 ps edges a
    pulse can rise again after the reset, while REF is still ramping, and stay on until the next DIV edge.
    """
    falls = np.asarray(falls, dtype=float)
    taken, pairs = set(), []
    for start, hits in zip(np.asarray(starts, dtype=float), within(rises, starts, span)):
        free = [index for index in hits if index not in taken and falls[index] <= start + span]
        pairs.append(int(free[0]) if free else -1)
        taken.update(free[:1])
    return np.array(pairs, dtype=int)


def on_edges(rises, starts, span):
    """How many of the ramps are followed within span by a pulse rising."""
    return int(sum(hits.size > 0 for hits in within(rises, starts, span)))


def pulses_to_end(time, current, level):
    """Pulses as merged_pulses gives them, with a pulse that is still on when the run ends ending there."""
    rise, fall = measure.merged_pulses(time, current, level, GLITCH)
    if current[-1] > level:
        last = measure.crossings(time, current, level, rising=True)[-1]
        if last - fall[-1] > GLITCH:
            return np.append(rise, last), np.append(fall, time[-1])
        fall = np.append(fall[:-1], time[-1])
    return rise, fall


def case_outcome(time, up, dn, icp, duty, edge):
    """How the pump pulses of a run pair with REF's and DIV's rising edges, with the offsets of the pairs.

    A detector that fires an extra pulse or drops one is a result and not a failed run: the counts
    say so, and the offsets come from the cycles in which both UP and DN pair. A pulse still on when
    the run ends counts as a pulse that pairs with nothing.
    """
    up_rise, up_fall = pulses_to_end(time, up, icp / 2)
    dn_rise, dn_fall = pulses_to_end(time, dn, icp / 2)
    rising, falling, divider = ramp_starts(duty, edge, time[-1])
    up_pairs = pairing(up_rise, up_fall, rising, edge + REACH)
    dn_pairs = pairing(dn_rise, dn_fall, divider, EDGE + REACH)
    outcome = {"up_pulses": int(up_rise.size), "dn_pulses": int(dn_rise.size), "rising_edges": int(rising.size),
               "unpaired_up": int(up_rise.size - np.sum(up_pairs >= 0)), "missing_up": int(np.sum(up_pairs < 0)),
               "unpaired_dn": int(dn_rise.size - np.sum(dn_pairs >= 0)), "missing_dn": int(np.sum(dn_pairs < 0)),
               "up_on_falling": on_edges(up_rise, falling, edge + REACH), "falling_edges": int(falling.size)}
    outcome["paired"] = not any(outcome[key] for key in ("unpaired_up", "missing_up", "unpaired_dn", "missing_dn"))

    both = (up_pairs >= 0) & (dn_pairs >= 0)
    outcome["timed"] = int(np.sum(both))
    if outcome["timed"]:
        up_index, dn_index = up_pairs[both], dn_pairs[both]
        widths = np.concatenate([up_fall[up_index] - up_rise[up_index], dn_fall[dn_index] - dn_rise[dn_index]])
        outcome |= {"rise_ps": worst_signed(up_rise[up_index] - dn_rise[dn_index]) * 1e12,
                    "fall_ps": worst_signed(up_fall[up_index] - dn_fall[dn_index]) * 1e12,
                    "reset_ps": float(np.mean(widths)) * 1e12}
    return outcome


def reference_run(corner, name, duty, edge, icp):
    """One transient at VDD/2 with REF at duty and edge, and how its pulses pair."""
    stop = FIRST_EDGE + (REFERENCE_PULSES - 0.75) / REFERENCE_HZ
    sources = reference_sources(corner.vdd, duty, edge)
    run_clean(corner, f"pfd_{name}", f"CML detector, REF at {duty * 100:g}% duty and {edge * 1e12:g} ps edges",
              lambda solver: transient_body(corner, stop, [(name, corner.vdd / 2)], solver, sources),
              parents=["pfd"])
    table = spice.read_table(corner.folder / f"pfd_{name}.txt", ["time", "i(vctrl_up)", "i(vctrl_dn)"])
    return case_outcome(table["time"], *pump_currents(table), icp, duty, edge)


def slow_figures(outcome, own_rise):
    """Figures of the slow REF run: its unpaired UP pulses, and its rising offset less own_rise (s)."""
    figures = {"unpaired_up_400ps": outcome["unpaired_up"]}
    if "rise_ps" in outcome:
        figures["offset_400ps_ps"] = outcome["rise_ps"] - own_rise * 1e12
    else:
        spice.progress("offset_400ps_ps is not given: no cycle of the slow REF run pairs both UP and DN")
    return figures


def main():
    corner = spice.corner_from_environment()
    period = 1 / REFERENCE_HZ
    stop = FIRST_EDGE + (CYCLES + 0.375) * period
    levels = control_levels(corner.vdd)

    # The detector's transient needs nothing from the held currents, so it runs beside them and beside the
    # slow REF run, which takes the pump current at VDD/2. Both have ended before any figure is read.
    mid = [name for name, _ in levels].index("mid")
    with ThreadPoolExecutor(max_workers=2) as pool:
        detector = pool.submit(run_clean, corner, "pfd", "CML detector with the pump as its load",
                               lambda solver: transient_body(corner, stop, solver=solver), parents=["pfd"])
        static = run_clean(corner, "pfd_static", "Pump current held on",
                           lambda solver: static_body(corner, solver, codes=CODES))
        icp, icp_codes = held_currents(static, levels, CODES)
        slow = reference_run(corner, "slow", SLOW_DUTY, SLOW_EDGE, icp[mid])
        detector.result()

    skews, offsets, widths, plateaus, powers = [], {}, [], [], []
    for index, (name, level) in enumerate(levels):
        table = spice.read_table(corner.folder / f"pfd_{name}.txt", ["time", "i(vctrl_up)", "i(vctrl_dn)", "i(vdet)"])
        time = table["time"]
        up, dn = pump_currents(table)
        if icp[index] <= 0:
            raise measure.MeasurementError(f"no pump current at vctrl {level:.3f} V")

        up_rise, up_fall, up_plateau = edges(time, up, icp[index], level)
        dn_rise, dn_fall, dn_plateau = edges(time, dn, icp[index], level)
        skews.append(measure.pulse_skew(up_rise, up_fall, dn_rise, dn_fall))
        offsets[name] = edge_offsets(up_rise, up_fall, dn_rise, dn_fall)
        widths += list(measure.pulse_widths(up_rise, up_fall)) + list(measure.pulse_widths(dn_rise, dn_fall))
        plateaus += list(up_plateau) + list(dn_plateau)

        window = (FIRST_EDGE + period / 4, FIRST_EDGE + (POWER_CYCLES + 0.25) * period)
        powers.append(measure.average_power(time, table["i(vdet)"], corner.vdd, *window))


    spice.figures({
        "skew_ps": max(skews) * 1e12,
        **edge_figures(offsets),
        "reset_ps": float(np.mean(widths)) * 1e12,
        "reset_min_ps": min(widths) * 1e12,
        "reset_max_ps": max(widths) * 1e12,
        "pulse_level_pct": min(plateaus) * 100,
        "icp_ua": float(np.mean(icp)) * 1e6,
        **{f"icp_code{code}_ua": value * 1e6 for code, value in zip(CODES, icp_codes)},
        "detector_power_mw": float(np.mean(powers)) * 1e3,
        **slow_figures(slow, offsets["mid"][0]),
        "cpu_minutes": resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60,
    })


if __name__ == "__main__":
    spice.bench(main, "pfd")
