"""REF's input converter against REF's edge: pin offset, trip-point spread and supply sensitivity."""

import argparse
import json
import math
import shlex
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from pudix import datasheet, integration, jitter, measure, mismatch, spice
from pudix.bench import loop as loop_bench
from pudix.bench import mismatch as mismatch_bench
from pudix.bench import pfd, transistor

# Edges (0 to 100%) and duties of the sweep. The offsets are taken against the benches' own input.
EDGES = (pfd.EDGE, 50e-12, 100e-12, 200e-12, 300e-12, 400e-12)
DUTIES = (0.4, 0.5, 0.6)
NOMINAL = (0.5, pfd.EDGE)

# The seeds and the supply steps run at this edge and 50% duty
SPREAD_EDGE = 200e-12
SUPPLY_STEP = 10e-3
SEEDS = mismatch_bench.SEEDS

# Only the first inverter sees REF's slope, so only its two devices take offsets. The draws run over every
# device of the cell in order, as the mismatch bench draws them, so that each seed gives these two devices
# the values that the mismatch bench gives the detector's REF converter.
CONVERTER = "xref"
FIRST_INVERTER = ("xref.nsqn", "xref.nsqp")

# Supply noise for the jitter figure, flat over the loop's band
SUPPLY_DENSITY = 100e-9
BAND_LOW_HZ = jitter.LOW_HZ
BAND_HIGH_HZ = 10e6

# The timed edge is REF's second rising edge, so that it follows a whole low phase at the row's duty.
# The first ramp starts at FIRST, the edge is sought until REACH after the timed ramp, and the run goes on
# for TAIL more.
FIRST = 0.5e-9
REACH = pfd.REACH
TAIL = 20e-12

# One step limit over the whole run. Against 0.1 ps, a 1 ps limit moved the delays by up to 0.04 ps and
# 0.25 ps by under 0.01 ps (ss, 20 and 200 ps edges).
TIME_STEP = 0.1e-12
MAX_STEP = 0.25e-12

RESULTS = "ref_edge.json"
PS = 1e-12
COLUMNS = ["time", "v(ref)", "v(refp)", "v(refn)"]


# Measurement

def _crossings_between(time, values, level, rising, start, stop):
    found = measure._crossings(time, values, level, rising)
    return found[(found >= start) & (found <= stop)]


def edge_delay(t, pin, out, level, start, stop):
    """Delay from the pin's rising crossing of level to the output's rising zero crossing.

    Between start and stop the pin and the output must each cross exactly once, rising, and the output
    must not fall.
    """
    time, pin = measure._waveform(t, pin, "pin")
    _, out = measure._waveform(t, out, "out")
    level = measure._number("level", level)
    start, stop = measure._window(time, start, stop)
    pins = _crossings_between(time, pin, level, True, start, stop)
    rises = _crossings_between(time, out, 0.0, True, start, stop)
    falls = _crossings_between(time, out, 0.0, False, start, stop)
    if pins.size != 1:
        raise measure.MeasurementError(f"the pin crosses {level:g} rising {pins.size} times in the window, not once")
    if rises.size != 1 or falls.size:
        raise measure.MeasurementError(f"the output crosses zero rising {rises.size} and falling {falls.size} times "
                                       f"in the window, not once and never")
    return float(rises[0] - pins[0])


def offsets(delays, nominal=NOMINAL):
    """Each case's delay minus the nominal case's, from {(duty, edge): delay}."""
    if nominal not in delays:
        raise measure.MeasurementError(f"no delay at {nominal[0] * 100:g}% duty and {nominal[1] * 1e12:g} ps")
    reference = measure._number("nominal delay", delays[nominal])
    return {case: measure._number("delay", delay) - reference for case, delay in delays.items()}


def spread(deviations):
    """Mean, sample sigma and |mean| + 3 sigma of the seeds' delay against the nominal netlist's."""
    three = measure.three_sigma(deviations)
    values = np.asarray(deviations, dtype=float)
    return float(np.mean(values)), float(np.std(values, ddof=1)), three


def sensitivity(low, middle, high, step=SUPPLY_STEP):
    """Delay against supply (s/V) from delays at -step, 0 and +step, with the worse of its two halves."""
    low, middle, high = (measure._number(name, value) for name, value in
                         (("low", low), ("middle", middle), ("high", high)))
    step = measure._number("step", step, positive=True)
    halves = {"below": (middle - low) / step, "above": (high - middle) / step}
    side = max(halves, key=lambda name: abs(halves[name]))
    return (high - low) / (2 * step), side, halves[side]


