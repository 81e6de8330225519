import devices
from devices import (IMPLANT_ENCLOSURE, RESISTOR_HEAD, RESISTOR_LENGTH, RESISTOR_PITCH, RESISTOR_WIDTH, Drawing, bus,
                     midpoint, track, via1, via2, width)

# BIAS GEOMETRY
TAP = 0.45          # tap strip width
TAP_SPACE = 0.4     # diffusion to tap strip
RESISTOR_TAP_SPACE = 0.6    # resistor poly to tap strip, over the 0.48 um that the kit asks
RESISTOR_UNITS = 10
GAP = 1.7           # diffusion to diffusion across a tap strip
BREAK = 0.4         # between diffusions in a row
UNIT_W, UNIT_L = 2, 2
INJECT_W, INJECT_L = 1, 1
MIRROR_W, MIRROR_L = 16, 2
PULL_W, PULL_L = 0.42, 15
PULL_UNITS = 6
DECOUPLE_W, DECOUPLE_L = 40, 20

# NMOS PATTERN
# Each row between its dummies (-): a pair of degenerated units sharing their pb drain (W),
# a diode unit (D) and a second pair. The diode units stand in the middle column, so both
# sets share the array's centre.
NMOS_ROWS = ["-WDW-"] * 4

# Track heights above each row's diffusion bottom.
ROW_TRACK = {"pb": 0.55, "degenerate": 1.45}
START_TRACK = {"injector": 0.5, "kick": 1.5}
MIRROR_TRACK = {"pb": 6.0, "nb": 10.0}


# BIAS WIRING

def tap_frame(drawing, left, right, strips, well, inner=()):
    """Tap strips at the heights listed, joined by columns at both ends and at the inner places, all under met1.

    The contacts of strips and columns stop short of each other, so their cuts never crowd.
    """
    implant = "nsdm" if well else "psdm"
    bottom, top = strips[0], strips[-1] + TAP

    def plain(x1, y1, x2, y2):
        drawing.box("tap", x1, y1, x2, y2)
        drawing.box(implant, x1 - IMPLANT_ENCLOSURE, y1 - IMPLANT_ENCLOSURE, x2 + IMPLANT_ENCLOSURE, y2 + IMPLANT_ENCLOSURE)
        drawing.box("met1", x1, y1, x2, y2)

    for column in (left, *inner, right - TAP):
        plain(column, bottom, column + TAP, top)
        for lower, upper in zip(strips, strips[1:]):
            drawing.contact_stack(column + 0.06, lower + TAP + 0.3, column + TAP - 0.06, upper - 0.3)
    for strip in strips:
        plain(left, strip, right, strip + TAP)
        drawing.contact_stack(left + TAP + 0.3, strip + 0.06, right - TAP - 0.3, strip + TAP - 0.06)
    return left, bottom, right, top


# BIAS BLOCKS

def draw_resistors(drawing, x, y):
    """R_B as ten res_high_po units in a row, a dummy unit at each end, in a p-tap ring.

    xrb1 stands at the right end and the chain runs leftward, turning alternately over the
    top and bottom heads. Returns the met1 head of the degenerate end and the ring.
    """
    units = [drawing.resistor(x + index * RESISTOR_PITCH, y) for index in range(RESISTOR_UNITS + 2)]
    top = y + 2 * RESISTOR_HEAD + RESISTOR_LENGTH
    right = x + (RESISTOR_UNITS + 1) * RESISTOR_PITCH + RESISTOR_WIDTH
    ring = tap_frame(drawing, x - RESISTOR_TAP_SPACE - TAP, right + RESISTOR_TAP_SPACE + TAP,
                     [y - RESISTOR_TAP_SPACE - TAP, top + RESISTOR_TAP_SPACE], well=False)

    # One p implant over the ring and the units, since the tap's and the units' own would
    # stand closer than their 0.38 um spacing.
    drawing.box("psdm", ring[0], ring[1], ring[2], ring[3])

    # Chain links
    # xrb_k stands at index 11 - k; the link from xrb_k to xrb_k+1 is over the top for odd k.
    for k in range(1, RESISTOR_UNITS):
        here, there = units[RESISTOR_UNITS + 1 - k], units[RESISTOR_UNITS - k]
        head = 1 if k % 2 else 0
        drawing.box("met1", there[head][0], here[head][1], here[head][2], here[head][3])

    # Dummies and the vss end of xrb10
    ends = [units[0][0], units[0][1], units[-1][0], units[-1][1], units[1][0]]
    for head in ends:
        if head[1] < y + RESISTOR_HEAD:
            drawing.box("met1", head[0], ring[1], head[2], head[3])
        else:
            drawing.box("met1", head[0], head[1], head[2], ring[3])
    return units[RESISTOR_UNITS][0], ring


