"""Flow bench: the stock ORFS flow on the controller, then OpenSTA on the routed layout at the slow and
the fast corner (one per session, 5% derate), the drive checks and the analog controls' drivers, and the
controller's area, cells and power in lock from a gate-level run of the routed netlist."""

import os
import re
import subprocess
import sys
from pathlib import Path

from pudix import flow_reports as reports
from pudix import gate_level
from pudix.bench.logic import cpu_minutes
from pudix.pin_loads import PINS

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM_PATH = Path("asap7") / "pudix_ctrl" / "base"
DERATE = {"early": 0.95, "late": 1.05}
FB4_LOCK_PS = 1e6 / 1100
REF_LOCK_PS = 4 * FB4_LOCK_PS

# Gate-level run in lock
# The dump spans one wrap of the 12-bit FB4 counter (4096 FB4 periods), so every count bit is seen at its
# mean rate.
MODELS = FLOW_HOME / "platforms" / "asap7" / "verilog" / "stdcell"
TESTBENCH = "pudix_power_tb"
DUMP_CYCLES = 1024
ICARUS_COMPLAINT = re.compile(r"^(SDF (ERROR|WARNING)|Error|ERROR)\b", re.MULTILINE)

# Timing at both ends of the kit, and power at its typical library (0.70 V, 25 C)
SESSIONS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES", "power": "TC_NLDM_LIB_FILES"}

ANALOG_OUTPUTS = [port for _, port, direction in PINS if direction == "out"]


class FlowError(RuntimeError):
    """A flow step or STA session that failed."""


def run(command, log, cwd, env=None):
    """One flow or STA command, with no wall-clock limit: the flow's own iteration counts bound it."""
    with open(log, "w") as output:
        done = subprocess.run(command, cwd=cwd, env=env, stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"{command[0]} exited with {done.returncode} (see {log})")
    return Path(log).read_text()


# A parent make (make test) passes its job count and output sync down through these, and the flow's own
# make then runs its steps out of order, so the flow gets an environment without them.
PARENT_MAKE = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")


def flow_environment():
    return {name: value for name, value in os.environ.items() if name not in PARENT_MAKE}


def make_command(root, work):
    return ["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={root / 'flow' / 'config.mk'}",
            f"PUDIX_ROOT={root}", f"WORK_HOME={work}", f"FLOW_HOME={FLOW_HOME}"]


def library_lists(root, work, folder):
    """The Liberty files of each session, as the flow's own configuration spells them."""
    names = sorted(set(SESSIONS.values()))
    text = run(make_command(root, work) + [f"print-{name}" for name in names], folder / "libraries.log", work,
               flow_environment())
    lists = {}
    for line in text.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names and value.split():
            lists[name] = value.split()
    missing = [name for name in names if name not in lists]
    if missing:
        raise FlowError(f"the flow names no Liberty files for {', '.join(missing)}")
    return lists


def gate_level_run(root, results, folder, delays):
    """The routed netlist in Icarus with the delays of OpenSTA's SDF file, from reset to lock, then a dump
    of DUMP_CYCLES REF cycles in lock under the routed database's names. Returns the dump, the REF cycles
    to lock, the band and trim, and the run's CPU minutes."""
    netlist = results / "6_final.v"
    for needed in (netlist, delays):
        if not needed.is_file():
            raise FlowError(f"no {needed}")
    start = cpu_minutes()
    folder.mkdir(exist_ok=True)
    models = gate_level.cell_models(MODELS, folder)
    text, renamed = gate_level.rename_instances(netlist.read_text())
    (folder / "netlist.v").write_text(text)
    (folder / "icarus.sdf").write_text(gate_level.icarus_sdf(delays.read_text(), renamed))

    image = folder / "power_tb.vvp"
    raw = folder / "run.vcd"
    parameters = {"REF_PS": f"{REF_LOCK_PS:.4f}", "DUMP_CYCLES": str(DUMP_CYCLES)}
    overrides = [f"-P{TESTBENCH}.{name}={value}" for name, value in parameters.items()]
    sources = [root / "flow" / "power_tb.v", folder / "netlist.v", *models]
    run(["iverilog", "-g2012", "-gspecify", "-ginterconnect", "-o", str(image), *overrides,
         *(str(source) for source in sources)], folder / "iverilog.log", folder)
    log = run(["vvp", "-n", str(image), f"+vcd={raw}", f"+sdf={folder / 'icarus.sdf'}"], folder / "locked_run.log",
              folder)
    if ICARUS_COMPLAINT.search(log):
        raise FlowError(f"Icarus did not take every delay (see {folder / 'locked_run.log'})")
    cycles, band, trim, *window = reports.locked_run(log, DUMP_CYCLES, float(parameters["REF_PS"]))
    span = reports.dump_span_ps(raw)
    if any(abs(found - expected) > 1.0 for found, expected in zip(span, window)):
        raise FlowError(f"{raw} spans {span[0]:.0f} to {span[1]:.0f} ps, not the run's window in lock "
                        f"from {window[0]:.0f} to {window[1]:.0f} ps")
    dump = gate_level.restore_scopes(raw, folder / "locked.vcd", renamed)
    raw.unlink()
    return dump, cycles, band, trim, cpu_minutes() - start


