"""Loads of the macro's pins at the controller: the netlists' gate fins at the kit's gate capacitance, and the route."""

import argparse
import json
import os
import re
import shlex
import sys
from collections import namedtuple
from dataclasses import dataclass
from pathlib import Path

from pudix import integration, mismatch, spice
from pudix.bench.transistor import cpu_minutes

ROOT = spice.ROOT
DECK = ROOT / "benches" / "gate_capacitance.sp"
GATE_FIGURES = ROOT / "flow" / "gate_capacitance.json"
TABLE = ROOT / "doc" / "pin_loads.rst"
LOADS = ROOT / "flow" / "pin_loads.sdc"
RESULT = "gate_capacitance.json"
COMMAND = "python3 -m pudix.pin_loads table"

MODELS = [f"{kind}_{vt}" for kind in ("nmos", "pmos") for vt in ("lvt", "rvt", "slvt")]
LENGTH = 20e-9
DECK_FINS = 10

# Macro pin, the controller's port on it and that port's direction, in the order of the macro's ports
PINS = [
    ("ref", "ref_clk", "in"),
    ("b0", "band[0]", "out"),
    ("b1", "band[1]", "out"),
    ("b2", "band[2]", "out"),
    ("b3", "band[3]", "out"),
    ("t0", "trim[0]", "out"),
    ("t1", "trim[1]", "out"),
    ("t2", "trim[2]", "out"),
    ("cp_en", "cp_en", "out"),
    ("force", "force_en", "out"),
    ("vsel0", "vsel[0]", "out"),
    ("vsel1", "vsel[1]", "out"),
    ("pon", "pon", "out"),
    ("fb4", "fb4", "in"),
]

# Route from a controller output to the receiving devices. The controller is placed beside the macro, so
# half of its die's perimeter (about 60 µm on a 30 µm die) reaches the macro's edge from any port. We add
# 40 µm for the spread inside the macro, where b0 to b3 run across the ring's six stages. No macro is
# drawn, so every output takes the same length. The inputs take no route here: REF's wire belongs to its
# source, and placement holds FB4's wire near 1 fF.
ROUTE_UM = 100.0

WIRE_RC = re.compile(r"^\s*set_wire_rc\s+-signal\s+-resistance\s+\S+\s+-capacitance\s+(\d*\.?\d+(?:[eE][-+]?\d+)?)\s*$",
                     re.MULTILINE)

LENGTH_WORD = re.compile(r"\bl\s*=\s*(\S+)", re.IGNORECASE)


class PinLoadError(RuntimeError):
    """A netlist, a figure file or a measurement that can't give the pin loads."""


# Gate capacitance

def gate_deck(model, vdd):
    """The deck for one device type, its drain, source and body on the rail that it switches from."""
    rail = 0.0 if model.startswith("nmos") else vdd
    device = f"Ndut rail gate rail rail {model} l={{length}} nfin={{fins}}"
    if not DECK.is_file():
        raise PinLoadError(f"no deck {DECK}")
    values = {"fins": DECK_FINS, "length": LENGTH, "rail": rail}
    return spice.complete(DECK.read_text(), values, {"Ndut": device})


def farad_per_fin(charge, vdd, fins=DECK_FINS):
    """The capacitance of one fin from the charge that the gate source delivered, which ngspice gives as a
    negative integral of its current."""
    capacitance = -charge / (vdd * fins)
    if not 1e-18 < capacitance < 1e-15:
        raise PinLoadError(f"a gate charge of {charge:.4g} C gives {capacitance:.4g} F a fin, not a gate")
    return capacitance


# A command bench, which signoff starts at tt
def measure():
    corner = spice.corner_from_environment()
    if corner.process != "tt":
        raise PinLoadError(f"the gate capacitance is measured at tt, not at {corner.process}")
    figures = {}
    for model in MODELS:
        body = gate_deck(model, corner.vdd)
        output = spice.run(corner, model, spice.deck(corner, f"gate charge of {model}", body.split("\n", 1)[1]))
        figures[model] = farad_per_fin(spice.measures(output, ["charge"])["charge"], corner.vdd)
    result = {"corner": corner.name, "vdd_v": corner.vdd, "length_m": LENGTH, "fins": DECK_FINS,
              "farad_per_fin": figures, "folder": str(integration.folder_name(corner.folder))}
    (corner.folder / RESULT).write_text(json.dumps(result, indent=1) + "\n")
    spice.figures({**{f"{model}_af_per_fin": value * 1e18 for model, value in figures.items()},
                   "cpu_minutes": cpu_minutes()})


