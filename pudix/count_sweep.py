"""Cold starts over the specification's reference range with the vhi gain count forced high and low."""

import argparse
import shlex
import sys
from dataclasses import dataclass, fields
from pathlib import Path

from pudix import cosim, model, reference_sweep
from pudix.bench import model as model_bench
from pudix.blocks import Blocks, BlocksError
from pudix.measure import MeasurementError
from pudix.reference_sweep import CORNERS, SPEC_HIGH_MHZ, SPEC_LOW_MHZ, STEP_MHZ, SweepError
from pudix.spice import ROOT

OFFSETS = (1, -1)
TABLE = "count_sweep.csv"
GAIN_TAG = "gain"
GAIN_READ_US = 0.2

# The rows' bandwidth window with the count forced, and the window after trim without it
FORCED_MHZ = (7.0, 13.0)
NOMINAL_MHZ = (8.0, 12.0)


@dataclass(frozen=True)
class Point:
    corner: str
    fref_hz: float
    offset: int
    band: int
    trim: int
    gain: int
    lock_time_s: float
    bandwidth_hz: float
    phase_margin_deg: float


def parse_offsets(text):
    """Forced count offsets from a comma list such as "+1,-1": whole, nonzero and distinct."""
    words = [word.strip() for word in str(text).split(",")]
    try:
        offsets = tuple(int(word) for word in words)
    except ValueError:
        raise SweepError(f"count offsets {text!r} are not whole numbers separated by commas") from None
    if not offsets or 0 in offsets or len(set(offsets)) != len(offsets):
        raise SweepError(f"count offsets {text!r} must be nonzero and distinct")
    for offset in offsets:
        cosim.count_offset(offset)
    return offsets


def references():
    return list(range(SPEC_LOW_MHZ, SPEC_HIGH_MHZ + 1, STEP_MHZ))


def plans(corner, blocks_path, offsets):
    read = [cosim.transfer(GAIN_TAG, cosim.GAIN_ADDRESS, after_lock_us=GAIN_READ_US)]
    return [cosim.plan(f"{corner} {reference:g} MHz, count {offset:+d}", blocks_path, reference * 1e6,
                       stop_us=reference_sweep.STOP_US, stop_after_lock_us=reference_sweep.HOLD_US, transfers=read,
                       vhi_count_offset=offset)
            for offset in (0, *offsets) for reference in references()]


def gain_reading(run):
    """The GAIN register (the vhi minus vlo count) as read back after lock."""
    read = run.transfer(GAIN_TAG)
    if not read["done"] or read["slverr"] or not isinstance(read["data"], int):
        raise SweepError(f"{run.name}: the GAIN read did not complete ({read})")
    return read["data"]


def run_corner(blocks, blocks_path, offsets, folder):
    """Points and failures of one corner. A lock state that was measured once is reused for a forced
    start that ends on the same band and trim."""
    planned = plans(blocks.corner, blocks_path, offsets)
    runs = cosim.run_plans(planned, folder, keep_errors=True)
    points, failures, figures = [], [], {}
    for plan, run in zip(planned, runs):
        try:
            if isinstance(run, Exception):
                raise run
            start = reference_sweep.locked_start(run)
            gain = gain_reading(run)
            edits = len(run.record.get("count_edits", []))
            if edits != abs(plan["vhi_count_offset"]):
                raise SweepError(f"{run.name}: {edits} FB4 edits for a count offset of {plan['vhi_count_offset']}")
            key = (run.fref_hz, start.band, start.trim)
            if key not in figures:
                figures[key] = model_bench.loop_figures(model_bench.locked(blocks, start, run.fref_hz))[1]
            found = figures[key]
            points.append(Point(blocks.corner, run.fref_hz, plan["vhi_count_offset"], start.band, start.trim, gain,
                                start.lock_time_s, found.bandwidth_hz, found.phase_margin_deg))
        except (cosim.CosimError, model.ModelError, MeasurementError) as error:
            failures.append(f"{plan['name']}: {error}")
    return points, failures


