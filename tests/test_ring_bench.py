import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pudix import spice
from pudix.bench import ring

CORNER = spice.Corner("tt", "tt", 0.7, 25, 1.0, 1.0, Path("run"), Path("header.spice"), Path("cells.spice"))


def evaluate(source, time):
    """Value of a stepped_source line at one time."""
    expression = source.split("V = ", 1)[1]
    return eval(expression, {"tanh": math.tanh, "time": time})


# Deck

def test_deck_holds_one_control_block_that_ends_at_the_marker():
    text = spice.template("ring")
    block = re.search(r"^\.control$(.*?)^\.endc$", text, re.MULTILINE | re.DOTALL).group(1)
    assert text.count(".control") == 1
    assert block.strip().split("\n")[-1] == f"echo {spice.DONE}"
    assert len(re.findall(r"^\.options?\s", text, re.MULTILINE)) == 1


def test_every_start_keeps_the_shunts_of_the_whole_ip_decks():
    shunt = lambda text: re.findall(r"rshunt=(\S+)", text)
    ip = shunt(spice.template("loop")) + shunt(spice.template("loop_start"))
    assert ip == ["1e10", "1e10"]
    assert shunt(spice.template("ring")) == ip[:1]
    assert [shunt(options) for options, _ in ring.STARTS] == [ip[:1]] * len(ring.STARTS)


def test_completed_deck_takes_every_value():
    timed = ring.schedule(ring.band_segments(0.7))
    options, kick = ring.STARTS[3]
    text = ring.text(CORNER, "ring_bands", timed, ring.STARTS[3], 3e-12, 2.5e-8)
    assert text.startswith("* ring bench: ring_bands\n.include header.spice\n.include cells.spice\n")
    assert f".include {spice.ROOT / 'ip' / 'div16.sp'}" in text
    assert f"kick={kick:g}" in text and "kick=0.05" not in text
    for name, node in [("ctrl", "vctrl"), ("b0", "b0"), ("b1", "b1"), ("b2", "b2"), ("b3", "b3")]:
        assert text.count(f"\nB{name} {node} 0 V = ") == 1
    assert not re.search(r"^V(ctrl|b[0-3]) ", text, re.MULTILINE)
    assert re.findall(r"^\.options?\s.*$", text, re.MULTILINE) == [options]
    assert "\ntran 3e-12 2.5e-08\n" in text
    assert "wrdata ring_bands.txt v(outp) v(outn) v(div) i(vosc)" in text
    assert text.count(spice.DONE) == 1 and text.rstrip().endswith(".end")


@pytest.mark.parametrize("old, new", [("Vb3 b3 0", "* Vb3 b3 0"), ("kick=0.05", ""),
                                      (".options rshunt", "* .options rshunt"), (".endc", "")])
def test_deck_without_a_completed_name_fails(monkeypatch, old, new):
    broken = spice.template("ring").replace(old, new)
    monkeypatch.setattr(spice, "template", lambda name: broken)
    timed = ring.schedule(ring.band_segments(0.7))
    with pytest.raises(spice.SimulationError):
        ring.text(CORNER, "ring_bands", timed, ring.STARTS[0], 4e-12, 1e-9)


def test_stepped_source_moves_at_each_segment_start():
    source = ring.stepped_source("b2", "b2", [0, 0.7, 0.7, 0], [0, 1e-9, 2e-9, 3e-9])
    assert source.startswith("Bb2 b2 0 V = 0 + ")
    assert source.count("tanh") == 2
    delay = 4 * ring.EDGE
    assert evaluate(source, 0.0) == pytest.approx(0, abs=1e-9)
    assert evaluate(source, 1e-9 + delay - 4 * ring.EDGE) == pytest.approx(0, abs=1e-3)
    assert evaluate(source, 1e-9 + delay) == pytest.approx(0.35)
    assert evaluate(source, 1e-9 + delay + 4 * ring.EDGE) == pytest.approx(0.7, abs=1e-3)
    assert evaluate(source, 2.5e-9) == pytest.approx(0.7)
    assert evaluate(source, 3e-9 + 2 * delay) == pytest.approx(0, abs=1e-3)


# Schedule

def test_schedule_takes_start_settle_or_a_segment_of_its_own():
    timed = ring.schedule([(0, 0.55, 1e-9), (1, 0.55, 2e-9), (2, 0.15, 3e-9, 0.25e-9)])
    start, settle = ring.START, ring.SETTLE
    assert timed[0] == (0, 0.55, 0.0, start, start + 1e-9)
    assert timed[1] == pytest.approx((1, 0.55, start + 1e-9, start + 1e-9 + settle, start + 3e-9 + settle))
    assert timed[2][2:] == pytest.approx((start + settle + 3e-9, start + settle + 3.25e-9,
                                          start + settle + 6.25e-9))


