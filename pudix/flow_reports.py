"""Figures from the controller's OpenROAD flow: OpenSTA reports, derates, route and area metrics, power."""

import json
import re
from pathlib import Path


class ReportError(RuntimeError):
    """A flow report that is missing, incomplete or can't be read."""


TIME_UNITS_NS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}
POWER_UNITS_UW = {"pW": 1e-6, "nW": 1e-3, "uW": 1.0, "mW": 1e3, "W": 1e6}

GROUP = re.compile(r"^(max|min)_delay/(setup|hold) group (\S.*)$")
ROW = re.compile(r"^(\S.*?)\s+(-?\d+(?:\.\d+)?)\s+(-?\d+(?:\.\d+)?)\s+(-?\d+(?:\.\d+)?) \((MET|VIOLATED)\)$")
TABLE_LINES = re.compile(r"^\s*(Required\s+Actual|Endpoint\s+Delay\s+Delay\s+Slack|-+)\s*$")
NOTICE = re.compile(r"^\[(WARNING|INFO) [A-Z]+-\d+\] ")
DERATE = re.compile(r"^set_timing_derate\s+(.*?)\s+(-?\d+(?:\.\d+)?)\s*$")

# report_check_types -violators, and the counts that the STA script prints after it
CHECKS = {"max slew": "max_slew", "max capacitance": "max_cap"}
CHECK_HEAD = re.compile(r"^Pin\s+Limit\s+(Slew|Cap)\s+Slack$")
CHECK_ROW = re.compile(r"^(\S+)\s+(-?\d+(?:\.\d+)?)\s+(-?\d+(?:\.\d+)?)\s+(-?\d+(?:\.\d+)?) \(VIOLATED\)$")
COUNT = re.compile(r"^(max_slew|max_cap)_violations (\d+)$")
DRIVER = re.compile(r"^driver (\S+) (\S+) (\S+) (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing flow report {path}")
    return path.read_text()


def section(text, name):
    """The lines that the STA script wrote between its begin and end markers for NAME."""
    match = re.search(rf"^pudix begin {re.escape(name)}\n(.*?)^pudix end {re.escape(name)}$", text,
                      re.MULTILINE | re.DOTALL)
    if not match:
        raise ReportError(f"no complete '{name}' section in the STA log")
    return match.group(1)


def time_unit_ns(text):
    """One time unit of the session's reports, in ns, from report_units."""
    match = re.search(r"^\s*time\s+(\d*\.?\d*)\s*([fpnu]s)\s*$", text, re.MULTILINE)
    if not match:
        raise ReportError("report_units gave no time unit")
    scale = float(match.group(1)) if match.group(1) else 1.0
    return scale * TIME_UNITS_NS[match.group(2)]


def worst_slack(text, check):
    """The least slack of a report_checks -format end section, in the report's unit. check is
    "setup" (max paths, recovery among them) or "hold" (min paths, removal among them)."""
    side = {"setup": "max", "hold": "min"}[check]
    worst = None
    group = None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or TABLE_LINES.match(line) or NOTICE.match(line):
            continue
        header = GROUP.match(line)
        if header:
            if header.group(1) != side:
                raise ReportError(f"line {number}: a {header.group(1)} group in the {check} report")
            group = header.group(3)
            continue
        row = ROW.match(line)
        if not row or group is None:
            raise ReportError(f"line {number} of the {check} report can't be read: {line!r}")
        required, actual, slack = (float(row.group(index)) for index in (2, 3, 4))
        expected = required - actual if check == "setup" else actual - required
        if abs(expected - slack) > 0.02 or (slack < 0) != (row.group(5) == "VIOLATED"):
            raise ReportError(f"line {number}: slack {slack} does not follow from its delays")
        worst = slack if worst is None else min(worst, slack)
    if worst is None:
        raise ReportError(f"the {check} report holds no path")
    return worst


def derate_pct(sdc_text):
    """The least early and late derate margin that the session holds, in percent, from its written SDC.
    Cell and net delays must both carry an early and a late derate."""
    margins = {}
    for line in sdc_text.splitlines():
        match = DERATE.match(line.strip())
        if not match:
            continue
        options = match.group(1).split()
        factor = float(match.group(2))
        kinds = [kind for kind in ("-cell_delay", "-net_delay") if kind in options] or ["-cell_delay", "-net_delay"]
        sides = [side for side in ("-early", "-late") if side in options] or ["-early", "-late"]
        for kind in kinds:
            for side in sides:
                margin = (1 - factor) if side == "-early" else (factor - 1)
                key = (kind, side)
                margins[key] = min(margins.get(key, margin), margin)
    needed = [(kind, side) for kind in ("-cell_delay", "-net_delay") for side in ("-early", "-late")]
    missing = [" ".join(key) for key in needed if key not in margins]
    if missing:
        raise ReportError(f"no derate for {', '.join(missing)}")
    return 100 * min(margins.values())


