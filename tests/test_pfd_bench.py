import re
from pathlib import Path

import numpy as np
import pytest

from pudix import measure, spice
from pudix.bench import mismatch, pfd
from pudix.measure import MeasurementError

CORNER = spice.Corner("ss", "ss", 0.665, 125, 1.2, 1.2, None, Path("header.spice"), Path("cells.spice"))
STOP = pfd.FIRST_EDGE + (pfd.CYCLES + 0.375) / pfd.REFERENCE_HZ


def parameters(text):
    found = {}
    for line in text.split("\n"):
        if line.lower().startswith(".param"):
            found.update(re.findall(r"(\w+)=(\S+)", line))
    return found


def source(text, name):
    lines = [line for line in text.split("\n") if line.split()[:1] == [name]]
    assert len(lines) == 1, name
    return lines[0]


# Decks

@pytest.mark.parametrize("name", ["pfd", "pfd_hold"])
def test_decks_run_to_the_marker_with_one_option_line_and_control_block(name):
    text = spice.template(name)
    assert text.startswith("* PUDIX")
    assert spice.DONE in text.split(".control")[1]
    assert len(re.findall(r"^\.options?\s", text, re.MULTILINE)) == 1
    assert len(re.findall(r"^\.control\s*$", text, re.MULTILINE)) == 1


def test_deck_defaults_are_the_bench_values():
    values = parameters(spice.template("pfd"))
    assert values == {"vctrl_level": "0.35", "trim": str(pfd.TRIM), "ref_period": "4n", "ref_first": "1.5n",
                      "release": "0.5n", "edge": "20p"}
    assert pfd.REFERENCE_HZ == 250e6 and pfd.FIRST_EDGE == 1.5e-9 and pfd.PON_RISE == 0.5e-9 and pfd.EDGE == 20e-12
    assert parameters(spice.template("pfd_hold")) == {"vctrl_level": "0.35", "trim": str(pfd.TRIM),
                                                      "hold_start": "0.2n", "edge": "20p"}
    assert pfd.HOLD_START == 0.2e-9


def pwl_points(line):
    words = line.split("PWL(")[1].split(")")[0].split()
    scale = {"p": 1e-12, "n": 1e-9}
    number = lambda word: float(word[:-1]) * scale[word[-1]] if word[-1] in scale else float(word)
    return [(number(time), float(value)) for time, value in zip(words[::2], words[1::2])]


def test_deck_grid_defaults_are_the_bench_windows():
    text = spice.template("pfd").replace("{ref_period}", "4n")
    generated = pfd.fine_grid()
    for name, delay in [("Vgrid", "td={ref_first} r=0"), ("Vstart", "td={release}")]:
        default = source(text, name)
        assert default.endswith(delay)
        ours, theirs = np.array(pwl_points(default)), np.array(pwl_points(generated[name]))
        assert ours.shape == theirs.shape and ours.shape[0] > 30
        np.testing.assert_allclose(ours, theirs, rtol=1e-9, atol=1e-18)


def test_transient_deck_takes_every_value():
    text = pfd.transient_body(CORNER, STOP, solver=pfd.STARTS[1])
    assert parameters(text) == {"vctrl_level": "0.1500", "trim": "4", "ref_period": "4.000000e-09",
                                "ref_first": "1.500000e-09", "release": "5.000000e-10", "edge": "2.000000e-11"}
    assert "PULSE" not in text
    clock = spice.pwl(pfd.clock_points(0.665, pfd.FIRST_EDGE, pfd.CYCLES))
    assert source(text, "Vref") == f"Vref ref_source 0 PWL({clock})"
    assert source(text, "Vdiv") == f"Vdiv div_source 0 PWL({clock})"
    assert source(text, "Vgrid").endswith("td=1.500000e-09 r=0") and "3.000000e-12 1" in source(text, "Vgrid")
    assert source(text, "Vstart").endswith("td=5.000000e-10")
    assert pfd.STARTS[1] in text and pfd.SOLVER not in text
    assert text.count("tran 5.000e-13 1.100000e-08 0 4.000e-11") == 3
    assert "alter vctrl_dn dc=0.3325" in text and "alter vctrl_up dc=0.5150" in text
    for name in ["low", "mid", "high"]:
        assert f"wrdata pfd_{name}.txt i(vctrl_up) i(vctrl_dn) i(vdet)" in text
    assert text.count(".control") == 1 and text.rstrip().endswith(".endc")


