import math
from types import SimpleNamespace

import numpy as np
import pytest
from scipy.integrate import solve_ivp
from scipy.linalg import expm

from pudix import loopgain, model
from pudix.blocks import Blocks, blend
from pudix.model import Controls, Loop, ModelError

FREF = 262.5e6
PERIOD = 1 / FREF
BAND = 2
TRIM = 4


def first_loop(**changes):
    """A block set from the first transistor loop's figures."""
    vdd = 0.7
    vctrl = np.linspace(0.1, 0.6, 11)
    x = (vctrl - 0.35) / 0.2
    freq = 4.65e9 / 1.042 ** np.arange(16)[:, None] * (1 + 0.06 * x - 0.008 * x**2)[None, :]
    icp = 25e-6 * 1.21 ** np.arange(8)
    error = np.linspace(-200e-12, 200e-12, 81)
    values = dict(
        corner="tt", process="tt", vdd=vdd, temp=25.0, vctrl=vctrl, freq=freq, divider_max_hz=5.5e9,
        v2i_pole_hz=800e6, icp=icp, charge_error=error, charge=icp[4] * (error + 0.02 * 45e-12),
        charge_trim=4, leak=2e-9, reset=45e-12, skew=0.5e-12, r1=9e3, c1=12e-12, c2=0.4e-12,
        vlo=vdd / 4, vmid=vdd / 2, vhi=3 * vdd / 4, generated_by="first loop figures by hand",
    )
    values.update(changes)
    return Blocks(**values)


BLOCKS = first_loop()


@pytest.fixture(scope="module")
def lock():
    return model.settle(BLOCKS, BAND, TRIM, FREF)


def run(loop, cycles, controls=Controls(band=BAND, trim=TRIM), start=0.0):
    outs = [loop.cycle(start + k * PERIOD, start + (k + 1) * PERIOD, controls) for k in range(cycles)]
    return outs, start + cycles * PERIOD


# Filter

def test_filter_step_against_network():
    r1, c1, c2 = 9e3, 12e-12, 0.4e-12
    current, time = 30e-6, 2.7e-9
    vctrl, vc1 = filter_step_reference(0.31, 0.29, current, time, r1, c1, c2)
    assert model.filter_step(0.31, 0.29, current, time, r1, c1, c2) == pytest.approx((vctrl, vc1), abs=1e-12)


def filter_step_reference(vctrl, vc1, current, time, r1, c1, c2):
    # State-space solution with the current as a third, constant state
    a = np.array([[-1 / (r1 * c2), 1 / (r1 * c2), 1 / c2],
                  [1 / (r1 * c1), -1 / (r1 * c1), 0],
                  [0, 0, 0]])
    state = expm(a * time) @ np.array([vctrl, vc1, current])
    return state[0], state[1]


def test_filter_closed_forms():
    r1, c1, c2 = 9e3, 12e-12, 0.4e-12
    tau = r1 * c1 * c2 / (c1 + c2)

    # No current: the two nodes meet at the charge-weighted mean with tau
    vctrl, vc1 = model.filter_step(0.5, 0.2, 0.0, tau, r1, c1, c2)
    mean = (0.5 * c2 + 0.2 * c1) / (c1 + c2)
    assert vctrl - vc1 == pytest.approx(0.3 / math.e, rel=1e-12)
    assert c2 * vctrl + c1 * vc1 == pytest.approx(mean * (c1 + c2), rel=1e-12)

    # A long constant current: both nodes ramp at I / (C1 + C2), with I R1 C1 / (C1 + C2) across R1
    vctrl, vc1 = model.filter_step(0.3, 0.3, 10e-6, 200 * tau, r1, c1, c2)
    assert vctrl - vc1 == pytest.approx(10e-6 * r1 * c1 / (c1 + c2), rel=1e-9)
    assert c2 * vctrl + c1 * vc1 == pytest.approx(0.3 * (c1 + c2) + 10e-6 * 200 * tau, rel=1e-12)


def test_ring_phase_within_a_step():
    loop = Loop(BLOCKS, band=BAND)
    tau, pole = loop._tau, loop._tau_ring
    vctrl, vring, linear, settle = 0.30, 0.29, 4e5, 2e-3
    start, slope = 4.1e9, 1.3e9
    step = 0.5e-9

    def rates(t, state):
        v = vctrl + linear * t + settle * (1 - math.exp(-t / tau))
        return [(v - state[0]) / pole, start + slope * (state[0] - vring)]

    exact = solve_ivp(rates, (0, step), [vring, 0.0], rtol=1e-11, atol=1e-16).y[:, -1]
    args = (vring, linear, settle, vctrl)
    assert loop._vring_within(step, *args) == pytest.approx(exact[0], abs=1e-12)
    assert loop._phase_within(step, start, slope, *args) == pytest.approx(exact[1], abs=1e-9)


