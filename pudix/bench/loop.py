"""Steady state of the whole IP on transistors, started in lock with the controller's own calibration."""

import numpy as np

from pudix import measure, spice
from pudix.bench import transistor

REFERENCE_HZ = 250e6

# Lead-in by corner. The run starts at the model's static offset, and the loop then settles to its own, with
# a time constant of about six cycles and a slower tail from the filter's zero. At ss the model's offset
# stands about 1.7 ps from the loop's, and after a lead-in of 10 cycles the detrended swing of the measured
# cycles is 0.13 to 0.14 ps, more than half of phase_swing's margin allows. At tt and ff the gap is under
# 0.3 ps, and 5 cycles leave at most 0.07 ps in both wire variants (design notes, CI cost).
LEAD_INS = {"tt": 5, "ss": 15, "ff": 5}
CYCLES = 20
DRIFT_PS = 1.0

# The blocks' supply currents add up to i(vdd) but for the bias enable pin, which is tied to vdd and
# drives only gates, and the 10 Gohm shunts, both far below a microwatt.
POWER_SUM_PCT = 0.1

# OUT levels for the edge times, as fractions of VDD
EDGE_LOW = 0.1
EDGE_HIGH = 0.9

# Step limit by corner: the coarsest studied step that moves the static phase error by under 0.3 ps and
# the spur by under 0.5 dB against half that step (design notes, CI cost). At ff no studied step meets it,
# and 2.2 ps is kept, because most of its move against 1.1 ps follows the held runs' last error.
STEPS = {"tt": 2.2e-12, "ss": 3.3e-12, "ff": 2.2e-12}

# The spur fit repeated at 1.5 times REF, where a locked loop carries no tone: every periodic disturbance
# of an integer-N loop repeats each REF period. What it reads there is the run's own floor (step and
# crossing interpolation error, and what is left of the settling), below which a spur figure means nothing.
FLOOR_RATIO = 1.5


def steady_state(corner, calibration, fref=REFERENCE_HZ, step=None, log=spice.progress,
                 ref_edge=transistor.REF_EDGE):
    """Held runs to the lock voltage, then 20 measured cycles that start in lock. Returns the figures.

    A held run that drifts, a preset outside 30 ppm or a phase error that drifts over the 20 cycles
    voids the run: the figures found so far are printed, and SimulationError is raised.
    """
    step = transistor.per_corner(STEPS, corner) if step is None else step
    lead_in = transistor.per_corner(LEAD_INS, corner, "lead-in")
    last, figures = transistor.settle_preset(corner, calibration, fref, step, "loop", log, ref_edge)
    figures["ref_edge_ps"] = ref_edge * 1e12
    figures["step_limit_ps"] = step * 1e12
    figures["lead_in_cycles"] = lead_in
    _, _, locked = locked_run(corner, calibration, last, fref, step, lead_in, log, ref_edge)
    figures.update(locked)
    figures["time_points"] = figures["held_points"] + figures["lock_points"]
    if abs(figures["power_sum_error_pct"]) > POWER_SUM_PCT:
        transistor.void(figures, f"the blocks' power is {figures['power_sum_error_pct']:+.3f}% off the supply power")
    if abs(figures["drift_ps"]) > DRIFT_PS:
        transistor.void(figures, f"the phase error drifts by {figures['drift_ps']:+.2f} ps over the {CYCLES} cycles")
    return figures


def locked_run(corner, calibration, last, fref, step, lead_in, log=spice.progress, ref_edge=transistor.REF_EDGE):
    """The run that starts in lock from the last held run, at the model's static phase offset, with its
    lead-in and measured cycles. Returns its table, its REF edges and its figures.
    """
    period = 1 / fref
    first = transistor.first_edge(last.div_edges, calibration.phase_offset_s, ref_edge, last.ref_lag)
    ref_edges = first + period * np.arange(lead_in + CYCLES + 1)
    stop = ref_edges[-1] + period / 4
    log(f"locked run at {corner.name}: {lead_in} lead-in and {CYCLES} measured REF cycles, "
        f"REF edge {ref_edge * 1e12:g} ps")
    table, _, lock_minutes = transistor.run_whole(corner, last.setting, 1, step, stop, period, first, "loop_lock",
                                                  start=last.start, probes=True, ref_edge=ref_edge)
    figures = {"lock_cpu_minutes": lock_minutes, "lock_points": int(table["time"].size),
               "model_offset_ps": calibration.phase_offset_s * 1e12}
    figures.update(lock_figures(table, corner.vdd, ref_edges, fref, lead_in, log))
    return table, ref_edges, figures