def supply_jitter(slope, density=SUPPLY_DENSITY, low=BAND_LOW_HZ, high=BAND_HIGH_HZ):
    """RMS timing jitter (s) from a delay slope (s/V) and a flat supply density (V/sqrt(Hz)) from low to high."""
    slope = measure._number("slope", slope)
    density = measure._number("density", density, positive=True)
    low = measure._number("low", low, positive=True)
    high = measure._number("high", high, positive=True)
    if high <= low:
        raise measure.MeasurementError("the band ends before it starts")
    return abs(slope) * density * math.sqrt(high - low)


def worst(values):
    """Key and value of the entry of largest magnitude."""
    if not isinstance(values, dict) or not values:
        raise measure.MeasurementError("no values to pick the worst from")
    checked = {key: measure._number(str(key), value) for key, value in values.items()}
    key = max(checked, key=lambda name: abs(checked[name]))
    return key, checked[key]


# Decks

def period():
    return 1 / pfd.REFERENCE_HZ


def timed_start():
    return FIRST + period()


def stop_time(edge):
    return timed_start() + edge + REACH + TAIL


def first_inverter_offsets(seed, sigma=mismatch.SIGMA_1FIN):
    """An offset function for mismatch.expanded: normal draws for every device, kept on the first inverter."""
    random = np.random.default_rng(seed)

    def offset(path, fins):
        value = random.normal(0.0, sigma / np.sqrt(fins))
        return value if path in FIRST_INVERTER else None
    return offset


def seeded(cells, instance, seed, sigma=mismatch.SIGMA_1FIN):
    """The converter's instance line and its copy with the seed's first-inverter offsets."""
    definitions, renamed = mismatch.expanded(cells, [instance], first_inverter_offsets(seed, sigma))
    found = definitions.count("delvtrand=")
    if found != len(FIRST_INVERTER):
        raise mismatch.NetlistError(f"{found} devices took offsets, not the first inverter's {len(FIRST_INVERTER)}")
    return definitions, renamed[0]


def deck_body(corner, name, duty, edge, supply_step=0.0, cells=None, seed=None):
    """The converter deck at one REF duty and edge, with the supply moved by supply_step and, given a seed,
    the first inverter offset."""
    reference = spice.pwl(pfd.clock_points(corner.vdd, FIRST, 1, duty, edge))
    analysis = f"tran {TIME_STEP:.3e} {stop_time(edge):.6e} 0 {MAX_STEP:.3e}"
    columns = " ".join(COLUMNS[1:])
    commands = spice.control(analysis, "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt {columns}")
    text = spice.complete(spice.template("ref_edge"), {"supply_step": f"{supply_step:.4f}"},
                          {"Vref": f"Vref ref_source 0 PWL({reference})"}, None, commands)
    body = pfd.without_title(text)
    if seed is None:
        return body
    lines = body.split("\n")
    index = [number for number, line in enumerate(lines) if line.split()[:1] and line.split()[0].lower() == CONVERTER]
    if len(index) != 1:
        raise mismatch.NetlistError(f"the converter deck holds {len(index)} lines for {CONVERTER}, not one")
    definitions, lines[index[0]] = seeded(cells, lines[index[0]], seed)
    return definitions + "\n".join(lines)


def run_case(corner, name, duty, edge, supply_step=0.0, cells=None, seed=None):
    """Delay of the timed REF edge in one run of the converter deck."""
    title = f"REF converter, {duty * 100:g}% duty, {edge * 1e12:g} ps, supply {supply_step * 1e3:+g} mV"
    if seed is not None:
        title += f", seed {seed}"
    spice.run(corner, name, spice.deck(corner, title, deck_body(corner, name, duty, edge, supply_step, cells, seed)))
    table = spice.read_table(corner.folder / f"{name}.txt", COLUMNS)
    start = timed_start()
    try:
        return edge_delay(table["time"], table["v(ref)"], table["v(refp)"] - table["v(refn)"], corner.vdd / 2,
                          start, start + edge + REACH)
    except measure.MeasurementError as error:
        raise measure.MeasurementError(f"{name}: {error}") from None


