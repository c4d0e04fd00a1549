import os
import shutil
import sys
import tempfile

# the PCell library writes its preprocessed modules under fixed names in the temp folder,
# so two layout builds at once must not share one
tempfile.tempdir = tempfile.mkdtemp(prefix="sample_hold-")

pdk = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [pdk, os.path.join(pdk, "pycell4klayout-api/source/python")]
import klayout.db as pya  # noqa: E402

sys.modules["pya"] = pya
import sg13g2_pycell_lib  # noqa: E402,F401

# capacitor sizes, from cells/sample_hold.sp
CHOLD = 25.8
CBOOST = 13.0

METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
CUT = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
POLY, CONT, NWELL = (5, 0), (6, 0), (31, 0)

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("sample_hold")
cache = {}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2):
    box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layout.layer(*layer)).insert(box)


def place(name, params, x, y):
    key = (name, tuple(sorted(params.items())))
    if key not in cache:
        cache[key] = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    cell = cache[key]
    trans = pya.DCplxTrans(1, 0, False, snap(x), snap(y))
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return cell, trans


def shapes_of(cell, trans, layer):
    found = []
    for shape in cell.begin_shapes_rec(layout.layer(*layer)).each():
        if not shape.shape().is_box() and not shape.shape().is_polygon():
            continue
        found.append(shape.shape().dbbox().transformed(trans * shape.dtrans()))
    return sorted(found, key=lambda box: (box.left, box.bottom))


def cuts(level, x1, y1, x2, y2):
    size, pitch, margin = (0.42, 0.84, 0.42) if level >= 5 else (0.19, 0.48, 0.06)

    def centred(lo, hi):
        count = max(1, int((hi - lo - 2 * margin - size) / pitch + 1e-6) + 1)
        start = (lo + hi) / 2 - ((count - 1) * pitch + size) / 2
        return [start + i * pitch for i in range(count)]

    for x in centred(x1, x2):
        for y in centred(y1, y2):
            rect(CUT[level], x, y, x + size, y + size)


def via(x1, y1, x2, y2, low, high):
    for level in range(low, high + 1):
        rect(METAL[level], x1, y1, x2, y2)
    for level in range(low, high):
        cuts(level, x1, y1, x2, y2)


def label(net, level, x1, y1, x2, y2):
    rect(METAL[level], x1, y1, x2, y2)
    rect((METAL[level][0], 2), x1, y1, x2, y2)
    text = pya.DText(net, pya.DTrans(snap((x1 + x2) / 2), snap((y1 + y2) / 2)))
    top.shapes(layout.layer(METAL[level][0], 25)).insert(text)


