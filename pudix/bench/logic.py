"""Logic bench: the controller's cocotb scenarios around the loop model, and the Icarus reset test."""

import importlib
import math
import os
import resource
import sys
import traceback
from pathlib import Path

from pudix import cosim, spice

SCENARIOS = spice.ROOT / "tests" / "logic"
MODULES = ("cold_start", "calibration", "clocks", "lock_detector", "temperature", "registers")
LOG = "logic.log"
OWN_FIGURES = ("failures", "cases", "unknown_outputs", "cpu_minutes")


def cpu_minutes():
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total / 60


def scenarios(context, log):
    """Every case of every scenario module, in order, and whether every module could build its cases
    (a module whose block figures are missing is logged and left out)."""
    found = []
    complete = True
    for name in MODULES:
        try:
            found += importlib.import_module(name).cases(context)
        except Exception as error:
            log.append(f"NOT RUN scenario module {name}: {type(error).__name__}: {error}")
            complete = False
    names = [case.name for case in found]
    if len(set(names)) != len(names):
        raise cosim.CosimError("two logic cases share a name")
    return found, complete


def checked_figures(name, values):
    """A case's figures as {name: float}, raising CosimError on anything else."""
    if not isinstance(values, dict) or not values:
        raise cosim.CosimError(f"{name}: the case measured no figures")
    found = {}
    for figure, value in values.items():
        if not isinstance(figure, str) or not figure or figure in OWN_FIGURES:
            raise cosim.CosimError(f"{name}: figure name {figure!r} is not a text of the case's own")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise cosim.CosimError(f"{name}: figure {figure} is {value!r}, not a finite number")
        found[figure] = float(value)
    return found


def least_figures(measured):
    """Each figure's least value over the cases' figure records."""
    least = {}
    for values in measured:
        for name, value in values.items():
            least[name] = min(least.get(name, math.inf), value)
    return least


def judge(case, runs, log):
    """The case's checks as (name, passed, detail) and its figures, or None when the case could not be judged."""
    from scenario import Checks

    checks = Checks(case.name)
    broken = [run for run in runs if isinstance(run, Exception)]
    if broken:
        log.append(f"NOT RUN {case.name}: {broken[0]}")
        return None
    try:
        unknown = [run.record["unknown"][0] for run in runs if run.record["unknown"]]
        checks.expect("outputs known after reset", not unknown, f"first unknown {unknown[0]}" if unknown else "")
        before = len(checks.results)
        if not unknown:
            case.check(runs, checks.expect)
    except Exception:
        log.append(f"NOT RUN {case.name}: check raised\n{traceback.format_exc(limit=4)}")
        return None
    if not unknown and len(checks.results) == before:
        log.append(f"NOT RUN {case.name}: its check judged nothing")
        return None

    # A passing case whose figures can't be had is not judged, so the bench fails. A failed case counts as a
    # failure without them: a loop that never locks has no band to take a room from.
    values = {}
    if case.measure is not None:
        try:
            values = checked_figures(case.name, case.measure(runs))
        except Exception:
            if any(not passed for _, passed, _ in checks.results):
                log.append(f"{case.name}: figures not measured, because the case failed\n"
                           f"{traceback.format_exc(limit=4)}")
                return checks.results, None
            log.append(f"NOT RUN {case.name}: figures can't be measured\n{traceback.format_exc(limit=4)}")
            return None
    return checks.results, values


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise spice.SimulationError("SIGNOFF_DIR is not set")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    log = []

    # cocotb scenarios, all in one Icarus session
    sys.path.insert(0, str(SCENARIOS))
    from scenario import Context

    cases, complete = scenarios(Context(folder / "blocks"), log)
    incomplete = not complete
    plans = [plan for case in cases for plan in case.plans]
    runs = cosim.run_plans(plans, folder / "cosim", keep_errors=True)

    failures = judged = unmeasured = 0
    position = 0
    measured = []
    for case in cases:
        own = runs[position:position + len(case.plans)]
        position += len(case.plans)
        judged_case = judge(case, own, log)
        if judged_case is None:
            incomplete = True
            continue
        results, values = judged_case
        if values is None:
            unmeasured += 1
        else:
            measured.append(values)
        judged += 1
        failed = [(name, detail) for name, passed, detail in results if not passed]
        seconds = sum(run.record.get("cpu_s", 0.0) for run in own)
        log.append(f"{'FAIL' if failed else 'pass'} {case.name}: {len(results)} checks, {seconds:.1f} CPU s")
        for name, passed, detail in results:
            log.append(f"  {'pass' if passed else 'FAIL'} {name}" + (f" ({detail})" if detail else ""))
        for name, value in (values or {}).items():
            log.append(f"  figure {name} = {value:.6g}")
        for name, detail in failed:
            print(f"logic check failed: {name} ({detail})", file=sys.stderr)
        failures += len(failed)

    if unmeasured:
        log.append(f"least figures left out: {unmeasured} failed cases gave none")

    # Icarus reset test
    from pudix import rtl

    try:
        unknown = rtl.reset_test(folder / "reset")
        log.append(f"{'pass' if unknown == 0 else 'FAIL'} reset test: {unknown} unknown outputs")
    except rtl.RtlError as error:
        log.append(f"NOT RUN reset test: {error}")
        unknown = None
        incomplete = True

    (folder / LOG).write_text("\n".join(log) + "\n")
    for line in log:
        if line.startswith("NOT RUN"):
            print(f"logic bench: {line}", file=sys.stderr)

    figures = {"failures": failures, "cases": judged + (unknown is not None)}
    if unknown is not None:
        figures["unknown_outputs"] = unknown
    # A least figure over only the cases that could be measured would read as the whole bench's, so none is given
    if not unmeasured:
        figures.update(least_figures(measured))
    figures["cpu_minutes"] = cpu_minutes()
    spice.figures(figures)
    if incomplete:
        raise cosim.CosimError(f"some logic cases could not run (see {folder / LOG})")


if __name__ == "__main__":
    spice.bench(main, "logic")
