"""Supply pushing of the ring: DC and step figures, the slow path's pole, K at a tone, and a lock-in."""

import math

import numpy as np

from pudix import measure


class PushingError(measure.MeasurementError):
    """An input that is missing or garbled, or a pushing that can't be taken from it."""


def _finite(name, value, nonzero=False, positive=False):
    try:
        number = measure._number(name, value, positive)
    except measure.MeasurementError as error:
        raise PushingError(str(error)) from None
    if nonzero and number == 0:
        raise PushingError(f"{name} is zero")
    return number


def _frequencies(name, values, count):
    try:
        found = [_finite(name, value, positive=True) for value in values]
    except TypeError:
        raise PushingError(f"{name} is not a list of frequencies") from None
    if len(found) != count:
        raise PushingError(f"{name} holds {len(found)} frequencies, not {count}")
    return found


# Figures from ring frequencies

def dc(low_hz, high_hz, step_v):
    """Pushing (Hz/V) from the ring with the supply step_v below and step_v above its level."""
    low, high = _frequencies("the DC frequencies", (low_hz, high_hz), 2)
    return (high - low) / (2 * _finite("the supply step", step_v, positive=True))


def fast(before_hz, after_hz, step_v):
    """Pushing (Hz/V) from the ring before and after a supply step of step_v (signed)."""
    before, after = _frequencies("the step frequencies", (before_hz, after_hz), 2)
    return (after - before) / _finite("the supply step", step_v, nonzero=True)


def drift_pct(push_hz_v, drift_v, frequency_hz):
    """The ring's move in % of its frequency for a supply drift of drift_v at the DC pushing."""
    frequency = _finite("the ring frequency", frequency_hz, positive=True)
    return _finite("the pushing", push_hz_v) * _finite("the drift", drift_v) / frequency * 100


def window_frequency(series, begin, end, least=4):
    """Mean over the edge series of each one's frequency from its edges between begin and end."""
    if not len(series):
        raise PushingError("no edge series")
    if not end > begin:
        raise PushingError(f"the window {begin:g} to {end:g} s is empty")
    found = []
    for edges in series:
        edges = np.asarray(edges, dtype=float)
        inside = edges[(edges >= begin) & (edges <= end)]
        if inside.size < least:
            raise PushingError(f"{inside.size} ring edges from {begin:.3g} to {end:.3g} s, not {least}")
        found.append(measure.frequency(inside))
    return float(np.mean(found))


# Composition

def compose(fast_hz_v, slow_hz_v, pole_hz, frequency_hz):
    """K(f) = K_fast + K_slow / (1 + j f / fp), complex, at one frequency or an array of them."""
    fast_part = _finite("the fast pushing", fast_hz_v)
    slow_part = _finite("the slow pushing", slow_hz_v)
    pole_at = _finite("the pole", pole_hz, positive=True)
    try:
        frequency = np.asarray(frequency_hz, dtype=float)
    except (TypeError, ValueError):
        raise PushingError(f"frequency {frequency_hz!r} is not a number or an array of numbers") from None
    if frequency.size == 0 or not np.all(np.isfinite(frequency)) or np.any(frequency < 0):
        raise PushingError("a tone frequency is missing, negative or not finite")
    found = fast_part + slow_part / (1 + 1j * frequency / pole_at)
    return complex(found) if found.ndim == 0 else found


