import math
from pathlib import Path

import numpy as np
import pytest

from pudix import jitter, spice
from pudix.jitter import JitterError

CARRIER = 4e9


def close(expected, rel=1e-6, abs=0.0):
    # pytest.approx allows 1e-12 absolute by default, which would pass any jitter or density here
    return pytest.approx(expected, rel=rel, abs=abs)


# Integration

def test_flat_phase_noise_integrates_to_jitter():
    offsets = jitter.offset_grid()
    density = np.full(offsets.size, 1e-12)
    expected = math.sqrt(1e-12 * (100e6 - 10e3)) / (2 * math.pi * CARRIER)
    assert jitter.rms_jitter(offsets, density, CARRIER) == close(expected, rel=1e-9)


def test_twenty_db_a_decade_slope_integrates_exactly():
    offsets = np.logspace(4, 8, 5)
    density = 1e-4 / offsets ** 2
    assert jitter.integrate(offsets, density) == close(1e-4 * (1 / 1e4 - 1 / 1e8), rel=1e-9)


def test_ten_db_a_decade_slope_integrates_exactly():
    offsets = np.logspace(4, 8, 3)
    density = 1e-6 / offsets
    assert jitter.integrate(offsets, density) == close(1e-6 * math.log(1e4), rel=1e-9)


def test_single_sideband_level():
    assert jitter.dbc(2e-10) == close(-100.0)


@pytest.mark.parametrize("offsets, density", [
    ([1e4, 1e5], [1e-12]),
    ([1e5, 1e4], [1e-12, 1e-12]),
    ([1e4, 1e5], [1e-12, -1e-12]),
    ([1e4, 1e5], [1e-12, float("nan")]),
    ([0.0, 1e5], [1e-12, 1e-12]),
])
def test_garbled_spectrum_raises(offsets, density):
    with pytest.raises(JitterError):
        jitter.integrate(offsets, density)


def test_carrier_must_be_positive():
    with pytest.raises(JitterError):
        jitter.rms_jitter([1e4, 1e5], [1e-12, 1e-12], 0)


# Loop shaping

def test_textbook_loop_bandwidth_and_high_pass():
    transfer = jitter.textbook_transfer(10e6)
    assert abs(transfer(10e6)) ** 2 == close(0.5, rel=1e-6)
    assert abs(transfer(1e3)) == close(1.0, abs=1e-6)
    shaping = jitter.high_pass(transfer, np.array([1e4, 1e5, 1e10]))
    # A type-II loop suppresses oscillator noise as f^4 well inside its bandwidth
    assert shaping[1] / shaping[0] == close(1e4, rel=0.01)
    assert shaping[2] == close(1.0, abs=1e-3)


def test_high_pass_of_white_frequency_noise_matches_closed_form():
    corner = 1e6
    transfer = lambda f: 1 / (1 + 1j * f / corner)
    offsets = np.logspace(4, 8, 401)
    density = 1e-2 / offsets ** 2 * jitter.high_pass(transfer, offsets)
    expected = 1e-2 / corner * (math.atan(1e8 / corner) - math.atan(1e4 / corner))
    assert jitter.integrate(offsets, density) == close(expected, rel=1e-3)


@pytest.mark.parametrize("transfer", [
    None,
    lambda f: float("nan"),
    lambda f: "one",
    lambda f: 0.1,
    lambda f: 1 - 1 / (1 + 1j * f / 1e7),
])
def test_garbled_transfer_raises(transfer):
    with pytest.raises(JitterError):
        jitter.high_pass(transfer, jitter.offset_grid())


# Impulse sensitivity

def synthetic_ring(gamma, charge, kicks, period=250e-12, cycles=200):
    """Rising and falling edges of a ring whose phase steps by gamma(phase) * charge at each kick."""
    times = np.arange(cycles) * period
    delay = np.zeros(cycles)
    for kick in kicks:
        # The kick's phase is counted from the last rising edge, which earlier kicks have moved
        lag = delay[times <= kick][-1]
        phase = 2 * math.pi * (((kick - lag) % period) / period)
        delay[times + lag > kick] += -gamma(phase) * charge * period / (2 * math.pi)
    rising = times + delay
    return rising, rising + period / 2


