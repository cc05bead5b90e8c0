"""Cold starts through the controller over the reference range at both ends of the supply range, at every
process and temperature, on the block figures that the block bench measured there."""

import argparse
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

from pudix import cosim, model, reference_sweep
from pudix.bench import model as model_bench
from pudix.blocks import Blocks, BlocksError
from pudix.measure import MeasurementError
from pudix.spice import ROOT

REFERENCES_MHZ = tuple(range(reference_sweep.SPEC_LOW_MHZ, reference_sweep.SPEC_HIGH_MHZ + 1,
                             reference_sweep.STEP_MHZ))
PROCESSES = ("tt", "ss", "ff")
TABLE = "supply_sweep.csv"


class SupplyError(cosim.CosimError):
    """A block set that is missing, garbled or repeated."""


@dataclass(frozen=True)
class Point:
    process: str
    vdd: float
    temp: float
    fref_hz: float
    band: int
    trim: int
    lock_voltage: float
    lock_time_s: float
    bandwidth_hz: float
    phase_margin_deg: float


@dataclass
class Condition:
    """One block set and what its cold starts gave."""

    path: Path
    blocks: Blocks
    points: list
    misses: dict

    @property
    def key(self):
        return self.blocks.process, round(self.blocks.vdd, 4), round(self.blocks.temp, 1)

    @property
    def label(self):
        return f"{self.blocks.process}, {self.blocks.vdd:g} V, {self.blocks.temp:g} °C"


def block_sets(runs):
    """Every blocks.json under the block bench run folders, one for each process, supply and temperature."""
    found = {}
    for run in runs:
        paths = sorted(Path(run).rglob("blocks.json"))
        if not paths:
            raise SupplyError(f"{run} holds no blocks.json")
        for path in paths:
            try:
                condition = Condition(path, Blocks.from_json(path), [], {})
            except (BlocksError, SystemExit) as error:
                raise SupplyError(f"{path}: {error}") from None
            if condition.key in found:
                raise SupplyError(f"two block sets at {condition.label}: {found[condition.key].path} and {path}")
            found[condition.key] = condition
    return sorted(found.values(), key=lambda condition: (PROCESSES.index(condition.blocks.process)
                                                          if condition.blocks.process in PROCESSES else len(PROCESSES),
                                                          condition.blocks.vdd, condition.blocks.temp))


def measure(blocks, start, fref_hz):
    lock = model_bench.locked(blocks, start, fref_hz)
    _, figures = model_bench.loop_figures(lock)
    return Point(blocks.process, blocks.vdd, blocks.temp, fref_hz, start.band, start.trim, start.lock_voltage,
                 start.lock_time_s, figures.bandwidth_hz, figures.phase_margin_deg)


def run_condition(condition, folder, limit_s):
    """Cold starts at every reference. A start that does not lock truly within limit_s is a miss."""
    references = [float(reference) for reference in REFERENCES_MHZ]
    plans = reference_sweep.plans(condition.label, condition.path, references)
    for reference, run in zip(references, cosim.run_plans(plans, folder, keep_errors=True)):
        try:
            if isinstance(run, Exception):
                raise run
            start = reference_sweep.locked_start(run)
            point = measure(condition.blocks, start, run.fref_hz)
        except (cosim.CosimError, model.ModelError, MeasurementError) as error:
            condition.misses[reference] = str(error)
            continue
        condition.points.append(point)
        if point.lock_time_s > limit_s:
            condition.misses[reference] = f"lock at {point.lock_time_s * 1e6:.3f} us"


def summary_row(condition, limit_s):
    points = condition.points
    cells = [condition.blocks.process, f"{condition.blocks.vdd:g}", f"{condition.blocks.temp:g}",
             f"{len(REFERENCES_MHZ) - len(condition.misses)} of {len(REFERENCES_MHZ)}"]
    if not points:
        return cells + ["none"] * 6
    slowest = max(points, key=lambda point: point.lock_time_s)
    span = lambda values, digits: (f"{min(values):.{digits}f} to {max(values):.{digits}f}"
                                   if max(values) - min(values) >= 0.5 * 10 ** -digits else f"{min(values):.{digits}f}")
    bands = sorted({point.band for point in points})
    trims = sorted({point.trim for point in points})
    return cells + [", ".join(map(str, bands)), ", ".join(map(str, trims)),
                    f"{slowest.lock_time_s * 1e6:.3f} ({slowest.fref_hz / 1e6:g} MHz)",
                    f"{(limit_s - slowest.lock_time_s) * 1e9:.0f}",
                    span([point.bandwidth_hz / 1e6 for point in points], 2),
                    f"{min(point.phase_margin_deg for point in points):.1f}"]


