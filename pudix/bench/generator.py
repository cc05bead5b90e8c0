"""Bias generator alone: settling and quiet outputs with force high and low, and the force buffer's loop margin."""

import dataclasses
import re

import numpy as np

from pudix import measure, spice
from pudix.bench.filter import EDGE, PON_RISE, SOURCE_OHMS, STEPS, TIME_STEP
from pudix.bench.loads import ring_level
from pudix.measure import MeasurementError

# The bench has no temperature rows, so it runs each temperature itself
TEMPERATURES = (-40, 25, 125)

TOGGLE = 150e-9
STOP = 230e-9
WINDOW = 20e-9

# C1 starts a quarter of the supply below VDD/2, a larger step than a calibration from lock takes
START_FRACTION = 0.25

# An output has settled once it stays within this band of its mean over the window that follows
SETTLE_BAND = 0.5e-3

# A sound loop gain sweep at 40 points a decade turns by at most about 7 degrees from one point to the next.
# One that the solver garbled jumps by about 180 degrees, and its margins mean nothing.
PHASE_STEP_DEG = 45

OUTPUTS = ["iref", "iamp", "ioff", "vref"]
COLUMNS = [f"v({name})" for name in OUTPUTS] + ["v(vc1)", "i(vbias)"]

# Runs: name, force at power-up, and the cases of its two windows with force high in each
RUNS = [("high", 1, ("high", True), ("fall", False)), ("low", 0, ("low", False), ("rise", True))]

# Ports of bias that the bench drives, and the rails, which are not swings of the generator
DRIVEN = {"pon", "force", "vsel0", "vsel1", "vdd", "vss"}

# The V2I's mirror gate, which the loop decks' operating point gives in lock and the transients start from
GATE = "v(xv2i.ig)"


def tag(temperature):
    return f"m{-temperature:g}c" if temperature < 0 else f"{temperature:g}c"


def at_temperature(corner, temperature):
    """The corner with its header's temperature replaced."""
    text = corner.header.read_text()
    text, count = re.subn(r"^\.temp\s+\S+\s*$", f".temp {temperature:g}", text, flags=re.MULTILINE | re.IGNORECASE)
    if count != 1:
        raise spice.SimulationError(f"{corner.header.name} sets the temperature {count} times, not once")
    header = corner.folder / f"header_{tag(temperature)}.spice"
    header.write_text(text)
    return dataclasses.replace(corner, temp=float(temperature), header=header)


# Netlist

def subcircuit(netlist, name="bias"):
    """The text of one subcircuit, from .subckt to .ends."""
    found = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", netlist, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise spice.SimulationError(f"the netlist holds no subcircuit {name}")
    return found.group(0)


def nodes(text):
    """Every net of bias that the bench does not drive, outputs included, in netlist order, with its vector.

    The deck ties each port of bias to a net of the same name.
    """
    lines = text.split("\n")
    ports = lines[0].split()[2:]
    found = []
    for line in lines[1:]:
        words = line.split()
        if not words or words[0][0] in "*.+":
            continue
        count = {"n": 4, "m": 4, "r": 2, "c": 2, "l": 2}.get(words[0][0].lower())
        if count is None:
            raise spice.SimulationError(f"bias holds a device the bench does not read: {words[0]}")
        found += [word for word in words[1:1 + count] if word not in found]
    missing = [port for port in ports if port not in found]
    if missing:
        raise spice.SimulationError(f"bias leaves port {', '.join(missing)} unconnected")
    return {node: f"v({node})" if node in ports else f"v(xbias.{node})" for node in found if node not in DRIVEN}


def opened(text):
    """bias with the gate of its feedback input on a port of its own, fbgate, for the loop gain."""
    lines = text.split("\n")
    header = lines[0].split()
    if header[1] != "bias":
        raise spice.SimulationError("the loop copy is made from bias alone")
    lines[0] = " ".join([".subckt", "bias_loop", *header[2:], "fbgate"])
    hits = 0
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == "nf_b":
            if words[2] != "fb":
                raise spice.SimulationError("the force buffer's feedback input Nf_b is not driven from fb")
            words[2] = "fbgate"
            lines[index] = " ".join(words)
            hits += 1
    if hits != 1:
        raise spice.SimulationError(f"bias holds {hits} feedback inputs Nf_b, not one")
    lines[-1] = ".ends bias_loop"
    return "\n".join(lines)


# Measurements

