#!/usr/bin/env python3
"""Read the resistor bodies of a GDS back: their count, how many lack EXTBlock
by MARGIN nm around their poly, and their sizes in nm."""

import sys

import klayout.db as db


def layer_region(layout, cell, layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def main(argv):
    if len(argv) != 3 or not argv[2].isdigit():
        sys.exit("usage: gds_resistors.py FILE.gds MARGIN_NM")
    path, margin = argv[1], int(argv[2])

    layout = db.Layout()
    layout.read(path)
    if len(layout.top_cells()) != 1:
        sys.exit(f"{path} has {len(layout.top_cells())} top cells")
    top = layout.top_cell()
    step = round(layout.dbu * 1000)
    if margin % step:
        sys.exit(f"margin {margin} nm is off the {step} nm database grid")

    bodies = layer_region(layout, top, 128, 0).merged()
    poly = (layer_region(layout, top, 5, 0) + layer_region(layout, top, 128, 0)).merged()
    block = layer_region(layout, top, 111, 0).merged()
    if bodies.is_empty():
        sys.exit(f"{path} has no PolyRes body")

    uncovered = 0
    sizes = set()
    for body in bodies.each():
        resistor = poly.interacting(db.Region(body))
        if not (resistor.sized(margin // step) - block).is_empty():
            uncovered += 1
        box = body.bbox()
        sizes.add(f"{box.width() * step}x{box.height() * step}")
    print(f"bodies {bodies.count()} uncovered {uncovered} sizes {','.join(sorted(sizes))}")


if __name__ == "__main__":
    main(sys.argv)