def test_isf_from_synthetic_kicks():
    period, charge = 250e-12, 0.5e-15
    gamma = lambda x: 1e13 * (0.4 + np.cos(x) - 0.5 * np.sin(2 * x))
    kicks = 2e-9 + (5 + jitter.GOLDEN) * period * np.arange(30) + 0.37 * period
    rising, falling = synthetic_ring(gamma, charge, kicks, period)
    phases, steps, measured = jitter.kick_responses(kicks, rising, [rising, falling], 2 * period, 10e-12,
                                                    1e-9, kicks[-1] + 5 * period)
    assert measured == close(period, rel=1e-9)
    phases, values = jitter.isf(phases, steps, charge)
    assert values == close(gamma(phases), rel=1e-6, abs=1e7)
    mean, rms = jitter.isf_moments(phases, values)
    assert mean == close(0.4e13, rel=0.02)
    assert rms == close(1e13 * math.sqrt(0.4 ** 2 + 0.5 + 0.125), rel=0.02)


def test_kick_that_delays_edges_is_a_negative_step():
    period, charge = 250e-12, 1e-15
    kicks = 2e-9 + (5 + jitter.GOLDEN) * period * np.arange(10)
    rising, falling = synthetic_ring(lambda x: -2e12 + 0 * x, charge, kicks, period)
    assert rising[-1] > 199 * period
    _, steps, _ = jitter.kick_responses(kicks, rising, [rising, falling], 2 * period, 10e-12, 1e-9,
                                        kicks[-1] + 5 * period)
    assert steps == close(np.full(10, -2e12 * charge), rel=1e-6)


def test_too_few_edges_between_kicks_raises():
    period = 250e-12
    kicks = 2e-9 + 2.5 * period * np.arange(10)
    rising, falling = synthetic_ring(lambda x: 0 * x, 1e-15, kicks, period)
    with pytest.raises(JitterError):
        jitter.kick_responses(kicks, rising, [rising, falling], 2 * period, 10e-12, 1e-9, kicks[-1] + 5 * period)


@pytest.mark.parametrize("ratio, fails", [(1.04, False), (0.96, False), (1.06, True), (0.94, True)])
def test_ring_must_run_near_its_table(ratio, fails):
    if fails:
        with pytest.raises(JitterError):
            jitter.check_carrier(ratio * 4.2e9, 4.2e9)
    else:
        jitter.check_carrier(ratio * 4.2e9, 4.2e9)


def test_isf_needs_the_whole_cycle():
    phases = np.linspace(0, math.pi, 10)
    with pytest.raises(JitterError):
        jitter.isf(phases, np.ones(10), 1e-15)
    with pytest.raises(JitterError):
        jitter.isf(np.linspace(0, 6, 10), np.ones(9), 1e-15)
    with pytest.raises(JitterError):
        jitter.isf(np.linspace(0, 6, 10), np.ones(10), 0.0)


def test_ring_phase_noise_white_and_flicker():
    offsets = np.array([1e5, 1e6])
    points = 16
    gamma = np.full(points, 2e13)
    white = np.full((1, points), 1e-22)
    flicker = np.full((1, points, 2), 1e-21)
    white_term, flicker_term = jitter.ring_phase_noise(offsets, gamma, white, flicker, 6)
    omega = 2 * math.pi * offsets
    assert white_term == close(6 * 4e26 * 1e-22 / omega ** 2)
    assert flicker_term == close(6 * 4e26 * 1e-21 / omega ** 2)

    # A sensitivity with no mean upconverts no flicker noise, and white noise sees its mean square
    phases = 2 * math.pi * np.arange(points) / points
    white_term, flicker_term = jitter.ring_phase_noise(offsets, 2e13 * np.cos(phases), white, flicker, 6)
    assert flicker_term == close(np.zeros(2), abs=1e-30)
    assert white_term == close(6 * 2e26 * 1e-22 / omega ** 2)


def test_ring_phase_noise_rejects_mismatched_tables():
    with pytest.raises(JitterError):
        jitter.ring_phase_noise([1e6], np.ones(4), np.ones((1, 3)), np.ones((1, 3, 1)), 6)


# Pump gating

def test_gated_white_noise_scales_with_the_on_time():
    frequency = np.logspace(3, 12, 91)
    offsets = jitter.offset_grid()
    duty, reference = 0.0125, 250e6
    passed = jitter.gated(frequency, np.full(frequency.size, 1e-22), offsets, duty, reference)
    assert passed == close(np.full(offsets.size, duty * 1e-22), rel=0.01)


