"""A 100 ps phase step on the whole IP on transistors, against the model's step response from the same state."""

import numpy as np

from pudix import measure, spice
from pudix.bench import transistor
from pudix.bench.model import model_step
from pudix.model import ModelError

REFERENCE_HZ = 250e6
PHASE_STEP = 100e-12
CYCLES = 60
FINAL_CYCLES = 20
CHARGE_LEAST = 5e-12

# Step limit by corner: the coarsest studied step that moves the lock error by under 0.5 ps and the model
# agreement by under 1 point against half that step (design notes, CI cost). At ff no studied step
# meets it, and 2.2 ps is kept: it moves the lock error by 0.62 ps against 1.1 ps.
STEPS = {"tt": 4.4e-12, "ss": 3.3e-12, "ff": 2.2e-12}


def transistor_step(corner, calibration, fref=REFERENCE_HZ, step=None, log=spice.progress):
    """Held runs to the lock voltage, then CYCLES reference cycles from DIV late by PHASE_STEP on the static offset.

    Returns the figures so far and the phase error at each of the CYCLES REF edges.
    """
    step = transistor.per_corner(STEPS, corner) if step is None else step
    last, figures = transistor.settle_preset(corner, calibration, fref, step, "step", log)
    figures["step_limit_ps"] = step * 1e12
    run_figures, errors = step_run(corner, calibration, last, fref, step, log)
    figures |= run_figures
    figures["time_points"] = figures["held_points"] + figures["step_points"]
    return figures, errors


def step_run(corner, calibration, last, fref, step, log=spice.progress):
    """The step run from the last held run. Returns its figures and the phase error at each REF edge."""
    period = 1 / fref
    first = transistor.first_edge(last.div_edges, calibration.phase_offset_s + PHASE_STEP, transistor.REF_EDGE,
                                 last.ref_lag)
    ref_edges = first + period * np.arange(CYCLES + 1)
    log(f"step run at {corner.name}: {CYCLES} REF cycles after a {PHASE_STEP * 1e12:g} ps step")
    table, _, step_minutes = transistor.run_whole(corner, last.setting, 1, step, ref_edges[-1], period, first, "step",
                                                  start=last.start)
    figures = {"step_cpu_minutes": step_minutes, "step_points": int(table["time"].size)}
    level = corner.vdd / 2
    refs = measure.crossings(table["time"], table["v(ref)"], level)
    divs = measure.crossings(table["time"], table["v(div)"], level)
    errors = measure.phase_errors(refs[refs < ref_edges[-1] - period / 2], divs, CYCLES)
    figures["initial_error_ps"] = errors[0] * 1e12
    figures["lock_error_ps"] = measure.peak_phase_error(errors[-FINAL_CYCLES:]) * 1e12
    figures |= charge_figures(table, refs[refs < ref_edges[-1] - period / 2][-CYCLES:], errors, calibration)
    return figures, errors


def charge_figures(table, refs, errors, calibration):
    """The filter's charge per cycle against Icp times the phase error, over the cycles with more than
    CHARGE_LEAST of error. The error is taken from the model's static offset, where the pump's net
    charge is zero.
    """
    blocks = calibration.blocks
    edges, charges = measure.filter_charges(table["time"], table["v(xdut.vc1)"], table["v(xdut.vctrl)"], refs,
                                            blocks.c1, blocks.c2)
    kept = np.isin(refs, edges)
    _, ratios = measure.charge_ratios(charges, np.asarray(errors)[kept], blocks.icp[calibration.trim],
                                      calibration.phase_offset_s, CHARGE_LEAST)
    return {"charge_ratio_worst_pct": measure.worst_ratio_pct(ratios), "charge_ratio_min": float(np.min(ratios)),
            "charge_ratio_max": float(np.max(ratios))}


def deviation_pct(errors, model_errors, initial=PHASE_STEP):
    """Largest difference of two step responses, cycle by cycle, in percent of the initial error."""
    errors = np.asarray(errors, dtype=float)
    model_errors = np.asarray(model_errors, dtype=float)
    if errors.ndim != 1 or errors.shape != model_errors.shape or errors.size == 0:
        raise measure.MeasurementError(f"step responses of {errors.size} and {model_errors.size} cycles")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(model_errors))):
        raise measure.MeasurementError("a step response holds a value that is not finite")
    if not initial > 0:
        raise measure.MeasurementError("the initial error must be positive")
    return float(np.max(np.abs(errors - model_errors)) / initial * 100)


def write_errors(path, errors, model_errors, fref):
    lines = ["cycle,time_s,transistor_s,model_s"]
    lines += [f"{index},{index / fref:.6e},{error:.6e},{model:.6e}"
              for index, (error, model) in enumerate(zip(errors, model_errors))]
    path.write_text("\n".join(lines) + "\n")


def main():
    corner = spice.corner_from_environment()
    calibration = transistor.calibrated(corner, REFERENCE_HZ)
    figures, errors = transistor_step(corner, calibration)
    try:
        model_errors = model_step(calibration, PHASE_STEP, CYCLES)
    except ModelError as error:
        raise spice.SimulationError(f"model step response: {error}") from None
    write_errors(corner.folder / "step_errors.csv", errors, model_errors, REFERENCE_HZ)
    figures["step_deviation_pct"] = deviation_pct(errors, model_errors)
    figures["model_lock_error_ps"] = measure.peak_phase_error(model_errors[-FINAL_CYCLES:]) * 1e12
    spice.figures(figures | {"cpu_minutes": transistor.cpu_minutes()})


if __name__ == "__main__":
    spice.bench(main, "step")
