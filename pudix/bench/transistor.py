"""The whole IP on transistors: its deck, its start from an operating point, and held runs that set vctrl."""

import os
import re
import resource
from dataclasses import dataclass, replace

import numpy as np
from scipy.interpolate import CubicSpline

from pudix import measure, spice
from pudix.bench import pfd
from pudix.bench.model import calibrate
from pudix.blocks import BlocksError
from pudix.model import ModelError

RATIO = 16

# Each bench sets one step limit a corner for every run of a point, held and long alike, because the
# simulated ring's frequency moves with the step by more than the 30 ppm preset: about 80 ppm faster at
# 1.1 ps and 200 ppm slower at 3.3 ps than at 2.2 ps at tt.


def per_corner(values, corner, what="step limit"):
    """A bench setting at the corner, from its table by corner name."""
    try:
        return values[corner.name]
    except (KeyError, TypeError):
        raise spice.SimulationError(f"the bench has no {what} for corner {corner.name}") from None


PARENTS = ["pfd", "div16", "pudix"]
SAVED = ["v(ref)", "v(div)", "v(out)", "i(vdd)", "v(xdut.vctrl)", "v(xdut.vc1)"]

# Block supply probes. ngspice's .probe reaches only top-level instances, so the probed deck carries its
# own copy of ip/pudix.sp with each block's vdd pin behind a 0 V source, whose current is drawn by the block.
BLOCKS = ["detector", "pump", "replica", "filter", "bias", "v2i", "ring", "divider", "buffer"]
PROBES = {block: f"i(v.xdut.vprobe_{block})" for block in BLOCKS}

# Held runs. OUT settles as the restoring inverters of the ring find their bias, within about 3 ns at tt
# and with a tail of about 0.05% from 3.5 to 9 ns at ss, so every run reads OUT from 7.2 ns on. The
# divider's load moves the ring frequency by about 100 ppm over each DIV period, so the frequency is the
# mean over every run of 16 OUT periods after that. Two DIV edges alone carry the numerical timing noise of
# the simulated edges whole, which at a 4.4 ps step put up to 120 ppm on one held run and gave the secant a
# negative oscillator gain.
HELD_SETTLE = 7.2e-9
HELD_STOP = 13e-9

# pon rises between the DIV edges near 4.2 and 8.2 ns, at any ring frequency within 5% of 4 GHz. The V2I
# filter's bypass opens there and moves the ring current by up to 130 ppm, so the held runs release pon
# too and read OUT after it. They run REF as well, with the pump disabled: without REF the first DIV edge
# leaves DN on, and its steering switch puts 0.5 mV on vctrl, which is 250 ppm at OUT.
RELEASE = 6.2e-9
FIRST_DIV = 8.2e-9

# Preset iteration
HELD_RUNS = 4
PRESET_PPM = 30
HELD_DRIFT_PCT = 0.05
MARGIN = 0.15

# REF's source ramps over 20 ps unless PUDIX_REF_EDGE sets another edge. Its pin crosses VDD/2 half an
# edge after the ramp starts, and later by the lag of the 200 ohm source into the squaring stage's input
# (about 1 to 1.4 ps). Every held run measures that lag, and the run after it places the ramp half an edge
# and one lag ahead of the aimed crossing.
REF_EDGE = pfd.EDGE
PIN_LAG_SPREAD = 0.1e-12

# Ports of pudix that the bench drives, and those that the IP drives. The pump inputs are held at the
# rails in the start deck and are left to the detector in the whole deck, because a node held exactly at
# a rail makes the operating point singular.
DRIVEN = {"ref", "b0", "b1", "b2", "b3", "t0", "t1", "t2", "cp_en", "force", "vsel0", "vsel1", "pon", "vdd", "0",
          "upp", "upn", "dnp", "dnn"}
OUTPUTS = {"out", "fb4", "div"}
PUMP_NETS = {"xdut.dump", "xdut.vbp", "xdut.iref", "xdut.iamp"}

# The start deck holds pon high and the whole deck holds it low until the release, so the V2I's inverted
# pon is left to the whole deck's own operating point. Taken from the start deck, it rose at the first
# step and closed the bypass with a kick of its charge, which left the mirror gate 15 to 25 uV high.
PON_NETS = {"xv2i.ponb"}

