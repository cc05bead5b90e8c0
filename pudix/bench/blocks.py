"""Block benches at one corner, giving the loop model its ring table, pump, detector and filter figures."""

import hashlib
import json
import math
import re
import resource
import subprocess
from concurrent.futures import ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

from pudix import spice
from pudix.blocks import Blocks, BlocksError, netlist_digest
from pudix.measure import (MeasurementError, crossings, divider_slips, frequency, merged_pulses,
                           signed_skews)
from pudix.bench import ring
from pudix.bench.loads import ring_level

BANDS = 16
TRIMS = 8
MARGIN = 0.15

# Ring table. Every band is measured at both ends of the control range, and one band at all
# LEVELS, which gives the shape of the others. vctrl moves only in the shape band, because a vctrl
# step settles far more slowly than a band step. The first segment starts from the operating point and
# still reads 0.2% low after 1 ns, so it gets START.
LEVELS = 9

# The shape band is band 0, whose top segment also serves the divider check
SHAPE_BAND = 0
START = 2e-9

# The step onto the level where the V2I's NMOS half starts to conduct (0.29 to 0.31 V) settles
# slowest, because the half's mirror diode starts from almost no current. After 0.7 ns it still
# read 0.26% low at ff and 0.21% low at tt, which every band took from the shape band, and the
# gain at the ff lock voltage came out 8.7% high. After 2 ns it is within about 0.02%.
LEVEL_SETTLE = 2e-9

# A band step settles within one period, which is its settling time. Each window holds
# WINDOW_PERIODS periods, so at least 4 edges, of a ring that runs at SLOW_HZ in band 0 and slows by
# BAND_SLOWING a code. That is about 10% slower than the slowest point in band 0 and 5% slower in band 15
# (ss at 0.735 V and -40 C runs 3.71 and 1.84 GHz there at the bottom of vctrl).
WINDOW_PERIODS = 3.8
SLOW_HZ = 3.3e9
BAND_SLOWING = 0.06

# The table keeps 4 ps, although the loop bench runs at 2.2 ps at tt and ff, where the finer step reads the
# ring about 530 ppm faster. The table's own error at the lock point, from its short windows and from
# reconstructing each band from band 0, is as large (+600 ppm at ff), and 2.2 ps would put the first held
# run at ff near -400 ppm and the step bench's at tt near -800 ppm, for 0.7 CPU minutes more a run.
STEPS = [4e-12, 3e-12]
MIN_EDGES = 4

# The divider is checked at band 0 and the highest vctrl, which is held for DIVIDER_WINDOW, at least
# DIVIDER_PERIODS + 1 divider periods of a ring at SLOW_TOP_HZ there (ss at -40 C runs 4.67 GHz).
# The divider's first period follows its own start-up state and is not counted.
RATIO = 16
DIVIDER_PERIODS = 2
SLOW_TOP_HZ = 4.4e9
DIVIDER_WINDOW = (DIVIDER_PERIODS + 1.2) * RATIO / SLOW_TOP_HZ

# V2I pole, from the phase of its small-signal gain into the ring's current node up to POLE_FIT_HZ,
# at POLE_LEVELS control voltages from vlo to vhi
POLE_LEVELS = 5
POLE_FIT_HZ = 100e6
POLE_SWEEP = (1e6, 100e9)

# A degenerated half has a zero at 1/(R Cs), near 15 GHz, from its source capacitance. Where that half
# carries the whole tuning current, its mirror's pole lies higher still and the gain leads by about 0.5 deg
# at 100 MHz. Such a level adds no lag in the loop's band and gives no pole. A larger lead is no V2I.
LEAD_LIMIT_DEG = 1.0

# Operating-point settings of the V2I deck, tried in turn. At ss the ring's metastable point is not
# found by source stepping alone at every control voltage.
V2I_STARTS = [".options rshunt=1e9 gminsteps=0", ".options rshunt=1e9", ".options rshunt=1e8"]

# Pump current held on, as in the detector bench: the DN pair switches on at HOLD_START, and the
# current is read at HOLD_STOP, in one run for each trim code from its own operating point. The
# trim code is not stepped within a run, because the held current then rings by about 1% for over
# 3 ns at tt.
HOLD_START = 0.2e-9
HOLD_STOP = 1.2e-9
HOLD_STEP = 5e-12
IDLE_AT = 0.1e-9

# Operating-point settings of the pump and charge decks, tried in turn, as in the detector bench.
# The trim gate lines float early in source stepping, and at some codes and corners (tt, -40 C)
# ngspice prints a "singular matrix" warning, which voids the run although stepping goes on.
PUMP_STARTS = [".options rshunt=1e10 gminsteps=0 pivrel=1e-6", ".options rshunt=1e9 gminsteps=0 pivrel=1e-6",
               ".options rshunt=1e9"]

# Charge curve at trim code 4 and vctrl at VDD/2. Zero-error lead cycles follow pon, so that the pump
# and its replica amplifier reach the state of a loop in lock (the zero-error charge rises by about
# 0.03 fC over the first three cycles at tt), then one cycle for each phase error. The small errors,
# which set the static offset, come before the long pulses, because a long pulse moves the UP current
# for a few cycles after it.
CHARGE_TRIM = 4
REFERENCE_HZ = 250e6
ERRORS = np.array([0, -10, 10, -20, 20, -100, 100, -200, 200]) * 1e-12
LEAD_CYCLES = 4
RELEASE = 0.5e-9
FIRST_EDGE = 1.5e-9
EDGE = 20e-12

