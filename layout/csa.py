# ------------------------------------------------------------------------------
# csa.py  layout of the drawn charge amplifier core
# ------------------------------------------------------------------------------
# Run with: klayout -zz -r layout/csa.py -rd out=build/layout/csa_core.gds
# (KLAYOUT_PATH must point at the kit's klayout folder for the SG13_dev PCells)
import os
import pya

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------
# Sizes follow the schematic. A device split into parts is drawn as that many
# parallel instances, so no diffusion runs more than 20 um from a well or
# substrate tie (LU.a, LU.b).
#          model   w (um)   l (um)  ng  parts    reason
SIZES = {
    "Mt":  ("pmos", 96,     2,      24, 3),    # 24 vbp units, 24 uA
    "M1":  ("pmos", 48,     0.4,    8,  4),    # input pair, four units interleaved with M2
    "M2":  ("pmos", 48,     0.4,    8,  4),    # copy of M1
    "Mkl": ("pmos", 24,     0.5,    4,  1),    # pair drain cascode
    "Mkr": ("pmos", 24,     0.5,    4,  1),    # copy of Mkl
    "Msl": ("nmos", 20,     2,      20, 2),    # folding sink, 20 vbn units
    "Msr": ("nmos", 20,     2,      20, 2),    # copy of Msl
    "Mcl": ("nmos", 64,     2,      16, 2),    # n cascode
    "Mcr": ("nmos", 64,     2,      16, 2),    # copy of Mcl
    "Mpl": ("pmos", 64,     0.5,    8,  1),    # p cascode
    "Mpr": ("pmos", 64,     0.5,    8,  1),    # copy of Mpl
    "Mml": ("pmos", 64,     1,      8,  1),    # output mirror
    "Mmr": ("pmos", 64,     1,      8,  1),    # copy of Mml
    "Mbn": ("nmos", 1,      2,      1,  1),    # one vbn unit
    "Mbp": ("pmos", 1,      4,      1,  1),    # sets vcp
    "Mbq": ("pmos", 4,      2,      1,  1),    # one vbp unit
    "Mbd": ("nmos", 1,      4,      1,  1),    # sets vcn
    "Mf":  ("pmos", 2,      18,     1,  1),    # feedback device
    "Mr":  ("pmos", 2,      18,     1,  1),    # replica of Mf
    "Mq":  ("pmos", 1,      0.5,    1,  1),    # floor on the replica gate
    "Mat": ("pmos", 16,     2,      4,  1),    # replica amplifier tail
    "Maa": ("pmos", 1,      0.5,    1,  1),    # replica amplifier input
    "Mab": ("pmos", 1,      0.5,    1,  1),    # copy of Maa
    "Mad": ("nmos", 5,      2,      5,  1),    # mirror input
    "Mam": ("nmos", 4,      2,      4,  1),    # mirror output, ratio 0.8
    "Mal": ("nmos", 0.5,    8,      1,  1),    # replica amplifier load
    "Mg1": ("nmos", 0.15,   20,     1,  1),    # reset gate feed
    "Mg2": ("nmos", 0.15,   20,     1,  1),    # copy of Mg1
    "Mh1": ("pmos", 0.15,   20,     1,  1),    # reset gate feed
    "Mh2": ("pmos", 0.15,   20,     1,  1),    # copy of Mh1
    "Mz":  ("pmos", 2,      18,     1,  1),    # pole-zero copy of Mf, twenty of them
    "Cf":  ("cmim", 4.03,   4.03,   1,  1),    # feedback capacitor, 25 fF
    "Cz":  ("cmim", 4.03,   4.03,   1,  1),    # copy of Cf, twenty of them
    "Cr":  ("cmim", 5.7,    5.7,    1,  1),    # replica integrator, 50 fF
}

