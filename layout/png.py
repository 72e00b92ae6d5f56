"""Writes doc/core_layout.png from build/layout/core.gds: the drawn core, metals and devices, at a small size."""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYERS = [          # layer, datatype, colour
    (1, 0, 0x40c040),       # Activ
    (31, 0, 0x8080ff),      # NWell
    (5, 0, 0xff4040),       # GatPoly
    (8, 0, 0x4060ff),       # Metal1
    (10, 0, 0xc060c0),      # Metal2
    (30, 0, 0x40c0c0),      # Metal3
    (50, 0, 0xc0c040),      # Metal4
    (67, 0, 0xff9040),      # Metal5
    (36, 0, 0xffffff),      # MIM
    (126, 0, 0xa0a0a0),     # TopMetal1
]


def main(gds, png, width=900):
    layout = db.Layout()
    layout.read(str(gds))
    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.create_layout(False)
    view.active_cellview().layout().assign(layout)
    view.active_cellview().cell = layout.top_cell()
    for layer, datatype, colour in LAYERS:
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    view.save_image(str(png), width, int(width * box.height() / box.width()))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/layout/core.gds",
         sys.argv[2] if len(sys.argv) > 2 else ROOT / "doc/core_layout.png")
