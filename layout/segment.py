# ==============================================================================
# segment.py               Drawn driver segment, legs beside their bars
# ==============================================================================

import argparse
import sys
from pathlib import Path

import gdstk

ROOT    = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from layout.lef import LefError, write_lef  # noqa: E402
from layout.serializer import (ACTIV, CONT, GATPOLY, GRID, LENGTH, METAL, NWELL, PIN, PSD, SIDE,  # noqa: E402
                               STRAP, TEXT, TRACK, SizeError, box, contact_rows, gate_pad, label,
                               layout_columns, number, read_netlist, square, via1, via2)

OUTPUT  = ROOT / "build" / "layout" / "segment.gds"
NETLIST = ROOT / "circuits" / "segment.sp"

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------

SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES  = (128, 0)
METAL4   = (50, 0)
VIA3     = (49, 0)
VIA4     = (66, 0)
METAL5   = (67, 0)
TOPVIA1  = (125, 0)
TOPMETAL = {1: (126, 0), 2: (134, 0)}
TOPVIA2  = (133, 0)

END      = 0.18        # GatPoly beyond Activ
DOGBONE  = 0.3         # Activ under a contact; narrower devices widen to this at their contacts
FINGER   = 0.51        # contact to contact along a leg
TRUNK    = 0.26        # Metal3 of a signal trunk
SUPPLY   = 0.8         # Metal3 of a supply trunk
BUS      = 2.0         # Metal3 of an output bus
LEVEL    = 0.5         # between channel tracks
CLEAR    = 0.47        # least distance between two Metal2 tracks

# Vias of the upper stack as (size, space, enclosure below, enclosure above).
# Via3 and Via4 keep the 0.29 um space of a via array (Vn_b1 in the kit's rule
# values), although the kit's KLayout deck checks only the 0.22 um of Vn.b.
VIAS = {"via3":    (0.19, 0.29, 0.05, 0.05),
        "via4":    (0.19, 0.29, 0.05, 0.05),
        "topvia1": (0.42, 0.42, 0.10, 0.42),
        "topvia2": (0.90, 1.06, 0.50, 0.50)}

# ------------------------------------------------------------------------------
# Output and supply straps
# ------------------------------------------------------------------------------

# Each output has a TopMetal2 strap over its Metal3 bus and bars, joined to the
# bus by a stack as wide as the bus. Vias keep half their space from the top
# and bottom edges, so the straps and stacks of abutted copies join into one
# column. The leg supplies get TopMetal1 straps that end short of the
# TopMetal2 straps, to keep supply overlap off the outputs. They clear the
# stacks' TopMetal1 by far more than the 1.64 um of TM1.b.
OUTPUT_STRAP  = 10.0       # TopMetal2 width
OUTPUT_EDGE   = 0.2        # from the cell's edge to the strap's outer edge
SUPPLY_STRAP  = 4.0        # TopMetal1 height
SUPPLY_PAD    = 1.5        # Metal4 and Metal5 over a supply trunk
SUPPLY_INSET  = 3.0        # strap centre from the bottom (vss) or top (vddo) edge
SUPPLY_EDGE   = 13.0       # from the cell's edge to the strap's end

# Drawn figures of the 211.8 by 26.7 um cell, which the driver's wire-load netlist cites
WIDTH         = 211.8
HEIGHT        = 26.7
OUTPUT_VIAS   = {"via3": 220, "via4": 220, "topvia1": 31, "topvia2": 13}   # a side
SUPPLY_VIAS   = {"via3": 16, "via4": 24, "topvia1": 8}                     # a trunk, two trunks a strap
SUPPLY_Y      = {"vss": SUPPLY_INSET, "vddo": round(HEIGHT - SUPPLY_INSET, 3)}
SUPPLY_SPAN   = (SUPPLY_EDGE, round(WIDTH - SUPPLY_EDGE, 3))

# ------------------------------------------------------------------------------
# Logic rows
# ------------------------------------------------------------------------------

# The lower row holds the pull-down halves and the selects, the upper row the
# pull-up halves, each with the code gating of its half in the middle. Both
# are drawn upright and the upper one is turned over about the cell's middle,
# where they share the vdd rail and its tap. The vss rails lie on the top and
# bottom edges, so copies in a column abut on them. The N side's gates,
# tracks, trunks and risers are the mirror image of the P side's, because a
# neighbour that differs between the sides offsets the differential crossing.
RAIL     = 0.6
N_ROOM   = 1.8
P_ROOM   = 2.0
N_TOP    = RAIL + 0.3 + N_ROOM
FIRST    = N_TOP + 0.55

# ------------------------------------------------------------------------------
# Legs
# ------------------------------------------------------------------------------

# Strips bottom to top, pull-down legs first, each transistor just past the
# inner end of its own bar. Both halves rise from the longest bar to the
# shortest, so no bar runs over the transistor below it and the pull-up
# legs' well widens upwards in steps that stay clear of every bar.
STRIPS   = ["xmb", "xm1", "xm3", "xm2", "xm0", "xmh"]
BAR_X    = 3.0         # body of every bar starts here, its out contact towards the edge
GAP      = 0.8         # from a bar's implant to its transistor
LEG_ROOM = 2.0         # widest leg finger

LEAVES  = {"segment_inv": "inv", "segment_nand2": "nand2", "segment_select": "nand2", "segment_nor2": "nor2"}
OUTPUTS = {"xsp": "outp", "xsn": "outn"}
KINDS   = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}


PARTNERS = {"m": "mb", "mb": "m", "pb": "p", "p": "pb", "outp": "outn", "outn": "outp"}


class LevelError(SizeError):
    pass


def partner(net):
    """Net of the other side that is drawn as this one's mirror image, or None for a shared net."""
    if net in PARTNERS:
        return PARTNERS[net]
    for side, other in (("/xsp/", "/xsn/"), ("/xsn/", "/xsp/")):
        if side in net:
            return net.replace(side, other)
    return None


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def evaluate(settings, scope, where):
    return {key: repr(number(value, scope, f"{where} {key}")) for key, value in settings.items()}


