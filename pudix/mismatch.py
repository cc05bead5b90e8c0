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


def expanded(cells, instances, offset, shared=None):
    """Copies of the subcircuits under the given top-level instance lines, with device offsets.

    offset(path, fins) gives the threshold offset of the device at path (xdetector.xupm.nlp),
    or None to leave it nominal. It is called for every device once, in the order of the
    instances and of the lines in each subcircuit. Every instance gets copies of its own,
    except that the instances that shared maps to one group name all take the group's copy,
    so each device under them has one offset in all of them. Returns the definitions and the
    instance lines renamed to them.
    """
    shared = {name.lower(): group for name, group in (shared or {}).items()}
    named = {line.split()[0].lower() for line in instances if line.strip()}
    absent = sorted(set(shared) - named)
    if absent:
        raise NetlistError(f"no instance line for {', '.join(absent)}")
    definitions, renamed, groups = [], [], {}

    def expand(cell, path, scope):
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
                value = offset(f"{scope}.{line.split()[0].lower()}", int(fins[0]))
                body.append(line if value is None else f"{line.rstrip()} delvtrand={value:.6e}")
            elif first == "X":
                child = _instance_cell(line)
                instance = line.split()[0].lower()
                body.append(_rename(line, child, expand(child, f"{path}_{instance}", f"{scope}.{instance}")))
            else:
                body.append(line)
        header = subcircuit.header.split()
        definitions.append("\n".join([" ".join([header[0], name] + header[2:]), *body, f".ends {name}"]))
        return name

    for line in instances:
        cell = _instance_cell(line)
        instance = line.split()[0].lower()
        group = shared.get(instance)
        if group is None:
            renamed.append(_rename(line, cell, expand(cell, instance, instance)))
            continue
        if group not in groups:
            groups[group] = (cell, expand(cell, group, group))
        if groups[group][0] != cell:
            raise NetlistError(f"{instance} is a {cell}, but group {group} holds a {groups[group][0]}")
        renamed.append(_rename(line, cell, groups[group][1]))
    return "\n\n".join(definitions) + "\n", renamed


def mismatched(cells, instances, seed, sigma=SIGMA_1FIN, shared=None):
    """Every device offset by a normal draw of sigma / sqrt(fins), one seed a netlist.

    Two instances of one cell draw different offsets unless shared puts them in one group.
    The draws follow the order of the devices, so a seed always gives the same netlist.
    """
    random = np.random.default_rng(seed)
    return expanded(cells, instances, lambda path, fins: random.normal(0.0, sigma / np.sqrt(fins)), shared)


def devices(cells, instances, shared=None):
    """Every device under the instance lines as (path, fins), a shared group's once."""
    found = []
    expanded(cells, instances, lambda path, fins: found.append((path, fins)), shared)
    return found


def one_offset(cells, instances, path, value, shared=None):
    """The device at path offset by value, and every other device nominal."""
    hits = []

    def offset(at, fins):
        if at != path:
            return None
        hits.append(at)
        return value

    definitions, renamed = expanded(cells, instances, offset, shared)
    if len(hits) != 1:
        raise NetlistError(f"device {path} found {len(hits)} times, not once")
    return definitions, renamed
