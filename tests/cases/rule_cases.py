import klayout.db as db

# PDK layer table, typed in apart from the rule script
ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}


class Drawing:
    def __init__(self, name="tdc_core"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top, cell=None):
        cell = cell or self.top
        cell.shapes(self.layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))

    def nplus(self, left, bottom, right, top):
        self.box(ACTIV, left, bottom, right, top)

    def tie(self, left, bottom, right, top, cell=None):
        # Activ inside pSD, as the ptap1 cell draws it
        self.box(ACTIV, left, bottom, right, top, cell)
        self.box(PSD, left - 0.03, bottom - 0.03, right + 0.03, top + 0.03, cell)

    def lines(self, layer, widths, gaps, length, left=0.0, bottom=0.0, offsets=None, cell=None):
        """Vertical lines placed left to right, with gaps[i] between line i and line i + 1."""
        x = left
        for index, width in enumerate(widths):
            if index:
                x += gaps[index - 1]
            y = bottom + (offsets[index] if offsets else 0.0)
            self.box(METAL[layer], x, y, x + width, y + length, cell)
            x += width

    def write(self, path):
        self.layout.write(str(path))
        return path


# quiet neighbours that keep the other rule judged and clean

def device(drawing):
    drawing.tie(-101.0, -105.0, -100.0, -95.0)
    drawing.nplus(-96.0, -100.5, -95.0, -99.5)


def quiet_metal(drawing):
    drawing.lines("Metal1", [0.2, 0.2], [0.3], 5.0, left=-100.0, bottom=100.0)


# LU.b

def latchup(distance):
    """An N+ area whose far side lies `distance` um beside a tall tie."""
    drawing = Drawing()
    drawing.tie(-1.0, -5.0, 0.0, 5.0)
    drawing.nplus(distance - 1.0, -0.5, distance, 0.5)
    quiet_metal(drawing)
    return drawing


def two_ties(near, far, near_left):
    """An N+ area from x = 0 to 1 um, whose far side lies `near` from one tie and `far` from the other."""
    drawing = Drawing()
    drawing.nplus(0.0, -0.5, 1.0, 0.5)
    left, right = (near, far) if near_left else (far, near)
    drawing.tie(-left, -5.0, 1.0 - left, 5.0)
    drawing.tie(right, -5.0, right + 1.0, 5.0)
    quiet_metal(drawing)
    return drawing


def diagonal(offset):
    """A 1 um tie with its corner at the origin and a 1 um N+ area whose far corner is at (offset, offset)."""
    drawing = Drawing()
    drawing.tie(-1.0, -1.0, 0.0, 0.0)
    drawing.nplus(offset - 1.0, offset - 1.0, offset, offset)
    quiet_metal(drawing)
    return drawing


def two_offenders(left, right):
    """One tie with an N+ area on each side, whose far sides lie `left` and `right` from it."""
    drawing = Drawing()
    drawing.tie(-0.5, -5.0, 0.5, 5.0)
    drawing.nplus(-0.5 - left, -0.5, 0.5 - left, 0.5)
    drawing.nplus(right - 0.5, -0.5, right + 0.5, 0.5)
    quiet_metal(drawing)
    return drawing


def long_strip():
    """An N+ strip from 5 to 30 um beside a tie, in reach at one end only."""
    drawing = Drawing()
    drawing.tie(-1.0, -5.0, 0.0, 5.0)
    drawing.nplus(5.0, -0.5, 30.0, 0.5)
    quiet_metal(drawing)
    return drawing


def far_nplus(cover):
    """A tied device and an N+ area 30 um from its tie, under NWell or PWell.block when cover names one."""
    drawing = latchup(5.0)
    drawing.nplus(29.0, -0.5, 30.0, 0.5)
    if cover:
        drawing.box({"NWell": NWELL, "PWell.block": PWELL_BLOCK}[cover], 28.0, -2.0, 31.0, 2.0)
    return drawing


def tie_in_nwell():
    """An N+ area 5 um from Activ with pSD that lies in NWell, so is no tie."""
    drawing = Drawing()
    drawing.tie(-1.0, -5.0, 0.0, 5.0)
    drawing.box(NWELL, -2.0, -6.0, 1.0, 6.0)
    drawing.nplus(4.0, -0.5, 5.0, 0.5)
    quiet_metal(drawing)
    return drawing


def gated_nplus(distance):
    """An NMOS-like Activ crossed by GatPoly, whose far side lies `distance` from a tie."""
    drawing = latchup(distance)
    drawing.box(GATPOLY, distance - 0.565, -0.7, distance - 0.435, 0.7)
    return drawing


def no_tie():
    drawing = Drawing()
    drawing.nplus(0.0, 0.0, 1.0, 1.0)
    quiet_metal(drawing)
    return drawing


# wide-metal spacing

def metal_lines(layer, widths, gaps, length, offsets=None, inductor=False):
    drawing = Drawing()
    device(drawing)
    drawing.lines(layer, widths, gaps, length, offsets=offsets)
    if inductor:
        drawing.box(IND, -1.0, -1.0, sum(widths) + sum(gaps) + 1.0, length + 1.0)
    return drawing


def repeated_pair(placements):
    """A 0.5 um Metal1 line beside a 0.3 um one at 0.20 um, in a child cell placed at each (x, y)."""
    drawing = Drawing()
    device(drawing)
    child = drawing.layout.create_cell("pair")
    drawing.lines("Metal1", [0.5, 0.3], [0.2], 2.0, cell=child)
    for x, y in placements:
        drawing.top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, y)))
    return drawing


# inputs that must be refused

def two_tops():
    drawing = metal_lines("Metal1", [0.5, 0.3], [0.22], 2.0)
    other = drawing.layout.create_cell("other")
    drawing.box(METAL["Metal1"], 0.0, 0.0, 0.5, 2.0, other)
    drawing.box(METAL["Metal1"], 0.7, 0.0, 1.0, 2.0, other)
    drawing.box(ACTIV, -10.0, 0.0, -9.0, 1.0, other)
    return drawing


def empty_top():
    return Drawing()


def metal_only():
    drawing = Drawing()
    quiet_metal(drawing)
    return drawing


def device_only():
    drawing = Drawing()
    device(drawing)
    return drawing
