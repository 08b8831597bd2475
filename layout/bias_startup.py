import gdstk

from parts import SD, grow, guard_ring, label, mim, mos, rect, stack, wire

# DEVICES
# name, model, total w, l, fingers, then drain, gate and source as in the schematic
NMOS = [
    ("XSN", "nfet_01v8_lvt", 40.0, 1.0, 4, "nsn", "VBN", "VSS"),
    ("XIB", "nfet_01v8", 2.0, 0.5, 1, "VBP", "nsn", "VSS"),
    ("XIC", "nfet_01v8", 2.0, 0.5, 1, "VCP", "nsn", "VSS"),
    ("XSM", "nfet_01v8_lvt", 14.0, 4.0, 2, "nrm", "VBN", "VSS"),
    ("XSF", "nfet_01v8_lvt", 16.5, 4.0, 2, "nrf", "VBN", "VSS"),
    ("XHNM", "nfet_01v8", 1.0, 0.5, 1, "nhd", "nrm", "nhm"),
    ("XSL", "nfet_01v8_lvt", 9.5, 8.0, 1, "nrl", "VBN", "VSS"),
    ("XLN", "nfet_01v8", 0.42, 2.0, 1, "nrlb", "nrl", "VSS"),
    ("XHNF", "nfet_01v8", 1.0, 0.5, 1, "nhm", "nrf", "nhl"),
    ("XHNL", "nfet_01v8", 1.0, 0.5, 1, "nhl", "nrlb", "nhs"),
    ("XHS", "nfet_01v8_lvt", 1.0, 4.0, 1, "nhs", "VBN", "VSS"),
    ("XDN1", "nfet_01v8", 0.42, 2.0, 1, "BYPB", "nhd", "VSS"),
    ("XDN2", "nfet_01v8", 0.5, 0.15, 1, "BYP", "BYPB", "VSS"),
    ("XTN", "nfet_01v8", 0.42, 4.0, 1, "ntr", "ENA", "VSS"),
    ("XIN", "nfet_01v8", 0.5, 0.5, 1, "ENI", "ntr", "VSS"),
    ("XEN", "nfet_01v8", 0.5, 0.5, 1, "ENAB", "ENI", "VSS"),
    ("XPSN", "nfet_01v8", 0.42, 0.5, 1, "nsn", "ENAB", "VSS"),
    ("XPRM", "nfet_01v8", 0.42, 0.5, 1, "nrm", "ENAB", "VSS"),
    ("XPRL", "nfet_01v8", 0.42, 0.5, 1, "nrl", "ENAB", "VSS"),
]
PMOS = [
    ("XRM", "pfet_01v8", 20.0, 6.0, 2, "nrm", "VGM", "VDD"),
    ("XRF", "pfet_01v8", 20.0, 6.0, 2, "nrf", "VGF", "VDD"),
    ("XRL", "pfet_01v8", 10.0, 12.0, 1, "nrl", "VGF", "VDD"),
    ("XLP", "pfet_01v8", 0.42, 2.0, 1, "nrlb", "nrl", "VDD"),
    ("XHPM", "pfet_01v8", 1.0, 0.5, 1, "nhd", "nrm", "VDD"),
    ("XHPF", "pfet_01v8", 1.0, 0.5, 1, "nhd", "nrf", "VDD"),
    ("XHPL", "pfet_01v8", 1.0, 0.5, 1, "nhd", "nrlb", "VDD"),
    ("XDP1", "pfet_01v8", 0.42, 2.0, 1, "BYPB", "nhd", "VDD"),
    ("XDP2", "pfet_01v8", 1.0, 0.15, 1, "BYP", "BYPB", "VDD"),
    ("XTP", "pfet_01v8", 1.26, 4.0, 1, "ntr", "ENA", "VDD"),
    ("XTH", "pfet_01v8", 4.0, 1.0, 1, "ntr", "ENA", "nth"),
    ("XTS", "pfet_01v8", 0.42, 0.5, 1, "nth", "ENI", "VDD"),
    ("XIP", "pfet_01v8", 1.0, 0.5, 1, "ENI", "ntr", "VDD"),
    ("XEP", "pfet_01v8", 1.0, 0.5, 1, "ENAB", "ENI", "VDD"),
]
PULL_UP = (0.42, 10.0, 4)  # XPU1 to XPU4 in one diffusion: w, l, devices

