"""Random jitter estimate of the locked loop from the ring's impulse sensitivity and .noise."""

import math
import re
import resource
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pudix import measure, spice
from pudix.bench.loads import ring_level

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# Integration band, and the grid that every spectrum is given on
LOW_HZ = 10e3
HIGH_HZ = 100e6
POINTS_PER_DECADE = 10

# Kicks, each 2% of the charge of a 120 fF stage node swung over VDD. Successive kicks step by a
# golden-ratio fraction of a cycle, so the kick phases cover the cycle evenly even when the ring runs
# a little off the ring table's frequency.
BEGIN = 2e-9
KICKS = 32
KICK_CYCLES = 5
GOLDEN = 0.6180339887
KICK_FRACTION = 0.02
NODE_CHARGE = 120e-15
KICK_SIGMA = 2e-12
SETTLE_CYCLES = 2
START_CYCLES = 5
STEPS_PER_CYCLE = 100

# The time step and the kick spacing are set from the ring table, so the ring must run near it.
# Beyond 5% the kicks can fall near one phase: 5.618 cycles at a 6.8% error is a whole 6.
TABLE_TOLERANCE = 0.05

# Current steps after the last kick: into iring for the current-to-frequency gain, then into p1,
# where the frequency moves by the mean of the impulse sensitivity times the current
STEP_FRACTION = 0.02
CHECK_FRACTION = 0.01
STEP_SETTLE_CYCLES = 4
STEP_CYCLES = 10

# Pump sweep, far enough above the reference for the noise that the reset pulse folds down
PUMP_TOP_HZ = 200e9
RATIO = 16

# Bias points of the cycle for the ring's device noise
BIAS_POINTS = 32

# Stage nodes of the ring, and those whose edges time the kicks (p1 is kicked)
STAGE_NODES = ["p1", "n1", "p2", "n2", "p3", "n3"]
TIMED_NODES = ["p2", "n2", "p3", "n3"]

# Operating-point settings, tried in turn by every deck
STARTS = ["", ".option rshunt=1e9 gminsteps=0", ".option rshunt=1e9", ".option rshunt=1e8"]

# Sources that feed iring, by the V2I device names. The first four must be there. A V2I device
# not named here is reported on its own line, so a device added to the V2I is never left out.
FEED_GROUPS = {
    "ioff diode (v2i Npd)": ["npd"],
    "ring mirror, 720 fins (v2i Npm)": ["npm"],
    "V2I NMOS half and its mirror": ["ntn", "rn", "npdn", "npmn"],
    "V2I PMOS half and its mirror": ["ntp", "rp", "nndp", "nnmp"],
    "mirror gate filter resistor (v2i Rflt)": ["rflt"],
    "mirror gate bypass switch and its inverter": ["nbyp_n", "nbyp_p", "nponb_n", "nponb_p"],
}
REQUIRED_GROUPS = 4

NOTE = ("estimate from simulated sensitivities and device noise (ngspice has no periodic noise analysis "
        "and its devices are silent in transient); the reference is taken as noiseless")


class JitterError(measure.MeasurementError):
    """An input to the estimate that is missing, garbled or out of its range."""


@dataclass(frozen=True)
class Source:
    name: str
    shaping: str
    phase_noise: np.ndarray
    jitter: float


@dataclass(frozen=True)
class Estimate:
    jitter: float
    carrier: float
    offsets: np.ndarray
    sources: tuple
    figures: dict
    csv: Path
    note: str = NOTE

    @property
    def jitter_ps(self):
        return self.jitter * 1e12

    def table(self):
        """Markdown table of the sources, largest first."""
        lines = [f"Random jitter {self.jitter_ps:.3f} ps rms, {LOW_HZ / 1e3:g} kHz to {HIGH_HZ / 1e6:g} MHz "
                 f"at {self.carrier / 1e9:.4f} GHz ({self.note}).", "",
                 "| Source | Shaping | Jitter (ps rms) | Share of the variance |", "|---|---|---|---|"]
        for source in sorted(self.sources, key=lambda item: -item.jitter):
            share = (source.jitter / self.jitter) ** 2 * 100
            lines.append(f"| {source.name} | {source.shaping} | {source.jitter * 1e12:.3f} | {share:.1f}% |")
        lines.append("| reference | none | 0 (noiseless, not estimated) | |")
        return "\n".join(lines) + "\n"


# Spectra and integration

def offset_grid():
    decades = math.log10(HIGH_HZ / LOW_HZ)
    return np.logspace(math.log10(LOW_HZ), math.log10(HIGH_HZ), int(round(decades * POINTS_PER_DECADE)) + 1)


def _spectrum(offsets, phase_noise):
    offsets = np.asarray(offsets, dtype=float)
    values = np.asarray(phase_noise, dtype=float)
    if offsets.ndim != 1 or offsets.size < 2 or values.shape != offsets.shape:
        raise JitterError("a spectrum needs matching offset and density series of at least 2 points")
    if not np.all(np.isfinite(offsets)) or not np.all(np.isfinite(values)):
        raise JitterError("a spectrum holds a value that is not finite")
    if np.any(offsets <= 0) or np.any(np.diff(offsets) <= 0):
        raise JitterError("offsets must be positive and ascending")
    if np.any(values < 0):
        raise JitterError("a phase noise density is negative")
    return offsets, values


def integrate(offsets, phase_noise):
    """Integral of a single-sided phase noise density (rad^2/Hz) in rad^2, exact for power-law segments."""
    offsets, values = _spectrum(offsets, phase_noise)
    total = 0.0
    for f0, f1, s0, s1 in zip(offsets, offsets[1:], values, values[1:]):
        if s0 <= 0 or s1 <= 0:
            total += 0.5 * (s0 + s1) * (f1 - f0)
            continue
        slope = math.log(s1 / s0) / math.log(f1 / f0)
        if abs(slope + 1) < 1e-9:
            total += s0 * f0 * math.log(f1 / f0)
        else:
            total += s0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return total


def rms_jitter(offsets, phase_noise, carrier):
    """Jitter in s rms of a carrier with the single-sided phase noise density given over offsets."""
    carrier = float(carrier)
    if not math.isfinite(carrier) or carrier <= 0:
        raise JitterError("the carrier frequency must be positive")
    return math.sqrt(integrate(offsets, phase_noise)) / (2 * math.pi * carrier)


def dbc(phase_noise):
    """Single-sideband phase noise L(f) in dBc/Hz from the single-sided density in rad^2/Hz."""
    return 10 * np.log10(np.maximum(np.asarray(phase_noise, dtype=float) / 2, 1e-300))


def transfer_on(transfer, offsets):
    """H(f) on the offsets, checked: finite, and within a factor of two of 1 at the lowest offset."""
    if not callable(transfer):
        raise JitterError("transfer is not a function of frequency")
    try:
        values = np.array([complex(transfer(float(f))) for f in offsets])
    except (TypeError, ValueError) as error:
        raise JitterError(f"transfer gave a value that is not a number: {error}") from None
    if not np.all(np.isfinite(values)):
        raise JitterError("transfer gave a value that is not finite")
    if not 0.5 < abs(values[0]) < 2:
        raise JitterError(f"|H| is {abs(values[0]):.3g} at {offsets[0]:.3g} Hz, not near 1")
    return values


