"""Figures for integrating the IP: the reference input, the supply and OUT before lock."""

import argparse
import json
import math
import re
import resource
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pudix import datasheet, jitter, measure, model, pushing, reference_sweep, spice
from pudix.bench import pfd, ring
from pudix.blocks import Blocks, BlocksError

# The jitter that an outside source may add, as a fraction of the estimate
ADDED = 0.10

# Reference inputs: REF's duty at its VDD/2 crossings and its 0 to 100% edge time, every duty at every edge.
# The first is the pfd bench's own input.
REFERENCE_EDGES = (pfd.EDGE, 100e-12, 200e-12, 400e-12)
REFERENCE_DUTIES = (0.5, 0.4, 0.6)
REFERENCE_CASES = tuple((f"duty{duty * 100:.0f}_edge{edge * 1e12:.0f}", duty, edge)
                        for edge in REFERENCE_EDGES for duty in REFERENCE_DUTIES)
NOMINAL = REFERENCE_CASES[0][0]

# Input capacitance at a low frequency, with the pin held low and high
PIN_FREQUENCY = 100e6

# Supplies of the ring bench's deck by block, each moved alone
PUSH_BLOCKS = (("vdd", "generator, divider and buffer supply (vdd)"), ("osc", "V2I and ring supply (vdd_osc)"),
               ("levels", "pon and band-bit levels"))

# Supply drift after calibration
DRIFT = 20e-3

# Loop bench blocks, in the order of the datasheet's block diagram
BLOCKS = (("detector", "Detector (converters, latches, reset path, pump drivers)"), ("pump", "Charge pump"),
          ("replica", "Replica amplifier"), ("filter", "Loop filter"), ("bias", "Bias generator"),
          ("v2i", "V2I"), ("ring", "Ring"), ("divider", "Divider"), ("buffer", "Output buffer, into 20 fF"))

RESULTS = "integration.json"


class IntegrationError(measure.MeasurementError):
    """An input that is missing or garbled, or a figure that can't be taken from it."""


# Noise that an outside source may add

def allowed_variance(jitter_s, added=ADDED):
    """The jitter variance (s^2) that raises an estimate of jitter_s by the fraction added."""
    if not isinstance(jitter_s, (int, float)) or not math.isfinite(jitter_s) or jitter_s <= 0:
        raise IntegrationError(f"jitter estimate {jitter_s!r} is not a positive number")
    return ((1 + added) ** 2 - 1) * jitter_s ** 2


def reference_limit_dbc(offsets, closed_squared, jitter_s, fref_hz, carrier_hz):
    """Flat reference phase noise (dBc/Hz) that adds ADDED to the jitter.

    Reference phase reaches OUT multiplied by the division ratio and shaped by |H|^2, so a flat single-sided
    density S gives (carrier/fref)^2 S times the integral of |H|^2 in rad^2 at OUT.
    """
    ratio = carrier_hz / fref_hz
    shaped = jitter.integrate(offsets, closed_squared) * ratio ** 2
    if not shaped > 0:
        raise IntegrationError("the closed-loop transfer passes nothing")
    density = allowed_variance(jitter_s) * (2 * math.pi * carrier_hz) ** 2 / shaped
    return float(jitter.dbc(density))


def supply_limit(offsets, high_pass_squared, jitter_s, carrier_hz, push_hz_v):
    """Flat supply noise (V/sqrt(Hz)) that adds ADDED to the jitter through the oscillator's pushing.

    A supply density S moves the ring's frequency by |K(f)|^2 S, which OUT sees as |K(f)|^2 S / f^2 of phase,
    high-passed by |1 - H|^2. The pushing K is one figure for every offset, or one (complex) for each.
    """
    offsets = np.asarray(offsets, dtype=float)
    try:
        push = np.abs(np.asarray(push_hz_v, dtype=complex))
    except (TypeError, ValueError):
        raise IntegrationError(f"supply pushing {push_hz_v!r} is not a number or a series of numbers") from None
    if push.ndim == 0:
        push = np.full(offsets.shape, float(push))
    if push.shape != offsets.shape or not np.all(np.isfinite(push)) or not np.any(push > 0):
        raise IntegrationError("the supply pushing is not one figure other than zero, nor one for each offset")
    shaped = jitter.integrate(offsets, push ** 2 * np.asarray(high_pass_squared) / offsets ** 2)
    if not shaped > 0:
        raise IntegrationError("the loop passes no supply noise")
    return math.sqrt(allowed_variance(jitter_s) * (2 * math.pi * carrier_hz) ** 2 / shaped)


@dataclass(frozen=True)
class Estimate:
    """A corner's jitter estimate and the loop that shaped it, from a model bench folder."""

    corner: str
    folder: Path
    fref_hz: float
    band: int
    trim: int
    vctrl: float
    jitter_s: float
    carrier_hz: float
    transfer: model.Transfer
    generated_by: str


