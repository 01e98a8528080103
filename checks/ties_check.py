# Metal hookup of every ptap ring and capacitor shield to a net, with KLayout

import argparse
import os
import sys

import klayout.db as db

from ring_check import CheckError, Report, flat_region, read_cell

ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)
MIM = (36, 0)

# Bottom to top, each cut joining the conductor below it to the one above
CONDUCTORS = [
    ("ptap", None),
    ("Metal1", (8, 0)),
    ("Metal2", (10, 0)),
    ("Metal3", (30, 0)),
    ("Metal4", (50, 0)),
    ("Metal5", (67, 0)),
    ("TopMetal1", (126, 0)),
    ("TopMetal2", (134, 0)),
]
CUTS = [
    ("Cont", (6, 0)),
    ("Via1", (19, 0)),
    ("Via2", (29, 0)),
    ("Via3", (49, 0)),
    ("Via4", (66, 0)),
    ("TopVia1", (125, 0)),
    ("TopVia2", (133, 0)),
]

# Magic writes port labels on the metal's layer with this datatype
PIN_DATATYPE = 25

SHIELD_METALS = ("Metal1", "Metal2", "Metal3")


def pin_texts(layout, cell, net):
    """Returns (metal index, point, layer) for every text of net in cell
    itself, on any metal's pin layer."""
    found = []
    for index, (_, layer) in enumerate(CONDUCTORS[1:], start=1):
        text_layer = (layer[0], PIN_DATATYPE)
        layer_index = layout.find_layer(*text_layer)
        if layer_index is None:
            continue
        for shape in cell.shapes(layer_index).each(db.Shapes.STexts):
            if shape.text_string == net:
                found.append((index, shape.text_pos, text_layer))
    return found


def subcells_with_text(layout, cell, net):
    names = set()
    for _, layer in CONDUCTORS[1:]:
        layer_index = layout.find_layer(layer[0], PIN_DATATYPE)
        if layer_index is None:
            continue
        shapes = cell.begin_shapes_rec(layer_index)
        shapes.shape_flags = db.Shapes.STexts
        for item in shapes.each():
            if item.shape().text_string == net and item.cell_index() != cell.cell_index():
                names.add(layout.cell(item.cell_index()).name)
    return sorted(names)


def flood(conductors, cuts, reached):
    """Grows reached, one region per conductor, through the cuts until
    nothing more is added."""
    pairs = list(range(len(cuts)))
    while True:
        before = sum(region.count() for region in reached)
        for i in pairs + pairs[::-1]:
            below, above = i, i + 1
            cut = cuts[i]
            reached[above] = conductors[above].overlapping(cut.overlapping(reached[below]) + reached[above])
            reached[below] = conductors[below].overlapping(cut.overlapping(reached[above]) + reached[below])
        if sum(region.count() for region in reached) == before:
            return reached


def placed_boxes(layout, cell):
    boxes = []
    for instance in cell.each_inst():
        child = layout.cell(instance.cell_index)
        for trans in instance.cell_inst.each_cplx_trans():
            boxes.append((child.bbox().transformed(trans), child.name))
    return boxes


def holder(box, boxes, top_name):
    # The smallest placed box wins where instances overlap
    holding = [(placed.area(), name) for placed, name in boxes if box.inside(placed)]
    if not holding:
        return f"no subcell of {top_name}"
    return min(holding)[1]


