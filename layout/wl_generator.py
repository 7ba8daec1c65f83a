# ------------------------------------------------------------------------
# wl_generator.py  layout of the wordline rail generator
# ------------------------------------------------------------------------
# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/wl_generator.py

import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "gds", "wl_generator.gds")

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("wl_generator")

LAYERS = {
    "activ": (1, 0),     "poly": (5, 0),      "cont": (6, 0),
    "metal1": (8, 0),    "metal1.pin": (8, 2),  "metal1.text": (8, 25),
    "via1": (19, 0),     "metal2": (10, 0),   "metal2.pin": (10, 2),  "metal2.text": (10, 25),
    "via2": (29, 0),     "metal3": (30, 0),   "metal3.pin": (30, 2),  "metal3.text": (30, 25),
    "via3": (49, 0),     "metal4": (50, 0),
    "via4": (66, 0),     "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
    "nwell": (31, 0),    "psd": (14, 0),
}
LAYER = {name: layout.layer(*number) for name, number in LAYERS.items()}

# ---------------------------------------------------------------- rules in use
VIA = 0.19            # Via1 to Via4
PAD = 0.29            # metal around a via
TRACK = 0.29          # Metal2 track and Metal3 link width
PITCH = 0.60          # track pitch
STRIPE = 0.16         # source and drain Metal1 of the kit's MOS cells


# ---------------------------------------------------------------- primitives
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = (snap(value) for value in (x0, y0, x1, y1))
    top.shapes(LAYER[layer]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


STACK = ["metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4", "via4", "metal5"]
LANDING = 0.40        # a lone pad between two vias, for the minimum metal area


def stack(x, y, lowest, highest):
    """Vias from metal level lowest up to highest, one above the other."""
    for level in range(lowest, highest):
        square(STACK[2 * level - 1], x, y, VIA)
    for level in range(lowest, highest + 1):
        square(STACK[2 * level - 2], x, y, PAD if level in (lowest, highest) else LANDING)


def via1(x, y):
    stack(x, y, 1, 2)


def via2(x, y):
    stack(x, y, 2, 3)


def label(metal, x, y, text, port=False):
    top.shapes(LAYER[metal + ".text"]).insert(pya.DText(text, x, y))
    if port:
        square(metal + ".pin", x, y, 0.2)
        top.shapes(LAYER[metal + ".pin"]).insert(pya.DText(text, x, y))


def pcell(name, x, y, **parameters):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in parameters.items()})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))
    return cell


def shapes_of(cell, layer):
    boxes = []
    iterator = cell.begin_shapes_rec(LAYER[layer])
    while not iterator.at_end():
        shape = iterator.shape()
        if not shape.is_text():
            boxes.append(shape.polygon.transformed(iterator.trans()).bbox().to_dtype(layout.dbu))
        iterator.next()
    return boxes


# ---------------------------------------------------------------- pins and tracks
class Pin:
    def __init__(self, net, x, y, width):
        self.net, self.x, self.y, self.width = net, x, y, width


class Channel:
    """Metal2 tracks, one row each, fed by Metal1 stubs from pins."""

    def __init__(self, name, rows, rails=None):
        self.name = name
        self.rows = rows              # net -> track y
        self.rails = rails or {}      # net -> Metal1 rail edge, reached without a via
        self.spans = {}               # net -> [x min, x max]
        self.pins = []

    def y(self, net):
        return self.rows[net]

    def reach(self, net, x):
        span = self.spans.setdefault(net, [x, x])
        span[0], span[1] = min(span[0], x), max(span[1], x)

    def add(self, pin):
        self.pins.append(pin)

    def draw(self):
        for pin in self.pins:
            if pin.net in self.rails:
                rect("metal1", pin.x - pin.width / 2, pin.y, pin.x + pin.width / 2, self.rails[pin.net])
                continue
            y = self.rows[pin.net]
            rect("metal1", pin.x - pin.width / 2, pin.y, pin.x + pin.width / 2, y)
            via1(pin.x, y)
            self.reach(pin.net, pin.x)
        occupied = {}
        for net, (x0, x1) in sorted(self.spans.items(), key=lambda item: item[1][0]):
            y = self.rows[net]
            for other, (u0, u1) in occupied.get(y, []):
                assert x0 > u1 + PAD + 0.25 or x1 < u0 - PAD - 0.25, (self.name, net, other)
            occupied.setdefault(y, []).append((net, (x0, x1)))
            if x1 - x0 < 0.3:
                x0, x1 = (x0 + x1) / 2 - 0.15, (x0 + x1) / 2 + 0.15
            rect("metal2", x0 - PAD / 2, y - TRACK / 2, x1 + PAD / 2, y + TRACK / 2)