def read_estimate(folder):
    folder = Path(folder)
    try:
        blocks = Blocks.from_json(folder / "blocks.json")
    except (BlocksError, OSError, ValueError) as error:
        raise IntegrationError(f"{folder}: {error}") from None
    results = reference_sweep._text(folder / "results.md")
    fref, band, trim, vctrl = reference_sweep.estimate_point(results)
    total, carrier, _ = reference_sweep.estimate_header(reference_sweep._text(folder / "jitter_sources.md"))
    transfer = reference_sweep.read_transfer(folder / "transfer.csv", fref)
    return Estimate(blocks.corner, folder, fref, band, trim, vctrl, total, carrier, transfer, blocks.generated_by)


def estimates(run):
    """Every corner's estimate in a model bench run, by corner."""
    found = {}
    for folder in reference_sweep.model_folders(run):
        estimate = read_estimate(folder)
        if estimate.corner in found:
            raise IntegrationError(f"two model bench folders at {estimate.corner} in {run}")
        found[estimate.corner] = estimate
    return found


def shaping(estimate):
    """|H|^2 and |1 - H|^2 on the jitter estimate's offsets."""
    offsets = jitter.offset_grid()
    closed = jitter.transfer_on(estimate.transfer, offsets)
    return offsets, np.abs(closed) ** 2, np.abs(1 - closed) ** 2


# Reference input: detector runs

def capacitance(current, frequency, volts=1.0):
    """Capacitance of a node from the imaginary part of the current that an AC source of volts drives into it.

    ngspice gives a source's current flowing into its positive terminal, so a capacitive load reads negative.
    """
    farads = -float(current) / (2 * math.pi * frequency * volts)
    if not math.isfinite(farads) or farads <= 0:
        raise IntegrationError(f"the pin reads {farads * 1e15:.4g} fF, not a capacitive load")
    return farads


def pin_capacitance(corner):
    """Input capacitance of one input converter at PIN_FREQUENCY, with the input held low and high."""
    lines = [f"Vdd vdd 0 {corner.vdd}", "Vin in 0 DC 0 AC 1", "Xconverter in op on vdd 0 cmos_to_cml",
             ".options rshunt=1e10", ".control", "set num_threads=1"]
    for index, level in enumerate((0.0, corner.vdd)):
        lines += [f"alter vin dc={level:.4f}", f"ac lin 1 {PIN_FREQUENCY:.6g} {PIN_FREQUENCY:.6g}",
                  f"let current{index} = imag(i(vin))", f"print current{index}"]
    lines += [f"echo {spice.DONE}", ".endc"]
    output = spice.run(corner, "reference_pin", spice.deck(corner, "Input converter load", "\n".join(lines)))
    found = spice.measures(output, ["current0", "current1"])
    return [capacitance(found[name], PIN_FREQUENCY) for name in ("current0", "current1")]


def reference_input_bench():
    corner = spice.corner_from_environment()
    static = pfd.run_clean(corner, "reference_static", "Pump current held on",
                           lambda solver: pfd.static_body(corner, solver, codes=(pfd.TRIM,)))
    icp = pfd.held_currents(static, pfd.control_levels(corner.vdd), (pfd.TRIM,))[0][1]
    cases = {}
    for name, duty, edge in REFERENCE_CASES:
        spice.progress(f"REF at {duty * 100:g}% duty and {edge * 1e12:g} ps edges, {corner.name}")
        cases[name] = pfd.reference_run(corner, name, duty, edge, icp)
    if not cases[NOMINAL]["paired"]:
        raise IntegrationError(f"the detector's pulses do not pair with the pfd bench's own inputs: {cases[NOMINAL]}")
    low, high = pin_capacitance(corner)
    result = {"corner": corner.name, "icp_a": icp, "cases": cases,
              "pin_low_f": low, "pin_high_f": high, "folder": str(folder_name(corner.folder))}
    (corner.folder / RESULTS).write_text(json.dumps(result, indent=1) + "\n")
    figures = {f"{name}_{key}": float(value) for name, case in cases.items() for key, value in case.items()
               if key in ("paired", "unpaired_up", "missing_up", "up_on_falling", "rise_ps", "fall_ps", "reset_ps")}
    spice.figures({**figures, "pin_low_ff": low * 1e15, "pin_high_ff": high * 1e15,
                   "cpu_minutes": spice_minutes()})


# Reference input: the netlist

SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE)


def cells(texts):
    """Subcircuits by name, as (ports, lines), from netlist texts with continuation lines joined."""
    found = {}
    for text in texts:
        name = None
        for line in jitter._logical_lines(text):
            words = line.split()
            if not words:
                continue
            header = SUBCKT.match(line)
            if header:
                name = header.group(1).lower()
                found[name] = ([port.lower() for port in header.group(2).split() if "=" not in port], [])
            elif words[0].lower() == ".ends":
                name = None
            elif name is not None and not line.startswith("*"):
                found[name][1].append(line)
    return found


def parameters(texts):
    """Plain .param values: a name set to a SPICE number."""
    values = {}
    for text in texts:
        for name, value in re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", text, re.IGNORECASE | re.MULTILINE):
            try:
                values[name.lower()] = spice.number(value)
            except spice.SimulationError:
                continue
    return values


def value_of(word, values):
    """A capacitor value: a SPICE number, or a {name} or {number*name} of plain parameters."""
    word = word.strip()
    if not word.startswith("{"):
        return spice.number(word)
    inner = word.strip("{}").lower()
    product = 1.0
    for factor in inner.split("*"):
        factor = factor.strip()
        if factor in values:
            product *= values[factor]
        else:
            try:
                product *= spice.number(factor)
            except spice.SimulationError:
                raise IntegrationError(f"capacitor value {word} is not a product of known parameters") from None
    return product


