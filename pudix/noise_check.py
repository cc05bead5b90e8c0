"""Transient-noise check of the jitter estimate: the free-running ring with seeded sources against its spectra."""

import argparse
import dataclasses
import json
import math
import os
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from pudix import integration, jitter, measure, spice
from pudix.blocks import Blocks, BlocksError

# Transient of each run. The ring's white sources hold each value for five steps, because a value
# held for one step cuts every step in four around its breakpoints. With these steps every run stops
# 3.816 us in, where a feed point and a change of the held values coincide, on a time step of 6e-24 s, so
# the runs end at 3.8 us. Feed points placed between the changes instead left trrandom at its first value.
STEP = 4.8e-12
HOLD = 24e-12
FEED_STEP = 1e-9
SETTLE = 20e-9
STOP = 3.8e-6
RUNS = 3
FIRST_SEED = 1

# Phase noise reading: Hann segments of the period error, and each figure as the mean of f^2 S_phi over
# an octave either side of its offset, referred to the offset
SEGMENT = 1.25e-6
OFFSETS = (1e6, 10e6)
BAND = 2.0
AGREEMENT_DB = 2.0

HELD_POINTS = 1.3
EDGE_NODE = "p2"
WAVES = "jitter_noise.txt"
EDGES = "edges.txt"
RESULTS = "noise_check.json"
TABLE = "noise_check.md"


class NoiseCheckError(measure.MeasurementError):
    """An input of the noise check that is missing, garbled or out of its range."""


# Phase noise from edges

def time_errors(edges):
    """Time error (s) of each edge against the line fitted through all of them, and that line's period."""
    edges = measure._times("edges", edges)
    if edges.size < 16:
        raise NoiseCheckError(f"{edges.size} edges, at least 16 are needed")
    number = np.arange(edges.size, dtype=float)
    period, start = np.polyfit(number, edges, 1)
    return edges - (start + period * number), float(period)


@dataclasses.dataclass(frozen=True)
class Spectrum:
    offsets: np.ndarray
    density: np.ndarray
    segments: np.ndarray
    carrier: float

    def level(self, centre, band=BAND):
        """S_phi (rad^2/Hz) at centre, as the mean of f^2 S_phi over centre / band to centre band, and its
        standard error from the spread of the segments."""
        pick = self.pick(centre, band)
        weights = (self.offsets[pick] / centre) ** 2
        by_segment = np.mean(self.segments[:, pick] * weights, axis=1)
        error = float(np.std(by_segment, ddof=1) / math.sqrt(by_segment.size)) if by_segment.size > 1 else math.inf
        return float(np.mean(by_segment)), error

    def pick(self, centre, band=BAND):
        centre = float(centre)
        if not math.isfinite(centre) or centre <= 0 or not band > 1:
            raise NoiseCheckError("a reading needs a positive offset and a band wider than 1")
        pick = (self.offsets >= centre / band * (1 - 1e-9)) & (self.offsets <= centre * band * (1 + 1e-9))
        if not np.any(pick):
            raise NoiseCheckError(f"the spectrum holds no offset within a factor {band:g} of {centre:g} Hz")
        return pick


def phase_spectrum(records, segment):
    """Single-sided phase noise density S_phi (rad^2/Hz) of edge trains, by segment and averaged.

    Each record is the rising edges of one run. The edges are cut into segments of segment seconds, and
    each segment's period errors (the first difference of its time errors) get a Hann window and a
    periodogram. Dividing by |2 sin(pi f T)|^2 undoes the difference, so the window sees a flat
    spectrum and the phase's random walk leaks nothing into the offsets read.
    """
    if not records:
        raise NoiseCheckError("no edge records")
    records = [measure._times(f"record {number}", record) for number, record in enumerate(records)]
    periods = [time_errors(record)[1] for record in records]
    period = float(np.mean(periods))
    if max(abs(value / period - 1) for value in periods) > 0.01:
        raise NoiseCheckError("the records' periods differ by more than 1%")
    count = int(round(segment / period))
    if count < 32:
        raise NoiseCheckError(f"a segment of {segment:g} s holds {count} periods, at least 32 are needed")
    window = np.hanning(count)
    power = np.sum(window ** 2)
    rows = []
    for record in records:
        steps = np.diff(record)
        for first in range(0, steps.size - count + 1, count):
            part = steps[first:first + count]
            spectrum = np.fft.rfft((part - part.mean()) * window)
            rows.append(2 * period * np.abs(spectrum) ** 2 / power)
    if not rows:
        raise NoiseCheckError(f"no record is as long as one segment of {segment:g} s")
    # The window's lobe at the first bin reaches the mean that each segment loses, which reads it low, so
    # the spectrum starts at the second bin
    frequency = np.fft.rfftfreq(count, period)[2:-1]
    steps = np.array(rows)[:, 2:-1]
    phase = (2 * math.pi / period) ** 2 * steps / (2 * np.sin(math.pi * frequency * period)) ** 2
    return Spectrum(frequency, phase.mean(axis=0), phase, 1 / period)


