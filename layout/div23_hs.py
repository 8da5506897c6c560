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
# A device placed with sign = -1 is mirrored about its own x axis, so every
# offset in y below is taken times sign.
devices = {}


def place(name, pcell, params, x, y, sign=1):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    if cell is None:
        raise SystemExit("no PCell %s in SG13_dev" % pcell)
    rotation = db.DTrans.R0 if sign > 0 else db.DTrans.M0
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, db.DVector(x, y))))
    devices[name] = (pcell, params, x, y, sign)


def npn(name, x, y, nx=1, sign=1):
    place(name, "npn13G2", {"Nx": nx}, x, y, sign)


def nmos(name, x, y, w, l, ng, thick=False, sign=1):
    """An NMOS with its gates strapped beyond the fingers, contact left of the active."""
    def local(layer, x0, dy0, x1, dy1):
        box(layer, x0, y + sign * dy0, x1, y + sign * dy1)

    pcell = "nmosHV" if thick else "nmos"
    place(name, pcell, {"w": "%gu" % w, "l": "%gu" % l, "ng": ng}, x, y, sign)
    if thick:
        # Gate contact below the channel, S and D pads outside the active.
        local("gatpoly", x + 1.64, -0.60, x + 2.04, -0.18)
        local("cont", x + 1.76, -0.475, x + 1.92, -0.315)
        local("metal1", x + 1.69, -0.545, x + 1.99, -0.245)
        local("metal1", x - 0.27, -0.05, x + 0.23, 0.35)
        local("metal1", x + 3.45, -0.05, x + 3.95, 0.35)
        local("thickox", x - 0.27, -0.80, x + 3.95, 0.82)
        return
    finger = round(w / ng, 2)
    pitch = l + 0.38
    local("gatpoly", x - 0.65, finger + 0.18, x + 0.34 + (ng - 1) * pitch + l, finger + 0.55)
    local("cont", x - 0.53, finger + 0.285, x - 0.37, finger + 0.445)
    local("metal1", x - 0.60, finger + 0.215, x - 0.30, finger + 0.515)
    # Drains on odd strips, sources on even strips, each joined on metal2.
    for strip_index in range(ng + 1):
        sx = x + 0.15 + strip_index * pitch
        dy = finger - 0.3 if strip_index % 2 else 0.3
        local("metal1", sx - 0.15, dy - 0.2, sx + 0.15, dy + 0.2)
        cut("via1", sx, y + sign * dy)
        pad("metal2", sx, y + sign * dy)
    for parity, dy in ((1, finger - 0.3), (0, 0.3)):
        xs = [x + 0.15 + k * pitch for k in range(ng + 1) if k % 2 == parity]
        if len(xs) > 1:
            local("metal2", xs[0], dy - WIRE / 2, xs[-1], dy + WIRE / 2)


def resistor(name, x, y, w, l, sign=1):
    place(name, "rppd", {"w": "%gu" % w, "l": "%gu" % l}, x, y, sign)


def mim(name, x, y, size):
    place(name, "cmim", {"w": "%gu" % size, "l": "%gu" % size}, x, y)


def ptap(x, y, sign=1):
    name = "tap_%g_%g" % (x, y)
    place(name, "ptap1", {"w": "1u", "l": "1u"}, x, y, sign)
    return name


def pin(name, terminal):
    """Point and metal of a device terminal where a stub starts."""
    pcell, params, x, y, sign = devices[name]
    if pcell == "npn13G2":
        nx = params["Nx"]
        dx, dy, metal = {"c": (0.0, 1.24 if nx > 1 else 1.13, 1),
                         "b": (2.5 if nx > 1 else 0.675, -1.14, 1),
                         "e": (0.0, 0.0, 2)}[terminal]
    elif pcell == "nmosHV":
        dx, dy, metal = {"s": (-0.02, 0.15, 1), "d": (3.70, 0.15, 1),
                         "g": (1.84, -0.395, 1)}[terminal]
    elif pcell == "nmos":
        w, l, ng = float(params["w"][:-1]), float(params["l"][:-1]), params["ng"]
        finger = round(w / ng, 2)
        dx, dy, metal = {"s": (0.15, 0.3, 2), "d": (0.15 + l + 0.38, finger - 0.3, 2),
                         "g": (-0.45, finger + 0.365, 1)}[terminal]
    elif pcell == "rppd":
        w, l = float(params["w"][:-1]), float(params["l"][:-1])
        dx, dy, metal = {"bottom": (w / 2, -0.28, 1), "top": (w / 2, l + 0.28, 1)}[terminal]
    elif pcell == "ptap1":
        dx, dy, metal = 0.5, 0.5, 1
    else:
        raise KeyError(name)
    return x + dx, y + sign * dy, metal


