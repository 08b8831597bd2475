import gdstk

from parts import SD, guard_ring, label, licon_column, licon_row, mim, poly_contact, rect, snap, stack

# FINGERS
# every device is drawn as single fingers W=10: eight to a unit, four to an output cascode and one to
# each master cascode
UNIT = ("pfet_01v8", 10.0, 6.0)
CASCODE = ("pfet_01v8_lvt", 10.0, 0.5)
FINGER_W = 10.0

# PATTERN
# Lower left quarter of the 8 x 18 unit-finger array, read from the array's left edge towards its
# centre: M is the master, 1 to 4 the outputs. Each half row holds one master finger and two of each
# output, so every group has the same count in every row. The right half of a row mirrors its left
# half, and the upper four rows mirror the lower four, so each group's centroid is the array's
# centre in both directions. The master finger moves from row to row to spread it over the array.
QUARTER = [
    "1234M1234",
    "M34123412",
    "23412341M",
    "41M234123",
]
# Each output's four cascodes sit together on the side of the array that holds its n strap, with
# two empty slots (" ") between groups, so that no cascode drain lies beside another channel's source
CASCODE_ORDER = "1111  2222  MM  3333  4444"

# ROW GEOMETRY
ROW_PITCH = 12.3
TAP_BELOW = -1.1     # tap row under a row, relative to its diffusion bottom
TAP = 0.41
GATE_Y = FINGER_W + 0.385       # VGF and VCP gate line
HIGH_GATE_Y = FINGER_W + 0.82   # VGM gate line, reached by the master fingers' longer poly
DUMMY_GATE_Y = -0.4             # dummy gate contact, on the source metal below the diffusion
DIFF_GAP = 0.62
RING_MARGIN = 1.2
TRACK = 0.5
STRAP = 0.6

# NETS
DRAINS = {"M": "nm", "1": "n1", "2": "n2", "3": "n3", "4": "n4"}
OUTPUTS = {"M": "VGM", "1": "IOUT1", "2": "IOUT2", "3": "IOUT3", "4": "IOUT4"}
ARRAY_TRACKS = ["nm", "n1", "n2", "n3", "n4"]
# A VDD shield runs between each two drain tracks of a unit row, tied to every source stripe that
# it crosses. VDD rather than VSS, because wiring to VSS adds straight to the ripple return caps,
# which cancel the ripple and were sized with each node's own wiring to VSS
SUPPLY_SHIELD = 0.3

# CASCODE ROW TRACKS
# heights above the row's diffusion bottom. n1 and n3, and n2 and n4, share a height, because each
# runs only from its strap to its own cascodes and the two never meet. Every output track has a VSS
# shield on both sides, so that a pulse on one channel's line does not reach the next
CASCODE_TRACKS = {
    "nm": 0.55, "n1": 1.75, "n3": 1.75, "n2": 2.95, "n4": 2.95, "VGM": 4.15,
    "IOUT1": 5.8, "IOUT2": 6.8, "IOUT3": 7.8, "IOUT4": 8.8,
}
SHIELD_TRACKS = [5.3, 6.3, 7.3, 8.3, 9.3]
OUTPUT_TRACK = 0.3
SHIELD = 0.3
SHIELD_END = 1.5      # short of the n-well ring on the right, where the macro takes the outputs out

# STRAPS
# one m3 strap a net, by array column. A drop on a drain strap is taken up by its cascode
STRAPS = {"n1": 1, "n2": 4, "VGF": 7, "VGM": 8, "nm": 10, "n3": 13, "n4": 16}

# RIPPLE RETURN
# one MIM from each output's cascode source to VSS, under the array, its top plate reached from the
# net's strap through an m4 tab below the VDD plate
CANCEL = 4.6          # side of each cap_mim_m3_1, as in the schematic
TAB_TOP = -0.6        # m4 tab's top, clear of the VDD plate that starts at y = 0
CAP_TOP = -3.0        # capm's top edge, so its m3 plate clears the strap's end
RING_GAP = 1.0        # n-well edge to the substrate ring


