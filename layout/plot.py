"""Renders each drawn cell and the channel macro from the built GDS into a PNG for the documents."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

CELLS = ("mudprobe_opamp", "mudprobe_clamp", "mudprobe_bias", "mudprobe_divider", "mudprobe")
WIDTH = 900
HEIGHT = 760


def layer_properties():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not path.is_file():
        raise SystemExit(f"layer properties {path} not found")
    return path


def render(gds, png, properties):
    if not gds.is_file():
        raise SystemExit(f"{gds} not found; run make build first")
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), WIDTH, HEIGHT)


def main(gds_folder, target):
    properties = layer_properties()
    Path(target).mkdir(parents=True, exist_ok=True)
    for cell in CELLS:
        render(Path(gds_folder) / f"{cell}.gds", Path(target) / f"layout_{cell}.png", properties)


if __name__ == "__main__":
    main(*(sys.argv[1:3] if len(sys.argv) > 2 else ("build/gds", "doc")))