def difference_db(measured, estimated):
    """Measured over estimated in dB."""
    for name, value in (("measured", measured), ("estimated", estimated)):
        if not math.isfinite(value) or value <= 0:
            raise NoiseCheckError(f"the {name} density {value!r} is not a positive number")
    return 10 * math.log10(measured / estimated)


# Seeded sources

def shaped_noise(frequency, density, step, count, seed):
    """count samples, step apart, of a Gaussian series whose single-sided density (A^2/Hz) follows density.

    The density is interpolated on log scales and held flat beyond the frequencies given. The series is
    cut from the middle of one twice as long, so that its ends are not tied together by the FFT.
    """
    frequency = measure._times("frequency", frequency)
    density = measure._array("density", density)
    if density.size != frequency.size or np.any(density <= 0) or frequency[0] <= 0:
        raise NoiseCheckError("the density must be positive, one value a frequency, and the frequencies positive")
    if not step > 0 or count < 2:
        raise NoiseCheckError("a series needs a positive step and at least 2 samples")
    total = 2 ** int(math.ceil(math.log2(2 * count)))
    grid = np.fft.rfftfreq(total, step)
    shape = np.exp(np.interp(np.log(np.maximum(grid, frequency[0])), np.log(frequency), np.log(density)))
    generator = np.random.default_rng(seed)
    amplitude = np.sqrt(total * shape / (4 * step))
    spectrum = amplitude * (generator.standard_normal(grid.size) + 1j * generator.standard_normal(grid.size))
    spectrum[0] = 0
    spectrum[-1] = 0
    series = np.fft.irfft(spectrum, total)
    first = (total - count) // 2
    return series[first:first + count]


def held_white_factor(gamma, carrier, hold=HOLD):
    """The share of white noise's phase noise that is left when each value is held for hold.

    gamma is the impulse sensitivity at evenly spaced phases of the cycle. A held value has the density
    sinc^2(f hold) of white noise, and the impulse sensitivity's harmonic k turns the density near k times
    the carrier into phase noise with weight |c_k|^2.
    """
    values = measure._array("gamma", gamma)
    if values.size < 4 or not np.any(values):
        raise NoiseCheckError("the impulse sensitivity needs at least 4 points and a value that is not 0")
    harmonics = np.abs(np.fft.fft(values) / values.size) ** 2
    order = np.fft.fftfreq(values.size, 1 / values.size)
    return float(np.sum(harmonics * np.sinc(order * carrier * hold) ** 2) / np.sum(harmonics))


# Estimate for the sources of the transient

@dataclasses.dataclass(frozen=True)
class Sources:
    """The transient's sources and the estimate's free-running spectra for exactly those sources."""
    offsets: np.ndarray
    feed: np.ndarray
    node_white: float
    feed_phase: np.ndarray
    white_phase: np.ndarray
    cyclostationary_phase: np.ndarray
    flicker_phase: np.ndarray
    hold_factor: float
    carrier: float

    @property
    def phase(self):
        return self.feed_phase + self.white_phase


def sources(ring):
    """The feed's whole density into iring and the ring's white density into each stage node, stationary.

    The estimate weights each bias point's white density by the impulse sensitivity there. The transient's
    sources cannot follow the cycle, so the estimate is formed again, with jitter's own function, for
    each device's density held at its mean over the cycle.
    """
    feed = sum(ring.feed.values())
    steady = np.repeat(ring.white.mean(axis=1, keepdims=True), ring.white.shape[1], axis=1)
    silent = np.zeros(ring.flicker.shape)
    white, _ = jitter.ring_phase_noise(ring.offsets, ring.gamma_points, steady, silent, len(jitter.STAGE_NODES))
    hold = held_white_factor(ring.gamma_points, ring.carrier)
    return Sources(ring.offsets, feed, float(np.sum(ring.white.mean(axis=1))), ring.feed_phase(feed),
                   white * hold, ring.ring_white, ring.ring_flicker, hold, ring.carrier)


