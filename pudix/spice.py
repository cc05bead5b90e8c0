"""Decks and ngspice runs for the command benches that signoff starts."""

import os
import re
import subprocess
import sys
import threading
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "pudix.limits.toml"

# Lines of an ngspice log that void its results. ngspice can abort a transient and still exit 0.
FATAL = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|doanalyses|"
    r"no such command|unable to open|undefined parameter|too (few|many) parameters|singular matrix|"
    r"could not find a valid modelname|is not a valid .* line",
    re.IGNORECASE | re.MULTILINE,
)

DONE = "pudix bench deck done"


class SimulationError(RuntimeError):
    """A deck that did not run to its end, or whose output can't be read."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    rscale: float
    cscale: float
    folder: Path
    header: Path
    netlist: Path


def corner_from_environment(environ=None):
    """The corner and folders that signoff hands a command bench."""
    environ = os.environ if environ is None else environ
    names = ["CORNER", "PROCESS", "VDD", "TEMP", "RSCALE", "CSCALE", "DIR", "HEADER", "NETLIST"]
    missing = [f"SIGNOFF_{name}" for name in names if not environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise SimulationError(f"not started by signoff: {', '.join(missing)} unset")
    get = lambda name: environ[f"SIGNOFF_{name}"]
    return Corner(get("CORNER"), get("PROCESS"), float(get("VDD")), float(get("TEMP")),
                  float(get("RSCALE")), float(get("CSCALE")), Path(get("DIR")),
                  Path(get("HEADER")), Path(get("NETLIST")))


def own_point(name, path=LIMITS):
    """The supply and temperature of the named corner in the limits, the point that the corner signs off at."""
    try:
        corners = tomllib.loads(Path(path).read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SimulationError(f"the corners cannot be read: {error}") from None
    found = [corner for corner in corners if isinstance(corner, dict) and corner.get("name") == name]
    if len(found) != 1:
        raise SimulationError(f"{path} holds {len(found)} corners named {name}, not one")
    try:
        return float(found[0]["vdd"]), float(found[0]["temp"])
    except (KeyError, TypeError, ValueError):
        raise SimulationError(f"the corner {name} in {path} gives no supply and temperature") from None


def deck(corner, title, body, parents=()):
    """A whole deck: the corner's models and leaf cells, the parents named, then the bench's own lines."""
    lines = [f"* {title}", f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {ROOT / 'ip' / (parent + '.sp')}" for parent in parents]
    lines += [body.rstrip(), ".end", ""]
    return "\n".join(lines)


def control(analysis, *commands):
    """A .control block that runs one analysis, the commands after it, and marks its own end."""
    lines = [".control", "set num_threads=1", analysis, *commands, f"echo {DONE}", ".endc"]
    return "\n".join(lines)


def template(name):
    """The text of the bench deck benches/NAME.sp."""
    path = ROOT / "benches" / f"{name}.sp"
    if not path.is_file():
        raise SimulationError(f"no bench deck {path.name}")
    return path.read_text()


def _value(value):
    return f"{value:.12g}" if isinstance(value, float) else str(value)


def complete(text, values=None, sources=None, options=None, commands=None):
    """A bench deck with its .param defaults, named sources, option line and control block replaced.

    Every name must be found exactly once, so a deck edited out of step with its bench raises.
    """
    lines = text.split("\n")
    for name, value in (values or {}).items():
        pattern = re.compile(rf"(?<![\w.]){re.escape(name)}\s*=\s*[^\s{{}}]+", re.IGNORECASE)
        count = 0
        for index, line in enumerate(lines):
            if line.lower().startswith(".param"):
                lines[index], found = pattern.subn(lambda match: f"{name}={_value(value)}", line)
                count += found
        if count != 1:
            raise SimulationError(f"the deck sets parameter {name} {count} times, not once")
    text = "\n".join(lines)
    for name, replacement in (sources or {}).items():
        pattern = re.compile(rf"^{re.escape(name)}\s.*$", re.MULTILINE | re.IGNORECASE)
        text, count = pattern.subn(lambda match: replacement, text)
        if count != 1:
            raise SimulationError(f"the deck holds source {name} {count} times, not once")
    if options is not None:
        text, count = re.subn(r"^\.options?\s.*$", lambda match: options, text, flags=re.MULTILINE | re.IGNORECASE)
        if count != 1:
            raise SimulationError(f"the deck holds {count} option lines, not one")
    if commands is not None:
        text, count = re.subn(r"^\.control\s*$.*?^\.endc\s*$", lambda match: commands, text,
                              flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if count != 1:
            raise SimulationError(f"the deck holds {count} control blocks, not one")
    return text


def run(corner, name, text):
    """Write and run one deck in the corner's folder. Returns the log; any failure raises SimulationError.

    The run has no wall-clock limit: every transient in the deck is bounded by its count of time points.
    """
    folder = corner.folder
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(bounded(text))
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed") from None
    output = done.stdout + done.stderr
    log.write_text(output)
    check(output, name, done.returncode)
    return output


# Time points a transient may take, against the least that its stop and step limit allow. A run that
# cuts its step far below the limit is a failed run, and ngspice stops it at this count.
POINTS_FACTOR = 3
POINTS_SLACK = 20000
TRAN_LINE = re.compile(r"^([ \t]*)tran\b[^\n]*$", re.IGNORECASE | re.MULTILINE)
TRAN = re.compile(r"^\s*tran[ \t]+(\S+)[ \t]+(\S+)(?:[ \t]+(\S+))?(?:[ \t]+(\S+))?", re.IGNORECASE)
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
BOUND_HIT = re.compile(r"condition met: stop\s+after\s+(\d+)", re.IGNORECASE)


def number(word):
    """A SPICE number such as 2.2p, 1e-9 or 10meg."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?s?", word.strip().lower())
    if not found:
        raise SimulationError(f"{word!r} is not a SPICE number")
    return float(found.group(1)) * SUFFIXES.get(found.group(2), 1.0)


