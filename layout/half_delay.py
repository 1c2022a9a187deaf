# Half-delay cell layout
#
# Run from the project root:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/half_delay.py

import os

import pya

# Device sizes in um, as in the schematic at nt = 7; w is the total width of a PCell
SIZES = {
    "tail": dict(w=14, l=20, ng=7),     # seven 2u/20u vbn units, 7 Iu
    "tailc": dict(w=14, l=20, ng=7),    # seven 2u/20u vcn units over the tail
    "pair": dict(w=2, l=1, ng=1),       # one finger; seven per side give W/L 14
    "src": dict(w=2.1, l=15, ng=7),     # seven 0.3u/15u vbp units, equal to the tail
    "cas": dict(w=14, l=1, ng=7),       # the vcp replica's 2u/1u density
    "sink": dict(w=7, l=20, ng=3),      # 3.5 Iu at cmfb = vbn; the kit rounds the fingers to 2.33u
    "top": dict(w=56, l=2, ng=3),       # W/L 80 times the sink's
    "switch_n": dict(w=0.3, l=0.3),     # 50 kOhm class switch at slow
    "switch_p": dict(w=0.6, l=0.3),     # twice the NMOS for hole mobility
    "dummy_n": dict(w=0.15, l=0.3),     # half of switch_n
    "dummy_p": dict(w=0.3, l=0.3),      # half of switch_p
    "cmfb_n": dict(w=0.15, l=0.13),     # minimum NMOS, least channel charge
    "cmfb_p": dict(w=0.3, l=0.3),       # conducts near vcm at slow
    "ci": dict(w=7, l=7),               # Cu, 12 per side
    "sense": dict(w=6, l=6),            # 55 fF sense and refresh capacitors
}

GDS = "build/layout/half_delay.gds"
GRID = 0.005

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]
MIN_SPACE = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21,
             "TopMetal1": 1.64, "TopMetal2": 2.0}

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("half_delay")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}
drawn = []  # (layer, box, net) of every routing shape, for the short check


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(layer, x1, y1, x2, y2, net=None):
    box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(index[layer]).insert(box)
    if net is not None:
        drawn.append((layer, box, net))
    return box


def square(layer, x, y, half, net=None):
    return rect(layer, x - half, y - half, x + half, y + half, net)


def via(x, y, low, high, net, pads=True):
    """Stacked cuts from METALS[low] to METALS[high], with a 0.4 um pad on each metal."""
    for level in range(low, high):
        square(CUTS[level], x, y, 0.095)
    if pads:
        for level in range(low, high + 1):
            if METALS[level] == "Metal1":
                rect("Metal1", x - 0.15, y - 0.17, x + 0.15, y + 0.17, net)
            else:
                square(METALS[level], x, y, 0.2, net)


def label(layer, x, y, text):
    number = LAYERS[layer][0]
    top.shapes(layout.layer(number, 25)).insert(pya.DText(text, pya.DTrans(pya.DVector(snap(x), snap(y)))))


# Kit devices

def pcell(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) if not isinstance(value, float) and not isinstance(value, int) else value for key, value in params.items()})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(snap(x), snap(y)))))
    return cell


def shapes_of(cell, layer):
    return sorted((shape.dbox for shape in cell.shapes(index[layer]).each() if shape.is_box()), key=lambda box: (box.left, box.bottom))


