"""CPU time of every bench point and planted fault, and the time points of the loop and step points, in the two
wire variants' sign-off runs."""

import argparse
import json
import math
import re
import sys
import tomllib
from pathlib import Path

from pudix.wire_margins import kept_text

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "doc" / "bench_times.rst"
CONFIG = ROOT / "signoff" / "pudix.toml"
END = ".. The text below is written by hand. pudix/bench_times.py keeps it when it writes the table above."

# CPU minutes a point in the plan's bench table
BUDGET = {"ring": 2, "pfd": 1.2, "mismatch": 10, "model": 10, "loop": 20, "step": 15, "logic": 3, "flow": 10}

# signoff's own limit on a bench run when its [[bench]] sets none, and the share of it that the measured CPU
# may take
DEFAULT_MINUTES = 30
HEADROOM = 2

# Reference deck's CPU seconds on the fastest host seen, and how many times slower the slowest host seen is
FASTEST_HOST_DECK_S = 12.0
SLOWEST_HOST_FACTOR = 2.7

DECK_LOG = Path("spec") / "reference_deck" / "tt" / "command.log"

# figure of the long run after the held runs, by bench
LONG_RUN = {"loop": "lock_points", "step": "step_points"}


class TimesError(RuntimeError):
    """A run folder whose bench logs or report can't be read."""


def figure(log, name):
    """A positive figure that a bench printed exactly once in its command log."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", Path(log).read_text(), re.MULTILINE)
    if len(found) != 1:
        raise TimesError(f"{log} prints {name} {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise TimesError(f"{log} prints {name} = {found[0]}") from None
    if not (math.isfinite(value) and value > 0):
        raise TimesError(f"{log} prints {name} = {found[0]}")
    return value


def minutes(log):
    """The cpu_minutes figure that a bench printed in its command log."""
    return figure(log, "cpu_minutes")


def deck_seconds(folder):
    """The reference deck's CPU seconds, from the run folder of make reference-deck."""
    log = Path(folder) / DECK_LOG
    if not log.is_file():
        raise TimesError(f"{log} is missing")
    return figure(log, "reference_cpu_s")


def units(minutes, deck):
    """CPU minutes in reference-deck units, for a deck of the given CPU seconds."""
    return minutes * 60 / deck


def slowest_host_minutes(wall, deck):
    """Wall minutes of a run whose deck took the given CPU seconds, scaled to the slowest host seen."""
    return wall * SLOWEST_HOST_FACTOR * FASTEST_HOST_DECK_S / deck


def _count(log, name):
    value = figure(log, name)
    if value != int(value):
        raise TimesError(f"{log} prints {name} = {value:g}, not a whole number")
    return int(value)


def _points(spec):
    times = {}
    for log in sorted(spec.glob("*/*/command.log")):
        times.setdefault(log.parent.parent.name, {})[log.parent.name] = minutes(log)
    return times


def collect(run):
    """{bench: {point: CPU minutes}} from the spec folder of one signoff run."""
    spec = Path(run) / "spec"
    if not spec.is_dir():
        raise TimesError(f"{spec} is missing")
    times = _points(spec)
    if not times:
        raise TimesError(f"{spec} holds no bench log")
    return times


def collect_faults(run):
    """{fault: CPU minutes of its reruns} from the faults folder of one signoff run."""
    faults = Path(run) / "faults"
    if not faults.is_dir():
        raise TimesError(f"{faults} is missing")
    found = {}
    for folder in sorted(path for path in faults.iterdir() if path.is_dir()):
        times = _points(folder / "run" / "spec")
        if not times:
            raise TimesError(f"{folder} holds no bench log of its rerun")
        found[folder.name] = sum(value for points in times.values() for value in points.values())
    if not found:
        raise TimesError(f"{faults} holds no fault")
    return found