def draw_nmos(drawing, x, y):
    """The degenerated and diode units with their dummies, and a row of the start-up NMOS over them.

    Returns the rows' track heights, the start-up row's pads with the injector's place, and the ring.
    """
    pitch = UNIT_W + GAP
    rows = []
    right = x
    for row, pattern in enumerate(NMOS_ROWS):
        bottom = y + row * pitch
        top = bottom + UNIT_W
        cursor = x
        gates = []
        for kind in pattern:
            fingers = 2 if kind == "W" else 1
            strips, heads, outline = drawing.mos(cursor, bottom, UNIT_W, UNIT_L, "nfet", fingers=fingers)
            cursor = outline[2] + BREAK
            if kind == "-":
                for strip in strips:
                    drawing.box("met1", strip[0], bottom - TAP_SPACE - 0.1, strip[2], strip[3])
                drawing.box("met1", heads[0][0], heads[0][1], heads[0][2], top + GAP - TAP_SPACE)
                continue
            gates += heads
            if kind == "D":
                drain, source = strips
                drawing.box("met1", source[0], bottom - TAP_SPACE - 0.1, source[2], source[3])
                drawing.box("met1", drain[0], drain[1], drain[2], heads[0][1] + 0.1)
                continue
            via1(drawing, midpoint(strips[1])[0], bottom + ROW_TRACK["pb"])
            for strip in (strips[0], strips[2]):
                via1(drawing, midpoint(strip)[0], bottom + ROW_TRACK["degenerate"])
        right = cursor - BREAK

        # Gate bar on nb, across the real units' heads
        drawing.box("met1", gates[0][0], gates[0][1], gates[-1][2], gates[0][3])
        bar_x, bar_y = midpoint(gates[-1])
        via1(drawing, bar_x, bar_y)
        drawing.box("nsdm", x - IMPLANT_ENCLOSURE, bottom - IMPLANT_ENCLOSURE, right + IMPLANT_ENCLOSURE, top + IMPLANT_ENCLOSURE)
        heights = {net: bottom + height for net, height in ROW_TRACK.items()}
        heights["nb"] = bar_y
        rows.append((heights, bar_x))

    # START-UP ROW
    # xsense (kick | vss, gate on nb), with room at its left for xinject.
    bottom = y + len(NMOS_ROWS) * pitch
    inject_x = x + 3.0
    sense, sense_gate, _ = drawing.mos(inject_x + width(INJECT_L, 1) + 2 * BREAK, bottom, UNIT_W, UNIT_L, "nfet")
    drawing.box("met1", sense[1][0], bottom - TAP_SPACE - 0.1, sense[1][2], sense[1][3])
    start = {"kick": (midpoint(sense[0])[0], bottom + START_TRACK["kick"]), "sense": midpoint(sense_gate[0])}
    for place in start.values():
        via1(drawing, *place)
    start["injector"] = (inject_x, bottom, sense[0])

    strips = [y + row * pitch - TAP_SPACE - TAP for row in range(len(NMOS_ROWS) + 1)]
    strips.append(bottom + UNIT_W + GAP - TAP_SPACE - TAP)
    ring = tap_frame(drawing, x - TAP_SPACE - TAP, right + TAP_SPACE + TAP, strips, well=False)
    return rows, start, ring




def draw_injector(drawing, x, y, kick):
    """xinject (pb | nb, gate on kick) in the start-up row, its gate head joined to the kick strip.

    Its pb drain climbs to met3 at once, since the 1 um strip holds one pad only. Returns
    the pb and nb pads.
    """
    strips, heads, _ = drawing.mos(x, y, INJECT_W, INJECT_L, "nfet")
    drawing.box("met1", heads[0][0], heads[0][1], kick[2], heads[0][3])
    drain, source = strips
    pads = {net: (midpoint(strip)[0], y + START_TRACK["injector"]) for net, strip in (("pb", drain), ("nb", source))}
    x, y = pads["pb"]
    drawing.via(x - 0.185, y - 0.185, x + 0.185, y + 0.185, levels=("via", "via2"))
    via1(drawing, *pads["nb"])
    return pads


