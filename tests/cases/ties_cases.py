# Draws the ties check's test layouts as GDS into a given folder

import os

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
MIM = (36, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
METAL1_PIN = (8, 25)
METAL4_PIN = (50, 25)
TOPMETAL2_PIN = (134, 25)

TOP = "ldo_bias"
PARTS = ["ldo_mn9", "ldo_mn11", "ldo_bias_n"]
PITCH = 6000

# Ring of each part, in its own coordinates, in nm
RING = (-900, -1080, 2900, 2080)
RING_WIDTH = 300

# Metal4 rails of the top cell
VSS_RAIL = (-1500, -3000, 23000, -2500)
VDD_RAIL = (-1500, 3000, 23000, 3500)
VSS_TEXT = (-1000, -2750)

# Shield of the capacitor array, placed at x = 18 um
ARRAY_X = 18000
SHIELD = (0, 0, 4000, 4000)


class Drawing:
    def __init__(self, top=TOP):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top)

    def box(self, layer, x1, y1, x2, y2, cell=None):
        target = cell or self.top
        target.shapes(self.layout.layer(*layer)).insert(db.Box(x1, y1, x2, y2))

    def text(self, layer, string, x, y, cell=None):
        target = cell or self.top
        target.shapes(self.layout.layer(*layer)).insert(db.Text(string, db.Trans(db.Vector(x, y))))

    def cut(self, layer, x, y, size=190, cell=None):
        half = size // 2
        self.box(layer, x - half, y - half, x + half, y + half, cell)

    def cell(self, name):
        return self.layout.create_cell(name)

    def place(self, child, x, y=0, columns=1):
        trans = db.Trans(db.Vector(x, y))
        if columns == 1:
            self.top.insert(db.CellInstArray(child.cell_index(), trans))
        else:
            self.top.insert(db.CellInstArray(child.cell_index(), trans, db.Vector(PITCH, 0), db.Vector(0, 0),
                                             columns, 1))

    def write(self, folder, name):
        path = os.path.join(folder, f"{name}.gds")
        self.layout.write(path)
        return path


