# vencol integrator core layout

import os
import pya

# device sizes, named as the schematic's instances: kind, w (um), l (um), fingers
SIZES = {
    "xbias": ("pmos", 4, 1, 2),
    "xtail": ("pmos", 100, 1, 50),
    "xlegn": ("pmos", 15.6, 2, 4),
    "xlego": ("pmos", 1, 1, 1),
    "xlegc": ("pmos", 8.6, 2, 2),
    "xdiodn": ("nmos", 8, 4, 4),
    "xdiodo": ("nmos", 2, 2, 1),
    "xdiodc": ("nmos", 8, 0.6, 4),
    "xch1ab": ("nmos", 60, 0.13, 12),
    "xch1aa": ("nmos", 60, 0.13, 12),
    "xch1ba": ("nmos", 60, 0.13, 12),
    "xch1bb": ("nmos", 60, 0.13, 12),
    "xpaira1": ("pmos", 300, 0.3, 15),
    "xpaira2": ("pmos", 300, 0.3, 15),
    "xpairb1": ("pmos", 300, 0.3, 15),
    "xpairb2": ("pmos", 300, 0.3, 15),
    "xsinka": ("nmos", 60, 4, 30),
    "xsinkb": ("nmos", 60, 4, 30),
    "xch2aa": ("nmos", 8, 0.13, 1),
    "xch2bb": ("nmos", 8, 0.13, 1),
    "xch2ab": ("nmos", 8, 0.13, 1),
    "xch2ba": ("nmos", 8, 0.13, 1),
    "xcasa": ("nmos", 30, 0.6, 4),
    "xcasb": ("nmos", 30, 0.6, 4),
    "xloada": ("pmos", 80, 4, 8),
    "xloadb": ("pmos", 80, 4, 8),
    "xdrive": ("pmos", 96, 0.3, 8),
    "xsinko": ("nmos", 70, 2, 35),
    "xoffp": ("pmos", 1, 0.13, 1),
    "xoffd": ("pmos", 1, 0.13, 1),
    "xoffn": ("nmos", 0.5, 0.13, 1),
    "xoffo": ("nmos", 0.5, 0.13, 1),
    "xrstn": ("nmos", 10, 0.13, 2),
    "xrstp": ("pmos", 10, 0.13, 2),
    "xpark": ("nmos", 1, 0.13, 1),
    "xclamp": ("nmos", 1, 0.5, 1),
}

# devices too wide for the column, drawn as equal copies in parallel rows
SPLIT = {"xsinka": 3, "xsinkb": 3}

# poly resistors: kind, w (um), whole length (um), segments in series
RESISTORS = {
    "xdropc": ("rhigh", 0.5, 27, 2),
    "xdegn": ("rhigh", 2, 15, 1),
    "xdega": ("rhigh", 4, 4.3, 1),
    "xdegb": ("rhigh", 4, 4.3, 1),
    "xdegla": ("rppd", 0.5, 13, 1),
    "xdeglb": ("rppd", 0.5, 13, 1),
    "xzero": ("rppd", 1, 14, 1),
    "xrstr": ("rppd", 1, 228, 12),
}

# cap_cmim unit side and counts, and the Miller cap drawn as one cell of the unit's width
UNIT = 18.25
CAPS = {"xcint": 4, "xcc": 2, "xcol": 16}
MILLER_AREA = 24 * 24

# pair dummies at the row ends, with the pair's finger width and length
PAIR_KIND, PAIR_W, PAIR_L, PAIR_NG = SIZES["xpaira1"]
DUMMY_FINGERS = 2
SIZES["dummy_left"] = (PAIR_KIND, PAIR_W / PAIR_NG * DUMMY_FINGERS, PAIR_L, DUMMY_FINGERS)
SIZES["dummy_right"] = SIZES["dummy_left"]

# kit layers and wire width
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
    "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
}
METAL = {1: "m1", 2: "m2", 3: "m3", 4: "m4", 5: "m5", 6: "tm1"}
PIN_LAYER = {1: 8, 2: 10, 3: 30, 4: 50, 5: 67, 6: 126}
WIRE = 0.3

# open the layout in the kit's technology, so that the PCells load
ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("core")
L = {name: ly.layer(*spec) for name, spec in LAYERS.items()}


def snap(v):
    return round(v * 200) / 200