# Detector, pump and divider

@pytest.mark.parametrize("shift", [-50e-12, 50e-12])
def test_late_div_raises_vctrl(lock, shift):
    # REF early by 50 ps leaves DIV late (positive error, UP longer), and the reverse
    plain, moved = lock.loop.copy(), lock.loop.copy()
    plain.cycle(lock.time, lock.time + PERIOD, lock.controls)
    out = moved.cycle(lock.time, lock.time + PERIOD + shift, lock.controls)
    out = moved.cycle(lock.time + PERIOD + shift, lock.time + 2 * PERIOD, lock.controls)
    assert out.phase_error == pytest.approx(lock.phase_offset - shift, abs=0.2e-12)
    charge = lambda loop: BLOCKS.c2 * loop.vctrl + BLOCKS.c1 * loop.vc1
    assert charge(moved) - charge(plain) == pytest.approx(BLOCKS.icp[TRIM] * -shift, rel=0.02)
    assert (moved.vctrl - plain.vctrl) * np.sign(-shift) > 0


def test_trim_scales_the_charge():
    low, high = Loop(BLOCKS), Loop(BLOCKS)
    assert high.charge(30e-12, 7) / low.charge(30e-12, 0) == pytest.approx(1.21**7, rel=1e-9)
    assert low.charge(500e-12, 4) == pytest.approx(BLOCKS.icp[4] * (500e-12 + 0.9e-12), rel=1e-9)


def test_fb4_and_div_cadence():
    loop = Loop(BLOCKS, band=BAND)
    loop.frequency_override = 4.0e9
    outs, _ = run(loop, 20, Controls(band=BAND, trim=TRIM, cp_en=False))
    toggles = [time for out in outs for time, _ in out.fb4_toggles]
    levels = [level for out in outs for _, level in out.fb4_toggles]
    edges = [time for out in outs for time in out.div_edges]
    assert np.allclose(np.diff(toggles), 2 / 4.0e9, rtol=1e-9)
    assert np.all(np.diff(levels) != 0)
    assert np.allclose(np.diff(edges), 16 / 4.0e9, rtol=1e-9)
    assert set(edges) <= set(toggles)
    assert len(toggles) == pytest.approx(20 * PERIOD * 4.0e9 / 2, abs=1)


def test_divider_stops_above_its_limit():
    loop = Loop(first_loop(divider_max_hz=4.6e9), band=BAND)
    loop.frequency_override = 4.7e9
    outs, time = run(loop, 10)
    assert not any(out.fb4_toggles or out.div_edges for out in outs)
    loop.frequency_override = 4.5e9
    outs, _ = run(loop, 10, start=time)
    assert sum(len(out.fb4_toggles) for out in outs) == pytest.approx(10 * PERIOD * 4.5e9 / 2, abs=1)


def test_divider_phase_is_placed():
    loop = Loop(BLOCKS, band=BAND, vctrl=0.25)
    for fraction in (0.1, 0.45, 0.8):
        time = loop.time or 0.0
        loop.set_divider_phase(fraction)
        out = loop.cycle(time, time + PERIOD, Controls(band=BAND, trim=TRIM, force=True, vsel=0b10))
        assert out.div_edges[-1] - time == pytest.approx(fraction * PERIOD, abs=1e-15)
    with pytest.raises(ModelError):
        loop.set_divider_phase(1.0)


def test_force_holds_both_nodes():
    loop = Loop(BLOCKS, band=BAND, vctrl=0.25, vc1=0.30)
    outs, time = run(loop, 3, Controls(band=BAND, trim=TRIM, force=True, vsel=0b01))
    assert outs[-1].vctrl == outs[-1].vc1 == BLOCKS.vlo
    outs, _ = run(loop, 3, Controls(band=BAND, trim=TRIM, force=True, vsel=0b10), start=time)
    assert outs[-1].vctrl == outs[-1].vc1 == BLOCKS.vhi
    assert outs[-1].frequency == pytest.approx(loop.ring(BAND, BLOCKS.vhi)[0], rel=1e-6)


@pytest.mark.parametrize("controls", [Controls(band=BAND, trim=TRIM, cp_en=False),
                                      Controls(band=BAND, trim=TRIM, pon=False)])