def case_name(duty, edge):
    return f"duty{duty * 100:.0f}_edge{edge * 1e12:.0f}"


def bench():
    corner = spice.corner_from_environment()

    # Edges and duties
    delays = {}
    for edge in EDGES:
        for duty in DUTIES:
            spice.progress(f"REF at {duty * 100:g}% and {edge * 1e12:g} ps, {corner.name}")
            delays[(duty, edge)] = run_case(corner, case_name(duty, edge), duty, edge)
    moved = offsets(delays)

    # Supply, each step at its own operating point
    supply = {}
    for edge in (SPREAD_EDGE, pfd.EDGE):
        for step in (-SUPPLY_STEP, SUPPLY_STEP):
            spice.progress(f"supply {step * 1e3:+g} mV at {edge * 1e12:g} ps, {corner.name}")
            supply[(edge, step)] = run_case(corner, f"supply{step * 1e3:+.0f}_edge{edge * 1e12:.0f}", 0.5, edge, step)
    slopes = {edge: sensitivity(supply[(edge, -SUPPLY_STEP)], delays[(0.5, edge)], supply[(edge, SUPPLY_STEP)])
              for edge in (SPREAD_EDGE, pfd.EDGE)}

    # First-inverter offsets
    cells = mismatch.library(Path(corner.netlist).read_text())
    deviations = []
    for seed in SEEDS:
        spice.progress(f"seed {seed} of {len(SEEDS)}, {corner.name}")
        deviations.append(run_case(corner, "seed", 0.5, SPREAD_EDGE, cells=cells, seed=seed)
                          - delays[(0.5, SPREAD_EDGE)])
    mean, sigma, three = spread(deviations)

    cpu = integration.spice_minutes()
    result = {
        "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
        "folder": str(integration.folder_name(corner.folder)),
        "nominal_delay_s": delays[NOMINAL],
        "cases": [{"duty": duty, "edge_s": edge, "delay_s": delay, "offset_s": moved[(duty, edge)]}
                  for (duty, edge), delay in delays.items()],
        "supply": [{"edge_s": edge, "step_v": step, "delay_s": delay} for (edge, step), delay in supply.items()],
        "slopes": [{"edge_s": edge, "slope_s_v": slope, "worse_half": side, "worse_half_s_v": half}
                   for edge, (slope, side, half) in slopes.items()],
        "seeds": [{"seed": seed, "deviation_s": value} for seed, value in zip(SEEDS, deviations)],
        "spread_edge_s": SPREAD_EDGE, "spread_mean_s": mean, "spread_sigma_s": sigma, "spread_3sigma_s": three,
        "cpu_minutes": cpu,
    }
    (corner.folder / RESULTS).write_text(json.dumps(result, indent=1) + "\n")
    figures = {f"offset_{case_name(duty, edge)}_ps": value * 1e12 for (duty, edge), value in moved.items()}
    figures |= {
        "nominal_delay_ps": delays[NOMINAL] * 1e12,
        "spread_mean_ps": mean * 1e12, "spread_sigma_ps": sigma * 1e12, "spread_3sigma_ps": three * 1e12,
        "seeds": len(deviations),
        "supply_ps_per_mv": slopes[SPREAD_EDGE][0] * 1e9, "supply_fast_ps_per_mv": slopes[pfd.EDGE][0] * 1e9,
        "cpu_minutes": cpu,
    }
    spice.figures(figures)


# Loop started at the slow edge's offset

def loop_start_bench(argv):
    """The loop bench at SPREAD_EDGE, started at the model's offset moved by the converter's offset at the corner.

    The loop bench itself starts at the model's offset for the benches' own edge, which leaves the run about
    as far from lock as the converter's offset, and its measured cycles then still settle.
    """
    parser = argparse.ArgumentParser(prog="pudix.ref_edge loop")
    parser.add_argument("converter", type=Path, help="signoff sim run of the ref_edge bench")
    options = parser.parse_args(argv)
    corner = spice.corner_from_environment()
    path = spice.ROOT / options.converter / "spec" / "ref_edge" / corner.name / RESULTS
    try:
        shift = case_offset(read_results(path), 0.5, SPREAD_EDGE)
    except TableError as error:
        raise measure.MeasurementError(str(error)) from None
    calibration = transistor.calibrated(corner, loop_bench.REFERENCE_HZ)
    moved = replace(calibration, phase_offset_s=calibration.phase_offset_s + shift)
    figures = loop_bench.steady_state(corner, moved, ref_edge=SPREAD_EDGE)
    spice.figures(figures | {"start_shift_ps": shift * 1e12, "cpu_minutes": transistor.cpu_minutes()})


