"""Draws a drawn block's GDS into a PNG, 1600 pixels wide unless given: plot.py GDS PNG [WIDTH]."""
import sys

import klayout.db as db
import klayout.lay as lay

# layer, datatype, colour
LAYERS = [
    ((64, 20), 0x60c060),   # nwell
    ((65, 20), 0x00a000),   # diffusion
    ((66, 20), 0xd00000),   # poly
    ((67, 20), 0x8080ff),   # li
    ((68, 20), 0x0050ff),   # metal1
    ((69, 20), 0xff60ff),   # metal2
    ((70, 20), 0x00c0c0),   # metal3
    ((89, 44), 0xffd000),   # capm
    ((71, 20), 0xa06000),   # metal4
]


def main(gds, png, width=1600):
    width = int(width)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    layout = view.active_cellview().layout()
    for (layer, datatype), colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    if layout.top_cell() is None:
        sys.exit(f"{gds}: no top cell")
    box = layout.top_cell().dbbox()
    view.save_image(png, width, max(200, round(width * box.height() / box.width())))


if __name__ == "__main__":
    main(*sys.argv[1:4])