def flatten(subcircuits, name, nets, scope, path, found):
    """Every gate, transistor and bar below a subcircuit, on the segment's nets."""
    cell = subcircuits[name]
    local = dict(zip(cell["ports"], nets))
    for card_name, card in cell["cards"].items():
        where = "/".join(path + (card_name,))
        model = card["model"]
        pins = [local.get(node, "/".join(path + (node,))) for node in card["nodes"]]
        if model == "cparasitic":
            raise SizeError(f"{where} is a cparasitic wire load, which the drawn cell replaces")
        if model in LEAVES or model in subcircuits:
            if model not in subcircuits:
                raise SizeError(f"the netlist has no subcircuit {model}")
            inner = dict(subcircuits[model]["defaults"])
            inner.update(evaluate(card["settings"], scope, where))
            if len(pins) != len(subcircuits[model]["ports"]):
                raise SizeError(f"{where} has {len(pins)} nodes, but {model} has "
                                f"{len(subcircuits[model]['ports'])} ports")
            if model in LEAVES:
                found[where] = gate_sizes(subcircuits, model, pins, inner, where)
            else:
                flatten(subcircuits, model, pins, inner, path + (card_name,), found)
        elif model in KINDS:
            found[where] = transistor(card, scope, where, pins)
        elif model == "rppd":
            found[where] = bar(card, scope, where, pins)
        else:
            raise SizeError(f"{where} is a {model}, which is not drawn")


def transistor(card, scope, where, pins):
    settings = card["settings"]
    for key in ("w", "l"):
        if key not in settings:
            raise SizeError(f"{where} has no {key}")
    if len(pins) != 4:
        raise SizeError(f"{where} must have four nodes")
    width = number(settings["w"], scope, where) * 1e6
    length = number(settings["l"], scope, where) * 1e6
    fingers = number(settings.get("ng", "1"), scope, where)
    copies = number(settings.get("m", "1"), scope, where)
    if abs(length - LENGTH) > 1e-6:
        raise SizeError(f"{where}: l={length:g} um, but every gate is drawn at {LENGTH} um")
    if fingers < 1 or abs(fingers - round(fingers)) > 1e-9:
        raise SizeError(f"{where}: ng={fingers:g} is no whole number of fingers")
    if abs(copies - 1) > 1e-9:
        raise SizeError(f"{where}: m={copies:g}, but the cell is drawn for one segment")
    fingers = int(round(fingers))
    finger = round(width / fingers, 4)
    if finger < 0.15 - 1e-9:
        raise SizeError(f"{where}: {finger:g} um a finger is below the 0.15 um of Activ")
    if abs(finger / GRID - round(finger / GRID)) > 1e-6:
        raise SizeError(f"{where}: {finger:g} um a finger is off the {GRID * 1000:g} nm grid")
    return {"kind": KINDS[card["model"]], "finger": finger, "fingers": fingers, "pins": pins}


def bar(card, scope, where, pins):
    settings = card["settings"]
    for key in ("w", "l"):
        if key not in settings:
            raise SizeError(f"{where} has no {key}")
    width = round(number(settings["w"], scope, where) * 1e6, 4)
    length = round(number(settings["l"], scope, where) * 1e6, 4)
    bends = number(settings.get("b", "0"), scope, where)
    copies = number(settings.get("m", "1"), scope, where)
    if abs(bends) > 1e-9:
        raise SizeError(f"{where}: b={bends:g}, but every bar is drawn straight")
    if abs(copies - 1) > 1e-9:
        raise SizeError(f"{where}: m={copies:g}, but the cell is drawn for one segment")
    if width < 0.5 - 1e-9 or length < 0.5 - 1e-9:
        raise SizeError(f"{where}: w={width:g} um, l={length:g} um, but an rppd bar is at least 0.5 um each way")
    if width > 2.0 + 1e-9:
        raise SizeError(f"{where}: w={width:g} um is wider than the 2 um that a strip holds")
    if length > 100 + 1e-9:
        raise SizeError(f"{where}: l={length:g} um is longer than the 100 um drawn for a bar")
    for value in (width, length):
        if abs(value / GRID - round(value / GRID)) > 1e-6:
            raise SizeError(f"{where}: {value:g} um is off the {GRID * 1000:g} nm grid")
    if len(pins) != 3:
        raise SizeError(f"{where} must have three nodes")
    return {"kind": "bar", "w": width, "l": length, "pins": pins}


def gate_sizes(subcircuits, model, pins, scope, where):
    """Pins and device sizes of one inverter, NAND2 or NOR2."""
    cell = subcircuits[model]
    devices = {}
    for name, card in cell["cards"].items():
        if card["model"] not in KINDS:
            raise SizeError(f"{model} {name} is a {card['model']}, not a kit 1.2 V MOSFET")
        devices[name] = transistor(card, scope, f"{where} ({name} of {model})", card["nodes"])
    kind = LEAVES[model]
    names = {"inv": ["xmn", "xmp"], "nand2": ["xmn1", "xmn2", "xmp1", "xmp2"],
             "nor2": ["xmn1", "xmn2", "xmp1", "xmp2"]}[kind]
    for name in names:
        if name not in devices:
            raise SizeError(f"{model} has no device {name}")
        if devices[name]["finger"] > (N_ROOM if devices[name]["kind"] == "n" else P_ROOM) + 1e-9:
            room = N_ROOM if devices[name]["kind"] == "n" else P_ROOM
            raise SizeError(f"{where}: {devices[name]['finger']:g} um a finger in {name} is beyond the "
                            f"drawn row, which holds up to {room} um a finger")
        if kind != "inv" and devices[name]["fingers"] != 1:
            raise SizeError(f"{where}: ng={devices[name]['fingers']} in {name}, but the NAND2 and NOR2 "
                            f"are drawn with one finger a device")
    return {"kind": kind, "pins": dict(zip(cell["ports"], pins)), "devices": devices}


