import klayout.db as db

import devices
from devices import LABEL, LAYER, Drawing
from bias import draw_bias
from clamp import draw_clamp
from divider import draw_divider
from opamp import draw_opamp

# FLOORPLAN
# The op-amp sits at the bottom with its pins on its top edge, the clamp and bias above it
# and the divider, turned upside down so its pins face them, on top. vss runs up the left
# edge and vdd up the right edge, so channels stacked in a column share both straps.
SUPPLY_WIDTH = 2.5
CHANNEL = 2.5       # between a supply strap and the leaves, for the vertical signal straps
LOWER_GAP = 4.0     # op-amp to clamp and bias
UPPER_GAP = 9.0     # clamp and bias to divider
MARGIN = 1.5        # below the op-amp, for the vss strap under it

# Heights in the lower gap above the op-amp's top edge.
LOWER_TRACK = {"trim2": 1.0, "trim1": 1.8, "trim0": 2.6, "signal": 2.0, "supply": 3.2}

# Heights in the upper gap above the clamp and bias.
UPPER_TRACK = {"vdd": 0.8, "out": 2.8, "vref": 6.2}

# WIRE WIDTHS
SUPPLY_STUB = 0.6
STRAP = 0.5
FAT_STRAP = 1.6     # met5 minimum width
PADS = {"via": 0.32, "via2": 0.5, "via3": 0.5, "via4": 1.42}
LEVELS = ("met1", "met2", "met3", "met4", "met5")
VIAS = ("via", "via2", "via3", "via4")


def ports(cell):
    """Each labelled port of a leaf: its metal, the smallest box of that metal under the label, and the label's place."""
    layout = cell.layout()
    found = {}
    for metal, (number, datatype) in LABEL.items():
        label_layer = layout.find_layer(number, datatype)
        metal_layer = layout.find_layer(*LAYER[metal])
        if label_layer is None or metal_layer is None:
            continue
        for text in cell.shapes(label_layer).each():
            point = text.dtext.position()
            pieces = [shape.dbbox() for shape in cell.shapes(metal_layer).each() if shape.dbbox().contains(point)]
            if not pieces:
                raise SystemExit(f"{cell.name}: label {text.text_string} has no {metal} under it")
            found[text.text_string] = (metal, min(pieces, key=lambda piece: piece.area()), point)
    return found


class Leaf:
    """A drawn leaf placed in the channel with its outline's left edge at x, or with one port at x."""

    def __init__(self, parent, cell, x, y, flipped=False, align=None):
        box = cell.dbbox()
        raw = ports(cell)
        if align is not None:
            x = x - (raw[align][2].x - box.left)
        if flipped:
            # Mirrored about the x axis, then moved so the outline starts at (x, y).
            transform = db.DTrans(db.DTrans.M0, db.DVector(x - box.left, y + box.top))
        else:
            transform = db.DTrans(db.DVector(x - box.left, y - box.bottom))
        parent.insert(db.DCellInstArray(cell.cell_index(), transform))
        self.outline = box.transformed(transform)
        self.ports = {name: (metal, piece.transformed(transform), transform * point)
                      for name, (metal, piece, point) in raw.items()}

    def port(self, name):
        metal, box, point = self.ports[name]
        return metal, box, point.x, point.y


def stack(drawing, x, y, low, high):
    """Vias from metal low up to metal high, centred at (x, y), each level with its own pads."""
    for level in VIAS[LEVELS.index(low):LEVELS.index(high)]:
        half = PADS[level] / 2
        drawing.via(x - half, y - half, x + half, y + half, levels=(level,))


