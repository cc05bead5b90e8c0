import subprocess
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


# Power with the activity of the gate-level run in lock

def power_log():
    return (CASES / "sta_power_locked.log").read_text()


def run_log():
    return (CASES / "locked_run.log").read_text()


def test_power_in_lock_from_the_dump_and_vectorless():
    vectorless = (CASES / "sta_power.log").read_text()
    figures, clock_nets = flow.power(vectorless, power_log())
    assert figures["ctrl_power_uw"] == pytest.approx(333.0)
    assert figures["ctrl_power_vectorless_uw"] == pytest.approx(618.0)
    assert figures["ctrl_power_dumped_nets_pct"] == pytest.approx(100 * 2703 / 2726)
    assert clock_nets == 23


def wrapped(name, text):
    return f"pudix begin {name}\n{text}pudix end {name}\n"


def test_power_takes_each_figure_from_its_own_session():
    vectorless = reports.section((CASES / "sta_power.log").read_text(), "power")
    locked = reports.section(power_log(), "power_locked")
    activity = wrapped("activity", reports.section(power_log(), "activity"))
    figures, _ = flow.power(wrapped("power", locked), activity + wrapped("power_locked", vectorless))
    assert figures["ctrl_power_uw"] == pytest.approx(618.0)
    assert figures["ctrl_power_vectorless_uw"] == pytest.approx(333.0)


def test_power_fails_without_its_sections_or_on_a_clock_period_warning():
    vectorless = (CASES / "sta_power.log").read_text()
    for marker in ("pudix end activity", "pudix begin power_locked"):
        with pytest.raises(reports.ReportError):
            flow.power(vectorless, power_log().replace(marker, ""))
    with pytest.raises(reports.ReportError):
        flow.power(vectorless.replace("pudix end power", ""), power_log())
    with pytest.raises(reports.ReportError):
        flow.power(power_log(), power_log())
    warned = power_log().replace("Annotated 9559", "[WARNING STA-1452] clock fb4 vcd period 909.090 differs from "
                                                   "SDC clock period 2000.000\nAnnotated 9559")
    with pytest.raises(reports.ReportError, match="period"):
        flow.power(vectorless, warned)


def test_dumped_nets_with_every_net_from_the_dump_or_a_clock():
    assert reports.dumped_nets("signal_nets 10\ndumped_nets 8\nclock_nets 2\nunconnected_nets 2\n") == (80.0, 2)
    assert reports.dumped_nets("signal_nets 4\ndumped_nets 4\nclock_nets 0\nunconnected_nets 0\n") == (100.0, 0)


GARBLED_ACTIVITY = [
    ("dumped_nets 2703", "dumped_nets 2702"),
    ("dumped_nets 2703", "dumped_nets 2702\nnot_dumped _0007_ propagated"),
    ("dumped_nets 2703", "dumped_nets 0\nclock_nets 2703"),
    ("clock_nets 23\n", ""),
    ("signal_nets 2726", "signal nets 2726"),
    ("clock_nets 23", "clock_nets 23\nclock_nets 23"),
    ("unconnected_nets 2", "unconnected_nets 2\nnot_dumped net386"),
]


def test_garbled_or_partly_dumped_activity_fails():
    text = reports.section(power_log(), "activity")
    for old, new in GARBLED_ACTIVITY:
        assert old in text
        with pytest.raises(reports.ReportError):
            reports.dumped_nets(text.replace(old, new))
    with pytest.raises(reports.ReportError, match="_0007_ \\(propagated\\)"):
        reports.dumped_nets(text.replace("dumped_nets 2703", "dumped_nets 2702\nnot_dumped _0007_ propagated"))
    with pytest.raises(reports.ReportError):
        reports.dumped_nets("")


def test_locked_run_reads_the_lock_and_the_dump_window():
    cycles, band, trim, start, end = reports.locked_run(run_log(), 1024, 3636.3636)
    assert (cycles, band, trim) == (678, 7, 2)
    assert start == pytest.approx(2725454.818)
    assert end - start == pytest.approx(1024 * 3636.3636, abs=1.0)


@pytest.mark.parametrize("change", [
    {"cycles": 512},
    {"ref_ps": 3636.0},
    {"text": lambda text: text.replace("pudix power: lock 678", "pudix power: no lock within 2000")},
    {"text": lambda text: text + "pudix power: dumped 1024 REF cycles in lock from 1.000 ps to 2.000 ps\n"},
    {"text": lambda text: text.replace("dumped 1024", "dumped 1,024")},
    {"text": lambda text: ""},
])
def test_locked_run_without_a_whole_window_in_lock_fails(change):
    text = change.get("text", lambda text: text)(run_log())
    with pytest.raises(reports.ReportError):
        reports.locked_run(text, change.get("cycles", 1024), change.get("ref_ps", 3636.3636))


