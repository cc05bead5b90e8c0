import math
from pathlib import Path

import numpy as np
import pytest

from pudix import integration, jitter, model, reference_sweep
from pudix.bench import pfd, ring

INTEGRATION = integration
OFFSETS = jitter.offset_grid()
BAND = jitter.HIGH_HZ - jitter.LOW_HZ


# Noise that an outside source may add

def test_allowed_variance_adds_ten_percent():
    assert INTEGRATION.allowed_variance(2e-12) == pytest.approx(0.21 * 4e-24)
    assert math.sqrt(4e-24 + INTEGRATION.allowed_variance(2e-12)) == pytest.approx(2.2e-12)
    for bad in (0.0, -1e-12, float("nan"), None):
        with pytest.raises(INTEGRATION.IntegrationError):
            INTEGRATION.allowed_variance(bad)


def test_reference_limit_through_a_flat_transfer():
    # |H| = 1 over the band: the reference's own phase noise times 16^2 gives the added jitter
    density = 0.21 * (2e-12) ** 2 * (2 * math.pi * 4e9) ** 2 / (256 * BAND)
    found = INTEGRATION.reference_limit_dbc(OFFSETS, np.ones(OFFSETS.size), 2e-12, 250e6, 4e9)
    assert found == pytest.approx(10 * math.log10(density / 2), abs=1e-6)

    # Twice the jitter allows 6 dB more, and the ratio must not be taken the wrong way round
    assert INTEGRATION.reference_limit_dbc(OFFSETS, np.ones(OFFSETS.size), 4e-12, 250e6, 4e9) == \
        pytest.approx(found + 20 * math.log10(2), abs=1e-6)
    swapped = INTEGRATION.reference_limit_dbc(OFFSETS, np.ones(OFFSETS.size), 2e-12, 4e9, 250e6)
    assert abs(swapped - found) > 20


def test_reference_limit_through_the_loop_is_higher_than_through_a_flat_transfer():
    closed = np.abs(jitter.transfer_on(jitter.textbook_transfer(10e6), OFFSETS)) ** 2
    flat = INTEGRATION.reference_limit_dbc(OFFSETS, np.ones(OFFSETS.size), 2e-12, 250e6, 4e9)
    assert INTEGRATION.reference_limit_dbc(OFFSETS, closed, 2e-12, 250e6, 4e9) > flat + 5
    with pytest.raises(INTEGRATION.IntegrationError):
        INTEGRATION.reference_limit_dbc(OFFSETS, np.zeros(OFFSETS.size), 2e-12, 250e6, 4e9)


def test_supply_limit_with_no_loop_suppression():
    # |1 - H| = 1: phase push^2 S / f^2, integrated exactly
    push = 20e6 / 1e-3
    integral = 1 / jitter.LOW_HZ - 1 / jitter.HIGH_HZ
    density = 0.21 * (2e-12) ** 2 * (2 * math.pi * 4e9) ** 2 / (push ** 2 * integral)
    found = INTEGRATION.supply_limit(OFFSETS, np.ones(OFFSETS.size), 2e-12, 4e9, push)
    assert found == pytest.approx(math.sqrt(density), rel=1e-6)

    # Twice the pushing halves it, and a falling frequency counts as much as a rising one
    assert INTEGRATION.supply_limit(OFFSETS, np.ones(OFFSETS.size), 2e-12, 4e9, 2 * push) == pytest.approx(found / 2)
    assert INTEGRATION.supply_limit(OFFSETS, np.ones(OFFSETS.size), 2e-12, 4e9, -push) == pytest.approx(found)
    for bad in (0.0, float("nan"), None):
        with pytest.raises(INTEGRATION.IntegrationError):
            INTEGRATION.supply_limit(OFFSETS, np.ones(OFFSETS.size), 2e-12, 4e9, bad)


def test_supply_limit_through_the_loop_is_higher():
    high_pass = jitter.high_pass(jitter.textbook_transfer(10e6), OFFSETS)
    flat = INTEGRATION.supply_limit(OFFSETS, np.ones(OFFSETS.size), 2e-12, 4e9, 2e10)
    assert INTEGRATION.supply_limit(OFFSETS, high_pass, 2e-12, 4e9, 2e10) > 3 * flat


