#!/usr/bin/env python3
# ------------------------------------------------------------------------
# plot_layout.py  PNG picture of a GDS layout
# ------------------------------------------------------------------------
"""Draws the top cell of a GDS with the kit's layer colours, for datasheets.

    $PYTHON_EXE scripts/plot_layout.py GDS PNG [--title TEXT] [--width 800] [--cell NAME]

Runs on the klayout Python module. PDK_ROOT must point at the kit so that
the IHP layer properties are found; without them KLayout's defaults are used.
"""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# Layers left out of the picture because they cover the devices.
HIDDEN = {(51, 0), (63, 0), (40, 0), (189, 0), (32, 0)}


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--title", default="")
    parser.add_argument("--width", type=int, default=800)
    parser.add_argument("--cell", default="")
    args = parser.parse_args()

    if not args.gds.exists():
        sys.exit(f"{args.gds}: no such file")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.3")
    view.set_config("text-color", "#000000")
    view.set_config("text-font", "0")
    view.set_config("apply-text-trans", "true")
    view.load_layout(str(args.gds), True)
    layout = view.cellview(0).layout()
    if args.cell:
        view.select_cell(layout.cell(args.cell).cell_index(), 0)
    view.max_hier()

    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), LAYER_PROPERTIES)
    if properties.exists():
        view.load_layer_props(str(properties))
    for node in view.each_layer():
        source = node.source_layer, node.source_datatype
        if source in HIDDEN or source[1] not in (0, 25):
            node.visible = False
    area = layout.top_cell().dbbox() if not args.cell else layout.cell(args.cell).dbbox()
    if args.title:
        area = add_title(view, layout, args.cell or layout.top_cell().name, area, args.title)
    area = area.enlarged(area.width() * 0.02, area.width() * 0.02)
    height = max(1, round(args.width * area.height() / area.width()))
    pixels = view.get_pixels_with_options(args.width, height, 0, 0, 0.0, area)
    args.png.parent.mkdir(parents=True, exist_ok=True)
    pixels.write_png(str(args.png))
    print(f"{args.png}: {args.width} x {height} px, {args.png.stat().st_size // 1024} kB")


def add_title(view, layout, name, area, title):
    """A title above the drawing, on a layer of its own in the loaded copy. Returns the area with it."""
    size = area.width() / max(len(title), 12) * 1.4
    layer = layout.layer(255, 0)
    text = db.DText(title, db.DTrans(area.left, area.top + size * 0.6))
    text.size = size
    layout.cell(name).shapes(layer).insert(text)
    node = lay.LayerPropertiesNode()
    node.source = "255/0@1"
    node.fill_color = node.frame_color = 0x000000
    node.visible = True
    view.insert_layer(view.end_layers(), node)
    return db.DBox(area.left, area.bottom, area.right, area.top + size * 1.8)


if __name__ == "__main__":
    main()
