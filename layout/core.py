"""Draws the mudprobe core cells, mudprobe_opamp and mudprobe_clamp, into build/gds/."""

import sys
from pathlib import Path

import klayout.db as db

# LAYERS
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# RULES
GRID = 0.005
CONTACT = 0.17          # licon and mcon
CONTACT_PITCH = 0.36    # mcon spacing 0.19 sets it for stacked contacts
DIFF_ENCLOSURE = 0.06   # of licon
GATE_SPACE = 0.08       # licon to gate
POLY_ENCLOSURE = 0.08   # of licon
ENDCAP = 0.13
IMPLANT_ENCLOSURE = 0.125
WELL_ENCLOSURE = 0.18
LVT_ENCLOSURE = 0.18
VIA = 0.15
VIA_PITCH = 0.32
VIA_ENCLOSURE = 0.085

SOURCE_DRAIN = DIFF_ENCLOSURE + CONTACT + GATE_SPACE


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    """One cell and the shapes drawn into it, in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        left, right = sorted((snap(x1), snap(x2)))
        bottom, top = sorted((snap(y1), snap(y2)))
        index = self.layout.layer(*LAYER[layer])
        self.cell.shapes(index).insert(db.DBox(left, bottom, right, top))
        return (left, bottom, right, top)

    def label(self, layer, text, x, y):
        index = self.layout.layer(*LABEL[layer])
        self.cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    # CONTACTS

    def cuts(self, layer, x1, y1, x2, y2, size, pitch):
        """Largest array of square cuts centred in a box."""
        columns = max(1, int((x2 - x1 - size) / pitch + 1e-9) + 1)
        rows = max(1, int((y2 - y1 - size) / pitch + 1e-9) + 1)
        x0 = (x1 + x2) / 2 - ((columns - 1) * pitch + size) / 2
        y0 = (y1 + y2) / 2 - ((rows - 1) * pitch + size) / 2
        for column in range(columns):
            for row in range(rows):
                x = snap(x0 + column * pitch)
                y = snap(y0 + row * pitch)
                self.box(layer, x, y, x + size, y + size)

    def contact_stack(self, x1, y1, x2, y2):
        """licon, li, mcon and met1 over a diffusion or poly strip; met1 box returned."""
        self.cuts("licon", x1, y1, x2, y2, CONTACT, CONTACT_PITCH)
        self.box("li", x1, y1 - 0.08, x2, y2 + 0.08)
        self.cuts("mcon", x1, y1, x2, y2, CONTACT, CONTACT_PITCH)

        # A lone contact's met1 is stretched upward to the 0.083 um2 minimum area.
        width = x2 - x1 + 0.06
        height = max(y2 - y1 + 0.12, 0.09 / width)
        return self.box("met1", x1 - 0.03, y1 - 0.06, x2 + 0.03, y1 - 0.06 + height)

    def via(self, x1, y1, x2, y2, levels=("via",)):
        """Vias from met1 up through the levels named, each with its metal pads."""
        metals = {"via": ("met1", "met2", 0.15, 0.32, 0.085),
                  "via2": ("met2", "met3", 0.2, 0.4, 0.085),
                  "via3": ("met3", "met4", 0.2, 0.4, 0.09)}
        for level in levels:
            lower, upper, size, pitch, enclosure = metals[level]
            self.cuts(level, x1 + enclosure, y1 + enclosure, x2 - enclosure, y2 - enclosure, size, pitch)
            self.box(lower, x1, y1, x2, y2)
            self.box(upper, x1, y1, x2, y2)

    # DEVICES

    def mos(self, x, y, w, l, kind, fingers=1):
        """A MOS of `fingers` gates sharing one diffusion, lower-left corner of the diffusion at (x, y).

        Current runs along x and the gates stand side by side. Returns the met1 box of every
        diffusion strip from left to right and of every gate, and the device's outline.
        """
        lvt = kind.endswith("lvt")
        pmos = kind.startswith("p")
        gates = []
        pitch = l + 2 * GATE_SPACE + CONTACT
        right = x + 2 * DIFF_ENCLOSURE + (fingers + 1) * CONTACT + fingers * (l + 2 * GATE_SPACE)
        self.box("diff", x, y, right, y + w)
        diffusion = []
        for finger in range(fingers + 1):
            strip = x + DIFF_ENCLOSURE + finger * pitch
            diffusion.append(self.contact_stack(strip, y + DIFF_ENCLOSURE, strip + CONTACT, y + w - DIFF_ENCLOSURE))
        head_bottom = y + w + 0.28
        head_top = head_bottom + CONTACT
        for finger in range(fingers):
            gate_left = x + DIFF_ENCLOSURE + CONTACT + GATE_SPACE + finger * pitch
            gate_right = gate_left + l
            self.box("poly", gate_left, y - ENDCAP, gate_right, y + w + 0.2)
            head_left = min(gate_left, (gate_left + gate_right) / 2 - CONTACT / 2 - POLY_ENCLOSURE)
            head_right = max(gate_right, (gate_left + gate_right) / 2 + CONTACT / 2 + POLY_ENCLOSURE)
            self.box("poly", head_left, y + w + 0.1, head_right, head_top + POLY_ENCLOSURE)
            self.box("npc", head_left - 0.02, head_bottom - 0.1, head_right + 0.02, head_top + 0.1)
            gates.append(self.contact_stack(head_left + POLY_ENCLOSURE, head_bottom, head_right - POLY_ENCLOSURE, head_top))
            if lvt:
                self.box("lvtn", gate_left - LVT_ENCLOSURE, y - LVT_ENCLOSURE, gate_right + LVT_ENCLOSURE, y + w + LVT_ENCLOSURE)
        implant = "psdm" if pmos else "nsdm"
        self.box(implant, x - IMPLANT_ENCLOSURE, y - IMPLANT_ENCLOSURE, right + IMPLANT_ENCLOSURE, y + w + IMPLANT_ENCLOSURE)
        outline = (x, y - ENDCAP, right, head_top + POLY_ENCLOSURE)
        return diffusion, gates, outline

    def tap(self, x1, y1, x2, y2, well):
        """A tap strip for the p substrate (well=False) or an n-well (well=True), met1 box returned."""
        self.box("tap", x1, y1, x2, y2)
        self.box("nsdm" if well else "psdm", x1 - IMPLANT_ENCLOSURE, y1 - IMPLANT_ENCLOSURE,
                 x2 + IMPLANT_ENCLOSURE, y2 + IMPLANT_ENCLOSURE)
        return self.contact_stack(x1 + DIFF_ENCLOSURE, y1 + DIFF_ENCLOSURE, x2 - DIFF_ENCLOSURE, y2 - DIFF_ENCLOSURE)


    def mim(self, x, y, w, l):
        """A MIM capacitor with its lower-left capm corner at (x, y); met4 top and met3 bottom boxes returned."""
        bottom = self.box("met3", x - 0.14, y - 0.14, x + w + 0.14, y + l + 0.14)
        self.box("capm", x, y, x + w, y + l)
        self.cuts("via3", x + 0.14, y + 0.14, x + w - 0.14, y + l - 0.14, 0.2, 0.4)
        top = self.box("met4", x, y, x + w, y + l)
        return top, bottom


# OP-AMP PATTERNS
# A units drain into first with their gates on inp, B units into mirror with theirs on inn.
PAIR_ROWS = ["ABBAABBA", "BAABBAAB", "ABBAABBA", "BAABBAAB"]

# Legs of each row between its dummies: driver (R), diode (D) or load (L).
# Diode and load legs share one centroid in the middle column.
MIRROR_ROWS = ["RRR", "RDR", "RLR", "RLR", "RDR", "RRR"]

# Each drain strip feeds two units, of the second-stage load (S) or the tail (T).
SOURCE_ROWS = ["STS", "SSS", "STS"]

# OP-AMP GEOMETRY
GAP = 1.7           # diffusion to diffusion across a tap strip
TAP = 0.45          # tap strip width
TAP_SPACE = 0.4     # diffusion to tap strip
BREAK = 0.4         # between diffusions in a row
PAIR_W, PAIR_L = 12, 7
MIRROR_W, MIRROR_L = 8, 20
SOURCE_W, SOURCE_L = 16, 2

# Track heights above each row's diffusion bottom.
PAIR_TRACK = {"first": 2.0, "mirror": 4.0, "inp": 7.0, "inn": 9.0}
MIRROR_TRACK = {"out": 1.5, "first": 3.5, "mirror": 5.5}
SOURCE_TRACK = {"out": 1.5, "tail": 3.5, "pb": 5.5}


def width(l, gates):
    """Diffusion length of a row of gates, as the mos primitive draws it."""
    return 0.12 + (gates + 1) * 0.17 + gates * (l + 0.16)


def midpoint(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


# OP-AMP WIRING

def via1(drawing, x, y):
    drawing.via(x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def via2(drawing, x, y):
    drawing.via(x - 0.185, y - 0.185, x + 0.185, y + 0.185, levels=("via2",))


def track(drawing, x1, x2, y):
    drawing.box("met2", x1, y - 0.16, x2, y + 0.16)


def bus(drawing, x, y1, y2):
    drawing.box("met3", x - 0.25, y1, x + 0.25, y2)


def to_tap_below(drawing, strip, y):
    """Source strip down to the tap strip under its row."""
    drawing.box("met1", strip[0], y - TAP_SPACE - TAP, strip[2], strip[3])


def to_tap_above(drawing, head, top):
    """Dummy gate up to the tap strip over its row."""
    drawing.box("met1", head[0], head[1], head[2], top + GAP - TAP_SPACE)


def gate_to_track(drawing, head, y):
    x = midpoint(head)[0]
    drawing.box("met1", x - 0.13, y - 0.16, x + 0.13, head[3])
    via1(drawing, x, y)


def tap_grid(drawing, x1, x2, rows, well):
    """Tap strips under every row and over the last, joined by columns at both ends.

    rows lists the diffusion bottoms and, last, where the next row would start. The
    contacts of strips and columns stop short of each other, so their cuts never crowd.
    """
    implant = "nsdm" if well else "psdm"
    left, right = x1 - TAP_SPACE - TAP, x2 + TAP_SPACE + TAP
    bottom, top = rows[0] - TAP_SPACE - TAP, rows[-1] - TAP_SPACE
    for column in (left, right - TAP):
        drawing.box("tap", column, bottom, column + TAP, top)
        drawing.box(implant, column - IMPLANT_ENCLOSURE, bottom - IMPLANT_ENCLOSURE, column + TAP + IMPLANT_ENCLOSURE, top + IMPLANT_ENCLOSURE)
        drawing.box("met1", column, bottom, column + TAP, top)
    for y in rows:
        strip = y - TAP_SPACE - TAP
        drawing.box("tap", left, strip, right, strip + TAP)
        drawing.box(implant, left - IMPLANT_ENCLOSURE, strip - IMPLANT_ENCLOSURE, right + IMPLANT_ENCLOSURE, strip + TAP + IMPLANT_ENCLOSURE)
        drawing.box("met1", left, strip, right, strip + TAP)
        drawing.contact_stack(x1 - 0.1, strip + 0.06, x2 + 0.1, strip + TAP - 0.06)
    for lower, upper in zip(rows, rows[1:]):
        for column in (left, right - TAP):
            drawing.contact_stack(column + 0.06, lower - 0.1, column + TAP - 0.06, upper - TAP_SPACE - TAP - 0.3)
    return left, bottom, right, top


# OP-AMP BLOCKS

def draw_pair(drawing, x, y, pattern):
    """Input pair in rows of two-finger units, dummy rows under and over, in the tail well.

    Returns the diffusion's right edge, the heights of each real row's tracks and the tap ring.
    """
    pitch = PAIR_W + GAP
    gates = 2 * len(pattern[0]) + 2
    rows = [None] + list(pattern) + [None]
    tracks = []
    for row, sides in enumerate(rows):
        bottom = y + row * pitch
        strips, heads, _ = drawing.mos(x, bottom, PAIR_W, PAIR_L, "pfet_lvt", fingers=gates)
        for index, strip in enumerate(strips):
            if sides is None or index % 2 == 1 or index in (0, gates):
                to_tap_below(drawing, strip, bottom)
            else:
                net = "first" if sides[index // 2 - 1] == "A" else "mirror"
                via1(drawing, midpoint(strip)[0], bottom + PAIR_TRACK[net])
        for index, head in enumerate(heads):
            if sides is None or index in (0, gates - 1):
                to_tap_above(drawing, head, bottom + PAIR_W)
            else:
                net = "inp" if sides[(index - 1) // 2] == "A" else "inn"
                gate_to_track(drawing, head, bottom + PAIR_TRACK[net])
        if sides is not None:
            tracks.append({net: bottom + height for net, height in PAIR_TRACK.items()})
    right = x + width(PAIR_L, gates)
    ring = tap_grid(drawing, x, right, [y + row * pitch for row in range(len(rows) + 1)], well=True)
    drawing.box("nwell", ring[0] - 0.2, ring[1] - 0.2, ring[2] + 0.2, ring[3] + 0.2)
    return right, tracks, ring


def draw_mirror(drawing, x, y, pattern):
    """Mirror and driver legs, a two-gate diffusion each, with a dummy unit at both row ends.

    Returns the right edge, the heights of the tracks that each row uses and the guard ring.
    """
    pitch = MIRROR_W + GAP
    nets = {"R": ("out", "first"), "D": ("mirror", "mirror"), "L": ("first", "mirror")}
    tracks = []
    for row, legs in enumerate(pattern):
        bottom = y + row * pitch
        top = bottom + MIRROR_W
        used = set()
        cursor = x
        for index, kind in enumerate("-" + legs + "-"):
            fingers = 1 if kind == "-" else 2
            strips, heads, outline = drawing.mos(cursor, bottom, MIRROR_W, MIRROR_L, "nfet", fingers=fingers)
            cursor = outline[2] + BREAK
            if kind == "-":
                for strip in strips:
                    to_tap_below(drawing, strip, bottom)
                to_tap_above(drawing, heads[0], top)
                continue

            # Legs right of the row's middle turn their drain outward.
            drain, source = (strips[2], strips[0]) if index > (len(legs) + 1) / 2 else (strips[0], strips[2])
            drain_net, gate_net = nets[kind]
            used |= {drain_net, gate_net}
            to_tap_below(drawing, source, bottom)
            via1(drawing, midpoint(drain)[0], bottom + MIRROR_TRACK[drain_net])

            # Both gate heads of a leg join over the middle strip.
            drawing.box("met1", heads[0][0], heads[0][1], heads[1][2], heads[0][3])
            gate_to_track(drawing, heads[0], bottom + MIRROR_TRACK[gate_net])
        tracks.append({net: bottom + MIRROR_TRACK[net] for net in sorted(used)})

        # One implant spans the row, closing the gaps between its diffusions.
        drawing.box("nsdm", x - IMPLANT_ENCLOSURE, bottom - IMPLANT_ENCLOSURE, cursor - BREAK + IMPLANT_ENCLOSURE, top + IMPLANT_ENCLOSURE)
    right = cursor - BREAK
    ring = tap_grid(drawing, x, right, [y + row * pitch for row in range(len(pattern) + 1)], well=False)
    return right, tracks, ring


def draw_sources(drawing, x, y, pattern):
    """Tail and second-stage load units, pairs sharing a drain, in the vdd well.

    Returns the right edge, the heights of the tracks that each row uses and the tap ring.
    """
    pitch = SOURCE_W + GAP
    gates = 2 * len(pattern[0]) + 2
    tracks = []
    for row, sides in enumerate(pattern):
        bottom = y + row * pitch
        used = {"pb"}
        strips, heads, _ = drawing.mos(x, bottom, SOURCE_W, SOURCE_L, "pfet", fingers=gates)
        for index, strip in enumerate(strips):
            if index % 2 == 1 or index in (0, gates):
                to_tap_below(drawing, strip, bottom)
            else:
                net = "out" if sides[index // 2 - 1] == "S" else "tail"
                used.add(net)
                via1(drawing, midpoint(strip)[0], bottom + SOURCE_TRACK[net])
        for index, head in enumerate(heads):
            if index in (0, gates - 1):
                to_tap_above(drawing, head, bottom + SOURCE_W)
            else:
                gate_to_track(drawing, head, bottom + SOURCE_TRACK["pb"])
        tracks.append({net: bottom + SOURCE_TRACK[net] for net in sorted(used)})
    right = x + width(SOURCE_L, gates)
    ring = tap_grid(drawing, x, right, [y + row * pitch for row in range(len(pattern) + 1)], well=True)
    drawing.box("nwell", ring[0] - 0.2, ring[1] - 0.2, ring[2] + 0.2, ring[3] + 0.2)
    return right, tracks, ring


# OP-AMP CELL

def draw_opamp(layout):
    drawing = Drawing(layout, "mudprobe_opamp")

    # NMOS ARRAY
    mirror_x, mirror_y = 1.5, 0.85
    mirror_right, mirror_tracks, mirror_ring = draw_mirror(drawing, mirror_x, mirror_y, MIRROR_ROWS)

    # INPUT PAIR
    pair_x, pair_y = 4.0, mirror_ring[3] + 1.9
    pair_right, pair_tracks, pair_ring = draw_pair(drawing, pair_x, pair_y, PAIR_ROWS)

    # TAIL AND SECOND-STAGE LOAD
    # The load array's top tap strip lines up with the pair's.
    source_x = pair_right + 3.5
    source_y = pair_ring[3] + TAP_SPACE - len(SOURCE_ROWS) * (SOURCE_W + GAP)
    source_right, source_tracks, source_ring = draw_sources(drawing, source_x, source_y, SOURCE_ROWS)

    # TRACKS AND BUSES
    # Every net leaves its rows on met2 and climbs to a vertical met3 bus beside the arrays.
    top = pair_ring[3]
    buses = {
        "first": 1.0, "inp": 2.0, "mirror": pair_right + 2.0, "inn": pair_right + 3.0,
        "pb": source_right + 1.5, "out": source_right + 2.5,
    }
    blocks = ((mirror_tracks, mirror_x, mirror_right), (pair_tracks, pair_x, pair_right),
              (source_tracks, source_x, source_right))
    spans = {}
    for rows, left, right in blocks:
        for heights in rows:
            for net, y in heights.items():
                if net == "tail":
                    continue
                x = buses[net]
                track(drawing, min(x - 0.2, left), max(x + 0.2, right), y)
                via2(drawing, x, y)
                low, high = spans.get(net, (y, y))
                spans[net] = (min(low, y), max(high, y))
    for net, (low, high) in spans.items():
        bus(drawing, buses[net], low - 0.2, top if net in ("inp", "inn", "pb", "out") else high + 0.2)

    # The tail reaches the pair through its well's tap ring.
    ring_x = pair_ring[2] - TAP / 2
    for heights in source_tracks:
        if "tail" in heights:
            track(drawing, ring_x - 0.2, source_right, heights["tail"])
            via1(drawing, ring_x, heights["tail"])

    # MILLER CAPACITOR
    # The MIM sits over the NMOS array, whose wiring stays on met1 and met2. Each plate
    # reaches a met2 track of the array beside the capm, away from its 0.5 um keep-out.
    side = 38
    mim_x = round(((mirror_x + mirror_right) / 2 - side / 2) * 200) / 200
    mim_y = 10.0
    drawing.mim(mim_x, mim_y, side, side)
    first_y = mirror_tracks[2]["first"]
    drawing.box("met3", mim_x - 2.6, first_y - 0.3, mim_x - 1.6, first_y + 1.3)
    via2(drawing, mim_x - 2.1, first_y)
    drawing.via(mim_x - 2.29, first_y + 0.71, mim_x - 1.91, first_y + 1.09, levels=("via3",))
    drawing.box("met4", mim_x - 2.6, first_y + 0.5, mim_x + 1.0, first_y + 1.3)
    out_y = mirror_tracks[3]["out"]
    drawing.box("met3", mim_x + side, out_y - 0.5, mim_x + side + 3.5, out_y + 0.5)
    via2(drawing, mim_x + side + 3.0, out_y)

    # PORTS
    for net in ("inp", "inn", "pb", "out"):
        drawing.label("met3", net, buses[net], top - 1.0)
    drawing.label("met1", "vdd", (source_ring[0] + source_ring[2]) / 2, source_ring[3] - TAP / 2)
    drawing.label("met1", "vss", (mirror_ring[0] + mirror_ring[2]) / 2, mirror_ring[1] + TAP / 2)
    return drawing.cell


# CLAMP FLOORPLAN
UNIT_WIDTH = 8
UNIT_LENGTH = 8
UNIT_PITCH_X = 9.1
UNIT_PITCH_Y = 9.6
ARRAY_COLUMNS = 9
ARRAY_ROWS = 7
LEG_WIDTH = 2
LEG_LENGTH = 2
SWITCH_WIDTH = 1
SWITCH_LENGTH = 0.15
SETTLE_WIDTH = 4
SETTLE_LENGTH = 0.35
DEVICE_GAP = 0.5
CLAMP_TAP = 0.5
CLAMP_TAP_GAP = 0.3
PAD = 0.32
STACK_PAD = 0.4


def unit_kind(row, column):
    """Mp, replica or dummy at one place of the 7 x 9 array.

    The inner 5 x 7 is a checkerboard whose two sets are each symmetric about the centre,
    so the 16 to 17 ratio holds under any linear gradient. Its two spare places sit at
    opposite corners and the outer ring is dummies.
    """
    inner_row, inner_column = row - 1, column - 1
    if not (0 <= inner_row < 5 and 0 <= inner_column < 7):
        return "dummy"
    if (inner_row, inner_column) in ((0, 0), (4, 6)):
        return "dummy"
    return "mp" if (inner_row + inner_column) % 2 == 0 else "replica"


def draw_clamp(layout):
    drawing = Drawing(layout, "mudprobe_clamp")
    box = drawing.box

    def pad(x, y, levels=("via",)):
        half = (PAD if levels == ("via",) else STACK_PAD) / 2
        drawing.via(x - half, y - half, x + half, y + half, levels=levels)

    def tap_column(x1, y1, x2, y2, well):
        """A tap column without contacts, which go between the strips that cross it so that no two rows of cuts meet."""
        drawing.box("tap", x1, y1, x2, y2)
        implant = "nsdm" if well else "psdm"
        drawing.box(implant, x1 - IMPLANT_ENCLOSURE, y1 - IMPLANT_ENCLOSURE, x2 + IMPLANT_ENCLOSURE, y2 + IMPLANT_ENCLOSURE)
        drawing.box("li", x1 + 0.06, y1, x2 - 0.06, y2)
        return drawing.box("met1", x1 + 0.03, y1, x2 - 0.03, y2)

    # PLACES
    nmos_x = 13.0
    nmos_y = 1.5
    array_x = 4.0
    array_y = nmos_y + 5.7
    row_y = [array_y + row * UNIT_PITCH_Y for row in range(ARRAY_ROWS)]
    column_x = [array_x + column * UNIT_PITCH_X for column in range(ARRAY_COLUMNS)]

    # PMOS ARRAY
    units = {}
    for row in range(ARRAY_ROWS):
        for column in range(ARRAY_COLUMNS):
            strips, gates, outline = drawing.mos(column_x[column], row_y[row], UNIT_WIDTH, UNIT_LENGTH, "pfet_lvt")
            units[row, column] = (strips[0], strips[1], gates[0], outline)
    array_right = units[0, ARRAY_COLUMNS - 1][3][2]

    # One p implant over each row, because the units' own stand only 0.23 um apart.
    for y in row_y:
        box("psdm", array_x - IMPLANT_ENCLOSURE, y - IMPLANT_ENCLOSURE,
            array_right + IMPLANT_ENCLOSURE, y + UNIT_WIDTH + IMPLANT_ENCLOSURE)

    # WELL TAPS
    # One n-tap strip under every row and one over the top row, so that no p-diffusion is
    # more than a row from a tap.
    left_tap = (array_x - CLAMP_TAP_GAP - CLAMP_TAP, array_x - CLAMP_TAP_GAP)
    right_tap = (array_right + CLAMP_TAP_GAP, array_right + CLAMP_TAP_GAP + CLAMP_TAP)
    strip_y = [(y - CLAMP_TAP_GAP - CLAMP_TAP, y - CLAMP_TAP_GAP) for y in row_y]
    top_strip = row_y[-1] + UNIT_WIDTH + 0.85
    strip_y.append((top_strip, top_strip + CLAMP_TAP))
    for bottom, top in strip_y:
        drawing.tap(left_tap[0], bottom, right_tap[1], top, well=True)
    for x1, x2 in (left_tap, right_tap):
        tap_column(x1, strip_y[0][0], x2, strip_y[-1][1], well=True)
        for (_, lower), (upper, _) in zip(strip_y, strip_y[1:]):
            drawing.contact_stack(x1 + 0.06, lower + 0.2, x2 - 0.06, upper - 0.2)
    left_column = (left_tap[0] + 0.03, strip_y[0][0], left_tap[1] - 0.03, strip_y[-1][1])

    # VREF, GATE BARS AND DUMMIES
    # Replica sources and dummy terminals drop to the tap strip below their row, which is vref.
    for row in range(ARRAY_ROWS):
        y = row_y[row]
        tap_top = strip_y[row][1]
        active = [column for column in range(ARRAY_COLUMNS) if unit_kind(row, column) != "dummy"]
        for column in range(ARRAY_COLUMNS):
            left, right, gate, outline = units[row, column]
            kind = unit_kind(row, column)
            if kind == "dummy":
                box("met1", left[0], y + UNIT_WIDTH - 0.1, right[2], gate[3])
                for strip in (left, right):
                    box("met1", strip[0], tap_top - 0.05, strip[2], y + 0.1)
            elif kind == "replica":
                box("met1", left[0], tap_top - 0.05, left[2], y + 0.1)
                box("met1", right[0], y + UNIT_WIDTH - 0.1, right[2], gate[1] + 0.05)
        if active:
            first, last = units[row, active[0]], units[row, active[-1]]
            box("met1", first[0][0], first[2][1], last[1][2], first[2][3])

    # MP CHAIN
    # Each row runs its links on an upper met2 track and takes the chain from the row below
    # on a lower one, so the riser never crosses a link.
    chain = []
    for row in range(1, ARRAY_ROWS - 1):
        columns = [column for column in range(ARRAY_COLUMNS) if unit_kind(row, column) == "mp"]
        forward = row % 2 == 1
        for column in columns if forward else reversed(columns):
            left, right = units[row, column][:2]
            chain.append((row, left, right) if forward else (row, right, left))

    for (row, _, out), (next_row, into, _) in zip(chain, chain[1:]):
        out_x = midpoint(out)[0]
        into_x = midpoint(into)[0]
        if row == next_row:
            track = row_y[row] + 6
            pad(out_x, track)
            pad(into_x, track)
            box("met2", out_x, track - PAD / 2, into_x, track + PAD / 2)
        else:
            riser = row_y[row] + 6
            landing = row_y[next_row] + 2
            pad(out_x, riser)
            pad(into_x, landing)
            box("met2", out_x - PAD / 2, riser - PAD / 2, out_x + PAD / 2, landing + PAD / 2)
            box("met2", out_x, landing - PAD / 2, into_x, landing + PAD / 2)

    # Mp16 ends on vref.
    last = chain[-1]
    box("met1", last[2][0], strip_y[last[0]][1] - 0.05, last[2][2], row_y[last[0]] + 0.1)

    # SETTLE SWITCH
    # Beside the left tap column in the Mp well, drain on the chain's inp end.
    settle_x = left_tap[0] - CLAMP_TAP_GAP - 0.97
    strips, gates, outline = drawing.mos(settle_x, row_y[1], SETTLE_WIDTH, SETTLE_LENGTH, "pfet_lvt")
    settle_input, settle_source = strips
    box("met1", settle_source[0], row_y[1] + 3, left_column[2], row_y[1] + 3.5)
    input_x = midpoint(settle_input)[0]
    track = row_y[1] + 2
    pad(input_x, track)
    chain_start = midpoint(chain[0][1])[0]
    pad(chain_start, track)
    box("met2", input_x, track - PAD / 2, chain_start, track + PAD / 2)
    drawing.label("met2", "inp", input_x, track)
    drawing.label("met1", "settle_n", *midpoint(gates[0]))
    drawing.label("met1", "vref", left_column[0] + 0.2, row_y[3])

    # N-WELL
    drawing.box("nwell", settle_x - 0.6, strip_y[0][0] - 0.5, right_tap[1] + 0.5, strip_y[-1][1] + 0.5)

    # NB LEGS
    # One row: switch0, trim0 leg of 12 and base leg of 4 sharing their vg strip,
    # switch1, trim1 leg of 6 and trim2 leg of 3 sharing theirs, switch2.
    x = nmos_x
    switch0, switch0_gate, outline = drawing.mos(x, nmos_y, SWITCH_WIDTH, SWITCH_LENGTH, "nfet")
    x = outline[2] + DEVICE_GAP
    first, first_gates, outline = drawing.mos(x, nmos_y, LEG_WIDTH, LEG_LENGTH, "nfet", fingers=16)
    x = outline[2] + DEVICE_GAP
    switch1, switch1_gate, outline = drawing.mos(x, nmos_y, SWITCH_WIDTH, SWITCH_LENGTH, "nfet")
    x = outline[2] + DEVICE_GAP
    second, second_gates, outline = drawing.mos(x, nmos_y, LEG_WIDTH, LEG_LENGTH, "nfet", fingers=9)
    x = outline[2] + DEVICE_GAP
    switch2, switch2_gate, outline = drawing.mos(x, nmos_y, SWITCH_WIDTH, SWITCH_LENGTH, "nfet")
    nmos_right = outline[2]
    box("nsdm", nmos_x - IMPLANT_ENCLOSURE, nmos_y - IMPLANT_ENCLOSURE,
        nmos_right + IMPLANT_ENCLOSURE, nmos_y + LEG_WIDTH + IMPLANT_ENCLOSURE)

    # Leg feet to switches
    for left, right in ((switch0[1], first[0]), (first[16], switch1[0]), (switch1[1], second[0]), (second[9], switch2[0])):
        box("met1", left[0], nmos_y + 0.3, right[2], nmos_y + 0.7)

    # Gate bar on nb
    box("met1", first_gates[0][0], first_gates[0][1], second_gates[-1][2], first_gates[0][3])
    drawing.label("met1", "nb", *midpoint(first_gates[8]))

    # GUARD RING
    ring_left = (nmos_x - CLAMP_TAP_GAP - CLAMP_TAP, nmos_x - CLAMP_TAP_GAP)
    ring_right = (nmos_right + CLAMP_TAP_GAP, nmos_right + CLAMP_TAP_GAP + CLAMP_TAP)
    ring_bottom = (nmos_y - CLAMP_TAP_GAP - CLAMP_TAP, nmos_y - CLAMP_TAP_GAP)
    ring_top = (nmos_y + LEG_WIDTH + 0.9, nmos_y + LEG_WIDTH + 0.9 + CLAMP_TAP)
    for bottom, top in (ring_bottom, ring_top):
        drawing.tap(ring_left[0], bottom, ring_right[1], top, well=False)
    for x1, x2 in (ring_left, ring_right):
        tap_column(x1, ring_bottom[0], x2, ring_top[1], well=False)
        drawing.contact_stack(x1 + 0.06, ring_bottom[1] + 0.2, x2 - 0.06, ring_top[0] - 0.2)
    for strip in (switch0[0], first[16], switch2[1]):
        box("met1", strip[0], ring_bottom[1] - 0.05, strip[2], nmos_y + 0.1)
    drawing.label("met1", "vss", ring_left[0] + 2, (ring_bottom[0] + ring_bottom[1]) / 2)

    # TRIM PINS
    pin_y = ring_bottom[0] - 0.8
    for name, gate in (("trim0", switch0_gate[0]), ("trim1", switch1_gate[0]), ("trim2", switch2_gate[0])):
        gate_x = midpoint(gate)[0]
        gate_y = gate[1] + PAD / 2 + 0.03
        pad(gate_x, gate_y)
        box("met2", gate_x - PAD / 2, pin_y, gate_x + PAD / 2, gate_y)
        drawing.label("met2", name, gate_x, pin_y + 0.2)

    # VG SPINE
    # On met3 over column 4 from the two leg tops to every gate bar.
    spine_x = midpoint(units[0, 4][2])[0]
    bus_y = nmos_y + 1.0
    for strip in (first[12], second[6]):
        pad(midpoint(strip)[0], bus_y, levels=("via", "via2"))
    bus_left = min(midpoint(first[12])[0], spine_x) - STACK_PAD / 2
    bus_right = max(midpoint(second[6])[0], spine_x) + STACK_PAD / 2
    box("met3", bus_left, bus_y - STACK_PAD / 2, bus_right, bus_y + STACK_PAD / 2)
    for row in range(1, ARRAY_ROWS - 1):
        pad(spine_x, midpoint(units[row, 4][2])[1], levels=("via", "via2"))
    top_bar = midpoint(units[ARRAY_ROWS - 2, 4][2])[1]
    box("met3", spine_x - STACK_PAD / 2, bus_y - STACK_PAD / 2, spine_x + STACK_PAD / 2, top_bar + STACK_PAD / 2)

    return drawing.cell


def main(target):
    target = Path(target)
    target.mkdir(parents=True, exist_ok=True)
    for draw in (draw_opamp, draw_clamp):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = draw(layout)
        layout.write(str(target / f"{cell.name}.gds"))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
