"""Render the built LNA GDS to doc/plots/wurx_lna_layout.png."""

import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/wurx_lna.gds"
PNG = "doc/plots/wurx_lna_layout.png"

# SKY130 GDS layer, colour
LAYERS = [
    ((64, 20), 0xB0D0FF),  # nwell
    ((65, 20), 0x40B040),  # diffusion
    ((65, 44), 0xC0A060),  # tap
    ((66, 20), 0xE04040),  # poly
    ((67, 20), 0x9090D0),  # li
    ((68, 20), 0x3060E0),  # metal 1
    ((69, 20), 0xE070E0),  # metal 2
    ((70, 20), 0x40C0C0),  # metal 3
    ((71, 20), 0xE0A020),  # metal 4
    ((89, 44), 0x806040),  # MIM top plate
]


def main():
    layout = db.Layout()
    layout.read(GDS)
    if layout.top_cell() is None:
        sys.exit(f"no top cell in {GDS}")
    view = lay.LayoutView()
    view.load_layout(GDS, False)
    view.max_hier()
    for (layer, datatype), colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    view.save_image(PNG, 2400, max(300, round(2400 * box.height() / box.width())))


if __name__ == "__main__":
    main()