def test_disabled_pump_leaves_only_the_leak(controls):
    loop = Loop(BLOCKS, band=0, vctrl=0.3)
    outs, _ = run(loop, 10, controls)
    charge = BLOCKS.c2 * outs[-1].vctrl + BLOCKS.c1 * outs[-1].vc1
    assert charge == pytest.approx(0.3 * (BLOCKS.c1 + BLOCKS.c2) + 10 * PERIOD * BLOCKS.leak, abs=1e-22)
    assert all(len(out.div_edges) == 1 for out in outs[1:])


def test_reference_stopped_for_a_microsecond(lock):
    loop = lock.loop.copy()
    controls = lock.controls
    time = lock.time
    out = loop.cycle(time, time + 1e-6, controls)
    assert len(out.div_edges) > 200
    assert out.vctrl == 0.0
    assert loop.dn_set == out.div_edges[0]
    back = loop.cycle(time + 1e-6, time + 1e-6 + PERIOD, controls)
    assert back.phase_error == pytest.approx(out.div_edges[0] - (time + 1e-6))
    assert back.vctrl == 0.0 and back.vc1 >= 0.0


def test_contiguous_intervals_only():
    loop = Loop(BLOCKS)
    loop.cycle(0.0, PERIOD, Controls())
    with pytest.raises(ModelError):
        loop.cycle(2 * PERIOD, 3 * PERIOD, Controls())
    with pytest.raises(ModelError):
        loop.cycle(PERIOD, PERIOD, Controls())
    with pytest.raises(ModelError):
        loop.cycle(PERIOD, 2 * PERIOD, Controls(band=16))


# Lock

def test_lock_tracks_sixteen_times_the_reference(lock):
    outs, _ = run(lock.loop.copy(), 100, lock.controls, start=lock.time)
    edges = np.array([time for out in outs for time in out.div_edges])
    toggles = sum(len(out.fb4_toggles) for out in outs)
    assert np.allclose(np.diff(edges), PERIOD, rtol=1e-9)
    assert toggles == 800
    assert abs(lock.loop.vctrl - model.lock_voltage(BLOCKS, BAND, FREF)) < 2e-3


def test_static_offset(lock):
    # Charge balance: icp (e + 0.9 ps) + leak T = 0
    expected = -0.9e-12 - BLOCKS.leak * PERIOD / BLOCKS.icp[TRIM]
    assert model.static_phase_offset(BLOCKS, TRIM, FREF) == pytest.approx(expected, rel=1e-6)
    assert lock.phase_offset == pytest.approx(expected, abs=1e-15)


def test_step_response(lock):
    errors = model.step_response(lock, 100e-12, 200)
    assert errors[0] == pytest.approx(lock.phase_offset + 100e-12, abs=0.5e-12)
    assert errors[1] < errors[0]
    assert abs(errors[-1] - lock.phase_offset) < 1e-12
    assert errors.min() < lock.phase_offset


def sampled_loop(blocks, band, trim, fref, vring, offset, freqs):
    """Linear loop with one charge impulse per reference cycle, sampled at the DIV edges."""
    loop = Loop(blocks)
    frequency, gain = loop.ring(band, vring)
    icp = blocks.icp[trim] / blocks.icp[blocks.charge_trim] * float(loop._charge_slope(offset))
    c1, c2 = blocks.c1, blocks.c2
    tau = blocks.r1 * c1 * c2 / (c1 + c2)
    pole = 1 / (2 * np.pi * blocks.v2i_pole_hz)
    period = 1 / fref
    delay = np.exp(-2j * np.pi * np.asarray(freqs) * period)
    geometric = lambda time: np.exp(-period / time) * delay / (1 - np.exp(-period / time) * delay)
    step, ramp = delay / (1 - delay), period * delay / (1 - delay) ** 2

    # Ring phase after a unit charge into vctrl, summed over the later DIV edges
    settle = c1 / (c2 * (c1 + c2)) * tau / (tau - pole)
    phase = ((ramp - pole * (step - geometric(pole))) / (c1 + c2)
             + settle * (tau * (step - geometric(tau)) - pole * (step - geometric(pole))))
    open_loop = gain * icp / frequency * phase
    return open_loop / (1 + open_loop)


