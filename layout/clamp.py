import devices
from devices import IMPLANT_ENCLOSURE, RING_SPACE, Drawing, midpoint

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
    strips, settle_gates, outline = drawing.mos(settle_x, row_y[1], SETTLE_WIDTH, SETTLE_LENGTH, "pfet_lvt")
    settle_input, settle_source = strips
    box("met1", settle_source[0], row_y[1] + 3, left_column[2], row_y[1] + 3.5)
    input_x = midpoint(settle_input)[0]
    track = row_y[1] + 2
    pad(input_x, track)
    chain_start = midpoint(chain[0][1])[0]
    pad(chain_start, track)
    box("met2", input_x, track - PAD / 2, chain_start, track + PAD / 2)
    drawing.label("met2", "inp", input_x, track)

    # N-WELL
    well = drawing.box("nwell", settle_x - 0.6, strip_y[0][0] - 0.5, right_tap[1] + 0.5, strip_y[-1][1] + 0.5)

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
    # Its top side is the bottom side of the well's ring.
    ring_left = (nmos_x - CLAMP_TAP_GAP - CLAMP_TAP, nmos_x - CLAMP_TAP_GAP)
    ring_right = (nmos_right + CLAMP_TAP_GAP, nmos_right + CLAMP_TAP_GAP + CLAMP_TAP)
    ring_bottom = (nmos_y - CLAMP_TAP_GAP - CLAMP_TAP, nmos_y - CLAMP_TAP_GAP)
    ring_top = (nmos_y + LEG_WIDTH + 0.9, nmos_y + LEG_WIDTH + 0.9 + CLAMP_TAP)
    drawing.tap(ring_left[0], ring_bottom[0], ring_right[1], ring_bottom[1], well=False)
    for x1, x2 in (ring_left, ring_right):
        tap_column(x1, ring_bottom[0], x2, ring_top[1], well=False)
        drawing.contact_stack(x1 + 0.06, ring_bottom[1] + 0.2, x2 - 0.06, ring_top[0] - 0.2)
    for strip in (switch0[0], first[16], switch2[1]):
        box("met1", strip[0], ring_bottom[1] - 0.05, strip[2], nmos_y + 0.1)
    drawing.label("met1", "vss", ring_left[0] + 2, (ring_bottom[0] + ring_bottom[1]) / 2)

    # SUBSTRATE RING
    # A p-tap ring on vss around the vref well, on the guard ring's top side.
    outer = drawing.ring(well[0] - RING_SPACE, ring_top[1], well[2] + RING_SPACE, well[3] + RING_SPACE, CLAMP_TAP)

    # PORTS INSIDE THE RING
    # settle_n and vref cross the ring's left side on met2, since its met1 closes the way, to
    # pads outside it. The pads stand 0.5 um clear of the ring, so that a strap that ends past
    # a pad's far edge by its half width still keeps the met1 spacing.
    escape_x = outer[0] - 0.5 - PAD / 2
    for name, x, y in (("settle_n", *midpoint(settle_gates[0])), ("vref", left_column[0] + 0.2, row_y[3])):
        pad(x, y)
        pad(escape_x, y)
        box("met2", escape_x, y - PAD / 2, x, y + PAD / 2)
        drawing.label("met1", name, escape_x, y)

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


if __name__ == "__main__":
    devices.write(draw_clamp, devices.target())