def box(cell, layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = snap(x1), snap(y1), snap(x2), snap(y2)
    cell.shapes(L[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(layer, x1, y1, x2, y2, w=WIRE):
    h = w / 2
    box(top, METAL[layer], min(x1, x2) - h, min(y1, y2) - h, max(x1, x2) + h, max(y1, y2) + h)


def via(x, y, lo, hi):
    # stack cuts between two metals
    # Landings above metal 1 are 0.4 um square, because a lone 0.29 um pad misses the 0.144 um2 minimum area.
    x, y = snap(x), snap(y)
    lo, hi = min(lo, hi), max(lo, hi)
    for level in range(lo, hi):
        box(top, "v%d" % level, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for level in range(lo, hi + 1):
        if level == 1:
            box(top, "m1", x - 0.145, y - 0.105, x + 0.145, y + 0.105)
        else:
            box(top, METAL[level], x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def label(name, layer, x, y):
    pin = PIN_LAYER[layer]
    top.shapes(ly.layer(pin, 2)).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    top.shapes(ly.layer(pin, 25)).insert(pya.DText(name, pya.DTrans(pya.DVector(x, y))))


# draw a transistor with its gate strapped on top, sources joined below and drains on metal 2
class Mos:
    def __init__(self, name, x, y, mirror=False):
        kind, w, l, ng = SIZES[name]
        self.name, self.kind, self.l, self.ng = name, kind, l, ng
        wf = w / ng
        pitch = l + 0.38
        self.width = ng * pitch + 0.3
        self.wf = wf
        cell = ly.create_cell(name)
        pcell = ly.create_cell(kind, "SG13_dev", {"w": "%gu" % w, "l": "%gu" % l, "ng": ng})
        cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans()))
        centers = [k * pitch + 0.34 + l / 2 for k in range(ng)]
        strips = [k * pitch + 0.15 for k in range(ng + 1)]

        # strap the gates
        box(cell, "poly", centers[0] - max(l / 2, 0.15), wf + 0.18, centers[-1] + max(l / 2, 0.15), wf + 0.48)
        for xc in centers:
            box(cell, "cont", xc - 0.08, wf + 0.25, xc + 0.08, wf + 0.41)
        half = max((centers[-1] - centers[0]) / 2 + 0.13, 0.2)
        mid = (centers[0] + centers[-1]) / 2
        gate = pya.DBox(mid - half, wf + 0.20, mid + half, wf + 0.46)
        box(cell, "m1", gate.left, gate.bottom, gate.right, gate.top)

        # join the sources on the even strips
        for xs in strips[0::2]:
            box(cell, "m1", xs - 0.08, -0.5, xs + 0.08, 0)
        box(cell, "m1", strips[0] - 0.08, -0.5, strips[0::2][-1] + 0.08, -0.2)

        # join the drains on metal 2
        ym = wf / 2
        for xs in strips[1::2]:
            box(cell, "m1", xs - 0.145, ym - 0.145, xs + 0.145, ym + 0.145)
            box(cell, "v1", xs - 0.095, ym - 0.095, xs + 0.095, ym + 0.095)
        bus = pya.DBox(strips[1] - 0.145, ym - 0.15, strips[1::2][-1] + 0.145, ym + 0.15)
        if bus.width() < 0.5:
            bus = pya.DBox(bus.center().x - 0.25, bus.bottom, bus.center().x + 0.25, bus.top)
        box(cell, "m2", bus.left, bus.bottom, bus.right, bus.top)

        trans = pya.DTrans(pya.DTrans.M0 if mirror else pya.DTrans.R0, x, y)
        top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        self.terms = {
            "g": gate.transformed(trans),
            "s": pya.DBox(strips[0] - 0.08, -0.5, strips[0::2][-1] + 0.08, -0.2).transformed(trans),
            "d": bus.transformed(trans),
        }
        self.bottom = (y - wf - 0.48) if mirror else (y - 0.5)
        self.top = (y + 0.5) if mirror else (y + wf + 0.48)
        self.x, self.y, self.mirror = x, y, mirror

    @staticmethod
    def width_of(name):
        kind, w, l, ng = SIZES[name]
        return ng * (l + 0.38) + 0.3

    def link(self, term, x):
        # stack a pin onto a metal 4 trunk
        b = self.terms[term]
        via(x, b.center().y, 2 if term == "d" else 1, 4)

    def pin(self, term, at=0.5):
        b = self.terms[term]
        x = b.left + 0.2 + at * (b.width() - 0.4) if b.width() > 0.4 else b.center().x
        return (snap(x), snap(b.center().y), 2 if term == "d" else 1)

    def gap(self, side):
        # take the middle of the 1.5 um gap beside the device
        return snap(self.x - 0.75 if side < 0 else self.x + self.width + 0.75)

    def ext(self, term, x):
        # stretch a terminal sideways into the gap and take the pin there
        b = self.terms[term]
        layer = 2 if term == "d" else 1
        box(top, METAL[layer], min(b.left, x - 0.2), b.bottom, max(b.right, x + 0.2), b.top)
        return (x, b.center().y, layer)

    def diode(self):
        # tie the drain strip to the gate bar
        g, d = self.terms["g"], self.terms["d"]
        xs = d.left + 0.145 if d.width() > 0.5 else d.center().x
        box(top, "m1", min(g.right - 0.1, xs - 0.08), g.bottom, xs + 0.08, g.top)
        inner = d.center().y
        box(top, "m1", xs - 0.08, min(inner, g.center().y), xs + 0.08, max(inner, g.center().y))

    def rail(self, rail_y):
        # join the source bar to the supply rail
        b = self.terms["s"]
        box(top, "m1", b.left, b.center().y, b.right, rail_y)


devices = {}


def tap_row(kind, x1, x2, y):
    # draw a tap strip centred on y under its metal 1 rail
    box(top, "activ", x1, y - 0.2, x2, y + 0.2)
    if kind == "p":
        box(top, "psd", x1 - 0.03, y - 0.23, x2 + 0.03, y + 0.23)
    n = int((x2 - x1 - 0.46) / 0.5)
    for i in range(n + 1):
        xc = x1 + 0.15 + i * 0.5 + 0.08
        box(top, "cont", xc - 0.08, y - 0.08, xc + 0.08, y + 0.08)
    box(top, "m1", x1, y - 0.35, x2, y + 0.35)


def comb(track_layer, track_y, pins, w=WIRE):
    # drop each pin on metal 3 to one horizontal track
    xs = []
    for x, y, layer in pins:
        via(x, y, layer, 3)
        wire(3, x, y, x, track_y)
        via(x, track_y, min(3, track_layer), max(3, track_layer))
        xs.append(x)
    wire(track_layer, min(xs), track_y, max(xs), track_y, w)


def place_sym(left, right, axis, y, mirror=False, gap=1.0, inner=0.5):
    # place the left names outwards from the axis and the right ones as their mirror image
    x = axis - inner
    for name in left:
        w = Mos.width_of(name)
        devices[name] = Mos(name, x - w, y, mirror)
        x -= w + gap
    x = axis + inner
    for name in right:
        devices[name] = Mos(name, x, y, mirror)
        x += devices[name].width + gap




def place_at(name, x, y, mirror=False):
    devices[name] = Mos(name, x, y, mirror)
    return devices[name]


def place_run(names, x, y, mirror=False, gap=1.5):
    for name in names:
        place_at(name, x, y, mirror)
        x += devices[name].width + gap


def row_span(names):
    return min(devices[n].x for n in names), max(devices[n].x + devices[n].width for n in names)


def vline(layer, x, y1, y2, w=WIRE):
    wire(layer, x, y1, x, y2, w)


def hline(layer, y, x1, x2, w=WIRE):
    wire(layer, x1, y, x2, y, w)


def trunk(x, y1, y2):
    vline(4, x, y1, y2)


# draw a resistor as a serpentine of equal segments
class Resistor:
    def __init__(self, name, x_pin, term, y):
        kind, w, length, n = RESISTORS[name]
        seg = length / n
        pitch = w + 1.2
        pcell = ly.create_cell(kind, "SG13_dev", {"w": "%gu" % w, "l": "%gu" % seg})
        pads = sorted((b.bbox() for b in pya.Region(pcell.begin_shapes_rec(L["m1"])).each()), key=lambda b: b.bottom)
        low, high = [(b.to_dtype(ly.dbu).bottom, b.to_dtype(ly.dbu).top) for b in pads]
        last = high if n % 2 else low
        x = x_pin - w / 2 - (0 if term == "a" else (n - 1) * pitch)
        cell = ly.create_cell(name)
        cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(), pya.DVector(pitch, 0), pya.DVector(0, 1), n, 1))

        # bridge alternate ends
        for i in range(n - 1):
            y1, y2 = high if i % 2 == 0 else low
            box(cell, "m1", i * pitch + 0.02, y1, (i + 1) * pitch + w - 0.02, y2)
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
        self.terms = {
            "a": (snap(x + w / 2), snap(y + (low[0] + low[1]) / 2), 1),
            "b": (snap(x + (n - 1) * pitch + w / 2), snap(y + (last[0] + last[1]) / 2), 1),
        }

    def pin(self, term):
        return self.terms[term]


# split the widest devices into parallel copies
for name, n in SPLIT.items():
    kind, w, l, ng = SIZES[name]
    for k in range(n):
        SIZES["%s_%d" % (name, k + 1)] = (kind, w / n, l, ng // n)

# place the cap array, the Miller cap across two slots of the last column
CAP_X0, CAP_Y0, CAP_PITCH = 10.6, 0.6, 20.2


def slot(c, row):
    return CAP_X0 + c * CAP_PITCH, CAP_Y0 + row * CAP_PITCH


unit = ly.create_cell("cmim", "SG13_dev", {"w": "%gu" % UNIT, "l": "%gu" % UNIT})
miller_l = round(MILLER_AREA / UNIT, 2)
miller = ly.create_cell("cmim", "SG13_dev", {"w": "%gu" % UNIT, "l": "%gu" % miller_l})
CAP_SLOTS = {
    "xcol": [(c, r) for r in range(4) for c in range(4)],
    "xcint": [(0, 4), (1, 4), (0, 5), (1, 5)],
    "xcc": [(2, 4), (2, 5)],
}
for name, slots in CAP_SLOTS.items():
    assert len(slots) == CAPS[name]
    for c, r in slots:
        top.insert(pya.DCellInstArray(unit.cell_index(), pya.DTrans(*slot(c, r))))
top.insert(pya.DCellInstArray(miller.cell_index(), pya.DTrans(*slot(3, 4))))
plate = unit.dbbox_per_layer(L["tm1"])
miller_plate = miller.dbbox_per_layer(L["tm1"])
CAP_TOP = slot(0, 5)[1] + UNIT + 0.6
SUPPLY_Y = CAP_TOP + 0.35
VDD_Y = CAP_TOP - 0.35
LANDING = CAP_TOP + 1.05

# fix the trunks on metal 4, each at its own x
VSS_X, VDD_X = 3.0, 97.0
T_VREF, T_VBO, T_SA, T_IBIAS, T_LA, T_VBN, T_VCN, T_TAIL = 5.0, 7.0, 10.0, 12.5, 16.0, 20.0, 22.5, 24.6
T_FA, T_CHOP, T_FB2, T_CB, T_FB, T_OUT1 = 30.0, 35.0, 45.0, 52.06, 55.0, 57.0
T_CDS, T_VO, T_CHOPB, T_FA2, T_CBZ, T_LB, T_SB = 60.0, 63.0, 65.0, 70.0, 80.0, 84.0, 90.0
EDGE = (2.0, 98.0)
AXIS = 50.0
RAIL = 1.1
TRACK = 0.7


def tallest(names):
    return max(SIZES[n][1] / SIZES[n][3] for n in names)


# set the rows from the bottom, each gate edge facing a routing channel
ROW_NAMES = {
    "o": ["xsinko"],
    "a": ["xdiodn", "xdiodo", "xdiodc", "xoffn", "xoffo", "xpark", "xclamp", "xrstn"],
    "b": ["xdrive", "xoffd", "xrstp", "xbias", "xlegn", "xlego", "xlegc", "xoffp"],
    "t": ["xtail"],
    "l": ["xloada", "xloadb"],
    "c": ["xcasa", "xch2ba", "xch2aa", "xch2bb", "xch2ab", "xcasb"],
    "s1": ["xsinka_1", "xsinkb_1"],
    "s2": ["xsinka_2", "xsinkb_2"],
    "s3": ["xsinka_3", "xsinkb_3"],
    "d": ["xch1ba", "xch1aa", "xch1ab", "xch1bb"],
    "e": ["dummy_left", "xpaira1", "xpairb1", "xpairb2", "xpaira2", "dummy_right"],
}
RES_Y = CAP_TOP + 2.55
BANK_TOP = RES_Y + max(length / n for kind, w, length, n in RESISTORS.values()) + 0.43
OB = [BANK_TOP + 1.0 + TRACK * i for i in range(3)]
ROW_O = OB[-1] + 0.85 + tallest(ROW_NAMES["o"]) + 0.46
ROW_A = ROW_O + 2 * RAIL
AB = [ROW_A + tallest(ROW_NAMES["a"]) + 1.2 + TRACK * i for i in range(16)]
ROW_B = AB[-1] + 1.5 + tallest(ROW_NAMES["b"])
ROW_T = ROW_B + 2 * RAIL
TL = [ROW_T + tallest(ROW_NAMES["t"]) + 1.2 + TRACK * i for i in range(3)]
ROW_L = TL[-1] + 1.5 + tallest(ROW_NAMES["l"])
ROW_C = ROW_L + 4.0
CS = [ROW_C + tallest(ROW_NAMES["c"]) + 1.2 + TRACK * i for i in range(6)]
ROW_S = [CS[-1] + 1.9 + 4.6 * k for k in range(3)]
ROW_D = ROW_S[-1] + 4.6
DE = [ROW_D + tallest(ROW_NAMES["d"]) + 1.2 + TRACK * i for i in range(6)]
ROW_E = DE[-1] + 1.9 + tallest(ROW_NAMES["e"])

# place the input pair as ABBA with dummies, gates facing chopper 1
place_sym(["xpairb1", "xpaira1", "dummy_left"], ["xpairb2", "xpaira2", "dummy_right"], AXIS, ROW_E, mirror=True)

# place chopper 1 with its halves mirrored about the pair's axis
place_sym(["xch1aa", "xch1ba"], ["xch1ab", "xch1bb"], AXIS, ROW_D)

# place the sink copies, side a left of the axis in every row
for k, y in enumerate(ROW_S):
    place_sym(["xsinka_%d" % (k + 1)], ["xsinkb_%d" % (k + 1)], AXIS, y)

# place chopper 2 the same way, cascodes outside
place_sym(["xch2aa", "xch2ba", "xcasa"], ["xch2bb", "xch2ab", "xcasb"], AXIS, ROW_C, gap=1.5)

# place the loads, the tail and the output sink
place_sym(["xloada"], ["xloadb"], AXIS, ROW_L, mirror=True)
place_at("xtail", AXIS - Mos.width_of("xtail") / 2, ROW_T)
place_at("xsinko", AXIS - Mos.width_of("xsinko") / 2, ROW_O, True)

# place the bias, output and switch devices clear of each other's columns and of the trunks
# place the sink diode alone at the row's left end, its resistor between the vss spine and the sinks' one
place_at("xdiodn", 6.35, ROW_A)
place_run(["xdiodo", "xdiodc", "xoffn", "xoffo", "xpark"], 29.24, ROW_A)
place_run(["xclamp", "xrstn"], 90.0, ROW_A, gap=3.0)
place_run(["xdrive", "xoffd", "xrstp"], 46.0, ROW_B, True)
# place the sink leg alone at the row's left end, near the vbn trunk
place_at("xlegn", 6.0, ROW_B, True)
place_run(["xbias", "xlego", "xlegc", "xoffp"], 66.0, ROW_B, True)
print("placed", len(devices), "transistors")

# add taps, rails and wells
RAILS = {"oa": ("p", ROW_A - RAIL, ["o", "a"]), "bt": ("n", ROW_B + RAIL, ["b", "t"]), "l": ("n", ROW_L + RAIL, ["l"]),
         "c": ("p", ROW_C - RAIL, ["c"]), "d": ("p", ROW_D - RAIL, ["d"])}
for k, y in enumerate(ROW_S):
    RAILS["s%d" % (k + 1)] = ("p", y - RAIL, ["s%d" % (k + 1)])
for key, (kind, y, rows) in RAILS.items():
    names = sum((ROW_NAMES[r] for r in rows), [])
    x1, x2 = row_span(names)
    tap_row(kind, x1 - 0.5, x2 + 0.5, y)
    box(top, "m1", EDGE[0], y - 0.35, EDGE[1], y + 0.35)
    via(VSS_X if kind == "p" else VDD_X, y, 1, 3)
for rows, y_low, y_high in ((["b", "t"], ROW_B - tallest(ROW_NAMES["b"]) - 0.9, ROW_T + tallest(ROW_NAMES["t"]) + 0.6),
                            (["l"], ROW_L - tallest(ROW_NAMES["l"]) - 0.9, ROW_L + 1.6)):
    x1, x2 = row_span(sum((ROW_NAMES[r] for r in rows), []))
    box(top, "nwell", x1 - 1.0, y_low, x2 + 1.0, y_high)

# tie the pair's well to tail above the drains and again below the gates, since its fingers outreach the latch-up rule
x1, x2 = row_span(ROW_NAMES["e"])
pair_tap = ROW_E - tallest(ROW_NAMES["e"]) - 1.4
tap_row("n", x1 - 0.5, x2 + 0.5, ROW_E + RAIL)
tap_row("n", x1 - 0.5, x2 + 0.5, pair_tap)
box(top, "nwell", x1 - 1.0, pair_tap - 0.6, x2 + 1.0, ROW_E + 1.6)

# place the resistor bank under the trunks it feeds
d = devices
resistors = {}
COL_X = d["xpark"].pin("d")[0]
T_VBNS = d["xdiodn"].gap(-1)
T_VREFN = d["xdiodc"].gap(1)
BANK = [("xdega", T_SA, "b"), ("xdegla", T_LA, "b"), ("xdegn", T_VBNS, "b"), ("xdropc", T_VREFN, "b"),
        ("xrstr", COL_X, "a"), ("xzero", T_CBZ, "b"), ("xdeglb", T_LB, "b"), ("xdegb", T_SB, "b")]
for name, x, term in BANK:
    resistors[name] = Resistor(name, x, term, RES_Y)
r = resistors
T_RESET = r["xrstr"].pin("b")[0]
print("placed", len(resistors), "resistors")

# tie sources to the rails and the rails to the supply spines
for name in ["xdiodo", "xoffn", "xoffo"]:
    d[name].rail(ROW_A - RAIL)
d["xsinko"].rail(ROW_O + RAIL)
for name in ["xbias", "xlegn", "xlego", "xlegc", "xoffp", "xoffd", "xdrive"]:
    d[name].rail(ROW_B + RAIL)
d["xtail"].rail(ROW_T - RAIL)
vline(3, VSS_X, 40.0, ROW_D - RAIL, 0.6)
vline(3, VDD_X, VDD_Y, ROW_L + RAIL, 0.6)

# tie the diode-connected devices
for name in ["xbias", "xdiodn", "xdiodo", "xdiodc", "xloada"]:
    d[name].diode()

# tie the pair's sources, dummies and well to tail
for name in ROW_NAMES["e"]:
    d[name].rail(ROW_E + RAIL)
for name in ["dummy_left", "dummy_right"]:
    g = d[name].terms["g"]
    box(top, "m1", g.left, pair_tap, g.right, g.top)
    x, y, layer = d[name].pin("d")
    via(x, y, 2, 3)
    vline(3, x, y, ROW_E + RAIL)
    via(x, ROW_E + RAIL, 1, 3)
d["xtail"].link("d", T_TAIL)
via(T_TAIL, pair_tap, 1, 4)
via(T_TAIL, ROW_E + RAIL, 1, 4)
trunk(T_TAIL, d["xtail"].terms["d"].center().y, ROW_E + RAIL)

# route chopper 1 and the pair's gates
comb(2, DE[0], [d["xch1ba"].pin("s", 0), d["xch1ab"].pin("s", 1), (T_VREF, DE[0], 4)])
comb(2, DE[1], [d["xch1aa"].pin("s", 0), d["xch1bb"].pin("s", 1), (EDGE[0], DE[1], 3)])
comb(2, DE[2], [d["xch1ba"].pin("g", 1), d["xch1bb"].pin("g", 0), (T_CHOP, DE[2], 4), (EDGE[0], DE[2], 3)])
comb(2, DE[3], [d["xch1aa"].pin("g", 1), d["xch1ab"].pin("g", 0), (T_CHOPB, DE[3], 4), (EDGE[0], DE[3], 3)])
gate_y = d["xpaira1"].terms["g"].center().y
comb(2, DE[4], [d["xch1ba"].pin("d"), d["xch1aa"].pin("d"), d["xpaira1"].pin("g", 0.3), d["xpaira2"].pin("g", 0.7)])
comb(2, DE[5], [d["xch1ab"].pin("d"), d["xch1bb"].pin("d"), (AXIS - 7.0, gate_y, 1), (AXIS + 7.0, gate_y, 1)])

# route the folding nodes from the pair's drains through the sinks to chopper 2
for name, x in (("xpaira1", T_FA), ("xpaira2", T_FA2), ("xpairb1", T_FB2), ("xpairb2", T_FB)):
    d[name].link("d", x)
    trunk(x, CS[0] if x in (T_FA, T_FA2) else CS[1], d[name].terms["d"].center().y)
for k in range(3):
    a, b = d["xsinka_%d" % (k + 1)], d["xsinkb_%d" % (k + 1)]
    a.link("d", T_FA)
    b.link("d", T_FB)
    a.link("s", T_SA)
    b.link("s", T_SB)
    box(top, "m1", a.terms["g"].right - 0.1, a.terms["g"].bottom, b.terms["g"].left + 0.1, a.terms["g"].top)
    a.link("g", T_VBN)
comb(2, CS[0], [d["xch2aa"].ext("d", d["xch2aa"].x - 0.45), d["xch2ab"].ext("d", d["xch2ab"].x + d["xch2ab"].width + 0.45), (T_FA, CS[0], 4), (T_FA2, CS[0], 4)])
comb(2, CS[1], [d["xch2ba"].ext("d", d["xch2ba"].x - 0.45), d["xch2bb"].ext("d", d["xch2bb"].x + d["xch2bb"].width + 0.45), (T_FB2, CS[1], 4), (T_FB, CS[1], 4)])
comb(2, CS[2], [d["xch2ba"].pin("g"), d["xch2ab"].pin("g"), (T_CHOP, CS[2], 4)])
comb(2, CS[3], [d["xch2aa"].pin("g"), d["xch2bb"].pin("g"), (T_CHOPB, CS[3], 4)])
comb(2, CS[4], [d["xcasa"].pin("g"), d["xcasb"].pin("g"), (T_VCN, CS[4], 4)])
trunk(T_CHOP, CS[2], DE[2])
trunk(T_CHOPB, CS[3], DE[3])
trunk(T_SA, r["xdega"].pin("b")[1], d["xsinka_3"].terms["s"].center().y)
trunk(T_SB, r["xdegb"].pin("b")[1], d["xsinkb_3"].terms["s"].center().y)
trunk(T_VBN, AB[0], d["xsinka_3"].terms["g"].center().y)
trunk(T_VCN, AB[2], CS[4])
via(T_SA, r["xdega"].pin("b")[1], 1, 4)
via(T_SB, r["xdegb"].pin("b")[1], 1, 4)

# join the cascode sources to chopper 2 along the source bars
ca = (d["xcasa"].terms["s"], d["xch2aa"].terms["s"])
cb = (d["xch2bb"].terms["s"], d["xcasb"].terms["s"])
for left, right in (ca, cb):
    box(top, "m1", left.left, left.bottom, right.right, left.top)

# route the load mirror and the first stage's outputs
YG_X = 2 * AXIS - T_OUT1
for y in (d["xcasa"].terms["d"].center().y, d["xloada"].terms["d"].center().y):
    via(YG_X, y, 2, 3)
vline(3, YG_X, d["xcasa"].terms["d"].center().y, TL[1])
comb(2, TL[1], [(YG_X, TL[1], 3), d["xloada"].pin("g", 0.2), d["xloadb"].pin("g", 0.8)])
d["xcasb"].link("d", T_OUT1)
d["xloadb"].link("d", T_OUT1)
trunk(T_OUT1, AB[15], d["xcasb"].terms["d"].center().y)
d["xloada"].link("s", T_LA)
d["xloadb"].link("s", T_LB)
trunk(T_LA, r["xdegla"].pin("b")[1], d["xloada"].terms["s"].center().y)
trunk(T_LB, r["xdeglb"].pin("b")[1], d["xloadb"].terms["s"].center().y)
via(T_LA, r["xdegla"].pin("b")[1], 1, 4)
via(T_LB, r["xdeglb"].pin("b")[1], 1, 4)

# route cb down to the zero resistor, which meets the Miller cap's top plate
via(T_CB, cb[0].center().y, 1, 4)
trunk(T_CB, OB[2], cb[0].center().y)
via(T_CB, OB[2], 4, 5)
hline(5, OB[2], T_CB, T_CBZ)
via(T_CBZ, OB[2], 4, 5)
via(*r["xzero"].pin("b")[:2], 1, 4)
trunk(T_CBZ, r["xzero"].pin("b")[1], OB[2])

# route the bias
comb(2, TL[0], [d["xtail"].pin("g", 0.05), (T_IBIAS, TL[0], 4)])
trunk(T_IBIAS, AB[3], TL[0])
comb(2, AB[0], [(T_VBN, AB[0], 4), d["xlegn"].ext("d", d["xlegn"].gap(1)), d["xdiodn"].pin("g"), d["xoffn"].ext("d", d["xoffn"].gap(1))])
comb(2, AB[1], [d["xdiodo"].pin("g"), d["xoffo"].ext("d", d["xoffo"].gap(1)), d["xlego"].ext("d", d["xlego"].gap(1)), (T_VBO, AB[1], 4)])
comb(2, AB[2], [d["xdiodc"].pin("g"), d["xlegc"].ext("d", d["xlegc"].gap(1)), (T_VCN, AB[2], 4)])
comb(2, AB[3], [d["xbias"].pin("g"), d["xlegn"].pin("g"), d["xlego"].pin("g"), d["xlegc"].pin("g"), d["xoffp"].ext("d", d["xoffp"].gap(1)), (T_IBIAS, AB[3], 4), (EDGE[0], AB[3], 3)])
comb(2, OB[0], [d["xsinko"].pin("g", 0.05), (T_VBO, OB[0], 4)])
trunk(T_VBO, OB[0], AB[1])
via(T_VBNS, r["xdegn"].pin("b")[1], 1, 4)
trunk(T_VBNS, r["xdegn"].pin("b")[1], d["xdiodn"].terms["s"].center().y)
d["xdiodn"].ext("s", T_VBNS)
via(T_VBNS, d["xdiodn"].terms["s"].center().y, 1, 4)
via(T_VREFN, r["xdropc"].pin("b")[1], 1, 4)
trunk(T_VREFN, r["xdropc"].pin("b")[1], d["xdiodc"].terms["s"].center().y)
d["xdiodc"].ext("s", T_VREFN)
via(T_VREFN, d["xdiodc"].terms["s"].center().y, 1, 4)

# route the second stage, power down and the core's switches
comb(2, AB[4], [d["xoffn"].pin("g"), d["xoffo"].pin("g"), d["xpark"].pin("g"), (EDGE[0], AB[4], 3)])
comb(2, AB[5], [d["xoffp"].pin("g"), d["xoffd"].pin("g"), (EDGE[1], AB[5], 3)])
comb(2, AB[6], [d["xrstn"].pin("g", 0), (EDGE[1], AB[6], 3)])
comb(2, AB[7], [d["xrstp"].pin("g", 0), (EDGE[1], AB[7], 3)])
comb(2, AB[8], [d["xclamp"].pin("g"), (EDGE[1], AB[8], 3)])
comb(2, AB[9], [d["xdrive"].pin("d", 0.6), d["xrstp"].ext("d", d["xrstp"].gap(1)), d["xrstn"].ext("d", d["xrstn"].x + d["xrstn"].width + 0.75), (T_VO, AB[9], 4)])
# keep out1 short and on the top track, away from vo, since its coupling there costs phase margin
comb(2, AB[15], [d["xdrive"].pin("g", 0.2), d["xoffd"].ext("d", d["xoffd"].gap(-1)), (T_OUT1, AB[15], 4)])
comb(2, AB[11], [d["xrstp"].ext("s", d["xrstp"].gap(-1)), d["xrstn"].ext("s", d["xrstn"].x - 1.5), (T_RESET, AB[11], 4)])
comb(2, AB[12], [d["xpark"].ext("s", d["xpark"].gap(1)), (T_VREF, AB[12], 4)])
comb(2, AB[13], [d["xclamp"].ext("d", d["xclamp"].x + d["xclamp"].width + 0.75), (T_CDS, AB[13], 4)])
comb(2, AB[14], [d["xclamp"].ext("s", d["xclamp"].gap(-1)), (EDGE[1], AB[14], 3)])
comb(2, OB[1], [(T_VO, d["xsinko"].terms["d"].center().y, 2), (T_VO, OB[1], 4)])
trunk(T_VREF, AB[12], DE[0])
trunk(T_RESET, r["xrstr"].pin("b")[1], AB[11])
via(*r["xrstr"].pin("b")[:2], 1, 4)

# route the resistors' supply ends
for name in ["xdega", "xdegn", "xdropc", "xdegb"]:
    x, y, layer = r[name].pin("a")
    via(x, y, 1, 3)
    vline(3, x, y, SUPPLY_Y)
    via(x, SUPPLY_Y, 3, 4)
hline(4, SUPPLY_Y, VSS_X, r["xdegb"].pin("a")[0])
via(VSS_X, SUPPLY_Y, 3, 4)
for name in ["xdegla", "xdeglb"]:
    x, y, layer = r[name].pin("a")
    via(x, y, 1, 3)
    vline(3, x, y, VDD_Y)
    via(x, VDD_Y, 3, 4)
hline(4, VDD_Y, r["xdegla"].pin("a")[0], VDD_X)
via(VDD_X, VDD_Y, 3, 4)

# merge the bottom plates of each net
box(top, "m5", slot(0, 0)[0] - 0.6, slot(0, 0)[1] - 0.6, slot(3, 3)[0] + UNIT + 0.6, slot(3, 3)[1] + UNIT + 0.6)
box(top, "m5", slot(0, 4)[0] - 0.6, slot(0, 4)[1] - 0.6, slot(3, 5)[0] + UNIT + 0.6, CAP_TOP)


def strap(a, b):
    # join two top plates across the gap
    (xa, ya), (xb, yb) = slot(*a), slot(*b)
    if ya == yb:
        box(top, "tm1", xa + plate.right - 0.1, ya + UNIT / 2 - 1.0, xb + plate.left + 0.1, ya + UNIT / 2 + 1.0)
    else:
        box(top, "tm1", xa + UNIT / 2 - 1.0, ya + plate.top - 0.1, xa + UNIT / 2 + 1.0, yb + plate.bottom + 0.1)


for row in range(4):
    for c in range(3):
        strap((c, row), (c + 1, row))
for c in range(4):
    for row in range(3):
        strap((c, row), (c, row + 1))
for c in range(2):
    strap((c, 3), (c, 4))
    strap((c, 4), (c, 5))
for row in (4, 5):
    strap((0, row), (1, row))
strap((2, 4), (2, 5))


def tm1_exit(x, y_plate, y_via):
    # bring a top plate out to a metal 5 landing and down to metal 4
    box(top, "tm1", x - 0.85, y_plate - 2.0, x + 0.85, y_via + 0.7)
    box(top, "tv1", x - 0.21, y_via - 0.21, x + 0.21, y_via + 0.21)
    box(top, "m5", x - 0.5, y_via - 0.45, x + 0.5, y_via + 1.6)
    via(x, y_via + 1.1, 4, 5)
    return (x, y_via + 1.1, 4)


# bring out the cap terminals
box(top, "m5", VSS_X - 0.4, 39.0, slot(0, 0)[0], 41.0)
via(VSS_X, 40.0, 3, 5)
box(top, "m5", T_VO - 0.5, CAP_TOP - 0.1, T_VO + 0.5, LANDING + 0.3)
via(T_VO, LANDING - 0.1, 4, 5)
trunk(T_VO, LANDING - 0.1, AB[9])
col = tm1_exit(COL_X, slot(1, 5)[1] + plate.top, LANDING)
via(*r["xrstr"].pin("a")[:2], 1, 4)
d["xpark"].link("d", COL_X)
trunk(COL_X, col[1], d["xpark"].terms["d"].center().y)
cds = tm1_exit(T_CDS, slot(2, 5)[1] + plate.top, LANDING)
trunk(T_CDS, cds[1], AB[13])
comp = tm1_exit(T_CBZ, slot(3, 4)[1] + miller_plate.top, LANDING)
via(*r["xzero"].pin("a")[:2], 1, 4)
trunk(T_CBZ, comp[1], r["xzero"].pin("a")[1])

# place the cascode gate bypass over the bias trunks, its top plate dropping onto the vcn trunk
# Its bottom plate covers none of the out1, fa and fb wires, whose load costs phase margin.
BYPASS_X, BYPASS_Y = 4.85, 162.5
top.insert(pya.DCellInstArray(unit.cell_index(), pya.DTrans(BYPASS_X, BYPASS_Y)))
tm1_exit(T_VCN, BYPASS_Y + plate.top, BYPASS_Y + UNIT + 1.65)
box(top, "m5", VSS_X - 0.4, BYPASS_Y + UNIT / 2 - 1.0, BYPASS_X, BYPASS_Y + UNIT / 2 + 1.0)
via(VSS_X, BYPASS_Y + UNIT / 2, 3, 5)

# label the ports
label("vdd", 3, VDD_X, ROW_A)
label("vss", 3, VSS_X, ROW_A)
label("col", 4, COL_X, BANK_TOP)
label("sense", 2, EDGE[0] + 0.3, DE[1])
label("vref", 2, T_VREF + 3.0, DE[0])
label("chop", 2, EDGE[0] + 0.3, DE[2])
label("chopb", 2, EDGE[0] + 0.3, DE[3])
label("ibias", 2, EDGE[0] + 0.3, AB[3])
label("pd", 2, EDGE[0] + 0.3, AB[4])
label("pdb", 2, EDGE[1] - 0.3, AB[5])
label("rst", 2, EDGE[1] - 0.3, AB[6])
label("rstb", 2, EDGE[1] - 0.3, AB[7])
label("clamp", 2, EDGE[1] - 0.3, AB[8])
label("vo", 2, T_VO + 1.0, AB[9])
label("cds", 2, T_CDS + 1.0, AB[13])
label("vclamp", 2, EDGE[1] - 0.3, AB[14])

# write the layout
root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
out = os.path.join(root, "build", "gds", "core.gds")
os.makedirs(os.path.dirname(out), exist_ok=True)
ly.write(out)
print("wrote", out, top.dbbox())
