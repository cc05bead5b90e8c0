"""Cold starts through the controller over the reference range at each corner, with the loop figures at each."""

import argparse
import csv
import math
import re
import shlex
import sys
import tomllib
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from pudix import cosim, jitter, model
from pudix.bench import model as model_bench
from pudix.blocks import Blocks, BlocksError
from pudix.measure import MeasurementError
from pudix.plots import phase_noise
from pudix.spice import ROOT

# The specification's range in 1 MHz steps, then 5 MHz steps beyond each end until a corner fails. The
# steps beyond are bounded by count, which reaches 100 and 425 MHz.
SPEC_LOW_MHZ = 250
SPEC_HIGH_MHZ = 275
STEP_MHZ = 1
BEYOND_MHZ = 5
BEYOND_STEPS = 30
CORNERS = ("tt", "ss", "ff")
STOP_US = 6.0
HOLD_US = 1.5
TABLE = "reference_sweep.csv"

# Sources whose shaping passes through the oscillator gain, as the jitter estimate labels them
KVCO_SHAPING = "Kvco"

# At the model bench's own estimate point the reshaped jitter must give back the bench's figure
AGREEMENT = 0.01

LIMITS = ROOT / "signoff" / "pudix.limits.toml"
LOCK_ROW = "lock_time"


class SweepError(cosim.CosimError):
    """A sweep input that is missing or garbled, or a point that did not lock."""


@dataclass(frozen=True)
class Point:
    corner: str
    fref_hz: float
    band: int
    trim: int
    lock_voltage: float
    lock_asserted_s: float
    settled_s: float
    lock_time_s: float
    bandwidth_hz: float
    crossover_hz: float
    phase_margin_deg: float
    jitter_s: float
    out_low_hz: float
    out_high_hz: float


# Cold start record

def locked_start(run):
    """The cold start of a run record, which must have calibrated and locked truly."""
    start = cosim.cold_start_result(run)
    if start.cal_fail or start.timeout:
        raise SweepError(f"{run.name}: calibration ended with cal_fail {start.cal_fail}, timeout {start.timeout} "
                         f"(status 0x{start.status:04x})")
    if start.lock_asserted_s is None:
        raise SweepError(f"{run.name}: lock is not asserted at the end of the run")
    if start.settled_s is None:
        raise SweepError(f"{run.name}: the phase error is not within +-{cosim.SETTLED_S * 1e12:g} ps at the end")
    if start.false_lock:
        raise SweepError(f"{run.name}: lock asserted while DIV slips against REF")
    return start


def output_span(run):
    """Lowest and highest ring frequency of the REF cycles from the start of the run to the first lock."""
    rises = run.lock_rises()
    if not rises:
        raise SweepError(f"{run.name}: lock never rose")
    before = run.times < rises[0]
    frequency = run.cycles["freq"][before]
    if frequency.size < 2 or not np.all(np.isfinite(frequency)) or not np.all(frequency > 0):
        raise SweepError(f"{run.name}: no usable ring frequency before lock")
    return float(frequency.min()), float(frequency.max())


# Source spectra of a model bench run

@dataclass(frozen=True)
class Spectra:
    """The jitter estimate's sources at one lock state, each already shaped by that state's loop."""

    offsets: np.ndarray
    densities: dict
    kvco_shaped: frozenset
    transfer: model.Transfer
    fref_hz: float
    carrier_hz: float
    kvco_hz_v: float
    jitter_s: float
    edge_shaped: frozenset = frozenset()


def model_folders(run):
    """The corner folders of a model bench run: those that hold blocks.json and the jitter spectra."""
    run = Path(run).resolve()
    found = [path.parent for path in sorted(run.rglob("phase_noise.csv")) if (path.parent / "blocks.json").is_file()]
    if not found:
        raise SweepError(f"{run} holds no model bench folder with blocks.json and phase_noise.csv")
    return found


def _text(path):
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path} does not exist")
    return path.read_text()


