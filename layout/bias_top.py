from pathlib import Path

import gdstk
import numpy

from parts import CUTS, LAYERS, METALS, TEXT, guard_ring, label, pin, rect, snap, stack, wire

GDS = Path(__file__).resolve().parent.parent / "build" / "gds"

# RING
# VDD outside on m3 at the edge, VSS inside on m3 over a substrate ring of its own
RING = 3.0          # width of each m3 ring
RING_GAP = 1.0
TAP_RING = 1.2      # p+ tap under the VSS ring
MARGIN = 15.0       # macro edge to the leaves
CHANNEL = 14.0      # filter to start-up, start-up to mirror

# WIRES
WIDTH = {"m1": 0.3, "m2": 0.3, "m3": 0.4, "m4": 0.6, "m5": 2.0}
PAD = {"li": 0.5, "m1": 0.5, "m2": 0.5, "m3": 0.5, "m4": 1.2, "m5": 2.0}
SPACE = {"li": 0.17, "m1": 0.3, "m2": 0.3, "m3": 0.45, "m4": 0.45, "m5": 1.6, "capm": 0.0}
PITCH = 3.6         # m5 tracks and pads of different nets
JOG = 2.0           # m4 jogs in a channel
SHIELD = 0.3        # VSS shields beside the output wires
BRIDGE = 4.0        # gate-side m4 before the m5 bridge, and the bridge's length

# SHIELD
# VDD on m5 over the filter, fed from the bottom of the VDD ring
SHIELD_FEEDS = 40.0  # pitch of the m3 to m5 stacks along the ring

# TRACKS
# m5 columns in the channel between the core and the right-hand column, from the core outwards
CORE_TRACKS = ["VBN", "VCP", "VBP", "VGM"]
# ENA enters on the left edge on m2 at ENA_TRACK above the filter and runs in the channel under the
# core to the start-up alone. ENI and ENAB run back from the start-up at their own tracks and climb
# the left margin to the core's gate lines, ENI outside ENAB so that neither crosses the other
ENA_TRACK = 3.0
ENI_TRACK = 6.0
ENAB_TRACK = 9.0
ENI_MARGIN_X = 10.5
ENAB_MARGIN_X = 12.0

# REFERENCE
# ENI and ENAB reach the reference on m4 across its NMOS area at these heights above its bottom,
# ENI above ENAB, so that ENI's run passes over the top of ENAB's margin run
IREF_ENABLE = {"ENAB": 30.0, "ENI": 40.0}
# VBN, VCP and VBP rise to the reference on m4 at this width and spacing, beside the VGM column and
# through the gap under the reference
RISE = 0.5
RISE_SPACE = 0.3
RISE_PITCH = 1.0
RISE_CHANNEL = 4.0
RISE_GAP = 4.0
IREF_PINS = ["IREF", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "TRIM5"]


class Leaf:
    """A leaf placed by reference, with its metal and port labels in macro coordinates."""

    def __init__(self, name, rotation=0.0):
        library = gdstk.read_gds(GDS / f"{name}.gds")
        self.cell = next(cell for cell in library.cells if cell.name == name)
        self.name, self.rotation = name, rotation
        self.place(0.0, 0.0)

    def place(self, x, y):
        """Put the leaf's lower-left corner at (x, y)."""
        reference = gdstk.Reference(self.cell, (0, 0), self.rotation)
        (x0, y0), _ = reference.bounding_box()
        self.reference = gdstk.Reference(self.cell, (snap(x - x0), snap(y - y0)), self.rotation)
        (self.x0, self.y0), (self.x1, self.y1) = self.reference.bounding_box()
        flat = self.reference.copy()
        polygons = gdstk.Cell("flat").add(flat).flatten().polygons
        self.metal = {}
        for layer in METALS + ["capm"]:
            number, kind = LAYERS[layer]
            self.metal[layer] = [polygon for polygon in polygons if (polygon.layer, polygon.datatype) == (number, kind)]
        self.boxes = {layer: numpy.array([[*p.bounding_box()[0], *p.bounding_box()[1]] for p in shapes]).reshape(-1, 4)
                      for layer, shapes in self.metal.items()}
        texts = {number: layer for layer, (number, _) in TEXT.items()}
        self.ports = {}
        for text in gdstk.Cell("labels").add(self.reference.copy()).flatten().labels:
            self.ports[text.text] = (texts[text.layer], tuple(text.origin))
        return self

    def own(self, port):
        """The merged piece of metal under a port's label."""
        layer, point = self.ports[port]
        merged = gdstk.boolean(self.metal[layer], [], "or")
        return layer, next(polygon for polygon in merged if polygon.contain(point))

    def clear(self, layer, box, own=None):
        """Whether a box on a layer keeps its spacing from every shape of the leaf but its own piece."""
        space = SPACE[layer]
        found = self.boxes[layer]
        near = found[(found[:, 0] < box[2] + space) & (found[:, 2] > box[0] - space)
                     & (found[:, 1] < box[3] + space) & (found[:, 3] > box[1] - space)]
        if own is None:
            return len(near) == 0
        grown = gdstk.rectangle((box[0] - space, box[1] - space), (box[2] + space, box[3] + space))
        others = [shape for shape in self.metal[layer] if gdstk.boolean(shape, own, "not")]
        return not gdstk.boolean([grown], [shape for shape in others if overlaps(shape, grown)], "and")


