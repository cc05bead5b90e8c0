"""Oscillator bench: bias, V2I, ring, divider and output buffer, all 16 bands at both ends of the control range."""

import json
import re
import resource

import numpy as np

from pudix import measure, pushing, spice

BANDS = 16
MARGIN = 0.15
EDGE = 5e-12

# Maximum steps, tried in turn. The first gives about 50 steps a cycle at 4.4 GHz, where the range and
# overlap rows are tightest (ss). The fastest bands at ff get about 33, and read 0.25% low at 6.8 GHz
# against a 2 ps step.
MAX_STEPS = [4.5e-12, 3e-12, 2.5e-12]

# Segment timing. Each segment of a run holds one band and control voltage. Half a period after a
# one-code band step the ring reads within about 0.1%, and 1 ns after a vctrl step up within 0.03%,
# but a step down from vhi to vlo still reads 0.2% high after 1 ns. The bands therefore run up at vlo
# from band 0, vctrl steps up once, and they run back down at vhi. Both runs start at band 0 and vlo,
# so they share one operating point.
START = 0.8e-9
SETTLE = 1.0e-9
BAND_SETTLE_PERIODS = 0.5
WINDOW_PERIODS = 2
MIN_EDGES = 2

# Windows are counted in periods of a ring that runs at SLOW_HZ in band 0 and slows by BAND_SLOWING
# a code, about 10% below the slowest point in band 0 and 5% below it in band 15 (ss at 0.735 V and
# -40 C runs 3.71 and 1.84 GHz there at vlo). Two of them hold at least two edges of every series at
# every point.
SLOW_HZ = 3.3e9
BAND_SLOWING = 0.06

# Gain segments, each after a vctrl step of a quarter of vlo to vhi
GAIN_WINDOW = 1.0e-9

# The divider is counted over whole periods at band 0 and vhi. With the ring held at one frequency
# its states repeat from one period to the next, so a few periods show a steady miscount.
RATIO = 16
DIVIDER_PERIODS = 3

# Operating-point settings, tried in turn. Each corner finds the operating point with one of them
# but not always with the first: gmin and source stepping now and then report a singular matrix
# on the kit's internal nodes, and a run with that warning in its log is void. Every setting keeps the
# deck's 10 Gohm shunts, because the ring current follows the shunts (1 Gohm reads 0.2% fast).
STARTS = [
    (".option rshunt=1e10 gminsteps=0", 0.05),
    (".option rshunt=1e10", 0.05),
    (".option rshunt=1e10 gminsteps=0", 0.1),
    (".option rshunt=1e10", 0.1),
]

SAVED = ["v(outp)", "v(outn)", "v(div)", "i(vosc)"]

# Supply pushing, at the band nearest 4.2 GHz and the vctrl at which it runs there, at the corner's own
# supply only. The range rows also run each corner at the far ends of the supply range, where the pushing
# would cost a third of the point's CPU and is not used. Every supply and level
# moves: vdd (generator, divider and buffer), vdd_osc (V2I and ring), and pon with the band bits' high level.
# The fast part is read over 2 to 8 ns after a step, before the mirror gate's filter moves. A step up alone
# reads 0.25 to 0.30 MHz/mV at tt, 25 C, and a step down 0.51 to 0.53, at 2 mV as at 10 mV, while a 2 us
# tone run reads 0.41 at 10 MHz. The part that does not follow the step's sign gives no tone, so the fast
# part is taken from a step up and a step down together. Each DC run starts at its own operating point and
# is read over the same window as the steps' before them.
PUSH_HZ = 4.2e9
PUSH_STEP = 10e-3
PUSH_AT = 4e-9
PUSH_BEFORE = (1.5e-9, 4e-9)
PUSH_AFTER = (PUSH_AT + 2e-9, PUSH_AT + 8e-9)
PUSH_SAVED = ["v(outp)", "v(outn)", "v(iring)"]
GROUPS = ("vdd", "osc", "levels")
TONES = (1e6, 10e6)

# The slow path's AC sweep. It ends on the fast plateau, far above the mirror gate's pole and far below
# the V2I's own poles with iring held.
FEED_SWEEP = (1.0, 100e6, 20)


# Sources and deck

def stepped_source(name, node, levels, times):
    """A source that moves to levels[k] at times[k], each step a tanh of EDGE time constant."""
    # A behavioural source sets no breakpoints. PWL sources made ngspice stall at some of theirs.
    terms = [f"{levels[0]:.6g}"]
    for before, level, time in zip(levels, levels[1:], times[1:]):
        if level != before:
            terms.append(f"{(level - before) / 2:.6g}*(1+tanh((time-{time + 4 * EDGE:.9g})/{EDGE:.3g}))")
    return f"B{name} {node} 0 V = " + " + ".join(terms)