def estimate_point(results):
    """Reference, band, trim and lock voltage of the point at which a model bench run made its estimate."""
    found = re.search(r"^Jitter at ([0-9.]+) MHz", results, re.MULTILINE)
    if found is None:
        raise SweepError("the model bench results hold no jitter estimate")
    fref = float(found.group(1)) * 1e6
    for line in results.split("\n"):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        try:
            if len(cells) > 4 and abs(float(cells[0]) * 1e6 - fref) < 1e3:
                return fref, int(cells[1]), int(cells[2]), float(cells[3])
        except ValueError:
            continue
    raise SweepError(f"the model bench results hold no row for {fref / 1e6:g} MHz")


def estimate_header(sources):
    """Total jitter (s), carrier (Hz) and the sources whose shaping goes through Kvco, from jitter_sources.md."""
    found = re.search(r"Random jitter ([0-9.]+) ps rms.* at ([0-9.]+) GHz", sources)
    if found is None:
        raise SweepError("the jitter sources table has no total line")
    shaped = set()
    for line in sources.split("\n"):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 4 and KVCO_SHAPING in cells[1]:
            shaped.add(cells[0])
    return float(found.group(1)) * 1e-12, float(found.group(2)) * 1e9, frozenset(shaped)


def edge_sources(sources):
    """The sources of jitter_sources.md that enter as edge timing noise through H."""
    found = set()
    for line in sources.split("\n"):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 4 and cells[1] == jitter.EDGE_SHAPING:
            found.add(cells[0])
    return frozenset(found)


def read_transfer(path, fref_hz):
    """The closed-loop transfer that a model bench run measured at one reference."""
    rows = []
    if not Path(path).is_file():
        raise SweepError(f"{path} does not exist")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != ["fref_hz", "frequency_hz", "h_real", "h_imag"]:
            raise SweepError(f"{path} is not a transfer table")
        for row in reader:
            try:
                values = [float(word) for word in row]
            except ValueError:
                raise SweepError(f"{path} has a row that is not numbers: {row}") from None
            if len(values) == 4 and abs(values[0] - fref_hz) < 1e3:
                rows.append(values)
    if len(rows) < 2:
        raise SweepError(f"{path} holds {len(rows)} samples at {fref_hz / 1e6:g} MHz")
    rows = np.array(rows)
    return model.Transfer(rows[:, 1], rows[:, 2] + 1j * rows[:, 3])


def read_spectra(folder, blocks):
    folder = Path(folder)
    fref, band, _, vctrl = estimate_point(_text(folder / "results.md"))
    sources = _text(folder / "jitter_sources.md")
    total, carrier, shaped = estimate_header(sources)
    edges = edge_sources(sources)
    offsets, levels = phase_noise.read(folder / "phase_noise.csv")
    densities = {name: 2 * 10 ** (np.asarray(level) / 10) for name, level in levels.items() if name != "total"}
    missing = (shaped | edges) - set(densities)
    if not densities or missing:
        raise SweepError(f"{folder}: the spectra lack {', '.join(sorted(missing)) or 'every source'}")
    kvco, _ = jitter._kvco(blocks, band, vctrl)
    return Spectra(np.asarray(offsets), densities, shaped, read_transfer(folder / "transfer.csv", fref), fref,
                   carrier, kvco, total, edges)


def reshaped_jitter(spectra, transfer, fref_hz, kvco):
    """Random jitter (s rms) of the estimate's sources moved to another lock state.

    Each source keeps its free-running spectrum and is shaped again by the new point's 1 - H. The ring and
    ring-current sources keep their timing jitter as the carrier moves, and those that reach the ring through
    vctrl scale with Kvco squared. The detector's and divider's edges are shaped again by H and keep their
    timing noise density. Their white part would grow as one over the reference, by up to 10% over the
    specification's range, which is left out.
    """
    offsets = spectra.offsets
    loop = jitter.high_pass(transfer, offsets) / jitter.high_pass(spectra.transfer, offsets)
    closed = np.abs(jitter.transfer_on(transfer, offsets) / jitter.transfer_on(spectra.transfer, offsets)) ** 2
    ratio = fref_hz / spectra.fref_hz
    total = np.zeros(offsets.size)
    for name, density in spectra.densities.items():
        scale = (kvco / spectra.kvco_hz_v) ** 2 if name in spectra.kvco_shaped else ratio ** 2
        total += density * (closed if name in spectra.edge_shaped else loop) * scale
    return jitter.rms_jitter(offsets, total, spectra.carrier_hz * ratio)