def high_pass(transfer, offsets):
    """|1 - H|^2, the loop's shaping of noise that enters at the oscillator."""
    return np.abs(1 - transfer_on(transfer, offsets)) ** 2


def textbook_transfer(bandwidth=10e6, zeta=0.707):
    """Closed-loop phase transfer of a type-II second-order loop with the given -3 dB bandwidth."""
    # Bandwidth of H = (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2) in units of wn
    a = 1 + 2 * zeta ** 2
    ratio = math.sqrt(a + math.sqrt(a ** 2 + 1))
    natural = 2 * math.pi * bandwidth / ratio

    def transfer(frequency):
        s = 2j * math.pi * frequency
        return (2 * zeta * natural * s + natural ** 2) / (s ** 2 + 2 * zeta * natural * s + natural ** 2)

    return transfer


# Impulse sensitivity

def kick_responses(kick_times, reference_edges, timed_edges, settle, guard, begin, end):
    """Phase of each kick in the cycle (rad), the phase step it caused (rad), and the period.

    reference_edges are the rising edges of the kicked node, which set phase zero of the cycle.
    timed_edges is a list of edge series, one direction of one node each. Between two kicks (from
    settle after one to guard before the next, from begin, and up to end) the edges of a series lie
    on a line, and all the lines of a series share one period. The step between the lines at a kick
    is its time shift. A later edge is a phase lag, so the phase step is -2 pi shift / period.
    """
    kicks = measure._times("kick times", kick_times)
    reference = measure._times("reference edges", reference_edges)
    if kicks.size < 3:
        raise JitterError("at least 3 kicks are needed")
    if not timed_edges:
        raise JitterError("no edge series to time the kicks")
    if not begin < kicks[0] - guard or not kicks[-1] + settle < end:
        raise JitterError("the kicks do not lie between begin and end")
    starts = np.concatenate([[begin], kicks + settle])
    stops = np.concatenate([kicks - guard, [end]])
    shifts, periods = [], []
    for series in timed_edges:
        series = measure._times("edges", series)
        segments = [series[(series > start) & (series < stop)] for start, stop in zip(starts, stops)]
        short = [index for index, segment in enumerate(segments) if segment.size < 3]
        if short:
            raise JitterError(f"fewer than 3 edges between kicks in {len(short)} gaps (first gap {short[0]})")

        # Global cycle numbers, from a first period guess and the gaps between segments
        guess = float(np.median(np.diff(segments[0])))
        numbers, first = [], 0
        for index, segment in enumerate(segments):
            if index:
                first = numbers[-1][-1] + int(round((segment[0] - segments[index - 1][-1]) / guess))
            numbers.append(first + np.round((segment - segment[0]) / guess).astype(int))

        # One period, one offset for each segment
        centred_n = np.concatenate([n - n.mean() for n in numbers])
        centred_t = np.concatenate([t - t.mean() for t in segments])
        period = float(np.sum(centred_n * centred_t) / np.sum(centred_n ** 2))
        offsets = np.array([t.mean() - period * n.mean() for t, n in zip(segments, numbers)])
        shifts.append(np.diff(offsets))
        periods.append(period)
    period = float(np.mean(periods))
    shift = np.mean(shifts, axis=0)

    phases = []
    for number, kick in enumerate(kicks):
        before = reference[reference <= kick]
        if before.size == 0:
            raise JitterError(f"kick {number} has no reference edge before it")
        phases.append(((kick - before[-1]) / period % 1.0) * 2 * math.pi)
    return np.array(phases), -2 * math.pi * shift / period, period


def isf(phases, steps, charge):
    """Impulse sensitivity in rad/C, sorted by phase, from the phase steps of kicks of one charge."""
    phases = measure._array("phases", phases)
    steps = measure._array("steps", steps)
    charge = float(charge)
    if phases.size != steps.size:
        raise JitterError(f"{phases.size} kick phases and {steps.size} phase steps")
    if phases.size < 8:
        raise JitterError("at least 8 kicks are needed for the impulse sensitivity")
    if not math.isfinite(charge) or charge == 0:
        raise JitterError("the kick charge must be a non-zero number")
    if np.any(phases < 0) or np.any(phases >= 2 * math.pi):
        raise JitterError("kick phases must lie in 0 to 2 pi")
    order = np.argsort(phases)
    gaps = np.diff(np.concatenate([phases[order], [phases[order][0] + 2 * math.pi]]))
    if np.max(gaps) > 2 * math.pi / 4:
        raise JitterError("the kicks leave a quarter of the cycle unsampled")
    return phases[order], steps[order] / charge


def isf_at(phases, gamma, points):
    """The impulse sensitivity at the given phases, by periodic linear interpolation."""
    return np.interp(np.asarray(points) % (2 * math.pi), phases, gamma, period=2 * math.pi)


def isf_moments(phases, gamma, count=256):
    """Mean and rms of the impulse sensitivity over the cycle."""
    grid = np.arange(count) * 2 * math.pi / count
    values = isf_at(phases, gamma, grid)
    return float(np.mean(values)), float(np.sqrt(np.mean(values ** 2)))


def ring_phase_noise(offsets, gamma, white, flicker, nodes):
    """Free-running phase noise (rad^2/Hz) of cyclostationary device noise, Hajimiri and Lee.

    gamma (n,) is the impulse sensitivity in rad/C at n evenly spaced bias points of the cycle.
    white (devices, n) is each device's white noise current density into the node in A^2/Hz, and
    flicker (devices, n, offsets) its flicker density at each offset. White noise is weighted by the
    mean square of gamma times the noise amplitude, flicker by the square of its mean. The node's
    share is multiplied by the number of like nodes.
    """
    offsets = np.asarray(offsets, dtype=float)
    gamma = np.asarray(gamma, dtype=float)
    white = np.atleast_2d(np.asarray(white, dtype=float))
    flicker = np.asarray(flicker, dtype=float)
    if white.shape[1] != gamma.size or flicker.shape != white.shape + (offsets.size,):
        raise JitterError("noise tables do not match the bias points and offsets")
    if np.any(white < 0) or np.any(flicker < 0):
        raise JitterError("a noise density is negative")
    omega = 2 * math.pi * offsets
    white_term = np.sum(np.mean(gamma ** 2 * white, axis=1)) / omega ** 2
    amplitude = np.mean(gamma[None, :, None] * np.sqrt(flicker), axis=1)
    flicker_term = np.sum(amplitude ** 2, axis=0) / omega ** 2
    return nodes * white_term, nodes * flicker_term


# Decks

def _logical_lines(text):
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(netlist, name):
    """The lines of one .subckt of a netlist, continuation lines joined."""
    lines = _logical_lines(netlist)
    start = [index for index, line in enumerate(lines)
             if re.match(rf"\s*\.subckt\s+{re.escape(name)}\s", line, re.IGNORECASE)]
    if len(start) != 1:
        raise JitterError(f"the netlist holds {len(start)} definitions of {name}")
    for end in range(start[0] + 1, len(lines)):
        if re.match(r"\s*\.ends\b", lines[end], re.IGNORECASE):
            return lines[start[0]:end + 1]
    raise JitterError(f"{name} has no .ends")


