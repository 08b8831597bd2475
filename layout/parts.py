
import gdstk

# LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "hvtp": (78, 44),
    "rpm": (86, 20), "urpm": (79, 20), "capm": (89, 44), "via4": (71, 44), "m5": (72, 20),
}
TEXT = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5), "m5": (72, 5)}
PIN = {"li": (67, 16), "m1": (68, 16), "m2": (69, 16), "m3": (70, 16), "m4": (71, 16), "m5": (72, 16)}

# CUTS
# (lower, upper): cut, size, space, lower metal enclosure, upper metal enclosure
CUTS = {
    ("li", "m1"): ("mcon", 0.17, 0.19, 0.0, 0.06),
    ("m1", "m2"): ("via", 0.15, 0.17, 0.085, 0.085),
    ("m2", "m3"): ("via2", 0.2, 0.2, 0.085, 0.085),
    ("m3", "m4"): ("via3", 0.2, 0.2, 0.09, 0.065),
    ("m4", "m5"): ("via4", 0.8, 0.8, 0.19, 0.31),
}
METALS = ["li", "m1", "m2", "m3", "m4", "m5"]

# MOS RULES
SD = 0.29           # source/drain stripe between gates, contact plus two gate spacings
GATE_GAP = 0.25     # diffusion edge to gate strap
STRAP = 0.27        # poly strap height, contact plus two enclosures
SOURCE_GAP = 0.3    # diffusion edge to source bar
BAR = 0.3           # width of the source and drain bars
GRID = 0.005


def snap(value):
    """Round a coordinate to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    """Add a rectangle on a named layer and return its corners."""
    box = (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    number, kind = LAYERS[layer]
    cell.add(gdstk.rectangle(box[:2], box[2:], layer=number, datatype=kind))
    return box


def grow(box, dx, dy=None):
    """Box grown by dx across and dy up and down (dy defaults to dx)."""
    dy = dx if dy is None else dy
    return (box[0] - dx, box[1] - dy, box[2] + dx, box[3] + dy)


def cuts(cell, layer, x0, y0, x1, y1, size, space):
    """Fill a region with as many square cuts as fit, centred; returns how many."""
    pitch = size + space
    columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    left = (x0 + x1 - (columns - 1) * pitch - size) / 2
    bottom = (y0 + y1 - (rows - 1) * pitch - size) / 2
    for i in range(columns):
        for j in range(rows):
            x, y = snap(left + i * pitch), snap(bottom + j * pitch)
            rect(cell, layer, x, y, x + size, y + size)
    return columns * rows


def stack(cell, x0, y0, x1, y1, bottom="li", top="m4"):
    """Metal and cut stack filling one box from the bottom metal up to the top one."""
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for metal in levels:
        rect(cell, metal, x0, y0, x1, y1)
    for lower, upper in zip(levels, levels[1:]):
        cut, size, space, below, above = CUTS[(lower, upper)]
        margin = max(below, above)
        cuts(cell, cut, x0 + margin, y0 + margin, x1 - margin, y1 - margin, size, space)
    return (x0, y0, x1, y1)


def wire(cell, layer, points, width):
    """Manhattan wire through the points, square-ended so that corners fill."""
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        rect(cell, layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def label(cell, layer, text, x, y):
    """Net label on a metal's text purpose; ports are labelled this way in the top cell."""
    number, kind = TEXT[layer]
    cell.add(gdstk.Label(text, (x, y), layer=number, texttype=kind))


def pin(cell, layer, text, x0, y0, x1, y1):
    """Pin shape with its label on a metal's pin purpose. Magic takes the whole shape as the port,
    where a label on the text purpose gives only the piece of metal under its point."""
    number, kind = PIN[layer]
    box = (snap(x0), snap(y0), snap(x1), snap(y1))
    cell.add(gdstk.rectangle(box[:2], box[2:], layer=number, datatype=kind))
    cell.add(gdstk.Label(text, ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2), layer=number, texttype=kind))


# CONTACTS
def licon_column(cell, x, y0, y1, end=0.06):
    """One column of licons centred on x between y0 and y1, with li and m1 over it; returns the m1 box."""
    count = max(1, int((y1 - y0 - 2 * end - 0.17) / 0.34 + 1e-6) + 1)
    bottom = snap((y0 + y1 - (count - 1) * 0.34 - 0.17) / 2)
    for j in range(count):
        rect(cell, "licon", x - 0.085, bottom + j * 0.34, x + 0.085, bottom + j * 0.34 + 0.17)
    top = bottom + (count - 1) * 0.34 + 0.17
    rect(cell, "li", x - 0.085, bottom - 0.08, x + 0.085, top + 0.08)
    count = max(1, int((top - bottom - 0.17) / 0.36 + 1e-6) + 1)
    low = snap((bottom + top - (count - 1) * 0.36 - 0.17) / 2)
    for j in range(count):
        rect(cell, "mcon", x - 0.085, low + j * 0.36, x + 0.085, low + j * 0.36 + 0.17)
    high = low + (count - 1) * 0.36 + 0.17
    extra = max(0.0, 0.35 - (high - low + 0.12)) / 2  # m1 area
    return rect(cell, "m1", x - 0.13, low - 0.06 - extra, x + 0.13, high + 0.06 + extra)


