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
        half = int(round(close * 500))
        region = region.merged().sized(half).sized(-half)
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
    """One finger. Pins are (net, x) for the left, gate and right columns."""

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

    pins = []
    for net, px in ((device.nets[0], x + 0.145), (device.nets[1], gate),
                    (device.nets[2], x + device.width - 0.145)):
        if px == gate:
            pins.append((net, px, centre))
        else:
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

def converter(side, mirror):
    """Precharge, park, tail and detector of one converter, in x order."""
    s = side
    devices = [
        Device(f"PRE{s}",  "phvt", 1.00, 0.50, "AVDD",  "CKC",   f"RAMP{s}"),
        Device(f"PARK{s}", "phvt", 0.50, 0.50, "AVDD",  "PARKB", f"SRC{s}"),
        Device(f"TAIL{s}", "nfet", 2.00, 0.50, "AVSS",  "CKC",   f"TAIL{s}"),
        Device(f"TH{s}P",  "pfet", 8.00, 0.50, "AVDD",  f"RAMP{s}", f"DET{s}"),
        Device(f"TH{s}N",  "nfet", 1.00, 2.00, "AVSS",  f"RAMP{s}", f"DET{s}"),
        Device(f"I2{s}P",  "phvt", 0.42, 0.15, "AVDD",  f"DET{s}",  f"DETB{s}"),
        Device(f"I2{s}N",  "nfet", 1.00, 0.15, "AVSS",  f"DET{s}",  f"DETB{s}"),
        Device(f"I3{s}P",  "phvt", 1.00, 0.15, "AVDD",  f"DETB{s}", f"CROSS{s}"),
        Device(f"I3{s}N",  "nfet", 0.50, 0.15, "AVSS",  f"DETB{s}", f"CROSS{s}"),
    ]
    return devices[::-1] if mirror else devices


def inputs():
    """Input pair as dummy, A, B, B, A, dummy, each half of the schematic width."""
    a = ("RAMPP", "INP", "SRCP")
    b = ("RAMPN", "INN", "SRCN")
    dummy = Device("DUMMY", "nlvt", 5.0, 1.5, "AVSS", "AVSS", "AVSS")
    return [
        dummy,
        Device("INP", "nlvt", 5.0, 1.5, a[2], a[1], a[0]),
        Device("INN", "nlvt", 5.0, 1.5, b[2], b[1], b[0]),
        Device("INN", "nlvt", 5.0, 1.5, b[0], b[1], b[2]),
        Device("INP", "nlvt", 5.0, 1.5, a[0], a[1], a[2]),
        dummy,
    ]


def logic():
    """Park inverter, NAND arbiter and metastability filter."""
    return [
        Device("PKP",  "phvt", 0.50, 0.50, "AVDD",  "PARK",   "PARKB"),
        Device("PKN",  "nfet", 0.42, 0.15, "AVSS",  "PARK",   "PARKB"),
        Device("GPP1", "phvt", 1.00, 0.15, "AVDD",  "CROSSP", "GATEP"),
        Device("GPN1", "nfet", 1.00, 0.15, "STKP",  "CROSSP", "GATEP"),
        Device("GPP2", "phvt", 1.00, 0.15, "AVDD",  "GATEN",  "GATEP"),
        Device("GPN2", "nfet", 1.00, 0.15, "AVSS",  "GATEN",  "STKP"),
        Device("GNP1", "phvt", 1.00, 0.15, "AVDD",  "CROSSN", "GATEN"),
        Device("GNN1", "nfet", 1.00, 0.15, "STKN",  "CROSSN", "GATEN"),
        Device("GNP2", "phvt", 1.00, 0.15, "AVDD",  "GATEP",  "GATEN"),
        Device("GNN2", "nfet", 1.00, 0.15, "AVSS",  "GATEP",  "STKN"),
        Device("FPP",  "phvt", 1.00, 0.50, "GATEN", "GATEP",  "OUTP"),
        Device("FPN",  "nfet", 0.50, 0.15, "AVSS",  "GATEP",  "OUTP"),
        Device("FNP",  "phvt", 1.00, 0.50, "GATEP", "GATEN",  "OUTN"),
        Device("FNN",  "nfet", 0.50, 0.15, "AVSS",  "GATEN",  "OUTN"),
    ]