def draw_pmos(drawing, x, y):
    """The pb and nb mirror units sharing their vdd strip, and the start-up pull-up chain over them, in one n-well.

    The pull-up devices stand one to a row and run as a snake, each row's far strip joined to
    the next row's on met2 over the tap strip between them. Returns the mirror's track
    heights, the kick strip, the gates' vss pad and the ring.
    """
    right = x + width(PULL_L, 1)

    # MIRROR
    mirror_x = right - width(MIRROR_L, 2)
    strips, heads, _ = drawing.mos(mirror_x, y, MIRROR_W, MIRROR_L, "pfet", fingers=2)
    drain_pb, source, drain_nb = strips
    drawing.box("met1", source[0], y - TAP_SPACE - 0.1, source[2], source[3])
    drawing.box("met1", drain_pb[0], heads[0][1], heads[1][2], heads[0][3])
    drawing.box("met1", drain_pb[0], drain_pb[1], drain_pb[2], heads[0][1] + 0.1)
    mirror = {}
    for net, strip in (("pb", drain_pb), ("nb", drain_nb)):
        mirror[net] = (midpoint(strip)[0], y + MIRROR_TRACK[net])
        via1(drawing, *mirror[net])

    # PULL-UP CHAIN
    # Row 1 takes vdd on its right strip; the chain ends on kick at the right of row 6.
    rows = [y + MIRROR_W + GAP + row * (PULL_W + GAP) for row in range(PULL_UNITS)]
    chain = []
    spine = []
    for row, bottom in enumerate(rows):
        strips, heads, _ = drawing.mos(x, bottom, PULL_W, PULL_L, "pfet")
        chain.append(strips if row % 2 else strips[::-1])
        spine.append(midpoint(heads[0]))
        via1(drawing, *spine[-1])
    first = chain[0][0]
    drawing.box("met1", first[0], rows[0] - TAP_SPACE - 0.1, first[2], first[3])
    for lower, upper in zip(chain, chain[1:]):
        (x1, y1), (x2, y2) = midpoint(lower[1]), midpoint(upper[0])
        via1(drawing, x1, y1)
        via1(drawing, x2, y2)
        drawing.box("met2", x1 - 0.13, y1, x1 + 0.13, y2)
    drawing.box("met2", spine[0][0] - 0.13, spine[0][1], spine[0][0] + 0.13, spine[-1][1])
    kick = midpoint(chain[-1][1])
    via1(drawing, *kick)

    strips = [y - TAP_SPACE - TAP] + [bottom - TAP_SPACE - TAP for bottom in rows]
    strips.append(rows[-1] + PULL_W + GAP - TAP_SPACE - TAP)
    ring = tap_frame(drawing, x - TAP_SPACE - TAP, right + TAP_SPACE + TAP, strips, well=True)
    drawing.box("nwell", ring[0] - 0.2, ring[1] - 0.2, ring[2] + 0.2, ring[3] + 0.2)
    return mirror, kick, spine[-1], ring


def draw_decouple(drawing, x, y):
    """The two pb decoupling gates, every strip on vdd, in an n-well.

    An n-tap column stands between the two gates, because the middle of one 40 um wide
    diffusion lies over 15 um from any tap (latch-up rule LU.3). Returns the middle of each
    gate head and the ring.
    """
    pitch = width(DECOUPLE_L, 1) + 2 * TAP_SPACE + TAP
    gates = []
    for unit in range(2):
        strips, heads, _ = drawing.mos(x + unit * pitch, y, DECOUPLE_W, DECOUPLE_L, "pfet")
        for strip in strips:
            drawing.box("met1", strip[0], y - TAP_SPACE - 0.1, strip[2], strip[3])
        gates.append(midpoint(heads[0]))
    right = x + pitch + width(DECOUPLE_L, 1)
    top = y + DECOUPLE_W + GAP - TAP_SPACE - TAP
    ring = tap_frame(drawing, x - TAP_SPACE - TAP, right + TAP_SPACE + TAP, [y - TAP_SPACE - TAP, top], well=True,
                     inner=[x + pitch - TAP_SPACE - TAP])
    drawing.box("nwell", ring[0] - 0.2, ring[1] - 0.2, ring[2] + 0.2, ring[3] + 0.2)
    return gates, ring


# BIAS CELL

