"""Tests of the mismatch netlists and the misalignment statistics."""

from pathlib import Path

import numpy as np
import pytest

from pudix import mismatch, spice
from pudix.bench import mismatch as bench, pfd
from pudix.bench.mismatch import misalignment
from pudix.measure import MeasurementError, merged_pulses, signed_skews, three_sigma

PS = 1e-12

CELLS = """
.subckt inv in out vdd vss
Nn out in vss vss nmos_lvt l=20n nfin=1
Np out in vdd vdd pmos_lvt l=20n nfin=4
Cw out vss 0.15f
.ends inv
.subckt pair a b vdd vss
X1 a m vdd vss inv
X2 m b vdd vss inv
.ends pair
"""


def offsets(text):
    return [float(word.split("=")[1]) for word in text.split() if word.startswith("delvtrand=")]


# Netlists

def test_every_device_gets_an_offset_and_nothing_else_does():
    definitions, renamed = mismatch.mismatched(mismatch.library(CELLS), ["Xtop a b vdd 0 pair"], seed=3)
    assert len(offsets(definitions)) == 4
    assert "Cw out vss 0.15f" in definitions and "delvtrand" not in definitions.split("Cw out")[1].split("\n")[0]
    assert renamed == ["Xtop a b vdd 0 pair__xtop"]
    assert ".subckt inv__xtop_x1 in out vdd vss" in definitions
    assert ".subckt inv__xtop_x2 in out vdd vss" in definitions
    assert "X1 a m vdd vss inv__xtop_x1" in definitions


def test_two_instances_draw_different_offsets():
    definitions, _ = mismatch.mismatched(mismatch.library(CELLS), ["Xa a b vdd 0 inv", "Xb b c vdd 0 inv"], 1)
    values = offsets(definitions)
    assert len(values) == 4 and len(set(values)) == 4


def test_a_seed_repeats_and_another_differs():
    cells = mismatch.library(CELLS)
    first = mismatch.mismatched(cells, ["Xtop a b vdd 0 pair"], 7)
    assert mismatch.mismatched(cells, ["Xtop a b vdd 0 pair"], 7) == first
    assert mismatch.mismatched(cells, ["Xtop a b vdd 0 pair"], 8) != first


def test_sigma_falls_with_the_root_of_the_fin_count():
    lines = [f"N{k} d g s b nmos_lvt l=20n nfin=1" for k in range(2000)]
    lines += [f"N{2000 + k} d g s b pmos_lvt l=20n nfin=4" for k in range(2000)]
    cells = mismatch.library(".subckt big d g s b\n" + "\n".join(lines) + "\n.ends big\n")
    values = np.array(offsets(mismatch.mismatched(cells, ["Xbig d g s b big"], 11)[0]))
    assert np.std(values[:2000]) == pytest.approx(15e-3, rel=0.06)
    assert np.std(values[2000:]) == pytest.approx(7.5e-3, rel=0.06)
    assert abs(np.mean(values)) < 1e-3


@pytest.mark.parametrize("text", [
    ".subckt a x\nN1 x x 0 0 nmos_lvt l=20n\n",               # no .ends
    ".subckt a x\n.subckt b y\n.ends b\n.ends a\n",           # nested
    ".ends a\n",                                              # stray .ends
])
def test_garbled_library_fails(text):
    with pytest.raises(mismatch.NetlistError):
        mismatch.library(text)


def test_device_without_fins_fails():
    cells = mismatch.library(".subckt a x\nN1 x x 0 0 nmos_lvt l=20n\n.ends a\n")
    with pytest.raises(mismatch.NetlistError):
        mismatch.mismatched(cells, ["Xa n a"], 1)


def test_unknown_cell_fails():
    with pytest.raises(mismatch.NetlistError):
        mismatch.mismatched(mismatch.library(CELLS), ["Xa n vdd 0 nosuch"], 1)


# Pulses and skews

def test_glitch_after_an_edge_is_one_pulse():
    t = np.arange(0, 200) * PS
    i = np.zeros_like(t)
    i[50:60] = 1.0      # rise at 49.5 ps
    i[60:62] = 0.2      # feedthrough dip below the threshold
    i[62:100] = 1.0     # fall at 99.5 ps
    rise, fall = merged_pulses(t, i, 0.5, 10 * PS)
    np.testing.assert_allclose(rise, [49.5 * PS])
    np.testing.assert_allclose(fall, [99.5 * PS])