# Each pair of tracks is nested about the middle, so a P net and its N twin
# see mirrored neighbours, and both get the same length.
TRACKS = [
    "CKC", "PARKB", "INP", "SRCP", "TAILP", "RAMPP", "DETP", "DETBP",
    "CROSSP", "GATEP", "STKP", "OUTP", "OUTN", "STKN", "GATEN", "CROSSN",
    "DETBN", "DETN", "RAMPN", "TAILN", "SRCN", "INN", "PARK",
]


def twin(net):
    if net.endswith("P") and net[:-1] + "N" in TRACKS and net != "INP":
        return net[:-1] + "N"
    if net.endswith("N") and net[:-1] + "P" in TRACKS and net != "INN":
        return net[:-1] + "P"
    if net in ("INP", "INN"):
        return "INN" if net == "INP" else "INP"
    return net


# ==========================================================================
# Degeneration resistors
# ==========================================================================

# Segments from the top row down, as (left end, right end). The order
# P N N P P N N P puts both chains on one centroid.
SEGMENTS = [
    ("SRCP",  "DEGP1"), ("SRCN",  "DEGN1"), ("DEGN2", "DEGN1"), ("DEGP2", "DEGP1"),
    ("DEGP2", "DEGP3"), ("DEGN2", "DEGN3"), ("TAILN", "DEGN3"), ("TAILP", "DEGP3"),
]
RES_W     = 2.85
RES_L     = 60.0
RES_PITCH = 4.05
HEAD      = 2.16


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


def resistors(draw, left, top):
    """Draw the eight segments. Returns the y of each row."""
    rows = []
    for k, _ in enumerate(SEGMENTS):
        y = top - RES_W / 2 - k * RES_PITCH
        rows.append(y)
        body = left + HEAD
        draw.box("poly", left, y - RES_W / 2, body + RES_L + HEAD, y + RES_W / 2)
        draw.box("polyres", body, y - RES_W / 2, body + RES_L, y + RES_W / 2)
        head(draw, left, y)
        head(draw, body + RES_L, y)
        draw.mark("res", left, y - RES_W / 2, body + RES_L + HEAD, y + RES_W / 2)
    draw.fill("res", "rpm", 0.3, close=2.0)
    draw.fill("res", "psdm", 0.3, close=2.0)
    draw.fill("res", "npc", 0.3, close=2.0)
    return rows


def jumper(draw, x, rows, indices, end, outward):
    """Second-metal jumper at x joining the heads of the given rows."""
    for k in indices:
        draw.box("met1", min(end, x), rows[k] - 0.3, max(end, x), rows[k] + 0.3)
        via1(draw, x, rows[k])
    draw.box("met2", x - 0.16, rows[indices[-1]], x + 0.16, rows[indices[0]])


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
    c1, c2 = top - 1.0 - 0.5 - CAP_SIDE, top - 1.0 - 0.5
    draw.box("capm", x, c1, x + CAP_SIDE, c2)
    draw.box("met3", x - 0.5, c1 - 0.5, x + CAP_SIDE + 0.5, c2 + 0.5)
    draw.box("met4", x + 0.1, c1 + 0.1, x + CAP_SIDE - 0.1, c2 - 0.1)
    count = int((CAP_SIDE - 0.6) / 0.8) + 1
    start = (CAP_SIDE - (count - 1) * 0.8) / 2
    for i in range(count):
        for j in range(count):
            draw.square("via3", x + start + i * 0.8, c1 + start + j * 0.8, 0.2)

    # bottom plate tab to the rail
    tab = x + 1.0 if not exit_left else x + CAP_SIDE - 1.0
    draw.box("met3", tab - 0.4, c2, tab + 0.4, top + 0.2)
    via1(draw, tab, top)
    via2(draw, tab, top)

    # top plate exit
    out = x + CAP_SIDE - 1.0 if not exit_left else x + 1.0
    exit_y = c2 + 2.0
    draw.box("met4", out - 0.4, c2 - 0.5, out + 0.4, exit_y + 0.2)
    via3(draw, out, exit_y)
    return out, exit_y


