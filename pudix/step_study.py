"""The loop and step benches against the transient's step limit, and the loop bench's lead-in.

`run` is a command bench that signoff starts at each corner. Each step limit runs in its own process and
folder: the held runs at that step, the loop bench's run in lock and the step bench's step run from the
same held runs. The loop run is measured again at shorter lead-ins, which its own lead-in cycles hold.
`table` writes the result of one or both wire variants as a reStructuredText page.
"""

import argparse
import dataclasses
import json
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from pudix import measure, spice
from pudix.bench import loop, step, transistor
from pudix.bench.model import model_step
from pudix.model import ModelError

RESULT = "step_study.json"
LEAD_INS = (5, 10, 15, 20)
FIGURES = ("static_phase_error_ps", "phase_pp_detrended_ps", "drift_ps", "spur_dbc", "spur_floor_dbc", "power_mw")

# A step is taken when every figure moves by less than its bound against half that step
BOUNDS = {"static_phase_error_ps": 0.3, "spur_dbc": 0.5, "lock_error_ps": 0.5, "step_deviation_pct": 1.0}
LOOP_FIGURES = ("static_phase_error_ps", "spur_dbc")
STEP_FIGURES = ("lock_error_ps", "step_deviation_pct")

# phase_swing's limit, and the share of its margin at the full lead-in that a shorter one must keep
SWING_LIMIT_PS = 0.2
SWING_MARGIN_KEPT = 0.5


class StudyError(RuntimeError):
    """A study result that is missing, garbled or can't be compared."""


def picoseconds(text):
    try:
        values = [float(word) * 1e-12 for word in text.split(",") if word.strip()]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of steps in ps") from None
    if not values or min(values) <= 0:
        raise argparse.ArgumentTypeError(f"{text!r} holds no positive step")
    return values


def step_name(limit):
    return f"{limit * 1e12:.3f}".rstrip("0").rstrip(".").replace(".", "p") + "ps"


def one_step(corner, calibration, limit, with_loop, with_step):
    """Held runs, the run in lock and the step run at one step limit, in a folder of its own."""
    corner = dataclasses.replace(corner, folder=corner.folder / step_name(limit))
    log = lambda line: spice.progress(f"[{corner.name} {limit * 1e12:g} ps] {line}")
    fref = loop.REFERENCE_HZ
    result = {"step_ps": round(limit * 1e12, 6)}
    try:
        last, held = transistor.settle_preset(corner, calibration, fref, limit, "study", log)
    except (spice.SimulationError, measure.MeasurementError) as error:
        return result | {"failed": f"held runs: {error}"}
    result["held"] = {name: held[name] for name in ("held_runs", "preset_error_ppm", "held_points",
                                                    "held_cpu_minutes")}
    if with_loop:
        try:
            result["loop"] = loop_part(corner, calibration, last, fref, limit, log)
        except (spice.SimulationError, measure.MeasurementError) as error:
            result["loop"] = {"failed": str(error)}
    if with_step:
        try:
            result["step"] = step_part(corner, calibration, last, fref, limit, log)
        except (spice.SimulationError, measure.MeasurementError) as error:
            result["step"] = {"failed": str(error)}
    return result


def loop_part(corner, calibration, last, fref, limit, log):
    table, ref_edges, figures = loop.locked_run(corner, calibration, last, fref, limit, LEAD_INS[-1], log)
    part = {"points": figures["lock_points"], "cpu_minutes": figures["lock_cpu_minutes"], "lead_in": {}}
    for lead_in in LEAD_INS:
        measured = loop.lock_figures(table, corner.vdd, ref_edges, fref, lead_in, log)
        part["lead_in"][str(lead_in)] = {name: measured[name] for name in FIGURES}
    return part


