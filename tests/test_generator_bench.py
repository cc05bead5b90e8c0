import numpy as np
import pytest

from pudix.bench import generator as bench
from pudix.measure import MeasurementError
from pudix.spice import SimulationError

TIME = np.arange(0, bench.STOP + 1e-12, 10e-12)
TAU = 2e-9


def settling(start, tau, step=0.1):
    return 0.35 + np.where(TIME < start, step, step * np.exp(-np.clip(TIME - start, 0, None) / tau))


def run_table(first_tau=TAU, second_tau=TAU, ripple=0.0, supply=(-100e-6, -300e-6)):
    """Outputs that settle exponentially after pon and after the toggle, and a supply current in each half."""
    wave = np.where(TIME <= bench.TOGGLE, settling(bench.PON_RISE, first_tau), settling(bench.TOGGLE, second_tau, -0.1))
    wave = wave + ripple * np.sin(2 * np.pi * 4.2e9 * TIME)
    table = {f"v({name})": wave.copy() for name in bench.OUTPUTS}
    table["v(vc1)"] = wave.copy()
    table["i(vbias)"] = np.where(TIME <= bench.TOGGLE, supply[0], supply[1])
    return table


def test_settling_of_an_exponential():
    waves = {"vref": settling(bench.PON_RISE, TAU)}
    found = bench.settle_time(TIME, waves, bench.PON_RISE, bench.TOGGLE - bench.WINDOW, bench.TOGGLE)
    assert found == pytest.approx(TAU * np.log(0.1 / bench.SETTLE_BAND), abs=20e-12)


@pytest.mark.parametrize("taus", [(1e-9, 4e-9), (4e-9, 1e-9)])
def test_settling_is_the_slowest_output(taus):
    waves = {"iref": settling(bench.PON_RISE, taus[0]), "vref": settling(bench.PON_RISE, taus[1])}
    found = bench.settle_time(TIME, waves, bench.PON_RISE, bench.TOGGLE - bench.WINDOW, bench.TOGGLE)
    assert found == pytest.approx(4e-9 * np.log(0.1 / bench.SETTLE_BAND), abs=20e-12)


def test_ringing_has_not_settled():
    ring = 0.35 + 2e-3 * np.sin(2 * np.pi * 5e9 * TIME)
    with pytest.raises(MeasurementError, match="not settled"):
        bench.settle_time(TIME, {"vref": ring}, bench.PON_RISE, bench.TOGGLE - bench.WINDOW, bench.TOGGLE)


def test_late_settling_fails():
    slow = settling(bench.PON_RISE, 40e-9)
    with pytest.raises(MeasurementError, match="not settled"):
        bench.settle_time(TIME, {"vref": slow}, bench.PON_RISE, bench.TOGGLE - bench.WINDOW, bench.TOGGLE)


def test_run_gives_both_windows_and_their_power():
    run = bench.RUNS[0]
    cases = bench.evaluate_run(TIME, run_table(ripple=5e-6), run, 0.7)
    assert list(cases) == ["high", "fall"]
    for figures in cases.values():
        assert figures["settle_ns"] == pytest.approx(1e9 * TAU * np.log(0.1 / bench.SETTLE_BAND), abs=0.05)
        assert figures["vref_pp_uv"] == pytest.approx(10.0, rel=0.01)
    assert cases["high"]["power_uw"] == pytest.approx(70.0)
    assert cases["fall"]["power_uw"] == pytest.approx(210.0)


@pytest.mark.parametrize("taus, slow", [((1e-9, 3e-9), "fall"), ((3e-9, 1e-9), "high")])
def test_run_keeps_each_window_apart(taus, slow):
    cases = bench.evaluate_run(TIME, run_table(*taus), bench.RUNS[0], 0.7)
    fast = ({"high", "fall"} - {slow}).pop()
    assert cases[slow]["settle_ns"] == pytest.approx(3 * np.log(0.1 / bench.SETTLE_BAND), abs=0.05)
    assert cases[fast]["settle_ns"] == pytest.approx(1 * np.log(0.1 / bench.SETTLE_BAND), abs=0.05)


def test_run_with_a_missing_column_fails():
    table = run_table()
    del table["v(vc1)"]
    with pytest.raises(KeyError):
        bench.evaluate_run(TIME, table, bench.RUNS[1], 0.7)


def one_pole_two_pole(p1=100e3, p2=300e6, dc=1e3, sign=1.0):
    frequency = np.logspace(3, 11, 321)
    s = 2j * np.pi * frequency
    gain = sign * dc / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)) * (1 + s / (2 * np.pi * 20e9)) ** 2)
    return frequency, gain


