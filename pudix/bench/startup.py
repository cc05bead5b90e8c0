"""Ring current from power-up through the bias generator and the V2I, against its settled value, at three temperatures."""

import re
from dataclasses import dataclass

import numpy as np

from pudix import measure, spice
from pudix.bench.filter import EDGE, REFERENCE_HZ, SOURCE_OHMS
from pudix.bench.generator import TEMPERATURES, at_temperature, tag
from pudix.bench.loads import ring_level
from pudix.bench.transistor import cpu_minutes
from pudix.measure import MeasurementError

SEQUENCER = spice.ROOT / "rtl" / "pudix_sequencer.sv"
REGISTERS = spice.ROOT / "rtl" / "pudix_apb.sv"

# vctrl near the lock voltage
VCTRL = 0.35

SUPPLY_RAMP = 500e-12
TIME_STEP = 10e-12
# The run goes a little past the window, so that its last point is a computed one
TAIL = 1e-9

COLUMNS = ["i(viring)", "v(ioff)", "v(xv2i.ig)", "v(pon)"]

# Option lines of the settled runs, tried in turn. At ff, 25 C the run with pon low meets a singular
# matrix on the V2I's NMOS mirror, whose half is off. 1e12 ohm to ground takes under 1 pA from a node,
# against the nA of Npm's gate leakage that the run measures.
OP_STARTS = [".options gmin=1e-12", ".options rshunt=1e12", ".options rshunt=1e12 gminsteps=0"]


@dataclass(frozen=True)
class Timing:
    pon_rise: float
    window_start: float
    window_stop: float


# Controller timing

def bias_cycles(text):
    """BIAS_CYCLES of the sequencer's parameter list."""
    found = re.findall(r"\bparameter\s+int\s+BIAS_CYCLES\s*=\s*([^,)\n]*?)\s*[,)]", text)
    if len(found) != 1:
        raise spice.SimulationError(f"the sequencer sets BIAS_CYCLES {len(found)} times, not once")
    if not re.fullmatch(r"\d+", found[0]) or int(found[0]) < 1:
        raise spice.SimulationError(f"BIAS_CYCLES = {found[0]!r} is not a count of cycles")
    return int(found[0])


def reset_values(text, names):
    """Reset values of registers, from the one reset branch of the register block."""
    branches = re.findall(r"\bif\s*\(\s*!\s*rst_n\s*\)\s*begin(.*?)\bend\s+else\b", text, re.DOTALL)
    if len(branches) != 1:
        raise spice.SimulationError(f"the register block has {len(branches)} reset branches, not one")
    values = {}
    for name in names:
        found = re.findall(rf"\b{name}\s*<=\s*([^;\n]*);", branches[0])
        if len(found) != 1:
            raise spice.SimulationError(f"the register block resets {name} {len(found)} times, not once")
        value = re.fullmatch(r"(?:\d+\s*'\s*[dD]\s*)?(\d+)", found[0].strip())
        if not value:
            raise spice.SimulationError(f"{name} resets to {found[0].strip()!r}, which is not a decimal number")
        values[name] = int(value.group(1))
    return values


def timing(sequencer, registers, reference_hz=REFERENCE_HZ):
    """pon's rise and the band search's first count window, in seconds from the supply's rise.

    pon rises BIAS_CYCLES cycles after the supply. The reset synchroniser, the step out of OFF and the
    output register add four cycles to that, so this is the shortest wait the controller gives. The
    sequencer marks the first count settle_cycles + LAG cycles after it enters SEARCH, and LAG is the
    output register, which also delays pon, and the synchroniser of the FB4 count. The window
    therefore opens at the ring settle_cycles after pon rises and lasts 2**search_log2 cycles.
    """
    cycle = 1 / reference_hz
    wait = bias_cycles(sequencer)
    registers = reset_values(registers, ("settle_cycles", "search_log2"))
    if registers["settle_cycles"] < 1:
        raise spice.SimulationError("settle_cycles resets to 0 cycles")
    if not 4 <= registers["search_log2"] <= 8:
        raise spice.SimulationError(f"search_log2 resets to {registers['search_log2']}, outside 4 to 8")
    start = (wait + registers["settle_cycles"]) * cycle
    return Timing(wait * cycle, start, start + 2 ** registers["search_log2"] * cycle)


def controller_timing():
    for path in (SEQUENCER, REGISTERS):
        if not path.is_file():
            raise spice.SimulationError(f"{path.name} is missing")
    return timing(SEQUENCER.read_text(), REGISTERS.read_text())


# Measurements

