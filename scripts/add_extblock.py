#!/usr/bin/env python3
"""Add EXTBlock (111/0) over every p+ poly resistor of a GDS file, in place."""

import sys

import klayout.db as db

GATPOLY = (5, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

# Rppd.d asks for 180 nm around the whole resistor poly, heads included.
# Gaps under EXTB.b (310 nm) between neighbours are closed.
ENCLOSURE = 180
SPACE = 310


def fail(message):
    print(f"add_extblock: {message}", file=sys.stderr)
    sys.exit(1)


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def main(argv):
    if len(argv) != 2:
        fail("usage: add_extblock.py FILE.gds")
    path = argv[1]

    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        fail(f"cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{path} has {len(tops)} top cells, not one")
    top = tops[0]
    dbu_nm = layout.dbu * 1000
    if abs(dbu_nm - round(dbu_nm)) > 1e-9:
        fail(f"{path} has a database unit of {layout.dbu} um, not a whole number of nm")
    step = round(dbu_nm)

    # A p+ poly resistor is PolyRes under SalBlock and pSD, and its poly
    # is every GatPoly or PolyRes shape joined to that body.
    body = region(layout, top, POLYRES) & region(layout, top, SALBLOCK) & region(layout, top, PSD)
    poly = (region(layout, top, GATPOLY) + region(layout, top, POLYRES)).merged()
    resistors = poly.interacting(body)
    if resistors.is_empty():
        fail(f"{path} holds no p+ poly resistor (PolyRes under SalBlock and pSD)")

    half_space = SPACE // 2 // step
    block = resistors.sized(ENCLOSURE // step).sized(half_space).sized(-half_space)
    block = (block + region(layout, top, EXTBLOCK)).merged()

    target = layout.layer(*EXTBLOCK)
    top.shapes(target).clear()
    top.shapes(target).insert(block)

    try:
        layout.write(path)
    except Exception as error:
        fail(f"cannot write {path}: {error}")


if __name__ == "__main__":
    main(sys.argv)
