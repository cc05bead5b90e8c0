"""Tests of the REF converter bench's delays, offsets, spread and supply figures, and of its table."""

import json
import math
from pathlib import Path

import numpy as np
import pytest

from pudix import mismatch, ref_edge, spice
from pudix.bench import mismatch as mismatch_bench, pfd
from pudix.measure import MeasurementError

PS = 1e-12
TT = spice.Corner("tt", "tt", 0.7, 25, 1.0, 1.0, None, Path("header.spice"), Path("cells.spice"))


def edge(crossing_pin, delay, vdd=0.7, ramp=200 * PS, step=0.5 * PS, stop=1e-9):
    """A REF ramp through VDD/2 at crossing_pin, and a differential output through zero delay later."""
    time = np.arange(0, stop, step)
    pin = np.clip((time - crossing_pin) / ramp + 0.5, 0, 1) * vdd
    out = 0.4 * np.tanh((time - crossing_pin - delay) / (5 * PS))
    return time, pin, out


# Delay of one edge

@pytest.mark.parametrize("delay", [27.3 * PS, 4.1 * PS, -3.2 * PS])
def test_delay_known_answer(delay):
    time, pin, out = edge(400 * PS, delay)
    found = ref_edge.edge_delay(time, pin, out, 0.35, 250 * PS, 900 * PS)
    assert found == pytest.approx(delay, abs=0.01 * PS)


def test_a_later_output_reads_a_longer_delay():
    short = ref_edge.edge_delay(*edge(400 * PS, 10 * PS), 0.35, 250 * PS, 900 * PS)
    long = ref_edge.edge_delay(*edge(400 * PS, 20 * PS), 0.35, 250 * PS, 900 * PS)
    assert long - short == pytest.approx(10 * PS, abs=0.01 * PS)


def test_an_output_glitch_fails():
    time, pin, out = edge(400 * PS, 20 * PS)
    out[(time > 600 * PS) & (time < 610 * PS)] = -0.4
    with pytest.raises(MeasurementError, match="falling 1"):
        ref_edge.edge_delay(time, pin, out, 0.35, 250 * PS, 900 * PS)


def test_a_pin_that_crosses_twice_fails():
    time, pin, out = edge(400 * PS, 20 * PS)
    pin[(time > 700 * PS) & (time < 710 * PS)] = 0.0
    with pytest.raises(MeasurementError, match="2 times"):
        ref_edge.edge_delay(time, pin, out, 0.35, 250 * PS, 900 * PS)


def test_an_output_that_never_crosses_fails():
    time, pin, _ = edge(400 * PS, 20 * PS)
    with pytest.raises(MeasurementError, match="rising 0"):
        ref_edge.edge_delay(time, pin, np.full(time.size, -0.4), 0.35, 250 * PS, 900 * PS)


@pytest.mark.parametrize("garble", ["nan", "backwards", "short", "window"])
def test_garbled_waveforms_fail(garble):
    time, pin, out = edge(400 * PS, 20 * PS)
    start, stop = 250 * PS, 900 * PS
    if garble == "nan":
        out[100] = math.nan
    elif garble == "backwards":
        time = time[::-1].copy()
    elif garble == "short":
        out = out[:-5]
    else:
        stop = 2e-9
    with pytest.raises(MeasurementError):
        ref_edge.edge_delay(time, pin, out, 0.35, start, stop)


# Offsets, spread and supply

def test_offsets_take_the_nominal_case_away_with_their_sign():
    delays = {(0.5, 20 * PS): 18 * PS, (0.5, 200 * PS): 24.5 * PS, (0.4, 200 * PS): 17 * PS}
    found = ref_edge.offsets(delays)
    assert found[(0.5, 20 * PS)] == 0
    assert found[(0.5, 200 * PS)] == pytest.approx(6.5 * PS)
    assert found[(0.4, 200 * PS)] == pytest.approx(-1 * PS)


def test_offsets_without_the_nominal_case_fail():
    with pytest.raises(MeasurementError, match="no delay at 50% duty and 20 ps"):
        ref_edge.offsets({(0.5, 200 * PS): 24 * PS})
    with pytest.raises(MeasurementError):
        ref_edge.offsets({(0.5, 20 * PS): 18 * PS, (0.5, 200 * PS): "late"})


def test_spread_known_answer():
    mean, sigma, three = ref_edge.spread([1 * PS, -1 * PS, 3 * PS, 1 * PS])
    assert mean == pytest.approx(1 * PS)
    assert sigma == pytest.approx(math.sqrt(8 / 3) * PS)
    assert three == pytest.approx((1 + 3 * math.sqrt(8 / 3)) * PS)