def read_segment(path=NETLIST):
    subcircuits = read_netlist(path)
    if "segment" not in subcircuits:
        raise SizeError("the netlist has no subcircuit segment")
    top = subcircuits["segment"]
    found = {}
    flatten(subcircuits, "segment", top["ports"], dict(top["defaults"]), (), found)
    gates = {where: item for where, item in found.items() if item["kind"] in ("inv", "nand2", "nor2")}

    sides = {}
    for side in ("xsp", "xsn"):
        halves = {}
        for half in ("xdn", "xup"):
            prefix = f"xcore/{side}/{half}/"
            legs = {where[len(prefix):]: item for where, item in found.items()
                    if where.startswith(prefix) and item["kind"] in ("n", "p")}
            bars = [item for where, item in found.items() if where.startswith(prefix) and item["kind"] == "bar"]
            if sorted(legs) != sorted(STRIPS):
                raise SizeError(f"{prefix.rstrip('/')} must have the legs {', '.join(STRIPS)}")
            strips = []
            for name in STRIPS:
                leg = legs[name]
                drain, gate, source, bulk = leg["pins"]
                paired = [item for item in bars if drain in item["pins"][:2]]
                if len(paired) != 1:
                    raise SizeError(f"{prefix}{name} must meet exactly one rppd bar at its drain")
                resistor = paired[0]
                out = [net for net in resistor["pins"][:2] if net != drain][0]
                if out != OUTPUTS[side]:
                    raise SizeError(f"{prefix}{name}'s bar ends on {out}, but the side's bars are drawn "
                                    f"to {OUTPUTS[side]}")
                if not DOGBONE - 1e-9 <= leg["finger"] <= LEG_ROOM + 1e-9:
                    raise SizeError(f"{prefix}{name}: {leg['finger']:g} um a finger is outside the "
                                    f"{DOGBONE} to {LEG_ROOM} um that a leg strip holds")
                supply = "vddo" if leg["kind"] == "p" else "vss"
                if (source, bulk, resistor["pins"][2]) != (supply, supply, "vss"):
                    raise SizeError(f"{prefix}{name} is drawn with its source and body on {supply} and its "
                                    f"bar's body on vss")
                strips.append({"name": f"{prefix}{name}", "kind": leg["kind"], "finger": leg["finger"],
                               "fingers": leg["fingers"], "gate": gate, "w": resistor["w"],
                               "l": resistor["l"]})
            halves[half] = strips
        sides[side] = halves
    return {"gates": gates, "sides": sides}


# ------------------------------------------------------------------------------
# Gate shapes
# ------------------------------------------------------------------------------

def spec(item, flip=False):
    """Column gate nets and (contact nets, finger widths) of each row, as in the serializer."""
    pins, devices = item["pins"], item["devices"]
    y, vdd, vss = pins["y"], pins["vdd"], pins["vss"]
    if item["kind"] == "inv":
        a = pins["a"]
        n, p = devices["xmn"], devices["xmp"]
        columns = max(n["fingers"], p["fingers"])

        def row(device, supply):
            nets = [supply if k % 2 == 0 else y for k in range(device["fingers"] + 1)]
            nets += [None] * (columns - device["fingers"])
            widths = [device["finger"]] * device["fingers"] + [None] * (columns - device["fingers"])
            return nets, widths

        result = {"gates": [a] * columns, "n": row(n, vss), "p": row(p, vdd)}
    elif item["kind"] == "nand2":
        a, b = pins["a"], pins["b"]
        nmos = [devices["xmn1"]["finger"], devices["xmn2"]["finger"]]
        pmos = [devices["xmp1"]["finger"], devices["xmp2"]["finger"]]
        result = {"gates": [a, b], "n": ([y, None, vss], nmos), "p": ([y, vdd, y], pmos)}
    else:
        a, b = pins["a"], pins["b"]
        nmos = [devices["xmn1"]["finger"], devices["xmn2"]["finger"]]
        pmos = [devices["xmp1"]["finger"], devices["xmp2"]["finger"]]
        result = {"gates": [a, b], "n": ([y, vss, y], nmos), "p": ([y, None, vdd], pmos)}
    if flip:
        result = {"gates": result["gates"][::-1],
                  "n": (result["n"][0][::-1], result["n"][1][::-1]),
                  "p": (result["p"][0][::-1], result["p"][1][::-1])}
    result["supplies"] = (vdd, vss)
    result["flipped"] = flip
    return result


class Row:
    """Geometry of one logic row in its own upright frame."""

    def __init__(self, levels):
        self.levels = [round(FIRST + LEVEL * k, 3) for k in range(levels)]
        self.p_bottom = round(self.levels[-1] + 0.55, 3)
        self.height = round(self.p_bottom + P_ROOM + 1.05, 3)

    def span(self, row, width):
        return (N_TOP - width, N_TOP) if row == "n" else (self.p_bottom, self.p_bottom + width)

    def reach(self, row):
        """Lowest and highest via centre on an output strap in each row's room."""
        return (N_TOP - N_ROOM + 0.05, N_TOP) if row == "n" else (self.p_bottom, self.p_bottom + P_ROOM - 0.05)


def gate_extent(item):
    contacts, _ = layout_columns(item, 0.0)
    return contacts[-1]


