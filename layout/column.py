# ------------------------------------------------------------------------
# column.py  critical column layout from the kit's device cells
# ------------------------------------------------------------------------
# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/column.py
import os

import pya

OUTPUT = os.environ.get("COLUMN_GDS", "build/gds/column.gds")
REPLICA_OUTPUT = os.environ.get("REPLICA_GDS", "build/gds/replica_column.gds")

# ---------------------------------------------------------------- layers
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0),
    "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0),
}
TEXT = {"metal1": (8, 25), "metal2": (10, 25), "metal3": (30, 25), "metal4": (50, 25)}

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("column")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def um(value):
    return int(round(value * 1000))


def box(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def label(layer, text, x, y):
    top.shapes(layout.layer(*TEXT[layer])).insert(pya.Text(text, pya.Trans(um(x), um(y))))


def poly_contact(x, y):
    box("poly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


# ---------------------------------------------------------------- devices
# IHP PCells are made one at a time and kept, one variant per size.
variants = {}


def device(kind, w, l, ng=1):
    key = (kind, w, l, ng)
    if key not in variants:
        if kind in ("nmos", "pmos"):
            cell = layout.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)})
        else:
            cell = layout.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u"})
        contacts = sorted({shape.bbox().center().x for shape in cell.each_shape(layout.layer(6, 0))})
        activ = cell.bbox_per_layer(layout.layer(1, 0))
        variants[key] = (cell, [c / 1000 for c in contacts], activ.center().y / 1000)
    return variants[key]


def transistor(kind, w, l, x, y, direction, ng=1):
    """A device strip along y: its first contact column centred on (x, y), the rest towards direction."""
    cell, contacts, middle = device(kind, w, l, ng)
    first = contacts[0]
    if direction > 0:
        trans = pya.Trans(pya.Trans.R90, um(x + middle), um(y - first))
    else:
        trans = pya.Trans(pya.Trans.R270, um(x - middle), um(y + first))
    top.insert(pya.CellInstArray(cell.cell_index(), trans))
    return [y + direction * (c - first) for c in contacts]


def transistor_x(kind, w, l, x, y, ng=1):
    """A device with vertical gates: its first contact column at x, the width centred on y."""
    cell, contacts, middle = device(kind, w, l, ng)
    first = contacts[0]
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(um(x - first), um(y - middle))))
    return [x + c - first for c in contacts]


def tap(kind, x, y, w, l):
    cell, _, _ = device(kind, w, l)
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(um(x - w / 2), um(y - l / 2))))


# ---------------------------------------------------------------- array geometry
# Two pull-ups with their 0.84 um contact pitch need 2.19 um with the activ
# space, 0.03 um more than a pair of rows, so alternate pairs put them in
# two columns.
STRIP        = 2.07            # nmos strip centre, each side
COLUMNS      = (0.70, 1.15)    # pull-up columns, even and odd pairs
PAIR         = 2.16
WELL         = 1.61
BITLINE      = (1.80, 2.00)
GROUND       = (2.91, 3.21)
WORDLINE_END = 3.45
ROWS         = 16