class Mos:
    """One kit MOS PCell with its strips, fingers and gate contacts."""

    def __init__(self, kind, size, x, y, nets, gate, side, contact=True):
        w, l, ng = size["w"], size["l"], size.get("ng", 1)
        cell = pcell(kind, {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)}, x, y)
        strips = []
        for box in shapes_of(cell, "Metal1"):
            if not any(abs(box.left - other.left) < 1e-6 for other in strips):
                strips.append(box)
        self.strips = [box.moved(pya.DVector(x, y)) for box in strips]
        fingers = []
        for box in shapes_of(cell, "GatPoly"):
            if not any(abs(box.left - other.left) < 1e-6 for other in fingers):
                fingers.append(box)
        self.fingers = [box.moved(pya.DVector(x, y)) for box in fingers]
        assert len(self.strips) == ng + 1 and len(self.fingers) == ng, (kind, size)
        self.nets, self.gate, self.side, self.x, self.y = nets, gate, side, x, y
        self.low = min(box.bottom for box in self.strips)
        self.high = max(box.top for box in self.strips)
        self.left, self.right = x, max(box.right for box in self.strips) + 0.07
        self.strap = None
        if contact:
            self.contact_gates()

    def contact_gates(self):
        """Poly bar over the finger ends, one contact per finger, and a Metal1 strap."""
        if self.side == "top":
            strap_low = self.high + 0.45
            poly_low, poly_high = self.fingers[0].top - 0.05, strap_low + 0.3
        else:
            strap_low = self.low - 0.75
            poly_low, poly_high = strap_low, self.fingers[0].bottom + 0.05
        middle = strap_low + 0.15
        left = min(box.left for box in self.fingers)
        right = max(box.right for box in self.fingers)
        if right - left < 0.3:
            center = (left + right) / 2
            left, right = center - 0.15, center + 0.15
        rect("GatPoly", left, strap_low, right, strap_low + 0.3)
        rect("GatPoly", self.fingers[0].left, poly_low, self.fingers[-1].right, poly_high)
        for finger in self.fingers:
            square("Cont", finger.center().x, middle, 0.08)
        center = (left + right) / 2
        rect("Metal1", min(left, center - 0.2), strap_low, max(right, center + 0.2), strap_low + 0.3, self.gate)
        self.strap = middle

    def strip_x(self, net):
        return [box.center().x for box, name in zip(self.strips, self.nets) if name == net]


def alternate(first, second, fingers):
    """Strip nets of a multi-finger device, from the left."""
    return [first if number % 2 == 0 else second for number in range(fingers + 1)]


def bar(devices, net, y, layer="Metal2"):
    """A horizontal Metal2 bar at y joining the net's strips of the devices."""
    boxes = [box for device in devices for box, name in zip(device.strips, device.nets) if name == net]
    xs = [box.center().x for box in boxes]
    for box, x in zip(boxes, xs):
        via(x, y, 0, 1, net, pads=False)
        rect("Metal1", x - 0.15, min(y - 0.17, box.bottom), x + 0.15, max(y + 0.17, box.top), net)
    rect(layer, min(xs) - 0.2, y - 0.15, max(xs) + 0.2, y + 0.15, net)
    return y


def strap(net, y, x1, x2):
    """Metal1 gate strap joining the contacts of several devices."""
    rect("Metal1", x1, y - 0.15, x2, y + 0.15, net)


# Channels and their Metal4 tracks

PITCH = 0.8
channels = {}
landings = {}  # (channel, net): [x of each landing on its track]


def channel(name, base, nets, height=None):
    tracks = {net: base + 0.7 + PITCH * number for number, net in enumerate(nets)}
    channels[name] = tracks
    return base + (height if height else 0.7 + PITCH * len(nets) + 0.3)


def stub(net, x, y, where):
    """Metal3 from a Metal2 point at y to the net's track in a channel."""
    track = channels[where][net]
    via(x, y, 1, 2, net)
    rect("Metal3", x - 0.15, min(y, track) - 0.15, x + 0.15, max(y, track) + 0.15, net)
    via(x, track, 2, 3, net)
    landings.setdefault((where, net), []).append(x)


def gate_stub(device, x, where):
    via(x, device.strap, 0, 1, device.gate)
    stub(device.gate, x, device.strap, where)


def riser(net, x, places):
    """Metal5 up the side of the cell, landing on the net's track in each channel."""
    ys = []
    for where in places:
        if isinstance(where, tuple):
            ys.append(where[1])
            continue
        track = channels[where][net]
        via(x, track, 3, 4, net)
        landings.setdefault((where, net), []).append(x)
        ys.append(track)
    rect("Metal5", x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2, net)


def tracks():
    for (where, net), xs in landings.items():
        y = channels[where][net]
        rect("Metal4", min(xs) - 0.2, y - 0.15, max(xs) + 0.2, y + 0.15, net)


# Well and substrate ties

def tie(kind, x1, x2, y, net):
    """A tie strip of Activ with contacts every 0.36 um and Metal1 over it."""
    rect("Activ", x1, y, x2, y + 0.36)
    if kind == "p":
        rect("pSD", x1 - 0.1, y - 0.1, x2 + 0.1, y + 0.46)
    count = int((x2 - x1 - 0.3) / 0.36) + 1
    start = (x1 + x2) / 2 - (count - 1) * 0.18
    for number in range(count):
        square("Cont", start + number * 0.36, y + 0.18, 0.08)
    rect("Metal1", x1 + 0.02, y + 0.05, x2 - 0.02, y + 0.31, net)
    return y + 0.18


