import math
import os
import warnings
from fractions import Fraction
from pathlib import Path

import gdstk

from bias_core import TAP, gate_stack, tap_row
from parts import guard_ring, label, mim, mos, rect, resistor_array, snap, stack, wire

KIT_GDS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds"
PNP_CELL = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"

# SIZES
UNIT_N = ("nfet_01v8", 1.0, 16.0)           # sum diode, base and bit units
UNIT_P = ("pfet_01v8_lvt", 10.0, 8.0)       # core-share and output mirror units
CTAT = ("pfet_01v8_lvt", 10.0, 16.0)        # each finger of XPC and XPC2
PAIR = ("nfet_01v8_lvt", 12.0, 16.0)        # each half of XA1 and XA2
LOAD = ("pfet_01v8_lvt", 5.0, 16.0)         # each half of XAL1 and XAL2
TAIL = ("nfet_01v8_lvt", 10.0, 4.0)
NCASCODE = ("nfet_01v8_lvt", 4.0, 1.0)
BIAS_P = ("pfet_01v8_lvt", 1.0, 8.0)
BIAS_N = ("nfet_01v8", 0.42, 16.0)
GATE_SWITCH = ("nfet_01v8", 4.0, 0.15)
BIT_SWITCH = ("nfet_01v8", 1.0, 0.15)
OFF_N = ("nfet_01v8", 1.0, 0.5)
OFF_P = ("pfet_01v8", 1.0, 0.5)
RES_W = 1.41
RES_L = 57.0
CAP = 56.0           # XCC
GATE_CAP = 70.0      # XCG

# ROW GEOMETRY
DIFF_GAP = 0.62
VT_GAP = 1.0        # between an lvt device and a regular one, for the lvtn spacing
TRACK = 0.3
TRACK_PITCH = 0.7
TRACK_MARGIN = 0.55  # tap to the first track, last track to the diffusion
BARE_GAP = 0.7       # tap to the diffusion in a row without tracks
TAP_CLEAR = 0.75     # diffusion top to the tap row above
RING_MARGIN = 1.2
AREA_GAP = 1.5

# CHANNEL
LINE = 0.4
LINE_PITCH = 0.8
CHANNEL_GAP = 2.0
LINK = 0.6           # m4 links from the resistors, PNP and MIM into the channel

# TRIM ARRAY
TRIM_ROWS = 43
TRIM_COLUMNS = 7
# pairs of slots reflected through the centre, where nt0 sits. 7 x 43 slots hold the 289 units and
# six pairs of dummies, spread through the array with the rest
TRIM_PAIRS = {"nd": 65, "nb": 48, "nt5": 16, "nt4": 8, "nt3": 4, "nt2": 2, "nt1": 1, None: 6}

# OUTPUT MIRROR ARRAY
# D diode, R IREF, 1 to 4 the IDAC units, x a dummy. Each slot is paired with the slot opposite it
# through the array's centre, holding the same group, or 1 against 2, 3 against 4 and x against D
OUTPUT_ROWS = ["R1RDRR3R", "RRRDxRRR", "R4RRDR2R"]
OUTPUT_DRAINS = {"D": "nd1", "R": "nr", "1": "ni1", "2": "ni2", "3": "ni3", "4": "ni4"}

# RESISTOR STRIPS
RC_SEGMENTS = 40
RZ_SEGMENTS = 12
STRIP_GAP = 0.5
PNP_PITCH = 7.0

PORTS = ["ENI", "ENAB", "VBP", "VCP", "VBN", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "TRIM5",
         "IREF", "IDAC1", "IDAC2", "IDAC3", "IDAC4", "VX", "VFB"]


def device(size, gate, source, drain):
    model, width, length = size
    return {"model": model, "w": width, "l": length, "gate": gate, "source": source, "drain": drain, "dummy": False}


def dummy(size, supply):
    return device(size, supply, supply, supply) | {"dummy": True}