# DIV comes from a copy of the divider's last stage and its buffer, whose clock edge is placed the stage's
# delay ahead of the DIV edge that it makes. The delay runs from 48 ps at tt to 63 ps at ss, 125 C, so a
# short run of the first zero-error cycle measures it at the corner, starting from DIV_DELAY (tt, 25 C),
# and the charge run uses the measured one. The errors are read at the pins, so the delay only centres
# them: a pin error more than PIN_SLACK from the one asked for raises, and so does a stage that starts in
# the wrong state.
DIV_DELAY = 47.6e-12
PIN_SLACK = 15e-12

# The charge run takes a charge tolerance 100 times below ngspice's default: with the default the
# stage's output edge stopped the run at tt on "timestep too small" at every operating-point setting.
CHARGE_OPTIONS = "chgtol=1e-16"

# Crossings of half Icp closer than this are one edge
GLITCH = 10e-12

# Time steps of the charge run. Breakpoints every FINE_STEP hold the step near it from just
# before the earlier edge of a cycle to GRID_AFTER past the later one, in the cycles whose error
# is at most FINE_ERROR (among them the zero-error cycle that gives the reset and skew, which
# move by 0.5 ps on a 4 ps grid). Breakpoints every COARSE_STEP serve the larger errors, whose
# charge is less sensitive, and the step may grow to MAX_STEP between the edges.
TIME_STEP = 0.5e-12
MAX_STEP = 100e-12
FINE_STEP = 3e-12
COARSE_STEP = 10e-12
FINE_ERROR = 10e-12
GRID_BEFORE = 10e-12
GRID_AFTER = 150e-12
START_WINDOW = 100e-12

# Filter fit, over more than a decade either side of the zero and the pole. A fit that misses any
# point by more than FIT_TOLERANCE raises.
FIT_LOW = 300e3
FIT_HIGH = 3e9
FIT_TOLERANCE = 0.01

# Block benches at once. The ring table takes about as long as the pump, charge, filter and V2I runs
# one after another, so a second process halves the wall time and a third would only crowd the host.
BLOCK_WORKERS = 2

# Force level codes {vsel1, vsel0}
FORCE_CODES = {"vlo": (0, 1), "vmid": (0, 0), "vhi": (1, 0)}


# Decks

def template(name):
    return spice.template(f"blocks_{name}")


def body(text):
    """The deck without its title line, which spice.deck writes."""
    return text.split("\n", 1)[1]


def pwl_lines(name, nodes, points, per_line=8):
    """A PWL source over continuation lines."""
    words = [f"{time:.6e} {value:.4g}" for time, value in points]
    lines = [f"{name} {nodes} PWL("]
    lines += ["+ " + " ".join(words[index:index + per_line]) for index in range(0, len(words), per_line)]
    lines.append("+ )")
    return "\n".join(lines)


def run_first(corner, name, title, decks, parents=()):
    """Run the first of the (options, deck text) pairs whose run is clean. Returns its log and options."""
    for attempt, (options, text) in enumerate(decks):
        try:
            return spice.run(corner, name, spice.deck(corner, title, body(text), parents)), options
        except spice.SimulationError:
            if attempt == len(decks) - 1:
                raise


def cpu_minutes():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60


# Ring table

def ring_levels(vdd, count=LEVELS):
    return np.linspace(MARGIN, vdd - MARGIN, count)


def slow_period(band):
    return (1 + BAND_SLOWING * band) / SLOW_HZ


def window(band):
    return WINDOW_PERIODS * slow_period(band)


def ring_schedule(levels):
    """(band, vctrl, settle, length) segments: the bottom of every band, the shape band up through
    every level, and the top of every other band.
    """
    shape = SHAPE_BAND
    others = [band for band in range(BANDS) if band != shape]
    segments = [(band, levels[0], slow_period(band), window(band)) for band in others[::-1] + [shape]]
    segments[0] = (segments[0][0], levels[0], START, segments[0][3])
    segments += [(shape, level, LEVEL_SETTLE, window(shape)) for level in levels[1:]]
    segments[-1] = (shape, levels[-1], LEVEL_SETTLE, DIVIDER_WINDOW)
    segments += [(band, levels[-1], slow_period(band), window(band)) for band in others]
    return [(band, float(level), settle, length) for band, level, settle, length in segments]


def reconstruct(levels, measured, shape=SHAPE_BAND):
    """The (16, n) table from each band's ends and the shape band at every level.

    Each band is taken as a power of the shape band's frequency, ln f = a + b ln f_shape, fixed by
    its two ends. On a 16 by 9 table at tt this reproduces every point within 0.15%.
    """
    try:
        curve = np.log([measured[shape, float(level)] for level in levels])
        low = np.log([measured[band, float(levels[0])] for band in range(BANDS)])
        high = np.log([measured[band, float(levels[-1])] for band in range(BANDS)])
    except KeyError as missing:
        raise MeasurementError(f"the ring table has no point at band and vctrl {missing}") from None
    span = curve[-1] - curve[0]
    if span <= 0 or np.any(high <= low):
        raise MeasurementError("a band does not rise in frequency from the bottom to the top of vctrl")
    power = (high - low) / span
    return np.exp(low[:, None] + power[:, None] * (curve[None, :] - curve[0]))


def ring_timing(segments):
    """Start, window start and stop of each segment, run back to back."""
    timed, time = [], 0.0
    for band, level, settle, length in segments:
        timed.append((band, level, time, time + settle, time + settle + length))
        time += settle + length
    return timed


