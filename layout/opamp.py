import devices
from devices import IMPLANT_ENCLOSURE, RING_SPACE, Drawing, bus, midpoint, track, via1, via2, width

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
WELL_OVER = 0.2     # n-well beyond its tap grid
PAIR_W, PAIR_L = 24, 7
MIRROR_W, MIRROR_L = 16, 20
SOURCE_W, SOURCE_L = 16, 2

# Track heights above each row's diffusion bottom.
PAIR_TRACK = {"first": 2.0, "mirror": 4.0, "inp": 7.0, "inn": 9.0}
MIRROR_TRACK = {"out": 1.5, "first": 3.5, "mirror": 5.5}
SOURCE_TRACK = {"out": 1.5, "tail": 3.5, "pb": 5.5}


# OP-AMP WIRING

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
    drawing.box("nwell", ring[0] - WELL_OVER, ring[1] - WELL_OVER, ring[2] + WELL_OVER, ring[3] + WELL_OVER)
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
    drawing.box("nwell", ring[0] - WELL_OVER, ring[1] - WELL_OVER, ring[2] + WELL_OVER, ring[3] + WELL_OVER)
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

    # SUBSTRATE RINGS
    # A p-tap ring on vss around each well. The pair's closes on the NMOS array's top strip,
    # and the load well's on the pair ring's right side, so all of them join the array's grid.
    pair_well = [edge + grow * WELL_OVER for edge, grow in zip(pair_ring, (-1, -1, 1, 1))]
    source_well = [edge + grow * WELL_OVER for edge, grow in zip(source_ring, (-1, -1, 1, 1))]
    ring_top = max(pair_well[3], source_well[3]) + RING_SPACE
    pair_outer = drawing.ring(pair_well[0] - RING_SPACE, mirror_ring[3], pair_well[2] + RING_SPACE, ring_top, TAP, sides="ltr")
    drawing.ring(pair_outer[2], source_well[1] - RING_SPACE, source_well[2] + RING_SPACE, ring_top, TAP, sides="brt")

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
    out_y = mirror_tracks[1]["out"]
    drawing.box("met3", mim_x + side, out_y - 0.5, mim_x + side + 3.5, out_y + 0.5)
    via2(drawing, mim_x + side + 3.0, out_y)

    # PORTS
    for net in ("inp", "inn", "pb", "out"):
        drawing.label("met3", net, buses[net], top - 1.0)

    # vdd leaves the load well on met2 over the ring's top side, whose met1 closes the way,
    # to a 0.6 um pad that keeps the met1 spacing above the ring.
    vdd_x = (source_ring[0] + source_ring[2]) / 2
    vdd_y = pair_outer[3] + 0.14 + 0.3
    via1(drawing, vdd_x, source_ring[3] - TAP / 2)
    drawing.box("met2", vdd_x - 0.16, source_ring[3] - TAP / 2, vdd_x + 0.16, vdd_y)
    drawing.via(vdd_x - 0.3, vdd_y - 0.3, vdd_x + 0.3, vdd_y + 0.3)
    drawing.label("met1", "vdd", vdd_x, vdd_y)

    drawing.label("met1", "vss", (mirror_ring[0] + mirror_ring[2]) / 2, mirror_ring[1] + TAP / 2)
    return drawing.cell


if __name__ == "__main__":
    devices.write(draw_opamp, devices.target())
