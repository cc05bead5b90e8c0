"""Closed loop on transistors, from preset codes and voltages with a 100 ps phase error."""

import resource
from dataclasses import dataclass, replace

import numpy as np

from pudix import measure, spice

REFERENCE_HZ = 250e6
RATIO = 16
PHASE_ERROR = 100e-12
# A 100 ps step leaves an undershoot of about 23 ps that decays with the filter zero (R1 C1 = 108 ns at tt),
# so the last 20 cycles start 40 cycles after the step.
SETTLE_CYCLES = 40
FINAL_CYCLES = 20
START = 10e-9
HOLD = START + 2.5 / REFERENCE_HZ
SOURCE_OHMS = 200

# One step limit for the whole run. The ring's simulated frequency moves by about 0.1% between a 4.8 ps
# and a 1.1 ps step, which the loop would see as a frequency step just as the last cycles begin.
STEP = 1.1e-12


@dataclass(frozen=True)
class Preset:
    band: int
    trim: int
    vctrl: float
    gain: float


# Band and trim codes as calibration would leave them for 4.0 GHz, with a first guess of the lock voltage
# and the oscillator gain of that band, from the ring bench at the corner's temperature. The trim brings
# Icp times the gain near its tt value. A held run at the guess corrects the voltage.
PRESETS = {
    "tt": Preset(band=8, trim=4, vctrl=0.34, gain=1.68e9),
    "ss": Preset(band=4, trim=7, vctrl=0.378, gain=0.87e9),
    "ff": Preset(band=15, trim=0, vctrl=0.253, gain=2.7e9),
}


def bits(code, width):
    return [(code >> bit) & 1 for bit in range(width)]


def clock_points(edges, vdd, period, edge=20e-12):
    """A CMOS clock that rises at each given time and falls half a period later."""
    points = [(0.0, 0.0)]
    for rise in edges:
        points += [(rise, 0.0), (rise + edge, vdd), (rise + period / 2, vdd), (rise + period / 2 + edge, 0.0)]
    return points


def body(corner, preset, ref_edges, release, stop):
    """The bench around the IP: sources through 200 ohm with 20 ps edges, codes, loads, and the analysis."""
    vdd = corner.vdd
    period = 1 / REFERENCE_HZ
    lines = [
        f"Vdd vdd 0 {vdd}",
        f"Vref ref_source 0 PWL({spice.pwl(clock_points(ref_edges, vdd, period))})",
        f"Rref ref_source ref {SOURCE_OHMS}",
        f"Vpon pon_source 0 PWL({spice.pwl([(0, 0), (release, 0), (release + 20e-12, vdd)])})",
        f"Rpon pon_source pon {SOURCE_OHMS}",
    ]

    # Codes from the controller
    levels = [(f"b{bit}", value) for bit, value in enumerate(bits(preset.band, 4))]
    levels += [(f"t{bit}", value) for bit, value in enumerate(bits(preset.trim, 3))]
    levels += [("cp_en", 1), ("force", 0), ("vsel0", 0), ("vsel1", 0)]
    for name, level in levels:
        lines += [f"V{name} {name}_source 0 {vdd * level}", f"R{name} {name}_source {name} {SOURCE_OHMS}"]

    # The whole IP has no operating point that ngspice finds, so the run starts from zero with the
    # filter preset and one ring stage kicked.
    lines += [
        "Xdut ref out b0 b1 b2 b3 t0 t1 t2 cp_en force vsel0 vsel1 pon fb4 div vdd 0 pudix",
        "Cout out 0 20f",
        "Cfb4 fb4 0 1f",
        f".ic v(xdut.vctrl)={preset.vctrl} v(xdut.vc1)={preset.vctrl}",
        ".ic v(xdut.xring.p1)=0 v(xdut.xring.n1)={vdd}",
        ".save v(ref) v(div) v(out) i(vdd) v(xdut.vctrl)",
        spice.control(f"tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e} uic",
                      "set wr_singlescale", "set wr_vecnames",
                      "wrdata loop.txt v(ref) v(div) v(out) i(vdd) v(xdut.vctrl)"),
    ]
    return "\n".join(lines)


