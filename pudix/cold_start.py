"""The cold start on transistors: the whole IP from power-up with the controller's RTL in d_cosim, against the
model's cold start and the loop bench at the same corner and reference."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pudix import measure, rtl, spice
from pudix.bench import loop, transistor

REFERENCE_HZ = 262.5e6
STEP = loop.STEPS["tt"]
BOUND_S = 4e-6

# Power-up. The supply ramps over RAMP, REF starts after it, and the controller's reset input rises half a
# REF period after the REF edge RESET_EDGES after REF's first, as in the model's cold start.
RAMP = 10e-9
REF_FIRST = 12e-9
RESET_EDGES = 8

# The stop check runs every CHECK_CYCLES REF cycles from FIRST_CHECK on. Once lock is high it reads the
# last loop.CYCLES phase errors, and the run stops when every one is within SETTLED_PS and they move by
# at most the loop bench's drift limit.
FIRST_CHECK = 1.5e-6
CHECK_CYCLES = 20
SETTLED_PS = 20.0

# Bridges. The input bridges stand in for the controller's input cells, and the output bridges' edges are
# those of a flop ahead of the buffer.
SENSE_DELAY = 20e-12
DRIVE_EDGE = 20e-12

# The routed controller's analog drivers, from the kit's netlist, and 100 um of route at each pin as in
# the pin table
KIT_NETLIST = Path("asap7") / "netlist" / "asap7sc7p5t_28_R.cdl"
DRIVER = "BUFx2_ASAP7_75t_R"

WRAPPER = spice.ROOT / "benches" / "cold_start_ctrl.sv"
WRAPPER_TOP = "pudix_cold_start_ctrl"
CONTROLLER_IMAGE = "cold_start_ctrl.vvp"
CONTROLLER_LOG = "cold_start_ctrl.log"
RAW = "cold_start.raw"

SAVED = ["v(ref)", "v(div)", "v(fb4)", "v(lock)", "v(force)", "v(pon)", "v(b3)", "v(b0)", "i(vdd)",
         "v(xdut.vctrl)", "v(xdut.vc1)", "v(xdut.iref)", "v(xdut.ioff)", "v(xdut.vref)", "v(xdut.xv2i.ig)"]


class ColdStartError(spice.SimulationError):
    """A cold-start run, record or report that can't be made or read."""


# Kit driver

DEVICE = re.compile(r"^M(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+([np]mos_\w+)\s+(.*)$", re.IGNORECASE)


def kit_netlist(environ=None):
    environ = os.environ if environ is None else environ
    root = environ.get("PDK_ROOT")
    if not root:
        raise ColdStartError("PDK_ROOT is unset, so the kit's driver cell can't be read")
    path = Path(root) / KIT_NETLIST
    if not path.is_file():
        raise ColdStartError(f"the kit's netlist {path} is missing")
    return path


def driver_subckt(text, cell=DRIVER, name="driver"):
    """The kit cell as a subcircuit of the deck's devices: BSIM-CMG instances with the IP's junctions a fin.

    The kit's schematic netlist gives M devices with a drawn width, and the deck's cards take
    N instances with a fin count.
    """
    lines = text.split("\n")
    try:
        start = next(index for index, line in enumerate(lines)
                     if line.lower().split()[:2] == [".subckt", cell.lower()])
        end = next(index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends"))
    except StopIteration:
        raise ColdStartError(f"the kit's netlist holds no whole subcircuit {cell}") from None
    ports = lines[start].split()[2:]
    devices = []
    for line in lines[start + 1:end]:
        if not line.strip() or line.startswith("*"):
            continue
        found = DEVICE.match(line.strip())
        if not found:
            raise ColdStartError(f"{cell}: can't read the line {line.strip()!r}")
        values = dict(word.lower().split("=", 1) for word in found.group(7).split() if "=" in word
                      and not word.startswith("$"))
        try:
            fins = int(values["nfin"])
            length = spice.number(values["l"])
        except (KeyError, ValueError, spice.SimulationError):
            raise ColdStartError(f"{cell}: device M{found.group(1)} has no fin count and length") from None
        nodes = " ".join(found.group(index) for index in range(2, 6))
        devices.append(f"N{found.group(1)} {nodes} {found.group(6).lower()} l={length * 1e9:.4g}n nfin={fins} "
                       f"asej={{{fins}*ajunc}} adej={{{fins}*ajunc}} psej={{{fins}*pjunc}} pdej={{{fins}*pjunc}}")
    if not devices:
        raise ColdStartError(f"{cell} holds no device")
    return "\n".join([f".subckt {name} {' '.join(port.lower() for port in ports)}", *devices, f".ends {name}"])


# Controller image

def compile_controller(folder):
    """The controller's RTL and its d_cosim wrapper, compiled by Icarus into the run folder."""
    sources = [str(source) for source in rtl.SOURCES + [WRAPPER]]
    missing = [source for source in sources if not Path(source).is_file()]
    if missing:
        raise ColdStartError(f"RTL sources missing: {', '.join(missing)}")
    command = ["iverilog", "-g2012", "-s", WRAPPER_TOP, "-o", CONTROLLER_IMAGE, *sources]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise ColdStartError("iverilog is not installed") from None
    text = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"\bsorry\b|\berror\b", text, re.IGNORECASE):
        raise ColdStartError(f"iverilog failed (exit {done.returncode}):\n{text[-3000:]}")
    return Path(folder) / CONTROLLER_IMAGE