# Table

CORNERS = ("tt", "ss", "ff")
LOOP_FIGURES = ["spur_dbc", "spur_floor_dbc", "static_phase_error_ps", "phase_offset_ps", "phase_pp_detrended_ps",
                "initial_error_ps", "ref_edge_ps", "cpu_minutes"]


class TableError(ValueError):
    """A run folder that is missing, or results that can't be read."""


def read_results(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} does not exist")
    try:
        result = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise TableError(f"{path} is not JSON ({error})") from None
    missing = [key for key in ("corner", "cases", "slopes", "seeds", "spread_mean_s", "spread_sigma_s",
                               "spread_3sigma_s", "nominal_delay_s", "cpu_minutes", "folder") if key not in result]
    if missing:
        raise TableError(f"{path} holds no {', '.join(missing)}")
    return result


def corner_results(run):
    """The converter bench's results in a signoff sim run, by corner, in the order tt, ss, ff."""
    found = {}
    for path in sorted((Path(run) / "spec" / "ref_edge").glob(f"*/{RESULTS}")):
        result = read_results(path)
        if result["corner"] in found:
            raise TableError(f"{run} holds corner {result['corner']} twice")
        found[result["corner"]] = result
    absent = [corner for corner in CORNERS if corner not in found]
    if absent:
        raise TableError(f"{run} holds no converter results at {', '.join(absent)}")
    return {corner: found[corner] for corner in CORNERS}


def loop_figures(run, bench="loop", extra=()):
    folder = Path(run) / "spec" / bench / "ss"
    try:
        figures = datasheet.printed(folder / "command.log", LOOP_FIGURES + list(extra))
    except datasheet.DatasheetError as error:
        raise TableError(str(error)) from None
    if abs(figures["ref_edge_ps"] - SPREAD_EDGE * 1e12) > 1e-6:
        raise TableError(f"the loop run at ss has {figures['ref_edge_ps']:g} ps REF edges, not {SPREAD_EDGE * 1e12:g}")
    return figures


def case_offset(result, duty, edge):
    for case in result["cases"]:
        if math.isclose(case["duty"], duty) and math.isclose(case["edge_s"], edge, rel_tol=1e-6):
            return case["offset_s"]
    raise TableError(f"{result['corner']} holds no case at {duty * 100:g}% and {edge * 1e12:g} ps")


def slope(result, edge, key="slope_s_v"):
    for entry in result["slopes"]:
        if math.isclose(entry["edge_s"], edge, rel_tol=1e-6):
            return entry[key]
    raise TableError(f"{result['corner']} holds no supply slope at {edge * 1e12:g} ps")


def signed(value, digits=2):
    """A figure with its sign, and a figure that rounds to zero without one."""
    text = f"{value:+.{digits}f}"
    return text[1:] if float(text) == 0 else text