def step_part(corner, calibration, last, fref, limit, log):
    figures, errors = step.step_run(corner, calibration, last, fref, limit, log)
    try:
        model_errors = model_step(calibration, step.PHASE_STEP, step.CYCLES)
    except ModelError as error:
        raise spice.SimulationError(f"model step response: {error}") from None
    return {"points": figures["step_points"], "cpu_minutes": figures["step_cpu_minutes"],
            "lock_error_ps": figures["lock_error_ps"], "step_deviation_pct": step.deviation_pct(errors, model_errors),
            "errors_ps": [error * 1e12 for error in errors]}


def run(arguments):
    transistor.PRESET_PPM = arguments.preset_ppm
    corner = spice.corner_from_environment()
    calibration = transistor.calibrated(corner, loop.REFERENCE_HZ)
    limits = sorted(set(arguments.loop_steps) | set(arguments.step_steps))
    with ProcessPoolExecutor(arguments.jobs) as pool:
        futures = [pool.submit(one_step, corner, calibration, limit, limit in arguments.loop_steps,
                               limit in arguments.step_steps) for limit in limits]
        results = [future.result() for future in futures]
    (corner.folder / RESULT).write_text(json.dumps({"corner": corner.name, "steps": results}, indent=1) + "\n")
    for result in results:
        if "failed" in result:
            spice.progress(f"{result['step_ps']:g} ps: {result['failed']}")
    spice.figures({"cpu_minutes": transistor.cpu_minutes()})


# Reading the results

def read(folder):
    """{corner: {step in ps: result}} from the step_study.json files under a run folder."""
    found = sorted(Path(folder).glob(f"spec/step_study/*/{RESULT}"))
    if not found:
        raise StudyError(f"{folder} holds no {RESULT}")
    corners = {}
    for path in found:
        try:
            data = json.loads(path.read_text())
            corners[data["corner"]] = {float(result["step_ps"]): result for result in data["steps"]}
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise StudyError(f"{path} can't be read: {error}") from None
    return corners


def figure(result, name, lead_in=LEAD_INS[-1]):
    """One figure of one step's result, from its loop run at the lead-in or from its step run. None where the
    held runs or that run failed."""
    if "failed" in result:
        return None
    key = "step" if name in STEP_FIGURES else "loop"
    part = result.get(key)
    if part is None:
        raise StudyError(f"the {result.get('step_ps')} ps result holds no {key} run")
    if "failed" in part:
        return None
    try:
        return float(part[name] if key == "step" else part["lead_in"][str(lead_in)][name])
    except (KeyError, TypeError, ValueError):
        raise StudyError(f"the {result.get('step_ps')} ps result holds no {name}") from None


def moves(results, coarse, names):
    """How far each figure moves from half the coarse step to the coarse step, or None where either failed."""
    half = coarse / 2
    matches = [limit for limit in results if abs(limit - half) < 1e-6]
    if coarse not in results or not matches:
        raise StudyError(f"the study has no run at {coarse:g} ps and at {half:g} ps")
    fine = results[matches[0]]
    out = {}
    for name in names:
        a, b = figure(results[coarse], name), figure(fine, name)
        out[name] = None if a is None or b is None else a - b
    return out


def passes(change):
    """Every figure moved, and by less than its bound."""
    return all(value is not None and abs(value) < BOUNDS[name] for name, value in change.items())


def coarsest(corners, names):
    """The coarsest step whose figures move within their bounds against half that step, at every corner."""
    candidates = None
    for results in corners.values():
        steps = {limit for limit in results if any(abs(other - limit / 2) < 1e-6 for other in results)}
        candidates = steps if candidates is None else candidates & steps
    if not candidates:
        raise StudyError("no step has a run at half its size at every corner")
    for limit in sorted(candidates, reverse=True):
        if all(passes(moves(results, limit, names)) for results in corners.values()):
            return limit
    return None


def swing_bound(swing_at_full):
    """The largest detrended swing that keeps the share of phase_swing's margin at the full lead-in."""
    return SWING_LIMIT_PS - SWING_MARGIN_KEPT * (SWING_LIMIT_PS - swing_at_full)