# Deck

def control_script(period, bound=BOUND_S, step=STEP, first_check=FIRST_CHECK, level=0.35, saves=len(SAVED)):
    """The run's control block: the transient in chunks of CHECK_CYCLES REF cycles, each followed by the
    stop check, to the bound at the latest.

    ngspice numbers its breakpoints in one count with the deck's saved vectors, one number a vector, in the
    order they are set. The first chunk's stop is set ahead of the tran line, and spice.bounded puts the
    point bound straight ahead of it, so after the deck's saves the first stop takes the next number, the
    bound the one after, and each later stop the next again. Each stop is deleted before the next is set,
    and the bound stays. A chunk that ends where the one before it ended is an aborted transient, and ends
    the loop, because resume would start it again for ever. An edge that meas can't find leaves an error of
    at least one second, so that check can't pass.
    """
    cycles = loop.CYCLES
    return "\n".join([
        ".control",
        "set num_threads=1",
        f"let period = {period:.9e}",
        f"let bound = {bound:.9e}",
        f"let next = {first_check:.9e}",
        f"let mark = {saves + 1}",
        f"let following = {saves + 3}",
        "let going = 1",
        "let settled = 0",
        "let before = -1",
        "stop when time > $&next",
        f"tran {step:.4g} {bound:.6e} 0 {step:.4g} uic",
        "while going > 0",
        "  let last = length(time) - 1",
        "  let now = time[last]",
        "  if now > bound - period or now <= before",
        "    let going = 0",
        "  else",
        "    let before = now",
        f"    if v(lock)[last] > {level}",
        "      let low = 1",
        "      let high = -1",
        "      let index = 0",
        f"      while index < {cycles}",
        f"        let from = now - ({cycles} + 1 - index) * period",
        "        let ref_edge = -1",
        "        let div_edge = 1",
        f"        meas tran ref_edge when v(ref)={level} rise=1 td=$&from",
        "        if ref_edge > 0",
        "          let back = ref_edge - period / 2",
        f"          meas tran div_edge when v(div)={level} rise=1 td=$&back",
        "        end",
        "        let error = div_edge - ref_edge",
        "        if error < low",
        "          let low = error",
        "        end",
        "        if error > high",
        "          let high = error",
        "        end",
        "        let index = index + 1",
        "      end",
        f"      if high - low <= {loop.DRIFT_PS * 1e-12:.3e} and high <= {SETTLED_PS * 1e-12:.3e} "
        f"and low >= {-SETTLED_PS * 1e-12:.3e}",
        "        let settled = 1",
        "        let going = 0",
        "      end",
        "    end",
        "    if going > 0",
        "      delete $&mark",
        "      let mark = following",
        "      let following = following + 1",
        f"      let next = now + {CHECK_CYCLES} * period",
        "      stop when time > $&next",
        "      resume",
        "    end",
        "  end",
        "end",
        "echo cold start stopped at $&now with settled $&settled",
        "set filetype=binary",
        f"write {RAW} {' '.join(SAVED)}",
        f"echo {spice.DONE}",
        ".endc",
    ])


def deck(corner, fref=REFERENCE_HZ, bound=BOUND_S, driver=None):
    period = 1 / fref
    release = REF_FIRST + (RESET_EDGES + 0.5) * period
    values = {"ref_period": period, "ref_first": REF_FIRST, "release": release, "ramp": RAMP,
              "ref_edge": transistor.REF_EDGE, "sense_delay": SENSE_DELAY, "drive_edge": DRIVE_EDGE,
              "croute": route_capacitance()}
    commands = control_script(period, bound, level=corner.vdd / 2)
    body = spice.complete(spice.template("cold_start"), values, commands=commands)
    driver = driver_subckt(kit_netlist().read_text()) if driver is None else driver
    body = "\n".join([driver, body, f".save {' '.join(SAVED)}"])
    return spice.deck(corner, "PUDIX cold start on transistors", body, transistor.PARENTS), release


