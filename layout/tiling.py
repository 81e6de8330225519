import sys
from pathlib import Path

import klayout.db as db

from channel import ports
from devices import LAYER

# TILINGS
# Channels stack in a column at the macro's height, upright or flipped about the x axis as the
# LEF's SYMMETRY X allows, and stand side by side only with ROW_GAP between them, the met3 and
# met4 spacing that their edge pins and supply straps need.
ROW_GAP = 0.3
CONDUCTORS = ("li", "met1", "met2", "met3", "met4", "met5")


def placements(width, height):
    """The second macro's placement of each tiling, in um, beside one at the origin."""
    return {
        "column": db.DCplxTrans(1, 0, False, 0, height),
        "column_flipped": db.DCplxTrans(1, 0, True, 0, 2 * height),
        "row": db.DCplxTrans(1, 0, False, width + ROW_GAP, 0),
    }


def spot(point, dbu):
    """A region of one database unit around a label's place."""
    return db.Region(db.DBox(point, point).enlarged(dbu, dbu).to_itype(dbu))


def joins(layout, macro, placement):
    """The macro's pins on metal that meets across two macros, the second at placement."""
    moved = placement.to_itrans(layout.dbu)
    pins = ports(macro)
    found = {}
    for layer in CONDUCTORS:
        index = layout.find_layer(*LAYER[layer])
        if index is None:
            continue
        mine = db.Region(macro.begin_shapes_rec(index)).merged()
        theirs = mine.transformed(moved)
        touching = mine.interacting(theirs)
        if touching.is_empty():
            continue
        names = sorted(name for name, (metal, _, point) in pins.items()
                       if metal == layer and not touching.interacting(spot(point, layout.dbu)).is_empty())
        found[layer] = names or ["unlabelled metal"]
    return found


def build(macro_gds, folder):
    folder.mkdir(parents=True, exist_ok=True)
    source = db.Layout()
    source.read(str(macro_gds))
    macro = source.top_cell()
    box = macro.dbbox()
    report = []
    for name, placement in placements(box.width(), box.height()).items():
        layout = db.Layout()
        layout.dbu = source.dbu
        top = layout.create_cell("tiling")
        copy = layout.create_cell(macro.name)
        copy.copy_tree(macro)
        top.insert(db.DCellInstArray(copy.cell_index(), db.DTrans()))
        top.insert(db.DCellInstArray(copy.cell_index(), placement))
        layout.write(str(folder / f"{name}.gds"))
        met = joins(source, macro, placement)
        text = ", ".join(f"{layer} {' '.join(nets)}" for layer, nets in met.items()) or "none"
        report.append(f"{name}: {box.width():.3f} x {box.height():.3f} um macros, joined metal: {text}")
    return report


if __name__ == "__main__":
    gds_folder, target = Path(sys.argv[1]), Path(sys.argv[2])
    print("\n".join(build(gds_folder / "mudprobe.gds", target)))