def test_band_schedule_steps_one_code_or_vctrl_once():
    vdd = 0.7
    segments = ring.band_segments(vdd)
    points = [(band, level) for band, level, _, _ in segments]
    assert sorted(points) == sorted((band, level) for band in range(16) for level in (0.15, vdd - 0.15))
    assert segments[0][:2] == (0, 0.15) and segments[0][3] == ring.START
    assert segments[-1][:2] == (0, vdd - 0.15)
    level_steps = 0
    for before, after in zip(segments, segments[1:]):
        if after[1] != before[1]:
            level_steps += 1
            assert after[0] == before[0] and after[3] == ring.SETTLE
        else:
            assert abs(after[0] - before[0]) == 1
            assert after[3] == pytest.approx(ring.BAND_SETTLE_PERIODS * ring.slow_period(after[0]))
        assert after[2] == pytest.approx(ring.WINDOW_PERIODS * ring.slow_period(after[0]))
    assert level_steps == 1


def test_slow_period_is_below_every_measured_band():
    # ss at -40 C, the slowest point: 2.50 GHz in band 15 and 4.17 GHz in band 0 at vlo
    assert 1 / ring.slow_period(15) < 2.50e9 * 0.95
    assert 1 / ring.slow_period(0) < 4.17e9 * 0.95
    assert ring.slow_period(15) / ring.slow_period(0) == pytest.approx(1 + 15 * ring.BAND_SLOWING)


def test_checks_share_the_first_point_and_size_the_divider_from_its_frequency():
    vdd = 0.7
    segments = ring.check_segments(vdd, 5e9, 6)
    assert segments[0] == (*ring.band_segments(vdd)[0][:2], 0.0, 0.0)
    levels = [level for band, level, _, _ in segments[1:-1]]
    assert levels == pytest.approx([0.175, 0.2625, 0.35, 0.4375, 0.525])
    assert {band for band, _, _, _ in segments[1:-1]} == {6}
    assert segments[-1][:2] == (0, vdd - 0.15)
    assert segments[-1][2] == pytest.approx(16 * (ring.DIVIDER_PERIODS + 1.2) / 5e9)
    assert segments[1][3] == ring.SETTLE


# Measurement

def test_window_frequency_averages_every_series_inside_the_window():
    segment = (0, 0.55, 0.0, 1e-9, 3e-9)
    series = [np.arange(0, 5e-9, 1 / 4e9), np.arange(0.1e-9, 5e-9, 1 / 4e9),
              np.arange(0, 5e-9, 1 / 4.4e9), np.arange(0, 1e-9, 1e-11)]
    series[3] = np.concatenate([series[3], np.arange(1e-9, 5e-9, 1 / 4.2e9)])
    assert ring.window_frequency(series, segment) == pytest.approx((4e9 * 2 + 4.4e9 + 4.2e9) / 4, rel=1e-9)


def test_window_with_too_few_edges_fails():
    segment = (0, 0.55, 0.0, 0.9e-9, 1.2e-9)
    series = [np.arange(0, 5e-9, 1 / 4e9)] * 4
    with pytest.raises(spice.SimulationError):
        ring.window_frequency(series, segment)


def test_gain_curve_of_a_line_and_of_a_bent_curve():
    levels = np.linspace(0.175, 0.525, 5)
    chord, curvature = ring.gain_curve(levels, 4e9 + 2e9 * levels)
    assert chord == pytest.approx(2e9) and curvature == pytest.approx(0, abs=1e-9)

    # quarter gains 1.2, 1.0, 1.0 and 0.8 of the chord, in both orders
    steps = np.array([1.2, 1.0, 1.0, 0.8]) * 1e9 * 0.0875
    for order in (steps, steps[::-1]):
        frequencies = 4e9 + np.concatenate([[0], np.cumsum(order)])
        chord, curvature = ring.gain_curve(levels, frequencies)
        assert chord == pytest.approx(1e9) and curvature == pytest.approx(20)


# Planted fault

def test_band_fault_applies_and_changes_only_the_b1_capacitors(tmp_path):
    fault = spice.ROOT / "tests" / "faults" / "ring_band_b1_capacitor.patch"
    assert fault.read_text().startswith("Deliberate test bug")
    shutil.copytree(spice.ROOT / "ip", tmp_path / "ip")
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(fault)], cwd=tmp_path, check=True)
    clean = (spice.ROOT / "ip" / "ring.sp").read_text().split("\n")
    patched = (tmp_path / "ip" / "ring.sp").read_text().split("\n")
    changed = [(before, after) for before, after in zip(clean, patched) if before != after]
    assert len(clean) == len(patched) and len(changed) == 6
    for before, after in changed:
        assert re.match(r"Cb1_[pn][123] ", before) and after == before.replace("{14.8f*", "{29.6f*")