def test_supply_limit_of_a_frequency_dependent_pushing():
    # K(f) = K0 / (1 + j f / fp) with |1 - H| = 1: the integral of |K|^2 / f^2 is
    # K0^2 ((1/a - 1/b) - (atan(b/fp) - atan(a/fp)) / fp) from a to b, here 0.446 of the flat one at fp = 20 kHz
    push, pole_at = 20e6 / 1e-3, 20e3
    low, high = OFFSETS[0], OFFSETS[-1]
    integral = (1 / low - 1 / high) - (math.atan(high / pole_at) - math.atan(low / pole_at)) / pole_at
    density = math.sqrt(0.21 * (2e-12) ** 2 * (2 * math.pi * 4e9) ** 2 / (push ** 2 * integral))
    slow = push / (1 + 1j * OFFSETS / pole_at)
    found = INTEGRATION.supply_limit(OFFSETS, np.ones(OFFSETS.size), 2e-12, 4e9, slow)
    assert found == pytest.approx(density, rel=2e-3)
    flat = INTEGRATION.supply_limit(OFFSETS, np.ones(OFFSETS.size), 2e-12, 4e9, push)
    assert found / flat == pytest.approx(math.sqrt((1 / low - 1 / high) / integral), rel=2e-3)
    assert found / flat == pytest.approx(1.497, rel=2e-3)

    # a fast part of either sign counts by its magnitude, and the series must match the offsets
    assert INTEGRATION.supply_limit(OFFSETS, np.ones(OFFSETS.size), 2e-12, 4e9, -slow) == pytest.approx(found)
    for bad in (slow[:-1], np.zeros(OFFSETS.size), np.full(OFFSETS.size, np.nan), ["a"] * OFFSETS.size):
        with pytest.raises(INTEGRATION.IntegrationError):
            INTEGRATION.supply_limit(OFFSETS, np.ones(OFFSETS.size), 2e-12, 4e9, bad)


# Supply pushing

def push_record(dc, fast, pole_at=27e3, frequency=4.2e9):
    return {"dc_hz_v": dc, "fast_hz_v": fast, "pole_hz": pole_at, "frequency_hz": frequency}


def test_composed_pushing_of_a_record():
    found = INTEGRATION.composed(push_record(-7e9, 0.5e9), [0.0, 27e3, 1e6])
    assert found[0] == pytest.approx(-7e9)
    assert found[1] == pytest.approx(0.5e9 - 7.5e9 * (1 - 1j) / 2)
    assert abs(found[2]) == pytest.approx(abs(0.5e9 - 7.5e9 / (1 + 1j * 1e6 / 27e3)))
    for broken in ({"dc_hz_v": -7e9, "fast_hz_v": 0.5e9}, {**push_record(-7e9, 0.5e9), "fast_hz_v": None}):
        with pytest.raises(INTEGRATION.IntegrationError):
            INTEGRATION.composed(broken, [1e6])


def test_push_blocks_are_the_ring_bench_groups():
    assert [group for group, _ in INTEGRATION.PUSH_BLOCKS] == list(ring.GROUPS)


# Pins

def test_capacitance_of_a_known_load():
    assert INTEGRATION.capacitance(-2 * math.pi * 100e6 * 1.5e-15, 100e6) == pytest.approx(1.5e-15)
    with pytest.raises(INTEGRATION.IntegrationError):
        INTEGRATION.capacitance(2 * math.pi * 100e6 * 1.5e-15, 100e6)
    with pytest.raises(INTEGRATION.IntegrationError):
        INTEGRATION.capacitance(float("nan"), 100e6)


def test_pin_loads_of_the_netlist():
    loads = INTEGRATION.pin_loads()
    assert loads["REF"].gate_fins == 84 and loads["DIV"].gate_fins == 84
    assert [device for device, _ in loads["REF"].gates] == ["Xdetector.Xref.Nsqn", "Xdetector.Xref.Nsqp"]
    assert loads["DIV"].gates[0][0] == "Xdiv.Nsqn"