def session(name, libraries, results, root, folder, dump=None):
    env = dict(os.environ)
    env.update({
        "PUDIX_LIBS": " ".join(libraries),
        "PUDIX_ODB": str(results / "6_final.odb"),
        "PUDIX_SPEF": str(results / "6_final.spef"),
        "PUDIX_SDC": str(root / "flow" / "pudix_ctrl.sdc"),
        "PUDIX_SDC_OUT": str(folder / f"sta_{name}.sdc"),
        "PUDIX_DERATE_EARLY": str(DERATE["early"]),
        "PUDIX_DERATE_LATE": str(DERATE["late"]),
    })
    if name.startswith("power"):
        env["PUDIX_POWER_REF_PS"] = f"{REF_LOCK_PS:.4f}"
        env["PUDIX_POWER_FB4_PS"] = f"{FB4_LOCK_PS:.4f}"
    if name == "power":
        env["PUDIX_POWER_SDF"] = str(folder / "power.sdf")
    if name == "power_locked":
        env["PUDIX_POWER_VCD"] = str(dump)
        env["PUDIX_POWER_SCOPE"] = f"{TESTBENCH}/dut"
    for needed in ("6_final.odb", "6_final.spef"):
        if not (results / needed).is_file():
            raise FlowError(f"the flow left no {needed} in {results}")
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(root / "flow" / "sta.tcl")]
    return run(command, folder / f"sta_{name}.log", folder, env)


def timing(text, sdc):
    """Worst setup and hold slack in ns, and the derate in percent, of one corner's session."""
    unit = reports.time_unit_ns(reports.section(text, "units"))
    setup = reports.worst_slack(reports.section(text, "setup"), "setup") * unit
    hold = reports.worst_slack(reports.section(text, "hold"), "hold") * unit
    return setup, hold, reports.derate_pct(reports.read(sdc))


def drive(text):
    """Max slew and max capacitance violations of one corner's session, and the analog controls' drivers."""
    counts = reports.drive_violations(reports.section(text, "checks"))
    return counts, reports.drivers(reports.section(text, "drivers"), ANALOG_OUTPUTS)


def power(vectorless, locked):
    """The power sessions' figures (power in lock with the dump's activity and vectorless, in uW, and the
    percentage of nets whose activity came from the dump) and the number of clock-tree nets."""
    if "STA-1452" in locked:
        raise reports.ReportError("a clock's period in the dump differs from the power session's")
    dumped_pct, clock_nets = reports.dumped_nets(reports.section(locked, "activity"))
    return {
        "ctrl_power_uw": reports.total_power_uw(reports.section(locked, "power_locked")),
        "ctrl_power_vectorless_uw": reports.total_power_uw(reports.section(vectorless, "power")),
        "ctrl_power_dumped_nets_pct": dumped_pct,
    }, clock_nets


def driver_lines(by_corner):
    """One line for each analog control: its driving cell in the routed netlist and its slew at each corner."""
    first = next(iter(by_corner.values()))
    for corner, found in by_corner.items():
        cells = {port: found[port][:2] for port in found}
        if cells != {port: first[port][:2] for port in first}:
            raise reports.ReportError(f"the {corner} session reads other drivers from the same layout")
    lines = []
    for port, (instance, cell, _) in first.items():
        slews = ", ".join(f"{found[port][2]:.1f} ps at {corner}" for corner, found in by_corner.items())
        lines.append(f"analog output {port}: {cell} ({instance}), slew {slews}")
    return lines


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise FlowError("SIGNOFF_DIR is not set")
    folder = Path(folder).resolve()
    root = Path.cwd().resolve()
    work = folder / "orfs"
    work.mkdir(parents=True, exist_ok=True)
    results = work / "results" / PLATFORM_PATH
    logs = work / "logs" / PLATFORM_PATH

    # Flow
    run(make_command(root, work), folder / "flow.log", work, flow_environment())
    lists = library_lists(root, work, folder)

    # OpenSTA, one corner a session
    figures = {}
    derates = []
    drivers = {}
    for corner in ("slow", "fast"):
        text = session(corner, lists[SESSIONS[corner]], results, root, folder)
        setup, hold, derate = timing(text, folder / f"sta_{corner}.sdc")
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
        derates.append(derate)
        counts, drivers[corner] = drive(text)
        figures[f"max_slew_violations_{corner}"] = counts["max_slew"]
        figures[f"max_cap_violations_{corner}"] = counts["max_cap"]

    # Power in lock, vectorless and with the activity of the gate-level run
    libraries = lists[SESSIONS["power"]]
    start = cpu_minutes()
    vectorless = session("power", libraries, results, root, folder)
    session_minutes = cpu_minutes() - start
    dump, cycles, band, trim, run_minutes = gate_level_run(root, results, folder / "gate_level",
                                                           folder / "power.sdf")
    start = cpu_minutes()
    locked = session("power_locked", libraries, results, root, folder, dump)
    session_minutes += cpu_minutes() - start
    power_figures, clock_nets = power(vectorless, locked)
    # The dump runs to tens of MB, so it is removed once read
    dump.unlink()

    figures = {
        "route_violations": reports.metric(logs / "5_2_route.json", "detailedroute__route__drc_errors"),
        "derate_pct": min(derates),
        **figures,
        "ctrl_area_um2": reports.metric(logs / "6_report.json", "finish__design__instance__area__stdcell"),
        "ctrl_cells": reports.metric(logs / "6_report.json", "finish__design__instance__count__stdcell"),
        **power_figures,
        "locked_run_cpu_minutes": run_minutes,
        "power_session_cpu_minutes": session_minutes,
        "cpu_minutes": cpu_minutes(),
    }
    for line in driver_lines(drivers):
        print(line)
    print(f"gate-level run: lock {cycles} REF cycles after the reset release at band {band} and trim {trim}, "
          f"then {DUMP_CYCLES} REF cycles dumped in lock")
    print(f"activity: {clock_nets} clock-tree nets take their clock's activity, and every other net the dump's")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, reports.ReportError, gate_level.GateLevelError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