# Supply pushing decks

def test_step_expression_moves_by_the_step_at_its_time():
    source = "B x 0 V = " + ring.step_expression(0.7, 10e-3, 4e-9)
    assert evaluate(source, 0.0) == pytest.approx(0.7, abs=1e-9)
    assert evaluate(source, 4e-9 + 4 * ring.EDGE) == pytest.approx(0.705)
    assert evaluate(source, 4.2e-9) == pytest.approx(0.71, abs=1e-6)
    assert evaluate("B x 0 V = " + ring.step_expression(0.7, -10e-3, 4e-9), 5e-9) == pytest.approx(0.69)


def test_tone_expression_starts_at_the_level_and_carries_each_tone():
    expression = ring.tone_expression(0.7, (1e6, 10e6), (5e-3, 2e-3))
    value = lambda time: eval(expression, {"sin": math.sin, "time": time})
    assert value(0.0) == pytest.approx(0.7)
    assert value(0.25e-6) == pytest.approx(0.705 + 2e-3 * math.sin(2 * math.pi * 2.5))
    assert value(0.025e-6) == pytest.approx(0.7 + 5e-3 * math.sin(math.pi / 20) + 2e-3)


def test_supply_sources_move_every_supply_and_only_the_set_bits():
    sources = ring.supply_sources(0.7, 6, 0.33, {"osc": "0.71"})
    assert sources["Vdd"] == "Bdd vdd 0 V = 0.7"
    assert sources["Vosc"] == "Bosc vdd_osc 0 V = 0.71"
    assert sources["Vpon"] == "Bpon pon 0 V = 0.7"
    assert sources["Vctrl"] == "Vctrl vctrl 0 0.33"
    assert [sources[f"Vb{bit}"] for bit in range(4)] == ["Vb0 b0 0 0", "Bb1 b1 0 V = 0.7", "Bb2 b2 0 V = 0.7",
                                                         "Vb3 b3 0 0"]
    levels = ring.supply_sources(0.7, 9, 0.33, {"levels": "0.69"})
    assert levels["Vpon"].endswith("= 0.69") and levels["Vb0"].endswith("= 0.69") and levels["Vb3"].endswith("= 0.69")
    assert levels["Vdd"].endswith("= 0.7") and levels["Vb1"] == "Vb1 b1 0 0"
    with pytest.raises(spice.SimulationError):
        ring.supply_sources(0.7, 6, 0.33, {"vss": "0"})


def test_push_deck_saves_iring_and_replaces_every_source():
    expressions = {group: ring.step_expression(0.7, ring.PUSH_STEP, ring.PUSH_AT) for group in ring.GROUPS}
    text = ring.push_text(CORNER, "ring_push_step", 6, 0.33, expressions, ring.STARTS[1], 4.5e-12, 12e-9)
    assert f".include {spice.ROOT / 'ip' / 'div16.sp'}" in text
    assert not re.search(r"^V(dd|osc|pon|ctrl) .*\{vdd\}", text, re.MULTILINE)
    assert text.count("tanh") == 5
    assert "\ntran 4.5e-12 1.2e-08\n" in text
    assert "wrdata ring_push_step.txt v(outp) v(outn) v(iring)" in text
    assert re.findall(r"^\.options?\s.*$", text, re.MULTILINE) == [ring.STARTS[1][0]]


def test_feed_deck_holds_iring_and_drives_only_the_groups_asked_for():
    text = ring.feed_text(CORNER, "ring_push_feed", 0.33, 0.43, ["osc"])
    assert "\nVhold iring 0 DC 0.43\n" in text
    assert "\nVosc vdd_osc 0 DC 0.7 AC 1\n" in text and "\nVdd vdd 0 DC 0.7\n" in text
    assert "\nVpon pon 0 DC 0.7\n" in text
    assert not re.search(r"^X(ring|divider|buffer) ", text, re.MULTILINE)
    assert not re.search(r"^\.ic\s", text, re.MULTILINE)
    assert "div16.sp" not in text
    low, high, points = ring.FEED_SWEEP
    assert f"\nac dec {points} {low:.6g} {high:.6g}\n" in text
    every = ring.feed_text(CORNER, "ring_push_feed", 0.33, 0.43, ring.GROUPS)
    assert every.count(" AC 1") == 3
    for groups in ([], ["vss"]):
        with pytest.raises(spice.SimulationError):
            ring.feed_text(CORNER, "ring_push_feed", 0.33, 0.43, groups)


