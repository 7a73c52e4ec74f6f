# ==============================================================================
# weighted.py              Weighted copy of the segment netlist
# ==============================================================================

import math
import re
from pathlib import Path

CELL = "segment"
NAME = "segment_weighted"
FILE = "segment_weighted.sp"
REPLICA = "replica"
REPLICA_FILE = "replica_weighted.sp"

# engineering suffixes of a SPICE number; anything after them is a unit
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$", re.I)
COMMENT = re.compile(r"\s[$;].*$")


class CopyError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def number(text, what):
    """Value of a SPICE number such as 2.2e-16, 0.5u or 12fF."""
    found = NUMBER.match(text)
    if not found:
        raise CopyError(f"{what}: {text!r} is not a number")
    value = float(found.group(1)) * SCALES.get((found.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise CopyError(f"{what}: {text!r} is not finite")
    return value


def statements(text):
    """Netlist statements with continuation lines joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        stripped = COMMENT.sub("", stripped)
        if stripped.startswith("+"):
            if not joined:
                raise CopyError(f"continuation line with no line before it: {line!r}")
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    return joined


def subcircuits(text):
    """Every subcircuit of a netlist by name: its ports, parameters and body statements."""
    found, current = {}, None
    for statement in statements(text):
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise CopyError(f"subcircuit {words[1] if len(words) > 1 else ''} inside {current}")
            if len(words) < 2:
                raise CopyError(f"subcircuit with no name: {statement!r}")
            current = words[1]
            heads = [word for word in words[2:] if word.lower() != "params:"]
            settings = [word for word in heads if "=" in word]
            ports = [word for word in heads if "=" not in word]
            if heads[:len(ports)] != ports:
                raise CopyError(f"subcircuit {current} names a port after a parameter: {statement!r}")
            found[current] = {"ports": ports, "parameters": dict(setting(word, current) for word in settings),
                              "body": []}
        elif keyword == ".ends":
            if current is None:
                raise CopyError(f".ends with no subcircuit open: {statement!r}")
            current = None
        elif current is not None:
            found[current]["body"].append(statement)
    if current is not None:
        raise CopyError(f"subcircuit {current} has no .ends")
    return found


def setting(word, what):
    name, _, value = word.partition("=")
    if not name or not value:
        raise CopyError(f"{what}: garbled parameter {word!r}")
    return name.lower(), value


def segment(text, where="the netlist"):
    """The segment subcircuit of a netlist, and every subcircuit name the netlist defines."""
    cells = subcircuits(text)
    if CELL not in cells:
        raise CopyError(f"no subcircuit {CELL} in {where}")
    return cells[CELL], set(cells)


# ------------------------------------------------------------------------------
# Copy
# ------------------------------------------------------------------------------

def scaled(value):
    """Expression of a value times the copy's weight."""
    return f"{{{value!r}*weight}}"


def multiplied(words, name):
    """Instance words with parameter name (1 where it is not given) multiplied by the weight."""
    settings = [word for word in words if "=" in word]
    kept = [word for word in words if "=" not in word or word.partition("=")[0].lower() != name]
    given = [word.partition("=")[2] for word in settings if word.partition("=")[0].lower() == name]
    if len(given) > 1:
        raise CopyError(f"{words[0]} sets {name} twice")
    value = number(given[0], words[0]) if given else 1.0
    if not value > 0:
        raise CopyError(f"{words[0]}: {name} of {value:g}")
    return kept + [f"{name}={scaled(value)}"]


def device(statement, cells):
    """One statement of a flat segment with its weight applied."""
    words = statement.split()
    kind = words[0][0].lower()
    if kind == "c":
        if len(words) != 4:
            raise CopyError(f"capacitor not of the form 'C name a b value': {statement!r}")
        return " ".join(words[:3] + [scaled(number(words[3], words[0]))])
    if kind not in "xr":
        raise CopyError(f"element the copy cannot weight: {statement!r}")
    heads = [word for word in words if "=" not in word]
    if words[:len(heads)] != heads or len(heads) < (4 if kind == "x" else 3):
        raise CopyError(f"garbled device line: {statement!r}")
    for word in words[len(heads):]:
        setting(word, words[0])
    if kind == "x" and heads[-1] in cells:
        # an m on a cell of this netlist does not reach the devices inside it
        raise CopyError(f"{words[0]} places cell {heads[-1]} inside a flat {CELL}")
    return " ".join(multiplied(words, "m"))


def terminals(words):
    """Instance name, nodes, model and parameters of a device line."""
    heads = [word for word in words if "=" not in word]
    if words[:len(heads)] != heads or len(heads) < 3:
        raise CopyError(f"garbled device line: {' '.join(words)!r}")
    settings = [setting(word, heads[0]) for word in words[len(heads):]]
    if len({item for item, _ in settings}) != len(settings):
        raise CopyError(f"{heads[0]} sets a parameter twice")
    return heads[0], heads[1:-1], heads[-1], dict(settings)


def merged(body):
    """Flat body with parallel copies of one device joined into one line of summed m.

    An extraction gives every finger of a device a line of its own. Fingers
    that join the same nodes with the same model and sizes are one device of
    m fingers, and a MOSFET read with drain and source exchanged (and its
    drain and source areas and perimeters with them) is the same device. The
    first line of each device is kept with its m set to the sum. Capacitors
    are left as they are.
    """
    order, found, kept = [], {}, []
    for statement in body:
        words = statement.split()
        if words[0][0].lower() != "x":
            kept.append(statement)
            continue
        name, nodes, model, settings = terminals(words)
        count = number(settings.pop("m", "1"), name)
        if not count > 0:
            raise CopyError(f"{name}: m of {count:g}")
        if "mos" in model and len(nodes) == 4 and nodes[2] < nodes[0]:
            nodes = [nodes[2], nodes[1], nodes[0], nodes[3]]
            exchanged = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
            settings = {exchanged.get(item, item): value for item, value in settings.items()}
        key = (tuple(nodes), model, tuple(sorted(settings.items())))
        if key not in found:
            order.append(key)
            found[key] = [words, 0.0]
        found[key][1] += count
    lines = []
    for key in order:
        words, count = found[key]
        kept_words = [word for word in words if word.partition("=")[0].lower() != "m" or "=" not in word]
        lines.append(" ".join(kept_words + [f"m={count!r}"]))
    return lines + kept


def copy(text, where="the netlist"):
    """Text of segment_weighted, the segment of the netlist at a weight of its own.

    A segment that takes a weight (the schematic) gets it passed down. A flat
    segment (an extraction) is copied with every device's m and every
    capacitance multiplied by the weight, because ngspice-45 does not pass an
    m on a cell instance to the kit's device subcircuits inside it.
    """
    cell, cells = segment(text, where)
    ports = " ".join(cell["ports"])
    if "weight" in cell["parameters"]:
        body = [" ".join(multiplied(["xsegment", *cell["ports"], CELL], "weight"))]
        source = "schematic"
    elif cell["parameters"]:
        raise CopyError(f"{CELL} in {where} takes parameters but no weight: {', '.join(cell['parameters'])}")
    else:
        body = [device(statement, cells) for statement in merged(cell["body"])]
        if not body:
            raise CopyError(f"{CELL} in {where} holds no device")
        source = "flat"
    return "\n".join([f"* {NAME}: {source} {CELL} of {where}, every device at the weight",
                      f".subckt {NAME} {ports} weight=1", *body, f".ends {NAME}", ""])


def replica(text, where="the replica"):
    """Text of the replica subcircuit with each of its segments placed as
    segment_weighted at weight 1: the segment with its parallel fingers
    joined, a quarter fewer devices, for runs that carry no mismatch."""
    cells = subcircuits(text)
    if set(cells) != {REPLICA}:
        raise CopyError(f"{where} defines {', '.join(sorted(cells)) or 'nothing'}, not {REPLICA} alone")
    cell = cells[REPLICA]
    body, placed_copies = [], 0
    for statement in cell["body"]:
        if statement[0].lower() == "x" and placed(statement) == CELL:
            words = statement.split()
            words[max(index for index, word in enumerate(words) if word == CELL)] = NAME
            statement = " ".join(words)
            placed_copies += 1
        body.append(statement.rstrip())
    if not placed_copies:
        raise CopyError(f"{REPLICA} in {where} places no {CELL}")
    heads = cell["ports"] + [f"{name}={value}" for name, value in cell["parameters"].items()]
    return "\n".join([f"* {REPLICA}: generated by kazel/weighted.py from {where}, its {placed_copies} segments",
                      f"* placed as {NAME} at weight 1; not to be edited",
                      f".subckt {REPLICA} {' '.join(heads)}", *body, f".ends {REPLICA}", ""])


def written(source, folder, name, make, what):
    """Writes make(text of source, its file name) into folder/name; returns its path."""
    source = Path(source)
    try:
        text = source.read_text()
    except OSError as error:
        raise CopyError(f"{what} unreadable: {error}") from error
    path = Path(folder) / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(make(text, source.name))
    return path


def write_replica(source, folder):
    """Writes the replica on weighted copies of the segment into the folder; returns its path."""
    return written(source, folder, REPLICA_FILE, replica, "replica netlist")


def write(netlist, folder):
    """Writes the weighted copy of the netlist's segment into the folder; returns its path."""
    return written(netlist, folder, FILE, copy, "cell netlist")


# ------------------------------------------------------------------------------
# Schematic or extraction
# ------------------------------------------------------------------------------

def placed(statement):
    """Cell or model that an instance statement names."""
    return [word for word in statement.split() if "=" not in word][-1]


def flat(text, where="the netlist"):
    """True for a flat segment with no parameters (an extraction), False for the schematic."""
    cell, cells = segment(text, where)
    names = {placed(statement) for statement in cell["body"] if statement[0].lower() == "x"}
    return not cell["parameters"] and not names & cells and not any(name.startswith(f"{CELL}_") for name in names)


def describe(netlist):
    """One line on the segment that the cell netlist holds."""
    netlist = Path(netlist)
    text = netlist.read_text()
    cell, _ = segment(text, netlist.name)
    if not flat(text, netlist.name):
        return f"{CELL} from its schematic in {netlist.name}"
    devices = sum(1 for statement in cell["body"] if statement[0].lower() in "xr")
    capacitors = sum(1 for statement in cell["body"] if statement[0].lower() == "c")
    return f"{CELL} from its extraction in {netlist.name}: flat, {devices} devices, {capacitors} capacitors"


# ------------------------------------------------------------------------------
# Wire loads
# ------------------------------------------------------------------------------

def port_wire(text, port, where="the netlist"):
    """Capacitance (F) of the segment's extraction on one of its ports: every
    capacitor of the cell with the port at either end, a coupling capacitor
    counted whole. A schematic segment has none and gives 0."""
    cell, _ = segment(text, where)
    if port not in cell["ports"]:
        raise CopyError(f"{CELL} in {where} has no port {port}")
    total = 0.0
    for statement in cell["body"]:
        words = statement.split()
        if words[0][0].lower() != "c":
            continue
        if len(words) != 4:
            raise CopyError(f"capacitor not of the form 'C name a b value': {statement!r}")
        if port in words[1:3]:
            total += number(words[3], words[0])
    return total


def parent_wire(path, instance):
    """Value (F) of one cparasitic wire load in a parent netlist."""
    path = Path(path)
    for statement in statements(path.read_text()):
        words = statement.split()
        if words[0] == instance:
            values = [word.partition("=")[2] for word in words[1:] if word.lower().startswith("c=")]
            if "cparasitic" not in words or len(values) != 1:
                raise CopyError(f"{instance} in {path.name} is not a cparasitic with one c=: {statement!r}")
            return number(values[0], instance)
    raise CopyError(f"no wire load {instance} in {path.name}")