# ------------------------------------------------------------------------------
# Connections (drain, gate, source, bulk)
# ------------------------------------------------------------------------------
NETS = {
    "Mt":  ("tail",   "vbpf",   "vdd",      "vdd"),
    "M1":  ("dl",     "in",     "tail",     "tail"),
    "M2":  ("dr",     "vcm",    "tail",     "tail"),
    "Mkl": ("foldl",  "vss",    "dl",       "dl"),
    "Mkr": ("foldr",  "vss",    "dr",       "dr"),
    "Msl": ("foldl",  "vbnf",   "vss",      "vss"),
    "Msr": ("foldr",  "vbnf",   "vss",      "vss"),
    "Mcl": ("out",    "vcn",    "foldl",    "vss"),
    "Mcr": ("mirror", "vcn",    "foldr",    "vss"),
    "Mpl": ("out",    "vcp",    "topl",     "vdd"),
    "Mpr": ("mirror", "vcp",    "topr",     "vdd"),
    "Mml": ("topl",   "mirror", "vdd",      "vdd"),
    "Mmr": ("topr",   "mirror", "vdd",      "vdd"),
    "Mbn": ("vcp",    "vbnf",   "vss",      "vss"),
    "Mbp": ("vcp",    "vcp",    "vdd",      "vdd"),
    "Mbq": ("vcn",    "vbpf",   "vdd",      "vdd"),
    "Mbd": ("vcn",    "vcn",    "vss",      "vss"),
    "Mf":  ("in",     "vgf",    "out",      "out"),
    "Mr":  ("ir",     "vgr",    "vout_ref", "vout_ref"),
    "Mat": ("atail",  "vbp",    "vdd",      "vdd"),
    "Maa": ("ad",     "ir",     "atail",    "atail"),
    "Mab": ("vgr",    "vcm",    "atail",    "atail"),
    "Mad": ("ad",     "ad",     "vss",      "vss"),
    "Mam": ("vgr",    "ad",     "vss",      "vss"),
    "Mal": ("vgr",    "vgr",    "vss",      "vss"),
    "Mq":  ("vgr",    "vgr",    "vout_ref", "vout_ref"),
    "Mg1": ("vgr",    "vdd",    "vgm",      "vss"),
    "Mg2": ("vgm",    "vdd",    "vgf",      "vss"),
    "Mh1": ("vgr",    "vss",    "vgm",      "vdd"),
    "Mh2": ("vgm",    "vss",    "vgf",      "vdd"),
    "Mz":  ("iz",     "vgf",    "out",      "out"),
}

# Spines left to right. The high-impedance nets (in, ir, vgr) sit between
# supply or bias spines, because a 62 fF coupling of ir to vgr was extracted
# when they ran side by side.
SPINES = ["vdd", "in", "vss", "ir", "vout_ref", "vgr", "vbp", "vgf", "vbpf",
          "out", "vbnf", "iz", "vcm"]

# The input track keeps its shields 1.3 um away and its spine its neighbours
# 3.7 um away, because at 0.5 um the shields carried most of the 63 fF of
# wiring on the input.
WIDE = ["in"]
PORTS = ["vdd", "vss", "in", "out", "iz", "vcm", "vout_ref", "ir", "vbnf", "vbpf", "vbp"]
PROBED = ["vgf", "vgr", "tail", "dl", "dr", "foldl", "foldr", "mirror", "vcn", "vcp"]