def shortest_lead_in(variants, limit):
    """The shortest lead-in that keeps half of phase_swing's margin at every corner of every variant at a step."""
    for lead_in in LEAD_INS:
        ok = True
        for corners in variants.values():
            for results in corners.values():
                if limit not in results:
                    raise StudyError(f"a corner has no run at {limit:g} ps")
                full = figure(results[limit], "phase_pp_detrended_ps", LEAD_INS[-1])
                swing = figure(results[limit], "phase_pp_detrended_ps", lead_in)
                drift = figure(results[limit], "drift_ps", lead_in)
                if full is None or swing is None or swing > swing_bound(full) or abs(drift) > loop.DRIFT_PS:
                    ok = False
        if ok:
            return lead_in
    return None


def cell(value, form="{:.3g}", unit=""):
    return "failed" if value is None else form.format(value) + unit


def _rows(title, head, rows):
    out = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for cells in [head, *rows]:
        out += ["   * - " + cells[0]] + [f"     - {value}".rstrip() for value in cells[1:]]
    return out + [""]


def _shown(result, name, form, unit, lead_in=LEAD_INS[-1]):
    """A figure for the table: 'not run' where the study made no such run."""
    if "failed" not in result and ("step" if name in STEP_FIGURES else "loop") not in result:
        return "not run"
    return cell(figure(result, name, lead_in), form, unit)


def cpu(result):
    """CPU minutes of one step's held runs and long runs."""
    parts = [result.get("held", {}).get("held_cpu_minutes", 0.0)]
    parts += [result[name].get("cpu_minutes", 0.0) for name in ("loop", "step") if name in result]
    return sum(parts)


def runs_table(variant, corner, results):
    head = ["Step", "Held runs, last error", "Static phase error", "Spur",
            "Detrended swing, lead-in " + " / ".join(str(lead_in) for lead_in in LEAD_INS), "Lock error",
            "Model agreement", "Time points, held / locked / step", "CPU minutes"]
    rows = []
    for limit in sorted(results):
        result = results[limit]
        if "failed" in result:
            rows.append([f"{limit:g} ps", result["failed"], "", "", "", "", "", "", ""])
            continue
        swings = "not run" if "loop" not in result else " / ".join(
            _shown(result, "phase_pp_detrended_ps", "{:.3f}", "", lead_in) for lead_in in LEAD_INS) + " ps"
        points = " / ".join(str(part["points"]) if "points" in part else "-" for part in
                            ({"points": result["held"]["held_points"]}, result.get("loop", {}), result.get("step", {})))
        rows.append([f"{limit:g} ps", f"{result['held']['held_runs']}, {result['held']['preset_error_ppm']:+.1f} ppm",
                     _shown(result, "static_phase_error_ps", "{:.3f}", " ps"),
                     _shown(result, "spur_dbc", "{:.2f}", " dBc"), swings,
                     _shown(result, "lock_error_ps", "{:.3f}", " ps"),
                     _shown(result, "step_deviation_pct", "{:.2f}", "%"), points, f"{cpu(result):.1f}"])
    return _rows(f"Runs at {corner}, {variant}", head, rows)


def lead_in_table(variants):
    """The detrended swing and the drift at each lead-in, against the bound from the full lead-in."""
    rows = []
    for variant, corners in variants.items():
        for corner, results in sorted(corners.items()):
            for limit in sorted(results):
                result = results[limit]
                if "loop" not in result or figure(result, "phase_pp_detrended_ps") is None:
                    continue
                bound = swing_bound(figure(result, "phase_pp_detrended_ps"))
                cells = [variant, corner, f"{limit:g} ps", f"{bound:.3f} ps"]
                for lead_in in LEAD_INS:
                    swing = figure(result, "phase_pp_detrended_ps", lead_in)
                    drift = figure(result, "drift_ps", lead_in)
                    cells.append(f"{swing:.3f} / {drift:+.2f} ps")
                rows.append(cells)
    head = ["Runs", "Corner", "Step", "Swing allowed"] + [f"Swing / drift, lead-in {lead_in}" for lead_in in LEAD_INS]
    return _rows("Detrended swing and drift of the measured cycles by lead-in", head, rows)


