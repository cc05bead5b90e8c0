"""Netlists with a random threshold offset on every device of chosen instances, one seed a netlist."""

import re
from dataclasses import dataclass

import numpy as np

# Threshold offset of a one-fin device, one sigma. A device of n fins gets SIGMA_1FIN / sqrt(n).
SIGMA_1FIN = 15e-3

FINS = re.compile(r"\bnfin\s*=\s*(\d+)\b", re.IGNORECASE)


class NetlistError(ValueError):
    """A netlist that can't be read or expanded."""


@dataclass(frozen=True)
class Subcircuit:
    name: str
    header: str
    lines: tuple


def library(*texts):
    """The subcircuits of SPICE texts, by lower-case name."""
    found, current = {}, None
    for text in texts:
        for line in text.splitlines():
            words = line.split()
            if not words or line.lstrip().startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise NetlistError(f"subcircuit {words[1]} starts inside {current[0]}")
                if len(words) < 2:
                    raise NetlistError("a .subckt line without a name")
                current = (words[1].lower(), line, [])
            elif keyword == ".ends":
                if current is None:
                    raise NetlistError(".ends outside a subcircuit")
                name, header, lines = current
                found[name] = Subcircuit(name, header, tuple(lines))
                current = None
            elif current is not None:
                current[2].append(line)
    if current is not None:
        raise NetlistError(f"subcircuit {current[0]} has no .ends")
    return found


def _instance_cell(line):
    words = [word for word in line.split() if "=" not in word]
    if len(words) < 2:
        raise NetlistError(f"instance without a subcircuit: {line.strip()}")
    return words[-1].lower()


def _rename(line, old, new):
    words = line.split()
    for index in range(len(words) - 1, 0, -1):
        if "=" not in words[index]:
            if words[index].lower() != old:
                raise NetlistError(f"instance line does not end in {old}: {line.strip()}")
            words[index] = new
            return " ".join(words)
    raise NetlistError(f"instance without a subcircuit: {line.strip()}")


def mismatched(cells, instances, seed, sigma=SIGMA_1FIN):
    """Copies of the subcircuits under the given top-level instance lines, each device offset.

    Every instance gets copies of its own, so two instances of one cell draw different offsets.
    Returns the definitions and the instance lines renamed to them. The draws follow the order
    of the instances and of the lines in each subcircuit, so a seed always gives the same netlist.
    """
    random = np.random.default_rng(seed)
    definitions, renamed = [], []

    def expand(cell, path):
        if cell not in cells:
            raise NetlistError(f"no subcircuit {cell}")
        subcircuit = cells[cell]
        name = f"{cell}__{path}"
        body = []
        for line in subcircuit.lines:
            first = line.lstrip()[:1].upper()
            if first == "N":
                fins = FINS.findall(line)
                if len(fins) != 1:
                    raise NetlistError(f"no fin count on {line.strip()}")
                offset = random.normal(0.0, sigma / np.sqrt(int(fins[0])))
                body.append(f"{line.rstrip()} delvtrand={offset:.6e}")
            elif first == "X":
                child = _instance_cell(line)
                instance = line.split()[0].lower()
                body.append(_rename(line, child, expand(child, f"{path}_{instance}")))
            else:
                body.append(line)
        header = subcircuit.header.split()
        definitions.append("\n".join([" ".join([header[0], name] + header[2:]), *body, f".ends {name}"]))
        return name

    for line in instances:
        cell = _instance_cell(line)
        renamed.append(_rename(line, cell, expand(cell, line.split()[0].lower())))
    return "\n\n".join(definitions) + "\n", renamed