# ------------------------------------------------------------------------------
# Rows, bottom to top
# ------------------------------------------------------------------------------
# "tap" is a well or substrate tie on the row's bulk net, "well NET" starts a
# new n-well, "dummy NAME NET" is one part of NAME with every terminal on NET.
ROWS = [
    ["tap", "Mad", "Mam", "Mal", "tap", "Mg1", "tap", "Mg2", "tap", "Mbn", "Mbd", "tap",
     "Msl", "tap", "Msl", "tap", "Msr", "tap", "Msr", "tap",
     "Mcl", "tap", "Mcl", "tap", "Mcr", "tap", "Mcr", "tap"],
    ["well vdd", "tap", "Mh1", "tap", "Mh2", "tap", "Mat", "Mbp", "Mbq", "tap",
     "Mpl", "Mpr", "tap", "Mml", "tap", "Mmr", "tap", "Mt", "tap", "Mt", "tap", "Mt", "tap"],
    ["well atail", "tap", "Maa", "Mab", "tap",
     "well tail", "tap", "dummy M1 tail", "M1", "M2", "M1", "M2", "tap",
     "M2", "M1", "M2", "M1", "dummy M1 tail", "tap",
     "well dl", "tap", "Mkl", "tap", "well dr", "tap", "Mkr", "tap"],
    ["well vout_ref", "tap", "Mr", "Mq", "tap",
     "well out", "tap", "dummy Mz out", "tap", "Mf", "tap"]
    + sum([["Mz", "tap"] for _ in range(20)], [])
    + ["dummy Mz out", "tap"],
]

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
    "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0),
    "tv1": (125, 0), "tm1": (126, 0), "tv2": (133, 0), "tm2": (134, 0),
    "m4.pin": (50, 2), "m4.text": (50, 25),
}

GRID       = 0.005
BUS        = 0.3       # M1 bus height
EXTEND     = 0.7       # bus run past the diffusion, room for a riser
SPACE      = 0.6       # between device footprints
TAP        = 1.0       # tie size
WELL_GAP   = 4.5       # between n-wells of different nets (NW.b1, NBL.c)
TRACK      = 0.8       # channel track pitch, a supply shield on every other track
WIDE_EXTRA = 2.4       # extra room beside an input track
SPINE      = 2.0       # spine pitch
CAP_GAP    = 7.0       # between capacitor units, sets the link coupling
EXIT_GAP   = 10.0      # beside the Cf column, room for the in exit
LINK_INSET = 0.125     # plate links as wide as the top plate
WELL_EDGE  = 1.3       # n-well past a tie

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("csa_core")
layer = {key: ly.layer(*value) for key, value in LAYERS.items()}


def snap(value):
    return round(value / GRID) * GRID


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                            snap(max(x1, x2)), snap(max(y1, y2))))


def square(name, x, y, size):
    rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(snap(x), snap(y)))))


def shapes_of(cell, name):
    region = pya.Region(cell.begin_shapes_rec(layer[name])).merged()
    return sorted((box.to_dtype(ly.dbu) for box in (poly.bbox() for poly in region.each())),
                  key=lambda box: box.left)


# ------------------------------------------------------------------------------
# Via stacks
# ------------------------------------------------------------------------------
METALS = ["m1", "m2", "m3", "m4", "m5"]


def stack(x, y, low, high):
    """Vias from metal number low up to high at one point, with landing pads."""
    for level in range(low, high):
        square("v%d" % level, x, y, 0.19)
        if level > low:
            square(METALS[level - 1], x, y, 0.39)


# ------------------------------------------------------------------------------
# Channels and spines
# ------------------------------------------------------------------------------
class Channel:
    def __init__(self):
        self.base = 0.0
        self.tracks = {}
        self.reach = {}

    def track(self, net):
        if net not in self.tracks:
            self.tracks[net] = len(self.tracks)
            self.reach[net] = []
        return self.tracks[net]

    def offsets(self):
        nets, position, result = list(self.tracks), 0.0, []
        for index, net in enumerate(nets):
            if index:
                wide = net in WIDE or nets[index - 1] in WIDE
                position += 2 * TRACK + WIDE_EXTRA * wide
            result.append(position)
        return result

    def y(self, net):
        return self.base + self.offsets()[self.tracks[net]]

    def height(self):
        return (self.offsets() or [0.0])[-1] + 2 * TRACK

    def shields(self):
        offsets = self.offsets()
        return [("vss" if index % 2 else "vdd", self.base + (offsets[index] + offsets[index + 1]) / 2)
                for index in range(len(offsets) - 1)]


risers = []          # (channel, net, x, y_from, metal_from)


def riser(channel, net, x, y, metal=1):
    channel.track(net)
    risers.append((channel, net, x, y, metal))