def link(net, x, channels, ends=()):
    """A Metal3 riser at x through the tracks of net in each channel."""
    ys = list(ends)
    for channel in channels:
        y = channel.y(net)
        via2(x, y)
        channel.reach(net, x)
        ys.append(y)
    rect("metal3", x - TRACK / 2, min(ys) - PAD / 2, x + TRACK / 2, max(ys) + PAD / 2)


# ---------------------------------------------------------------- devices
def gate_head(x0, x1, edge, side):
    """Poly head with one contact beyond the channel end, side +1 above, -1 below."""
    centre = (x0 + x1) / 2
    half = max(0.15, (x1 - x0) / 2)
    near, far = edge + side * 0.18, edge + side * 0.48
    rect("poly", x0, edge, x1, near)
    rect("poly", centre - half, near, centre + half, far)
    rect("cont", centre - 0.08, edge + side * 0.25, centre + 0.08, edge + side * 0.41)
    rect("metal1", centre - 0.13, edge + side * 0.20, centre + 0.13, edge + side * 0.46)
    return centre, edge + side * 0.46


def mos(kind, x, y, w, l, stripes, gates, gate_side, sd_channel, gate_channel, align="bottom"):
    """A kit MOS cell with its stripes and gates sent to channels.

    stripes and gates list the nets from left to right, None leaves a
    terminal for the caller. The cell is placed by its lower left Activ
    corner, or by its upper left one with align="top".
    """
    ng = len(gates)
    finger = w / ng
    y0 = y - finger if align == "top" else y
    cell = pcell(kind, x, y0, w=f"{w:.3f}u", l=f"{l:.3f}u", ng=ng)
    contacts = sorted({round((box.left + box.right) / 2, 3) for box in shapes_of(cell, "cont")})
    polys = sorted({(round(box.left, 3), round(box.right, 3)) for box in shapes_of(cell, "poly")
                    if box.height() > finger})
    assert len(contacts) == ng + 1 and len(polys) == ng, (kind, w, l, contacts, polys)
    contacts = [x + c for c in contacts]
    polys = [(x + a, x + b) for a, b in polys]
    top_edge, bottom_edge = y0 + finger, y0
    gate_edge = top_edge if gate_side > 0 else bottom_edge
    sd_edge = bottom_edge if gate_side > 0 else top_edge
    for net, cx in zip(stripes, contacts):
        if net is not None:
            sd_channel.add(Pin(net, cx, sd_edge, STRIPE))
    heads = []
    for net, (a, b) in zip(gates, polys):
        centre, outer = gate_head(a, b, gate_edge, gate_side)
        heads.append((centre, outer))
        if net is not None and gate_channel is not None:
            gate_channel.add(Pin(net, centre, outer, 0.26))
    return {"stripes": contacts, "heads": heads, "top": top_edge, "bottom": bottom_edge}


