import sys
from pathlib import Path

import pytest

from pudix import flow_reports as reports
from pudix.bench import flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def slow_log():
    return (CASES / "sta_slow.log").read_text()


def test_slow_corner_figures_in_ns():
    setup, hold, derate = flow.timing(slow_log(), CASES / "sta_slow.sdc")
    assert setup == pytest.approx(-0.0123)
    assert hold == pytest.approx(0.01654)
    assert derate == pytest.approx(5.0)


def test_time_unit_scales_the_slack():
    assert reports.time_unit_ns(" time 1ps\n") == pytest.approx(1e-3)
    assert reports.time_unit_ns(" time 1ns\n") == pytest.approx(1.0)
    assert reports.time_unit_ns(" time 10ps\n") == pytest.approx(1e-2)
    in_ns = slow_log().replace(" time 1ps", " time 1ns")
    setup, _, _ = flow.timing(in_ns, CASES / "sta_slow.sdc")
    assert setup == pytest.approx(-12.3)


@pytest.mark.parametrize("check, worst", [("setup", -12.30), ("hold", 16.54)])
def test_worst_path_in_both_orders(check, worst):
    text = reports.section(slow_log(), check)
    assert reports.worst_slack(text, check) == pytest.approx(worst)
    reversed_text = "\n".join(reversed(text.splitlines()))
    header = [line for line in text.splitlines() if "group" in line][0]
    rows = [line for line in reversed_text.splitlines() if "(MET)" in line or "(VIOLATED)" in line]
    assert reports.worst_slack(header + "\n" + "\n".join(rows), check) == pytest.approx(worst)


def test_missing_section_fails():
    text = slow_log().replace("pudix end hold", "")
    with pytest.raises(reports.ReportError):
        flow.timing(text, CASES / "sta_slow.sdc")
    with pytest.raises(reports.ReportError):
        reports.time_unit_ns(reports.section(slow_log().replace(" time 1ps", ""), "units"))


@pytest.mark.parametrize("garble", [
    ("-12.30 (VIOLATED)", "-12.30"),
    ("-12.30 (VIOLATED)", "12.30 (VIOLATED)"),
    ("478.13  -12.30", "478.13  -1.23"),
    ("prdata[11] (output)", "Error: prdata[11] has no delay\nprdata[11] (output)"),
    ("prdata[11] (output)", "[ERROR STA-0001] prdata[11] has no delay\nprdata[11] (output)"),
])
def test_garbled_setup_report_fails(garble):
    text = reports.section(slow_log(), "setup").replace(*garble)
    with pytest.raises(reports.ReportError):
        reports.worst_slack(text, "setup")


def test_empty_or_wrong_side_report_fails():
    with pytest.raises(reports.ReportError):
        reports.worst_slack("No paths found.\n", "setup")
    with pytest.raises(reports.ReportError):
        reports.worst_slack("", "hold")
    with pytest.raises(reports.ReportError):
        reports.worst_slack(reports.section(slow_log(), "setup"), "hold")


def test_derate_needs_both_sides_of_cells_and_nets():
    assert reports.derate_pct("set_timing_derate -early 0.9000\nset_timing_derate -late 1.0500\n") == pytest.approx(5.0)
    assert reports.derate_pct("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0800\n") == pytest.approx(5.0)
    with pytest.raises(reports.ReportError):
        reports.derate_pct("set_timing_derate -late 1.0500\n")
    with pytest.raises(reports.ReportError):
        reports.derate_pct("set_timing_derate -cell_delay -early 0.9500\nset_timing_derate -cell_delay -late 1.0500\n")
    with pytest.raises(reports.ReportError):
        reports.derate_pct("")


def test_power_total_in_microwatts():
    text = reports.section((CASES / "sta_power.log").read_text(), "power")
    assert reports.total_power_uw(text) == pytest.approx(618.0)
    with pytest.raises(reports.ReportError):
        reports.total_power_uw(text.replace("6.18e-04 100.0%", "3.09e-04 100.0%"))
    with pytest.raises(reports.ReportError):
        reports.total_power_uw(text.replace("Power (Watts)", "Power"))
    with pytest.raises(reports.ReportError):
        reports.total_power_uw("")