def half_unit(printed):
    """Half a unit in the last printed digit of a number such as 3.76e-04 or 0.125."""
    found = re.fullmatch(r"[-+]?(?:\d+(?:\.(\d*))?|\.(\d+))(?:[eE]([-+]?\d+))?", printed)
    if not found:
        raise ReportError(f"{printed!r} is not a number")
    decimals = len(found.group(1) or found.group(2) or "")
    exponent = int(found.group(3) or 0)
    return 0.5 * 10.0 ** (exponent - decimals)


def total_power_uw(text):
    """Total power of a report_power table, in uW."""
    unit = re.search(r"Power \((\w+)\)", text)
    total = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text, re.MULTILINE)
    if not unit or not total or unit.group(1) not in {"Watts", *POWER_UNITS_UW}:
        raise ReportError("report_power gave no total")
    try:
        values = [float(value) for value in total.groups()]
    except ValueError:
        raise ReportError(f"report_power total can't be read: {total.group(0)!r}") from None
    internal, switching, leakage, summed = values
    # Each figure is printed to three digits, so the parts and the total may disagree by the rounding of
    # all four, 0.2% of a total whose parts are alike.
    rounding = sum(half_unit(value) for value in total.groups())
    if abs(internal + switching + leakage - summed) > rounding * (1 + 1e-9):
        raise ReportError("report_power total is not the sum of its parts")
    scale = POWER_UNITS_UW["W" if unit.group(1) == "Watts" else unit.group(1)]
    return summed * scale