def test_separate_pulses_stay_apart():
    t = np.arange(0, 200) * PS
    i = np.zeros_like(t)
    i[20:40] = 1.0
    i[100:120] = 1.0
    rise, _ = merged_pulses(t, i, 0.5, 10 * PS)
    assert rise.size == 2


def test_late_up_reads_positive_and_early_up_negative():
    rising, falling = signed_skews([10 * PS, 110 * PS], [60 * PS, 160 * PS],
                                   [8 * PS, 108 * PS], [63 * PS, 163 * PS])
    np.testing.assert_allclose(rising, [2 * PS, 2 * PS])
    np.testing.assert_allclose(falling, [-3 * PS, -3 * PS])


def test_unpaired_pulses_fail():
    with pytest.raises(MeasurementError):
        signed_skews([10 * PS, 110 * PS], [60 * PS, 160 * PS], [8 * PS], [63 * PS])
    with pytest.raises(MeasurementError):
        signed_skews([10 * PS], [60 * PS], [70 * PS], [120 * PS])


def test_three_sigma_known_answer():
    values = np.array([-1.0, 1.0, -1.0, 1.0]) + 0.5
    assert three_sigma(values) == pytest.approx(0.5 + 3 * np.std(values, ddof=1))
    assert three_sigma(-values) == pytest.approx(three_sigma(values))


@pytest.mark.parametrize("values", [[1.0], [], [1.0, float("nan")], "abc"])
def test_three_sigma_rejects_bad_input(values):
    with pytest.raises(MeasurementError):
        three_sigma(values)


@pytest.mark.parametrize("swap", [False, True])
def test_misalignment_takes_the_worse_edge(swap):
    narrow = [0.1 * PS, -0.1 * PS, 0.1 * PS, -0.1 * PS]
    wide = [2 * PS, -1 * PS, 1 * PS, -2 * PS]
    rising, falling = (wide, narrow) if swap else (narrow, wide)
    assert misalignment(rising, falling) == pytest.approx(three_sigma(wide))


# One pump draw for both copies

def flattened(definitions, line):
    """Offsets of every device under one renamed instance line, by device path below it."""
    cells = mismatch.library(definitions)
    found = {}

    def walk(cell, prefix):
        for device in cells[cell].lines:
            words = device.split()
            if words[0][:1].upper() == "N":
                found[prefix + words[0].lower()] = offsets(device)[0]
            elif words[0][:1].upper() == "X":
                walk(words[-1].lower(), f"{prefix}{words[0].lower()}.")

    walk(line.split()[-1].lower(), "")
    return found


def bench_netlist(seed):
    corner = spice.Corner("tt", "tt", 0.7, 25, 1.0, 1.0, None, Path("header.spice"), Path("cells.spice"))
    texts = [path.read_text() for path in sorted((spice.ROOT / "ip").glob("*.sp"))]
    _, instances = bench.split(bench.timed_body(corner, pfd.SOLVER))
    definitions, renamed = mismatch.mismatched(mismatch.library(*texts), instances, seed, shared=bench.SHARED)
    return {line.split()[0].lower(): flattened(definitions, line) for line in renamed}


def test_both_pump_copies_take_one_draw():
    devices = bench_netlist(seed=5)
    for up, dn in [("xpump_up", "xpump_dn"), ("xreplica_up", "xreplica_dn")]:
        assert len(devices[up]) > 20
        assert devices[up] == devices[dn]
        assert len(set(devices[up].values())) == len(devices[up])
    assert len(devices["xpump_up"]) == 73 and len(devices["xreplica_up"]) == 21


def test_the_detector_draws_its_own():
    devices = bench_netlist(seed=5)
    detector = devices["xdetector"]
    pump = set(devices["xpump_up"].values()) | set(devices["xreplica_up"].values())
    assert len(detector) == 136 and len(set(detector.values())) == len(detector)
    assert not pump & set(detector.values())
    drivers = [[value for path, value in detector.items() if path.startswith(f"{name}.")]
               for name in ("xupdrive", "xdndrive")]
    assert len(drivers[0]) == len(drivers[1]) == 16
    assert not set(drivers[0]) & set(drivers[1])


def test_one_draw_repeats_for_a_seed_and_differs_for_another():
    first = bench_netlist(seed=12)
    assert bench_netlist(seed=12) == first
    assert bench_netlist(seed=13)["xpump_dn"] != first["xpump_dn"]


