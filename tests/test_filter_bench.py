import math

import numpy as np
import pytest

from pudix import spice
from pudix.bench import filter as bench

CORNER = spice.Corner("tt", "tt", 0.7, 25, 1.0, 1.0, None, None, None)
TAU = 3e-9


def table(vc1_offset=0.0, vctrl_offset=0.0, on_step=1, ioff_tau=TAU):
    """Waveforms that sit exactly on each force level, with an offset on one node at one step."""
    time = np.arange(0, bench.FIRST_STEP + len(bench.STEPS) * bench.STEP, 50e-12)
    level = np.full_like(time, 0.5 * CORNER.vdd)
    vc1 = level.copy()
    vctrl = level.copy()
    for index, (_, _, _, fraction) in enumerate(bench.STEPS):
        inside = time >= bench.FIRST_STEP + index * bench.STEP
        vc1[inside] = fraction * CORNER.vdd + (vc1_offset if index == on_step else 0.0)
        vctrl[inside] = fraction * CORNER.vdd + (vctrl_offset if index == on_step else 0.0)
    rise = lambda tau: np.where(time < bench.PON_RISE, 0.0, 1 - np.exp(-(time - bench.PON_RISE) / tau))
    iref = 10e-6 * rise(TAU)
    return {"time": time, "v(vc1)": vc1, "v(vctrl)": vctrl, "v(vref)": level, "i(vm_iref)": iref,
            "i(vm_iamp)": 1.01 * iref, "i(vm_ioff)": -20e-6 * rise(ioff_tau), "i(vbias)": -20 * iref}


def test_settling_of_an_exponential():
    figures = bench.evaluate(CORNER, table())
    assert figures["settle_ns"] == pytest.approx(TAU * math.log(100) * 1e9, abs=0.1)
    assert figures["iref_ua"] == pytest.approx(10.0, rel=1e-3)
    assert figures["ioff_ua"] == pytest.approx(-20.0, rel=1e-3)
    assert figures["ioff_settle_ns"] == pytest.approx(figures["settle_ns"], abs=0.1)


@pytest.mark.parametrize("ioff_tau", [1.5e-9, 6e-9])
def test_ioff_settles_on_its_own_time(ioff_tau):
    figures = bench.evaluate(CORNER, table(ioff_tau=ioff_tau))
    assert figures["ioff_settle_ns"] == pytest.approx(ioff_tau * math.log(100) * 1e9, abs=0.1)
    assert figures["settle_ns"] == pytest.approx(TAU * math.log(100) * 1e9, abs=0.1)


@pytest.mark.parametrize("vc1, vctrl", [(1.5e-3, 0.4e-3), (0.4e-3, 1.5e-3), (-1.5e-3, 0.4e-3)])
def test_force_error_is_the_worse_node(vc1, vctrl):
    figures = bench.evaluate(CORNER, table(vc1, vctrl))
    assert figures["force_error_mv"] == pytest.approx(1.5, abs=1e-6)
    assert figures["vc1_error_mv"] == pytest.approx(abs(vc1) * 1e3, abs=1e-6)
    assert figures["vctrl_error_mv"] == pytest.approx(abs(vctrl) * 1e3, abs=1e-6)


def test_current_that_never_settles_fails():
    waves = table()
    waves["i(vm_iref)"] = waves["i(vm_iref)"] * (1 + 0.05 * np.sin(waves["time"] * 2e9))
    with pytest.raises(spice.SimulationError):
        bench.evaluate(CORNER, waves)


def test_ioff_that_never_settles_fails():
    waves = table()
    waves["i(vm_ioff)"] = waves["i(vm_ioff)"] * (1 + 0.05 * np.sin(waves["time"] * 2e9))
    with pytest.raises(spice.SimulationError, match="ioff"):
        bench.evaluate(CORNER, waves)


def test_missing_waveform_fails():
    waves = table()
    del waves["v(vctrl)"]
    with pytest.raises(KeyError):
        bench.evaluate(CORNER, waves)


# The deck

def test_the_deck_takes_the_bench_times_and_writes_every_column():
    corner = spice.Corner("tt", "tt", 0.7, 25, 1.0, 1.0, None, "header.spice", "cells.spice")
    text = bench.deck(corner, 250e-9)
    assert ".param pon_rise=1e-08 first_step=1.3e-07 step=4e-08 edge=5e-11 source_ohms=200" in text
    assert text.count(".include") == 2 and spice.DONE in text
    assert f"wrdata filter.txt {' '.join(bench.COLUMNS)}" in text


def test_the_deck_steps_vsel_in_the_order_of_the_bench_table():
    # vsel0 rises at the first step and falls at the second; vsel1 rises at the second and falls at the third
    assert [step[1:3] for step in bench.STEPS] == [(1, 0), (0, 1), (0, 0)]
    text = spice.template("filter")
    assert "Vsel0 vsel0_source 0 PWL(0 0 {first_step} 0 {first_step+edge} {vdd}" in text
    assert "Vsel1 vsel1_source 0 PWL(0 0 {first_step+step} 0 {first_step+step+edge} {vdd}" in text


@pytest.mark.parametrize("clean, used", [(1, 1), (2, 2), (3, None)])
def test_the_shunt_is_taken_only_where_the_plain_start_fails(monkeypatch, clean, used):
    corner = spice.Corner("ss", "ss", 0.665, -40, 1.2, 1.2, None, "header.spice", "cells.spice")
    tried = []

    def run(corner, name, text):
        tried.append([line for line in text.split("\n") if line.startswith(".options")])
        if len(tried) < clean:
            raise spice.SimulationError("singular matrix")
        return "done"

    monkeypatch.setattr(bench.spice, "run", run)
    if used is None:
        with pytest.raises(spice.SimulationError):
            bench.simulate(corner, 250e-9)
    else:
        assert bench.simulate(corner, 250e-9) == "done"
    assert tried == [[line] for line in bench.STARTS[:used or len(bench.STARTS)]]
    assert "rshunt" not in tried[0][0] and "rshunt=1e11" in bench.STARTS[1]
