# ------------------------------------------------------------------------------
# div23_hs.py    layout of the first 2/3 divider cell
# ------------------------------------------------------------------------------

import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KIT, "python"),
             os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "layout", "div23_hs.gds")

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "thickox": (44, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0),
    "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0),
    "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
}
TEXT = {"metal2": (10, 25), "metal3": (30, 25), "metal4": (50, 25),
        "topmetal1": (126, 25)}
PIN = {"metal2": (10, 2), "metal3": (30, 2), "metal4": (50, 2),
       "topmetal1": (126, 2)}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("div23_hs")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(layer, x0, y0, x1, y1):
    top.shapes(index[layer]).insert(
        db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def label(layer, net, x, y, size=0.4):
    x, y = round(x, 2), round(y, 2)
    box_layer = layout.layer(*PIN[layer])
    top.shapes(box_layer).insert(db.DBox(x - size, y - size, x + size, y + size))
    text_layer = layout.layer(*TEXT[layer])
    top.shapes(text_layer).insert(db.DText(net, db.DTrans(db.DVector(x, y))))


# ------------------------------------------------------------------------------
# Vias
# ------------------------------------------------------------------------------
CUT = 0.19
PAD = 0.4
WIRE = 0.3


def cut(layer, x, y, size=CUT):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pad(layer, x, y, size=PAD):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(x, y, lower, upper):
    """Stack from metal `lower` to metal `upper` (1 to 5) at one point."""
    for level in range(lower, upper):
        cut("via%d" % level, x, y)
        pad("metal%d" % level, x, y)
        pad("metal%d" % (level + 1), x, y)


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
devices = {}


def place(name, pcell, params, x, y):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    if cell is None:
        raise SystemExit("no PCell %s in SG13_dev" % pcell)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
    devices[name] = (pcell, params, x, y)


def npn(name, x, y, nx=1):
    place(name, "npn13G2", {"Nx": nx}, x, y)


def nmos(name, x, y, w, l, ng, thick=False):
    """An NMOS with its gates strapped on top, contact left of the active."""
    pcell = "nmosHV" if thick else "nmos"
    place(name, pcell, {"w": "%gu" % w, "l": "%gu" % l, "ng": ng}, x, y)
    if thick:
        # Gate contact below the channel, S and D pads outside the active.
        box("gatpoly", x + 1.64, y - 0.60, x + 2.04, y - 0.18)
        box("cont", x + 1.76, y - 0.475, x + 1.92, y - 0.315)
        box("metal1", x + 1.69, y - 0.545, x + 1.99, y - 0.245)
        box("metal1", x - 0.27, y - 0.05, x + 0.23, y + 0.35)
        box("metal1", x + 3.45, y - 0.05, x + 3.95, y + 0.35)
        box("thickox", x - 0.27, y - 0.80, x + 3.95, y + 0.82)
        return
    finger = round(w / ng, 2)
    pitch = l + 0.38
    box("gatpoly", x - 0.65, y + finger + 0.18, x + 0.34 + (ng - 1) * pitch + l,
        y + finger + 0.55)
    box("cont", x - 0.53, y + finger + 0.285, x - 0.37, y + finger + 0.445)
    box("metal1", x - 0.60, y + finger + 0.215, x - 0.30, y + finger + 0.515)
    # Drains on odd strips, sources on even strips, each joined on metal2.
    for strip in range(ng + 1):
        sx = x + 0.15 + strip * pitch
        sy = y + finger - 0.3 if strip % 2 else y + 0.3
        box("metal1", sx - 0.15, sy - 0.2, sx + 0.15, sy + 0.2)
        cut("via1", sx, sy)
        pad("metal2", sx, sy)
    for parity, sy in ((1, y + finger - 0.3), (0, y + 0.3)):
        xs = [x + 0.15 + s * pitch for s in range(ng + 1) if s % 2 == parity]
        if len(xs) > 1:
            box("metal2", xs[0], sy - WIRE / 2, xs[-1], sy + WIRE / 2)


def resistor(name, x, y, w, l):
    place(name, "rppd", {"w": "%gu" % w, "l": "%gu" % l}, x, y)


def mim(name, x, y, size):
    place(name, "cmim", {"w": "%gu" % size, "l": "%gu" % size}, x, y)


def ptap(x, y):
    place("tap_%g_%g" % (x, y), "ptap1", {"w": "1u", "l": "1u"}, x, y)


def pin(name, terminal):
    """Point and metal of a device terminal where a stub starts."""
    pcell, params, x, y = devices[name]
    if pcell == "npn13G2":
        nx = params["Nx"]
        return {"c": (x, y + (1.24 if nx > 1 else 1.13), 1),
                "b": (x + (2.5 if nx > 1 else 0.675), y - 1.14, 1),
                "e": (x, y, 2)}[terminal]
    if pcell == "nmosHV":
        return {"s": (x - 0.02, y + 0.15, 1), "d": (x + 3.70, y + 0.15, 1),
                "g": (x + 1.84, y - 0.395, 1)}[terminal]
    if pcell == "nmos":
        w, l, ng = float(params["w"][:-1]), float(params["l"][:-1]), params["ng"]
        finger = round(w / ng, 2)
        pitch = l + 0.38
        return {"s": (x + 0.15, y + 0.3, 2), "d": (x + 0.15 + pitch, y + finger - 0.3, 2),
                "g": (x - 0.45, y + finger + 0.365, 1)}[terminal]
    if pcell == "rppd":
        w, l = float(params["w"][:-1]), float(params["l"][:-1])
        return {"bottom": (x + w / 2, y - 0.28, 1), "top": (x + w / 2, y + l + 0.28, 1)}[terminal]
    if pcell == "ptap1":
        return (x + 0.5, y + 0.5, 1)
    raise KeyError(name)


# ------------------------------------------------------------------------------
# Wires
# ------------------------------------------------------------------------------
# A stub is a metal2 line straight up or down from a terminal to a metal3
# track; a link is a metal4 line joining a net's tracks in two channels.
tracks = {}


def track_y(channel, net):
    base, step, order = CHANNELS[channel]
    for position, nets in enumerate(order):
        if net == nets or (isinstance(nets, tuple) and net in nets):
            return base + step * position
    raise KeyError((channel, net))


def reach(channel, net, x):
    span = tracks.setdefault((channel, net), [x, x])
    span[0] = min(span[0], x)
    span[1] = max(span[1], x)


def stub(device, terminal, channel, net, width=WIRE):
    x, y, metal = pin(device, terminal)
    ty = track_y(channel, net)
    if metal == 1:
        cut("via1", x, y)
        reach_y = y + 0.1 if ty < y else y - 0.1
        box("metal2", x - 0.15, reach_y, x + 0.15, y - 0.15 if ty < y else y + 0.15)
    box("metal2", x - width / 2, y, x + width / 2, ty)
    via(x, ty, 2, 3)
    reach(channel, net, x)


def link(net, x, channel_a, channel_b):
    ya, yb = track_y(channel_a, net), track_y(channel_b, net)
    box("metal4", x - WIRE / 2, ya, x + WIRE / 2, yb)
    via(x, ya, 3, 4)
    via(x, yb, 3, 4)
    reach(channel_a, net, x)
    reach(channel_b, net, x)


def draw_tracks():
    for (channel, net), (x0, x1) in tracks.items():
        y = track_y(channel, net)
        box("metal3", x0 - PAD / 2, y - PAD / 2, x1 + PAD / 2, y + PAD / 2)


def drop(x, y_emitter, y_collector, width=0.4):
    """Emitter of an upper device straight down to the collector bar below."""
    box("metal2", x - width / 2, y_collector - 0.1, x + width / 2, y_emitter)
    cut("via1", x, y_collector)


def strip(xs, y):
    """Emitters joined on metal3 at the level of their pads."""
    for x in xs:
        via(x, y, 2, 3)
    box("metal3", xs[0] - PAD / 2, y - PAD / 2, xs[-1] + PAD / 2, y + PAD / 2)


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Four latch slices side by side over a row of bias, output and reset devices,
# with the long bias resistors hanging below. Channels hold metal3 tracks, one
# height for each net listed (a tuple shares one height between slices).
SLICE_X = [3.5, 48.5, 93.5, 138.5]
PITCH = 7.1
Y_TAIL, Y_LOWER, Y_BLEED, Y_UPPER, Y_LOAD = 2.0, 15.5, 22.5, 35.5, 43.0

Y_ROW = -21.0
Y_CAP = -34.0
Y_BANK = -57.5

CHANNELS = {
    "bottom": (0.5, 0.8, ["vss"]),
    "lower":  (8.5, 0.8, ["ibias", "ckp", "ckn", "frc", "frcp"]),
    "bleed":  (20.0, 0.8, ["vcb", "vss"]),
    "middle": (24.2, 0.8, ["q1p", "q1n", "q2p", "q2n", "mout_p", "mout_n",
                           "q4p", "q4n", "vref", "vcu", "min_n"]),
    "upper":  (40.5, 0.8, [("q1p", "q2p", "mout_p", "q4p"),
                           ("q1n", "q2n", "mout_n", "q4n")]),
    "top":    (49.0, 0.8, ["vcc"]),
    "row_top": (-2.0, -0.8, ["vcc", "sw", "frc", "x1", "frcp", "x2", "ibias", "nsp",
                             "nsn", "vcbd", "y2", "rst", "p", "e_sd", "e_s1", "e_s2",
                             "vcu", "vref"]),
    "row_bottom": (-38.0, -0.8, ["q2p", "q2n", "vcc", "sw", "vcb", "out_p", "out_n",
                                 "vcd", "e_sd", "x1", "e_s1", "x2", "e_s2", "vss",
                                 "y2", "ckp", "ckn", "frc", "frcp", "vcu", "vcbd"]),
    "bank": (-125.0, -0.8, ["vcc", "vref", "vcb"]),
    "far":  (-259.5, -0.8, ["vss"]),
}

# ------------------------------------------------------------------------------
# Latch slices
# ------------------------------------------------------------------------------
# oa carries the forcing cascode and the paralleled data devices, gA2 is absent
# in the two-input latches. ckd clocks the data side, ckh the hold side.
LATCHES = [
    # name  oa       ob       gA2    gA       gB        ckd    ckh    force
    ("1", "q1p",    "q1n",    "q4p", "q2p",   "vref",   "ckp", "ckn", "frc"),
    ("2", "q2p",    "q2n",    None,  "q1n",   "q1p",    "ckn", "ckp", "frc"),
    ("3", "mout_p", "mout_n", "q2n", "min_n", "vref",   "ckp", "ckn", "frc"),
    ("4", "q4p",    "q4n",    None,  "mout_n", "mout_p", "ckn", "ckp", "frcp"),
]


def latch(origin, name, oa, ob, ga2, ga, gb, ckd, ckh, force):
    col = [origin + PITCH * k for k in range(6)]

    # Upper row: data, hold and forcing cascode
    uppers = [("xqd%s2" % name, col[0], ga2, oa), ("xqd%s0" % name, col[1], ga, oa),
              ("xqd%s1" % name, col[2], gb, ob), ("xqh%sn" % name, col[3], ob, oa),
              ("xqh%sp" % name, col[4], oa, ob), ("xqu%s" % name, col[5], "vcu", oa)]
    if ga2 is None:
        uppers = uppers[1:]
    for device, x, base, collector in uppers:
        npn(device, x, Y_UPPER)
        stub(device, "b", "middle", base)
        stub(device, "c", "upper", collector)
    strip([x for _, x, _, _ in uppers if x <= col[2]], Y_UPPER)
    strip([col[3], col[4]], Y_UPPER)

    # Lower row: clock pair and forcing device
    npn("xqc%sa" % name, col[2], Y_LOWER)
    npn("xqc%sb" % name, col[3], Y_LOWER)
    npn("xqf%s" % name, col[5], Y_LOWER, nx=2)
    stub("xqc%sa" % name, "b", "lower", ckd)
    stub("xqc%sb" % name, "b", "lower", ckh)
    stub("xqf%s" % name, "b", "lower", force)
    strip([col[2], col[3], col[5]], Y_LOWER)
    for x in (col[2], col[3], col[5]):
        drop(x, Y_UPPER, Y_LOWER + (1.24 if x == col[5] else 1.13))

    # Tail under the forcing device, drain straight up to the emitters
    tail = "xmt%s" % name
    nmos(tail, col[5] - 1.03, Y_TAIL, 20.0, 0.5, 4)
    drain_x, drain_y, _ = pin(tail, "d")
    box("metal2", drain_x - 0.2, drain_y, drain_x + 0.2, Y_LOWER)
    stub(tail, "g", "lower", "ibias")
    stub(tail, "s", "bottom", "vss")
    ptap(col[3] + 3.0, Y_TAIL)
    stub("tap_%g_%g" % (col[3] + 3.0, Y_TAIL), "", "bottom", "vss")

    # Bleeds beside the drops, drains jogged onto them
    for suffix, x in (("d", col[2]), ("h", col[3]), ("f", col[5])):
        bleed = "xmb%s%s" % (suffix, name)
        nmos(bleed, x - 4.3, Y_BLEED, 0.3, 3.0, 1, thick=True)
        jog_x, jog_y, _ = pin(bleed, "d")
        cut("via1", jog_x, jog_y)
        box("metal2", jog_x - 0.15, jog_y - 0.15, x, jog_y + 0.15)
        stub(bleed, "g", "bleed", "vcb")
        stub(bleed, "s", "bleed", "vss")

    # Loads
    resistor("xrl%sp" % name, col[0] + 2.5, Y_LOAD, 2.0, 4.4)
    resistor("xrl%sn" % name, col[1] + 2.5, Y_LOAD, 2.0, 4.4)
    for load, net in (("xrl%sp" % name, oa), ("xrl%sn" % name, ob)):
        stub(load, "bottom", "upper", net)
        stub(load, "top", "top", "vcc")

    # Hold bases and other latches take the outputs from the middle channel
    link(oa, col[0] + 4.2, "upper", "middle")
    link(ob, col[1] + 4.2, "upper", "middle")
    link("vss", col[3] + 4.0, "bottom", "bleed")


for origin, row in zip(SLICE_X, LATCHES):
    latch(origin, *row)

# ------------------------------------------------------------------------------
# Bias, output and reset row
# ------------------------------------------------------------------------------
# npn: collector up, base and emitter down. NMOS: drain and gate up, source
# down. Resistors: top up, bottom down.
ROW_NPN = [
    ("xqop", 34.0, "vcc", "q2p", "out_p"), ("xqon", 41.1, "vcc", "q2n", "out_n"),
    ("xqcb", 48.2, "vcc", "vcc", "vcd"), ("xqsd", 55.3, "sw", "sw", "e_sd"),
    ("xqk1", 62.4, "frc", "vcb", "x1"), ("xqs1", 69.5, "x1", "sw", "e_s1"),
    ("xqk2", 136.0, "frcp", "vcb", "x2"), ("xqs2", 143.1, "x2", "sw", "e_s2"),
]
ROW_NMOS = [
    # name    x     w     l     ng  drain   gate     source
    ("xmref", 2.0,  4.0,  0.5,  1, "ibias", "ibias", "vss"),
    ("xmsop", 7.0,  16.0, 0.5,  3, "nsp",   "ibias", "vss"),
    ("xmson", 13.0, 16.0, 0.5,  3, "nsn",   "ibias", "vss"),
    ("xmcb",  19.0, 2.0,  0.5,  1, "vcbd",  "ibias", "vss"),
    ("xmrst", 23.0, 2.0,  0.13, 1, "sw",    "rst",   "vss"),
    ("xmp",   27.0, 2.0,  0.13, 1, "y2",    "p",     "vss"),
]
ROW_RESISTORS = [
    ("xrsop", 150.0, 1.0, 6.05, "nsp",  "out_p"),
    ("xrson", 153.0, 1.0, 6.05, "nsn",  "out_n"),
    ("xrsd",  156.0, 1.0, 9.46, "e_sd", "vss"),
    ("xrs1e", 159.0, 1.0, 9.46, "e_s1", "vss"),
    ("xrs2e", 162.0, 1.0, 9.46, "e_s2", "y2"),
]
# Top plate first, as in the netlist; a port on the top plate is left there.
ROW_CAPS = [
    ("xcacp", 74.0,  Y_CAP, 14.0, "clk_p", "ckp"),
    ("xcacn", 90.0,  Y_CAP, 14.0, "clk_n", "ckn"),
    ("xccu",  108.0, -30.0, 10.0, "vcu",   "vcc"),
    ("xcvr",  121.0, -28.0, 8.0,  "vref",  "vcc"),
]

for name, x, collector, base, emitter in ROW_NPN:
    npn(name, x, Y_ROW)
    stub(name, "c", "row_top", collector)
    stub(name, "b", "row_bottom", base)
    stub(name, "e", "row_bottom", emitter)

for name, x, w, l, ng, drain, gate, source in ROW_NMOS:
    nmos(name, x, Y_ROW - 3.0, w, l, ng)
    stub(name, "d", "row_top", drain)
    stub(name, "g", "row_top", gate)
    stub(name, "s", "row_bottom", source)
for x, y in ((-1.5, Y_ROW - 3.0), (31.0, Y_ROW - 8.0)):
    ptap(x, y)
    stub("tap_%g_%g" % (x, y), "", "row_bottom", "vss")

for name, x, w, l, upper, lower in ROW_RESISTORS:
    resistor(name, x, Y_ROW - 5.0, w, l)
    stub(name, "top", "row_top", upper)
    stub(name, "bottom", "row_bottom", lower)


def plate_stub(x, y, channel, net):
    ty = track_y(channel, net)
    via(x, y, 4, 5)
    box("metal4", x - WIRE / 2, y, x + WIRE / 2, ty)
    via(x, ty, 3, 4)
    reach(channel, net, x)


for name, x, y, size, upper, lower in ROW_CAPS:
    mim(name, x, y, size)
    centre = x + size / 2
    plate_stub(centre, y - 0.3, "row_bottom", lower)
    if upper.startswith("clk"):
        label("topmetal1", upper, centre, y + size / 2, 1.0)
        continue
    box("topmetal1", centre - 0.82, y + size - 1.0, centre + 0.82, y + size + 3.0)
    cut("topvia1", centre, y + size + 2.2, 0.42)
    pad("metal5", centre, y + size + 2.2, 1.0)
    plate_stub(centre, y + size + 2.2, "row_top", upper)

# ------------------------------------------------------------------------------
# Bias resistor banks
# ------------------------------------------------------------------------------
BANK = [
    # name      w    l       top     bottom
    ("xrs1",    1.0, 65.88,  "sw",   "vcc"),
    ("xrfrca",  1.0, 54.20,  "frc",  "vcc"),
    ("xrfrcpa", 1.0, 54.20,  "frcp", "vcc"),
    ("xrvrp",   1.0, 38.64,  "q2p",  "vref"),
    ("xrvrn",   1.0, 38.64,  "q2n",  "vref"),
    ("xrcb1",   1.0, 26.96,  "vcd",  "vcb"),
    ("xrcbd",   1.0, 26.96,  "vcbd", "vcb"),
    ("xrcua",   1.0, 23.00,  "vcu",  "vcc"),
    ("xrbcp",   1.0, 19.18,  "ckp",  "vcb"),
    ("xrbcn",   1.0, 19.18,  "ckn",  "vcb"),
    ("xrx1",    0.5, 200.0,  "x1",   "vss"),
    ("xrx2",    0.5, 200.0,  "x2",   "vss"),
    ("xry2",    0.5, 200.0,  "y2",   "vss"),
    ("xrfrcb",  1.0, 199.7,  "frc",  "vss"),
    ("xrfrcpb", 1.0, 199.7,  "frcp", "vss"),
    ("xrcub",   1.0, 169.0,  "vcu",  "vss"),
]
for position, (name, w, l, upper, lower) in enumerate(BANK):
    resistor(name, 166.0 + 3.0 * position, Y_BANK - 0.28 - l, w, l)
    stub(name, "top", "row_bottom", upper)
    stub(name, "bottom", "far" if lower == "vss" else "bank", lower)

# ------------------------------------------------------------------------------
# Links
# ------------------------------------------------------------------------------
# The clock pair enters at the middle of the slices, so each latch sees the
# same clock wire mirrored about x = 89.
LINKS = [
    ("ckp",   88.6,  "lower",      "row_bottom"),
    ("ckn",   89.4,  "lower",      "row_bottom"),
    ("ibias", 87.0,  "lower",      "row_top"),
    ("frc",   86.2,  "lower",      "row_top"),
    ("frcp",  91.0,  "lower",      "row_top"),
    ("vcb",   91.8,  "bleed",      "row_bottom"),
    ("q2p",   85.4,  "middle",     "row_bottom"),
    ("q2n",   92.6,  "middle",     "row_bottom"),
    ("vref",  84.6,  "middle",     "row_top"),
    ("vcu",   93.4,  "middle",     "row_top"),
    ("vcc",   83.8,  "top",        "row_top"),
    ("vss",   94.2,  "bottom",     "row_bottom"),
    ("vcc",   45.5,  "row_top",    "row_bottom"),
    ("sw",    58.5,  "row_top",    "row_bottom"),
    ("frc",   65.5,  "row_top",    "row_bottom"),
    ("x1",    66.5,  "row_top",    "row_bottom"),
    ("frcp",  133.0, "row_top",    "row_bottom"),
    ("x2",    139.5, "row_top",    "row_bottom"),
    ("vcbd",  20.5,  "row_top",    "row_bottom"),
    ("y2",    30.5,  "row_top",    "row_bottom"),
    ("e_sd",  157.5, "row_top",    "row_bottom"),
    ("e_s1",  160.5, "row_top",    "row_bottom"),
    ("e_s2",  164.5, "row_top",    "row_bottom"),
    ("vcu",   107.0, "row_top",    "row_bottom"),
    ("vcc",   215.0, "row_bottom", "bank"),
    ("vref",  216.0, "row_top",    "bank"),
    ("vcb",   217.0, "row_bottom", "bank"),
    ("vss",   218.0, "row_bottom", "far"),
]
for net, x, channel_a, channel_b in LINKS:
    link(net, x, channel_a, channel_b)

draw_tracks()

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
PORTS = [
    ("mout_p", "middle"), ("mout_n", "middle"), ("min_n", "middle"),
    ("p", "row_top"), ("rst", "row_top"), ("ibias", "row_top"),
    ("out_p", "row_bottom"), ("out_n", "row_bottom"),
    ("vcc", "top"), ("vss", "bottom"),
]
for net, channel in PORTS:
    x0, x1 = tracks[(channel, net)]
    label("metal3", net, (x0 + x1) / 2, track_y(channel, net), 0.15)

# min_p has no device in the cell; its port is a bare pad.
box("metal3", -4.0, 24.0, -3.0, 25.0)
label("metal3", "min_p", -3.5, 24.5, 0.15)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
print("wrote %s, %d devices" % (OUT, len(devices)))