def test_feed_sweep_brackets_the_gate_pole_by_the_pole_reads_margins():
    # the gate filter's pole is near 27 kHz at tt and moves by about 1.5 times with R and C over the corners
    low, high, _ = ring.FEED_SWEEP
    assert low * 10 < 27e3 / 1.5 and high > 100 * 27e3 * 1.6


def test_supply_push_takes_the_fast_part_from_both_steps(monkeypatch):
    # The ring runs at 4.2 GHz before the steps, 3 MHz up after a step up and 5 MHz down after a step down,
    # which is 0.4 MHz/mV with a 1 MHz move that does not follow the step's sign, and at 4.27 and 4.13 GHz
    # at the DC levels
    after = {"up": 4.203e9, "down": 4.195e9}
    steady = {"low": 4.27e9, "high": 4.13e9}
    names = []

    def run(corner, name, band, vctrl, expressions, start, stop, saved=ring.PUSH_SAVED):
        names.append(name)
        label = name.rsplit("_", 1)[1]
        edges = np.arange(0, ring.PUSH_AT, 1 / steady.get(label, 4.2e9))
        if label in after:
            edges = np.concatenate([edges, edges[-1] + np.arange(1, 2000) / after[label]])
            edges = edges[edges < stop]
        time = np.linspace(0, stop, 1001)
        return {"time": time, "v(iring)": np.full(time.size, 0.43), "series": [edges] * 4}, ring.STARTS[0]

    monkeypatch.setattr(ring, "push_run", run)
    monkeypatch.setattr(ring, "feed_pole", lambda corner, name, vctrl, hold, groups: 26e3)
    push = ring.supply_push(CORNER, "ring_push", 6, 0.33)
    assert names == ["ring_push_up", "ring_push_down", "ring_push_low", "ring_push_high"]
    assert push["frequency_hz"] == pytest.approx(4.2e9, rel=1e-9)
    assert push["fast_hz_v"] == pytest.approx(0.4e9, rel=1e-6)
    assert push["fast_up_hz_v"] == pytest.approx(0.3e9, rel=1e-6)
    assert push["fast_down_hz_v"] == pytest.approx(0.5e9, rel=1e-6)
    assert push["dc_hz_v"] == pytest.approx(-7e9, rel=1e-6)
    assert push["iring_v"] == pytest.approx(0.43)
    slow = -7.4e9 / (1 + 1j * np.array(ring.TONES) / 26e3)
    assert [complex(*value) for value in push["tone_hz_v"]] == pytest.approx(list(0.4e9 + slow), rel=1e-6)


def test_tone_table_gives_each_reading_against_the_composition():
    from pudix.bench import supply_tone

    push = {"band": 6, "vctrl_v": 0.3267, "frequency_hz": 4.1974e9, "dc_hz_v": -7.308e9, "fast_hz_v": 0.404e9,
            "pole_hz": 25.88e3, "tone_hz_v": [[0.4e9, 0.2e9], [-0.4e9, 0.0]]}
    readings = [complex(0.44e9, 0.22e9), complex(-0.2e9, 0.0)]
    text = supply_tone.table_text(CORNER, push, readings, 26.9)
    rows = [line.split() for line in text.split("\n")[5:7]]
    assert rows[0] == ["1", "5", "0.4919", "26.6", "0.4472", "26.6", "1.100"]
    assert rows[1] == ["10", "2", "0.2000", "180.0", "0.4000", "180.0", "0.500"]
    assert "26.9 CPU minutes" in text and "fast +0.404 MHz/mV" in text


# Pushing only at the corner's own supply

@pytest.mark.parametrize("name, vdd, taken", [("tt", 0.7, True), ("ss", 0.665, True), ("ff", 0.735, True),
                                              ("ff", 0.665, False), ("ss", 0.735, False), ("tt", 0.665, False)])
def test_pushing_is_taken_at_the_corners_own_supply_alone(name, vdd, taken):
    corner = spice.Corner(name, name, vdd, 25, 1.0, 1.0, Path("run"), Path("header.spice"), Path("cells.spice"))
    assert ring.takes_pushing(corner) is taken


def test_a_corner_missing_from_the_limits_fails():
    corner = spice.Corner("hot", "tt", 0.7, 25, 1.0, 1.0, Path("run"), Path("header.spice"), Path("cells.spice"))
    with pytest.raises(spice.SimulationError):
        ring.takes_pushing(corner)