def errors_ppm(time, current, final):
    """The ring current's error against its final value, in ppm."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise MeasurementError("the ring current needs matching time and current columns of at least 2 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))) or np.any(np.diff(time) <= 0):
        raise MeasurementError("the ring current holds values that are not finite or times that do not rise")
    return relative_ppm(current, final)


def relative_ppm(current, final):
    if not (np.isfinite(final) and final != 0):
        raise MeasurementError(f"the final ring current {final!r} is not a usable reference")
    return 1e6 * (np.asarray(current, dtype=float) / final - 1)


def value_at(time, values, when):
    if not time[0] <= when <= time[-1]:
        raise MeasurementError(f"the run holds no point at {when * 1e9:.2f} ns")
    return float(np.interp(when, time, values))


def largest_error(time, errors, start, stop):
    """The largest absolute error from start to stop, its ends interpolated."""
    if stop <= start:
        raise MeasurementError("the count window stops before it starts")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"the run ends at {time[-1] * 1e9:.2f} ns, before the window's end")
    inside = errors[(time > start) & (time < stop)]
    ends = np.interp([start, stop], time, errors)
    return float(np.max(np.abs(np.concatenate([ends, inside]))))


def check_pon(time, pon, vdd, when):
    """pon must be low at its rise and high from the window's start, or the deck and bench disagree."""
    if value_at(time, pon, when.pon_rise) > 0.1 * vdd:
        raise MeasurementError("pon is already high at the time the bench takes for its rise")
    if value_at(time, pon, when.window_start) < 0.9 * vdd:
        raise MeasurementError("pon is not high when the count window opens")


def evaluate(table, final, vdd, when):
    time = table["time"]
    check_pon(time, table["v(pon)"], vdd, when)
    errors = errors_ppm(time, table["i(viring)"], final)
    return {"pon_error_ppm": value_at(time, errors, when.pon_rise),
            "window_error_ppm": largest_error(time, errors, when.window_start, when.window_stop),
            "ring_ua": 1e6 * final}


def summary(figures):
    """The worst window error and the largest error at pon's rise over the temperatures."""
    pick = lambda key: {temperature: abs(values[key]) for temperature, values in figures.items()}
    window_at, window = measure.largest(pick("window_error_ppm"))
    pon_at, pon = measure.largest(pick("pon_error_ppm"))
    return {"startup_error_ppm": window, "pon_error_ppm": pon}, (window_at, pon_at)


# Decks

def values(corner, when):
    return {"ramp": SUPPLY_RAMP, "pon_rise": when.pon_rise, "edge": EDGE, "source_ohms": SOURCE_OHMS,
            "ring_level": ring_level(corner.process), "vctrl_level": VCTRL}


def transient_deck(corner, when, file_name):
    stop = when.window_stop + TAIL
    commands = spice.control(f"tran {TIME_STEP:.3e} {stop:.6e}", "set wr_singlescale", "set wr_vecnames",
                             f"wrdata {file_name} {' '.join(COLUMNS)}")
    body = spice.complete(spice.template("startup"), values(corner, when), commands=commands)
    return spice.deck(corner, "Bias generator and V2I from power-up", body.split("\n", 1)[1])


def operating_deck(corner, when, pon_high=True, options=OP_STARTS[0]):
    """The same circuit settled, with every source at its final level and pon high or low."""
    sources = {"Vdd": "Vdd vdd 0 {vdd}", "Vpon": f"Vpon pon_source 0 {'{vdd}' if pon_high else 0}",
               "Vring": "Vring ring_hold 0 {ring_level}", "Vctrl": "Vctrl vctrl 0 {vctrl_level}"}
    commands = spice.control("op", "print i(viring)")
    body = spice.complete(spice.template("startup"), values(corner, when), sources=sources, options=options,
                          commands=commands)
    title = f"Bias generator and V2I settled, pon {'high' if pon_high else 'low'}"
    return spice.deck(corner, title, body.split("\n", 1)[1])


# Bench

def settled(corner, when, name, pon_high):
    """The settled ring current, from the first of OP_STARTS whose run is clean."""
    for attempt, options in enumerate(OP_STARTS):
        try:
            output = spice.run(corner, name, operating_deck(corner, when, pon_high, options))
        except spice.SimulationError:
            if attempt == len(OP_STARTS) - 1:
                raise
            continue
        return spice.measures(output, ["i(viring)"])["i(viring)"]


def point(corner, when):
    name = f"startup_{tag(corner.temp)}"
    final = settled(corner, when, f"{name}_op", True)
    bypassed = settled(corner, when, f"{name}_op_low", False)
    spice.run(corner, name, transient_deck(corner, when, f"{name}.txt"))
    table = spice.read_table(corner.folder / f"{name}.txt", ["time", *COLUMNS])
    figures = evaluate(table, final, corner.vdd, when)
    # What an endless wait would leave at pon's rise: the gate leakage through Rflt once the bypass opens
    figures["bypass_error_ppm"] = float(relative_ppm(bypassed, final))
    return figures


def main():
    corner = spice.corner_from_environment()
    when = controller_timing()
    print(f"pon rises at {when.pon_rise * 1e9:.2f} ns, and the first count window runs from "
          f"{when.window_start * 1e9:.2f} to {when.window_stop * 1e9:.2f} ns")
    found = {}
    for temperature in TEMPERATURES:
        spice.progress(f"startup at {temperature:g} C")
        found[temperature] = point(at_temperature(corner, temperature), when)
    worst, (window_at, pon_at) = summary(found)
    print(f"largest window error at {window_at:g} C, largest error at pon's rise at {pon_at:g} C")
    figures = {f"{key.rsplit('_', 1)[0]}_{tag(temperature)}_{key.rsplit('_', 1)[1]}": value
               for temperature, values in found.items() for key, value in values.items()}
    spice.figures(figures | worst | {"cpu_minutes": cpu_minutes()})


if __name__ == "__main__":
    spice.bench(main, "startup")
