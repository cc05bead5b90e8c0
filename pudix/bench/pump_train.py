"""Pump pulse trains: the charge of each UP pulse against Icp times its width, after pulses of other widths.

Run from the project's root with `make pump-train` or `python3 -m pudix.bench.pump_train --corner tt`.
"""

import argparse
import sys
import tomllib
from pathlib import Path

import numpy as np

from pudix import measure, spice
from pudix.bench.loads import ring_level

REFERENCE_HZ = 250e6
EDGE = 9e-12

# Trains of UP pulses, one width each, then a long pulse followed by short ones. Every train starts
# after a rest long enough for the replica loop to settle, and its first pulse is the rested one.
# vctrl is held at VDD/2.
WIDTHS = (0.0, 25e-12, 50e-12, 100e-12, 150e-12, 200e-12)
PULSES = 6
REST_CYCLES = 10
LONG_SHORT = (200e-12,) + (25e-12,) * 9
FIRST_PULSE = 4e-9

# The DN pair is held on at the end, and its current stands for Icp, as in the detector bench
HOLD = 2e-9
HOLD_READ = 0.5e-9
SHORT_LEAD = 1e-9
RETURN_GAP = 2

# Step limit. The edges are breakpoints of the gate waveforms, where ngspice cuts its step anyway.
MAX_STEP = 10e-12

# Widths below this carry no ratio, because the gate does not reach the rails
LEAST_WIDTH = 20e-12

# The trim codes that the loop calibrates at each corner (step bench, 250 MHz)
TRIMS = {"tt": 3, "ss": 5, "ff": 0}

LIMIT_PCT = 5.0
ROOT = spice.ROOT
LIMITS = ROOT / "signoff" / "pudix.limits.toml"
CELLS = ["bias", "cp", "cp_amp", "v2i"]
MODELS = Path("/opt/pdk/asap7/models")


class TrainError(measure.MeasurementError):
    pass


def schedule(widths=WIDTHS, pulses=PULSES, rest=REST_CYCLES, long_short=LONG_SHORT, first=FIRST_PULSE,
             fref=REFERENCE_HZ):
    """Start, width and train number of every UP pulse, the DN pulses that return each train's charge,
    and the time at which the DN hold begins.

    Each UP train is followed, RETURN_GAP cycles after its last pulse, by DN pulses of the same widths,
    so that vctrl and vc1 come back to where the train found them, as they do in the loop.
    """
    period = 1 / fref
    rows, returns = [], []
    time = first
    trains = [[width] * pulses for width in widths] + [list(long_short)]
    for number, train in enumerate(trains):
        for width in train:
            rows.append((time, width, number))
            time += period
        time += (RETURN_GAP - 1) * period
        for width in train:
            returns.append((time, width, number))
            time += period
        time += rest * period
    return rows, returns, time


def gate_pwl(rows, vdd, edge=EDGE, stop=None, inverted=False, hold=None):
    """PWL points of a gate that is low during each pulse (upn, dnn), or of its complement (upp, dnp).

    With hold, the gate goes to its pulse level at that time and stays there.
    """
    high, low = (0.0, vdd) if inverted else (vdd, 0.0)
    points = [(0.0, high)]
    for start, width, _ in rows:
        if width < LEAST_WIDTH:
            continue
        points += [(start - edge / 2, high), (start + edge / 2, low),
                   (start + width - edge / 2, low), (start + width + edge / 2, high)]
    if hold is not None:
        points += [(hold - edge / 2, high), (hold + edge / 2, low)]
    if stop is not None:
        points.append((stop, low if hold is not None else high))
    times = np.array([time for time, _ in points])
    if np.any(np.diff(times) <= 0):
        raise TrainError("the pulses overlap")
    return " ".join(f"{time:.6e} {level:.6g}" for time, level in points)