def window(time, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"the run holds no points from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    return inside


def settle_time(time, waves, start, window_start, window_stop, band=SETTLE_BAND):
    """Time from start until every waveform stays within band of its mean over the window.

    A waveform still outside the band at the window's start, or anywhere in it, has not settled.
    """
    if window_start <= start or window_stop <= window_start:
        raise MeasurementError("the settling window must follow its start")
    span = window(time, start, window_stop)
    settled = 0.0
    for name, values in waves.items():
        if len(values) != len(time):
            raise MeasurementError(f"{name} has {len(values)} points against {len(time)} times")
        final = values[window(time, window_start, window_stop)].mean()
        outside = np.abs(values[span] - final) > band
        if not np.all(np.isfinite(values[span])):
            raise MeasurementError(f"{name} holds a value that is not finite")
        if not outside.any():
            continue
        last = np.nonzero(outside)[0][-1]
        if last + 1 >= np.count_nonzero(span) or time[span][last + 1] > window_start:
            raise MeasurementError(f"{name} has not settled within {band * 1e3:g} mV before its window")
        settled = max(settled, time[span][last + 1] - start)
    return settled


def margins(frequency, gain):
    """Phase margin, crossover, gain margin and least phase above unity gain of a loop gain.

    gain is the return ratio, positive at low frequency for negative feedback.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.shape != gain.shape or len(frequency) < 10:
        raise MeasurementError("the loop gain needs matching frequency and gain columns of at least 10 points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("the loop gain holds values that are not finite or not in rising frequency")
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 1:
        raise MeasurementError("the loop gain is under unity at its lowest frequency")
    if abs(phase[0]) > 45:
        raise MeasurementError(f"the loop gain starts at {phase[0]:.0f} deg, so the feedback is not negative")
    jump = np.max(np.abs(np.diff(phase)))
    if jump > PHASE_STEP_DEG:
        raise MeasurementError(f"the loop gain's phase jumps by {jump:.0f} deg between neighbouring points")
    down = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if len(down) == 0:
        raise MeasurementError("the loop gain does not fall through unity in the sweep")

    # Every downward crossing counts, and the worst is reported
    worst = None
    for index in down:
        level = np.log(magnitude[index:index + 2])
        share = level[0] / (level[0] - level[1])
        crossing = np.exp(np.log(frequency[index]) + share * np.log(frequency[index + 1] / frequency[index]))
        margin = 180 + phase[index] + share * (phase[index + 1] - phase[index])
        if worst is None or margin < worst[0]:
            worst = (margin, crossing, index)
    margin, crossover, first = worst[0], worst[1], down[0]

    # Gain margin where the phase first reaches -180 deg above the first crossover
    beyond = np.nonzero((phase[first:-1] > -180) & (phase[first + 1:] <= -180))[0]
    if len(beyond) == 0:
        raise MeasurementError("the phase does not reach -180 deg in the sweep, so the gain margin is unknown")
    index = first + beyond[0]
    share = (phase[index] + 180) / (phase[index] - phase[index + 1])
    gain_margin = -20 * np.log10(magnitude[index]) - share * 20 * np.log10(magnitude[index + 1] / magnitude[index])

    above = magnitude > 1
    return {"margin_deg": float(margin), "crossover_mhz": float(crossover / 1e6),
            "gain_margin_db": float(gain_margin), "least_phase_deg": float(180 + phase[above].min())}


def evaluate_run(time, table, run, vdd):
    """Settling, swings and supply power of the two windows of one run."""
    _, _, first, second = run
    windows = [(first, PON_RISE, TOGGLE - WINDOW, TOGGLE), (second, TOGGLE, STOP - WINDOW, STOP)]
    cases = {}
    for (case, force_high), start, window_start, window_stop in windows:
        waves = {output: table[f"v({output})"] for output in OUTPUTS}
        if force_high:
            waves["vc1"] = table["v(vc1)"]
        figures = {"settle_ns": 1e9 * settle_time(time, waves, start, window_start, window_stop)}
        for output in OUTPUTS:
            figures[f"{output}_pp_uv"] = 1e6 * measure.ripple(time, table[f"v({output})"], window_start,
                                                                  window_stop, name=f"v({output})")
        current = table["i(vbias)"][window(time, window_start, window_stop)]
        figures["power_uw"] = -1e6 * vdd * float(current.mean())
        cases[case] = figures
    return cases


def inner_swing(output, run, window_names, inner):
    """The largest peak to peak of bias's own nets in each window, with its net."""
    names = [f"pp_{run}_{window_name}_{node}" for window_name in window_names for node in inner]
    values = spice.measures(output, names)
    found = {}
    for window_name in window_names:
        swings = {node: values[f"pp_{run}_{window_name}_{node}"] for node in inner}
        node = max(swings, key=swings.get)
        found[window_name] = (node, swings[node])
    return found


# Decks

def transient_deck(corner, run, inner, gate):
    name, force_start, first, second = run
    values = {"pon_rise": PON_RISE, "toggle": TOGGLE, "edge": EDGE, "source_ohms": SOURCE_OHMS,
              "force_start": force_start, "vc1_start": (0.5 - START_FRACTION) * corner.vdd,
              "ring_level": ring_level(corner.process), "gate_start": gate}
    windows = [(first[0], TOGGLE - WINDOW, TOGGLE), (second[0], STOP - WINDOW, STOP)]
    swings = [f"meas tran pp_{name}_{case}_{node} pp {vector} from={start:.6e} to={stop:.6e}"
              for case, start, stop in windows for node, vector in inner.items()]
    commands = spice.control(f"tran {TIME_STEP:.3e} {STOP:.6e}", *swings, "set wr_singlescale", "set wr_vecnames",
                             f"wrdata generator_{name}_{tag(corner.temp)}.txt {' '.join(COLUMNS)}")
    body = spice.complete(spice.template("generator"), values, commands=commands)
    return spice.deck(corner, "Bias generator from power-up", body.split("\n", 1)[1])


def loop_deck(corner, loop_copy, vsel0, vsel1, file_name):
    commands = spice.control("op", f"print {GATE}", "ac dec 40 1k 100g",
                             "let gain_re = real(-v(xbias.fb)/v(fbgate))", "let gain_im = imag(-v(xbias.fb)/v(fbgate))",
                             "set wr_singlescale", "set wr_vecnames", f"wrdata {file_name} gain_re gain_im")
    values = {"level0": vsel0, "level1": vsel1, "ring_level": ring_level(corner.process)}
    body = spice.complete(spice.template("generator_loop"), values, commands=commands)
    return spice.deck(corner, "Force buffer loop gain", loop_copy + "\n\n" + body.split("\n", 1)[1])


# Bench

def loop_margins(corner, loop_copy):
    """The margins at each force level, and the V2I's mirror gate at vmid."""
    figures = {}
    for level, vsel0, vsel1, _ in STEPS:
        run = f"generator_loop_{level}_{tag(corner.temp)}"
        output = spice.run(corner, run, loop_deck(corner, loop_copy, vsel0, vsel1, f"{run}.txt"))
        if level == "vmid":
            gate = spice.measures(output, [GATE])[GATE]
        table = spice.read_table(corner.folder / f"{run}.txt", ["frequency", "gain_re", "gain_im"])
        found = margins(table["frequency"], table["gain_re"] + 1j * table["gain_im"])
        figures |= {f"{name.rsplit('_', 1)[0]}_{level}_{tag(corner.temp)}_{name.rsplit('_', 1)[1]}": value
                    for name, value in found.items()}
    return figures, gate


def transients(corner, inner, gate):
    figures, notes = {}, []
    for run in RUNS:
        name = run[0]
        output = spice.run(corner, f"generator_{name}_{tag(corner.temp)}", transient_deck(corner, run, inner, gate))
        table = spice.read_table(corner.folder / f"generator_{name}_{tag(corner.temp)}.txt", ["time", *COLUMNS])
        cases = evaluate_run(table["time"], table, run, corner.vdd)
        swings = inner_swing(output, name, list(cases), inner)
        for case, values in cases.items():
            node, swing = swings[case]
            values["inner_pp_uv"] = 1e6 * swing
            notes.append(f"{case} at {corner.temp:g} C: largest swing inside bias on {node}")
            figures |= {f"{case}_{tag(corner.temp)}_{key}": value for key, value in values.items()}
    return figures, notes


def summary(figures):
    """Worst figures over the temperatures, levels and cases."""
    pick = lambda pattern: [value for name, value in figures.items() if re.fullmatch(pattern, name)]
    worst = {
        "margin_deg": min(pick(r"margin_\w+_deg")),
        "gain_margin_db": min(pick(r"gain_margin_\w+_db")),
        "rise_settle_ns": max(pick(r"rise_\w+_settle_ns")),
        "fall_settle_ns": max(pick(r"fall_\w+_settle_ns")),
        "output_pp_uv": max(pick(r"(high|low|rise|fall)_\w+_(iref|iamp|ioff|vref)_pp_uv")),
        "inner_pp_uv": max(pick(r"\w+_inner_pp_uv")),
    }
    for temperature in TEMPERATURES:
        on, off = figures[f"high_{tag(temperature)}_power_uw"], figures[f"low_{tag(temperature)}_power_uw"]
        worst[f"buffer_{tag(temperature)}_uw"] = on - off
    return worst


def main():
    corner = spice.corner_from_environment()
    text = subcircuit(corner.netlist.read_text())
    inner, loop_copy = nodes(text), opened(text)
    figures, notes = {}, []
    for temperature in TEMPERATURES:
        point = at_temperature(corner, temperature)
        spice.progress(f"generator at {temperature:g} C")
        margins_found, gate = loop_margins(point, loop_copy)
        found, lines = transients(point, inner, gate)
        figures |= margins_found | found
        notes += lines
    for line in notes:
        print(line)
    spice.figures(figures | summary(figures))


if __name__ == "__main__":
    spice.bench(main, "generator")