def probe_copy(netlist, name, nodes, copy):
    """The subcircuit under a new name with internal nodes brought out as extra ports."""
    lines = subcircuit(netlist, name)
    body = " ".join(lines[1:]).lower().split()
    missing = [node for node in nodes if node.lower() not in body]
    if missing:
        raise JitterError(f"{name} has no node {', '.join(missing)}")
    header = lines[0].split()
    ports = [port.lower() for port in header[2:]]
    if any(node.lower() in ports for node in nodes):
        raise JitterError(f"{name} already has a port among {nodes}")
    return "\n".join([" ".join([header[0], copy] + header[2:] + nodes)] + lines[1:-1] + [f".ends {copy}"])


def capacitor_return(netlist, name, node, ground, copy, port):
    """The subcircuit under a new name with every capacitor from node to ground returned through a port.

    A zero-volt source on the port then reads the current into those capacitors.
    """
    lines = subcircuit(netlist, name)
    moved = 0
    body = []
    for line in lines[1:-1]:
        words = line.split()
        if words and words[0][:1].lower() == "c" and len(words) >= 4 and \
                sorted(word.lower() for word in words[1:3]) == sorted([node.lower(), ground.lower()]):
            nodes = [port if word.lower() == ground.lower() else word for word in words[1:3]]
            words = [words[0]] + nodes + words[3:]
            line = " ".join(words)
            moved += 1
        body.append(line)
    if not moved:
        raise JitterError(f"{name} has no capacitor from {node} to {ground}")
    header = lines[0].split()
    return "\n".join([" ".join([header[0], copy] + header[2:] + [port])] + body + [f".ends {copy}"])


def devices(netlist, name):
    """Names of the noisy devices (N, R and M lines) of a subcircuit, in lower case."""
    found = []
    for line in subcircuit(netlist, name)[1:-1]:
        word = line.split()[0].lower() if line.split() else ""
        if word[:1] in ("n", "r", "m"):
            found.append(word)
    return found


def noise_vector(instance, device):
    """ngspice's name for a device's noise density vector in a subcircuit instance."""
    return f"onoise_{device[0]}.{instance}.{device}"


def bench_deck(corner, deck, parameters, control, extra="", parents=()):
    """A bench deck of benches/ with the extra lines before it, its run values after it, and the control block."""
    path = spice.ROOT / "benches" / f"{deck}.sp"
    if not path.is_file():
        raise spice.SimulationError(f"{path} is missing")
    text = path.read_text()
    title, body = text.split("\n", 1)
    values = "\n".join(f".param {name}={value:.9g}" for name, value in parameters.items())
    return spice.deck(corner, title.lstrip("* ").strip(), "\n".join([extra, body, values, control]), parents)


def run_deck(corner, deck, parameters, control, extra="", starts=None, parents=()):
    """Run a bench deck, trying each operating-point setting in turn. Returns the log."""
    last = None
    for option in starts or STARTS:
        try:
            return spice.run(corner, deck, bench_deck(corner, deck, parameters, control, extra + "\n" + option,
                                                      parents))
        except spice.SimulationError as error:
            last = error
    raise last


def _band_bits(band):
    if isinstance(band, bool) or not isinstance(band, (int, np.integer)) or not 0 <= band < 16:
        raise JitterError(f"band {band!r} is not a band code")
    return int(band)


# Runs

def isf_timing(frequency):
    """Kick times, the current step and the stop of the kick transient, for a ring near frequency."""
    period = 1 / frequency
    spacing = (KICK_CYCLES + GOLDEN) * period
    kicks = BEGIN + START_CYCLES * period + spacing * np.arange(KICKS)
    step_time = kicks[-1] + spacing + period
    check_time = step_time + (STEP_SETTLE_CYCLES + STEP_CYCLES + 0.5) * period
    stop = check_time + (STEP_SETTLE_CYCLES + STEP_CYCLES + 0.5) * period
    return kicks, spacing, step_time, check_time, stop


def run_isf(corner, probe, band, vctrl, frequency, ring_current):
    """The kick transient. Returns the kick times and charge, the waveforms and the two current steps."""
    kicks, spacing, step_time, check_time, stop = isf_timing(frequency)
    kick_charge = KICK_FRACTION * NODE_CHARGE * corner.vdd
    steps = {"iring": (step_time, STEP_FRACTION * ring_current), "p1": (check_time, CHECK_FRACTION * ring_current)}
    parameters = {
        "band": band, "vctrl_lock": vctrl, "kick_charge": kick_charge, "kick_sigma": KICK_SIGMA,
        "kick_start": kicks[0], "kick_spacing": spacing, "kick_count": KICKS,
        "step_current": steps["iring"][1], "step_time": step_time,
        "check_current": steps["p1"][1], "check_time": check_time,
    }
    saved = " ".join(f"v({node})" for node in STAGE_NODES) + " v(iring)"
    step = 1 / frequency / STEPS_PER_CYCLE
    control = spice.control(f"tran {step:.4g} {stop:.6g}", "set wr_singlescale", "set wr_vecnames",
                            f"wrdata jitter_isf.txt {saved}")
    run_deck(corner, "jitter_isf", parameters, control, probe)
    table = spice.read_table(corner.folder / "jitter_isf.txt",
                             ["time"] + [f"v({node})" for node in STAGE_NODES] + ["v(iring)"])
    return kicks, kick_charge, table, steps


def kick_isf(table, kicks, charge, frequency):
    """Impulse sensitivity (phases, rad/C) and period from the kick transient."""
    period = 1 / frequency
    reference = node_edges(table, "p1", BEGIN)
    series = [node_edges(table, node, BEGIN, rising) for node in TIMED_NODES for rising in (True, False)]
    end = kicks[-1] + (KICK_CYCLES + GOLDEN + 0.75) * period
    phases, steps, period = kick_responses(kicks, reference, series, SETTLE_CYCLES * period, 5 * KICK_SIGMA,
                                           BEGIN, end)
    phases, gamma = isf(phases, steps, charge)
    return phases, gamma, period


def node_edges(table, node, start, rising=True):
    """Crossings of a node at the middle of its swing after start."""
    time, values = table["time"], table[f"v({node})"]
    window = time > start
    level = 0.5 * (np.max(values[window]) + np.min(values[window]))
    edges = measure.crossings(time, values, level, rising)
    return edges[edges > start]


def step_frequencies(table, steps, period):
    """Ring frequency after each current step, in the order of the steps."""
    edges = node_edges(table, "p2", BEGIN)
    times = sorted(time for time, _ in steps.values()) + [np.inf]
    found = []
    for time, following in zip(times, times[1:]):
        window = edges[(edges > time + STEP_SETTLE_CYCLES * period) & (edges < following)]
        if window.size < STEP_CYCLES // 2:
            raise JitterError(f"{window.size} edges after the current step at {time:.4g} s")
        found.append(measure.frequency(window))
    return found