# Bias nets saved in the run in lock: the bias generator's outputs, the shared tail bias inside it, and the
# V2I's filtered mirror gate
BIAS_NETS = {"vref": "v(xdut.vref)", "iref": "v(xdut.iref)", "iamp": "v(xdut.iamp)", "ioff": "v(xdut.ioff)",
             "pb": "v(xdut.xbias.pb)", "ig": "v(xdut.xv2i.ig)"}
LOCKED_SAVED = list(PROBES.values()) + list(BIAS_NETS.values())

# Operating-point settings tried after the deck's own. They step gmin rather than lower the deck's 10 Gohm
# shunts, because the mirror gate follows the shunts: 1 Gohm moves it by about 220 uV, 1850 ppm at OUT (tt).
STARTS = ["", ".option gminsteps=1", ".option gminsteps=1 noopiter"]


@dataclass(frozen=True)
class Setting:
    band: int
    trim: int
    vctrl: float
    vc1: float


@dataclass(frozen=True)
class Held:
    setting: Setting
    frequency: float
    error_ppm: float
    drift_pct: float
    div_edges: np.ndarray
    start: dict
    ref_lag: float
    points: int


def cpu_minutes():
    """CPU time of the bench and every simulator it has run."""
    usages = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(usage.ru_utime + usage.ru_stime for usage in usages) / 60


def ref_edge_from_environment(environ=None):
    """REF's edge from PUDIX_REF_EDGE in seconds, or the bench's own edge when it is unset."""
    try:
        return pfd.reference_edge(environ)
    except measure.MeasurementError as error:
        raise spice.SimulationError(str(error)) from None


def ref_crossing(ref_edge):
    """Delay from the start of REF's ramp to its VDD/2 crossing."""
    return ref_edge / 2


def calibrated(corner, fref, cases=None):
    """The controller's codes and the model's lock state at the corner, with model errors as failed runs.

    The block figures come from tests/cases when this run's netlists give the digest that the case file
    records, because the block benches would give the same figures. Otherwise the block benches run here,
    as in a copy of the project with a planted fault.
    """
    from pudix.bench import blocks

    try:
        figures, source = blocks.committed(corner, blocks.CASES if cases is None else cases)
        if figures is None:
            spice.progress(f"block benches at {corner.name}: {source}")
        else:
            spice.progress(f"block figures at {corner.name} from {source.name}, which this run's netlists give")
        return calibrate(corner, fref_hz=fref, blocks=figures)
    except (ModelError, BlocksError) as error:
        raise spice.SimulationError(f"calibration: {error}") from None


# Decks

def initial_conditions(values, per_line=6):
    items = [f"v({node})={value:.9g}" for node, value in values.items()]
    return "\n".join(".ic " + " ".join(items[start:start + per_line]) for start in range(0, len(items), per_line))


def read_first_point(path):
    """Node voltages at the first point of an ASCII rawfile."""
    if not path.is_file():
        raise spice.SimulationError(f"{path.name} was not written")
    lines = path.read_text().split("\n")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        first = lines.index("Variables:") + 1
        names = [line.split() for line in lines[first:first + count]]
        values_at = lines.index("Values:") + 1
        values = [float(lines[values_at].split()[1])]
        values += [float(line) for line in lines[values_at + 1:values_at + count]]
    except (StopIteration, ValueError, IndexError):
        raise spice.SimulationError(f"{path.name} is not a whole ASCII rawfile") from None
    if len(values) != count:
        raise spice.SimulationError(f"{path.name} holds {len(values)} of {count} values")
    return {name: value for (_, name, kind), value in zip(names, values) if kind == "voltage"}


def node_map(voltages):
    """Operating-point voltages of the start deck, named as nodes of the whole deck."""
    mapped = {}
    for name, value in voltages.items():
        node = name[2:-1] if name.startswith("v(") else name
        if "#" in node or node in DRIVEN or node in PON_NETS:
            continue
        mapped[node if node in OUTPUTS else f"xdut.{node}"] = value
    return mapped