def point_bound(line):
    """The count of time points allowed to one control-block tran line."""
    found = TRAN.match(line)
    if not found:
        raise SimulationError(f"{line.strip()!r} is not a tran command")
    step, stop = number(found.group(1)), number(found.group(2))
    start = number(found.group(3)) if found.group(3) and found.group(3).lower() != "uic" else 0.0
    limit = number(found.group(4)) if found.group(4) and found.group(4).lower() != "uic" else step
    if not (step > 0 and stop > start and limit > 0):
        raise SimulationError(f"{line.strip()!r} has no usable step and stop")
    return int(POINTS_FACTOR * stop / min(step, limit)) + POINTS_SLACK


def bounded(text):
    """The deck with a 'stop after N' before every tran of its control blocks.

    ngspice counts N per analysis, and reset clears it, so each tran gets its own.
    """
    def bound(match):
        return f"{match.group(1)}stop after {point_bound(match.group(0))}\n{match.group(0)}"

    parts = re.split(r"(^\.control\s*$.*?^\.endc\s*$)", text, flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
    return "".join(TRAN_LINE.sub(bound, part) if part.lower().startswith(".control") else part for part in parts)


# A singular matrix between the start of a gmin or source stepping and the next stepping that completes
# is a trial point that ngspice steps past on its way to the operating point. Anywhere else it voids the run.
STEPPING = re.compile(
    r"^Note: Starting (?:dynamic gmin|true gmin|source) stepping$(?P<body>.*?)"
    r"^Note: (?:Dynamic gmin|True gmin|Source) stepping completed$",
    re.IGNORECASE | re.MULTILINE | re.DOTALL,
)
STEPPING_WARNING = re.compile(r"^Warning: singular matrix:.*$\n?", re.IGNORECASE | re.MULTILINE)


def _without_recovered_steps(output):
    return STEPPING.sub(lambda match: STEPPING_WARNING.sub("", match.group(0)), output)


# A deck's own 'stop when' breakpoint pauses the transient with these lines, and its control block
# resumes it. Only that pause is taken out: any other doAnalyses line still voids the run.
CHUNK_STOP = re.compile(
    r"^\s*\d+\s*:\s*condition met: stop\s+when\s[^\n]*\n^doAnalyses: pause requested[ \t]*\n(?:[ \t]*\n)*"
    r"^(?:tran )?simulation interrupted[ \t]*$",
    re.IGNORECASE | re.MULTILINE,
)


def _without_chunk_stops(output):
    return CHUNK_STOP.sub("", output)


def check(output, name="deck", returncode=0):
    """Raise SimulationError unless the log shows a whole, clean run."""
    hit = BOUND_HIT.search(output)
    if hit:
        raise SimulationError(f"{name}: a transient ran past its bound of {hit.group(1)} time points")
    fatal = FATAL.search(_without_chunk_stops(_without_recovered_steps(output)))
    if fatal:
        raise SimulationError(f"{name}: {fatal.group(0).strip()}")
    if returncode != 0:
        raise SimulationError(f"{name}: ngspice exit code {returncode}")
    if DONE not in output:
        raise SimulationError(f"{name}: the deck stopped before its end")


def measures(output, names):
    """Values of .meas or print lines 'name = number'. A missing or failed one raises SimulationError."""
    found = {}
    for name in names:
        match = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", output, re.IGNORECASE | re.MULTILINE)
        if not match:
            raise SimulationError(f"measure {name} is missing or failed")
        found[name] = float(match[-1])
    return found


def read_table(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path.name} was not written")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    wanted = [name.lower() for name in columns]
    lower = [name.lower() for name in header]
    absent = [name for name in wanted if name not in lower]
    if absent:
        raise SimulationError(f"{path.name} has no column {', '.join(absent)}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise SimulationError(f"{path.name} has a line that is not numbers") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(header):
        raise SimulationError(f"{path.name} holds no usable table")
    return {name: data[:, lower.index(name.lower())] for name in columns}


def pwl(points):
    """The points of a PWL source, as (time, value) pairs."""
    return " ".join(f"{time:.6e} {value:.4g}" for time, value in points)


def bench(main, name):
    """Run a bench's main and turn a failed simulation or measurement into a non-zero exit."""
    from pudix.measure import MeasurementError

    try:
        main()
    except (SimulationError, MeasurementError) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)


_PRINTING = threading.Lock()


def progress(line):
    """One line on a long bench's progress, flushed at once so that it shows while the bench runs. Runs that
    go side by side print whole lines."""
    with _PRINTING:
        print(line, flush=True)


def figures(values):
    """Print figures as signoff reads them, one 'name = number' a line."""
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