@dataclass(frozen=True)
class Load:
    """What a net drives inside a cell: gate fins and drain or source fins by device, and capacitors."""

    gates: tuple
    junctions: tuple
    capacitors: tuple

    @property
    def gate_fins(self):
        return sum(fins for _, fins in self.gates)

    @property
    def capacitance(self):
        return sum(value for _, value in self.capacitors)


def net_load(library, cell, net, values, path=""):
    """Every device gate, drain or source and every capacitor on a net of a cell, through its instances."""
    if cell not in library:
        raise IntegrationError(f"no subcircuit {cell} in the netlist")
    net = net.lower()
    gates, junctions, capacitors = [], [], []
    for line in library[cell][1]:
        words = line.split()
        name = words[0]
        nodes = [word.lower() for word in words[1:] if "=" not in word]
        where = f"{path}{name}"
        if name[0].lower() == "n" and len(nodes) >= 5:
            fins = re.search(r"\bnfin\s*=\s*(\d+)", line, re.IGNORECASE)
            if fins is None:
                raise IntegrationError(f"{where} has no fin count")
            if nodes[1] == net:
                gates.append((where, int(fins.group(1))))
            if net in (nodes[0], nodes[2]):
                junctions.append((where, int(fins.group(1))))
        elif name[0].lower() == "c" and net in nodes[:2]:
            capacitors.append((where, value_of(words[3], values)))
        elif name[0].lower() == "x" and net in nodes[:-1]:
            child = nodes[-1]
            ports = library.get(child, ([], []))[0]
            if len(ports) != len(nodes) - 1:
                raise IntegrationError(f"{where} connects {len(nodes) - 1} nets to {child}'s {len(ports)} ports")
            for port, node in zip(ports, nodes):
                if node == net:
                    inner = net_load(library, child, port, values, f"{where}.")
                    gates += inner.gates
                    junctions += inner.junctions
                    capacitors += inner.capacitors
    return Load(tuple(gates), tuple(junctions), tuple(capacitors))


def pin_loads(root=spice.ROOT, wires="nominal"):
    """The loads of the macro's REF pin and of the detector's DIV input, from the netlists in ip/."""
    ip = Path(root) / "ip"
    texts = [path.read_text() for path in sorted(ip.glob("*.sp"))]
    values = parameters([(ip / "params.sp").read_text(), (ip / "wires" / f"{wires}.sp").read_text()])
    library = cells(texts)
    return {"REF": net_load(library, "pudix", "ref", values), "DIV": net_load(library, "pfd", "div", values)}


# Supply pushing

def composed(push, frequencies):
    """K(f) (Hz/V, complex) of one pushing record of the ring bench's runs at frequencies."""
    try:
        return pushing.compose(push["fast_hz_v"], push["dc_hz_v"] - push["fast_hz_v"], push["pole_hz"], frequencies)
    except (KeyError, TypeError) as error:
        raise IntegrationError(f"a pushing record lacks its DC, fast or pole figure ({error})") from None


def model_folder(run, corner):
    found = [folder for folder in reference_sweep.model_folders(run) if read_estimate(folder).corner == corner]
    if len(found) != 1:
        raise IntegrationError(f"{run} holds {len(found)} model bench folders at {corner}")
    return found[0]


def supply_push_bench(arguments):
    parser = argparse.ArgumentParser(prog="pudix.integration supply-push")
    parser.add_argument("model", type=Path, help="model bench run whose lock state the ring is held at")
    model_run = parser.parse_args(arguments).model
    corner = spice.corner_from_environment()
    estimate = read_estimate(model_folder(model_run, corner.name))

    blocks, start = {}, None
    for group, label in PUSH_BLOCKS:
        spice.progress(f"pushing of {label} at {corner.name}")
        blocks[group] = ring.supply_push(corner, f"push_{group}", estimate.band, estimate.vctrl, (group,), start)
    whole = ring.supply_push(corner, "push_all", estimate.band, estimate.vctrl, ring.GROUPS, start)
    result = {"corner": corner.name, "band": estimate.band, "vctrl_v": estimate.vctrl, "blocks": blocks,
              "all": whole, "model": str(folder_name(estimate.folder)), "folder": str(folder_name(corner.folder))}
    (corner.folder / RESULTS).write_text(json.dumps(result, indent=1) + "\n")

    figures = {"f_ghz": whole["frequency_hz"] / 1e9}
    for group, push in [*blocks.items(), ("all", whole)]:
        tones = np.abs(composed(push, ring.TONES))
        figures |= {f"push_{group}_dc_mhz_mv": push["dc_hz_v"] / 1e9, f"push_{group}_fast_mhz_mv": push["fast_hz_v"] / 1e9,
                    f"push_{group}_pole_khz": push["pole_hz"] / 1e3, f"push_{group}_1mhz_mhz_mv": tones[0] / 1e9,
                    f"push_{group}_10mhz_mhz_mv": tones[1] / 1e9}
    spice.figures({**figures, "cpu_minutes": spice_minutes()})