NETLIST = """* made-up cells
.subckt inner a b vdd vss
Ngate b a vss vss nmos_lvt l=20n nfin=3
Nside a vdd b vss nmos_lvt l=20n nfin=2
Cw_a a vss {2*cwire}
.ends inner
.subckt outer pin vdd vss
Xone pin x vdd vss inner
Xtwo x pin vdd vss inner
Cw_pin pin vss 0.4f
.ends outer
"""


def test_net_load_follows_instances_and_wires():
    library = INTEGRATION.cells([NETLIST])
    load = INTEGRATION.net_load(library, "outer", "pin", {"cwire": 0.15e-15})
    assert load.gates == (("Xone.Ngate", 3),)
    assert load.junctions == (("Xone.Nside", 2), ("Xtwo.Ngate", 3), ("Xtwo.Nside", 2))
    assert load.capacitance == pytest.approx(0.4e-15 + 0.3e-15)
    with pytest.raises(INTEGRATION.IntegrationError):
        INTEGRATION.net_load(library, "nokit", "pin", {})
    with pytest.raises(INTEGRATION.IntegrationError):
        INTEGRATION.net_load(library, "outer", "pin", {})
    broken = INTEGRATION.cells([NETLIST.replace("Xtwo x pin vdd vss inner", "Xtwo x pin vdd inner")])
    with pytest.raises(INTEGRATION.IntegrationError):
        INTEGRATION.net_load(broken, "outer", "pin", {"cwire": 0.15e-15})


# Loop power

LOOP_LOG = """held run 1: vctrl 0.37222 V
power_mw = 1.9
power_detector_mw = 1.0
power_pump_mw = 0.03
power_replica_mw = 0.08
power_filter_mw = 2e-06
power_bias_mw = 0.2
power_v2i_mw = 0.5
power_ring_mw = 0.01
power_divider_mw = 0.005
power_buffer_mw = 0.074998
power_sum_error_pct = 0
"""


def test_loop_power_by_block():
    power, whole = INTEGRATION.loop_power(LOOP_LOG)
    assert whole == pytest.approx(1.9e-3)
    assert power["detector"] == pytest.approx(1.0e-3) and power["v2i"] == pytest.approx(0.5e-3)
    assert list(power) == [name for name, _ in INTEGRATION.BLOCKS]


@pytest.mark.parametrize("change", [("power_ring_mw = 0.01\n", ""), ("power_mw = 1.9", "power_mw = 3.8"),
                                    ("power_mw = 1.9\n", "")])
def test_loop_power_that_is_missing_or_does_not_add_up(change):
    with pytest.raises(INTEGRATION.IntegrationError):
        INTEGRATION.loop_power(LOOP_LOG.replace(*change))


# Output before lock

def point(corner, fref, low, high):
    return reference_sweep.Point(corner, fref, 8, 3, 0.35, 2e-6, 2e-6, 2e-6, 10e6, 6e6, 68.0, 2e-12, low, high)


def test_output_spans_take_the_extremes_of_the_range():
    points = [point("tt", 250e6, 3.1e9, 5.0e9), point("tt", 260e6, 2.9e9, 5.6e9), point("tt", 275e6, 3.3e9, 5.2e9),
              point("tt", 300e6, 2.0e9, 7.0e9), point("ss", 262.5e6, 2.5e9, 4.9e9)]
    spans = INTEGRATION.output_spans(points)
    assert spans["tt"] == ((2.9e9, 260e6), (5.6e9, 260e6))
    assert spans["ss"] == ((2.5e9, 262.5e6), (4.9e9, 262.5e6))
    assert INTEGRATION.output_spans(points[::-1])["tt"] == spans["tt"]
    with pytest.raises(INTEGRATION.IntegrationError):
        INTEGRATION.output_spans([point("tt", 300e6, 2.0e9, 7.0e9)])