def table(conditions, run_name, command, limit_s):
    """The reST table file that the datasheet includes."""
    if not conditions:
        raise SupplyError("no block set to tabulate")
    lines = [f".. Generated by {command} from {run_name}. Do not edit by hand: rerun the command.", "",
             f"Each row holds the cold starts of the controller RTL in Icarus against the loop model at one process, "
             f"supply and temperature, on the block figures that the block bench measured on the schematic there. "
             f"The references run in {reference_sweep.STEP_MHZ} MHz steps from {REFERENCES_MHZ[0]} to "
             f"{REFERENCES_MHZ[-1]} MHz. A cold start counts when it calibrates, locks truly and holds lock, with "
             f"its lock time (reset release to the later of lock asserted and the phase error settled within "
             f"+-{cosim.SETTLED_S * 1e12:g} ps) within {limit_s * 1e6:g} us. Bandwidth and phase margin come from "
             f"the model's small-signal response at each lock state.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Process", "     - Supply (V)", "     - Temperature (°C)", "     - Cold starts that count",
             "     - Bands", "     - Trims", "     - Slowest lock (us)", f"     - Room to {limit_s * 1e6:g} us (ns)",
             "     - Bandwidth (MHz)", "     - Least phase margin (deg)"]
    for condition in conditions:
        cells = summary_row(condition, limit_s)
        lines += [f"   * - {cells[0]}"] + [f"     - {cell}" for cell in cells[1:]]
    misses = [f"{condition.label}, {reference:g} MHz: {reason}" for condition in conditions
              for reference, reason in sorted(condition.misses.items())]
    if misses:
        lines += ["", "These cold starts do not count:", ""] + [f"* {miss}" for miss in misses]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", type=Path, help="block bench run folders")
    parser.add_argument("--output-table", type=Path, required=True)
    parser.add_argument("--output-csv", type=Path, required=True, help="folder for the points and the cosim runs")
    parser.add_argument("--name", help="how the runs were made, for the table's first line")
    arguments = parser.parse_args(argv)
    runs, output, table_path = reference_sweep.sweep_paths(arguments)

    limit_s = reference_sweep.lock_limit_s()
    conditions = block_sets([ROOT / run for run in runs])
    for condition in conditions:
        folder = (f"cosim_{condition.blocks.process}_{condition.blocks.vdd:g}v_{condition.blocks.temp:g}c"
                  .replace("-", "m"))
        run_condition(condition, output / folder, limit_s)

    reference_sweep.write_csv([point for condition in conditions for point in condition.points], output / TABLE,
                              Point)
    command = ["python3", "-m", "pudix.supply_sweep", *map(str, runs), "--output-table",
               str(reference_sweep.repository_path(table_path)), "--output-csv",
               str(reference_sweep.repository_path(output))]
    command = shlex.join(command + (["--name", arguments.name] if arguments.name else []))
    sources = sorted({condition.blocks.generated_by for condition in conditions})
    names = "; ".join(([arguments.name] if arguments.name else []) + sources)
    table_path.write_text(table(conditions, names, command, limit_s))

    misses = sum(len(condition.misses) for condition in conditions)
    for condition in conditions:
        for reference, reason in sorted(condition.misses.items()):
            print(f"supply sweep: {condition.label}, {reference:g} MHz: {reason}", file=sys.stderr)
    counted = len(conditions) * len(REFERENCES_MHZ) - misses
    print(f"{len(conditions)} block sets, {counted} cold starts count, {misses} do not, "
          f"{model_bench.cpu_minutes():.2f} CPU minutes")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
