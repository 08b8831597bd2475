from fractions import Fraction

import gdstk

from parts import HEAD, SD, grow, guard_ring, label, licon_row, mim, mos, rect, resistor_array, stack

# SIZES
MIRROR_N = ("nfet_01v8_lvt", 10.0, 4.0)     # M1, M2 and MS unit
CASCODE_N = ("nfet_01v8_lvt", 10.0, 1.0)    # M1C, M2C, MSC
MIRROR_P = ("pfet_01v8_lvt", 10.0, 8.0)     # M3, M4 and MNP unit
CASCODE_P = ("pfet_01v8_lvt", 10.0, 0.5)    # M3C, M4C
MCN = ("nfet_01v8_lvt", 10.0, 4.0)
MND = ("nfet_01v8_lvt", 0.75, 4.0)
MCP = ("pfet_01v8_lvt", 1.0, 4.0)
SWITCH_N = ("nfet_01v8", 10.0, 0.5)    # XPBN, XPNC
SWITCH_P = ("pfet_01v8", 10.0, 0.5)    # XPBP, XPCP, XPGM
RS_WIDTH = 1.41
RS_LENGTH = 9.15    # each of the two segments

# UNIT COUNTS
M1_UNITS = 16
M2_UNITS = 64
MS_UNITS = 16
NMOS_ROWS = 8
M3_UNITS = 8
M4_UNITS = 8
PMOS_ROWS = 2
NMOS_CASCODES = 4   # each of M1C, M2C, MSC
PMOS_CASCODES = 2   # each of M3C, M4C

# ROW GEOMETRY
ROW_HEIGHT = 10.0   # every device is top-aligned to this diffusion height
ROW_PITCH = 12.3
TAP_BELOW = -1.1    # tap row under a row, relative to its diffusion bottom
TAP = 0.41
GATE_Y = ROW_HEIGHT + 0.385
DIFF_GAP = 0.62
RS_RISE = 2.2       # RS body bottom above the cascode row
RING_MARGIN = 1.2
AREA_GAP = 1.5      # p ring to n ring
TRACK = 0.5
STRAP = 0.6

# VCP RETURN CAPACITOR
CAP_UNIT = 30.0
CAP_UNITS = 2
CAP_GAP = 1.5       # capm to capm, so that the bottom plates merge
CAP_RISE = 3.0      # capm above the n ring

# ARRAY STRAPS
# m3 strap nets over the array columns from the centre outwards, mirrored about the centre
NMOS_STRAPS = ["VBN", "n2", "nms", "n1", "nrs", "n2"]
PMOS_STRAPS = [None, "VBP", "n4", "n3"]