def check_forcing(points):
    """Failures where a forced start did not read its nominal start's count plus its offset, on the same
    band. Every forced point needs its nominal point."""
    nominal = {(point.corner, point.fref_hz): point for point in points if point.offset == 0}
    failures = []
    for point in points:
        if point.offset == 0:
            continue
        own = nominal.get((point.corner, point.fref_hz))
        name = f"{point.corner} {point.fref_hz / 1e6:g} MHz, count {point.offset:+d}"
        if own is None:
            failures.append(f"{name}: no nominal start to compare with")
        elif point.band != own.band or point.gain != own.gain + point.offset:
            failures.append(f"{name}: band {point.band} and count difference {point.gain} against the nominal "
                            f"band {own.band} and {own.gain}")
    return failures


@dataclass(frozen=True)
class Spread:
    low_hz: float
    high_hz: float
    codes: tuple
    phase_margin_deg: float
    count: int


def spread(points, corner, offset):
    chosen = [point for point in points if point.corner == corner and point.offset == offset]
    if not chosen:
        raise SweepError(f"no point at {corner} with the count {offset:+d}")
    return Spread(min(point.bandwidth_hz for point in chosen), max(point.bandwidth_hz for point in chosen),
                  tuple(sorted({point.trim for point in chosen})), min(point.phase_margin_deg for point in chosen),
                  len(chosen))


def room(spreads, window_mhz):
    """Least distance of the spreads' bandwidths to a window, in % of the nearer limit (negative outside)."""
    low, high = window_mhz[0] * 1e6, window_mhz[1] * 1e6
    return min(min(found.low_hz / low - 1, 1 - found.high_hz / high) for found in spreads) * 100


# Outputs

def write_csv(points, path):
    reference_sweep.write_csv(points, path, Point)


def read_csv(path):
    return reference_sweep.read_csv(path, Point, ("offset", "band", "trim", "gain"), "count sweep points")


def label(offset):
    return "nominal" if offset == 0 else f"count {offset:+d}"


def table(points, failures, run_name, command, offsets, runs, forced_ok):
    if not points:
        raise SweepError("no point to tabulate")
    order = {corner: index for index, corner in enumerate(CORNERS)}
    corners = sorted({point.corner for point in points}, key=lambda corner: (order.get(corner, len(order)), corner))
    columns = (0, *offsets)
    lines = [f".. Generated by {command} from {run_name}. Do not edit by hand: rerun the command.", "",
             f"Each row is a cold start of the controller RTL in Icarus against the loop model, on the block figures "
             f"that the model bench measured on the schematic at that corner, in {runs}. The references run in "
             f"{STEP_MHZ} MHz steps from {SPEC_LOW_MHZ} to {SPEC_HIGH_MHZ} MHz. Each reference starts once as it is "
             f"and once for each forced count, where the testbench adds FB4 rising edges to the vhi gain window "
             f"(or takes them away) so that the vhi count reads that much high or low. "
             + ("Every forced start read back its nominal start's count difference (the GAIN register) plus its "
                "offset, on the same band. " if forced_ok else "")
             + "Bandwidth and phase margin come from the model's small-signal response at the lock state.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Start",
             f"     - Bandwidth (MHz)", "     - Trim codes", "     - Least phase margin (deg)"]
    for corner in corners:
        for offset in columns:
            found = spread(points, corner, offset)
            codes = ", ".join(str(code) for code in found.codes)
            lines += [f"   * - {corner}", f"     - {label(offset)}",
                      f"     - {found.low_hz / 1e6:.2f} to {found.high_hz / 1e6:.2f}", f"     - {codes}",
                      f"     - {found.phase_margin_deg:.1f}"]
    nominal = [spread(points, corner, 0) for corner in corners]
    forced = [spread(points, corner, offset) for corner in corners for offset in offsets]
    lines += ["", f"The least room to {NOMINAL_MHZ[0]:g} to {NOMINAL_MHZ[1]:g} MHz is {room(nominal, NOMINAL_MHZ):.1f}% "
                  f"without a forced count, and to {FORCED_MHZ[0]:g} to {FORCED_MHZ[1]:g} MHz "
                  f"{room(forced, FORCED_MHZ):.1f}% with one.", ""]

    lines += [".. list-table::", "   :header-rows: 1", "", "   * - Corner", "     - REF (MHz)", "     - Band",
              "     - Count difference"]
    lines += [f"     - Trim, {label(offset)}" for offset in columns]
    lines += [f"     - Bandwidth, {label(offset)} (MHz)" for offset in columns]
    lines += ["     - Least phase margin (deg)"]
    by_key = {(point.corner, point.fref_hz, point.offset): point for point in points}
    for corner in corners:
        for fref in sorted({point.fref_hz for point in points if point.corner == corner}):
            row = [by_key.get((corner, fref, offset)) for offset in columns]
            if row[0] is None:
                continue
            cells = [corner, f"{fref / 1e6:g}", str(row[0].band), str(row[0].gain)]
            cells += ["-" if point is None else str(point.trim) for point in row]
            cells += ["-" if point is None else f"{point.bandwidth_hz / 1e6:.2f}" for point in row]
            cells += [f"{min(point.phase_margin_deg for point in row if point is not None):.1f}"]
            lines += [f"   * - {cells[0]}"] + [f"     - {cell}" for cell in cells[1:]]
    if failures:
        lines += ["", "These points did not give figures:", ""] + [f"* {failure}" for failure in failures]
    return "\n".join(lines) + "\n"