def tie_drop(x, y, net, where):
    """Join a tie's Metal1 to its track."""
    via(x, y, 0, 1, net)
    stub(net, x, y, where)


# OTA rows

nmos, pmos = "nmos", "pmos"
cursor = channel("c0", 0.0, ["vss"], height=3.0)
tie("p", -1.0, 209.5, 0.3, "vss")
for x in (-0.5, 209.0):
    tie_drop(x, 0.48, "vss", "c0")

# tail and sink p
row1 = cursor
tail = Mos(nmos, SIZES["tail"], 0.0, row1, alternate("vss", "tailx", 7), "vbn", "top")
sinkp = Mos(nmos, SIZES["sink"], 146.0, row1, alternate("vss", "sinkp", 3), "cmfb", "top")
cursor = row1 + 2.0 + 0.85
cursor = channel("c1", cursor, ["vss", "tailx", "vbn", "cmfb", "sinkp"]) + 0.6

# tail cascode and sink n
row2 = cursor
tailc = Mos(nmos, SIZES["tailc"], 0.0, row2, alternate("tailx", "tail", 7), "vcn", "top")
sinkn = Mos(nmos, SIZES["sink"], 146.0, row2, alternate("vss", "sinkn", 3), "cmfb", "bottom")
cursor = row2 + 2.0 + 0.85
cursor = channel("c2", cursor, ["vgn", "vss", "tail", "vcn", "sinkn", "sinkp", "cmfb"], height=8.4)
tie("p", -1.0, 209.5, cursor - 2.4, "vss")
for x in (-0.5, 120.0):
    tie_drop(x, cursor - 2.22, "vss", "c2")
cursor += 0.6

# input pair interdigitated between the cascoded sinks
# Seven fingers a side can't share one centroid in a row, so the pattern leaves side A a seventh of
# a finger pitch to the left.
row3 = cursor
topp = Mos(nmos, SIZES["top"], 30.0, row3, alternate("sinkp", "outp", 3), "cmfb", "bottom")
topn = Mos(nmos, SIZES["top"], 90.0, row3, alternate("sinkn", "outn", 3), "cmfb", "bottom")
pair = []
for number, side in enumerate("ABBAABBAABBAAB"):
    drain, gate = ("foldn", "vgp") if side == "A" else ("foldp", "vgn")
    pair.append(Mos(nmos, SIZES["pair"], 50.0 + 2.4 * number, row3, ["tail", drain], gate,
                    "top" if side == "A" else "bottom"))
strap("vgp", pair[0].strap, pair[0].left, pair[-1].right)
strap("vgn", pair[1].strap, pair[0].left, pair[-1].right)

# sink and tail gates, and the bars of rows 1 to 3
bar([tail, sinkp], "vss", row1 + 0.5)
bar([tail], "tailx", row1 + 1.5)
bar([sinkp], "sinkp", row1 + 1.5)
bar([tailc], "tailx", row2 + 0.5)
bar([sinkn], "vss", row2 + 0.5)
bar([tailc], "tail", row2 + 1.5)
bar([sinkn], "sinkn", row2 + 1.5)
bar([topp], "sinkp", row3 + 1.0)
bar([topp], "outp", row3 + 10.0)
bar([topn], "sinkn", row3 + 1.0)
bar([topn], "outn", row3 + 10.0)
bar(pair, "tail", row3 + 0.4)
bar(pair, "foldn", row3 + 1.0)
bar(pair, "foldp", row3 + 1.6)

cursor = row3 + 20.0 + 0.6
cursor = channel("c3", cursor, ["vgp", "vss", "foldn", "foldp", "outp", "outn"], height=7.4)
tie("p", -1.0, 150.0, row3 + 20.8, "vss")
for x in (-0.5, 120.0):
    tie_drop(x, row3 + 20.98, "vss", "c3")