def spread(counts, rows, columns):
    """Common-centroid pattern: the lower half is filled by largest deficit, the upper half is its point reflection."""
    names = list(counts)
    for name, count in counts.items():
        if count % 2:
            raise ValueError(f"{name} needs an even unit count for a point-symmetric array")
    total = sum(counts.values())
    even = all(count % rows == 0 for count in counts.values())

    # Row by row where every count divides by the rows, with the first and last kind swapped on
    # odd rows, so that M1 and MS alternate down each column they share.
    grid = []
    placed = {name: 0 for name in names}
    for row in range(rows // 2):
        if even:
            placed = {name: 0 for name in names}
        line = []
        for column in range(columns):
            if even:
                share = {name: Fraction(counts[name] * (column + 1), rows * columns) for name in names}
            else:
                share = {name: Fraction(counts[name] * (row * columns + column + 1), total) for name in names}
            name = max(names, key=lambda key: share[key] - placed[key])
            placed[name] += 1
            line.append(name)
        if even and row % 2:
            swap = {names[0]: names[-1], names[-1]: names[0]}
            line = [swap.get(name, name) for name in line]
        grid.append(line)
    return grid + [list(reversed(line)) for line in reversed(grid)]


def unit(device, gate, source, drain, role=""):
    model, width, length = device
    return {"model": model, "w": width, "l": length, "span": length + 0.58, "gate": gate, "source": source, "drain": drain, "role": role}


def mirrored(names, count):
    """Each name count times, in an order that reads the same from either end."""
    order = (names * count)[:len(names) * count // 2]
    return order + list(reversed(order))


def middle(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def strap_nets(names, columns):
    nets = [names[min((columns - 1) // 2 - min(index, columns - 1 - index), len(names) - 1)] for index in range(columns)]
    missing = {name for name in names if name} - set(nets)
    if missing:
        raise ValueError(f"{columns} columns leave no strap for {sorted(missing)}")
    return nets


class Row:
    """One row of top-aligned single-finger transistors with its m2 tracks and the tap rows above and below."""

    def __init__(self, base, tap_net, tap_above, tracks):
        self.base, self.tap_net, self.tap_above = base, tap_net, tap_above
        self.tracks = {net: base + 0.9 + index * (8.4 / max(1, len(tracks) - 1)) for index, net in enumerate(tracks)}
        self.units = []
        self.segments = []

    def add(self, x, spec):
        self.units.append((x, spec))

    def draw(self, cell):
        base = self.base
        below = base + TAP_BELOW + TAP / 2
        above = base + self.tap_above + TAP / 2
        gate_y = base + GATE_Y
        run = None
        for x, spec in self.units:
            device = mos(cell, spec["model"], spec["w"], spec["l"], 1, x, base + ROW_HEIGHT - spec["w"], strap=False)
            source, drain = device.strips
            dummy = spec["role"] == "dummy"

            # source and drain
            for strip, net in ((source, spec["source"]), (drain, spec["drain"])):
                centre = (strip[0] + strip[2]) / 2
                if dummy or net == self.tap_net:
                    rect(cell, "m1", strip[0], below, strip[2], strip[3])
                elif spec["role"] == "switch" and strip is drain and net not in self.tracks:
                    continue  # routed by the caller
                elif spec["role"] == "diode" and strip is drain:
                    rect(cell, "m1", strip[0], strip[1], strip[2], gate_y + 0.13)
                    rect(cell, "m1", (device.gate[0] + device.gate[2]) / 2, gate_y - 0.13, strip[2], gate_y + 0.13)
                else:
                    y = self.tracks[net]
                    rect(cell, "via", centre - 0.075, y - 0.075, centre + 0.075, y + 0.075)

            # gate
            if dummy:
                centre = (device.gate[0] + device.gate[2]) / 2
                rect(cell, "m1", centre - 0.13, gate_y, centre + 0.13, above)
                run = None
                continue
            if run and run["net"] == spec["gate"]:
                run["right"] = device.gate[2]
            else:
                run = {"net": spec["gate"], "left": device.gate[0], "right": device.gate[2]}
                self.segments.append(run)

        for segment in self.segments:
            rect(cell, "m1", segment["left"], gate_y - 0.13, segment["right"], gate_y + 0.13)
            if segment["net"] in self.tracks:
                # a gate on a net with a track here drops to it on m2; that track must be the top one
                if self.tracks[segment["net"]] != max(self.tracks.values()):
                    raise ValueError(f"gate net {segment['net']} needs the top track")
                centre = (segment["left"] + segment["right"]) / 2
                gate_stack(cell, centre, gate_y, "m2")
                rect(cell, "m2", centre - TRACK / 2, self.tracks[segment["net"]], centre + TRACK / 2, gate_y)

    def wells(self, cell):
        """Implant and threshold layers across each run of devices, so that no gap between units is narrower than a rule."""
        for key, layer in ((lambda model: model[:4], None), (lambda model: model, "lvtn")):
            runs = []
            for x, spec in self.units:
                right = x + spec["span"]
                if runs and x - runs[-1][1] < 2 * DIFF_GAP and runs[-1][2] == key(spec["model"]):
                    runs[-1][1] = right
                else:
                    runs.append([x, right, key(spec["model"])])
            for left, right, model in runs:
                if layer is None:
                    rect(cell, "psdm" if model == "pfet" else "nsdm", left - 0.125, self.base - 0.125, right + 0.125, self.base + ROW_HEIGHT + 0.125)
                elif model.endswith("lvt"):
                    rect(cell, "lvtn", left - 0.18, self.base - 0.18, right + 0.18, self.base + ROW_HEIGHT + 0.18)


def gate_stack(cell, x, y, top="m3"):
    """Via up from a gate line at (x, y), whose own m1 is its landing, so that no m1 pad crowds a diode's drain strip."""
    rect(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect(cell, "m2", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    if top == "m3":
        rect(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        rect(cell, "m3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def clear_of(x, y, straps, reach=0.79):
    """The x nearest to x, stepping outwards, whose m3 riser at height y keeps its spacing to every strap."""
    for step in range(200):
        for candidate in (x + 0.05 * step, x - 0.05 * step):
            if all(abs(candidate - (box[0] + box[2]) / 2) >= reach for box in straps if box[1] - 0.7 < y < box[3] + 0.7):
                return candidate
    raise ValueError(f"no room for a riser near x {x:.2f}")


def riser(cell, x, y):
    """m2 to m4 between two m2 tracks: square on m2 where the tracks are close, tall on m3 and m4 for their area."""
    rect(cell, "m2", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
    rect(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, "m3", x - 0.19, y - 0.32, x + 0.19, y + 0.32)
    rect(cell, "via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, "m4", x - 0.2, y - 0.32, x + 0.2, y + 0.32)


def m4_route(cell, points, landing):
    """m4 wire through the points, dropping at the last one to its net on the landing metal."""
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        rect(cell, "m4", min(xa, xb) - 0.2, min(ya, yb) - 0.2, max(xa, xb) + 0.2, max(ya, yb) + 0.2)
    x, y = points[-1]
    stack(cell, x - 0.25, y - 0.25, x + 0.25, y + 0.25, landing, "m4")


def tap_row(cell, kind, x0, x1, y):
    """Tap row across a guard ring from side to side, its li and m1 merged into the ring's."""
    rect(cell, "tap", x0, y, x1, y + TAP)
    rect(cell, "psdm" if kind == "p" else "nsdm", x0, y - 0.125, x1, y + TAP + 0.125)
    centre = y + TAP / 2
    licon_row(cell, x0 + 0.6, x1 - 0.6, centre, end=0.12)
    rect(cell, "li", x0 + 0.085, centre - 0.085, x1 - 0.085, centre + 0.085)
    rect(cell, "m1", x0 + 0.075, centre - 0.13, x1 - 0.075, centre + 0.13)


def place(row, specs, left):
    x = left
    for spec in specs:
        row.add(x, spec)
        x += spec["span"] + DIFF_GAP
    return x - DIFF_GAP


def length(specs):
    return sum(spec["span"] for spec in specs) + (len(specs) - 1) * DIFF_GAP


def build():
    cell = gdstk.Cell("bias_core")
    rows = []

    # NMOS ARRAY
    columns = (M1_UNITS + M2_UNITS + MS_UNITS) // NMOS_ROWS
    pattern = spread({"M1": M1_UNITS, "M2": M2_UNITS, "MS": MS_UNITS}, NMOS_ROWS, columns)
    dummy_n = unit(MIRROR_N, "VSS", "VSS", "VSS", "dummy")
    dummy_p = unit(MIRROR_P, "VDD", "VDD", "VDD", "dummy")
    pitch_n = dummy_n["span"] + DIFF_GAP
    width_n = (columns + 2) * pitch_n - DIFF_GAP
    pitch_p = dummy_p["span"] + DIFF_GAP
    columns_p = (M3_UNITS + M4_UNITS) // PMOS_ROWS
    width_p = (columns_p + 2) * pitch_p - DIFF_GAP
    edge_p = width_p / 2 + RING_MARGIN + TAP
    left_n = -width_n / 2
    roles = {
        "M1": ("VBN", "VSS", "n1"),
        "M2": ("VBN", "nrs", "n2"),
        "MS": ("VBN", "VSS", "nms"),
    }
    base = -TAP_BELOW
    for index in range(NMOS_ROWS + 2):
        interior = 0 < index <= NMOS_ROWS
        row = Row(base, "VSS", ROW_PITCH + TAP_BELOW, ["nrs", "n1", "n2", "nms"] if interior else [])
        specs = [dummy_n]
        for name in pattern[index - 1] if interior else [None] * columns:
            specs.append(unit(MIRROR_N, *roles[name]) if name else dummy_n)
        place(row, specs + [dummy_n], left_n)
        rows.append(row)
        base += ROW_PITCH
    array_n = rows[1:-1]

    # NMOS CASCODES, VCP AND VNC BRANCH SINKS, RS
    above = max(ROW_PITCH + TAP_BELOW, RS_RISE + RS_LENGTH + HEAD + 0.77)  # RS stands taller than the cascodes
    cascode = Row(base, "VSS", above, ["nrs", "n1", "n2", "nms", "SINK", "VGM", "VCP", "VBN"])
    nets = {"M1C": ("VNC", "n1", "VBN"), "M2C": ("VNC", "n2", "SINK"), "MSC": ("VNC", "nms", "VGM")}
    specs = [unit(SWITCH_N, "ENAB", "VSS", "VNC", "switch"), unit(SWITCH_N, "ENAB", "VSS", "VBN", "switch")]  # XPNC, XPBN
    specs.append(unit(MCN, "VBN", "VSS", "VCP"))
    specs += [unit(CASCODE_N, *nets[name]) for name in mirrored(["M1C", "MSC", "M2C"], NMOS_CASCODES)]
    specs.append(unit(MND, "VNC", "VSS", "VNC", "diode"))
    resistors = 4 * RS_WIDTH + 3 * 0.5
    reach = (length(specs) + 2.5 + resistors) / 2
    edge_n = max(width_n / 2, reach) + RING_MARGIN + TAP
    resistor_x = place(cascode, specs, -reach) + 2.5
    strips = resistor_array(cell, "high", RS_WIDTH, RS_LENGTH, 4, resistor_x, base + RS_RISE, 0.5)
    rows.append(cascode)
    ring_top_n = base + above + TAP

    # PMOS AREA
    ring_p_bottom = ring_top_n + AREA_GAP
    base = ring_p_bottom - TAP_BELOW
    pcascode = Row(base, "VDD", ROW_PITCH + TAP_BELOW, ["n3", "n4", "VBN", "VNC", "VBP"])
    nets = {"M3C": ("VCP", "n3", "VBN"), "M4C": ("VCP", "n4", "VBP")}
    specs = [unit(SWITCH_P, "ENA", "VDD", net, "switch") for net in ("VGM", "VCP", "VBP")]  # XPGM, XPCP, XPBP
    specs.append(unit(MCP, "VCP", "VDD", "VCP", "diode"))
    specs += [unit(CASCODE_P, *nets[name]) for name in mirrored(["M3C", "M4C"], PMOS_CASCODES)]
    specs.append(unit(MIRROR_P, "VBP", "VDD", "VNC"))  # MNP
    place(pcascode, specs, -length(specs) / 2)
    rows.append(pcascode)
    base += ROW_PITCH

    pattern_p = spread({"M3": M3_UNITS, "M4": M4_UNITS}, PMOS_ROWS, columns_p)
    roles_p = {"M3": ("VBP", "VDD", "n3"), "M4": ("VBP", "VDD", "n4")}
    array_p = []
    for index in range(PMOS_ROWS + 2):
        interior = 0 < index <= PMOS_ROWS
        row = Row(base, "VDD", ROW_PITCH + TAP_BELOW, ["n3", "n4"] if interior else [])
        specs = [dummy_p]
        for name in pattern_p[index - 1] if interior else [None] * columns_p:
            specs.append(unit(MIRROR_P, *roles_p[name]) if name else dummy_p)
        place(row, specs + [dummy_p], -width_p / 2)
        rows.append(row)
        if interior:
            array_p.append(row)
        base += ROW_PITCH
    ring_p_top = base + TAP_BELOW + TAP

    for row in rows:
        row.draw(cell)
        row.wells(cell)

    # RINGS AND TAP ROWS
    vss_ring = guard_ring(cell, "p", -edge_n, 0.0, edge_n, ring_top_n)
    vdd_ring = guard_ring(cell, "n", -edge_p, ring_p_bottom, edge_p, ring_p_top)
    for row in rows[:NMOS_ROWS + 2]:
        tap_row(cell, "p", -edge_n, edge_n, row.base + row.tap_above)
    for row in rows[NMOS_ROWS + 3:-1]:
        tap_row(cell, "n", -edge_p, edge_p, row.base + row.tap_above)

    # TRACKS
    for index, row in enumerate(rows):
        edge = edge_n if index <= NMOS_ROWS + 2 else edge_p
        for y in row.tracks.values():
            rect(cell, "m2", -edge + 0.5, y - TRACK / 2, edge - 0.5, y + TRACK / 2)

    # RS: nrs at the foot of the second strip, r1 across the tops, VSS at the foot of the third
    dummy_left, first, second, dummy_right = strips
    x, _ = middle(first[0])
    y = cascode.tracks["nrs"]
    rect(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect(cell, "m1", first[1][0], first[1][1], second[1][2], first[1][3])
    low = cascode.base + TAP_BELOW + TAP / 2
    high = cascode.base + cascode.tap_above + TAP / 2
    for head in (second[0], dummy_left[0], dummy_right[0]):
        x = middle(head)[0]
        rect(cell, "m1", x - 0.2, low, x + 0.2, head[3])
    for head in (dummy_left[1], dummy_right[1]):
        x = middle(head)[0]
        rect(cell, "m1", x - 0.2, head[1], x + 0.2, high)

    # STRAPS
    straps = []
    centres_n = [left_n + index * pitch_n + dummy_n["span"] / 2 for index in range(1, columns + 1)]
    for x, net in zip(centres_n, strap_nets(NMOS_STRAPS, columns)):
        straps.append((net, x, array_n + [cascode] + ([pcascode] if net == "VBN" else [])))
    centres_p = [-width_p / 2 + index * pitch_p + dummy_p["span"] / 2 for index in range(1, columns_p + 1)]
    for x, net in zip(centres_p, strap_nets(PMOS_STRAPS, columns_p)):
        if net:
            straps.append((net, x, [pcascode] + array_p))
    # VNC and VCP run between the two cascode rows on the gaps of the NMOS array columns
    vcp_x = -pitch_n
    vnc = next(segment for segment in cascode.segments if segment["net"] == "VNC")
    spots = [index * pitch_n for index in range(-columns, columns + 1)]
    vnc_x = min((x for x in spots if vnc["left"] + 0.5 <= x <= vnc["right"] - 0.5 and x != vcp_x), key=abs)
    straps.append(("VNC", vnc_x, [cascode, pcascode]))
    straps.append(("VCP", vcp_x, [cascode, pcascode]))

    drawn = []
    for net, x, served in straps:
        points = []
        for row in served:
            if net in row.tracks:
                y = row.tracks[net]
                stack(cell, x - STRAP / 2, y - TRACK / 2, x + STRAP / 2, y + TRACK / 2, "m2", "m3")
                points.append(y)
            for segment in row.segments:
                if segment["net"] == net and segment["left"] <= x - 0.25 and x + 0.25 <= segment["right"]:
                    y = row.base + GATE_Y
                    gate_stack(cell, x, y)
                    points.append(y)
        if len(points) < 2:
            raise ValueError(f"strap {net} at {x:.2f} reaches {len(points)} point")
        box = rect(cell, "m3", x - STRAP / 2, min(points) - 0.3, x + STRAP / 2, max(points) + 0.3)
        for other_net, other in drawn:
            if other_net != net and other[0] - 0.3 < box[2] and box[0] - 0.3 < other[2] and other[1] < box[3] and box[1] < other[3]:
                raise ValueError(f"straps {net} and {other_net} collide at x {x:.2f}")
        drawn.append((net, box))

    boxes = {net: box for net, box in drawn}

    # VCP RETURN CAPACITOR: top plates on m4 (VCP), one m3 bottom plate (VDD) above the n ring
    span = CAP_UNITS * CAP_UNIT + (CAP_UNITS - 1) * CAP_GAP
    bottom = ring_p_top + CAP_RISE
    for index in range(CAP_UNITS):
        mim(cell, CAP_UNIT, CAP_UNIT, -span / 2 + index * (CAP_UNIT + CAP_GAP), bottom)
    array = (-span / 2, bottom, span / 2, bottom + CAP_UNIT)
    plate = rect(cell, "m3", *grow(array, 1.0))
    top_plate = rect(cell, "m4", *grow(array, -0.3))
    ring_top = vdd_ring[1]
    for x in (-span / 4, span / 4):
        stack(cell, x - 1.0, ring_top[1], x + 1.0, ring_top[3] + 1.0, "m1", "m3")
        rect(cell, "m3", x - 1.0, ring_top[1], x + 1.0, plate[1] + 0.5)
    vcp = boxes["VCP"]
    x = (vcp[0] + vcp[2]) / 2
    stack(cell, vcp[0], vcp[3] - 1.0, vcp[2], vcp[3], "m3", "m4")
    rect(cell, "m4", x - 0.5, vcp[3] - 1.0, x + 0.5, top_plate[1] + 1.0)

    # POWER-DOWN SWITCHES
    # ENA and ENAB leave on m2 along the gate lines of their rows to the left edge. Drains whose
    # net has no track in their row rise to m4 between the two lowest tracks and run to their net:
    # VNC and VCP on their straps in the gap between the rings, VGM on its track at the left edge
    gap_low, gap_high = ring_top_n + 0.3, ring_top_n + 1.2
    left_x = -edge_n + 1.5
    routes = {
        "VNC": lambda x, y: m4_route(cell, [(x, y), (x, gap_low), (boxes["VNC"][0] + STRAP / 2, gap_low)], "m3"),
        "VCP": lambda x, y: m4_route(cell, [(x, y), (x, gap_high), (boxes["VCP"][0] + STRAP / 2, gap_high)], "m3"),
        "VGM": lambda x, y: m4_route(cell, [(x, y), (left_x, y), (left_x, cascode.tracks["VGM"])], "m2"),
    }
    for row, net, edge in ((cascode, "ENAB", edge_n), (pcascode, "ENA", edge_p)):
        first = next(segment for segment in row.segments if segment["net"] == net)
        gate_y = row.base + GATE_Y
        x = first["left"] + 0.25
        gate_stack(cell, x, gate_y, "m2")
        rect(cell, "m2", -edge + 0.5, gate_y - 0.15, x, gate_y + 0.15)
        label(cell, "m2", net, -edge + 0.8, gate_y)
        low = sorted(row.tracks.values())[:2]
        for x, spec in row.units:
            if spec["role"] == "switch" and spec["drain"] not in row.tracks:
                drain_x = x + SD / 2 + spec["l"] + SD
                drain_y = sum(low) / 2
                rise_x = clear_of(drain_x, drain_y, [box for _, box in drawn])
                rect(cell, "via", drain_x - 0.075, drain_y - 0.075, drain_x + 0.075, drain_y + 0.075)
                rect(cell, "m2", min(drain_x, rise_x) - 0.19, drain_y - 0.19, max(drain_x, rise_x) + 0.19, drain_y + 0.19)
                riser(cell, rise_x, drain_y)
                routes[spec["drain"]](rise_x, drain_y)

    # PORTS AND PROBED NETS
    for net in ("VBN", "VBP", "VCP", "VNC", "nrs"):
        box = boxes[net]
        label(cell, "m3", net, (box[0] + box[2]) / 2, box[3] - 0.3)
    for net in ("SINK", "VGM"):
        label(cell, "m2", net, edge_n - 1.0, cascode.tracks[net])
    label(cell, "m1", "VSS", *middle(vss_ring[0]))
    label(cell, "m1", "VDD", *middle(vdd_ring[1]))
    return cell