def draw_bias(layout):
    drawing = Drawing(layout, "mudprobe_bias")
    pmos_width = width(PULL_L, 1) + 2 * (TAP_SPACE + TAP)
    decouple_width = 2 * width(DECOUPLE_L, 1) + 3 * TAP + 4 * TAP_SPACE

    # PLACES
    # R_B and the NMOS array share the bottom; the decoupling gates stand over R_B and the
    # mirror column over the NMOS array. Both columns end at one right edge, beyond which
    # the buses run.
    edge = decouple_width + 1.8 + pmos_width
    frame = TAP_SPACE + TAP

    # R_B
    rb_head, rb_ring = draw_resistors(drawing, RESISTOR_TAP_SPACE + TAP, RESISTOR_TAP_SPACE + TAP)

    # NMOS ARRAY
    nmos_x = edge - frame - width(UNIT_L, 1) * 2 - width(UNIT_L, 2) * 2 - width(UNIT_L, 1) - 4 * BREAK
    rows, start, nmos_ring = draw_nmos(drawing, nmos_x, frame)

    # MIRROR AND START-UP PULL-UPS
    pmos_x = edge - frame - width(PULL_L, 1)
    mirror, kick, pull_gates, pmos_ring = draw_pmos(drawing, pmos_x, nmos_ring[3] + 1.5 + frame)

    # DECOUPLING
    decouple_gates, decouple_ring = draw_decouple(drawing, frame, rb_ring[3] + 1.5 + frame)

    # BUSES
    buses = {"pb": edge + 0.8, "nb": edge + 1.8, "kick": edge + 2.8, "vss": edge + 3.8}
    spans = {}

    def reach(net, x, y):
        """A met2 track from x to the net's bus, climbing to it at y."""
        bus_x = buses[net]
        track(drawing, min(x, bus_x - 0.2), max(x, bus_x + 0.2), y)
        via2(drawing, bus_x, y)
        low, high = spans.get(net, (y, y))
        spans[net] = (min(low, y), max(high, y))

    degenerate_x = nmos_ring[0] - 1.0
    for heights, bar_x in rows:
        reach("pb", nmos_x, heights["pb"])
        reach("nb", bar_x, heights["nb"])
        track(drawing, degenerate_x - 0.2, edge - frame - 0.5, heights["degenerate"])
        via2(drawing, degenerate_x, heights["degenerate"])
    reach("nb", *start["sense"])
    reach("kick", *start["kick"])
    reach("pb", *mirror["pb"])
    reach("nb", *mirror["nb"])
    reach("kick", *kick)
    reach("vss", *pull_gates)

    def climb(net, x, y):
        """A met3 strap from a via stack at x to the net's bus."""
        drawing.box("met3", x - 0.185, y - 0.185, buses[net], y + 0.185)
        low, high = spans[net]
        spans[net] = (min(low, y), max(high, y))

    # The decoupling gates reach the pb bus on met3.
    for gate_x, bar_y in decouple_gates:
        drawing.via(gate_x - 0.185, bar_y - 0.185, gate_x + 0.185, bar_y + 0.185, levels=("via", "via2"))
    climb("pb", decouple_gates[0][0], bar_y)

    # START-UP INJECTOR
    injector = draw_injector(drawing, *start["injector"])
    reach("nb", *injector["nb"])
    climb("pb", *injector["pb"])

    # vss leaves the NMOS ring's lower right corner for its bus.
    corner_x, corner_y = nmos_ring[2] - TAP / 2, nmos_ring[1] + TAP / 2
    via1(drawing, corner_x, corner_y)
    reach("vss", corner_x, corner_y)
    for net, (low, high) in spans.items():
        bus(drawing, buses[net], low - 0.2, max(high, low) + 0.2)

    # DEGENERATE
    head_x, head_y = midpoint(rb_head)
    drawing.via(head_x - 0.185, head_y - 0.185, head_x + 0.185, head_y + 0.185, levels=("via", "via2"))
    drawing.box("met3", head_x - 0.185, head_y - 0.185, degenerate_x + 0.25, head_y + 0.185)
    bus(drawing, degenerate_x, head_y - 0.185, rows[-1][0]["degenerate"] + 0.2)

    # SUPPLY STRAPS
    # The two p-tap rings meet along their bottom strips and the two n-wells' rings on met1.
    drawing.box("met1", rb_ring[2] - TAP, rb_ring[1], nmos_ring[0] + TAP, rb_ring[1] + TAP)
    drawing.box("met1", decouple_ring[2] - TAP, decouple_ring[1], pmos_ring[0] + TAP, decouple_ring[1] + TAP)

    # PORTS
    drawing.label("met3", "pb", buses["pb"], spans["pb"][1])
    drawing.label("met3", "nb", buses["nb"], spans["nb"][1])
    drawing.label("met1", "vdd", (decouple_ring[0] + decouple_ring[2]) / 2, decouple_ring[3] - TAP / 2)
    drawing.label("met1", "vss", (rb_ring[0] + rb_ring[2]) / 2, rb_ring[1] + TAP / 2)
    return drawing.cell


if __name__ == "__main__":
    devices.write(draw_bias, devices.target())
