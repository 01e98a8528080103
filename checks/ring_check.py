# Tap ring continuity check of a primitive's GDS, with KLayout

import argparse
import os
import sys
import tomllib

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
MIM = (36, 0)
POLYRES = (128, 0)

# Every point of a ring's Metal1 over its tap diffusion must lie within
# this distance of a contact, so no stretch of the ring longer than twice
# this goes without one. The ring spaces its contacts at 690 nm at most.
CONTACT_REACH_UM = 0.5

# Device shapes outside every closed ring are listed up to this count
LISTED_DEVICES = 10

GDS_HEADER = b"\x00\x06\x00\x02"


class CheckError(Exception):
    pass


def read_cell(path, name):
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such GDS file")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise CheckError(f"{path}: not a GDS file (no GDS header record)")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"{path}: cannot be read as GDS ({error})")

    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise CheckError(f"{path}: has no cell {name}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise CheckError(f"{path}: holds no cell")
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise CheckError(f"{path}: has {len(tops)} top cells ({names}), name one with --cell")
    return layout, tops[0]


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def holes_of(region):
    hulls = db.Region()
    for polygon in region.each():
        hulls.insert(db.Polygon(list(polygon.each_point_hull())))
    return hulls - region


class Report:
    def __init__(self, cell_name, dbu):
        self.cell_name = cell_name
        self.dbu = dbu
        self.lines = []
        self.failed = False

    def say(self, text, failing=False):
        self.lines.append(f"{self.cell_name}: {text}")
        if failing:
            self.failed = True

    def place(self, box):
        left, bottom = box.left * self.dbu, box.bottom * self.dbu
        right, top = box.right * self.dbu, box.top * self.dbu
        return f"({left:.3f}, {bottom:.3f}) to ({right:.3f}, {top:.3f}) um"


def contact_gaps(band, contacts, reach):
    covered = db.Region()
    for contact in contacts.each():
        own = db.Region(contact)
        near = band & db.Region(contact.bbox().enlarged(reach, reach))
        # Keep only the part reached along the band, not across the hole
        covered += near.interacting(own)
    return band - covered


def check_cell(layout, cell):
    dbu = layout.dbu
    report = Report(cell.name, dbu)
    reach = round(CONTACT_REACH_UM / dbu)

    # Layers, flattened and merged
    activ = flat_region(layout, cell, ACTIV)
    gatpoly = flat_region(layout, cell, GATPOLY)
    contacts = flat_region(layout, cell, CONT)
    metal1 = flat_region(layout, cell, METAL1)
    mim = flat_region(layout, cell, MIM)
    polyres = flat_region(layout, cell, POLYRES)

    device_activ = activ.overlapping(gatpoly)
    tap = activ.not_overlapping(gatpoly)
    devices = [("GatPoly", gatpoly), ("PolyRes", polyres), ("device Activ", device_activ), ("MIM", mim)]
    device_count = sum(region.count() for _, region in devices)

    # Rings, bottom left first so that the order of drawing does not matter
    pieces = sorted(tap.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))
    enclosed = db.Region()
    closed_count = 0
    for number, polygon in enumerate(pieces, start=1):
        ring = db.Region(polygon)
        holes = holes_of(ring)
        band = metal1 & ring
        ring_contacts = contacts.inside(band)
        where = report.place(polygon.bbox())
        count = f"{ring_contacts.count()} contacts"

        if holes.is_empty():
            report.say(f"ring {number} open: {where}, tap diffusion is not a closed loop, {count}", True)
            continue

        area = holes.area() * dbu * dbu
        inside = sum(region.inside(holes).count() for _, region in devices)
        summary = (f"{count}, hole {report.place(holes.bbox())}, enclosed area {area:.6f} um2, "
                   f"{inside} device shapes inside")

        if not (holes - holes_of(band)).is_empty():
            report.say(f"ring {number} open: {where}, Metal1 over the tap diffusion is not a closed loop, "
                       f"{summary}", True)
            continue

        gaps = contact_gaps(band, ring_contacts, reach)
        if not gaps.is_empty():
            report.say(f"ring {number} open: {where}, no contact within {CONTACT_REACH_UM:g} um of "
                       f"{report.place(gaps.bbox())}, {summary}", True)
            continue

        report.say(f"ring {number} closed: {where}, {summary}")
        enclosed += holes
        closed_count += 1

    # Devices
    outside = []
    for label, region in devices:
        for polygon in region.not_inside(enclosed).each():
            outside.append(f"{label} at {report.place(polygon.bbox())}")
    for text in outside[:LISTED_DEVICES]:
        report.say(f"device outside every closed ring: {text}", True)
    if len(outside) > LISTED_DEVICES:
        report.say(f"and {len(outside) - LISTED_DEVICES} more device shapes outside every closed ring", True)

    if not pieces:
        report.say("no tap ring: the cell has no Activ that GatPoly does not cross", True)
    if device_count == 0:
        report.say("no device shapes (GatPoly, PolyRes, Activ under GatPoly or MIM) for a ring to enclose", True)

    open_count = len(pieces) - closed_count
    verdict = "FAIL" if report.failed else "PASS"
    report.say(f"ring check {verdict}, {closed_count} closed and {open_count} open rings, "
               f"{device_count - len(outside)} of {device_count} device shapes inside a closed ring")
    return report


def run_one(path, name):
    label = name or os.path.basename(path)
    try:
        layout, cell = read_cell(path, name)
        report = check_cell(layout, cell)
    except CheckError as error:
        print(f"{label}: ring check ERROR, {error}")
        return False
    except Exception as error:
        print(f"{label}: ring check ERROR, {path}: {type(error).__name__}: {error}")
        return False
    print("\n".join(report.lines))
    return not report.failed


def listed_cells(config):
    try:
        with open(config, "rb") as stream:
            settings = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"{config}: cannot be read ({error})")
    cells = settings.get("library", {}).get("cells")
    if not isinstance(cells, list) or not cells or not all(isinstance(cell, str) for cell in cells):
        raise CheckError(f"{config}: [library] cells is not a list of cell names")
    return cells


def run_config(config, gds_dir):
    try:
        cells = listed_cells(config)
    except CheckError as error:
        print(f"ring check ERROR, {error}")
        print("rings: 0 passed, 1 failed")
        return False
    passed = 0
    for cell in cells:
        if run_one(os.path.join(gds_dir, f"{cell}.gds"), cell):
            passed += 1
    failed = len(cells) - passed
    print(f"rings: {passed} passed, {failed} failed")
    return failed == 0


def main():
    parser = argparse.ArgumentParser(description="Check that closed tap rings enclose every device of a cell.")
    parser.add_argument("gds", nargs="?", help="GDS file to check")
    parser.add_argument("--cell", help="cell to check (default: the file's single top cell)")
    parser.add_argument("--config", help="sign-off configuration whose [library] cells are checked")
    parser.add_argument("--gds-dir", default="build/gds", help="folder of NAME.gds for --config")
    arguments = parser.parse_args()

    if (arguments.gds is None) == (arguments.config is None):
        parser.error("give either a GDS file or --config")
    if arguments.config is not None:
        ok = run_config(arguments.config, arguments.gds_dir)
    else:
        ok = run_one(arguments.gds, arguments.cell)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
