"""Loss of lock after a reference step beyond the band's reach, with and without auto-recover."""

import argparse
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pudix import cosim
from pudix.bench import model as model_bench
from pudix.blocks import Blocks
from pudix.model import RATIO, Loop
from pudix.spice import ROOT

CORNERS = ("tt", "ss", "ff")
START_HZ = 250e6

# Steps at least REACH_MARGIN beyond what the band chosen at 250 MHz gives with vctrl at a rail. They lie
# outside the specified reference range, because at tt and ff that band reaches the whole of it.
STEPS_HZ = {"tt": 310e6, "ss": 295e6, "ff": 335e6}
REACH_MARGIN = 0.04

STEP_AFTER_LOCK_US = 1.0
HOLD_US = 5.0
STOP_US = 14.0
CTRL_ADDRESS = 0
CTRL_ENABLE_ONLY = 0x0001
FIRST_ACCESS_US = 0.05
STATE_SHIFT = 4
STATE_NAMES = ("OFF", "BIAS", "SEARCH", "GAIN_LOW", "GAIN_HIGH", "RELEASE", "TRACK", "LOCKED", "FAIL")
TRACE = "recovery_{corner}_{case}.csv"
TRACE_COLUMNS = ("t_us", "ref_mhz", "band", "trim", "vctrl", "lock", "lost")
CASES = {"auto": "auto-recover", "held": "no auto-recover"}


class RecoveryError(cosim.CosimError):
    """A recovery record that is missing an event, or a step that does not leave the band's reach."""


# Measurements on one run record

def step_time(run, kind="reference_frequency"):
    """When the reference step took effect, from release."""
    times = [time for name, time in run.record.get("fired", []) if name == kind]
    if len(times) != 1:
        raise RecoveryError(f"{run.name}: the step {kind} took effect {len(times)} times, not once")
    return float(times[0])


def lock_before(run, step):
    if run.lock_at(step) != 1:
        raise RecoveryError(f"{run.name}: lock is not asserted when the step is made")


def time_to_lost(run, step):
    """From the step to the first STATUS read that shows lost."""
    lock_before(run, step)
    earlier = run.first_status(cosim.STATUS_LOST)
    if earlier is not None and earlier < step:
        raise RecoveryError(f"{run.name}: lost is already set before the step")
    lost = run.first_status(cosim.STATUS_LOST, after=step)
    if lost is None:
        raise RecoveryError(f"{run.name}: no STATUS read after the step shows lost")
    return lost - step


def time_to_lock_low(run, step):
    """From the step to the fall of the lock output."""
    lock_before(run, step)
    falls = [time for time in run.lock_falls() if time >= step]
    if not falls:
        raise RecoveryError(f"{run.name}: lock never falls after the step")
    return falls[0] - step


def time_to_relock(run, step):
    """From the step to lock asserted again, which must hold to the end of the run, and the lock time
    after the step (the later of that and the phase error settled within SETTLED_S)."""
    low = step + time_to_lock_low(run, step)
    rises = [time for time in run.lock_rises() if time > low]
    if not rises or run.lock_at(run.stop_s) != 1:
        raise RecoveryError(f"{run.name}: lock is not asserted again after the step")

    # Lock stays high for a few windows after the step while DIV slips, so only the new lock is checked
    again = (run.cycles["lock"] == 1) & (run.times > low)
    if cosim.slip_range(run.times, run.div_edges, again) > 1:
        raise RecoveryError(f"{run.name}: lock asserted again while DIV slips against REF")
    after = run.times > step
    settled = cosim.settled_time(run.times[after], run.phase_errors()[after], run.closed[after])
    if settled is None:
        raise RecoveryError(f"{run.name}: the phase error is not within +-{cosim.SETTLED_S * 1e12:g} ps at the end")
    return rises[-1] - step, max(rises[-1], settled) - step


def status_levels(run, bit):
    """A STATUS bit at every reference cycle, as last read."""
    if not run.polls:
        raise RecoveryError(f"{run.name}: no STATUS read was made")
    times = np.array([time for time, _ in run.polls])
    bits = np.array([word >> bit & 1 for _, word in run.polls])
    index = np.searchsorted(times, run.times, side="right") - 1
    return np.where(index >= 0, bits[np.clip(index, 0, None)], 0)


def band_reach(blocks, band):
    """Reference frequencies that a band gives at vctrl 0 and at VDD, on the model's ring table."""
    loop = Loop(blocks)
    return tuple(loop.ring(band, vctrl)[0] / RATIO for vctrl in (0.0, blocks.vdd))