def test_one_level_deck_for_the_mismatch_bench():
    text = pfd.transient_body(CORNER, STOP, levels=[("mid", 0.3325)])
    assert parameters(text)["vctrl_level"] == "0.3325"
    assert "alter" not in text and "wrdata pfd_mid.txt" in text


def test_mismatch_split_finds_every_instance():
    kept, instances = mismatch.split(pfd.transient_body(CORNER, STOP))
    assert [line.split()[0].lower() for line in instances] == list(mismatch.MISMATCHED)
    assert any(line.startswith("Xbias") for line in kept)
    assert any(line.startswith(".param") for line in kept)


def test_held_deck_takes_every_value_and_each_code():
    text = pfd.static_body(CORNER, codes=pfd.CODES)
    assert parameters(text) == {"vctrl_level": "0.1500", "trim": "4", "hold_start": "2.0000e-10",
                                "edge": "2.000000e-11"}
    assert pfd.SOLVER in text
    assert text.count("tran 5.000e-12 1.2000e-09 0 5.000e-12") == 10
    for name in ["low", "mid", "high"] + [f"code{code}" for code in pfd.CODES if code != pfd.TRIM]:
        assert text.count(f"meas tran icp_{name} find i(vctrl_dn) at=1.2000e-09") == 1
    assert "icp_code4" not in text

    # Every other code from the reset deck at mid-rail, code 5 after code 3
    assert text.count("reset\nalter vctrl_dn dc=0.3325\nalter vt0 dc=") == 7
    code5 = text.split("meas tran icp_code3")[1].split("meas tran icp_code5")[0]
    assert "reset\nalter vctrl_dn dc=0.3325\nalter vt0 dc=0.665\nalter vt1 dc=0\nalter vt2 dc=0.665\ntran" in code5
    after_levels = text.split("meas tran icp_high find i(vctrl_dn) at=1.2000e-09\n")[1]
    assert after_levels.startswith("reset\nalter vctrl_dn dc=0.3325\nalter vt0 dc=0\nalter vt1 dc=0\nalter vt2 dc=0\n")


def test_held_deck_without_codes_runs_the_levels_alone():
    text = pfd.static_body(CORNER)
    assert text.count("tran 5.000e-12") == 3 and "alter vt" not in text and "reset" not in text


def test_trim_bits():
    assert pfd.trim_bits(4) == [0, 0, 1]
    assert pfd.trim_bits(3) == [1, 1, 0]


@pytest.mark.parametrize("name", ["Vgrid", "Vref", "Vdiv", "Vstart"])
def test_deck_without_a_named_source_fails(monkeypatch, name):
    text = spice.template("pfd")
    cut = "\n".join(line for line in text.split("\n") if line.split()[:1] != [name])
    monkeypatch.setattr(spice, "template", lambda deck: cut)
    with pytest.raises(spice.SimulationError, match=name):
        pfd.transient_body(CORNER, STOP)


@pytest.mark.parametrize("deck, name", [("pfd", "release"), ("pfd_hold", "hold_start"), ("pfd_hold", "vctrl_level")])
def test_deck_without_a_parameter_fails(monkeypatch, deck, name):
    text = re.sub(rf"\s{name}=\S+", "", spice.template(deck))
    monkeypatch.setattr(spice, "template", lambda requested: text)
    with pytest.raises(spice.SimulationError, match=name):
        pfd.transient_body(CORNER, STOP) if deck == "pfd" else pfd.static_body(CORNER)


def test_deck_with_two_control_blocks_fails(monkeypatch):
    text = spice.template("pfd_hold") + ".control\nop\n.endc\n"
    monkeypatch.setattr(spice, "template", lambda deck: text)
    with pytest.raises(spice.SimulationError, match="control"):
        pfd.static_body(CORNER)


# Held currents

LEVELS = pfd.control_levels(0.7)


def held_log(codes):
    lines = ["icp_low = -5.0e-05", "icp_mid = -5.6e-05", "icp_high = -5.7e-05"]
    lines += [f"icp_code{code} = {-(20 + code) * 1e-6:.6e}" for code in codes if code != pfd.TRIM]
    return "\n".join(lines) + "\n"