@pytest.mark.parametrize("values", [[], [1 * PS], [1 * PS, math.nan], "seeds"])
def test_spread_of_garbled_seeds_fails(values):
    with pytest.raises(MeasurementError):
        ref_edge.spread(values)


def test_sensitivity_known_answer():
    slope, side, half = ref_edge.sensitivity(20.0 * PS, 21.4 * PS, 22.8 * PS, 10e-3)
    assert slope * 1e9 == pytest.approx(0.14, abs=1e-9)
    assert half * 1e9 == pytest.approx(0.14, abs=1e-9)


def test_a_delay_that_falls_with_supply_reads_negative():
    slope, _, _ = ref_edge.sensitivity(22.8 * PS, 21.4 * PS, 20.0 * PS, 10e-3)
    assert slope * 1e9 == pytest.approx(-0.14, abs=1e-9)


@pytest.mark.parametrize("low, high, side, half", [(20.4 * PS, 23.2 * PS, "above", 0.18),
                                                    (19.6 * PS, 22.4 * PS, "below", 0.18)])
def test_sensitivity_picks_the_worse_half_either_way(low, high, side, half):
    slope, found, value = ref_edge.sensitivity(low, 21.4 * PS, high, 10e-3)
    assert slope * 1e9 == pytest.approx(0.14, abs=1e-9)
    assert found == side and value * 1e9 == pytest.approx(half, abs=1e-9)


def test_sensitivity_of_garbled_delays_fails():
    with pytest.raises(MeasurementError):
        ref_edge.sensitivity(20 * PS, None, 22 * PS)
    with pytest.raises(MeasurementError):
        ref_edge.sensitivity(20 * PS, 21 * PS, 22 * PS, step=0)


def test_supply_jitter_known_answer():
    found = ref_edge.supply_jitter(0.14e-12 / 1e-3, 100e-9, 10e3, 10e6)
    assert found == pytest.approx(1.4e-10 * 100e-9 * math.sqrt(10e6 - 10e3), rel=1e-12)
    assert found == pytest.approx(0.0442 * PS, abs=0.0001 * PS)
    assert ref_edge.supply_jitter(-1.4e-10, 100e-9, 10e3, 10e6) == found


@pytest.mark.parametrize("density, low, high", [(0, 10e3, 10e6), (100e-9, 10e6, 10e3), (math.nan, 10e3, 10e6)])
def test_supply_jitter_of_a_bad_band_fails(density, low, high):
    with pytest.raises(MeasurementError):
        ref_edge.supply_jitter(1.4e-10, density, low, high)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_largest_magnitude_in_either_order(order):
    values = dict(list({"tt": 6.4 * PS, "ss": -8.8 * PS, "ff": 4.7 * PS}.items())[::order])
    assert ref_edge.worst(values) == ("ss", pytest.approx(-8.8 * PS))


def test_worst_of_nothing_fails():
    with pytest.raises(MeasurementError):
        ref_edge.worst({})
    with pytest.raises(MeasurementError):
        ref_edge.worst({"tt": "slow"})


# Decks

def ip_cells():
    return mismatch.library(*[path.read_text() for path in sorted((spice.ROOT / "ip").glob("*.sp"))])


def offsets_of(text, cell):
    block = text.split(f".subckt {cell} ")[1].split(".ends")[0]
    return {line.split()[0].lower(): float(line.split("delvtrand=")[1].split()[0])
            for line in block.split("\n") if "delvtrand=" in line}


@pytest.mark.parametrize("seed", [1, 17, 40])
def test_a_seed_gives_the_mismatch_bench_draws_to_the_first_inverter(seed):
    cells = ip_cells()
    _, instances = mismatch_bench.split(mismatch_bench.timed_body(TT, pfd.SOLVER))
    definitions, _ = mismatch.mismatched(cells, instances, seed, shared=mismatch_bench.SHARED)
    detector = offsets_of(definitions, "cmos_to_cml__xdetector_xref")
    own, line = ref_edge.seeded(cells, "Xref ref refp refn vdd 0 cmos_to_cml", seed)
    found = offsets_of(own, "cmos_to_cml__xref")
    assert set(found) == {"nsqn", "nsqp"}
    assert found == {name: detector[name] for name in ("nsqn", "nsqp")}
    assert line == "Xref ref refp refn vdd 0 cmos_to_cml__xref"


