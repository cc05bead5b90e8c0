"""Datasheet figures from the sign-off runs with nominal and with doubled detector and pump wire loads."""

import argparse
import csv
import math
import re
import shlex
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from pudix import bench_times, wire_margins
from pudix.bench import loop, pfd
from pudix.bench import mismatch as mismatch_bench
from pudix.bench.model import REFERENCES_HZ

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "pudix.limits.toml"
PENDING = ROOT / "signoff" / "pending"
OUTPUT = ROOT / "doc" / "datasheet_figures.rst"

# A pending key under the configuration's own name covers both wire variants
CONFIGURATION = "pudix"
VARIANTS = {"nominal": "nominal-wire", "double": "doubled-wire"}

# Source of a row's figure, by bench: benches that run their cells' SPICE netlists, and benches with no cell
SCHEMATIC_SOURCES = {"ring": "schematic", "pfd": "schematic", "mismatch": "schematic", "model": "model",
                     "loop": "schematic", "step": "schematic"}
RTL_SOURCES = {"logic": "RTL against the model", "flow": "RTL, placed and routed"}
FIGURE_SOURCES = {"step.step_deviation_pct": "schematic and model"}

BENCH_TITLES = {"ring": "Oscillator", "pfd": "Detector and pump", "mismatch": "Detector mismatch",
                "model": "Loop model", "step": "Transistor loop after a phase step",
                "loop": "Transistor loop started in lock", "logic": "Controller logic", "flow": "Controller flow"}

# Loop bench figures at OUT and by block, one instance of ip/pudix.sp each
BLOCKS = {"detector": "Xdetector (pfd: converters, latches, reset path, pump drivers)", "pump": "Xpump (cp)",
          "replica": "Xreplica (cp_amp)", "filter": "Xfilter (lpf)", "bias": "Xbias (bias)", "v2i": "Xv2i (v2i)",
          "ring": "Xring (ring)", "divider": "Xdivider (div16)", "buffer": "Xbuffer (clkbuf, into 20 fF)"}
OUTPUT_CLOCK = {"out_duty_pct": ("duty cycle at VDD/2", "%"), "out_rise_ps": ("rise time", "ps"),
                "out_fall_ps": ("fall time", "ps")}
CONTROLLER = {"ctrl_area_um2": ("cell area", "µm²"), "ctrl_cells": ("cells", ""), "ctrl_power_uw": ("power", "µW")}
CONTROLLER_ROWS = ["route_clean", "flow_derate", "setup_slack_slow", "hold_slack_slow", "setup_slack_fast",
                   "hold_slack_fast"]

# Output range that a calibrated loop must hold, and the temperature that the drift is taken against
OUT_LOW_HZ = 4.0e9
OUT_HIGH_HZ = 4.4e9
REFERENCE_TEMP = 25.0
TUNING_HEADER = ["band", "f_low_hz", "f_high_hz", "vctrl_low_v", "vctrl_high_v"]

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*$")

# Jitter by source from the model bench's table at each of its corners. The sources' variances must add up to
# the total's within this fraction, which the table's rounding to 1 fs stays far inside.
MODEL_CORNERS = ("tt", "ss", "ff")
JITTER_TOTAL = re.compile(r"^Random jitter ([0-9.]+) ps rms, 10 kHz to 100 MHz at ([0-9.]+) GHz")
VARIANCE_SUM = 0.01
NOISELESS = "noiseless"
# The pump's row names its on-time, which differs by corner
PUMP_SOURCE = re.compile(r"^pump, gated by ([0-9.]+)% on-time$")
PUMP_LABEL = "pump, gated by its on-time"

# Detector figures by pump trim code (mismatch bench) and by control voltage (pfd bench)
MISALIGNMENT = "mismatch.misalign_3sigma_ps"
SKEW = "pfd.skew_ps"
CODE_FIGURES = ["misalign_3sigma_ps", "rise_mean_ps", "rise_sigma_ps", "fall_mean_ps", "fall_sigma_ps",
                "nominal_rise_ps", "nominal_fall_ps", "icp_ua", "seeds"]
TRIM_SUFFIX = re.compile(r"_trim(\d+)$")
EDGES = {"rise": "Rising", "fall": "Falling"}
# REF's and DIV's series resistors in the detector bench's deck, which the mismatch bench runs as well
CLOCK_RESISTORS = ("Rref", "Rdiv")
PFD_DECK = ROOT / "benches" / "pfd.sp"
# The benches print six significant digits, so two prints of one value can differ by one in the sixth
PRINTED = 2e-5


class DatasheetError(RuntimeError):
    """A run folder, a figure or the open-items list that is missing or can't be read."""


@dataclass(frozen=True)
class Spec:
    limit: wire_margins.Limit
    figure: str
    about: str

    @property
    def bench(self):
        return self.figure.partition(".")[0]


@dataclass(frozen=True)
class Run:
    folder: Path
    name: str
    signoff: wire_margins.Run
    netlists: dict


# Inputs

def specs(path=LIMITS):
    try:
        limits = wire_margins.limits(path)
    except wire_margins.MarginError as error:
        raise DatasheetError(str(error)) from None
    rows = {row["name"]: row for row in tomllib.loads(Path(path).read_text())["spec"]}
    return [Spec(limit, rows[limit.name].get("figure", ""), rows[limit.name].get("about", "")) for limit in limits]


def corners(path=LIMITS):
    names = [corner["name"] for corner in tomllib.loads(Path(path).read_text()).get("corner", [])]
    if not names:
        raise DatasheetError(f"{path} holds no [[corner]]")
    return names


def supplies(path=LIMITS):
    """{corner: VDD} of every [[corner]] of the limits that gives its supply."""
    found = {}
    for corner in tomllib.loads(Path(path).read_text()).get("corner", []):
        if "vdd" not in corner:
            continue
        vdd = corner["vdd"]
        if isinstance(vdd, bool) or not isinstance(vdd, (int, float)) or not 0 < vdd < math.inf:
            raise DatasheetError(f"{path}: corner {corner.get('name')} gives vdd = {vdd!r}")
        found[corner["name"]] = float(vdd)
    return found


def load(folder, name, variant):
    """One signoff run folder, which must be the run of the given wire variant."""
    folder = Path(folder)
    try:
        signoff = wire_margins.load(folder)
    except wire_margins.MarginError as error:
        raise DatasheetError(str(error)) from None
    if not signoff.name.endswith(f"-{variant}"):
        raise DatasheetError(f"{folder} holds the run {signoff.name}, not the {VARIANTS[variant]} run")
    netlists = {}
    with open(folder / "spec" / "values.csv", newline="") as stream:
        for line in csv.DictReader(stream):
            netlists.setdefault(line["row"], set()).add(line["netlist"])
    return Run(folder, name, signoff, netlists)