def bias_points(table, start, stop, count):
    """Stage node and iring voltages at count evenly spaced phases of one cycle of p1."""
    edges = node_edges(table, "p1", start)
    edges = edges[edges < stop]
    if edges.size < 2:
        raise JitterError("no whole cycle of p1 before the first kick")
    first, last = edges[-2], edges[-1]
    times = first + (last - first) * np.arange(count) / count
    points = {node: np.interp(times, table["time"], table[f"v({node})"]) for node in STAGE_NODES}
    points["iring"] = np.interp(times, table["time"], table["v(iring)"])
    window = (table["time"] >= first) & (table["time"] <= last)
    mean_iring = float(np.trapezoid(table["v(iring)"][window], table["time"][window]) / (last - first))
    return points, mean_iring


def _noise_table(corner, name, columns):
    return spice.read_table(corner.folder / name, ["frequency"] + columns)


def run_ring_noise(corner, probe, netlist, band, points):
    """.noise of the ring's devices into p1 at each bias point. Returns the devices and the tables written."""
    ring = devices(netlist, "ring")
    count = points["p1"].size
    parameters = {"band": band, **{f"v_{node}": points[node][0] for node in STAGE_NODES},
                  "v_iring": points["iring"][0]}
    vectors = []
    for device in ring:
        vectors.append(noise_vector("xring", device))
        if device.startswith("n"):
            vectors.append(noise_vector("xring", device) + "_1overf")
    commands = ["set wr_singlescale", "set wr_vecnames"]
    for point in range(count):
        for node in STAGE_NODES:
            commands.append(f"alter v{node} dc = {points[node][point]:.6g}")
        commands.append(f"alter viring dc = {points['iring'][point]:.6g}")
        commands += ["noise v(out) vdd dec 4 1k 100g 1", "setplot previous",
                     f"wrdata jitter_ring_noise_{point:02d}.txt " + " ".join(vectors), "destroy all"]
    control = spice.control(commands[0], *commands[1:])
    run_deck(corner, "jitter_ring_noise", parameters, control, probe)
    return ring, [f"jitter_ring_noise_{point:02d}.txt" for point in range(count)]


def ring_noise_tables(corner, ring, files, offsets, carrier):
    """White density at the carrier and flicker density on the offsets, by device and bias point."""
    white = np.zeros((len(ring), len(files)))
    flicker = np.zeros((len(ring), len(files), offsets.size))
    for point, name in enumerate(files):
        columns = [noise_vector("xring", device) for device in ring]
        columns += [noise_vector("xring", device) + "_1overf" for device in ring if device.startswith("n")]
        table = _noise_table(corner, name, columns)
        frequency = table["frequency"]
        for index, device in enumerate(ring):
            total = table[noise_vector("xring", device)] ** 2
            pink = table[noise_vector("xring", device) + "_1overf"] ** 2 if device.startswith("n") else 0 * total
            rest = np.maximum(total - pink, 0)
            white[index, point] = np.interp(math.log(carrier), np.log(frequency), rest)
            flicker[index, point] = np.exp(np.interp(np.log(offsets), np.log(frequency),
                                                     np.log(np.maximum(pink, 1e-300))))
    return white, flicker


def run_feed_noise(corner, netlist, vctrl, v_iring, offsets):
    """Noise current density into iring (A^2/Hz) of every bias and V2I device, and the ring current."""
    feed = [("xbias", device) for device in devices(netlist, "bias")]
    feed += [("xv2i", device) for device in devices(netlist, "v2i")]
    vectors = [noise_vector(instance, device) for instance, device in feed]
    decades = math.log10(offsets[-1] / offsets[0])
    control = spice.control("op", "print i(viring)", "set wr_singlescale", "set wr_vecnames",
                            f"noise v(out) vdd dec {POINTS_PER_DECADE} {offsets[0]:.6g} {offsets[-1]:.6g} 1",
                            "setplot previous", "wrdata jitter_feed_noise.txt " + " ".join(vectors))
    output = run_deck(corner, "jitter_feed_noise", {"vctrl_lock": vctrl, "v_iring": v_iring}, control)
    current = spice.measures(output, ["i(viring)"])["i(viring)"]
    table = _noise_table(corner, "jitter_feed_noise.txt", vectors)
    if table["frequency"].size != int(round(decades * POINTS_PER_DECADE)) + 1:
        raise spice.SimulationError("the feed noise sweep does not match the offset grid")
    densities = {}
    for (instance, device), vector in zip(feed, vectors):
        densities[(instance, device)] = np.interp(np.log(offsets), np.log(table["frequency"]), table[vector] ** 2)
    return densities, current


def feed_groups(densities):
    """Feed densities summed into the named sources, with any V2I device not named on its own line."""
    groups = {"bias generator (ioff output)": 0.0}
    named = {device: group for group, names in FEED_GROUPS.items() for device in names}
    for (instance, device), density in densities.items():
        if instance == "xbias":
            group = "bias generator (ioff output)"
        else:
            group = named.get(device, f"V2I {device}")
        groups[group] = groups.get(group, 0.0) + density
    missing = [group for group in list(FEED_GROUPS)[:REQUIRED_GROUPS] if group not in groups]
    if missing:
        raise JitterError(f"the V2I has none of the devices of {', '.join(missing)}")
    return groups


def run_pump_noise(corner, netlist, trim, vctrl, offsets):
    """Frequencies and density (A^2/Hz) of the pump's net UP minus DN noise current, up to PUMP_TOP_HZ.

    The pump is steered to dump, where the replica amplifier holds UP equal to DN, and the net
    current is read in the dump capacitor. Within the concurrent reset the same net current flows
    into vctrl instead, so this is the noise that the gate passes.
    """
    if isinstance(trim, bool) or not isinstance(trim, (int, np.integer)) or not 0 <= trim < 8:
        raise JitterError(f"trim {trim!r} is not a trim code")
    probe = capacitor_return(netlist, "cp_amp", "dump", "vss", "cp_amp_probe", "dump_return")
    pump = [("xcp", device) for device in devices(netlist, "cp")]
    pump += [("xamp", device) for device in devices(netlist, "cp_amp")]
    pump += [("xbias", device) for device in devices(netlist, "bias")]
    vectors = [noise_vector(instance, device) for instance, device in pump]
    control = spice.control(f"noise v(out) vdd dec {POINTS_PER_DECADE} {offsets[0]:.6g} {PUMP_TOP_HZ:.6g} 1",
                            "set wr_singlescale", "set wr_vecnames", "setplot previous",
                            "wrdata jitter_pump_noise.txt onoise_spectrum " + " ".join(vectors))
    parameters = {"trim": int(trim), "vctrl_lock": vctrl, "ring_level": ring_level(corner.process)}
    run_deck(corner, "jitter_pump_noise", parameters, control, probe,
             starts=[".options rshunt=1e10 gminsteps=0"] + STARTS)
    table = _noise_table(corner, "jitter_pump_noise.txt", ["onoise_spectrum"] + vectors)
    frequency = table["frequency"]
    density = sum(table[vector] ** 2 for vector in vectors)
    return frequency, density