def test_bandwidth_against_linear_loop(lock):
    freqs = np.concatenate([np.arange(1e6, 4e6, 1e6), np.arange(4e6, 16e6, 1e6), [20e6, 30e6]])
    measured = model.transfer(lock, freqs)
    assert np.all(np.abs(measured.freqs - freqs) <= FREF / 2048 / 2)
    expected = sampled_loop(BLOCKS, BAND, TRIM, FREF, lock.loop.vring, lock.phase_offset, measured.freqs)
    model_figures = loopgain.figures(measured.freqs, measured.h)
    linear_figures = loopgain.figures(measured.freqs, expected)
    assert model_figures.bandwidth_hz == pytest.approx(linear_figures.bandwidth_hz, rel=0.005)
    assert model_figures.crossover_hz == pytest.approx(linear_figures.crossover_hz, rel=0.005)
    assert model_figures.phase_margin_deg == pytest.approx(linear_figures.phase_margin_deg, abs=0.3)
    assert 8e6 < model_figures.bandwidth_hz < 11e6


def test_bandwidth_follows_the_trim():
    low = model.transfer(model.settle(BLOCKS, BAND, 1, FREF, cycles=800), np.arange(2e6, 16e6, 1e6))
    high = model.transfer(model.settle(BLOCKS, BAND, 7, FREF), np.arange(2e6, 25e6, 1e6))
    assert loopgain.bandwidth(high.freqs, high.h) > 1.5 * loopgain.bandwidth(low.freqs, low.h)


def test_blocks_swapped_between_cycles(lock):
    loop = lock.loop.copy()
    hot = first_loop(temp=125.0, freq=0.99 * BLOCKS.freq)
    loop.blocks = blend(BLOCKS, hot, 0.5)
    outs, _ = run(loop, 400, lock.controls, start=lock.time)
    assert loop.vctrl > lock.loop.vctrl + 0.01
    assert np.allclose(np.diff([time for out in outs[-50:] for time in out.div_edges]), PERIOD, rtol=1e-7)


def test_frequency_scale():
    loop = Loop(BLOCKS, band=BAND, vctrl=0.3)
    plain = loop.frequency()
    loop.frequency_scale = 1.003
    assert loop.frequency() == pytest.approx(1.003 * plain, rel=1e-12)
    loop.frequency_override = 4.2e9
    assert loop.frequency() == 4.2e9


def test_lock_starts_with_div_leading():
    offset = model.static_phase_offset(BLOCKS, TRIM, FREF)
    loop = Loop(BLOCKS, band=BAND, trim=TRIM, vctrl=model.lock_voltage(BLOCKS, BAND, FREF))
    loop.set_divider_phase(offset / PERIOD)
    outs, _ = run(loop, 20)
    errors = [out.phase_error for out in outs]
    assert errors[0] == pytest.approx(offset, abs=1e-16)
    assert max(errors) - min(errors) < 0.05e-12


def test_transfer_between_and_below_samples(lock):
    measured = model.transfer(lock, model.tone_frequencies(FREF, 0.5e6, 60e6, 30))
    assert measured.freqs.size >= 25
    assert measured(measured.freqs[7]) == pytest.approx(measured.h[7], rel=1e-12)
    middle = measured(np.sqrt(measured.freqs[10] * measured.freqs[11]))
    assert min(abs(measured.h[10]), abs(measured.h[11])) <= abs(middle) <= max(abs(measured.h[10]), abs(measured.h[11]))
    assert abs(1 - measured(10e3)) < 1e-3
    assert abs(1 - measured(measured.freqs[0] / 2)) == pytest.approx(abs(1 - measured.h[0]) / 4, rel=1e-9)
    with pytest.raises(ModelError):
        model.transfer(lock, [1e6, 1.01e6])


# Model bench pieces that run without ngspice

def test_model_step_from_a_calibration():
    from pudix.bench.model import Calibration, model_step

    voltage = model.lock_voltage(BLOCKS, BAND, FREF)
    offset = model.static_phase_offset(BLOCKS, TRIM, FREF)
    calibration = Calibration(BLOCKS, BAND, TRIM, voltage, voltage, offset, FREF)
    errors = model_step(calibration, 100e-12, 60)
    assert errors.shape == (60,)
    assert errors[0] == pytest.approx(offset + 100e-12, abs=0.5e-12)
    assert abs(errors[-1] - offset) < 20e-12


def test_cold_start_that_fails_raises(monkeypatch, tmp_path):
    from pudix import cosim, spice
    from pudix.bench import model as bench

    failed = SimpleNamespace(band=15, trim=0, cal_fail=True, timeout=False, lock_time_s=None, status=0x0004)
    monkeypatch.setattr(cosim, "cold_start", lambda *args, **kwargs: failed)
    corner = spice.Corner("tt", "tt", 0.7, 25.0, 1.0, 1.0, tmp_path, tmp_path / "header", tmp_path / "netlist")
    with pytest.raises(spice.SimulationError, match="did not lock"):
        bench.cold_start(corner, BLOCKS, FREF)