def test_the_first_inverter_sigma_follows_its_fins():
    cells = ip_cells()
    values = np.array([list(offsets_of(ref_edge.seeded(cells, "Xref a b c vdd 0 cmos_to_cml", seed)[0],
                                       "cmos_to_cml__xref").values()) for seed in range(1, 401)])
    assert np.std(values[:, 0]) == pytest.approx(15e-3 / math.sqrt(36), rel=0.1)
    assert np.std(values[:, 1]) == pytest.approx(15e-3 / math.sqrt(48), rel=0.1)


def test_a_cell_without_the_first_inverter_fails():
    cells = mismatch.library(".subckt cmos_to_cml in op on vdd vss\nNx op in vss vss nmos_lvt l=20n nfin=4\n"
                             ".ends cmos_to_cml\n")
    with pytest.raises(mismatch.NetlistError, match="0 devices"):
        ref_edge.seeded(cells, "Xref ref op on vdd 0 cmos_to_cml", 1)


def source_points(text):
    line = [line for line in text.split("\n") if line.startswith("Vref ")][0]
    return np.array([float(word) for word in line.split("PWL(")[1].split(")")[0].split()]).reshape(-1, 2)


@pytest.mark.parametrize("duty, slope", [(0.4, 200 * PS), (0.6, 50 * PS)])
def test_the_deck_drives_the_row_edge_and_duty(duty, slope):
    text = ref_edge.deck_body(TT, "case", duty, slope, 0.01)
    points = source_points(text)
    period = 1 / pfd.REFERENCE_HZ
    rise, top, fall = points[1, 0], points[2, 0], points[3, 0]
    assert top - rise == pytest.approx(slope) and fall - rise == pytest.approx(duty * period)
    assert points[:, 1].max() == pytest.approx(0.7)
    assert points[5, 0] == pytest.approx(ref_edge.timed_start())
    assert "supply_step=0.0100" in text and "wrdata case.txt v(ref) v(refp) v(refn)" in text
    assert f"{ref_edge.stop_time(slope):.6e}" in text


def test_a_seeded_deck_replaces_the_converter_alone():
    text = ref_edge.deck_body(TT, "seed", 0.5, 200 * PS, cells=ip_cells(), seed=3)
    assert "Xref ref refp refn vdd 0 cmos_to_cml__xref" in text
    assert text.count("delvtrand=") == 2
    assert "cml_latch__" not in text


def test_a_deck_without_its_converter_fails(monkeypatch):
    monkeypatch.setattr(spice, "template", lambda name: "* title\n.param supply_step=0\nVref a 0 0\n"
                                                        ".control\n.endc\n")
    with pytest.raises(mismatch.NetlistError, match="0 lines"):
        ref_edge.deck_body(TT, "seed", 0.5, 200 * PS, cells=ip_cells(), seed=3)


# Table

def result(corner, scale=1.0):
    cases = [{"duty": duty, "edge_s": slope, "delay_s": 20 * PS + slope / 30 * scale,
              "offset_s": (slope - pfd.EDGE) / 30 * scale + (duty - 0.5) * 0.1 * PS}
             for slope in ref_edge.EDGES for duty in ref_edge.DUTIES]
    return {"corner": corner, "vdd": 0.7, "temp": 25, "folder": f"build/x/spec/ref_edge/{corner}",
            "nominal_delay_s": 20 * PS, "cases": cases,
            "slopes": [{"edge_s": 200 * PS, "slope_s_v": 1.4e-10 * scale, "worse_half": "above",
                        "worse_half_s_v": 1.5e-10 * scale},
                       {"edge_s": pfd.EDGE, "slope_s_v": 2e-11, "worse_half": "below", "worse_half_s_v": 2.1e-11}],
            "seeds": [], "spread_mean_s": 0.02 * PS, "spread_sigma_s": 0.5 * PS, "spread_3sigma_s": 1.52 * PS,
            "cpu_minutes": 5.0}


LOOP = {"spur_dbc": -85.0, "spur_floor_dbc": -105.0, "static_phase_error_ps": 8.1, "phase_offset_ps": -8.1,
        "phase_pp_detrended_ps": 0.46, "initial_error_ps": -2.0, "ref_edge_ps": 200.0, "cpu_minutes": 7.0}
START = LOOP | {"phase_offset_ps": 8.9, "spur_dbc": -87.5, "start_shift_ps": 8.4, "cpu_minutes": 6.0}