# Sweep

def spec_references(spectra):
    """Every whole MHz of the specification's range, with the reference of every corner's jitter estimate."""
    references = set(range(SPEC_LOW_MHZ, SPEC_HIGH_MHZ + 1, STEP_MHZ)) | {own.fref_hz / 1e6 for own in spectra}
    return sorted(references)


def beyond_references(step):
    """The two references of step k beyond the ends of the range, below first."""
    return SPEC_LOW_MHZ - BEYOND_MHZ * step, SPEC_HIGH_MHZ + BEYOND_MHZ * step


def plans(corner, blocks_path, references):
    return [cosim.plan(f"{corner} {reference:g} MHz", blocks_path, reference * 1e6, stop_us=STOP_US,
                       stop_after_lock_us=HOLD_US) for reference in references]


def measure(start, blocks, run, spectra):
    lock = model_bench.locked(blocks, start, run.fref_hz)
    transfer, figures = model_bench.loop_figures(lock)
    kvco, _ = jitter._kvco(blocks, start.band, lock.loop.vctrl)
    low, high = output_span(run)
    return Point(blocks.corner, run.fref_hz, start.band, start.trim, start.lock_voltage, start.lock_asserted_s,
                 start.settled_s, start.lock_time_s, figures.bandwidth_hz, figures.crossover_hz,
                 figures.phase_margin_deg, reshaped_jitter(spectra, transfer, run.fref_hz, kvco), low, high)


@dataclass
class Corner:
    """One corner's model bench folder and what its cold starts gave."""

    folder: Path
    blocks: Blocks
    spectra: Spectra
    points: list
    locked: dict
    reasons: dict
    failures: list


def open_corner(folder):
    blocks = Blocks.from_json(folder / "blocks.json")
    return Corner(folder, blocks, read_spectra(folder, blocks), [], {}, {}, [])


def run_references(corner, references, folder):
    """Cold starts at the references, each recorded as locked or not. A locked start without figures
    is a failure of the sweep."""
    runs = cosim.run_plans(plans(corner.blocks.corner, corner.folder / "blocks.json", references), folder,
                           keep_errors=True)
    for reference, run in zip(references, runs):
        try:
            if isinstance(run, Exception):
                raise run
            start = locked_start(run)
        except cosim.CosimError as error:
            corner.locked[reference] = False
            corner.reasons[reference] = str(error)
            continue
        corner.locked[reference] = True
        try:
            corner.points.append(measure(start, corner.blocks, run, corner.spectra))
        except (cosim.CosimError, model.ModelError, MeasurementError) as error:
            corner.failures.append(f"{corner.blocks.corner} {reference:g} MHz: {error}")


def sweep(corners, output):
    """The specification's range at every corner, then the steps beyond each end until a corner fails."""
    references = spec_references([corner.spectra for corner in corners])
    for corner in corners:
        run_references(corner, references, output / f"cosim_{corner.blocks.corner}" / "range")
    below, above = True, True
    for step in range(1, BEYOND_STEPS + 1):
        low, high = beyond_references(step)
        references = [reference for reference, wanted in ((low, below), (high, above)) if wanted]
        if not references:
            break
        for corner in corners:
            run_references(corner, references, output / f"cosim_{corner.blocks.corner}" / f"beyond_{step}")
        below = below and all(corner.locked[low] for corner in corners)
        above = above and all(corner.locked[high] for corner in corners)
    for corner in corners:
        try:
            check_own_point(corner.points, corner.spectra)
        except SweepError as error:
            corner.failures.append(f"{corner.blocks.corner}: {error}")


@dataclass(frozen=True)
class LockRange:
    low_mhz: float
    high_mhz: float
    failed_below: tuple | None
    failed_above: tuple | None


