"""Margin of every specification row with the detector and pump wire loads at their estimate and doubled."""

import argparse
import csv
import json
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "pudix.limits.toml"
OUTPUT = ROOT / "doc" / "wire_margins.rst"
END = ".. The text below is written by hand. pudix/wire_margins.py keeps it when it writes the table above."

# Wire load on each detector and pump net, in fF (ip/wires/nominal.sp and double.sp)
NOMINAL_FF = 0.15
DOUBLE_FF = 0.30


class MarginError(RuntimeError):
    """A run folder that is missing or can't be read."""


@dataclass(frozen=True)
class Limit:
    name: str
    unit: str
    low: float | None
    high: float | None
    stretch: bool

    def margin(self, value):
        """Distance to the nearer bar, positive when the value holds."""
        sides = []
        if self.low is not None:
            sides.append(value - self.low)
        if self.high is not None:
            sides.append(self.high - value)
        return min(sides)

    def text(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        return f"≥ {self.low:g}" if self.low is not None else f"≤ {self.high:g}"


@dataclass(frozen=True)
class Run:
    name: str
    verdict: str
    status: dict
    values: dict


def limits(path=LIMITS):
    rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    if not rows:
        raise MarginError(f"{path} holds no [[spec]] row")
    return [Limit(row["name"], row.get("unit", ""), row.get("min"), row.get("max"), row.get("stretch", False))
            for row in rows]


def load(folder):
    """The verdict, row statuses and values of one signoff run."""
    folder = Path(folder)
    report_path, values_path = folder / "report.json", folder / "spec" / "values.csv"
    for path in (report_path, values_path):
        if not path.is_file():
            raise MarginError(f"{path} is missing")
    try:
        report = json.loads(report_path.read_text())
        items = report["checks"]["spec"]["items"]
        status = {item["name"]: (item["status"], item.get("text", "")) for item in items}
        verdict, name = report["verdict"], report["name"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise MarginError(f"{report_path} is not a signoff report with a spec check ({error})") from None

    values = {}
    with open(values_path, newline="") as stream:
        table = csv.reader(stream)
        if next(table, None) != ["row", "where", "value", "unit", "netlist"]:
            raise MarginError(f"{values_path} does not start with signoff's header")
        for number, line in enumerate(table, start=2):
            if len(line) != 5:
                raise MarginError(f"{values_path} line {number} has {len(line)} fields, not 5")
            try:
                value = float(line[2])
            except ValueError:
                raise MarginError(f"{values_path} line {number} holds no number: {line[2]!r}") from None
            if not math.isfinite(value):
                raise MarginError(f"{values_path} line {number} holds {line[2]}")
            # A bench may print one figure several times at a point (once for each reference, say),
            # so the nth value at a point is paired with the nth of the other run.
            points = values.setdefault(line[0], {})
            count = sum(1 for where in points if where[0] == line[1])
            points[(line[1], count + 1)] = value
    return Run(name, verdict, status, values)


def rows(limit_rows, nominal, double):
    """One line a row and point: limit, both figures and margins, and the move from nominal to doubled."""
    lines = []
    for limit in limit_rows:
        points = list(dict.fromkeys([*nominal.values.get(limit.name, {}), *double.values.get(limit.name, {})]))
        if not points:
            lines.append({"limit": limit, "where": None, "nominal": None, "double": None})
            continue
        repeated = {where for where, count in points if count > 1}
        for where, count in points:
            label = f"{where} #{count}" if where in repeated else where
            lines.append({"limit": limit, "where": label, "nominal": nominal.values.get(limit.name, {}).get((where, count)),
                          "double": double.values.get(limit.name, {}).get((where, count))})
    for line in lines:
        limit, low, high = line["limit"], line["nominal"], line["double"]
        line["nominal_margin"] = None if low is None else limit.margin(low)
        line["double_margin"] = None if high is None else limit.margin(high)
        line["move"] = None if low is None or high is None else high - low
        line["grows_to_ff"] = headroom(line["nominal_margin"], line["double_margin"])
    return lines


def headroom(nominal_margin, double_margin):
    """Wire load at which the margin reaches zero, on a straight line through both runs.

    None where the margin does not shrink as the load grows, or either figure is missing.
    """
    if nominal_margin is None or double_margin is None or double_margin >= nominal_margin:
        return None
    slope = (double_margin - nominal_margin) / (DOUBLE_FF - NOMINAL_FF)
    return NOMINAL_FF - nominal_margin / slope


def first_to_fail(lines):
    """The binding row point, met with nominal wires, whose margin reaches zero at the lowest wire load."""
    shrinking = [line for line in lines if line["grows_to_ff"] is not None and not line["limit"].stretch
                 and line["nominal_margin"] >= 0]
    return min(shrinking, key=lambda line: line["grows_to_ff"]) if shrinking else None


def number(value, digits=4):
    return "" if value is None else f"{value:.{digits}g}"


def status_text(run, name):
    state, text = run.status.get(name, ("not judged", ""))
    return f"{state}: {text}" if text else state


def table(lines, nominal, double):
    out = [".. list-table::", "   :header-rows: 1", ""]
    head = ["Row", "Point", "Limit", "Nominal", "Margin", "Doubled", "Margin", "Move", "Fails at (fF)"]
    out += ["   * - " + head[0]] + [f"     - {word}" for word in head[1:]]
    for line in lines:
        limit = line["limit"]
        name = limit.name + (" (stretch)" if limit.stretch else "")
        if line["where"] is None:
            cells = [name, "no figure", f"{limit.text()} {limit.unit}".strip(),
                     status_text(nominal, limit.name), "", status_text(double, limit.name), "", "", ""]
        else:
            cells = [name, line["where"], f"{limit.text()} {limit.unit}".strip(),
                     number(line["nominal"]), number(line["nominal_margin"], 3),
                     number(line["double"]), number(line["double_margin"], 3),
                     number(line["move"], 3), number(line["grows_to_ff"], 3)]
        out += ["   * - " + cells[0]] + [f"     - {cell}" for cell in cells[1:]]
    return out


def document(lines, nominal, double, nominal_name, double_name, kept):
    first = first_to_fail(lines)
    title = "Wire-load margins"
    text = [
        title, "=" * len(title), "",
        "Generated by ``python3 -m pudix.wire_margins`` (pudix/wire_margins.py) from the report.json and",
        "spec/values.csv of two sign-off runs. Do not edit the table by hand: rerun the generator.", "",
        f"* Nominal wires ({NOMINAL_FF:g} fF a net, run {nominal.name}): {nominal_name}, verdict {nominal.verdict}.",
        f"* Doubled wires ({DOUBLE_FF:g} fF a net, run {double.name}): {double_name}, verdict {double.verdict}.", "",
        "Every figure comes from the schematic benches or the model, as the specification row says, and no",
        "layout is extracted. The margin is the distance to the nearer limit in the row's unit, positive",
        "where the row holds. The move is the doubled figure less the nominal one. The last column is the",
        "wire load on each detector and pump net at which the margin reaches zero, on a straight line",
        "through the two runs, for the points whose margin shrinks. Where a bench prints a figure several",
        "times at one point, the point is numbered in the order of printing (the model bench prints its",
        "rows for REF at 250, 262.5 and 275 MHz in that order).", "",
    ]
    if first is not None:
        text += [f"On that straight line the first binding row to fail is {first['limit'].name} at {first['where']},",
                 f"at about {first['grows_to_ff']:.3g} fF a net ({first['grows_to_ff'] / NOMINAL_FF:.3g} times the estimate).", ""]
    else:
        text += ["No binding row's margin shrinks with the doubled wires.", ""]
    text += table(lines, nominal, double) + ["", END, ""]
    return "\n".join(text) + kept


def kept_text(path, end=END):
    """The hand-written text after the end marker of a generated document."""
    if not path.is_file():
        return ""
    old = path.read_text()
    return old.split(end + "\n", 1)[1] if end + "\n" in old else ""


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m pudix.wire_margins", description=__doc__,
        epilog="Each run is a signoff output folder holding report.json and spec/values.csv. The text after "
               "the END marker of the output is kept as it stands.")
    parser.add_argument("nominal", help="signoff output folder of the nominal-wire run")
    parser.add_argument("double", help="signoff output folder of the doubled-wire run")
    parser.add_argument("--nominal-name", required=True, help="what made the nominal run (commit, command)")
    parser.add_argument("--double-name", required=True, help="what made the doubled run")
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--output", default=OUTPUT)
    args = parser.parse_args(argv)
    try:
        nominal, double = load(args.nominal), load(args.double)
        lines = rows(limits(args.limits), nominal, double)
    except MarginError as error:
        print(f"wire margins: {error}", file=sys.stderr)
        return 1
    output = Path(args.output)
    output.write_text(document(lines, nominal, double, args.nominal_name, args.double_name, kept_text(output)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