HOLD_CAP = 10.0  # XCH, square

# The VDD label sets where the macro stacks the n-well ring up to the mirror's plate. It keeps its
# distance from the right-hand edge, since the macro's VGM, VGF, BYP and BYPB columns come down
# through the cell at fixed distances from that edge
VDD_FROM_RIGHT = 65.4

# FLOOR PLAN
RING = 0.41
NMOS_Y = 2.2        # diffusion bottom of the NMOS row
DEVICE_GAP = 3.0    # diffusion to diffusion along a row
FIRST_X = 6.0       # first diffusion edge in each row
TRACK_PITCH = 0.92
TRACK_WIDTH = 0.4
# the nets that the macro stacks up to m5 inside the cell sit lowest, where no PMOS riser crosses them
TRACKS = ["VSS", "BYP", "BYPB", "VGM", "VGF", "nsn", "VBN", "VBP", "VCP", "nrm", "nrf", "nrl", "nrlb", "nhm", "nhl",
          "nhd", "nhs", "ntr", "nth", "ENA", "ENI", "ENAB"]
PAD = 0.4           # square via pads on risers and tracks
DEEP_PAD = 0.5      # pads that pass through m3, which sets a 0.24 um2 area

# Riser columns left of each diffusion: the source comes up further out than the gate.
GATE_COLUMN = 1.0
SOURCE_COLUMN = 1.9