def check_step(blocks, band, start_hz, step_hz):
    """Raise unless the step leaves the band's reach by REACH_MARGIN."""
    low, high = band_reach(blocks, band)
    if not (step_hz > high * (1 + REACH_MARGIN) or step_hz < low * (1 - REACH_MARGIN)):
        raise RecoveryError(f"a step from {start_hz / 1e6:g} to {step_hz / 1e6:g} MHz stays within "
                            f"{REACH_MARGIN:.0%} of band {band}'s reach ({low / 1e6:.1f} to {high / 1e6:.1f} MHz)")
    return low, high


@dataclass(frozen=True)
class Outcome:
    corner: str
    case: str
    start_hz: float
    step_hz: float
    band_before: int
    reach_hz: tuple
    lost_s: float
    lock_low_s: float
    relock_s: float | None
    relock_settled_s: float | None
    band_after: int
    trim_after: int
    vctrl_after: float
    lock_end: int
    lost_end: int
    state_end: str
    stop_s: float


def outcome(run, corner, case, blocks):
    step = step_time(run)
    before = run.times <= step
    band = int(run.cycles["band"][before][-1])
    reach = check_step(blocks, band, run.fref_hz, STEPS_HZ[corner])
    relock = settled = None
    if case == "auto":
        relock, settled = time_to_relock(run, step)
    else:
        control = run.transfer("ctrl read")
        if not control["done"] or control["data"] != CTRL_ENABLE_ONLY:
            raise RecoveryError(f"{run.name}: CTRL reads {control['data']!r}, not 0x{CTRL_ENABLE_ONLY:04x}")
    status = run.last_status()
    state = status >> STATE_SHIFT & 0xF
    return Outcome(corner, case, run.fref_hz, STEPS_HZ[corner], band, reach, time_to_lost(run, step),
                   time_to_lock_low(run, step), relock, settled, int(run.cycles["band"][-1]),
                   int(run.cycles["trim"][-1]), run.final("vctrl"), run.lock_at(run.stop_s),
                   status >> cosim.STATUS_LOST & 1, STATE_NAMES[state] if state < len(STATE_NAMES) else str(state),
                   run.stop_s - step)


# Runs

def plans(corner, blocks_path):
    step = cosim.action("reference_frequency", after_lock_us=STEP_AFTER_LOCK_US, value=STEPS_HZ[corner])
    hold = STEP_AFTER_LOCK_US + HOLD_US
    disable = [cosim.transfer("ctrl", CTRL_ADDRESS, CTRL_ENABLE_ONLY, at_us=FIRST_ACCESS_US),
               cosim.transfer("ctrl read", CTRL_ADDRESS)]
    return {
        "auto": cosim.plan(f"{corner} {CASES['auto']}", blocks_path, START_HZ, stop_us=STOP_US,
                           stop_after_lock_us=hold, poll_cycles=1, actions=[step]),
        "held": cosim.plan(f"{corner} {CASES['held']}", blocks_path, START_HZ, stop_us=STOP_US,
                           stop_after_lock_us=hold, poll_cycles=1, actions=[step], transfers=disable),
    }


