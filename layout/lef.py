# ==============================================================================
# lef.py                   LEF abstract of a drawn cell
# ==============================================================================

from pathlib import Path

import gdstk

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

# GDS layer number to the name in the kit's technology LEF
METALS = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5",
          126: "TopMetal1", 134: "TopMetal2"}
DRAWN  = 0             # datatype of drawn metal
PIN    = 2             # datatype of a pin shape
TEXT   = 25            # texttype of a port label

KINDS  = {"input":  ("INPUT", "SIGNAL"),
          "output": ("OUTPUT", "SIGNAL"),
          "inout":  ("INOUT", "SIGNAL"),
          "power":  ("INOUT", "POWER"),
          "ground": ("INOUT", "GROUND")}


class LefError(Exception):
    pass


# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------

def number(value):
    text = f"{round(value, 3):.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def shape(polygon):
    points = polygon.points
    xs, ys = sorted({round(x, 6) for x, _ in points}), sorted({round(y, 6) for _, y in points})
    if len(points) == 4 and len(xs) == 2 and len(ys) == 2:
        return f"RECT {number(xs[0])} {number(ys[0])} {number(xs[1])} {number(ys[1])} ;"
    return "POLYGON " + " ".join(f"{number(x)} {number(y)}" for x, y in points) + " ;"


def inside(point, polygons):
    return [k for k, polygon in enumerate(polygons) if gdstk.inside([point], polygon)[0]]


def pieces(polygons):
    """Index of the connected piece of metal that each polygon belongs to."""
    regions = gdstk.boolean(polygons, [], "or")
    boxes = [region.bounding_box() for region in regions]
    owner = []
    for polygon in polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found = [k for k, ((u0, v0), (u1, v1)) in enumerate(boxes)
                 if u0 - 1e-6 <= x0 and v0 - 1e-6 <= y0 and x1 <= u1 + 1e-6 and y1 <= v1 + 1e-6]
        if len(found) > 1:
            found = [k for k in found if gdstk.boolean(polygon, regions[k], "and")]
        owner.append(found[0])
    return owner


# ------------------------------------------------------------------------------
# Abstract
# ------------------------------------------------------------------------------

def write_lef(cell, ports, path):
    """Write the LEF abstract of a gdstk top cell; ports maps each label to input, output, inout, power or ground."""
    unknown = {name: kind for name, kind in ports.items() if kind not in KINDS}
    if unknown:
        raise LefError(f"{cell.name}: unknown port kind {unknown}, expected one of {', '.join(KINDS)}")

    extent = cell.bounding_box()
    if extent is None:
        raise LefError(f"{cell.name} is empty")
    (left, bottom), (right, top) = extent
    if abs(left) > 1e-6 or abs(bottom) > 1e-6:
        raise LefError(f"{cell.name}: the lower left corner is at ({left:g}, {bottom:g}), not at the origin")

    metal, pins = {}, {}
    for polygon in cell.get_polygons():
        if polygon.layer in METALS and polygon.datatype == DRAWN:
            metal.setdefault(polygon.layer, []).append(polygon)
        elif polygon.layer in METALS and polygon.datatype == PIN:
            pins.setdefault(polygon.layer, []).append(polygon)
    owner = {layer: pieces(polygons) for layer, polygons in metal.items()}

    # Each label's piece of metal, which must hold a pin shape under the label
    taken = {}
    for text in cell.get_labels(depth=0):
        if text.layer not in METALS or text.texttype != TEXT:
            continue
        name, layer, where = text.text, text.layer, tuple(text.origin)
        place = f"{name} at ({where[0]:g}, {where[1]:g}) on {METALS[layer]}"
        if name not in ports:
            raise LefError(f"{cell.name}: the label {place} is not in the port table")
        if not inside(where, pins.get(layer, [])):
            raise LefError(f"{cell.name}: port {place} has no pin shape")
        under = inside(where, metal.get(layer, []))
        if not under:
            raise LefError(f"{cell.name}: the label {place} lies outside every metal shape")
        piece = (layer, owner[layer][under[0]])
        if taken.setdefault(piece, name) != name:
            raise LefError(f"{cell.name}: ports {taken[piece]} and {name} share one piece of {METALS[layer]}")
    missing = sorted(set(ports) - set(taken.values()))
    if missing:
        raise LefError(f"{cell.name}: no label for port {', '.join(missing)}")

    # Pins, then every other piece of metal as obstruction
    lines = ['VERSION 5.7 ;', 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', '',
             f"MACRO {cell.name}",
             "  CLASS BLOCK ;",
             f"  FOREIGN {cell.name} 0 0 ;",
             "  ORIGIN 0 0 ;",
             f"  SIZE {number(right)} BY {number(top)} ;"]
    for name, kind in ports.items():
        direction, use = KINDS[kind]
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for layer in sorted(metal):
            shapes = [polygon for polygon, piece in zip(metal[layer], owner[layer])
                      if taken.get((layer, piece)) == name]
            if shapes:
                lines.append(f"      LAYER {METALS[layer]} ;")
                lines += [f"        {shape(polygon)}" for polygon in shapes]
        lines += ["    END", f"  END {name}"]

    obstruction = []
    for layer in sorted(metal):
        shapes = [polygon for polygon, piece in zip(metal[layer], owner[layer]) if (layer, piece) not in taken]
        if shapes:
            obstruction.append(f"    LAYER {METALS[layer]} ;")
            obstruction += [f"      {shape(polygon)}" for polygon in shapes]
    if obstruction:
        lines += ["  OBS", *obstruction, "  END"]
    lines += [f"END {cell.name}", "", "END LIBRARY", ""]

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path
