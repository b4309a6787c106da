#!/usr/bin/env python3
# ==============================================================================
# plot_layout.py   Picture of the drawn second integrator
# ==============================================================================
"""Draws a GDS cell to a PNG with KLayout: plot_layout.py LAYOUT.gds PICTURE.png"""

import sys

import klayout.db as db
import klayout.lay as lay

# ------------------------------------------------------------------------------
# Layers shown
# ------------------------------------------------------------------------------
# Outlines only, which keeps the file small, in the order they are drawn.
LAYERS = [
    ("NWell",     31, 0, 0x8fb08f),
    ("Activ",      1, 0, 0x2e8b57),
    ("GatPoly",    5, 0, 0xc0392b),
    ("Metal1",     8, 0, 0x2f6db5),
    ("Metal2",    10, 0, 0x8e44ad),
    ("Metal3",    30, 0, 0xd35400),
    ("Metal4",    50, 0, 0x16a085),
    ("Metal5",    67, 0, 0x7f8c8d),
    ("MIM",       36, 0, 0x2c3e50),
    ("TopMetal1", 126, 0, 0xb7950b),
]

WIDTH, HEIGHT = 900, 1100


def main(source, target):
    view = lay.LayoutView()
    view.load_layout(source, True)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.clear_layers()
    for name, layer, datatype, colour in LAYERS:
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.frame_color = colour
        props.fill_color = colour
        props.dither_pattern = 1
        props.width = 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    top = view.active_cellview().cell
    view.zoom_box(top.dbbox().enlarged(2.0, 2.0))
    view.save_image(target, WIDTH, HEIGHT)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(*sys.argv[1:])