def route_capacitance():
    """The route that the pin table gives every controller output, from the kit's wire figure."""
    from pudix import pin_loads

    try:
        return pin_loads.ROUTE_UM * pin_loads.wire_farad_per_um(pin_loads.rc_settings())
    except pin_loads.PinLoadError as error:
        raise ColdStartError(f"the route per pin can't be read: {error}") from None


MODEL_RECORD = "model_cold_start.json"


def model_start(corner, fref=REFERENCE_HZ):
    """The model's cold start with the RTL at the corner and reference, kept in the run folder.

    The block figures come from tests/cases when this run's netlists give their digest, as in the loop
    bench. A model start that does not lock is kept as such, because the transistor run must still be made.
    """
    from pudix.bench import blocks as cases
    from pudix.bench import model as model_bench
    from pudix.blocks import BlocksError
    from pudix.model import ModelError

    path = corner.folder / MODEL_RECORD
    try:
        figures, source = cases.committed(corner, cases.CASES)
        if figures is None:
            spice.progress(f"block benches at {corner.name}: {source}")
            figures = model_bench.measure_blocks(corner)
            source = corner.folder / "blocks.json"
        else:
            figures.to_json(corner.folder / "blocks.json")
        start = model_bench.cold_start(corner, figures, fref)
    except (spice.SimulationError, ModelError, BlocksError) as error:
        path.write_text(json.dumps({"fref_hz": fref, "error": str(error)}, indent=1) + "\n")
        spice.progress(f"model cold start: {error}")
        return None
    record = {
        "fref_hz": fref, "error": None, "blocks": str(Path(source).name), "band": start.band, "trim": start.trim,
        "lock_asserted_s": start.lock_asserted_s, "settled_s": start.settled_s, "lock_time_s": start.lock_time_s,
        "lock_voltage": start.lock_voltage, "vc1": start.vc1,
        "times": [float(time) for time in start.times],
        "phase_error": [None if not math.isfinite(error) else float(error) for error in start.phase_error],
    }
    path.write_text(json.dumps(record, indent=1) + "\n")
    spice.progress(f"model cold start: band {start.band}, trim {start.trim}, lock time "
                   f"{start.lock_time_s * 1e6:.3f} us")
    return record


def run(corner, fref=REFERENCE_HZ, bound=BOUND_S, name="cold_start"):
    """The cold start on transistors in the corner's folder. Returns the release time and the CPU minutes."""
    before = transistor.cpu_minutes()
    corner.folder.mkdir(parents=True, exist_ok=True)
    compile_controller(corner.folder)
    text, release = deck(corner, fref, bound)
    spice.progress(f"cold start on transistors at {fref / 1e6:g} MHz, to {bound * 1e6:g} us at most")
    spice.run(corner, name, text)
    return release, transistor.cpu_minutes() - before


# Records

def read_raw(path):
    """The vectors of a real binary rawfile, by name."""
    path = Path(path)
    if not path.is_file():
        raise ColdStartError(f"{path.name} was not written")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ColdStartError(f"{path.name} is not a binary rawfile")
    header = data[:marker].decode("ascii", errors="replace").split("\n")
    try:
        fields = {line.split(":", 1)[0]: line.split(":", 1)[1].strip() for line in header if ":" in line}
        if fields.get("Flags") != "real":
            raise ColdStartError(f"{path.name} holds {fields.get('Flags')!r} data, not real")
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        first = header.index("Variables:") + 1
        names = [header[first + index].split()[1] for index in range(count)]
    except (KeyError, ValueError, IndexError):
        raise ColdStartError(f"{path.name} has no whole header") from None
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points or points < 2:
        raise ColdStartError(f"{path.name} holds {len(body)} bytes of data, not {points} points of {count} values")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return {name: values[:, index].copy() for index, name in enumerate(names)}


@dataclass(frozen=True)
class Record:
    """One line of the controller's record: a count window's end, or a change of state or outputs."""
    time_s: float
    kind: str
    state: int | None
    band: int | None
    trim: int | None
    cp_en: int | None
    force: int | None
    vsel: int | None
    pon: int | None
    lock: int | None
    count: int | None


FIELDS = ("state", "band", "trim", "cp_en", "force", "vsel", "pon", "lock", "count")

# The wrapper sets $timeformat to print times in fs
LOG_HEADER = "time_fs kind"