def keep(argv):
    """Copy a measure run's figures to the one file that the table reads, with the run's name."""
    parser = argparse.ArgumentParser(prog="python3 -m pudix.pin_loads keep")
    parser.add_argument("folder")
    parser.add_argument("--name", required=True)
    parser.add_argument("--output", default=str(GATE_FIGURES))
    args = parser.parse_args(argv)
    found = sorted(Path(args.folder).glob(f"spec/*/*/{RESULT}"))
    if len(found) != 1:
        raise PinLoadError(f"{args.folder} holds {len(found)} measure results, not one")
    values = json.loads(found[0].read_text())
    values["generated_by"] = args.name
    Path(args.output).write_text(json.dumps(values, indent=1) + "\n")
    read_gate_figures(args.output)


def read_gate_figures(path=GATE_FIGURES):
    """The per-fin gate capacitance by device type, and the run that measured it."""
    path = Path(path)
    if not path.is_file():
        raise PinLoadError(f"no gate capacitance file {path}")
    try:
        values = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise PinLoadError(f"{path} is not JSON: {error}") from None
    figures = values.get("farad_per_fin") if isinstance(values, dict) else None
    run = values.get("generated_by") if isinstance(values, dict) else None
    if not isinstance(figures, dict) or not isinstance(run, str) or not run:
        raise PinLoadError(f"{path} holds no farad_per_fin table and generated_by")
    if values.get("length_m") != LENGTH:
        raise PinLoadError(f"{path} was measured at {values.get('length_m')} m, not at {LENGTH} m")
    for model, value in figures.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not 1e-18 < value < 1e-15:
            raise PinLoadError(f"{path}: {model} has no usable gate capacitance ({value!r})")
    return figures, run


def wire_farad_per_um(text):
    """The signal wire capacitance per um of the kit flow's RC settings, whose unit is fF."""
    found = WIRE_RC.findall(text)
    if len(found) != 1:
        raise PinLoadError(f"the RC settings give {len(found)} signal wire capacitances, not one")
    value = float(found[0])
    if not 0 < value < 10:
        raise PinLoadError(f"signal wire capacitance {value} fF/um is not a wire's")
    return value * 1e-15


def rc_settings():
    path = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "asap7" / "setRC.tcl"
    if not path.is_file():
        raise PinLoadError(f"no RC settings {path}")
    return path.read_text()


# Netlist walk

Gate = namedtuple("Gate", "path model fins")


def device(library, path):
    """The model and length of the device at path (Xring.Ns3_p1) below the macro."""
    *instances, name = path.split(".")
    cell = "pudix"
    for instance in instances:
        line = next(line for line in library[cell][1] if line.split()[0] == instance)
        cell = [word for word in line.split() if "=" not in word][-1].lower()
    line = next(line for line in library[cell][1] if line.split()[0] == name)
    model = [word for word in line.split() if "=" not in word][5]
    return model.lower(), spice.number(LENGTH_WORD.search(line).group(1))


def check_devices(library):
    """Every device line of every cell must name its four terminals, a kit model, a length and fins."""
    for cell, (_, lines) in library.items():
        for line in lines:
            words = line.split()
            if words[0][0].lower() != "n":
                continue
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) != 5 or not mismatch.FINS.search(line) or not LENGTH_WORD.search(line):
                raise PinLoadError(f"{cell}: {words[0]} is not a device with four terminals, a model, l and nfin")
            if not re.fullmatch(r"[np]mos_(lvt|rvt|slvt|sram)", nodes[4].lower()):
                raise PinLoadError(f"{cell}: {words[0]} names no kit device ({nodes[4]})")


def read_netlists(folder):
    """The subcircuits of every netlist in folder, which must hold the macro."""
    folder = Path(folder)
    paths = sorted(folder.glob("*.sp"))
    if not (folder / "pudix.sp").is_file():
        raise PinLoadError(f"no macro netlist pudix.sp in {folder}")
    texts = [path.read_text() for path in paths]
    try:
        mismatch.library(*texts)
    except mismatch.NetlistError as error:
        raise PinLoadError(f"the netlists in {folder} can't be read: {error}") from None
    library = integration.cells(texts)
    check_devices(library)
    return library, integration.parameters(texts)


def pin_gates(library, values, pin):
    """Every gate on one pin of the macro, through the hierarchy."""
    if "pudix" not in library:
        raise PinLoadError("the netlists hold no subcircuit pudix")
    if pin not in library["pudix"][0]:
        raise PinLoadError(f"pudix has no port {pin}")
    try:
        load = integration.net_load(library, "pudix", pin, values)
    except integration.IntegrationError as error:
        raise PinLoadError(f"pin {pin}: {error}") from None
    gates = []
    for path, fins in load.gates:
        model, length = device(library, path)
        if abs(length - LENGTH) > 1e-12:
            raise PinLoadError(f"{path} on {pin} is {length * 1e9:g} nm long, and the gate figures are for "
                               f"{LENGTH * 1e9:g} nm")
        gates.append(Gate(path, model, fins))
    if not gates:
        raise PinLoadError(f"pin {pin} reaches no gate")
    return gates


# Pin table

