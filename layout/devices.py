import sys
from pathlib import Path

import klayout.db as db

# LAYERS
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "polyres": (66, 13), "via4": (71, 44), "met5": (72, 20),
}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
PIN = {"met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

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
RING_SPACE = 0.3        # n-well to p-tap ring, over the kit's 0.13
RING_CUT_GAP = 0.2      # a ring's side contacts stop short of its corners

SOURCE_DRAIN = DIFF_ENCLOSURE + CONTACT + GATE_SPACE


# RES_HIGH_PO UNIT
RESISTOR_WIDTH = 1.41
RESISTOR_LENGTH = 20
RESISTOR_HEAD = 2.16    # Magic reads a shorter head as part of the body
RESISTOR_PITCH = 2.65   # closer units need their rpm, psdm and npc merged


def snap(value):
    return round(value / GRID) * GRID


def midpoint(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


def width(l, gates):
    """Diffusion length of a row of gates, as the mos primitive draws it."""
    return 0.12 + (gates + 1) * 0.17 + gates * (l + 0.16)


# WIRING
# Small vias, met2 tracks and met3 buses, as the leaves' arrays use them.

def via1(drawing, x, y):
    drawing.via(x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def via2(drawing, x, y):
    drawing.via(x - 0.185, y - 0.185, x + 0.185, y + 0.185, levels=("via2",))


def track(drawing, x1, x2, y):
    drawing.box("met2", x1, y - 0.16, x2, y + 0.16)


def bus(drawing, x, y1, y2):
    drawing.box("met3", x - 0.25, y1, x + 0.25, y2)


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

    def pin(self, layer, x1, y1, x2, y2):
        """Pin-purpose box, which Magic writes as the whole pin where vias split the metal under a label."""
        index = self.layout.layer(*PIN[layer])
        self.cell.shapes(index).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))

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
                  "via3": ("met3", "met4", 0.2, 0.4, 0.09),
                  "via4": ("met4", "met5", 0.8, 1.6, 0.31)}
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

    def ring(self, x1, y1, x2, y2, width, sides="lbrt"):
        """A p-tap ring of the given width around the box (x1, y1, x2, y2), contacted to met1 along every side.

        A side left out of `sides` (left, bottom, right, top) is a p-tap strip drawn elsewhere,
        which the drawn sides overlap. Returns the ring's outer box.
        """
        outer = (x1 - width, y1 - width, x2 + width, y2 + width)
        spans = {"l": (outer[0], outer[1], x1, outer[3]), "b": (outer[0], outer[1], outer[2], y1),
                 "r": (x2, outer[1], outer[2], outer[3]), "t": (outer[0], y2, outer[2], outer[3])}
        for side in sides:
            left, bottom, right, top = spans[side]
            self.box("tap", left, bottom, right, top)
            self.box("psdm", left - IMPLANT_ENCLOSURE, bottom - IMPLANT_ENCLOSURE,
                     right + IMPLANT_ENCLOSURE, top + IMPLANT_ENCLOSURE)
            self.box("li", left, bottom, right, top)
            self.box("met1", left, bottom, right, top)

            # Strips take the contacts at the corners, and columns stop short of them. A strip
            # that meets another's column stops short too, so the two rows of cuts never crowd.
            if side in "bt":
                start = (left if "l" in sides else x1) + RING_CUT_GAP
                end = (right if "r" in sides else x2) - RING_CUT_GAP
                cuts = (start, bottom + DIFF_ENCLOSURE, end, top - DIFF_ENCLOSURE)
            else:
                cuts = (left + DIFF_ENCLOSURE, y1 + RING_CUT_GAP, right - DIFF_ENCLOSURE, y2 - RING_CUT_GAP)
            self.cuts("licon", *cuts, CONTACT, CONTACT_PITCH)
            self.cuts("mcon", *cuts, CONTACT, CONTACT_PITCH)
        return outer

    def mim(self, x, y, w, l):
        """A MIM capacitor with its lower-left capm corner at (x, y); met4 top and met3 bottom boxes returned."""
        bottom = self.box("met3", x - 0.14, y - 0.14, x + w + 0.14, y + l + 0.14)
        self.box("capm", x, y, x + w, y + l)
        self.cuts("via3", x + 0.14, y + 0.14, x + w - 0.14, y + l - 0.14, 0.2, 0.4)
        top = self.box("met4", x, y, x + w, y + l)
        return top, bottom

    def resistor(self, x, y):
        """A res_high_po unit standing upright, lower-left corner of its poly at (x, y).

        Returns the met1 boxes of the lower and upper heads and the outline of its implants.
        """
        top = y + 2 * RESISTOR_HEAD + RESISTOR_LENGTH
        right = x + RESISTOR_WIDTH
        self.box("poly", x, y, right, top)
        self.box("polyres", x, y + RESISTOR_HEAD, right, top - RESISTOR_HEAD)
        outline = self.box("rpm", x - 0.2, y - 0.2, right + 0.2, top + 0.2)
        self.box("psdm", x - 0.2, y - 0.2, right + 0.2, top + 0.2)
        self.box("npc", x - 0.095, y - 0.095, right + 0.095, top + 0.095)
        heads = []
        for bottom in (y, top - RESISTOR_HEAD):
            slot_bottom, slot_top = bottom + 0.08, bottom + RESISTOR_HEAD - 0.08
            for left in (x + 0.08, right - 0.27):
                self.box("licon", left, slot_bottom, left + 0.19, slot_top)
            self.box("li", x, bottom, right, bottom + RESISTOR_HEAD)
            self.cuts("mcon", x + 0.06, slot_bottom, right - 0.06, slot_top, CONTACT, CONTACT_PITCH)
            heads.append(self.box("met1", x, bottom + 0.02, right, bottom + RESISTOR_HEAD - 0.02))
        return heads[0], heads[1], outline


def write(draw, target):
    """Draws one cell into a layout of its own and writes it to target/CELL.gds."""
    target = Path(target)
    target.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = draw(layout)
    layout.write(str(target / f"{cell.name}.gds"))


def target():
    return sys.argv[1] if len(sys.argv) > 1 else "build/gds"