# ------------------------------------------------------------------------------
# Wires
# ------------------------------------------------------------------------------
# A stub is a metal2 line straight up or down from a terminal to a metal3
# track; a link is a metal4 line through a net's tracks in several channels.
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
        # The pad is cut back on the side away from the track, to keep clear
        # of the emitter's metal2 beside a base or collector bar.
        cut("via1", x, y)
        near, far = (y + 0.1, y - 0.15) if ty < y else (y - 0.1, y + 0.15)
        box("metal2", x - 0.15, near, x + 0.15, far)
    box("metal2", x - width / 2, y, x + width / 2, ty)
    via(x, ty, 2, 3)
    reach(channel, net, x)


def link(net, x, *channels):
    ys = [track_y(channel, net) for channel in channels]
    box("metal4", x - WIRE / 2, min(ys), x + WIRE / 2, max(ys))
    for channel, y in zip(channels, ys):
        via(x, y, 3, 4)
        reach(channel, net, x)


def draw_tracks():
    for (channel, net), (x0, x1) in tracks.items():
        y = track_y(channel, net)
        box("metal3", x0 - PAD / 2, y - PAD / 2, x1 + PAD / 2, y + PAD / 2)


def drop(x, y_emitter, y_collector, width=0.4):
    """Emitter of an upper device straight down to the collector bar below."""
    beyond = -0.1 if y_emitter > y_collector else 0.1
    box("metal2", x - width / 2, y_collector + beyond, x + width / 2, y_emitter)
    cut("via1", x, y_collector)


def strip(xs, y):
    """Emitters joined on metal3 at the level of their pads."""
    for x in xs:
        via(x, y, 2, 3)
    box("metal3", xs[0] - PAD / 2, y - PAD / 2, xs[-1] + PAD / 2, y + PAD / 2)


def plate_stub(x, y, channel, net):
    ty = track_y(channel, net)
    via(x, y, 4, 5)
    box("metal4", x - WIRE / 2, y, x + WIRE / 2, ty)
    via(x, ty, 3, 4)
    reach(channel, net, x)


def capacitor(name, x, y, size, upper, lower, upper_channel, lower_channel,
              bottom_x=None, top_x=None):
    """A MIM with its bottom plate taken from below and its top plate over a
    top-metal strap from above; a port on the top plate is only labelled."""
    mim(name, x, y, size)
    centre = x + size / 2
    plate_stub(centre if bottom_x is None else bottom_x, y - 0.3, lower_channel, lower)
    if upper_channel is None:
        label("topmetal1", upper, centre, y + size / 2, 1.0)
        return
    strap = centre if top_x is None else top_x
    box("topmetal1", strap - 0.82, y + size - 1.0, strap + 0.82, y + size + 3.0)
    cut("topvia1", strap, y + size + 2.2, 0.42)
    pad("metal5", strap, y + size + 2.2, 1.0)
    plate_stub(strap, y + size + 2.2, upper_channel, upper)


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Two rows of two latch slices, row B mirrored under row A so that both rows
# turn their tails and clock tracks to the gap between them, where the clock
# enters through its coupling capacitors. The followers and the gate
# reference sit over L2, whose outputs they take. Bias, reset and the long
# resistors are under row B. Channels hold metal3 tracks, one height for each
# net listed (a tuple shares one height between the two slices of a row).
# The two sides of a latch output never run on neighbouring tracks, so their
# coupling does not count twice against the swing.
COLUMN_X = [3.5, 48.5]
PITCH = 7.1
Y_TAIL, Y_LOWER, Y_BLEED, Y_UPPER, Y_LOAD = 2.0, 15.5, 22.5, 35.5, 43.0
GAP = 22.0
ROWS = {"A": (0.0, 1), "B": (-GAP, -1)}
CENTRE_X = 44.5
CLOCK_Y = -GAP / 2

