import sys
from pathlib import Path

import klayout.db as db

from devices import LABEL, LAYER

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


def labels(layout, cell, layer):
    """The macro's labels on one metal, as (name, point) in database units."""
    if layer not in LABEL:
        return []
    index = layout.find_layer(*LABEL[layer])
    if index is None:
        return []
    found = []
    for shape in cell.begin_shapes_rec(index).each():
        if shape.shape().is_text():
            text = shape.shape().text.transformed(shape.trans())
            found.append((text.string, text.bbox().center()))
    return found


def joins(layout, macro, placement):
    """Labels on the metal that meets across two macros, the second at placement: the nets that the tiling joins."""
    moved = placement.to_itrans(layout.dbu)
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
        names = sorted({name for name, point in labels(layout, macro, layer)
                        if touching.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count()})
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