def read_controller_log(path):
    """The controller's record. A value that is not yet known after power-up reads None, and a count window
    must give every value."""
    path = Path(path)
    if not path.is_file():
        raise ColdStartError(f"the controller wrote no {path.name}")
    lines = path.read_text().split("\n")
    if not lines[0].startswith(f"# {LOG_HEADER}"):
        raise ColdStartError(f"{path.name} does not begin with the header '# {LOG_HEADER} ...'")
    records = []
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 2 + len(FIELDS) or words[1] not in ("count", "change"):
            raise ColdStartError(f"{path.name} line {number} can't be read: {line!r}")
        try:
            time = float(words[0]) * 1e-15
            values = [None if re.fullmatch(r"[xz]+", word, re.IGNORECASE) else int(word) for word in words[2:]]
        except ValueError:
            raise ColdStartError(f"{path.name} line {number} can't be read: {line!r}") from None
        if words[1] == "count" and None in values:
            raise ColdStartError(f"{path.name} line {number}: a count window with an unknown value")
        if records and time < records[-1].time_s:
            raise ColdStartError(f"{path.name} line {number} goes back in time")
        records.append(Record(time, words[1], *values))
    if not any(record.kind == "change" for record in records):
        raise ColdStartError(f"{path.name} records no output of the controller")
    return records


def levels_at(records, times, field):
    """The value of one controller output at each time, from the changes at or before it (None before the
    first known value)."""
    changes = [record for record in records if record.kind == "change"]
    stamps = np.array([record.time_s for record in changes])
    values = [getattr(record, field) for record in changes]
    found = np.searchsorted(stamps, np.asarray(times, dtype=float), side="right") - 1
    return [None if index < 0 else values[index] for index in found]


def edges_of(records, field, rising=True):
    """Times at which a controller output changed to 1 (or to 0)."""
    changes = [record for record in records if record.kind == "change"]
    wanted = 1 if rising else 0
    times, last = [], None
    for record in changes:
        value = getattr(record, field)
        if value == wanted and last is not None and last != wanted:
            times.append(record.time_s)
        if value is not None:
            last = value
    return times


def lock_asserted(records):
    """When lock last rose, if it is still high at the end of the record."""
    rises = edges_of(records, "lock")
    if not rises:
        return None
    if levels_at(records, [records[-1].time_s], "lock")[0] != 1:
        return None
    return rises[-1]


# Count windows

STATE_SEARCH, STATE_GAIN_LOW, STATE_GAIN_HIGH = 2, 3, 4
APB = spice.ROOT / "rtl" / "pudix_apb.sv"


def window_lengths(text=None):
    """REF cycles of the search and gain windows, from the registers' reset values."""
    text = APB.read_text() if text is None else text
    lengths = {}
    for name in ("search_log2", "gain_log2"):
        found = re.findall(rf"^\s*{name}\s*<=\s*\d+'d(\d+)\s*;", text, re.MULTILINE)
        if len(found) != 1:
            raise ColdStartError(f"the registers give {len(found)} reset values of {name}, not one")
        lengths[name] = 2 ** int(found[0])
    return {STATE_SEARCH: lengths["search_log2"], STATE_GAIN_LOW: lengths["gain_log2"],
            STATE_GAIN_HIGH: lengths["gain_log2"]}


def predicted_count(frequency, cycles, fref):
    """FB4 edges in a window of REF cycles for a ring at frequency: FB4 runs at a quarter of the ring."""
    if not (frequency > 0 and cycles > 0 and fref > 0):
        raise ColdStartError("a predicted count needs a positive frequency, window and reference")
    return frequency / 4 * cycles / fref


def count_windows(records, frequency_of, fref, lengths, release=0.0):
    """Each count window against the model's count for the same band and force level.

    frequency_of(band, vsel) gives the model's ring frequency there.
    """
    rows = []
    for record in records:
        if record.kind != "count":
            continue
        if record.state not in lengths:
            raise ColdStartError(f"a count window at {record.time_s * 1e6:.3f} us in state {record.state}")
        cycles = lengths[record.state]
        model = predicted_count(frequency_of(record.band, record.vsel), cycles, fref)
        rows.append({"after_release_s": record.time_s - release, "state": record.state, "band": record.band, "vsel": record.vsel,
                     "cycles": cycles, "count": record.count, "model_count": model,
                     "difference": record.count - model, "difference_pct": (record.count / model - 1) * 100})
    if not rows:
        raise ColdStartError("the controller recorded no count window")
    return rows


def model_frequency(blocks):
    from pudix.model import Loop

    loop_model = Loop(blocks)
    return lambda band, vsel: loop_model.frequency(band, blocks.level(vsel))


# Transistor run

@dataclass(frozen=True)
class Start:
    release_s: float
    stop_s: float
    ref_edges: np.ndarray
    errors: np.ndarray
    closed: np.ndarray
    band: int
    trim: int
    lock_asserted_s: float | None
    settled_s: float | None
    lock_time_s: float | None
    final_errors: np.ndarray | None
    final_vctrl: float | None
    final_drift_ps: float | None
    force_fall_s: float | None


def closed_at(records, times):
    cp_en = levels_at(records, times, "cp_en")
    force = levels_at(records, times, "force")
    return np.array([enable == 1 and forced == 0 for enable, forced in zip(cp_en, force)])


