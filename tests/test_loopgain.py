import numpy as np
import pytest

from pudix import loopgain
from pudix.measure import MeasurementError

ZETA = 0.707
NATURAL_HZ = 5e6


def second_order(freqs, zeta=ZETA, natural=NATURAL_HZ):
    """Type-II second-order loop: G = (2 zeta wn s + wn^2) / s^2, H = G / (1 + G)."""
    s = 2j * np.pi * np.asarray(freqs)
    wn = 2 * np.pi * natural
    gain = (2 * zeta * wn * s + wn**2) / s**2
    return gain / (1 + gain)


def closed_forms(zeta=ZETA):
    a = 1 + 2 * zeta**2
    bandwidth = np.sqrt(a + np.sqrt(a**2 + 1))
    crossover = np.sqrt(2 * zeta**2 + np.sqrt(4 * zeta**4 + 1))
    margin = np.degrees(np.arctan(2 * zeta * crossover))
    return bandwidth, crossover, margin


FREQS = np.geomspace(0.2e6, 60e6, 80)


def test_textbook_loop():
    bandwidth, crossover, margin = closed_forms()
    assert bandwidth == pytest.approx(2.06, abs=0.005)
    assert crossover == pytest.approx(1.55, abs=0.005)

    figures = loopgain.figures(FREQS, second_order(FREQS))
    assert figures.bandwidth_hz == pytest.approx(bandwidth * NATURAL_HZ, rel=2e-3)
    assert figures.crossover_hz == pytest.approx(crossover * NATURAL_HZ, rel=2e-3)
    assert figures.phase_margin_deg == pytest.approx(margin, abs=0.2)


def test_interpolates_between_coarse_samples():
    freqs = np.geomspace(1e6, 40e6, 12)
    figures = loopgain.figures(freqs, second_order(freqs))
    bandwidth, crossover, margin = closed_forms()
    assert figures.bandwidth_hz == pytest.approx(bandwidth * NATURAL_HZ, rel=0.02)
    assert figures.crossover_hz == pytest.approx(crossover * NATURAL_HZ, rel=0.02)
    assert figures.phase_margin_deg == pytest.approx(margin, abs=1.5)


@pytest.mark.parametrize("zeta", [0.5, 1.0])
def test_margin_follows_damping(zeta):
    figures = loopgain.figures(FREQS, second_order(FREQS, zeta=zeta))
    bandwidth, crossover, margin = closed_forms(zeta)
    assert figures.bandwidth_hz == pytest.approx(bandwidth * NATURAL_HZ, rel=2e-3)
    assert figures.phase_margin_deg == pytest.approx(margin, abs=0.2)


def test_delay_lowers_margin():
    delay = 2e-9
    h = second_order(FREQS)
    gain = loopgain.open_loop(h) * np.exp(-2j * np.pi * FREQS * delay)
    frequency, margin = loopgain.crossover(FREQS, gain / (1 + gain))
    _, crossover, textbook = closed_forms()
    assert frequency == pytest.approx(crossover * NATURAL_HZ, rel=2e-3)
    assert margin == pytest.approx(textbook - np.degrees(2 * np.pi * frequency * delay), abs=0.2)


def test_open_loop_inverts_closed_loop():
    h = second_order(FREQS)
    gain = loopgain.open_loop(h)
    assert np.allclose(gain / (1 + gain), h)


def test_samples_that_miss_the_points_raise():
    low = np.geomspace(0.1e6, 5e6, 20)
    with pytest.raises(MeasurementError, match="-3 dB"):
        loopgain.bandwidth(low, second_order(low))
    with pytest.raises(MeasurementError, match="crossover"):
        loopgain.crossover(low[:8], second_order(low[:8]))
    high = np.geomspace(11e6, 100e6, 10)
    with pytest.raises(MeasurementError, match="-3 dB"):
        loopgain.bandwidth(high, second_order(high))
    with pytest.raises(MeasurementError, match="normalised"):
        loopgain.bandwidth(FREQS, 3 * second_order(FREQS))


@pytest.mark.parametrize("freqs, h", [
    ([], []),
    ([1e6], [1.0 + 0.1j]),
    ([1e6, 2e6], [1.0 + 0.1j]),
    ([2e6, 1e6], [1.0 + 0.1j, 0.5]),
    ([1e6, np.nan], [1.0 + 0.1j, 0.5]),
    ([1e6, 2e6], [1.0 + 0.1j, np.inf]),
    ([1e6, 2e6], ["a", 0.5]),
    ([-1e6, 2e6], [1.0 + 0.1j, 0.5]),
    ([1e6, 2e6], [1.0, 0.5]),
])
def test_garbled_samples_raise(freqs, h):
    with pytest.raises(MeasurementError):
        loopgain.figures(freqs, h)