def write_trace(run, path):
    step = step_time(run)
    lost = status_levels(run, cosim.STATUS_LOST)
    reference = np.append(1 / np.diff(run.times), np.nan)
    lines = [",".join(TRACE_COLUMNS)]
    for index, time in enumerate(run.times):
        lines.append(f"{(time - step) * 1e6:.5f},{reference[index] / 1e6:.3f},{int(run.cycles['band'][index])},"
                     f"{int(run.cycles['trim'][index])},{run.cycles['vctrl'][index]:.5f},"
                     f"{int(run.cycles['lock'][index])},{int(lost[index])}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_trace(path):
    """Columns of a trace written by write_trace, times from the step."""
    path = Path(path)
    if not path.is_file():
        raise RecoveryError(f"{path} does not exist")
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    if len(lines) < 3 or tuple(lines[0].split(",")) != TRACE_COLUMNS:
        raise RecoveryError(f"{path} is not a recovery trace")
    try:
        rows = np.array([[float(word) for word in line.split(",")] for line in lines[1:]])
    except ValueError:
        raise RecoveryError(f"{path} has a row that is not numbers") from None
    if rows.shape[1] != len(TRACE_COLUMNS) or not np.all(np.isfinite(np.delete(rows, 1, axis=1))):
        raise RecoveryError(f"{path} has a row that can't be read")
    return {name: rows[:, index] for index, name in enumerate(TRACE_COLUMNS)}


# Table

def _time(value, unit=1e-6, digits=3):
    if value is None:
        return "none"
    return f"{value / unit:.{digits}f}"


def table(outcomes, failures, run_name, command, name=None):
    if not outcomes:
        raise RecoveryError("no outcome to tabulate")
    lines = [f".. Generated by {command} from {run_name}. Do not edit by hand: rerun the command.", "",
             "Each case is the controller RTL in Icarus against the loop model, on the logic bench's block figures "
             f"of the corner ({name or run_name}). The loop locks from a cold start at {START_HZ / 1e6:g} MHz, and "
             f"{STEP_AFTER_LOCK_US:g} us after lock is first asserted the reference steps to a frequency that the "
             "locked band can't reach with vctrl at either rail. These steps lie outside the specified reference "
             "range, because at tt and ff the locked band reaches the whole of it between the rails. Times are "
             "counted from the first reference edge at the new frequency. The time to lost is that of the first "
             "STATUS read showing it (reads are 3 reference cycles apart), and the lock time after the step is the "
             f"later of lock asserted again and the phase error settled within +-{cosim.SETTLED_S * 1e12:g} ps.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - CTRL", "     - REF step (MHz)", "     - Band before (reach, MHz)",
             "     - Lock low after (ns)", "     - Lost read after (ns)", "     - Lock again after (us)",
             "     - Lock time after the step (us)", "     - Band, trim at the end",
             "     - End state"]
    for item in outcomes:
        step = f"{item.start_hz / 1e6:g} to {item.step_hz / 1e6:g} ({item.step_hz / item.start_hz - 1:+.0%})"
        reach = f"{item.band_before} ({item.reach_hz[0] / 1e6:.0f} to {item.reach_hz[1] / 1e6:.0f})"
        end = (f"lock {item.lock_end}, lost {item.lost_end}, {item.state_end}, vctrl {item.vctrl_after:.3f} V, "
               f"{item.stop_s * 1e6:.1f} us after the step")
        cells = [item.corner, CASES[item.case], step, reach, _time(item.lock_low_s, 1e-9, 0),
                 _time(item.lost_s, 1e-9, 0), _time(item.relock_s), _time(item.relock_settled_s),
                 f"{item.band_after}, {item.trim_after}", end]
        lines += [f"   * - {cells[0]}"] + [f"     - {cell}" for cell in cells[1:]]
    if failures:
        lines += ["", "These cases did not give figures:", ""] + [f"* {failure}" for failure in failures]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--blocks", default=str(ROOT / "tests" / "cases" / "blocks_{corner}.json"),
                        help="block figures, with {corner} in the path")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--output-table", type=Path, required=True)
    parser.add_argument("--output-folder", type=Path, required=True)
    parser.add_argument("--name", help="how the run was made, for the table's first line")
    arguments = parser.parse_args(argv)
    folder = arguments.output_folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    corners = [corner for corner in arguments.corners.split(",") if corner]
    unknown = [corner for corner in corners if corner not in STEPS_HZ]
    if unknown:
        raise RecoveryError(f"no step is set for {', '.join(unknown)}")
    blocks = {corner: Path(arguments.blocks.format(corner=corner)).resolve() for corner in corners}
    figures = {corner: Blocks.from_json(path) for corner, path in blocks.items()}
    every = [(corner, case, plan) for corner in corners for case, plan in plans(corner, blocks[corner]).items()]
    runs = cosim.run_plans([plan for _, _, plan in every], folder / "cosim", keep_errors=True)

    outcomes, failures = [], []
    for (corner, case, _), run in zip(every, runs):
        try:
            if isinstance(run, Exception):
                raise run
            outcomes.append(outcome(run, corner, case, figures[corner]))
            write_trace(run, folder / TRACE.format(corner=corner, case=case))
        except cosim.CosimError as error:
            failures.append(f"{corner}, {CASES[case]}: {error}")

    command = shlex.join(["python3", "-m", "pudix.recovery"] + (sys.argv[1:] if argv is None else argv))
    sources = [f"{corner} block figures from {figures[corner].generated_by}" for corner in corners]
    runs = "; ".join(([arguments.name] if arguments.name else []) + sources)
    arguments.output_table.write_text(table(outcomes, failures, runs, command, arguments.name))
    print(f"{len(outcomes)} cases, {len(failures)} failed, {model_bench.cpu_minutes():.2f} CPU minutes")
    for failure in failures:
        print(f"recovery: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