def bitcell(row, base, sense, pull_up, replica=False):
    """One cell, its bitline contact at base and its body towards sense.

    A replica cell has its blb-side node strapped to VDD and leaves its
    wordline to the array."""
    def y(offset):
        return base + sense * offset

    def mbox(layer, x1, d1, x2, d2):
        box(layer, x1, y(d1), x2, y(d2))
        box(layer, -x1, y(d1), -x2, y(d2))

    for side in (-1, 1):
        transistor("nmos", 0.3, 0.13, side * STRIP, y(0), sense)
        transistor("nmos", 0.15, 0.13, side * STRIP, y(1.08), -sense)
        transistor("pmos", 0.15, 0.4, side * pull_up, y(1.08), -sense)

    # bitline contacts
    mbox("metal1", -2.22, -0.105, -1.745, 0.105)
    mbox("via1", -1.995, -0.095, -1.805, 0.095)

    # access gates up to the wordline
    mbox("poly", -2.695, 0.19, -2.38, 0.50)
    mbox("cont", -2.625, 0.27, -2.465, 0.43)
    mbox("metal1", -2.69, 0.19, -2.40, 0.51)
    mbox("via1", -2.64, 0.255, -2.45, 0.445)
    mbox("metal2", -2.70, 0.105, -2.40, 0.595)
    mbox("via2", -2.64, 0.315, -2.45, 0.505)
    box("metal3", -WORDLINE_END, y(0.31), 2.69, y(0.51))
    if not replica:
        label("metal3", f"wl{row}", -WORDLINE_END + 0.1, y(0.41))

    # storage nodes
    mbox("metal1", -2.22, 0.43, -pull_up + 0.08, 0.59)
    mbox("metal1", -pull_up - 0.145, 0.16, -pull_up + 0.08, 0.59)

    # inverter gates
    mbox("poly", -0.40, 0.46, -0.10, 0.86)
    if pull_up - 0.255 < 0.60:
        mbox("poly", -pull_up + 0.2, 0.46, -0.10, 0.86)
    mbox("cont", -0.33, 0.53, -0.17, 0.69)
    mbox("poly", -1.82, 0.73, -0.10, 0.86)

    # The two cross-couplings cross at the centre line, so q goes over Metal2
    # and qb over Metal1; the devices stay mirror-symmetric.
    # q over Metal2 to the right gates
    box("metal1", -pull_up - 0.145, y(0.135), -pull_up + 0.145, y(0.345))
    box("via1", -pull_up - 0.095, y(0.145), -pull_up + 0.095, y(0.335))
    box("metal2", -pull_up - 0.145, y(0.14), 0.395, y(0.34))
    box("metal2", 0.105, y(0.14), 0.395, y(0.71))
    box("via1", 0.155, y(0.515), 0.345, y(0.705))
    box("metal1", 0.105, y(0.50), 0.395, y(0.82))

    # qb over Metal1 to the left gates
    box("metal1", -0.355, y(0.16), pull_up + 0.13, y(0.32))
    box("metal1", -0.355, y(0.16), -0.145, y(0.77))

    # ground, tap and supply on the shared line
    mbox("metal1", -3.21, 0.975, -1.94, 1.185)
    mbox("via1", -3.155, 0.985, -2.965, 1.175)
    for side in (-1, 1):
        tap("ptap1", side * (GROUND[0] + GROUND[1]) / 2, y(1.08), 0.45, 0.45)
    box("metal1", -pull_up - 0.13, y(1.00), pull_up + 0.13, y(1.16))
    for side in (-1, 1):
        box("metal1", side * 0.575, y(0.975), side * 0.865, y(1.185))
        box("via1", side * 0.625, y(0.985), side * 0.815, y(1.175))
        box("metal2", side * 0.47, y(0.935), side * 0.97, y(1.225))
        box("via2", side * 0.625, y(0.985), side * 0.815, y(1.175))
    box("metal3", -0.97, y(0.935), 0.97, y(1.225))
    box("via3", -0.095, y(0.985), 0.095, y(1.175))

    # replica: blb-side node to VDD across its pull-up
    if replica:
        box("metal1", pull_up - 0.08, y(0.43), pull_up + 0.08, y(1.00))