def lock_range(locked):
    """The references about the specification's range at which every corner locked, from corner to
    {reference: locked}. Each end is the last reference before one at which a corner failed, and
    failed_below and failed_above name that reference and its corners (None where the sweep stopped
    at its bound)."""
    if not locked:
        raise SweepError("no corner to take a lock range from")
    swept = sorted(set().union(*(set(outcome) for outcome in locked.values())))
    missing = [f"{corner} {reference:g} MHz" for corner, outcome in locked.items() for reference in swept
               if reference not in outcome]
    if missing:
        raise SweepError(f"no cold start at {', '.join(missing)}")
    inside = [reference for reference in swept if SPEC_LOW_MHZ <= reference <= SPEC_HIGH_MHZ]
    if not inside or inside[0] != SPEC_LOW_MHZ or inside[-1] != SPEC_HIGH_MHZ:
        raise SweepError("the sweep does not cover the specification's range")
    failing = lambda reference: tuple(corner for corner in locked if not locked[corner][reference])
    bad = [f"{reference:g} MHz at {', '.join(failing(reference))}" for reference in inside if failing(reference)]
    if bad:
        raise SweepError(f"the specification's range does not lock at every corner: {'; '.join(bad)}")

    ends = []
    for direction in (reversed([reference for reference in swept if reference < SPEC_LOW_MHZ]),
                      [reference for reference in swept if reference > SPEC_HIGH_MHZ]):
        end, failed = None, None
        for reference in direction:
            if failing(reference):
                failed = (reference, failing(reference))
                break
            end = reference
        ends.append((end, failed))
    (low, below), (high, above) = ends
    return LockRange(SPEC_LOW_MHZ if low is None else low, SPEC_HIGH_MHZ if high is None else high, below, above)


def check_own_point(points, spectra):
    """Raise unless the sweep's point at the estimate's reference gives back the estimate."""
    own = [point for point in points if abs(point.fref_hz - spectra.fref_hz) < 1e3]
    if len(own) != 1:
        raise SweepError(f"{len(own)} points at the estimate's reference of {spectra.fref_hz / 1e6:g} MHz")
    found = own[0].jitter_s
    if not abs(found / spectra.jitter_s - 1) <= AGREEMENT:
        raise SweepError(f"the reshaped jitter at {spectra.fref_hz / 1e6:g} MHz is {found * 1e12:.3f} ps against "
                         f"the bench's {spectra.jitter_s * 1e12:.3f} ps")


# Outputs

def write_csv(points, path, kind=None):
    names = [field.name for field in fields(kind or Point)]
    lines = [",".join(names)]
    for point in points:
        values = [getattr(point, name) for name in names]
        lines.append(",".join(str(value) if isinstance(value, (str, int)) else f"{value:.6g}" for value in values))
    Path(path).write_text("\n".join(lines) + "\n")


def read_csv(path, kind=None, integers=("band", "trim"), what="sweep points"):
    """Points written by write_csv, as kind (Point by default), with the named fields read as integers."""
    kind = kind or Point
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path} does not exist")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    names = [field.name for field in fields(kind)]
    if not rows or list(rows[0]) != names:
        raise SweepError(f"{path} holds no {what}")
    points = []
    for row in rows:
        try:
            values = {name: (row[name] if name == "corner" else int(row[name]) if name in integers
                             else float(row[name])) for name in names}
        except (TypeError, ValueError):
            raise SweepError(f"{path} has a row that can't be read: {row}") from None
        if not all(math.isfinite(value) for value in values.values() if isinstance(value, float)):
            raise SweepError(f"{path} has a value that is not finite: {row}")
        points.append(kind(**values))
    return points


def lock_limit_s(path=LIMITS):
    """The lock-time row's limit in seconds, from the locked limits."""
    try:
        rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SweepError(f"the lock-time limit cannot be read: {error}") from None
    found = [row for row in rows if isinstance(row, dict) and row.get("name") == LOCK_ROW]
    if len(found) != 1:
        raise SweepError(f"{path} holds {len(found)} rows named {LOCK_ROW}, not one")
    row = found[0]
    scale = {"us": 1e-6, "ns": 1e-9, "s": 1.0}.get(row.get("unit"))
    limit = row.get("max")
    if scale is None or isinstance(limit, bool) or not isinstance(limit, (int, float)) or not limit > 0:
        raise SweepError(f"the {LOCK_ROW} row gives no positive maximum in us, ns or s")
    return limit * scale