def metric(path, key):
    """One figure from an ORFS metrics file."""
    try:
        values = json.loads(read(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON: {error}") from None
    if key not in values or not isinstance(values[key], (int, float)) or isinstance(values[key], bool):
        raise ReportError(f"{path} has no figure {key}")
    return values[key]


def drive_violations(text):
    """Max slew and max capacitance violations by check, from the counts after a report_check_types
    -violators listing. Each count must match the rows listed under its check, because OpenSTA lists
    nothing at all when nothing violates."""
    counts = {}
    rows = {name: 0 for name in CHECKS.values()}
    check = None
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or NOTICE.match(line) or CHECK_HEAD.match(stripped) or set(stripped) == {"-"}:
            continue
        if stripped in CHECKS:
            check = CHECKS[stripped]
            continue
        count = COUNT.match(stripped)
        if count:
            if count.group(1) in counts:
                raise ReportError(f"line {number}: a second {count.group(1)} count")
            counts[count.group(1)] = int(count.group(2))
            check = None
            continue
        row = CHECK_ROW.match(stripped)
        if not row or check is None:
            raise ReportError(f"line {number} of the drive checks can't be read: {line!r}")
        limit, actual, slack = (float(row.group(index)) for index in (2, 3, 4))
        if abs(limit - actual - slack) > 0.02 or slack >= 0:
            raise ReportError(f"line {number}: slack {slack} does not follow from its limit and value")
        rows[check] += 1
    missing = [f"{name}_violations" for name in rows if name not in counts]
    if missing:
        raise ReportError(f"the drive checks give no {', '.join(missing)}")
    for name, listed in rows.items():
        if listed != counts[name]:
            raise ReportError(f"{listed} {name} rows listed against a count of {counts[name]}")
    return counts


def drivers(text, ports):
    """The instance, cell and output slew that drive each of ports, from 'driver PORT INSTANCE CELL SLEW'
    lines. A port needs exactly one driver."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or NOTICE.match(line):
            continue
        match = DRIVER.match(line.strip())
        if not match:
            raise ReportError(f"line {number} of the driver list can't be read: {line!r}")
        port, instance, cell, slew = match.groups()
        if port in found:
            raise ReportError(f"{port} has more than one driver")
        found[port] = (instance, cell, float(slew))
    missing = [port for port in ports if port not in found]
    if missing:
        raise ReportError(f"no driver of {', '.join(missing)}")
    extra = [port for port in found if port not in ports]
    if extra:
        raise ReportError(f"drivers of ports that the pin table does not name: {', '.join(extra)}")
    return {port: found[port] for port in ports}


# Activity of the gate-level run in lock, as the STA script and the testbench print it
NET_COUNTS = ("signal_nets", "dumped_nets", "clock_nets", "unconnected_nets")
NET_COUNT = re.compile(r"^(\w+_nets) (\d+)$")
NOT_DUMPED = re.compile(r"^not_dumped (\S+) (\S+)$")
LOCKED = re.compile(r"^pudix power: lock (\d+) REF cycles after the reset release, band (\d+), trim (\d+)$",
                    re.MULTILINE)
DUMPED = re.compile(r"^pudix power: dumped (\d+) REF cycles in lock from (\d+\.\d+) ps to (\d+\.\d+) ps$",
                    re.MULTILINE)


def dumped_nets(text):
    """The percentage of the netlist's signal nets whose activity came from the dump, and the number of
    clock-tree nets, whose activity OpenSTA takes from the clocks. Any other net fails the dump."""
    counts = {}
    missing = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or NOTICE.match(stripped):
            continue
        count = NET_COUNT.match(stripped)
        not_dumped = NOT_DUMPED.match(stripped)
        if count and count.group(1) in NET_COUNTS:
            if count.group(1) in counts:
                raise ReportError(f"line {number}: a second {count.group(1)} count")
            counts[count.group(1)] = int(count.group(2))
        elif not_dumped:
            missing.append(f"{not_dumped.group(1)} ({not_dumped.group(2)})")
        else:
            raise ReportError(f"line {number} of the activity list can't be read: {line!r}")
    absent = [name for name in NET_COUNTS if name not in counts]
    if absent:
        raise ReportError(f"the activity list gives no {', '.join(absent)}")
    signal, dumped, clocked = counts["signal_nets"], counts["dumped_nets"], counts["clock_nets"]
    if dumped + clocked + len(missing) != signal:
        raise ReportError(f"{dumped} dumped, {clocked} clock and {len(missing)} other nets do not add up to "
                          f"{signal} signal nets")
    if missing:
        shown = ", ".join(missing[:8]) + (f" and {len(missing) - 8} more" if len(missing) > 8 else "")
        raise ReportError(f"{len(missing)} of {signal} nets have no activity from the dump: {shown}")
    if not dumped:
        raise ReportError("no net has its activity from the dump")
    return 100 * dumped / signal, clocked


def locked_run(text, cycles, ref_ps):
    """The REF cycles to lock, band and trim of the testbench's run and the start and end of its dump in ps,
    checked for a dump of exactly cycles REF periods in lock."""
    locked = LOCKED.findall(text)
    dumped = DUMPED.findall(text)
    if len(locked) != 1 or len(dumped) != 1:
        raise ReportError("the testbench's log shows no single lock and dump")
    count, start, end = int(dumped[0][0]), float(dumped[0][1]), float(dumped[0][2])
    if count != cycles:
        raise ReportError(f"the testbench dumped {count} REF cycles, not {cycles}")
    if abs(end - start - cycles * ref_ps) > 1.0:
        raise ReportError(f"the dump spans {end - start:.3f} ps, not {cycles} REF periods of {ref_ps} ps")
    lock_cycles, band, trim = (int(value) for value in locked[0])
    return lock_cycles, band, trim, start, end


VCD_TIMESCALE = re.compile(r"\$timescale\s+(\d+)\s*(fs|ps|ns|us)\s+\$end")
VCD_TIME = re.compile(rb"^#(\d+)\s*$", re.MULTILINE)
TIME_UNITS_PS = {"fs": 1e-3, "ps": 1.0, "ns": 1e3, "us": 1e6}


def dump_span_ps(path, tail=1 << 16):
    """The first and last time stamp of a VCD file, in ps. Only its head and tail are read, because a dump
    of the whole netlist runs to tens of MB."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise ReportError(f"missing or empty dump {path}")
    header = b""
    first = None
    with open(path, "rb") as dump:
        while first is None:
            block = dump.read(1 << 20)
            header += block
            whole = len(block) < 1 << 20
            found = VCD_TIME.search(header, 0, len(header) if whole else header.rfind(b"\n") + 1)
            if found:
                first = int(found.group(1))
            if whole:
                break
        dump.seek(max(0, path.stat().st_size - tail))
        stamps = VCD_TIME.findall(dump.read())
    scale = VCD_TIMESCALE.search(header.decode("ascii", "replace"))
    if not scale:
        raise ReportError(f"{path} gives no timescale")
    if first is None or not stamps:
        raise ReportError(f"{path} holds no time stamp")
    unit = int(scale.group(1)) * TIME_UNITS_PS[scale.group(2)]
    last = int(stamps[-1])
    if last <= first:
        raise ReportError(f"{path} spans no time")
    return first * unit, last * unit
