# ==============================================================================
# serializer.py            Drawn serializer, two mirrored muxes in one row
# ==============================================================================

import argparse
import re
import sys
from pathlib import Path

import gdstk

ROOT    = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from layout.lef import LefError, write_lef  # noqa: E402

OUTPUT  = ROOT / "build" / "layout" / "serializer.gds"
NETLIST = ROOT / "circuits" / "serializer.sp"

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------

ACTIV   = (1, 0)
GATPOLY = (5, 0)
CONT    = (6, 0)
PSD     = (14, 0)
NWELL   = (31, 0)
METAL   = {1: (8, 0), 2: (10, 0), 3: (30, 0)}
VIA     = {1: (19, 0), 2: (29, 0)}
PIN     = 2            # datatype of a pin shape
TEXT    = 25           # datatype of a net label

PITCH   = 0.8          # contact to contact along a row, leaves 0.19 um of Metal1 between a strap and a gate pad
SERIES  = 0.5          # gate to gate across a node with no contact
GROUP   = 0.8          # contact to contact between neighbouring gates
GAP     = 1.0          # added between the groups of a half
SIDE    = 0.15         # Activ beyond the last contact's centre
STRAP   = 0.21         # Metal1 over a contact column, holds a Via1
TRACK   = 0.26         # Metal2 track
RISER   = 0.26         # Metal3
END     = 0.18         # GatPoly beyond Activ
LENGTH  = 0.13         # drawn gate length
GRID    = 0.005

# ------------------------------------------------------------------------------
# Rows, bottom to top
# ------------------------------------------------------------------------------

VSS_RAIL = (0.0, 0.6)
PTAP     = (0.15, 0.45)
N_TOP    = 2.9         # every NMOS hangs from here, so all gates meet the channel at one height
N_ROOM   = 2.0
DATA_PAD = N_TOP + 0.35
DROPS    = (1.15, 1.75, 2.35, 2.95)              # Metal2 of data bit k under the NMOS row
SPACING  = 0.8         # between track levels, half the coupling of a 0.5 um pitch
LEVELS   = [3.45 + SPACING * k for k in range(16)]
P_BOTTOM = LEVELS[-1] + 0.55                     # every PMOS stands on this line
P_ROOM   = 2.4
NTAP     = (P_BOTTOM + 2.95, P_BOTTOM + 3.35)
VDD_RAIL = (P_BOTTOM + 2.85, P_BOTTOM + 3.45)
HEIGHT   = P_BOTTOM + 3.65
CROSS    = {"b": P_BOTTOM + 0.6, "q": sum(VDD_RAIL) / 2}   # Metal3 over the PMOS row and the rail
TOP_GATE = 5           # NMOS-only gates run up to the last y track

# Levels of the Metal2 tracks in the channel. The y tracks lie lowest, so the
# stack gates, which have no PMOS, stay short. At a slot boundary the y of one
# slot rises as the next one falls, so no two neighbouring slots share a side:
# y0 lies next to y2 and y1 next to y3, with vss shields on levels 0, 3 and 6
# around the pairs. Phases and closing phases run above them. ph3 lies next to
# c1, whose edges come at the same times and in the same direction, and a vdd
# shield on level 15 gives c0 the neighbours of the others. Beyond the stacks
# the upper levels carry each half's own path, named by stage (x, a, b, q),
# and b and q leave on Metal3 for the centre. The Metal3 of q runs over the
# vdd rail, because 1.2 um above b it coupled tb and q by a further 1.2 fF.
HALF = {"y0": 1, "y2": 2, "y1": 4, "y3": 5,
        "ph0": 7, "ph1": 8, "ph2": 9, "ph3": 10,
        "c1": 11, "c2": 12, "c3": 13, "c0": 14,
        "x": 8, "a": 10, "b": 12, "q": 14}
for bit in range(4):
    HALF[f"d{bit}"] = HALF[f"n{bit}"] = ("drop", DROPS[bit])

