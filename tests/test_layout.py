from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds"
WELLS = {"mudprobe_opamp": 2, "mudprobe_clamp": 1}

LAYERS = {
    "nwell": (64, 20), "tap": (65, 44), "psdm": (94, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
}
MET1_LABEL = (68, 5)

# The slit that breaks a ring, from a well's top edge up through the ring over it.
SLIT_WIDTH = 1.0
SLIT_HEIGHT = 3.0


def read(path):
    assert path.is_file(), f"{path} is missing; make build draws it"
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))


def wells(layout, cell):
    return list(region(layout, cell, "nwell").merged().each())


def ptaps(layout, cell):
    return ((region(layout, cell, "tap") & region(layout, cell, "psdm")) - region(layout, cell, "nwell")).merged()


def vss_holes(layout, cell):
    """Holes of the merged p-tap (tap under psdm, outside the wells) whose polygon is wired to the vss label."""
    extraction = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    drawn = {name: extraction.make_layer(layout.layer(*layer), name) for name, layer in LAYERS.items()}
    labels = extraction.make_text_layer(layout.layer(*MET1_LABEL), "met1_label")
    ptap = (drawn["tap"] & drawn["psdm"]) - drawn["nwell"]
    extraction.register(ptap, "ptap")

    # P-tap up to met1
    chain = [ptap] + [drawn[name] for name in ("licon", "li", "mcon", "met1")]
    for layer in chain:
        extraction.connect(layer)
    for lower, upper in zip(chain, chain[1:]):
        extraction.connect(lower, upper)
    extraction.connect(drawn["met1"], labels)
    extraction.extract_netlist()

    # A licon on the polygon names its net
    licon = region(layout, cell, "licon")
    holes = []
    for polygon in ptaps(layout, cell).each():
        cuts = licon & db.Region(polygon)
        if polygon.holes() == 0 or cuts.is_empty():
            continue
        net = extraction.probe_net(drawn["licon"], next(cuts.each()).bbox().center())
        if net is None or net.name != "vss":
            continue
        holes += [db.Region(db.Polygon(list(polygon.each_point_hole(index)))) for index in range(polygon.holes())]
    return holes


def unringed(layout, cell):
    """Boxes of the n-wells that lie in no hole of a p-tap ring on vss."""
    holes = vss_holes(layout, cell)
    return [well.bbox() for well in wells(layout, cell)
            if not any((db.Region(well) - hole).is_empty() for hole in holes)]


def cut_ring(source, target, well):
    """Copies a cell's GDS with a slit of tap erased across the ring over the middle of a well's top edge."""
    layout, cell = read(source)
    box = well.bbox()
    half = round(SLIT_WIDTH / 2 / layout.dbu)
    slit = db.Box(box.center().x - half, box.top, box.center().x + half, box.top + round(SLIT_HEIGHT / layout.dbu))
    shapes = cell.shapes(layout.layer(*LAYERS["tap"]))
    kept = db.Region(shapes) - db.Region(slit)
    shapes.clear()
    shapes.insert(kept)
    layout.write(str(target))


# RINGS AS BUILT

@pytest.mark.parametrize("name", WELLS)
def test_every_well_lies_in_a_ring_on_vss(name):
    layout, cell = read(GDS / f"{name}.gds")

    assert len(wells(layout, cell)) == WELLS[name]
    assert unringed(layout, cell) == []


# BROKEN RINGS

@pytest.mark.parametrize("name", WELLS)
def test_a_cut_ring_is_found(name, tmp_path):
    layout, cell = read(GDS / f"{name}.gds")

    for index, well in enumerate(wells(layout, cell)):
        copy = tmp_path / f"{name}_cut{index}.gds"
        cut_ring(GDS / f"{name}.gds", copy, well)

        assert unringed(*read(copy)) == [well.bbox()]