def text(corner, name, timed, start, step, stop):
    starts = [segment[2] for segment in timed]
    sources = {"Vctrl": stepped_source("ctrl", "vctrl", [segment[1] for segment in timed], starts)}
    for bit in range(4):
        levels = [(segment[0] >> bit & 1) * corner.vdd for segment in timed]
        sources[f"Vb{bit}"] = stepped_source(f"b{bit}", f"b{bit}", levels, starts)
    options, kick = start
    commands = spice.control(f"tran {step:.3g} {stop:.6g}", "set wr_singlescale", "set wr_vecnames",
                             f"wrdata {name}.txt {' '.join(SAVED)}")
    body = spice.complete(spice.template("ring"), {"kick": kick}, sources, options, commands)
    return spice.deck(corner, f"ring bench: {name}", body.split("\n", 1)[1], parents=["div16"])


# Supply sources

def step_expression(level, step, at):
    """A level that moves by step at time at, over a tanh of EDGE time constant."""
    return f"{level:.6g} + {step / 2:.6g}*(1+tanh((time-{at + 4 * EDGE:.9g})/{EDGE:.3g}))"


def tone_expression(level, tones, amplitudes):
    """A level with a sine of each amplitude and frequency on it, each starting at zero."""
    return " + ".join([f"{level:.6g}"] + [f"{amplitude:.6g}*sin({2 * np.pi * tone:.9g}*time)"
                                          for tone, amplitude in zip(tones, amplitudes)])


def supply_sources(vdd, band, vctrl, expressions):
    """The deck's supplies, pon and band bits, each group at its expression in time (VDD when absent)."""
    unknown = set(expressions) - set(GROUPS)
    if unknown:
        raise spice.SimulationError(f"no supply group {', '.join(sorted(unknown))}")
    level = lambda group: expressions.get(group, f"{vdd:.6g}")
    sources = {"Vdd": f"Bdd vdd 0 V = {level('vdd')}", "Vosc": f"Bosc vdd_osc 0 V = {level('osc')}",
               "Vpon": f"Bpon pon 0 V = {level('levels')}", "Vctrl": f"Vctrl vctrl 0 {vctrl:.6g}"}
    for bit in range(4):
        sources[f"Vb{bit}"] = (f"Bb{bit} b{bit} 0 V = {level('levels')}" if band >> bit & 1 else f"Vb{bit} b{bit} 0 0")
    return sources


def push_text(corner, name, band, vctrl, expressions, start, step, stop, saved=PUSH_SAVED):
    options, kick = start
    commands = spice.control(f"tran {step:.3g} {stop:.6g}", "set wr_singlescale", "set wr_vecnames",
                             f"wrdata {name}.txt {' '.join(saved)}")
    sources = supply_sources(corner.vdd, band, vctrl, expressions)
    body = spice.complete(spice.template("ring"), {"kick": kick}, sources, options, commands)
    return spice.deck(corner, f"ring bench: {name}", body.split("\n", 1)[1], parents=["div16"])


def feed_text(corner, name, vctrl, hold, groups):
    """The bias generator and V2I with iring held at hold, and an AC volt on the supplies of groups.

    The ring and its loads are left out, with the initial conditions that hold their nodes.
    """
    unknown = set(groups) - set(GROUPS)
    if unknown or not groups:
        raise spice.SimulationError(f"the AC run needs supply groups, not {sorted(groups)}")
    ac = lambda group: f" AC 1" if group in groups else ""
    sources = {"Vdd": f"Vdd vdd 0 DC {corner.vdd:.6g}{ac('vdd')}",
               "Vosc": f"Vosc vdd_osc 0 DC {corner.vdd:.6g}{ac('osc')}",
               "Vpon": f"Vpon pon 0 DC {corner.vdd:.6g}{ac('levels')}", "Vctrl": f"Vctrl vctrl 0 {vctrl:.6g}",
               "Xring": f"Vhold iring 0 DC {hold:.6g}", "Xdivider": "* divider left out",
               "Xbuffer": "* buffer left out"}
    low, high, points = FEED_SWEEP
    commands = spice.control(f"ac dec {points} {low:.6g} {high:.6g}", "let hold_re = real(i(vhold))",
                             "let hold_im = imag(i(vhold))", "set wr_singlescale", "set wr_vecnames",
                             f"wrdata {name}.txt hold_re hold_im")
    body = spice.complete(spice.template("ring"), None, sources, STARTS[0][0], commands)
    body = re.sub(r"^\.ic\s.*$", "", body, flags=re.MULTILINE | re.IGNORECASE)
    return spice.deck(corner, f"ring feed: {name}", body.split("\n", 1)[1])