def existing(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    return path


def pending_entries(path=PENDING):
    """(key, reason) of every line of the open-items list."""
    entries = []
    for line in existing(path).read_text().split("\n"):
        if line.strip() and not line.lstrip().startswith("#"):
            key, *reason = line.split(None, 1)
            entries.append((key, " ".join(reason).strip()))
    return entries


def glob_match(pattern, name):
    return re.fullmatch(".*".join(map(re.escape, pattern.split("*"))), name) is not None


def pending_reason(entries, run_name, row):
    """The reason of the last open item that covers the row in this run, as signoff reads the list."""
    found = None
    for key, reason in entries:
        name, check, item = (key.split(":", 2) + ["", ""])[:3]
        if check == "spec" and (name == CONFIGURATION or glob_match(name, run_name)) and glob_match(item or "*", row):
            found = reason
    return found


def printed(log, names):
    """The figures that a bench printed once each in its command log."""
    found = {}
    for number, line in enumerate(existing(log).read_text(errors="replace").split("\n"), start=1):
        match = FIGURE_LINE.match(line)
        if not match or match[1].lower() not in names:
            continue
        try:
            value = float(match[2])
        except ValueError:
            value = math.nan
        if not math.isfinite(value) or match[1].lower() in found:
            raise DatasheetError(f"{log} line {number} prints {match[1]} = {match[2]!r}, once at most and finite")
        found[match[1].lower()] = value
    if missing := [name for name in names if name not in found]:
        raise DatasheetError(f"{log} prints no {', '.join(missing)}")
    return found


def point_folder(run, bench, where):
    """The folder of one bench at one point (a corner, and any conditions), as signoff names it."""
    folder = run.folder / "spec" / bench / re.sub(r"[^\w.+-]", "_", where)
    if not folder.is_dir():
        raise DatasheetError(f"{folder} is missing")
    return folder


def tuning(path):
    """f_low and f_high of every band, in Hz, from a ring bench's tuning.csv."""
    with open(existing(path), newline="") as stream:
        table = list(csv.reader(stream))
    if not table or table[0] != TUNING_HEADER:
        raise DatasheetError(f"{path} does not start with {','.join(TUNING_HEADER)}")
    bands = []
    for number, line in enumerate(table[1:], start=2):
        try:
            band, low, high = int(line[0]), float(line[1]), float(line[2])
        except (ValueError, IndexError):
            raise DatasheetError(f"{path} line {number} is not a band and two frequencies: {line}") from None
        if len(line) != len(TUNING_HEADER) or band != len(bands) or not 0 < low < high < math.inf:
            raise DatasheetError(f"{path} line {number} is not band {len(bands)} with 0 < f_low < f_high: {line}")
        bands.append((low, high))
    if not bands:
        raise DatasheetError(f"{path} holds no band")
    return bands


# Rows

def source(spec, netlists):
    """Model, schematic or RTL, from the netlist column of values.csv and the bench that printed the figure."""
    if spec.bench in SCHEMATIC_SOURCES and netlists == {"schematic"}:
        return FIGURE_SOURCES.get(spec.figure, SCHEMATIC_SOURCES[spec.bench])
    if spec.bench in RTL_SOURCES and netlists == {"configured"}:
        return RTL_SOURCES[spec.bench]
    if netlists == {"layout"}:
        return "extracted layout"
    raise DatasheetError(f"row {spec.limit.name}: bench {spec.bench} with netlist {', '.join(sorted(netlists))}"
                         " has no known source")


def point_label(where, count, repeats, bench):
    """The corner, its temperature and supply, and the reference where the model bench printed one figure for each.

    repeats holds how many times each run printed the figure at this point. signoff keeps one of equal
    values at a point, so a point that lost one is numbered in printing order and not given a reference.
    """
    corner, *changes = where.split()
    words = [corner]
    for change in changes:
        name, _, value = change.partition("=")
        words.append(f"{value} °C" if name == "temp" else f"{value} V" if name == "vdd" else change)
    if bench == "model" and set(repeats) == {len(REFERENCES_HZ)}:
        words.append(f"REF {REFERENCES_HZ[count - 1] / 1e6:g} MHz")
    elif max(repeats) > 1:
        words.append(f"#{count}")
    return ", ".join(words)


def verdict(limit, value):
    word = "pass" if limit.margin(value) >= 0 else "missed"
    return word + " (stretch)" if limit.stretch else word


def row_lines(spec_rows, nominal, double):
    """One line for each row and point: both runs' figures and verdicts, and the source."""
    lines = []
    for spec in spec_rows:
        name = spec.limit.name
        runs = (nominal, double)
        values = [run.signoff.values.get(name, {}) for run in runs]
        for run, found in zip(runs, values):
            state = run.signoff.status.get(name, ("not judged", ""))[0]
            missed = [where for where, value in found.items() if spec.limit.margin(value) < 0]
            if not spec.limit.stretch and found and (state == "pass") == bool(missed):
                raise DatasheetError(f"row {name} is {state} in run {run.signoff.name}, and {len(missed)} of its"
                                     f" {len(found)} figures miss the limit in {LIMITS.name}")
        sources = {source(spec, run.netlists[name]) for run in runs if name in run.netlists}
        if len(sources) > 1:
            raise DatasheetError(f"row {name} comes from {' and from '.join(sorted(sources))} in the two runs")
        origin = sources.pop() if sources else ""
        points = list(dict.fromkeys([*values[0], *values[1]]))
        if not points:
            lines.append({"spec": spec, "point": None, "values": [None, None], "source": origin})
        for where, count in points:
            repeats = [sum(1 for other, _ in found if other == where) for found in values if (where, 1) in found]
            lines.append({"spec": spec, "point": point_label(where, count, repeats, spec.bench),
                          "values": [found.get((where, count)) for found in values], "source": origin})
    return lines


def misses(spec_rows, nominal, double, entries):
    """(row, which runs, reason) of every binding row that a run did not pass, with its open-items reason."""
    found = []
    for spec in spec_rows:
        if spec.limit.stretch:
            continue
        failed = [run for run in (nominal, double) if run.signoff.status.get(spec.limit.name, ("",))[0] != "pass"]
        if not failed:
            continue
        reasons = {pending_reason(entries, run.signoff.name, spec.limit.name) for run in failed}
        if None in reasons:
            raise DatasheetError(f"row {spec.limit.name} is not passed in run "
                                 f"{', '.join(run.signoff.name for run in failed)} and stands on no open-items line")
        which = "both runs" if len(failed) == 2 else f"the {VARIANTS['nominal' if failed[0] is nominal else 'double']} run"
        found.append((spec, which, " / ".join(sorted(reasons))))
    return found


# Loop and flow figures that are not rows. report.json's figures hold only each row's worst value
# (spec.ROW), so these are read where the bench printed them, in its command log at the point.

def loop_figures(run, corner, names):
    return printed(point_folder(run, "loop", corner) / "command.log", names)


def block_power(run):
    """{block: mW} at tt in lock, with the whole supply, which must be the power row's own figure."""
    figures = loop_figures(run, "tt", [f"power_{block}_mw" for block in BLOCKS] + ["power_mw"])
    row = [value for (where, _), value in run.signoff.values.get("power", {}).items() if where == "tt"]
    if row != [figures["power_mw"]]:
        raise DatasheetError(f"run {run.signoff.name}: the loop bench at tt prints power_mw = {figures['power_mw']},"
                             f" and values.csv holds {row or 'none'} for the power row there")
    return figures


def controller_figures(run):
    return printed(point_folder(run, "flow", "tt") / "command.log", list(CONTROLLER))


# Detector by trim code and by control voltage

def same_figure(first, second):
    return math.isclose(first, second, rel_tol=PRINTED, abs_tol=1e-9)


def row_figures(run, spec_rows, figure):
    """{point: [values]} of the rows that take one bench figure, in the order of the run's values.csv."""
    found = {}
    for spec in spec_rows:
        if spec.figure == figure:
            for (where, _), value in run.signoff.values.get(spec.limit.name, {}).items():
                found.setdefault(where, []).append(value)
    return found


def bench_points(nominal, double, spec_rows, figure):
    """The points at which both runs hold the rows of one figure, in the nominal run's order."""
    points = [row_figures(run, spec_rows, figure) for run in (nominal, double)]
    if not points[0] or set(points[0]) != set(points[1]):
        raise DatasheetError(f"the runs {nominal.signoff.name} and {double.signoff.name} hold {figure} at "
                             f"{', '.join(points[0]) or 'no point'} and at {', '.join(points[1]) or 'no point'}")
    return list(points[0])


def as_in_row(run, spec_rows, figure, where, value):
    """Fail unless every row of the figure holds at the point the value that the bench printed there."""
    held = row_figures(run, spec_rows, figure).get(where, [])
    if not held or not all(same_figure(row, value) for row in held):
        raise DatasheetError(f"run {run.signoff.name} at {where}: the bench prints {figure} = {value:g}, and "
                             f"values.csv holds {', '.join(f'{row:g}' for row in held) or 'none'}")


def printed_codes(log):
    """The trim codes that a mismatch bench log prints figures for."""
    matches = (FIGURE_LINE.match(line) for line in existing(log).read_text(errors="replace").split("\n"))
    return {int(code[1]) for match in matches if match and (code := TRIM_SUFFIX.search(match[1]))}


def trim_figures(run, corner):
    """({code: figures}, worst code) of the mismatch bench at one corner, at the codes of its own table."""
    if corner not in mismatch_bench.CODES:
        raise DatasheetError(f"the mismatch bench point {corner!r} is none of the corners with trim codes, "
                             f"{', '.join(mismatch_bench.CODES)}")
    codes = mismatch_bench.CODES[corner]
    log = point_folder(run, "mismatch", corner) / "command.log"
    found = printed(log, ["misalign_3sigma_ps", "trim_worst", "ref_edge_ps",
                          *(f"{name}_trim{code}" for code in codes for name in CODE_FIGURES)])
    if printed_codes(log) != set(codes):
        raise DatasheetError(f"{log} prints figures at trim {', '.join(map(str, sorted(printed_codes(log))))}, "
                             f"and the mismatch bench runs {', '.join(map(str, codes))} at {corner}")
    by_code = {code: {name: found[f"{name}_trim{code}"] for name in CODE_FIGURES} for code in codes}

    # The row takes the worst code, which must be the one that the log names
    worst, largest = found["trim_worst"], max(figures["misalign_3sigma_ps"] for figures in by_code.values())
    if (worst not in codes or not same_figure(by_code[int(worst)]["misalign_3sigma_ps"], largest)
            or not same_figure(found["misalign_3sigma_ps"], largest)):
        raise DatasheetError(f"{log} prints misalign_3sigma_ps = {found['misalign_3sigma_ps']:g} at trim_worst = "
                             f"{worst:g}, and the largest of its codes is {largest:g}")

    for code, figures in by_code.items():
        if figures["seeds"] != len(mismatch_bench.SEEDS):
            raise DatasheetError(f"{log} gives {figures['seeds']:g} seeds at trim {code}, and the bench runs "
                                 f"{len(mismatch_bench.SEEDS)}")
        if min(figures["rise_sigma_ps"], figures["fall_sigma_ps"]) < 0 or not figures["icp_ua"] > 0:
            raise DatasheetError(f"{log} gives a negative spread or no pump current at trim {code}")
    if not same_figure(found["ref_edge_ps"], pfd.EDGE * 1e12):
        raise DatasheetError(f"{log} gives REF edges of {found['ref_edge_ps']:g} ps, not the bench's "
                             f"{pfd.EDGE * 1e12:g} ps")
    return by_code, int(worst)


def level_words():
    """(name, words) of each vctrl level of the detector bench: a fixed voltage, a fraction of VDD or a fixed
    distance below VDD."""
    # The levels are taken at two supplies to tell a fixed voltage from one that follows VDD
    words = []
    for (name, at_one), (_, at_two) in zip(pfd.control_levels(1.0), pfd.control_levels(2.0)):
        if math.isclose(at_one, at_two):
            words.append((name, f"{at_one:g} V"))
        elif math.isclose(at_two, 2 * at_one):
            words.append((name, f"VDD/{1 / at_one:g}"))
        elif math.isclose(at_two - at_one, 1.0):
            words.append((name, f"VDD - {1 - at_one:g} V"))
        else:
            raise DatasheetError(f"the detector bench's vctrl level {name} is {at_one:g} V at 1 V and {at_two:g} V "
                                 "at 2 V, which the datasheet can't put in words")
    return words


def detector_offsets(run, where):
    """Signed UP minus DN offsets (ps) of the detector bench at one point, by edge and level, and its skew_ps,
    which must be the largest magnitude of them."""
    names = [f"{edge}_{level}_ps" for edge in EDGES for level, _ in level_words()]
    found = printed(point_folder(run, "pfd", where) / "command.log", [*names, "skew_ps"])
    worst = max(abs(found[name]) for name in names)
    if not same_figure(found["skew_ps"], worst):
        raise DatasheetError(f"run {run.signoff.name} at {where}: the detector bench prints skew_ps = "
                             f"{found['skew_ps']:g}, and its largest offset is {worst:g} ps")
    return found


def clock_source_ohms(path=PFD_DECK):
    """The series resistance of REF and DIV in the detector bench's deck, which must be one value."""
    lines = [line.split() for line in existing(path).read_text().split("\n")]
    resistors = sorted((words[0], words[-1]) for words in lines if words and words[0] in CLOCK_RESISTORS)
    values = {value for _, value in resistors}
    if [name for name, _ in resistors] != sorted(CLOCK_RESISTORS) or len(values) != 1:
        raise DatasheetError(f"{path} does not give {' and '.join(CLOCK_RESISTORS)} once each and alike")
    try:
        ohms = float(values.pop())
    except ValueError:
        ohms = math.nan
    if not 0 < ohms < math.inf:
        raise DatasheetError(f"{path} gives {' and '.join(CLOCK_RESISTORS)} no resistance in ohms")
    return ohms


# Jitter by source

@dataclass(frozen=True)
class Jitter:
    total_ps: float
    carrier_hz: float
    sources: dict
    pump_on_pct: float | None = None


def jitter_sources(path):
    """Total and {source: ps rms} of the model bench's jitter table. A source that is noiseless maps to None."""
    lines = existing(path).read_text().split("\n")
    found = JITTER_TOTAL.match(lines[0])
    if found is None:
        raise DatasheetError(f"{path} opens with no total jitter line")
    total, carrier = float(found[1]), float(found[2]) * 1e9
    sources, pump_on = {}, None
    for number, line in enumerate(lines[1:], start=2):
        if not line.startswith("|") or set(line) <= set("|-") or line.startswith("| Source |"):
            if line.strip() and not line.startswith("|"):
                raise DatasheetError(f"{path} line {number} is not a table row: {line!r}")
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        gated = PUMP_SOURCE.match(cells[0]) if cells else None
        if gated:
            cells[0], pump_on = PUMP_LABEL, float(gated[1])
        if len(cells) != 4 or not cells[0] or cells[0] in sources:
            raise DatasheetError(f"{path} line {number} is not a row of a new source: {line!r}")
        if NOISELESS in cells[2]:
            sources[cells[0]] = None
            continue
        try:
            value = float(cells[2])
        except ValueError:
            raise DatasheetError(f"{path} line {number} gives no jitter: {cells[2]!r}") from None
        if not math.isfinite(value) or value < 0:
            raise DatasheetError(f"{path} line {number} gives a jitter of {value}")
        sources[cells[0]] = value
    variance = sum(value ** 2 for value in sources.values() if value is not None)
    if not sources or not total > 0 or abs(variance / total ** 2 - 1) > VARIANCE_SUM:
        raise DatasheetError(f"{path}: the sources give {math.sqrt(variance):.4g} ps in all, and the table "
                             f"{total:.4g} ps")
    return Jitter(total, carrier, sources, pump_on)


def model_jitter(run, corner):
    """The jitter table of the model bench at one corner, which must give the bench's printed figure."""
    folder = point_folder(run, "model", corner)
    table = jitter_sources(folder / "jitter_sources.md")
    printed_ps = printed(folder / "command.log", ["jitter_ps"])["jitter_ps"]
    if abs(printed_ps - table.total_ps) > 0.0015:
        raise DatasheetError(f"run {run.signoff.name} at {corner}: the model bench prints jitter_ps = {printed_ps} "
                             f"and its table {table.total_ps} ps")
    return table


def figure_of_merit(jitter_s, power_mw):
    """Jitter-power figure of merit in dB: 10 log10((sigma / 1 s)^2 (P / 1 mW))."""
    if not jitter_s > 0 or not power_mw > 0:
        raise DatasheetError(f"a figure of merit needs a positive jitter and power, not {jitter_s} s and {power_mw} mW")
    return 10 * math.log10(jitter_s ** 2 * power_mw)


def jitter_text(nominal, double):
    tables = {(run.signoff.name, corner): model_jitter(run, corner) for run in (nominal, double)
              for corner in MODEL_CORNERS}
    names = list(tables[nominal.signoff.name, "tt"].sources)
    for (name, corner), table in tables.items():
        # Each table is sorted by its own corner's shares, so only the set of sources must agree
        if set(table.sources) != set(names):
            raise DatasheetError(f"run {name} at {corner} lists other jitter sources than {nominal.signoff.name} at tt")

    def cell(value):
        return "noiseless" if value is None else f"{value:.3f}"

    rows = [[source, *(cell(tables[nominal.signoff.name, corner].sources[source]) for corner in MODEL_CORNERS)]
            for source in names]
    rows += [[f"all, {VARIANTS[run_variant]} run {run.signoff.name}",
              *(f"{tables[run.signoff.name, corner].total_ps:.3f}" for corner in MODEL_CORNERS)]
             for run_variant, run in (("nominal", nominal), ("double", double))]
    analog = block_power(nominal)["power_mw"]
    controller = controller_figures(nominal)["ctrl_power_uw"] / 1e3
    jitter_s = tables[nominal.signoff.name, "tt"].total_ps * 1e-12
    out = ["The model bench estimates the random jitter from 10 kHz to 100 MHz at its lowest reference at each",
           "corner. The ring's own devices come from their impulse sensitivity, taken from charge kicks in one",
           "transient, and their ``.noise`` at the stage nodes. Every other source comes from ``.noise`` of its block",
           "at the lock voltage, shaped by its own transfer to OUT. The reference is taken as noiseless. The table",
           f"gives the sources in the {VARIANTS['nominal']} run and the totals of both runs (model estimate on",
           "schematic blocks).", ""]
    out += list_table(f"Random jitter by source in run {nominal.signoff.name} (ps rms, model estimate)",
                      ["Source", *MODEL_CORNERS], rows, [52, 12, 12, 12])
    out += [f"The jitter-power figure of merit, 10 log10((sigma / 1 s)^2 (P / 1 mW)), at tt in run "
            f"{nominal.signoff.name} is {figure_of_merit(jitter_s, analog):.1f} dB with the analog power of the",
            f"``power`` row ({analog:.4g} mW) and {figure_of_merit(jitter_s, analog + controller):.1f} dB with the "
            f"controller's {controller * 1e3:.4g} µW added. The definition is that of Gao, Klumperink, Geraedts and",
            "Nauta, \"Jitter Analysis and a Benchmarking Figure-of-Merit for Phase-Locked Loops\".", ""]
    on_times = [tables[nominal.signoff.name, corner].pump_on_pct for corner in MODEL_CORNERS]
    if PUMP_LABEL in names:
        if None in on_times:
            raise DatasheetError(f"run {nominal.signoff.name} gives no pump on-time at every corner")
        out[-1:-1] = ["", f"The pump's noise is gated by its on-time, {', '.join(f'{value:g}%' for value in on_times[:-1])} "
                      f"and {on_times[-1]:g}% of the reference cycle at {', '.join(MODEL_CORNERS[:-1])} and "
                      f"{MODEL_CORNERS[-1]} in run {nominal.signoff.name}."]
    return out


# Temperature drift

def ring_point(where, supplies=None):
    """(corner, VDD, temperature) of a ring bench point.

    Runs made before the ring rows swept the supply give no vdd, and their points are at the corner's own
    supply, which supplies ({corner: VDD} of the limits) must then give.
    """
    corner, *changes = where.split() or ["="]
    if "=" in corner:
        raise DatasheetError(f"the ring bench point {where!r} names no corner")
    found = {}
    for change in changes:
        name, equals, value = change.partition("=")
        if name not in ("temp", "vdd") or not equals or name in found:
            raise DatasheetError(f"the ring bench point {where!r} is not one corner at one temperature and supply")
        try:
            found[name] = float(value)
        except ValueError:
            found[name] = math.nan
        if not math.isfinite(found[name]) or name == "vdd" and not found[name] > 0:
            raise DatasheetError(f"the ring bench point {where!r} gives {change}")
    if "temp" not in found:
        raise DatasheetError(f"the ring bench point {where!r} gives no temperature")
    if "vdd" not in found:
        if corner not in (supplies or {}):
            raise DatasheetError(f"the ring bench point {where!r} gives no vdd, and the limits give no supply "
                                 f"for {corner}")
        found["vdd"] = supplies[corner]
    return corner, found["vdd"], found["temp"]


def ring_tables(run, spec_rows, supplies=None):
    """{(process corner, VDD): {temperature: [(f_low, f_high) of each band]}} from the ring bench's points."""
    wheres = {where for spec in spec_rows if spec.bench == "ring"
              for where, _ in run.signoff.values.get(spec.limit.name, {})}
    if not wheres:
        raise DatasheetError(f"run {run.signoff.name} holds no figure of the ring bench")
    tables, seen = {}, {}
    for where in sorted(wheres):
        corner, vdd, temp = ring_point(where, supplies)
        if (corner, vdd, temp) in seen:
            raise DatasheetError(f"the ring bench points {seen[corner, vdd, temp]!r} and {where!r} are both "
                                 f"{corner} at {vdd:g} V and {temp:g} °C")
        seen[corner, vdd, temp] = where
        folder = run.folder / "spec" / "ring" / re.sub(r"[^\w.+-]", "_", where)
        tables.setdefault((corner, vdd), {})[temp] = tuning(folder / "tuning.csv")
    for (corner, vdd), by_temp in tables.items():
        if REFERENCE_TEMP not in by_temp or len(by_temp) < 2:
            temps = ", ".join(f"{temp:g}" for temp in sorted(by_temp))
            raise DatasheetError(f"the ring bench ran {corner} at {vdd:g} V at {temps} °C only, without "
                                 f"{REFERENCE_TEMP:g} °C and another temperature")
    if len({len(bands) for by_temp in tables.values() for bands in by_temp.values()}) != 1:
        raise DatasheetError(f"the ring bench's tables in run {run.signoff.name} hold different numbers of bands")

    # Every corner and supply must share its temperatures, because the drift text names one span for all
    if len({tuple(sorted(by_temp)) for by_temp in tables.values()}) != 1:
        raise DatasheetError(f"the ring bench ran the corners and supplies of run {run.signoff.name} at different"
                             " temperatures")
    return tables


def band_drift(by_temp, band):
    """Move of the band's two ends from the coldest to the hottest run at one corner and supply, in % of the
    25 C frequency, the least half fine range over the temperatures in % of the band centre, and the range
    held at every temperature."""
    coldest, hottest = min(by_temp), max(by_temp)
    reference = by_temp[REFERENCE_TEMP][band]
    moves = [(by_temp[hottest][band][end] - by_temp[coldest][band][end]) / reference[end] * 100 for end in (0, 1)]
    half = min((high - low) / (high + low) * 100 for low, high in (bands[band] for bands in by_temp.values()))
    held = (max(bands[band][0] for bands in by_temp.values()), min(bands[band][1] for bands in by_temp.values()))
    return {"band": band, "range": reference, "moves": moves, "half": half, "held": held}


def bands_in_use(by_temp, low=OUT_LOW_HZ, high=OUT_HIGH_HZ):
    """Bands whose fine range at 25 C reaches into the output range."""
    return [band for band, (f_low, f_high) in enumerate(by_temp[REFERENCE_TEMP]) if f_low < high and f_high > low]


def least_room(drifts, low=OUT_LOW_HZ, high=OUT_HIGH_HZ):
    """The output frequency in low..high that the best band holds with the least room at every temperature.

    The room of a band at a target is its distance to the nearer end of the range that the band holds at
    every temperature, in % of the target, negative outside it. The best band's room is the upper envelope
    of these tents, whose least value lies at an end of low..high or where a falling side meets a rising one.
    Returns (room, target, band).
    """
    if not drifts:
        raise DatasheetError("no band reaches into the output range")
    candidates = {low, high} | {(a["held"][1] + b["held"][0]) / 2 for a in drifts for b in drifts}
    candidates = [target for target in candidates if low <= target <= high]

    def best(target):
        return max((min(target - d["held"][0], d["held"][1] - target) / target * 100, d["band"]) for d in drifts)

    room, band, target = min((*best(target), target) for target in candidates)
    return room, target, band


def largest_move(drifts):
    """(move in %, band) of the band end that moves most, either way."""
    return max(((move, drift["band"]) for drift in drifts for move in drift["moves"]), key=lambda item: abs(item[0]))


# Document

def list_table(title, head, rows, widths=None):
    out = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        out.append(f"   :widths: {' '.join(map(str, widths))}")
    out.append("")
    for cells in [head, *rows]:
        out += [f"   * - {cells[0]}"] + [f"     - {cell}" for cell in cells[1:]]
    return out + [""]


def part(name, lines):
    return [f".. begin {name}", "", *lines, f".. end {name}", ""]


def figure_cell(limit, value):
    if value is None:
        return "not measured"
    word = verdict(limit, value)
    return f"{wire_margins.number(value)}, " + (f"**{word}**" if word.startswith("missed") else word)


def runs_text(nominal, double):
    return ["The figures come from two sign-off runs (``signoff run signoff/pudix.toml``), which differ only in "
            "the wire load on every detector and pump net:", "",
            f"* {nominal.signoff.name}, {wire_margins.NOMINAL_FF:g} fF a net: {nominal.name}, verdict "
            f"{nominal.signoff.verdict}.",
            f"* {double.signoff.name}, {wire_margins.DOUBLE_FF:g} fF a net (``-D wires=double``): {double.name}, "
            f"verdict {double.signoff.verdict}.", ""]


def rows_text(spec_rows, nominal, double, entries):
    lines = row_lines(spec_rows, nominal, double)
    missed = misses(spec_rows, nominal, double, entries)
    out = ["Each table gives a row of the specification at every point at which sign-off judged it, with the",
           "specification's limit. The source column follows from the netlist column of the run's values.csv and",
           "from the bench. A bench that holds cells ran them as SPICE netlists with the wire loads of ip/wires/",
           "(schematic). The model bench runs the edge-by-edge loop model, with the RTL as its controller, on",
           "block figures that it measures on the schematic at the same corner (model), and the step bench",
           "compares the two. The logic and flow benches hold no cells and run the RTL. No layout is extracted.",
           "A stretch row is printed and gates nothing.", ""]
    for bench in dict.fromkeys(spec.bench for spec in spec_rows):
        rows = []
        for line in (line for line in lines if line["spec"].bench == bench):
            limit, spec = line["spec"].limit, line["spec"]
            first = not rows or rows[-1][-1] != limit.name
            name = f"``{limit.name}``" + (" (stretch)" if limit.stretch else "")
            cells = [f"{name}: {spec.about}" if first and spec.about else name if first else "",
                     line["point"] or "no figure", f"{limit.text()} {limit.unit}".strip() if first else "",
                     *(figure_cell(limit, value) for value in line["values"]), line["source"], limit.name]
            rows.append(cells)
        title = f"{BENCH_TITLES.get(bench, bench)} ({bench} bench) in runs {nominal.signoff.name} and {double.signoff.name}"
        out += list_table(title, ["Row", "Point", "Limit", "Nominal wires", "Doubled wires", "Source"],
                          [cells[:-1] for cells in rows], [30, 16, 12, 12, 12, 12])
        here = [miss for miss in missed if miss[0].bench == bench]
        if here:
            out += ["Rows not met, with the reason that the open-items list gives:", ""]
            out += [f"* ``{spec.limit.name}``, in {which}: {reason}" for spec, which, reason in here] + [""]
    return out


def row_names(spec_rows, figure):
    return spoken([f"``{spec.limit.name}``" for spec in spec_rows if spec.figure == figure])


def misalignment_rows(run, spec_rows, corners):
    rows = []
    for corner in corners:
        by_code, worst = trim_figures(run, corner)
        as_in_row(run, spec_rows, MISALIGNMENT, corner, by_code[worst]["misalign_3sigma_ps"])
        for code, figures in by_code.items():
            misalignment = f"{figures['misalign_3sigma_ps']:.2f}"
            spreads = [f"{figures[f'{edge}_mean_ps']:+.2f} ± {figures[f'{edge}_sigma_ps']:.2f}" for edge in EDGES]
            rows.append([corner, str(code), f"{figures['icp_ua']:.4g}",
                         f"**{misalignment}**" if code == worst and len(by_code) > 1 else misalignment,
                         *spreads, f"{figures['nominal_fall_ps']:+.2f}"])
    return rows


def misalignment_text(nominal, double, spec_rows):
    corners = bench_points(nominal, double, spec_rows, MISALIGNMENT)
    picked = spoken([f"{spoken([str(code) for code in codes])} at {corner}"
                     for corner, codes in mismatch_bench.CODES.items()])
    seeds, edge_ps, ohms = len(mismatch_bench.SEEDS), pfd.EDGE * 1e12, clock_source_ohms()
    low, high = REFERENCES_HZ[0] / 1e6, REFERENCES_HZ[-1] / 1e6
    out = ["The mismatch bench holds vctrl at VDD/2 and runs the detector and pump once without mismatch and",
           f"once with the device offsets of each of {seeds} fixed seeds (schematic). REF and DIV are aligned,",
           f"with {edge_ps:g} ps edges through {ohms:g} Ω, and each pump current edge is timed where it crosses",
           "half of Icp. Every seed runs at each pump trim code that the controller picks at the corner for a",
           f"{low:g} to {high:g} MHz reference, which is {picked}. At each code the rising and",
           "the falling edges give the UP minus DN offset as a mean and a sigma over the seeds, and the",
           "misalignment of the code is 3 sigma plus the magnitude of the mean, at the worse edge. The",
           f"{row_names(spec_rows, MISALIGNMENT)} row takes the worst code at each corner, in bold where the "
           "controller picks more than",
           "one. The last column gives the falling offset of the run without mismatch.", ""]
    head = ["Corner", "Trim", "Icp (µA)", "Misalignment (ps)", "Rising edge, mean ± sigma (ps)",
            "Falling edge, mean ± sigma (ps)", "Falling, no mismatch (ps)"]
    for variant, run in (("nominal", nominal), ("double", double)):
        out += list_table(f"Misalignment by trim code in the {VARIANTS[variant]} run {run.signoff.name}", head,
                          misalignment_rows(run, spec_rows, corners))
    return out


def skew_rows(run, spec_rows, points):
    rows = []
    for where in points:
        found = detector_offsets(run, where)
        as_in_row(run, spec_rows, SKEW, where, found["skew_ps"])
        rows.append([point_label(where, 1, [1], "pfd"),
                     *(f"{found[f'{edge}_{level}_ps']:+.2f}" for edge in EDGES for level, _ in level_words()),
                     f"{found['skew_ps']:.2f}"])
    return rows


def skew_text(nominal, double, spec_rows):
    points = bench_points(nominal, double, spec_rows, SKEW)
    levels = level_words()
    voltages = spoken([words for _, words in levels])
    out = [f"The detector bench holds the pump at trim code {pfd.TRIM} and vctrl at {voltages} in turn,",
           "with aligned REF and DIV and no mismatch (schematic). Each table gives the signed UP minus DN offset",
           "of the rising and of the falling pump current edges, timed at half of Icp, from the worst pulse at",
           f"each level. The {row_names(spec_rows, SKEW)} figure of a point is the largest magnitude of these "
           "offsets, the worst over",
           f"the levels and the two edges, and it holds at trim {pfd.TRIM} at each of the control voltages.", ""]
    head = ["Point", *(f"{EDGES[edge]} at {words}" for edge in EDGES for _, words in levels), "Largest magnitude"]
    for variant, run in (("nominal", nominal), ("double", double)):
        out += list_table(f"UP minus DN offsets by control voltage in the {VARIANTS[variant]} run "
                          f"{run.signoff.name} (ps)", head, skew_rows(run, spec_rows, points))
    return out


def detector_text(nominal, double, spec_rows):
    return misalignment_text(nominal, double, spec_rows) + skew_text(nominal, double, spec_rows)


def power_text(nominal, double):
    blocks = [block_power(run) for run in (nominal, double)]
    flow = [controller_figures(run) for run in (nominal, double)]
    rows = [[block, BLOCKS[block], *(f"{figures[f'power_{block}_mw']:.4g}" for figures in blocks)] for block in BLOCKS]
    sums = [sum(figures[f"power_{block}_mw"] for block in BLOCKS) for figures in blocks]
    rows.append(["sum of the blocks", "", *(f"{total:.4g}" for total in sums)])
    rows.append(["whole supply", "the ``power`` row", *(f"{figures['power_mw']:.4g}" for figures in blocks)])
    rows.append(["controller", "pudix_ctrl (flow bench, RTL placed and routed)",
                 *(f"{figures['ctrl_power_uw'] / 1e3:.4g}" for figures in flow)])
    out = [f"The loop bench reads each block's power from its own vdd pin at tt in lock, over the {loop.CYCLES} measured",
           "reference cycles of its run started in lock (schematic), as the supply voltage times the current that",
           "the block draws, so a block that gives charge back is credited with it. The blocks add up to the",
           "supply of the analog macro. The controller's power is OpenSTA's on its routed netlist at tt, with",
           "the switching activity of a gate-level run of that netlist in lock (flow bench), and is not part of",
           "the ``power`` row.", ""]
    return out + list_table(f"Power at tt in lock in runs {nominal.signoff.name} and {double.signoff.name} (mW)",
                            ["Block", "Instance", "Nominal wires", "Doubled wires"], rows, [14, 44, 14, 14])


def output_text(nominal, double, corner_names):
    rows = []
    for figure, (words, unit) in OUTPUT_CLOCK.items():
        for corner in corner_names:
            values = [loop_figures(run, corner, list(OUTPUT_CLOCK))[figure] for run in (nominal, double)]
            rows.append([f"{words} ({unit})", corner, *(f"{value:.4g}" for value in values)])
    out = [f"The loop bench measures OUT, loaded with 20 fF, over the {loop.CYCLES} cycles of its run started in lock",
           f"at each corner (schematic). Rise and fall times run from {loop.EDGE_LOW:.0%} to {loop.EDGE_HIGH:.0%} of",
           "VDD, and the duty cycle is the time above VDD/2 over whole periods. The output buffer is designed for a duty",
           "cycle of 45 to 55% at every corner and for edges of 20 ps at tt, and of at most 25 ps at ss, into 20 fF.",
           "These are the IP's own design targets, not rows of the specification.", ""]
    return out + list_table(f"Output clock in runs {nominal.signoff.name} and {double.signoff.name}",
                            ["Figure", "Corner", "Nominal wires", "Doubled wires"], rows)


def spur_cell(spur, floor):
    """A spur figure against the simulation's floor. A spur under its floor is only known to be there."""
    return f"below the floor ({floor:.4g})" if spur < floor else f"{spur:.4g} (floor {floor:.4g})"


def spur_text(nominal, double, corner_names):
    rows = []
    for corner in corner_names:
        figures = [loop_figures(run, corner, ["spur_dbc", "spur_floor_dbc"]) for run in (nominal, double)]
        rows.append([corner, *(spur_cell(found["spur_dbc"], found["spur_floor_dbc"]) for found in figures)])
    out = [f"The loop bench reads the spur from the phase modulation of OUT's rising edges at REF over the {loop.CYCLES}",
           f"cycles of its run started in lock (schematic, noiseless). The same fit at {loop.FLOOR_RATIO:g} times REF, where",
           "a locked integer-N loop carries no tone, gives the floor of the run: the simulation's step and crossing",
           "interpolation, and what is left of the settling. A spur under that floor is given as below the floor.", ""]
    return out + list_table(f"Reference spur and the simulation's floor in runs {nominal.signoff.name} and "
                            f"{double.signoff.name} (dBc)", ["Corner", "Nominal wires", "Doubled wires"], rows)


def spoken(words):
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def drift_text(run, spec_rows, corner_names, supplies=None):
    tables = ring_tables(run, spec_rows, supplies)
    temps = sorted(next(iter(tables.values())))
    volts = spoken([f"{vdd:g}" for vdd in sorted({vdd for _, vdd in tables})])
    rank = {name: index for index, name in enumerate(corner_names)}
    summary, detail = [], []
    for corner, vdd in sorted(tables, key=lambda key: (rank.get(key[0], len(rank)), *key)):
        by_temp = tables[corner, vdd]
        drifts = [band_drift(by_temp, band) for band in bands_in_use(by_temp)]
        if not drifts:
            raise DatasheetError(f"no band at {corner} and {vdd:g} V reaches into {OUT_LOW_HZ / 1e9:g} to "
                                 f"{OUT_HIGH_HZ / 1e9:g} GHz")
        move, moved = largest_move(drifts)
        narrowest = min(drifts, key=lambda drift: drift["half"])
        room, target, band = least_room(drifts)
        summary.append([corner, f"{vdd:g}", f"{drifts[0]['band']} to {drifts[-1]['band']}",
                        f"{move:+.3g} (band {moved})",
                        f"{narrowest['half']:.3g} (band {narrowest['band']})",
                        f"{room:.3g}" + (", **not held**" if room < 0 else ""), f"{target / 1e9:.4g} (band {band})"])
        for drift in drifts:
            low, high = drift["held"]
            detail.append([corner, f"{vdd:g}", str(drift["band"]),
                           f"{drift['range'][0] / 1e9:.4g} to {drift['range'][1] / 1e9:.4g}",
                           *(f"{value:+.3g}" for value in drift["moves"]), f"{drift['half']:.3g}",
                           f"{low / 1e9:.4g} to {high / 1e9:.4g}" if low < high else "none"])
    span = f"{temps[0]:g} to {temps[-1]:g} °C"
    out = ["The controller calibrates once, so a locked loop must hold its band while the temperature moves over",
           f"{span}. The ring bench measures every band at both ends of the fine range (vctrl at 0.15 V and at",
           f"VDD - 0.15 V) at each temperature and at each supply of {volts} V (schematic, run {run.signoff.name}).",
           "Each corner and supply is taken on its own, so the tables give the drift with temperature at a fixed",
           f"supply. From its tables we take, for each band whose fine range at {REFERENCE_TEMP:g} °C and the same "
           f"supply reaches into {OUT_LOW_HZ / 1e9:g} to {OUT_HIGH_HZ / 1e9:g} GHz:", "",
           f"* the move of each end of the fine range from {temps[0]:g} to {temps[-1]:g} °C, in % of its frequency "
           f"at {REFERENCE_TEMP:g} °C,",
           "* the half fine range, (f_high - f_low) / (f_high + f_low), at its least over the temperatures,",
           "* the range held at every temperature, from the highest f_low to the lowest f_high.", "",
           "A band calibrated at any of these temperatures keeps lock at the others for every output frequency",
           "in its held range. The room at a target is the distance to the nearer end of the held range in % of",
           "the target, and the table gives the least room, over the output range, of the band with the most",
           "room at each target. The table does not replay the controller's band choice: it shows whether a",
           "band exists that holds each target, and the controller must also choose it.", ""]
    out += list_table(f"Temperature drift by corner and supply in run {run.signoff.name}",
                      ["Corner", "Supply (V)", "Bands in use", "Largest move (%)", "Least half fine range (%)",
                       "Least room (%)", "At (GHz)"], summary)
    out += list_table(f"Bands in use in run {run.signoff.name}",
                      ["Corner", "Supply (V)", "Band", f"Range at {REFERENCE_TEMP:g} °C (GHz)", "Move at vlo (%)",
                       "Move at vhi (%)", "Least half fine range (%)", "Held at every temperature (GHz)"], detail)
    return out


def controller_text(nominal, double, spec_rows):
    flow = [controller_figures(run) for run in (nominal, double)]
    rows = [[f"{words} ({unit})" if unit else words, *(f"{figures[name]:.4g}" for figures in flow)]
            for name, (words, unit) in CONTROLLER.items() if name != "ctrl_power_uw"]
    units = {spec.limit.name: spec.limit.unit for spec in spec_rows}
    for name in CONTROLLER_ROWS:
        found = [list(run.signoff.values.get(name, {}).values()) for run in (nominal, double)]
        if name not in units or not all(len(values) == 1 for values in found):
            raise DatasheetError(f"the row {name} has {[len(values) for values in found]} figures, not one a run")
        label = f"``{name}`` ({units[name]})" if units[name] else f"``{name}``"
        rows.append([label, *(f"{values[0]:.4g}" for values in found)])
    out = ["The controller goes through the kit's stock OpenROAD flow, and OpenSTA times the routed design at",
           "the slow and the fast Liberty corner with the derate in the table (flow bench, RTL placed and routed).",
           "Its power is listed with the analog blocks.", ""]
    return out + list_table(f"Controller implementation in runs {nominal.signoff.name} and {double.signoff.name}",
                            ["Figure", "Nominal wires", "Doubled wires"], rows)


def times_text(nominal, double):
    try:
        times = [bench_times.collect(run.folder) for run in (nominal, double)]
    except bench_times.TimesError as error:
        raise DatasheetError(str(error)) from None
    return [f"CPU minutes of every bench point in the spec check of runs {nominal.signoff.name} and",
            f"{double.signoff.name}, from the ``cpu_minutes`` figure that each bench prints. The planted faults'",
            "reruns are not counted.", "", *bench_times.table(*times), ""]


def document(nominal, double, spec_rows, corner_names, entries, command, corner_supplies=None):
    head = [f".. Generated by ``{command}`` from the runs {nominal.signoff.name} ({nominal.name}) and "
            f"{double.signoff.name} ({double.name}). Rerun the command rather than edit this file.", ""]
    parts = [("runs", runs_text(nominal, double)), ("rows", rows_text(spec_rows, nominal, double, entries)),
             ("detector", detector_text(nominal, double, spec_rows)), ("power", power_text(nominal, double)),
             ("output", output_text(nominal, double, corner_names)),
             ("spur", spur_text(nominal, double, corner_names)), ("jitter", jitter_text(nominal, double)),
             ("drift", drift_text(nominal, spec_rows, corner_names, corner_supplies)),
             ("controller", controller_text(nominal, double, spec_rows)),
             ("times", times_text(nominal, double))]
    return "\n".join(head + [line for name, lines in parts for line in part(name, lines)])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pudix.datasheet", description=__doc__,
                                     epilog="Each run is a signoff output folder (build/signoff/pudix-nominal, say).")
    for variant, words in VARIANTS.items():
        parser.add_argument(variant, help=f"signoff output folder of the {words} run")
    for variant, words in VARIANTS.items():
        parser.add_argument(f"--{variant}-name", required=True, help=f"what made the {words} run (commit, command)")
    parser.add_argument("--limits", default=LIMITS, help="the locked limits")
    parser.add_argument("--pending", default=PENDING, help="the open-items list")
    parser.add_argument("--output", default=OUTPUT, help="the reST file that doc/datasheet.rst includes")
    args = parser.parse_args(argv)
    command = shlex.join(["python3", "-m", "pudix.datasheet", *(sys.argv[1:] if argv is None else argv)])
    try:
        nominal = load(args.nominal, args.nominal_name, "nominal")
        double = load(args.double, args.double_name, "double")
        text = document(nominal, double, specs(args.limits), corners(args.limits), pending_entries(args.pending),
                        command, supplies(args.limits))
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