# ---------------------------------------------------------------- floor plan
# From the bottom: the bias mirror over its substrate tie strip, the ladder
# with the nulling resistor at its right end, the NMOS gate channel, the NMOS
# row, the source and drain channel (NMOS tracks below, PMOS tracks above),
# the PMOS row and the PMOS gate channel. The capacitor array stands to the
# right.
STRIP_Y = 0.0
MIRROR_Y = 3.9
LADDER_X, LADDER_Y = 0.6, 7.2
LADDER_PITCH = 1.6
LADDER_LENGTH = 48.0
CAP_X = 60.0
CAP_PITCH = 26.2


def rows(first, order):
    table = {}
    for index, nets in enumerate(order):
        for net in nets.split():
            table[net] = round(first + index * PITCH, 3)
    return table


NGATE_ORDER = ["trim2b bias", "trim2", "trim1b", "trim1", "trim0b", "trim0 vwl", "pdx vss", "pdb", "pd tap vdd"]
NSD_ORDER = ["vss", "pdb trim0b trim2b l4 l6 l8 l10 tap ibias o1 vrep",
             "pdx trim1b l5 l7 l9 l11 bias", "s00 tail", "s01 vwl", "s02 mir rtop sink"]
PSD_ORDER = ["pdb trim0b trim2b ibias mir rz0", "pdx trim1b s10 rtop", "ltop o1", "s11 bias", "s03 vwl", "vdd"]
PGATE_ORDER = ["pd mir o1", "pdb", "pdx", "trim0", "trim0b", "trim1", "trim1b", "trim2", "trim2b"]

NGATE_Y = LADDER_Y + LADDER_LENGTH + 1.2
N_Y = NGATE_Y + (len(NGATE_ORDER) - 1) * PITCH + 0.9
NSD_Y = N_Y + 2.0 + 0.5
PSD_Y = NSD_Y + len(NSD_ORDER) * PITCH
P_Y = PSD_Y + (len(PSD_ORDER) - 1) * PITCH + 0.5 + 5.0
PGATE_Y = P_Y + 0.9

mirror = Channel("mirror", rows(1.4, ["bias", "vrep", "sink", "vwl"]), rails={"vss": STRIP_Y + 0.69})
ngate = Channel("ngate", rows(NGATE_Y, NGATE_ORDER))
nsd = Channel("nsd", rows(NSD_Y, NSD_ORDER))
psd = Channel("psd", rows(PSD_Y, PSD_ORDER))
pgate = Channel("pgate", rows(PGATE_Y, PGATE_ORDER))


def nmos(x, w, l, stripes, gates):
    return mos("nmos", x, N_Y, w, l, stripes, gates, -1, nsd, ngate)


def pmos(x, w, l, stripes, gates):
    return mos("pmos", x, P_Y, w, l, stripes, gates, +1, psd, pgate, align="top")


def ptap(x, y, channel):
    pcell("ptap1", x, y, w="0.78u", l="0.78u")
    channel.add(Pin("vss", x + 0.39, y + 0.69, 0.5))


def ntap(x, y, channel):
    pcell("ntap1", x, y - 1.0, w="1u", l="1u")
    channel.add(Pin("vdd", x + 0.5, y - 0.97, 0.5))


# ---------------------------------------------------------------- tap select
# Each pair of transmission gates is a two-finger cell in both rows with its
# output on the shared middle diffusion. NMOS and PMOS stripes of the same
# net line up and are joined by a Metal1 column through the middle channel.
PAIRS = [  # x, stripes, NMOS gates, PMOS gates
    (9.0, ["l4", "s00", "l5"], ["trim0b", "trim0"], ["trim0", "trim0b"]),
    (12.2, ["l6", "s01", "l7"], ["trim0b", "trim0"], ["trim0", "trim0b"]),
    (15.4, ["l8", "s02", "l9"], ["trim0b", "trim0"], ["trim0", "trim0b"]),
    (18.6, ["l10", "s03", "l11"], ["trim0b", "trim0"], ["trim0", "trim0b"]),
    (21.8, ["s00", "s10", "s01"], ["trim1b", "trim1"], ["trim1", "trim1b"]),
    (23.8, ["s02", "s11", "s03"], ["trim1b", "trim1"], ["trim1", "trim1b"]),
    (25.8, ["s10", "tap", "s11"], ["trim2b", "trim2"], ["trim2", "trim2b"]),
]
COLUMN_TRACKS = {"l4": nsd, "l5": nsd, "l6": nsd, "l7": nsd, "l8": nsd, "l9": nsd, "l10": nsd, "l11": nsd,
                 "s00": nsd, "s01": nsd, "s02": nsd, "s03": psd, "s10": psd, "s11": psd, "tap": nsd}

