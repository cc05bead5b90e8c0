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

# One step limit for the held runs and the step run, the loop bench's. Twice that step moved the lock
# error by 0.85 ps in a study at tt (band 8, trim 4, R1 8.3 kohm), against the 0.3 ps allowed:
#
#   step     lock_error_ps   initial error   largest per-cycle difference   step run, CPU
#   4.4 ps   9.80 ps         99.61 ps        1.27 ps (cycle 41)             16.2 minutes
#   2.2 ps   8.95 ps         99.93 ps                                       28.4 minutes
#
# A later study at tt (band 8, trim 3) passed 2.5 ps, but it saves only about 7% of the step run, and at
# ff it put step_deviation_pct at 19.79% against 19.68%, so we keep 2.2 ps:
#
#   step     lock_error_ps   step_deviation_pct   step run, CPU (quiet host)
#   2.5 ps   8.04 ps         8.14%                14.4 minutes
#   1.25 ps  7.92 ps         8.07%                21.8 minutes
STEP = transistor.STEP


def transistor_step(corner, calibration, fref=REFERENCE_HZ, step=STEP, log=spice.progress):
    """Held runs to the lock voltage, then CYCLES reference cycles from DIV late by PHASE_STEP on the static offset.

    Returns the figures so far and the phase error at each of the CYCLES REF edges.
    """
    period = 1 / fref
    last, figures = transistor.settle_preset(corner, calibration, fref, step, "step", log)

    first = transistor.first_edge(last.div_edges, calibration.phase_offset_s + PHASE_STEP, transistor.REF_EDGE,
                                 last.ref_lag)
    ref_edges = first + period * np.arange(CYCLES + 1)
    log(f"step run at {corner.name}: {CYCLES} REF cycles after a {PHASE_STEP * 1e12:g} ps step")
    table, _, step_minutes = transistor.run_whole(corner, last.setting, 1, step, ref_edges[-1], period, first, "step",
                                                  start=last.start)
    figures["step_cpu_minutes"] = step_minutes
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
