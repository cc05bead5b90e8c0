"""Bandwidth, crossover and phase margin from samples of a closed-loop phase transfer."""

from dataclasses import dataclass

import numpy as np

from pudix.measure import MeasurementError

HALF_POWER_DB = -20 * np.log10(np.sqrt(2))


@dataclass(frozen=True)
class LoopFigures:
    bandwidth_hz: float
    crossover_hz: float
    phase_margin_deg: float


def _samples(freqs, h):
    try:
        freqs = np.asarray(freqs, dtype=float)
        h = np.asarray(h, dtype=complex)
    except (TypeError, ValueError):
        raise MeasurementError("frequencies or transfer samples are not numbers") from None
    if freqs.ndim != 1 or h.shape != freqs.shape:
        raise MeasurementError(f"{freqs.size} frequencies and {h.size} transfer samples do not pair up")
    if freqs.size < 2:
        raise MeasurementError("at least two transfer samples are needed")
    if not (np.all(np.isfinite(freqs)) and np.all(np.isfinite(h))):
        raise MeasurementError("a frequency or transfer sample is not finite")
    if freqs[0] <= 0 or np.any(np.diff(freqs) <= 0):
        raise MeasurementError("frequencies must be positive and strictly ascending")
    if np.any(h == 0) or np.any(h == 1):
        raise MeasurementError("a transfer sample of exactly 0 or 1 has no open-loop gain")
    if not 0.5 < abs(h[0]) < 2:
        raise MeasurementError(f"|H| is {abs(h[0]):.3g} at the lowest frequency, so H is not normalised to 1 there")
    return freqs, h


def _falling_crossing(freqs, level_db, name):
    """First frequency where level_db falls through 0, by interpolation in log frequency."""
    below = np.nonzero(level_db < 0)[0]
    if below.size == 0 or below[0] == 0:
        raise MeasurementError(f"the samples do not bracket the {name}")
    index = below[0]
    x0, x1 = np.log(freqs[index - 1]), np.log(freqs[index])
    y0, y1 = level_db[index - 1], level_db[index]
    fraction = y0 / (y0 - y1)
    return float(np.exp(x0 + fraction * (x1 - x0))), index, fraction


def bandwidth(freqs, h):
    """Closed-loop -3 dB frequency of H, which must be normalised to 1 at low frequency."""
    freqs, h = _samples(freqs, h)
    level = 20 * np.log10(np.abs(h)) - HALF_POWER_DB
    return _falling_crossing(freqs, level, "-3 dB point")[0]


def open_loop(h):
    """Open-loop gain G = H / (1 - H) of a unity-feedback loop."""
    h = np.asarray(h, dtype=complex)
    return h / (1 - h)


def crossover(freqs, h):
    """Crossover frequency of the open-loop gain and the phase margin there, in degrees."""
    freqs, h = _samples(freqs, h)
    gain = open_loop(h)
    frequency, index, fraction = _falling_crossing(freqs, 20 * np.log10(np.abs(gain)), "crossover")
    phase = np.unwrap(np.angle(gain))
    at = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    margin = 180 + np.degrees(at)
    margin = (margin + 180) % 360 - 180
    return frequency, float(margin)


def figures(freqs, h):
    frequency, margin = crossover(freqs, h)
    return LoopFigures(bandwidth(freqs, h), frequency, margin)
