"""Oscillator bench: bias, V2I, ring, divider and output buffer, all 16 bands at both ends of the control range."""

import resource

import numpy as np

from pudix import measure, spice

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
# a code, about 10% below the slowest corner (ss at -40 C runs 2.50 to 4.17 GHz at vlo). Two of
# them hold at least two edges of every series at every corner.
SLOW_HZ = 3.7e9
BAND_SLOWING = 0.047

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
    for attempt, start in enumerate(STARTS):
        try:
            spice.run(corner, f"{name}_start", text(corner, name, timed, start, MAX_STEPS[0], 4e-12))
            return start
        except spice.SimulationError:
            if attempt == len(STARTS) - 1:
                raise


def transient(corner, name, segments, start=None):
    """One run through the segments. Returns the segment times and the waveforms.

    A start found for another run that begins at the same band and vctrl can be given, because the
    operating point is then the same.
    """
    timed = schedule(segments)
    if start is None:
        start = operating_start(corner, name, timed)

    # ngspice on this kit can stall (timestep too small) at a fast edge of the ring,
    # so a stalled run is repeated with a shorter maximum step.
    for attempt, step in enumerate(MAX_STEPS):
        try:
            spice.run(corner, name, text(corner, name, timed, start, step, timed[-1][4]))
            break
        except spice.SimulationError as error:
            if "doanalyses" not in str(error).lower() or attempt == len(MAX_STEPS) - 1:
                raise
    table = spice.read_table(corner.folder / f"{name}.txt", ["time"] + SAVED)
    table["series"] = [measure.crossings(table["time"], table[output], corner.vdd / 2, rising)
                       for output in ("v(outp)", "v(outn)") for rising in (True, False)]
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


# Figures

def gain_curve(levels, frequencies):
    """Gain from the first to the last level, and the largest departure of a step's gain from it in percent."""
    chord = (frequencies[-1] - frequencies[0]) / (levels[-1] - levels[0])
    steps = np.diff(frequencies) / np.diff(levels)
    return chord, float(np.max(np.abs(steps / chord - 1)) * 100)


def main():
    corner = spice.corner_from_environment()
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
    spice.figures({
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
        "cpu_minutes": resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60,
    })


if __name__ == "__main__":
    spice.bench(main, "ring")