def licon_row(cell, x0, x1, y, end=0.08):
    """One row of licons centred on y between x0 and x1 (poly or tap under it), with li and m1; returns the m1 box."""
    count = max(1, int((x1 - x0 - 2 * end - 0.17) / 0.34 + 1e-6) + 1)
    left = snap((x0 + x1 - (count - 1) * 0.34 - 0.17) / 2)
    for i in range(count):
        rect(cell, "licon", left + i * 0.34, y - 0.085, left + i * 0.34 + 0.17, y + 0.085)
    right = left + (count - 1) * 0.34 + 0.17
    rect(cell, "li", left - 0.08, y - 0.085, right + 0.08, y + 0.085)
    count = max(1, int((right - left - 0.17) / 0.36 + 1e-6) + 1)
    low = snap((left + right - (count - 1) * 0.36 - 0.17) / 2)
    for i in range(count):
        rect(cell, "mcon", low + i * 0.36, y - 0.085, low + i * 0.36 + 0.17, y + 0.085)
    high = low + (count - 1) * 0.36 + 0.17
    extra = max(0.0, 0.35 - (high - low + 0.12)) / 2  # m1 area
    return rect(cell, "m1", low - 0.06 - extra, y - 0.13, high + 0.06 + extra, y + 0.13)


def poly_contact(cell, x, y):
    """Poly pad with licon, npc, li and m1 centred on (x, y); returns the m1 box."""
    rect(cell, "poly", x - 0.165, y - 0.135, x + 0.165, y + 0.135)
    rect(cell, "npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    return licon_row(cell, x - 0.165, x + 0.165, y)


# TRANSISTORS
class Mos:
    """Terminal boxes of a drawn transistor: gate and source on m1, drain on m2."""

    def __init__(self, gate, source, drain, strips, gates, box):
        self.gate, self.source, self.drain = gate, source, drain
        self.strips, self.gates, self.box = strips, gates, box


def mos(cell, model, w, l, nf=1, x=0.0, y=0.0, strap=True):
    """Draw sky130_fd_pr__{model} (total w, l, nf fingers) with its diffusion corner at (x, y); returns a Mos."""
    # Gates join in a poly strap above the diffusion. With strap set, the even stripes from the left
    # (sources) join in an m1 bar below and the odd ones (drains) in an m2 bar across the middle.
    finger = snap(w / nf)
    pitch = l + SD
    length = nf * l + (nf + 1) * SD
    diff = rect(cell, "diff", x, y, x + length, y + finger)
    pmos = model.startswith("pfet")

    # implants and wells
    rect(cell, "psdm" if pmos else "nsdm", *grow(diff, 0.125))
    if pmos:
        rect(cell, "nwell", *grow(diff, 0.18))
    if model.endswith("lvt"):
        rect(cell, "lvtn", *grow(diff, 0.18, 0.18))

    # gates and their strap
    gates = []
    for i in range(nf):
        left = x + SD + i * pitch
        gates.append(rect(cell, "poly", left, y - 0.13, left + l, y + finger + GATE_GAP))
    strap_left, strap_right = gates[0][0], gates[-1][2]
    if strap_right - strap_left < 0.43:
        middle = (strap_left + strap_right) / 2
        strap_left, strap_right = middle - 0.215, middle + 0.215
    low = y + finger + GATE_GAP
    rect(cell, "poly", strap_left, low, strap_right, low + STRAP)
    rect(cell, "npc", strap_left - 0.02, low - 0.05, strap_right + 0.02, low + STRAP + 0.05)
    gate = licon_row(cell, strap_left, strap_right, low + STRAP / 2)

    # source and drain stripes
    strips = [licon_column(cell, x + SD / 2 + j * pitch, y, y + finger) for j in range(nf + 1)]
    source = drain = None
    if strap:
        bottom = y - SOURCE_GAP - BAR
        for strip in strips[::2]:
            rect(cell, "m1", strip[0], bottom, strip[2], strip[3])
        source = rect(cell, "m1", strips[0][0], bottom, strips[-1 - (nf % 2)][2], bottom + BAR)
        middle = y + finger / 2
        for strip in strips[1::2]:
            cuts(cell, "via", strip[0] + 0.055, middle - 0.075, strip[2] - 0.055, middle + 0.075, 0.15, 0.17)
        drain = rect(cell, "m2", strips[1][0] - 0.03, middle - BAR / 2, strips[nf - 1 + nf % 2][2] + 0.03, middle + BAR / 2)
    box = (x - 0.18, y - SOURCE_GAP - BAR, x + length + 0.18, low + STRAP)
    return Mos(gate, source, drain, strips, gates, box)


# TAPS AND RINGS
def tap(cell, kind, x0, y0, x1, y1):
    """Substrate (kind "p") or n-well (kind "n") tap with contacts to m1; returns the m1 box."""
    box = rect(cell, "tap", x0, y0, x1, y1)
    rect(cell, "psdm" if kind == "p" else "nsdm", *grow(box, 0.125))
    if kind == "n":
        rect(cell, "nwell", *grow(box, max(0.18, (0.84 - x1 + x0) / 2), max(0.18, (0.84 - y1 + y0) / 2)))
    if x1 - x0 >= y1 - y0:
        return licon_row(cell, x0, x1, (y0 + y1) / 2, end=0.12)
    return licon_column(cell, (x0 + x1) / 2, y0, y1, end=0.12)


def guard_ring(cell, kind, x0, y0, x1, y1, width=0.41):
    """Tap ring whose outer edge is the box, p+ in the substrate or n+ with n-well over the whole box; returns its m1 boxes."""
    sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1), (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)]
    inner = (width - 0.26) / 2
    ring = []
    for side in sides:
        rect(cell, "tap", *side)
        rect(cell, "psdm" if kind == "p" else "nsdm", *grow(side, 0.125))
        rect(cell, "li", *grow(side, -0.12 + 0.035))
        ring.append(rect(cell, "m1", *grow(side, -inner)))
    if kind == "n":
        rect(cell, "nwell", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
    middle = width / 2
    licon_row(cell, x0, x1, y0 + middle, end=0.12)
    licon_row(cell, x0, x1, y1 - middle, end=0.12)
    licon_column(cell, x0 + middle, y0 + width + 0.2, y1 - width - 0.2)
    licon_column(cell, x1 - middle, y0 + width + 0.2, y1 - width - 0.2)
    return ring


# RESISTORS
HEAD = 2.08          # poly beyond the resistor marker at each end
SLOT = (0.19, 2.0)   # precision resistor contact, across and along


def resistor_array(cell, kind, w, l, count, x=0.0, y=0.0, gap=0.5):
    """Draw count parallel vertical res_{kind}_po strips (kind "high" or "xhigh") from (x, y); returns [(bottom m1, top m1)] per strip."""
    heads = []
    pitch = w + gap
    slots = max(1, int((w - 0.16 + 0.52) / 0.71 + 1e-6))
    for i in range(count):
        left = x + i * pitch
        rect(cell, "poly", left, y - HEAD, left + w, y + l + HEAD)
        rect(cell, "polyres", left, y, left + w, y + l)
        ends = []
        for start in (y - SLOT[1], y + l):
            first = snap(left + (w - slots * SLOT[0] - (slots - 1) * 0.52) / 2)
            for j in range(slots):
                rect(cell, "licon", first + j * 0.71, start, first + j * 0.71 + SLOT[0], start + SLOT[1])
            last = first + (slots - 1) * 0.71 + SLOT[0]
            rect(cell, "li", first, start - 0.08, last, start + SLOT[1] + 0.08)
            middle = (first + last) / 2
            cuts(cell, "mcon", first, start, last, start + SLOT[1], 0.17, 0.19)
            ends.append(rect(cell, "m1", min(first - 0.03, middle - 0.115), start - 0.08, max(last + 0.03, middle + 0.115), start + SLOT[1] + 0.08))
        heads.append(tuple(ends))

    # implants over the whole array
    body = (x, y - HEAD, x + (count - 1) * pitch + w, y + l + HEAD)
    marker = grow(body, 0.2)
    if marker[2] - marker[0] < 1.27:
        marker = grow(body, (1.27 - body[2] + body[0]) / 2, 0.2)
    rect(cell, "urpm" if kind == "xhigh" else "rpm", *marker)
    rect(cell, "npc", *grow(body, 0.095))
    rect(cell, "psdm", *grow(body, 0.11))
    return heads


# CAPACITORS
def mim(cell, w, l, x=0.0, y=0.0, plate=1.0, space=1.8):
    """Draw one cap_mim_m3_1 (w by l, corner at (x, y)); top plate on m4 through via3, m3 bottom plate grown by plate; returns (m4, m3) boxes."""
    top = rect(cell, "capm", x, y, x + w, y + l)
    cuts(cell, "via3", x + 0.5, y + 0.5, x + w - 0.5, y + l - 0.5, 0.2, space)
    return rect(cell, "m4", *grow(top, -0.3)), rect(cell, "m3", *grow(top, plate))