def pulse_charges(time, current, rows, fref=REFERENCE_HZ, quiet=None):
    """Charge into vctrl over each pulse's reference cycle, less the idle current before the first pulse.

    The cycle of a pulse runs from a quarter period before it to three quarters after it.
    """
    time = measure._times("time", time)
    current = measure._array("current", current)
    if current.size != time.size:
        raise TrainError("the current does not match its time points")
    period = 1 / fref
    if not rows:
        raise TrainError("there are no pulses")
    quiet = rows[0][0] - period / 4 if quiet is None else quiet
    before = (time > rows[0][0] - period) & (time < quiet)
    if np.count_nonzero(before) < 2:
        raise TrainError("the run holds no idle time before the first pulse")
    idle = np.trapezoid(current[before], time[before]) / (time[before][-1] - time[before][0])
    charges = []
    for start, _, _ in rows:
        begin, end = start - period / 4, start + 3 * period / 4
        if begin < time[0] or end > time[-1]:
            raise TrainError(f"the pulse at {start * 1e9:.3f} ns lies outside the run")
        inside = (time > begin) & (time < end)
        grid = np.concatenate([[begin], time[inside], [end]])
        values = np.interp(grid, time, current - idle)
        charges.append(float(np.trapezoid(values, grid)))
    return np.array(charges), float(idle)


def held_current(time, current, start, stop):
    """Mean of a current over a window of the run."""
    time = measure._times("time", time)
    current = measure._array("current", current)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise TrainError("the hold window holds no time points")
    return float(np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def train_figures(rows, charges, icp):
    """Charge ratios to Icp times width, and each pulse's charge against the rested pulse of its width.

    The rested pulse of a width is the first pulse of the train of that width alone. Widths under
    LEAST_WIDTH carry no ratio.
    """
    charges = measure._array("charges", charges)
    if charges.size != len(rows):
        raise TrainError(f"{charges.size} charges for {len(rows)} pulses")
    if not np.isfinite(icp) or icp <= 0:
        raise TrainError("Icp must be a positive current")
    rested = {}
    for (_, width, train), charge in zip(rows, charges):
        key = round(width * 1e15)
        if width >= LEAST_WIDTH and key not in rested:
            rested[key] = (train, charge)
    ratios, memory = [], []
    for (_, width, train), charge in zip(rows, charges):
        if width < LEAST_WIDTH:
            continue
        reference = rested[round(width * 1e15)][1]
        if reference <= 0:
            raise TrainError(f"the rested {width * 1e12:.0f} ps pulse carries no charge")
        ratios.append(charge / (icp * width))
        memory.append(charge / reference - 1)
    if not ratios:
        raise TrainError("no pulse is wide enough for a ratio")
    ratios, memory = np.array(ratios), np.array(memory)
    worst = float(np.max(np.abs(ratios - 1)))
    return {"charge_ratio_min": float(np.min(ratios)), "charge_ratio_max": float(np.max(ratios)),
            "charge_ratio_worst_pct": worst * 100,
            "train_memory_worst_pct": float(np.max(np.abs(memory))) * 100}


# Runs

def corners(path=LIMITS):
    """The corners of the limits file, by name: process, VDD, temperature and scales."""
    try:
        record = tomllib.loads(Path(path).read_text())
    except (FileNotFoundError, tomllib.TOMLDecodeError) as error:
        raise spice.SimulationError(f"{path}: {error}") from None
    return {row["name"]: row for row in record.get("corner", [])}


def prepare(name, folder, table=None):
    """A corner with its own folder, header and cell file, as signoff writes them for a bench."""
    table = corners() if table is None else table
    if name not in table:
        raise spice.SimulationError(f"no corner {name} in {LIMITS.name}")
    row = table[name]
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    scales = row.get("params", {})
    header = [f"* {name}", f".include {MODELS / 'ngspice' / ('7nm_' + row['process'].upper() + '.pm')}",
              ".option seed=1", f".temp {row['temp']}", f".param vdd={row['vdd']}",
              f".param rscale={scales['rscale']}", f".param cscale={scales['cscale']}",
              f'.include "{ROOT / "ip" / "params.sp"}"', f'.include "{ROOT / "ip" / "wires" / "nominal.sp"}"']
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    cells = [f"* The cells of the pump train bench"] + [(ROOT / "ip" / f"{cell}.sp").read_text() for cell in CELLS]
    (folder / "cells.spice").write_text("\n".join(cells))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                                       f"osdi {MODELS / 'osdi' / 'bsimcmg.osdi'}\n")
    return spice.Corner(name, row["process"], float(row["vdd"]), float(row["temp"]), float(scales["rscale"]),
                        float(scales["cscale"]), folder, folder / "header.spice", folder / "cells.spice")