for x, stripes, ngates, pgates in PAIRS:
    lower = nmos(x, 0.6, 0.13, [None] * 3, ngates)
    upper = pmos(x, 0.6, 0.13, [None] * 3, pgates)
    for net, cx in zip(stripes, lower["stripes"]):
        rect("metal1", cx - STRIPE / 2, lower["top"], cx + STRIPE / 2, upper["bottom"])
        channel = COLUMN_TRACKS[net]
        via1(cx, channel.y(net))
        channel.reach(net, cx)

# ---------------------------------------------------------------- NMOS row
ptap(-1.4, N_Y, nsd)
nmos(0.4, 0.3, 0.13, ["vss", "pdb"], ["pd"])                               # xpdi_n
nmos(1.8, 0.3, 0.13, ["vss", "pdx"], ["pdb"])                              # xpdb_n
nmos(3.2, 0.3, 0.13, ["vss", "trim0b"], ["trim0"])                         # xt0i_n
nmos(4.6, 0.3, 0.13, ["vss", "trim1b"], ["trim1"])                         # xt1i_n
nmos(6.0, 0.3, 0.13, ["vss", "trim2b"], ["trim2"])                         # xt2i_n
ptap(27.8, N_Y, nsd)
nmos(29.2, 2.0, 0.13, ["ibias", "bias"], ["pdb"])                          # xbsw_n
nmos(30.6, 0.3, 0.13, ["vss", "bias"], ["pdx"])                            # xbclamp
nmos(32.0, 1.0, 0.13, ["vss", "vwl"], ["pdx"])                             # xwclamp

# Input pair A B B A (xm1, xm2) in one four-finger cell, dummies at both ends
nmos(33.2, 0.5, 0.25, ["vss", "vss"], ["vss"])
nmos(34.5, 2.0, 0.25, ["o1", "tail", "mir", "tail", "o1"], ["tap", "vwl", "vwl", "tap"])
nmos(37.8, 0.5, 0.25, ["vss", "vss"], ["vss"])

# Replica turned by 90 degrees to follow the access devices' orientation
replica = layout.create_cell("nmos", "SG13_dev", {"w": "0.3u", "l": "0.13u", "ng": "1"})   # xrep
turn = pya.DTrans(pya.DTrans.R90, pya.DVector(39.9, N_Y))
top.insert(pya.DCellInstArray(replica.cell_index(), turn))
vrep_y, rtop_y = sorted((turn * box).center().y for box in shapes_of(replica, "cont"))
gate_y = (turn * shapes_of(replica, "poly")[0]).center().y

rect("metal1", 39.17, vrep_y - STRIPE / 2, 39.6, vrep_y + STRIPE / 2)
nsd.add(Pin("vrep", 39.25, vrep_y - STRIPE / 2, STRIPE))
nsd.add(Pin("rtop", 39.75, rtop_y, STRIPE))

rect("poly", 40.0, gate_y - 0.065, 40.45, gate_y + 0.065)
square("poly", 40.3, gate_y, 0.3)
square("cont", 40.3, gate_y, 0.16)
square("metal1", 40.3, gate_y, 0.26)
ngate.add(Pin("vdd", 40.3, gate_y, 0.26))
ptap(41.2, N_Y, nsd)
nmos(42.6, 1.0, 0.13, ["tail", "sink"], ["pdb"])                             # xtsw
nmos(44.2, 1.0, 1.0, ["sink", "vss"], ["bias"])                             # xtail2