class Mos:
    """One finger with its gate contact above and a metal1 source bar below."""

    def __init__(self, x, y, width, length=0.13, model="nmos", source_bar=True):
        cell, trans = place(model, {"w": f"{width}u", "l": f"{length}u", "ng": 1}, x, y)
        self.bbox = cell.dbbox().transformed(trans)
        # the pmos pcell draws each strip twice
        strips = {(b.left, b.bottom): b for b in shapes_of(cell, trans, METAL[1])}
        self.source, self.drain = [strips[key] for key in sorted(strips)]
        gate = shapes_of(cell, trans, POLY)[0]
        # narrow devices get 0.3 um contact heads, so the gate bar clears those
        height = max(width, 0.3)
        edge = y + height
        self.top = edge + 0.56

        # gate bar and pad, the pad reaching back over the source for its via
        spread = 0.1 if length < 0.3 else 0.0
        rect(POLY, gate.left, gate.top - 0.01, gate.right, edge + 0.2)
        rect(POLY, gate.left - spread, edge + 0.18, gate.right + spread, edge + 0.56)
        cx = gate.center().x
        rect(CONT, cx - 0.08, edge + 0.29, cx + 0.08, edge + 0.45)
        rect(METAL[1], self.source.left - 0.05, edge + 0.23, gate.right + spread, edge + 0.53)
        self.gate_x = self.source.center().x
        self.gate_y = edge + 0.38
        self.pin(self.gate_x, self.gate_y)

        # drain pad with a via1 column; a narrow pad is stretched to metal1's least area
        if width > 1.2:
            self.span = (y + 0.3, y + width - 0.3)
        else:
            self.span = (y + height / 2 - max(height, 0.34) / 2, y + height / 2 + max(height, 0.34) / 2)
        self.drain_x = self.strap(self.drain)
        self.drain_y = sum(self.span) / 2

        # source bar with its via out to the left, or a pad like the drain's
        if source_bar:
            rect(METAL[1], self.source.left, y - 0.3, self.source.right, self.source.top)
            rect(METAL[1], self.source.left - 0.6, y - 1.1, self.source.right, y - 0.3)
            self.source_x = self.source.left - 0.45
            self.source_y = y - 0.7
            self.pin(self.source_x, self.source_y)
        else:
            self.source_x = self.strap(self.source)
            self.source_y = self.drain_y

    def strap(self, strip):
        lo, hi = self.span
        cx = strip.center().x
        rect(METAL[1], cx - 0.145, lo, cx + 0.145, hi)
        cuts(1, cx - 0.145, lo, cx + 0.145, hi)
        rect(METAL[2], cx - 0.145, lo, cx + 0.145, hi)
        return cx

    @staticmethod
    def pin(x, y):
        rect(CUT[1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        rect(METAL[2], x - 0.1, y - 0.145, x + 0.1, y + 0.145)


def ptap(x, y):
    place("ptap1", {"w": "0.78u", "l": "0.78u"}, x, y)
    Mos.pin(x + 0.39, y + 0.39)
    return x + 0.39, y + 0.39


def ntap(x, y):
    place("ntap1", {"w": "1u", "l": "1u"}, x, y)
    Mos.pin(x + 0.5, y + 0.5)
    return x + 0.5, y + 0.5


# routing channel above the row: one metal3 track for each net, metal2 risers from the pins
TRACKS = ["in", "mid", "fall", "q", "bot", "top", "boot", "sample", "sample_n", "vdd_cal", "vss"]
TRACK_Y0, TRACK_PITCH = 3.4, 0.5
reach = {net: [] for net in TRACKS}


def track_y(net):
    return TRACK_Y0 + TRACK_PITCH * TRACKS.index(net)


def riser(net, x, y, end=None):
    ty = track_y(net)
    rect(METAL[2], x - 0.1, min(y, ty - 0.145), x + 0.1, max(end or y, ty + 0.145))
    rect(CUT[2], x - 0.095, ty - 0.095, x + 0.095, ty + 0.095)
    reach[net].append(x)


# device row, left to right, at y = 0
GAP = 1.2
WELL_GAP = 2.0
x = 0.0


def advance(box):
    global x
    x = box.right + GAP


def nmos(width, length=0.13, **options):
    device = Mos(x, 0.0, width, length, **options)
    advance(device.bbox)
    return device


def pmos(width, length=0.13, **options):
    device = Mos(x, 0.0, width, length, model="pmos", **options)
    advance(device.bbox)
    return device


def well(start, tie_net):
    global x
    x = start + 0.31
    riser(tie_net, *ntap(x, 0.0))
    x += 1.0 + GAP


def close_well(start, height):
    global x
    rect(NWELL, start, -0.31, x - GAP, max(height, 1.0) + 0.31)
    x += WELL_GAP - GAP


tie = ptap(x, 0.0)
riser("vss", *tie)
x += 0.78 + GAP

# cascoded pull-down of boot
xmg1 = nmos(2.0)
riser("vss", xmg1.source_x, xmg1.source_y)
riser("sample_n", xmg1.gate_x, xmg1.gate_y)
riser("fall", xmg1.drain_x, xmg1.drain_y)
xmg2 = nmos(2.0)
riser("boot", xmg2.source_x, xmg2.source_y)
riser("vdd_cal", xmg2.gate_x, xmg2.gate_y)
riser("fall", xmg2.drain_x, xmg2.drain_y)

# boost capacitor's bottom plate switches
xmc1 = nmos(0.3, 0.5)
riser("vss", xmc1.source_x, xmc1.source_y)
riser("sample_n", xmc1.gate_x, xmc1.gate_y)
riser("bot", xmc1.drain_x, xmc1.drain_y)
xmq2 = nmos(0.5)
riser("bot", xmq2.source_x, xmq2.source_y)
riser("sample", xmq2.gate_x, xmq2.gate_y)
riser("q", xmq2.drain_x, xmq2.drain_y)
xmq3 = nmos(0.5)
riser("bot", xmq3.source_x, xmq3.source_y)
riser("boot", xmq3.gate_x, xmq3.gate_y)
riser("q", xmq3.drain_x, xmq3.drain_y)
xms1 = nmos(1.0)
riser("bot", xms1.source_x, xms1.source_y)
riser("boot", xms1.gate_x, xms1.gate_y)
riser("in", xms1.drain_x, xms1.drain_y)
tie = ptap(x, 0.0)
riser("vss", *tie)
x += 0.78 + WELL_GAP

# boost switches in a well of their own on top
start = x
well(start, "top")
xms2 = pmos(2.0)
riser("top", xms2.source_x, xms2.source_y)
riser("q", xms2.gate_x, xms2.gate_y)
riser("boot", xms2.drain_x, xms2.drain_y)
xmc2 = pmos(1.0)
riser("top", xmc2.source_x, xmc2.source_y)
riser("boot", xmc2.gate_x, xmc2.gate_y)
riser("vdd_cal", xmc2.drain_x, xmc2.drain_y)
close_well(start, 2.0)

# level shifter and mid pull-up on vdd_cal
start = x
well(start, "vdd_cal")
xmq1 = pmos(0.5)
riser("vdd_cal", xmq1.source_x, xmq1.source_y)
riser("sample", xmq1.gate_x, xmq1.gate_y)
riser("q", xmq1.drain_x, xmq1.drain_y)
xpu = pmos(0.15, 2.0)
riser("vdd_cal", xpu.source_x, xpu.source_y)
riser("sample", xpu.gate_x, xpu.gate_y)
riser("mid", xpu.drain_x, xpu.drain_y)
close_well(start, 0.5)

# series switch, held under the row, away from the gate lines above it
xn1 = nmos(2.0)
riser("in", xn1.source_x, xn1.source_y)
riser("boot", xn1.gate_x, xn1.gate_y)
riser("mid", xn1.drain_x, xn1.drain_y)
tie = ptap(x, 0.0)
riser("vss", *tie)
x += 0.78 + GAP
xn2 = nmos(0.5)
riser("mid", xn2.source_x, xn2.source_y)
riser("boot", xn2.gate_x, xn2.gate_y)
x += WELL_GAP - GAP
start = x
well(start, "vdd_cal")
xdummy = pmos(0.8, source_bar=False)
riser("sample_n", xdummy.gate_x, xdummy.gate_y)
close_well(start, 0.8)

# held bar on metal2 from the switch and both ends of the dummy to the stack up to the
# capacitor. Magic gives a device whose source is its drain the node's whole metal1 area
# as source area, so held keeps its metal1 to the contact pads.
stack_x = x + 0.4
rect(METAL[2], xn2.drain_x - 0.145, -1.1, stack_x, -0.3)
for end in (xn2.drain_x, xdummy.source_x, xdummy.drain_x):
    rect(METAL[2], end - 0.145, -0.3, end + 0.145, 0.0)
via(stack_x, -1.3, stack_x + 1.7, 0.4, 2, 6)
row_right = stack_x + 1.7

# boost capacitor over the left of the channel, plates down to the top and bot tracks
cap_y = track_y(TRACKS[-1]) + 4.6
boost_x = -5.0
place("cmim", {"w": f"{CBOOST}u", "l": f"{CBOOST}u"}, boost_x, cap_y)
bot_x = -2.0
riser("bot", bot_x, track_y("bot"), cap_y - 1.6)
via(bot_x - 0.3, cap_y - 2.2, bot_x + 0.3, cap_y - 1.6, 2, 5)
rect(METAL[5], bot_x - 0.3, cap_y - 2.2, bot_x + 0.3, cap_y - 0.6)
top_x = -3.5
riser("top", top_x, track_y("top"), cap_y - 2.8)
via(top_x - 0.85, cap_y - 3.4, top_x + 0.85, cap_y - 1.7, 5, 6)
via(top_x - 0.3, cap_y - 3.4, top_x + 0.3, cap_y - 2.8, 2, 5)
rect(METAL[6], top_x - 0.85, cap_y - 3.4, top_x + 0.85, cap_y + 1.0)

# hold capacitor over the right of the channel, its top plate straight down to the stack
hold_x = max(boost_x + CBOOST + 3.0, row_right - CHOLD + 0.6)
assert hold_x + 0.2 <= stack_x
place("cmim", {"w": f"{CHOLD}u", "l": f"{CHOLD}u"}, hold_x, cap_y)
rect(METAL[6], stack_x, -1.3, stack_x + 1.7, cap_y + 1.0)
label("held", 6, stack_x, 2.0, stack_x + 1.7, 3.7)
vss_x = hold_x + 1.0
riser("vss", vss_x, track_y("vss"), cap_y - 1.6)
via(vss_x - 0.3, cap_y - 2.2, vss_x + 0.3, cap_y - 1.6, 2, 5)
rect(METAL[5], vss_x - 0.3, cap_y - 2.2, vss_x + 0.3, cap_y - 0.6)

# tracks, with the ports carried out to the left edge
ports = {"in", "sample", "sample_n", "vdd_cal", "vss"}
left_edge = -6.0
for net, xs in reach.items():
    x1 = left_edge if net in ports else min(xs) - 0.15
    rect(METAL[3], x1, track_y(net) - 0.1, max(xs) + 0.15, track_y(net) + 0.1)
    if net in ports:
        label(net, 3, left_edge, track_y(net) - 0.1, left_edge + 0.6, track_y(net) + 0.1)

out = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds", "sample_hold.gds")
os.makedirs(os.path.dirname(out), exist_ok=True)
layout.write(out)
# the imports may leave a bytecode cache beside the preprocessed modules
shutil.rmtree(tempfile.tempdir)
