"""The logic bench's temperature scenario over the reference range in 1 MHz steps, with its room table."""

import argparse
import shlex
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from pudix import cosim
from pudix.bench import logic
from pudix.blocks import Blocks
from pudix.spice import ROOT

LOW_MHZ, HIGH_MHZ, STEP_MHZ = 250, 275, 1
LOSING = ("no lost", "lock held")
CSV = "temperature_room.csv"
CSV_COLUMNS = ("process", "from_c", "to_c", "reference_mhz", "drift_mv", "band", "room_pct", "loses_lock", "judged")


class SweepError(cosim.CosimError):
    """A sweep with nothing to tabulate, or a case record that can't be read."""


@dataclass(frozen=True)
class Outcome:
    process: str
    first: int
    second: int
    reference_mhz: float
    drift_mv: float
    room_pct: float | None = None
    band: int | None = None
    failed: tuple = ()
    error: str | None = None

    @property
    def name(self):
        return (f"{self.process} from {self.first} C to {self.second} C at {self.reference_mhz:g} MHz, "
                f"supply {self.drift_mv:+g} mV")

    @property
    def judged(self):
        return self.error is None

    @property
    def loses_lock(self):
        return any(name in LOSING for name, _ in self.failed)


def references(low=LOW_MHZ, high=HIGH_MHZ, step=STEP_MHZ):
    if not step > 0 or not low <= high:
        raise SweepError(f"references {low} to {high} MHz in steps of {step} MHz are not a range")
    count = round((high - low) / step)
    return tuple(low + index * step for index in range(count + 1))


def groups(items, count):
    """items dealt round into count groups, none empty."""
    if count < 1:
        raise SweepError(f"{count} jobs")
    dealt = [list(items[index::count]) for index in range(count)]
    return [group for group in dealt if group]


def run_group(job):
    """One Icarus session's runs, or its error in place of each when the session itself fails."""
    plans, folder = job
    try:
        return cosim.run_plans(plans, folder, keep_errors=True)
    except cosim.CosimError as error:
        return [error] * len(plans)


def least_rooms(outcomes):
    """The judged outcome of least room for each process, move and drift, in the order first met."""
    least = {}
    for item in outcomes:
        if not item.judged or item.room_pct is None:
            continue
        key = (item.process, item.first, item.second, item.drift_mv)
        if key not in least or item.room_pct < least[key].room_pct:
            least[key] = item
    return least


# Table

def table(outcomes, header, about):
    if not outcomes:
        raise SweepError("no outcome to tabulate")
    least = least_rooms(outcomes)
    lines = [header, "", *about, "",
             ".. list-table:: Least room by process, move and supply drift", "   :header-rows: 1", "",
             "   * - Process", "     - Move", "     - Supply drift (mV)", "     - Least room (%)",
             "     - At (MHz)", "     - Band", "     - Cases", "     - Losing lock"]
    keys = list(dict.fromkeys((item.process, item.first, item.second, item.drift_mv) for item in outcomes))
    for key in keys:
        process, first, second, drift = key
        own = [item for item in outcomes if (item.process, item.first, item.second, item.drift_mv) == key]
        worst = least.get(key)
        cells = [process, f"{first} to {second} °C", f"{drift:+g}",
                 "none judged" if worst is None else f"{worst.room_pct:.3f}",
                 "" if worst is None else f"{worst.reference_mhz:g}", "" if worst is None else str(worst.band),
                 str(len(own)), str(sum(item.loses_lock for item in own))]
        lines += [f"   * - {cells[0]}"] + [f"     - {cell}" for cell in cells[1:]]

    losing = [item for item in outcomes if item.loses_lock]
    other = [item for item in outcomes if item.failed and not item.loses_lock]
    broken = [item for item in outcomes if not item.judged]
    lines.append("")
    if losing:
        lines += ["These cases lose lock:", ""]
        lines += [f"* {item.name}, band {item.band}, room {item.room_pct:.3f}%: " + failed_text(item)
                  for item in losing]
    else:
        lines.append("No case loses lock.")
    if other:
        lines += ["", "These cases hold lock but fail another check:", ""]
        lines += [f"* {item.name}: {failed_text(item)}" for item in other]
    if broken:
        lines += ["", "These cases could not be judged:", ""]
        lines += [f"* {item.name}: {item.error.splitlines()[0]}" for item in broken]
    return "\n".join(lines) + "\n"


def csv_text(outcomes):
    lines = [",".join(CSV_COLUMNS)]
    for item in outcomes:
        room = "" if item.room_pct is None else f"{item.room_pct:.4f}"
        band = "" if item.band is None else str(item.band)
        lines.append(f"{item.process},{item.first},{item.second},{item.reference_mhz:g},{item.drift_mv:g},{band},"
                     f"{room},{int(item.loses_lock)},{int(item.judged)}")
    return "\n".join(lines) + "\n"


def failed_text(item):
    return "; ".join(f"{name} failed" + (f" ({detail})" if detail else "") for name, detail in item.failed)


def commit_text():
    """The commit that ran, or the working tree at it when files differ from it."""
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()

    try:
        commit = git("rev-parse", "--short", "HEAD")
        changed = git("status", "--porcelain", "--untracked-files=no")
    except (OSError, subprocess.CalledProcessError) as error:
        raise SweepError(f"the commit can't be read: {error}") from None
    return f"the working tree at commit {commit}" if changed else f"commit {commit}"