# folding sources and cascodes
row4 = cursor
# The sources' 0.3u fingers are lower than their bars, so the strips are carried up in Metal1 and
# the gates are contacted below.
srcp = Mos(pmos, SIZES["src"], 0.0, row4, alternate("vdd", "foldp", 7), "vbp", "bottom")
srcn = Mos(pmos, SIZES["src"], 110.0, row4, alternate("vdd", "foldn", 7), "vbp", "bottom")
casp = Mos(pmos, SIZES["cas"], 221.0, row4, alternate("foldp", "outp", 7), "vcp", "top")
casn = Mos(pmos, SIZES["cas"], 233.0, row4, alternate("foldn", "outn", 7), "vcp", "top")
strap("vbp", srcp.strap, srcp.left, srcn.right)
strap("vcp", casp.strap, casp.left, casn.right)
bar([srcp, srcn], "vdd", row4 + 1.5)
bar([srcp], "foldp", row4 + 0.9)
bar([srcn], "foldn", row4 + 0.9)
bar([casp], "foldp", row4 + 0.5)
bar([casn], "foldn", row4 + 0.5)
bar([casp], "outp", row4 + 1.5)
bar([casn], "outn", row4 + 1.5)

clocks = ["s", "sn", "se", "sen", "h", "hn"]
cursor = row4 + 2.0 + 0.85
cursor = channel("c4", cursor, ["vdd", "vbp", "vcp", "vss"] + clocks + ["rst"], height=11.8)
ntap4 = tie("n", -1.0, 245.0, row4 + 3.6, "vdd")
rect("NWell", -1.6, row4 - 1.2, 245.6, row4 + 4.6)
for x in (-0.5, 100.0):
    tie_drop(x, ntap4, "vdd", "c4")
ptap4 = tie("p", -1.0, 69.0, cursor - 2.4, "vss")
for x in (-0.5, 68.5):
    tie_drop(x, ptap4, "vss", "c4")
cursor += 0.6

# OTA stubs into the channels
stub("vss", 10.0, row1 + 0.5, "c0")
stub("vss", 192.0, row1 + 0.5, "c0")
stub("tailx", 30.0, row1 + 1.5, "c1")
gate_stub(tail, 50.0, "c1")
stub("sinkp", 177.0, row1 + 1.5, "c1")
gate_stub(sinkp, 197.0, "c1")

stub("tailx", 30.0, row2 + 0.5, "c1")
stub("vss", 157.0, row2 + 0.5, "c1")
gate_stub(sinkn, 197.0, "c1")
stub("tail", 60.0, row2 + 1.5, "c2")
gate_stub(tailc, 80.0, "c2")
stub("sinkn", 172.0, row2 + 1.5, "c2")

gate_stub(topp, 31.3, "c2")
stub("sinkp", 33.7, row3 + 1.0, "c2")
stub("outp", 36.1, row3 + 10.0, "c3")
gate_stub(topn, 91.3, "c2")
stub("sinkn", 93.7, row3 + 1.0, "c2")
stub("outn", 96.1, row3 + 10.0, "c3")
stub("tail", 64.0, row3 + 0.4, "c2")
stub("foldn", 58.0, row3 + 1.0, "c3")
stub("foldp", 70.0, row3 + 1.6, "c3")
via(62.0, pair[0].strap, 0, 1, "vgp")
stub("vgp", 62.0, pair[0].strap, "c3")
via(66.0, pair[1].strap, 0, 1, "vgn")
stub("vgn", 66.0, pair[1].strap, "c2")

stub("foldp", 40.0, row4 + 0.9, "c3")
stub("foldn", 150.0, row4 + 0.9, "c3")
stub("foldp", 221.8, row4 + 0.5, "c3")
stub("outp", 226.0, row4 + 1.5, "c3")
stub("foldn", 233.8, row4 + 0.5, "c3")
stub("outn", 238.0, row4 + 1.5, "c3")
stub("vdd", 5.0, row4 + 1.5, "c4")
stub("vdd", 100.0, row4 + 1.5, "c4")
via(25.0, srcp.strap, 0, 1, "vbp")
stub("vbp", 25.0, srcp.strap, "c4")
via(236.0, casp.strap, 0, 1, "vcp")
stub("vcp", 236.0, casp.strap, "c4")

# Switch rows: NMOS below, PMOS above, each column joined by Metal3 through the middle channel

switches = []
for side, into, plate, out, middle, ground in (("p", "inp", "platep", "outp", "midp", "vgn"),
                                                 ("n", "inn", "platen", "outn", "midn", "vgp")):
    switches += [(into, plate, "s", "sn"), (plate, out, "h", "hn"), (out, middle, "se", "sen"),
                 (middle, ground, "se", "sen"), (middle, "vcm", "sen", "se")]