def estimated_level(sources_, spectrum, centre, band=BAND):
    """The estimate read as the transient is: f^2 S_phi averaged over the same offsets."""
    pick = spectrum.pick(centre, band)
    points = spectrum.offsets[pick]
    if points[0] < sources_.offsets[0] or points[-1] > sources_.offsets[-1]:
        raise NoiseCheckError("the reading's offsets lie outside the estimate's")
    values = np.exp(np.interp(np.log(points), np.log(sources_.offsets), np.log(sources_.phase)))
    return float(np.mean(values * (points / centre) ** 2))


# Runs

def lock_state(model_run, corner):
    """Band and vctrl of the model bench's jitter estimate at the corner, and its block figures."""
    estimate = integration.read_estimate(integration.model_folder(model_run, corner))
    try:
        blocks = Blocks.from_json(estimate.folder / "blocks.json")
    except (BlocksError, OSError, ValueError) as error:
        raise spice.SimulationError(f"{estimate.folder}: {error}") from None
    return estimate, blocks


def feed_source(samples, step):
    points = [(index * step, value) for index, value in enumerate(samples)]
    words = spice.pwl(points).split()
    lines = ["Inoise_feed 0 iring pwl("]
    for first in range(0, len(words), 12):
        lines.append("+ " + " ".join(words[first:first + 12]))
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def run_folder(corner, seed):
    return dataclasses.replace(corner, folder=Path(corner.folder) / f"seed_{seed}")