# ------------------------------------------------------------------------------
# Transistors and ties
# ------------------------------------------------------------------------------
pcells = {}


def pcell(model, params):
    key = (model, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = ly.create_cell(model, "SG13_dev", params)
    return pcells[key]


def mos(name, x, y, channel, nets=None):
    """One part of a device with its source, drain and gate buses; returns its right edge."""
    model, width, length, fingers, parts = SIZES[name]
    drain, gate, source, _ = nets or NETS[name]
    cell = pcell(model, {"w": "%gu" % (width / parts), "l": "%gu" % length, "ng": str(fingers // parts)})
    place(cell, x, y)
    strips = shapes_of(cell, "m1")
    gates = [box for box in shapes_of(cell, "poly")]
    height = max(box.top for box in shapes_of(cell, "activ"))
    right = x + max(box.right for box in shapes_of(cell, "activ"))

    # source strips down, drain strips up
    low, high = y - 0.5, y + height + 0.5
    for index, strip in enumerate(strips):
        if index % 2 == 0:
            rect("m1", x + strip.left, y + strip.bottom, x + strip.right, low)
        else:
            rect("m1", x + strip.left, y + strip.top, x + strip.right, high)
    sources = [strip for index, strip in enumerate(strips) if index % 2 == 0]
    drains = [strip for index, strip in enumerate(strips) if index % 2 == 1]
    rect("m1", x - EXTEND, low - BUS, x + sources[-1].right, low)
    rect("m1", x + drains[0].left, high, right + EXTEND, high + BUS)
    riser(channel, source, x - EXTEND + 0.25, low - BUS / 2)
    riser(channel, drain, right + EXTEND - 0.25, high + BUS / 2)

    # gate strap on poly with one contact a finger
    strap = high + BUS + 0.25
    for finger in gates:
        rect("poly", x + finger.left, y + finger.top, x + finger.right, strap + 0.4)
        count = max(1, int((finger.width() - 0.1) / 2.0))
        for index in range(count):
            cx = x + finger.left + finger.width() * (index + 0.5) / count
            square("cont", cx, strap + 0.2, 0.16)
    rect("poly", x + gates[0].left, strap, x + gates[-1].right, strap + 0.4)
    rect("m1", x + gates[0].left, strap, x + gates[-1].right, strap + 0.4)
    riser(channel, gate, x + (gates[0].left + gates[-1].right) / 2, strap + 0.2)
    return right, strap + 0.4, height


def tie(kind, net, x, y, channel):
    cell = pcell("ntap1" if kind == "n" else "ptap1", {"w": "1u", "l": "1u"})
    place(cell, x, y)
    riser(channel, net, x + TAP / 2, y + TAP / 2)


# ------------------------------------------------------------------------------
# Device rows
# ------------------------------------------------------------------------------
def row(items, y, channel):
    cursor, well, wells, top_edge, tallest = 0.0, None, [], y + TAP, TAP
    for item in items:
        word = item.split()
        if word[0] == "well":
            if well:
                wells.append(well)
                cursor += WELL_GAP
            well = [word[1], cursor, cursor]
            continue
        if word[0] == "tap":
            if well:
                tie("n", well[0], cursor, y, channel)
            else:
                tie("p", "vss", cursor, y, channel)
            cursor += TAP + SPACE
        else:
            name = word[1] if word[0] == "dummy" else word[0]
            nets = (word[2],) * 4 if word[0] == "dummy" else None
            right, upper, height = mos(name, cursor + EXTEND, y, channel, nets)
            cursor = right + EXTEND + SPACE
            top_edge = max(top_edge, upper)
            tallest = max(tallest, height)
        if well:
            well[2] = cursor - SPACE
    if well:
        wells.append(well)
    for net, left, right in wells:
        rect("nwell", left - WELL_EDGE, y - WELL_EDGE, right + WELL_EDGE,
             y + max(tallest + 0.45, TAP + WELL_EDGE))
    return top_edge


# ------------------------------------------------------------------------------
# Capacitor array
# ------------------------------------------------------------------------------
# Cf sits at the centre of three rows of seven units, the twenty Cz around
# it, and a ring of dummy units. Every top plate but Cf's and every ring
# bottom plate is out, so each dummy is shorted and LVS drops it.
#
# The pole-zero copy cancels only while the wiring beside the Cz units is the
# same share of their 500 fF as the wiring beside Cf is of its 25 fF. The in
# exit therefore leaves Cf through a wide gap and crosses no out plate, and
# the links between the Cz plates, out over iz, are as wide as a plate. The
# unit gap sets their coupling and was chosen on the extracted core.
def capacitors(channel):
    size = SIZES["Cz"][1]
    pitch = size + CAP_GAP
    rows, columns, centre = 5, 9, (2, 4)
    unit = pcell("cmim", {"w": "%gu" % size, "l": "%gu" % size})
    inner = lambda r, c: 0 < r < rows - 1 and 0 < c < columns - 1
    x = lambda c: c * pitch + (EXIT_GAP - CAP_GAP) * (c > centre[1])
    y = lambda r: r * pitch
    for r in range(rows):
        for c in range(columns):
            place(unit, x(c), y(r))

    def joined(a, b, metal):
        (r1, c1), (r2, c2) = a, b
        if centre in (a, b):
            return False
        if c1 == centre[1] and c2 == c1 + 1 and r1 > centre[0]:
            return False    # under the in exit
        if metal == "m5":
            return inner(r1, c1) == inner(r2, c2)
        return True

    for r in range(rows):
        for c in range(columns):
            for dr, dc in ((0, 1), (1, 0)):
                r2, c2 = r + dr, c + dc
                if r2 >= rows or c2 >= columns or not joined((r, c), (r2, c2), "m5"):
                    continue
                if dc:
                    rect("m5", x(c) + size, y(r) + LINK_INSET, x(c2), y(r) + size - LINK_INSET)
                else:
                    rect("m5", x(c) + LINK_INSET, y(r) + size, x(c) + size - LINK_INSET, y(r2))
            for dr, dc in ((0, 1), (1, 0)):
                r2, c2 = r + dr, c + dc
                if r2 >= rows or c2 >= columns or not joined((r, c), (r2, c2), "tm1"):
                    continue
                if dc:
                    rect("tm1", x(c) + size - 0.125, y(r) + LINK_INSET, x(c2) + 0.125, y(r) + size - LINK_INSET)
                else:
                    rect("tm1", x(c) + LINK_INSET, y(r) + size - 0.125, x(c) + size - LINK_INSET, y(r2) + 0.125)

    middle = size / 2
    exit_y = rows * pitch + 2.5

    # Cf top plate to in, up the wide gap on TopMetal2
    cx, cy = x(centre[1]) + middle, y(centre[0]) + middle
    gx = x(centre[1]) + size + EXIT_GAP / 2
    square("tv2", cx, cy, 0.9)
    rect("tm2", cx - 1.0, cy - 1.0, gx + 1.0, cy + 1.0)
    rect("tm2", gx - 1.0, cy - 1.0, gx + 1.0, exit_y + 1.0)
    square("tv2", gx, exit_y, 0.9)
    square("tm1", gx, exit_y, 2.0)
    square("tv1", gx, exit_y, 0.42)
    square("m5", gx, exit_y, 0.7)
    stack(gx, exit_y, 3, 5)
    riser(channel, "in", gx, exit_y, 3)

    # Cf bottom plate to the ring, under the unit above it on Metal4
    square("v4", cx, cy + 1.0, 0.19)
    rect("m4", cx - 0.2, cy + 0.8, cx + 0.2, y(rows - 1) + middle + 0.2)
    square("v4", cx, y(rows - 1) + middle, 0.19)

    # out: ring top plate and bottom plate joined above the array
    ox = x(6) + middle
    rect("tm1", ox - 1.0, y(rows - 1) + middle, ox + 1.0, exit_y + 1.0)
    rect("m5", ox - 0.4, y(rows - 1) + size, ox + 0.4, exit_y + 0.35)
    square("tv1", ox, exit_y, 0.42)
    stack(ox, exit_y, 3, 5)
    riser(channel, "out", ox, exit_y, 3)

    # iz: inner bottom plates out under the ring on Metal4
    zx = x(2) + middle
    square("v4", zx, y(rows - 2) + middle, 0.19)
    rect("m4", zx - 0.2, y(rows - 2) + middle - 0.2, zx + 0.2, exit_y + 0.2)
    stack(zx, exit_y, 3, 4)
    riser(channel, "iz", zx, exit_y, 3)

    # replica capacitor beside the array
    size = SIZES["Cr"][1]
    rx = x(columns) + 2.0
    place(pcell("cmim", {"w": "%gu" % size, "l": "%gu" % size}), rx, 0)
    rect("tm1", rx + size / 2 - 1.0, size / 2, rx + size / 2 + 1.0, size + 3.5)
    square("tv1", rx + size / 2, size + 2.5, 0.42)
    square("m5", rx + size / 2, size + 2.5, 0.7)
    stack(rx + size / 2, size + 2.5, 3, 5)
    riser(channel, "ir", rx + size / 2, size + 2.5, 3)
    stack(rx + size + 0.3, 1.0, 3, 5)
    riser(channel, "vss", rx + size + 0.3, 1.0, 3)
    return exit_y + 1.5


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------
def route(channels):
    spines = {}
    order = []
    for channel in channels:
        for net in channel.tracks:
            order.append(net)
    shared = [net for net in dict.fromkeys(order)
              if sum(net in channel.tracks for channel in channels) > 1 or net in PORTS]
    position = -2.0
    for net in [net for net in SPINES if net in shared] + [net for net in shared if net not in SPINES]:
        if spines:
            position -= SPINE * (2 if net in WIDE or previous in WIDE else 1)
        spines[net], previous = position, net

    for channel, net, x, y, metal in risers:
        ty = channel.y(net)
        if metal == 1:
            stack(x, y, 1, 3)
        rect("m3", x - 0.15, y - 0.2, x + 0.15, ty + 0.2)
        square("v3", x, ty, 0.19)
        channel.reach[net].append(x)

    for channel in channels:
        for net, xs in channel.reach.items():
            ty = channel.y(net)
            left, right = min(xs), max(xs)
            if net in spines:
                left = min(left, spines[net])
                square("v4", spines[net], ty, 0.19)
            rect("m4", left - 0.3, ty - 0.15, right + 0.3, ty + 0.15)
        reach = max(max(xs) for xs in channel.reach.values()) if channel.reach else 0
        for net, ty in channel.shields():
            square("v4", spines[net], ty, 0.19)
            rect("m4", spines[net] - 0.3, ty - 0.15, reach + 0.3, ty + 0.15)

    for net, x in spines.items():
        ys = [channel.y(net) for channel in channels if net in channel.tracks]
        ys += [ty for channel in channels for name, ty in channel.shields() if name == net]
        rect("m5", x - 0.15, min(ys) - 0.3, x + 0.15, max(ys) + 0.3)

    # labels on the first track of each named net
    for net in PORTS + PROBED:
        for channel in channels:
            if net in channel.tracks:
                ty = channel.y(net)
                x = spines.get(net, min(channel.reach[net]))
                rect("m4.pin", x - 0.15, ty - 0.15, x + 0.15, ty + 0.15)
                top.shapes(layer["m4.text"]).insert(pya.DText(net, pya.DTrans(pya.DVector(snap(x), snap(ty)))))
                break


# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------
channels = [Channel()]
upper = capacitors(channels[0])
for items in ROWS + [None]:
    channels[-1].base = upper + TRACK
    y = channels[-1].base + channels[-1].height() + 1.5
    if items:
        channels.append(Channel())
        upper = row(items, y, channels[-1])
route(channels)

out = globals().get("out", "build/layout/csa_core.gds")
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
ly.write(out)
print("wrote", out)