columns = []  # (nmos size, pmos size, left net, right net, nmos gate, pmos gate)
for a, b, on, off in switches:
    columns += [("dummy_n", "dummy_p", a, a, off, on), ("switch_n", "switch_p", a, b, on, off),
                ("dummy_n", "dummy_p", b, b, off, on)]
# CMFB switches and the reset ties on rst
columns += [("cmfb_n", "cmfb_p", "botrp", "vcm", "s", "sn"), ("cmfb_n", "cmfb_p", "botrn", "vcm", "s", "sn"),
            ("cmfb_n", "cmfb_p", "botrp", "outp", "h", "hn"), ("cmfb_n", "cmfb_p", "botrn", "outn", "h", "hn"),
            ("cmfb_n", None, "toprp", "vbn", "s", None), ("cmfb_n", None, "toprn", "vbn", "s", None),
            ("cmfb_n", None, "toprp", "cmfb", "h", None), ("cmfb_n", None, "toprn", "cmfb", "h", None),
            ("cmfb_n", None, "outp", "vcm", "rst", None), ("cmfb_n", None, "outn", "vcm", "rst", None)]

row5 = cursor
middle_nets = ["inp", "platep", "outp", "midp", "midn", "outn", "platen", "inn", "botrp", "toprp", "cmfb",
               "toprn", "botrn", "vss", "vgn", "vcm", "vgp", "vbn"]
cursor = row5 + 0.3 + 0.9
cursor = channel("c5", cursor, middle_nets) + 0.9
row6 = cursor
cursor = row6 + 0.6 + 0.85
cursor = channel("c6", cursor, clocks + ["vdd"], height=8.0)
ntap6 = tie("n", -1.0, 64.0, cursor - 2.0, "vdd")
rect("NWell", -1.6, row6 - 1.2, 64.6, cursor - 0.9)
for x in (-0.5, 63.5):
    tie_drop(x, ntap6, "vdd", "c6")

for number, (n_size, p_size, left, right, n_gate, p_gate) in enumerate(columns):
    x = 1.0 + 1.6 * number
    devices = [Mos(nmos, SIZES[n_size], x, row5, [left, right], n_gate, "bottom")]
    if p_size:
        devices.append(Mos(pmos, SIZES[p_size], x, row6, [left, right], p_gate, "top"))
    lines = {left: x + 0.15}
    if right != left:
        lines[right] = devices[0].strips[1].center().x
    for device in devices:
        y = device.strips[0].center().y
        for strip, net in zip(device.strips, device.nets):
            sx, vx = strip.center().x, lines[net]
            via(sx, y, 0, 1, net, pads=False)
            rect("Metal1", sx - 0.15, y - 0.17, sx + 0.15, y + 0.17, net)
            rect("Metal2", min(sx, vx) - 0.15, y - 0.25, max(sx, vx) + 0.15, y + 0.25, net)
    for net, vx in lines.items():
        ys = [device.strips[0].center().y for device in devices]
        for y in ys:
            via(vx, y, 1, 2, net, pads=False)
        track = channels["c5"][net]
        via(vx, track, 2, 3, net)
        landings.setdefault(("c5", net), []).append(vx)
        rect("Metal3", vx - 0.15, min(ys + [track]) - 0.15, vx + 0.15, max(ys + [track]) + 0.15, net)
    if p_size:
        rect("pSD", x - 0.18, row6 - 0.3, x + 1.6 + 0.18, devices[1].high + 0.3)
    gx = devices[0].fingers[0].center().x
    gate_stub(devices[0], gx, "c4")
    if p_size:
        gate_stub(devices[1], gx, "c6")

# Ci array: 8 columns ABBAABBA of three units in a ring of dummies

unit, step = SIZES["ci"]["w"], 9.2
array_x, array_y = 8.0, cursor + 6.0
sides = "ABBAABBA"
top_net = {"A": "vgn", "B": "vgp"}
bottom_net = {"A": "platep", "B": "platen"}
columns_x = [array_x + step * (column + 1) for column in range(len(sides))]
rows_y = [array_y + step * (row + 1) for row in range(3)]
ring = [(i, j) for i in range(len(sides) + 2) for j in range(5) if i in (0, len(sides) + 1) or j in (0, 4)]


def capacitor(x, y, size):
    return pcell("cmim", {"w": f"{size}u", "l": f"{size}u"}, x, y)