# Schedule

def slow_period(band):
    return (1 + BAND_SLOWING * band) / SLOW_HZ


def band_segments(vdd):
    """(band, vctrl, length, settle) of every band at vlo from band 0 up, then at vhi back down."""
    top = vdd - MARGIN
    window = lambda band: WINDOW_PERIODS * slow_period(band)
    settle = lambda band: BAND_SETTLE_PERIODS * slow_period(band)
    segments = [(band, MARGIN, window(band), settle(band)) for band in range(BANDS)]
    segments += [(band, top, window(band), settle(band)) for band in range(BANDS - 1, -1, -1)]
    segments[0] = segments[0][:3] + (START,)
    segments[BANDS] = segments[BANDS][:3] + (SETTLE,)
    return segments


def gain_levels(vdd):
    return np.linspace(vdd / 4, 3 * vdd / 4, 5)


def check_segments(vdd, top_hz, band):
    """The gain band up through its levels, then the divider at band 0 and vhi.

    The first segment is empty and holds band 0 at vlo for the operating point only.
    """
    segments = [(0, MARGIN, 0.0, 0.0)]
    segments += [(band, float(level), GAIN_WINDOW, SETTLE) for level in gain_levels(vdd)]
    segments += [(0, vdd - MARGIN, RATIO * (DIVIDER_PERIODS + 1.2) / top_hz, BAND_SETTLE_PERIODS * slow_period(0))]
    return segments


def schedule(segments):
    """Start, measurement start and stop of each (band, vctrl, length[, settle]) segment, run back to back.

    A segment without its own settling time gets START if it is the first, or else SETTLE.
    """
    timed, time = [], 0.0
    for index, segment in enumerate(segments):
        band, vctrl, length = segment[:3]
        settle = segment[3] if len(segment) > 3 else START if index == 0 else SETTLE
        timed.append((band, vctrl, time, time + settle, time + settle + length))
        time += settle + length
    return timed


# Runs and edges

def operating_start(corner, name, timed):
    """The first of STARTS whose operating point is clean, from a few picoseconds of the run."""
    return clean_start(corner, name, lambda start, step, stop: text(corner, name, timed, start, step, stop))


def clean_start(corner, name, deck, first=None):
    """The first start, first before STARTS, whose operating point is clean in deck(start, step, stop)."""
    starts = [first] + [start for start in STARTS if start != first] if first else STARTS
    for attempt, start in enumerate(starts):
        try:
            spice.run(corner, f"{name}_start", deck(start, MAX_STEPS[0], 4e-12))
            return start
        except spice.SimulationError:
            if attempt == len(starts) - 1:
                raise


def stepped_run(corner, name, deck, start, stop):
    """deck(start, step, stop) run at the first of MAX_STEPS that does not stall."""
    # ngspice on this kit can stall (timestep too small) at a fast edge of the ring,
    # so a stalled run is repeated with a shorter maximum step.
    for attempt, step in enumerate(MAX_STEPS):
        try:
            return spice.run(corner, name, deck(start, step, stop))
        except spice.SimulationError as error:
            if "doanalyses" not in str(error).lower() or attempt == len(MAX_STEPS) - 1:
                raise


def edge_series(table, vdd):
    return [measure.crossings(table["time"], table[output], vdd / 2, rising)
            for output in ("v(outp)", "v(outn)") for rising in (True, False)]


def transient(corner, name, segments, start=None):
    """One run through the segments. Returns the segment times and the waveforms.

    A start found for another run that begins at the same band and vctrl can be given, because the
    operating point is then the same.
    """
    timed = schedule(segments)
    if start is None:
        start = operating_start(corner, name, timed)

    stepped_run(corner, name, lambda start, step, stop: text(corner, name, timed, start, step, stop), start,
                timed[-1][4])
    table = spice.read_table(corner.folder / f"{name}.txt", ["time"] + SAVED)
    table["series"] = edge_series(table, corner.vdd)
    table["edges"] = table["series"][0]
    return timed, table


def window_edges(edges, segment):
    _, _, _, begin, end = segment
    inside = edges[(edges >= begin) & (edges <= end)]
    if inside.size < MIN_EDGES:
        raise spice.SimulationError(f"{inside.size} ring edges from {begin:.3g} to {end:.3g} s")
    return inside


