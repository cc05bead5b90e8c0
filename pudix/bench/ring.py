"""Oscillator bench: bias, V2I, ring, divider and output buffer, all 16 bands at both ends of the control range."""

import resource

import numpy as np

from pudix import measure, spice

BANDS = 16
MARGIN = 0.15
MAX_STEPS = [4e-12, 3e-12, 2.5e-12]
EDGE = 5e-12

# Segment timing. Each segment of a run holds one band and control voltage. The gain segments
# are longer, because a quarter of the fine range is only about 2% of the frequency.
START = 1.0e-9
SETTLE = 0.4e-9
WINDOW = 1.3e-9
GAIN_WINDOW = 3e-9
DIVIDER_PERIODS = 17

# Operating-point settings, tried in turn. Each corner finds the operating point with one of them
# but not always with the first: gmin and source stepping now and then report a singular matrix
# on the kit's internal nodes, and a run with that warning in its log is void.
STARTS = [
    (".option rshunt=1e9 gminsteps=0", 0.05),
    (".option rshunt=1e9", 0.05),
    (".option rshunt=1e9 gminsteps=0", 0.1),
    (".option rshunt=1e8", 0.1),
]

CIRCUIT = """
Vdd vdd 0 {vdd}
Vosc vdd_osc 0 {vdd}
Vpon pon 0 {vdd}
Vsel0 vsel0 0 0
Vsel1 vsel1 0 0
{sources}

* Bias generator, with diodes standing in for the pump and replica amplifier inputs
Xbias pon vsel0 vsel1 iref iamp ioff vref vdd 0 bias
Nref iref iref 0 0 nmos_lvt l=40n nfin=2 asej={{2*ajunc}} adej={{2*ajunc}} psej={{2*pjunc}} pdej={{2*pjunc}}
Namp iamp iamp 0 0 nmos_lvt l=40n nfin=2 asej={{2*ajunc}} adej={{2*ajunc}} psej={{2*pjunc}} pdej={{2*pjunc}}
Cvref vref 0 1f

* Oscillator on its own supply, so that its power can be read
Xv2i vctrl iring ioff pon vdd_osc 0 v2i
Xring iring b0 b1 b2 b3 outp outn vdd_osc 0 ring

* Loads: the divider with its counter and detector inputs, and the output buffer into 20 fF
Xdivider outp fb4 div vdd 0 div16
Cfb4 fb4 0 1f
Cdiv div 0 1f
Xbuffer outn out vdd 0 clkbuf
Cout out 0 20f

* Kick one ring stage, or the ring stays at its metastable point. The kick stops short of 0 V
* because a device with its drain held exactly at its source leaves the operating point singular.
.ic v(xring.p1)={kick} v(xring.n1)={{0.6*vdd}}

* The TSPC dynamic nodes leave the operating point without a solution, so the divider's clock and
* the inverted outputs of its stages are held for it, and every node gets a shunt to ground.
.ic v(outp)=0 v(outn)={vdd}
.ic v(xdivider.qb1)={vdd} v(xdivider.qb2)={vdd} v(xdivider.qb3)={vdd} v(xdivider.qb4)={vdd}
{options}
"""


def stepped_source(name, node, levels, times):
    """A source that moves to levels[k] at times[k], each step a tanh of EDGE time constant."""
    # A behavioural source sets no breakpoints. PWL sources made ngspice stall at some of theirs.
    terms = [f"{levels[0]:.6g}"]
    for before, level, time in zip(levels, levels[1:], times[1:]):
        if level != before:
            terms.append(f"{(level - before) / 2:.6g}*(1+tanh((time-{time + 4 * EDGE:.9g})/{EDGE:.3g}))")
    return f"B{name} {node} 0 V = " + " + ".join(terms)


def schedule(segments):
    """Start, measurement start and stop of each (band, vctrl, length) segment, run back to back."""
    timed, time = [], 0.0
    for index, (band, vctrl, length) in enumerate(segments):
        settle = START if index == 0 else SETTLE
        timed.append((band, vctrl, time, time + settle, time + settle + length))
        time += settle + length
    return timed


def transient(corner, name, segments):
    """One run through the segments. Returns the segment times and the waveforms."""
    timed = schedule(segments)

    # A few picoseconds of the run show whether its operating point is found cleanly.
    for attempt, start in enumerate(STARTS):
        try:
            spice.run(corner, f"{name}_start", text(corner, name, timed, start, MAX_STEPS[0], 4e-12))
            break
        except spice.SimulationError:
            if attempt == len(STARTS) - 1:
                raise

    # ngspice on this kit can stall (timestep too small) at a fast edge of the ring,
    # so a stalled run is repeated with a shorter maximum step.
    for attempt, step in enumerate(MAX_STEPS):
        try:
            spice.run(corner, name, text(corner, name, timed, start, step, timed[-1][4]), minutes=20)
            break
        except spice.SimulationError as error:
            if "doanalyses" not in str(error).lower() or attempt == len(MAX_STEPS) - 1:
                raise
    table = spice.read_table(corner.folder / f"{name}.txt", ["time", "v(outp)", "v(div)", "i(vosc)"])
    table["edges"] = measure.crossings(table["time"], table["v(outp)"], corner.vdd / 2)
    return timed, table


