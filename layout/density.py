"""Metal density of a tile against the limits of the kit's density deck."""
import html
import os
import re
import sys

import klayout.db as db

DECK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/drc/met_min_ca_density.lydrc")
LAYERS = {"li1": 67, "m1": 68, "m2": 69, "m3": 70, "m4": 71, "m5": 72}

# The deck takes every datatype of a metal but its labels (5), 10 and its vias (44).
SKIPPED = {5, 10, 44}


def limits(deck):
    """{layer: least clear-area density}, as the deck's checks give them."""
    text = html.unescape(open(deck).read())
    return {name: float(value) for name, value in re.findall(r"if (\w+)_ca_density < ([\d.]+)", text)}


def densities(path, top=None):
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(top) if top else layout.top_cell()
    box = cell.bbox()
    area = box.width() * box.height()
    found = {}
    for name, number in LAYERS.items():
        metal = db.Region()
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            if info.layer == number and info.datatype not in SKIPPED:
                metal.insert(cell.begin_shapes_rec(index))
        found[name] = (metal & db.Region(box)).merged().area() / area
    return box.to_dtype(layout.dbu), found


def main(path, top=None):
    least_clear = limits(DECK)
    box, found = densities(path, top)
    print(f"{path}: {box.width():g} x {box.height():g} um, {box.width() * box.height() / 1e6:.4f} mm2")
    print(f"{'layer':6} {'density':>8} {'limit':>8} {'margin':>8}")
    missed = []
    for name, density in found.items():
        limit = 1 - least_clear[name]
        print(f"{name:6} {density:8.1%} {limit:8.1%} {limit - density:+8.1%}")
        if density > limit:
            missed.append(name)
    print(f"over the limit: {', '.join(missed)}" if missed else "every layer is within its limit")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]))