def test_held_currents_by_level_and_code():
    icp, codes = pfd.held_currents(held_log(pfd.CODES), LEVELS, pfd.CODES)
    assert icp == pytest.approx([50e-6, 56e-6, 57e-6])
    expected = [(20 + code) * 1e-6 for code in pfd.CODES]
    expected[pfd.TRIM] = 56e-6
    assert codes == pytest.approx(expected)


def test_held_currents_with_a_missing_code_fail():
    with pytest.raises(spice.SimulationError, match="icp_code6"):
        pfd.held_currents(held_log([code for code in pfd.CODES if code != 6]), LEVELS, pfd.CODES)


def test_held_current_of_the_wrong_sign_fails():
    log = held_log(pfd.CODES).replace("icp_code2 = -", "icp_code2 = ")
    with pytest.raises(MeasurementError):
        pfd.held_currents(log, LEVELS, pfd.CODES)


# Rising and falling offsets

PS = 1e-12


def test_edge_offsets_of_a_known_pulse_train():
    up_rise, up_fall = np.array([10, 110, 210]) * PS, np.array([60, 160, 260]) * PS
    dn_rise = np.array([8, 108.5, 208]) * PS
    dn_fall = np.array([63, 163, 262.5]) * PS
    rise, fall = pfd.edge_offsets(up_rise, up_fall, dn_rise, dn_fall)
    assert rise == pytest.approx(2 * PS)
    assert fall == pytest.approx(-3 * PS)
    assert max(abs(rise), abs(fall)) == pytest.approx(measure.pulse_skew(up_rise, up_fall, dn_rise, dn_fall))


@pytest.mark.parametrize("values, worst", [([1.0, -3.0, 2.0], -3.0), ([-3.0, 1.0, 2.0], -3.0),
                                           ([-1.0, 3.0, -2.0], 3.0), ([-2.0, -1.0, 3.0], 3.0)])
def test_worst_signed_keeps_the_sign_in_either_order(values, worst):
    assert pfd.worst_signed(values) == worst


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], [[1.0, 2.0]], "abc"])
def test_worst_signed_rejects_bad_input(values):
    with pytest.raises(MeasurementError):
        pfd.worst_signed(values)


@pytest.mark.parametrize("order", [["low", "mid", "high"], ["high", "mid", "low"]])
def test_edge_figures_by_level_and_worst(order):
    offsets = {"low": (-3.5 * PS, 0.2 * PS), "mid": (0.4 * PS, -1.9 * PS), "high": (1.1 * PS, -2.4 * PS)}
    figures = pfd.edge_figures({name: offsets[name] for name in order})
    assert figures["rise_low_ps"] == pytest.approx(-3.5) and figures["fall_low_ps"] == pytest.approx(0.2)
    assert figures["rise_mid_ps"] == pytest.approx(0.4) and figures["fall_mid_ps"] == pytest.approx(-1.9)
    assert figures["rise_high_ps"] == pytest.approx(1.1) and figures["fall_high_ps"] == pytest.approx(-2.4)
    assert figures["rise_skew_ps"] == pytest.approx(3.5)
    assert figures["fall_skew_ps"] == pytest.approx(2.4)
    assert len(figures) == 8


def test_edge_figures_without_levels_fail():
    with pytest.raises(MeasurementError):
        pfd.edge_figures({})


def test_edge_offsets_of_unpaired_pulses_fail():
    with pytest.raises(MeasurementError):
        pfd.edge_offsets(np.array([10, 110]) * PS, np.array([60, 160]) * PS, np.array([8]) * PS, np.array([63]) * PS)


# REF's edge from the environment

@pytest.mark.parametrize("environ, edge", [({}, pfd.EDGE), ({"PUDIX_REF_EDGE": "200e-12"}, 200e-12),
                                           ({"PUDIX_REF_EDGE": " 4e-10 "}, 400e-12)])
def test_reference_edge_from_the_environment(environ, edge):
    assert pfd.reference_edge(environ) == pytest.approx(edge, rel=1e-12)


@pytest.mark.parametrize("text", ["", "200ps", "abc", "0", "-2e-10", "nan", "inf", "1e-9"])
def test_garbled_or_non_positive_reference_edge_fails(text):
    with pytest.raises(MeasurementError, match="PUDIX_REF_EDGE"):
        pfd.reference_edge({"PUDIX_REF_EDGE": text})


