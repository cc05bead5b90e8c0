"""Flow bench: the stock ORFS flow on the controller, then OpenSTA on the routed layout at the slow and
the fast corner (one per session, 5% derate), the drive checks and the analog controls' drivers, and the
controller's area, cells and power."""

import os
import subprocess
import sys
from pathlib import Path

from pudix import flow_reports as reports
from pudix.bench.logic import cpu_minutes
from pudix.pin_loads import PINS

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM_PATH = Path("asap7") / "pudix_ctrl" / "base"
DERATE = {"early": 0.95, "late": 1.05}
FB4_LOCK_PS = 1e6 / 1100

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


def session(name, libraries, results, root, folder):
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
    if name == "power":
        env["PUDIX_POWER_FB4_PS"] = f"{FB4_LOCK_PS:.2f}"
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
    power = session("power", lists[SESSIONS["power"]], results, root, folder)

    figures = {
        "route_violations": reports.metric(logs / "5_2_route.json", "detailedroute__route__drc_errors"),
        "derate_pct": min(derates),
        **figures,
        "ctrl_area_um2": reports.metric(logs / "6_report.json", "finish__design__instance__area__stdcell"),
        "ctrl_cells": reports.metric(logs / "6_report.json", "finish__design__instance__count__stdcell"),
        "ctrl_power_uw": reports.total_power_uw(reports.section(power, "power")),
        "cpu_minutes": cpu_minutes(),
    }
    for line in driver_lines(drivers):
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, reports.ReportError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
