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