# Slow REF inputs

def pwl_of(sources, name):
    return np.array(pwl_points(sources[name].split("\n")[0])).reshape(-1, 2)


def test_reference_clock_crosses_with_div():
    vdd = 0.7
    sources = pfd.reference_sources(vdd, 0.4, 100e-12)
    reference, divider = pwl_of(sources, "Vref"), pwl_of(sources, "Vdiv")
    ref_rise = np.interp(vdd / 2, reference[1:3, 1], reference[1:3, 0])
    div_rise = np.interp(vdd / 2, divider[1:3, 1], divider[1:3, 0])
    assert ref_rise == pytest.approx(div_rise, abs=1e-15)
    assert ref_rise == pytest.approx(pfd.FIRST_EDGE + 50e-12, abs=1e-15)
    ref_fall = np.interp(vdd / 2, reference[3:5, 1][::-1], reference[3:5, 0][::-1])
    assert (ref_fall - ref_rise) * pfd.REFERENCE_HZ == pytest.approx(0.4)
    assert reference[2, 0] - reference[1, 0] == pytest.approx(100e-12)
    assert divider[2, 0] - divider[1, 0] == pytest.approx(pfd.EDGE)


def test_slow_ramps_get_later_and_longer_windows_on_both_edges():
    sources = pfd.reference_sources(0.7, 0.6, 420e-12)
    rising = source(sources["Vgrid"], "Vgrid")
    falling = source(sources["Vref"], "Vfall")
    assert rising.endswith(f"td={pfd.FIRST_EDGE + 100e-12:.6e} r=0")
    assert falling.endswith(f"td={pfd.FIRST_EDGE + 0.6 / pfd.REFERENCE_HZ + 100e-12:.6e} r=0")
    for line in (rising, falling):
        points = np.array(pwl_points(line))
        assert points[-2, 0] == pytest.approx(pfd.FINE_AFTER + 100e-12, abs=pfd.FINE_STEP)
        assert points[-1, 0] == pytest.approx(1 / pfd.REFERENCE_HZ)
    assert "Rfall fall 0 1k" in sources["Vref"]


def test_reference_sources_at_the_bench_edge_keep_the_bench_windows():
    sources = pfd.reference_sources(0.7, 0.5, pfd.EDGE)
    assert sources["Vgrid"] == pfd.fine_grid()["Vgrid"] and sources["Vstart"] == pfd.fine_grid()["Vstart"]
    assert pwl_of(sources, "Vref").tolist() == pwl_of(sources, "Vdiv").tolist()


def test_transient_deck_takes_other_clocks():
    sources = pfd.reference_sources(0.665, 0.4, 400e-12)
    text = pfd.transient_body(CORNER, STOP, [("slow", 0.3325)], pfd.SOLVER, sources)
    assert source(text, "Vref") == sources["Vref"].split("\n")[0]
    assert source(text, "Vfall") and source(text, "Vdiv") == sources["Vdiv"]
    assert source(text, "Vgrid") == sources["Vgrid"]
    assert "wrdata pfd_slow.txt" in text and "alter" not in text


# Pairing of pump pulses with clock edges

PERIOD = 1 / pfd.REFERENCE_HZ
ICP = 50e-6


def pulse_run(edge=400e-12, duty=0.4, up_shifts=(0.0, 0.0, 0.0), extra=(), drop=(), dn_delay=0.0):
    """UP and DN currents of a detector on aligned REF and DIV: each pulse rises 30 ps after the clocks cross
    VDD/2 (UP later by its shift) and falls 50 ps later. Extra UP pulses are (rise, fall) pairs, and drop
    names the cycles without an UP pulse. The samples sit a quarter step off every edge."""
    time = np.arange(0, STOP, 0.5e-12) + 0.125e-12
    up, dn = np.zeros(time.size), np.zeros(time.size)
    for cycle in range(pfd.CYCLES + 1):
        crossing = pfd.FIRST_EDGE + cycle * PERIOD + edge / 2
        if cycle not in drop:
            up[(time >= crossing + 30e-12 + up_shifts[cycle]) & (time < crossing + 80e-12)] = ICP
        dn[(time >= crossing + 30e-12 + dn_delay) & (time < crossing + 80e-12 + dn_delay)] = ICP
    for start, stop in extra:
        up[(time >= start) & (time < stop)] = ICP
    return time, up, dn