def ring_deck(corner, timed, start, stop, name, step):
    starts = [segment[2] for segment in timed]
    sources = {"Vctrl": ring.stepped_source("ctrl", "vctrl", [segment[1] for segment in timed], starts)}
    for bit in range(4):
        levels = [(segment[0] >> bit & 1) * corner.vdd for segment in timed]
        sources[f"Vb{bit}"] = ring.stepped_source(f"b{bit}", f"b{bit}", levels, starts)
    options, kick = start
    commands = spice.control(f"tran {step:.3g} {stop:.6g}", "set wr_singlescale", "set wr_vecnames",
                             f"wrdata {name}.txt v(outp) v(outn) v(div)")
    text = spice.complete(spice.template("ring"), {"kick": f"{kick:g}"}, sources, options, commands)
    return spice.deck(corner, "PUDIX ring table", body(text), parents=["div16"])


def ring_run(corner, timed, name="blocks_ring"):
    """The table run. Its first picoseconds choose the operating-point settings that converge."""
    for attempt, start in enumerate(ring.STARTS):
        try:
            spice.run(corner, f"{name}_start", ring_deck(corner, timed, start, 4e-12, name, STEPS[0]))
            break
        except spice.SimulationError:
            if attempt == len(ring.STARTS) - 1:
                raise

    # As in the ring bench, a run that stalls at a fast ring edge is repeated with a shorter step
    for attempt, step in enumerate(STEPS):
        try:
            spice.run(corner, name, ring_deck(corner, timed, start, timed[-1][4], name, step))
            break
        except spice.SimulationError as error:
            if "doanalyses" not in str(error).lower() or attempt == len(STEPS) - 1:
                raise
    table = spice.read_table(corner.folder / f"{name}.txt", ["time", "v(outp)", "v(outn)", "v(div)"])
    return table, step


def window_edges(edges, begin, end):
    inside = edges[(edges >= begin) & (edges <= end)]
    if inside.size < MIN_EDGES:
        raise MeasurementError(f"{inside.size} ring edges from {begin:.4g} to {end:.4g} s")
    return inside


def ring_edges(table, vdd):
    """Rising and falling crossings of both ring outputs, four series of same-direction edges."""
    return [crossings(table["time"], table[output], vdd / 2, rising) for output in ("v(outp)", "v(outn)")
            for rising in (True, False)]


def ring_points(timed, series):
    """Frequency in the window of each segment, by (band, vctrl).

    Each of the edge series gives its own mean frequency, and the four are averaged, because the
    time step leaves each crossing with an error of its own.
    """
    points = {}
    for band, level, _, begin, end in timed:
        try:
            points[band, level] = float(np.mean([frequency(window_edges(edges, begin, end)) for edges in series]))
        except MeasurementError as error:
            raise MeasurementError(f"band {band} at {level:.3f} V: {error}") from None
    return points


def divider_limit(ck_edges, div_edges, ratio=RATIO, periods=DIVIDER_PERIODS):
    """Highest mean clock frequency of a divider period that held exactly ratio clock edges.

    A period that held any other count marks a failure, and only good periods at least 0.1% slower
    than the slowest failing one count, so a divider that fails only at some frequencies is not
    credited above them.
    """
    ck = np.asarray(ck_edges, dtype=float)
    div = np.asarray(div_edges, dtype=float)
    if div.size < periods + 1:
        raise MeasurementError(f"{div.size} divider edges, {periods + 1} needed")
    divider_slips(ck, div, ratio)  # for its checks of the edge lists
    counts = np.diff(np.searchsorted(ck, div))
    rates = counts / np.diff(div)
    good = counts == ratio
    if np.any(~good):
        good &= rates < np.min(rates[~good]) * (1 - 1e-3)
    if np.count_nonzero(good) < periods:
        raise MeasurementError(f"the divider divided by {ratio} in only {np.count_nonzero(good)} periods")
    return float(np.max(rates[good]))


def measure_ring(corner):
    levels = ring_levels(corner.vdd)
    timed = ring_timing(ring_schedule(levels))
    table, step = ring_run(corner, timed)
    return evaluate_ring(corner.vdd, timed, table, levels) | {"ring_step": step}


def evaluate_ring(vdd, timed, table, levels):
    series = ring_edges(table, vdd)
    edges = series[0]
    measured = ring_points(timed, series)
    freq = reconstruct(levels, measured)

    divider = next(segment for segment in timed if segment[:2] == (0, float(levels[-1])))
    div_edges = crossings(table["time"], table["v(div)"], vdd / 2)
    div_edges = div_edges[(div_edges > edges[0]) & (div_edges < edges[-1])][1:]
    checked = div_edges[(div_edges >= divider[3]) & (div_edges <= divider[4])]
    if checked.size < DIVIDER_PERIODS + 1:
        raise MeasurementError(f"{checked.size} divider edges at band 0 and the highest vctrl")
    divider_max = divider_limit(edges, div_edges)

    return {"vctrl": levels, "freq": freq, "divider_max_hz": divider_max,
            "measured": [[band, level, value] for (band, level), value in measured.items()]}


# V2I pole

