"""The routed controller in Icarus with the kit's cell models and OpenSTA's delays, for its activity in lock."""

import re
from pathlib import Path


class GateLevelError(RuntimeError):
    """A cell model, delay file, netlist or dump that the gate-level run can't use."""


EDGE_IFNONE = re.compile(r"^([ \t]*)ifnone[ \t]*\([ \t]*(?:posedge|negedge)[ \t]+(\w+)[ \t]*=>[ \t]*\((\w+)[^;]*;",
                         re.MULTILINE)
TIMESCALE = re.compile(r"^`timescale\s+\S+\s*/\s*\S+", re.MULTILINE)
ESCAPED_INSTANCE = re.compile(r"^([ \t]*[A-Za-z_]\w*[ \t]+)\\(\S+)(?=[ \t]+\()", re.MULTILINE)
RENAMED = "pudix_instance_"
SCOPE = re.compile(rb"^\$scope module (\S+) \$end$", re.MULTILINE)


def cell_models(kit, folder):
    """Copies of the kit's RVT cell models that Icarus can run with delays, and the kit's empty physical
    cells. Returns the copies' paths."""
    kit = Path(kit)
    sources = sorted(kit.glob("asap7sc7p5t_*_RVT_TT_*.v"))
    if not any("_SEQ_" in path.name for path in sources):
        raise GateLevelError(f"no sequential cell models in {kit}")
    copies = []
    for path in sources:
        text = path.read_text()
        # Icarus rejects ifnone on an edge-sensitive path, so each becomes the plain path from the same pin
        text = EDGE_IFNONE.sub(r"\1(\2 => \3) = 0;", text)
        # The delay file is in ps and Icarus reads its numbers in the cells' own time unit
        text, found = TIMESCALE.subn("`timescale 1ps/1fs", text)
        if not found:
            raise GateLevelError(f"{path} sets no timescale")
        copy = Path(folder) / path.name
        copy.write_text(text)
        copies.append(copy)
    empty = kit / "empty.v"
    if not empty.is_file():
        raise GateLevelError(f"no {empty}")
    return copies + [empty]


def rename_instances(netlist):
    """The netlist with every escaped instance name replaced by a plain one, because Icarus reads the dots
    in an escaped name in a delay file as hierarchy. Returns the text and {plain: original}."""
    if RENAMED in netlist:
        raise GateLevelError(f"the netlist already holds names starting {RENAMED}")
    names = {}

    def plain(match):
        name = f"{RENAMED}{len(names)}"
        names[name] = match.group(2)
        return match.group(1) + name

    return ESCAPED_INSTANCE.sub(plain, netlist), names


# Delay file

TOKEN = re.compile(r'\(|\)|"[^"]*"|[^\s()"]+')
DROPPED = {"VOLTAGE", "PROCESS", "TEMPERATURE", "TIMINGCHECK"}


def parse_sdf(text):
    """An SDF file as nested lists of its tokens."""
    stack = [[]]
    for token in TOKEN.findall(text):
        if token == "(":
            stack.append([])
        elif token == ")":
            if len(stack) == 1:
                raise GateLevelError("the delay file closes more brackets than it opens")
            done = stack.pop()
            stack[-1].append(done)
        else:
            stack[-1].append(token)
    if len(stack) != 1 or len(stack[0]) != 1 or not isinstance(stack[0][0], list) or stack[0][0][:1] != ["DELAYFILE"]:
        raise GateLevelError("the delay file is not one whole DELAYFILE")
    return stack[0][0]


def write_sdf(node):
    if isinstance(node, str):
        return node
    return "(" + " ".join(write_sdf(child) for child in node) + ")"


def unescape(name):
    return re.sub(r"\\(.)", r"\1", name)


def triple(node):
    """An SDF value (min:typ:max) as three floats or None."""
    if not isinstance(node, list) or len(node) > 1 or (node and not isinstance(node[0], str)):
        raise GateLevelError(f"{write_sdf(node)} is not an SDF value")
    if not node:
        return (None, None, None)
    parts = node[0].split(":")
    if len(parts) == 1:
        parts *= 3
    if len(parts) != 3:
        raise GateLevelError(f"{node[0]} is not an SDF value")
    try:
        return tuple(float(part) if part else None for part in parts)
    except ValueError:
        raise GateLevelError(f"{node[0]} is not an SDF value") from None