def test_a_pulse_train_that_pairs():
    time, up, dn = pulse_run(up_shifts=(1e-12, 2e-12, 1.5e-12))
    found = pfd.case_outcome(time, up, dn, ICP, 0.4, 400e-12)
    assert found["paired"] is True
    assert (found["unpaired_up"], found["missing_up"], found["up_on_falling"], found["timed"]) == (0, 0, 0, 3)
    assert (found["up_pulses"], found["dn_pulses"], found["rising_edges"], found["falling_edges"]) == (3, 3, 3, 2)
    assert found["rise_ps"] == pytest.approx(2.0, abs=0.3)
    assert found["fall_ps"] == pytest.approx(0.0, abs=0.3)
    assert found["reset_ps"] == pytest.approx(50 - 4.5 / 6, abs=0.5)


def test_an_extra_pulse_on_a_falling_edge_is_unpaired():
    # UP rises 150 ps into REF's first falling ramp and stays on until the next reset
    fall = pfd.FIRST_EDGE + 0.4 * PERIOD
    time, up, dn = pulse_run(extra=[(fall + 150e-12, pfd.FIRST_EDGE + PERIOD + 200e-12 + 80e-12)])
    found = pfd.case_outcome(time, up, dn, ICP, 0.4, 400e-12)
    assert found["paired"] is False
    assert (found["unpaired_up"], found["missing_up"], found["up_on_falling"], found["timed"]) == (1, 1, 1, 2)
    assert found["rise_ps"] == pytest.approx(0.0, abs=0.3)


def test_a_missing_pulse_is_counted():
    time, up, dn = pulse_run(drop=(1,))
    found = pfd.case_outcome(time, up, dn, ICP, 0.4, 400e-12)
    assert found["paired"] is False
    assert (found["up_pulses"], found["unpaired_up"], found["missing_up"], found["timed"]) == (2, 0, 1, 2)


def test_a_pulse_that_the_reset_does_not_end_is_unpaired():
    # After the second reset UP rises again while REF still ramps, and stays on until the third DIV edge
    crossing = pfd.FIRST_EDGE + PERIOD + 200e-12
    time, up, dn = pulse_run(drop=(2,), extra=[(crossing + 120e-12, crossing + PERIOD + 80e-12)])
    found = pfd.case_outcome(time, up, dn, ICP, 0.4, 400e-12)
    assert (found["up_pulses"], found["unpaired_up"], found["missing_up"], found["up_on_falling"]) == (3, 1, 1, 0)


def test_a_stray_pulse_away_from_every_edge_is_unpaired():
    time, up, dn = pulse_run(edge=pfd.EDGE, duty=0.5, extra=[(1.0e-9, 1.05e-9)])
    found = pfd.case_outcome(time, up, dn, ICP, 0.5, pfd.EDGE)
    assert (found["unpaired_up"], found["missing_up"], found["up_on_falling"], found["paired"]) == (1, 0, 0, False)


@pytest.mark.parametrize("shifts, worst", [((1e-12, -3e-12, 2e-12), -3.0), ((-3e-12, 2e-12, 1e-12), -3.0),
                                           ((3e-12, -1e-12, -2e-12), 3.0), ((-2e-12, -1e-12, 3e-12), 3.0)])
def test_the_worst_rising_offset_of_the_pairs_in_either_order(shifts, worst):
    time, up, dn = pulse_run(up_shifts=shifts)
    found = pfd.case_outcome(time, up, dn, ICP, 0.4, 400e-12)
    assert found["rise_ps"] == pytest.approx(worst, abs=0.3)


def test_a_run_in_which_nothing_pairs_has_no_offsets():
    time, up, dn = pulse_run(dn_delay=600e-12)
    found = pfd.case_outcome(time, up, dn, ICP, 0.4, 400e-12)
    assert found["timed"] == 0 and found["missing_dn"] == 3 and "rise_ps" not in found


@pytest.mark.parametrize("garble", ["nan", "short", "flat"])
def test_a_garbled_run_fails(garble):
    time, up, dn = pulse_run()
    if garble == "nan":
        up[100] = np.nan
    elif garble == "short":
        up = up[:-10]
    else:
        dn = np.zeros(time.size)
    with pytest.raises(MeasurementError):
        pfd.case_outcome(time, up, dn, ICP, 0.4, 400e-12)