def start_point(corner, setting, cp_en, name):
    """Bias, V2I, ring, pump and filter at their own operating point, with vctrl held at the setting.

    The whole IP has no operating point of its own, and the bias takes tens of nanoseconds to settle
    from zero at ss. These voltages go to the whole deck as .ic, which holds them while ngspice solves
    the detector and the devices' internal nodes. With uic instead, those internal nodes start at zero
    and kick the V2I mirror gates, and OUT then moves by about 2% over 3 ns. The filter nodes are taken from
    the setting, because vc1 is not vctrl in lock. The V2I's mirror gate comes from pon high, as in a long
    lock, and the 6.2 ns of closed bypass before the release pull it towards ioff by 2 to 19 uV.
    """
    body = spice.complete(spice.template("loop_start"), {"band": setting.band, "trim": setting.trim, "cp_en": cp_en,
                                             "vctrl_hold": setting.vctrl})
    for attempt, options in enumerate(STARTS):
        commands = ["set filetype=ascii", f"write {name}.raw"]
        text = spice.deck(corner, "PUDIX operating point without the detector",
                          "\n".join([body, options, spice.control("tran 1p 2p", *commands)]),
                          parents=["div16"])
        try:
            spice.run(corner, name, text)
            break
        except spice.SimulationError:
            if attempt == len(STARTS) - 1:
                raise
    voltages = node_map(read_first_point(corner.folder / f"{name}.raw"))
    voltages["xdut.vctrl"] = setting.vctrl
    voltages["xdut.vc1"] = setting.vc1
    return voltages


def probed_pudix():
    """The text of ip/pudix.sp with each block's vdd pin on its own node, fed through a 0 V source."""
    ports = {}
    for path in (spice.ROOT / "ip").glob("*.sp"):
        for line in path.read_text().split("\n"):
            words = line.lower().split()
            if len(words) > 1 and words[0] == ".subckt":
                ports[words[1]] = words[2:]

    lines, probed = [], []
    for line in (spice.ROOT / "ip" / "pudix.sp").read_text().split("\n"):
        words = line.lower().split()
        if words and words[0].startswith("x"):
            block, nodes, cell = words[0][1:], words[1:-1], words[-1]
            if ports.get(cell, [None]).count("vdd") != 1 or len(ports[cell]) != len(nodes):
                raise spice.SimulationError(f"pudix instance {words[0]} does not match a cell with one vdd pin")
            pin = ports[cell].index("vdd")
            if nodes[pin] != "vdd":
                raise spice.SimulationError(f"pudix instance {words[0]} has {nodes[pin]} on its vdd pin")
            nodes[pin] = f"vdd_{block}"
            lines += [" ".join([words[0], *nodes, cell]), f"Vprobe_{block} vdd vdd_{block} 0"]
            probed.append(block)
        else:
            lines.append(line)
    if sorted(probed) != sorted(BLOCKS):
        raise spice.SimulationError(f"pudix holds the blocks {', '.join(probed)}, not those probed")
    return "\n".join(lines)


def whole_deck(corner, setting, cp_en, start, step, stop, ref_period, ref_first, name, probes=False,
               ref_edge=REF_EDGE):
    if not 0 < ref_edge < ref_period / 4:
        raise spice.SimulationError(f"a REF edge of {ref_edge * 1e12:g} ps does not fit a quarter of the REF period")
    body = spice.complete(spice.template("loop"), {"band": setting.band, "trim": setting.trim, "cp_en": cp_en,
                                       "ref_period": ref_period, "ref_first": ref_first, "release": RELEASE,
                                       "ref_edge": ref_edge})
    saved = SAVED + LOCKED_SAVED if probes else SAVED
    control = spice.control(f"tran {step:.4g} {stop:.6e} 0 {step:.4g}", "set wr_singlescale", "set wr_vecnames",
                            f"wrdata {name}.txt {' '.join(saved)}")
    parents = PARENTS
    if probes:
        body = "\n".join([probed_pudix(), body, f".save {' '.join(LOCKED_SAVED)}"])
        parents = [parent for parent in PARENTS if parent != "pudix"]
    return spice.deck(corner, "PUDIX on transistors", "\n".join([body, initial_conditions(start), control]), parents)