def overlaps(a, b):
    (ax0, ay0), (ax1, ay1) = a.bounding_box()
    (bx0, by0), (bx1, by1) = b.bounding_box()
    return ax0 < bx1 and bx0 < ax1 and ay0 < by1 and by0 < ay1


def square(x, y, size):
    return (x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def tower(cell, x, y, bottom, top):
    """Via stack centred on (x, y) from one metal to another, each metal at its pad size."""
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for metal in levels:
        rect(cell, metal, *square(x, y, PAD[metal]))
    for lower, upper in zip(levels, levels[1:]):
        cut, size, space, _, _ = CUTS[(lower, upper)]
        rect(cell, cut, *square(x, y, size))


def tower_clear(leaves, x, y, bottom, top, own=None):
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for metal in levels:
        box = square(x, y, PAD[metal])
        for leaf in leaves:
            if metal == bottom and own is not None:
                if not leaf.clear(metal, box, own):
                    return False
            elif metal != "m5" and not leaf.clear(metal, box):
                return False
        if metal in ("m3", "m4") and any(not leaf.clear("capm", grow_box(box, 1.0)) for leaf in leaves):
            return False
    return True


def grow_box(box, margin):
    return (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)


def spots(start, along=None, reach=60.0):
    """Points on a 0.1 um grid around start, nearest first; along="y" holds y, along="x" holds x."""
    yield start
    for step in range(1, int(reach / 0.1)):
        radius = step * 0.1
        found = set()
        for offset in numpy.arange(-radius, radius + 0.05, 0.1):
            for dx, dy in ((offset, -radius), (offset, radius), (-radius, offset), (radius, offset)):
                dx, dy = (0.0 if along == "x" else dx), (0.0 if along == "y" else dy)
                found.add((round(start[0] + dx, 3), round(start[1] + dy, 3)))
        yield from sorted(found, key=lambda spot: (abs(spot[0] - start[0]) + abs(spot[1] - start[1]), spot))


def up(cell, leaf, port, near=None, along=None, keep=(), rows=()):
    """Stack from a port's own metal up to m5, at the clear point of that metal nearest to near
    (the label by default), optionally holding one coordinate of near, and at least a pitch from the
    points in keep and the heights in rows; returns the point."""
    layer, own = leaf.own(port)
    for x, y in spots(near or leaf.ports[port][1], along):
        if any(abs(x - kx) < PITCH and abs(y - ky) < PITCH for kx, ky in keep) or any(abs(y - ky) < PITCH for ky in rows):
            continue
        if own.contain((x, y)) and tower_clear([leaf], x, y, layer, "m5", own):
            tower(cell, x, y, layer, "m5")
            return (x, y)
    raise ValueError(f"{leaf.name}.{port}: no clear point on its {layer} to stack up to m5")


def escape(cell, leaf, port, layer, side, reach, start=None):
    """Straight wire on layer from a port's own metal out through one side of the leaf to reach
    (an x for sides left and right, a y for down and up), from the clear point nearest to start
    (the label by default); returns its end."""
    own_layer, own = leaf.own(port)
    half = WIDTH[layer] / 2
    for x, y in spots(start or leaf.ports[port][1], reach=8.0):
        if not own.contain((x, y)):
            continue
        end = (reach, y) if side in ("left", "right") else (x, reach)
        box = (min(x, end[0]) - half, min(y, end[1]) - half, max(x, end[0]) + half, max(y, end[1]) + half)
        if not leaf.clear(layer, box, own if layer == own_layer else None):
            continue
        if layer != own_layer:
            if not tower_clear([leaf], x, y, own_layer, layer, own):
                continue
            tower(cell, x, y, own_layer, layer)
        wire(cell, layer, [(x, y), end], WIDTH[layer])
        return end
    raise ValueError(f"{leaf.name}.{port}: no clear {layer} escape to the {side}")


def straps(cell, leaf, port, side, target, avoid=(), every=10.0):
    """m1 straps from the outer edge of a port's own metal on one side of the leaf straight out to
    target (an x or a y), wherever they clear the leaf's other metal; returns where they start."""
    layer, own = leaf.own(port)
    (x0, y0), (x1, y1) = own.bounding_box()
    edge = {"left": x0, "right": x1, "down": y0, "up": y1}[side]
    band = gdstk.rectangle((edge - 0.2, y0), (edge + 0.2, y1)) if side in ("left", "right") else \
        gdstk.rectangle((x0, edge - 0.2), (x1, edge + 0.2))
    half = WIDTH["m1"] / 2
    starts = []
    for piece in gdstk.boolean([own], [band], "and"):
        (a0, b0), (a1, b1) = piece.bounding_box()
        low, high = (b0, b1) if side in ("left", "right") else (a0, a1)
        for along in numpy.arange(low + 1.0, high - 0.5, every):
            if any(abs(along - other) < 2.0 for other in avoid):
                continue
            inside = edge + (0.1 if side in ("left", "down") else -0.1)
            if side in ("left", "right"):
                box = (min(inside, target) - half, along - half, max(inside, target) + half, along + half)
            else:
                box = (along - half, min(inside, target) - half, along + half, max(inside, target) + half)
            if not leaf.clear(layer, box, own):
                continue
            rect(cell, "m1", *box)
            starts.append((inside, along) if side in ("left", "right") else (along, inside))
    if not starts:
        raise ValueError(f"{leaf.name}.{port}: no clear strap from its {side} side")
    return starts


def path(cell, layer, points):
    wire(cell, layer, points, WIDTH[layer])


def bridged(cell, start, end):
    """Horizontal m4 jog from a gate's pin at start to end, broken by an m5 bridge near the pin, so
    that the m4 the gate sees before m5 is drawn stays short."""
    (x0, y), (x1, _) = start, end
    step = BRIDGE if x1 > x0 else -BRIDGE
    if abs(x1 - x0) < 3 * BRIDGE:
        path(cell, "m4", [start, end])
        return
    up_x, down_x = x0 + step, x0 + 2 * step
    path(cell, "m4", [start, (up_x, y)])
    tower(cell, up_x, y, "m4", "m5")
    path(cell, "m5", [(up_x, y), (down_x, y)])
    tower(cell, down_x, y, "m4", "m5")
    path(cell, "m4", [(down_x, y), end])


def ring(offset, width, height):
    """The four sides of an m3 ring whose outer edge lies offset inside the macro, without overlaps."""
    low, right, top = offset, width - offset, height - offset
    return [(low, low, right, low + RING), (low, top - RING, right, top),
            (low, low + RING, low + RING, top - RING), (right - RING, low + RING, right, top - RING)]


def own_clear(cell, layer, box, space):
    """Whether a box keeps its spacing from every shape drawn so far on a layer of the macro itself."""
    number, kind = LAYERS[layer]
    grown = gdstk.rectangle((box[0] - space, box[1] - space), (box[2] + space, box[3] + space))
    shapes = [shape for shape in cell.polygons if (shape.layer, shape.datatype) == (number, kind)]
    return not gdstk.boolean([grown], [shape for shape in shapes if overlaps(shape, grown)], "and")


def build():
    cell = gdstk.Cell("bias_top")

    # PLACEMENT
    # the filter lies along the bottom with its pins at the right-hand end; the start-up sits over
    # that end and the mirror over the start-up, so that VGM and VGF run straight down one column.
    # The reference lies across the top, with its port lines at the top edge
    filter_ = Leaf("bias_filter", numpy.pi / 2)
    core, startup, mirror, iref = Leaf("bias_core"), Leaf("bias_startup"), Leaf("bias_mirror"), Leaf("bias_iref")
    width = snap(MARGIN + (filter_.x1 - filter_.x0) + MARGIN)
    filter_.place(MARGIN, MARGIN)
    startup.place(width - MARGIN - (startup.x1 - startup.x0), filter_.y1 + CHANNEL)
    mirror.place(width - MARGIN - (mirror.x1 - mirror.x0), startup.y1 + CHANNEL)
    core.place(MARGIN, filter_.y1 + CHANNEL)
    iref.place(MARGIN, snap(max(core.y1, mirror.y1) + CHANNEL))
    if iref.x1 > width - MARGIN:
        raise ValueError("bias_iref is wider than the space between the margins")
    height = snap(iref.y1 + MARGIN)
    for leaf in (core, startup, filter_, mirror, iref):
        cell.add(leaf.reference)

    # RINGS
    guard_ring(cell, "p", RING + RING_GAP, RING + RING_GAP, width - RING - RING_GAP, height - RING - RING_GAP, TAP_RING)
    outer = RING + RING_GAP + TAP_RING / 2
    inner = RING + RING_GAP
    # each side of a ring is a pin of its net, so the LEF carries the supplies along the whole rings
    rings = {"VDD": ring(0.0, width, height), "VSS": ring(inner, width, height)}
    for net, sides in rings.items():
        for box in sides:
            rect(cell, "m3", *box)
            pin(cell, "m3", net, *box)
    vdd_middle = RING / 2

    # tap ring to the VSS ring, every 20 um along the bottom and the left side
    for x in numpy.arange(30.0, width - 30.0, 20.0):
        stack(cell, x - 1.0, outer - 0.3, x + 1.0, outer + 0.3, "m1", "m3")
    for y in numpy.arange(30.0, height - 30.0, 20.0):
        stack(cell, outer - 0.3, y - 1.0, outer + 0.3, y + 1.0, "m1", "m3")

    # OUTPUTS
    # straight on m2 from the mirror's output tracks to the right-hand edge, all four alike
    outputs = []
    for output in range(1, 5):
        port = f"IOUT{output}"
        end = escape(cell, mirror, port, "m2", "right", width - WIDTH["m2"] / 2)
        label(cell, "m2", port, width - 0.5, end[1])
        outputs.append(end[1])

    # The mirror's VSS shields, 0.5 um to either side of each output track, stop short of its
    # labels. Each runs on to the edge beside the output wires, so that no two outputs run side by
    # side, and must start on the mirror's own shield
    start = mirror.ports["IOUT1"][1][0] - 1.0
    merged = gdstk.boolean(mirror.metal["m2"], [], "or")
    for y in sorted({round(y + side * 0.5, 3) for y in outputs for side in (-1, 1)}):
        if not any(piece.contain((start, y)) for piece in merged):
            raise ValueError(f"no mirror shield at y = {y} to carry on to the edge")
        rect(cell, "m2", start, y - SHIELD / 2, width, y + SHIELD / 2)

    # VGM AND VGF COLUMNS
    # each runs on m5 straight down from the mirror's strap through the start-up's track to the filter
    vgm_x, vgf_x = mirror.ports["VGM"][1][0], mirror.ports["VGF"][1][0]
    gap_top, gap_bottom = mirror.y0, startup.y1
    vgm_top = escape(cell, mirror, "VGM", "m3", "down", gap_top - 3.0)
    vgf_top = escape(cell, mirror, "VGF", "m3", "down", gap_bottom + 3.0)
    for point in (vgm_top, vgf_top):
        tower(cell, *point, "m3", "m5")
    vgm_startup = up(cell, startup, "VGM", near=(vgm_x, startup.ports["VGM"][1][1]), along="y")
    vgf_startup = up(cell, startup, "VGF", near=(vgf_x, startup.ports["VGF"][1][1]), along="y")
    if abs(vgm_startup[0] - vgm_x) > 1e-6 or abs(vgf_startup[0] - vgf_x) > 1e-6:
        raise ValueError("the start-up's VGM or VGF track is blocked under the mirror's straps")

    # filter pins up through its top into the lower channel, then m4 jogs
    low = filter_.y1
    # BYPB's gate contact sits over BYP's in the filter, so BYP leaves downwards on m2 and comes
    # round the filter's end
    jogs = {net: low + 3.0 + index * JOG for index, net in enumerate(["BYP", "VDD", "BYPB", "VGM"])}
    vgm_pin = escape(cell, filter_, "VGM", "m3", "up", jogs["VGM"])
    byp_low = escape(cell, filter_, "BYP", "m2", "down", MARGIN - 3.0)
    byp_pin = (filter_.x1 + 3.0, jogs["BYP"])
    path(cell, "m2", [byp_low, (byp_pin[0], byp_low[1]), byp_pin])
    tower(cell, *byp_pin, "m2", "m4")
    bypb_pin = escape(cell, filter_, "BYPB", "m3", "up", jogs["BYPB"])
    vdd_pin = escape(cell, filter_, "VDD", "m3", "up", jogs["VDD"])
    tower(cell, *vgm_pin, "m3", "m4")

    tower(cell, *bypb_pin, "m3", "m4")
    tower(cell, *vdd_pin, "m3", "m4")

    path(cell, "m4", [vgm_pin, (vgm_x, jogs["VGM"])])
    tower(cell, vgm_x, jogs["VGM"], "m4", "m5")
    path(cell, "m5", [vgm_top, (vgm_x, jogs["VGM"])])

    # VGF from the filter's top plate straight up the same column
    plate_layer, plate = filter_.own("VGF")
    plate_box = plate.bounding_box()
    vgf_plate = escape(cell, filter_, "VGF", "m4", "up", low + 1.5, start=(vgf_x, (plate_box[0][1] + plate_box[1][1]) / 2))
    tower(cell, vgf_x, low + 1.5, "m4", "m5")
    path(cell, "m5", [vgf_top, (vgf_x, low + 1.5)])

    # BYP and BYPB: start-up tracks beside the VGM column, down to their jogs
    taken = [vgm_startup, vgf_startup]
    for net, start in (("BYP", byp_pin), ("BYPB", bypb_pin)):
        track_y = startup.ports[net][1][1]
        point = up(cell, startup, net, near=(taken[0][0] + PITCH + 0.1, track_y), along="y", keep=taken)
        taken.append(point)
        tower(cell, point[0], jogs[net], "m4", "m5")
        path(cell, "m5", [point, (point[0], jogs[net])])
        bridged(cell, start, (point[0], jogs[net]))

    # CORE COLUMNS
    # VBN, VCP, VBP and the core's VGM each come down a column of their own in the channel beside
    # the core, in that order from the core, so that no m5 run crosses another
    columns = {net: core.x1 + 5.0 + index * PITCH for index, net in enumerate(CORE_TRACKS)}
    # the VCP run leaves the core above the VBN run and passes over the top of the VBN column
    vcp_core = up(cell, core, "VCP")
    vbn_core = up(cell, core, "VBN", near=(core.ports["VBN"][1][0], vcp_core[1] - PITCH - 0.1), along="x", rows=[vcp_core[1]])
    vbp_core = up(cell, core, "VBP", along="x", rows=[vbn_core[1], vcp_core[1]])
    if not vbn_core[1] < vcp_core[1] < vbp_core[1]:
        raise ValueError("the core's VBN, VCP and VBP runs leave it out of order")
    ends = {}
    for net, point in (("VBN", vbn_core), ("VCP", vcp_core), ("VBP", vbp_core)):
        low_end = escape(cell, startup, net, "m3", "left", columns[net])
        tower(cell, *low_end, "m3", "m5")
        path(cell, "m5", [point, (columns[net], point[1])])
        ends[net] = [low_end, (columns[net], point[1])]
    sink = escape(cell, core, "SINK", "m2", "right", columns["VBP"])
    tower(cell, *sink, "m2", "m5")
    vcp_mirror = escape(cell, mirror, "VCP", "m2", "left", columns["VCP"])
    tower(cell, *vcp_mirror, "m2", "m5")
    ends["VCP"].append(vcp_mirror)
    for net, points in ends.items():
        ys = [y for _, y in points]
        path(cell, "m5", [(columns[net], min(ys)), (columns[net], max(ys))])

    # The reference takes the three lines from the tops of the columns on m4: across to a rise of its
    # own in the channel beside the core, up to the gap under the reference, across over the
    # mirror's top and up to its line. The line whose column top is highest turns first and
    # crosses highest, so no m4 run meets another's rise
    leaves = (core, startup, mirror, filter_)
    order = sorted(ends, key=lambda name: -max(y for _, y in ends[name]))
    for index, net in enumerate(order):
        start = (columns[net], max(y for _, y in ends[net]))
        rise_x = columns["VGM"] + RISE_CHANNEL + index * RISE_PITCH
        cross_y = iref.y0 - RISE_GAP - index * RISE_PITCH
        line = (iref.ports[net][1][0], iref.y0 + 2.0)
        points = [start, (rise_x, start[1]), (rise_x, cross_y), (line[0], cross_y), line]
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            box = (min(xa, xb), min(ya, yb), max(xa, xb), max(ya, yb))
            if (xa, ya) == start:
                box = (box[0] + PAD["m4"] + SPACE["m4"], box[1], box[2], box[3])
            grown = grow_box(box, RISE / 2)
            if not own_clear(cell, "m4", grown, RISE_SPACE) or not all(leaf.clear("m4", grown) for leaf in leaves):
                raise ValueError(f"the reference's {net} rise meets other m4")
        tower(cell, *start, "m4", "m5")
        wire(cell, "m4", points, RISE)
        rect(cell, "via3", *square(*line, CUTS[("m3", "m4")][1]))
        rect(cell, "m3", *square(*line, PAD["m3"]))

    vgm_core = escape(cell, core, "VGM", "m2", "right", columns["VGM"])
    tower(cell, *vgm_core, "m2", "m5")
    path(cell, "m5", [vgm_core, (columns["VGM"], vgm_top[1]), vgm_top])

    # ENABLE
    # ENA from the left edge, ENI and ENAB from the start-up, each down the start-up on m5 near its
    # left end to the channel on m2. ENI feeds the core's ENA gate line
    drops = {}
    for net, track in (("ENA", ENA_TRACK), ("ENI", ENI_TRACK), ("ENAB", ENAB_TRACK)):
        channel_y = filter_.y1 + track
        drop = up(cell, startup, net, near=(startup.x0 + 4.0 + len(drops) * PITCH, startup.ports[net][1][1]),
                  along="y", keep=list(drops.values()))
        drops[net] = drop
        tower(cell, drop[0], channel_y, "m2", "m5")
        path(cell, "m5", [drop, (drop[0], channel_y)])
    if not drops["ENA"][0] < drops["ENI"][0] < drops["ENAB"][0]:
        raise ValueError("the start-up's ENA, ENI and ENAB drops lie out of order, so the channel runs cross")
    path(cell, "m2", [(WIDTH["m2"] / 2, filter_.y1 + ENA_TRACK), (drops["ENA"][0], filter_.y1 + ENA_TRACK)])
    for net, port, track, margin_x in (("ENI", "ENA", ENI_TRACK, ENI_MARGIN_X), ("ENAB", "ENAB", ENAB_TRACK, ENAB_MARGIN_X)):
        channel_y = filter_.y1 + track
        core_end = escape(cell, core, port, "m2", "left", margin_x)
        path(cell, "m2", [(drops[net][0], channel_y), (margin_x, channel_y), core_end])

        # on up the margin to the reference, then across it on m4 to its line
        reach = (margin_x, iref.y0 + IREF_ENABLE[net])
        if net == "ENI":
            path(cell, "m2", [core_end, reach])
            tower(cell, *reach, "m2", "m4")
        else:
            tower(cell, *core_end, "m2", "m4")
            path(cell, "m4", [core_end, reach])
        line = (iref.ports[net][1][0], reach[1])
        path(cell, "m4", [reach, line])
        tower(cell, *line, "m3", "m4")

    # POWER
    # filter VDD jogs right to the VDD ring; the mirror's plate runs out on m4 to it; the start-up's
    # n-well ring comes up to m5 and joins the mirror's plate; the core's n-well ring joins it on m1
    path(cell, "m4", [vdd_pin, (width - vdd_middle, jogs["VDD"])])
    tower(cell, width - vdd_middle, jogs["VDD"], "m3", "m4")
    plate_end = escape(cell, mirror, "VDD", "m4", "right", width - vdd_middle)
    tower(cell, *plate_end, "m3", "m4")
    startup_vdd = up(cell, startup, "VDD", keep=taken)
    mirror_vdd = up(cell, mirror, "VDD", near=(startup_vdd[0], mirror.ports["VDD"][1][1]), along="y")
    path(cell, "m5", [startup_vdd, (startup_vdd[0], mirror_vdd[1])])
    if abs(mirror_vdd[0] - startup_vdd[0]) > 1e-6:
        raise ValueError("the mirror's plate is blocked over the start-up's VDD stack")

    # the core's straps climb to m4 inside the VSS ring and cross it there
    step = inner + RING + 2.0
    for _, y in straps(cell, core, "VDD", "left", step, every=8.0):
        tower(cell, step, y, "m1", "m4")
        path(cell, "m4", [(step, y), (vdd_middle, y)])
        tower(cell, vdd_middle, y, "m3", "m4")

    # the reference's n-well ring, at its upper right, joins the right-hand side of the ring the same way
    for _, y in straps(cell, iref, "VDD", "right", width - step, every=8.0):
        tower(cell, width - step, y, "m1", "m4")
        path(cell, "m4", [(width - step, y), (width - vdd_middle, y)])
        tower(cell, width - vdd_middle, y, "m3", "m4")

    # substrate and VSS: every leaf's outer p+ ring strapped on m1 to the substrate ring
    outputs = [mirror.ports[f"IOUT{n}"][1][1] for n in range(1, 5)]
    straps(cell, core, "VSS", "left", outer)
    straps(cell, iref, "VSS", "left", outer, avoid=[iref.y0 + y for y in IREF_ENABLE.values()])
    straps(cell, filter_, "VSS", "down", outer)
    straps(cell, filter_, "VSS", "right", width - outer)
    straps(cell, startup, "VSS", "right", width - outer)
    straps(cell, mirror, "VSS", "right", width - outer, avoid=outputs)

    # SHIELD
    # m5 on VDD over the whole filter, so that no chip wire above couples into VGF; it stops a spacing
    # short of the m5 already drawn above the filter
    top = filter_.y1
    while not own_clear(cell, "m5", (filter_.x0, vdd_middle - PAD["m5"] / 2, filter_.x1, top), SPACE["m5"]):
        top = snap(top - 0.1)
        if top < filter_.y1 - 5.0:
            raise ValueError("other m5 reaches more than 5 um down over the filter, so the shield cannot cover it")
    rect(cell, "m5", filter_.x0, vdd_middle - PAD["m5"] / 2, filter_.x1, top)
    for x in numpy.arange(filter_.x0 + PAD["m5"] / 2, filter_.x1, SHIELD_FEEDS):
        tower(cell, x, vdd_middle, "m3", "m5")

    # REFERENCE PINS AND LOOP
    # IREF and TRIM0 to TRIM5 go straight up from the tops of their lines to the top edge on m2, and
    # an m2 bridge at the tops of VX and VFB closes the reference's loop
    def line_top(net):
        _, own = iref.own(net)
        x = iref.ports[net][1][0]
        y = snap(own.bounding_box()[1][1] - 0.3)
        rect(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        rect(cell, "m2", *square(x, y, PAD["m2"]))
        return x, y

    for port in IREF_PINS:
        x, y = line_top(port)
        path(cell, "m2", [(x, y), (x, height - WIDTH["m2"] / 2)])
        label(cell, "m2", port, x, height - 0.5)
    loop = [line_top(net) for net in ("VX", "VFB")]
    path(cell, "m2", loop)

    # PORTS
    label(cell, "m2", "ENA", 0.5, filter_.y1 + ENA_TRACK)
    return cell
