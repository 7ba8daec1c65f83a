# ------------------------------------------------------------------------
# rule_layouts.py  drawn GDS cases for the ihp_rules tests
# ------------------------------------------------------------------------
import klayout.db as db

# Layer numbers from the kit's sg13g2.lyp, kept apart from the script's own
# table so that a swapped layer in either shows up.
LAYERS = {
    "activ":       (1, 0),
    "nsd_block":   (7, 21),
    "metal1":      (8, 0),
    "metal2":      (10, 0),
    "psd":         (14, 0),
    "ind":         (27, 0),
    "metal3":      (30, 0),
    "nwell":       (31, 0),
    "pwell_block": (46, 21),
    "digisub":     (60, 0),
    "metal4":      (50, 0),
    "metal5":      (67, 0),
    "topmetal2":   (134, 0),
}

DBU = 0.001

# A lone tie far from every case, so that each layout has Activ.
SPARE_TIE = (-100.0, -100.0)


# ---------------------------------------------------------------- writing
def write(path, shapes, tie=True, top="TOP"):
    """Write (layer, (x1, y1, x2, y2)) boxes in um into one top cell."""
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(top)
    if tie:
        shapes = list(shapes) + ptap(*SPARE_TIE)
    for layer, box in shapes:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def write_cells(path, names):
    """Several unrelated top cells, each with one Activ box."""
    layout = db.Layout()
    layout.dbu = DBU
    for name in names:
        layout.create_cell(name).shapes(layout.layer(*LAYERS["activ"])).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(path))
    return path


def write_no_cells(path):
    layout = db.Layout()
    layout.dbu = DBU
    layout.write(str(path))
    return path


def write_garbled(path, source):
    """A real GDS header followed by its own records cut and scrambled."""
    data = source.read_bytes()
    path.write_bytes(data[:40] + bytes(reversed(data[40:160])))
    return path


def write_truncated(path, source):
    """The first half of a real GDS."""
    data = source.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    return path


# ---------------------------------------------------------------- devices
def ptap(x, y, size=1.0):
    """P+ Activ with its pSD, lower left corner at (x, y)."""
    return [("activ", (x, y, x + size, y + size)),
            ("psd", (x - 0.1, y - 0.1, x + size + 0.1, y + size + 0.1))]


def n_active(x, y, width=2.0, height=2.0):
    return [("activ", (x, y, x + width, y + height))]


def nwell_around(x, y, width=2.0, height=2.0, margin=1.0):
    return [("nwell", (x - margin, y - margin, x + width + margin, y + height + margin))]


# ---------------------------------------------------------------- lines
def line_pair(layer, width, space, run, neighbour):
    """A line and a neighbour at space beside it over exactly run of parallel length."""
    return [(layer, (0.0, 0.0, width, run + 4.0)),
            (layer, (width + space, 2.0, width + space + neighbour, 2.0 + run))]


def line_between(layer, width, left_space, right_space, neighbour, run):
    """A line with one neighbour on each side, both over the same run."""
    return [(layer, (0.0, 0.0, width, run + 4.0)),
            (layer, (-left_space - neighbour, 2.0, -left_space, 2.0 + run)),
            (layer, (width + right_space, 2.0, width + right_space + neighbour, 2.0 + run))]