def test_output_text_needs_every_corner():
    spans = {"tt": ((2.9e9, 260e6), (5.6e9, 260e6)), "ss": ((2.5e9, 262.5e6), (4.9e9, 262.5e6))}
    with pytest.raises(INTEGRATION.IntegrationError):
        INTEGRATION.output_text("command", "build/reference-sweep", spans, "sources")
    spans["ff"] = ((3.5e9, 250e6), (6.5e9, 275e6))
    text = INTEGRATION.output_text("command", "build/reference-sweep", spans, "sources")
    assert text.startswith(".. Generated by command from the cold starts of the reference sweep in "
                           "build/reference-sweep")
    assert "     - 2.90 (REF 260 MHz)" in text and "     - 6.50 (REF 275 MHz)" in text


# Run folders

def test_results_and_folders(tmp_path):
    with pytest.raises(INTEGRATION.IntegrationError):
        INTEGRATION.read_result(tmp_path)
    (tmp_path / INTEGRATION.RESULTS).write_text("{not json")
    with pytest.raises(INTEGRATION.IntegrationError):
        INTEGRATION.read_result(tmp_path)
    with pytest.raises(INTEGRATION.IntegrationError):
        INTEGRATION.bench_folders(tmp_path, "supply_push")
    with pytest.raises(INTEGRATION.IntegrationError):
        INTEGRATION.folder_name(tmp_path)
    assert str(INTEGRATION.folder_name(integration.spice.ROOT / "build" / "x")) == "build/x"


def test_estimate_from_a_model_bench_folder(tmp_path):
    from test_reference_sweep import model_run
    from pudix.blocks import Blocks

    blocks = Blocks.from_json(Path(integration.spice.ROOT) / "tests" / "cases" / "blocks_tt.json")
    result = model_run(tmp_path, blocks)
    estimate = INTEGRATION.read_estimate(tmp_path)
    assert (estimate.corner, estimate.fref_hz, estimate.band, estimate.trim) == ("tt", 262.5e6, 6, 3)
    assert estimate.jitter_s == pytest.approx(result.jitter, rel=2e-3)
    assert isinstance(estimate.transfer, model.Transfer)
    (tmp_path / "transfer.csv").unlink()
    with pytest.raises(reference_sweep.SweepError):
        INTEGRATION.read_estimate(tmp_path)


# Reference input table

def paired_case(rise=0.5, fall=0.1, reset=50.3):
    return {"paired": True, "up_pulses": 3, "dn_pulses": 3, "rising_edges": 3, "unpaired_up": 0, "missing_up": 0,
            "unpaired_dn": 0, "missing_dn": 0, "up_on_falling": 0, "falling_edges": 2, "timed": 3,
            "rise_ps": rise, "fall_ps": fall, "reset_ps": reset}


def double_clocked(rise=9.7):
    return paired_case(rise=rise) | {"paired": False, "unpaired_up": 2, "missing_up": 2, "up_on_falling": 2,
                                     "timed": 1}


def reference_result(corner="tt", **changes):
    cases = {name: paired_case() for name, _, _ in INTEGRATION.REFERENCE_CASES}
    cases["duty50_edge100"] = paired_case(rise=3.9, fall=0.2, reset=50.8)
    for name, _, edge in INTEGRATION.REFERENCE_CASES:
        if edge >= 200e-12:
            cases[name] = double_clocked()
    cases["duty60_edge400"] = double_clocked(rise=11.0) | {"unpaired_up": 3, "up_on_falling": 1}
    cases["duty40_edge200"] = paired_case(rise=4.1) | {"timed": 0, "paired": False, "missing_dn": 3}
    del cases["duty40_edge200"]["rise_ps"], cases["duty40_edge200"]["fall_ps"], cases["duty40_edge200"]["reset_ps"]
    cases.update(changes)
    return {"corner": corner, "cases": cases, "pin_low_f": 0.67e-15, "pin_high_f": 0.93e-15}


def corner_results(**by_corner):
    results = {corner: (reference_result(corner), f"build/r/spec/reference_input/{corner}")
               for corner in ("tt", "ss", "ff")}
    for corner, cases in by_corner.items():
        results[corner][0]["cases"].update(cases)
    return results


