"""Plot one or more drawn blocks to a small PNG, side by side in a row."""
import os
import sys
import tempfile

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
GAP_UM = 10.0
LABEL = (83, 44)


def combine(paths, output):
    """One layout holding each block, bottoms aligned, with its name below it."""
    combined = db.Layout()
    combined.dbu = 0.001
    top = combined.create_cell("blocks")
    label = combined.layer(*LABEL)
    x = 0.0
    for path in paths:
        block = db.Layout()
        block.read(path)
        source = block.top_cell()
        target = combined.create_cell(source.name)
        target.copy_tree(source)
        box = target.dbbox()
        shift = db.DCplxTrans(1.0, 0, False, x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(target.cell_index(), shift))
        top.shapes(label).insert(db.DText(source.name, db.DTrans(x, -6.0)))
        x += box.width() + GAP_UM
    combined.write(output)


def main(png, paths, width=1200):
    with tempfile.TemporaryDirectory() as folder:
        gds = paths[0]
        if len(paths) > 1:
            gds = os.path.join(folder, "blocks.gds")
            combine(paths, gds)
        view = lay.LayoutView()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "true")
        view.load_layout(gds, True)
        view.clear_layers()
        layout = view.cellview(0).layout()
        for (layer, datatype), colour in LAYERS + [(LABEL, 0x000000)]:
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
    main(sys.argv[1], sys.argv[2:])