def pump_free(start):
    """A start point without the pump, the replica amplifier and their bias lines, which cp_en moves."""
    return {node: value for node, value in start.items()
            if not node.startswith(("xdut.xpump.", "xdut.xreplica.")) and node not in PUMP_NETS}


def run_whole(corner, setting, cp_en, step, stop, ref_period, ref_first, name, start=None, probes=False,
              ref_edge=REF_EDGE):
    """One transient of the whole IP at one step limit. Returns its table, its start point and its CPU minutes.

    Without a start point given, the run solves its own. The mirror gate behind the V2I filter holds
    whatever the start point gives it for microseconds, and two solutions of the start deck can differ
    there by 0.1 mV, which is 700 ppm at OUT. So the run in lock takes the start point of its last held
    run, less the pump nodes that cp_en moves.
    """
    before = cpu_minutes()
    start = start_point(corner, setting, cp_en, f"{name}_start") if start is None else start
    text = whole_deck(corner, setting, cp_en, start, step, stop, ref_period, ref_first, name, probes, ref_edge)
    spice.run(corner, name, text)
    table = spice.read_table(corner.folder / f"{name}.txt", ["time"] + SAVED + (LOCKED_SAVED if probes else []))
    steps = np.diff(table["time"])
    if steps.max() > step * 1.001:
        raise spice.SimulationError(f"{name} ran at steps up to {steps.max() * 1e12:.2f} ps, above {step * 1e12:.2f} ps")
    return table, start, cpu_minutes() - before


# Measurements of the held and locked runs

def frequency_error_ppm(frequency, target):
    """Relative error of a frequency against its target, in ppm."""
    for name, value in (("frequency", frequency), ("target", target)):
        if not np.isfinite(value) or value <= 0:
            raise measure.MeasurementError(f"{name} must be a positive number")
    return (frequency / target - 1) * 1e6


def _series(name, values, least):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise measure.MeasurementError(f"{name} is not a list of numbers") from None
    if array.ndim != 1 or array.size < least:
        raise measure.MeasurementError(f"{name} needs at least {least} values")
    if not np.all(np.isfinite(array)):
        raise measure.MeasurementError(f"{name} holds a value that is not finite")
    return array


def frequency_drift_pct(edges):
    """Change of frequency from the first to the last edge, in percent, from a line fitted to the periods."""
    edges = _series("edges", edges, 4)
    periods = np.diff(edges)
    if np.any(periods <= 0):
        raise measure.MeasurementError("edges are not strictly increasing")
    middles = (edges[1:] + edges[:-1]) / 2
    slope, intercept = np.polyfit(middles - edges[0], periods, 1)
    first, last = intercept, intercept + slope * (edges[-1] - edges[0])
    if first <= 0 or last <= 0:
        raise measure.MeasurementError("the fitted period is not positive across the edges")
    mean = (edges.size - 1) / (edges[-1] - edges[0])
    return float((1 / last - 1 / first) / mean * 100)


def phase_drift(errors):
    """Largest move of the phase error across the cycles, from its earlier extreme to its later one.

    A settling loop can rise and fall again within the cycles, which a fitted line would hide.
    """
    errors = _series("errors", errors, 3)
    low, high = int(np.argmin(errors)), int(np.argmax(errors))
    return float(errors[high] - errors[low]) if high > low else float(errors[low] - errors[high])


# Held runs

def held(corner, setting, fref, ref_first, step, name, ref_edge=REF_EDGE):
    """The IP with the pump disabled: OUT frequency after pon, its drift, the DIV edges, and the start point."""
    table, start, minutes = run_whole(corner, setting, 0, step, HELD_STOP, 1 / fref, ref_first, name,
                                      ref_edge=ref_edge)
    level = corner.vdd / 2
    outs = measure.crossings(table["time"], table["v(out)"], level)
    divs = measure.crossings(table["time"], table["v(div)"], level)
    divs = divs[divs > HELD_SETTLE]
    if divs.size < 2:
        raise spice.SimulationError(f"the held run {name} gave {divs.size} DIV edges after {HELD_SETTLE * 1e9:g} ns")
    frequency = measure.span_frequency(outs[outs > HELD_SETTLE], RATIO)
    drift = frequency_drift_pct(outs[outs > HELD_SETTLE])
    refs = measure.crossings(table["time"], table["v(ref)"], level)
    lag = pin_lag(refs[refs > RELEASE], ref_first + ref_crossing(ref_edge), 1 / fref)
    return Held(setting, frequency, 0.0, drift, divs, pump_free(start), lag, int(table["time"].size)), minutes