def larger(first, second):
    return tuple(a if b is None else b if a is None else max(a, b) for a, b in zip(first, second))


def value_text(values):
    return [":".join("" if value is None else f"{value:.3f}" for value in values)]


def paths(block):
    """The IOPATHs of one ABSOLUTE block, each pair of ports once with the largest of its conditional and
    plain delays, because Icarus takes no COND."""
    kept = {}
    others = []
    for entry in block[1:]:
        iopath = entry[-1] if isinstance(entry, list) and entry[:1] == ["COND"] else entry
        if not isinstance(iopath, list) or iopath[:1] != ["IOPATH"]:
            others.append(entry)
            continue
        if len(iopath) < 4:
            raise GateLevelError(f"{write_sdf(iopath)} has no delay")
        key = (write_sdf(iopath[1]), write_sdf(iopath[2]))
        values = [triple(value) for value in iopath[3:]]
        if key in kept:
            previous = kept[key][2]
            if len(previous) == 1:
                previous = previous * len(values)
            elif len(values) == 1:
                values = values * len(previous)
            if len(previous) != len(values):
                raise GateLevelError(f"{key[0]} to {key[1]} has delays of unlike shape")
            values = [larger(first, second) for first, second in zip(previous, values)]
        kept[key] = (iopath[1], iopath[2], values)
    iopaths = [["IOPATH", source, sink, *(value_text(value) for value in values)]
               for source, sink, values in kept.values()]
    return [block[0], *others, *iopaths]


def icarus_sdf(text, renamed):
    """OpenSTA's delay file as Icarus takes it: no operating conditions or timing checks, one delay a port
    pair, and the renamed instances under their plain names."""
    tree = parse_sdf(text)
    scale = [entry for entry in tree if isinstance(entry, list) and entry[:1] == ["TIMESCALE"]]
    if len(scale) != 1 or "".join(scale[0][1:]) != "1ps":
        raise GateLevelError("the delay file is not in ps")
    plain = {original: name for name, original in renamed.items()}

    def name(path):
        divider = re.search(r"(?<!\\)/(?=[^/]*$)", path)
        instance, pin = (path, None) if divider is None else (path[:divider.start()], path[divider.end():])
        instance = plain.get(unescape(instance), instance)
        return instance if pin is None else f"{instance}/{pin}"

    def rewrite(node):
        if isinstance(node, str):
            return node
        if node[:1] == ["INSTANCE"] and len(node) == 2:
            return ["INSTANCE", name(node[1])]
        if node[:1] == ["INTERCONNECT"] and len(node) >= 3:
            return ["INTERCONNECT", name(node[1]), name(node[2]), *node[3:]]
        children = [rewrite(child) for child in node
                    if not (isinstance(child, list) and child[:1] and child[0] in DROPPED)]
        return paths(children) if children[:1] == ["ABSOLUTE"] else children

    return write_sdf(rewrite(tree)) + "\n"


# Dump

def restore_scopes(source, target, renamed):
    """A copy of a VCD file with the renamed instances' scopes under their original names, which OpenSTA
    looks up in the routed database. Every renamed instance must have exactly one scope."""
    source, target = Path(source), Path(target)
    seen = set()
    with open(source, "rb") as dump, open(target, "wb") as out:
        header = b""
        while (start := header.find(b"$enddefinitions")) < 0 or header.find(b"$end", start + 15) < 0:
            block = dump.read(1 << 20)
            if not block:
                raise GateLevelError(f"{source} has no end of its definitions")
            header += block
        end = header.find(b"$end", start + 15) + 4

        def original(match):
            name = match.group(1).decode()
            if name not in renamed:
                return match.group(0)
            if name in seen:
                raise GateLevelError(f"{source} holds the scope {name} twice")
            seen.add(name)
            return b"$scope module " + renamed[name].encode() + b" $end"

        out.write(SCOPE.sub(original, header[:end]))
        out.write(header[end:])
        while block := dump.read(1 << 24):
            out.write(block)
    missing = len(renamed) - len(seen)
    if missing:
        raise GateLevelError(f"{source} has no scope for {missing} of the {len(renamed)} renamed instances")
    return target