def held(corner, preset, name):
    """Run the IP with the detector held in reset. Returns the output frequency and the later DIV edges."""
    text = spice.deck(corner, "PUDIX with the detector held", body(corner, preset, [], HOLD, HOLD),
                      parents=["pfd", "div16", "pudix"])
    spice.run(corner, name, text, minutes=15)
    table = spice.read_table(corner.folder / "loop.txt", ["time", "v(div)", "v(out)"])
    level = corner.vdd / 2
    outs = measure.crossings(table["time"], table["v(out)"], level)
    divs = measure.crossings(table["time"], table["v(div)"], level)
    return measure.frequency(outs[outs > START]), divs[divs > START]


def lock_voltage(corner, preset):
    """The control voltage for RATIO times the reference, from a held run at the guess."""
    target = RATIO * REFERENCE_HZ
    guess, _ = held(corner, preset, "loop_hold_guess")
    voltage = preset.vctrl + (target - guess) / preset.gain
    if not 0.15 <= voltage <= corner.vdd - 0.15:
        raise spice.SimulationError(f"band {preset.band} reaches {target / 1e9:.3f} GHz only at vctrl {voltage:.3f} V")
    return voltage, guess


def main():
    corner = spice.corner_from_environment()
    period = 1 / REFERENCE_HZ

    # Preset voltage and alignment
    voltage, guess = lock_voltage(corner, PRESETS[corner.name])
    preset = replace(PRESETS[corner.name], vctrl=voltage)
    frequency, divs = held(corner, preset, "loop_hold")
    if len(divs) < 2:
        raise spice.SimulationError("the divider gave fewer than two edges with the detector held")
    release = (divs[0] + divs[1]) / 2
    cycles = SETTLE_CYCLES + FINAL_CYCLES
    ref_edges = divs[1] - PHASE_ERROR + period * np.arange(cycles + 1)
    stop = ref_edges[-1] + period / 4

    # Closed loop
    text = spice.deck(corner, "PUDIX loop on transistors", body(corner, preset, ref_edges, release, stop),
                      parents=["pfd", "div16", "pudix"])
    spice.run(corner, "loop", text, minutes=100)
    table = spice.read_table(corner.folder / "loop.txt", ["time", "v(ref)", "v(div)", "v(out)", "i(vdd)"])
    t = table["time"]
    level = corner.vdd / 2
    window = (ref_edges[SETTLE_CYCLES], ref_edges[SETTLE_CYCLES + FINAL_CYCLES])
    steps = np.diff(t)[(t[1:] > window[0]) & (t[:-1] < window[1])]
    if steps.max() > STEP * 1.001:
        raise spice.SimulationError(f"the last reference cycles ran at steps up to {steps.max() * 1e12:.2f} ps")

    # Phase error at the detector's inputs
    refs = measure.crossings(t, table["v(ref)"], level)
    divs = measure.crossings(t, table["v(div)"], level)
    errors = measure.phase_errors(refs[refs < window[1]], divs, FINAL_CYCLES)

    # Spur and power over the last whole reference cycles
    outs = measure.crossings(t, table["v(out)"], level)
    outs = outs[(outs >= window[0]) & (outs < window[1])]
    power = measure.average_power(t, table["i(vdd)"], corner.vdd, *window)

    spice.figures({
        "lock_error_ps": measure.peak_phase_error(errors) * 1e12,
        "static_phase_error_ps": abs(measure.static_phase_error(errors)) * 1e12,
        "spur_dbc": measure.spur_dbc(outs, REFERENCE_HZ),
        "power_mw": power * 1e3,
        "phase_offset_ps": measure.static_phase_error(errors) * 1e12,
        "preset_vctrl_v": voltage,
        "preset_error_pct": (frequency / (RATIO * REFERENCE_HZ) - 1) * 100,
        "guess_error_pct": (guess / (RATIO * REFERENCE_HZ) - 1) * 100,
        "cpu_minutes": resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60,
    })


if __name__ == "__main__":
    spice.bench(main, "loop")