# ---------------------------------------------------------------- PMOS row
ntap(-1.6, P_Y, psd)
pmos(0.4, 0.5, 0.5, ["vdd", "pdb"], ["pd"])                                # xpdi_p
pmos(2.2, 1.0, 0.5, ["vdd", "pdx"], ["pdb"])                               # xpdb_p
pmos(4.0, 0.3, 0.3, ["vdd", "trim0b"], ["trim0"])                          # xt0i_p
pmos(5.6, 0.3, 0.3, ["vdd", "trim1b"], ["trim1"])                          # xt1i_p
pmos(6.9, 0.3, 0.3, ["vdd", "trim2b"], ["trim2"])                          # xt2i_p
ntap(28.0, P_Y, psd)
pmos(29.8, 1.0, 0.2, ["ibias", "bias"], ["pdx"])                           # xbsw_p
pmos(31.2, 2.0, 0.5, ["vdd", "rtop"], ["pdx"])                             # xhrep
pmos(32.9, 4.0, 0.5, ["vdd", "ltop"], ["pdx"])                             # xhlad
pmos(34.6, 4.0, 0.4, ["vdd", "mir"], ["mir"])                              # xm3
pmos(36.4, 4.0, 0.4, ["vdd", "o1"], ["mir"])                               # xm4
pmos(38.2, 0.5, 0.13, ["vdd", "o1"], ["pdb"])                              # xoff
pmos(39.6, 0.5, 0.13, ["vdd", "rz0"], ["pdb"])                             # xccpre
pmos(41.0, 0.3, 0.2, ["rz0", "vwl"], ["pdx"])                              # xccsw
pmos(42.6, 40.0, 0.4, ["vdd", "vwl"] * 4 + ["vdd"], ["o1"] * 8)            # xmout
ntap(50.8, P_Y, psd)
rect("nwell", -2.2, P_Y - 5.45, 52.2, P_Y + 0.55)

# Neighbouring PMOS cells closer than the pSD spacing share one implant.
for x0, x1 in ((0.4, 7.88), (9.0, 27.12), (29.8, 49.14)):
    rect("psd", x0 - 0.18, P_Y - 5.3, x1 + 0.18, P_Y + 0.3)

# ---------------------------------------------------------------- bias mirror
# Unit fingers of 1/1 um: B xbdiode, R xrsink, T xtail1, O xosink, D dummy.
MIRROR_UNITS = "DBROBROBROBRRBTBORBORBORBORBD"
MIRROR_DRAIN = {"B": "bias", "R": "vrep", "T": "sink", "O": "vwl", "D": "vss"}

pcell("ptap1", -0.3, STRIP_Y, w="58.8u", l="0.78u")
heads = []
for index, unit in enumerate(MIRROR_UNITS):
    x = 0.16 + 2.0 * index
    gate = "vss" if unit == "D" else None
    device = mos("nmos", x, MIRROR_Y, 1.0, 1.0, ["vss", MIRROR_DRAIN[unit]], [gate], +1, mirror, None)
    centre, outer = device["heads"][0]
    if unit == "D":
        left = device["stripes"][0]
        rect("metal1", left - STRIPE / 2, device["top"], left + STRIPE / 2, outer)
        rect("metal1", left - STRIPE / 2, outer - 0.26, centre + 0.13, outer)
    else:
        heads.append(centre)
BAR_Y = MIRROR_Y + 1.0 + 0.33
rect("metal1", heads[0] - 0.13, BAR_Y - 0.13, heads[-1] + 0.13, BAR_Y + 0.13)

# ---------------------------------------------------------------- ladder
# 31 rppd units side by side, joined end to end in a serpentine. Unit k
# (xr01 to xr29) runs from node k-1 to node k; node 0 is ltop, node 29 is
# vrep, and the end units xrdum1 and xrdum2 are shorted onto them.
def ladder_x(unit):
    return LADDER_X + LADDER_PITCH * unit