SLICE_CHANNELS = {
    "bottom": (0.5, 0.8, ["vss"]),
    "lower":  (8.5, 0.8, ["ckp", "vss", "ckn"]),
    "lower2": (10.9, 0.8, ["vss", "ibias", "frc", "frcp"]),
    "bleed":  (20.0, 0.8, ["vcb", "vss"]),
    "middle": (24.2, 0.8, ["q1p", "q2p", "mout_p", "vref", "q1n", "q2n", "vcu",
                           "mout_n", "q4p", "min_n", "q4n"]),
    "upper":  (40.5, 2.0, [("q1p", "q2p", "mout_p", "q4p"),
                           ("q1n", "q2n", "mout_n", "q4n")]),
    "top":    (49.0, 0.8, ["vcc"]),
}
MISC = -70.5
CHANNELS = {
    "gap":        (-21.7, 0.8, ["vcb"]),
    "over_bottom": (50.5, 0.8, ["q2p", "out_p", "vss", "out_n", "q2n"]),
    "over_top":   (60.5, 0.8, ["vcc", "nsp", "nsn", "ibias"]),
    "over_high":  (92.5, 0.8, ["vref", "vcc"]),
    "row_top":    (MISC - 2.0, -0.8, ["vcc", "sw", "frc", "x1", "frcp", "x2", "ibias",
                                      "vcbd", "y2", "rst", "p", "e_sd", "e_s1", "e_s2",
                                      "vcu"]),
    "row_bottom": (MISC - 38.0, -0.8, ["vcc", "sw", "vcb", "vcd", "e_sd", "x1", "e_s1",
                                       "x2", "e_s2", "vss", "y2", "frc", "frcp", "vcu",
                                       "vcbd"]),
    "bank":       (MISC - 119.5, -0.8, ["vcc", "vcb"]),
    "far":        (MISC - 254.0, -0.8, ["vss"]),
}
for row, (origin_y, sign) in ROWS.items():
    for name, (base, step, order) in SLICE_CHANNELS.items():
        CHANNELS[row + "." + name] = (origin_y + sign * base, sign * step, order)

# ------------------------------------------------------------------------------
# Latch slices
# ------------------------------------------------------------------------------
# oa carries the forcing cascode and the paralleled data devices, gA2 is absent
# in the two-input latches. ckd clocks the data side, ckh the hold side.
LATCHES = [
    # name row  column oa        ob        gA2    gA        gB        ckd    ckh    force
    ("1", "A", 0, "q1p",    "q1n",    "q4p", "q2p",    "vref",   "ckp", "ckn", "frc"),
    ("2", "A", 1, "q2p",    "q2n",    None,  "q1n",    "q1p",    "ckn", "ckp", "frc"),
    ("3", "B", 1, "mout_p", "mout_n", "q2n", "min_n",  "vref",   "ckp", "ckn", "frc"),
    ("4", "B", 0, "q4p",    "q4n",    None,  "mout_n", "mout_p", "ckn", "ckp", "frcp"),
]