def time_points(log, bench):
    """{"held", "long", "total"}: whole-IP time points of one loop or step point."""
    counts = {"held": _count(log, "held_points"), "long": _count(log, LONG_RUN[bench]),
              "total": _count(log, "time_points")}

    # The benches print six significant digits, so a total over a million points can be off their sum by rounding.
    if not math.isclose(counts["total"], counts["held"] + counts["long"], rel_tol=1e-5):
        raise TimesError(f"{log} prints time_points = {counts['total']}, not held_points plus {LONG_RUN[bench]}")
    return counts


def collect_points(run):
    """{bench: {point: time points}} of the loop and step benches in the spec folder of one signoff run."""
    spec = Path(run) / "spec"
    if not spec.is_dir():
        raise TimesError(f"{spec} is missing")
    found = {}
    for bench in LONG_RUN:
        logs = sorted((spec / bench).glob("*/command.log"))
        if not logs:
            raise TimesError(f"{spec / bench} holds no bench log")
        found[bench] = {log.parent.name: time_points(log, bench) for log in logs}
    return found


def wall_minutes(run):
    """{check: wall minutes} of the spec and faults checks, from the run's report.json."""
    path = Path(run) / "report.json"
    try:
        checks = json.loads(path.read_text())["checks"]
        found = {name: float(checks[name]["seconds"]) / 60 for name in ("spec", "faults")}
    except FileNotFoundError:
        raise TimesError(f"{path} is missing") from None
    except (ValueError, KeyError, TypeError):
        raise TimesError(f"{path} gives no seconds for the spec and faults checks") from None
    if not all(value >= 0 for value in found.values()):
        raise TimesError(f"{path} gives a negative time")
    return found


def limits(config=CONFIG):
    """{bench: minutes} that signoff allows a run of each bench."""
    try:
        benches = tomllib.loads(Path(config).read_text())["bench"]
    except (FileNotFoundError, tomllib.TOMLDecodeError, KeyError):
        raise TimesError(f"{config} lists no [[bench]]") from None
    return {bench["name"]: bench.get("minutes", DEFAULT_MINUTES) for bench in benches}


def short_limits(times, allowed):
    """(bench, limit, worst point) of every bench whose limit is under HEADROOM times its worst point."""
    short = []
    for run in times:
        for bench, points in run.items():
            worst = max(points.values())
            if bench not in allowed:
                raise TimesError(f"bench {bench} is not in the configuration")
            if allowed[bench] < HEADROOM * worst:
                short.append((bench, allowed[bench], worst))
    return sorted(set(short))


def span(values, text=lambda value: f"{value:.3g}"):
    low, high = text(min(values)), text(max(values))
    return low if low == high else f"{low} to {high}"


def _decks(value):
    return f"{value:.0f}" if value >= 1000 else f"{value:.3g}"


def _rows(head, rows):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [head, *rows]:
        out += ["   * - " + cells[0]] + [f"     - {cell}".rstrip() for cell in cells[1:]]
    return out


def table(nominal, double, allowed=None):
    head = ["Bench", "Points", "Nominal, a point", "Nominal, total", "Doubled, a point", "Doubled, total", "Budget a point"]
    if allowed is not None:
        head.append("signoff minutes")
    rows, totals = [], [0.0, 0.0]
    for bench in sorted(set(nominal) | set(double), key=_bench_order):
        cells = [bench, str(max(len(nominal.get(bench, {})), len(double.get(bench, {}))))]
        for index, run in enumerate((nominal, double)):
            values = list(run.get(bench, {}).values())
            cells += [span(values), f"{sum(values):.3g}"] if values else ["not run", ""]
            totals[index] += sum(values)
        cells.append(f"{BUDGET[bench]:g}" if bench in BUDGET else "")
        if allowed is not None:
            cells.append(f"{allowed[bench]:g}")
        rows.append(cells)
    rows.append(["all benches", "", "", f"{totals[0]:.3g}", "", f"{totals[1]:.3g}", ""] + ([""] if allowed else []))
    return _rows(head, rows)


def _bench_order(name):
    return (list(BUDGET).index(name) if name in BUDGET else 99, name)