def gated(frequency, density, offsets, duty, reference):
    """Density (A^2/Hz) on the offsets of a noise current passed only for duty of each reference period.

    The gate is a pulse train with Fourier coefficients duty sinc(k duty). Its mean passes the noise
    at the offset with weight duty^2, and each harmonic k folds the noise near k times the reference
    down with weight 2 (duty sinc(k duty))^2, summed over the harmonics that the sweep covers.
    """
    frequency = measure._times("frequency", frequency)
    density = measure._array("density", density)
    offsets = measure._times("offsets", offsets)
    if density.size != frequency.size or np.any(density < 0):
        raise JitterError("the pump density does not match its frequencies or is negative")
    if not 0 < duty < 0.5:
        raise JitterError(f"the pump is on for {duty:.3g} of the reference period")
    harmonics = np.arange(1, int(frequency[-1] / reference) + 1)
    if harmonics.size < 4 / duty or offsets[-1] > frequency[-1] or offsets[0] < frequency[0]:
        raise JitterError("the pump sweep does not cover the offsets and the gate's harmonics")
    logarithm = lambda points: np.exp(np.interp(np.log(points), np.log(frequency),
                                                np.log(np.maximum(density, 1e-300))))
    weights = 2 * (duty * np.sinc(harmonics * duty)) ** 2
    folded = float(np.sum(weights * logarithm(harmonics * reference)))
    return duty ** 2 * logarithm(offsets) + folded


# Edge timing noise of the detector and the divider

# A stage's noise moves the edge that it passes on, so it enters the loop like reference noise. The
# noise current i into the output node over the edge's window W adds a charge, and the crossing moves by
# that charge over the edge's current I = C slope, that is by the noise voltage over the slope. W is the
# swing over the slope at the crossing, the time a ramp at that slope takes over the whole swing. It is
# exact for an output that starts as a parabola (a ramped input into a square-law or linear device) and
# twice the ramp's own time for an output driven by a switched constant current. It overstates a CML
# node, whose load forgets sooner. The edges come once a reference period, so the white noise of each
# edge folds flat into the band: W S_w / (I^2 fref) a side. Flicker below 1 / W adds (W / I)^2 S_f(f).
EDGE_SWEEP = "dec 10 1k 1t"

# Cells whose stages are timed: the held deck's prefix and the internal nodes that it brings out
HELD_CELLS = {
    "cmos_to_cml": ("cv", ["sq1", "sq2", "inb"]),
    "cml_latch": ("la", []),
    "cp_drive": ("dr", ["a", "b", "ab", "bb"]),
    "tspc_div2": ("dv", ["a", "b"]),
    "clkbuf": ("bf", ["x1", "x2", "x3"]),
}

# Top-level instances of the edge deck, with the nodes on their ports
EDGE_TOP = {
    "xdetector": ("pfd", ["ref", "div", "pon", "upp", "upn", "dnp", "dnn", "vdd", "0"]),
    "xdivider": ("div16", ["ck", "fb4", "div", "vdd", "0"]),
}

DETECTOR = "detector"
DIVIDER = "divider"
EDGE_SHAPING = "edge timing, H"


@dataclass(frozen=True)
class Stage:
    name: str
    group: str
    instance: str
    output: tuple
    cause: str = ""


def _detector_side(side):
    converter = f"xdetector.x{side.lower()}"
    pump, latch, driver = {"REF": ("UP", "xdetector.xups", "xdetector.xupdrive"),
                           "DIV": ("DN", "xdetector.xdns", "xdetector.xdndrive")}[side]
    names = [f"{side} squaring inverter 1", f"{side} squaring inverter 2", f"{side} complement inverter",
             f"{side} converter pair", f"{pump} slave latch, clock to output", f"{pump} driver pre-amplifier",
             f"{pump} driver first inverters", f"{pump} driver output"]
    outputs = [(converter, ("sq1",)), (converter, ("sq2",)), (converter, ("inb",)), (converter, ("op", "on")),
               (latch, ("qp", "qn")), (driver, ("a", "b")), (driver, ("ab", "bb")), (driver, ("op", "on"))]

    # The pair follows sq2 against its complement, and its crossing can come before inb's own. Both
    # inverters are counted whole, which overstates the pair's input by up to a factor of 2.
    causes = ["", names[0], names[1], names[1], names[3], names[4], names[5], names[6]]
    return [Stage(name, DETECTOR, instance, output, cause)
            for name, (instance, output), cause in zip(names, outputs, causes)]


def _divider_stages():
    stages = []
    for number in range(1, 5):
        stages += [Stage(f"divider stage {number}, {node}", DIVIDER, f"xdivider.xs{number}", (node,))
                   for node in ("qb", "q")]
    stages += [Stage(f"DIV buffer, inverter {number}", DIVIDER, "xdivider.xdivbuf", (node,))
               for number, node in enumerate(["x1", "x2", "x3", "out"], start=1)]
    return stages


# Stages in the order of their edges. The divider's are found backward from DIV, each as the last
# crossing before the next stage's.
REF_STAGES = _detector_side("REF")
DIVIDER_STAGES = _divider_stages()
DIV_STAGES = _detector_side("DIV")
EDGE_STAGES = REF_STAGES + DIVIDER_STAGES + DIV_STAGES

# The reset moves UP's and DN's falling edges together, so the pump turns its edge noise into charge only
# through its UP to DN current difference. The reset path (AND, mux, amplifier and the latches' reset
# gates) is taken as twice the REF side's variance and the current difference as at most 10%.
RESET_MISMATCH = 0.1
RESET_STAGES = 2.0


def _instance_line(text, parent, name):
    lines = [line.split() for line in subcircuit(text, parent)[1:-1]]
    found = [words for words in lines if words and words[0].lower() == name.lower()]
    if len(found) != 1:
        raise JitterError(f"{parent} holds {len(found)} instances {name}")
    return found[0][1:-1], found[0][-1].lower()


def stage_nodes(parents, instance):
    """The cell of an edge-deck instance path, and the flat node name of each of its held nodes."""
    top, _, child = instance.lower().partition(".")
    if top not in EDGE_TOP or not child or "." in child:
        raise JitterError(f"{instance} is not a cell of the edge deck")
    parent, outer = EDGE_TOP[top]
    ports = [word.lower() for word in subcircuit(parents, parent)[0].split()[2:]]
    nodes, cell = _instance_line(parents, parent, child)
    if cell not in HELD_CELLS:
        raise JitterError(f"{instance} is a {cell}, which has no held copy")
    cell_ports = [word.lower() for word in subcircuit(parents, cell)[0].split()[2:]]
    if len(cell_ports) != len(nodes):
        raise JitterError(f"{instance} has {len(nodes)} nodes for the {len(cell_ports)} ports of {cell}")
    flat = lambda node: outer[ports.index(node)] if node in ports else f"{top}.{node}"
    held = {port: flat(node.lower()) for port, node in zip(cell_ports, nodes) if port not in ("vdd", "vss")}
    held.update({node: f"{top}.{child}.{node}" for node in HELD_CELLS[cell][1]})
    return cell, held


def _signal(table, held, output):
    values = table[f"v({held[output[0]]})"]
    return values - table[f"v({held[output[1]]})"] if len(output) == 2 else values