def train_deck(corner, trim, vctrl, rows, returns, hold):
    stop = hold + HOLD
    vdd = corner.vdd
    text = spice.complete(
        spice.template("pump_train"), {"vctrl_level": f"{vctrl:.4f}", "trim": trim,
                                       "ring_level": ring_level(corner.process)},
        sources={"Vupn": f"Vupn upn 0 PWL({gate_pwl(rows, vdd, stop=stop)})",
                 "Vupp": f"Vupp upp 0 PWL({gate_pwl(rows, vdd, stop=stop, inverted=True)})",
                 "Vdnp": f"Vdnp dnp 0 PWL({gate_pwl(returns, vdd, stop=stop, inverted=True, hold=hold)})",
                 "Vdnn": f"Vdnn dnn 0 PWL({gate_pwl(returns, vdd, stop=stop, hold=hold)})",
                 "Vshort": f"Vshort short 0 PWL(0 0 {hold - SHORT_LEAD:.6e} 0 {hold - SHORT_LEAD + EDGE:.6e} 1)"},
        commands=spice.control(f"tran {MAX_STEP:.4g} {stop:.6e} 0 {MAX_STEP:.4g}", "set wr_singlescale",
                               "set wr_vecnames", "wrdata pump_train.txt i(vsense) v(vctrl) v(vbp) v(dump)"))
    return spice.deck(corner, "PUDIX pump pulse trains", text)


def run(corner, trim, vctrl=None):
    vctrl = corner.vdd / 2 if vctrl is None else vctrl
    rows, returns, hold = schedule()
    spice.run(corner, "pump_train", train_deck(corner, trim, vctrl, rows, returns, hold))
    table = spice.read_table(corner.folder / "pump_train.txt", ["time", "i(vsense)", "v(vctrl)", "v(vbp)", "v(dump)"])
    time, current = table["time"], table["i(vsense)"]
    charges, idle = pulse_charges(time, current, rows)
    icp = -held_current(time, current, hold + HOLD - HOLD_READ, hold + HOLD) + idle
    figures = {"trim": trim, "vctrl_v": vctrl, "icp_ua": icp * 1e6} | train_figures(rows, charges, icp)
    quiet = (time > rows[0][0] - 1 / REFERENCE_HZ) & (time < rows[0][0] - EDGE)
    during = time < hold
    for node in ("vctrl", "vbp", "dump"):
        wave = table[f"v({node})"]
        figures[f"{node}_excursion_mv"] = float(np.max(np.abs(wave[during] - np.median(wave[quiet])))) * 1e3
    write_charges(corner.folder / "pump_train_charges.csv", rows, charges, icp)
    return figures


def write_charges(path, rows, charges, icp):
    lines = ["train,start_s,width_s,charge_c,ratio"]
    for (start, width, train), charge in zip(rows, charges):
        ratio = f"{charge / (icp * width):.5f}" if width >= LEAST_WIDTH else ""
        lines.append(f"{train},{start:.6e},{width:.3e},{charge:.6e},{ratio}")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt,ss,ff", help="corners, comma-separated")
    parser.add_argument("--trim", type=int, help="trim code (default: the code the loop calibrates)")
    parser.add_argument("--out", default="build/pump-train", help="run folder")
    arguments = parser.parse_args(argv)
    failed = False
    for name in arguments.corner.split(","):
        trim = TRIMS[name] if arguments.trim is None else arguments.trim
        try:
            corner = prepare(name, Path(arguments.out) / name)
            figures = run(corner, trim)
        except (spice.SimulationError, measure.MeasurementError) as error:
            print(f"pump train at {name} failed: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"# {name}")
        spice.figures(figures)
        if figures["train_memory_worst_pct"] > LIMIT_PCT:
            print(f"pump train at {name}: UP charge moved by {figures['train_memory_worst_pct']:.2f}% over the "
                  f"trains, limit {LIMIT_PCT:g}%", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