def units_table(nominal, double, deck, faults=None):
    rows, totals = [], [0.0, 0.0]
    for bench in sorted(set(nominal) | set(double), key=_bench_order):
        cells = [bench]
        for index, run in enumerate((nominal, double)):
            values = [units(value, deck) for value in run.get(bench, {}).values()]
            cells += [span(values, _decks), _decks(sum(values))] if values else ["not run", ""]
            totals[index] += sum(values)
        rows.append(cells)
    rows.append(["all benches", "", _decks(totals[0]), "", _decks(totals[1])])
    if faults is not None:
        planted = [units(sum(run.values()), deck) for run in faults]
        rows.append(["all faults", "", _decks(planted[0]), "", _decks(planted[1])])
        rows.append(["all with faults", "", _decks(totals[0] + planted[0]), "", _decks(totals[1] + planted[1])])
    head = ["Bench", "Nominal, a point", "Nominal, total", "Doubled, a point", "Doubled, total"]
    return _rows(head, rows)


def grand_units(nominal, double, deck, faults):
    """Reference-deck units of both variants' benches and faults together."""
    cpu = sum(value for run in (nominal, double) for points in run.values() for value in points.values())
    return units(cpu + sum(sum(run.values()) for run in faults), deck)


def points_table(nominal, double):
    rows = []
    for bench in LONG_RUN:
        for point in sorted(set(nominal.get(bench, {})) | set(double.get(bench, {}))):
            cells = [bench, point]
            for run in (nominal, double):
                counts = run.get(bench, {}).get(point)
                cells += [str(counts[part]) for part in ("held", "long", "total")] if counts else ["not run", "", ""]
            rows.append(cells)
    head = ["Bench", "Point", "Nominal, held runs", "Nominal, long run", "Nominal, total",
            "Doubled, held runs", "Doubled, long run", "Doubled, total"]
    return _rows(head, rows)


def all_time_points(nominal, double):
    return sum(counts["total"] for run in (nominal, double) for points in run.values() for counts in points.values())


def faults_table(nominal, double):
    rows = [[fault, *(f"{run[fault]:.3g}" if fault in run else "not planted" for run in (nominal, double))]
            for fault in sorted(set(nominal) | set(double))]
    rows.append(["all faults", f"{sum(nominal.values()):.3g}", f"{sum(double.values()):.3g}"])
    return _rows(["Fault", "Nominal, CPU minutes", "Doubled, CPU minutes"], rows)


def summary(spec, faults, walls, cores=2, deck=None):
    """Totals and wall times of both variants, with the least wall time on a machine of the given cores and,
    given the reference deck's CPU seconds, the wall time on the slowest host seen."""
    cpu = [sum(value for points in run.values() for value in points.values()) + sum(fault.values())
           for run, fault in zip(spec, faults)]
    longest = max(value for run in spec for points in run.values() for value in points.values())
    total = sum(cpu)
    wall = max(sum(run.values()) for run in walls)
    figures = {"cpu": total, "nominal": cpu[0], "double": cpu[1], "wall": wall,
               "spec_wall": [run["spec"] for run in walls], "faults_wall": [run["faults"] for run in walls],
               "least": max(total / cores, longest), "cores": cores}
    if deck is not None:
        figures |= {"deck": deck, "slowest": slowest_host_minutes(wall, deck)}
    return figures