def pole_from_phase(hertz, gain):
    """Pole of the one-pole response whose phase matches the gain's at the low frequencies.

    The phase lag of the V2I in the loop's band is all that the loop sees of it, so the pole is
    taken from tan(-phase) = w tau up to POLE_FIT_HZ, which is exact for one pole. A gain that leads by
    at most LEAD_LIMIT_DEG there has no pole in the band (inf).
    """
    hertz = np.asarray(hertz, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if hertz.ndim != 1 or hertz.shape != gain.shape or not np.all(np.isfinite(gain)) or not np.all(hertz > 0):
        raise MeasurementError("the V2I gain is not a sweep of finite numbers")
    low = hertz <= POLE_FIT_HZ
    if np.count_nonzero(low) < 3:
        raise MeasurementError(f"the V2I sweep holds fewer than 3 points below {POLE_FIT_HZ:g} Hz")
    phase = np.unwrap(np.angle(gain[low] / gain[0])) + np.angle(gain[0])
    if abs(np.angle(gain[0])) > 0.1:
        raise MeasurementError("the V2I gain does not start in phase with vctrl")
    omega = 2 * np.pi * hertz[low]
    delay = np.sum(np.tan(-phase) * omega) / np.sum(omega ** 2)
    if delay <= 0:
        if np.max(np.degrees(phase)) > LEAD_LIMIT_DEG:
            raise MeasurementError(f"the V2I gain leads by more than {LEAD_LIMIT_DEG:g} deg below "
                                   f"{POLE_FIT_HZ:g} Hz")
        return math.inf
    return float(1 / (2 * np.pi * delay))


def v2i_levels(vdd):
    return np.linspace(vdd / 4, 3 * vdd / 4, POLE_LEVELS)


def v2i_commands(levels):
    commands = []
    for index, level in enumerate(levels):
        commands += [f"alter vctrl dc={level:.4f}", f"ac dec 20 {POLE_SWEEP[0]:.4g} {POLE_SWEEP[1]:.4g}",
                     "let gain_re = real(i(vring))", "let gain_im = imag(i(vring))",
                     "set wr_singlescale", "set wr_vecnames", f"wrdata blocks_v2i_{index}.txt gain_re gain_im"]
    return commands


def measure_v2i(corner):
    levels = v2i_levels(corner.vdd)
    commands = spice.control(*v2i_commands(levels))
    decks = [(options, spice.complete(template("v2i"), options=options, commands=commands)) for options in V2I_STARTS]
    run_first(corner, "blocks_v2i", "PUDIX V2I into the ring current node", decks)
    poles = []
    for index in range(levels.size):
        table = spice.read_table(corner.folder / f"blocks_v2i_{index}.txt", ["frequency", "gain_re", "gain_im"])
        poles.append(pole_from_phase(table["frequency"], table["gain_re"] + 1j * table["gain_im"]))
    return {"levels": levels, "poles": np.array(poles)}


def lowest_pole(poles):
    """The V2I pole that the loop sees: the lowest over the control voltages, of which one at least must lag."""
    poles = np.asarray(poles, dtype=float)
    if poles.size == 0 or np.any(np.isnan(poles)) or np.all(np.isinf(poles)):
        raise MeasurementError("the V2I gain lags at no control voltage")
    return float(np.min(poles))


# Pump current and leakage

def pump_commands(vdd):
    """One held run for each trim code, then the operating point with the pump disabled."""
    analysis = f"tran {HOLD_STEP:.3e} {HOLD_STOP:.4e} 0 {HOLD_STEP:.3e}"
    commands = []
    for code in range(TRIMS):
        commands += [f"alter vt{bit} dc={vdd * (code >> bit & 1):.4g}" for bit in range(3)]
        commands += [analysis, f"meas tran icp_{code} find i(vctrl) at={HOLD_STOP:.4e}"]
    commands += [f"meas tran idle find i(vctrl) at={IDLE_AT:.4e}", "alter vcp_en dc=0", "op", "let leak = i(vctrl)",
                 "print leak"]
    return commands


def measure_pump(corner):
    values = {"vctrl_level": f"{corner.vdd / 2:.4f}", "hold_start": f"{HOLD_START:.4e}",
              "ring_level": ring_level(corner.process)}
    commands = spice.control(*pump_commands(corner.vdd))
    decks = [(options, spice.complete(template("pump"), values, options=options, commands=commands))
             for options in PUMP_STARTS]
    output, options = run_first(corner, "blocks_pump", "PUDIX pump current held on", decks)
    found = spice.measures(output, [f"icp_{code}" for code in range(TRIMS)] + ["idle", "leak"])
    icp = np.array([-found[f"icp_{code}"] for code in range(TRIMS)])
    if np.any(icp <= 0):
        raise MeasurementError(f"a trim code gives no pump current: {icp}")

    # The vctrl source also feeds that node's own shunt, which is taken off. The shunts on the
    # pump's inner nodes stay in, a few times VDD over rshunt at most (0.4 nA at 1 Gohm).
    shunt = float(re.search(r"rshunt=(\S+)", options).group(1))
    own = corner.vdd / 2 / shunt
    return {"icp": icp, "idle": found["idle"] + own, "leak": found["leak"] + own, "pump_options": options}


# Charge curve, reset and skew

def charge_edges(errors, lead=LEAD_CYCLES):
    """REF and DIV rising edges at the sources, the zero-error lead-in cycles first."""
    errors = np.concatenate([np.zeros(lead), errors])
    period = 1 / REFERENCE_HZ
    ref = FIRST_EDGE + period * np.arange(errors.size)
    return ref, ref + errors


def clock_points(edges, vdd, period):
    points = [(0.0, 0.0)]
    for rise in edges:
        points += [(rise, 0.0), (rise + EDGE, vdd), (rise + period / 2, vdd), (rise + period / 2 + EDGE, 0.0)]
    return points


def stage_clock_points(div, vdd, period, delay=DIV_DELAY):
    """Clock of the DIV stage: a rising edge delay before each DIV edge and one half a period later."""
    edges = np.sort(np.concatenate([div, div + period / 2])) - delay
    return clock_points(edges, vdd, period / 2)


def grid_points(ref, div, delay=DIV_DELAY):
    """Corners across each cycle's edges, from the DIV stage's clock edge on, and after pon."""
    windows = [(RELEASE, RELEASE + START_WINDOW, FINE_STEP)]
    for r, d in zip(ref, div):
        step = FINE_STEP if abs(d - r) <= FINE_ERROR * (1 + 1e-6) else COARSE_STEP
        windows.append((min(r, d - delay) - GRID_BEFORE, max(r, d) + GRID_AFTER, step))
    points = [(0.0, 0)]
    for begin, end, step in windows:
        count = int(round((end - begin) / step))
        points += [(begin + index * step, index % 2) for index in range(count + 1)]
    return points


def charge_deck(corner, ref, div, stop, name, options, delay=DIV_DELAY):
    period = 1 / REFERENCE_HZ
    values = {"vctrl_level": f"{corner.vdd / 2:.4f}", "trim": CHARGE_TRIM, "ref_period": f"{period:.6e}",
              "ref_first": f"{FIRST_EDGE:.6e}", "release": f"{RELEASE:.6e}", "ring_level": ring_level(corner.process)}
    sources = {"Vdivck": pwl_lines("Vdivck", "divck_source 0", stage_clock_points(div, corner.vdd, period, delay)),
               "Vgrid": pwl_lines("Vgrid", "grid 0", grid_points(ref, div, delay))}
    commands = spice.control(f"tran {TIME_STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}", "set wr_singlescale",
                             "set wr_vecnames", f"wrdata {name}.txt i(vctrl_up) i(vctrl_dn) v(ref) v(div)")
    return spice.complete(template("charge"), values, sources, f"{options} {CHARGE_OPTIONS}", commands)


def window_charge(time, current, begin, end):
    """Integral of a current from begin to end, trapezoidal, with the ends interpolated."""
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if time.size < 2 or time.size != current.size:
        raise MeasurementError("a charge needs a current with matching times")
    if begin < time[0] or end > time[-1] or end <= begin:
        raise MeasurementError(f"the window {begin:.4g} to {end:.4g} s lies outside the waveform")
    inside = (time > begin) & (time < end)
    window = np.concatenate([[begin], time[inside], [end]])
    values = np.concatenate([[np.interp(begin, time, current)], current[inside], [np.interp(end, time, current)]])
    return float(np.sum((values[1:] + values[:-1]) * np.diff(window)) / 2)


def cycle_charges(time, current, ref, period):
    """Charge in each reference cycle, from a quarter period before its REF edge."""
    return np.array([window_charge(time, current, edge - period / 4, edge + 3 * period / 4) for edge in ref])


def zero_error_pulses(time, up, dn, level, begin, end):
    """Reset width and DN minus UP rising-edge skew of the one UP and DN pulse between begin and end."""
    inside = (time >= begin) & (time <= end)
    up_rise, up_fall = merged_pulses(time[inside], up[inside], level, GLITCH)
    dn_rise, dn_fall = merged_pulses(time[inside], dn[inside], level, GLITCH)
    if up_rise.size != 1 or dn_rise.size != 1:
        raise MeasurementError(f"{up_rise.size} UP and {dn_rise.size} DN pulses at zero error, 1 expected")
    rising, falling = signed_skews(up_rise, up_fall, dn_rise, dn_fall)
    widths = np.concatenate([up_fall - up_rise, dn_fall - dn_rise])
    return float(np.mean(widths)), float(-rising[0]), float(-falling[0])


def stage_delay(corner, ref, div):
    """Delay from the DIV stage's clock source to the DIV pin, from a run of the first zero-error cycle."""
    period = 1 / REFERENCE_HZ
    stop = ref[0] + period / 4
    decks = [(options, charge_deck(corner, ref, div, stop, "blocks_div_delay", options)) for options in PUMP_STARTS]
    run_first(corner, "blocks_div_delay", "PUDIX DIV stage delay", decks, parents=["pfd"])
    table = spice.read_table(corner.folder / "blocks_div_delay.txt",
                             ["time", "i(vctrl_up)", "i(vctrl_dn)", "v(ref)", "v(div)"])
    error = pin_errors(table["time"], table["v(ref)"], table["v(div)"], corner.vdd / 2, ref[:1], [0.0], period,
                       slack=period / 4)
    return DIV_DELAY + float(error[0])


def measure_charge(corner, icp):
    period = 1 / REFERENCE_HZ
    ref, div = charge_edges(ERRORS)
    stop = ref[-1] + period
    delay = stage_delay(corner, ref, div)
    spice.progress(f"DIV stage delay at {corner.name}: {delay * 1e12:.1f} ps")
    decks = [(options, charge_deck(corner, ref, div, stop, "blocks_charge", options, delay))
             for options in PUMP_STARTS]
    run_first(corner, "blocks_charge", "PUDIX charge curve", decks, parents=["pfd"])
    table = spice.read_table(corner.folder / "blocks_charge.txt",
                             ["time", "i(vctrl_up)", "i(vctrl_dn)", "v(ref)", "v(div)"])
    return evaluate_charge(table, ref, ERRORS, icp, corner.vdd / 2)


def pin_errors(time, ref_pin, div_pin, level, ref_edges, asked, period, slack=PIN_SLACK):
    """DIV minus REF rising crossing at the detector's pins in each cycle, the opening zero-error cycles first.

    Each cycle must hold one rising crossing of each pin within a quarter period of its REF source
    edge, and its error must stand within slack of the one asked for, or MeasurementError is raised.
    """
    refs, divs = crossings(time, ref_pin, level), crossings(time, div_pin, level)
    found = []
    for index, (edge, want) in enumerate(zip(ref_edges, asked)):
        near = lambda times: times[np.abs(times - edge) < period / 4]
        ref_at, div_at = near(refs), near(divs)
        if ref_at.size != 1 or div_at.size != 1:
            raise MeasurementError(f"cycle {index} holds {ref_at.size} REF and {div_at.size} DIV rising edges "
                                   "at the pins, 1 each expected")
        error = float(div_at[0] - ref_at[0])
        if abs(error - want) > slack:
            raise MeasurementError(f"cycle {index} has DIV {error * 1e12:+.1f} ps from REF at the pins, "
                                   f"asked {want * 1e12:+.1f} ps")
        found.append(error)
    return np.array(found)


def evaluate_charge(table, ref, errors, icp, level):
    """Charge curve over the errors read at the pins, in ascending order, with the reset and skew."""
    period = 1 / REFERENCE_HZ
    time, up, dn = table["time"], table["i(vctrl_up)"], table["i(vctrl_dn)"]
    asked = np.concatenate([np.zeros(LEAD_CYCLES), errors])
    at_pins = pin_errors(time, table["v(ref)"], table["v(div)"], level, ref, asked, period)

    # The model adds the leakage over the whole period itself, so the idle current of both bench
    # pumps (each an idle pump as a whole, which leaks about as much as leak) is taken off.
    quiet = time < RELEASE
    idle_up, idle_dn = np.median(up[quiet]), np.median(dn[quiet])
    charges = cycle_charges(time, up + dn - idle_up - idle_dn, ref, period)

    # Reset and skew from the zero-error cycle, the skew less that cycle's own error at the pins
    zero = LEAD_CYCLES + int(np.flatnonzero(errors == 0)[0])
    begin, end = ref[zero] - period / 4, ref[zero] + 3 * period / 4
    reset, skew, skew_fall = zero_error_pulses(time, up - idle_up, idle_dn - dn, icp / 2, begin, end)
    order = np.argsort(at_pins[LEAD_CYCLES:])
    return {"charge_error": at_pins[LEAD_CYCLES:][order], "charge": charges[LEAD_CYCLES:][order],
            "lead_charge": charges[:LEAD_CYCLES], "lead_error": at_pins[:LEAD_CYCLES], "reset": reset,
            "skew": skew - at_pins[zero], "skew_fall": skew_fall, "idle": (idle_up + idle_dn) / 2}


# Filter and force levels

def filter_fit(hertz, admittance):
    """R1, C1 and C2 of R1 in series with C1, shunted by C2, from the admittance into vctrl.

    Y (1 + jw tau) = G (1 + jw tau) + jw (C1 + C2) - w^2 C2 tau with tau = R1 C1 is linear in
    tau, G, C1 + C2 + G tau and C2 tau, and is solved with every point weighted by 1/|Y|. G takes
    up the switches' off conductance.
    """
    hertz = np.asarray(hertz, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if hertz.ndim != 1 or hertz.size < 8 or hertz.shape != admittance.shape:
        raise MeasurementError("a filter fit needs at least 8 matching points")
    if not np.all(np.isfinite(hertz)) or not np.all(np.isfinite(admittance)) or np.any(hertz <= 0):
        raise MeasurementError("the filter admittance holds a value that is not finite")
    omega = 2 * np.pi * hertz
    weight = 1 / np.abs(admittance)
    columns = np.column_stack([-1j * omega * admittance, np.ones_like(omega), 1j * omega, -omega ** 2])
    matrix = columns * weight[:, None]
    target = admittance * weight
    stacked = np.vstack([matrix.real, matrix.imag])
    scale = np.linalg.norm(stacked, axis=0)
    solution, *_ = np.linalg.lstsq(stacked / scale, np.concatenate([target.real, target.imag]), rcond=None)
    tau, conductance, total, product = solution / scale
    if tau <= 0 or product <= 0:
        raise MeasurementError("the filter admittance has no zero and pole of R1, C1 and C2")
    c2 = product / tau
    c1 = total - conductance * tau - c2
    if c1 <= 0:
        raise MeasurementError("the filter fit gives no C1")
    r1 = tau / c1
    fitted = conductance + 1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * r1 * c1)
    error = np.max(np.abs(fitted / admittance - 1))
    if error > FIT_TOLERANCE:
        raise MeasurementError(f"the filter admittance departs {error:.1%} from R1, C1 and C2")
    return {"r1": float(r1), "c1": float(c1), "c2": float(c2), "conductance": float(conductance),
            "fit_error": float(error)}


def filter_commands(vdd):
    commands = []
    for name, (vsel1, vsel0) in FORCE_CODES.items():
        commands += [f"alter vsel0 dc={vdd * vsel0:.4g}", f"alter vsel1 dc={vdd * vsel1:.4g}", "op",
                     f"let {name} = v(vref)", f"print {name}"]
    commands += ["alter vsel0 dc=0", "alter vsel1 dc=0",
                 f"ac dec 20 {FIT_LOW:.4g} {FIT_HIGH:.4g}",
                 "let admittance_re = real(-i(vac))", "let admittance_im = imag(-i(vac))",
                 "set wr_singlescale", "set wr_vecnames", "wrdata blocks_filter.txt admittance_re admittance_im"]
    return commands


def measure_filter(corner):
    commands = filter_commands(corner.vdd)
    values = {"vctrl_level": f"{corner.vdd / 2:.4f}", "ring_level": ring_level(corner.process)}
    text = spice.complete(template("filter"), values,
                    commands=spice.control(*commands))
    output = spice.run(corner, "blocks_filter", spice.deck(corner, "PUDIX loop filter and force levels", body(text)))
    levels = spice.measures(output, list(FORCE_CODES))
    table = spice.read_table(corner.folder / "blocks_filter.txt", ["frequency", "admittance_re", "admittance_im"])
    return filter_fit(table["frequency"], table["admittance_re"] + 1j * table["admittance_im"]) | levels


# Bench

def generated_by(corner):
    """The command and run that made the figures, with the state of ip/."""
    folder = corner.folder.resolve()
    try:
        relative = folder.relative_to(spice.ROOT)
    except ValueError:
        relative = folder
    git = lambda *args: subprocess.run(["git", *args], cwd=spice.ROOT, capture_output=True, text=True).stdout.strip()
    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    changed = git("status", "--short", "--", "ip").replace("\n", ",")
    state = f"ip/ at {commit}"
    if changed:
        diff = subprocess.run(["git", "diff", "HEAD", "--", "ip"], cwd=spice.ROOT, capture_output=True).stdout
        state += f" with local changes ({changed}; git diff HEAD -- ip | sha1sum: {hashlib.sha1(diff).hexdigest()[:10]})"

    # signoff sim runs a bench in OUT/spec/BENCH/POINT
    parts = relative.parts
    if "spec" in parts[:-2]:
        index = parts.index("spec")
        vdd, temp = spice.own_point(corner.name)
        at = "" if abs(corner.temp - temp) < 1e-6 else f" --at temp={corner.temp:g}"
        at += "" if abs(corner.vdd - vdd) < 1e-6 else f" --at vdd={corner.vdd:g}"
        command = (f"signoff sim signoff/pudix.toml {parts[index + 1]} --corner {corner.name}{at}"
                   f" --out {'/'.join(parts[:index])}")
    else:
        command = f"the block benches of pudix.bench.blocks at {corner.name}, {corner.temp:g} C"
    return f"{command} (run folder {relative}, {state})"


INCLUDE = re.compile(r'^\.include\s+"?([^"\s]+)"?', re.IGNORECASE | re.MULTILINE)


def included(path):
    path = Path(path)
    return [(path.parent / name).resolve() for name in INCLUDE.findall(path.read_text())]


def netlists(corner):
    """The project's netlists that the block decks included, and their digest.

    The cell netlist that signoff writes is listed as the ip/ files of its subcircuits, but its own
    text is hashed, so figures from cells that differ from those files never match them.
    """
    root = spice.ROOT.resolve()
    header = [path for path in included(corner.header) if path.is_relative_to(root)]
    cells = re.findall(r"^\.subckt\s+(\S+)", corner.netlist.read_text(), re.IGNORECASE | re.MULTILINE)
    decks = sorted(corner.folder.glob("blocks_*.sp"))
    parents = sorted({path for deck in decks for path in included(deck) if path.is_relative_to(root / "ip")})
    if not header or not cells or not parents:
        raise MeasurementError("the block decks include no header, cells or parents from ip/")
    files = [path.relative_to(root).as_posix() for path in header]
    files += [f"ip/{cell}.sp" for cell in cells]
    files += [path.relative_to(root).as_posix() for path in parents]
    files += list(DECKS)
    return {"files": files, "sha256": netlist_digest(header + [corner.netlist] + parents + deck_paths())}


# Figure files that make cases writes, one for each corner, temperature and wire load it lists, and the
# parents that the block decks include beside the cell netlist
CASES = spice.ROOT / "tests" / "cases"
DECK_PARENTS = ("ip/div16.sp", "ip/pfd.sp")

# The bench decks that the block benches complete. Their elements are hashed with the netlists, because a
# load or an option changed in a deck moves the figures as surely as a device does.
DECKS = ("benches/ring.sp", "benches/blocks_v2i.sp", "benches/blocks_pump.sp", "benches/blocks_charge.sp",
         "benches/blocks_filter.sp")


def deck_paths():
    return [spice.ROOT.resolve() / name for name in DECKS]


def committed(corner, cases=CASES):
    """The block figures that make cases wrote at this corner, temperature and wire load, if this run's
    netlists give the digest that they record. Returns (Blocks, path), or (None, why none fits).

    The digest is taken as the block benches themselves would take it in this run folder: the project files
    of the corner's header, the cell netlist that signoff wrote, then the decks' parents. Any case file that
    cannot be read raises BlocksError.
    """
    root = spice.ROOT.resolve()
    header = [path for path in included(corner.header) if path.is_relative_to(root)]
    cells = re.findall(r"^\.subckt\s+(\S+)", corner.netlist.read_text(), re.IGNORECASE | re.MULTILINE)
    listed = [path.relative_to(root).as_posix() for path in header] + [f"ip/{cell}.sp" for cell in cells]
    point = (corner.name, corner.process, corner.vdd, corner.temp)
    paths = [path for path in sorted(Path(cases).glob("blocks_*.json"))
             if not path.name.startswith("blocks_ring_reference_")]
    others = []
    for path, figures in [(path, Blocks.from_json(path)) for path in paths]:
        if (figures.corner, figures.process, figures.vdd, figures.temp) != point:
            continue
        files = [] if figures.netlists is None else figures.netlists["files"]
        if files != listed + list(DECK_PARENTS) + list(DECKS):
            others.append(f"{path.name} is for other netlists, wire loads or decks")
            continue
        parents = [root / name for name in DECK_PARENTS]
        if netlist_digest(header + [corner.netlist] + parents + deck_paths()) != figures.netlists["sha256"]:
            others.append(f"{path.name} is stale")
            continue
        return figures, path
    return None, "; ".join(others) or f"no case file at {corner.name}, {corner.temp:g} C"


BLOCK_FIELDS = ["corner", "process", "vdd", "temp", "vctrl", "freq", "divider_max_hz", "v2i_pole_hz", "icp",
                "charge_error", "charge", "charge_trim", "leak", "reset", "skew", "r1", "c1", "c2",
                "vlo", "vmid", "vhi", "generated_by", "netlists"]


def measure(corner):
    """Every block figure at the corner, as pudix.blocks.Blocks."""
    figures = measure_all(corner)
    return Blocks(**{name: figures[name] for name in BLOCK_FIELDS})


def measure_all(corner):
    """The block figures and the by-products that the bench prints.

    The ring table, the pump and its charge curve, the filter and the V2I share no deck or file, so they
    run side by side in two ngspice processes: the ring table in one, the others in turn in the other.
    """
    def measured(name, function, *arguments):
        spice.progress(f"block bench {name} at {corner.name}")
        return function(*arguments)

    def pump_and_charge():
        pump = measured("pump", measure_pump, corner)
        return pump, measured("charge", measure_charge, corner, pump["icp"][CHARGE_TRIM])

    with ThreadPoolExecutor(max_workers=BLOCK_WORKERS) as pool:
        started = {"ring": pool.submit(measured, "ring", measure_ring, corner),
                   "pump": pool.submit(pump_and_charge),
                   "filter": pool.submit(measured, "filter", measure_filter, corner),
                   "v2i": pool.submit(measured, "v2i", measure_v2i, corner)}
        wait(started.values())
    # Every failure is raised, the first by the order above, after all have ended
    oscillator, (pump, charge), filtered, v2i = [future.result() for future in started.values()]
    return {
        "corner": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp,
        "vctrl": oscillator["vctrl"], "freq": oscillator["freq"],
        "divider_max_hz": oscillator["divider_max_hz"], "v2i_pole_hz": lowest_pole(v2i["poles"]),
        "icp": pump["icp"], "charge_error": charge["charge_error"], "charge": charge["charge"],
        "charge_trim": CHARGE_TRIM, "leak": pump["leak"], "reset": charge["reset"], "skew": charge["skew"],
        "r1": filtered["r1"], "c1": filtered["c1"], "c2": filtered["c2"],
        "vlo": filtered["vlo"], "vmid": filtered["vmid"], "vhi": filtered["vhi"],
        "generated_by": generated_by(corner), "netlists": netlists(corner),

        # by-products, written to blocks_extra.json
        "ring_points": oscillator["measured"], "ring_step": oscillator["ring_step"],
        "v2i_levels": v2i["levels"], "v2i_poles": [None if math.isinf(pole) else pole for pole in v2i["poles"]],
        "pump_idle": pump["idle"], "pump_options": pump["pump_options"], "charge_idle": charge["idle"],
        "lead_charge": charge["lead_charge"], "skew_fall": charge["skew_fall"],
        "fit_error": filtered["fit_error"],
    }


def kvco_near(vctrl, freq, target=4.2e9):
    """Band, vctrl and slope where the table passes nearest the target frequency."""
    band, column = np.unravel_index(np.argmin(np.abs(freq - target)), freq.shape)
    column = min(max(column, 1), vctrl.size - 2)
    slope = (freq[band, column + 1] - freq[band, column - 1]) / (vctrl[column + 1] - vctrl[column - 1])
    return int(band), float(vctrl[column]), float(slope)


def main():
    corner = spice.corner_from_environment()
    figures = measure_all(corner)
    try:
        blocks = Blocks(**{name: figures[name] for name in BLOCK_FIELDS})
    except BlocksError as error:
        raise MeasurementError(f"the block figures do not form a block set: {error}") from None
    blocks.to_json(corner.folder / "blocks.json")
    extra = {name: value.tolist() if isinstance(value, np.ndarray) else value
             for name, value in figures.items() if name not in BLOCK_FIELDS}
    (corner.folder / "blocks_extra.json").write_text(json.dumps(extra, indent=1) + "\n")

    band, level, slope = kvco_near(blocks.vctrl, blocks.freq)
    values = {"f_band0_top_ghz": blocks.freq[0, -1] / 1e9, "f_band15_bottom_ghz": blocks.freq[-1, 0] / 1e9,
              "kvco_band": band, "kvco_vctrl_v": level, "kvco_ghz_v": slope / 1e9,
              "divider_max_ghz": blocks.divider_max_hz / 1e9, "v2i_pole_mhz": blocks.v2i_pole_hz / 1e6}
    values |= {f"icp{code}_ua": current * 1e6 for code, current in enumerate(blocks.icp)}
    values |= {"leak_na": blocks.leak * 1e9, "reset_ps": blocks.reset * 1e12, "skew_ps": blocks.skew * 1e12,
               "skew_fall_ps": figures["skew_fall"] * 1e12,
               "charge_zero_fc": float(np.interp(0, blocks.charge_error, blocks.charge)) * 1e15,
               "r1_kohm": blocks.r1 / 1e3, "c1_pf": blocks.c1 * 1e12, "c2_pf": blocks.c2 * 1e12,
               "vlo_v": blocks.vlo, "vmid_v": blocks.vmid, "vhi_v": blocks.vhi,
               "cpu_minutes": cpu_minutes()}
    spice.figures(values)


if __name__ == "__main__":
    spice.bench(main, "blocks")