def ring(drawing, cell=None, contacts=True, nwell=False, x=0):
    """A closed ptap ring around RING's hole moved right by x, as the
    part's body tap."""
    x1, y1, x2, y2 = RING[0] + x, RING[1], RING[2] + x, RING[3]
    width = RING_WIDTH
    sides = [(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
             (x1, y1 + width, x1 + width, y2 - width), (x2 - width, y1 + width, x2, y2 - width)]
    for a, b, c, d in sides:
        drawing.box(ACTIV, a, b, c, d, cell)
        drawing.box(PSD, a - 30, b - 30, c + 30, d + 30, cell)
        drawing.box(METAL1, a + 20, b + 20, c - 20, d - 20, cell)
    if contacts:
        half = width // 2
        for column in range(x1 + half, x2 - half + 1, 500):
            drawing.cut(CONT, column, y1 + half, 160, cell)
            drawing.cut(CONT, column, y2 - half, 160, cell)
        for y in range(y1 + half + 500, y2 - half, 500):
            drawing.cut(CONT, x1 + half, y, 160, cell)
            drawing.cut(CONT, x2 - half, y, 160, cell)
    if nwell:
        drawing.box(NWELL, x1 - 300, y1 - 300, x2 + 300, y2 + 300, cell)


def part(drawing, name, **options):
    """An NMOS finger inside its ring, drawn as a cell of its own."""
    cell = drawing.cell(name)
    drawing.box(ACTIV, 0, 0, 2000, 1000, cell)
    drawing.box(GATPOLY, 900, -180, 1100, 1180, cell)
    ring(drawing, cell, **options)
    return cell


def hookup(drawing, x, leave_out=None, via3_y=-2750):
    """Via stack in the top cell from the bottom of the ring placed at x
    down to the VSS rail. leave_out names a cut that is not drawn."""
    y = RING[1] + RING_WIDTH // 2
    centre = x + 1000
    if leave_out != "Via1":
        drawing.cut(VIA1, centre, y)
    drawing.box(METAL2, centre - 150, y - 150, centre + 150, y + 150)
    if leave_out != "Via2":
        drawing.cut(VIA2, centre, y)
    drawing.box(METAL3, centre - 150, VSS_RAIL[1], centre + 150, y + 150)
    if leave_out != "Via3":
        drawing.cut(VIA3, centre, via3_y)


def rails(drawing, vss_text=VSS_TEXT):
    drawing.box(METAL4, *VSS_RAIL)
    drawing.box(METAL4, *VDD_RAIL)
    if vss_text is not None:
        drawing.text(METAL4_PIN, "VSS", *vss_text)
    drawing.text(METAL4_PIN, "VDD", -1000, 3250)


def block(drawing, unhooked=(), order=PARTS, hookups=None, vss_text=VSS_TEXT, **options):
    """The three parts side by side, each hooked to the VSS rail unless
    named in unhooked. hookups gives a part's own hookup options."""
    cells = {name: part(drawing, name, **options.get(name, {})) for name in order}
    for name in order:
        x = PARTS.index(name) * PITCH
        drawing.place(cells[name], x)
        if name not in unhooked:
            hookup(drawing, x, **(hookups or {}).get(name, {}))
    rails(drawing, vss_text)
    return cells


def cap_array(drawing, tied, mim_left=500):
    """A MIM plate over a Metal2 shield, optionally hooked to the VSS rail."""
    cell = drawing.cell("c_array")
    drawing.box(METAL2, *SHIELD, cell=cell)
    drawing.box(MIM, mim_left, 500, mim_left + 3000, 3500, cell)
    drawing.place(cell, ARRAY_X)
    if tied:
        centre = ARRAY_X + 2000
        drawing.cut(VIA2, centre, 200)
        drawing.box(METAL3, centre - 150, VSS_RAIL[1], centre + 150, 350)
        drawing.cut(VIA3, centre, -2750)


def top_stack(drawing, leave_out=None):
    """Cuts from the VSS rail's right end up to a TopMetal2 pad."""
    x, y = 22500, -2750
    for layer, name in ((VIA4, "Via4"), (TOPVIA1, "TopVia1"), (TOPVIA2, "TopVia2")):
        if name != leave_out:
            drawing.cut(layer, x, y, 900)
    drawing.box(METAL5, x - 1000, y - 1000, x + 1000, y + 1000)
    drawing.box(TOPMETAL1, x - 1000, y - 1000, x + 1000, y + 1000)
    drawing.box(TOPMETAL2, x - 1500, y - 1500, x + 1500, y + 1500)
    drawing.text(TOPMETAL2_PIN, "VSS", x, y)


def write_cases(folder):
    """Writes every case and returns {name: path}."""
    cases = {}

    def add(name, drawing):
        cases[name] = drawing.write(folder, name)

    drawing = Drawing()
    block(drawing)
    add("all_tied", drawing)

    drawing = Drawing()
    block(drawing, unhooked=["ldo_mn11"])
    add("one_unhooked", drawing)

    # Two parts left unhooked, cells and hookups drawn in both orders
    for name, order in (("two_unhooked_first", PARTS), ("two_unhooked_second", PARTS[::-1])):
        drawing = Drawing()
        block(drawing, unhooked=["ldo_mn9", "ldo_bias_n"], order=order)
        add(name, drawing)

    drawing = Drawing()
    block(drawing, hookups={"ldo_mn11": {"leave_out": "Via2"}})
    add("via2_missing", drawing)

    # Via3 whose bottom edge meets the rail's top edge, and one 1 nm lower
    drawing = Drawing()
    block(drawing, hookups={"ldo_mn11": {"via3_y": VSS_RAIL[3] + 95}})
    add("via3_touching", drawing)
    drawing = Drawing()
    block(drawing, hookups={"ldo_mn11": {"via3_y": VSS_RAIL[3] + 94}})
    add("via3_overlap_1nm", drawing)

    drawing = Drawing()
    block(drawing, ldo_mn11={"contacts": False})
    add("no_contacts", drawing)

    # The middle ring reaches the rail only through the left ring's Metal1
    drawing = Drawing()
    block(drawing, unhooked=["ldo_mn11"])
    drawing.box(METAL1, RING[2] - 200, 500, PITCH + RING[0] + 200, 800)
    add("through_metal", drawing)

    # The middle ring's diffusion runs to the left ring's under a gate
    drawing = Drawing()
    block(drawing, unhooked=["ldo_mn11"])
    drawing.box(ACTIV, 2800, 500, 5200, 800)
    drawing.box(PSD, 2770, 470, 5230, 830)
    drawing.box(GATPOLY, 3900, 300, 4100, 1000)
    add("gate_bridge", drawing)

    drawing = Drawing()
    block(drawing, unhooked=["ldo_bias_n"], ldo_bias_n={"nwell": True})
    add("ntap_unhooked", drawing)

    drawing = Drawing()
    block(drawing)
    cap_array(drawing, tied=True)
    add("shield_tied", drawing)
    drawing = Drawing()
    block(drawing)
    cap_array(drawing, tied=False)
    add("shield_unhooked", drawing)

    # An unhooked Metal2 whose right edge meets the MIM's left edge, and
    # one that runs 1 nm under it
    drawing = Drawing()
    block(drawing)
    cap_array(drawing, tied=False, mim_left=SHIELD[2])
    add("mim_beside", drawing)
    drawing = Drawing()
    block(drawing)
    cap_array(drawing, tied=False, mim_left=SHIELD[2] - 1)
    add("mim_over_1nm", drawing)

    # VSS text on the rail's left edge, and 1 nm to the left of it
    drawing = Drawing()
    block(drawing, vss_text=(VSS_RAIL[0], VSS_TEXT[1]))
    add("pin_on_edge", drawing)
    drawing = Drawing()
    block(drawing, vss_text=(VSS_RAIL[0] - 1, VSS_TEXT[1]))
    add("pin_off_metal", drawing)

    # The pin on the left ring's Metal1, which lies in the part
    drawing = Drawing()
    block(drawing, vss_text=None)
    drawing.text(METAL1_PIN, "VSS", 1000, RING[1] + RING_WIDTH // 2)
    add("pin_on_metal1", drawing)

    for name, leave_out in (("pin_on_topmetal2", None), ("topvia1_missing", "TopVia1")):
        drawing = Drawing()
        block(drawing, vss_text=None)
        top_stack(drawing, leave_out)
        add(name, drawing)

    drawing = Drawing()
    block(drawing, vss_text=None)
    add("no_vss_text", drawing)

    drawing = Drawing()
    cells = block(drawing, vss_text=None)
    drawing.text(METAL1_PIN, "VSS", 1000, RING[1] + RING_WIDTH // 2, cells["ldo_mn9"])
    add("vss_text_in_part", drawing)

    # Parts without rings
    drawing = Drawing()
    for index, name in enumerate(PARTS):
        cell = drawing.cell(name)
        drawing.box(ACTIV, 0, 0, 2000, 1000, cell)
        drawing.box(GATPOLY, 900, -180, 1100, 1180, cell)
        drawing.box(METAL1, 0, 200, 800, 800, cell)
        drawing.place(cell, index * PITCH)
    rails(drawing)
    add("no_items", drawing)

    # An unhooked ring drawn in the top cell itself
    drawing = Drawing()
    block(drawing, order=PARTS[:2])
    ring(drawing, x=2 * PITCH)
    add("ring_in_top", drawing)

    # A frame part placed over all three, before and after them, so that
    # the middle ring lies in two placed boxes
    for name, frame_first in (("frame_first", True), ("frame_last", False)):
        drawing = Drawing()
        frame = drawing.cell("ldo_frame") if frame_first else None
        if frame_first:
            drawing.box(TOPMETAL2, -1200, -1500, 16000, 2500, frame)
            drawing.place(frame, 0)
        block(drawing, unhooked=["ldo_mn11"])
        if not frame_first:
            frame = drawing.cell("ldo_frame")
            drawing.box(TOPMETAL2, -1200, -1500, 16000, 2500, frame)
            drawing.place(frame, 0)
        add(name, drawing)

    # ldo_mn11 placed twice as a two-column array, hooked up at its first
    # column only
    drawing = Drawing()
    first = part(drawing, "ldo_mn9")
    second = part(drawing, "ldo_mn11")
    drawing.place(first, 0)
    drawing.place(second, PITCH, columns=2)
    hookup(drawing, 0)
    hookup(drawing, PITCH)
    rails(drawing)
    add("array_half_hooked", drawing)

    # Two top cells, one of them tied
    drawing = Drawing()
    block(drawing)
    other = drawing.cell("ldo_spare")
    drawing.box(ACTIV, 0, 0, 1000, 1000, other)
    add("two_tops", drawing)

    # Files that are not GDS, or cut short
    path = os.path.join(folder, "notes.gds")
    with open(path, "w") as stream:
        stream.write("VSS rail hookup notes\n")
    cases["text_file"] = path
    with open(cases["all_tied"], "rb") as stream:
        whole = stream.read()
    path = os.path.join(folder, "truncated.gds")
    with open(path, "wb") as stream:
        stream.write(whole[: len(whole) // 2])
    cases["truncated"] = path
    path = os.path.join(folder, "empty.gds")
    open(path, "wb").close()
    cases["empty"] = path

    return cases