def moves_table(variant, corners, names):
    """Each step with a run at half its size, by corner: how far every figure moves, and whether it passes."""
    rows = []
    steps = sorted({limit for results in corners.values() for limit in results}, reverse=True)
    for limit in steps:
        for corner, results in sorted(corners.items()):
            try:
                change = moves(results, limit, names)
            except StudyError:
                continue
            rows.append([f"{limit:g} ps", corner] + [cell(change[name], "{:+.3f}") for name in names]
                        + ["yes" if passes(change) else "no"])
    head = ["Step against half", "Corner"] + [f"{name} (bound {BOUNDS[name]:g})" for name in names] + ["Within"]
    return _rows(f"Moves against half the step, {variant}", head, rows) if rows else []


def choice_table(variant, with_loop, with_step):
    """The coarsest step within the bounds at each corner, for the loop and the step bench."""
    rows = []
    for corner in sorted(set(with_loop) | set(with_step)):
        cells = [corner]
        for results, names in ((with_loop.get(corner, {}), LOOP_FIGURES), (with_step.get(corner, {}), STEP_FIGURES)):
            try:
                limit = coarsest({corner: results}, names)
                cells.append("none" if limit is None else f"{limit:g} ps")
            except StudyError:
                cells.append("no run at half a step")
        if any(value != "no run at half a step" for value in cells[1:]):
            rows.append(cells)
    head = ["Corner", "Loop bench", "Step bench"]
    return _rows(f"Coarsest step within the bounds, {variant}", head, rows) if rows else []


def table(variants, name):
    lines = [f".. Generated by python3 -m pudix.step_study table (pudix/step_study.py) from {name}.",
             ".. Do not edit by hand: rerun make step-study.", ""]
    for variant, corners in variants.items():
        for corner, results in sorted(corners.items()):
            lines += runs_table(variant, corner, results)
        with_loop = {corner: {limit: result for limit, result in results.items()
                              if "loop" in result or "failed" in result} for corner, results in corners.items()}
        with_step = {corner: {limit: result for limit, result in results.items()
                              if "step" in result or "failed" in result} for corner, results in corners.items()}
        lines += moves_table(variant, with_loop, LOOP_FIGURES)
        lines += moves_table(variant, with_step, STEP_FIGURES)
        lines += choice_table(variant, with_loop, with_step)
    lines += lead_in_table(variants)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    start = commands.add_parser("run")
    start.add_argument("--loop-steps", type=picoseconds, default=[])
    start.add_argument("--step-steps", type=picoseconds, default=[])
    start.add_argument("--jobs", type=int, default=3)
    start.add_argument("--preset-ppm", type=float, default=transistor.PRESET_PPM,
                       help="held runs go on until OUT is this close to 16 times REF")
    write = commands.add_parser("table")
    write.add_argument("runs", nargs="+", help="VARIANT=FOLDER; folders of one variant may hold other corners")
    write.add_argument("--name", required=True)
    write.add_argument("--output", type=Path, required=True)
    arguments = parser.parse_args(argv)
    if arguments.command == "run":
        spice.bench(lambda: run(arguments), "step_study")
        return
    try:
        variants = {}
        for entry in arguments.runs:
            variant, _, folder = entry.partition("=")
            if not variant or not folder:
                raise StudyError(f"{entry!r} is not VARIANT=FOLDER")
            for corner, results in read(folder).items():
                if corner in variants.setdefault(variant, {}):
                    raise StudyError(f"two folders give {variant} at {corner}")
                variants[variant][corner] = results
        arguments.output.write_text(table(variants, arguments.name))
    except StudyError as error:
        sys.exit(f"step study: {error}")


if __name__ == "__main__":
    main()