def final_window(times, errors, vctrl_at, cycles=loop.CYCLES, limit_ps=SETTLED_PS):
    """Static phase error, drift and vctrl over the last cycles REF edges, if they are all within limit."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < cycles:
        return None, None, None
    last = errors[-cycles:]
    if not np.all(np.isfinite(last)) or np.max(np.abs(last)) > limit_ps * 1e-12:
        return None, None, None
    return last, transistor.phase_drift(last) * 1e12, vctrl_at(times[-cycles], times[-1])


def analyse(vectors, records, release, vdd, fref):
    time = vectors["time"]
    level = vdd / 2
    refs = measure.crossings(time, vectors["v(ref)"], level)
    refs = refs[refs > release]
    divs = measure.crossings(time, vectors["v(div)"], level)
    # The last REF edge needs its DIV partner inside the run
    refs = refs[refs < time[-1] - 1 / (4 * fref)]
    if refs.size < loop.CYCLES:
        raise ColdStartError(f"the run holds {refs.size} REF edges after the release")
    from pudix import cosim

    errors = cosim.phase_errors(refs, divs)
    closed = closed_at(records, refs)
    asserted = lock_asserted(records)
    settled = cosim.settled_time(refs, errors, closed, limit=SETTLED_PS * 1e-12)
    lock_time = None if asserted is None or settled is None else max(asserted, settled) - release

    def vctrl_at(start, stop):
        inside = (time >= start) & (time <= stop)
        return float(np.mean(vectors["v(xdut.vctrl)"][inside]))

    final, drift, vctrl = final_window(refs, errors, vctrl_at)
    falls = edges_of(records, "force", rising=False)
    band = levels_at(records, [time[-1]], "band")[0]
    trim = levels_at(records, [time[-1]], "trim")[0]
    return Start(release, float(time[-1]), refs - release, errors, closed, band, trim,
                 None if asserted is None else asserted - release,
                 None if settled is None else settled - release, lock_time, final, vctrl, drift,
                 None if not falls else falls[-1] - release)


def around(time, values, at, before=20e-9, after=200e-9):
    """A node around an event: its mean over before, its largest move from that within after, when, and its
    value at the end of after."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    ahead = (time >= at - before) & (time < at)
    behind = (time >= at) & (time <= at + after)
    if not ahead.any() or not behind.any() or time[-1] < at + after:
        raise ColdStartError(f"the run does not cover {before * 1e9:g} ns before and {after * 1e9:g} ns after "
                             f"{at * 1e6:.3f} us")
    base = float(np.mean(values[ahead]))
    moves = values[behind] - base
    peak = int(np.argmax(np.abs(moves)))
    return {"before": base, "peak_move": float(moves[peak]), "peak_after_s": float(time[behind][peak] - at),
            "end": float(values[behind][-1])}


# Controller pins

PINS = [("b0", "v(b0)"), ("b3", "v(b3)"), ("force", "v(force)"), ("pon", "v(pon)")]
EDGE_LOW, EDGE_HIGH = 0.1, 0.9


def vector_of(vectors, name):
    if name not in vectors:
        raise ColdStartError(f"the run saved no {name}")
    return vectors[name]


def pin_edges(time, values, vdd, after):
    """Mean 10 to 90% rise and fall of a pin after the release, in seconds, or None where it made none."""
    time = np.asarray(time, dtype=float)
    inside = time >= after
    edges = {}
    for name, rising in (("rise_s", True), ("fall_s", False)):
        try:
            found = measure.transition_times(time[inside], np.asarray(values, dtype=float)[inside],
                                             EDGE_LOW * vdd, EDGE_HIGH * vdd, rising=rising)
            edges[name] = float(np.mean(found))
            edges[name.replace("_s", "_count")] = int(found.size)
        except measure.MeasurementError:
            edges[name], edges[name.replace("_s", "_count")] = None, 0
    return edges


# Report

STATE_NAMES = {STATE_SEARCH: "band search", STATE_GAIN_LOW: "gain at vlo", STATE_GAIN_HIGH: "gain at vhi"}
LEVEL_NAMES = {0: "vmid", 1: "vlo", 2: "vhi"}
FORCE_NODES = [("vctrl", "v(xdut.vctrl)", 1e3, "mV"), ("vc1", "v(xdut.vc1)", 1e3, "mV"),
               ("iref", "v(xdut.iref)", 1e3, "mV"), ("ioff", "v(xdut.ioff)", 1e3, "mV")]
REPORT = "cold_start.json"


def _us(value):
    return "none" if value is None else f"{value * 1e6:.3f}"