def ladder_end(unit, upper):
    y = LADDER_Y + LADDER_LENGTH + 0.13 if upper else LADDER_Y - 0.43
    return ladder_x(unit) + 0.02, y, ladder_x(unit) + 0.48, y + 0.30


for unit in range(31):
    pcell("rppd", ladder_x(unit), LADDER_Y, w="0.5u", l=f"{LADDER_LENGTH}u", b="0")

joints = {}
for node in range(30):
    upper = node % 2 == 0
    x0, y0, _, y1 = ladder_end(node, upper)
    _, _, x1, _ = ladder_end(node + 1, upper)
    rect("metal1", x0, y0, x1, y1)
    joints[node] = ((ladder_x(node) + ladder_x(node + 1)) / 2 + 0.25, (y0 + y1) / 2)

for unit, side in ((0, -1), (30, +1)):
    bottom = ladder_end(unit, False)
    upper = ladder_end(unit, True)
    edge = bottom[0] - 0.3 if side < 0 else bottom[2] + 0.3
    wire = (edge - 0.3, edge) if side < 0 else (edge, edge + 0.3)
    rect("metal1", wire[0], bottom[1], wire[1], upper[3])
    rect("metal1", min(wire[0], bottom[0]), bottom[1], max(wire[1], bottom[2]), bottom[3])
    rect("metal1", min(wire[0], upper[0]), upper[1], max(wire[1], upper[2]), upper[3])

LADDER_NET = {0: "ltop", 29: "vrep"}
LADDER_NET.update({node: f"l{node}" for node in range(4, 12)})
for node, net in LADDER_NET.items():
    x, y = joints[node]
    stack(x, y, 1, 3)

# ---------------------------------------------------------------- nulling resistor
# Four more units continue the ladder's row (xrz1 to xrz4) in a serpentine
# whose two ends stand at the top. Each end reaches its via stack by a bar
# to the gap on its right, as the ladder's taps do.
NULLING = range(31, 35)
for unit in NULLING:
    pcell("rppd", ladder_x(unit), LADDER_Y, w="0.5u", l=f"{LADDER_LENGTH}u", b="0")
for unit in NULLING[:-1]:
    upper = unit % 2 == 0
    x0, y0, _, y1 = ladder_end(unit, upper)
    _, _, x1, _ = ladder_end(unit + 1, upper)
    rect("metal1", x0, y0, x1, y1)

nulling_ends = {}
for net, unit in (("rz0", NULLING[0]), ("cc", NULLING[-1])):
    x0, y0, _, y1 = ladder_end(unit, True)
    x, y = ladder_x(unit) + LADDER_PITCH / 2 + 0.25, (y0 + y1) / 2
    rect("metal1", x0, y0, x + PAD / 2, y1)
    stack(x, y, 1, 3)
    nulling_ends[net] = (x, y)

# ---------------------------------------------------------------- links
# Metal3 risers join the tracks of one net in several channels.
for net, x in (("pd", 0.9), ("trim0", 3.5), ("trim1", 4.7), ("trim2", 5.9)):
    link(net, x, [ngate, pgate])
for net, x in (("pdb", 2.3), ("pdx", 2.9), ("trim0b", 4.1), ("trim1b", 5.3), ("trim2b", 6.5)):
    link(net, x, [ngate, nsd, psd, pgate])
link("tap", 27.45, [ngate, nsd])
link("ibias", 29.45, [nsd, psd])
link("mir", 36.17, [nsd, psd, pgate])
link("o1", 38.0, [nsd, psd, pgate])
link("rtop", 39.0, [nsd, psd])
link("vdd", 40.6, [ngate, psd])
link("rz0", nulling_ends["rz0"][0], [psd], ends=[nulling_ends["rz0"][1]])

link("ltop", joints[0][0], [psd], ends=[joints[0][1]])
for node in range(4, 12):
    link(f"l{node}", joints[node][0], [nsd], ends=[joints[node][1]])