def flat_estimate():
    freqs = np.geomspace(0.25e6, 110e6, 48)
    transfer = jitter.textbook_transfer(10e6)
    return INTEGRATION.Estimate("tt", Path("build/x"), 262.5e6, 6, 3, 0.37, 2.5e-12, 4.2e9,
                                model.Transfer(freqs, np.array([transfer(f) for f in freqs])), "model run")


def test_every_duty_at_every_edge_with_the_bench_input_first():
    cases = INTEGRATION.REFERENCE_CASES
    assert cases[0] == (INTEGRATION.NOMINAL, 0.5, pfd.EDGE) and INTEGRATION.NOMINAL == "duty50_edge20"
    assert len({name for name, _, _ in cases}) == 12
    assert {(duty, edge) for _, duty, edge in cases} == {(duty, edge) for duty in (0.4, 0.5, 0.6)
                                                          for edge in (20e-12, 100e-12, 200e-12, 400e-12)}


def test_reference_input_text_gives_every_corner_and_its_failures():
    text, limit = INTEGRATION.reference_input_text("command", corner_results(), flat_estimate(),
                                                   INTEGRATION.pin_loads())
    assert text.startswith(".. Generated by command from signoff sim of the reference_input bench (schematic, "
                           "run folders tt in build/r/spec/reference_input/tt, ss in")
    for corner in ("tt", "ss", "ff"):
        assert f".. list-table:: {corner}\n" in text
    rows = text.split(".. list-table:: tt\n")[1].split(".. list-table:: ss")[0]
    assert "     - +3.90 (+3.40)\n     - +0.20 (+0.10)\n     - 50.8 (+0.50)" in rows
    assert "     - no\n     - 2 (on 2 of 2 falling edges)\n     - 2\n     - +9.70 (+9.20), 1 of 3 cycles" in rows
    assert "     - 3 (on 1 of 2 falling edges)" in rows
    assert "     - no\n     - 0\n     - 0\n     - \n     - \n     - \n" in rows
    assert "Every pulse pairs at 40, 50 and 60% duty with REF edges up to 100 ps at tt, 100 ps at ss and " \
        "100 ps at ff, so 100 ps (0 to 100%) is the slowest edge" in text
    assert "offsets move by 3.40 ps at most" in text
    assert "With 400 ps edges at tt the unpaired UP pulses number 2 at 50%, 2 at 40%, 3 at 60%." in text
    assert -160 < limit < -100 and f"{limit:.1f} dBc/Hz" in text


@pytest.mark.parametrize("order", [("tt", "ff"), ("ff", "tt")])
def test_the_summary_takes_the_largest_move_and_the_slowest_edge_of_every_corner(order):
    moved = {order[0]: {"duty60_edge20": paired_case(rise=-1.5), "duty50_edge100": paired_case(rise=1.0)},
             order[1]: {"duty50_edge100": double_clocked()}, "ss": {"duty50_edge100": paired_case(rise=0.4)}}
    text, _ = INTEGRATION.reference_input_text("command", corner_results(**moved), flat_estimate(),
                                               INTEGRATION.pin_loads())
    assert f"20 ps at {order[1]}" in text and f"100 ps at {order[0]}" in text and "100 ps at ss" in text
    assert "so 20 ps (0 to 100%) is the slowest edge" in text
    assert "offsets move by 2.00 ps at most" in text


def test_reference_input_text_needs_every_corner_and_case_and_a_paired_nominal():
    results = corner_results()
    del results["ff"]
    with pytest.raises(INTEGRATION.IntegrationError, match="ff"):
        INTEGRATION.reference_input_text("command", results, flat_estimate(), INTEGRATION.pin_loads())
    results = corner_results()
    del results["ss"][0]["cases"]["duty40_edge400"]
    with pytest.raises(INTEGRATION.IntegrationError, match="duty40_edge400"):
        INTEGRATION.reference_input_text("command", results, flat_estimate(), INTEGRATION.pin_loads())
    results = corner_results(ss={"duty50_edge20": double_clocked()})
    with pytest.raises(INTEGRATION.IntegrationError, match="ss"):
        INTEGRATION.reference_input_text("command", results, flat_estimate(), INTEGRATION.pin_loads())