def array(bottom, replica=False):
    for pair in range(ROWS // 2):
        base = bottom + pair * PAIR
        pull_up = COLUMNS[pair % 2]
        bitcell(2 * pair, base, 1, pull_up, replica)
        bitcell(2 * pair + 1, base + PAIR, -1, pull_up, replica)
    top_line = bottom + ROWS // 2 * PAIR

    # replica: every wordline joined on Metal4 at its driven end
    if replica:
        lines = [bottom + pair * PAIR + offset for pair in range(ROWS // 2) for offset in (0.41, PAIR - 0.41)]
        for line in lines:
            box("via3", -3.40, line - 0.095, -3.21, line + 0.095)
        box("metal4", -WORDLINE_END, lines[0] - 0.145, -3.16, lines[-1] + 0.145)
        label("metal4", "rwl", -3.305, lines[0])

    # Rows of neighbouring pairs face each other across their shared bitline
    # contact, where their wordlines ran 0.5 um apart and a rising row lifted
    # its neighbour by 80 mV. A grounded Metal3 line now runs between them.
    for pair in range(1, ROWS // 2):
        shared = bottom + pair * PAIR
        box("metal3", -GROUND[1], shared - 0.1, GROUND[1], shared + 0.1)
        for side in (-1, 1):
            box("via2", side * 2.965, shared - 0.095, side * 3.155, shared + 0.095)

    box("nwell", -WELL, bottom - 0.3, WELL, top_line + 0.3)
    for side in (-1, 1):
        box("metal2", side * BITLINE[0], bottom - 0.15, side * BITLINE[1], top_line + 0.15)
        box("metal2", side * GROUND[0], bottom - 0.15, side * GROUND[1], top_line + 0.15)
    box("metal4", -0.25, bottom - 0.15, 0.25, top_line + 0.15)
    return top_line


# ---------------------------------------------------------------- wiring helpers
def gate_contact(x, length, edge, side):
    """A poly contact 0.35 um beyond the activ edge on side (+1 up, -1 down)."""
    y = edge + side * 0.35
    box("poly", x - length / 2, edge, x + length / 2, y)
    poly_contact(x, y)
    box("metal1", x - 0.08, y - 0.13, x + 0.08, y + 0.13)
    return x, y


def stack(x, y, levels):
    """Vias from Metal1 up through levels, with pads large enough to stand alone (M1.d, M2.d)."""
    box("metal1", x - 0.145, y - 0.16, x + 0.145, y + 0.16)
    for level in range(1, levels + 1):
        box({1: "via1", 2: "via2", 3: "via3"}[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        if level < levels:
            box({1: "metal2", 2: "metal3"}[level], x - 0.15, y - 0.25, x + 0.15, y + 0.25)


def via1_on(x, y, along="y"):
    """Via1 on a Metal1 column or wire already drawn, and its Metal2 landing."""
    box("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    if along == "y":
        box("metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        box("metal2", x - 0.1, y - 0.145, x + 0.1, y + 0.145)
    else:
        box("metal1", x - 0.145, y - 0.105, x + 0.145, y + 0.105)
        box("metal2", x - 0.145, y - 0.1, x + 0.145, y + 0.1)


def via2_on(x, y):
    box("via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("metal2", x - 0.1, y - 0.145, x + 0.1, y + 0.145)
    box("metal3", x - 0.1, y - 0.145, x + 0.1, y + 0.145)


def column_m1(x, y1, y2):
    box("metal1", x - 0.08, y1, x + 0.08, y2)


def row(devices, y):
    """Devices with vertical gates centred on y: (kind, w, l, first contact x, ng)."""
    for kind, w, l, x, ng in devices:
        transistor_x(kind, w, l, x, y, ng)


VSS_X = (GROUND[0] + GROUND[1]) / 2
DATA_X = 2.45
VDDP_LINE = (-3.75, -3.45)


# ---------------------------------------------------------------- precharge
def precharge(y_array_top):
    low = y_array_top + 1.05
    row([("pmos", 0.6, 0.13, -0.51, 1), ("pmos", 0.6, 0.13, 0.0, 1)], low)
    strap = low + 0.65
    for x in (-0.255, 0.255):
        gate_contact(x, 0.13, low + 0.3, 1)
    high = strap + 0.5
    row([("pmos", 0.3, 0.13, -0.255, 1)], high)
    box("poly", -0.065, strap, 0.065, high - 0.15)
    box("poly", -0.405, strap - 0.15, 0.405, strap + 0.15)
    box("metal1", -0.335, strap - 0.13, 0.335, strap + 0.13)
    label("metal1", "pre_n", 0, strap)
    for side in (-1, 1):
        box("metal1", side * 0.43, low - 0.105, side * 2.045, low + 0.105)
        via1_on(side * 1.9, low, "x")
        box("metal1", side * 0.175, high - 0.105, side * 2.045, high + 0.105)
        via1_on(side * 1.9, high, "x")
    stack(0, low, 3)
    tap("ntap1", 0, high + 1.15, 1.0, 0.6)
    stack(0, high + 1.15, 3)
    box("nwell", -WELL, y_array_top, WELL, high + 1.7)
    box("psd", -0.84, low - 0.6, 0.84, high + 0.45)
    return high + 1.7


# ---------------------------------------------------------------- bitline restore
def restore():
    transistor("pmos", 0.3, 0.13, -1.1, -0.75, -1)
    transistor("pmos", 0.3, 0.13, 1.1, -1.75, -1)
    for side, y_contact, y_gate in ((-1, -0.75, -1.005), (1, -1.75, -2.005)):
        box("metal1", side * 1.25, y_contact - 0.105, side * 2.045, y_contact + 0.105)
        via1_on(side * 1.9, y_contact, "x")
        box("poly", side * 0.77, y_gate - 0.065, side * 0.45, y_gate + 0.065)
        poly_contact(side * 0.45, y_gate)
        stack(side * 0.45, y_gate, 2)
        box("metal3", side * 0.595, y_gate - 0.1, -side * 2.045, y_gate + 0.1)
        via2_on(-side * 1.9, y_gate)
    tap("ntap1", 0, -3.0, 1.0, 0.6)
    column_m1(-1.1, -3.1, -1.26)
    column_m1(1.1, -3.1, -2.26)
    box("metal1", -1.18, -3.1, 1.18, -2.9)
    stack(0, -3.0, 3)
    box("nwell", -WELL, -3.6, WELL, 0.0)


# ---------------------------------------------------------------- write pull-downs
def pulldown(y):
    row([("nmos", 1.5, 0.13, -1.02, 1), ("nmos", 1.5, 0.13, -0.51, 1),
         ("nmos", 1.5, 0.13, 0.0, 1), ("nmos", 1.5, 0.13, 0.51, 1)], y)
    top_edge, bottom_edge = y + 0.75, y - 0.75
    for side in (-1, 1):
        x, y_pad = gate_contact(side * 0.765, 0.13, top_edge, 1)
        stack(x, y_pad, 2)
        box("metal3", x - side * 0.15, y_pad - 0.1, side * (DATA_X + 0.145), y_pad + 0.1)
        via2_on(side * DATA_X, y_pad)
        gate_contact(side * 0.255, 0.13, bottom_edge, -1)
        box("metal1", side * 1.10, y + 0.395, side * 2.045, y + 0.605)
        via1_on(side * 1.9, y + 0.5, "x")
    box("metal1", -0.335, bottom_edge - 0.48, 0.335, bottom_edge - 0.22)
    label("metal1", "wden", 0, bottom_edge - 0.35)
    stack(0, y, 2)
    ground_strap(y)
    return top_edge + 0.35


def ground_strap(y):
    box("metal3", -GROUND[1], y - 0.15, GROUND[1], y + 0.15)
    for side in (-1, 1):
        via2_on(side * VSS_X, y)


def ground_tap(y, sides=(-1, 1)):
    for side in sides:
        tap("ptap1", side * VSS_X, y, 0.45, 0.45)
        box("metal1", side * GROUND[0], y - 0.16, side * GROUND[1], y + 0.16)
        box("via1", side * VSS_X - 0.095, y - 0.095, side * VSS_X + 0.095, y + 0.095)


# ---------------------------------------------------------------- sense amplifier
def sense_amp(y_input):
    y = y_input

    # input pair with dummies, gates on the bitlines
    row([("nmos", 2.0, 0.13, -1.53, 1), ("nmos", 4.0, 0.13, -1.02, 2),
         ("nmos", 4.0, 0.13, 0.0, 2), ("nmos", 2.0, 0.13, 1.02, 1)], y)
    for side in (-1, 1):
        for x in (0.765, 0.255):
            gate_contact(side * x, 0.13, y + 1.0, 1)
        box("metal1", side * 0.175, y + 1.22, side * 2.045, y + 1.48)
        via1_on(side * 1.9, y + 1.35, "x")
        _, pad = gate_contact(side * 1.275, 0.13, y - 1.0, -1)
        for x in (1.53, 1.02):
            column_m1(side * x, y - 1.22, y - 1.0)
    column_m1(0, y - 1.22, y - 1.0)
    box("metal1", -1.61, y - 1.48, 1.61, y - 1.22)

    # drains of the pair out to the cross-coupled stage
    for side in (-1, 1):
        via1_on(side * 0.51, y - 0.6)
        box("metal2", side * 0.365, y - 0.7, side * 1.52, y - 0.5)

    # tail
    tail = y - 2.75
    row([("nmos", 2.0, 0.13, -0.255, 1)], tail)
    column_m1(-0.255, tail + 1.0, y - 1.22)
    box("metal1", 0.15, tail - 0.145, 0.36, tail + 0.145)
    stack(0.255, tail, 2)
    ground_strap(tail)
    _, sae_top = gate_contact(0, 0.13, tail - 1.0, -1)
    label("metal1", "sae", 0, sae_top)

    # cross-coupled nmos with dummies
    cross_n = tail - 2.7
    row([("nmos", 2.0, 0.26, -1.79, 1), ("nmos", 2.0, 0.26, -1.15, 1),
         ("nmos", 2.0, 0.26, 0.51, 1), ("nmos", 2.0, 0.26, 1.15, 1)], cross_n)
    for side in (-1, 1):
        gate_contact(side * 1.47, 0.26, cross_n + 1.0, 1)
        for x in (1.79, 1.15):
            column_m1(side * x, cross_n + 1.0, cross_n + 1.22)
        box("metal1", side * 1.07, cross_n + 1.22, side * 1.87, cross_n + 1.48)
        box("via1", side * 1.42 - 0.095, cross_n + 1.255, side * 1.42 + 0.095, cross_n + 1.445)
        box("metal2", side * 1.32, cross_n + 1.205, side * 1.52, cross_n + 1.495)

    # cross-coupled pmos with dummies
    # Its Metal1 ends 0.18 um (M1.b) below the gate contact at lower.
    cross_p = cross_n - 3.29
    row([("pmos", 2.0, 0.26, -1.79, 1), ("pmos", 2.0, 0.26, -1.15, 1),
         ("pmos", 2.0, 0.26, 0.51, 1), ("pmos", 2.0, 0.26, 1.15, 1)], cross_p)
    for side in (-1, 1):
        column_m1(side * 0.51, cross_p + 1.0, cross_n - 1.0)
        box("poly", side * 0.96, cross_p + 1.0, side * 0.70, cross_n - 1.0)
    upper, lower = cross_n - 1.45, cross_n - 1.95
    for side, y_gate in ((-1, upper), (1, lower)):
        box("poly", side * 1.10, y_gate - 0.15, side * 0.70, y_gate + 0.15)
        box("cont", side * 0.95 - 0.08, y_gate - 0.08, side * 0.95 + 0.08, y_gate + 0.08)
        box("metal1", side * 0.95 - 0.145, y_gate - 0.16, side * 0.95 + 0.145, y_gate + 0.16)
        box("via1", side * 0.95 - 0.095, y_gate - 0.095, side * 0.95 + 0.095, y_gate + 0.095)
        via1_on(-side * 0.51, y_gate)
        box("metal2", side * 1.095, y_gate - 0.1, -side * 0.655, y_gate + 0.1)
    for side in (-1, 1):
        gate_contact(side * 1.47, 0.26, cross_p - 1.0, -1)
        for x in (1.79, 1.15):
            column_m1(side * x, cross_p - 1.22, cross_p - 1.0)
    box("metal1", -1.87, cross_p - 1.48, 1.87, cross_p - 1.22)
    vddp_strap(cross_p - 1.35)

    # outputs down on Metal3 to the latch
    for side in (-1, 1):
        via1_on(side * 0.51, cross_p - 0.4)
        stack_from_metal2(side * 0.51, cross_p - 0.4)

    # sae up from the reset rows to the tail
    via1_on(0, cross_p + 0.5)
    column_m1(0, cross_p + 0.5, sae_top)

    # reset rows, drains above outputs
    # The two pairs differ in width and get a diffusion each (Gat.d). Their
    # gates run on from one row to the other.
    drains = cross_p - 2.55
    outputs = drains - 0.96
    row([("pmos", 0.5, 0.13, -0.51, 1), ("pmos", 0.5, 0.13, 0.0, 1)], drains)
    row([("pmos", 1.0, 0.13, -0.51, 1), ("pmos", 1.0, 0.13, 0.0, 1)], outputs)
    box("poly", -0.32, drains + 0.43, 0.32, drains + 0.56)
    poly_contact(0, drains + 0.70)
    box("metal1", -0.145, drains + 0.54, 0.145, drains + 0.86)
    box("via1", -0.095, drains + 0.605, 0.095, drains + 0.795)
    box("metal2", -0.1, drains + 0.555, 0.1, cross_p + 0.645)
    column_m1(0, outputs + 0.5, drains - 0.25)
    for side in (-1, 1):
        via1_on(side * 0.51, drains)
        box("metal2", side * 0.365, drains - 0.1, side * 1.52, drains + 0.1)
        box("metal2", side * 1.32, drains - 0.1, side * 1.52, y - 0.5)
        via1_on(side * 0.51, outputs)
        stack_from_metal2(side * 0.51, outputs)
    column_m1(0, outputs - 0.72, outputs - 0.5)
    box("metal1", -1.61, outputs - 0.98, 1.61, outputs - 0.72)
    vddp_strap(outputs - 0.85)
    box("nwell", -2.5, outputs - 2.0, 2.5, cross_p + 1.31)

    # well tap beside the reset rows, clear of the Q stage below
    box("nwell", -3.14, outputs - 2.0, -1.5, outputs + 0.7)
    tap("ntap1", -2.2, outputs + 0.05, 1.0, 0.6)
    column_m1(-2.2, outputs - 0.72, outputs)
    return outputs - 0.98, cross_p


def stack_from_metal2(x, y):
    box("metal2", x - 0.15, y - 0.25, x + 0.15, y + 0.25)
    box("via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("metal3", x - 0.1, y - 0.145, x + 0.1, y + 0.145)


def vddp_strap(y):
    box("metal1", VDDP_LINE[0], y - 0.13, -1.5, y + 0.13)
    box("via1", (VDDP_LINE[0] + VDDP_LINE[1]) / 2 - 0.095, y - 0.095, (VDDP_LINE[0] + VDDP_LINE[1]) / 2 + 0.095, y + 0.095)


# ---------------------------------------------------------------- output latch and Q stage
# Devices of different widths never share a diffusion column here: the
# narrower one's gate end cap would pass 0.04 um from the wider activ (Gat.d).
# The Q stage's pmos row sits between the reset rows and the latch and its
# nmos row below the latch, so that each well stays in one piece. Left and
# right each run on one poly line from the Q stage's pmos row to its nmos
# row, and the latch's input contacts feed every gate on it.
def latch(y_top, cross_p):
    p_top = y_top - 0.2
    driver_bottom, load_bottom, bar = p_top - 0.6, p_top - 0.9, p_top - 1.10
    y = p_top - 1.845
    jog, inputs, upper, lower = y - 0.70, y - 1.10, y - 1.70, y - 2.20
    n_y = lower - 0.6
    n_top = n_y - 0.83
    strap = n_top - 0.93

    # Q stage pmos, drivers inside
    row([("pmos", 1.2, 0.13, -1.02, 2), ("pmos", 1.2, 0.13, 0.0, 2)], p_top - 0.3)
    box("psd", -0.84, p_top, 0.84, y_top + 0.4)
    row([("pmos", 0.9, 0.13, -2.04, 1), ("pmos", 0.9, 0.13, 1.53, 1)], p_top - 0.45)
    for x in (-1.53, -1.02, 0.0, 1.02, 1.53):
        column_m1(x, p_top, y_top)
    for side in (-1, 1):
        box("poly", side * 0.19, bar, side * 1.85, bar + 0.13)
        for x in (0.255, 0.765):
            box("poly", side * x - 0.065, bar, side * x + 0.065, driver_bottom)
        box("poly", side * 1.72, bar, side * 1.85, load_bottom)

    # The loads' pSD is carried down to the latch row's, which it would
    # otherwise miss by 0.2 um (pSD.b).
    for side in (-1, 1):
        box("psd", side * 1.20, y + 0.45, side * 2.37, load_bottom - 0.3)

    # latch pmos with the keepers
    row([("pmos", 0.3, 0.26, -2.68, 1), ("pmos", 0.3, 0.13, -1.53, 1), ("pmos", 0.45, 0.13, -0.51, 1),
         ("pmos", 0.45, 0.13, 0.0, 1), ("pmos", 0.3, 0.13, 1.02, 1), ("pmos", 0.3, 0.26, 2.04, 1)], y)
    column_m1(0.0, y, driver_bottom)
    for side in (-1, 1):
        column_m1(side * 1.53, y, load_bottom)
        box("metal1", side * 1.45, y + 0.1, side * 2.12, y + 0.41)
        box("metal1", side * 1.10, y - 0.1, side * 0.43, y + 0.1)

    # latch nmos with the keepers
    row([("nmos", 0.3, 0.26, -2.68, 1), ("nmos", 0.3, 0.13, -1.02, 1), ("nmos", 0.3, 0.13, -0.51, 1),
         ("nmos", 0.3, 0.13, 0.0, 1), ("nmos", 0.3, 0.13, 0.51, 1), ("nmos", 0.3, 0.26, 2.04, 1)], n_y)
    for x in (-0.51, 0.51):
        box("metal1", x - 0.155, n_y - 0.15, x + 0.155, n_y + 0.15)
    for side in (-1, 1):
        box("poly", side * 0.19, n_top, side * 0.32, bar + 0.13)
        box("poly", side * 2.23, n_y, side * 2.49, y)

    # hold and hold_n: drains straight down, gates jogged to the nmos stack
    for side in (-1, 1):
        column_m1(side * 1.02, n_y, y)
        box("poly", side * 1.21, jog - 0.065, side * 1.34, y)
        box("poly", side * 0.70, jog - 0.065, side * 1.34, jog + 0.065)
        box("poly", side * 0.70, n_y, side * 0.83, jog + 0.065)
    for side, y_gate in ((-1, upper), (1, lower)):
        box("poly", side * 0.80, y_gate - 0.15, side * 0.50, y_gate + 0.15)
        box("cont", side * 0.65 - 0.08, y_gate - 0.08, side * 0.65 + 0.08, y_gate + 0.08)
        box("metal1", side * 0.755, y_gate - 0.215, side * 0.545, y_gate + 0.215)
        box("via1", side * 0.65 - 0.095, y_gate - 0.095, side * 0.65 + 0.095, y_gate + 0.095)
        via1_on(-side * 1.02, y_gate)
        box("metal2", side * 0.795, y_gate - 0.1, -side * 1.12, y_gate + 0.1)

    # keeper gates from hold and hold_n
    for side in (-1, 1):
        box("poly", side * 2.18, upper - 0.15, side * 2.48, upper + 0.15)
        box("cont", side * 2.33 - 0.08, upper - 0.08, side * 2.33 + 0.08, upper + 0.08)
        box("metal1", side * 1.02, upper - 0.13, side * 2.41, upper + 0.13)
        column_m1(side * 2.68, n_y, y)

    # inputs from the sense amplifier on Metal3
    for side in (-1, 1):
        poly_contact(side * 0.255, inputs)
        stack(side * 0.255, inputs, 2)
        box("metal3", side * 0.41, cross_p - 0.4, side * 0.61, y + 1.45)
        box("metal3", side * 0.155, y + 1.25, side * 0.61, y + 1.45)
        box("metal3", side * 0.155, inputs - 0.145, side * 0.355, y + 1.45)

    # Q stage nmos, inverters inside
    row([("nmos", 0.3, 0.13, -0.51, 1), ("nmos", 0.3, 0.13, 0.0, 1)], n_top - 0.15)
    row([("nmos", 0.6, 0.13, -1.53, 1), ("nmos", 0.6, 0.13, 1.02, 1)], n_top - 0.3)
    for side in (-1, 1):
        gate_contact(side * 1.275, 0.13, n_top, 1)
        column_m1(side * 0.51, n_top - 0.15, n_top + 0.48)
        box("metal1", side * 1.575, n_top + 0.22, side * 0.43, n_top + 0.48)

    # left_b and right_b down Metal2
    start, end = p_top - 1.11, n_top + 0.35
    for side in (-1, 1):
        column_m1(side * 2.04, start, load_bottom)
        via1_on(side * 2.04, start)
        box("metal2", side * 2.14, start - 0.1, side * 1.33, start + 0.1)
        box("metal2", side * 1.53, end - 0.1, side * 1.33, start + 0.1)
        via1_on(side * 1.43, end, "x")

    # q and qd, crossed on Metal2 and down Metal3
    for side, y_cross in ((-1, p_top - 0.61), (1, p_top - 0.15)):
        via1_on(side * 0.51, y_cross)
        box("metal2", side * 0.61, y_cross - 0.1, -side * 2.0, y_cross + 0.1)
        via2_on(-side * 1.85, y_cross)
        box("metal3", -side * 1.75, n_top - 0.445, -side * 1.95, p_top - 0.055)
        for y_drop in (lower, n_top - 0.3):
            box("via2", -side * 1.85 - 0.095, y_drop - 0.095, -side * 1.85 + 0.095, y_drop + 0.095)
        box("metal2", -side * 1.75, lower - 0.36, -side * 1.95, lower + 0.36)
        box("via1", -side * 1.85 - 0.095, lower - 0.095, -side * 1.85 + 0.095, lower + 0.095)
        box("metal1", -side * 1.705, lower - 0.105, -side * 2.76, lower + 0.105)
        via1_on(-side * 1.53, n_top - 0.3)
        box("metal2", -side * 1.43, n_top - 0.445, -side * 2.0, n_top - 0.155)
    label("metal1", "q", 2.68, lower)

    # ground strap and tap
    for x in (0.0, -2.04, 2.04):
        column_m1(x, strap, n_y)
    for x in (-1.02, 1.02):
        column_m1(x, strap, n_top - 0.6)
    box("metal1", -GROUND[1], strap - 0.13, GROUND[1], strap + 0.13)
    ground_tap(strap, (-1,))
    box("nwell", -3.14, y - 1.4, 3.14, p_top + 0.31)
    return strap


# ---------------------------------------------------------------- write data path
def write_logic(strap):
    n_y = strap - 0.13 - 0.22 - 0.3
    row([("nmos", 0.3, 0.13, -1.53, 1), ("nmos", 0.3, 0.13, -1.02, 1), ("nmos", 0.3, 0.13, -0.51, 1),
         ("nmos", 0.2, 0.13, 0.0, 1), ("nmos", 0.2, 0.13, 0.57, 1), ("nmos", 0.6, 0.13, 2.04, 1)], n_y)
    for x in (-1.02, 1.14, 2.04):
        column_m1(x, n_y, strap)
    for x in (-0.51, 0.57):
        box("metal1", x - 0.155, n_y - 0.15, x + 0.155, n_y + 0.15)

    levels = [n_y - 0.65 - 0.5 * k for k in range(5)]
    p_y = levels[4] - 0.9
    row([("pmos", 0.45, 0.13, -1.53, 1), ("pmos", 0.45, 0.13, -1.02, 1), ("pmos", 0.45, 0.13, -0.51, 1),
         ("pmos", 0.3, 0.13, 0.51, 1), ("pmos", 0.3, 0.13, 1.02, 1), ("pmos", 0.9, 0.13, 2.04, 1)], p_y)
    box("metal1", -0.615, p_y - 0.225, -0.405, p_y + 0.225)
    box("metal1", 1.02 - 0.155, p_y - 0.15, 1.02 + 0.155, p_y + 0.15)
    for x in (-1.275, -0.765, 2.295):
        box("poly", x - 0.065, p_y, x + 0.065, n_y)
    for x in (-1.53, 0.0, 2.55):
        column_m1(x, p_y, n_y)
    box("metal1", -0.08, p_y - 0.1, 0.59, p_y + 0.1)

    # gates that are not shared between the rows
    box("poly", -0.32, levels[0], -0.19, n_y)
    box("poly", 0.22, levels[1], 0.35, n_y)
    box("poly", 0.79, levels[0], 0.92, n_y)
    box("poly", -0.32, p_y, -0.19, levels[2])
    box("poly", 0.70, p_y, 0.83, levels[3])
    box("poly", 1.21, p_y, 1.34, levels[4])
    for x, level in ((-0.37, 0), (0.37, 1), (0.855, 0), (-0.37, 2), (0.765, 3), (1.275, 4),
                     (-1.19, 0), (-0.765, 3), (2.12, 2)):
        poly_contact(x, levels[level])

    # latch
    box("metal1", -1.27, levels[0] - 0.13, -0.29, levels[0] + 0.13)
    label("metal1", "latch", -0.8, levels[0])
    box("metal1", -0.475, levels[0] - 0.145, -0.265, levels[0] + 0.145)
    box("via1", -0.465, levels[0] - 0.095, -0.275, levels[0] + 0.095)
    box("metal2", -0.62, levels[0] - 0.15, -0.12, levels[0] + 0.15)
    box("via2", -0.465, levels[0] - 0.095, -0.275, levels[0] + 0.095)
    stack(0.765, levels[3], 2)
    box("metal2", 0.515, levels[3] - 0.15, 1.015, levels[3] + 0.15)
    box("metal3", -0.47, levels[3] - 0.1, -0.27, levels[0] + 0.145)
    box("metal3", -0.47, levels[3] - 0.1, 0.91, levels[3] + 0.1)

    # latch_n
    box("metal1", 0.265, levels[1] - 0.145, 0.475, levels[1] + 0.285)
    box("via1", 0.275, levels[1] - 0.095, 0.465, levels[1] + 0.095)
    via1_on(-1.53, levels[1])
    box("metal2", -1.63, levels[1] - 0.1, 0.515, levels[1] + 0.1)
    box("metal1", -1.53, levels[2] - 0.13, -0.29, levels[2] + 0.13)

    # data input
    box("metal1", -0.885, levels[3] - 0.25, -0.645, levels[3] + 0.15)
    label("metal1", "d", -0.765, levels[3])

    # data and data_n
    box("metal1", 0.775, levels[0] - 0.13, 2.63, levels[0] + 0.13)
    box("metal1", 1.195, levels[4] - 0.13, 2.63, levels[4] + 0.13)
    box("metal1", -0.08, levels[2] - 0.13, 2.20, levels[2] + 0.13)
    via1_on(0.0, levels[4], "x")
    box("metal2", -DATA_X - 0.1, levels[4] - 0.1, 0.145, levels[4] + 0.1)
    via1_on(2.55, levels[1])

    # supply
    bottom = p_y - 0.45 - 0.22 - 0.13
    for x in (-1.02, 1.53, 2.04):
        column_m1(x, bottom, p_y)
    box("metal1", -1.61, bottom - 0.13, 2.12, bottom + 0.13)
    vddp_strap(bottom)
    box("nwell", -2.0, bottom - 0.35, 3.05, levels[2] - 0.1)
    box("nwell", -3.5, bottom - 0.7, -1.5, bottom + 0.6)
    tap("ntap1", -2.7, bottom, 1.0, 0.6)
    return levels[4], levels[1], bottom


# ---------------------------------------------------------------- replica bitline loads
# Copies of the devices that the column hangs on BL, at the same places, held off
def replica_restore():
    transistor("pmos", 0.3, 0.13, -1.1, -0.75, -1)
    box("metal1", -1.25, -0.855, -2.045, -0.645)
    via1_on(-1.9, -0.75, "x")
    box("poly", -0.77, -1.07, -0.45, -0.94)
    poly_contact(-0.45, -1.005)
    column_m1(-0.45, -3.1, -0.875)
    column_m1(-1.1, -3.1, -1.26)
    tap("ntap1", 0, -3.0, 1.0, 0.6)
    box("metal1", -1.18, -3.1, 1.18, -2.9)
    stack(0, -3.0, 3)
    box("nwell", -WELL, -3.6, WELL, 0.0)


def replica_pulldown(y):
    row([("nmos", 1.5, 0.13, -1.02, 1)], y)
    box("metal1", -1.10, y + 0.395, -2.045, y + 0.605)
    via1_on(-1.9, y + 0.5, "x")
    gate_contact(-0.765, 0.13, y + 0.75, 1)
    box("metal1", -0.91, y + 0.94, -0.43, y + 1.26)
    column_m1(-0.51, y + 0.75, y + 1.26)
    stack(-0.51, y, 2)
    ground_strap(y)

    # The column's data_n line runs beside BL and crosses it to this gate. A
    # copy on VSS gives RBL the same coupling.
    y_pad = y + 1.1
    stack(-0.765, y_pad, 2)
    box("metal3", -0.615, y_pad - 0.1, -(DATA_X + 0.145), y_pad + 0.1)
    via2_on(-DATA_X, y_pad)
    box("metal2", -(DATA_X - 0.1), SENSE_Y - 1.2, -(DATA_X + 0.1), y_pad + 0.145)
    box("metal2", -GROUND[0], SENSE_Y - 1.2, -(DATA_X - 0.1), SENSE_Y - 1.0)


def replica_tie(y):
    """Substrate tie where the column's sense input pair sits. The trip
    inverter's gates on RBL stand in for the pair's, so no device is drawn."""
    box("metal1", -GROUND[1], y - 1.48, 0.08, y - 1.22)
    ground_tap(y - 1.35, (-1,))


def write(cell, path):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    layout.write(path, options)


# ---------------------------------------------------------------- column
ARRAY_BOTTOM = 0.0
array_top = array(ARRAY_BOTTOM)
column_top = precharge(array_top)
restore()
pulldown_y = -5.5
pulldown(pulldown_y)
ground_tap(pulldown_y - 0.8)
SENSE_Y = -8.45
latch_top, cross_p = sense_amp(SENSE_Y)
ground_tap(SENSE_Y - 3.55)
ground_strap_y = latch(latch_top, cross_p)
data_n_level, data_level, column_bottom = write_logic(ground_strap_y)

# long lines
for side in (-1, 1):
    box("metal2", side * BITLINE[0], SENSE_Y + 1.2, side * BITLINE[1], column_top - 1.45)
    box("metal2", side * GROUND[0], ground_strap_y - 0.2, side * GROUND[1], array_top + 0.15)
    box("metal2", side * (DATA_X - 0.1), (data_n_level if side < 0 else data_level) - 0.1,
        side * (DATA_X + 0.1), pulldown_y + 1.1 + 0.145)
box("metal2", VDDP_LINE[0], column_bottom - 0.15, VDDP_LINE[1], cross_p - 1.2)
box("metal4", -0.25, -3.15, 0.25, column_top - 0.4)

# ports
label("metal4", "vdd", 0, array_top / 2)
label("metal2", "vss", -VSS_X, ARRAY_BOTTOM - 2.0)
label("metal2", "vddp", (VDDP_LINE[0] + VDDP_LINE[1]) / 2, column_bottom + 1.0)
write(top, OUTPUT)

# ---------------------------------------------------------------- replica column
# Sixteen cells on the replica row, with the column's precharge, bitline wire
# and bitline loads, so that RBL carries the drawn bitline's capacitance
top = layout.create_cell("replica_column")
array(ARRAY_BOTTOM, replica=True)
precharge(array_top)
replica_restore()
replica_pulldown(pulldown_y)
ground_tap(pulldown_y - 0.8)
replica_tie(SENSE_Y)

# long lines
for side in (-1, 1):
    box("metal2", side * BITLINE[0], SENSE_Y + 1.2, side * BITLINE[1], column_top - 1.45)
    box("metal2", side * GROUND[0], SENSE_Y - 1.6, side * GROUND[1], array_top + 0.15)
box("metal4", -0.25, -3.15, 0.25, column_top - 0.4)

# ports
label("metal2", "rbl", -(BITLINE[0] + BITLINE[1]) / 2, ARRAY_BOTTOM - 2.0)
label("metal4", "vdd", 0, array_top / 2)
label("metal2", "vss", -VSS_X, ARRAY_BOTTOM - 2.0)
write(top, REPLICA_OUTPUT)
