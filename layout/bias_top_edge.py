from pathlib import Path

import gdstk

from parts import PIN, TEXT, label, rect, snap, wire

GDS = Path(__file__).resolve().parent.parent / "build" / "gds"

# CHIP WIRE
# one net drawn on every metal the macro's LEF leaves open just outside its boundary, each at its
# minimum width and spacing from the boundary, and joined at the middle of each side
WIDTH = {"m1": 0.14, "m2": 0.14, "m3": 0.3, "m4": 0.3, "m5": 1.6}
SPACE = {"m1": 0.14, "m2": 0.14, "m3": 0.3, "m4": 0.3, "m5": 1.6}
PAD = {"m1": 0.5, "m2": 0.5, "m3": 0.5, "m4": 1.2, "m5": 2.0}
CUTS = {("m1", "m2"): ("via", 0.15), ("m2", "m3"): ("via2", 0.2), ("m3", "m4"): ("via3", 0.2), ("m4", "m5"): ("via4", 0.8)}
REACH = 6.0         # boundary to the via stack that joins the layers of a side
TOUCH = 1.0         # a signal label this near a side marks a pin that leaves through it


def sides(width, height):
    """Each side as (name, outward normal, start, end) along the boundary."""
    return [("bottom", (0, -1), (0.0, 0.0), (width, 0.0)), ("top", (0, 1), (0.0, height), (width, height)),
            ("left", (-1, 0), (0.0, 0.0), (0.0, height)), ("right", (1, 0), (width, 0.0), (width, height))]


def leaving(labels, width, height):
    """Metals of the signal pins that reach each side; a chip wire on that metal would cut them off."""
    texts = {number_kind: layer for layer, number_kind in TEXT.items()}
    found = {name: set() for name, *_ in sides(width, height)}
    for text in labels:
        layer = texts.get((text.layer, text.texttype))
        if layer is None:
            continue
        x, y = text.origin
        for name, near in (("bottom", y), ("top", height - y), ("left", x), ("right", width - x)):
            if near < TOUCH:
                found[name].add(layer)
    return found


def build():
    library = gdstk.read_gds(GDS / "bias_top.gds")
    macro = next(cell for cell in library.cells if cell.name == "bias_top")
    cell = gdstk.Cell("bias_top_edge")
    cell.add(gdstk.Reference(macro))
    (x0, y0), (x1, y1) = macro.bounding_box()
    if abs(x0) > 1e-6 or abs(y0) > 1e-6:
        raise ValueError("bias_top does not start at the origin")
    width, height = x1, y1

    # PORTS OF THE MACRO
    # labels come up to the top cell on each metal's text purpose, where LVS reads them
    metals = {number_kind: layer for names in (TEXT, PIN) for layer, number_kind in names.items()}
    for text in macro.labels:
        layer = metals.get((text.layer, text.texttype))
        if layer is None:
            raise ValueError(f"bias_top label {text.text} sits on no metal's text or pin purpose")
        label(cell, layer, text.text, *text.origin)

    # WIRES
    blocked = leaving(macro.labels, width, height)
    for name, (nx, ny), (ax, ay), (bx, by) in sides(width, height):
        metals = [metal for metal in WIDTH if metal not in blocked[name]]
        if not metals:
            raise ValueError(f"every metal leaves the {name} side through a pin")
        middle = ((ax + bx) / 2, (ay + by) / 2)
        joint = (snap(middle[0] + nx * REACH), snap(middle[1] + ny * REACH))
        for metal in metals:
            offset = SPACE[metal] + WIDTH[metal] / 2
            # the run reaches the corner point of its own offset, so the sides of one metal close there
            along = (abs(ny), abs(nx))
            start = (ax + nx * offset - along[0] * offset, ay + ny * offset - along[1] * offset)
            end = (bx + nx * offset + along[0] * offset, by + ny * offset + along[1] * offset)
            wire(cell, metal, [start, end], WIDTH[metal])
            base = (middle[0] + nx * offset, middle[1] + ny * offset)
            wire(cell, metal, [base, joint], WIDTH[metal])

        # via stack joining the side's metals
        for metal in WIDTH:
            half = PAD[metal] / 2
            rect(cell, metal, joint[0] - half, joint[1] - half, joint[0] + half, joint[1] + half)
        for (lower, upper), (cut, size) in CUTS.items():
            rect(cell, cut, joint[0] - size / 2, joint[1] - size / 2, joint[0] + size / 2, joint[1] + size / 2)
        if name == "bottom":
            label(cell, "m5", "AGG", *joint)
    return cell