def pin_lag(crossings, aim, period):
    """Delay of REF's pin crossings after the aimed ones (aim plus whole periods), the same at every edge."""
    crossings = _series("REF crossings", crossings, 1)
    aim, period = _series("aim and period", [aim, period], 2)
    if not period > 0:
        raise measure.MeasurementError("the REF period must be positive")
    lags = crossings - aim - period * np.round((crossings - aim) / period)
    if np.any(np.abs(lags) > period / 4):
        raise measure.MeasurementError(f"a REF crossing lies {np.max(np.abs(lags)) * 1e12:.1f} ps from its aim")
    if np.ptp(lags) > PIN_LAG_SPREAD:
        raise measure.MeasurementError(f"REF's pin lag moves by {np.ptp(lags) * 1e12:.3f} ps from edge to edge")
    return float(np.mean(lags))


def slope_at(blocks, band, vctrl):
    """Oscillator gain of a band at vctrl, from a cubic spline through the block figures' ring table.

    The gradient between two of the table's levels, 50 mV apart, belongs to their midpoint, and the V2I's
    curvature moves the slope by about 1% between there and the lock voltage (tt, band 8). With the
    gradients the second held run landed at +31 ppm at tt and -35 ppm at ff, just outside the preset, and
    those points took a third.
    """
    try:
        voltages = np.asarray(blocks.vctrl, dtype=float)
        frequencies = np.asarray(blocks.freq, dtype=float)[band]
    except (TypeError, ValueError, IndexError):
        raise spice.SimulationError(f"the ring table holds no band {band}") from None
    if voltages.ndim != 1 or voltages.size < 4 or frequencies.shape != voltages.shape:
        raise spice.SimulationError("the ring table needs one frequency at each of at least four levels")
    if not (np.all(np.isfinite(voltages)) and np.all(np.isfinite(frequencies)) and np.all(np.diff(voltages) > 0)):
        raise spice.SimulationError("the ring table's levels do not rise, or a value is not finite")
    if not voltages[0] <= vctrl <= voltages[-1]:
        raise spice.SimulationError(f"vctrl {vctrl:.4f} V lies outside the ring table")
    return float(CubicSpline(voltages, frequencies)(vctrl, 1))


def preset(corner, calibration, fref, step, prefix, log=spice.progress, ref_edge=REF_EDGE):
    """Held runs from the calibrated lock voltage, corrected until OUT is within 30 ppm of 16 times REF.

    Returns every held run and the CPU minutes of each.
    """
    target = RATIO * fref
    setting = Setting(calibration.band, calibration.trim, calibration.vctrl, calibration.vc1)
    runs, minutes = [], []
    ref_first = FIRST_DIV - calibration.phase_offset_s - ref_crossing(ref_edge)
    for index in range(HELD_RUNS):
        result, cpu = held(corner, setting, fref, ref_first, step, f"{prefix}_held{index}", ref_edge)
        result = replace(result, error_ppm=frequency_error_ppm(result.frequency, target))
        runs.append(result)
        minutes.append(cpu)
        log(f"held run {index}: vctrl {setting.vctrl:.5f} V, {result.frequency / 1e9:.6f} GHz, "
            f"{result.error_ppm:+.1f} ppm, drift {result.drift_pct:+.4f}%, {cpu:.2f} CPU minutes")
        if abs(result.drift_pct) > HELD_DRIFT_PCT or abs(result.error_ppm) <= PRESET_PPM:
            break
        setting = corrected(runs, calibration, target, corner.vdd)
        ref_first = first_edge(result.div_edges, calibration.phase_offset_s, ref_edge, result.ref_lag)
    return runs, minutes