def pole(frequencies, current):
    """-3 dB frequency of the slow part of an AC current against supply.

    The sweep must start a decade below the pole and end on the fast plateau, two decades above it, so that
    its last point is the fast part.
    The slow part is the current less that point, and its pole is where its magnitude falls to 1/sqrt(2)
    of its value at the sweep's lowest frequency, interpolated on log frequency.
    """
    frequencies = measure._times("the AC frequencies", frequencies)
    try:
        current = np.asarray(current, dtype=complex)
    except (TypeError, ValueError):
        raise PushingError("the AC current is not a list of numbers") from None
    if current.shape != frequencies.shape or frequencies.size < 3:
        raise PushingError("the AC sweep needs matching frequency and current series of at least 3 points")
    if not np.all(np.isfinite(current)) or frequencies[0] <= 0:
        raise PushingError("the AC sweep holds a current that is not finite or a frequency that is not positive")
    slow = np.abs(current - current[-1])
    if slow[0] == 0:
        raise PushingError("the AC current has no slow part")
    ratio = slow / slow[0]
    below = np.nonzero(ratio <= 1 / math.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise PushingError("the slow part does not fall to -3 dB within the sweep")
    index = below[0]
    logs = np.log(frequencies[index - 1:index + 1])
    share = (ratio[index - 1] - 1 / math.sqrt(2)) / (ratio[index - 1] - ratio[index])
    found = float(math.exp(logs[0] + share * (logs[1] - logs[0])))
    if found < 10 * frequencies[0]:
        raise PushingError(f"the AC sweep starts at {frequencies[0]:.3g} Hz, within 10 times the pole at {found:.3g} Hz")
    if frequencies[-1] < 100 * found:
        raise PushingError(f"the AC sweep ends at {frequencies[-1]:.3g} Hz, within 100 times the pole at {found:.3g} Hz")
    return found


# Tone runs

def edge_frequency(edges):
    """Each period's frequency from same-direction edges, at the period's middle: (times, frequencies)."""
    edges = measure._times("edges", edges)
    if edges.size < 2:
        raise PushingError("an instantaneous frequency needs at least 2 edges")
    return (edges[1:] + edges[:-1]) / 2, 1 / np.diff(edges)


def lock_in(times, values, tones, start, stop):
    """Complex amplitude of each tone in values over start to stop.

    A least-squares fit of an offset, a slope and every tone together, so that a slow transient and the
    other tone do not leak into a tone's reading. A value a*cos(2*pi*f*t + phi) reads a*exp(j*phi).
    """
    times = measure._array("times", times)
    values = measure._array("values", values)
    if times.shape != values.shape:
        raise PushingError("times and values differ in length")
    tones = [_finite("a tone", tone, positive=True) for tone in tones]
    if not tones:
        raise PushingError("no tone to read")
    if not stop > start:
        raise PushingError(f"the window {start:g} to {stop:g} s is empty")
    short = [tone for tone in tones if (stop - start) * tone < 1]
    if short:
        raise PushingError(f"the window holds less than one period of {short[0]:g} Hz")
    inside = (times >= start) & (times <= stop)
    if np.count_nonzero(inside) < 2 * len(tones) + 2 + 10:
        raise PushingError(f"{np.count_nonzero(inside)} samples from {start:g} to {stop:g} s")
    time, value = times[inside], values[inside]
    middle = (start + stop) / 2
    columns = [np.ones(time.size), (time - middle) / (stop - start)]
    for tone in tones:
        columns += [np.cos(2 * math.pi * tone * time), np.sin(2 * math.pi * tone * time)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), value, rcond=None)
    return [complex(solution[2 + 2 * index], -solution[3 + 2 * index]) for index in range(len(tones))]


def tone_pushing(series, tones, amplitudes, start, stop):
    """K (Hz/V, complex) at each supply tone amplitude*sin(2*pi*f*t), from the ring's edge series.

    The ring's frequency is read by a lock-in on every series' periods together, and a sine of the
    supply is a cosine delayed by a quarter period, so K is the reading over amplitude*exp(-j*pi/2).
    """
    if len(tones) != len(amplitudes):
        raise PushingError("every tone needs its amplitude")
    if not len(series):
        raise PushingError("no edge series")
    parts = [edge_frequency(edges) for edges in series]
    times = np.concatenate([part[0] for part in parts])
    frequencies = np.concatenate([part[1] for part in parts])
    order = np.argsort(times, kind="stable")
    readings = lock_in(times[order], frequencies[order], tones, start, stop)
    return [reading / (_finite("a tone amplitude", amplitude, nonzero=True) * -1j)
            for reading, amplitude in zip(readings, amplitudes)]


def level_at(levels, frequencies, target_hz, low, high):
    """The control level at which a band runs at target_hz, clipped to low to high.

    Linear between the two levels around the target, and on the end segment beyond the levels.
    """
    levels = measure._times("the levels", levels)
    frequencies = measure._times("the frequencies", frequencies)
    if levels.size != frequencies.size or levels.size < 2:
        raise PushingError("a band's frequencies need one level each, and at least two")
    target = _finite("the target frequency", target_hz, positive=True)
    if not high > low:
        raise PushingError(f"the control range {low:g} to {high:g} V is empty")
    index = int(np.clip(np.searchsorted(frequencies, target), 1, levels.size - 1))
    slope = (levels[index] - levels[index - 1]) / (frequencies[index] - frequencies[index - 1])
    return float(np.clip(levels[index - 1] + (target - frequencies[index - 1]) * slope, low, high))