def read_json(path, what):
    path = Path(path)
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise ColdStartError(f"no {what} at {path}") from None
    except json.JSONDecodeError as error:
        raise ColdStartError(f"{path} is not JSON ({error})") from None


def point_folder(folder, bench):
    found = sorted(Path(folder).glob(f"spec/{bench}/tt*"))
    if len(found) != 1:
        raise ColdStartError(f"{folder} holds {len(found)} {bench} points at tt, not one")
    return found[0]


def summary(run, loop_folder):
    """Every figure of the cold start on transistors, with the model's and the loop bench's beside them."""
    from pudix.blocks import Blocks

    settings = read_json(run / "cold_start_run.json", "run record")
    model = read_json(run / MODEL_RECORD, "model cold start")
    loop_figures = read_json(loop_folder / LOOP_RECORD, "loop bench record")
    blocks = Blocks.from_json(run / "blocks.json")
    fref = float(settings["fref_hz"])
    vectors = read_raw(run / RAW)
    records = read_controller_log(run / CONTROLLER_LOG)
    start = analyse(vectors, records, settings["release_s"], blocks.vdd, fref)
    counts = count_windows(records, model_frequency(blocks), fref, window_lengths(), start.release_s)
    force = {}
    if start.force_fall_s is not None:
        at = start.force_fall_s + start.release_s
        force = {name: around(vectors["time"], vector_of(vectors, vector), at) for name, vector, _, _ in FORCE_NODES}
    result = {
        "fref_hz": fref, "step_s": settings["step_s"], "bound_s": settings["bound_s"],
        "cpu_minutes": settings["cpu_minutes"], "time_points": int(vectors["time"].size),
        "stop_s": start.stop_s - start.release_s, "band": start.band, "trim": start.trim,
        "lock_asserted_s": start.lock_asserted_s, "settled_s": start.settled_s, "lock_time_s": start.lock_time_s,
        "force_fall_s": start.force_fall_s,
        "final_phase_error_ps": None if start.final_errors is None else float(np.mean(start.final_errors)) * 1e12,
        "final_drift_ps": start.final_drift_ps, "final_vctrl_v": start.final_vctrl,
        "final_peak_ps": None if start.final_errors is None else float(np.max(np.abs(start.final_errors))) * 1e12,
        "model": {key: model.get(key) for key in ("error", "band", "trim", "lock_asserted_s", "settled_s",
                                                  "lock_time_s", "lock_voltage", "blocks")},
        "loop": {key: loop_figures.get(key) for key in ("phase_offset_ps", "static_phase_error_ps", "drift_ps",
                                                        "vctrl_v", "band", "trim", "fref_hz")},
        "counts": counts, "force": force,
        "pins": {pin: pin_edges(vectors["time"], vector_of(vectors, vector), blocks.vdd, settings["release_s"])
                 for pin, vector in PINS},
    }
    return result, start, vectors, records, model