def test_the_table_holds_the_figures():
    results = {"tt": result("tt"), "ss": result("ss", 1.4), "ff": result("ff", 0.7)}
    loops = {"loop": LOOP, "start": START}
    text = ref_edge.table_text("python3 -m pudix.ref_edge table", ["scratch run"], results, loops)
    assert text.startswith(".. Generated by python3 -m pudix.ref_edge table from scratch run.")
    assert "   * - ss\n     - 50%\n     - 0.00\n     - +1.40\n     - +3.73\n     - +8.40" in text
    assert "The largest offset is +17.74 ps at ss, 60% and 400 ps" in text
    assert "0.140 ps/mV times 100 nV/sqrt(Hz)" in text and "or 0.044 ps rms" in text
    assert "     - +0.196\n     - +0.210 (above)\n     - +0.020\n     - 0.062" in text
    row = "   * - loop bench\n     - -2.00\n     - -8.10\n     - 0.460\n     - -85.0\n     - -105.0\n     - 7.0"
    assert row in text
    assert "moved by the converter's +8.40 ps at ss" in text
    assert "less the converter's pin offset is +0.50 ps" in text
    assert ref_edge.cpu_minutes(results, loops) == 28.0


def test_results_without_a_figure_fail(tmp_path):
    path = tmp_path / "ref_edge.json"
    path.write_text(json.dumps({"corner": "tt"}))
    with pytest.raises(ref_edge.TableError, match="holds no cases"):
        ref_edge.read_results(path)
    path.write_text("{garbled")
    with pytest.raises(ref_edge.TableError, match="not JSON"):
        ref_edge.read_results(path)
    with pytest.raises(ref_edge.TableError, match="does not exist"):
        ref_edge.read_results(tmp_path / "absent.json")


def test_a_run_without_every_corner_fails(tmp_path):
    for corner in ("tt", "ss"):
        folder = tmp_path / "spec" / "ref_edge" / corner
        folder.mkdir(parents=True)
        (folder / ref_edge.RESULTS).write_text(json.dumps(result(corner)))
    with pytest.raises(ref_edge.TableError, match="at ff"):
        ref_edge.corner_results(tmp_path)


def loop_run(tmp_path, edge_ps):
    folder = tmp_path / "spec" / "loop" / "ss"
    folder.mkdir(parents=True)
    figures = LOOP | {"ref_edge_ps": edge_ps}
    (folder / "command.log").write_text("\n".join(f"{name} = {value:g}" for name, value in figures.items()) + "\n")
    return tmp_path


def test_the_loop_run_must_have_slow_edges(tmp_path):
    assert ref_edge.loop_figures(loop_run(tmp_path / "slow", 200))["spur_dbc"] == -85.0
    with pytest.raises(ref_edge.TableError, match="20 ps REF edges"):
        ref_edge.loop_figures(loop_run(tmp_path / "fast", 20))


def test_the_started_run_must_print_its_shift(tmp_path):
    folder = loop_run(tmp_path, 200) / "spec" / "loop"
    folder.rename(folder.parent / "ref_edge_loop")
    with pytest.raises(ref_edge.TableError, match="start_shift_ps"):
        ref_edge.loop_figures(tmp_path, "ref_edge_loop", ["start_shift_ps"])


def test_a_loop_run_without_its_spur_fails(tmp_path):
    folder = tmp_path / "spec" / "loop" / "ss"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("static_phase_error_ps = 8\n")
    with pytest.raises(ref_edge.TableError):
        ref_edge.loop_figures(tmp_path)


def test_the_started_loop_fails_before_any_run_without_converter_results(monkeypatch, tmp_path):
    values = {"CORNER": "ss", "PROCESS": "ss", "VDD": "0.665", "TEMP": "125", "RSCALE": "1.2", "CSCALE": "1.2",
              "DIR": str(tmp_path), "HEADER": "header.spice", "NETLIST": "cells.spice"}
    for name, value in values.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    monkeypatch.setattr(ref_edge.transistor, "calibrated", lambda *args: pytest.fail("calibrated before the check"))
    with pytest.raises(MeasurementError, match="does not exist"):
        ref_edge.loop_start_bench([str(tmp_path / "absent")])


def test_a_figure_that_rounds_to_zero_has_no_sign():
    assert ref_edge.signed(-3.6e-9) == "0.00"
    assert ref_edge.signed(-0.5) == "-0.50" and ref_edge.signed(0.5) == "+0.50"


def test_the_table_says_when_duty_moves_nothing():
    flat = {name: result(name) for name in ref_edge.CORNERS}
    for entry in flat.values():
        for case in entry["cases"]:
            case["offset_s"] = (case["edge_s"] - pfd.EDGE) / 30
    moving = {name: result(name) for name in ref_edge.CORNERS}
    loops = {"loop": LOOP, "start": START}
    assert "moves no offset by as much as 0.01 ps" in ref_edge.table_text("x", ["y"], flat, loops)
    assert "moves no offset by more than 0.02 ps" in ref_edge.table_text("x", ["y"], moving, loops)
