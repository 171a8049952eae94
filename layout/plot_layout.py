"""Plot the drawn rectifier core to a small PNG."""
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, colour
LAYERS = [
    ((64, 18), 0x9d9d9d),   # deep n-well
    ((64, 20), 0x7fc97f),   # n-well
    ((65, 20), 0x2ca02c),   # diffusion
    ((65, 44), 0x2ca02c),   # tap
    ((66, 20), 0xd62728),   # poly
    ((67, 20), 0x8c564b),   # local interconnect
    ((68, 20), 0x1f77b4),   # metal1
    ((69, 20), 0xe377c2),   # metal2
    ((70, 20), 0x17becf),   # metal3
    ((89, 44), 0xbcbd22),   # MIM top plate
    ((71, 20), 0xff7f0e),   # metal4
]


def main(gds, png, width=1200):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.clear_layers()
    layout = view.cellview(0).layout()
    for (layer, datatype), colour in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 5
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = int(width * box.height() / box.width()) + 1
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