def lock_figures(table, vdd, ref_edges, fref, lead_in, log=spice.progress):
    """Phase error at the detector's inputs, spur and edges at OUT, bias ripple and supply power over the
    CYCLES measured cycles after the lead-in.
    """
    t = table["time"]
    level = vdd / 2
    window = (ref_edges[lead_in], ref_edges[lead_in + CYCLES])
    refs = measure.crossings(t, table["v(ref)"], level)
    refs = refs[refs < window[1]]
    divs = measure.crossings(t, table["v(div)"], level)
    every = measure.phase_errors(refs, divs, lead_in + CYCLES)
    log("phase error by cycle, lead-in first (ps): " + " ".join(f"{error * 1e12:.3f}" for error in every))
    errors = every[-CYCLES:]
    outs = measure.crossings(t, table["v(out)"], level)
    outs = outs[(outs >= window[0]) & (outs < window[1])]
    figures = {
        "static_phase_error_ps": abs(measure.static_phase_error(errors)) * 1e12,
        "phase_offset_ps": measure.static_phase_error(errors) * 1e12,
        "initial_error_ps": measure.pair_edges(refs, divs)[0] * 1e12,
        "drift_ps": transistor.phase_drift(errors) * 1e12,
        "phase_pp_ps": measure.swing(errors) * 1e12,
        "phase_pp_detrended_ps": measure.detrended_swing(errors) * 1e12,
        "spur_dbc": measure.spur_dbc(outs, fref),
        "spur_floor_dbc": measure.spur_dbc(outs, FLOOR_RATIO * fref),
        "power_mw": measure.average_power(t, table["i(vdd)"], vdd, *window) * 1e3,
    }

    # Power of each block
    for block, vector in transistor.PROBES.items():
        figures[f"power_{block}_mw"] = measure.drawn_power(t, table[vector], vdd, *window) * 1e3
    total = sum(figures[f"power_{block}_mw"] for block in transistor.BLOCKS)
    figures["power_sum_error_pct"] = (total / figures["power_mw"] - 1) * 100

    # Bias ripple
    ripples = {}
    for net, vector in transistor.BIAS_NETS.items():
        if vector not in table:
            raise measure.MeasurementError(f"the run in lock saved no {vector}")
        ripples[net] = measure.ripple(t, table[vector], *window, name=vector) * 1e6
        figures[f"{net}_pp_uv"] = ripples[net]
    worst, figures["bias_pp_uv"] = measure.largest(ripples)
    log(f"largest bias ripple on {worst}: {figures['bias_pp_uv']:.1f} uV peak to peak")

    # Output clock
    inside = (t >= window[0]) & (t <= window[1])
    out = table["v(out)"][inside]
    rises = measure.transition_times(t[inside], out, EDGE_LOW * vdd, EDGE_HIGH * vdd, rising=True)
    falls = measure.transition_times(t[inside], out, EDGE_LOW * vdd, EDGE_HIGH * vdd, rising=False)
    figures["out_duty_pct"] = measure.duty_cycle(t[inside], out, level)
    figures["out_rise_ps"] = float(np.mean(rises)) * 1e12
    figures["out_fall_ps"] = float(np.mean(falls)) * 1e12
    return figures


def main():
    corner = spice.corner_from_environment()
    ref_edge = transistor.ref_edge_from_environment()
    calibration = transistor.calibrated(corner, REFERENCE_HZ)
    figures = steady_state(corner, calibration, ref_edge=ref_edge)
    spice.figures(figures | {"cpu_minutes": transistor.cpu_minutes()})


if __name__ == "__main__":
    spice.bench(main, "loop")