# Supply current

def loop_power(log):
    """Power by block (W) and in all, from the figures of a loop bench log."""
    found = dict(re.findall(r"^power_(\w+)_mw = ([-+0-9.eE]+)\s*$", log, re.MULTILINE))
    total = re.search(r"^power_mw = ([-+0-9.eE]+)\s*$", log, re.MULTILINE)
    missing = [name for name, _ in BLOCKS if name not in found]
    if total is None or missing:
        raise IntegrationError(f"the loop bench log lacks power figures ({', '.join(missing) or 'total'})")
    power = {name: float(found[name]) * 1e-3 for name, _ in BLOCKS}
    whole = float(total.group(1)) * 1e-3
    if not math.isclose(sum(power.values()), whole, rel_tol=1e-3):
        raise IntegrationError(f"the blocks add up to {sum(power.values()) * 1e3:.4f} mW, not {whole * 1e3:.4f} mW")
    return power, whole


# Output before lock

def output_spans(points, low=reference_sweep.SPEC_LOW_MHZ, high=reference_sweep.SPEC_HIGH_MHZ):
    """Per corner, the lowest and highest ring frequency before lock over the references from low to high
    MHz, each with the reference at which it fell."""
    spans = {}
    for point in points:
        if not low <= point.fref_hz / 1e6 <= high:
            continue
        span = spans.setdefault(point.corner, [(math.inf, None), (-math.inf, None)])
        if point.out_low_hz < span[0][0]:
            span[0] = (point.out_low_hz, point.fref_hz)
        if point.out_high_hz > span[1][0]:
            span[1] = (point.out_high_hz, point.fref_hz)
    if not spans:
        raise IntegrationError(f"no sweep point from {low} to {high} MHz")
    return {corner: tuple(span) for corner, span in spans.items()}


# Tables

def folder_name(path):
    """A run folder relative to the repository. A folder outside it is refused."""
    try:
        return reference_sweep.repository_path(path)
    except reference_sweep.SweepError as error:
        raise IntegrationError(str(error)) from None


def spice_minutes():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60


def read_result(folder):
    path = Path(folder) / RESULTS
    if not path.is_file():
        raise IntegrationError(f"{path} does not exist")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise IntegrationError(f"{path} is not JSON ({error})") from None


def bench_folders(run, bench):
    """The corner folders of one bench in a signoff sim run, by corner."""
    folders = {}
    for path in sorted((Path(run) / "spec" / bench).glob(f"*/{RESULTS}")):
        corner = read_result(path.parent).get("corner")
        if not corner or corner in folders:
            raise IntegrationError(f"{path} names no corner, or a corner twice")
        folders[corner] = path.parent
    if not folders:
        raise IntegrationError(f"{run} holds no {bench} results")
    return folders