link("vrep", joints[29][0], [mirror, nsd], ends=[joints[29][1]])

# Bias, tail sink, rail and ground drop to the mirror over the nulling resistor.
link("bias", 52.0, [mirror, ngate, nsd, psd], ends=[BAR_Y])
stack(52.0, BAR_Y, 1, 3)
link("sink", 52.6, [mirror, nsd])
VWL_FEED_Y = 38.0
link("vwl", 53.2, [mirror, ngate, nsd, psd], ends=[VWL_FEED_Y])
link("vss", 53.8, [ngate, nsd], ends=[STRIP_Y + 0.39])
stack(53.8, STRIP_Y + 0.39, 1, 3)

# ---------------------------------------------------------------- capacitors
# Seven equal 24 um reservoir units (xres1 to xres7) on a 26.2 um grid, and
# the 16.7 by 24 um Miller capacitor (xcc) in the first slot of the top row.
# Top plates on TopMetal1, bottom plates on Metal5.
def slot(column, row):
    return CAP_X + column * CAP_PITCH, row * CAP_PITCH


RESERVOIR = [(0, 0), (0, 1), (1, 0), (1, 1), (2, 0), (2, 1), (2, 2)]
for column, row in RESERVOIR:
    x, y = slot(column, row)
    pcell("cmim", x + 0.6, y + 0.6, w="24u", l="24u")
miller_x, miller_y = slot(0, 2)
pcell("cmim", miller_x + 0.6, miller_y + 0.6, w="16.7u", l="24u")

for (column, row), (other_column, other_row) in (((0, 0), (0, 1)), ((0, 0), (1, 0)), ((0, 1), (1, 1)),
                                                  ((1, 0), (1, 1)), ((1, 0), (2, 0)), ((1, 1), (2, 1)),
                                                  ((2, 0), (2, 1)), ((2, 1), (2, 2))):
    x, y = slot(column, row)
    if other_row > row:
        rect("metal5", x + 10.1, y + 24.9, x + 15.1, y + 26.5)
        rect("topmetal1", x + 10.6, y + 24.0, x + 14.6, y + 27.4)
    else:
        rect("metal5", x + 24.9, y + 10.1, x + 26.5, y + 15.1)
        rect("topmetal1", x + 24.0, y + 10.6, x + 27.4, y + 14.6)


def top_plate_feed(x, y, lowest):
    """Vias up to a TopMetal1 landing at x, y."""
    stack(x, y, lowest, 5)
    square("metal5", x, y, 1.0)
    square("topvia1", x, y, 0.42)
    square("topmetal1", x, y, 2.0)


# Rail: Metal4 from its riser to the left reservoir column
feed_x = CAP_X - 2.5
stack(53.2, VWL_FEED_Y, 3, 4)
rect("metal4", 53.2 - PAD / 2, VWL_FEED_Y - PAD / 2, feed_x, VWL_FEED_Y + PAD / 2)
top_plate_feed(feed_x, VWL_FEED_Y, 4)
rect("topmetal1", feed_x, VWL_FEED_Y - 1.0, CAP_X + 2.0, VWL_FEED_Y + 1.0)

# ---------------------------------------------------------------- MOS reservoir
# Under each plate of the middle row, two ten-finger NMOS (xmres1 to xmres6)
# face each other with their gates on one Metal1 bar, which lies on the
# Metal4 rail from the VWL feed. Sources and drains run out to tie strips
# above and below, and the strips rise to the Metal5 bottom plate (VSS).
RES_FINGER = 8.7
RES_LENGTH = 2.0
RES_WIDTH = 24.1      # Activ of ten fingers
TIE_GAP = 0.5         # tie Activ to device Activ
TIE_HEIGHT = 0.78