def test_gated_slow_noise_scales_with_the_on_time_squared():
    frequency = np.logspace(3, 12, 91)
    density = np.where(frequency < 100e6, 1e-20, 1e-300)
    offsets = jitter.offset_grid()[:-5]
    passed = jitter.gated(frequency, density, offsets, 0.0125, 250e6)
    assert passed == close(np.full(offsets.size, 0.0125 ** 2 * 1e-20), rel=1e-3)


def test_gated_needs_the_harmonics():
    frequency = np.logspace(3, 9, 61)
    with pytest.raises(JitterError):
        jitter.gated(frequency, np.ones(61), jitter.offset_grid(), 0.0125, 250e6)
    with pytest.raises(JitterError):
        jitter.gated(np.logspace(3, 12, 91), np.ones(91), jitter.offset_grid(), 0.6, 250e6)


# Netlist handling

NETLIST = """* cells
.subckt ring iring b0 vdd vss
N1 p1 p3 vss vss nmos_lvt l=40n nfin=64
+ asej=1
R2 p3 vss 1k
C3 p1 vss 1f
.ends ring
.subckt amp vctrl dump vss
Cdump dump vss {10p*cscale}
Cw_dump dump vss {cwire}
Cx dump vctrl 1f
.ends amp
"""


def test_probe_copy_brings_nodes_out():
    copy = jitter.probe_copy(NETLIST, "ring", ["p1", "p3"], "ring_probe")
    assert copy.split("\n")[0] == ".subckt ring_probe iring b0 vdd vss p1 p3"
    assert "asej=1" in copy and copy.endswith(".ends ring_probe")
    assert jitter.devices(NETLIST, "ring") == ["n1", "r2"]
    with pytest.raises(JitterError):
        jitter.probe_copy(NETLIST, "ring", ["p9"], "ring_probe")
    with pytest.raises(JitterError):
        jitter.probe_copy(NETLIST, "div16", ["p1"], "ring_probe")


def test_capacitor_return_moves_only_capacitors_to_ground():
    copy = jitter.capacitor_return(NETLIST, "amp", "dump", "vss", "amp_probe", "back").split("\n")
    assert copy[0] == ".subckt amp_probe vctrl dump vss back"
    assert "Cdump dump back {10p*cscale}" in copy and "Cw_dump dump back {cwire}" in copy
    assert "Cx dump vctrl 1f" in copy
    with pytest.raises(JitterError):
        jitter.capacitor_return(NETLIST, "ring", "dump", "vss", "ring_probe", "back")


def test_noise_vector_name():
    assert jitter.noise_vector("xring", "nnp1") == "onoise_n.xring.nnp1"
    assert jitter.noise_vector("xv2i", "rn") == "onoise_r.xv2i.rn"


def test_feed_groups_name_every_device():
    flat = np.ones(3)
    densities = {("xbias", "roff"): flat, ("xv2i", "npd"): flat, ("xv2i", "npm"): 2 * flat,
                 ("xv2i", "ntn"): flat, ("xv2i", "rn"): flat, ("xv2i", "ntp"): flat, ("xv2i", "rfilter"): flat,
                 ("xv2i", "nbyp_n"): flat, ("xv2i", "nponb_p"): 3 * flat}
    groups = jitter.feed_groups(densities)
    assert "mirror gate filter resistor (v2i Rflt)" not in groups
    assert groups["V2I NMOS half and its mirror"] == close(2 * flat)
    assert groups["ring mirror, 720 fins (v2i Npm)"] == close(2 * flat)
    assert groups["V2I rfilter"] == close(flat)
    assert groups["mirror gate bypass switch and its inverter"] == close(4 * flat)
    del densities[("xv2i", "npd")]
    with pytest.raises(JitterError):
        jitter.feed_groups(densities)


# Estimate inputs

class FakeBlocks:
    vdd = 0.7
    temp = 25.0
    vctrl = np.linspace(0.1, 0.6, 11)
    freq = np.tile(np.linspace(3.8e9, 4.6e9, 11), (16, 1))
    reset = 45e-12
    r1, c1, c2 = 6e3, 18e-12, 0.6e-12
    v2i_pole_hz = 1e9


