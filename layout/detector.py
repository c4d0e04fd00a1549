import os
import shutil
import sys
import tempfile

# the PCell library writes its preprocessed modules under fixed names in the temp folder
tempfile.tempdir = tempfile.mkdtemp(prefix="detector-")

pdk = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [pdk, os.path.join(pdk, "pycell4klayout-api/source/python")]
import klayout.db as pya  # noqa: E402

sys.modules["pya"] = pya
import sg13g2_pycell_lib  # noqa: E402,F401

# device sizes, from cells/detector.sp
L = 0.13
FINGER_W = 3.0            # xmd and each xmr finger
REPLICA = (24, 23)        # xmr fingers left and right of xmd
MIRROR_W, MIRROR_L = 9.78, 0.3
# segments drawn a little short, so that their extra heads give the schematic's resistance
RL_SEGMENTS, RL_SEGMENT = 4, 59.0
RP_SEGMENTS, RP_SEGMENT = 4, 29.8
RG_SEGMENTS, RG_SEGMENT = 4, 14.91
R2_L = 3.715
CAPS = {"xc1": 31.6, "xc2": 25.8, "xcm": 13.0, "xcb": 10.0, "xcc": 5.4}

METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
CUT = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
POLY, CONT, NWELL = (5, 0), (6, 0), (31, 0)
TRACK_PITCH = 0.7

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("detector")
cache = {}
verticals = []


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