def list_table(header, rows, widths=None, title=None):
    lines = [f".. list-table:: {title}" if title else ".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header] + rows:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return lines


def first_line(command, runs):
    return f".. Generated by {command} from {'; '.join(runs)}. Do not edit by hand: rerun the command."


def reference_rows(cases, nominal):
    """Table rows of one corner's cases, with the offsets' change from the nominal case."""
    rows = []
    for name, duty, edge in REFERENCE_CASES:
        case = cases[name]
        change = lambda key: "" if name == NOMINAL else f" ({case[key] - nominal[key]:+.2f})"
        timed = "" if case["paired"] else f", {case['timed']} of {case['rising_edges']} cycles"
        unpaired = str(case["unpaired_up"])
        if case["up_on_falling"]:
            unpaired += f" (on {case['up_on_falling']} of {case['falling_edges']} falling edges)"
        offsets = ([f"{case['rise_ps']:+.2f}{change('rise_ps')}{timed}", f"{case['fall_ps']:+.2f}{change('fall_ps')}",
                    f"{case['reset_ps']:.1f}{change('reset_ps')}"] if case["timed"] else ["", "", ""])
        rows.append([f"{duty * 100:g}%", f"{edge * 1e12:g}", "yes" if case["paired"] else "no", unpaired,
                     str(case["missing_up"]), *offsets])
    return rows


def reference_summary(by_corner):
    """What the cases of every corner show together."""
    slowest = {}
    for corner, cases in by_corner.items():
        paired = {edge: all(cases[name]["paired"] for name, _, other in REFERENCE_CASES if other == edge)
                  for edge in REFERENCE_EDGES}
        slowest[corner] = max(edge for edge in REFERENCE_EDGES if all(paired[other] for other in REFERENCE_EDGES
                                                                      if other <= edge))
    works = [(cases[name], cases[NOMINAL]) for cases in by_corner.values() for name, _, _ in REFERENCE_CASES
             if cases[name]["paired"]]
    worst = max(abs(case[key] - nominal[key]) for case, nominal in works for key in ("rise_ps", "fall_ps"))
    reach = [f"{edge * 1e12:g} ps at {corner}" for corner, edge in slowest.items()]
    reach = " and ".join([", ".join(reach[:-1]), reach[-1]] if len(reach) > 1 else reach)
    text = (f"Every pulse pairs at 40, 50 and 60% duty with REF edges up to {reach}, so {min(slowest.values()) * 1e12:g} "
            "ps (0 to 100%) is the slowest edge of the table at which every row pairs at every corner. Over the rows "
            f"in which every pulse pairs the offsets move by {worst:.2f} ps at most.")
    failing = [case for cases in by_corner.values() for case in cases.values() if not case["paired"]]
    if failing:
        falling = sum(case["up_on_falling"] > 0 for case in failing)
        text += (f" In {len(failing)} rows the pulses do not pair one to one with REF's rising edges, and in "
                 f"{falling} of them UP also rises on REF's falling edge.")
    if "tt" in by_corner:
        slow = [(duty, by_corner["tt"][name]) for name, duty, edge in REFERENCE_CASES if edge == max(REFERENCE_EDGES)]
        counts = ", ".join(f"{case['unpaired_up']} at {duty * 100:g}%" for duty, case in slow)
        text += f" With {max(REFERENCE_EDGES) * 1e12:g} ps edges at tt the unpaired UP pulses number {counts}."
    return text


def reference_input_text(command, results, estimate, loads):
    """The reference-input table from the reference_input results of every corner, as {corner: (result, folder)}."""
    missing = [corner for corner in reference_sweep.CORNERS if corner not in results]
    if missing:
        raise IntegrationError(f"no reference_input results at {', '.join(missing)}")
    by_corner = {}
    for corner in reference_sweep.CORNERS:
        cases = results[corner][0]["cases"]
        absent = [name for name, _, _ in REFERENCE_CASES if name not in cases]
        if absent:
            raise IntegrationError(f"the reference_input results at {corner} lack {', '.join(absent)}")
        if not cases[NOMINAL]["paired"]:
            raise IntegrationError(f"the detector's pulses do not pair with the pfd bench's own inputs at {corner}")
        by_corner[corner] = cases
    offsets, closed, _ = shaping(estimate)
    limit = reference_limit_dbc(offsets, closed, estimate.jitter_s, estimate.fref_hz, estimate.carrier_hz)
    header = ["REF duty", "REF edge (ps)", "Every pulse paired", "Unpaired UP pulses", "REF edges without UP",
              "Rising offset (ps)", "Falling offset (ps)", "Reset pulse (ps)"]
    tables = []
    for corner, cases in by_corner.items():
        tables += ["", *list_table(header, reference_rows(cases, cases[NOMINAL]), title=corner)]
    pin = results["tt"][0]
    runs = ", ".join(f"{corner} in {results[corner][1]}" for corner in reference_sweep.CORNERS)

    gates = lambda load: ", ".join(f"{device} {fins}" for device, fins in load.gates)
    lines = [
        first_line(command, [f"signoff sim of the reference_input bench (schematic, run folders {runs})",
                             f"the model bench's jitter estimate at {estimate.corner} ({estimate.generated_by})",
                             "the netlists in ip/"]),
        "",
        "REF is a single-ended CMOS clock that the macro squares and converts to CML in its own input "
        "converter, and DIV passes through an identical one. The detector acts on rising edges alone, so the "
        "duty cycle should not matter, while a slower REF edge delays REF in its converter against DIV's "
        "fast one, which the loop takes up as a static offset between the two pins. The rows below are detector "
        f"runs on the schematic at tt, ss and ff, with vctrl held at VDD/2 and the pump at trim {pfd.TRIM}. REF "
        f"has the duty and edge time (0 to 100%) of each row, DIV keeps 50% and {pfd.EDGE * 1e12:g} ps edges, and "
        "the two cross VDD/2 together.",
        "",
        "A pump pulse pairs with a clock edge when it rises and falls again within the edge's ramp and the "
        f"{pfd.REACH * 1e12:g} ps after it, one pulse to an edge, UP with REF and DN with DIV. A row's pulses "
        "pair when every pulse has its edge and every rising edge its pulse. The unpaired UP pulses include "
        "those that rise on REF's falling edges. The offsets are UP minus DN at half the pump current, from "
        "the worst of the cycles in which both UP and DN pair, with the change from the 50%, "
        f"{pfd.EDGE * 1e12:g} ps row of the same corner in parentheses. Each run times {pfd.REFERENCE_PULSES} "
        "cycles, and a row that does not pair says how many of them its offsets come from.",
        *tables,
        "",
        reference_summary(by_corner),
        "",
        "REF drives the gates of its input converter alone, and DIV from the divider drives an identical one. "
        "The netlist gives these loads, and an AC run "
        f"of one converter at {PIN_FREQUENCY / 1e6:g} MHz in the tt run folder gives its input capacitance "
        "(schematic, outputs unloaded).",
        "",
        *list_table(["Pin", "Gates (fins)", "Gate fins", "Wire capacitance on the pin net",
                     "Input capacitance at tt, low and high (fF)"],
                    [[pin_name, gates(load), str(load.gate_fins),
                      f"{load.capacitance * 1e15:g} fF" if load.capacitors else "none in the netlist",
                      f"{pin['pin_low_f'] * 1e15:.3f}, {pin['pin_high_f'] * 1e15:.3f}"]
                     for pin_name, load in loads.items()]),
        "",
        "The converters' own wire loads (``Cw_sq1``, ``Cw_sq2``, ``Cw_inb``, ``Cw_tail``, ``Cw_op``, ``Cw_on``) sit on their inner nets, "
        "behind the gates. The routing from the pad or the clock source to REF is the integrator's.",
        "",
        f"The jitter estimate takes REF as noiseless. Reference phase noise reaches OUT multiplied by "
        f"{estimate.carrier_hz / estimate.fref_hz:.0f} and low-passed by the loop's closed-loop transfer H. With "
        f"H from the model at {estimate.corner}, {estimate.fref_hz / 1e6:g} MHz (the point of the jitter "
        f"estimate, {estimate.jitter_s * 1e12:.2f} ps rms from {jitter.LOW_HZ / 1e3:g} kHz to "
        f"{jitter.HIGH_HZ / 1e6:g} MHz), a reference with a flat {limit:.1f} dBc/Hz over that band adds "
        f"{ADDED * 100:g}% to the jitter. A reference quieter than that keeps the estimate within "
        f"{ADDED * 100:g}%.",
    ]
    return "\n".join(lines) + "\n", limit


def reference_results(run):
    """The reference_input results of every corner in a signoff sim run, as {corner: (result, folder)}."""
    return {corner: (read_result(path), folder_name(path))
            for corner, path in bench_folders(run, "reference_input").items()}


def signed(value):
    return f"{value:+.3f}" if round(value, 3) != 0 else "0.000"


def push_row(corner, label, push):
    tones = np.abs(composed(push, ring.TONES))
    return [corner, label, signed(push["dc_hz_v"] / 1e9), signed(push["fast_hz_v"] / 1e9),
            f"{push['pole_hz'] / 1e3:.1f}", f"{tones[0] / 1e9:.3f}", f"{tones[1] / 1e9:.3f}"]


def supply_text(command, loop_name, power, whole, vdd, pushes, estimates_by_corner):
    shown = lambda value: f"{value:.3f}" if value >= 0.0005 else "under 0.001"
    rows = [[label, shown(power[name] / vdd * 1e3), shown(power[name] * 1e3)] for name, label in BLOCKS]
    rows.append(["Total", f"{whole / vdd * 1e3:.3f}", f"{whole * 1e3:.3f}"])
    missing = [corner for corner in reference_sweep.CORNERS if corner not in pushes]
    if missing:
        raise IntegrationError(f"no pushing run at {', '.join(missing)}")
    block_rows, corner_rows, limits, parts = [], [], {}, []
    for corner in reference_sweep.CORNERS:
        result, folder = pushes[corner]
        try:
            every, blocks = result["all"], [result["blocks"][group] for group, _ in PUSH_BLOCKS]
        except (KeyError, TypeError):
            raise IntegrationError(f"the pushing run at {corner} ({folder}) lacks a block") from None
        block_rows += [push_row(corner, label, push) for (_, label), push in zip(PUSH_BLOCKS, blocks)]
        block_rows.append(push_row(corner, "every supply together", every))
        parts.append(abs(sum(push["dc_hz_v"] for push in blocks) - every["dc_hz_v"]))
        estimate = estimates_by_corner[corner]
        offsets, _, high_pass = shaping(estimate)
        limit = supply_limit(offsets, high_pass, estimate.jitter_s, estimate.carrier_hz, composed(every, offsets))
        limits[corner] = limit
        drift = pushing.drift_pct(every["dc_hz_v"], DRIFT, every["frequency_hz"])
        corner_rows.append([corner, str(result["band"]), f"{result['vctrl_v']:.3f}",
                            f"{every['frequency_hz'] / 1e9:.4f}", f"{estimate.jitter_s * 1e12:.2f}",
                            f"{limit * 1e9:.1f}", f"{drift:+.2f}"])
    runs = [loop_name] + [f"signoff sim of the supply_push bench at {corner} (schematic, run folder "
                          f"{pushes[corner][1]})" for corner in reference_sweep.CORNERS]
    models = "; ".join(estimates_by_corner[corner].generated_by for corner in reference_sweep.CORNERS)
    runs += [f"the model bench's jitter estimates ({models})"]
    tones = " and ".join(f"{tone / 1e6:g} MHz" for tone in ring.TONES)
    lines = [
        first_line(command, runs),
        "",
        f"The macro has one supply pin, vdd. In lock at tt its blocks draw the currents below at {vdd:g} V. "
        f"Each is the power that the loop bench reads at the block's own vdd pin over its cycles in lock, "
        f"divided by VDD, on the schematic in {loop_name}. The controller's supply is not part of these "
        "figures.",
        "",
        *list_table(["Block", "Current (mA)", "Power (mW)"], rows),
        "",
        "The oscillator moves with the supply along two paths. The V2I and the ring follow a supply step within "
        "a few nanoseconds, while the change of the bias generator's ring current, and of the V2I's own copy of "
        "it, reaches the ring through the V2I's mirror-gate filter, whose pole keeps it out of the loop's band. "
        "We therefore give the pushing at a supply frequency f as K(f) = K_fast + K_slow / (1 + jf/fp). K_fast "
        f"is half the difference between the ring {(ring.PUSH_AFTER[0] - ring.PUSH_AT) * 1e9:g} to "
        f"{(ring.PUSH_AFTER[1] - ring.PUSH_AT) * 1e9:g} ns after a {ring.PUSH_STEP * 1e3:g} mV step up and after "
        "a step down of the same supplies, both from VDD's operating point, because a step in one direction "
        "also moves the ring by a part that does not follow the step's sign and that a tone does not show. "
        f"K_slow is the DC pushing less K_fast, with the supplies at VDD +-{ring.PUSH_STEP * 1e3:g} mV each "
        "at its own operating point, and fp is the -3 dB point of the slow part of the current into iring in an "
        "AC run of the bias generator and V2I with iring held at its operating voltage. Every run uses the ring "
        "bench's deck (bias, V2I and ring, with the divider and buffer as loads) at the band and vctrl of the "
        "model bench's jitter estimate at each corner, on the schematic. Each block's supplies move alone, and "
        "the pon and band-bit row moves pon and the high level of the band bits.",
        "",
        *list_table(["Corner", "Supplies moved", "DC (MHz/mV)", "Fast (MHz/mV)", "Pole (kHz)",
                     f"At {ring.TONES[0] / 1e6:g} MHz (MHz/mV)", f"At {ring.TONES[1] / 1e6:g} MHz (MHz/mV)"],
                    block_rows),
        "",
        f"The last two columns give the magnitude of K at each tone. The blocks' DC pushing adds up to that of "
        f"every supply together within {max(parts) / 1e9:.2f} MHz/mV. "
        f"The composition at {tones} is checked at every corner against a run with supply tones on the same deck "
        "(``make supply-tone``).",
        "",
        f"The supply noise below is the flat density that adds {ADDED * 100:g}% to each corner's jitter estimate "
        f"through the magnitude of K(f) of every supply together and the loop's 1 - H, integrated from "
        f"{jitter.LOW_HZ / 1e3:g} kHz "
        f"to {jitter.HIGH_HZ / 1e6:g} MHz. The drift column is how far a supply drift of {DRIFT * 1e3:g} mV after "
        "calibration moves the ring at the DC pushing, in % of its frequency at the lock state. The calibrated "
        "band and trim must hold that move within the fine range left at the far temperature, and at 1 MHz/mV "
        "it is about 0.5%.",
        "",
        *list_table(["Corner", "Band", "vctrl (V)", "Ring at VDD (GHz)", "Jitter estimate (ps rms)",
                     f"Supply noise for +{ADDED * 100:g}% jitter (nV/sqrt(Hz))",
                     f"Move at {DRIFT * 1e3:g} mV of drift (%)"], corner_rows),
        "",
        "Only the oscillator's pushing is counted. The pump, the detector and the bias generator also see the "
        "supply. Supply noise is otherwise not modelled, and every other run has an ideal supply.",
    ]
    return "\n".join(lines) + "\n", limits


def output_text(command, sweep_folder, spans, sources):
    rows = []
    for corner in reference_sweep.CORNERS:
        if corner not in spans:
            raise IntegrationError(f"the sweep holds no point at {corner}")
        (low, at_low), (high, at_high) = spans[corner]
        rows.append([corner, f"{low / 1e9:.2f} (REF {at_low / 1e6:g} MHz)",
                     f"{high / 1e9:.2f} (REF {at_high / 1e6:g} MHz)"])
    lines = [
        first_line(command, [f"the cold starts of the reference sweep in {sweep_folder} ({sources})"]),
        "",
        "OUT runs from reset on, and while the controller searches for the band and measures the gain the "
        "ring moves well away from 16 times REF. The table gives the lowest and highest ring frequency "
        "between reset and the first assertion of lock, over the cold starts from "
        f"{reference_sweep.SPEC_LOW_MHZ} to {reference_sweep.SPEC_HIGH_MHZ} MHz in 1 MHz steps. They come from "
        "the controller RTL against the loop model on the schematic block figures, with the ring frequency "
        "sampled at every REF cycle. The binary search visits only a few of the 16 bands, and the extremes "
        "fall in its first steps, in the gain counts at vlo and vhi, or just after the loop is released from "
        "the force level. A receiver of OUT must "
        "tolerate this range until lock is asserted, or ignore OUT until then.",
        "",
        "The model takes the bias generator as settled from reset on, and ``pon`` only holds its detector in "
        "reset, so the ring's start while the bias settles after power-up is not in these figures.",
        "",
        *list_table(["Corner", "Lowest OUT (GHz)", "Highest OUT (GHz)"], rows),
    ]
    return "\n".join(lines) + "\n"


def tables(arguments):
    parser = argparse.ArgumentParser(prog="pudix.integration tables")
    parser.add_argument("--model", type=Path, required=True, help="model bench run with the jitter estimates")
    parser.add_argument("--reference", type=Path, required=True, help="reference_input bench run")
    parser.add_argument("--push", type=Path, required=True, help="supply_push bench run")
    parser.add_argument("--loop", type=Path, required=True, help="loop bench run at tt")
    parser.add_argument("--loop-name", help="how the loop bench run was made")
    parser.add_argument("--sweep", type=Path, required=True, help="the reference sweep's output folder")
    parser.add_argument("--output", type=Path, default=spice.ROOT / "doc")
    options = parser.parse_args(arguments)
    keys = ("model", "reference", "push", "loop", "sweep", "output")
    names = {key: folder_name(getattr(options, key)) for key in keys}
    root = spice.ROOT
    command = ["python3", "-m", "pudix.integration", "tables"]
    for key in ("model", "reference", "push", "loop"):
        command += [f"--{key}", str(names[key])]
    if options.loop_name:
        command += ["--loop-name", options.loop_name]
    command = shlex.join(command + ["--sweep", str(names["sweep"]), "--output", str(names["output"])])
    output = root / names["output"]

    found = estimates(root / names["model"])
    if "tt" not in found:
        raise IntegrationError(f"{names['model']} holds no model bench folder at tt")

    # Reference input
    write_reference(command, root / names["reference"], found["tt"], output)

    # Supply
    loop_folders = sorted((root / names["loop"]).rglob("command.log"))
    loop_folders = [path.parent for path in loop_folders if path.parent.name.split("_")[0] == "tt"]
    if len(loop_folders) != 1:
        raise IntegrationError(f"{names['loop']} holds {len(loop_folders)} loop bench folders at tt")
    loop_folder = loop_folders[0]
    power, whole = loop_power(reference_sweep._text(loop_folder / "command.log"))
    try:
        vdd = Blocks.from_json(loop_folder / "blocks.json").vdd
    except (BlocksError, OSError, ValueError) as error:
        raise IntegrationError(f"{loop_folder}: {error}") from None
    loop_name = options.loop_name or Blocks.from_json(loop_folder / "blocks.json").generated_by
    pushes = {corner: (read_result(path), folder_name(path))
              for corner, path in bench_folders(root / names["push"], "supply_push").items()}
    text, _ = supply_text(command, loop_name, power, whole, vdd, pushes, found)
    (output / "supply.rst").write_text(text)

    # Output before lock
    sweep_csv = root / names["sweep"] / reference_sweep.TABLE
    spans = output_spans(reference_sweep.read_csv(sweep_csv))
    sources = "make reference-sweep, on the model bench run " + str(names["model"])
    (output / "output_before_lock.rst").write_text(output_text(command, names["sweep"], spans, sources))
    print(f"wrote {output / 'reference_input.rst'}, {output / 'supply.rst'} and {output / 'output_before_lock.rst'}")


def write_reference(command, run, estimate, output):
    text, _ = reference_input_text(command, reference_results(run), estimate, pin_loads(spice.ROOT))
    (output / "reference_input.rst").write_text(text)


def reference_table(arguments):
    """The reference-input table alone, from a reference_input run and the model bench run at tt."""
    parser = argparse.ArgumentParser(prog="pudix.integration reference-table")
    parser.add_argument("--model", type=Path, required=True, help="model bench run with the jitter estimate at tt")
    parser.add_argument("--reference", type=Path, required=True, help="reference_input bench run")
    parser.add_argument("--output", type=Path, default=spice.ROOT / "doc")
    options = parser.parse_args(arguments)
    names = {key: folder_name(getattr(options, key)) for key in ("model", "reference", "output")}
    command = shlex.join(["python3", "-m", "pudix.integration", "reference-table"] +
                         [word for key in names for word in (f"--{key}", str(names[key]))])
    estimate = read_estimate(model_folder(spice.ROOT / names["model"], "tt"))
    write_reference(command, spice.ROOT / names["reference"], estimate, spice.ROOT / names["output"])
    print(f"wrote {spice.ROOT / names['output'] / 'reference_input.rst'}")


def printed_figures(run, bench, names):
    """The named figures that one bench printed at each point of a signoff sim run, by point folder."""
    folders = sorted(path for path in (Path(run) / "spec" / bench).glob("*") if path.is_dir())
    if not folders:
        raise IntegrationError(f"{run} holds no {bench} point")
    try:
        return {folder.name: datasheet.printed(folder / "command.log", names) for folder in folders}
    except datasheet.DatasheetError as error:
        raise IntegrationError(str(error)) from None


def show_figures(arguments):
    parser = argparse.ArgumentParser(prog="pudix.integration figures")
    parser.add_argument("run", type=Path, help="signoff sim run folder")
    parser.add_argument("bench")
    parser.add_argument("names", nargs="+", help="figures that every point must print")
    options = parser.parse_args(arguments)
    for point, found in printed_figures(options.run, options.bench, options.names).items():
        print(f"{options.bench} {point}: " + ", ".join(f"{name} = {value:.6g}" for name, value in found.items()))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        raise SystemExit("usage: python3 -m pudix.integration reference-input | supply-push MODEL_RUN | tables ... | "
                         "reference-table ... | figures RUN BENCH NAME...")
    command, rest = argv[0], argv[1:]
    if command == "reference-input":
        spice.bench(reference_input_bench, "reference_input")
    elif command == "supply-push":
        spice.bench(lambda: supply_push_bench(rest), "supply_push")
    elif command == "tables":
        tables(rest)
    elif command == "reference-table":
        reference_table(rest)
    elif command == "figures":
        try:
            show_figures(rest)
        except IntegrationError as error:
            raise SystemExit(f"figures: {error}") from None
    else:
        raise SystemExit(f"unknown command {command}")


if __name__ == "__main__":
    main()