def run_deck(folder, name, text):
    """Write and run one deck in its folder. Returns the log and the run's CPU seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(spice.bounded(text))
    log = folder / f"{name}.log"
    with log.open("w") as output:
        try:
            process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=output,
                                       stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise spice.SimulationError("ngspice is not installed") from None
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text()
    spice.check(text, f"{folder.name}/{name}", process.returncode)
    return text, usage.ru_utime + usage.ru_stime


def noise_run(corner, ring, sources_, band, vctrl, seed, stop):
    """One seeded transient of the free-running ring. Returns its rising edges of p2 and its CPU seconds."""
    run = run_folder(corner, seed)
    run.folder.mkdir(parents=True, exist_ok=True)
    count = int(math.ceil(stop / FEED_STEP)) + 1
    feed = shaped_noise(sources_.offsets, sources_.feed, FEED_STEP, count, seed)
    (run.folder / "jitter_noise_feed.sp").write_text(feed_source(feed, FEED_STEP))

    noise = spice.template("jitter_noise").split("\n", 1)[1]
    probe = jitter.probe_copy(ring.netlist, "ring", jitter.STAGE_NODES, "ring_probe")
    parameters = {"band": band, "vctrl_lock": vctrl, "kick_charge": 0.0, "step_current": 0.0,
                  "check_current": 0.0, "ring_sigma": math.sqrt(sources_.node_white / (2 * HOLD)),
                  "ring_hold": HOLD}
    control = spice.control(f"setseed {seed}", f"tran {STEP:.4g} {stop:.6g} 0 {STEP:.4g}", "set wr_singlescale",
                            "set wr_vecnames", f"wrdata {WAVES} v({EDGE_NODE})")
    text = jitter.bench_deck(run, "jitter_isf", parameters, control, probe + "\n" + noise)
    _, cpu = run_deck(run.folder, "jitter_noise", text)
    table = spice.read_table(run.folder / WAVES, ["time", f"v({EDGE_NODE})"])
    check_held_values(table["time"], stop)
    edges = record_edges(table["time"], table[f"v({EDGE_NODE})"])
    np.savetxt(run.folder / EDGES, edges, fmt="%.15e")
    return edges, cpu


def check_held_values(time, stop):
    """Raise unless the run took the extra time points of held values that change, about 1.6 a step.

    A run whose trrandom sources stay at their first value takes one point a step.
    """
    points = measure._times("time", time).size
    if points < HELD_POINTS * stop / STEP:
        raise NoiseCheckError(f"{points} time points in {stop:g} s, so the ring's noise sources did not change")


def record_edges(time, values):
    """Rising crossings of the middle of the swing after SETTLE."""
    time, values = measure._waveform(time, values)
    settled = time > SETTLE
    if np.count_nonzero(settled) < 2:
        raise NoiseCheckError("the run ends before it settles")
    level = 0.5 * (np.max(values[settled]) + np.min(values[settled]))
    edges = measure.crossings(time, values, level, rising=True)
    return edges[edges > SETTLE]


# Results

def results(spectrum, sources_, cpu_estimate, cpu_runs, segment, name):
    rows = []
    for centre in OFFSETS:
        measured, error = spectrum.level(centre)
        estimated = estimated_level(sources_, spectrum, centre)
        at = lambda phase: float(np.exp(np.interp(math.log(centre), np.log(sources_.offsets), np.log(phase))))
        rows.append({
            "offset_hz": centre, "measured_dbc_hz": float(jitter.dbc(measured)),
            "error_db": 10 * math.log10(1 + error / measured), "estimated_dbc_hz": float(jitter.dbc(estimated)),
            "difference_db": difference_db(measured, estimated),
            "feed_dbc_hz": float(jitter.dbc(at(sources_.feed_phase))),
            "white_dbc_hz": float(jitter.dbc(at(sources_.white_phase))),
            "cyclostationary_white_dbc_hz": float(jitter.dbc(at(sources_.cyclostationary_phase))),
            "whole_dbc_hz": float(jitter.dbc(at(sources_.feed_phase + sources_.cyclostationary_phase
                                                 + sources_.flicker_phase))),
        })
    return {"name": name, "carrier_hz": spectrum.carrier, "estimate_carrier_hz": sources_.carrier,
            "segments": int(spectrum.segments.shape[0]), "segment_s": segment, "hold_factor": sources_.hold_factor,
            "node_white_a2_hz": sources_.node_white, "cpu_minutes_estimate": cpu_estimate / 60,
            "cpu_minutes_runs": [value / 60 for value in cpu_runs], "offsets": rows}


def table_text(result):
    runs = result["cpu_minutes_runs"]
    lines = [f"Transient-noise check at {result['name']}",
             f"Ring at {result['carrier_hz'] / 1e9:.4f} GHz in the transients and "
             f"{result['estimate_carrier_hz'] / 1e9:.4f} GHz in the estimate's kick run, "
             f"{result['segments']} segments of {result['segment_s'] * 1e6:g} us, "
             f"{len(runs)} seeded runs of {sum(runs):.1f} CPU minutes ({', '.join(f'{value:.1f}' for value in runs)}), "
             f"estimate {result['cpu_minutes_estimate']:.1f} CPU minutes",
             f"Sources: the feed's whole density into iring and the ring's white density into each stage node "
             f"({result['node_white_a2_hz']:.3e} A^2/Hz, held {HOLD * 1e12:g} ps, which passes "
             f"{result['hold_factor'] * 100:.1f}% of it)", "",
             "| Offset (MHz) | Transient (dBc/Hz) | Estimate, same sources (dBc/Hz) | Difference (dB) "
             "| Feed (dBc/Hz) | Ring white (dBc/Hz) | Ring white, cyclostationary (dBc/Hz) | Whole estimate (dBc/Hz) |",
             "|---|---|---|---|---|---|---|---|"]
    for row in result["offsets"]:
        lines.append(f"| {row['offset_hz'] / 1e6:g} | {row['measured_dbc_hz']:.2f} +- {row['error_db']:.2f} "
                     f"| {row['estimated_dbc_hz']:.2f} | {row['difference_db']:+.2f} | {row['feed_dbc_hz']:.2f} "
                     f"| {row['white_dbc_hz']:.2f} | {row['cyclostationary_white_dbc_hz']:.2f} "
                     f"| {row['whole_dbc_hz']:.2f} |")
    apart = ", ".join(f"{row['offset_hz'] / 1e6:g}" for row in result["offsets"]
                      if abs(row["difference_db"]) > AGREEMENT_DB)
    lines += ["", f"More than {AGREEMENT_DB:g} dB apart at {apart} MHz." if apart else
              f"Within {AGREEMENT_DB:g} dB at every offset."]
    return "\n".join(lines) + "\n"


def report(folder, result):
    (folder / RESULTS).write_text(json.dumps(result, indent=1) + "\n")
    (folder / TABLE).write_text(table_text(result))
    values = {"cpu_minutes": result["cpu_minutes_estimate"] + sum(result["cpu_minutes_runs"])}
    for row in result["offsets"]:
        label = f"{row['offset_hz'] / 1e6:g}mhz"
        values |= {f"measured_{label}_dbc_hz": row["measured_dbc_hz"],
                   f"estimated_{label}_dbc_hz": row["estimated_dbc_hz"], f"difference_{label}_db": row["difference_db"]}
    spice.figures(values)


def save_sources(folder, sources_):
    fields = {field.name: getattr(sources_, field.name) for field in dataclasses.fields(sources_)}
    np.savez(folder / "sources.npz", **fields)


def load_sources(folder):
    path = Path(folder) / "sources.npz"
    if not path.is_file():
        raise NoiseCheckError(f"{path} is missing")
    data = np.load(path)
    values = {field.name: data[field.name] for field in dataclasses.fields(Sources)}
    for name in ("node_white", "hold_factor", "carrier"):
        values[name] = float(values[name])
    return Sources(**values)


def bench(arguments):
    parser = argparse.ArgumentParser(prog="pudix.noise_check bench")
    parser.add_argument("model", type=Path, help="model bench run whose lock state the ring is held at")
    parser.add_argument("--stop", type=float, default=STOP, help="simulated time of each run (s)")
    parser.add_argument("--runs", type=int, default=RUNS, help="seeded runs, side by side")
    parser.add_argument("--segment", type=float, default=SEGMENT, help="length of the spectrum's segments (s)")
    options = parser.parse_args(arguments)
    if not options.runs >= 1 or not options.stop > SETTLE + options.segment:
        raise spice.SimulationError("the check needs a run and a stop beyond one segment")
    corner = spice.corner_from_environment()
    estimate, blocks = lock_state(options.model, corner.name)

    spice.progress(f"estimate's free-running spectra at {corner.name}: band {estimate.band}, "
                   f"vctrl {estimate.vctrl:.4f} V")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        ring = jitter.free_running(corner, blocks, estimate.band, estimate.vctrl)
    except jitter.JitterError as error:
        raise spice.SimulationError(f"free-running estimate: {error}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_estimate = after.ru_utime + after.ru_stime - cpu.ru_utime - cpu.ru_stime
    found = sources(ring)
    save_sources(corner.folder, found)

    seeds = range(FIRST_SEED, FIRST_SEED + options.runs)
    spice.progress(f"{options.runs} seeded runs of {options.stop * 1e6:g} us, {min(options.runs, RUNS)} at once")
    with ThreadPoolExecutor(max_workers=min(options.runs, RUNS)) as pool:
        done = list(pool.map(lambda seed: noise_run(corner, ring, found, estimate.band, estimate.vctrl, seed,
                                                    options.stop), seeds))
    name = (f"{corner.name}, band {estimate.band}, vctrl {estimate.vctrl:.4f} V from {estimate.folder}, "
            f"seeds {seeds[0]} to {seeds[-1]}, {options.stop * 1e6:g} us each (schematic)")
    runs = [cpu for _, cpu in done]
    record = {"estimate_s": cpu_estimate, "runs_s": runs, "segment_s": options.segment, "name": name}
    (corner.folder / "cpu.json").write_text(json.dumps(record) + "\n")
    spectrum = phase_spectrum([edges for edges, _ in done], options.segment)
    report(corner.folder, results(spectrum, found, cpu_estimate, runs, options.segment, name))


def reread(arguments):
    """The reading again from a bench folder's edges and sources, without running ngspice."""
    parser = argparse.ArgumentParser(prog="pudix.noise_check report")
    parser.add_argument("folder", type=Path, help="the bench's corner folder")
    folder = parser.parse_args(arguments).folder
    cpu_path = folder / "cpu.json"
    if not cpu_path.is_file():
        raise NoiseCheckError(f"{cpu_path} is missing")
    cpu = json.loads(cpu_path.read_text())
    paths = sorted(folder.glob(f"seed_*/{EDGES}"))
    if len(paths) != len(cpu["runs_s"]):
        raise NoiseCheckError(f"{folder} holds {len(paths)} edge records for {len(cpu['runs_s'])} runs")
    spectrum = phase_spectrum([np.loadtxt(path) for path in paths], cpu["segment_s"])
    report(folder, results(spectrum, load_sources(folder), cpu["estimate_s"], cpu["runs_s"], cpu["segment_s"],
                           cpu["name"]))
    print(table_text(json.loads((folder / RESULTS).read_text())))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    commands = {"bench": bench, "report": reread}
    if not argv or argv[0] not in commands:
        sys.exit(f"usage: python -m pudix.noise_check {{{','.join(commands)}}} ...")
    try:
        commands[argv[0]](argv[1:])
    except (spice.SimulationError, measure.MeasurementError, integration.IntegrationError) as error:
        print(f"noise check failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