def window_frequency(series, segment):
    """Mean of the frequencies of the edge series in the segment's window.

    Each crossing carries an error of its own from the time step, and the rising and falling
    edges drift apart while the restoring inverters find their bias, so all four series are used.
    """
    return float(np.mean([measure.frequency(window_edges(edges, segment)) for edges in series]))


# Supply pushing

def push_run(corner, name, band, vctrl, expressions, start, stop, saved=PUSH_SAVED):
    """One ring run with the supplies at expressions, from an operating point of its own. Returns the
    table with the edge series, and the start that ran clean."""
    deck = lambda start, step, stop: push_text(corner, name, band, vctrl, expressions, start, step, stop, saved)

    # A start that ran clean at a nearby operating point is tried on the whole run first, since a start
    # check costs an operating point of its own. A void run is then repeated from the first clean start.
    try:
        if start is None:
            raise spice.SimulationError("no start given")
        stepped_run(corner, name, deck, start, stop)
    except spice.SimulationError:
        start = clean_start(corner, name, deck, start)
        stepped_run(corner, name, deck, start, stop)
    table = spice.read_table(corner.folder / f"{name}.txt", ["time"] + saved)
    table["series"] = edge_series(table, corner.vdd)
    return table, start


def feed_pole(corner, name, vctrl, hold, groups):
    """The slow path's pole from the AC current into iring held at hold, with the groups' supplies moved."""
    spice.run(corner, name, feed_text(corner, name, vctrl, hold, groups))
    table = spice.read_table(corner.folder / f"{name}.txt", ["frequency", "hold_re", "hold_im"])
    return pushing.pole(table["frequency"], table["hold_re"] + 1j * table["hold_im"])


def supply_push(corner, name, band, vctrl, groups=GROUPS, start=None):
    """DC and fast pushing (Hz/V), the slow path's pole and K at TONES, with the groups' supplies moved."""
    vdd = corner.vdd
    moved = lambda expression: {group: expression for group in groups}

    # Fast part: a step up and a step down from the same operating point
    after = {}
    for sign, label in ((1, "up"), (-1, "down")):
        table, start = push_run(corner, f"{name}_{label}", band, vctrl,
                                moved(step_expression(vdd, sign * PUSH_STEP, PUSH_AT)), start, PUSH_AFTER[1])
        after[label] = pushing.window_frequency(table["series"], *PUSH_AFTER)
        if sign > 0:
            before = pushing.window_frequency(table["series"], *PUSH_BEFORE)
            inside = (table["time"] >= PUSH_BEFORE[0]) & (table["time"] <= PUSH_BEFORE[1])
            time = table["time"][inside]
            hold = float(np.trapezoid(table["v(iring)"][inside], time) / (time[-1] - time[0]))

    # DC: each level from its own operating point
    levels = []
    for sign, label in ((-1, "low"), (1, "high")):
        table, _ = push_run(corner, f"{name}_{label}", band, vctrl, moved(f"{vdd + sign * PUSH_STEP:.6g}"),
                            start, PUSH_BEFORE[1])
        levels.append(pushing.window_frequency(table["series"], *PUSH_BEFORE))

    dc = pushing.dc(*levels, PUSH_STEP)
    fast = pushing.dc(after["down"], after["up"], PUSH_STEP)
    pole = feed_pole(corner, f"{name}_feed", vctrl, hold, groups)
    tones = pushing.compose(fast, dc - fast, pole, TONES)
    return {"band": band, "vctrl_v": vctrl, "groups": list(groups), "frequency_hz": before,
            "after_up_hz": after["up"], "after_down_hz": after["down"], "dc_hz": levels, "iring_v": hold,
            "dc_hz_v": dc, "fast_hz_v": fast, "fast_up_hz_v": pushing.fast(before, after["up"], PUSH_STEP),
            "fast_down_hz_v": pushing.fast(before, after["down"], -PUSH_STEP), "pole_hz": pole,
            "tones_hz": list(TONES), "tone_hz_v": [[value.real, value.imag] for value in tones]}


# Figures

def takes_pushing(corner):
    """Whether the point is at the corner's own supply, where the bench measures the pushing."""
    vdd, _ = spice.own_point(corner.name)
    return abs(corner.vdd - vdd) < 1e-6