# The cross-couples sit on the axis. tb and cb take levels 1 and 5, q and qb
# 4 and 2, mirrored about the shield on 3, so each pair that lies side by side
# switches the same way.
CENTRE  = {"tb": 1, "qb": 2, "q": 4, "cb": 5}
SHIELDS = {0: "vss", 3: "vss", 6: "vss", 15: "vdd"}

PORTS   = {"n0": "input", "n1": "input", "n2": "input", "n3": "input",
           "ph0": "input", "ph1": "input", "ph2": "input", "ph3": "input",
           "q": "output", "qb": "output", "vdd": "power", "vss": "ground"}


class SizeError(Exception):
    pass


# ------------------------------------------------------------------------------
# Sizes from the netlist
# ------------------------------------------------------------------------------

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "": 1.0}
KINDS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
ROOM  = {"n": N_ROOM, "p": P_ROOM}
INVERTERS = ["xc0", "xc1", "xc2", "xc3", "xd0", "xd1", "xd2", "xd3",
             "xi1", "xi2", "xi3", "xi4", "xi5", "xi6", "xk1", "xk2", "xk3", "xk4"]


def number(text, parameters, where):
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        name = text[1:-1].strip().lower()
        if name not in parameters:
            raise SizeError(f"{where}: no parameter '{name}'")
        text = parameters[name]
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise SizeError(f"{where}: can't read the value '{text}'")
    return float(match.group(1)) * SCALE[match.group(2) or ""]