def test_bench_keeps_the_references_that_ran(monkeypatch, tmp_path):
    from pudix import spice
    from pudix.bench import model as bench

    def fake_start(corner, blocks, fref_hz):
        if fref_hz == 262.5e6:
            raise spice.SimulationError("cold start at 262.5 MHz did not lock")
        voltage = model.lock_voltage(BLOCKS, BAND, fref_hz)
        return SimpleNamespace(band=BAND, trim=TRIM, lock_voltage=voltage, vc1=voltage, lock_asserted_s=2.5e-6,
                               settled_s=2.2e-6, lock_time_s=2.5e-6)

    # Bands that reach each reference in the hand-written table
    monkeypatch.setattr(bench, "REFERENCES_HZ", (262.5e6, 4.0e9 / 16))
    monkeypatch.setattr(bench, "cold_start", fake_start)
    monkeypatch.setattr(bench, "measure_blocks", lambda corner: BLOCKS)
    environment = {f"SIGNOFF_{name}": value for name, value in
                   dict(CORNER="tt", PROCESS="tt", VDD="0.7", TEMP="25", RSCALE="1", CSCALE="1", DIR=str(tmp_path),
                        HEADER="header.spice", NETLIST="cells.spice").items()}
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    with pytest.raises(spice.SimulationError, match="262.5 MHz"):
        bench.main()
    table = (tmp_path / "results.md").read_text()
    assert "| 250 | 2 | 4 |" in table and "did not lock" in table


# Frequency shift and band room

LINEAR = first_loop(freq=np.outer(4.65e9 / 1.042 ** np.arange(16), 1 + 0.24 * (np.linspace(0.1, 0.6, 11) - 0.35)))
LINEAR_F = 4.65e9 / 1.042 ** BAND


def test_frequency_shift_adds_to_the_ring():
    loop = Loop(BLOCKS, band=BAND, vctrl=0.3)
    plain = loop.frequency()
    loop.frequency_shift = -20e6
    assert loop.frequency() == pytest.approx(plain - 20e6, rel=1e-12)


def test_frequency_shift_moves_the_lock_voltage(lock):
    # A ring pushed up by 20 MHz settles lower by 20 MHz over its gain
    loop = lock.loop.copy()
    gain = loop.ring(BAND, loop.vctrl)[1]
    loop.frequency_shift = 20e6
    run(loop, 600, lock.controls, start=lock.time)
    assert loop.vctrl - lock.loop.vctrl == pytest.approx(-20e6 / gain, rel=0.02)


@pytest.mark.parametrize("vctrl, nearer", [(0.30, 0.15), (0.40, 0.55)])
def test_band_room_takes_the_nearer_end(vctrl, nearer):
    target = LINEAR_F * (1 + 0.24 * (vctrl - 0.35))
    room = model.band_room(LINEAR, BAND, target / 16, 0.15, 0.55)
    assert room.percent == pytest.approx(0.24 * abs(vctrl - nearer) * LINEAR_F / target * 100, rel=1e-6)
    assert (room.low_hz, room.high_hz) == pytest.approx((LINEAR_F * 0.952, LINEAR_F * 1.048), rel=1e-9)


def test_band_room_with_a_shift_and_outside_the_reach():
    target = LINEAR_F * (1 + 0.24 * (0.30 - 0.35))
    plain = model.band_room(LINEAR, BAND, target / 16, 0.15, 0.55).percent
    assert model.band_room(LINEAR, BAND, target / 16, 0.15, 0.55, shift_hz=20e6).percent == \
        pytest.approx(plain - 20e6 / target * 100, rel=1e-6)
    assert model.band_room(LINEAR, BAND, target / 16, 0.15, 0.55, shift_hz=-20e6).percent == \
        pytest.approx(plain + 20e6 / target * 100, rel=1e-6)
    below = model.band_room(LINEAR, BAND, LINEAR_F * 0.9 / 16, 0.15, 0.55).percent
    assert below == pytest.approx(-(0.952 - 0.9) / 0.9 * 100, rel=1e-6)


@pytest.mark.parametrize("arguments", [
    dict(band=16), dict(band=True), dict(band=2.0), dict(fref_hz=math.nan), dict(fref_hz=-250e6),
    dict(fref_hz="250 MHz"), dict(low=0.55, high=0.15), dict(high=0.8), dict(shift_hz=None),
])
def test_band_room_garbled_raises(arguments):
    values = dict(band=BAND, fref_hz=250e6, low=0.15, high=0.55, shift_hz=0.0) | arguments
    with pytest.raises(ModelError):
        model.band_room(LINEAR, **values)