def _crossing(time, values, level, after=None, before=None, rising=None):
    """The first crossing of level after a time, or the last before one, with its slope."""
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if rising is not None:
        index = index[above[index + 1] == rising]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    keep = np.ones(times.size, dtype=bool)
    if after is not None:
        keep &= times > after
    if before is not None:
        keep &= times < before
    if not np.any(keep):
        raise JitterError(f"no crossing of {level:.3g} V between {after} and {before}")
    pick = np.nonzero(keep)[0][-1 if before is not None else 0]
    slope = (values[index[pick] + 1] - values[index[pick]]) / (time[index[pick] + 1] - time[index[pick]])
    return float(times[pick]), float(slope)


@dataclass(frozen=True)
class Edge:
    stage: Stage
    time: float
    slope: float
    swing: float
    held: dict

    @property
    def window(self):
        return self.swing / abs(self.slope)


def stage_edges(table, parents, start, ref_time, div_time):
    """Every timed stage's crossing on one REF and one DIV edge, with its slope, swing and held voltages.

    A stage's level is the middle of its output's swing after start. The detector's stages are found
    forward from REF's and DIV's edges, the divider's backward from DIV's.
    """
    time = measure._times("time", table["time"])
    window = time > start
    found = {}

    def measure_stage(stage, after=None, before=None):
        _, held = stage_nodes(parents, stage.instance)
        values = _signal(table, held, stage.output)
        low, high = float(np.min(values[window])), float(np.max(values[window]))
        if not high - low > 0.05:
            raise JitterError(f"{stage.name} swings {high - low:.3g} V")
        try:
            crossing, slope = _crossing(time, values, 0.5 * (low + high), after, before)
        except JitterError as error:
            raise JitterError(f"{stage.name}: {error}") from None
        voltages = {node: float(np.interp(crossing, time, table[f"v({flat})"])) for node, flat in held.items()
                    if flat != "0"}
        voltages.update({node: 0.0 for node, flat in held.items() if flat == "0"})
        found[stage.name] = Edge(stage, crossing, slope, high - low, voltages)
        return crossing

    for stages, trigger in ((REF_STAGES, ref_time), (DIV_STAGES, div_time)):
        for stage in stages:
            cause = found[stage.cause].time if stage.cause in found else trigger
            measure_stage(stage, after=cause)
    later = div_time + 5e-12
    for stage in reversed(DIVIDER_STAGES):
        later = measure_stage(stage, before=later)

    edges = [found[stage.name] for stage in EDGE_STAGES]
    for edge in edges:
        if not 0 < edge.window < 200e-12:
            raise JitterError(f"{edge.stage.name}: an edge window of {edge.window * 1e12:.3g} ps")
    for first, second in zip(DIVIDER_STAGES, DIVIDER_STAGES[1:]):
        delay = found[second.name].time - found[first.name].time
        if not 0 < delay < 100e-12:
            raise JitterError(f"{first.name} to {second.name} in {delay * 1e12:.3g} ps")
    return edges


def edge_timing(offsets, frequency, density, current, window, reference):
    """Timing noise density of one edge in s^2/Hz on the offsets, white and flicker.

    density is the short-circuit noise current into the output node at the crossing (A^2/Hz over
    frequency), current the edge's current there and window its W. The white floor is the least density
    of the sweep, which must reach 1 / W.
    """
    offsets = measure._times("offsets", offsets)
    frequency = measure._times("frequency", frequency)
    density = np.asarray(density, dtype=float)
    if density.shape != frequency.shape or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise JitterError("the edge noise density does not match its frequencies, or is negative")
    for name, value in (("current", current), ("window", window), ("reference", reference)):
        if not math.isfinite(value) or value <= 0:
            raise JitterError(f"the edge's {name} must be positive")
    if offsets[0] < frequency[0] or offsets[-1] > frequency[-1] or frequency[-1] < 1 / window:
        raise JitterError("the edge noise sweep does not cover the offsets and the edge's window")
    floor = float(np.min(density))
    on_offsets = np.exp(np.interp(np.log(offsets), np.log(frequency), np.log(np.maximum(density, 1e-300))))
    white = np.full(offsets.size, window * floor / (current ** 2 * reference))
    flicker = (window / current) ** 2 * np.maximum(on_offsets - floor, 0)
    return white, flicker


def reference_phase_noise(offsets, timing, transfer, carrier):
    """Output phase noise (rad^2/Hz) of an edge timing noise (s^2/Hz) that enters as reference noise.

    Phase at the reference is 2 pi fref t, and N times that at the output, so the timing density goes
    through |H|^2 in time units and (2 pi carrier)^2 converts it.
    """
    timing = measure._array("timing", timing)
    if timing.shape != np.shape(offsets) or np.any(timing < 0):
        raise JitterError("the timing density does not match the offsets, or is negative")
    return (2 * math.pi * carrier) ** 2 * timing * np.abs(transfer_on(transfer, offsets)) ** 2


def run_edges(corner, netlist, trim, vctrl, frequency, ref_edge=20e-12):
    """The edge deck at the lock frequency, REF with the detector bench's edge (0 to 100%) unless given.

    Returns the cells and parents that it holds, its table, the start of its settled part, and the REF and DIV
    edges that it times.
    """
    # DIV's phase is set by the divider's start, so the run is one DIV period longer than its settling
    period = 1 / frequency
    ref_first = 6 * period
    stop = 22 * period
    parents = "\n".join([netlist] + [(spice.ROOT / "ip" / f"{name}.sp").read_text() for name in ("pfd", "div16")])
    columns = sorted({flat for stage in EDGE_STAGES for flat in stage_nodes(parents, stage.instance)[1].values()
                      if flat != "0"} | {"ref", "div"})
    saved = " ".join(f"v({name})" for name in columns)
    control = spice.control(f"tran 0.5p {stop:.6g} 0 1p", "set wr_singlescale", "set wr_vecnames",
                            f"wrdata jitter_edge.txt {saved}")
    parameters = {"ring_period": period, "ref_first": ref_first, "edge": ref_edge, "trim": int(trim),
                  "vctrl_lock": vctrl, "ring_level": ring_level(corner.process)}
    # The divider's dynamic nodes have no operating point, so the deck starts with the shunt
    run_deck(corner, "jitter_edge", parameters, control, starts=STARTS[1:], parents=["pfd", "div16"])
    table = spice.read_table(corner.folder / "jitter_edge.txt", ["time"] + [f"v({name})" for name in columns])
    half = 0.5 * corner.vdd
    ref_time, _ = _crossing(table["time"], table["v(ref)"], half, after=ref_first, rising=True)
    div_time, _ = _crossing(table["time"], table["v(div)"], half, after=4 * period, before=stop - 2 * period,
                            rising=True)
    return parents, table, 2 * period, ref_time, div_time