def table_text(command, names, results, loops, density=SUPPLY_DENSITY):
    """The reST table that the datasheet's reference section includes."""
    conditions = ", ".join(f"{name} at {result['vdd']:g} V and {result['temp']:g} °C"
                           for name, result in results.items())
    lines = [integration.first_line(command, names), ""]
    lines += [f"Each row is REF's converter alone on the schematic ({conditions}), loaded by the UP flip-flop's "
              f"master and slave clock pairs and driven through 200 ohm. The offset is the delay from REF's pin "
              f"crossing VDD/2 on its rising edge to the zero crossing of the converter's differential output, minus "
              f"that delay at {NOMINAL[1] * 1e12:g} ps and {NOMINAL[0] * 100:g}%. Edges are 0 to 100%, and duty is "
              f"taken between the VDD/2 crossings. The timed edge is REF's second, after a whole low phase.", ""]
    header = ["Corner", "Duty"] + [f"{edge * 1e12:g} ps" for edge in EDGES]
    rows = []
    for name, result in results.items():
        for duty in DUTIES:
            rows.append([name, f"{duty * 100:g}%"] + [signed(case_offset(result, duty, edge) * 1e12) for edge in EDGES])
    lines += integration.list_table(header, rows, title="REF-pin offset against REF's edge (ps)") + [""]

    (corner, duty, edge), largest = worst({(name, duty, edge): case_offset(result, duty, edge)
                                           for name, result in results.items() for duty in DUTIES for edge in EDGES})
    spreads = [abs(case_offset(result, 0.4, edge) - case_offset(result, 0.6, edge))
               for result in results.values() for edge in EDGES]
    delays = ", ".join(f"{result['nominal_delay_s'] * 1e12:.2f} ps at {name}" for name, result in results.items())
    moved = (f"by as much as 0.01 ps" if max(spreads) < 0.005 * PS else f"by more than {max(spreads) * 1e12:.2f} ps")
    lines += [f"The delay itself at {NOMINAL[1] * 1e12:g} ps and {NOMINAL[0] * 100:g}% is {delays}. The largest "
              f"offset is {signed(largest * 1e12)} ps at {corner}, {duty * 100:g}% and {edge * 1e12:g} ps, and duty "
              f"moves no offset {moved} between 40 and 60%.", ""]

    band = f"{BAND_LOW_HZ / 1e3:g} kHz to {BAND_HIGH_HZ / 1e6:g} MHz"
    root_band = math.sqrt(BAND_HIGH_HZ - BAND_LOW_HZ)
    lines += [f"The spread comes from {len(SEEDS)} fixed seeds of threshold offsets on the first inverter's two "
              f"devices alone ({mismatch.SIGMA_1FIN * 1e3:g} mV/sqrt(fins), the mismatch bench's draws and seeds), "
              f"each seed's delay taken against the nominal netlist's at {SPREAD_EDGE * 1e12:g} ps and 50%. The supply "
              f"slope comes from runs with the whole deck's supply {SUPPLY_STEP * 1e3:g} mV above and below the "
              f"corner's, each from its own operating point, while REF keeps the corner's swing and its VDD/2 "
              f"crossing. The {pfd.EDGE * 1e12:g} ps column is the same converter with a fast edge, as DIV drives it. "
              f"The jitter is the slope times a flat supply density of {density * 1e9:g} nV/sqrt(Hz) over the "
              f"loop's band from {band}, inside which OUT follows REF's path.", ""]
    header = ["Corner", f"Mean at {SPREAD_EDGE * 1e12:g} ps (ps)", "Sigma (ps)", "abs(mean) + 3 sigma (ps)",
              f"Supply at {SPREAD_EDGE * 1e12:g} ps (ps/mV)", "Worse 10 mV half (ps/mV)",
              f"Supply at {pfd.EDGE * 1e12:g} ps (ps/mV)",
              f"Jitter at {density * 1e9:g} nV/sqrt(Hz) (ps rms)"]
    rows = []
    for name, result in results.items():
        rows.append([name, signed(result["spread_mean_s"] * 1e12), f"{result['spread_sigma_s'] * 1e12:.3f}",
                     f"{result['spread_3sigma_s'] * 1e12:.2f}", signed(slope(result, SPREAD_EDGE) * 1e9, 3),
                     f"{signed(slope(result, SPREAD_EDGE, 'worse_half_s_v') * 1e9, 3)} "
                     f"({slope(result, SPREAD_EDGE, 'worse_half')})",
                     signed(slope(result, pfd.EDGE) * 1e9, 3),
                     f"{supply_jitter(slope(result, SPREAD_EDGE), density) * 1e12:.3f}"])
    lines += integration.list_table(header, rows, title=f"Trip-point spread and supply sensitivity at "
                                                        f"{SPREAD_EDGE * 1e12:g} ps") + [""]
    typical = slope(results["tt"], SPREAD_EDGE)
    noise = density * root_band
    lines += [f"At tt the arithmetic is {abs(typical) * 1e9:.3f} ps/mV times {density * 1e9:g} nV/sqrt(Hz) times "
              f"sqrt({BAND_HIGH_HZ / 1e6:g} MHz - {BAND_LOW_HZ / 1e3:g} kHz) = {root_band:.0f} sqrt(Hz), that is "
              f"{abs(typical) * 1e9:.3f} ps/mV times {noise * 1e3:.3f} mV rms, or "
              f"{supply_jitter(typical, density) * 1e12:.3f} ps rms.", ""]

    pin = case_offset(results["ss"], 0.5, SPREAD_EDGE)
    bench, started = loops["loop"], loops["start"]
    lines += [f"The loop bench at ss with {SPREAD_EDGE * 1e12:g} ps REF edges (schematic, run in lock, noiseless) "
              f"starts at the model's static offset for {pfd.EDGE * 1e12:g} ps edges, about "
              f"{started['phase_offset_ps'] - bench['initial_error_ps']:.0f} ps from where the loop settles, so its "
              f"measured cycles still carry settling. "
              f"The second run starts at that offset moved by the converter's {signed(pin * 1e12)} ps at ss, "
              f"{SPREAD_EDGE * 1e12:g} ps and 50%, with the loop bench's own step and lead-in. Its phase offset "
              f"less the converter's pin offset is {signed(started['phase_offset_ps'] - pin * 1e12)} ps.", ""]
    header = ["Run", "Initial error (ps)", "Phase offset (ps)", "Detrended swing (ps)", "Spur (dBc)",
              "Spur floor (dBc)", "CPU (min)"]
    rows = [[label, signed(figures["initial_error_ps"]), signed(figures["phase_offset_ps"]),
             f"{figures['phase_pp_detrended_ps']:.3f}", f"{figures['spur_dbc']:.1f}",
             f"{figures['spur_floor_dbc']:.1f}",
             f"{figures['cpu_minutes']:.1f}"]
            for label, figures in (("loop bench", bench), ("started at the converter's offset", started))]
    lines += integration.list_table(header, rows, title=f"Loop at ss with {SPREAD_EDGE * 1e12:g} ps REF edges")
    return "\n".join(lines) + "\n"