def read_netlist(path):
    """The netlist's subcircuits: name to ports, defaults and instance cards."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SizeError(f"can't read {path}: {error.strerror}")

    cards = []
    for raw in text.splitlines():
        line = re.sub(r"\s*=\s*", "=", raw.split("$")[0].strip())
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:].strip()
        else:
            cards.append(line)

    subcircuits, current = {}, None
    for card in cards:
        words = card.lower().split()
        nodes = [word for word in words[1:] if "=" not in word]
        settings = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        if not nodes and (words[0] == ".subckt" or current is not None and words[0].startswith("x")):
            raise SizeError(f"can't read the line '{card}'")
        if words[0] == ".subckt":
            current = {"ports": nodes[1:], "defaults": settings, "cards": {}}
            subcircuits[nodes[0]] = current
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x"):
            current["cards"][words[0]] = {"model": nodes[-1], "nodes": nodes[:-1], "settings": settings}
    return subcircuits


def device(subcircuits, cell, name, parameters=None, where=None):
    """Kind, finger width (um) and finger count of one kit MOSFET."""
    where = where or f"{cell} {name}"
    if cell not in subcircuits:
        raise SizeError(f"the netlist has no subcircuit {cell}")
    card = subcircuits[cell]["cards"].get(name)
    if card is None:
        raise SizeError(f"{cell} has no device {name}")
    if card["model"] not in KINDS:
        raise SizeError(f"{where} is a {card['model']}, not a kit 1.2 V MOSFET")
    values = dict(subcircuits[cell]["defaults"], **(parameters or {}))
    for key in ("w", "l"):
        if key not in card["settings"]:
            raise SizeError(f"{where} has no {key}")
    kind = KINDS[card["model"]]
    width = number(card["settings"]["w"], values, where) * 1e6
    length = number(card["settings"]["l"], values, where) * 1e6
    fingers = number(card["settings"].get("ng", "1"), values, where)
    if abs(length - LENGTH) > 1e-6:
        raise SizeError(f"{where}: l={length:g} um, but every gate is drawn at {LENGTH} um")
    if fingers < 1 or abs(fingers - round(fingers)) > 1e-9:
        raise SizeError(f"{where}: ng={fingers:g} is no whole number of fingers")
    fingers = int(round(fingers))
    finger = width / fingers
    if finger > ROOM[kind] + 1e-9:
        raise SizeError(f"{where}: {finger:g} um a finger is beyond the drawn {kind.upper()}MOS row, "
                        f"which holds up to {ROOM[kind]} um a finger")
    if finger < 0.3 - 1e-9:
        raise SizeError(f"{where}: {finger:g} um a finger is below the 0.3 um that holds a contact")
    if abs(finger / GRID - round(finger / GRID)) > 1e-6:
        raise SizeError(f"{where}: {finger:g} um a finger is off the {GRID * 1000:g} nm grid")
    return kind, round(finger, 4), fingers


def one_finger(subcircuits, cell, name, kind):
    found, finger, fingers = device(subcircuits, cell, name)
    if found != kind:
        raise SizeError(f"{cell} {name} must be {'an NMOS' if kind == 'n' else 'a PMOS'}, as drawn")
    if fingers != 1:
        raise SizeError(f"{cell} {name}: ng={fingers}, but the branches and the NAND4 are drawn "
                        f"with one finger a device")
    return finger


def read_sizes(path=NETLIST):
    """Finger widths (um) and counts of every device that is drawn."""
    subcircuits = read_netlist(path)
    sizes = {"branch": [one_finger(subcircuits, "serializer_branch", f"xm{k}", "n" if k <= 3 else "p")
                        for k in range(1, 7)],
             "stack": [one_finger(subcircuits, "serializer_stack", f"xm{k}", "n") for k in range(1, 5)],
             "merge": [one_finger(subcircuits, "serializer_mux", f"xm{k}", "p") for k in range(1, 5)]}

    top = subcircuits.get("serializer")
    if top is None:
        raise SizeError("the netlist has no subcircuit serializer")
    for name in INVERTERS:
        card = top["cards"].get(name)
        if card is None or card["model"] != "serializer_inverter":
            raise SizeError(f"serializer has no inverter {name}")
        rows = {}
        for device_name in ("xm1", "xm2"):
            kind, finger, fingers = device(subcircuits, "serializer_inverter", device_name, card["settings"],
                                           f"serializer {name} ({device_name} of serializer_inverter)")
            rows[kind] = (finger, fingers)
        if set(rows) != {"n", "p"} or rows["n"][1] != rows["p"][1]:
            raise SizeError(f"serializer {name}: the NMOS and PMOS must have the same ng")
        sizes[name] = (rows["n"][0], rows["p"][0], rows["n"][1])
    for bit in range(4):
        if sizes[f"xd{bit}"][2] != 1:
            raise SizeError(f"serializer xd{bit}: ng={sizes[f'xd{bit}'][2]}, but the complement "
                            f"inverters are drawn with one finger")
    return sizes


# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((round(x0, 4), round(y0, 4)), (round(x1, 4), round(y1, 4)),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def contact_rows(bottom, top):
    """Centres of a column of contacts, 0.34 um apart, centred in the span."""
    count = max(1, int((top - bottom - 0.14 + 0.18) / 0.34 + 1e-6))
    first = round(((bottom + top) / 2 - (count - 1) * 0.17) / GRID) * GRID
    return [round(first + 0.34 * k, 3) for k in range(count)]


def via1(cell, x, y):
    square(cell, VIA[1], x, y, 0.19)


def via2(cell, x, y):
    square(cell, VIA[2], x, y, 0.19)


def gate_pad(cell, x, y):
    square(cell, GATPOLY, x, y, 0.30)
    square(cell, CONT, x, y, 0.16)
    box(cell, METAL[1], x - 0.105, y - 0.24, x + 0.105, y + 0.24)


def track(cell, y, start, stop):
    box(cell, METAL[2], start - 0.15, y - TRACK / 2, stop + 0.15, y + TRACK / 2)


def riser(cell, x, low, high):
    box(cell, METAL[3], x - RISER / 2, low - 0.15, x + RISER / 2, high + 0.15)


def label(cell, metal, text, x, y):
    number = METAL[metal][0]
    square(cell, (number, PIN), x, y, 0.2)
    cell.add(gdstk.Label(text, (x, y), layer=number, texttype=TEXT))


def pad_height(net, levels):
    place = levels[net]
    return DATA_PAD if isinstance(place, tuple) else LEVELS[place]


# ------------------------------------------------------------------------------
# Gates
# ------------------------------------------------------------------------------

def gate(gates, nmos, pmos):
    """One CMOS gate: column gate nets, then (contact nets, finger width of each column) for each row."""
    return {"gates": gates, "n": nmos, "p": pmos}


def branch(bit, sizes):
    y = f"y{bit}"
    nmos, pmos = sizes["branch"][:3], sizes["branch"][3:]
    return gate([f"ph{bit}", f"c{(bit + 1) % 4}", f"d{bit}"],
                ([y, None, None, "vss"], nmos), ([y, "vdd", y, "vdd"], pmos))


def merge(j, sizes):
    """Stack j with the merge PMOS whose gate is its top input."""
    inputs = [f"y{(j + k) % 4}" for k in range(4)]
    return gate(inputs, (["x", None, None, None, "vss"], sizes["stack"]),
                (["x", "vdd", None, None, None], [sizes["merge"][j], None, None, None]))


def inverter(a, y, size, mirrored=False):
    n_width, p_width, fingers = size
    supply = ["vss" if k % 2 == 0 else y for k in range(fingers + 1)]
    if mirrored:
        supply = supply[::-1]
    upper = ["vdd" if net == "vss" else net for net in supply]
    return gate([a] * fingers, (supply, [n_width] * fingers), (upper, [p_width] * fingers))


def layout_columns(spec, x0):
    """Contact and gate column positions, nodes with no contact at the series pitch."""
    gates = spec["gates"]

    def bare(k):
        if k == 0 or k == len(gates):
            return False
        return all(spec[row][0][k] is None and spec[row][1][k - 1] == spec[row][1][k] for row in ("n", "p"))

    contacts, columns = [x0], []
    for k in range(len(gates)):
        columns.append(contacts[-1] + (SERIES if bare(k) else PITCH) / 2)
        contacts.append(columns[-1] + (SERIES if bare(k + 1) else PITCH) / 2)
    return contacts, columns


def draw_gate(cell, x0, spec, levels, taps):
    """Draw one gate with its left contact column at x0; return the x of its right column."""
    gates = spec["gates"]
    contacts, columns = layout_columns(spec, x0)

    # Activ, contacts and straps of each row
    reach = {}
    for row in ("n", "p"):
        nets, widths = spec[row]

        def span(width):
            return (N_TOP - width, N_TOP) if row == "n" else (P_BOTTOM, P_BOTTOM + width)

        for k, width in enumerate(widths):
            if width is None:
                continue
            left = contacts[k] - (SIDE if k == 0 or widths[k - 1] is None else 0)
            right = contacts[k + 1] + (SIDE if k == len(widths) - 1 or widths[k + 1] is None else 0)
            bottom, top = span(width)
            box(cell, ACTIV, left, bottom, right, top)

        for k, net in enumerate(nets):
            if net is None:
                continue
            beside = [widths[j] for j in (k - 1, k) if 0 <= j < len(widths) and widths[j] is not None]
            rows = contact_rows(*span(min(beside)))
            for y in rows:
                square(cell, CONT, contacts[k], y, 0.16)
            low, high = rows[0] - 0.13, rows[-1] + 0.13
            if net == "vss":
                low = VSS_RAIL[1] - 0.1
            elif net == "vdd":
                high = VDD_RAIL[0] + 0.1
            box(cell, METAL[1], contacts[k] - STRAP / 2, low, contacts[k] + STRAP / 2, high)
            if net not in ("vss", "vdd"):
                reach.setdefault(k, []).append((net, low))

        # GatPoly of each column that holds a device in this row
        for k, width in enumerate(widths):
            if width is None:
                continue
            pad = pad_height(gates[k], levels)
            if row == "n":
                outer, inner = N_TOP - width - END, max(LEVELS[TOP_GATE], pad) + 0.15
            else:
                outer, inner = P_BOTTOM + width + END, pad - 0.15
            box(cell, GATPOLY, columns[k] - LENGTH / 2, min(outer, inner), columns[k] + LENGTH / 2,
                max(outer, inner))

    # Output straps run the whole channel, so every tap on a track sees the same metal
    for k, found in reach.items():
        net = found[0][0]
        x = contacts[k]
        box(cell, METAL[1], x - STRAP / 2, N_TOP - 0.2, x + STRAP / 2, P_BOTTOM + 0.2)
        place = levels[net]
        if isinstance(place, tuple):
            # A data output leaves under the NMOS row, through a jog into the gap after the gate
            drop = place[1]
            bottom = min(start for _, start in found)
            box(cell, METAL[1], x - STRAP / 2, drop - 0.145, x + STRAP / 2, bottom + 0.01)
            box(cell, METAL[1], x - STRAP / 2, drop - 0.145, x + 0.4 + STRAP / 2, drop + 0.145)
            via1(cell, x + 0.4, drop)
            taps.setdefault(net, []).append(x + 0.4)
        else:
            via1(cell, x, LEVELS[place])
            taps.setdefault(net, []).append(x)

    # Gate pads on each net's own level
    for k, net in enumerate(gates):
        x = columns[k]
        place = levels[net]
        if isinstance(place, tuple):
            # Data settles long before its slot, so it runs under the NMOS row
            drop = place[1]
            gate_pad(cell, x, DATA_PAD)
            box(cell, METAL[1], x - 0.105, drop - 0.15, x + 0.105, DATA_PAD)
            via1(cell, x, drop)
            box(cell, METAL[2], x - 0.3, drop - TRACK / 2, x + 0.3, drop + TRACK / 2)
        else:
            gate_pad(cell, x, LEVELS[place])
            via1(cell, x, LEVELS[place])
        taps.setdefault(net, []).append(x)
    return contacts[-1]


def gate_width(spec):
    contacts, _ = layout_columns(spec, 0.0)
    return contacts[-1]


def shield_tie(cell, x):
    """Metal1 from each rail to its shield levels, a Via1 on each."""
    for rail in ("vss", "vdd"):
        heights = [LEVELS[level] for level, net in SHIELDS.items() if net == rail]
        if rail == "vss":
            box(cell, METAL[1], x - 0.105, VSS_RAIL[1] - 0.1, x + 0.105, max(heights) + 0.15)
        else:
            box(cell, METAL[1], x - 0.105, min(heights) - 0.15, x + 0.105, VDD_RAIL[0] + 0.1)
        for y in heights:
            via1(cell, x, y)


def mirrored(cell):
    """A copy of a cell's shapes mirrored about x = 0."""
    shapes = [polygon.copy() for polygon in cell.polygons]
    for shape in shapes:
        shape.mirror((0, 0), (0, 1))
    return shapes