def place_gate(cell, row, x0, item, levels, legs, taps):
    """Draw one gate with its left contact column at x0; return the x of its right column."""
    gates = item["gates"]
    vdd, vss = item["supplies"]
    contacts, columns = layout_columns(item, x0)
    straps = {}

    for side in ("n", "p"):
        nets, widths = item[side]

        # Activ, widened under contacts next to a narrow device
        for k, width in enumerate(widths):
            if width is None:
                continue
            left = contacts[k] - (SIDE if k == 0 or widths[k - 1] is None else 0)
            right = contacts[k + 1] + (SIDE if k == len(widths) - 1 or widths[k + 1] is None else 0)
            bottom, top = row.span(side, width)
            box(cell, ACTIV, left, bottom, right, top)
        for k, net in enumerate(nets):
            if net is None:
                continue
            beside = [widths[j] for j in (k - 1, k) if 0 <= j < len(widths) and widths[j] is not None]
            narrowest = min(beside)
            bottom, top = row.span(side, max(DOGBONE, narrowest))
            if narrowest < DOGBONE:
                box(cell, ACTIV, contacts[k] - DOGBONE / 2, bottom, contacts[k] + DOGBONE / 2, top)
            rows = contact_rows(bottom, top)
            for y in rows:
                square(cell, CONT, contacts[k], y, 0.16)
            low, high = rows[0] - 0.13, rows[-1] + 0.13
            if net == vss:
                low = RAIL - 0.1
                box(cell, METAL[1], contacts[k] - STRAP / 2, low, contacts[k] + STRAP / 2, high)
            elif net == vdd:
                high = row.height - RAIL + 0.1
                box(cell, METAL[1], contacts[k] - STRAP / 2, low, contacts[k] + STRAP / 2, high)
            else:
                straps.setdefault((k, net), []).append((side, low, high))

        # GatPoly of each column that holds a device in this row
        for k, width in enumerate(widths):
            if width is None:
                continue
            pad = row.levels[levels[gates[k]]]
            if side == "n":
                outer, inner = N_TOP - width - END, pad + 0.15
            else:
                outer, inner = row.p_bottom + width + END, pad - 0.15
            box(cell, GATPOLY, columns[k] - LENGTH / 2, min(outer, inner), columns[k] + LENGTH / 2,
                max(outer, inner))

    # Output straps from their contacts to the net's track, and to a leg's line
    served = set()
    for (k, net), pieces in sorted(straps.items(), key=lambda entry: entry[0][0], reverse=item["flipped"]):
        x = contacts[k]
        low = min(piece[1] for piece in pieces)
        high = max(piece[2] for piece in pieces)
        marks = []
        if net in levels:
            marks.append(row.levels[levels[net]])
        if net in legs and net not in served and len(pieces) == 2:
            marks.append(legs[net])
            served.add(net)
        for y in marks:
            low, high = min(low, y - 0.145), max(high, y + 0.145)
            via1(cell, x, y)
            taps.setdefault((net, y), []).append(x)
        box(cell, METAL[1], x - STRAP / 2, low, x + STRAP / 2, high)
    for net in legs:
        if net in [key[1] for key in straps] and net not in served:
            raise SizeError(f"the driver of {net} has no output column through both rows")

    # Gate pads on each input's own level
    for k, net in enumerate(gates):
        y = row.levels[levels[net]]
        gate_pad(cell, columns[k], y)
        via1(cell, columns[k], y)
        taps.setdefault((net, y), []).append(columns[k])
    return contacts[-1]


def nets_of(item):
    vdd, vss = item["supplies"]
    found = set(item["gates"])
    for side in ("n", "p"):
        found.update(net for net in item[side][0] if net is not None and net not in (vdd, vss))
    return found


# ------------------------------------------------------------------------------
# Channel tracks
# ------------------------------------------------------------------------------

def assign_levels(row, spans, blocked):
    """Level of each net: spans of net to (x0, x1), blocked Metal2 as (y, x0, x1).

    A net of one side and its partner on the other take the same level, so
    the two sides see the same neighbours and the differential crossing
    carries no offset from the channel.
    """
    used = {k: [] for k in range(len(row.levels))}
    levels = {}

    def free(k, start, stop):
        y = row.levels[k]
        if any(start < other_stop + 0.8 and other_start < stop + 0.8 for other_start, other_stop in used[k]):
            return False
        return not any(abs(y - leg_y) < CLEAR and start < leg_stop + 0.6 and leg_start < stop + 0.6
                       for leg_y, leg_start, leg_stop in blocked)

    for net, span in sorted(spans.items(), key=lambda item: (item[1][0], item[1][1], item[0])):
        if net in levels:
            continue
        other = partner(net)
        group = [net] + ([other] if other in spans else [])
        for k in range(len(row.levels)):
            if all(free(k, *spans[name]) for name in group):
                for name in group:
                    levels[name] = k
                    used[k].append(spans[name])
                break
        else:
            raise SizeError(f"the channel has no free level for {net}; {len(row.levels)} levels are drawn")
    return levels


# ------------------------------------------------------------------------------
# Legs and bars
# ------------------------------------------------------------------------------

def draw_bar(cell, x0, y, width, length):
    """One straight rppd bar along x from x0, centred on y, as the kit's cell draws it."""
    low, high = y - width / 2, y + width / 2
    box(cell, GATPOLY, x0 - 0.43, low, x0 + length + 0.43, high)
    box(cell, POLYRES, x0, low, x0 + length, high)
    box(cell, SALBLOCK, x0, low - 0.2, x0 + length, high + 0.2)
    box(cell, PSD, x0 - 0.61, low - 0.18, x0 + length + 0.61, high + 0.18)
    box(cell, EXTBLOCK, x0 - 0.61, low - 0.18, x0, high + 0.18)
    box(cell, EXTBLOCK, x0, low - 0.2, x0 + length, high + 0.2)
    box(cell, EXTBLOCK, x0 + length, low - 0.18, x0 + length + 0.61, high + 0.18)
    for x in (x0 - 0.28, x0 + length + 0.28):
        box(cell, CONT, x - 0.08, low + 0.07, x + 0.08, high - 0.07)
        box(cell, METAL[1], x - 0.15, low + 0.02, x + 0.15, high - 0.02)


def strip_pitch(below, above):
    """Activ bottom of the strip above, from the Activ bottom of the one below."""
    mos = below["bottom"] + below["finger"] + 1.09
    bars = below["y"] + (below["w"] + above["w"]) / 2 + 0.82 + 0.33
    if BAR_X + above["l"] + 0.61 + 0.3 > leg_start(below):
        mos = max(mos, below["bottom"] + below["finger"] + 1.2 + above["w"] / 2)
    return round(max(mos, bars), 3)


def strip_order(sides):
    """(half, leg) of every strip, bottom to top."""
    lengths = {name: max(strip["l"] for side in sides.values() for half in side.values() for strip in half
                         if strip["name"].endswith("/" + name)) for name in STRIPS}
    rising = sorted(STRIPS, key=lambda name: (-lengths[name], name))
    return [("xdn", name) for name in rising] + [("xup", name) for name in rising]


def strip_of(side, half, name):
    return next(strip for strip in side[half] if strip["name"].endswith("/" + name))


def stack_strips(sides):
    """Activ bottom and bar centre of every strip, and the height the legs need."""
    placed, previous = [], None
    for half, name in strip_order(sides):
        strip = dict(strip_of(sides["xsp"], half, name))
        strip["finger"] = max(strip_of(side, half, name)["finger"] for side in sides.values())
        strip["w"] = max(strip_of(side, half, name)["w"] for side in sides.values())
        if previous is None:
            bottom = max(1.24, 0.86 + 0.2 + strip["w"] / 2 + 0.33)
        else:
            bottom = strip_pitch(previous, strip)
            if half == "xup" and previous["kind"] == "n":
                bottom = max(bottom, previous["bottom"] + previous["finger"] + 1.4)
        strip["bottom"] = bottom
        strip["y"] = round(bottom - 0.33, 3)
        placed.append(strip)
        previous = strip
    for below, above in zip(placed, placed[1:]):
        below["well"] = round(above["bottom"] - 0.51, 3)
    top = placed[-1]
    height = max(top["bottom"] + top["finger"] + 0.45 + 0.18 + 1.24,
                 top["y"] + top["w"] / 2 + 0.2 + 0.86)
    return placed, height


