#!/usr/bin/env python3
"""Plot of the drawn core for the datasheet: make layout-png."""

import json
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds" / "core.gds"
BLOCKS = ROOT / "build" / "gds" / "core.blocks.json"
PNG = ROOT / "doc" / "layout.png"
NAMES = {"xmirror": "mirror", "xrref": "R_REF", "xcsw": "C_SW", "xamp": "amp", "xvco": "VCO"}
LAYERS = [  # layer, datatype, colour
    (64, 20, 0x8080ff), (65, 20, 0x00c000), (66, 20, 0xff4040), (86, 20, 0xc0a000),
    (79, 20, 0xc06000), (68, 20, 0x4060ff), (69, 20, 0xe040e0), (70, 20, 0x40c0c0),
    (89, 44, 0x606060), (71, 20, 0xa0a0ff), (200, 0, 0x000000),
]


def main():
    layout = db.Layout()
    layout.read(str(GDS))
    top = layout.top_cell()
    text_layer = layout.layer(200, 0)
    for block, (x0, y0, x1, y1) in json.loads(BLOCKS.read_text()).items():
        if block in NAMES:
            spot = db.DTrans(db.DVector((x0 + x1) / 2, (y0 + y1) / 2))
            top.shapes(text_layer).insert(db.DText(NAMES[block], spot, 24.0, 0))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("apply-text-trans", "true")
    view.set_config("default-text-size", "24")
    view.set_config("text-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("cell-box-visible", "false")
    index = view.show_layout(layout, False)
    view.clear_layers()
    for layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0 if layer != 89 else 2
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(PNG), 600, 1200)
    print(f"{PNG.relative_to(ROOT)}: {PNG.stat().st_size // 1024} kB")


if __name__ == "__main__":
    sys.exit(main())