# The facing rows of gate contacts stand 0.22 um apart for Cnt.b, so a poly
# bridge joins each pair of heads across the gap.
rail_bottom, rail_top = VWL_FEED_Y - 0.52, VWL_FEED_Y + 0.52
for column in range(3):
    x, _ = slot(column, 1)
    left = x + 12.6 - RES_WIDTH / 2
    lower = mos("nmos", left, rail_bottom - RES_FINGER, 10 * RES_FINGER, RES_LENGTH,
                [None] * 11, [None] * 10, +1, None, None)
    upper = mos("nmos", left, rail_top, 10 * RES_FINGER, RES_LENGTH, [None] * 11, [None] * 10, -1, None, None)

    heads = [centre for centre, _ in lower["heads"]]
    for centre in heads:
        rect("poly", centre - RES_LENGTH / 2, rail_bottom, centre + RES_LENGTH / 2, rail_top)
    for metal in ("metal1", "metal2", "metal3"):
        rect(metal, heads[0] - 0.13, rail_bottom + 0.20, heads[-1] + 0.13, rail_top - 0.20)
    for a, b in zip(heads, heads[1:]):
        stack((a + b) / 2, VWL_FEED_Y, 1, 4)

    for device, edge, tie_y in ((lower, lower["bottom"], lower["bottom"] - TIE_GAP - TIE_HEIGHT),
                                (upper, upper["top"], upper["top"] + TIE_GAP)):
        pcell("ptap1", left, tie_y, w=f"{RES_WIDTH}u", l=f"{TIE_HEIGHT}u")
        for cx in device["stripes"]:
            rect("metal1", cx - STRIPE / 2, edge, cx + STRIPE / 2, tie_y + TIE_HEIGHT / 2)
        for a, b in zip(heads[1::3], heads[2::3]):
            stack((a + b) / 2, tie_y + TIE_HEIGHT / 2, 1, 5)

rect("metal4", feed_x - PAD / 2, VWL_FEED_Y - 0.5, heads[-1] + 0.5, VWL_FEED_Y + 0.5)

# Ground: the substrate tie strip runs on under a stack to the lower left plate
ground_x = CAP_X - 1.2
rect("metal1", 58.0, STRIP_Y + 0.09, ground_x + 0.3, STRIP_Y + 0.69)
stack(ground_x, STRIP_Y + 0.39, 1, 5)
rect("metal5", ground_x - 0.3, STRIP_Y + 0.09, CAP_X + 1.0, STRIP_Y + 0.69)

# Miller top plate (o1) and bottom plate (cc)
o1_x, o1_y = CAP_X - 2.5, miller_y + 12.0
link("o1", o1_x, [pgate], ends=[o1_y])
top_plate_feed(o1_x, o1_y, 3)
rect("topmetal1", o1_x, o1_y - 1.0, miller_x + 3.0, o1_y + 1.0)

cc_x, cc_y = nulling_ends["cc"][0], miller_y + 6.0
rect("metal3", cc_x - TRACK / 2, nulling_ends["cc"][1] - PAD / 2, cc_x + TRACK / 2, cc_y + PAD / 2)
stack(cc_x, cc_y, 3, 5)
rect("metal5", cc_x - 0.3, cc_y - 0.3, miller_x + 2.0, cc_y + 0.3)

# ---------------------------------------------------------------- tracks
for channel in (mirror, ngate, nsd, psd, pgate):
    channel.draw()

# ---------------------------------------------------------------- labels
PORTS = [("ibias", nsd), ("trim0", ngate), ("trim1", ngate), ("trim2", ngate), ("pd", ngate),
         ("vwl", psd), ("vdd", psd)]
for net, channel in PORTS:
    x0, _ = channel.spans[net]
    label("metal2", x0, channel.y(net), net, port=True)
label("metal1", 0.5, STRIP_Y + 0.39, "vss", port=True)
for net, channel in (("tap", ngate), ("vrep", nsd)):
    x0, _ = channel.spans[net]
    label("metal2", x0, channel.y(net), net)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