# ------------------------------------------------------------------------------
# Half of the row, from the centre outward
# ------------------------------------------------------------------------------

def draw_half(side, start, group_width, sizes):
    """Closing or complement inverters, slot branches, stacks and own path of one mux."""
    library = gdstk.Library()
    cell = library.new_cell(side)
    taps = {}
    names = {"true": ("xi2", "xi4", "xi6"), "comp": ("xi1", "xi3", "xi5")}[side]

    # Closing inverters beside the true mux, complement inverters beside the
    # other, each group padded to the wider of the two. The gap after it keeps
    # the switching closing phases as far from y0 as the data are in the other
    # half.
    x = start
    for bit in range(4):
        if side == "true":
            spec = inverter(f"ph{bit}", f"c{bit}", sizes[f"xc{bit}"])
        else:
            spec = inverter(f"n{bit}", f"d{bit}", sizes[f"xd{bit}"])
        x = draw_gate(cell, x, spec, HALF, taps) + GROUP
    x = start + group_width + GROUP + GAP

    # Slot branches, drawn identical and evenly spaced. They differ only in
    # the levels that their gate and output vias land on.
    branches_start = x
    for bit in range(4):
        x = draw_gate(cell, x, branch(bit, sizes), HALF, taps) + GROUP
    branches_end = x - GROUP

    # Stacks, each drawn the same with its inputs rotated on the y tracks, so
    # every y has one gate at each stack position and one merge PMOS
    x += GAP
    for j in range(4):
        x = draw_gate(cell, x, merge(j, sizes), HALF, taps) + GROUP
    stacks_end = x - GROUP

    # Own path, then the Metal3 drops of b and q, q the outer
    x += GAP
    x = draw_gate(cell, x, inverter("x", "a", sizes[names[0]]), HALF, taps) + GROUP
    x = draw_gate(cell, x, inverter("a", "b", sizes[names[1]]), HALF, taps) + GROUP
    x = draw_gate(cell, x, inverter("b", "q", sizes[names[2]]), HALF, taps)
    drops = {"b": x + 0.6, "q": x + 1.6}
    for net, x_drop in drops.items():
        taps[net].append(x_drop)
        via2(cell, x_drop, LEVELS[HALF[net]])
        riser(cell, x_drop, LEVELS[HALF[net]], CROSS[net])

    # Tracks. The y tracks run from the first branch to the last stack, so
    # each has one length. Phases and closing phases are drawn across the row.
    for bit in range(4):
        taps[f"y{bit}"] = [branches_start, stacks_end]
    for net, xs in taps.items():
        place = HALF[net]
        if net.startswith(("ph", "c", "n")):
            continue
        if isinstance(place, tuple):
            track(cell, place[1], min(xs), max(xs))
        else:
            track(cell, LEVELS[place], min(xs), max(xs))

    # Metal3 from the centre's drops to the own path's
    for net, x_centre in (("b", 1.5), ("q", 0.3)):
        box(cell, METAL[3], x_centre - RISER / 2, CROSS[net] - RISER / 2, drops[net] + RISER / 2,
            CROSS[net] + RISER / 2)

    # Shield ties where no slot's strap runs beside them
    tie = stacks_end + GAP - 0.1
    shield_tie(cell, tie)

    # Complement inverter inputs are the cell's data ports, brought to the lower edge
    if side == "comp":
        for bit in range(4):
            x_gate = taps[f"n{bit}"][0]
            via2(cell, x_gate, DROPS[bit])
            riser(cell, x_gate, 0.15, DROPS[bit])

    extent = {"branches": branches_end, "tie": tie, "edge": drops["q"] + 0.6, "taps": taps}
    return cell, extent