def latch(name, row, column, oa, ob, ga2, ga, gb, ckd, ckh, force):
    origin_y, sign = ROWS[row]

    def at(v):
        return origin_y + sign * v

    def channel(part):
        return row + "." + part

    origin = COLUMN_X[column]
    col = [origin + PITCH * k for k in range(6)]

    # Upper row: data, hold and forcing cascode
    uppers = [("xqd%s2" % name, col[0], ga2, oa), ("xqd%s0" % name, col[1], ga, oa),
              ("xqd%s1" % name, col[2], gb, ob), ("xqh%sn" % name, col[3], ob, oa),
              ("xqh%sp" % name, col[4], oa, ob), ("xqu%s" % name, col[5], "vcu", oa)]
    if ga2 is None:
        uppers = uppers[1:]
    for device, x, base, collector in uppers:
        npn(device, x, at(Y_UPPER), sign=sign)
        stub(device, "b", channel("middle"), base)
        stub(device, "c", channel("upper"), collector)
    strip([x for _, x, _, _ in uppers if x <= col[2]], at(Y_UPPER))
    strip([col[3], col[4]], at(Y_UPPER))

    # Lower row: clock pair and forcing device
    npn("xqc%sa" % name, col[2], at(Y_LOWER), sign=sign)
    npn("xqc%sb" % name, col[3], at(Y_LOWER), sign=sign)
    npn("xqf%s" % name, col[5], at(Y_LOWER), nx=2, sign=sign)
    stub("xqc%sa" % name, "b", channel("lower"), ckd)
    stub("xqc%sb" % name, "b", channel("lower"), ckh)
    stub("xqf%s" % name, "b", channel("lower2"), force)
    strip([col[2], col[3], col[5]], at(Y_LOWER))
    for x in (col[2], col[3], col[5]):
        drop(x, at(Y_UPPER), at(Y_LOWER + (1.24 if x == col[5] else 1.13)))

    # Tail under the forcing device, drain straight up to the emitters
    tail = "xmt%s" % name
    nmos(tail, col[5] - 1.03, at(Y_TAIL), 20.0, 0.5, 4, sign=sign)
    drain_x, drain_y, _ = pin(tail, "d")
    box("metal2", drain_x - 0.2, drain_y, drain_x + 0.2, at(Y_LOWER))
    stub(tail, "g", channel("lower2"), "ibias")
    stub(tail, "s", channel("bottom"), "vss")
    stub(ptap(col[3] + 3.0, at(Y_TAIL), sign), "", channel("bottom"), "vss")

    # Bleeds beside the drops, drains jogged onto them
    for suffix, x in (("d", col[2]), ("h", col[3]), ("f", col[5])):
        bleed = "xmb%s%s" % (suffix, name)
        nmos(bleed, x - 4.3, at(Y_BLEED), 0.3, 3.0, 1, thick=True, sign=sign)
        jog_x, jog_y, _ = pin(bleed, "d")
        cut("via1", jog_x, jog_y)
        box("metal2", jog_x - 0.15, jog_y - 0.15, x, jog_y + 0.15)
        stub(bleed, "g", channel("bleed"), "vcb")
        stub(bleed, "s", channel("bleed"), "vss")

    # Loads
    for load, x, net in (("xrl%sp" % name, col[0] + 2.5, oa), ("xrl%sn" % name, col[1] + 2.5, ob)):
        resistor(load, x, at(Y_LOAD), 2.0, 4.4, sign)
        stub(load, "bottom", channel("upper"), net)
        stub(load, "top", channel("top"), "vcc")

    # Hold bases and other latches take the outputs from the middle channel
    link(oa, col[0] + 4.2, channel("upper"), channel("middle"))
    link(ob, col[1] + 4.2, channel("upper"), channel("middle"))
    link("vss", col[3] + 5.0, channel("bottom"), channel("lower"), channel("lower2"),
         channel("bleed"))


for latch_row in LATCHES:
    latch(*latch_row)

# q4p and q2n cross between the rows, each beside the slices that use it.
link("q4p", 5.5, "A.middle", "B.middle")
link("q2n", 62.5, "A.middle", "B.middle")

# ------------------------------------------------------------------------------
# Clock entry
# ------------------------------------------------------------------------------
# Coupling capacitors mirrored about x = 44.5, each bottom plate on a metal4
# spine that runs straight to both rows' clock tracks, the bias resistor of
# each side hanging from its spine.
for name, resistor_name, port, net, x_cap, spine, x_resistor in (
        ("xcacp", "xrbcp", "clk_p", "ckp", CENTRE_X - 15.5, CENTRE_X - 15.8, CENTRE_X - 17.3),
        ("xcacn", "xrbcn", "clk_n", "ckn", CENTRE_X + 1.5, CENTRE_X + 15.8, CENTRE_X + 16.3)):
    mim(name, x_cap, CLOCK_Y - 7.0, 14.0)
    label("topmetal1", port, x_cap + 7.0, CLOCK_Y, 1.0)
    via(spine, CLOCK_Y, 4, 5)
    link(net, spine, "B.lower", "A.lower")
    resistor(resistor_name, x_resistor, -21.0, 1.0, 19.18)
    top_x, top_y, _ = pin(resistor_name, "top")
    via(top_x, top_y, 1, 3)
    box("metal3", min(top_x, spine) - PAD / 2, top_y - PAD / 2, max(top_x, spine) + PAD / 2,
        top_y + PAD / 2)
    via(spine, top_y, 3, 4)
    stub(resistor_name, "bottom", "gap", "vcb")

