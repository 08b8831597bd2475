import gdstk

from parts import SD, SOURCE_GAP, BAR, grow, guard_ring, label, licon_column, mos, poly_contact, rect, stack, wire

# MASTER UNITS
UNIT_W = 80.0
UNIT_L = 6.0
UNIT_NF = 8
UNITS = 2
ORIGIN = (3.0, 3.0)   # lower-left corner of the active diffusion

# CASCODES
CASCODE_W = 10.0
CASCODE_L = 0.5
CASCODE_RISE = 2.5    # master gate strap to cascode source bar

RING_GAP = 1.2        # device boxes to the inner edge of the n-well ring
RING = 0.41


def middle(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def pad(cell, x, y, width, height, bottom, top):
    return stack(cell, x - width / 2, y - height / 2, x + width / 2, y + height / 2, bottom, top)


def dummy_finger(cell, master, side, length, finger, y):
    """Extend the diffusion past one end by a gate tied to VDD and one more source stripe."""
    pitch = length + SD
    edge = master.strips[0][0] + 0.13 - SD / 2 if side < 0 else master.strips[-1][0] + 0.13 + SD / 2
    outer = edge + side * pitch
    diff = rect(cell, "diff", edge, y, outer, y + finger)
    rect(cell, "psdm", *grow(diff, 0.125))
    gate_x = edge + side * length / 2
    rect(cell, "poly", gate_x - length / 2, y - 0.45 - 0.135, gate_x + length / 2, y + finger + 0.13)

    # the gate contact sits on the source bar
    poly_contact(cell, gate_x, y - 0.45)
    strip = licon_column(cell, outer - side * SD / 2, y, y + finger)
    bottom = y - SOURCE_GAP - BAR
    rect(cell, "m1", strip[0], bottom, strip[2], strip[3])
    rect(cell, "m1", min(strip[0], master.source[0]), bottom, max(strip[2], master.source[2]), bottom + BAR)
    return min(diff[0], diff[2]), max(diff[0], diff[2])


def build():
    cell = gdstk.Cell("bias_master")
    fingers = UNITS * UNIT_NF
    finger = UNIT_W / UNIT_NF

    # UNITS
    # XMU1 and XMU2 alternate finger by finger (ABAB) in one row, with every even stripe on VDD
    # and every odd one on nmu, so both units share one source bar and one drain bar.
    master = mos(cell, "pfet_01v8", UNITS * UNIT_W, UNIT_L, fingers, *ORIGIN)
    left, _ = dummy_finger(cell, master, -1, UNIT_L, finger, ORIGIN[1])
    _, right = dummy_finger(cell, master, 1, UNIT_L, finger, ORIGIN[1])

    # CASCODES
    # XMUC1 and XMUC2 as the two fingers of one device, nmu on the outer stripes, VGM in the middle
    centre = (left + right) / 2
    cascode_length = 2 * CASCODE_L + 3 * SD
    cascode_y = master.gate[3] + CASCODE_RISE + SOURCE_GAP + BAR
    cascode = mos(cell, "pfet_01v8_lvt", 2 * CASCODE_W, CASCODE_L, 2, centre - cascode_length / 2, cascode_y)

    # nmu from the master drain bar to the cascode source bar
    drain_y = middle(master.drain)[1]
    source_y = middle(cascode.source)[1]
    nmu_x = centre - 3.0
    wire(cell, "m2", [(nmu_x, drain_y), (nmu_x, source_y)], 0.4)
    pad(cell, nmu_x, source_y, 0.5, BAR, "m1", "m2")
    rect(cell, "m1", nmu_x - 0.25, cascode.source[1], cascode.source[2], cascode.source[3])

    # VGM from the cascode drain to the master gate strap
    vgm_x = centre + 3.0
    cascode_drain_y = middle(cascode.drain)[1]
    gate_y = middle(master.gate)[1]
    wire(cell, "m2", [(cascode.drain[0] + 0.15, cascode_drain_y), (vgm_x, cascode_drain_y), (vgm_x, gate_y)], 0.3)
    pad(cell, vgm_x, gate_y, 0.6, 0.26, "m1", "m2")

    # RING
    inner = (left - 0.18 - RING_GAP, master.box[1] - RING_GAP, right + 0.18 + RING_GAP, cascode.box[3] + RING_GAP)
    ring = guard_ring(cell, "n", *grow(inner, RING))

    # VDD from the source bar down to the ring
    for x in (left + 1.0, centre, right - 1.0):
        wire(cell, "m1", [(x, middle(master.source)[1]), (x, middle(ring[0])[1])], 0.3)

    # PORTS
    label(cell, "m1", "VDD", *middle(ring[0]))
    label(cell, "m1", "VGM", *middle(master.gate))
    label(cell, "m1", "VCP", *middle(cascode.gate))
    return cell
