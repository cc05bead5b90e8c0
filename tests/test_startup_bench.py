import numpy as np
import pytest

from pudix.bench import startup as bench
from pudix.measure import MeasurementError
from pudix.spice import SimulationError

SEQUENCER = bench.SEQUENCER.read_text()
REGISTERS = bench.REGISTERS.read_text()

WHEN = bench.Timing(pon_rise=320e-9, window_start=349.09e-9, window_stop=465.45e-9)
TIME = np.arange(0, 470e-9, 10e-12)
FINAL = 625e-6
START = 10e-9
TAU = 40e-9
DEPTH = 0.5


def settling(tau=TAU, depth=DEPTH):
    """A current that comes up from DEPTH below its final value with one time constant."""
    return FINAL * (1 - depth * np.exp(-np.clip(TIME - START, 0, None) / tau))


def expected(when, tau=TAU, depth=DEPTH):
    return -1e6 * depth * np.exp(-(when - START) / tau)


def table(current, pon_rise=WHEN.pon_rise, vdd=0.7):
    return {"time": TIME, "i(viring)": current, "v(pon)": np.where(TIME < pon_rise + 50e-12, 0.0, vdd)}


# Controller timing

def test_timing_from_the_rtl():
    when = bench.timing(SEQUENCER, REGISTERS)
    cycle = 1 / 275e6
    assert when.pon_rise == pytest.approx(88 * cycle)
    assert when.window_start == pytest.approx(96 * cycle)
    assert when.window_stop == pytest.approx(128 * cycle)


def test_timing_follows_the_parameter_and_registers():
    sequencer = SEQUENCER.replace("BIAS_CYCLES     = 88", "BIAS_CYCLES     = 40")
    registers = REGISTERS.replace("search_log2   <= 4'd5", "search_log2   <= 4'd6")
    registers = registers.replace("settle_cycles <= 4'd8", "settle_cycles <= 4'd3")
    when = bench.timing(sequencer, registers, reference_hz=250e6)
    assert when.pon_rise == pytest.approx(160e-9)
    assert when.window_start == pytest.approx(172e-9)
    assert when.window_stop == pytest.approx(428e-9)


@pytest.mark.parametrize("edit", [
    ("parameter int BIAS_CYCLES     = 88,", ""),
    ("BIAS_CYCLES     = 88", "BIAS_CYCLES     = 8x8"),
    ("BIAS_CYCLES     = 88", "BIAS_CYCLES     = 88 + 1"),
    ("BIAS_CYCLES     = 88", "BIAS_CYCLES     = 0"),
    ("parameter int BIAS_CYCLES     = 88,", "parameter int BIAS_CYCLES = 88,\n  parameter int BIAS_CYCLES = 90,"),
])
def test_bad_bias_parameter_fails(edit):
    with pytest.raises(SimulationError, match="BIAS_CYCLES"):
        bench.timing(SEQUENCER.replace(*edit), REGISTERS)


@pytest.mark.parametrize("edit, match", [
    (("settle_cycles <= 4'd8;", ""), "settle_cycles"),
    (("settle_cycles <= 4'd8;", "settle_cycles <= 4'hF;"), "settle_cycles"),
    (("search_log2   <= 4'd5;", "search_log2   <= 4'd12;"), "search_log2"),
    (("settle_cycles <= 4'd8;", "settle_cycles <= 4'd0;"), "settle_cycles"),
    (("if (!rst_n) begin", "if (reset) begin"), "reset branch"),
])
def test_bad_register_reset_fails(edit, match):
    with pytest.raises(SimulationError, match=match):
        bench.timing(SEQUENCER, REGISTERS.replace(*edit))


def test_missing_rtl_file_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "SEQUENCER", tmp_path / "pudix_sequencer.sv")
    with pytest.raises(SimulationError, match="missing"):
        bench.controller_timing()


# Measurements

def test_exponential_settling():
    found = bench.evaluate(table(settling()), FINAL, 0.7, WHEN)
    assert found["pon_error_ppm"] == pytest.approx(expected(WHEN.pon_rise), rel=1e-3)
    assert found["window_error_ppm"] == pytest.approx(-expected(WHEN.window_start), rel=1e-3)
    assert found["ring_ua"] == pytest.approx(625.0)


def test_time_constant_is_read_within_a_factor_of_two():
    slow = bench.evaluate(table(settling(2 * TAU)), FINAL, 0.7, WHEN)
    assert slow["window_error_ppm"] == pytest.approx(-expected(WHEN.window_start, 2 * TAU), rel=1e-3)
    fast = bench.evaluate(table(settling()), FINAL, 0.7, WHEN)
    ratio = np.exp((WHEN.window_start - START) / (2 * TAU))
    assert slow["window_error_ppm"] / fast["window_error_ppm"] == pytest.approx(ratio, rel=1e-3)


