# Draws the ring check's test layouts as GDS into a given folder

import os
import random

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
POLYRES = (128, 0)

# Same ring as lub::ring, in nm
RING_WIDTH = 300
RING_GAP = 600
CONTACT_PITCH = 345


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2, cell=None):
        target = cell or self.cell
        target.shapes(self.layout.layer(*layer)).insert(db.Box(x1, y1, x2, y2))

    def contact(self, x, y):
        self.box(CONT, x - 80, y - 80, x + 80, y + 80)

    def write(self, folder, file_name=None):
        path = os.path.join(folder, file_name or f"{self.cell.name}.gds")
        self.layout.write(path)
        return path


def spread(first, last, pitch):
    span = last - first
    count = span // pitch
    if count == 0:
        return [first]
    return [first + (span * i // count) // 5 * 5 for i in range(count)] + [last]


def device(drawing, x, y):
    """An NMOS finger 2 um by 1 um at (x, y), gate in the middle. Returns its extent."""
    drawing.box(ACTIV, x, y, x + 2000, y + 1000)
    drawing.box(GATPOLY, x + 900, y - 180, x + 1100, y + 1180)
    return [x, y - 180, x + 2000, y + 1180]


def ring(drawing, extent, leave_out=None, right_end=RING_WIDTH, bottom_xs=None, metal_cut=None, gap=RING_GAP):
    """Draws a ptap ring side by side as lub::ring does, gap outside
    extent, and returns its inner edges.

    leave_out names a side drawn without diffusion, Metal1 or contacts.
    right_end is how far the right side, drawn last, reaches down into the
    bottom side (300 at a whole corner, negative for a gap). bottom_xs
    replaces the contact centres of the bottom side, and metal_cut is an
    x span where the top side's Metal1 is left out.
    """
    left, bottom, right, top = extent
    x1 = left - gap - RING_WIDTH
    y1 = bottom - gap - RING_WIDTH
    x2 = right + gap + RING_WIDTH
    y2 = top + gap + RING_WIDTH
    half = RING_WIDTH // 2
    width = RING_WIDTH

    diffusion = {
        "bottom": (x1, y1, x2, y1 + width),
        "top": (x1, y2 - width, x2, y2),
        "left": (x1, y1, x1 + width, y2),
        "right": (x2 - width, y1 + width - right_end, x2, y2),
    }
    metal = {
        "bottom": (x1 + 20, y1 + 20, x2 - 20, y1 + 280),
        "top": (x1 + 20, y2 - 280, x2 - 20, y2 - 20),
        "left": (x1 + 20, y1 + 20, x1 + 280, y2 - 20),
        "right": (x2 - 280, y1 + 280 - right_end, x2 - 20, y2 - 20),
    }
    xs = spread(x1 + half, x2 - half, CONTACT_PITCH)
    ys = spread(y1 + half, y2 - half, CONTACT_PITCH)
    contacts = {
        "bottom": [(x, y1 + half) for x in (bottom_xs or xs)],
        "top": [(x, y2 - half) for x in xs],
        "left": [(x1 + half, y) for y in ys[1:-1]],
        "right": [(x2 - half, y) for y in ys[1:-1]],
    }

    for side in ("bottom", "top", "left", "right"):
        if side == leave_out:
            continue
        drawing.box(ACTIV, *diffusion[side])
        if side == "top" and metal_cut:
            a, b, c, d = metal[side]
            drawing.box(METAL1, a, b, metal_cut[0], d)
            drawing.box(METAL1, metal_cut[1], b, c, d)
        else:
            drawing.box(METAL1, *metal[side])
        for x, y in contacts[side]:
            drawing.contact(x, y)
    drawing.box(PSD, x1 - 30, y1 - 30, x2 + 30, y2 + 30)
    return [x1 + width, y1 + width, x2 - width, y2 - width]


def write_cases(folder):
    """Writes every case and returns {name: (path, facts)}."""
    cases = {}

    def add(name, drawing, **facts):
        cases[name] = (drawing.write(folder), facts)

    drawing = Drawing("clean")
    inner = ring(drawing, device(drawing, 0, 0))
    add("clean", drawing, inner=inner)

    drawing = Drawing("segment_missing")
    ring(drawing, device(drawing, 0, 0), leave_out="right")
    add("segment_missing", drawing)

    drawing = Drawing("ends_overlap")
    ring(drawing, device(drawing, 0, 0), right_end=5)
    add("ends_overlap", drawing)

    drawing = Drawing("ends_apart")
    ring(drawing, device(drawing, 0, 0), right_end=-5)
    add("ends_apart", drawing)

    # Two rings side by side, the right one open, in both drawing orders
    for name, order in (("two_broken_first", ("right", "left")), ("two_broken_second", ("left", "right"))):
        drawing = Drawing(name)
        for side in order:
            if side == "left":
                ring(drawing, device(drawing, 0, 0))
            else:
                ring(drawing, device(drawing, 6000, 0), leave_out="top")
        add(name, drawing)

    # An open inner ring inside a closed outer one
    drawing = Drawing("nested_inner_open")
    extent = device(drawing, 0, 0)
    inner = ring(drawing, extent, leave_out="left")
    ring(drawing, [inner[0] - RING_WIDTH, inner[1] - RING_WIDTH, inner[2] + RING_WIDTH, inner[3] + RING_WIDTH])
    add("nested_inner_open", drawing)

    drawing = Drawing("device_outside")
    ring(drawing, device(drawing, 0, 0))
    device(drawing, 5000, 0)
    add("device_outside", drawing)

    # A resistor body drawn on PolyRes alone, outside the ring
    drawing = Drawing("resistor_outside")
    ring(drawing, device(drawing, 0, 0))
    drawing.box(POLYRES, 5000, 0, 5500, 3000)
    add("resistor_outside", drawing)

    drawing = Drawing("no_ring")
    device(drawing, 0, 0)
    add("no_ring", drawing)

    drawing = Drawing("no_device")
    ring(drawing, [0, 0, 2000, 1000])
    add("no_device", drawing)

    drawing = Drawing("metal_cut")
    ring(drawing, device(drawing, 0, 0), metal_cut=(500, 1000))
    add("metal_cut", drawing)

    # Bottom contacts with 1000 nm and 1005 nm between two of them. The
    # ring runs from x = -900 to 2900, so its bottom centre line spans
    # -750 to 2750.
    for name, gap in (("contact_gap_limit", 1000), ("contact_gap_over", 1005)):
        drawing = Drawing(name)
        first = spread(-750, 0, CONTACT_PITCH)
        second = spread(160 + gap, 2750, CONTACT_PITCH)
        ring(drawing, device(drawing, 0, 0), bottom_xs=first + second)
        add(name, drawing, gap=gap)

    # A 1100 nm gap in the bottom contacts of a ring around a poly body,
    # 100 nm away. The top contacts are 490 nm from the bottom Metal1,
    # across the hole.
    drawing = Drawing("contact_gap_across_hole")
    drawing.box(GATPOLY, 0, 0, 2000, 200)
    first = spread(-250, 200, CONTACT_PITCH)
    second = spread(1460, 2250, CONTACT_PITCH)
    ring(drawing, [0, 0, 2000, 200], bottom_xs=first + second, gap=100)
    add("contact_gap_across_hole", drawing)

    # Two top cells, one of them clean
    drawing = Drawing("clean_a")
    ring(drawing, device(drawing, 0, 0))
    other = drawing.layout.create_cell("clean_b")
    other.shapes(drawing.layout.layer(*ACTIV)).insert(db.Box(0, 0, 1000, 1000))
    add("two_tops", drawing)

    # Garbled files: random bytes, and a clean GDS cut short
    path = os.path.join(folder, "random.gds")
    with open(path, "wb") as stream:
        stream.write(random.Random(7).randbytes(4000))
    cases["random"] = (path, {})
    with open(cases["clean"][0], "rb") as stream:
        whole = stream.read()
    path = os.path.join(folder, "truncated.gds")
    with open(path, "wb") as stream:
        stream.write(whole[: len(whole) // 2])
    cases["truncated"] = (path, {})
    path = os.path.join(folder, "empty.gds")
    open(path, "wb").close()
    cases["empty"] = (path, {})

    return cases