def test_a_group_takes_one_copy_and_a_bad_group_fails():
    definitions, _ = mismatch.mismatched(mismatch.library(CELLS), ["Xa a b vdd 0 inv", "Xb b c vdd 0 inv"], 1,
                                         shared={"xa": "x", "xb": "x"})
    assert len(offsets(definitions)) == 2 and ".subckt inv__x in out vdd vss" in definitions
    with pytest.raises(mismatch.NetlistError, match="xc"):
        mismatch.mismatched(mismatch.library(CELLS), ["Xa a b vdd 0 inv"], 1, shared={"xa": "x", "xc": "x"})
    with pytest.raises(mismatch.NetlistError, match="group"):
        mismatch.mismatched(mismatch.library(CELLS), ["Xa a b vdd 0 inv", "Xb a b vdd 0 pair"], 1,
                            shared={"xa": "x", "xb": "x"})


# REF's edge

TT = spice.Corner("tt", "tt", 0.7, 25, 1.0, 1.0, None, Path("header.spice"), Path("cells.spice"))


def line_of(text, name):
    lines = [line for line in text.split("\n") if line.split()[:1] == [name]]
    assert len(lines) == 1, name
    return lines[0]


def ramp(line):
    words = [float(word) for word in line.split("PWL(")[1].split(")")[0].split()]
    points = np.array(words).reshape(-1, 2)
    return points[1, 0], points[2, 0] - points[1, 0]


def test_the_bench_edge_keeps_the_bench_deck():
    assert bench.timed_body(TT, pfd.SOLVER) == bench.timed_body(TT, pfd.SOLVER, pfd.EDGE)
    text = bench.timed_body(TT, pfd.SOLVER)
    assert "Vfall" not in text and line_of(text, "Vref").replace("Vref ref_source", "") == \
        line_of(text, "Vdiv").replace("Vdiv div_source", "")


def test_a_slow_edge_reaches_ref_alone():
    text = bench.timed_body(TT, pfd.SOLVER, 200e-12)
    ref_start, ref_ramp = ramp(line_of(text, "Vref"))
    div_start, div_ramp = ramp(line_of(text, "Vdiv"))
    assert ref_ramp == pytest.approx(200e-12) and div_ramp == pytest.approx(pfd.EDGE)
    assert ref_start + ref_ramp / 2 == pytest.approx(div_start + div_ramp / 2, abs=1e-15)
    assert line_of(text, "Vfall")
    kept, instances = bench.split(text)
    assert len(instances) == len(bench.MISMATCHED)


def double_clocked(tmp_path, falling=True):
    """A run at 200 ps edges: UP rises on REF's first falling edge and stays on until the next reset."""
    time = np.arange(0, bench.stop_time(), 0.5e-12) + 0.125e-12
    up, dn = np.zeros(time.size), np.zeros(time.size)
    period = 1 / pfd.REFERENCE_HZ
    for cycle in range(bench.PULSES):
        crossing = pfd.FIRST_EDGE + cycle * period + 100e-12
        up[(time >= crossing + 30e-12) & (time < crossing + 80e-12)] = 50e-6
        dn[(time >= crossing + 30e-12) & (time < crossing + 80e-12)] = 50e-6
    if falling:
        up[(time >= pfd.FIRST_EDGE + period / 2 + 90e-12) & (time < pfd.FIRST_EDGE + period + 180e-12)] = 50e-6
    rows = ["time i(vctrl_up) i(vctrl_dn)"] + [f"{t:.6e} {u:.6e} {-d:.6e}" for t, u, d in zip(time, up, dn)]
    (tmp_path / "pfd_mid.txt").write_text("\n".join(rows) + "\n")
    return spice.Corner("tt", "tt", 0.7, 25, 1.0, 1.0, tmp_path, Path("header.spice"), Path("cells.spice"))


def test_skews_at_a_slow_edge(monkeypatch, tmp_path):
    monkeypatch.setenv("PUDIX_REF_EDGE", "200e-12")
    rise, fall = bench.skews(double_clocked(tmp_path, falling=False), "pfd_mid", 50e-6)
    assert rise == pytest.approx(0.0, abs=0.01 * PS) and fall == pytest.approx(0.0, abs=0.01 * PS)


def test_a_double_clocked_run_fails_with_its_counts(monkeypatch, tmp_path):
    monkeypatch.setenv("PUDIX_REF_EDGE", "200e-12")
    corner = double_clocked(tmp_path)
    message = "1 UP pulses unpaired, 1 of 1 REF falling edges with an UP pulse, 1 of 2 REF rising edges without"
    with pytest.raises(MeasurementError, match=message):
        bench.skews(corner, "pfd_mid", 50e-6)
    with pytest.raises(MeasurementError, match="1 UP pulses unpaired"):
        bench.skews(corner, "pfd_mid", 50e-6, edge=200e-12)


