"""The controller's sources, its Yosys synthesis check and its Icarus reset test."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Leaves first, top last
SOURCES = [ROOT / "rtl" / f"{name}.sv" for name in (
    "pudix_sync",
    "pudix_reset_sync",
    "pudix_fb4_domain",
    "pudix_fb4_sample",
    "pudix_trim_table",
    "pudix_lock_detect",
    "pudix_sequencer",
    "pudix_apb",
    "pudix_ctrl",
)]

TOP = "pudix_ctrl"

RESET_TB = ROOT / "tests" / "logic" / "reset_tb.sv"

RESET_RESULT = re.compile(r"^reset_test unknown_outputs=(\d+) checked=(\d+)$", re.MULTILINE)

# Yosys prints "No latch inferred" for every clean process, so only the bare phrase counts
LATCH_LINE = re.compile(r"(?<!No )latch inferred", re.IGNORECASE)
LATCH_CELL = re.compile(r"latch|^\$_?sr", re.IGNORECASE)
STAT_CELL = re.compile(r"^\s+(\d+)\s+(\$\S+)\s*$", re.MULTILINE)


class RtlError(RuntimeError):
    """A controller run that did not compile, synthesise, run or report."""


def _files(paths):
    paths = [Path(path) for path in paths]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise RtlError(f"missing: {', '.join(missing)}")
    return [str(path) for path in paths]


def _run(command, folder, what):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise RtlError(f"{command[0]} is not installed") from None
    text = done.stdout + done.stderr
    # Icarus says "sorry" for constructs it skips or gets wrong, and may still exit 0
    if done.returncode != 0 or re.search(r"\bsorry\b|^error\b|\berror:", text, re.IGNORECASE | re.MULTILINE):
        raise RtlError(f"{what} failed (exit {done.returncode}):\n{text[-4000:]}")
    return text


def icarus_version():
    """Major version of the iverilog on the PATH. /usr/bin holds an older one than /usr/local/bin."""
    text = _run(["iverilog", "-V"], ROOT, "iverilog -V")
    found = re.search(r"Icarus Verilog version (\d+)\.", text)
    if not found:
        raise RtlError(f"iverilog -V printed no version:\n{text}")
    return int(found.group(1))


def simulate(folder, testbench, top, sources=None, defines=()):
    """Compile a testbench with the controller in Icarus and run it. Returns what it printed."""
    version = icarus_version()
    if version < 13:
        raise RtlError(f"Icarus Verilog 13 or later is needed, the PATH gives version {version}")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    files = _files([testbench, *(SOURCES if sources is None else sources)])
    image = folder / f"{top}.vvp"
    options = [f"-D{define}" for define in defines]
    _run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", *options, "-s", top, "-o", str(image), *files],
         folder, "iverilog")
    text = _run(["vvp", "-n", str(image)], folder, "vvp")
    (folder / f"{top}.log").write_text(text)
    return text


def reset_test(folder, testbench=RESET_TB, sources=None):
    """Number of controller outputs that are x or z during or after reset, with FB4 held static."""
    text = simulate(folder, testbench, "reset_tb", sources)
    found = RESET_RESULT.findall(text)
    if len(found) != 1:
        raise RtlError(f"reset test printed no single result line:\n{text}")
    unknown, checked = map(int, found[0])
    if checked == 0 or unknown > checked:
        raise RtlError(f"reset test result out of range: {found[0]}")
    return unknown


def synthesize(folder, sources=None, top=TOP):
    """Generic Yosys synthesis, writing netlist.v in the folder. Returns the cell counts; any latch raises."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    files = _files(SOURCES if sources is None else sources)
    script = (f"read_slang {' '.join(files)} --top {top}; synth -top {top}; "
              f"tee -o {folder / 'stat.txt'} stat; write_verilog -noattr {folder / 'netlist.v'}")
    log = _run(["yosys", "-p", script], folder, "yosys")
    (folder / "yosys.log").write_text(log)
    cells = {name: int(number) for number, name in STAT_CELL.findall((folder / "stat.txt").read_text())}
    if not cells:
        raise RtlError(f"yosys printed no cells for {top}")
    latches = sorted(name for name in cells if LATCH_CELL.search(name))
    if latches or LATCH_LINE.search(log):
        raise RtlError(f"latch in {top}: {', '.join(latches) or 'see yosys.log'}")
    return cells