def comparison_text(result, name):
    model, loop_figures = result["model"], result["loop"]
    lines = [f".. Generated by python3 -m pudix.cold_start report from {name}. Rerun the command rather than "
             "edit this file.", ""]
    stop = result["stop_s"]
    lines += [f"The run ({name}) took {result['cpu_minutes']:.0f} CPU minutes for {result['time_points']:,} time "
              f"points at a {result['step_s'] * 1e12:g} ps step limit, and stopped {stop * 1e6:.3f} us after the "
              f"release, against its bound of {result['bound_s'] * 1e6:g} us.", ""]
    lines += [".. list-table:: Cold start at tt and 262.5 MHz, on transistors and on the model",
              "   :header-rows: 1", "", "   * - Figure", "     - Transistors (schematic, RTL in d_cosim)",
              "     - Model with the RTL"]
    rows = [("band", str(result["band"]), str(model.get("band"))),
            ("trim", str(result["trim"]), str(model.get("trim"))),
            ("lock asserted after the release (us)", _us(result["lock_asserted_s"]), _us(model.get("lock_asserted_s"))),
            ("phase error within 20 ps from (us)", _us(result["settled_s"]), _us(model.get("settled_s"))),
            ("lock time (us)", _us(result["lock_time_s"]), _us(model.get("lock_time_s"))),
            ("lock voltage (V)", "none" if result["final_vctrl_v"] is None else f"{result['final_vctrl_v']:.4f}",
             "none" if model.get("lock_voltage") is None else f"{model['lock_voltage']:.4f}")]
    for figure, ours, theirs in rows:
        lines += [f"   * - {figure}", f"     - {ours}", f"     - {theirs}"]
    lines.append("")

    lines += [".. list-table:: Count windows against the model's count for the same band and level",
              "   :header-rows: 1", "", "   * - After the release (us)", "     - Window", "     - Band",
              "     - Level", "     - REF cycles", "     - FB4 count", "     - Model's count", "     - Difference (%)"]
    for row in result["counts"]:
        lines += [f"   * - {row['after_release_s'] * 1e6:.3f}",
                  f"     - {STATE_NAMES[row['state']]}", f"     - {row['band']}",
                  f"     - {LEVEL_NAMES.get(row['vsel'], row['vsel'])}", f"     - {row['cycles']}",
                  f"     - {row['count']}", f"     - {row['model_count']:.2f}", f"     - {row['difference_pct']:+.2f}"]
    lines.append("")

    lines += [".. list-table:: The last 20 REF cycles against the loop bench at the same corner and reference",
              "   :header-rows: 1", "", "   * - Figure", "     - Cold start", "     - Loop bench, run in lock"]
    def number(value, form):
        return "none" if value is None else format(value, form)

    for figure, ours, theirs in [
            ("mean phase error, DIV - REF (ps)", number(result["final_phase_error_ps"], "+.2f"),
             number(loop_figures.get("phase_offset_ps"), "+.2f")),
            ("drift over the cycles (ps, limit 1)", number(result["final_drift_ps"], "+.2f"),
             number(loop_figures.get("drift_ps"), "+.2f")),
            ("vctrl (V)", number(result["final_vctrl_v"], ".4f"), number(loop_figures.get("vctrl_v"), ".4f")),
            ("band and trim", f"{result['band']}, {result['trim']}", f"{loop_figures.get('band')}, {loop_figures.get('trim')}")]:
        lines += [f"   * - {figure}", f"     - {ours}", f"     - {theirs}"]
    lines.append("")

    if result["pins"]:
        lines += [".. list-table:: Controller outputs at their pins after the release (10 to 90%, each through "
                  "the routed controller's buffer and 17.3 fF of route)", "   :header-rows: 1", "",
                  "   * - Pin", "     - Rise (ps)", "     - Fall (ps)", "     - Edges"]
        for pin, edges in result["pins"].items():
            lines += [f"   * - ``{pin}``", f"     - {number(edges['rise_s'] and edges['rise_s'] * 1e12, '.1f')}",
                      f"     - {number(edges['fall_s'] and edges['fall_s'] * 1e12, '.1f')}",
                      f"     - {edges['rise_count']} rising, {edges['fall_count']} falling"]
        lines.append("")

    if result["force"]:
        lines += [f".. list-table:: Nodes around the fall of force, {result['force_fall_s'] * 1e6:.3f} us after "
                  "the release", "   :header-rows: 1", "", "   * - Node", "     - Mean over 20 ns before (mV)",
                  "     - Largest move within 200 ns (mV)", "     - At (ns after the fall)", "     - 200 ns after (mV)"]
        for name, _, scale, _ in FORCE_NODES:
            figures = result["force"][name]
            lines += [f"   * - ``{name}``", f"     - {figures['before'] * scale:.2f}",
                      f"     - {figures['peak_move'] * scale:+.3f}", f"     - {figures['peak_after_s'] * 1e9:.1f}",
                      f"     - {figures['end'] * scale:.2f}"]
        lines.append("")
    return "\n".join(lines)


