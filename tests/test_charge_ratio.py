"""Tests of the filter charge per cycle against Icp times the phase error."""

import numpy as np
import pytest

from pudix.measure import MeasurementError, charge_ratios, filter_charges, worst_ratio_pct

PS = 1e-12
NS = 1e-9
PERIOD = 4 * NS
C1, C2 = 14.8e-12, 0.49e-12
ICP = 46e-6


def filter_run(errors, gain=None, step=5 * PS):
    """vc1 and vctrl of an ideal pump into R1, C1 and C2, one pulse of Icp a cycle.

    An UP pulse starts at its REF edge, a DN pulse at its DIV edge before REF. gain scales each
    cycle's current.
    """
    gain = np.ones(len(errors)) if gain is None else np.asarray(gain)
    refs = PERIOD * (1 + np.arange(len(errors)))
    samples = np.arange(int(round((refs[-1] + PERIOD) / step)))
    time = samples * step
    current = np.zeros_like(time)
    for ref, error, scale in zip(refs, errors, gain):
        start = int(round((ref + min(error, 0)) / step))
        inside = (samples >= start) & (samples < start + int(round(abs(error) / step)))
        current[inside] = np.sign(error) * ICP * scale
    r1 = 8.3e3
    vc1, vctrl = np.zeros_like(time), np.zeros_like(time)
    for index in range(1, time.size):
        flow = (vctrl[index - 1] - vc1[index - 1]) / r1
        vc1[index] = vc1[index - 1] + flow * step / C1
        vctrl[index] = vctrl[index - 1] + (current[index - 1] - flow) * step / C2
    return time, vc1 + 0.35, vctrl + 0.35, refs


def test_charges_of_an_ideal_pump_are_icp_times_the_error():
    errors = np.array([100, -40, 20, 60]) * PS
    time, vc1, vctrl, refs = filter_run(errors)
    edges, charges = filter_charges(time, vc1, vctrl, refs, C1, C2)
    assert np.allclose(edges, refs)
    assert np.allclose(charges, ICP * errors, rtol=0.01)
    _, ratios = charge_ratios(charges, errors, ICP)
    assert np.allclose(ratios, 1, atol=0.01)
    assert worst_ratio_pct(ratios) < 1


def test_a_dn_pulse_before_its_ref_edge_stays_in_its_cycle():
    errors = np.array([60, -80, 60]) * PS
    time, vc1, vctrl, refs = filter_run(errors)
    _, charges = filter_charges(time, vc1, vctrl, refs, C1, C2)
    assert charges[1] == pytest.approx(-ICP * 80 * PS, rel=0.01)


def test_a_pump_at_half_its_current_is_caught_in_either_order():
    errors = np.array([100, 50, -30]) * PS
    for gain in ([1, 0.5, 1], [0.5, 1, 1]):
        time, vc1, vctrl, refs = filter_run(errors, gain)
        _, charges = filter_charges(time, vc1, vctrl, refs, C1, C2)
        _, ratios = charge_ratios(charges, errors, ICP)
        assert np.allclose(ratios, gain, atol=0.01)
        assert worst_ratio_pct(ratios) == pytest.approx(50, abs=1)


def test_double_current_is_caught():
    errors = np.array([100, 30]) * PS
    time, vc1, vctrl, refs = filter_run(errors, [1, 2])
    _, charges = filter_charges(time, vc1, vctrl, refs, C1, C2)
    _, ratios = charge_ratios(charges, errors, ICP)
    assert worst_ratio_pct(ratios) == pytest.approx(100, abs=2)


def test_a_pump_of_the_wrong_sign_gives_negative_ratios():
    errors = np.array([100, -50]) * PS
    time, vc1, vctrl, refs = filter_run(errors)
    _, charges = filter_charges(time, vc1, vctrl, refs, C1, C2)
    _, ratios = charge_ratios(-charges, errors, ICP)
    assert np.allclose(ratios, -1, atol=0.01)
    assert worst_ratio_pct(ratios) == pytest.approx(200, abs=2)


def test_small_errors_are_left_out_and_the_offset_is_taken_off():
    charges = ICP * np.array([100, 3, -20]) * PS
    errors = np.array([108, 11, -12]) * PS
    counted, ratios = charge_ratios(charges, errors, ICP, offset=8 * PS, least=5 * PS)
    assert list(counted) == [0, 2]
    assert np.allclose(ratios, 1)


def test_cycles_outside_the_data_are_left_out():
    errors = np.array([100, 50, 20]) * PS
    time, vc1, vctrl, refs = filter_run(errors)
    edges, charges = filter_charges(time, vc1, vctrl, np.concatenate([[refs[0] - 2 * PERIOD], refs]), C1, C2)
    assert np.allclose(edges, refs)
    assert charges.size == 3


T = np.arange(10) * NS
V = np.full(10, 0.35)
REFS = np.array([2, 4, 6]) * NS

GARBLED = {
    "no cycle inside": lambda: filter_charges(T, V, V, np.array([0.5, 20, 40]) * NS, C1, C2),
    "one edge": lambda: filter_charges(T, V, V, [4 * NS], C1, C2),
    "unequal vc1": lambda: filter_charges(T, V[:9], V, REFS, C1, C2),
    "unequal vctrl": lambda: filter_charges(T, V, V[:9], REFS, C1, C2),
    "nan": lambda: filter_charges(T, np.where(np.arange(10) == 3, np.nan, V), V, REFS, C1, C2),
    "backwards": lambda: filter_charges(T[::-1], V, V, REFS, C1, C2),
    "text": lambda: filter_charges(T, ["a"] * 10, V, REFS, C1, C2),
    "no c1": lambda: filter_charges(T, V, V, REFS, 0, C2),
    "empty": lambda: filter_charges([], [], [], REFS, C1, C2),
    "ratios unequal": lambda: charge_ratios([1e-15, 2e-15], [10 * PS], ICP),
    "ratios no icp": lambda: charge_ratios([1e-15], [10 * PS], 0),
    "ratios all small": lambda: charge_ratios([1e-16, 1e-16], [2 * PS, -3 * PS], ICP),
    "ratios nan": lambda: charge_ratios([np.nan], [10 * PS], ICP),
    "ratios empty": lambda: worst_ratio_pct([]),
}


@pytest.mark.parametrize("call", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_input_fails(call):
    with pytest.raises(MeasurementError):
        call()


def test_step_bench_reads_the_ratios_from_its_table():
    from types import SimpleNamespace

    from pudix.bench import step

    errors = np.array([100, 60, 30, -20, 2]) * PS
    time, vc1, vctrl, refs = filter_run(errors, [1, 1.2, 1, 1, 1])
    table = {"time": time, "v(xdut.vc1)": vc1, "v(xdut.vctrl)": vctrl}
    blocks = SimpleNamespace(c1=C1, c2=C2, icp=np.array([ICP / 2, ICP]))
    calibration = SimpleNamespace(blocks=blocks, trim=1, phase_offset_s=0.0)
    figures = step.charge_figures(table, refs, errors, calibration)
    assert figures["charge_ratio_worst_pct"] == pytest.approx(20, abs=1)
    assert figures["charge_ratio_min"] == pytest.approx(1, abs=0.01)
    assert figures["charge_ratio_max"] == pytest.approx(1.2, abs=0.01)
