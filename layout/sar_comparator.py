# ==========================================================================
# sar_comparator.py    comparator core drawn in klayout.db
# ==========================================================================
import sys

import klayout.db as db

# ==========================================================================
# Layers and rules
# ==========================================================================

LAYERS = {
    "nwell": (64, 20), "diff":  (65, 20), "tap":   (65, 44),
    "poly":  (66, 20), "licon": (66, 44), "li":    (67, 20),
    "mcon":  (67, 44), "met1":  (68, 20), "via1":  (68, 44),
    "met2":  (69, 20), "via2":  (69, 44), "met3":  (70, 20),
    "via3":  (70, 44), "met4":  (71, 20), "capm":  (89, 44),
    "nsdm":  (93, 44), "psdm":  (94, 20), "lvtn":  (125, 44),
    "hvtp":  (78, 44), "npc":   (95, 20), "rpm":   (86, 20),
    "polyres": (66, 13),
    "met1.label": (68, 5), "met2.label": (69, 5),
}

GRID   = 0.005
SD     = 0.48           # source and drain length, contact 0.25 from the gate
GAP    = 0.45           # between neighbouring devices
PITCH  = 0.6            # channel track pitch
TRACK  = 0.3            # channel track width
STUB   = 0.23           # first-metal stub width


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}
        self.regions = {}

    def box(self, layer, x1, y1, x2, y2):
        shape = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.index[layer]).insert(shape)
        return shape

    def square(self, layer, x, y, size):
        return self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def mark(self, group, x1, y1, x2, y2):
        self.regions.setdefault(group, []).append((x1, y1, x2, y2))

    def fill(self, group, layer, grow, close=0.4):
        # Grow each box, close gaps under the implant spacing, draw the union.
        region = db.Region()
        for x1, y1, x2, y2 in self.regions.get(group, []):
            region.insert(db.Box(*(int(round(v * 1000)) for v in
                                   (snap(x1 - grow), snap(y1 - grow), snap(x2 + grow), snap(y2 + grow)))))
        margin = int(round(close * 500))
        region = region.merged().sized(margin).sized(-margin)
        self.top.shapes(self.index[layer]).insert(region)

    def label(self, layer, text, x, y):
        self.top.shapes(self.index[layer + ".label"]).insert(
            db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


# ==========================================================================
# Contacts and vias
# ==========================================================================

def column(draw, x, y1, y2):
    """Diffusion contacts in a column from y1 to y2, with li and mcon."""
    count = max(1, int((y2 - y1 - 0.12 - 0.17) / 0.34 + 1e-9) + 1)
    span = (count - 1) * 0.34
    middle = (y1 + y2) / 2
    for k in range(count):
        draw.square("licon", x, middle - span / 2 + k * 0.34, 0.17)
    low, high = middle - span / 2 - 0.165, middle + span / 2 + 0.165
    draw.box("li", x - 0.085, low, x + 0.085, high)
    mcons = max(1, int((high - low - 0.29) / 0.36 + 1e-9) + 1)
    step = 0.36
    first = (low + high) / 2 - (mcons - 1) * step / 2
    for k in range(mcons):
        draw.square("mcon", x, first + k * step, 0.17)
    return low, high


def via1(draw, x, y):
    draw.square("via1", x, y, 0.15)
    draw.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    draw.box("met2", x - 0.16, y - 0.15, x + 0.16, y + 0.15)


def via2(draw, x, y):
    draw.square("via2", x, y, 0.2)
    draw.box("met2", x - 0.185, y - 0.15, x + 0.185, y + 0.15)
    draw.box("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def via3(draw, x, y):
    draw.square("via3", x, y, 0.2)
    draw.box("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    draw.box("met4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


# ==========================================================================
# Transistor
# ==========================================================================

class Device:
    """One finger, with the nets of its left column, gate and right column."""

    def __init__(self, name, kind, w, l, left, gate, right):
        self.name, self.kind, self.w, self.l = name, kind, w, l
        self.nets = (left, gate, right)

    @property
    def width(self):
        return 2 * SD + self.l

    @property
    def upper(self):
        return self.kind.startswith("n")


def mos(draw, device, x, edge):
    """Draw a finger whose diffusion starts at x. An nfet hangs below edge
    with its gate contact above, a pfet stands on edge with it below."""
    w, l = device.w, device.l
    sign = 1 if device.upper else -1
    y1, y2 = (edge - w, edge) if device.upper else (edge, edge + w)
    draw.box("diff", x, y1, x + device.width, y2)

    gate = x + SD + l / 2
    pad = max(l, 0.37)
    inner = edge + sign * 0.3
    outer = edge + sign * 0.67
    far = y1 - 0.13 if device.upper else y2 + 0.13
    draw.box("poly", gate - l / 2, far, gate + l / 2, inner)
    draw.box("poly", gate - pad / 2, inner, gate + pad / 2, outer)
    centre = (inner + outer) / 2
    draw.square("licon", gate, centre, 0.17)
    draw.box("li", gate - 0.165, centre - 0.165, gate + 0.165, centre + 0.165)
    draw.square("mcon", gate, centre, 0.17)
    draw.box("met1", gate - STUB / 2, centre - 0.145, gate + STUB / 2, centre + 0.145)
    draw.mark("npc", gate - pad / 2, min(inner, outer), gate + pad / 2, max(inner, outer))

    pins = [(device.nets[1], gate, centre)]
    for net, px in ((device.nets[0], x + 0.145), (device.nets[2], x + device.width - 0.145)):
        low, high = column(draw, px, y1, y2)
        draw.box("met1", px - STUB / 2, low, px + STUB / 2, high)
        pins.append((net, px, high if device.upper else low))
    draw.mark(device.kind, x, y1, x + device.width, y2)
    draw.mark("ndev" if device.upper else "pdev", x, y1, x + device.width, y2)
    return pins


# ==========================================================================
# Guard rings and rails
# ==========================================================================

def ring(draw, x1, y1, x2, y2, implant, rail_bottom, rail_top):
    """Tap ring of 0.41 um with li all round and contacts every 0.5 um.
    A rail side also gets first metal."""
    t = 0.41
    sides = ((x1, y1, x2, y1 + t), (x1, y2 - t, x2, y2),
             (x1, y1, x1 + t, y2), (x2 - t, y1, x2, y2))
    for sx1, sy1, sx2, sy2 in sides:
        draw.box("tap", sx1, sy1, sx2, sy2)
        draw.box("li", sx1, sy1, sx2, sy2)
        draw.mark(implant, sx1, sy1, sx2, sy2)
        horizontal = sx2 - sx1 > sy2 - sy1
        length = (sx2 - sx1) if horizontal else (sy2 - sy1 - 2 * t)
        count = int((length - 0.6) / 0.5) + 1
        start = (length - (count - 1) * 0.5) / 2
        for k in range(count):
            if horizontal:
                draw.square("licon", sx1 + start + k * 0.5, (sy1 + sy2) / 2, 0.17)
            else:
                draw.square("licon", (sx1 + sx2) / 2, sy1 + t + start + k * 0.5, 0.17)
    for rail, (sy1, sy2) in ((rail_bottom, (y1, y1 + t)), (rail_top, (y2 - t, y2))):
        if not rail:
            continue
        draw.box("met1", x1, sy1 - 0.1, x2, sy2 + 0.1)
        count = int((x2 - x1 - 0.6) / 0.5) + 1
        start = (x2 - x1 - (count - 1) * 0.5) / 2
        for k in range(count):
            draw.square("mcon", x1 + start + k * 0.5, (sy1 + sy2) / 2, 0.17)


# ==========================================================================
# Placement
# ==========================================================================

# The P converter is drawn left of an axis and the N converter is its
# mirror image, so every P net and its N twin see the same wiring.
def twin(net):
    if net.startswith(("DEGP", "DEGN")):
        return net[:3] + ("N" if net[3] == "P" else "P") + net[4:]
    if net in ("AVDD", "AVSS", "CKC", "PARK", "PARKB"):
        return net
    return net[:-1] + ("N" if net[-1] == "P" else "P")


def mirrored(device):
    left, gate, right = device.nets
    return Device(device.name, device.kind, device.w, device.l,
                  twin(right), twin(gate), twin(left))


def half():
    """Left half from the outer edge to the axis."""
    a = ("SRCP", "INP", "RAMPP")
    b = ("SRCN", "INN", "RAMPN")
    return [
        Device("PARKP", "phvt", 0.50, 0.50, "AVDD",   "PARKB",  "SRCP"),
        Device("PREP",  "phvt", 1.00, 0.50, "AVDD",   "CKC",    "RAMPP"),
        Device("TAILP", "nfet", 2.00, 0.50, "AVSS",   "CKC",    "TAILP"),
        Device("THPP",  "pfet", 8.00, 0.50, "AVDD",   "RAMPP",  "DETP"),
        Device("THPN",  "nfet", 1.00, 2.00, "AVSS",   "RAMPP",  "DETP"),
        Device("I2PP",  "phvt", 0.42, 0.15, "AVDD",   "DETP",   "DETBP"),
        Device("I2PN",  "nfet", 1.00, 0.15, "AVSS",   "DETP",   "DETBP"),
        Device("I3PP",  "phvt", 1.00, 0.15, "AVDD",   "DETBP",  "CROSSP"),
        Device("I3PN",  "nfet", 0.50, 0.15, "AVSS",   "DETBP",  "CROSSP"),
        Device("GPP1",  "phvt", 1.00, 0.15, "AVDD",   "CROSSP", "GATEP"),
        Device("GPN1",  "nfet", 1.00, 0.15, "STKP",   "CROSSP", "GATEP"),
        Device("GPP2",  "phvt", 1.00, 0.15, "AVDD",   "GATEN",  "GATEP"),
        Device("GPN2",  "nfet", 1.00, 0.15, "AVSS",   "GATEN",  "STKP"),
        Device("FPP",   "phvt", 1.00, 0.50, "GATEN",  "GATEP",  "OUTP"),
        Device("FPN",   "nfet", 0.50, 0.15, "AVSS",   "GATEP",  "OUTP"),
        # input pair, A B B A here and B A A B in the mirror, each a
        # quarter of the schematic width
        Device("DUMMY", "nlvt", 2.50, 1.50, "AVSS",   "AVSS",   "AVSS"),
        Device("INP",   "nlvt", 2.50, 1.50, *a),
        Device("INN",   "nlvt", 2.50, 1.50, *b),
        Device("INN",   "nlvt", 2.50, 1.50, *b[::-1]),
        Device("INP",   "nlvt", 2.50, 1.50, *a[::-1]),
    ]


PARK_INVERTER = [
    Device("PKN", "nfet", 0.42, 0.15, "PARKB", "PARK", "AVSS"),
    Device("PKP", "phvt", 0.50, 0.50, "AVDD",  "PARK", "PARKB"),
]

# Channel tracks from the n row up. A pair is twisted at the axis: the P
# net runs on the lower track left of it and on the upper one right of it.
# A single P name holds the P net on the left and its twin on the right.
TRACKS = [
    ("CKC",),
    ("INP", "INN"),
    ("TAILP",),
    ("SRCP", "SRCN"),
    ("DETBP",),
    ("RAMPP", "RAMPN"),
    ("DETP",),
    ("CROSSP",),
    ("GATEP", "GATEN"),
    ("STKP",),
    ("OUTP",),
    ("PARKB",),
    ("PARK",),
]


def channel_map(channel):
    """Track y of each net on each side of the axis."""
    lookup = {"left": {}, "right": {}}
    twists = []
    row = 0
    for entry in TRACKS:
        low = channel + row * PITCH
        if len(entry) == 2:
            high = low + PITCH
            lookup["left"][entry[0]], lookup["left"][entry[1]] = low, high
            lookup["right"][entry[1]], lookup["right"][entry[0]] = low, high
            twists.append((entry[0], entry[1], low, high))
            row += 2
        else:
            net = entry[0]
            lookup["left"][net] = low
            lookup["right"][twin(net)] = low
            row += 1
    return lookup, twists, channel + row * PITCH


def twist(draw, axis, low, high):
    """Crossover of a twisted pair: the lower-left net climbs on third
    metal, the upper-left one drops on first metal."""
    a, c = axis - 0.6, axis + 0.6
    via2(draw, a, low)
    draw.box("met3", a - 0.2, low - 0.2, a + 0.2, high + 0.2)
    draw.box("met3", a - 0.2, high - 0.2, c + 0.2, high + 0.2)
    via2(draw, c, high)
    via1(draw, axis, high)
    draw.box("met1", axis - 0.13, low, axis + 0.13, high)
    via1(draw, axis, low)


# ==========================================================================
# Degeneration resistors
# ==========================================================================

# Eight horizontal segments, A B B A B A A B from the top, each given as
# (row, left end, right end). The P chain starts at a left head and the N
# chain at a right head, so the N connections mirror the P ones in x.
SEGMENTS = [
    (0, "SRCP",  "DEGP1"), (3, "DEGP2", "DEGP1"), (5, "DEGP2", "DEGP3"), (6, "TAILP", "DEGP3"),
    (7, "DEGN1", "SRCN"),  (4, "DEGN1", "DEGN2"), (2, "DEGN3", "DEGN2"), (1, "DEGN3", "TAILN"),
]
RES_W     = 2.85
RES_L     = 60.0
RES_PITCH = 4.05
HEAD      = 2.16
# second-metal columns beside the heads, nearest first
COLUMNS   = {"left": [("DEGN1", "DEGN3"), ("DEGP2",)], "right": [("DEGP1", "DEGP3"), ("DEGN2",)]}
RISERS    = {"left": ["SRCP", "TAILP"], "right": ["SRCN", "TAILN"]}


def head(draw, x1, y):
    """Contact head from x1, 2.16 um long, with four 2 um licon slots."""
    x2 = x1 + HEAD
    for k in range(4):
        slot = y - 1.065 + k * 0.71
        draw.box("licon", x1 + 0.08, slot - 0.095, x2 - 0.08, slot + 0.095)
    draw.box("li", x1, y - RES_W / 2, x2, y + RES_W / 2)
    for row in range(7):
        for col in range(5):
            draw.square("mcon", x1 + 0.36 + col * 0.36, y - 1.08 + row * 0.36, 0.17)
    draw.box("met1", x1, y - RES_W / 2 + 0.05, x2, y + RES_W / 2 - 0.05)


def resistors(draw, axis, top):
    """Draw the segments hung below top, centred on the axis, and join
    their heads. Returns the x and lowest y of each riser's foot."""
    inner = {"left": axis - RES_L / 2 - HEAD, "right": axis + RES_L / 2 + HEAD}
    outward = {"left": -1, "right": 1}
    heads = {}
    for row, left_net, right_net in SEGMENTS:
        y = top - RES_W / 2 - row * RES_PITCH
        x1, x2 = inner["left"], inner["right"]
        draw.box("poly", x1, y - RES_W / 2, x2, y + RES_W / 2)
        draw.box("polyres", x1 + HEAD, y - RES_W / 2, x2 - HEAD, y + RES_W / 2)
        head(draw, x1, y)
        head(draw, x2 - HEAD, y)
        draw.mark("res", x1, y - RES_W / 2, x2, y + RES_W / 2)
        heads.setdefault(("left", left_net), []).append(y)
        heads.setdefault(("right", right_net), []).append(y)
    draw.fill("res", "rpm", 0.3, close=2.0)
    draw.fill("res", "psdm", 0.3, close=2.0)
    draw.fill("res", "npc", 0.3, close=2.0)

    # inner nodes on second-metal columns
    for side, columns in COLUMNS.items():
        for k, nets in enumerate(columns):
            x = inner[side] + outward[side] * 0.6 * (k + 1)
            for net in nets:
                ys = heads[(side, net)]
                for y in ys:
                    draw.box("met1", inner[side], y - 0.3, x, y + 0.3)
                    via1(draw, x, y)
                draw.box("met2", x - 0.16, min(ys), x + 0.16, max(ys))

    # Source and tail ends rise on third metal. Every riser starts at the
    # lowest row, so the P and N ones have the same length.
    lowest = top - RES_W / 2 - 7 * RES_PITCH
    feet = []
    for side, nets in RISERS.items():
        for k, net in enumerate(nets):
            x = inner[side] + outward[side] * (1.9 + 0.7 * k)
            y = heads[(side, net)][0]
            draw.box("met1", inner[side], y - 0.3, x, y + 0.3)
            via1(draw, x, y)
            via2(draw, x, y)
            feet.append((net, x, lowest))
    return feet


def riser(draw, x, y1, y2):
    """Third-metal riser from y1 up to a channel track at y2."""
    draw.box("met3", x - 0.2, y1 - 0.2, x + 0.2, y2 + 0.2)
    via2(draw, x, y2)


# ==========================================================================
# Ramp capacitors
# ==========================================================================

CAP_SIDE = 6.0


def capacitor(draw, x, top, exit_left):
    """MIM capacitor hung below top, its bottom plate to the first-metal
    rail at top and its top plate out through a via3 for a riser. Returns
    the riser's x and lowest y."""
    c1, c2 = top - 1.5 - CAP_SIDE, top - 1.5
    draw.box("capm", x, c1, x + CAP_SIDE, c2)
    draw.box("met3", x - 0.5, c1 - 0.5, x + CAP_SIDE + 0.5, c2 + 0.5)
    draw.box("met4", x + 0.1, c1 + 0.1, x + CAP_SIDE - 0.1, c2 - 0.1)
    count = int((CAP_SIDE - 0.6) / 0.8) + 1
    start = (CAP_SIDE - (count - 1) * 0.8) / 2
    for i in range(count):
        for j in range(count):
            draw.square("via3", x + start + i * 0.8, c1 + start + j * 0.8, 0.2)

    # bottom plate tab to the rail
    tab = x + CAP_SIDE - 1.0 if exit_left else x + 1.0
    draw.box("met3", tab - 0.4, c2, tab + 0.4, top + 0.2)
    via1(draw, tab, top)
    via2(draw, tab, top)

    # The top plate leaves upward, clear of the bottom plate by the 1.2 um
    # that third metal must keep from it.
    out = x + 1.0 if exit_left else x + CAP_SIDE - 1.0
    exit_y = c2 + 2.0
    draw.box("met4", out - 0.4, c2 - 0.5, out + 0.4, exit_y + 0.2)
    via3(draw, out, exit_y)
    return out, exit_y


# ==========================================================================
# Block
# ==========================================================================

def build(path):
    draw = Drawing("sar_comparator")

    # ---- rows -----------------------------------------------------------
    n_edge = 0.0
    channel = n_edge + 1.8
    lookup, twists, channel_top = channel_map(channel)
    p_edge = channel_top + 0.6

    placed = []
    x = 1.5
    for device in PARK_INVERTER:
        placed.append((device, x))
        x += device.width + GAP
    left = half()
    for device in left:
        placed.append((device, x))
        x += device.width + GAP
    axis = x - GAP + 1.2
    for device, dx in reversed(placed[len(PARK_INVERTER):]):
        placed.append((mirrored(device), 2 * axis - dx - device.width))
    right = 2 * axis - 1.5 + 1.05

    pins = []
    for device, dx in placed:
        edge = n_edge if device.upper else p_edge
        for net, px, py in mos(draw, device, dx, edge):
            pins.append((net, px, py))

    # ---- implants -------------------------------------------------------
    draw.fill("ndev", "nsdm", 0.2, close=1.0)
    draw.fill("pdev", "psdm", 0.2, close=1.0)
    draw.fill("nlvt", "lvtn", 0.25)
    draw.fill("phvt", "hvtp", 0.25)
    draw.fill("npc", "npc", 0.1)

    # ---- guard rings -----------------------------------------------------
    deepest = min(box[1] for box in draw.regions["ndev"])
    tallest = max(box[3] for box in draw.regions["pdev"])
    n_ring = (0.0, deepest - 1.25, right, n_edge + 1.46)
    p_ring = (0.0, p_edge - 1.46, right, tallest + 1.25)
    ring(draw, *n_ring, "ptap", True, False)
    ring(draw, *p_ring, "ntap", False, True)
    draw.fill("ptap", "psdm", 0.125, close=0.0)
    draw.fill("ntap", "nsdm", 0.125, close=0.0)
    draw.box("nwell", p_ring[0] - 0.18, p_ring[1] - 0.18, p_ring[2] + 0.18, p_ring[3] + 0.18)
    rail = n_ring[1] + 0.205

    # ---- ramp capacitors and degeneration resistors ---------------------------
    risers = []
    cap_x = axis - 12.0
    out, low = capacitor(draw, cap_x, rail, True)
    risers.append(("RAMPP", out, low))
    out, low = capacitor(draw, 2 * axis - cap_x - CAP_SIDE, rail, False)
    risers.append(("RAMPN", out, low))
    risers += resistors(draw, axis, rail - CAP_SIDE - 3.5)

    # ---- stubs, risers and tracks ---------------------------------------------
    ends = {}

    def reach(net, px):
        side = "left" if px < axis else "right"
        low, high = ends.get((net, side), (px, px))
        ends[(net, side)] = (min(low, px), max(high, px))
        return lookup[side][net]

    for net, px, py in pins:
        if net == "AVSS":
            draw.box("met1", px - STUB / 2, n_ring[1], px + STUB / 2, py)
        elif net == "AVDD":
            draw.box("met1", px - STUB / 2, py, px + STUB / 2, p_ring[3])
        else:
            ty = reach(net, px)
            draw.box("met1", px - STUB / 2, py, px + STUB / 2, ty)
            via1(draw, px, ty)
    for net, px, py in risers:
        riser(draw, px, py, reach(net, px))

    # Twisted pairs run to the crossover; a net on both sides of the axis
    # runs as one track.
    for _, _, low, high in twists:
        twist(draw, axis, low, high)
    lower = {pair[0] for pair in twists}
    upper = {pair[1] for pair in twists}
    for (net, side), (x1, x2) in ends.items():
        ty = lookup[side][net]
        x1, x2 = x1 - 0.3, x2 + 0.3
        other = "right" if side == "left" else "left"
        if net in lower and side == "left":
            x2 = axis - 0.6 + 0.185
        elif net in lower:
            x1 = axis + 0.6 - 0.185
        elif net in upper and side == "left":
            x2 = axis + 0.16
        elif net in upper:
            x1 = axis - 0.16
        elif (net, other) in ends:
            if side == "right":
                continue
            x2 = ends[(net, other)][1] + 0.3
        draw.box("met2", x1, ty - TRACK / 2, x2, ty + TRACK / 2)

    # ---- ports ------------------------------------------------------------
    for net in ("INP", "INN", "CKC", "PARK", "OUTP", "OUTN"):
        side = "right" if (net, "left") not in ends else "left"
        draw.label("met2", net, ends[(net, side)][0], lookup[side][net])
    draw.label("met1", "AVSS", 0.2, rail)
    draw.label("met1", "AVDD", 0.2, p_ring[3] - 0.2)

    # no time stamps, so a rebuild gives the same file
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    draw.layout.write(path, options)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/layout/sar_comparator.gds")