def check_cell(layout, cell, net, path):
    dbu = layout.dbu
    report = Report(cell.name, dbu)

    # Pin texts, each on its metal
    texts = pin_texts(layout, cell, net)
    if not texts:
        elsewhere = subcells_with_text(layout, cell, net)
        hint = f", only in subcells {', '.join(elsewhere)}" if elsewhere else ""
        raise CheckError(f"{path}: cell {cell.name} has no text {net} on a metal pin layer "
                         f"(datatype {PIN_DATATYPE}){hint}")

    # Conductors, flattened and merged
    activ = flat_region(layout, cell, ACTIV)
    gatpoly = flat_region(layout, cell, GATPOLY)
    psd = flat_region(layout, cell, PSD)
    nwell = flat_region(layout, cell, NWELL)
    mim = flat_region(layout, cell, MIM)
    ptap = (activ & psd) - nwell - gatpoly
    ptap.merge()
    conductors = [ptap] + [flat_region(layout, cell, layer) for _, layer in CONDUCTORS[1:]]
    cuts = [flat_region(layout, cell, layer) for _, layer in CUTS]

    # Seeds under the pin texts
    reached = [db.Region() for _ in conductors]
    for index, point, text_layer in texts:
        name = CONDUCTORS[index][0]
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        under = [polygon for polygon in conductors[index].interacting(probe).each() if polygon.inside(point)]
        place = f"({point.x * dbu:.3f}, {point.y * dbu:.3f}) um"
        if not under:
            raise CheckError(f"{path}: text {net} at {place} on {text_layer[0]}/{text_layer[1]} lies on no {name}")
        for polygon in under:
            reached[index].insert(polygon)
        report.say(f"pin {net} on {name} at {place}")
    reached = flood(conductors, cuts, reached)

    # Items, tied or not
    items = []
    for polygon in ptap.overlapping(reached[0]).each():
        items.append((polygon, "ptap", True))
    for polygon in ptap.not_overlapping(reached[0]).each():
        items.append((polygon, "ptap", False))
    for index, (name, _) in enumerate(CONDUCTORS):
        if name not in SHIELD_METALS:
            continue
        shields = conductors[index].overlapping(mim)
        for polygon in shields.overlapping(reached[index]).each():
            items.append((polygon, f"shield on {name}", True))
        for polygon in shields.not_overlapping(reached[index]).each():
            items.append((polygon, f"shield on {name}", False))

    # Bottom left first so that the order of drawing does not matter
    items.sort(key=lambda item: (item[0].bbox().bottom, item[0].bbox().left, item[1]))
    boxes = placed_boxes(layout, cell)
    tied_count = 0
    for polygon, kind, tied in items:
        box = polygon.bbox()
        where = f"{kind} at {report.place(box)}, in {holder(box, boxes, cell.name)}"
        if tied:
            tied_count += 1
            report.say(f"tied to {net}: {where}")
        else:
            report.say(f"not tied to {net}: {where}", True)

    if not items:
        report.say(f"nothing to judge: no ptap (Activ inside pSD, outside NWell and GatPoly) and no shield "
                   f"(Metal1 to Metal3 under MIM)", True)

    verdict = "FAIL" if report.failed else "PASS"
    report.say(f"ties check {verdict}, {tied_count} of {len(items)} items tied to {net}")
    return report


def run_one(path, name, net):
    label = name or os.path.basename(path)
    try:
        layout, cell = read_cell(path, name)
        report = check_cell(layout, cell, net, path)
    except CheckError as error:
        print(f"{label}: ties check ERROR, {error}")
        return False
    except Exception as error:
        print(f"{label}: ties check ERROR, {path}: {type(error).__name__}: {error}")
        return False
    print("\n".join(report.lines))
    return not report.failed


def main():
    parser = argparse.ArgumentParser(description="Check that the metal of a net reaches every ptap tap and shield.")
    parser.add_argument("gds", nargs="+", help="GDS files to check")
    parser.add_argument("--cell", help="cell to check in each file (default: the file's single top cell)")
    parser.add_argument("--net", default="VSS", help="net whose pin text starts the trace (default: VSS)")
    arguments = parser.parse_args()

    passed = 0
    for path in arguments.gds:
        if run_one(path, arguments.cell, arguments.net):
            passed += 1
    failed = len(arguments.gds) - passed
    print(f"ties: {passed} passed, {failed} failed")
    return 0 if failed == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