def build(path):
    draw = Drawing("sar_comparator")
    order = converter("P", False) + inputs() + converter("N", True) + logic()

    # ---- rows -----------------------------------------------------------
    n_edge = 0.0
    channel = n_edge + 1.8
    p_edge = channel + len(TRACKS) * PITCH + 1.2
    x = 1.5
    pins = []
    for device in order:
        edge = n_edge if device.upper else p_edge
        for net, px, py in mos(draw, device, x, edge):
            pins.append((net, px, py))
        x += device.width + GAP
    left = 5.2
    far = left + 2 * HEAD + RES_L
    cap_x = far + 2.4
    right = max(x + 1.05, cap_x + 2 * CAP_SIDE + 2.5 + 1.5)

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

    # ---- degeneration resistors ---------------------------------------------
    track_y = {net: channel + k * PITCH for k, net in enumerate(TRACKS)}
    end_left, end_right = left + HEAD, left + 2 * HEAD + RES_L - HEAD
    rows = resistors(draw, left, rail - 2.5)
    jumper(draw, left - 0.6, rows, [3, 4], end_left, True)
    jumper(draw, left - 1.2, rows, [2, 5], end_left, True)
    jumper(draw, far + 0.6, rows, [1, 2], end_right, False)
    jumper(draw, far + 0.6, rows, [5, 6], end_right, False)
    jumper(draw, far + 1.2, rows, [0, 3], end_right, False)
    jumper(draw, far + 1.2, rows, [4, 7], end_right, False)
    risers = []
    for k, row in enumerate((0, 1, 6, 7)):
        net = SEGMENTS[row][0]
        rx = left - 1.9 - 0.7 * k
        draw.box("met1", rx, rows[row] - 0.3, end_left, rows[row] + 0.3)
        via1(draw, rx, rows[row])
        via2(draw, rx, rows[row])
        riser(draw, rx, rows[row], track_y[net])
        risers.append((net, rx))

    # ---- ramp capacitors -------------------------------------------------------
    for net, exit_left, cx in (("RAMPP", True, cap_x), ("RAMPN", False, cap_x + CAP_SIDE + 2.5)):
        out, low = capacitor(draw, cx, rail, exit_left)
        riser(draw, out, low, track_y[net])
        risers.append((net, out))

    # ---- stubs to rails and tracks ----------------------------------------
    span = {}
    for net, px, py in pins:
        if net == "AVSS":
            draw.box("met1", px - STUB / 2, n_ring[1], px + STUB / 2, py)
        elif net == "AVDD":
            draw.box("met1", px - STUB / 2, py, px + STUB / 2, p_ring[3])
        else:
            ty = track_y[net]
            draw.box("met1", px - STUB / 2, py, px + STUB / 2, ty)
            via1(draw, px, ty)
            low, high = span.get(net, (px, px))
            span[net] = (min(low, px), max(high, px))
    for net, rx in risers:
        low, high = span.get(net, (rx, rx))
        span[net] = (min(low, rx), max(high, rx))
    for net in TRACKS:
        mate = twin(net)
        low = min(span[net][0], span[mate][0])
        high = max(span[net][1], span[mate][1])
        ty = track_y[net]
        draw.box("met2", low - 0.3, ty - TRACK / 2, high + 0.3, ty + TRACK / 2)

    # ---- ports ------------------------------------------------------------
    for net in ("INP", "INN", "CKC", "PARK", "OUTP", "OUTN"):
        draw.label("met2", net, span[net][0], track_y[net])
    draw.label("met1", "AVSS", 0.2, rail)
    draw.label("met1", "AVDD", 0.2, p_ring[3] - 0.2)

    draw.layout.write(path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/layout/sar_comparator.gds")