def gain_curve(levels, frequencies):
    """Gain from the first to the last level, and the largest departure of a step's gain from it in percent."""
    chord = (frequencies[-1] - frequencies[0]) / (levels[-1] - levels[0])
    steps = np.diff(frequencies) / np.diff(levels)
    return chord, float(np.max(np.abs(steps / chord - 1)) * 100)


def point(corner):
    """Every figure of the bench at the corner's point, and the pushing's record."""
    top = corner.vdd - MARGIN

    segments = band_segments(corner.vdd)
    start = operating_start(corner, "ring_bands", schedule(segments))
    bands, table = transient(corner, "ring_bands", segments, start)
    frequency = {segment[:2]: window_frequency(table["series"], segment) for segment in bands}
    f_low = np.array([frequency[band, MARGIN] for band in range(BANDS)])
    f_high = np.array([frequency[band, top] for band in range(BANDS)])

    lines = ["band,f_low_hz,f_high_hz,vctrl_low_v,vctrl_high_v"]
    lines += [f"{band},{f_low[band]:.6e},{f_high[band]:.6e},{MARGIN:.4f},{top:.4f}" for band in range(BANDS)]
    (corner.folder / "tuning.csv").write_text("\n".join(lines) + "\n")

    # Divider at the highest frequency, then the gain from vlo to vhi in the band nearest 4.2 GHz
    nearest = int(np.argmin(np.abs((f_low + f_high) / 2 - 4.2e9)))
    checks, table = transient(corner, "ring_checks", check_segments(corner.vdd, f_high[0], nearest), start)

    # The divider has run since the start, so every whole period in its window counts
    divider = checks[-1]
    ck_edges = window_edges(table["edges"], divider)
    div_edges = measure.crossings(table["time"], table["v(div)"], corner.vdd / 2)
    div_edges = div_edges[(div_edges > ck_edges[0]) & (div_edges < ck_edges[-1])]
    if div_edges.size < DIVIDER_PERIODS + 1:
        raise spice.SimulationError(f"{div_edges.size} divider edges at the highest frequency")
    slips = measure.divider_slips(ck_edges, div_edges, RATIO)

    # Curvature: the gain of each quarter of vlo to vhi against the gain over the whole of it
    levels = gain_levels(corner.vdd)
    gains = checks[1:-1]
    gain = np.array([window_frequency(table["series"], segment) for segment in gains])
    chord, curvature = gain_curve(levels, gain)
    mid_edges = window_edges(table["edges"], gains[2])
    power = measure.average_power(table["time"], table["i(vosc)"], corner.vdd, mid_edges[0], mid_edges[-1])

    _, _, overlap = measure.band_coverage(f_low, f_high)
    steps = (f_low[:-1] - f_low[1:]) / f_low[1:] * 100
    fine = (f_high / f_low - 1) * 100
    figures = {
        "f_low_ghz": f_low[-1] / 1e9,
        "f_high_ghz": f_high[0] / 1e9,
        "overlap_pct": overlap,
        "divider_slips": slips,
        "band_step_max_pct": np.max(steps),
        "band_step_min_pct": np.min(steps),
        "fine_range_min_pct": np.min(fine),
        "kvco_band": nearest,
        "kvco_ghz_v": (f_high[nearest] - f_low[nearest]) / (top - MARGIN) / 1e9,
        "kvco_vlo_vhi_ghz_v": chord / 1e9,
        "kvco_curvature_pct": curvature,
        "power_mw": power * 1e3,
    }
    if not takes_pushing(corner):
        return figures, None

    # Pushing at the band nearest 4.2 GHz and the vctrl where it runs there
    push_vctrl = pushing.level_at(levels, gain, PUSH_HZ, MARGIN, top)
    push = supply_push(corner, "ring_push", nearest, push_vctrl, start=start)
    (corner.folder / "pushing.json").write_text(json.dumps(push, indent=1) + "\n")
    tones = [abs(complex(*value)) for value in push["tone_hz_v"]]
    return figures | {
        "push_band": nearest,
        "push_vctrl_v": push_vctrl,
        "push_f_ghz": push["frequency_hz"] / 1e9,
        "push_dc_mhz_mv": push["dc_hz_v"] / 1e9,
        "push_fast_mhz_mv": push["fast_hz_v"] / 1e9,
        "push_pole_khz": push["pole_hz"] / 1e3,
        "push_1mhz_mhz_mv": tones[0] / 1e9,
        "push_10mhz_mhz_mv": tones[1] / 1e9,
    }, push


def main():
    figures, _ = point(spice.corner_from_environment())
    spice.figures({**figures, "cpu_minutes": resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60})


if __name__ == "__main__":
    spice.bench(main, "ring")
