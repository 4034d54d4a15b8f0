import klayout.db as kdb

# SG13G2 LAYERS
LAYERS = {
    "activ": (1, 0),
    "gatpoly": (5, 0),
    "psd": (14, 0),
    "ind": (27, 0),
    "nwell": (31, 0),
    "m1": (8, 0),
    "m1_pin": (8, 2),
    "m2": (10, 0),
    "m3": (30, 0),
    "m4": (50, 0),
    "m5": (67, 0),
    "tm2": (134, 0),
}
TOP = "rules_case"


class Drawing:
    def __init__(self, top=TOP):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(top)

    def box(self, layer, x1, y1, x2, y2, cell=None):
        index = self.layout.layer(*LAYERS[layer])
        (cell or self.cell).shapes(index).insert(kdb.DBox(x1, y1, x2, y2))

    def n_area(self, x1, y1, x2, y2, cell=None):
        self.box("activ", x1, y1, x2, y2, cell)

    def p_area(self, x1, y1, x2, y2, cell=None):
        self.box("activ", x1, y1, x2, y2, cell)
        self.box("psd", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2, cell)

    def child(self, name, x, y):
        cell = self.layout.create_cell(name)
        self.cell.insert(kdb.DCellInstArray(cell.cell_index(), kdb.DTrans(kdb.DVector(x, y))))
        return cell

    def pair(self, layer, width, space, length, x=0.0, y=0.0):
        """Two equal vertical lines side by side."""
        self.box(layer, x, y, x + width, y + length)
        left = x + width + space
        self.box(layer, left, y, left + width, y + length)

    def write(self, path):
        self.layout.write(str(path))
        return path


# CLEAN
def clean(path):
    drawing = Drawing()
    drawing.n_area(0, 0, 2, 1)
    tie_cell = drawing.child("tie", 6, 0)  # tie only reached through the hierarchy
    drawing.p_area(0, 0, 1, 1, tie_cell)

    drawing.box("nwell", 20, -5, 90, 10)  # neither areas nor ties inside
    drawing.n_area(22, 2, 23, 3)
    drawing.p_area(80, 2, 81, 3)

    drawing.box("m1", 0, 20, 0.5, 23)
    drawing.box("m1", 0.75, 20, 0.91, 23)
    drawing.box("m3", 0, 30, 0.6, 33)
    drawing.box("m3", 0.86, 30, 1.06, 33)
    drawing.pair("m2", 12, 0.7, 12, y=40)
    drawing.pair("tm2", 6, 5.5, 60, y=60)
    return drawing.write(path)


# LU.B
def lu_tie_at(path, x, y=0.0):
    """N+ area 1 um square at the origin, tie 1 um square with its lower-left corner at (x, y)."""
    drawing = Drawing()
    drawing.n_area(0, 0, 1, 1)
    drawing.p_area(x, y, x + 1, y + 1)
    return drawing.write(path)


def lu_long_area(path):
    drawing = Drawing()
    drawing.n_area(0, 0, 30, 1)
    drawing.p_area(-2, 0, -1, 1)
    return drawing.write(path)


def lu_well_pplus(path):
    drawing = Drawing()
    drawing.n_area(0, 0, 1, 1)
    drawing.box("nwell", 3, -2, 8, 3)
    drawing.p_area(5, 0, 6, 1)
    drawing.p_area(30, 0, 31, 1)
    return drawing.write(path)


def lu_two_areas(path, swap=False):
    """Areas 8 um and 15 um from one tie, mirrored about the tie and drawn in reverse order by swap."""
    areas = [(-8, -7), (14, 16)]
    if swap:
        areas = [(1 - x2, 1 - x1) for x1, x2 in reversed(areas)]
    drawing = Drawing()
    for x1, x2 in areas:
        drawing.n_area(x1, 0, x2, 1)
    drawing.p_area(0, 0, 1, 1)
    return drawing.write(path)


# WIDE-METAL SPACING
def wide_pair(path, layer, width, space, length):
    drawing = Drawing()
    drawing.pair(layer, width, space, length)
    return drawing.write(path)


def narrow_beside_wide(path, layer, narrow_length):
    drawing = Drawing()
    drawing.box(layer, 0, 0, 0.5, 5)
    drawing.box(layer, 0.7, 1, 0.86, 1 + narrow_length)
    return drawing.write(path)


def two_m1_pairs(path, swap=False):
    spaces = [0.21, 0.20] if swap else [0.20, 0.21]
    drawing = Drawing()
    for index, space in enumerate(spaces):
        drawing.pair("m1", 0.5, space, 2, x=5 * index)
    return drawing.write(path)


def wide_short_block(path, layer):
    drawing = Drawing()
    drawing.box(layer, 0, 0, 12, 12)
    drawing.box(layer, 12.5, 2, 24.5, 10)
    return drawing.write(path)


def tm2_in_inductor(path):
    drawing = Drawing()
    drawing.pair("tm2", 6, 4, 60)
    drawing.box("ind", -10, -10, 30, 70)
    return drawing.write(path)


# INPUTS THAT MUST FAIL TO RUN
def empty(path):
    return Drawing().write(path)


def wrong_layers(path):
    drawing = Drawing()
    drawing.box("gatpoly", 0, 0, 1, 1)
    drawing.box("m1_pin", 0, 0, 0.5, 2)
    drawing.box("m1_pin", 0.7, 0, 1.2, 2)
    return drawing.write(path)


def two_tops(path):
    drawing = Drawing()
    drawing.n_area(0, 0, 1, 1)
    drawing.p_area(5, 0, 6, 1)
    other = drawing.layout.create_cell("spare")
    drawing.box("m1", 0, 0, 0.5, 2, other)
    return drawing.write(path)