def corner(tmp_path, netlist):
    return spice.Corner("tt", "tt", 0.7, 25, 1, 1, tmp_path, tmp_path / "header.spice", netlist)


@pytest.mark.parametrize("band, trim, vctrl", [(16, 4, 0.35), (-1, 4, 0.35), (8, 8, 0.35), (8, True, 0.35),
                                               (8, 4, 0.8), (8, 4, "low"), (8.0, 4, 0.35)])
def test_estimate_rejects_a_bad_lock_state(tmp_path, band, trim, vctrl):
    with pytest.raises(JitterError):
        jitter.estimate(corner(tmp_path, tmp_path / "cells.spice"), FakeBlocks(), band, trim, vctrl,
                        jitter.textbook_transfer())


def test_estimate_without_a_netlist_raises(tmp_path):
    with pytest.raises(spice.SimulationError):
        jitter.estimate(corner(tmp_path, tmp_path / "missing.spice"), FakeBlocks(), 8, 4, 0.35,
                        jitter.textbook_transfer())


def test_estimate_with_a_netlist_lacking_the_ring_raises(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    with pytest.raises(JitterError):
        jitter.estimate(corner(tmp_path, netlist), FakeBlocks(), 8, 4, 0.35, jitter.textbook_transfer())


def test_estimate_with_a_garbled_transfer_raises(tmp_path):
    with pytest.raises(JitterError):
        jitter.estimate(corner(tmp_path, Path(spice.ROOT / "ip" / "ring.sp")), FakeBlocks(), 8, 4, 0.35,
                        lambda f: float("nan"))


# Detector and divider edges

def test_white_edge_timing_through_the_closed_loop():
    corner = 1e6
    transfer = lambda f: 1 / (1 + 1j * f / corner)
    offsets = np.logspace(4, 8, 401)
    timing = np.full(offsets.size, 1e-30)
    phase = jitter.reference_phase_noise(offsets, timing, transfer, CARRIER)
    expected = math.sqrt(1e-30 * corner * (math.atan(1e8 / corner) - math.atan(1e4 / corner)))
    assert jitter.rms_jitter(offsets, phase, CARRIER) == close(expected, rel=1e-3)

    # N^2 times the reference's own phase noise, in band
    reference = CARRIER / 16
    assert phase[0] == close(16 ** 2 * (2 * math.pi * reference) ** 2 * 1e-30, rel=1e-3)


def test_edge_timing_from_noise_voltage_and_slope():
    # A 2 fF node rising at 50 mV/ps carries 100 uA. Over a 14 ps window its white noise current
    # gathers S_v = S_i W^2 / C^2, and one edge sees it over a noise bandwidth of 1 / (2 W).
    capacitance, slope, window, reference = 2e-15, 50e9, 14e-12, 250e6
    white_current, flicker_current = 1e-24, 1e-19
    frequency = np.logspace(3, 12, 91)
    density = white_current + flicker_current / frequency
    offsets = jitter.offset_grid()
    white, flicker = jitter.edge_timing(offsets, frequency, density, capacitance * slope, window, reference)

    voltage = white_current * window ** 2 / capacitance ** 2
    one_edge = voltage / (2 * window) / slope ** 2
    assert white == close(np.full(offsets.size, 2 * one_edge / reference), rel=1e-6)
    assert white[0] == close(window * density[-1] / ((capacitance * slope) ** 2 * reference), rel=1e-9)
    # The floor is read at the top of the sweep, which still holds a trace of the flicker noise
    above_floor = flicker_current / offsets - flicker_current / frequency[-1]
    assert flicker == close((window / (capacitance * slope)) ** 2 * above_floor, rel=1e-6)


@pytest.mark.parametrize("density, current, window", [
    (np.full(91, -1e-24), 1e-4, 14e-12),
    (np.full(91, float("nan")), 1e-4, 14e-12),
    (np.full(90, 1e-24), 1e-4, 14e-12),
    (np.full(91, 1e-24), 0.0, 14e-12),
    (np.full(91, 1e-24), 1e-4, -1e-12),
    (np.full(91, 1e-24), 1e-4, 0.5e-12),
])
def test_garbled_edge_noise_raises(density, current, window):
    with pytest.raises(JitterError):
        jitter.edge_timing(jitter.offset_grid(), np.logspace(3, 12, 91), density, current, window, 250e6)


def fake_edges(count):
    stage = jitter.Stage("stage", jitter.DETECTOR, "xdetector.xref", ("sq1",))
    return [jitter.Edge(stage, 1e-9, 50e9, 0.7, {}) for _ in range(count)]


def test_missing_or_garbled_edge_noise_table_raises(tmp_path):
    offsets = jitter.offset_grid()
    with pytest.raises(spice.SimulationError):
        jitter.edge_densities(tmp_path, fake_edges(1), [(1e-4, "missing.txt")], offsets, 250e6)
    (tmp_path / "garbled.txt").write_text("frequency onoise_spectrum\n1e3 one\n1e4 two\n")
    with pytest.raises(spice.SimulationError):
        jitter.edge_densities(tmp_path, fake_edges(1), [(1e-4, "garbled.txt")], offsets, 250e6)
    with pytest.raises(JitterError):
        jitter.edge_densities(tmp_path, fake_edges(2), [(1e-4, "garbled.txt")], offsets, 250e6)

    # A sweep that stops below 1 / W, and a record without the divider
    rows = "\n".join(f"{f:.6e} 1e-12" for f in np.logspace(3, 10, 71))
    (tmp_path / "short.txt").write_text("frequency onoise_spectrum\n" + rows + "\n")
    with pytest.raises(JitterError):
        jitter.edge_densities(tmp_path, fake_edges(1), [(1e-4, "short.txt")], offsets, 250e6)
    rows = "\n".join(f"{f:.6e} 1e-12" for f in np.logspace(3, 12, 91))
    (tmp_path / "whole.txt").write_text("frequency onoise_spectrum\n" + rows + "\n")
    with pytest.raises(JitterError):
        jitter.edge_densities(tmp_path, fake_edges(1), [(1e-4, "whole.txt")], offsets, 250e6)


def ip_hierarchy():
    names = ["cmos_to_cml", "cml_latch", "cp_drive", "tspc_div2", "clkbuf", "pfd", "div16"]
    return "\n".join((spice.ROOT / "ip" / f"{name}.sp").read_text() for name in names)


def test_stage_nodes_follow_the_hierarchy():
    cell, held = jitter.stage_nodes(ip_hierarchy(), "xdetector.xref")
    assert cell == "cmos_to_cml"
    assert held == {"in": "ref", "op": "xdetector.refp", "on": "xdetector.refn", "sq1": "xdetector.xref.sq1",
                    "sq2": "xdetector.xref.sq2", "inb": "xdetector.xref.inb"}
    cell, held = jitter.stage_nodes(ip_hierarchy(), "xdivider.xs2")
    assert cell == "tspc_div2"
    assert held == {"ck": "xdivider.ck2", "q": "fb4", "qb": "xdivider.qb2", "a": "xdivider.xs2.a",
                    "b": "xdivider.xs2.b"}
    assert jitter.stage_nodes(ip_hierarchy(), "xdivider.xdivbuf")[1]["out"] == "div"
    with pytest.raises(JitterError):
        jitter.stage_nodes(ip_hierarchy(), "xdetector.xand")
    with pytest.raises(JitterError):
        jitter.stage_nodes(ip_hierarchy(), "xring.xs1")


def test_crossing_picks_its_edge_and_slope():
    time = np.linspace(0, 1e-9, 100001)
    tau = 10e-12
    values = 0.35 * (1 + np.tanh((time - 300e-12) / tau)) - 0.35 * (1 + np.tanh((time - 700e-12) / tau))
    rising = jitter._crossing(time, values, 0.35, after=100e-12)
    assert rising[0] == close(300e-12, rel=1e-6) and rising[1] == close(0.35 / tau, rel=1e-3)
    falling = jitter._crossing(time, values, 0.35, before=900e-12)
    assert falling[0] == close(700e-12, rel=1e-6) and falling[1] == close(-0.35 / tau, rel=1e-3)
    assert jitter._crossing(time, values, 0.35, after=0, rising=False)[0] == close(700e-12, rel=1e-6)
    with pytest.raises(JitterError):
        jitter._crossing(time, values, 0.35, after=800e-12)
    edge = jitter.Edge(jitter.DIVIDER_STAGES[0], 1e-9, -35e9, 0.7, {})
    assert edge.window == close(20e-12)