def text(corner, name, timed, start, step, stop):
    starts = [segment[2] for segment in timed]
    sources = [stepped_source("ctrl", "vctrl", [segment[1] for segment in timed], starts)]
    for bit in range(4):
        levels = [(segment[0] >> bit & 1) * corner.vdd for segment in timed]
        sources.append(stepped_source(f"b{bit}", f"b{bit}", levels, starts))
    options, kick = start
    body = CIRCUIT.format(vdd=f"{corner.vdd:.6g}", sources="\n".join(sources), kick=f"{kick:g}", options=options)
    commands = ["set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt v(outp) v(div) i(Vosc)"]
    return spice.deck(corner, f"ring bench: {name}", body + "\n" +
                      spice.control(f"tran {step:.3g} {stop:.6g}", *commands), parents=["div16"])


def window_edges(table, segment):
    _, _, _, begin, end = segment
    edges = table["edges"]
    edges = edges[(edges >= begin) & (edges <= end)]
    if edges.size < 5:
        raise spice.SimulationError(f"{edges.size} ring edges from {begin:.3g} to {end:.3g} s")
    return edges


def main():
    corner = spice.corner_from_environment()
    top = corner.vdd - MARGIN

    # Every band at both ends, ordered so that each step changes either the band or vctrl
    segments = []
    for band in range(BANDS):
        ends = [top, MARGIN] if band % 2 == 0 else [MARGIN, top]
        segments += [(band, vctrl, WINDOW * (1 + band / 10)) for vctrl in ends]
    bands, table = transient(corner, "ring_bands", segments)
    frequency = {segment[:2]: measure.frequency(window_edges(table, segment)) for segment in bands}
    f_low = np.array([frequency[band, MARGIN] for band in range(BANDS)])
    f_high = np.array([frequency[band, top] for band in range(BANDS)])

    lines = ["band,f_low_hz,f_high_hz,vctrl_low_v,vctrl_high_v"]
    lines += [f"{band},{f_low[band]:.6e},{f_high[band]:.6e},{MARGIN:.4f},{top:.4f}" for band in range(BANDS)]
    (corner.folder / "tuning.csv").write_text("\n".join(lines) + "\n")

    # Divider at the highest frequency, then the gain from vlo to vhi in the band nearest 4.2 GHz
    nearest = int(np.argmin(np.abs((f_low + f_high) / 2 - 4.2e9)))
    levels = np.linspace(corner.vdd / 4, 3 * corner.vdd / 4, 5)
    segments = [(0, top, 16 * (DIVIDER_PERIODS + 1.5) / f_high[0])]
    segments += [(nearest, level, GAIN_WINDOW) for level in levels]
    checks, table = transient(corner, "ring_checks", segments)

    # The first divider period follows the divider's own start-up state, so it is not counted.
    divider = checks[0]
    ck_edges = window_edges(table, divider)
    div_edges = measure.crossings(table["time"], table["v(div)"], corner.vdd / 2)
    div_edges = div_edges[(div_edges > ck_edges[0]) & (div_edges < ck_edges[-1])][1:]
    if div_edges.size < DIVIDER_PERIODS:
        raise spice.SimulationError(f"{div_edges.size} divider edges at the highest frequency")
    slips = measure.divider_slips(ck_edges, div_edges, 16)

    # Curvature: the gain of each quarter of vlo to vhi against the gain over the whole of it
    gain = np.array([measure.frequency(window_edges(table, segment)) for segment in checks[1:]])
    chord = (gain[-1] - gain[0]) / (levels[-1] - levels[0])
    quarters = np.diff(gain) / np.diff(levels)
    curvature = np.max(np.abs(quarters / chord - 1)) * 100
    middle = checks[3]
    mid_edges = window_edges(table, middle)
    power = measure.average_power(table["time"], table["i(vosc)"], corner.vdd, mid_edges[0], mid_edges[-1])

    _, _, overlap = measure.band_coverage(f_low, f_high)
    steps = (f_low[:-1] - f_low[1:]) / f_low[1:] * 100
    fine = (f_high / f_low - 1) * 100
    spice.figures({
        "f_low_ghz": f_low[-1] / 1e9,
        "f_high_ghz": f_high[0] / 1e9,
        "overlap_pct": overlap,
        "divider_slips": slips,
        "band_step_max_pct": np.max(steps),
        "band_step_min_pct": np.min(steps),
        "fine_range_min_pct": np.min(fine),
        "kvco_band": nearest,
        "kvco_ghz_v": (f_high[nearest] - f_low[nearest]) / (top - MARGIN) / 1e9,
        "kvco_vlo_vhi_ghz_v": chord / 1e9,
        "kvco_curvature_pct": curvature,
        "power_mw": power * 1e3,
        "cpu_minutes": resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60,
    })


if __name__ == "__main__":
    spice.bench(main, "ring")