def test_pairing_is_one_to_one():
    rises, falls = np.array([10, 20, 300]) * PS, np.array([15, 25, 310]) * PS
    assert pfd.pairing(rises, falls, np.array([0, 290]) * PS, 100 * PS).tolist() == [0, 2]
    assert pfd.pairing(rises, falls, np.array([0, 5]) * PS, 100 * PS).tolist() == [0, 1]
    assert pfd.pairing(rises, falls, np.array([500]) * PS, 100 * PS).tolist() == [-1]
    assert pfd.on_edges(rises, np.array([0, 5, 500]) * PS, 100 * PS) == 2


def test_ramps_that_the_run_can_answer():
    rising, falling, divider = pfd.ramp_starts(0.6, 400e-12, STOP)
    np.testing.assert_allclose(rising, pfd.FIRST_EDGE + np.arange(3) * PERIOD)
    np.testing.assert_allclose(divider, rising + 190e-12)
    np.testing.assert_allclose(falling, pfd.FIRST_EDGE + (np.arange(2) + 0.6) * PERIOD)


def test_slow_figures(capsys):
    time, up, dn = pulse_run(up_shifts=(9e-12, 0.0, 0.0), drop=(2,))
    found = pfd.slow_figures(pfd.case_outcome(time, up, dn, ICP, 0.4, 400e-12), 0.5e-12)
    assert found["unpaired_up_400ps"] == 0
    assert found["offset_400ps_ps"] == pytest.approx(8.5, abs=0.3)
    time, up, dn = pulse_run(dn_delay=600e-12)
    assert pfd.slow_figures(pfd.case_outcome(time, up, dn, ICP, 0.4, 400e-12), 0.5e-12) == {"unpaired_up_400ps": 0}
    assert "offset_400ps_ps is not given" in capsys.readouterr().out


def test_reference_run_reads_its_own_table(monkeypatch, tmp_path):
    corner = spice.Corner("tt", "tt", 0.7, 25, 1.0, 1.0, tmp_path, Path("header.spice"), Path("cells.spice"))
    decks = []

    def run_clean(corner, name, title, body, parents=()):
        decks.append((name, body(pfd.SOLVER)))
        time, up, dn = pulse_run(up_shifts=(2e-12, 2e-12, 2e-12))
        rows = ["time i(vctrl_up) i(vctrl_dn) i(vdet)"]
        rows += [f"{t:.6e} {u + 1e-9:.6e} {-d - 2e-9:.6e} 1e-4" for t, u, d in zip(time, up, dn)]
        (tmp_path / "pfd_slow.txt").write_text("\n".join(rows) + "\n")

    monkeypatch.setattr(pfd, "run_clean", run_clean)
    found = pfd.reference_run(corner, "slow", 0.4, 400e-12, ICP)
    assert found["paired"] is True and found["rise_ps"] == pytest.approx(2.0, abs=0.3)
    name, text = decks[0]
    assert name == "pfd_slow" and "wrdata pfd_slow.txt" in text and source(text, "Vfall")
    assert f"tran 5.000e-13 {pfd.FIRST_EDGE + 1.25 / pfd.REFERENCE_HZ:.6e} 0 4.000e-11" in text


def test_a_pulse_still_on_when_the_run_ends_is_unpaired():
    # After the last reset UP rises again while REF still ramps, and the run ends before a DIV edge resets it
    crossing = pfd.FIRST_EDGE + 2 * PERIOD + 200e-12
    time, up, dn = pulse_run(extra=[(crossing + 120e-12, STOP + 1e-9)])
    found = pfd.case_outcome(time, up, dn, ICP, 0.4, 400e-12)
    assert (found["up_pulses"], found["unpaired_up"], found["missing_up"], found["paired"]) == (4, 1, 0, False)
    rise, fall = pfd.pulses_to_end(time, up, ICP / 2)
    assert rise[-1] == pytest.approx(crossing + 120e-12, abs=1e-12) and fall[-1] == time[-1]

    # A pulse that drops for a glitch and stays on to the end is one pulse
    time, up, dn = pulse_run(extra=[(crossing + 85e-12, STOP + 1e-9)])
    rise, fall = pfd.pulses_to_end(time, up, ICP / 2)
    assert rise.size == 3 and fall[-1] == time[-1]