ROUNDED = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Total                  3.76e-04   3.31e-04   2.70e-07   {total} 100.0%
"""


def test_power_total_within_the_rounding_of_its_printed_parts():
    # The parts sum to 7.0727e-04, and each of the four figures may be off by 0.005e-04 in print
    assert reports.total_power_uw(ROUNDED.format(total="7.08e-04")) == pytest.approx(708.0)
    assert reports.total_power_uw(ROUNDED.format(total="7.06e-04")) == pytest.approx(706.0)
    for total in ("7.10e-04", "7.04e-04", "1.42e-03", "3.54e-04"):
        with pytest.raises(reports.ReportError, match="sum of its parts"):
            reports.total_power_uw(ROUNDED.format(total=total))


def test_half_unit_of_printed_numbers():
    assert reports.half_unit("3.76e-04") == pytest.approx(0.5e-6)
    assert reports.half_unit("0.125") == pytest.approx(0.5e-3)
    assert reports.half_unit("12") == pytest.approx(0.5)
    assert reports.half_unit("2.7E+02") == pytest.approx(5.0)
    for garbled in ("", "3.7.6", "e-04", "abc"):
        with pytest.raises(reports.ReportError):
            reports.half_unit(garbled)


def test_metrics_must_be_numbers(tmp_path):
    path = CASES / "6_report.json"
    assert reports.metric(path, "finish__design__instance__count__stdcell") == 2715
    assert reports.metric(path, "finish__design__instance__area__stdcell") == pytest.approx(301.25)
    with pytest.raises(reports.ReportError):
        reports.metric(path, "finish__timing__setup__ws")
    with pytest.raises(reports.ReportError):
        reports.metric(path, "detailedroute__route__drc_errors")
    with pytest.raises(reports.ReportError):
        reports.metric(tmp_path / "absent.json", "finish__design__instance__count__stdcell")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"finish__design__instance__count__stdcell": 27')
    with pytest.raises(reports.ReportError):
        reports.metric(garbled, "finish__design__instance__count__stdcell")


def test_flow_environment_drops_a_parent_make(monkeypatch):
    monkeypatch.setenv("MAKEFLAGS", "-j2 --output-sync=target")
    monkeypatch.setenv("MAKELEVEL", "1")
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    env = flow.flow_environment()
    assert "MAKEFLAGS" not in env and "MAKELEVEL" not in env
    assert env["PDK_ROOT"] == "/opt/pdk"


def test_run_returns_the_log_and_fails_on_exit_status(tmp_path):
    text = flow.run([sys.executable, "-c", "print('routed')"], tmp_path / "good.log", tmp_path)
    assert text == "routed\n"
    with pytest.raises(flow.FlowError, match="exited with 3"):
        flow.run([sys.executable, "-c", "import sys; print('stopped'); sys.exit(3)"], tmp_path / "bad.log", tmp_path)
    assert (tmp_path / "bad.log").read_text() == "stopped\n"


def test_run_passes_its_environment(tmp_path):
    env = {"PATH": "/usr/bin:/bin", "PUDIX_PROBE": "fb4"}
    text = flow.run([sys.executable, "-c", "import os; print(os.environ['PUDIX_PROBE'])"], tmp_path / "env.log",
                    tmp_path, env)
    assert text == "fb4\n"


def test_drive_checks_count_each_listed_violation():
    counts, drivers = flow.drive(slow_log())
    assert counts == {"max_slew": 2, "max_cap": 1}
    assert drivers["band[3]"] == ("output280", "BUFx2_ASAP7_75t_R", pytest.approx(368.04))
    assert drivers["pon"][1] == "BUFx4_ASAP7_75t_R"
    assert list(drivers) == flow.ANALOG_OUTPUTS


def test_drive_checks_with_nothing_listed_read_zero():
    assert reports.drive_violations("max_slew_violations 0\nmax_cap_violations 0\n") == {"max_slew": 0, "max_cap": 0}


GARBLED_CHECKS = [
    ("max_slew_violations 2", "max_slew_violations 3"),
    ("max_cap_violations 1", "max_cap_violations 0"),
    ("max_cap_violations 1\n", ""),
    ("max_slew_violations 2", "max slew violation count 2"),
    ("-51.52 (VIOLATED)", "-5.15 (VIOLATED)"),
    ("-8.42 (VIOLATED)", "8.42 (MET)"),
    ("max capacitance\n", "max capacity\n"),
    ("max_cap_violations 1", "max_cap_violations 1\nmax_cap_violations 1"),
]


def test_garbled_drive_checks_fail():
    text = reports.section(slow_log(), "checks")
    for old, new in GARBLED_CHECKS:
        assert old in text
        with pytest.raises(reports.ReportError):
            reports.drive_violations(text.replace(old, new))


def test_missing_drive_sections_fail():
    with pytest.raises(reports.ReportError):
        flow.drive(slow_log().replace("pudix end checks", ""))
    with pytest.raises(reports.ReportError):
        flow.drive(slow_log().replace("pudix begin drivers", ""))
    with pytest.raises(reports.ReportError):
        reports.drive_violations("")


@pytest.mark.parametrize("garble", [
    ("driver pon output285 BUFx4_ASAP7_75t_R 139.90\n", ""),
    ("driver pon output285 BUFx4_ASAP7_75t_R 139.90", "driver pon output285 BUFx4_ASAP7_75t_R 139.90\n"
                                                     "driver pon output290 BUFx2_ASAP7_75t_R 139.90"),
    ("driver pon output285 BUFx4_ASAP7_75t_R 139.90", "driver pon output285 BUFx4_ASAP7_75t_R"),
    ("driver pon output285", "driver lock output285"),
])
def test_garbled_driver_list_fails(garble):
    text = reports.section(slow_log(), "drivers").replace(*garble)
    with pytest.raises(reports.ReportError):
        reports.drivers(text, flow.ANALOG_OUTPUTS)


def test_driver_lines_need_the_same_cells_at_both_corners():
    _, slow = flow.drive(slow_log())
    fast = {port: (instance, cell, slew / 2) for port, (instance, cell, slew) in slow.items()}
    lines = flow.driver_lines({"slow": slow, "fast": fast})
    assert lines[3] == "analog output band[3]: BUFx2_ASAP7_75t_R (output280), slew 368.0 ps at slow, 184.0 ps at fast"
    fast["pon"] = ("output285", "BUFx2_ASAP7_75t_R", 70.0)
    with pytest.raises(reports.ReportError):
        flow.driver_lines({"slow": slow, "fast": fast})