# Figures printed by a run

def point_log(run, bench, point, text):
    folder = run / "spec" / bench / point
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_printed_figures_of_every_point(tmp_path, capsys):
    point_log(tmp_path, "loop", "ss_temp_125", "held run\nstatic_phase_error_ps = 4.8\npower_mw = 1.44\n")
    point_log(tmp_path, "loop", "ss_temp_-40", "static_phase_error_ps = 2.5\n")
    found = INTEGRATION.printed_figures(tmp_path, "loop", ["static_phase_error_ps"])
    assert found == {"ss_temp_-40": {"static_phase_error_ps": 2.5}, "ss_temp_125": {"static_phase_error_ps": 4.8}}
    INTEGRATION.show_figures([str(tmp_path), "loop", "static_phase_error_ps"])
    assert "loop ss_temp_125: static_phase_error_ps = 4.8" in capsys.readouterr().out


@pytest.mark.parametrize("log", ["misalign_3sigma_ps = abc\n", "seeds = 40\n", "misalign_3sigma_ps = nan\n",
                                 "misalign_3sigma_ps = 2.9\nmisalign_3sigma_ps = 3.1\n", None])
def test_a_missing_or_garbled_figure_fails(tmp_path, log):
    if log is not None:
        point_log(tmp_path, "mismatch", "tt", log)
    with pytest.raises(INTEGRATION.IntegrationError):
        INTEGRATION.printed_figures(tmp_path, "mismatch", ["misalign_3sigma_ps"])
    with pytest.raises(SystemExit):
        INTEGRATION.main(["figures", str(tmp_path), "mismatch", "misalign_3sigma_ps"])


def push_result(blocks, every):
    return {"band": 6, "vctrl_v": 0.37, "blocks": dict(zip(ring.GROUPS, blocks)), "all": every}


def test_supply_text_needs_every_corner():
    power, whole = INTEGRATION.loop_power(LOOP_LOG)
    blocks = [push_record(-8.6e9, 0.02e9), push_record(1.4e9, 0.5e9, 30e3), push_record(-0.02e9, -0.01e9, 1e6)]
    every = push_record(-7.2e9, 0.5e9, 27e3, 4.2e9)
    estimates = {corner: flat_estimate() for corner in ("tt", "ss", "ff")}
    pushes = {corner: (push_result(blocks, every), f"build/p/{corner}") for corner in ("tt", "ss")}
    with pytest.raises(INTEGRATION.IntegrationError):
        INTEGRATION.supply_text("command", "loop run", power, whole, 0.7, pushes, estimates)
    pushes["ff"] = (push_result(blocks[:2], every), "build/p/ff")
    with pytest.raises(INTEGRATION.IntegrationError):
        INTEGRATION.supply_text("command", "loop run", power, whole, 0.7, pushes, estimates)
    pushes["ff"] = (push_result(blocks, every), "build/p/ff")
    text, limits = INTEGRATION.supply_text("command", "loop run", power, whole, 0.7, pushes, estimates)
    assert "     - 1.429" in text and "     - -7.200" in text and "     - +0.500" in text
    offsets = jitter.offset_grid()
    composed = 0.5e9 - 7.7e9 / (1 + 1j * offsets / 27e3)
    assert limits["tt"] == pytest.approx(INTEGRATION.supply_limit(
        OFFSETS, jitter.high_pass(estimates["tt"].transfer, OFFSETS), 2.5e-12, 4.2e9, composed))

    # the composed pushing tolerates more than the DC figure, and 20 mV at -7.2 MHz/mV moves 4.2 GHz by 3.43%
    assert limits["tt"] > 1.5 * INTEGRATION.supply_limit(
        OFFSETS, jitter.high_pass(estimates["tt"].transfer, OFFSETS), 2.5e-12, 4.2e9, -7.2e9)
    assert "     - -3.43" in text
    # the blocks add up to -7.22 against -7.2 MHz/mV together
    assert "within 0.02 MHz/mV" in text
    assert f"     - {limits['ff'] * 1e9:.1f}" in text