def about_text(temperature, context, processes):
    sources, pushed = [], []
    for process in processes:
        for temp in temperature.ENDS:
            path = context.measured_at(process, temp)
            blocks = Blocks.from_json(path)
            sources.append(f"``{path.name}`` ({process}, {temp} °C) from ``{blocks.generated_by}``")
            pushed.append(blocks.pushing_hz_per_v is not None)
    if all(pushed):
        pushing = "the pushing that each far end's block figures hold"
    elif not any(pushed):
        pushing = (f"the pushing target of {temperature.PUSHING_TARGET_HZ_PER_V / 1e9:g} MHz/mV, taken as a bound "
                   "because the block figures hold no measured pushing")
    else:
        pushing = (f"the block figures' own pushing where they hold one and the target of "
                   f"{temperature.PUSHING_TARGET_HZ_PER_V / 1e9:g} MHz/mV as a bound elsewhere")
    return [
        "Each case is the controller RTL in Icarus against the loop model (model, not transistors). The loop "
        "calibrates and locks on the block figures of one end of the temperature range, and "
        f"{temperature.LOCKED_US:g} µs after lock the model's blocks move to the other end's over "
        f"{temperature.MOVE_US:g} µs. The ring is then shifted as a supply drift of "
        f"{' or '.join(f'{drift:+g}' for drift in temperature.DRIFTS_MV)} mV would shift it over "
        f"{temperature.DRIFT_US:g} µs, at {pushing}, and the loop is held for {temperature.HOLD_US:g} µs. "
        "A case loses lock when a STATUS read shows lost after the move or lock does not stay asserted.",
        "",
        "The room is the distance from 16 times the reference to the nearer end of the reach of the band that "
        "the controller chose, on the far end's block figures after the drift, with vctrl from "
        f"{temperature.HEADROOM_V:g} V to VDD - {temperature.HEADROOM_V:g} V (VDD lowered by a falling drift), in % "
        "of the output frequency. The block figures are:",
        "",
        *[f"* {source}" for source in sources],
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=1, help="Icarus sessions at once")
    parser.add_argument("--low", type=float, default=LOW_MHZ)
    parser.add_argument("--high", type=float, default=HIGH_MHZ)
    parser.add_argument("--step", type=float, default=STEP_MHZ)
    parser.add_argument("--output-table", type=Path, required=True)
    parser.add_argument("--output-folder", type=Path, required=True)
    parser.add_argument("--name", help="how the run was made, for the table's first line")
    arguments = parser.parse_args(argv)
    folder = arguments.output_folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    sys.path.insert(0, str(logic.SCENARIOS))
    import temperature
    from scenario import Context

    context = Context(folder / "blocks")
    pairs = temperature.sweep(context, references=references(arguments.low, arguments.high, arguments.step))
    jobs = [(group, folder / f"cosim-{index}") for index, group in
            enumerate(groups([case.plans[0] for _, case in pairs], arguments.jobs))]
    with ProcessPoolExecutor(max_workers=len(jobs)) as pool:
        results = list(pool.map(run_group, jobs))
    runs = {}
    for (plans, _), found in zip(jobs, results):
        runs.update({plan["name"]: run for plan, run in zip(plans, found)})

    outcomes, log = [], []
    for move, case in pairs:
        keys = dict(process=move.process, first=move.first, second=move.second, reference_mhz=move.reference_mhz,
                    drift_mv=move.drift_mv)
        run = runs[case.name]
        judged = logic.judge(case, [run], log)
        if judged is None:
            outcomes.append(Outcome(**keys, error=log[-1].removeprefix(f"NOT RUN {case.name}: ")))
            continue
        results, values = judged
        failed = tuple((name.removeprefix(f"{case.name}: "), detail) for name, passed, detail in results if not passed)
        outcomes.append(Outcome(**keys, room_pct=values[move.figure], band=temperature.chosen_band(run),
                                failed=failed))

    command = shlex.join(["python3", "-m", "pudix.temperature_sweep"] + (sys.argv[1:] if argv is None else argv))
    made = f"{arguments.name}, " if arguments.name else ""
    header = f".. Generated by {command} ({made}{commit_text()}). Do not edit by hand: rerun the command."
    about = about_text(temperature, context, temperature.PROCESSES)
    arguments.output_table.write_text(table(outcomes, header, about))
    (folder / CSV).write_text(csv_text(outcomes))

    losing = sum(item.loses_lock for item in outcomes)
    failing = sum(bool(item.failed) for item in outcomes)
    broken = sum(not item.judged for item in outcomes)
    print(f"{len(outcomes)} cases, {losing} losing lock, {failing} failing a check, {broken} not judged, "
          f"{logic.cpu_minutes():.2f} CPU minutes")
    for item in outcomes:
        if not item.judged:
            print(f"temperature sweep: NOT RUN {item.name}: {item.error}", file=sys.stderr)
        elif item.failed:
            print(f"temperature sweep: FAIL {item.name}: {failed_text(item)}", file=sys.stderr)
    return 1 if failing or broken else 0


if __name__ == "__main__":
    sys.exit(main())