def middle(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def li_column(cell, x, y0, y1):
    """Licons and li along a source or drain stripe, without m1; returns the li box."""
    count = max(1, int((y1 - y0 - 0.12 - 0.17) / 0.34 + 1e-6) + 1)
    bottom = snap((y0 + y1 - (count - 1) * 0.34 - 0.17) / 2)
    for j in range(count):
        rect(cell, "licon", x - 0.085, bottom + j * 0.34, x + 0.085, bottom + j * 0.34 + 0.17)
    top = bottom + (count - 1) * 0.34 + 0.17
    return rect(cell, "li", x - 0.085, bottom - 0.08, x + 0.085, top + 0.08)


def pad(cell, x, y):
    """m1 pad from a bare li stripe up to the m2 track at (x, y)."""
    rect(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect(cell, "m1", x - 0.13, y - 0.25, x + 0.13, y + 0.25)
    rect(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def finger(cell, device, x, y, contact, bare=(False, False)):
    """One gate finger with its diffusion corner at (x, y), its gate contacted on the gate line ("low"),
    on the VGM line above it ("high") or below the diffusion ("dummy"); returns its two strips, each
    with m1 over its whole length unless bare."""
    _, width, length = device
    left = x + SD
    rect(cell, "diff", x, y, x + length + 2 * SD, y + width)
    if contact == "dummy":
        rect(cell, "poly", left, y + DUMMY_GATE_Y - 0.135, left + length, y + width + 0.13)
        poly_contact(cell, left + length / 2, y + DUMMY_GATE_Y)
    else:
        line = y + (GATE_Y if contact == "low" else HIGH_GATE_Y)
        rect(cell, "poly", left, y - 0.13, left + length, line + 0.135)
        rect(cell, "npc", left - 0.02, line - 0.185, left + length + 0.02, line + 0.185)
        licon_row(cell, left, left + length, line)
    strips = []
    for side in (0, 1):
        centre = x + SD / 2 + side * (length + SD)
        strips.append((li_column if bare[side] else licon_column)(cell, centre, y, y + width))
    return strips


def gate_stack(cell, x, y):
    """Via stack from a gate line at (x, y) up to m3."""
    rect(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect(cell, "m2", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    rect(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, "m3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def track_stack(cell, x, y):
    return stack(cell, x - STRAP / 2, y - TRACK / 2, x + STRAP / 2, y + TRACK / 2, "m2", "m3")


def tap_row(cell, x0, x1, y):
    """N-well tap row across the guard ring from side to side, its li and m1 merged into the ring's."""
    rect(cell, "tap", x0, y, x1, y + TAP)
    rect(cell, "nsdm", x0, y - 0.125, x1, y + TAP + 0.125)
    centre = y + TAP / 2
    licon_row(cell, x0 + 0.6, x1 - 0.6, centre, end=0.12)
    rect(cell, "li", x0 + 0.085, centre - 0.085, x1 - 0.085, centre + 0.085)
    rect(cell, "m1", x0 + 0.075, centre - 0.13, x1 - 0.075, centre + 0.13)


def draw_row(cell, device, names, base, tracks, gates):
    """One row of fingers named by group ("x" for a dummy, " " for an empty slot), centred on x = 0,
    with end dummies; names map to (contact, source net, drain net). Returns the row's gate lines
    {net: y}, its span and the x of every pad on each track."""
    _, _, length = device
    pitch = length + 2 * SD + DIFF_GAP
    names = "x" + names + "x"
    left = -(len(names) * pitch - DIFF_GAP) / 2
    tap = base + TAP_BELOW + TAP / 2
    lines, pads, supplies = {}, {}, []
    for index, name in enumerate(names):
        x = left + index * pitch
        if name == " ":
            continue
        if name == "x":
            strips = finger(cell, device, x, base, "dummy")
            rect(cell, "m1", strips[0][0], tap, strips[1][2], base + DUMMY_GATE_Y + 0.13)
            for strip in strips:
                rect(cell, "m1", strip[0], tap, strip[2], strip[3])
                supplies.append((strip[0] + strip[2]) / 2)
            continue
        contact, gate, source, drain = gates[name]
        lines[gate] = base + (GATE_Y if contact == "low" else HIGH_GATE_Y)

        # A stripe on a track gets m1 only at its own track, so that it passes under the other
        # tracks of the row on li alone
        strips = finger(cell, device, x, base, contact, bare=(source != "VDD", drain != "VDD"))
        for strip, net in zip(strips, (source, drain)):
            if net == "VDD":
                rect(cell, "m1", strip[0], tap, strip[2], strip[3])
                supplies.append((strip[0] + strip[2]) / 2)
            else:
                centre = (strip[0] + strip[2]) / 2
                pad(cell, centre, tracks[net])
                pads.setdefault(net, []).append(centre)

    # gate lines, implant and threshold layers across the row
    right = left + len(names) * pitch - DIFF_GAP
    for y in lines.values():
        rect(cell, "m1", left + SD, y - 0.13, right - SD, y + 0.13)
    rect(cell, "psdm", left - 0.125, base - 0.125, right + 0.125, base + FINGER_W + 0.125)
    if device[0].endswith("lvt"):
        rect(cell, "lvtn", left - 0.18, base - 0.18, right + 0.18, base + FINGER_W + 0.18)
    pads["VDD"] = supplies
    return lines, (left, right), pads


def strap_x(span, column):
    """Centre of the m3 strap over the gate of an array column."""
    return span[0] + (column + 1) * (UNIT[2] + 2 * SD + DIFF_GAP) + UNIT[2] / 2 + SD


def array_rows():
    quarter = [row + row[::-1] for row in QUARTER]
    return quarter + quarter[::-1]


def centroids(rows):
    """Centroid of each group in (column, row) units from the array's centre."""
    found = {}
    for row, names in enumerate(rows):
        for column, name in enumerate(names):
            found.setdefault(name, []).append((column - (len(names) - 1) / 2, row - (len(rows) - 1) / 2))
    return {name: (sum(x for x, _ in spots) / len(spots), sum(y for _, y in spots) / len(spots)) for name, spots in found.items()}


def build():
    cell = gdstk.Cell("bias_mirror")
    rows = array_rows()
    for name, (x, y) in centroids(rows).items():
        if name != "x" and (abs(x) > 1e-9 or abs(y) > 1e-9):
            raise ValueError(f"group {name} has its centroid at ({x}, {y}), off the array's centre")

    # UNIT ARRAY
    gates = {"M": ("high", "VGM", "VDD", "nm")}
    gates.update({name: ("low", "VGF", "VDD", DRAINS[name]) for name in "1234"})
    pitch = UNIT[2] + 2 * SD + DIFF_GAP
    base = -TAP_BELOW
    lines, tracks = [], []
    for names in rows:
        row_tracks = {net: base + 0.5 + index * 9.0 / (len(ARRAY_TRACKS) - 1) for index, net in enumerate(ARRAY_TRACKS)}
        row_lines, span, row_pads = draw_row(cell, UNIT, names, base, row_tracks, gates)

        # VDD shields between the drain tracks
        heights = sorted(row_tracks.values())
        for low, high in zip(heights, heights[1:]):
            y = (low + high) / 2
            rect(cell, "m2", row_pads["VDD"][0] - 0.3, y - SUPPLY_SHIELD / 2, row_pads["VDD"][-1] + 0.3, y + SUPPLY_SHIELD / 2)
            for x in row_pads["VDD"]:
                rect(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)

        lines.append(row_lines)
        tracks.append(row_tracks)
        base += ROW_PITCH

    # CASCODE ROW
    cascode_gates = {name: ("low", "VCP", DRAINS[name], OUTPUTS[name]) for name in DRAINS}
    cascode_tracks = {net: base + height for net, height in CASCODE_TRACKS.items()}
    shields = [base + height for height in SHIELD_TRACKS]
    cascode_lines, _, cascode_pads = draw_row(cell, CASCODE, CASCODE_ORDER, base, cascode_tracks, cascode_gates)
    top = base + ROW_PITCH + TAP_BELOW + TAP

    # RING AND TAP ROWS
    edge = span[1] + RING_MARGIN + TAP
    ring = guard_ring(cell, "n", -edge, 0.0, edge, top)
    for index in range(1, len(rows) + 1):
        tap_row(cell, -edge, edge, -TAP_BELOW + index * ROW_PITCH + TAP_BELOW)

    # VDD PLATE
    # m4 over the whole cell, stacked down to every tap row at every gap between fingers, so that
    # every unit's source sees the same supply. With the m1 ring and tap rows alone, the outputs of
    # an rc extraction spread over 0.026% and the master moved them by 0.011%, against 0.001% and
    # 0.002% with the plate
    plate = rect(cell, "m4", -edge, 0.0, edge, top)
    taps = [TAP / 2] + [-TAP_BELOW + index * ROW_PITCH + TAP_BELOW + TAP / 2 for index in range(1, len(rows) + 1)]
    taps.append(top - TAP / 2)
    for y in taps:
        for gap in range(1, len(rows[0]) + 2):
            x = span[0] + gap * pitch - DIFF_GAP / 2
            stack(cell, x - 1.0, y - 0.2, x + 1.0, y + 0.2, "m1", "m4")

    # TRACKS
    for row_tracks in tracks:
        for net, y in row_tracks.items():
            rect(cell, "m2", -edge + 0.5, y - TRACK / 2, edge - 0.5, y + TRACK / 2)

    # each cascode source track runs from its strap to its own cascodes, and each output track from
    # its cascodes to the right-hand side
    for net, y in cascode_tracks.items():
        reach = cascode_pads[net]
        if net.startswith("IOUT"):
            rect(cell, "m2", min(reach) - 0.3, y - OUTPUT_TRACK / 2, edge - 0.5, y + OUTPUT_TRACK / 2)
        else:
            reach = reach + [strap_x(span, STRAPS[net])]
            rect(cell, "m2", min(reach) - 0.3, y - TRACK / 2, max(reach) + 0.3, y + TRACK / 2)

    # SUBSTRATE RING AND RIPPLE RETURN CAPS
    # the caps sit under the array, outside the n-well, inside a p+ ring on VSS
    cap_bottom = CAP_TOP - CANCEL
    outer = edge + 0.18 + RING_GAP + TAP
    low = cap_bottom - 1.0 - RING_GAP - TAP
    high = top + 0.18 + RING_GAP + TAP
    vss_ring = guard_ring(cell, "p", -outer, low, outer, high)

    # the shields are tied at the left-hand side only and stop short of the right-hand ring, where
    # the macro's output wires leave each track at its label
    for y in shields:
        rect(cell, "m2", -outer, y - SHIELD / 2, edge - SHIELD_END, y + SHIELD / 2)
        x = -(outer - TAP / 2)
        stack(cell, x - 0.2, y - TRACK / 2, x + 0.2, y + TRACK / 2, "m1", "m2")

    # STRAPS
    straps = {}
    for net, column in STRAPS.items():
        x = strap_x(span, column)
        points = []
        for row_lines, row_tracks in zip(lines, tracks):
            if net in row_lines:
                gate_stack(cell, x, row_lines[net])
                points.append(row_lines[net])
            if net in row_tracks:
                track_stack(cell, x, row_tracks[net])
                points.append(row_tracks[net])
        if net in cascode_tracks:
            points.append(cascode_tracks[net])
            if net != "VGM":
                track_stack(cell, x, cascode_tracks[net])
        if net in ("n1", "n2", "n3", "n4"):
            # down past the array to the m4 tab of its ripple return cap
            points.append(TAB_TOP - 0.5)
            stack(cell, x - 0.4, TAB_TOP - 1.0, x + 0.4, TAB_TOP, "m3", "m4")
            top_plate, bottom_plate = mim(cell, CANCEL, CANCEL, x - CANCEL / 2, cap_bottom)
            rect(cell, "m4", x - 0.4, top_plate[3] - 0.1, x + 0.4, TAB_TOP)
            rect(cell, "m3", bottom_plate[0], low, bottom_plate[2], bottom_plate[1])
            stack(cell, bottom_plate[0], low, bottom_plate[2], low + TAP, "m1", "m3")
        straps[net] = rect(cell, "m3", x - STRAP / 2, min(points) - 0.3, x + STRAP / 2, max(points) + 0.3)

    # master diode: the cascode drains' track joins the master gates' strap here, and only here
    x = middle(straps["VGM"])[0]
    track_stack(cell, x, cascode_tracks["VGM"])

    # PORTS
    label(cell, "m4", "VDD", *middle(plate))
    label(cell, "m1", "VSS", *middle(vss_ring[0]))
    label(cell, "m1", "VCP", 0.0, cascode_lines["VCP"])
    for net in ("VGM", "VGF"):
        label(cell, "m3", net, *middle(straps[net]))
    for output in range(1, 5):
        label(cell, "m2", f"IOUT{output}", edge - 1.0, cascode_tracks[f"IOUT{output}"])
    return cell