def table(points, failures, run_name, command, notes, beyond=(), limit_s=None):
    """The reST table file that the datasheet includes."""
    if not points:
        raise SweepError("no point to tabulate")
    limit_s = lock_limit_s() if limit_s is None else limit_s
    order = {corner: index for index, corner in enumerate(CORNERS)}
    points = sorted(points, key=lambda point: (order.get(point.corner, len(order)), point.fref_hz))
    lines = [f".. Generated by {command} from {run_name}. Do not edit by hand: rerun the command.", "",
             *notes, "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - REF (MHz)", "     - Band", "     - Trim", "     - Lock voltage (V)",
             "     - Lock time (us)", f"     - Room to {limit_s * 1e6:g} us (ns)", "     - Bandwidth (MHz)",
             "     - Phase margin (deg)", "     - Random jitter, estimate (ps rms)"]
    for point in points:
        cells = [point.corner, f"{point.fref_hz / 1e6:g}", str(point.band), str(point.trim),
                 f"{point.lock_voltage:.3f}", f"{point.lock_time_s * 1e6:.3f}",
                 f"{(limit_s - point.lock_time_s) * 1e9:.0f}", f"{point.bandwidth_hz / 1e6:.2f}",
                 f"{point.phase_margin_deg:.1f}", f"{point.jitter_s * 1e12:.2f}"]
        lines += [f"   * - {cells[0]}"] + [f"     - {cell}" for cell in cells[1:]]
    if beyond:
        lines += ["", "The cold starts that ended the sweep beyond the lock range:", ""]
        lines += [f"* {line}" for line in beyond]
    if failures:
        lines += ["", "These points did not give figures:", ""] + [f"* {failure}" for failure in failures]
    return "\n".join(lines) + "\n"


def range_text(found):
    """The lock range as a sentence, with the references that bound it."""
    def bound(failed, side):
        if failed is None:
            return f"the sweep stopped at its last step {side} without a failure"
        reference, corners = failed
        return f"{reference:g} MHz fails at {' and '.join(corners)}"

    inside = found.low_mhz <= SPEC_LOW_MHZ and found.high_mhz >= SPEC_HIGH_MHZ
    return (f"Every corner locks from {found.low_mhz:g} to {found.high_mhz:g} MHz, which is the IP's lock range "
            f"and {'holds' if inside else 'does not hold'} the specification's {SPEC_LOW_MHZ} to {SPEC_HIGH_MHZ} MHz. "
            f"Below it {bound(found.failed_below, 'below')}, and above it {bound(found.failed_above, 'above')}. "
            f"Steps beyond the specification's range are {BEYOND_MHZ} MHz, so each end is known to within "
            f"{BEYOND_MHZ} MHz.")


def notes_text(corners, spectra, runs, found):
    estimates = ", ".join(f"{corner} at {spectra[corner].fref_hz / 1e6:g} MHz" for corner in corners)
    return [
        f"Each row is a cold start of the controller RTL in Icarus against the loop model, on the block figures "
        f"that the model bench measured on the schematic at that corner, in {runs}. The references run in "
        f"{STEP_MHZ} MHz steps from {SPEC_LOW_MHZ} to {SPEC_HIGH_MHZ} MHz, with the reference of each corner's "
        f"jitter estimate, and then in {BEYOND_MHZ} MHz steps beyond each end until a corner ends in "
        f"``cal_fail`` or does not lock. Band, trim and lock voltage are those of the cold start. The lock time "
        f"is counted from reset release to the later of lock asserted and the phase error settled within "
        f"+-{cosim.SETTLED_S * 1e12:g} ps, and the room is its distance to the lock-time row's limit. Bandwidth "
        f"and phase margin come from the model's small-signal response at the lock state.",
        "",
        range_text(found),
        "",
        f"The random jitter is a model estimate from {jitter.LOW_HZ / 1e3:g} kHz to {jitter.HIGH_HZ / 1e6:g} MHz, "
        f"with the reference taken as noiseless. The model bench makes one estimate a corner from the ring's "
        f"impulse sensitivity and .noise, at the reference with the lowest bandwidth of its three ({estimates}), "
        f"and that row repeats the bench's own figure. Every other row reshapes the same source spectra through "
        f"its own loop transfer. The ring and ring-current sources keep their timing jitter, and the pump and R1 "
        f"scale with the square of Kvco at the row's lock voltage. No noise simulation was run for those rows.",
    ]