def run_edge_noise(corner, netlist, parents, edges):
    """.noise of every timed stage held at its crossing. Returns each edge's current and its noise table."""
    extra = [probe_copy(netlist, cell, nodes, f"{cell}_held") for cell, (_, nodes) in HELD_CELLS.items() if nodes]
    commands = ["set wr_singlescale", "set wr_vecnames"]
    for number, edge in enumerate(edges):
        cell, _ = stage_nodes(parents, edge.stage.instance)
        prefix = HELD_CELLS[cell][0]
        commands += [f"alter v{prefix}_{node} dc = {value:.6g}" for node, value in edge.held.items()]
        sources = [f"i(v{prefix}_{node})" for node in edge.stage.output]
        outputs = [f"i_{prefix}_{node}" for node in edge.stage.output]
        commands += ["op", f"let current_{number:02d} = {' - '.join(sources)}", f"print current_{number:02d}",
                     f"noise v({', '.join(outputs)}) vdd {EDGE_SWEEP} 1", "setplot previous",
                     f"wrdata jitter_edge_noise_{number:02d}.txt onoise_spectrum", "destroy all"]
    output = run_deck(corner, "jitter_edge_noise", {}, spice.control(commands[0], *commands[1:]), "\n".join(extra))
    currents = spice.measures(output, [f"current_{number:02d}" for number in range(len(edges))])
    return [(currents[f"current_{number:02d}"], f"jitter_edge_noise_{number:02d}.txt") for number in range(len(edges))]


def edge_densities(folder, edges, noise, offsets, reference):
    """Timing noise density (s^2/Hz) by group on the offsets, and each stage's white and flicker densities."""
    if len(noise) != len(edges):
        raise JitterError(f"{len(noise)} noise tables for {len(edges)} timed stages")
    groups, stages = {}, []
    for edge, (current, name) in zip(edges, noise):
        table = spice.read_table(Path(folder) / name, ["frequency", "onoise_spectrum"])
        white, flicker = edge_timing(offsets, table["frequency"], table["onoise_spectrum"] ** 2, abs(current),
                                     edge.window, reference)
        groups[edge.stage.group] = groups.get(edge.stage.group, 0.0) + white + flicker
        stages.append((edge, abs(current), float(np.min(table["onoise_spectrum"])), white, flicker))
    if set(groups) != {DETECTOR, DIVIDER}:
        raise JitterError("the timed stages lack the detector's or the divider's")
    return groups, stages