def corrected(runs, calibration, target, vdd):
    """The last held run's setting moved towards the target frequency, by the secant of the last two held
    runs or, after one run, by the ring table's slope.
    """
    last = runs[-1]
    setting = last.setting
    if len(runs) > 1:
        gain = (last.frequency - runs[-2].frequency) / (setting.vctrl - runs[-2].setting.vctrl)
    else:
        gain = slope_at(calibration.blocks, setting.band, setting.vctrl)
    if not gain > 0:
        raise spice.SimulationError(f"the held runs give an oscillator gain of {gain:.3g} Hz/V")
    move = (target - last.frequency) / gain
    if not MARGIN <= setting.vctrl + move <= vdd - MARGIN:
        raise spice.SimulationError(f"band {setting.band} reaches {target / 1e9:.4f} GHz only at vctrl "
                                    f"{setting.vctrl + move:.3f} V")
    return replace(setting, vctrl=setting.vctrl + move, vc1=setting.vc1 + move)


def lock_start(runs, calibration, target, vdd):
    """The run in lock: the last held run with its error taken out by one more correction of vctrl and vc1.

    The held run within 30 ppm still leaves up to 30 ppm, which a run in lock turns into a phase ramp of
    0.12 ps a cycle and a swing of several tenths of a picosecond while the loop takes it up. The run in
    lock keeps the held run's start point, so the ring's mirror gate holds the same value, and moves only
    the filter nodes. Its ring then runs at the target from the start, so its DIV edges move from the held
    run's in the ratio of the two frequencies (0.13 ps at 8.2 ns for 16 ppm).
    """
    last = runs[-1]
    setting = corrected(runs, calibration, target, vdd)
    start = last.start | {"xdut.vctrl": setting.vctrl, "xdut.vc1": setting.vc1}
    edges = np.asarray(last.div_edges) * (last.frequency / target)
    return replace(last, setting=setting, start=start, div_edges=edges)


def settle_preset(corner, calibration, fref, step, prefix, log=spice.progress, ref_edge=REF_EDGE):
    """The held runs of a bench, checked. Returns the last held run and the figures so far."""
    runs, minutes = preset(corner, calibration, fref, step, prefix, log, ref_edge)
    last = runs[-1]
    worst = max(runs, key=lambda run: abs(run.drift_pct))
    figures = {
        "preset_error_ppm": last.error_ppm,
        "held_drift_pct": worst.drift_pct,
        "held_runs": len(runs),
        "preset_vctrl_v": last.setting.vctrl,
        "model_vctrl_v": calibration.vctrl,
        "held_cpu_minutes": sum(minutes),
        "held_points": sum(run.points for run in runs),
    }
    if abs(worst.drift_pct) > HELD_DRIFT_PCT:
        void(figures, f"OUT drifts by {worst.drift_pct:+.3f}% over a held run")
    if abs(last.error_ppm) > PRESET_PPM:
        void(figures, f"OUT is {last.error_ppm:+.1f} ppm from {RATIO} times REF after {len(runs)} held runs")
    locked = lock_start(runs, calibration, RATIO * fref, corner.vdd)
    figures["lock_vctrl_v"] = locked.setting.vctrl
    log(f"run in lock from vctrl {locked.setting.vctrl:.6f} V, "
        f"{(locked.setting.vctrl - last.setting.vctrl) * 1e6:+.1f} uV from the last held run")
    return locked, figures


def void(figures, reason):
    """Print the figures found so far and fail the run."""
    spice.figures(figures | {"cpu_minutes": cpu_minutes()})
    raise spice.SimulationError(reason)


def first_edge(div_edges, offset, ref_edge, ref_lag):
    """Start of the REF ramp whose pin crosses offset before the first held DIV edge after pon, given the
    pin's lag behind the ramp that the held run measured.
    """
    after = np.asarray(div_edges)[np.asarray(div_edges) > RELEASE + 1e-9]
    if after.size < 1:
        raise spice.SimulationError("the held run gave no DIV edge 1 ns after pon")
    return float(after[0] - offset - ref_crossing(ref_edge) - ref_lag)