def leg_start(strip):
    return round(BAR_X + strip["l"] + 0.61 + GAP, 3)


def leg_end(strip):
    return leg_start(strip) + 0.3 + FINGER * strip["fingers"]


def draw_legs(cell, strips, places, geometry):
    """One side's legs and bars, the output edge at x = 0; returns each gate line's y."""
    lines = {}
    for strip, place in zip(strips, places):
        x_mos = leg_start(strip)
        bottom, y_bar = place["bottom"], place["y"]
        finger, count = strip["finger"], strip["fingers"]
        top = bottom + finger

        # Bar, its out contact to the bus
        draw_bar(cell, BAR_X, y_bar, strip["w"], strip["l"])
        x_out = BAR_X - 0.28
        via1(cell, x_out, y_bar)
        box(cell, METAL[2], geometry["bus"] - 0.2, y_bar - 0.15, x_out + 0.145, y_bar + 0.15)
        via2(cell, geometry["bus"], y_bar)

        # Transistor fingers
        columns = [x_mos + 0.15 + FINGER * j for j in range(count + 1)]
        gates = [x_mos + 0.405 + FINGER * j for j in range(count)]
        width = max(finger, DOGBONE)
        box(cell, ACTIV, x_mos, bottom, columns[-1] + 0.15, top)
        rows = contact_rows(bottom, bottom + width)
        for x in gates:
            box(cell, GATPOLY, x - LENGTH / 2, bottom - END, x + LENGTH / 2, top + 0.47)
        box(cell, GATPOLY, gates[0] - 0.15, top + 0.17, gates[-1] + 0.15, top + 0.47)
        for x in gates:
            square(cell, CONT, x, top + 0.32, 0.16)

        # Drains down to the bus that runs to the bar's inner contact
        drain_y = bottom - 0.33
        middle = bottom + finger / 2
        for j, x in enumerate(columns):
            for y in rows:
                square(cell, CONT, x, y, 0.16)
            if j % 2:
                box(cell, METAL[1], x - 0.08, drain_y, x + 0.08, rows[-1] + 0.13)
            else:
                box(cell, METAL[1], x - 0.08, rows[0] - 0.13, x + 0.08, rows[-1] + 0.13)
                box(cell, METAL[1], x - 0.16, middle - 0.145, x + 0.16, middle + 0.145)
                via1(cell, x, middle)
        x_inner = BAR_X + strip["l"] + 0.28
        box(cell, METAL[1], x_inner - 0.15, drain_y - 0.13, columns[-2 if count % 2 == 0 else -1] + 0.08,
            drain_y + 0.13)

        # Sources to their trunk on Metal2, gate line on Metal1 past the trunks
        trunk = geometry["vddo"] if strip["kind"] == "p" else geometry["vss"]
        box(cell, METAL[2], columns[0] - 0.15, middle - 0.15, trunk + SUPPLY / 2, middle + 0.15)
        via2(cell, trunk, middle)
        gate_y = top + 0.32
        box(cell, METAL[1], gates[0] - 0.08, gate_y - 0.13, geometry["x_via"] + 0.145, gate_y + 0.13)
        via1(cell, geometry["x_via"], gate_y)
        lines[strip["gate"]] = gate_y

        # Implant and well of the pull-up legs, each strip's well up to the next
        if strip["kind"] == "p":
            box(cell, PSD, x_mos - 0.3, bottom - 0.3, columns[-1] + 0.45, top + 0.3)
            box(cell, NWELL, x_mos - 0.45, bottom - 0.51, geometry["well"], place["well"])
    return lines


# ------------------------------------------------------------------------------
# Segment
# ------------------------------------------------------------------------------

# From each output edge inward: the output bus on Metal3, the bars, the legs,
# the supply trunks of the legs and the logic rows, whose gate drivers sit
# nearest the legs and whose code gating sits in the middle. Port trunks run
# the full height on Metal3, so copies abutted in a column join them, except
# sel, which every segment takes on its own.
HALF_GATES   = ["xgb", "xg3", "xg2", "xg1", "xg0", "xgh", "xab", "xa3", "xa2", "xi2", "xi3"]
SELECT_GATES = ["xb2", "xb1", "xs3", "xs1", "xs2"]
UPPER_GATE   = ["xgate/xie", "xgate/xa0", "xgate/xu0", "xgate/xa1", "xgate/xu1", "xgate/xa2",
                "xgate/xu2", "xgate/xa3", "xgate/xu3", "xgate/xah", "xgate/xuh"]
LOWER_GATE   = ["xcore/xis", "xgate/xk0", "xgate/xk1", "xgate/xk2", "xgate/xk3", "xgate/xkh"]
PORTS        = {**{name: "input" for name in ["m", "mb", "p", "pb", "sel", "pu0", "pu1", "pu2", "pu3",
                                               "pd0", "pd1", "pd2", "pd3", "hpu", "hpd", "en"]},
                "outp": "output", "outn": "output", "vddo": "power", "vdd": "power", "vss": "ground"}


def row_order(upper):
    """Instance paths of a row from the left edge, and whether each is drawn mirrored."""
    if upper:
        left = [f"xcore/xsp/xup/{name}" for name in HALF_GATES]
        centre = UPPER_GATE
        right = [f"xcore/xsn/xup/{name}" for name in HALF_GATES]
    else:
        left = [f"xcore/xsp/xdn/{name}" for name in HALF_GATES] + [f"xcore/xsp/{name}" for name in SELECT_GATES]
        centre = LOWER_GATE
        right = [f"xcore/xsn/xdn/{name}" for name in HALF_GATES] + [f"xcore/xsn/{name}" for name in SELECT_GATES]
    return [(path, False) for path in left + centre] + [(path, True) for path in reversed(right)]