# units
for column, side in enumerate(sides):
    x = columns_x[column]
    for y in rows_y:
        capacitor(x, y, unit)
        square("TopVia2", x + unit / 2, y + unit / 2, 0.45)
        for dx in (1.5, 3.5, 5.5):
            square("Via4", x + dx, y + unit / 2, 0.095)

# bottom plates: Metal4 under each column, A to a bar below, B to a bar above
below, above = array_y - 1.5, array_y + step * 5 + 0.5
for column, side in enumerate(sides):
    x = columns_x[column] + unit / 2
    net = bottom_net[side]
    if side == "A":
        rect("Metal4", x - 2.3, below - 0.3, x + 2.3, rows_y[-1] + unit / 2 + 0.3, net)
    else:
        rect("Metal4", x - 2.3, rows_y[0] + unit / 2 - 0.3, x + 2.3, above + 0.3, net)
right_edge = array_x + step * (len(sides) + 2) + 2.0
rect("Metal4", columns_x[0], below - 0.3, right_edge + 0.6, below + 0.3, "platep")
rect("Metal4", columns_x[1], above - 0.3, right_edge + 2.0, above + 0.3, "platen")

# top plates: TopMetal2 over each column, A to a bar above, B to a bar below
top_below, top_above = array_y - 4.0, array_y + step * 5 + 3.0
for column, side in enumerate(sides):
    x = columns_x[column] + unit / 2
    if side == "A":
        rect("TopMetal2", x - 1.0, rows_y[0] + unit / 2 - 1.0, x + 1.0, top_above + 1.0)
    else:
        rect("TopMetal2", x - 1.0, top_below - 1.0, x + 1.0, rows_y[-1] + unit / 2 + 1.0)
rect("TopMetal2", columns_x[0] + unit / 2 - 1.0, top_above - 1.0, right_edge + 5.5, top_above + 1.0)
rect("TopMetal2", columns_x[1] + unit / 2 - 1.0, top_below - 1.0, right_edge + 4.0, top_below + 1.0)


def down_to_metal4(x, y, net):
    """TopMetal2 to Metal4 through TopMetal1 and Metal5."""
    square("TopVia2", x, y, 0.45)
    square("TopMetal1", x, y, 1.0)
    square("TopVia1", x, y, 0.21)
    square("Metal5", x, y, 0.5, net)
    square("Via4", x, y, 0.095)
    square("Metal4", x, y, 0.5, net)


# dummies: shorted through their own TopVia1 on the outer side, joined in Metal5 and tied to vss
for i, j in ring:
    x, y = array_x + step * i, array_y + step * j
    capacitor(x, y, unit)
    dx = -1 if i == 0 else 1 if i == len(sides) + 1 else 0
    dy = -1 if j == 0 else 1 if j == 4 else 0
    if dx:
        tx, ty = (x - 1.7 if dx < 0 else x + unit + 1.7), y + unit / 2
    else:
        tx, ty = x + unit / 2, (y - 1.7 if dy < 0 else y + unit + 1.7)
    rect("TopMetal1", min(tx, x + unit / 2) - 0.85, min(ty, y + unit / 2) - 0.85,
         max(tx, x + unit / 2) + 0.85, max(ty, y + unit / 2) + 0.85)
    rect("Metal5", min(tx, x) - 0.6, min(ty, y) - 0.6, max(tx, x + unit) + 0.6, max(ty, y + unit) + 0.6, "vss")
    square("TopVia1", tx, ty, 0.21)
for i in range(len(sides) + 1):
    for j in (0, 4):
        rect("Metal5", array_x + step * i + unit, array_y + step * j - 0.6,
             array_x + step * (i + 1), array_y + step * j + unit + 0.6, "vss")
for i in (0, len(sides) + 1):
    for j in range(4):
        rect("Metal5", array_x + step * i - 0.6, array_y + step * j + unit,
             array_x + step * i + unit + 0.6, array_y + step * (j + 1), "vss")

# CMFB capacitors right of the array: sense p, sense n, refresh p, refresh n
sense = SIZES["sense"]["w"]
cmfb_caps = [("cmfb", "outp"), ("cmfb", "outn"), ("toprp", "botrp"), ("toprn", "botrn")]
cap_x = right_edge + 12.0
for number, (upper, lower) in enumerate(cmfb_caps):
    x, y = cap_x + 9.0 * number, array_y + 4.0
    capacitor(x, y, sense)
    rect("TopMetal1", x + 1.5, y + sense / 2 - 0.7, x + sense / 2 + 0.7, y + sense + 2.6)
    square("TopVia1", x + 2.2, y + sense + 1.9, 0.21)
    rect("Metal5", x + 1.5, y + sense + 1.2, x + 2.9, y + sense + 2.6, upper)
    square("Via4", x + 2.2, y + sense + 1.9, 0.095)
    square("Metal4", x + 2.2, y + sense + 1.9, 0.5, upper)
    for dx in (1.5, 3.0, 4.5):
        square("Via4", x + dx, y + 1.5, 0.095)
    rect("Metal4", x + 1.0, y + 1.0, x + 5.0, y + 2.0, lower)

