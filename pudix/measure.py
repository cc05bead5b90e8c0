"""Edge, pulse, spur, band and power measurements on simulated waveforms."""

import operator

import numpy as np


class MeasurementError(ValueError):
    """An input that can't be measured, or a waveform without what was to be measured."""


# Input checks

def _array(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not a list of numbers") from None
    if array.ndim != 1:
        raise MeasurementError(f"{name} is not a one-dimensional series")
    if array.size == 0:
        raise MeasurementError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds a value that is not finite")
    return array


def _times(name, values, strict=True):
    array = _array(name, values)
    steps = np.diff(array)
    if strict and np.any(steps <= 0):
        raise MeasurementError(f"{name} is not strictly increasing")
    if not strict and np.any(steps < 0):
        raise MeasurementError(f"{name} goes backwards")
    return array


def _number(name, value, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not a number") from None
    if not np.isfinite(number):
        raise MeasurementError(f"{name} is not finite")
    if positive and number <= 0:
        raise MeasurementError(f"{name} must be positive")
    return number


def _count(name, value):
    try:
        count = operator.index(value)
    except TypeError:
        raise MeasurementError(f"{name} is not a whole number") from None
    if count < 1:
        raise MeasurementError(f"{name} must be at least 1")
    return count


def _waveform(t, v, name="v"):
    time = _times("t", t, strict=False)
    values = _array(name, v)
    if values.size != time.size:
        raise MeasurementError(f"t has {time.size} samples and {name} has {values.size}")
    if time.size < 2:
        raise MeasurementError("a waveform needs at least 2 samples")
    return time, values


def _window(time, start, stop):
    start = _number("start", start)
    stop = _number("stop", stop)
    if stop <= start:
        raise MeasurementError("the window stops before it starts")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError("the window reaches outside the data")
    return start, stop


def _pulse_pairs(rise, fall, name):
    rise = _times(f"{name} rise", rise)
    fall = _times(f"{name} fall", fall)
    if rise.size != fall.size:
        raise MeasurementError(f"{name} has {rise.size} rises and {fall.size} falls")
    if np.any(fall <= rise) or np.any(rise[1:] <= fall[:-1]):
        raise MeasurementError(f"{name} rises and falls do not alternate")
    return rise, fall


# Edges

def _crossings(time, values, level, rising):
    above = values >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def crossings(t, v, level, rising=True):
    """Times where v crosses level in one direction, interpolated between samples."""
    time, values = _waveform(t, v)
    level = _number("level", level)
    found = _crossings(time, values, level, rising)
    if found.size == 0:
        direction = "rising" if rising else "falling"
        raise MeasurementError(f"no {direction} crossing of {level:g}")
    return found


def transition_times(t, v, low, high, rising=True):
    """Durations of the whole rising (or falling) transitions between low and high, one a transition.

    Each transition runs from the last crossing of its starting level to the first crossing of its end
    level, both interpolated between samples. An edge cut off at either end of the record is left out.
    """
    time, values = _waveform(t, v)
    low = _number("low", low)
    high = _number("high", high)
    if high <= low:
        raise MeasurementError("the high level is not above the low level")
    first, last = (low, high) if rising else (high, low)
    starts = _crossings(time, values, first, rising)
    ends = _crossings(time, values, last, rising)
    index = np.searchsorted(starts, ends) - 1
    ends, index = ends[index >= 0], index[index >= 0]
    index, keep = np.unique(index, return_index=True)
    if index.size == 0:
        direction = "rising" if rising else "falling"
        raise MeasurementError(f"no whole {direction} transition between {low:g} and {high:g}")
    return ends[keep] - starts[index]


def duty_cycle(t, v, level):
    """Time above level over the period in percent, over the whole periods from the first rise to the last."""
    rise = crossings(t, v, level, rising=True)
    fall = crossings(t, v, level, rising=False)
    if rise.size < 2:
        raise MeasurementError("a duty cycle needs at least 2 rising crossings")
    fall = fall[(fall > rise[0]) & (fall < rise[-1])]
    if fall.size != rise.size - 1 or np.any(fall <= rise[:-1]) or np.any(fall >= rise[1:]):
        raise MeasurementError("rising and falling crossings do not alternate")
    return float(np.sum(fall - rise[:-1]) / (rise[-1] - rise[0]) * 100)


def _frequency(name, edges):
    edges = _times(name, edges)
    if edges.size < 2:
        raise MeasurementError(f"{name} needs at least 2 edges for a frequency")
    return float((edges.size - 1) / (edges[-1] - edges[0]))


def frequency(edges):
    """Mean frequency of same-direction edges."""
    return _frequency("edges", edges)


def span_frequency(edges, span):
    """Mean frequency over every run of span periods in the edges.

    A clock whose period moves in a pattern that repeats every span periods (a ring under its divider's
    load) reads its mean frequency from any one run. Averaging every run also averages the timing noise
    of the single edges, which two end edges alone would carry whole.
    """
    edges = _times("edges", edges)
    span = _count("span", span)
    if edges.size <= span:
        raise MeasurementError(f"{edges.size} edges hold no run of {span} periods")
    return float(span / np.mean(edges[span:] - edges[:-span]))


def _pair(reference, feedback, period):
    index = np.searchsorted(feedback, reference)
    before = feedback[np.clip(index - 1, 0, feedback.size - 1)] - reference
    after = feedback[np.clip(index, 0, feedback.size - 1)] - reference
    errors = np.where(np.abs(before) <= np.abs(after), before, after)
    far = np.flatnonzero(np.abs(errors) > period / 2)
    if far.size:
        raise MeasurementError(
            f"no feedback edge within half a period of the reference edge at {reference[far[0]]:.6g} s")
    return errors


def pair_edges(reference, feedback):
    """Feedback minus reference for every reference edge, against the nearest feedback edge."""
    period = 1.0 / _frequency("reference", reference)
    return _pair(_times("reference", reference), _times("feedback", feedback), period)


def phase_errors(ref_edges, div_edges, cycles):
    """Div minus ref time errors at the last cycles reference edges."""
    cycles = _count("cycles", cycles)
    period = 1.0 / _frequency("ref_edges", ref_edges)
    reference = _times("ref_edges", ref_edges)
    if reference.size < cycles:
        raise MeasurementError(f"{reference.size} reference edges, fewer than the {cycles} asked for")
    return _pair(reference[-cycles:], _times("div_edges", div_edges), period)


def static_phase_error(errors):
    return float(np.mean(_array("errors", errors)))


def peak_phase_error(errors):
    return float(np.max(np.abs(_array("errors", errors))))


# Swing and ripple

def swing(values):
    """Peak-to-peak of a series."""
    values = _array("values", values)
    return float(np.max(values) - np.min(values))


def detrended_swing(values):
    """Peak-to-peak of a series about its least-squares line, so a steady drift drops out."""
    values = _array("values", values)
    if values.size < 3:
        raise MeasurementError("a swing about a line needs at least 3 values")
    index = np.arange(values.size, dtype=float)
    slope, intercept = np.polyfit(index, values, 1)
    return swing(values - (slope * index + intercept))


def ripple(t, v, start, stop, name="v"):
    """Peak-to-peak of a waveform from start to stop, with its values at both ends interpolated."""
    time, values = _waveform(t, v, name)
    start, stop = _window(time, start, stop)
    inside = values[(time > start) & (time < stop)]
    window = np.concatenate([np.interp([start, stop], time, values), inside])
    return float(np.max(window) - np.min(window))


def largest(figures):
    """Name and value of the largest of a set of named figures."""
    if not isinstance(figures, dict) or not figures:
        raise MeasurementError("no figures to pick the largest from")
    values = {name: _number(name, value) for name, value in figures.items()}
    name = max(values, key=values.get)
    return name, values[name]


# Reference spur

def spur_dbc(edges, fref):
    """Reference spur in dBc of a clock, from the phase modulation of its rising edges at fref.

    Only the first whole number of reference periods is used, so ripple at harmonics of
    fref does not leak in. The line and the sinusoid are fitted together, because a sine
    over a few periods is not orthogonal to a ramp.
    """
    edges = _times("edges", edges)
    fref = _number("fref", fref, positive=True)
    if edges.size < 8:
        raise MeasurementError("a spur needs at least 8 edges")

    period = (edges[-1] - edges[0]) / (edges.size - 1)
    per_reference = 1.0 / (fref * period)
    if per_reference < 2:
        raise MeasurementError("fref is above half the clock frequency")
    references = int(np.floor(edges.size / per_reference + 1e-3))
    if references < 1:
        raise MeasurementError("the edges span less than one reference period")
    used = edges[:int(round(references * per_reference))]

    # joint fit of line and sinusoid, in clock periods
    index = np.arange(used.size, dtype=float)
    angle = 2 * np.pi * fref * (used - used[0])
    basis = np.column_stack([np.ones_like(index), index, np.cos(angle), np.sin(angle)])
    solution, _, rank, _ = np.linalg.lstsq(basis, (used - used[0]) / period, rcond=None)
    if rank < 4:
        raise MeasurementError("the edges do not resolve a component at fref")
    _, slope, cosine, sine = solution

    beta = 2 * np.pi * np.hypot(cosine, sine) / slope
    if not np.isfinite(beta) or beta <= 0:
        raise MeasurementError("no phase component at fref")
    return float(20 * np.log10(beta / 2))


# Pump pulses

def pulses(t, i, level):
    """Rise and fall times of the whole positive pulses of a current at level."""
    time, current = _waveform(t, i, "i")
    level = _number("level", level, positive=True)
    rise = _crossings(time, current, level, True)
    fall = _crossings(time, current, level, False)
    if fall.size and rise.size and fall[0] < rise[0]:
        fall = fall[1:]
    if rise.size and fall.size and rise[-1] > fall[-1]:
        rise = rise[:-1]
    if rise.size == 0 or fall.size == 0:
        raise MeasurementError(f"no complete pulse above {level:g} A")
    return _pulse_pairs(rise, fall, "pulse")


def pulse_widths(rise, fall):
    rise, fall = _pulse_pairs(rise, fall, "pulse")
    return fall - rise


def _nearest(times, others):
    index = np.searchsorted(others, times)
    before = np.abs(others[np.clip(index - 1, 0, others.size - 1)] - times)
    after = np.abs(others[np.clip(index, 0, others.size - 1)] - times)
    return np.minimum(before, after)


def pulse_skew(up_rise, up_fall, dn_rise, dn_fall):
    """Worst difference between each UP edge and the nearest DN edge of the same direction."""
    up_rise, up_fall = _pulse_pairs(up_rise, up_fall, "UP")
    dn_rise, dn_fall = _pulse_pairs(dn_rise, dn_fall, "DN")
    return float(max(np.max(_nearest(up_rise, dn_rise)), np.max(_nearest(up_fall, dn_fall))))


def merged_pulses(t, i, level, glitch):
    """Pulses of a current at level, with crossings closer than glitch taken as one edge.

    Gate feedthrough can make a pump current recross its threshold a few picoseconds after an
    edge. Such a recrossing is kept as part of the pulse, from its first rise to its last fall.
    """
    rise, fall = pulses(t, i, level)
    glitch = _number("glitch", glitch, positive=True)
    keep = np.concatenate([[True], rise[1:] - fall[:-1] > glitch])
    return rise[keep], fall[np.concatenate([keep[1:], [True]])]


def signed_skews(up_rise, up_fall, dn_rise, dn_fall):
    """UP minus DN edge times, pulse by pulse, for the rising and the falling edges."""
    up_rise, up_fall = _pulse_pairs(up_rise, up_fall, "UP")
    dn_rise, dn_fall = _pulse_pairs(dn_rise, dn_fall, "DN")
    if up_rise.size != dn_rise.size:
        raise MeasurementError(f"{up_rise.size} UP pulses and {dn_rise.size} DN pulses")
    widths = np.minimum(up_fall - up_rise, dn_fall - dn_rise)
    rising, falling = up_rise - dn_rise, up_fall - dn_fall
    if np.any(np.abs(rising) > widths) or np.any(np.abs(falling) > widths):
        raise MeasurementError("an UP pulse does not overlap its DN pulse")
    return rising, falling


def three_sigma(values):
    """Magnitude of the mean plus three sample standard deviations."""
    values = _array("values", values)
    if values.size < 2:
        raise MeasurementError("a spread needs at least 2 values")
    return float(abs(np.mean(values)) + 3 * np.std(values, ddof=1))


# Divider

def divider_slips(ck_edges, div_edges, ratio=16):
    """Divider periods that do not hold exactly ratio clock edges."""
    ck = _times("ck_edges", ck_edges)
    div = _times("div_edges", div_edges)
    ratio = _count("ratio", ratio)
    if div.size < 2:
        raise MeasurementError("slips need at least 2 divider edges")
    if ck.size < 2:
        raise MeasurementError("slips need at least 2 clock edges")

    # A divider period outside the clock record would count as a slip.
    # Refuse a record that misses either end.
    clock_period = np.median(np.diff(ck))
    if div[0] < ck[0] - clock_period or div[-1] > ck[-1] + clock_period:
        raise MeasurementError("the clock edges do not cover the divider periods")

    counts = np.diff(np.searchsorted(ck, div))
    return int(np.count_nonzero(counts != ratio))


# Band coverage

def band_coverage(f_low, f_high, low=4.0e9, high=4.4e9):
    """Lowest band bottom, highest band top, and the least band overlap in percent inside low to high."""
    f_low = _array("f_low", f_low)
    f_high = _array("f_high", f_high)
    low = _number("low", low, positive=True)
    high = _number("high", high, positive=True)
    if f_low.size != f_high.size:
        raise MeasurementError(f"{f_low.size} band bottoms and {f_high.size} band tops")
    if np.any(f_low <= 0):
        raise MeasurementError("a band frequency is not positive")
    if np.any(f_high <= f_low):
        raise MeasurementError("a band top is not above its bottom")
    if high <= low:
        raise MeasurementError("the range top is not above its bottom")

    # fastest band first
    order = np.argsort(-(f_low + f_high), kind="stable")
    bottoms, tops = f_low[order], f_high[order]

    overlaps = []
    for faster in range(bottoms.size - 1):
        slower = faster + 1
        edge_low = min(bottoms[faster], tops[slower])
        edge_high = max(bottoms[faster], tops[slower])
        if edge_low <= high and edge_high >= low:
            overlaps.append((tops[slower] - bottoms[faster]) / bottoms[faster] * 100)

    if overlaps:
        overlap = min(overlaps)
    else:
        covering = (f_low <= low) & (f_high >= high)
        if not np.any(covering):
            raise MeasurementError(f"no band reaches the range {low:g} to {high:g} Hz")
        margins = np.minimum((f_high - high) / high, (low - f_low) / low) * 100
        overlap = np.max(margins[covering])
    return float(np.min(f_low)), float(np.max(f_high)), float(overlap)


# Power

def average_power(t, i_supply, vdd, start, stop):
    """Average of vdd times the magnitude of the supply current from start to stop, in watts."""
    return _power(t, i_supply, vdd, start, stop, "i_supply", magnitude=True)


def drawn_power(t, i_drawn, vdd, start, stop):
    """Average of vdd times a current drawn from the supply from start to stop, in watts.

    The current keeps its sign, so charge that a block gives back to the supply counts against it,
    and the blocks of a circuit add up to its whole supply power.
    """
    return _power(t, i_drawn, vdd, start, stop, "i_drawn", magnitude=False)


def _power(t, i, vdd, start, stop, name, magnitude):
    time, current = _waveform(t, i, name)
    vdd = _number("vdd", vdd, positive=True)
    start, stop = _window(time, start, stop)

    inside = (time > start) & (time < stop)
    window = np.concatenate([[start], time[inside], [stop]])
    ends = np.interp([start, stop], time, current)
    values = np.concatenate([[ends[0]], current[inside], [ends[1]]])
    if magnitude:
        values = np.abs(values)
    energy = np.sum((values[1:] + values[:-1]) * np.diff(window)) / 2
    return float(vdd * energy / (stop - start))


# Filter charge per reference cycle

def filter_charges(t, vc1, vctrl, ref_edges, c1, c2):
    """Charge into the loop filter, C1 dvc1 + C2 dvctrl, over each reference cycle.

    Cycle k runs from half a period before REF edge k to half a period after it, because the DN pulse
    of a cycle with DIV early starts before its REF edge. Edges whose cycle reaches outside the data
    are left out, and the charges come with the REF edges that they belong to.
    """
    time = _times("t", t)
    vc1 = _array("vc1", vc1)
    vctrl = _array("vctrl", vctrl)
    if vc1.size != time.size or vctrl.size != time.size:
        raise MeasurementError("vc1 and vctrl do not match their time points")
    edges = _times("ref_edges", ref_edges)
    if edges.size < 2:
        raise MeasurementError("a reference cycle needs two REF edges")
    c1 = _number("c1", c1, positive=True)
    c2 = _number("c2", c2, positive=True)
    half = np.median(np.diff(edges)) / 2
    kept = edges[(edges - half >= time[0]) & (edges + half <= time[-1])]
    if kept.size == 0:
        raise MeasurementError("no reference cycle lies within the data")
    bounds = np.concatenate([kept - half, kept + half])
    at1, at2 = np.interp(bounds, time, vc1), np.interp(bounds, time, vctrl)
    count = kept.size
    charges = c1 * (at1[count:] - at1[:count]) + c2 * (at2[count:] - at2[:count])
    return kept, charges


def charge_ratios(charges, errors, icp, offset=0.0, least=5e-12):
    """Charge of each cycle over Icp times its phase error (DIV minus REF, less the static offset).

    Only cycles with more than least of error count. Returns their indices and ratios.
    """
    charges = _array("charges", charges)
    errors = _array("errors", errors)
    if charges.size != errors.size:
        raise MeasurementError(f"{charges.size} charges for {errors.size} phase errors")
    icp = _number("icp", icp, positive=True)
    offset = _number("offset", offset)
    least = _number("least", least, positive=True)
    error = errors - offset
    counted = np.flatnonzero(np.abs(error) > least)
    if counted.size == 0:
        raise MeasurementError(f"no cycle has more than {least * 1e12:.3g} ps of phase error")
    return counted, charges[counted] / (icp * error[counted])


def worst_ratio_pct(ratios):
    """Largest departure of a set of ratios from 1, in percent."""
    ratios = _array("ratios", ratios)
    return float(np.max(np.abs(ratios - 1)) * 100)
