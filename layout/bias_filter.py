import gdstk

from parts import grow, guard_ring, label, mim, mos, rect, resistor_array, stack, wire

EDGE = (39.0, 300.0)  # outer corner of the guard ring

# CF COLUMN
UNIT = 30.0
UNIT_GAP = 1.5      # capm to capm, so that the bottom plates merge
UNITS = 8
ARRAY = (2.5, 46.5)  # lower-left capm corner

# RF STRIP
STRIP = 0.35
STRIP_LENGTH = 292.0
STRIP_GAP = 0.5
STRIPS = (35.5, 4.0)  # left edge of the left dummy, lower end of the bodies

# BYPASS
SWITCH_Y = 3.0
NFET_X = 27.0
PFET_X = 30.18


def middle(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def pad(cell, x, y, width, height, bottom, top):
    return stack(cell, x - width / 2, y - height / 2, x + width / 2, y + height / 2, bottom, top)


def build():
    cell = gdstk.Cell("bias_filter")

    # CF: top plates on m4 (VGF), one m3 bottom plate (VDD)
    for row in range(UNITS):
        mim(cell, UNIT, UNIT, ARRAY[0], ARRAY[1] + row * (UNIT + UNIT_GAP))
    array = (ARRAY[0], ARRAY[1], ARRAY[0] + UNIT, ARRAY[1] + UNITS * (UNIT + UNIT_GAP) - UNIT_GAP)
    plate = rect(cell, "m3", *grow(array, 1.0))
    top_plate = rect(cell, "m4", *grow(array, -0.3))

    # RF between two dummies, which tie to the ring at both ends
    dummy_left, strip, dummy_right = resistor_array(cell, "xhigh", STRIP, STRIP_LENGTH, 3, *STRIPS, STRIP_GAP)
    for dummy in (dummy_left, dummy_right):
        x = middle(dummy[0])[0]
        wire(cell, "m1", [(x, middle(dummy[0])[1]), (x, 0.2)], 0.23)
        wire(cell, "m1", [(x, middle(dummy[1])[1]), (x, EDGE[1] - 0.2)], 0.23)

    # BYPASS: XSN and XSP, VGF on the m1 source bars, VGM on the m2 drain bars
    nfet = mos(cell, "nfet_01v8", 2, 0.15, 1, NFET_X, SWITCH_Y)
    pfet = mos(cell, "pfet_01v8", 2, 0.15, 1, PFET_X, SWITCH_Y)
    vdd_ring = guard_ring(cell, "n", *grow(pfet.box, 1.0))

    # VGM from the lower end of RF to both drains
    head = middle(strip[0])
    pad(cell, *head, 0.4, 0.8, "m1", "m2")
    drain_y = middle(nfet.drain)[1]
    wire(cell, "m2", [head, (head[0], drain_y), (nfet.drain[0], drain_y)], 0.3)

    # VGF from the upper end of RF and from both sources to the top plates
    head = middle(strip[1])
    pad(cell, *head, 0.4, 1.0, "m1", "m4")
    rect(cell, "m4", top_plate[2] - 1.0, head[1] - 0.5, head[0] + 0.2, head[1] + 0.5)
    source_y = middle(nfet.source)[1]
    for device in (nfet, pfet):
        pad(cell, device.source[0] - 0.1, source_y, 0.6, 0.6, "m1", "m3")
    link = (nfet.source[0] - 0.1, plate[1] - 2.0)
    wire(cell, "m3", [(pfet.source[0] - 0.1, source_y), (link[0], source_y), link], 0.3)
    pad(cell, *link, 1.0, 1.0, "m3", "m4")
    wire(cell, "m4", [link, (link[0], top_plate[1] + 1.0)], 1.0)

    # VDD from the n-well ring to the bottom plate
    ring_top = vdd_ring[1]
    x = middle(ring_top)[0]
    wire(cell, "m1", [(x, middle(ring_top)[1]), (x, plate[1] + 0.5)], 0.3)
    pad(cell, x, plate[1] + 0.4, 0.6, 0.6, "m1", "m3")

    # substrate ring, VSS
    vss_ring = guard_ring(cell, "p", 0, 0, *EDGE)

    # PORTS
    label(cell, "m1", "VSS", *middle(vss_ring[0]))
    label(cell, "m1", "VDD", *middle(ring_top))
    label(cell, "m1", "VGM", *middle(strip[0]))
    label(cell, "m4", "VGF", *middle(top_plate))
    label(cell, "m1", "BYP", *middle(nfet.gate))
    label(cell, "m1", "BYPB", *middle(pfet.gate))
    return cell