# ------------------------------------------------------------------------------
# Followers and gate reference over L2
# ------------------------------------------------------------------------------
Y_OVER = 56.0
npn("xqop", 56.0, Y_OVER)
npn("xqon", 63.1, Y_OVER)
for name, base, emitter in (("xqop", "q2p", "out_p"), ("xqon", "q2n", "out_n")):
    stub(name, "c", "over_top", "vcc")
    stub(name, "b", "over_bottom", base)
    stub(name, "e", "over_bottom", emitter)
for name, x, drain in (("xmsop", 72.0, "nsp"), ("xmson", 77.0, "nsn")):
    nmos(name, x, Y_OVER - 3.0, 16.0, 0.5, 3)
    stub(name, "d", "over_top", drain)
    stub(name, "g", "over_top", "ibias")
    stub(name, "s", "over_bottom", "vss")
stub(ptap(74.6, Y_OVER - 4.6), "", "over_bottom", "vss")
for name, x, l, upper, lower, channel in (
        ("xrsop", 81.5, 6.05, "nsp", "out_p", "over_top"),
        ("xrson", 84.5, 6.05, "nsn", "out_n", "over_top"),
        ("xrvrp", 67.0, 38.64, "vref", "q2p", "over_high"),
        ("xrvrn", 69.0, 38.64, "vref", "q2n", "over_high")):
    resistor(name, x, Y_OVER - 4.0, 1.0, l)
    stub(name, "top", channel, upper)
    stub(name, "bottom", "over_bottom", lower)
capacitor("xcvr", 89.0, 94.5, 8.0, "vref", "vcc", "over_high", "over_high",
          bottom_x=91.0, top_x=95.0)

link("q2p", 66.2, "A.upper", "over_bottom")
link("q2n", 68.5, "A.upper", "over_bottom")
link("vcc", 75.5, "A.top", "over_top", "over_high")
link("vss", 87.0, "A.bleed", "over_bottom")
link("ibias", 88.0, "A.lower2", "over_top")
link("vref", 89.0, "over_high", "A.middle", "B.middle")

# ------------------------------------------------------------------------------
# Bias and reset row under row B
# ------------------------------------------------------------------------------
# npn: collector up, base and emitter down. NMOS: drain and gate up, source
# down. Resistors: top up, bottom down.
Y_ROW = MISC - 21.0
ROW_NPN = [
    ("xqcb", 24.0, "vcc", "vcc", "vcd"), ("xqsd", 31.1, "sw", "sw", "e_sd"),
    ("xqk1", 38.2, "frc", "vcb", "x1"), ("xqs1", 45.3, "x1", "sw", "e_s1"),
    ("xqk2", 52.4, "frcp", "vcb", "x2"), ("xqs2", 59.5, "x2", "sw", "e_s2"),
]
ROW_NMOS = [
    # name    x     w    l     drain   gate     source
    ("xmref", 2.0,  4.0, 0.5,  "ibias", "ibias", "vss"),
    ("xmcb",  7.0,  2.0, 0.5,  "vcbd",  "ibias", "vss"),
    ("xmrst", 11.0, 2.0, 0.13, "sw",    "rst",   "vss"),
    ("xmp",   15.0, 2.0, 0.13, "y2",    "p",     "vss"),
]
ROW_RESISTORS = [
    ("xrsd",  65.0, 9.46, "e_sd", "vss"),
    ("xrs1e", 68.0, 9.46, "e_s1", "vss"),
    ("xrs2e", 71.0, 9.46, "e_s2", "y2"),
]

for name, x, collector, base, emitter in ROW_NPN:
    npn(name, x, Y_ROW)
    stub(name, "c", "row_top", collector)
    stub(name, "b", "row_bottom", base)
    stub(name, "e", "row_bottom", emitter)