def test_margin_of_a_known_loop():
    frequency, gain = one_pole_two_pole()
    found = bench.margins(frequency, gain)

    # Unity gain and phase of the same poles on a dense grid
    dense = np.logspace(7, 9, 20001)
    s = 2j * np.pi * dense
    exact = 1e3 / ((1 + s / (2 * np.pi * 100e3)) * (1 + s / (2 * np.pi * 300e6)) * (1 + s / (2 * np.pi * 20e9)) ** 2)
    index = np.argmin(np.abs(np.abs(exact) - 1))
    assert found["crossover_mhz"] == pytest.approx(dense[index] / 1e6, rel=0.01)
    assert found["margin_deg"] == pytest.approx(180 + np.degrees(np.angle(exact[index])), abs=0.3)
    assert 70 < found["margin_deg"] < 75
    assert found["gain_margin_db"] > 20
    assert found["least_phase_deg"] == pytest.approx(found["margin_deg"], abs=1.0)


@pytest.mark.parametrize("p2, order", [(100e6, "lower"), (1e9, "higher")])
def test_margin_follows_the_second_pole(p2, order):
    low = bench.margins(*one_pole_two_pole(p2=100e6))["margin_deg"]
    high = bench.margins(*one_pole_two_pole(p2=1e9))["margin_deg"]
    found = bench.margins(*one_pole_two_pole(p2=p2))["margin_deg"]
    assert low < high
    assert found == (low if order == "lower" else high)


def test_positive_feedback_fails():
    with pytest.raises(MeasurementError, match="not negative"):
        bench.margins(*one_pole_two_pole(sign=-1.0))


def test_loop_gain_that_never_crosses_fails():
    frequency = np.logspace(3, 6, 50)
    with pytest.raises(MeasurementError):
        bench.margins(frequency, np.full(50, 100.0 + 0j))


@pytest.mark.parametrize("garble", ["nan", "short", "order"])
def test_garbled_loop_gain_fails(garble):
    frequency, gain = one_pole_two_pole()
    if garble == "nan":
        gain[40] = np.nan
    elif garble == "short":
        frequency = frequency[:-1]
    else:
        frequency = frequency[::-1]
    with pytest.raises(MeasurementError):
        bench.margins(frequency, gain)


def test_loop_gain_whose_phase_jumps_fails():
    # One point flipped in sign, far above the crossover and the -180 degree point, where no margin sees it
    frequency, gain = one_pole_two_pole()
    gain[300] = -gain[300]
    with pytest.raises(MeasurementError, match="phase jumps"):
        bench.margins(frequency, gain)


NETLIST = """* cells
.subckt other a b
R1 a b 1k
.ends other
.subckt bias pon force vsel0 vsel1 iref iamp ioff vref vdd vss
Nf_b fa fb fs vdd pmos_slvt l=40n nfin=4
Nf_a fm vin fs vdd pmos_slvt l=40n nfin=4
Rf1 vref fb 40k
Niref iref pg vdd vdd pmos_lvt l=40n nfin=4
Niamp iamp pg vdd vdd pmos_lvt l=40n nfin=4
No_out ioff g vss vss nmos_rvt l=100n nfin=18
Nx vin force pon vss nmos_lvt l=20n nfin=1
Ny vin vsel0 vsel1 vss nmos_lvt l=20n nfin=1
Cw_fa fa vss 0.15f
.ends bias
"""


def test_nodes_are_the_nets_that_the_bench_does_not_drive():
    text = bench.subcircuit(NETLIST)
    found = bench.nodes(text)
    assert list(found) == ["fa", "fb", "fs", "fm", "vin", "vref", "iref", "pg", "iamp", "ioff", "g"]
    assert found["fa"] == "v(xbias.fa)"
    assert found["vref"] == "v(vref)"


def test_a_subcircuit_that_is_missing_or_misread_fails():
    with pytest.raises(SimulationError):
        bench.subcircuit(NETLIST.replace("bias", "bias_old"))
    with pytest.raises(SimulationError, match="device"):
        bench.nodes(bench.subcircuit(NETLIST.replace("Cw_fa", "Qw_fa")))
    with pytest.raises(SimulationError, match="unconnected"):
        bench.nodes(bench.subcircuit(NETLIST.replace("No_out ioff", "No_out iother")))


def test_loop_copy_brings_out_the_feedback_gate():
    text = bench.opened(bench.subcircuit(NETLIST))
    assert text.split("\n")[0].split()[1] == "bias_loop"
    assert text.split("\n")[0].split()[-1] == "fbgate"
    assert "Nf_b fa fbgate fs vdd" in text
    assert text.rstrip().endswith(".ends bias_loop")
    with pytest.raises(SimulationError):
        bench.opened(bench.subcircuit(NETLIST.replace("Nf_b fa fb", "Nf_b fa fx")))


def test_inner_swing_picks_the_largest_net_and_needs_every_one():
    log = "pp_high_high_fa = 2e-06\npp_high_high_fm = 5e-05\npp_high_fall_fa = 3e-05\npp_high_fall_fm = 1e-06\n"
    found = bench.inner_swing(log, "high", ["high", "fall"], ["fa", "fm"])
    assert found == {"high": ("fm", 5e-05), "fall": ("fa", 3e-05)}
    with pytest.raises(SimulationError):
        bench.inner_swing(log.replace("pp_high_fall_fm = 1e-06\n", ""), "high", ["high", "fall"], ["fa", "fm"])
