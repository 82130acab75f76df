#!/usr/bin/env python3
# =============================================================================
# plot.py    renders the drawn core to a PNG for the datasheet
# =============================================================================
"""Usage: plot.py LAYOUT.gds OUT.png [WIDTH_PX]"""

import sys

import klayout.lay as lay

# GDS layer, colour and fill of each layer drawn, bottom first
LAYERS = [
    ((64, 18), 0x8080ff, 1),  # deep n-well
    ((64, 20), 0x40a040, 1),  # n-well
    ((65, 20), 0x30c030, 0),  # diffusion
    ((65, 44), 0xa07030, 0),  # tap
    ((66, 20), 0xd03030, 0),  # poly
    ((66, 13), 0xff9000, 0),  # high-resistance poly marker
    ((67, 20), 0x9050c0, 2),  # local interconnect
    ((68, 20), 0x3070ff, 2),  # metal1
    ((69, 20), 0xe040e0, 2),  # metal2
    ((70, 20), 0x20b0b0, 2),  # metal3
    ((89, 44), 0x606060, 3),  # MIM
    ((71, 20), 0xc0c000, 3),  # metal4
]


def main(argv):
    gds, png = argv[1], argv[2]
    width = int(argv[3]) if len(argv) > 3 else 500

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour, style in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = style
        props.transparent = True
        view.insert_layer(view.end_layers(), props)

    box = view.active_cellview().cell.dbbox()
    height = int(width * box.height() / box.width())
    view.zoom_box(box.enlarged(1.0, 1.0))
    view.save_image(png, width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