@dataclass(frozen=True)
class PinLoad:
    pin: str
    port: str
    direction: str
    gates: tuple
    gate_f: float
    wire_f: float

    @property
    def total_f(self):
        return self.gate_f + self.wire_f

    def fins(self):
        """Gate fins by device type, in the order of MODELS."""
        counts = {}
        for gate in self.gates:
            counts[gate.model] = counts.get(gate.model, 0) + gate.fins
        return {model: counts[model] for model in sorted(counts, key=MODELS.index)}


def pin_loads(folder, gate_figures, wire_per_um):
    library, values = read_netlists(folder)
    loads = []
    for pin, port, direction in PINS:
        gates = pin_gates(library, values, pin)
        missing = sorted({gate.model for gate in gates} - set(gate_figures))
        if missing:
            raise PinLoadError(f"pin {pin}: no gate capacitance for {', '.join(missing)}")
        gate_f = sum(gate.fins * gate_figures[gate.model] for gate in gates)
        wire_f = ROUTE_UM * wire_per_um if direction == "out" else 0.0
        loads.append(PinLoad(pin, port, direction, tuple(gates), gate_f, wire_f))
    return loads


def device_cell(gates):
    """The receiving devices, by instance, with their fins."""
    groups = {}
    for gate in gates:
        instance, _, name = gate.path.rpartition(".")
        groups.setdefault(instance, []).append((name, gate.fins))
    parts = []
    for instance, devices in groups.items():
        if len({fins for _, fins in devices}) == 1:
            names = ", ".join(name for name, _ in devices)
            fins = devices[0][1]
            each = " each" if len(devices) > 1 else ""
            parts.append(f"``{instance}``: {names}, {fins} fin{'s' if fins > 1 else ''}{each}")
        else:
            parts.append(f"``{instance}``: " + ", ".join(f"{name} ({fins})" for name, fins in devices))
    return ". ".join(parts)


def fins_cell(load):
    return ", ".join(f"{count} {model.replace('_', ' ').upper()}" for model, count in load.fins().items())


def table_text(loads, gate_run, wire_per_um, command=COMMAND):
    lines = [
        f".. Generated by {command} from the netlists in ip/ and the gate capacitance of {gate_run}. "
        "Rerun the command rather than edit this file.",
        "",
        ".. list-table:: Analog pins of ``pudix`` at the controller",
        "   :header-rows: 1",
        "   :widths: 8 12 50 16 14",
        "",
        "   * - Pin",
        "     - Controller",
        "     - Receiving devices",
        "     - Gate fins",
        "     - Load (fF)",
    ]
    for load in loads:
        port = f"``{load.port}`` ({load.direction})"
        cell = (f"{load.total_f * 1e15:.1f} ({load.gate_f * 1e15:.1f} gate)" if load.wire_f
                else f"{load.gate_f * 1e15:.1f} gate")
        lines += [f"   * - {load.pin}", f"     - {port}", f"     - {device_cell(load.gates)}",
                  f"     - {fins_cell(load)}", f"     - {cell}"]
    lines += ["", f"The gate load is the fins at the kit's gate capacitance per fin ({gate_run}). Every "
              f"controller output adds {ROUTE_UM:g} µm of route at {wire_per_um * 1e15:.3f} fF/µm, the signal "
              f"wire figure of the kit's OpenROAD RC settings ({ROUTE_UM * wire_per_um * 1e15:.1f} fF).", ""]
    return "\n".join(lines)


def sdc_text(loads, command=COMMAND):
    lines = [f"# Generated by {command} from the pin table. Rerun the command rather than edit this file."]
    for load in loads:
        if load.direction == "out":
            lines.append(f"set_load {load.total_f * 1e15:.2f} [get_ports {{{load.port}}}]")
    return "\n".join(lines) + "\n"


def table(argv):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--netlists", default=str(ROOT / "ip"))
    parser.add_argument("--gate-figures", default=str(GATE_FIGURES))
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--loads", default=str(LOADS))
    args = parser.parse_args(argv)
    figures, run = read_gate_figures(args.gate_figures)
    wire = wire_farad_per_um(rc_settings())
    loads = pin_loads(args.netlists, figures, wire)
    command = " ".join([COMMAND, *map(shlex.quote, argv)])
    Path(args.table).write_text(table_text(loads, run, wire, command))
    Path(args.loads).write_text(sdc_text(loads, command))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    commands = {"measure": lambda rest: spice.bench(measure, "gate capacitance"), "keep": keep, "table": table}
    if argv[:1] not in [[name] for name in commands]:
        sys.exit("usage: python3 -m pudix.pin_loads measure | keep FOLDER --name RUN | table [options]")
    try:
        commands[argv[0]](argv[1:])
    except (PinLoadError, spice.SimulationError) as error:
        sys.exit(f"pin loads failed: {error}")


if __name__ == "__main__":
    main()