def middle(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


class Row:
    """Single-finger devices top-aligned in a row, a tap row below, m2 tracks between the tap and the
    diffusion, one a net, and each gate run taken down to its track on m3."""

    def __init__(self, kind, specs):
        self.kind, self.specs = kind, specs
        self.supply = "VSS" if kind == "n" else "VDD"
        self.nets = []
        for spec in specs:
            if not spec["dummy"]:
                for net in (spec["gate"], spec["source"], spec["drain"]):
                    if net != self.supply and net not in self.nets:
                        self.nets.append(net)
        self.tallest = max(spec["w"] for spec in specs)
        below = 2 * TRACK_MARGIN + (len(self.nets) - 1) * TRACK_PITCH if self.nets else BARE_GAP
        self.bottom = TAP + below
        self.height = self.bottom + self.tallest + TAP_CLEAR
        self.width = sum(spec["l"] + 0.58 for spec in specs) + sum(self.gap(a, b) for a, b in zip(specs, specs[1:]))

    @staticmethod
    def gap(left, right):
        return DIFF_GAP if left["model"].endswith("lvt") == right["model"].endswith("lvt") else VT_GAP

    def draw(self, cell, left, base):
        self.base = base
        self.tracks = {net: base + TAP + TRACK_MARGIN + index * TRACK_PITCH for index, net in enumerate(self.nets)}
        self.vias = {net: [] for net in self.nets}
        top = base + self.bottom + self.tallest
        gate_y = top + 0.385
        below, above = base + TAP / 2, top + TAP_CLEAR + TAP / 2
        runs, run, x = [], None, left
        spans = []
        for index, spec in enumerate(self.specs):
            drawn = mos(cell, spec["model"], spec["w"], spec["l"], 1, x, top - spec["w"], strap=False)
            spans.append((x, x + spec["l"] + 0.58, spec["model"]))

            # source and drain
            for strip, net in zip(drawn.strips, (spec["source"], spec["drain"])):
                centre = (strip[0] + strip[2]) / 2
                if spec["dummy"] or net == self.supply:
                    rect(cell, "m1", strip[0], below - 0.13, strip[2], strip[3])
                else:
                    y = self.tracks[net]
                    rect(cell, "m1", strip[0], y - 0.16, strip[2], strip[3])
                    rect(cell, "via", centre - 0.075, y - 0.075, centre + 0.075, y + 0.075)
                    self.vias[net].append(centre)

            # gate
            if spec["dummy"]:
                centre = middle(drawn.gate)[0]
                rect(cell, "m1", centre - 0.13, gate_y, centre + 0.13, above + 0.13)
                run = None
            elif run and run["net"] == spec["gate"]:
                run["right"] = drawn.gate[2]
            else:
                run = {"net": spec["gate"], "left": drawn.gate[0], "right": drawn.gate[2]}
                runs.append(run)
            if index + 1 < len(self.specs):
                x += spec["l"] + 0.58 + self.gap(spec, self.specs[index + 1])
        self.right = x + self.specs[-1]["l"] + 0.58

        for run in runs:
            rect(cell, "m1", run["left"], gate_y - 0.13, run["right"], gate_y + 0.13)
            centre = (run["left"] + run["right"]) / 2
            y = self.tracks[run["net"]]
            gate_stack(cell, centre, gate_y)
            rect(cell, "m3", centre - 0.2, y - 0.25, centre + 0.2, gate_y)
            rect(cell, "via2", centre - 0.1, y - 0.1, centre + 0.1, y + 0.1)
            self.vias[run["net"]].append(centre)

        # implants across the row, lvtn across each run of lvt devices
        low = top - self.tallest
        rect(cell, "nsdm" if self.kind == "n" else "psdm", left - 0.125, low - 0.125, self.right + 0.125, top + 0.125)
        lvt = []
        for start, end, model in spans:
            if not model.endswith("lvt"):
                continue
            if lvt and start - lvt[-1][1] < 2 * VT_GAP:
                lvt[-1][1] = end
            else:
                lvt.append([start, end])
        for start, end in lvt:
            rect(cell, "lvtn", start - 0.18, low - 0.18, end + 0.18, top + 0.18)
        return self.base + self.height


def spread_trim():
    """Point-symmetric trim array: returns rows of drain nets, None for a dummy slot."""
    rows, columns = TRIM_ROWS, TRIM_COLUMNS
    grid = [[None] * columns for _ in range(rows)]
    centre = (rows // 2, columns // 2)
    grid[centre[0]][centre[1]] = "nt0"

    # slots of the lower half in serpentine order, each standing for itself and its reflection
    slots = []
    for row in range(rows // 2 + 1):
        order = range(columns) if row % 2 == 0 else reversed(range(columns))
        for column in order:
            if (row, column) < centre:
                slots.append((row, column))
    counts = TRIM_PAIRS
    total = sum(counts.values())
    if total != len(slots):
        raise ValueError(f"{total} pairs for {len(slots)} slot pairs")
    placed = {name: 0 for name in counts}
    for index, (row, column) in enumerate(slots):
        name = max(counts, key=lambda key: Fraction(counts[key] * (index + 1), total) - placed[key])
        placed[name] += 1
        grid[row][column] = grid[rows - 1 - row][columns - 1 - column] = name
    return grid


def trim_rows():
    unit_dummy = dummy(UNIT_N, "VSS")
    rows = [Row("n", [unit_dummy] * (TRIM_COLUMNS + 2))]
    for names in spread_trim():
        specs = [unit_dummy] + [device(UNIT_N, "SUM", "VSS", name) if name else unit_dummy for name in names] + [unit_dummy]
        rows.append(Row("n", specs))
    rows.append(Row("n", [unit_dummy] * (TRIM_COLUMNS + 2)))
    return rows


def switch_row():
    specs = [
        device(OFF_N, "ENAB", "VSS", "SUM"),        # XSS
        device(OFF_N, "ENAB", "VSS", "VNB"),        # XSN
        device(BIAS_N, "VNB", "VSS", "VNB"),        # XNNB
        device(NCASCODE, "VNB", "nd", "SUM"),       # XNDC
        device(NCASCODE, "VNB", "nsw", "GP"),       # XNOC
        device(GATE_SWITCH, "ENI", "nsw", "nb"),    # XNBS
    ]
    specs += [device(BIT_SWITCH, f"TRIM{bit}", "nsw", f"nt{bit}") for bit in range(6)]
    specs += [device(GATE_SWITCH, "ENI", "VSS", "nrc"),     # XSRC
              device(OFF_N, "ENAB", "VSS", "nr")]           # XSR
    specs += [device(OFF_N, "ENAB", "VSS", f"ni{n}") for n in range(1, 5)]  # XSI1 to XSI4
    return Row("n", specs)


def amplifier_row():
    tail_dummy, pair_dummy = dummy(TAIL, "VSS"), dummy(PAIR, "VSS")
    specs = [tail_dummy, device(TAIL, "VBN", "VSS", "nt"), tail_dummy, pair_dummy]
    specs += [device(PAIR, "VFB", "nt", "na"), device(PAIR, "VE", "nt", "VG"),
              device(PAIR, "VE", "nt", "VG"), device(PAIR, "VFB", "nt", "na"), pair_dummy]
    return Row("n", specs)


def share_rows():
    unit_dummy = dummy(UNIT_P, "VDD")
    share = [unit_dummy, device(BIAS_P, "VBP", "VDD", "VNB"), device(UNIT_P, "VBP", "VDD", "VE0"),
             device(UNIT_P, "VBP", "VDD", "ns"), device(UNIT_P, "VBP", "VDD", "ns"), unit_dummy,
             device(OFF_P, "ENI", "VDD", "VG"), device(OFF_P, "ENI", "VDD", "GP"), device(OFF_P, "ENI", "VDD", "VX")]
    ctat = [unit_dummy, device(CTAT, "VG", "VDD", "npc"), device(CTAT, "VG", "VDD", "npd"),
            device(CTAT, "VG", "VDD", "npd"), device(CTAT, "VG", "VDD", "npc"), unit_dummy]
    loads = [unit_dummy, device(LOAD, "na", "VDD", "na"), device(LOAD, "na", "VDD", "VG"),
             device(LOAD, "na", "VDD", "VG"), device(LOAD, "na", "VDD", "na"), unit_dummy]
    return [Row("p", share), Row("p", ctat), Row("p", loads)]


def cascode_row():
    specs = [device(("pfet_01v8_lvt", 7.5, 0.5), "VCP", "nd1", "GP")]      # XPDC
    specs += [device(("pfet_01v8_lvt", 10.0, 0.5), "VCP", "nr", "IREF")] * 4  # XPRC1 to XPRC4
    specs += [device(("pfet_01v8_lvt", 2.5, 0.5), "VCP", f"ni{n}", f"IDAC{n}") for n in range(1, 5)]
    specs += [device(("pfet_01v8_lvt", 5.0, 0.5), "VCP", "ns", "SUM"),       # XPSC
              device(("pfet_01v8_lvt", 2.5, 0.5), "VCP", "npd", "SUM"),      # XPC2C
              device(("pfet_01v8_lvt", 2.5, 0.5), "VCP", "VE0", "VE"),       # XPEC
              device(("pfet_01v8_lvt", 2.5, 0.5), "VCP", "npc", "VX")]       # XPCC
    return Row("p", specs)


def output_rows():
    unit_dummy = dummy(UNIT_P, "VDD")
    rows = []
    for names in OUTPUT_ROWS:
        specs = [unit_dummy]
        specs += [unit_dummy if name == "x" else device(UNIT_P, "GP", "VDD", OUTPUT_DRAINS[name]) for name in names]
        rows.append(Row("p", specs + [unit_dummy]))
    return rows


def area(cell, rows, x0, y0):
    """Rows stacked inside a guard ring whose lower-left corner is (x0, y0), p+ round NMOS rows and
    n+ with an n-well round PMOS rows; returns the ring's box."""
    kind = "p" if rows[0].kind == "n" else "n"
    width = max(row.width for row in rows)
    left = x0 + TAP + RING_MARGIN
    x1 = left + width + RING_MARGIN + TAP
    y = y0
    for index, row in enumerate(rows):
        if index:
            tap_row(cell, kind, x0, x1, y)
        y = row.draw(cell, left + (width - row.width) / 2, y)
    box = (x0, y0, x1, y + TAP)
    guard_ring(cell, kind, *box)
    return box


def pnp_shapes():
    # gdstk reports every NODE record of the kit's library on stderr, and none is needed here
    saved = os.dup(2)
    with open(os.devnull, "w") as null, warnings.catch_warnings():
        warnings.simplefilter("ignore")
        os.dup2(null.fileno(), 2)
        try:
            library = gdstk.read_gds(str(KIT_GDS))
        finally:
            os.dup2(saved, 2)
            os.close(saved)
    found = next(cell for cell in library.cells if cell.name == PNP_CELL)
    return [shape for shape in found.get_polygons() if (shape.layer, shape.datatype) not in ((236, 0), (67, 16))]


def pnp_group(cell, x0, y0):
    """The PNP at the centre of a 3 x 3 group of the kit's cell, the other eight dummies with every
    terminal on VSS, inside a substrate ring; returns the ring's box and the emitter's centre."""
    shapes = pnp_shapes()
    side, margin = 6.7, 1.5
    span = 2 * PNP_PITCH + side
    origin = (x0 + TAP + margin, y0 + TAP + margin)
    corners = [origin[0] + k * PNP_PITCH for k in range(3)], [origin[1] + k * PNP_PITCH for k in range(3)]
    emitter = None
    for i, x in enumerate(corners[0]):
        for j, y in enumerate(corners[1]):
            for shape in shapes:
                cell.add(shape.copy().translate(x, y))

            # base to collector on li at the left side
            rect(cell, "li", x + 0.2, y + 3.2, x + 1.2, y + 3.5)
            if (i, j) == (1, 1):
                emitter = (x + side / 2, y + side / 2)
                continue
            rect(cell, "mcon", x + 0.3, y + 3.265, x + 0.47, y + 3.435)
            rect(cell, "m1", x + 0.24, y + 3.2, x + 2.0, y + 3.5)

    # psdm over the gaps, collectors joined on li across them and to the ring
    for k in range(2):
        gap = k * PNP_PITCH + side
        rect(cell, "psdm", origin[0] + gap, origin[1], origin[0] + (k + 1) * PNP_PITCH, origin[1] + span)
        rect(cell, "psdm", origin[0], origin[1] + gap, origin[0] + span, origin[1] + (k + 1) * PNP_PITCH)
    ring = (x0, y0, origin[0] + span + margin + TAP, origin[1] + span + margin + TAP)
    for k in range(3):
        along = k * PNP_PITCH + side / 2
        ends = [ring[0] + 0.2] + [origin[0] + c * PNP_PITCH + e for c in range(3) for e in (0.5, 6.2)] + [ring[2] - 0.2]
        for start, end in zip(ends[::2], ends[1::2]):
            rect(cell, "li", start, origin[1] + along - 0.2, end, origin[1] + along + 0.2)
        ends = [ring[1] + 0.2] + [origin[1] + c * PNP_PITCH + e for c in range(3) for e in (0.5, 6.2)] + [ring[3] - 0.2]
        for start, end in zip(ends[::2], ends[1::2]):
            rect(cell, "li", origin[0] + along - 0.2, start, origin[0] + along + 0.2, end)
    guard_ring(cell, "p", *ring)
    return ring, emitter


def resistors(cell, x0, y0):
    """RC and RZ as one array of equal strips between two dummies, inside a substrate ring; returns
    the ring's box and the m1 head of each end that leaves the array."""
    count = RC_SEGMENTS + RZ_SEGMENTS + 2
    margin = 1.5
    x, y = x0 + TAP + margin, y0 + TAP + margin + 2.3
    heads = resistor_array(cell, "high", RES_W, RES_L, count, x, y, STRIP_GAP)
    right = x + (count - 1) * (RES_W + STRIP_GAP) + RES_W
    ring = (x0, y0, right + margin + TAP, y + RES_L + 2.3 + margin + TAP)
    guard_ring(cell, "p", *ring)

    # RC: VX at the foot of the first strip, nrc at the foot of the last
    joins = [(index, 1 if index % 2 else 0) for index in range(1, RC_SEGMENTS)]
    # RZ: VG at the head of its first strip, ncc at the head of its last
    first = RC_SEGMENTS + 1
    joins += [(first + k, 0 if k % 2 == 0 else 1) for k in range(RZ_SEGMENTS - 1)]
    # each inner node is labelled, so the extracted netlist names it as the schematic does and a
    # bench can set it (the zero-state bench starts every node of the reference at a rail)
    names = [f"r{index}" for index in range(1, RC_SEGMENTS)]
    names += [f"z{k + 1}" for k in range(RZ_SEGMENTS - 1)]
    for (index, end), name in zip(joins, names):
        a, b = heads[index][end], heads[index + 1][end]
        rect(cell, "m1", a[0], a[1], b[2], b[3])
        label(cell, "m1", name, (a[0] + b[2]) / 2, (a[1] + b[3]) / 2)

    # dummies to the ring
    low, high = y0 + TAP / 2, ring[3] - TAP / 2
    for index, end in ((0, 0), (0, 1), (count - 1, 0), (count - 1, 1)):
        head = heads[index][end]
        centre = middle(head)[0]
        if end:
            rect(cell, "m1", centre - 0.2, head[1], centre + 0.2, high)
        else:
            rect(cell, "m1", centre - 0.2, low, centre + 0.2, head[3])
    return ring, {"VX": heads[1][0], "nrc": heads[RC_SEGMENTS][0], "VG": heads[first][1],
                  "ncc": heads[first + RZ_SEGMENTS - 1][1]}


def link(cell, point, line_x, bottom="m1"):
    """m4 from a via stack at point straight across to the channel line at line_x."""
    x, y = point
    stack(cell, x - 0.3, y - 0.3, x + 0.3, y + 0.3, bottom, "m4")
    rect(cell, "m4", min(x, line_x) - 0.3, y - LINK / 2, max(x, line_x) + 0.3, y + LINK / 2)
    rect(cell, "via3", line_x - 0.1, y - 0.1, line_x + 0.1, y + 0.1)


def turned(box, origin):
    """A box of the strip block turned a quarter turn anticlockwise about its own origin, which is
    then placed at origin."""
    x0, y0, x1, y1 = box
    return (origin[0] - y1, origin[1] + x0, origin[0] - y0, origin[1] + x1)


def build():
    cell = gdstk.Cell("bias_iref")

    # NMOS AREA
    nmos = trim_rows() + [switch_row(), amplifier_row()]
    pmos = share_rows() + [cascode_row()] + output_rows()
    rows = nmos + pmos
    n_box = area(cell, nmos, 0.0, 0.0)

    # CHANNEL NETS
    places = {}
    for row in rows:
        for net in row.nets:
            places[net] = places.get(net, 0) + 1
    for net in ("VX", "nrc", "VG", "VE", "GP", "VSS"):
        places[net] = places.get(net, 0) + 1
    nets = PORTS + ["VSS"] + sorted(net for net, count in places.items() if count > 1 and net not in PORTS + ["VSS"])
    channel = n_box[2] + CHANNEL_GAP
    lines = {net: channel + index * LINE_PITCH for index, net in enumerate(nets)}
    reach = {net: [] for net in nets}
    right = snap(channel + (len(nets) - 1) * LINE_PITCH + 2 * CHANNEL_GAP)

    # RESISTORS AND PNP
    # The strips are drawn upright in a block of their own and turned a quarter turn into place,
    # so that the array fits beside the channel
    strips = gdstk.Cell("bias_iref_strips")
    local_box, local_heads = resistors(strips, 0.0, 0.0)
    origin = (snap(right + local_box[3]), 0.0)
    cell.add(gdstk.Reference(strips, origin, rotation=math.pi / 2))
    r_box = turned(local_box, origin)
    heads = {net: turned(box, origin) for net, box in local_heads.items()}
    q_box, emitter = pnp_group(cell, r_box[2] + 2.0, 0.0)
    y = (q_box[1] + q_box[3]) / 2
    rect(cell, "m1", r_box[2] - 0.3, y - 0.3, q_box[0] + 0.3, y + 0.3)

    # MIM over the strips, its top plate reached from RZ's far end by an m4 jog
    corner = (right + 6.0, r_box[3] + 3.0)
    top_plate, plate = mim(cell, CAP, CAP, *corner)
    ncc = middle(heads["ncc"])
    stack(cell, ncc[0] - 0.3, ncc[1] - 0.6, ncc[0] + 0.3, ncc[1] + 0.6, "m1", "m4")
    jog_y = r_box[3] + 1.0
    wire(cell, "m4", [ncc, (ncc[0], jog_y), (corner[0] + 3.0, jog_y), (corner[0] + 3.0, top_plate[1] + 1.0)], 1.0)

    # XCG above XCC, its bottom plate joined to the PMOS area's ring just above
    gate_corner = (right + 6.0, plate[3] + 3.0)
    gate_top, gate_plate = mim(cell, GATE_CAP, GATE_CAP, *gate_corner)

    # PMOS AREA
    p_box = area(cell, pmos, right, gate_plate[3] + AREA_GAP)
    x = gate_plate[0] + 10.0
    rect(cell, "m3", x, gate_plate[3] - 1.0, x + 4.0, p_box[1] + 0.5)
    stack(cell, x, p_box[1] - 0.2, x + 4.0, p_box[1] + 0.5, "m1", "m3")
    top = max(n_box[3], p_box[3])

    # links into the channel, each on m4 at its own height
    tab_y = (plate[1] + plate[3]) / 2
    rect(cell, "m3", plate[0] - 2.5, tab_y - 0.5, plate[0], tab_y + 0.5)
    link(cell, (plate[0] - 2.0, tab_y), lines["VX"], "m3")
    link(cell, middle(heads["VX"]), lines["VX"])
    link(cell, middle(heads["VG"]), lines["VG"])
    link(cell, middle(heads["nrc"]), lines["nrc"])
    gate_y = (gate_top[1] + gate_top[3]) / 2
    link(cell, (gate_top[0] + 1.0, gate_y), lines["GP"], "m4")
    vss_y = r_box[1] + 10.0
    link(cell, (r_box[0] + 0.2, vss_y), lines["VSS"])
    rise = q_box[3] + 1.5
    rect(cell, "via", emitter[0] - 0.075, emitter[1] - 0.075, emitter[0] + 0.075, emitter[1] + 0.075)
    rect(cell, "m2", emitter[0] - 0.3, emitter[1] - 0.3, emitter[0] + 0.3, rise)
    link(cell, (emitter[0], rise), lines["VE"], "m2")
    for net, y in (("VX", tab_y), ("VX", middle(heads["VX"])[1]), ("VG", middle(heads["VG"])[1]),
                   ("nrc", middle(heads["nrc"])[1]), ("GP", gate_y), ("VSS", vss_y), ("VE", rise)):
        reach[net].append(y)

    # substrate ring of the NMOS area to the VSS line
    y = n_box[1] + TAP / 2
    stack(cell, n_box[2] - 0.5, y - 0.25, n_box[2], y + 0.25, "m1", "m2")
    rect(cell, "m2", n_box[2] - 0.5, y - 0.15, lines["VSS"] + 0.3, y + 0.15)
    rect(cell, "via2", lines["VSS"] - 0.1, y - 0.1, lines["VSS"] + 0.1, y + 0.1)
    reach["VSS"].append(y)

    # TRACKS
    # The NMOS rows reach the channel on m2 from the left. The PMOS rows share heights with them, so
    # their tracks climb to m4 just outside their ring and cross the channel on m4, each step of
    # the climb staggered from its neighbour's
    for row in nmos:
        for net, y in row.tracks.items():
            xs = row.vias[net]
            if net in lines:
                xs = xs + [lines[net]]
                rect(cell, "via2", lines[net] - 0.1, y - 0.1, lines[net] + 0.1, y + 0.1)
                reach[net].append(y)
            rect(cell, "m2", min(xs) - 0.3, y - TRACK / 2, max(xs) + 0.3, y + TRACK / 2)
    for row in pmos:
        for index, (net, y) in enumerate(row.tracks.items()):
            xs = row.vias[net]
            if net not in lines:
                rect(cell, "m2", min(xs) - 0.3, y - TRACK / 2, max(xs) + 0.3, y + TRACK / 2)
                continue
            step = p_box[0] - 1.0 - (index % 2) * 1.0
            rect(cell, "m2", step - 0.3, y - TRACK / 2, max(xs) + 0.3, y + TRACK / 2)
            rect(cell, "via2", step - 0.1, y - 0.1, step + 0.1, y + 0.1)
            rect(cell, "m3", step - 0.25, y - 0.3, step + 0.25, y + 0.3)
            rect(cell, "via3", step - 0.1, y - 0.1, step + 0.1, y + 0.1)
            rect(cell, "m4", lines[net] - 0.3, y - 0.2, step + 0.3, y + 0.2)
            rect(cell, "via3", lines[net] - 0.1, y - 0.1, lines[net] + 0.1, y + 0.1)
            reach[net].append(y)

    # LINES AND PORTS
    # Port lines run up to the top edge, where the macro takes them, and the core's lines down to the
    # bottom edge too. ENI and ENAB run down to the bottom edge only
    for net, x in lines.items():
        if not reach[net]:
            raise ValueError(f"channel line {net} reaches nothing")
        low, high = min(reach[net]) - 0.3, max(reach[net]) + 0.3
        if net in PORTS and net not in ("ENI", "ENAB"):
            high = top
        if net in ("VBN", "VCP", "VBP", "ENI", "ENAB"):
            low = n_box[1] + 0.3
        if net.startswith("TRIM") or net in ("ENI", "ENAB"):
            # TRIM, ENI and ENAB reach only small switch gates here (3.5 um2 at most), so each line is
            # broken by an m4 bridge beside the track in the switch row, to keep the rest of its m3
            # off the gates while m3 is etched. TRIM lines run up from that track, ENI and ENAB down
            y = max(reach[net])
            side = 1 if net.startswith("TRIM") else -1
            near, far = sorted((low, high), key=lambda end: abs(end - y))
            rect(cell, "m3", x - LINE / 2, near, x + LINE / 2, y + side * 1.2)
            rect(cell, "m4", x - LINE / 2, y + side * 0.65, x + LINE / 2, y + side * 3.35)
            for cut in (y + side * 0.9, y + side * 3.1):
                rect(cell, "via3", x - 0.1, cut - 0.1, x + 0.1, cut + 0.1)
            low, high = sorted((y + side * 2.8, far))
        rect(cell, "m3", x - LINE / 2, low, x + LINE / 2, high)
        if net in PORTS:
            label(cell, "m3", net, x, high - 0.2)
    label(cell, "m1", "VSS", *middle((n_box[0], n_box[1], n_box[2], n_box[1] + TAP)))
    label(cell, "m1", "VDD", *middle((p_box[0], p_box[3] - TAP, p_box[2], p_box[3])))
    cell.flatten()
    return cell