def cpu_minutes(results, loops):
    return sum(part["cpu_minutes"] for part in [*results.values(), *loops.values()])


def table(argv):
    parser = argparse.ArgumentParser(prog="pudix.ref_edge table")
    parser.add_argument("--converter", type=Path, required=True, help="signoff sim run of the ref_edge bench")
    parser.add_argument("--loop", type=Path, required=True, help="signoff sim run of the loop bench at ss")
    parser.add_argument("--start", type=Path, required=True, help="signoff sim run of the ref_edge_loop bench at ss")
    parser.add_argument("--output", type=Path, required=True)
    parser.add_argument("--name", required=True, help="how the runs were made, for the table's first line")
    options = parser.parse_args(argv)
    try:
        converter, loop_run, start_run, output = (integration.folder_name(path) for path in
                                                  (options.converter, options.loop, options.start, options.output))
        results = corner_results(spice.ROOT / converter)
        loops = {"loop": loop_figures(spice.ROOT / loop_run),
                 "start": loop_figures(spice.ROOT / start_run, "ref_edge_loop", ["start_shift_ps"])}
    except (TableError, integration.IntegrationError) as error:
        raise SystemExit(f"ref_edge table: {error}") from None
    command = shlex.join(["python3", "-m", "pudix.ref_edge", "table", "--converter", str(converter), "--loop",
                          str(loop_run), "--start", str(start_run), "--output", str(output), "--name", options.name])
    names = [f"{options.name}: the ref_edge bench on the schematic at tt, ss and ff (run folders "
             + ", ".join(result["folder"] for result in results.values())
             + f"), the loop bench at ss with PUDIX_REF_EDGE={SPREAD_EDGE * 1e12:g}e-12 "
             f"(run folder {loop_run}/spec/loop/ss) "
             f"and the ref_edge_loop bench at ss (run folder {start_run}/spec/ref_edge_loop/ss)"]
    (spice.ROOT / output).write_text(table_text(command, names, results, loops))
    for name, result in results.items():
        print(f"ref_edge {name}: {result['cpu_minutes']:.2f} CPU minutes")
    for name, figures in loops.items():
        print(f"{name} ss: {figures['cpu_minutes']:.2f} CPU minutes")
    print(f"wrote {output}, {cpu_minutes(results, loops):.2f} CPU minutes in all")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in ("bench", "loop", "table"):
        raise SystemExit("usage: python3 -m pudix.ref_edge bench | loop CONVERTER_RUN | "
                         "table --converter RUN --loop RUN --start RUN --output FILE --name TEXT")
    if argv[0] == "bench":
        spice.bench(bench, "ref_edge")
    elif argv[0] == "loop":
        spice.bench(lambda: loop_start_bench(argv[1:]), "ref_edge_loop")
    else:
        table(argv[1:])


if __name__ == "__main__":
    main()
