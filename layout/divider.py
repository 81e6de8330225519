import runpy
from pathlib import Path

import devices
from devices import IMPLANT_ENCLOSURE, RESISTOR_HEAD, RESISTOR_LENGTH, RESISTOR_PITCH, RESISTOR_WIDTH, Drawing

# UNIT COUNT
# The netlist's generator sets the count, so a changed R2 redraws the array too.
R2_UNITS = runpy.run_path(str(Path(__file__).resolve().parents[1] / "circuit" / "divider.py"))["R2_UNITS"]

# DIVIDER GEOMETRY
MAX_WIDTH = 170         # the channel macro's width
ROW_GAP = 1.24          # poly to poly between rows, as between units in a row
TAP = 0.5
TAP_GAP = 0.75          # p-tap to resistor poly: 0.48 at least, and their implants 0.38 apart
PAD = 0.4
PORT_RISE = 1.5         # port tracks past the ring's top edge

UNIT_HEIGHT = RESISTOR_LENGTH + 2 * RESISTOR_HEAD
ROW_PITCH = UNIT_HEIGHT + ROW_GAP

# Heights in a head, from its outer edge, of a jumper on met2 and of a via stack to met3.
JUMPER_DEPTH = 0.5
STACK_DEPTH = 1.6


def floorplan(units):
    """Rows and columns of the array, both odd so that one place is the centre.

    The fewest rows that keep the cell within the channel's width, with a dummy at both
    ends of each row.
    """
    for rows in range(1, 2 * units + 1, 2):
        columns = -(-units // rows)
        columns += 1 - columns % 2
        width = (columns + 2) * RESISTOR_PITCH + 2 * (TAP_GAP + TAP)
        if width <= MAX_WIDTH:
            return rows, columns
    raise SystemExit(f"no array of {units} units fits in {MAX_WIDTH} um")


def string_order(rows, columns, spares):
    """The R2 units' places in string order, snaking row by row and passing over R1 at the centre.

    The spare places are dummies, split between the start of the first row and the end of
    the last, so that R2's centroid stays near R1.
    """
    centre = (rows // 2, columns // 2)
    start, end = spares // 2, spares - spares // 2
    order = []
    for row in range(rows):
        places = list(range(columns))
        if row == 0:
            places = places[start:]
        if row == rows - 1:
            places = places[:columns - end]
        if row % 2 == 1:
            places.reverse()
        order += [(row, column) for column in places if (row, column) != centre]
    return order, centre


def draw_divider(layout):
    drawing = Drawing(layout, "mudprobe_divider")
    box = drawing.box

    units = R2_UNITS + 1
    rows, columns = floorplan(units)
    order, centre = string_order(rows, columns, rows * columns - units)

    # PLACES
    # Places -1 and `columns` of each row are its end dummies.
    ring_inner = TAP + TAP_GAP
    array_x = ring_inner
    array_y = ring_inner
    heads = {}
    for row in range(rows):
        for column in range(columns + 2):
            lower, upper, _ = drawing.resistor(array_x + column * RESISTOR_PITCH, array_y + row * ROW_PITCH)
            heads[row, column - 1] = {"bottom": lower, "top": upper}
    array_right = array_x + (columns + 1) * RESISTOR_PITCH + RESISTOR_WIDTH
    array_top = array_y + (rows - 1) * ROW_PITCH + UNIT_HEIGHT

    def head_y(head, side, depth):
        """Height at `depth` into a head from its outer edge."""
        return head[1] - 0.02 + depth if side == "bottom" else head[3] + 0.02 - depth

    def centre_x(head):
        return (head[0] + head[2]) / 2

    def pad(x, y, levels=("via",)):
        drawing.via(x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2, levels=levels)

    # P-TAP RING ON VSS
    # Strips along the bottom and top, columns between them with their contacts kept clear of the strips'.
    ring_left, ring_bottom = 0, 0
    ring_right = array_right + TAP_GAP + TAP
    ring_top = array_top + TAP_GAP + TAP
    for y in (ring_bottom, ring_top - TAP):
        drawing.tap(ring_left, y, ring_right, y + TAP, well=False)
    for x in (ring_left, ring_right - TAP):
        box("tap", x, ring_bottom + TAP, x + TAP, ring_top - TAP)
        box("psdm", x - IMPLANT_ENCLOSURE, ring_bottom + TAP, x + TAP + IMPLANT_ENCLOSURE, ring_top - TAP)
        drawing.contact_stack(x + 0.06, ring_bottom + TAP + 0.3, x + TAP - 0.06, ring_top - TAP - 0.3)
        box("met1", x, ring_bottom, x + TAP, ring_top)
    drawing.label("met1", "vss", ring_left + TAP / 2, (ring_bottom + ring_top) / 2)

    # DUMMIES
    # Each row's dummies at either end, spares included, have both heads on met1 out to the ring.
    used = set(order) | {centre}
    for row in range(rows):
        placed = [column for place_row, column in used if place_row == row]
        left, right = min(placed), max(placed)
        for side in ("bottom", "top"):
            head = heads[row, left - 1][side]
            box("met1", ring_left, head[1], head[2], head[3])
            head = heads[row, right + 1][side]
            box("met1", head[0], head[1], ring_right, head[3])

    # R2 STRING
    # Neighbours in a row join head to head on met1, alternating top and bottom. The string
    # steps over R1 on a met2 jumper at the heads' outer edge, clear of R1's own via stack, and
    # climbs to the next row at the row's end, on met1 across the gap or on met2 over the unit.
    entry = "bottom"
    sides = []
    for here, there in zip(order, order[1:]):
        leaving = "top" if entry == "bottom" else "bottom"
        sides.append((entry, leaving))
        start, end = heads[here][leaving], heads[there]
        if here[0] == there[0] and abs(here[1] - there[1]) == 1:
            box("met1", min(start[0], end[leaving][0]), start[1], max(start[2], end[leaving][2]), start[3])
            entry = leaving
        elif here[0] == there[0]:
            y = head_y(start, leaving, JUMPER_DEPTH)
            for head in (start, end[leaving]):
                pad(centre_x(head), y)
            box("met2", centre_x(start), y - PAD / 2, centre_x(end[leaving]), y + PAD / 2)
            entry = leaving
        elif leaving == "top":
            box("met1", start[0], start[1], start[2], end["bottom"][3])
            entry = "bottom"
        else:
            x = centre_x(start)
            low = head_y(start, "bottom", STACK_DEPTH)
            high = head_y(end["bottom"], "bottom", STACK_DEPTH)
            pad(x, low)
            pad(x, high)
            box("met2", x - PAD / 2, low, x + PAD / 2, high)
            entry = "bottom"
    sides.append((entry, "top" if entry == "bottom" else "bottom"))

    # PORTS
    # out, vref and fb climb on met3 past the ring's top edge, where the channel joins them.
    port_top = ring_top + PORT_RISE

    def stack(head, side):
        """Vias from a head up to met3, at the head's inner part; their place returned."""
        x, y = centre_x(head), head_y(head, side, STACK_DEPTH)
        pad(x, y, levels=("via", "via2"))
        return x, y

    def port(name, x, y):
        box("met3", x - PAD / 2, y - PAD / 2, x + PAD / 2, port_top)
        drawing.label("met3", name, x, port_top - PAD / 2)

    first_entry = sides[0][0]
    port("out", *stack(heads[order[0]][first_entry], first_entry))

    # R1's upper head is vref and its lower head fb.
    port("vref", *stack(heads[centre]["top"], "top"))

    # fb runs on met3 from R1's lower head over to the column of the string's last unit.
    fb_x, fb_y = stack(heads[centre]["bottom"], "bottom")
    last_side = sides[-1][1]
    end_x, _ = stack(heads[order[-1]][last_side], last_side)
    box("met3", min(fb_x, end_x) - PAD / 2, fb_y - PAD / 2, max(fb_x, end_x) + PAD / 2, fb_y + PAD / 2)
    port("fb", end_x, fb_y)
    return drawing.cell


if __name__ == "__main__":
    devices.write(draw_divider, devices.target())