def build(design):
    gates = design["gates"]
    drawn = {path for upper in (True, False) for path, _ in row_order(upper)}
    for path in sorted(drawn):
        if path not in gates:
            raise SizeError(f"the netlist has no gate {path}")
    missing = sorted(set(gates) - drawn)
    if missing:
        raise SizeError(f"gates with no place in the drawing: {', '.join(missing)}")

    # Rows stretched to the leg strips, and given more levels until every net has one
    places, legs_height = stack_strips(design["sides"])
    levels = 12
    while 2 * Row(levels).height < legs_height:
        levels += 1
    while True:
        try:
            return draw(design, places, Row(levels))
        except LevelError:
            levels += 1
            if levels > 40:
                raise SizeError("the channels need more than 40 levels")


def draw(design, places, row):
    gates, sides = design["gates"], design["sides"]
    middle = row.height
    height = 2 * middle
    places[-1]["well"] = height - 0.7

    # Leg region, the same on both sides
    all_strips = [strip for side in sides.values() for half in side.values() for strip in half]
    x_mos_end = max(leg_end(strip) for strip in all_strips)
    geometry = {"bus": 0.2 + BUS / 2, "well": round(x_mos_end + 0.6, 3),
                "vddo": round(x_mos_end + 1.4, 3), "vss": round(x_mos_end + 2.8, 3)}
    geometry["x_via"] = round(geometry["vss"] + 1.0, 3)
    x_logic = round(geometry["x_via"] + 2.6, 3)

    library = gdstk.Library("segment", unit=1e-6, precision=1e-9)
    cell = library.new_cell("segment")

    # Gates side by side in each row, the right side the mirror of the left
    # and the code gating in the middle
    specs, spans = {}, {}
    for upper in (True, False):
        for path, flip in row_order(upper):
            specs[path] = spec(gates[path], flip)
        left = [path for path, flip in row_order(upper) if "/xsp/" in path]
        middle_gates = [path for path, flip in row_order(upper) if "/xsp/" not in path and "/xsn/" not in path]
        spans[upper] = (left, middle_gates, sum(gate_extent(specs[path]) + 0.8 for path in left),
                        sum(gate_extent(specs[path]) + 0.8 for path in middle_gates) - 0.8)
    x_end = round(x_logic + max(2 * side + middle_width for _, _, side, middle_width in spans.values()), 3)
    width = round(x_end + x_logic, 3)
    centre = width / 2

    starts = {}
    for upper, (left, middle_gates, side, middle_width) in spans.items():
        x = x_logic
        for path in left:
            mirrored = partner(path)
            if abs(gate_extent(specs[mirrored]) - gate_extent(specs[path])) > 1e-9:
                raise SizeError(f"{mirrored} is not drawn as wide as {path}")
            starts[path] = x
            starts[mirrored] = round(width - x - gate_extent(specs[path]), 4)
            x += gate_extent(specs[path]) + 0.8
        x = round(centre - middle_width / 2, 4)
        for path in middle_gates:
            starts[path] = x
            x += gate_extent(specs[path]) + 0.8

    # Legs on each side, the right side drawn as the mirror of the left
    leg_y, leg_via = {}, {}
    for side, mirror in (("xsp", False), ("xsn", True)):
        scratch = gdstk.Library().new_cell(side)
        strips = [strip_of(sides[side], half, name) for half, name in strip_order(sides)]
        for net, y in draw_legs(scratch, strips, places, geometry).items():
            leg_y[net] = y
            leg_via[net] = width - geometry["x_via"] if mirror else geometry["x_via"]
        shapes = [polygon.copy() for polygon in scratch.polygons]
        if mirror:
            for shape in shapes:
                shape.mirror((centre, 0), (centre, 1))
        cell.add(*shapes)

    # Trunks of the ports and risers of the nets that both rows use
    trunks, risers = trunk_places(specs, starts, centre)

    levels_of = {}
    for upper in (True, False):
        frame = {"row": row, "upper": upper, "height": height, "centre": centre, "x_logic": x_logic,
                 "x_end": x_end}
        levels_of[upper] = draw_row(cell, frame, specs, starts, leg_y, leg_via, trunks, risers)

    # Risers between the rows' tracks
    for net, xs in risers.items():
        low = row.levels[levels_of[False][net]]
        high = height - row.levels[levels_of[True][net]]
        for x in xs:
            box(cell, METAL[3], x - TRUNK / 2, low - 0.15, x + TRUNK / 2, high + 0.15)

    draw_trunks(cell, trunks, height, middle)
    draw_supplies(cell, row, height, middle, width, x_logic, x_end, geometry, places)
    draw_straps(cell, height, width, geometry)
    return library