def edge_table(stages, offsets, transfer, carrier, reference):
    """Markdown table of the timed stages, each with its edge and its jitter at the output."""
    lines = [f"Edge timing noise by stage at a {reference / 1e6:.2f} MHz reference, each stage held at its "
             f"output's crossing ({NOTE}).", "",
             "| Stage | Edge | Slope (mV/ps) | Swing (V) | Window (ps) | Current (uA) | White floor (pA/rtHz) "
             "| One edge, white (fs rms) | At the output, white (fs) | At the output, flicker (fs) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for edge, current, floor, white, flicker in stages:
        one = math.sqrt(edge.window * floor ** 2 / (2 * current ** 2))
        output = [rms_jitter(offsets, reference_phase_noise(offsets, part, transfer, carrier), carrier)
                  for part in (white, flicker)]
        lines.append(f"| {edge.stage.name} | {'rising' if edge.slope > 0 else 'falling'} | {edge.slope * 1e-9:.1f} "
                     f"| {edge.swing:.3f} | {edge.window * 1e12:.2f} | {current * 1e6:.1f} | {floor * 1e12:.2f} "
                     f"| {one * 1e15:.1f} | {output[0] * 1e15:.1f} | {output[1] * 1e15:.1f} |")
    return "\n".join(lines) + "\n"


# Estimate

def check_carrier(carrier, table_frequency):
    """Raise unless the simulated ring runs within TABLE_TOLERANCE of the ring table."""
    if not abs(carrier / table_frequency - 1) <= TABLE_TOLERANCE:
        raise JitterError(f"the ring runs at {carrier / 1e9:.4f} GHz, against {table_frequency / 1e9:.4f} GHz "
                          "in the ring table at the lock band and vctrl")


def _kvco(blocks, band, vctrl):
    row = blocks.freq[band]
    if not blocks.vctrl[0] <= vctrl <= blocks.vctrl[-1]:
        raise JitterError(f"vctrl {vctrl:.3f} V lies outside the ring table")
    slope = np.gradient(row, blocks.vctrl)
    return float(np.interp(vctrl, blocks.vctrl, slope)), float(np.interp(vctrl, blocks.vctrl, row))


def _vctrl_number(vctrl, vdd):
    try:
        value = float(vctrl)
    except (TypeError, ValueError):
        raise JitterError("vctrl is not a number") from None
    if not math.isfinite(value) or not 0 < value < vdd:
        raise JitterError(f"vctrl {vctrl!r} is not a control voltage")
    return value


@dataclass(frozen=True)
class FreeRunning:
    """The ring's own spectra at a lock state, before the loop shapes them.

    feed holds each feed source's current density into iring (A^2/Hz) and white and flicker the ring
    devices' densities into a stage node, by device and bias point. ring_white and ring_flicker are
    their phase noise (rad^2/Hz), gain the ring's current-to-frequency gain (Hz/A).
    """
    netlist: str
    offsets: np.ndarray
    carrier: float
    table_frequency: float
    kvco: float
    ring_current: float
    gain: float
    phases: np.ndarray
    gamma: np.ndarray
    gamma_points: np.ndarray
    kicks: np.ndarray
    charge: float
    stepped: float
    checked: float
    predicted: float
    feed: dict
    white: np.ndarray
    flicker: np.ndarray
    ring_white: np.ndarray
    ring_flicker: np.ndarray

    def feed_phase(self, density):
        """Free-running phase noise (rad^2/Hz) of a current density into iring, through the ring's gain."""
        return self.gain ** 2 * np.asarray(density, dtype=float) / self.offsets ** 2


def free_running(corner, blocks, band, vctrl):
    """The ring's impulse sensitivity, gain and noise sources at a band and vctrl, from the ISF and .noise decks."""
    band = _band_bits(band)
    vctrl = _vctrl_number(vctrl, blocks.vdd)
    offsets = offset_grid()
    netlist_path = Path(corner.netlist)
    if not netlist_path.is_file():
        raise spice.SimulationError(f"{netlist_path} is missing")
    netlist = netlist_path.read_text()
    probe = probe_copy(netlist, "ring", STAGE_NODES, "ring_probe")
    kvco, table_frequency = _kvco(blocks, band, vctrl)

    # Ring current, which sizes the current steps, from the feed with iring near its usual 0.6 VDD
    _, ring_current = run_feed_noise(corner, netlist, vctrl, 0.6 * blocks.vdd, offsets)

    # Kicks, current steps and bias points
    kicks, charge, waves, steps = run_isf(corner, probe, band, vctrl, table_frequency, ring_current)
    phases, gamma, period = kick_isf(waves, kicks, charge, table_frequency)
    carrier = 1 / period
    check_carrier(carrier, table_frequency)
    stepped, checked = step_frequencies(waves, steps, period)
    gain = (stepped - carrier) / steps["iring"][1]
    gamma_mean, _ = isf_moments(phases, gamma)
    predicted = gamma_mean * steps["p1"][1] / (2 * math.pi)
    if predicted == 0:
        raise JitterError("the impulse sensitivity has no mean")
    points, mean_iring = bias_points(waves, BEGIN, kicks[0] - 5 * KICK_SIGMA, BIAS_POINTS)

    # Feed noise at the mean iring voltage of the running ring
    feed, ring_current = run_feed_noise(corner, netlist, vctrl, mean_iring, offsets)

    # Ring device noise at the bias points
    ring, files = run_ring_noise(corner, probe, netlist, band, points)
    white, flicker = ring_noise_tables(corner, ring, files, offsets, carrier)
    bias_phases = 2 * math.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    gamma_points = isf_at(phases, gamma, bias_phases)
    ring_white, ring_flicker = ring_phase_noise(offsets, gamma_points, white, flicker, len(STAGE_NODES))
    return FreeRunning(netlist, offsets, carrier, table_frequency, kvco, ring_current, gain, phases, gamma,
                       gamma_points, kicks, charge, stepped, checked, predicted, feed_groups(feed), white, flicker,
                       ring_white, ring_flicker)


def estimate(corner, blocks, band, trim, vctrl, transfer):
    """Random jitter at the lock state, by source, with the spectra written to the corner folder."""
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    band = _band_bits(band)
    if isinstance(trim, bool) or not isinstance(trim, (int, np.integer)) or not 0 <= trim < 8:
        raise JitterError(f"trim {trim!r} is not a trim code")
    vctrl = _vctrl_number(vctrl, blocks.vdd)
    offsets = offset_grid()
    closed = transfer_on(transfer, offsets)
    oscillator = np.abs(1 - closed) ** 2
    ring = free_running(corner, blocks, band, vctrl)
    netlist, carrier, kvco, gain = ring.netlist, ring.carrier, ring.kvco, ring.gain
    ring_white, ring_flicker = ring.ring_white, ring.ring_flicker
    temperature = blocks.temp + KELVIN

    # Pump, gated by the concurrent on-time
    pump_frequency, pump_density = run_pump_noise(corner, netlist, trim, vctrl, offsets)
    reference = carrier / RATIO
    duty = blocks.reset * reference
    pump = gated(pump_frequency, pump_density, offsets, duty, reference)

    # Detector and divider edges at the lock frequency, each stage held at its crossing
    parents, edge_run, settle, ref_time, div_time = run_edges(corner, netlist, trim, vctrl, carrier)
    edges = stage_edges(edge_run, parents, settle, ref_time, div_time)
    edge_noise = run_edge_noise(corner, netlist, parents, edges)
    timing, stages = edge_densities(corner.folder, edges, edge_noise, offsets, reference)
    ref_side = sum(white + flicker for edge, _, _, white, flicker in stages if edge.stage in REF_STAGES)
    timing["reset"] = RESET_STAGES * RESET_MISMATCH ** 2 * ref_side

    # Vctrl sources: open-loop vctrl voltage, then the oscillator gain and the loop's high-pass
    s = 2j * math.pi * offsets
    capacitor_1 = 1 / (s * blocks.c1)
    capacitor_2 = 1 / (s * blocks.c2)
    impedance = (blocks.r1 + capacitor_1) * capacitor_2 / (blocks.r1 + capacitor_1 + capacitor_2)
    r1_share = capacitor_2 / (blocks.r1 + capacitor_1 + capacitor_2)
    oscillator_gain = 2 * math.pi * kvco / (1 + s / (2 * math.pi * blocks.v2i_pole_hz)) / s
    to_output = np.abs(oscillator_gain * (1 - closed)) ** 2
    resistor = 4 * BOLTZMANN * temperature * blocks.r1 * np.abs(r1_share) ** 2 * to_output
    pump_phase = pump * np.abs(impedance) ** 2 * to_output

    # Sources by their transfer to the output. The iring sources go through the ring's gain to frequency.
    source = lambda name, shaping, phase: Source(name, shaping, phase, rms_jitter(offsets, phase, carrier))
    sources = [
        source("ring devices, white (ISF, 6 stage nodes)", "1 - H", ring_white * oscillator),
        source("ring devices, flicker (ISF, 6 stage nodes)", "1 - H", ring_flicker * oscillator),
    ]
    for name, density in ring.feed.items():
        phase = ring.feed_phase(density) * oscillator
        sources.append(source(f"{name} into iring", "Kring / f, 1 - H", phase))
    sources.append(source("R1 thermal noise", "filter, Kvco / f, 1 - H", resistor))
    sources.append(source(f"pump, gated by {duty * 100:.2f}% on-time", "filter, Kvco / f, 1 - H", pump_phase))
    edge_phase = lambda group: reference_phase_noise(offsets, timing[group], transfer, carrier)
    sources += [
        source("detector's converters, slave latches and pump drivers, REF and DIV edges "
               "(from .noise at the switching point)", EDGE_SHAPING, edge_phase(DETECTOR)),
        source("divider's four stages and DIV buffer, DIV edge (from .noise at the switching point)",
               EDGE_SHAPING, edge_phase(DIVIDER)),
        source(f"detector reset path (bounded by hand: twice the REF side's edges through a "
               f"{RESET_MISMATCH * 100:g}% UP to DN current difference)", EDGE_SHAPING, edge_phase("reset")),
    ]
    total = sum(item.phase_noise for item in sources)
    jitter = rms_jitter(offsets, total, carrier)

    gamma_mean, gamma_rms = isf_moments(ring.phases, ring.gamma)
    figures = {
        "carrier_hz": carrier, "ring_table_hz": ring.table_frequency, "kvco_hz_v": kvco,
        "ring_current_a": ring.ring_current, "ring_gain_hz_a": gain,
        "ring_gain_pct_per_pct": gain * ring.ring_current / carrier,
        "isf_mean_rad_c": gamma_mean, "isf_rms_rad_c": gamma_rms, "kicks": len(ring.kicks),
        "kick_charge_c": ring.charge, "isf_check_hz": ring.checked - ring.stepped,
        "isf_check_predicted_hz": ring.predicted,
        "on_time": duty, "ngspice_cpu_s": resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - cpu,
        "free_running_dbc_1mhz": float(np.interp(6, np.log10(offsets), dbc(ring_white + ring_flicker))),
    }
    csv = Path(corner.folder) / "phase_noise.csv"
    header = ["offset_hz"] + [item.name for item in sources] + ["total"]
    rows = [",".join(f'"{name}"' for name in header)]
    for index, offset in enumerate(offsets):
        values = [dbc(item.phase_noise[index]) for item in sources] + [dbc(total[index])]
        rows.append(",".join([f"{offset:.6e}"] + [f"{value:.3f}" for value in values]))
    csv.write_text("\n".join(rows) + "\n")
    isf_rows = ["phase_rad,isf_rad_per_c"]
    isf_rows += [f"{phase:.6f},{value:.6e}" for phase, value in zip(ring.phases, ring.gamma)]
    (Path(corner.folder) / "isf.csv").write_text("\n".join(isf_rows) + "\n")
    (Path(corner.folder) / "edge_noise.md").write_text(edge_table(stages, offsets, transfer, carrier, reference))
    result = Estimate(jitter, carrier, offsets, sources, figures, csv)
    (Path(corner.folder) / "jitter_sources.md").write_text(result.table())
    return result