def repository_path(path):
    """A path inside the repository, relative to its root. Anything outside it is refused, so that no
    table names a scratch folder."""
    resolved = Path(path).resolve()
    try:
        return resolved.relative_to(ROOT)
    except ValueError:
        raise SweepError(f"{path} lies outside the repository") from None


def sweep_paths(arguments):
    """The run folders, the output folder (made here) and the table of a sweep's arguments, each inside the
    repository."""
    runs = [repository_path(run) for run in arguments.runs]
    output = ROOT / repository_path(arguments.output_csv)
    table_path = ROOT / repository_path(arguments.output_table)
    output.mkdir(parents=True, exist_ok=True)
    return runs, output, table_path


def beyond_lines(corners):
    lines = []
    for corner in corners:
        for reference in sorted(corner.reasons):
            if SPEC_LOW_MHZ <= reference <= SPEC_HIGH_MHZ:
                continue
            lines.append(corner.reasons[reference])
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", type=Path, help="model bench run folders")
    parser.add_argument("--output-table", type=Path, required=True)
    parser.add_argument("--output-csv", type=Path, required=True, help="folder for the points and the cosim runs")
    parser.add_argument("--name", help="how the runs were made, for the table's first line")
    arguments = parser.parse_args(argv)
    runs, output, table_path = sweep_paths(arguments)

    corners = {}
    for folder in [folder for run in runs for folder in model_folders(ROOT / run)]:
        try:
            corner = open_corner(folder)
        except (BlocksError, MeasurementError, SystemExit) as error:
            raise SweepError(f"{folder}: {error}") from None
        name = corner.blocks.corner
        if name in corners:
            raise SweepError(f"two model bench folders at {name}: {corners[name].folder} and {folder}")
        corners[name] = corner
    ordered = [corners[name] for name in CORNERS if name in corners]
    ordered += [corner for name, corner in corners.items() if name not in CORNERS]

    sweep(ordered, output)
    points = [point for corner in ordered for point in corner.points]
    failures = [failure for corner in ordered for failure in corner.failures]
    try:
        found = lock_range({corner.blocks.corner: corner.locked for corner in ordered})
    except SweepError as error:
        failures.append(str(error))
        found = None

    beyond = beyond_lines(ordered)
    for failure in failures:
        print(f"reference sweep: {failure}", file=sys.stderr)
    write_csv(points, output / TABLE)
    command = ["python3", "-m", "pudix.reference_sweep", *map(str, runs), "--output-table",
               str(repository_path(table_path)), "--output-csv", str(repository_path(output))]
    command = shlex.join(command + (["--name", arguments.name] if arguments.name else []))
    sources = [corner.blocks.generated_by for corner in ordered]
    names = "; ".join(([arguments.name] if arguments.name else []) + sources)
    spectra = {corner.blocks.corner: corner.spectra for corner in ordered}
    notes = notes_text([name for name in CORNERS if name in spectra], spectra, arguments.name or "; ".join(sources),
                       found) if found is not None else ["The lock range could not be taken from the sweep."]
    table_path.write_text(table(points, failures, names, command, notes, beyond))
    print(f"{len(points)} points, {len(failures)} failed, {model_bench.cpu_minutes():.2f} CPU minutes")
    if found is not None:
        print(range_text(found))
    return 1 if failures or found is None or found.low_mhz > SPEC_LOW_MHZ or found.high_mhz < SPEC_HIGH_MHZ else 0


if __name__ == "__main__":
    sys.exit(main())