def offsets_argument(text):
    try:
        return parse_offsets(text)
    except (SweepError, cosim.CosimError) as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", type=Path, help="model bench run folders")
    parser.add_argument("--output-table", type=Path, required=True)
    parser.add_argument("--output-csv", type=Path, required=True, help="folder for the points and the cosim runs")
    parser.add_argument("--offsets", type=offsets_argument, default=OFFSETS,
                        help="forced count offsets of the vhi window, as +1,-1")
    parser.add_argument("--name", help="how the runs were made, for the table's first line")
    arguments = parser.parse_args(argv)
    runs, output, table_path = reference_sweep.sweep_paths(arguments)

    corners = {}
    for folder in [folder for run in runs for folder in reference_sweep.model_folders(ROOT / run)]:
        try:
            corner = Blocks.from_json(folder / "blocks.json")
        except (BlocksError, MeasurementError, SystemExit) as error:
            raise SweepError(f"{folder}: {error}") from None
        if corner.corner in corners:
            raise SweepError(f"two model bench folders at {corner.corner}: {corners[corner.corner][1]} and {folder}")
        corners[corner.corner] = (corner, folder)

    ordered = [name for name in CORNERS if name in corners] + sorted(set(corners) - set(CORNERS))
    points, failures = [], []
    for name in ordered:
        blocks, folder = corners[name]
        found, failed = run_corner(blocks, folder / "blocks.json", arguments.offsets, output / f"cosim_{name}")
        points += found
        failures += failed
    unforced = check_forcing(points)
    failures += unforced

    for failure in failures:
        print(f"count sweep: {failure}", file=sys.stderr)
    write_csv(points, output / TABLE)
    command = ["python3", "-m", "pudix.count_sweep", *map(str, runs), "--output-table",
               str(reference_sweep.repository_path(table_path)), "--output-csv",
               str(reference_sweep.repository_path(output))]
    if arguments.offsets != OFFSETS:
        command += ["--offsets", ",".join(f"{offset:+d}" for offset in arguments.offsets)]
    command = shlex.join(command + (["--name", arguments.name] if arguments.name else []))
    sources = [corners[name][0].generated_by for name in ordered]
    names = "; ".join(([arguments.name] if arguments.name else []) + sources)
    table_path.write_text(table(points, failures, names, command, arguments.offsets,
                                arguments.name or "; ".join(sources), not unforced))
    print(f"{len(points)} points, {len(failures)} failed, {model_bench.cpu_minutes():.2f} CPU minutes")
    return 1 if failures or not points else 0


if __name__ == "__main__":
    sys.exit(main())