@pytest.mark.parametrize("text", ["fast", "0", "-1e-10"])
def test_a_bad_edge_fails_the_bench_before_any_run(monkeypatch, text):
    runs = []
    monkeypatch.setenv("PUDIX_REF_EDGE", text)
    monkeypatch.setattr(spice, "corner_from_environment", lambda: TT)
    monkeypatch.setattr(bench, "pump_currents", lambda corner, codes: runs.append("icp") or {3: 50e-6})
    monkeypatch.setattr(pfd, "run_clean", lambda *arguments, **options: runs.append("run"))
    with pytest.raises(MeasurementError, match="PUDIX_REF_EDGE"):
        bench.main()
    assert runs == []


# Trim codes

def sweep_codes(text):
    """The trim codes of the reference sweep's table over 250 to 275 MHz, by corner."""
    import re

    rows = re.findall(r"\* - (tt|ss|ff)\n\s+- ([\d.]+)\n\s+- (\d+)\n\s+- (\d+)\n", text)
    codes, references = {}, {}
    for corner, reference, _, trim in rows:
        if 250 <= float(reference) <= 275:
            codes.setdefault(corner, set()).add(int(trim))
            references.setdefault(corner, set()).add(float(reference))
    return codes, references


def test_the_codes_are_those_of_the_reference_sweep():
    codes, references = sweep_codes((spice.ROOT / "doc" / "reference_sweep.rst").read_text())
    assert set(references) == {"tt", "ss", "ff"}
    assert all(found >= set(map(float, range(250, 276))) for found in references.values())
    assert codes == {corner: set(found) for corner, found in bench.CODES.items()}


def test_a_corner_without_codes_fails():
    assert bench.codes_of(TT) == bench.CODES["tt"]
    other = spice.Corner("tt_temp_125", "tt", 0.7, 125, 1.0, 1.0, None, Path("h"), Path("c"))
    with pytest.raises(MeasurementError, match="no trim codes"):
        bench.codes_of(other)


def test_the_deck_takes_the_trim_code():
    assert "trim=6" in line_of(bench.timed_body(TT, pfd.SOLVER, trim=6), ".param").replace(" ", "")
    assert "trim=4" in line_of(bench.timed_body(TT, pfd.SOLVER), ".param").replace(" ", "")
    kept, instances = bench.split(bench.timed_body(TT, pfd.SOLVER, trim=5))
    assert len(instances) == len(bench.MISMATCHED)
    with pytest.raises(MeasurementError, match="trim code"):
        bench.timed_body(TT, pfd.SOLVER, trim=8)


@pytest.mark.parametrize("order", [(5, 6), (6, 5)])
def test_the_row_takes_the_worst_code(order):
    figures = {5: {"misalign_3sigma_ps": 3.79, "fall_mean_ps": 1.49}, 6: {"misalign_3sigma_ps": 7.12,
                                                                             "fall_mean_ps": 4.38}}
    printed = bench.figures_of({code: figures[code] for code in order}, 20e-12)
    assert printed["misalign_3sigma_ps"] == 7.12 and printed["trim_worst"] == 6
    assert printed["misalign_3sigma_ps_trim5"] == 3.79 and printed["fall_mean_ps_trim6"] == 4.38
    assert printed["ref_edge_ps"] == pytest.approx(20.0)
    with pytest.raises(MeasurementError, match="no trim code"):
        bench.figures_of({}, 20e-12)


def test_every_code_runs_every_seed(monkeypatch, tmp_path):
    ss = spice.Corner("ss", "ss", 0.665, 125, 1.2, 1.2, tmp_path, Path("h"), Path("c"))
    runs, printed = [], {}
    monkeypatch.setattr(spice, "corner_from_environment", lambda: ss)
    monkeypatch.delenv("PUDIX_REF_EDGE", raising=False)
    monkeypatch.setattr(bench, "pump_currents", lambda corner, codes: {code: 10e-6 * code for code in codes})
    monkeypatch.setattr(bench, "cells_of", lambda corner: None)

    def code_figures(corner, cells, code, icp, edge):
        runs.append((code, icp))
        return {"misalign_3sigma_ps": float(code), "seeds": len(bench.SEEDS)}

    monkeypatch.setattr(bench, "code_figures", code_figures)
    monkeypatch.setattr(spice, "figures", printed.update)
    bench.main()
    assert runs == [(5, pytest.approx(50e-6)), (6, pytest.approx(60e-6))]
    assert printed["misalign_3sigma_ps"] == 6.0 and printed["trim_worst"] == 6 and printed["seeds_trim5"] == 40