# Drops from the capacitors to the middle channel, right of the switch columns

def drop(net, x, y):
    """Metal3 from a Metal4 point at (x, y) down to the net's track in the middle channel."""
    via(x, y, 2, 3, net)
    track = channels["c5"][net]
    rect("Metal3", x - 0.15, track - 0.15, x + 0.15, y + 0.15, net)
    via(x, track, 2, 3, net)
    landings.setdefault(("c5", net), []).append(x)


drop("platep", right_edge + 0.3, below)
drop("platen", right_edge + 1.7, above)
down_to_metal4(right_edge + 3.0, top_below, "vgp")
drop("vgp", right_edge + 3.0, top_below)
down_to_metal4(right_edge + 4.5, top_above, "vgn")
drop("vgn", right_edge + 4.5, top_above)
for number, (upper, lower) in enumerate(cmfb_caps):
    x, y = cap_x + 9.0 * number, array_y + 4.0
    rect("Metal4", x + 1.0, y + 1.2, x + 7.3, y + 1.8, lower)
    drop(lower, x + 7.0, y + 1.5)
    rect("Metal4", x + 1.7, y + sense + 1.6, x + 8.3, y + sense + 2.2, upper)
    drop(upper, x + 8.0, y + sense + 1.9)

# Risers on the left, vss innermost so that it alone reaches the dummy ring
# Keep the virtual grounds away from every net that follows an output, and shield them with vss
# in the middle channel. A few fF from such a net to a virtual ground take charge from Ci in hold
# and show as a gain error of 0.1% per fF.
ring_y = array_y + step * 2 + unit / 2
rect("Metal5", -2.7, ring_y - 1.0, array_x - 1.7, ring_y + 1.0, "vss")
riser("vss", -2.5, ["c0", "c1", "c2", "c3", "c4", "c5", ("ring", ring_y)])
landings[("c5", "vss")].append(right_edge + 5.0)
order = [("vgn", ["c2", "c5"]), ("vdd", ["c4", "c6"]), ("vgp", ["c3", "c5"]), ("sinkp", ["c1", "c2"]),
         ("outp", ["c3", "c5"]), ("vbn", ["c1", "c5"]), ("outn", ["c3", "c5"]), ("cmfb", ["c1", "c2", "c5"])]
for number, (net, places) in enumerate(order + [(net, ["c4", "c6"]) for net in clocks]):
    riser(net, -4.5 - 2.0 * number, places)
tracks()

# Port labels on the tracks
ports = {"inp": "c5", "inn": "c5", "outp": "c5", "outn": "c5", "vcm": "c5", "s": "c4", "sn": "c4", "se": "c4",
         "sen": "c4", "h": "c4", "hn": "c4", "rst": "c4", "vbn": "c1", "vbp": "c4", "vcn": "c2", "vcp": "c4", "vdd": "c4", "vss": "c0"}
for net, where in ports.items():
    label("Metal4", min(landings[(where, net)]), channels[where][net], net)


# Short check: different nets on one metal must keep their spacing

def check():
    problems = 0
    for layer in set(entry[0] for entry in drawn):
        boxes = sorted((box, net) for name, box, net in drawn if name == layer)
        boxes.sort(key=lambda item: item[0].left)
        space = MIN_SPACE.get(layer, 0.21) - 0.001
        for first, (box, net) in enumerate(boxes):
            for other, other_net in boxes[first + 1:]:
                if other.left > box.right + space:
                    break
                if other_net != net and (box.enlarged(space, space) & other).area() > 0:
                    problems += 1
                    if problems <= 20:
                        print(f"half_delay: {layer} {net} {box} too near {other_net} {other}")
    return problems


problems = check()
print(f"half_delay: {len(drawn)} routing shapes, {problems} spacing problems between nets")
os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
print(f"half_delay: wrote {GDS}, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