def draw(result, start, vectors, records, model, output):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    release = start.release_s
    time = vectors["time"]
    stop = time[-1] - release
    every = max(1, time.size // 20000)
    shown = slice(None, None, every)
    figure, panels = plt.subplots(4, 1, figsize=(6.4, 6.4), dpi=100, sharex=True,
                                  gridspec_kw={"height_ratios": [2, 1, 1, 2]})
    panels[0].plot((time[shown] - release) * 1e6, vectors["v(xdut.vctrl)"][shown] * 1e3, linewidth=0.7,
                   label="vctrl")
    panels[0].set_ylabel("vctrl (mV)")
    changes = [record for record in records if record.kind == "change" and record.band is not None]
    stamps = [(record.time_s - release) * 1e6 for record in changes]
    panels[1].step(stamps + [(time[-1] - release) * 1e6], [record.band for record in changes] + [changes[-1].band],
                   where="post", linewidth=0.9)
    panels[1].set_ylabel("band")
    for field, offset in (("force", 0.0), ("lock", 1.5)):
        levels = [getattr(record, field) for record in changes]
        levels = [offset + (0 if level is None else level) for level in levels]
        panels[2].step(stamps + [(time[-1] - release) * 1e6], levels + [levels[-1]], where="post", linewidth=0.9,
                       label=field)
    panels[2].set_yticks([0.5, 2.0], ["force", "lock"])
    # The phase error means something only once the loop is closed
    closed = start.closed
    panels[3].plot(start.ref_edges[closed] * 1e6, start.errors[closed] * 1e12, ".", markersize=1.5,
                   label="transistors")
    if model.get("times"):
        errors = np.array([np.nan if value is None else value for value in model["phase_error"]], dtype=float)
        times = np.asarray(model["times"], dtype=float)
        after = (times >= (start.force_fall_s if start.force_fall_s is not None else 0.0)) & (times <= stop)
        panels[3].plot(times[after] * 1e6, errors[after] * 1e12, linewidth=0.7, alpha=0.8, label="model")
    panels[3].axhspan(-SETTLED_PS, SETTLED_PS, color="tab:green", alpha=0.15, label="+-20 ps")
    panels[3].set_yscale("symlog", linthresh=SETTLED_PS)
    panels[3].set_ylabel("DIV - REF (ps)")
    panels[3].set_xlabel("time after the release of rst_n (us)")
    panels[3].set_xlim((time[0] - release) * 1e6, stop * 1e6)
    panels[3].legend(loc="lower left", fontsize=7)
    for panel in panels:
        panel.grid(alpha=0.3)
    figure.suptitle("Cold start at tt, 262.5 MHz: the whole IP on transistors with the RTL (schematic)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def report(argv):
    parser = argparse.ArgumentParser(prog="python3 -m pudix.cold_start report")
    parser.add_argument("run", type=Path, help="signoff's folder of the cold_start bench")
    parser.add_argument("loop", type=Path, help="signoff's folder of the cold_start_loop bench")
    parser.add_argument("--output", type=Path, required=True, help="the table, an .rst file")
    parser.add_argument("--plot", type=Path, required=True)
    parser.add_argument("--name", required=True, help="the run's name for the table")
    args = parser.parse_args(argv)
    run = point_folder(args.run, "cold_start")
    result, start, vectors, records, model = summary(run, point_folder(args.loop, "cold_start_loop"))
    (run / REPORT).write_text(json.dumps(result, indent=1) + "\n")
    args.output.write_text(comparison_text(result, args.name) + "\n")
    draw(result, start, vectors, records, model, args.plot)
    spice.figures({key: value for key, value in result.items() if isinstance(value, (int, float))
                   and not isinstance(value, bool)})


# Entry points

def bench(argv):
    parser = argparse.ArgumentParser(prog="python3 -m pudix.cold_start bench")
    parser.add_argument("--bound", type=float, default=BOUND_S, help="the run's end at the latest, in seconds")
    parser.add_argument("--fref", type=float, default=REFERENCE_HZ)
    args = parser.parse_args(argv)
    corner = spice.corner_from_environment()
    corner.folder.mkdir(parents=True, exist_ok=True)
    model_start(corner, args.fref)
    release, minutes = run(corner, args.fref, args.bound)
    (corner.folder / "cold_start_run.json").write_text(json.dumps(
        {"fref_hz": args.fref, "bound_s": args.bound, "release_s": release, "step_s": STEP,
         "cpu_minutes": minutes}, indent=1) + "\n")
    spice.figures({"cpu_minutes": minutes})


LOOP_RECORD = "loop_steady_state.json"


def loop_steady_state(argv):
    """The loop bench's run in lock at the cold start's corner and reference, with vctrl over its measured
    cycles, for the comparison with the cold start's last cycles."""
    parser = argparse.ArgumentParser(prog="python3 -m pudix.cold_start loop")
    parser.add_argument("--fref", type=float, default=REFERENCE_HZ)
    args = parser.parse_args(argv)
    corner = spice.corner_from_environment()
    calibration = transistor.calibrated(corner, args.fref)
    step = transistor.per_corner(loop.STEPS, corner)
    lead_in = transistor.per_corner(loop.LEAD_INS, corner, "lead-in")
    last, figures = transistor.settle_preset(corner, calibration, args.fref, step, "loop")
    table, ref_edges, locked = loop.locked_run(corner, calibration, last, args.fref, step, lead_in)
    figures.update(locked)
    inside = (table["time"] >= ref_edges[lead_in]) & (table["time"] <= ref_edges[lead_in + loop.CYCLES])
    figures["vctrl_v"] = float(np.mean(table["v(xdut.vctrl)"][inside]))
    figures.update({"band": calibration.band, "trim": calibration.trim, "fref_hz": args.fref,
                    "cpu_minutes": transistor.cpu_minutes()})
    (corner.folder / LOOP_RECORD).write_text(json.dumps(figures, indent=1) + "\n")
    spice.figures(figures)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    commands = {"bench": bench, "loop": loop_steady_state, "report": report}
    if not argv or argv[0] not in commands:
        sys.exit(f"usage: python3 -m pudix.cold_start {{{'|'.join(commands)}}} ...")
    try:
        commands[argv[0]](argv[1:])
    except (spice.SimulationError, measure.MeasurementError) as error:
        sys.exit(f"cold start: {error}")


if __name__ == "__main__":
    main()