def test_sign_of_the_error():
    high = FINAL * (1 + 1e-3 * np.exp(-np.clip(TIME - START, 0, None) / (4 * TAU)))
    found = bench.evaluate(table(high), FINAL, 0.7, WHEN)
    assert found["pon_error_ppm"] == pytest.approx(1e3 * np.exp(-(WHEN.pon_rise - START) / (4 * TAU)), rel=1e-3)
    assert found["pon_error_ppm"] > 0


def test_window_holds_its_largest_error():
    # A bump inside the window, and a larger one before it that the window must leave out
    current = np.full(TIME.size, FINAL)
    current[np.abs(TIME - 400e-9) < 1e-9] *= 1 - 300e-6
    current[np.abs(TIME - 340e-9) < 1e-9] *= 1 + 900e-6
    current[np.abs(TIME - 468e-9) < 1e-9] *= 1 + 900e-6
    found = bench.evaluate(table(current), FINAL, 0.7, WHEN)
    assert found["window_error_ppm"] == pytest.approx(300, rel=1e-6)
    assert found["pon_error_ppm"] == pytest.approx(0, abs=1e-9)


def test_window_past_the_run_fails():
    short = bench.Timing(WHEN.pon_rise, WHEN.window_start, 480e-9)
    with pytest.raises(MeasurementError, match="window"):
        bench.evaluate(table(settling()), FINAL, 0.7, short)


def test_pon_out_of_step_with_the_bench_fails():
    with pytest.raises(MeasurementError, match="already high"):
        bench.evaluate(table(settling(), pon_rise=300e-9), FINAL, 0.7, WHEN)
    with pytest.raises(MeasurementError, match="not high"):
        bench.evaluate(table(settling(), pon_rise=355e-9), FINAL, 0.7, WHEN)


@pytest.mark.parametrize("final", [0.0, float("nan")])
def test_unusable_final_current_fails(final):
    with pytest.raises(MeasurementError, match="final"):
        bench.evaluate(table(settling()), final, 0.7, WHEN)


def test_settled_error_and_its_sign():
    assert bench.relative_ppm(FINAL * (1 - 400e-6), FINAL) == pytest.approx(-400)
    assert bench.relative_ppm(FINAL * (1 + 400e-6), FINAL) == pytest.approx(400)
    with pytest.raises(MeasurementError, match="final"):
        bench.relative_ppm(FINAL, 0.0)


def test_garbled_current_fails():
    current = settling()
    current[1000] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        bench.evaluate(table(current), FINAL, 0.7, WHEN)
    with pytest.raises(MeasurementError, match="matching"):
        bench.evaluate(table(current[:-5]), FINAL, 0.7, WHEN)


def test_missing_column_fails():
    found = table(settling())
    del found["v(pon)"]
    with pytest.raises(KeyError):
        bench.evaluate(found, FINAL, 0.7, WHEN)


@pytest.mark.parametrize("order", [(-40, 25, 125), (125, 25, -40)])
def test_worst_over_temperatures(order):
    values = {-40: (120.0, -800.0), 25: (300.0, 50.0), 125: (-650.0, 200.0)}
    figures = {t: {"window_error_ppm": abs(values[t][0]), "pon_error_ppm": values[t][1]} for t in order}
    worst, (window_at, pon_at) = bench.summary(figures)
    assert worst == {"startup_error_ppm": 650.0, "pon_error_ppm": 800.0}
    assert (window_at, pon_at) == (125, -40)


def test_unknown_process_fails():
    corner = type("Corner", (), {"process": "sf"})()
    with pytest.raises(SimulationError, match="sf"):
        bench.values(corner, WHEN)


def test_settled_run_tries_the_next_options_and_fails_when_none_is_clean(monkeypatch):
    tried = []

    def run(corner, name, text, clean_from):
        tried.append(next(line for line in text.split("\n") if line.startswith(".options")))
        if len(tried) < clean_from:
            raise SimulationError("singular matrix")
        return "i(viring) = 1.875000e-03\n"

    monkeypatch.setattr(bench, "operating_deck",
                        lambda corner, when, pon_high, options: f"* deck\n{options}\n.end")
    monkeypatch.setattr(bench.spice, "run", lambda corner, name, text: run(corner, name, text, 2))
    assert bench.settled(None, WHEN, "op", False) == pytest.approx(1.875e-3)
    assert tried == bench.OP_STARTS[:2]
    tried.clear()
    monkeypatch.setattr(bench.spice, "run", lambda corner, name, text: run(corner, name, text, 99))
    with pytest.raises(SimulationError):
        bench.settled(None, WHEN, "op", False)
    assert tried == bench.OP_STARTS


def test_the_deck_has_one_option_line_for_the_settled_runs():
    text = bench.spice.template("startup")
    assert sum(line.startswith(".options") for line in text.split("\n")) == 1