def draw_row(cell, frame, specs, starts, leg_y, leg_via, trunks, risers):
    """One logic row with its tracks and its share of the leg lines; returns each net's level."""
    row, upper, height, centre = frame["row"], frame["upper"], frame["height"], frame["centre"]
    order = row_order(upper)
    taps = {}
    for path, _ in order:
        contacts, _ = layout_columns(specs[path], starts[path])
        for net in nets_of(specs[path]):
            taps.setdefault(net, []).extend([starts[path], contacts[-1]])

    # Leg lines enter the row at their strip's height, or jog on Metal3 to a
    # height that the driver's output strap reaches
    legs, blocked, jogs, entry = {}, [], [], {}
    low, high = row.reach("n")[0], row.reach("p")[1]
    taken = [(height - y if upper else y, leg_via[net] < centre) for net, y in leg_y.items() if net in taps]
    taken = [(local, left) for local, left in taken if low <= local <= high]
    for net, y in leg_y.items():
        if net not in taps:
            continue
        local = height - y if upper else y
        x_via = leg_via[net]
        x_driver = min(taps[net], key=lambda x: abs(x - x_via))
        target = round(min(max(local, low), high), 3)
        if abs(target - local) > 1e-6:
            # Narrow leg strips can bring a straight line within reach of the
            # jog's landing, so the landing steps inward until it is clear
            step = -0.05 if local > high else 0.05
            left = x_via < centre
            while any(abs(target - other) < CLEAR for other, side in taken if side == left):
                target = round(target + step, 3)
            if not low <= target <= high:
                raise SizeError(f"the leg line {net} finds no clear height that its driver reaches")
            taken.append((target, left))
            x_jog = x_via + (0.8 if x_via < centre else -0.8)
            jogs.append((net, x_via, x_jog, local, target))
            x_via = x_jog
        legs[net] = target
        entry[net] = x_via
        blocked.append((target, min(x_via, x_driver), max(x_via, x_driver)))
    for k, (y, start, stop) in enumerate(blocked):
        for y_other, other_start, other_stop in blocked[k + 1:]:
            if abs(y - y_other) < CLEAR and start < other_stop and other_start < stop:
                raise SizeError(f"two leg lines come within {CLEAR} um of each other in the channel")

    # Levels, then gates and tracks
    spans = {}
    for net, xs in taps.items():
        xs = xs + trunks.get(net, []) + risers.get(net, [])
        spans[net] = (min(xs), max(xs))
    try:
        levels = assign_levels(row, spans, blocked)
    except SizeError as error:
        raise LevelError(str(error))

    scratch = gdstk.Library().new_cell("row")
    found = {}
    for path, _ in order:
        place_gate(scratch, row, starts[path], specs[path], levels, legs, found)
    for net, level in levels.items():
        y = row.levels[level]
        extra = trunks.get(net, []) + risers.get(net, [])
        xs = found.get((net, y), []) + extra
        start, stop = min(xs) - 0.15, max(xs) + 0.15
        if stop - start < 0.6:
            start, stop = (start + stop) / 2 - 0.3, (start + stop) / 2 + 0.3
        box(scratch, METAL[2], start, y - TRACK / 2, stop, y + TRACK / 2)
        for x in extra:
            via2(scratch, x, y)
    for net, y in legs.items():
        xs = found.get((net, y), [])
        if not xs:
            raise SizeError(f"no driver output reaches the leg line {net}")
        xs = xs + [entry[net]]
        box(scratch, METAL[2], min(xs) - 0.145, y - TRACK / 2, max(xs) + 0.145, y + TRACK / 2)
    for net, x_via, x_jog, local, target in jogs:
        box(scratch, METAL[2], min(x_via, x_jog) - 0.145, local - 0.15, max(x_via, x_jog) + 0.145,
            local + 0.15)
        via2(scratch, x_jog, local)
        via2(scratch, x_jog, target)
        box(scratch, METAL[3], x_jog - TRUNK / 2, min(local, target) - 0.15, x_jog + TRUNK / 2,
            max(local, target) + 0.15)

    # Implant of the PMOS row, and the upper row turned over
    box(scratch, PSD, frame["x_logic"] - 0.5, row.p_bottom - 0.3, frame["x_end"] + 0.5,
        row.p_bottom + P_ROOM + 0.3)
    shapes = [polygon.copy() for polygon in scratch.polygons]
    if upper:
        for shape in shapes:
            shape.mirror((0, row.height), (1, row.height))
    cell.add(*shapes)
    return levels


def trunk_places(specs, starts, centre):
    """x of each port's trunk and of each riser between the rows, a net of
    the left side and its partner on the right at mirrored places."""
    rows = {}
    for upper in (True, False):
        for path, _ in row_order(upper):
            for net in nets_of(specs[path]):
                rows.setdefault(net, {}).setdefault(upper, []).append(starts[path])
    taken = [centre]
    trunks, risers = {}, {}

    def free(x, mirrored):
        x = round(round(x / 0.05) * 0.05, 3)
        while any(abs(place - other) < 0.9 for place in ([x, round(2 * centre - x, 3)] if mirrored else [x])
                  for other in taken):
            x = round(x - 0.45 if mirrored else x + 0.45, 3)
        taken.append(x)
        if mirrored:
            taken.append(round(2 * centre - x, 3))
        return x

    def place(net, found, chosen):
        xs = [x for x in found]
        other = partner(net)
        if other is None:
            chosen[net] = [free(sum(xs) / len(xs), False)]
        elif net not in chosen:
            x = free(sum(xs) / len(xs), True)
            if x > centre:
                raise SizeError(f"{net} lies right of the cell's middle, but its partner {other} is drawn there")
            chosen[net], chosen[other] = [x], [round(2 * centre - x, 3)]

    for net in ["m", "pb", "sel", "en", "pu0", "pu1", "pu2", "pu3", "hpu", "pd0", "pd1", "pd2", "pd3", "hpd"]:
        for name in (net, partner(net)):
            if name is not None and name not in rows:
                raise SizeError(f"no gate takes the port {name}")
        place(net, [x for found in rows[net].values() for x in found], trunks)
    for net, found in sorted(rows.items()):
        if len(found) == 2 and net not in PORTS and "/xsn/" not in net:
            place(net, found[True], risers)
    return trunks, risers


def draw_trunks(cell, trunks, height, middle):
    for net, xs in trunks.items():
        for x in xs:
            if net == "sel":
                # Each segment has its own sel, so its pin stays clear of the edges
                box(cell, METAL[3], x - TRUNK / 2, 1.0, x + TRUNK / 2, middle - 1.0)
                label(cell, 3, net, x, middle / 2)
            else:
                box(cell, METAL[3], x - TRUNK / 2, 0.0, x + TRUNK / 2, height)
                label(cell, 3, net, x, middle)