def horizontal(drawing, metal, x1, x2, y, width=STRAP):
    drawing.box(metal, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vertical(drawing, metal, x, y1, y2, width=STRAP):
    drawing.box(metal, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


def draw_channel(layout):
    opamp_cell = draw_opamp(layout)
    clamp_cell = draw_clamp(layout)
    bias_cell = draw_bias(layout)
    divider_cell = draw_divider(layout)
    drawing = Drawing(layout, "mudprobe")
    top = drawing.cell

    # PLACEMENT
    # The op-amp and the clamp share the x of inp, which stands far enough right for both
    # outlines to clear the left channel.
    left = SUPPLY_WIDTH + CHANNEL
    reach = max(ports(cell)["inp"][2].x - cell.dbbox().left for cell in (opamp_cell, clamp_cell))
    opamp = Leaf(top, opamp_cell, left + reach, MARGIN, align="inp")
    lower = opamp.outline.top
    row = lower + LOWER_GAP

    # The clamp's inp lines up with the op-amp's, and the bias's pb with the op-amp's pb.
    inp_x = opamp.port("inp")[2]
    clamp = Leaf(top, clamp_cell, inp_x, row, align="inp")
    bias = Leaf(top, bias_cell, opamp.port("pb")[2], row, align="pb")
    upper = max(clamp.outline.top, bias.outline.top)

    # The divider's fb lines up with the op-amp's inn.
    divider = Leaf(top, divider_cell, opamp.port("inn")[2], upper + UPPER_GAP, flipped=True, align="fb")

    right = max(leaf.outline.right for leaf in (opamp, clamp, bias, divider)) + CHANNEL
    width = right + SUPPLY_WIDTH
    height = divider.outline.top + MARGIN
    left_channel = SUPPLY_WIDTH + CHANNEL / 2
    right_channel = right - CHANNEL / 2

    # IN
    # A straight met3 strap from the op-amp's inp bus to the clamp's inp, and on to the left edge.
    _, box, x, y = clamp.port("inp")
    vertical(drawing, "met3", inp_x, opamp.port("inp")[3], y)
    stack(drawing, x, y, "met2", "met3")
    signal_y = lower + LOWER_TRACK["signal"]
    drawing.box("met3", 0, signal_y - STRAP / 2, inp_x, signal_y + STRAP / 2)
    drawing.label("met3", "in", STRAP / 2, signal_y)

    # TRIM PINS
    # Each falls from the clamp's lower edge to its own track and runs to the left edge.
    for name in ("trim0", "trim1", "trim2"):
        _, box, x, y = clamp.port(name)
        track_y = lower + LOWER_TRACK[name]
        vertical(drawing, "met2", x, box.bottom, track_y, width=box.width())
        drawing.box("met2", 0, track_y - 0.16, x, track_y + 0.16)
        drawing.label("met2", name, 0.16, track_y)

    # SETTLE
    _, box, x, y = clamp.port("settle_n")
    turn_x = clamp.outline.left - 0.6
    horizontal(drawing, "met1", turn_x, x, y, width=0.26)
    stack(drawing, turn_x, y, "met1", "met2")
    drawing.box("met2", 0, y - 0.16, turn_x, y + 0.16)
    drawing.label("met2", "settle_n", 0.16, y)

    # VREF
    # From the clamp's vref column to the left channel, up to the upper gap and across to
    # the divider's R1 on met5, which crosses every other strap.
    _, box, x, y = clamp.port("vref")
    horizontal(drawing, "met1", left_channel, box.right, y, width=0.32)
    stack(drawing, left_channel, y, "met1", "met4")
    drawing.box("met3", 0, y - STRAP / 2, left_channel, y + STRAP / 2)
    drawing.label("met3", "vref", STRAP / 2, y)
    vref_y = upper + UPPER_TRACK["vref"]
    vertical(drawing, "met4", left_channel, y, vref_y)
    stack(drawing, left_channel, vref_y, "met4", "met5")
    _, box, x, _ = divider.port("vref")
    vertical(drawing, "met3", x, box.top, vref_y, width=box.width())
    stack(drawing, x, vref_y, "met3", "met5")
    horizontal(drawing, "met5", left_channel, x, vref_y, width=FAT_STRAP)

    # FB
    # One met4 strap from the op-amp's inn bus straight up over the bias to the divider.
    _, _, x, y = opamp.port("inn")
    stack(drawing, x, y, "met3", "met4")
    _, box, _, _ = divider.port("fb")
    stack(drawing, x, box.bottom + 0.25, "met3", "met4")
    vertical(drawing, "met4", x, y, box.bottom + 0.25)

    # OUT
    # From the divider on met5 to the right channel, down to the lower gap and back to the
    # op-amp's out bus on met3, with the port at the right edge.
    out_y = upper + UPPER_TRACK["out"]
    _, box, x, _ = divider.port("out")
    vertical(drawing, "met3", x, box.top, out_y, width=box.width())
    stack(drawing, x, out_y, "met3", "met5")
    horizontal(drawing, "met5", x, right_channel, out_y, width=FAT_STRAP)
    stack(drawing, right_channel, out_y, "met4", "met5")
    vertical(drawing, "met4", right_channel, out_y, signal_y)
    stack(drawing, right_channel, signal_y, "met3", "met4")
    _, _, x, y = opamp.port("out")
    vertical(drawing, "met3", x, y, signal_y)
    drawing.box("met3", x - STRAP / 2, signal_y - STRAP / 2, width, signal_y + STRAP / 2)
    drawing.label("met3", "out", width - STRAP / 2, signal_y)

    # PB
    _, _, x, y = opamp.port("pb")
    _, _, _, bias_y = bias.port("pb")
    stack(drawing, x, y, "met3", "met4")
    stack(drawing, x, bias_y, "met3", "met4")
    vertical(drawing, "met4", x, y, bias_y)

    # NB
    # From the bias's nb bus out to the right, down to the clamp's nb bar height, and across
    # on met5 to a stack that lands on the bar.
    _, _, x, y = bias.port("nb")
    _, bar, bar_x, bar_y = clamp.port("nb")
    turn_x = x + 1.5
    stack(drawing, x, y, "met3", "met4")
    horizontal(drawing, "met4", x, turn_x, y)
    vertical(drawing, "met4", turn_x, y, bar_y)
    stack(drawing, turn_x, bar_y, "met4", "met5")
    horizontal(drawing, "met5", bar_x, turn_x, bar_y, width=FAT_STRAP)
    stack(drawing, bar_x, bar_y, "met1", "met5")

    # VSS
    # A met4 strap up the left edge, fed from every leaf's p-tap ring by met1. Its vias stand
    # only where a supply stub ends, because the signal ports pass under it to the edge.
    drawing.box("met4", 0, 0, SUPPLY_WIDTH, height)
    strap_x = SUPPLY_WIDTH / 2
    _, box, _, _ = opamp.port("vss")
    drawing.box("met1", 0, box.bottom - MARGIN / 2, box.right, box.top)
    stack(drawing, strap_x, box.bottom, "met1", "met4")
    supply_y = lower + LOWER_TRACK["supply"]
    for leaf in (clamp, bias):
        _, box, x, _ = leaf.port("vss")
        vertical(drawing, "met1", x, box.bottom, supply_y, width=SUPPLY_STUB)
    horizontal(drawing, "met1", strap_x, bias.port("vss")[2], supply_y, width=SUPPLY_STUB)
    stack(drawing, strap_x, supply_y, "met1", "met4")
    _, box, _, y = divider.port("vss")
    horizontal(drawing, "met1", strap_x, box.left, y, width=SUPPLY_STUB)
    stack(drawing, strap_x, y, "met1", "met4")
    drawing.pin("met4", 0, 0, SUPPLY_WIDTH, height)
    drawing.label("met4", "vss", strap_x, height / 2)

    # VDD
    drawing.box("met4", width - SUPPLY_WIDTH, 0, width, height)
    strap_x = width - SUPPLY_WIDTH / 2
    _, box, x, _ = opamp.port("vdd")
    vertical(drawing, "met1", x, box.top, supply_y, width=SUPPLY_STUB)
    horizontal(drawing, "met1", x, strap_x, supply_y, width=SUPPLY_STUB)
    stack(drawing, strap_x, supply_y, "met1", "met4")
    _, box, x, _ = bias.port("vdd")
    vdd_y = upper + UPPER_TRACK["vdd"]
    vertical(drawing, "met1", x, box.top, vdd_y, width=SUPPLY_STUB)
    horizontal(drawing, "met1", x, strap_x, vdd_y, width=SUPPLY_STUB)
    stack(drawing, strap_x, vdd_y, "met1", "met4")
    drawing.pin("met4", width - SUPPLY_WIDTH, 0, width, height)
    drawing.label("met4", "vdd", strap_x, height / 2)
    return top


if __name__ == "__main__":
    devices.write(draw_channel, devices.target())