DUMP = """$date
	Wed Dec 23 06:56:49 2026
$end
$timescale
	{scale}
$end
$scope module pudix_power_tb $end
$scope module dut $end
$var wire 1 ! fb4 $end
$var wire 1 # penable $end
$upscope $end
$upscope $end
$enddefinitions $end
{changes}"""


def test_dump_span_in_ps(tmp_path):
    path = tmp_path / "locked.vcd"
    path.write_text(DUMP.format(scale="1fs", changes="#2725451820\n$dumpvars\n0!\n0#\n$end\n#2725679093\n1!\n"
                                                      "#3656359980\n0!\n"))
    assert reports.dump_span_ps(path) == (pytest.approx(2725451.82), pytest.approx(3656359.98))
    path.write_text(DUMP.format(scale="10 ps", changes="#5\n0!\n#40\n1!\n"))
    assert reports.dump_span_ps(path) == (pytest.approx(50.0), pytest.approx(400.0))


def test_dump_span_reads_a_time_stamp_across_its_first_block(tmp_path):
    path = tmp_path / "locked.vcd"
    head = DUMP.format(scale="1ps", changes="")
    filler = "$comment padding $end\n" * (((1 << 20) - len(head) - 100) // 22)
    # The first stamp starts two bytes before the first MB ends, so a search of that MB alone reads #1
    padding = (1 << 20) - len(head) - len(filler) - 3
    text = head + filler + " " * padding + "\n#123456\n1!\n#123999\n0!\n"
    assert text[(1 << 20) - 2:1 << 20] == "#1"
    path.write_text(text)
    assert reports.dump_span_ps(path) == (pytest.approx(123456.0), pytest.approx(123999.0))


@pytest.mark.parametrize("text", [
    "",
    DUMP.format(scale="1fs", changes=""),
    DUMP.format(scale="1fs", changes="#100\n0!\n"),
    DUMP.format(scale="1 parsec", changes="#100\n0!\n#200\n1!\n"),
    DUMP.format(scale="1fs", changes="#100\n0!\n#200\n1!\n").replace("$timescale", "$comment"),
])
def test_empty_or_garbled_dump_fails(tmp_path, text):
    path = tmp_path / "locked.vcd"
    path.write_text(text)
    with pytest.raises(reports.ReportError):
        reports.dump_span_ps(path)
    with pytest.raises(reports.ReportError):
        reports.dump_span_ps(tmp_path / "absent.vcd")


def power_testbench(tmp_path, **parameters):
    """The power testbench on the controller's RTL, as (exit status, log, dump)."""
    from pudix import rtl

    sdf = tmp_path / "empty.sdf"
    sdf.write_text('(DELAYFILE (SDFVERSION "3.0") (DESIGN "pudix_ctrl") (DIVIDER /) (TIMESCALE 1ps))\n')
    image = tmp_path / "tb.vvp"
    overrides = [f"-P{flow.TESTBENCH}.{name}={value}" for name, value in parameters.items()]
    flow.run(["iverilog", "-g2012", "-o", str(image), *overrides, str(rtl.ROOT / "flow" / "power_tb.v"),
              *(str(source) for source in rtl.SOURCES)], tmp_path / "iverilog.log", tmp_path)
    dump = tmp_path / "locked.vcd"
    done = subprocess.run(["vvp", "-n", str(image), f"+vcd={dump}", f"+sdf={sdf}"], cwd=tmp_path,
                          capture_output=True, text=True)
    return done.returncode, done.stdout, dump


def test_power_testbench_locks_the_rtl_and_dumps_its_window(tmp_path):
    status, log, dump = power_testbench(tmp_path, REF_PS="3636.3636", DUMP_CYCLES=64)
    assert status == 0
    cycles, band, trim, start, end = reports.locked_run(log, 64, 3636.3636)
    assert (cycles, band, trim) == (678, 7, 3)
    assert reports.dump_span_ps(dump) == (pytest.approx(start, abs=1.0), pytest.approx(end, abs=1.0))


def test_power_testbench_fails_without_lock(tmp_path):
    status, log, dump = power_testbench(tmp_path, LOCK_LIMIT=100)
    assert status != 0
    assert "no lock within 100 REF cycles" in log
    assert not dump.exists()