def draw_supplies(cell, row, height, middle, width, x_logic, x_end, geometry, places):
    # Rails and taps
    box(cell, METAL[1], 0.0, 0.0, width, RAIL)
    box(cell, METAL[1], 0.0, height - RAIL, width, height)
    box(cell, METAL[1], x_logic - 0.4, middle - RAIL, x_end + 0.4, middle + RAIL)
    for bottom, top, start, stop in ((0.15, 0.45, 0.3, width - 0.3),
                                      (height - 0.45, height - 0.15, 0.3, width - 0.3),
                                      (middle - 0.5, middle + 0.5, x_logic - 0.2, x_end + 0.2)):
        box(cell, ACTIV, start, bottom, stop, top)
        count = int((stop - start - 0.3) / 0.5)
        for k in range(count + 1):
            square(cell, CONT, start + 0.15 + 0.5 * k, (bottom + top) / 2, 0.16)
    box(cell, PSD, 0.2, 0.0, width - 0.2, 0.55)
    box(cell, PSD, 0.2, height - 0.55, width - 0.2, height)
    box(cell, NWELL, x_logic - 0.7, row.p_bottom - 0.4, x_end + 0.7, height - row.p_bottom + 0.4)

    # Tap of the pull-up legs' well along the top
    top = places[-1]
    for left, right, mirror in ((leg_start(top), geometry["well"] - 0.6, False),
                                (width - geometry["well"] + 0.6, width - leg_start(top), True)):
        box(cell, ACTIV, left - 0.2, height - 1.24, right + 0.2, height - 0.94)
        count = int((right - left + 0.1) / 0.5)
        for k in range(count + 1):
            square(cell, CONT, left - 0.05 + 0.5 * k, height - 1.09, 0.16)
        trunk = width - geometry["vddo"] if mirror else geometry["vddo"]
        box(cell, METAL[1], min(left - 0.2, trunk - 0.3), height - 1.24, max(right + 0.2, trunk + 0.3),
            height - 0.94)
        via1(cell, trunk, height - 1.09)
        square(cell, METAL[2], trunk, height - 1.09, 0.4)
        via2(cell, trunk, height - 1.09)

    # Supply trunks through the full height, vss and vdd dropping to their rails
    drops = {geometry["vss"]: (RAIL / 2, height - RAIL / 2), width - geometry["vss"]: (RAIL / 2, height - RAIL / 2),
             width / 2: (middle,), geometry["vddo"]: (), width - geometry["vddo"]: ()}
    for x, heights in drops.items():
        box(cell, METAL[3], x - SUPPLY / 2, 0.0, x + SUPPLY / 2, height)
        for y in heights:
            via1(cell, x, y)
            box(cell, METAL[2], x - 0.3, y - 0.15, x + 0.3, y + 0.15)
            via2(cell, x, y)

    # Both vddo trunks joined over the cell on Metal4, under the vddo strap's
    # stacks, whose Via3 arrays take the place of the bar's own vias
    y = height - SUPPLY_INSET
    box(cell, METAL4, geometry["vddo"] - SUPPLY / 2, y - 0.5, width - geometry["vddo"] + SUPPLY / 2, y + 0.5)

    # Output buses on the edges
    box(cell, METAL[3], 0.2, 0.0, 0.2 + BUS, height)
    box(cell, METAL[3], width - 0.2 - BUS, 0.0, width - 0.2, height)
    label(cell, 3, "vdd", width / 2, middle + 1.0)


def via_array(cell, name, x0, y0, x1, y1):
    """As many vias as fit in a box, centred in it."""
    size, space, _, _ = VIAS[name]
    pitch = size + space
    layer = {"via3": VIA3, "via4": VIA4, "topvia1": TOPVIA1, "topvia2": TOPVIA2}[name]
    places = []
    for low, high in ((x0, x1), (y0, y1)):
        count = int((high - low + space) / pitch + 1e-6)
        first = round(((low + high) / 2 - (count - 1) * pitch / 2) / GRID) * GRID
        if first - size / 2 < low - 1e-9:
            first += GRID
        places.append([round(first + pitch * k, 3) for k in range(count)])
    for x in places[0]:
        for y in places[1]:
            square(cell, layer, x, y, size)


def top_label(cell, level, text, x, y):
    layer = TOPMETAL[level][0]
    square(cell, (layer, PIN), x, y, 1.0)
    cell.add(gdstk.Label(text, (x, y), layer=layer, texttype=TEXT))


def draw_straps(cell, height, width, geometry):
    # Output stack over the left bus, mirrored to the right
    scratch = gdstk.Library().new_cell("stack")
    left, right = 0.2, 0.2 + BUS
    for layer in (METAL4, METAL5, TOPMETAL[1]):
        box(scratch, layer, left, 0.0, right, height)
    box(scratch, TOPMETAL[2], OUTPUT_EDGE, 0.0, OUTPUT_EDGE + OUTPUT_STRAP, height)
    for name, (_, space, below, above) in VIAS.items():
        inset = max(below, above)
        edge = max(inset, space / 2)
        via_array(scratch, name, left + inset, edge, right - inset, height - edge)
    shapes = [polygon.copy() for polygon in scratch.polygons]
    cell.add(*shapes)
    for shape in shapes:
        mirrored = shape.copy()
        mirrored.mirror((width / 2, 0), (width / 2, 1))
        cell.add(mirrored)
    top_label(cell, 2, "outp", OUTPUT_EDGE + OUTPUT_STRAP / 2, height / 2)
    top_label(cell, 2, "outn", width - OUTPUT_EDGE - OUTPUT_STRAP / 2, height / 2)

    # Supply straps, each tied to both trunks of its net
    for net, y in (("vss", SUPPLY_INSET), ("vddo", height - SUPPLY_INSET)):
        low, high = y - SUPPLY_STRAP / 2, y + SUPPLY_STRAP / 2
        box(cell, TOPMETAL[1], SUPPLY_EDGE, low, width - SUPPLY_EDGE, high)
        top_label(cell, 1, net, width / 2, y)
        for x in (geometry[net], width - geometry[net]):
            for layer in (METAL4, METAL5):
                box(cell, layer, x - SUPPLY_PAD / 2, low, x + SUPPLY_PAD / 2, high)

            # Across the trunk only the metal below is narrow, along it both metals end
            for name, pad in (("via3", SUPPLY), ("via4", SUPPLY_PAD), ("topvia1", SUPPLY_PAD)):
                _, _, below, above = VIAS[name]
                end = max(below, above)
                via_array(cell, name, x - pad / 2 + below, low + end, x + pad / 2 - below, high - end)


def write(library, path):
    """The GDS at path and the LEF abstract beside it."""
    abstract = path.with_suffix(".lef")
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    write_lef(library.top_level()[0], PORTS, abstract)
    return path, abstract


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the segment layout as GDS and its LEF abstract beside it.")
    parser.add_argument("--out", default=str(OUTPUT), help="GDS file to write")
    parser.add_argument("--netlist", default=str(NETLIST), help="netlist that gives the sizes")
    args = parser.parse_args(argv)
    if not args.out.strip() or Path(args.out).suffix != ".gds":
        parser.error(f"the output must be a .gds file, not '{args.out}'")
    try:
        written = write(build(read_segment(args.netlist)), Path(args.out))
    except (SizeError, LefError) as error:
        sys.exit(f"segment.py: {error}")
    except OSError as error:
        sys.exit(f"segment.py: can't write {error.filename}: {error.strerror}")
    for path in written:
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