def middle(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def pad(cell, x, y, bottom, top):
    size = DEEP_PAD if bottom in ("m1", "m2") and top == "m4" else PAD
    return stack(cell, x - size / 2, y - size / 2, x + size / 2, y + size / 2, bottom, top)


def drain_strip(device, fingers):
    return device.strips[fingers - 1 + fingers % 2]


def place(cell, row, spec, x, y, taps):
    """Draw one device and note where each net leaves it as (net, x, y, layer)."""
    _, model, w, l, fingers, drain, gate, source = spec
    device = mos(cell, model, w, l, fingers, x, y)
    gate_x = x - GATE_COLUMN
    gate_y = middle(device.gate)[1]
    rect(cell, "m1", gate_x - PAD / 2, device.gate[1], device.gate[0] + 0.1, device.gate[3])
    strip = drain_strip(device, fingers)
    drain_x, drain_y = (strip[0] + strip[2]) / 2, middle(device.drain)[1]
    source_y = middle(device.source)[1]

    # NMOS nets rise on m2, PMOS nets drop on m4, both to the m3 tracks between the rows
    riser = "m2" if row == "n" else "m4"
    pad(cell, gate_x, gate_y, "m1", riser)
    taps.append((gate, gate_x, gate_y, riser))
    if riser == "m4":
        pad(cell, drain_x, drain_y, "m2", "m4")
    taps.append((drain, drain_x, drain_y, riser))
    if source in ("VSS", "VDD"):
        taps.append((source, middle(device.source)[0], source_y, "rail"))
    else:
        source_x = x - SOURCE_COLUMN
        rect(cell, "m1", source_x - PAD / 2, device.source[1], device.source[0] + 0.1, device.source[3])
        pad(cell, source_x, source_y, "m1", riser)
        taps.append((source, source_x, source_y, riser))
    return device


def length(spec):
    _, _, _, l, fingers, *_ = spec
    return fingers * l + (fingers + 1) * SD


def build():
    cell = gdstk.Cell("bias_startup")
    taps = []

    # NMOS ROW
    x = FIRST_X
    nmos_top = NMOS_Y
    for spec in NMOS:
        device = place(cell, "n", spec, x, NMOS_Y, taps)
        nmos_top = max(nmos_top, device.box[3])
        x += length(spec) + DEVICE_GAP
    nmos_right = x - DEVICE_GAP

    # TRACKS
    first_track = nmos_top + 1.2
    track_y = {net: first_track + i * TRACK_PITCH for i, net in enumerate(TRACKS)}
    well_bottom = first_track + (len(TRACKS) - 1) * TRACK_PITCH + 1.0

    # PMOS ROW
    # the pull-up stack sits first, its four gates on one strap (ENAB) and its inner stripes left bare
    pmos_y = well_bottom + RING + 1.6
    w, l, count = PULL_UP
    x = FIRST_X
    pull_up = mos(cell, "pfet_01v8", w * count, l, count, x, pmos_y, strap=False)
    gate_x = x - GATE_COLUMN
    rect(cell, "m1", gate_x - PAD / 2, pull_up.gate[1], pull_up.gate[0] + 0.1, pull_up.gate[3])
    pad(cell, gate_x, middle(pull_up.gate)[1], "m1", "m4")
    taps.append(("ENAB", gate_x, middle(pull_up.gate)[1], "m4"))
    drain = middle(pull_up.strips[0])
    pad(cell, *drain, "m1", "m4")
    taps.append(("nsn", *drain, "m4"))
    taps.append(("VDD", *middle(pull_up.strips[-1]), "rail"))
    pmos_top = pull_up.box[3]
    x += count * l + (count + 1) * SD + DEVICE_GAP
    for spec in PMOS:
        device = place(cell, "p", spec, x, pmos_y, taps)
        pmos_top = max(pmos_top, device.box[3])
        x += length(spec) + DEVICE_GAP
    pmos_right = x - DEVICE_GAP

    # N-WELL RING, VDD
    well_left = FIRST_X - SOURCE_COLUMN - 1.0
    well = (well_left - RING, well_bottom, pmos_right + 1.0 + RING, pmos_top + 1.0 + RING)
    vdd_ring = guard_ring(cell, "n", *well)
    vdd_y = middle(vdd_ring[0])[1]

    # TRACKS AND RISERS
    channel_right = max(nmos_right, pmos_right) + 1.0
    for net, y in track_y.items():
        left = RING / 2 if net == "VSS" else FIRST_X - SOURCE_COLUMN - 0.5
        rect(cell, "m3", left, y - TRACK_WIDTH / 2, channel_right, y + TRACK_WIDTH / 2)
    for net, x, y, layer in taps:
        if layer == "rail":
            end = vdd_y if net == "VDD" else RING / 2
            wire(cell, "m1", [(x, y), (x, end)], 0.3)
            continue
        end = track_y[net]
        wire(cell, layer, [(x, y), (x, end)], 0.3)
        pad(cell, x, end, *sorted(("m3", layer)))

    # HOLD CAPACITOR
    # top plate (m4) on nhd from the end of its track, bottom plate (m3) on VSS out to the ring
    cap_x = channel_right + 3.0
    cap_y = track_y["nhd"] - HOLD_CAP / 2
    top_plate, bottom_plate = mim(cell, HOLD_CAP, HOLD_CAP, cap_x, cap_y)
    hold_y = track_y["nhd"]
    pad(cell, channel_right - PAD / 2, hold_y, "m3", "m4")
    rect(cell, "m4", channel_right - PAD, hold_y - 0.5, top_plate[0] + 1.0, hold_y + 0.5)

    # SUBSTRATE RING, VSS
    edge = (bottom_plate[2] + 1.5 + RING, well[3] + 1.5)
    vss_ring = guard_ring(cell, "p", 0, 0, *edge)
    rect(cell, "m3", bottom_plate[2] - 0.5, bottom_plate[1], edge[0], bottom_plate[3])
    stack(cell, edge[0] - RING, bottom_plate[1], edge[0], bottom_plate[3], "m1", "m3")
    stack(cell, 0, track_y["VSS"] - 1.0, RING, track_y["VSS"] + 1.0, "m1", "m3")

    # PORTS
    label(cell, "m1", "VSS", *middle(vss_ring[0]))
    label(cell, "m1", "VDD", edge[0] - VDD_FROM_RIGHT, middle(vdd_ring[0])[1])
    for net in ("ENA", "ENI", "ENAB", "VBN", "VBP", "VCP", "VGM", "VGF", "BYP", "BYPB"):
        label(cell, "m3", net, channel_right - 1.0, track_y[net])
    return cell