def summary_text(figures):
    nominal_spec, double_spec = figures["spec_wall"]
    nominal_faults, double_faults = figures["faults_wall"]
    text = [
        f"Both variants with their faults took {figures['cpu']:.0f} CPU minutes ({figures['nominal']:.0f} nominal and "
        f"{figures['double']:.0f} doubled).",
        f"The spec check took {nominal_spec:.0f} and {double_spec:.0f} minutes of wall time and the faults check "
        f"{nominal_faults:.0f} and {double_faults:.0f},",
        f"so the longer variant's sign-off took {figures['wall']:.0f} minutes. On {figures['cores']} cores the same "
        f"work needs at least {figures['least']:.0f} minutes,",
        "the CPU minutes over the cores, since no bench point can run faster than its own CPU.",
    ]
    if "deck" in figures:
        slowest = SLOWEST_HOST_FACTOR * FASTEST_HOST_DECK_S
        text += [
            "",
            f"The reference deck took {figures['deck']:.3g} CPU seconds in this run, against {FASTEST_HOST_DECK_S:g} "
            f"on the fastest host seen",
            f"and {slowest:.3g} on the slowest, which is {SLOWEST_HOST_FACTOR:g} times slower. Scaling this run's "
            "wall time by the deck's CPU,",
            f"we estimate that the longer variant's sign-off would take {figures['slowest']:.0f} minutes on the "
            "slowest host. This is",
            "an estimate only, because the benches need not slow down as much as the deck does.",
        ]
    return text


def document(nominal, double, name, kept, faults=None, walls=None, allowed=None, deck=None, points=None):
    title = "Bench times"
    text = [
        title, "=" * len(title), "",
        "Generated by ``python3 -m pudix.bench_times`` (pudix/bench_times.py) from the ``cpu_minutes`` figure that",
        "each bench prints (process time of the script and of its ngspice and Icarus runs) in the spec and faults",
        f"checks of two sign-off runs: {name}. Do not edit the tables by hand: rerun the generator.", "",
    ]
    text += table(nominal, double, allowed)
    if faults is not None:
        text += ["", "Each planted fault reruns its row's bench at every corner on a patched copy.", ""]
        text += faults_table(*faults)
    if deck is not None:
        text += [
            "", "In reference-deck units, a point's CPU seconds are divided by the CPU seconds of the reference deck",
            f"(a 3 ns held run of the whole IP at tt, run alone before the sign-off runs), {deck:.3g} seconds in this "
            "run. Runs on",
            "different hosts compare in these units.", "",
        ]
        text += units_table(nominal, double, deck, faults)
        if faults is not None:
            grand = grand_units(nominal, double, deck, faults)
            text += ["", f"Both variants with their faults come to {_decks(grand)} reference decks."]
    if points is not None:
        text += [
            "", "Each loop and step point runs the whole IP in held runs and then in one long run (the locked run of "
            "the loop",
            "bench, the phase-step run of the step bench). The table gives the time points of each.", "",
        ]
        text += points_table(*points)
        text += ["", f"The loop and step points of both variants' spec checks took {all_time_points(*points)} "
                 "time points of the whole IP."]
    if walls is not None:
        text += [""] + summary_text(summary((nominal, double), faults, walls, deck=deck))
    if allowed is not None:
        short = short_limits((nominal, double), allowed)
        text += ["", f"signoff's minutes for a bench must be at least {HEADROOM} times its worst point's CPU."]
        text += [f"Bench {bench} has {limit:g} minutes against {worst:.3g} CPU minutes at its worst point, too few."
                 for bench, limit, worst in short] or ["Every bench has that."]
    return "\n".join(text + ["", END, ""]) + kept


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pudix.bench_times", description=__doc__)
    parser.add_argument("nominal", help="signoff output folder of the nominal-wire run")
    parser.add_argument("double", help="signoff output folder of the doubled-wire run")
    parser.add_argument("--reference", required=True, help="run folder of make reference-deck in the same CI run")
    parser.add_argument("--name", required=True, help="what made the runs (commit, command)")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--output", default=OUTPUT)
    args = parser.parse_args(argv)
    try:
        nominal, double = collect(args.nominal), collect(args.double)
        faults = collect_faults(args.nominal), collect_faults(args.double)
        walls = wall_minutes(args.nominal), wall_minutes(args.double)
        points = collect_points(args.nominal), collect_points(args.double)
        deck = deck_seconds(args.reference)
        allowed = limits(args.config)
        output = Path(args.output)
        text = document(nominal, double, args.name, kept_text(output, END), faults, walls, allowed, deck, points)
    except TimesError as error:
        print(f"bench times: {error}", file=sys.stderr)
        return 1
    output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