# ------------------------------------------------------------------------------
# Serializer
# ------------------------------------------------------------------------------

def build(sizes):
    library = gdstk.Library("serializer", unit=1e-6, precision=1e-9)
    cell = library.new_cell("serializer")

    # Cross-couples on the axis, the left pair the mirror of the right
    centre, starts = {}, []
    parts = {"right": [inverter("tb", "cb", sizes["xk2"]), inverter("q", "qb", sizes["xk4"])],
             "left": [inverter("cb", "tb", sizes["xk1"]), inverter("qb", "q", sizes["xk3"])]}
    for name, specs in parts.items():
        scratch = gdstk.Library().new_cell(name)
        taps = {}
        x = 0.4
        for spec in specs:
            x = draw_gate(scratch, x, spec, CENTRE, taps) + GROUP
        starts.append(x)
        if name == "right":
            cell.add(*scratch.polygons)
        else:
            cell.add(*mirrored(scratch))
            taps = {net: [-x_tap for x_tap in xs] for net, xs in taps.items()}
        for net, xs in taps.items():
            centre.setdefault(net, []).extend(xs)

    # tb and cb drop from Metal3 at 1.5 um off the axis, q and qb at 0.3 um.
    # Each drop runs down to level 1 or 2, whichever level its via sits on, so
    # both nets of a pair carry the same metal.
    for net, x_drop, low in (("tb", -1.5, 1), ("cb", 1.5, 1), ("q", -0.3, 2), ("qb", 0.3, 2)):
        centre[net].append(x_drop)
        via2(cell, x_drop, LEVELS[CENTRE[net]])
        riser(cell, x_drop, LEVELS[low], CROSS["b" if net in ("tb", "cb") else "q"])
    for net, xs in centre.items():
        track(cell, LEVELS[CENTRE[net]], min(xs), max(xs))

    # Halves, the complement mux drawn as the true one and mirrored
    width_true = sum(gate_width(inverter("a", "y", sizes[f"xc{bit}"])) + GROUP for bit in range(4))
    width_comp = sum(gate_width(inverter("a", "y", sizes[f"xd{bit}"])) + GROUP for bit in range(4))
    group_width = max(width_true, width_comp) - GROUP
    start = max(starts)
    true_half, true = draw_half("true", start, group_width, sizes)
    comp_half, comp = draw_half("comp", start, group_width, sizes)
    cell.add(*true_half.polygons)
    cell.add(*mirrored(comp_half))

    # Phases and closing phases across both branch groups, one length each
    reach = true["branches"]
    for bit in range(4):
        for net in (f"ph{bit}", f"c{bit}"):
            track(cell, LEVELS[HALF[net]], -reach, reach)
    for level in SHIELDS:
        track(cell, LEVELS[level], -true["tie"], true["tie"])

    # Data from the complement inverters' inputs to the true branches
    for bit in range(4):
        x_port = -comp["taps"][f"n{bit}"][0]
        x_branch = true["taps"][f"d{bit}"][-1]
        box(cell, METAL[2], x_port, DROPS[bit] - TRACK / 2, x_branch, DROPS[bit] + TRACK / 2)
        label(cell, 3, f"n{bit}", x_port, 0.3)

    for bit in range(4):
        label(cell, 2, f"ph{bit}", -reach, LEVELS[HALF[f"ph{bit}"]])
    x_out = true["taps"]["q"][-1]
    label(cell, 2, "qb", x_out, LEVELS[HALF["q"]])
    label(cell, 2, "q", -x_out, LEVELS[HALF["q"]])

    # Rails, taps and wells
    half = true["edge"]
    box(cell, METAL[1], -half, VSS_RAIL[0], half, VSS_RAIL[1])
    box(cell, METAL[1], -half, VDD_RAIL[0], half, VDD_RAIL[1])
    for bottom, top in (PTAP, NTAP):
        box(cell, ACTIV, -half + 0.3, bottom, half - 0.3, top)
        count = int((2 * half - 1.0) / 0.5)
        for k in range(count + 1):
            square(cell, CONT, -half + 0.4 + 0.5 * k + 0.08, (bottom + top) / 2, 0.16)
    box(cell, PSD, -half + 0.2, PTAP[0] - 0.1, half - 0.2, PTAP[1] + 0.1)
    box(cell, PSD, -half, P_BOTTOM - 0.3, half, P_BOTTOM + P_ROOM + 0.3)
    box(cell, NWELL, -half, P_BOTTOM - 0.4, half, HEIGHT)
    label(cell, 1, "vss", -half + 0.5, sum(VSS_RAIL) / 2)
    label(cell, 1, "vdd", -half + 0.5, sum(VDD_RAIL) / 2)

    # Left edge at the origin
    shift = round(round(half / GRID) * GRID, 4)
    for polygon in cell.polygons:
        polygon.translate(shift, 0)
    for text in cell.labels:
        text.origin = (round(text.origin[0] + shift, 4), text.origin[1])
    return library


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the serializer layout as GDS and its LEF abstract beside it.")
    parser.add_argument("--out", default=str(OUTPUT), help="GDS file to write")
    parser.add_argument("--netlist", default=str(NETLIST), help="netlist that gives the sizes")
    args = parser.parse_args(argv)
    path = Path(args.out)
    if not args.out.strip() or path.suffix != ".gds":
        parser.error(f"the output must be a .gds file, not '{args.out}'")
    try:
        library = build(read_sizes(args.netlist))
    except SizeError as error:
        sys.exit(f"serializer.py: {error}")
    abstract = path.with_suffix(".lef")
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        library.write_gds(str(path))
        write_lef(library.top_level()[0], PORTS, abstract)
    except LefError as error:
        sys.exit(f"serializer.py: {error}")
    except OSError as error:
        sys.exit(f"serializer.py: can't write {error.filename}: {error.strerror}")
    print(f"wrote {path}")
    print(f"wrote {abstract}")


if __name__ == "__main__":
    main()