for name, x, w, l, drain, gate, source in ROW_NMOS:
    nmos(name, x, Y_ROW - 3.0, w, l, 1)
    stub(name, "d", "row_top", drain)
    stub(name, "g", "row_top", gate)
    stub(name, "s", "row_bottom", source)
for x, y in ((-1.5, Y_ROW - 3.0), (19.0, Y_ROW - 3.0)):
    stub(ptap(x, y), "", "row_bottom", "vss")
for name, x, l, upper, lower in ROW_RESISTORS:
    resistor(name, x, Y_ROW - 5.0, 1.0, l)
    stub(name, "top", "row_top", upper)
    stub(name, "bottom", "row_bottom", lower)
capacitor("xccu", 75.0, Y_ROW - 9.0, 10.0, "vcu", "vcc", "row_top", "row_bottom")

# ------------------------------------------------------------------------------
# Bias resistor banks
# ------------------------------------------------------------------------------
Y_BANK = MISC - 51.5
BANK = [
    # name      w    l       top     bottom
    ("xrs1",    1.0, 65.88,  "sw",   "vcc"),
    ("xrfrca",  1.0, 54.20,  "frc",  "vcc"),
    ("xrfrcpa", 1.0, 54.20,  "frcp", "vcc"),
    ("xrcb1",   1.0, 26.96,  "vcd",  "vcb"),
    ("xrcbd",   1.0, 26.96,  "vcbd", "vcb"),
    ("xrcua",   1.0, 23.00,  "vcu",  "vcc"),
    ("xrx1",    0.5, 200.0,  "x1",   "vss"),
    ("xrx2",    0.5, 200.0,  "x2",   "vss"),
    ("xry2",    0.5, 200.0,  "y2",   "vss"),
    ("xrfrcb",  1.0, 199.7,  "frc",  "vss"),
    ("xrfrcpb", 1.0, 199.7,  "frcp", "vss"),
    ("xrcub",   1.0, 169.0,  "vcu",  "vss"),
]
for position, (name, w, l, upper, lower) in enumerate(BANK):
    resistor(name, 92.0 + 3.0 * position, Y_BANK - 0.28 - l, w, l)
    stub(name, "top", "row_bottom", upper)
    stub(name, "bottom", "far" if lower == "vss" else "bank", lower)

# ------------------------------------------------------------------------------
# Links
# ------------------------------------------------------------------------------
# Links into the slices keep clear of the clock capacitors, whose bottom
# plates are the clock nets.
LINKS = [
    ("vcc",   16.0, "bank", "row_bottom", "row_top", "B.top", "A.top"),
    ("vss",   17.0, "far", "row_bottom", "B.bottom", "A.bottom"),
    ("ibias", 18.0, "row_top", "B.lower2", "A.lower2"),
    ("frc",   19.0, "row_bottom", "row_top", "B.lower2", "A.lower2"),
    ("frcp",  20.0, "row_bottom", "row_top", "B.lower2"),
    ("vcb",   44.0, "bank", "row_bottom", "B.bleed", "gap", "A.bleed"),
    ("vcu",   45.0, "row_bottom", "row_top", "B.middle", "A.middle"),
    ("sw",    21.5, "row_top", "row_bottom"),
    ("x1",    22.5, "row_top", "row_bottom"),
    ("x2",    23.5, "row_top", "row_bottom"),
    ("vcbd",  24.5, "row_top", "row_bottom"),
    ("y2",    25.5, "row_top", "row_bottom"),
    ("e_sd",  26.5, "row_top", "row_bottom"),
    ("e_s1",  27.5, "row_top", "row_bottom"),
    ("e_s2",  28.5, "row_top", "row_bottom"),
]
for net, x, *channels in LINKS:
    link(net, x, *channels)

draw_tracks()

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
PORTS = [
    ("mout_p", "B.middle"), ("mout_n", "B.middle"), ("min_n", "B.middle"),
    ("p", "row_top"), ("rst", "row_top"), ("ibias", "row_top"),
    ("out_p", "over_bottom"), ("out_n", "over_bottom"),
    ("vcc", "A.top"), ("vss", "A.bottom"),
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