def stack(x, y, low, high):
    """One cut per level at (x, y), pads no larger than each level needs."""
    for level in range(low, high + 1):
        half = 0.85 if level >= 5 else 0.2
        if level == 5 and high < 6:
            half = 0.4
        rect(METAL[level], x - half, y - half, x + half, y + half)
    for level in range(low, high):
        size = 0.42 if level == 5 else 0.19
        rect(CUT[level], x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(net, level, x1, y1, x2, y2):
    rect(METAL[level], x1, y1, x2, y2)
    rect((METAL[level][0], 2), x1, y1, x2, y2)
    text = pya.DText(net, pya.DTrans(snap((x1 + x2) / 2), snap((y1 + y2) / 2)))
    top.shapes(layout.layer(METAL[level][0], 25)).insert(text)


class Channel:
    """Metal3 tracks, one a net, reached by metal2 verticals with a via2 at the track."""

    def __init__(self, y, nets):
        self.y = {net: y + i * TRACK_PITCH for i, net in enumerate(nets)}
        self.span = {}
        self.top = y + len(nets) * TRACK_PITCH

    def reach(self, net, x):
        lo, hi = self.span.get(net, (x, x))
        self.span[net] = (min(lo, x - 0.2), max(hi, x + 0.2))

    def shield(self, net, neighbours):
        """A supply track along the whole length of the tracks beside it."""
        self.reach(net, min(self.span[other][0] for other in neighbours))

    def tap(self, net, x, y):
        """Metal2 from a via1 pad at (x, y) to the track."""
        track = self.y[net]
        lo, hi = min(y - 0.15, track), max(y + 0.15, track + 0.3)
        for other_x, other_lo, other_hi, other_net in verticals:
            if other_net != net and abs(other_x - x) < 0.42 and other_lo < hi + 0.21 and lo < other_hi + 0.21:
                raise ValueError(f"{net} at {x:.2f} meets {other_net} at {other_x:.2f}")
        verticals.append((x, lo, hi, net))
        rect(METAL[2], x - 0.1, lo, x + 0.1, hi)
        rect(CUT[2], x - 0.095, track + 0.055, x + 0.095, track + 0.245)
        self.reach(net, x)

    def drop(self, net, x, level):
        """A stack from metal level above down onto the track at x."""
        stack(x, self.y[net] + 0.15, 3, level)
        self.reach(net, x)

    def draw(self, spines):
        for net, (lo, hi) in self.span.items():
            if net in spines:
                hi = max(hi, spines[net] + 0.2)
                stack(spines[net], self.y[net] + 0.15, 3, 4)
            rect(METAL[3], lo, self.y[net], hi, self.y[net] + 0.3)


class Mos:
    """One PCell's strips and gates, each reached by a via1 pad."""

    def __init__(self, x, y, finger_w, fingers=1, length=L, model="nmos"):
        params = {"w": f"{finger_w * fingers:.3f}u", "l": f"{length}u", "ng": fingers}
        cell, trans = place(model, params, x, y)
        # the pmos pcell draws each strip twice
        strips = {(b.left, b.bottom): b for b in shapes_of(cell, trans, METAL[1]) if b.height() > finger_w - 0.01}
        self.strips = [strips[key].center().x for key in sorted(strips)]
        polys = {(b.left, b.bottom): b for b in shapes_of(cell, trans, POLY)}
        self.gates = [polys[key].center().x for key in sorted(polys)]
        self.x, self.y, self.w, self.l = x, y, finger_w, length
        self.right = self.strips[-1] + 0.3

    def strip_pad(self, index):
        """Via1 on a strip, near its bottom."""
        cx = self.strips[index]
        y = self.y + 0.05
        rect(METAL[1], cx - 0.145, y, cx + 0.145, y + 0.34)
        rect(CUT[1], cx - 0.095, y + 0.075, cx + 0.095, y + 0.265)
        return cx, y + 0.17

    def gate_pad(self, index):
        """Poly landing and contact above the active, via1 above it."""
        cx = self.gates[index]
        half = max(self.l, 0.3) / 2
        edge = self.y + self.w
        rect(POLY, cx - self.l / 2, edge, cx + self.l / 2, edge + 0.5)
        rect(POLY, cx - half, edge + 0.3, cx + half, edge + 0.6)
        rect(CONT, cx - 0.08, edge + 0.37, cx + 0.08, edge + 0.53)
        rect(METAL[1], cx - 0.145, edge + 0.32, cx + 0.145, edge + 0.95)
        rect(CUT[1], cx - 0.095, edge + 0.7, cx + 0.095, edge + 0.89)
        return cx, edge + 0.795


def ptap(x, y, w=0.78, l=0.78):
    place("ptap1", {"w": f"{w}u", "l": f"{l}u"}, x, y)
    return x + 0.14, y + 0.14, x + w - 0.14, y + l - 0.14


def ntap(x, y):
    place("ntap1", {"w": "1u", "l": "1u"}, x, y)
    return x + 0.5, y + 0.5


def resistor(model, x, y, w, l, segments):
    """A serial PCell resistor; returns the via1 points of its two free heads."""
    params = {"w": f"{w}u", "l": f"{l}u"}
    if segments > 1:
        params.update({"NumberOfSegments": segments, "SegmentConnection": "Serial",
                       "SegmentSpacing": f"{w + 1.2:.2f}u"})
    cell, trans = place(model, params, x, y)
    pins = shapes_of(cell, trans, (8, 2))
    # an even count of segments leaves both free heads at the bottom, at the outer segments
    low = min(pin.bottom for pin in pins)
    bottom = sorted((pin for pin in pins if pin.bottom < low + 0.01), key=lambda pin: pin.left)
    found = []
    for head in (bottom[0], bottom[-1]):
        cx, cy = head.center().x, head.center().y
        rect(METAL[1], cx - 0.145, cy - 0.145, cx + 0.145, cy + 0.145)
        rect(CUT[1], cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)
        found.append((cx, cy))
    return found


def cap(name, x, y):
    """A cmim; returns the box of its MIM layer."""
    side = CAPS[name]
    place("cmim", {"w": f"{side}u", "l": f"{side}u"}, x, y)
    return pya.DBox(x, y, x + side, y + side)


# replica row: xmr on both sides of xmd, a dummy at each end; xmd ends the left block, so
# its drain is a strip of its own, and the right block sits where the centroids meet
left_count = REPLICA[0] + 2
left = Mos(0.0, 0.0, FINGER_W, left_count)
pitch = left.gates[1] - left.gates[0]
md_x = left.gates[-1]
left_sum = sum(left.gates[1:-1])
right_x = snap((md_x * sum(REPLICA) - left_sum - REPLICA[1] * (left.gates[0] + pitch * (REPLICA[1] - 1) / 2))
               / REPLICA[1])
right = Mos(right_x, 0.0, FINGER_W, REPLICA[1] + 1)
replica_gates = left.gates[1:-1] + right.gates[:-1]
assert abs(sum(replica_gates) / len(replica_gates) - md_x) < 0.01

# bias bar on poly over every replica gate, contacted at one end of each block only: a metal1
# bar along the row faces the ends of the x strips and adds about 0.7 fF from x to bias
bias_taps = [left.gates[1], right.gates[-2]]
for gates, tap in ((left.gates[1:-1], bias_taps[0]), (right.gates[:-1], bias_taps[1])):
    rect(POLY, gates[0] - 0.165, FINGER_W + 0.18, gates[-1] + 0.165, FINGER_W + 0.56)
    rect(CONT, tap - 0.08, FINGER_W + 0.29, tap + 0.08, FINGER_W + 0.45)
    rect(METAL[1], tap - 0.15, FINGER_W + 0.23, tap + 0.15, FINGER_W + 1.0)
    rect(CUT[1], tap - 0.095, FINGER_W + 0.655, tap + 0.095, FINGER_W + 0.845)

# vss bars under each block, the end dummies' gates tied into them
sources = [left.strips[0]] + left.strips[1::2] + right.strips[1::2] + [right.strips[-1]]
for block in (left, right):
    rect(METAL[1], block.strips[0] - 0.08, -1.1, block.strips[-1] + 0.08, -0.3)
rect(METAL[1], left.strips[0] - 0.08, -1.1, left.strips[-2] + 0.08, -0.3)
for cx in sources:
    rect(METAL[1], cx - 0.08, -0.3, cx + 0.08, 0.0)
for cx in (left.gates[0], right.gates[-1]):
    rect(POLY, cx - 0.065, -0.5, cx + 0.065, 0.0)
    rect(POLY, cx - 0.15, -0.9, cx + 0.15, -0.5)
    rect(CONT, cx - 0.08, -0.78, cx + 0.08, -0.62)

# drains: one via1 at the foot of each strip and an x strap on metal2 below the row, clear of
# the gates, which a strap over the fingers or a strip widened for via1 couples to x by several fF
LANDING_Y = 0.145
STRAP = (-0.6, -0.4)


def drain_landing(cx):
    rect(METAL[1], cx - 0.105, LANDING_Y - 0.145, cx + 0.105, LANDING_Y + 0.145)
    rect(CUT[1], cx - 0.095, LANDING_Y - 0.095, cx + 0.095, LANDING_Y + 0.095)


# x leaves the row once, past the right end dummy, away from the bias bar and its tap
x_drains = left.strips[2:-2:2] + right.strips[0:-2:2]
x_tap = right.strips[-1] + 0.6
for cx in x_drains:
    drain_landing(cx)
    rect(METAL[2], cx - 0.1, STRAP[0], cx + 0.1, LANDING_Y + 0.145)
rect(METAL[2], x_drains[0] - 0.1, STRAP[0], x_tap + 0.1, STRAP[1])
md_drain = left.strips[-1]
drain_landing(md_drain)

# xmd gate below the row, on metal3 to the left
rect(POLY, md_x - 0.065, 0.0, md_x + 0.065, -1.3)
rect(POLY, md_x - 0.15, -1.75, md_x + 0.15, -1.3)
rect(CONT, md_x - 0.08, -1.6, md_x + 0.08, -1.44)
rect(METAL[1], md_x - 0.145, -1.65, md_x + 0.145, -1.4)
stack(md_x, -1.9, 1, 3)
rect(METAL[1], md_x - 0.145, -1.9, md_x + 0.145, -1.4)
gate_line = (-13.9, -2.05, md_x + 0.2, -1.75)
rect(METAL[3], *gate_line)

# substrate ties under the row
row_right = right.strips[-1] + 1.6
ptap(left.strips[0] - 0.3, -3.3, w=round(row_right - left.strips[0] + 0.3, 2))
for cx in sources[::4] + [sources[-1]]:
    if abs(cx - md_x) > 1.0:
        rect(METAL[1], cx - 0.15, -3.0, cx + 0.15, -1.1)

# channel between the row and the nmos row
# track order: a supply or enable track between x and bias, and between the reference nets
# (nref, pref, nsrc, foot) and every net that moves with the detector's level
c1 = Channel(4.5, ["x", "vss", "bias", "en_n", "stack2", "stack1", "vcas", "start", "drain", "pg", "vdd_cal",
                   "foot", "nsrc", "nref", "pref"])
c1.tap("x", x_tap, sum(STRAP) / 2)
c1.tap("drain", md_drain, LANDING_Y)
for tap in bias_taps:
    c1.tap("bias", tap, FINGER_W + 0.75)
rect(METAL[1], row_right - 0.5, -3.0, row_right, -2.0)
stack(row_right - 0.25, -2.3, 1, 2)
c1.tap("vss", row_right - 0.25, -2.3)

# xrg and xcc left of the row: xrg's near head on the gate line, its far head up to the
# bias track, xcc's top plate down onto the gate line
gate_head, bias_head = resistor("rhigh", -7.5, -1.0, 0.5, RG_SEGMENT, RG_SEGMENTS)
rect(METAL[2], gate_head[0] - 0.1, gate_line[1], gate_head[0] + 0.1, gate_head[1] + 0.15)
rect(CUT[2], gate_head[0] - 0.095, gate_line[1] + 0.055, gate_head[0] + 0.095, gate_line[1] + 0.245)
c1.tap("bias", *bias_head)
cc = cap("xcc", -15.0, -10.0)
stack(-13.0, -1.9, 3, 6)
rect(METAL[6], -13.85, -8.0, -12.15, -1.9)

def strips(source, drain, fingers):
    """Strip nets of a row of fingers that begins and ends on a source when it can."""
    return [source if index % 2 == 0 else drain for index in range(fingers + 1)]


def tie_row(x, y, model, channel, net):
    if model == "nmos":
        x1, y1, x2, y2 = ptap(x, y)
        cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
    else:
        cx, cy = ntap(x, y)
    stack(cx, cy, 1, 2)
    channel.tap(net, cx, cy)
    return x + 2.2


def row(devices, x, y, model, below, above):
    """Devices side by side: strips down to the channel below, gates up to the one above."""
    for entry in devices:
        if entry == "tie":
            x = tie_row(x, y, model, below, "vss" if model == "nmos" else "vdd_cal")
            continue
        width, length, nets, gate, lift = entry
        device = Mos(x, y + lift, width, len(nets) - 1, length, model=model)
        for index, net in enumerate(nets):
            below.tap(net, *device.strip_pad(index))
        for index in range(len(nets) - 1):
            above.tap(gate, *device.gate_pad(index))
        x = device.right + 1.2
    return x


# nmos row: xmb in fingers of xmd's width, xna between two halves of xnb in fingers of its width
ROW_N = 15.4
NMOS = [
    "tie",
    (FINGER_W, L, strips("vss", "bias", 8), "bias", 0),                 # xmb
    (1.0, L, ["vss", "bias"], "en_n", 0),                               # xmbd
    (12.0, L, ["drain", "pg"], "vcas", 0),                              # xmc
    (1.0, 1.0, ["vss", "pg"], "start", 0),                              # xstart_mirror
    "tie",
    (4.0, 1.0, strips("nsrc", "pref", 4), "nref", 0),                   # xnb
    (4.0, 1.0, ["vss", "nref"], "nref", 0),                             # xna
    (4.0, 1.0, strips("nsrc", "pref", 4), "nref", 0),                   # xnb
    (1.0, L, ["vss", "nref"], "en_n", 0),                               # xnoff
    (2.0, L, ["vss", "foot"], "en", 0),                                 # xfoot
    "tie",
    (8.0, 1.0, ["vss", "start"], "nref", 0),                            # xstart_sense
    (0.5, 0.5, ["vss", "pref"], "start", 0),                            # xstart
    (1.0, L, ["vss", "start"], "en_n", 0),                              # xstart_off
    (1.0, 1.0, ["stack1", "vcas"], "vcas", 0),                          # xstack1
    (1.0, 1.0, ["stack2", "stack1"], "stack1", 0),                      # xstack2
    (1.0, 1.0, ["vss", "stack2"], "stack2", 0),                         # xstack3
    "tie",
]
c2 = Channel(ROW_N + 12.0 + 1.3, ["nref", "pref", "en", "start", "stack1", "stack2", "vcas", "en_n", "bias",
                                   "vss", "pg", "vdd_cal", "x"])
# each row starts where the one below ends, so that no two rows' verticals share a channel's width
nmos_right = row(NMOS, row_right + 1.5, ROW_N, "nmos", c1, c2)

# pmos row in one well; xmp1 between the two halves of xmp2, at their middle height
MIRROR_FINGERS = 10
ROW_P = c2.top + 2.2
PMOS = [
    "tie",
    # ABBA: xpa's drains outside, xpb's drain in the middle
    (2.0, 1.0, ["nref", "vdd_cal", "pref", "vdd_cal", "nref"], "pref", 0),  # xpa, xpb
    (4.0, 1.0, strips("vdd_cal", "bias", 4), "pref", 0),                    # xpo
    (4.0, 1.0, ["vdd_cal", "vcas"], "pref", 0),                             # xpc
    (1.0, L, ["vdd_cal", "pref"], "en", 0),                                 # xpoff
    (1.0, L, ["vdd_cal", "pg"], "en", 0),                                   # xmpu
    "tie",
    (0.5, 20.0, ["vdd_cal", "start"], "en_n", 0),                           # xstart_pu
    "tie",
    (MIRROR_W, MIRROR_L, strips("vdd_cal", "x", MIRROR_FINGERS), "pg", 0),  # xmp2
    (4.0, MIRROR_L, ["vdd_cal", "pg"], "pg", (MIRROR_W - 4.0) / 2),         # xmp1
    (MIRROR_W, MIRROR_L, strips("vdd_cal", "x", MIRROR_FINGERS), "pg", 0),  # xmp2
    "tie",
]
c3 = Channel(ROW_P + MIRROR_W + 1.3, ["pg", "vdd_cal", "pref", "nsrc", "foot", "en", "en_n", "bias", "vss",
                                      "x", "det"])
pmos_left = nmos_right
pmos_right = row(PMOS, pmos_left, ROW_P, "pmos", c2, c3)
# the deck grows a buried layer 1 um inside every well, which each ntap must not notch
rect(NWELL, pmos_left - 1.8, ROW_P - 1.8, pmos_right + 0.6, ROW_P + MIRROR_W + 0.4)

# resistors and caps over c3, heads and plates down onto its tracks
ROW_C = c3.top + 2.0
x = 0.0
for model, width, length, segments, nets in (("rsil", 1.0, RL_SEGMENT, RL_SEGMENTS, ["x", "vss"]),
                                             ("rppd", 0.5, RP_SEGMENT, RP_SEGMENTS, ["nsrc", "foot"]),
                                             ("rppd", 1.0, R2_L, 2, ["x", "det"])):
    heads = resistor(model, x, ROW_C, width, length, segments)
    for (hx, hy), net in zip(sorted(heads), nets):
        c3.tap(net, hx, hy)
    x = max(hx for hx, hy in heads) + 3.0

for name, top_net, bottom_net in (("xc1", "x", "vss"), ("xc2", "det", "vss"), ("xcm", "pg", "vdd_cal"),
                                  ("xcb", "bias", "vss")):
    box = cap(name, x, ROW_C)
    plate_x = box.left + 2.0
    c3.drop(top_net, plate_x, 6)
    rect(METAL[6], plate_x - 0.85, c3.y[top_net], plate_x + 0.85, box.top - 1.0)
    bottom_x = box.right - 1.0
    c3.drop(bottom_net, bottom_x, 5)
    rect(METAL[5], bottom_x - 0.4, c3.y[bottom_net], bottom_x + 0.4, box.bottom)
    x = box.right + 3.0

# shields
c1.shield("vss", ["x", "bias"])
c1.shield("en_n", ["bias", "stack2"])
c1.shield("vdd_cal", ["pg", "foot"])
c2.shield("vss", ["bias", "pg"])
c2.shield("vdd_cal", ["pg", "x"])
c3.shield("vdd_cal", ["pg", "pref"])
c3.shield("vss", ["bias", "x"])

# spines on metal4 right of everything, one for each net on more than one channel; pg and x sit
# between supply spines, and each supply track runs on past the spine of the net it shields
channels = [c1, c2, c3]
spine_x = max(x, pmos_right) + 3.0
spines = {}
for net in ["nsrc", "nref", "pref", "start", "foot", "stack1", "stack2", "vcas", "en", "en_n", "bias", "vss", "pg",
            "vdd_cal", "x"]:
    reached = [channel.y[net] for channel in channels if net in channel.span]
    if len(reached) > 1 or net in ("vdd_cal", "vss", "en", "en_n"):
        spines[net] = spine_x
        rect(METAL[4], spine_x - 0.2, min(reached), spine_x + 0.2, max(reached) + 0.3)
        spine_x += 0.9
for channel in channels:
    channel.draw(spines)

# ports
for net in ("vdd_cal", "vss", "en", "en_n"):
    low = min(channel.y[net] for channel in channels if net in channel.span)
    label(net, 4, spines[net] - 0.2, low, spines[net] + 0.2, low + 1.0)
det_lo, det_hi = c3.span["det"]
label("det", 3, det_lo, c3.y["det"], det_lo + 1.0, c3.y["det"] + 0.3)
label("tank", 5, cc.left - 0.6, cc.bottom, cc.left + 0.6, cc.bottom + 2.0)

out = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds", "detector.gds")
os.makedirs(os.path.dirname(out), exist_ok=True)
layout.write(out)
# the imports may leave a bytecode cache beside the preprocessed modules
shutil.rmtree(tempfile.tempdir)
