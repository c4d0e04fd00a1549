import os
import shutil
import sys
import tempfile

# the PCell library writes its preprocessed modules under fixed names in the temp folder,
# so two layout builds at once (the planted faults) must not share one
tempfile.tempdir = tempfile.mkdtemp(prefix="lna_core-")

pdk = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [pdk, os.path.join(pdk, "pycell4klayout-api/source/python")]
import klayout.db as pya  # noqa: E402

sys.modules["pya"] = pya
import sg13g2_pycell_lib  # noqa: E402,F401

# device sizes, from cells/lna_core.sp
L = 0.13
FINGER_W = 3.75           # m1 and mb fingers
M1_GROUPS = 4
M1_GROUP_FINGERS = 8
MB_STRINGS = 9
MB_SERIES = 3
M2_FINGERS = 16
M2_FINGER_W = 5.0
M2R_W = 5.0
MQ_W = 1.0
MD_W, MD_L = 0.5, 4.0
TAP_W, TAP_L = 0.5, 8.0
COPY_W, COPY_L = 1.0, 1.0
STACK_W, STACK_SERIES = 1.5, 3
CEX = 31.0
CTANK = 30.15
CCG = 26.0
CGATE = 36.0
RCG_L = 5.0
RG_L = 6.7
RMB_W, RMB_L = 1.0, 0.58
RZ_L = 2.0
UNIT_CAP = 5.86
SWITCH_W = 10.0
BANK_R_L = 60.0
BANK_R_SEGMENTS = 4
# every m1 group ends on a source, which the row's dummy fingers share
assert M1_GROUP_FINGERS % 2 == 0 and MB_STRINGS % (M1_GROUPS - 1) == 0

# bank order, row 0 at the bottom; "d" is the dummy unit
# bit 0 and the dummy are single units, so only bits 1 to 3 are point-symmetric about the centre
BANK = [
    "3323",
    "21d3",
    "3012",
    "3233",
]

METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0), 7: (134, 0)}
CUT = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0), 6: (133, 0)}
POLY, CONT = (5, 0), (6, 0)

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("lna_core")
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


def ptap(x, y):
    place("ptap1", {"w": "0.78u", "l": "0.78u"}, x, y)
    return x + 0.14, y + 0.14, x + 0.64, y + 0.64


class Mos:
    """Fingers of one PCell with a poly gate bar and a metal1 source bar."""

    def __init__(self, x, y, finger_w, fingers, length=L, dummies=(0, 0), gate_top=True,
                 model="nmos", series=1):
        count = fingers + sum(dummies)
        params = {"w": f"{finger_w * count:.3f}u", "l": f"{length}u", "ng": count}
        cell, trans = place(model, params, x, y)
        # the pmos pcell draws each strip twice
        strips = {(b.left, b.bottom): b for b in shapes_of(cell, trans, METAL[1]) if b.height() > finger_w - 0.01}
        self.strips = [strips[key] for key in sorted(strips)]
        polys = {(b.left, b.bottom): b for b in shapes_of(cell, trans, POLY)}
        self.polys = [polys[key] for key in sorted(polys)]
        first = dummies[0]
        last = first + fingers
        # in a series string only every series-th strip is wired, and the inner ones join nothing
        ends = range(first, last + 1, series)
        self.sources = [self.strips[i] for i in range(len(self.strips))
                        if i < first or i > last or (i in ends and (i - first) // series % 2 == 0)]
        self.drains = [self.strips[i] for i in ends if (i - first) // series % 2 == 1]
        gates = self.polys[first:last]
        active_top, active_bottom = y + finger_w, y
        sign = 1 if gate_top else -1
        edge = active_top if gate_top else active_bottom

        # gate bar
        g1, g2 = edge + sign * 0.18, edge + sign * 0.56
        rect(POLY, gates[0].left - 0.1, g1, gates[-1].right + 0.1, g2)
        for gate in gates:
            cx = gate.center().x
            rect(CONT, cx - 0.08, edge + sign * 0.29, cx + 0.08, edge + sign * 0.45)
        self.gate = pya.DBox(gates[0].left - 0.1, edge + sign * 0.23, gates[-1].right + 0.1, edge + sign * 0.53)
        rect(METAL[1], *self.box(self.gate))

        # source bar on the other side, dummy gates tied into it
        s_edge = active_bottom if gate_top else active_top
        s1, s2 = s_edge - sign * 0.3, s_edge - sign * 1.1
        self.source = pya.DBox(self.strips[0].left, min(s1, s2), self.strips[-1].right, max(s1, s2))
        rect(METAL[1], *self.box(self.source))
        for strip in self.sources:
            rect(METAL[1], strip.left, s_edge, strip.right, s1)
        dummy_polys = self.polys[:first] + self.polys[last:]
        for gate in dummy_polys:
            cx = gate.center().x
            rect(POLY, gate.left, s_edge, gate.right, s_edge - sign * 0.5)
            rect(POLY, cx - 0.15, s_edge - sign * 0.5, cx + 0.15, s_edge - sign * 0.9)
            rect(CONT, cx - 0.08, s_edge - sign * 0.62, cx + 0.08, s_edge - sign * 0.78)

        # drain pads with via1 columns
        self.drain_span = (y + 0.3, y + finger_w - 0.3) if finger_w > 1.2 else (y - 0.0, y + finger_w)
        lo, hi = self.drain_span
        for strip in self.drains:
            cx = strip.center().x
            rect(METAL[1], cx - 0.145, lo, cx + 0.145, hi)
            cuts(1, cx - 0.145, lo, cx + 0.145, hi)

    @staticmethod
    def box(b):
        return b.left, b.bottom, b.right, b.top

    def drain_strap(self):
        lo, hi = self.drain_span
        x1 = self.drains[0].center().x - 0.145
        x2 = self.drains[-1].center().x + 0.145
        rect(METAL[2], x1, lo, x2, hi)
        return pya.DBox(x1, lo, x2, hi)


# bank unit: column bus, switch, bias resistor, unit capacitor
UNIT_PITCH_X, UNIT_PITCH_Y = 23.0, 18.4
SEGMENT_PITCH = 1.4
BUS = ["vss", "b0", "b1", "b2", "b3", "bn0", "bn1", "bn2", "bn3"]


def bus_x(x0, net):
    return x0 + 0.2 + 0.6 * BUS.index(net)


def bank_unit(x0, y0, bit):
    dummy = bit == "d"
    b_net, bn_net = ("vss", "vss") if dummy else (f"b{bit}", f"bn{bit}")

    switch = Mos(x0 + 6.2, y0 + 2.0, SWITCH_W / 2, 2)
    gate = switch.gate
    xb = bus_x(x0, b_net)
    rect(METAL[1], xb, gate.bottom, gate.left, gate.top)
    via(xb, gate.bottom, xb + 0.3, gate.top, 1, 2)
    source = switch.source
    xv = bus_x(x0, "vss")
    rect(METAL[1], xv, source.bottom, source.left, source.top)
    via(xv, source.bottom, xv + 0.3, source.top, 1, 2)
    tie = ptap(x0 + 6.3, y0 - 0.2)
    rect(METAL[1], tie[0], tie[3], tie[2], source.bottom)
    if dummy:
        drain = switch.drains[0]
        rect(METAL[1], drain.left, source.top, drain.right, drain.bottom)

    # switch drain to the bottom plate
    strap = switch.drain_strap()
    rect(METAL[2], strap.left, y0 + 3.5, x0 + 15.25, y0 + 4.5)
    via(x0 + 13.6, y0 + 3.3, x0 + 15.25, y0 + 4.7, 2, 5)

    # bias resistor folded in segments of the same rhigh, both free ends at its bottom
    place("rhigh", {"w": "0.5u", "l": f"{BANK_R_L / BANK_R_SEGMENTS}u", "NumberOfSegments": BANK_R_SEGMENTS,
                    "SegmentConnection": "Serial", "SegmentSpacing": f"{SEGMENT_PITCH}u"}, x0 + 8.6, y0 + 2.0)
    rx0 = x0 + 8.62
    rx3 = x0 + 8.62 + SEGMENT_PITCH * (BANK_R_SEGMENTS - 1)
    head_lo, head_hi = y0 + 2.0 - 0.41, y0 + 2.0 - 0.15
    rect(CUT[1], rx0 + 0.135, head_lo + 0.035, rx0 + 0.325, head_hi - 0.035)
    rect(METAL[2], rx0 + 0.08, head_lo, rx0 + 0.38, y0 + 3.6)
    rect(CUT[1], rx3 + 0.135, head_lo + 0.035, rx3 + 0.325, head_hi - 0.035)
    rect(METAL[2], rx3, head_lo - 0.1, rx3 + 0.46, head_hi + 0.1)
    rect(CUT[2], rx3 + 0.135, head_lo + 0.035, rx3 + 0.325, head_hi - 0.035)
    xn = bus_x(x0, bn_net)
    rect(METAL[3], xn, head_lo - 0.1, rx3 + 0.46, head_hi + 0.1)
    via(xn, head_lo - 0.1, xn + 0.3, head_hi + 0.1, 2, 3)

    # unit capacitor, top plate to the row's out bar
    place("cmim", {"w": f"{UNIT_CAP}u", "l": f"{UNIT_CAP}u"}, x0 + 15.8, y0 + 1.6)
    plate_x1, plate_x2 = x0 + 15.8 + 0.42, x0 + 15.8 + UNIT_CAP - 0.42
    plate_top = y0 + 1.6 + UNIT_CAP - 0.42
    if dummy:
        # shorted: top plate down to its own bottom plate
        rect(METAL[6], x0 + 13.4, plate_top - 1.7, plate_x1 + 0.5, plate_top)
        rect(METAL[5], x0 + 13.6, plate_top - 1.7, x0 + 15.25, plate_top)
        cuts(5, x0 + 13.4, plate_top - 1.7, x0 + 15.25, plate_top)
    else:
        rect(METAL[6], plate_x1, plate_top - 1.0, plate_x2, y0 + 10.0)


def bank(x0, y0):
    for row, bits in enumerate(BANK):
        for col, bit in enumerate(bits):
            bank_unit(x0 + col * UNIT_PITCH_X, y0 + row * UNIT_PITCH_Y, bit)
        rect(METAL[6], x0, y0 + row * UNIT_PITCH_Y + 9.5, x0 + 4 * UNIT_PITCH_X + 2.0, y0 + row * UNIT_PITCH_Y + 12.5)
    height = 4 * UNIT_PITCH_Y
    for col in range(4):
        for net in BUS:
            x = bus_x(x0 + col * UNIT_PITCH_X, net)
            depth = 1.0 + 0.8 * BUS.index(net)
            rect(METAL[2], x, y0 - depth - 0.4, x + 0.3, y0 + height - 0.5)
            via(x, y0 - depth - 0.4, x + 0.3, y0 - depth, 2, 3)
    for net in BUS:
        depth = 1.0 + 0.8 * BUS.index(net)
        rect(METAL[3], x0 - 12.0, y0 - depth - 0.4, x0 + 4 * UNIT_PITCH_X, y0 - depth)
    return pya.DBox(x0, y0, x0 + 4 * UNIT_PITCH_X, y0 + height)


def ring(array):
    xs = [array.left - 7.5] + [array.left + 15.8 + c * UNIT_PITCH_X for c in range(4)] + [array.right + 2.5]
    ys = [array.bottom - 7.6] + [array.bottom + 1.6 + r * UNIT_PITCH_Y for r in range(4)] + [array.top + 1.8]
    outer = pya.DBox(xs[0] - 2.8, ys[0] - 0.8, xs[-1] + UNIT_CAP + 2.5, ys[-1] + UNIT_CAP + 0.6)
    inner = pya.DBox(xs[0] + UNIT_CAP + 0.7, ys[0] + UNIT_CAP + 0.8, xs[-1] - 0.6, ys[-1] - 0.6)
    rect(METAL[5], outer.left, outer.bottom, outer.right, inner.bottom)
    rect(METAL[5], outer.left, inner.top, outer.right, outer.top)
    rect(METAL[5], outer.left, outer.bottom, inner.left, outer.top)
    rect(METAL[5], inner.right, outer.bottom, outer.right, outer.top)
    for x in xs:
        for y in ys:
            if x not in (xs[0], xs[-1]) and y not in (ys[0], ys[-1]):
                continue
            place("cmim", {"w": f"{UNIT_CAP}u", "l": f"{UNIT_CAP}u"}, x, y)
            mid = y + UNIT_CAP / 2
            # each dummy is shorted: top plate down to the ring's metal5
            if x == xs[0]:
                pad = (x - 2.46, mid - 0.82, x - 0.82, mid + 0.82)
                rect(METAL[6], pad[0], pad[1], x + 1.0, pad[3])
            else:
                pad = (x + UNIT_CAP + 0.7, mid - 0.82, x + UNIT_CAP + 2.34, mid + 0.82)
                rect(METAL[6], x + UNIT_CAP - 1.0, pad[1], pad[2], pad[3])
            cuts(5, *pad)
    return outer


# bank, dummy ring, out spine
array = bank(0, 0)
outer = ring(array)
spine = outer.right + 1.8
via(-6.0, -1.4, -4.0, -1.0, 3, 5)
rect(METAL[3], 92.0, -1.4, 116.0, -1.0)
for row in range(4):
    rect(METAL[6], 92.0, row * UNIT_PITCH_Y + 9.5, spine + 4.0, row * UNIT_PITCH_Y + 12.5)
rect(METAL[6], spine, 9.5, spine + 4.0, 3 * UNIT_PITCH_Y + 12.5)
rect(METAL[6], spine + 4.0, 9.5, 113.0, 12.5)

# tank capacitor, bottom plate to the vss trunk
place("cmim", {"w": f"{CTANK}u", "l": f"{CTANK}u"}, 112.0, 0.0)
rect(METAL[5], 111.4, -1.4, 116.0, -0.6)
via(112.0, -1.4, 116.0, -1.0, 3, 5)
rect(METAL[5], 109.5, -1.4, 111.5, 60.0)

# cascode device, its drain up to the tank plate
m2 = Mos(112.0, 40.0, M2_FINGER_W, M2_FINGERS)
m2_drain = m2.drain_strap()
via(m2_drain.left, m2_drain.bottom, m2_drain.right, m2_drain.top, 2, 6)
rect(METAL[6], 113.0, CTANK - 2.0, m2_drain.right, m2_drain.top)
tie = ptap(110.2, 41.0)
via(110.2, 41.0, 111.0, 41.8, 1, 5)

# input row: m1 groups with an equal block of mirror strings in each gap, so the row
# is symmetric about the middle block and m1 and mb share their centroid
groups, strings = [], []
x = 125.0
for index in range(M1_GROUPS):
    dummies = (int(index == 0), int(index == M1_GROUPS - 1))
    groups.append(Mos(x, 40.0, FINGER_W, M1_GROUP_FINGERS, dummies=dummies))
    x = groups[-1].strips[-1].right + 1.1
    if index < M1_GROUPS - 1:
        fingers = MB_SERIES * MB_STRINGS // (M1_GROUPS - 1)
        strings.append(Mos(x, 40.0, FINGER_W, fingers, series=MB_SERIES))
        x = strings[-1].strips[-1].right + 1.1
left, right = groups[0], groups[-1]

# cex and the parts beside it follow the right end of the row
cex_x = max(150.0, right.strips[-1].right + 3.6)
for group in groups:
    via(group.source.left, group.source.bottom, group.source.right, group.source.top, 1, 3)
    strap = group.drain_strap()
    via(strap.left, strap.bottom, strap.right, strap.top, 2, 4)
    gate = group.gate
    rect(METAL[2], gate.left, gate.bottom, gate.right, 48.5)
    cuts(1, gate.left, gate.bottom, gate.right, gate.top)
    via(gate.left, 45.5, gate.right, 48.5, 2, 6)

# src, gate and m1 drain
rect(METAL[3], left.source.left, 37.5, cex_x - 0.55, 39.7)
via(cex_x - 2.8, 37.5, cex_x - 0.55, 39.7, 3, 5)
place("cmim", {"w": f"{CEX}u", "l": f"{CEX}u"}, cex_x, 36.0)
rect(METAL[6], left.gate.left, 45.5, cex_x + 1.5, 48.5)
rect(METAL[4], left.source.left, 40.3, right.source.right, 43.45)
rect(METAL[4], 121.0, 38.9, left.source.left + 1.0, 43.45)
rect(METAL[4], m2.source.left, 38.9, 121.0, 39.7)
via(m2.source.left, m2.source.bottom, m2.source.right, m2.source.top, 1, 4)

# mirror strings: drains on metal3 above the row, gates up on metal2, sources down to rmb
for block in strings:
    drain = block.drain_strap()
    via(drain.left, drain.bottom, drain.right, drain.top, 2, 3)
    rect(METAL[3], drain.left, drain.bottom, drain.right, 45.1)
    riser = block.gate.right - 0.36
    via(riser, block.gate.bottom, riser + 0.3, block.gate.top, 1, 2)
    rect(METAL[2], riser, block.gate.bottom, riser + 0.3, 55.5)
    riser = block.source.left + 0.1
    via(riser, block.source.bottom, riser + 0.3, block.source.top, 1, 2)
    rect(METAL[2], riser, 35.13, riser + 0.3, block.source.top)
first = strings[0].drain_strap()
rect(METAL[3], first.left, 44.4, strings[-1].drains[-1].center().x + 0.145, 45.1)
rect(METAL[3], first.left, 44.4, first.left + 0.8, 54.1)
rect(METAL[2], strings[0].source.left + 0.1, 35.13, strings[-1].source.left + 0.4, 35.43)

# rmb under the first block, its near head under the sources' metal2 at 35.13 to 35.43,
# its far head on the tank's bottom plate
rmb_x = strings[0].source.left
rmb_y = 35.0 - RMB_L
place("rppd", {"w": f"{RMB_W}u", "l": f"{RMB_L}u"}, rmb_x, rmb_y)
rect(CUT[1], rmb_x + RMB_W / 2 - 0.095, 35.185, rmb_x + RMB_W / 2 + 0.095, 35.375)
rect(METAL[5], rmb_x - 0.3, CTANK - 0.5, rmb_x + RMB_W + 0.3, rmb_y - 0.13)
via(rmb_x, 32.3, rmb_x + RMB_W, rmb_y - 0.13, 1, 5)

# substrate tie for the right part of the row, on metal5 from the tank's bottom plate
tie_x = strings[-1].strips[-1].right + 1.0
ptap(tie_x, 35.4)
via(tie_x - 0.2, 35.2, tie_x + 0.98, 36.38, 1, 5)
rect(METAL[5], 142.0, 29.9, tie_x + 0.98, 31.1)
rect(METAL[5], tie_x - 0.2, 29.9, tie_x + 0.98, 36.38)

# replica of m2, gate to the cascode gate
m2r = Mos(113.0, 48.0, M2R_W, 1, gate_top=False)
rect(METAL[1], 113.3, m2.gate.bottom, 113.6, m2r.gate.top)
rect(METAL[1], m2.gate.right, m2.gate.bottom, 122.0, m2.gate.top)
rect(METAL[1], 121.5, m2.gate.bottom, 122.0, 56.8)
via(120.9, 55.0, 122.6, 56.8, 1, 6)
rect(METAL[6], 120.9, 55.0, 122.6, 61.0)
place("rhigh", {"w": "0.5u", "l": f"{RCG_L}u"}, 123.0, 50.0)
rect(METAL[1], 121.5, 50.0 + RCG_L + 0.15, 123.48, 50.0 + RCG_L + 0.41)

# mirror_drain on metal3: m2r source, mb drain, mq gate
rect(METAL[1], 111.9, m2r.source.bottom, m2r.source.left, m2r.source.top)
via(111.9, m2r.source.bottom, 112.6, m2r.source.top, 1, 3)
rect(METAL[3], 111.9, m2r.source.bottom, 138.8, m2r.source.top)

# ibias on metal2: m2r drain, mq source and well
m2r_drain = m2r.drain_strap()
rect(METAL[2], m2r_drain.left, m2r_drain.bottom, m2r_drain.right, 57.7)
rect(METAL[2], m2r_drain.left, 57.2, 142.7, 57.7)
via(142.2, 57.2, 142.7, 57.7, 2, 3)
rect(METAL[3], 142.2, 49.9, 142.7, 57.7)

# md, a long diode from mirror_gate to vss
md = Mos(127.0, 51.0, MD_W, 1, length=MD_L)
md_drain = md.drains[0]
rect(METAL[1], md_drain.center().x - 0.145, 51.5, md_drain.center().x + 0.145, md.gate.top)
rect(METAL[1], md.gate.right, md.gate.bottom, md_drain.center().x + 0.145, md.gate.top)
rect(METAL[2], md_drain.center().x - 0.145, 51.0, md_drain.center().x + 0.145, 55.5)
rect(METAL[1], 125.3, md.source.bottom, md.source.left, md.source.top)
via(125.3, md.source.bottom, 126.3, md.source.top, 1, 5)
rect(METAL[5], 125.3, md.source.bottom, 126.3, 60.0)
tie = ptap(128.0, 48.9)
rect(METAL[1], tie[0], tie[3], tie[2], md.source.bottom)

# mq, pmos level shift in its own well tied to ibias
mq = Mos(139.0, 51.0, MQ_W, 1, model="pmos")
place("ntap1", {"w": "1u", "l": "1u"}, 140.7, 49.8)
rect((31, 0), 138.69, 49.56, 141.94, 52.31)
rect(METAL[1], mq.source.right, mq.source.bottom, 142.7, mq.source.top)
via(142.2, mq.source.bottom, 142.7, mq.source.top, 1, 3)
rect(METAL[1], 138.3, mq.gate.bottom, mq.gate.left, mq.gate.top)
via(138.3, mq.gate.bottom, 138.8, mq.gate.top, 1, 3)
rect(METAL[3], 138.3, mq.gate.bottom, 138.8, m2r.source.top)
mq_drain = mq.drain_strap()
rect(METAL[2], mq_drain.left, mq_drain.bottom, mq_drain.right, 55.5)

# mirror_gate on metal2: md, mq drain, mb gate, rg, cgate
rg_x = cex_x - 3.0
rect(METAL[2], md_drain.center().x - 0.145, 55.0, cex_x - 2.1, 55.5)
place("rhigh", {"w": "0.5u", "l": f"{RG_L}u"}, rg_x, 50.0)
rect(METAL[2], rg_x, 55.0, rg_x + 0.5, 50.0 + RG_L + 0.41)
rect(CUT[1], rg_x + 0.155, 50.0 + RG_L + 0.185, rg_x + 0.345, 50.0 + RG_L + 0.375)
via(rg_x - 0.2, 47.0, rg_x + 1.6, 49.65, 1, 6)
via(cex_x - 3.8, 54.5, cex_x - 2.1, 56.2, 2, 6)
rect(METAL[6], cex_x - 3.8, 54.5, cex_x - 2.1, 72.0)
rect(METAL[6], cex_x - 3.8, 70.3, cex_x + 1.5, 72.0)
place("cmim", {"w": f"{CGATE}u", "l": f"{CGATE}u"}, cex_x, 69.0)

# cascode gate capacitor on vss, and rz between it and the bottom plate of cgate
place("cmim", {"w": f"{CCG}u", "l": f"{CCG}u"}, 112.0, 60.0)
rz_x, rz_y = cex_x - 12.0, 80.0
place("rhigh", {"w": "0.5u", "l": f"{RZ_L}u"}, rz_x, rz_y)
via(rz_x - 0.2, rz_y - 2.4, rz_x + 1.6, rz_y - 0.35, 1, 5)
rect(METAL[5], 138.0, rz_y - 2.4, rz_x + 1.6, rz_y - 0.35)
via(rz_x - 0.2, rz_y + RZ_L + 0.35, rz_x + 1.6, rz_y + RZ_L + 2.4, 1, 5)
rect(METAL[5], rz_x - 0.2, rz_y + RZ_L + 0.35, cex_x, rz_y + RZ_L + 2.4)

# cascode bias, between the cascode gate capacitor and cgate, with the pmos mirror below
# the row of the tap and the diode stack
copy_y, tap_y = 59.0, 66.0

# pmos mirror in one well, sources and ntap on vdd
copy_out = Mos(146.0, copy_y, COPY_W, 1, length=COPY_L, model="pmos")
copy_diode = Mos(149.5, copy_y, COPY_W, 1, length=COPY_L, model="pmos")
place("ntap1", {"w": "1u", "l": "1u"}, 152.0, copy_y)
rect((31, 0), 145.69, copy_y - 0.31, 153.24, copy_y + COPY_W + 0.31)
rect(METAL[1], copy_out.source.left, copy_out.source.bottom, 152.92, copy_out.source.top)
rect(METAL[1], 152.08, copy_out.source.top - 0.4, 152.92, copy_y + 0.03)
rect(METAL[1], copy_out.gate.left, copy_out.gate.bottom, copy_diode.gate.right, copy_out.gate.top)
copy_drain = copy_diode.drains[0].center().x
rect(METAL[1], copy_drain - 0.145, copy_y + COPY_W, copy_drain + 0.145, copy_diode.gate.top)
rect(METAL[1], copy_diode.gate.right, copy_diode.gate.bottom, copy_drain + 0.145, copy_diode.gate.top)

# tap from mirror_gate, its drain down to the diode of the mirror
tap = Mos(142.5, tap_y, TAP_W, 1, length=TAP_L, gate_top=False)
assert abs(tap.drains[0].center().x - copy_drain) < 0.01
rect(METAL[2], copy_drain - 0.145, copy_y, copy_drain + 0.145, tap_y + TAP_W)
via(143.3, tap.gate.bottom, 143.8, tap.gate.top, 1, 2)
rect(METAL[2], 143.3, 55.0, 143.6, tap.gate.top)
via(tap.source.left, tap.source.bottom, 143.2, tap.source.top, 1, 5)
rect(METAL[5], 138.0, tap.source.bottom, 143.2, tap.source.top)

# diode stack, mc_0 on mc_1, each a string of three fingers with its drain on the gate bar
stack_top = Mos(153.3, tap_y, STACK_W, STACK_SERIES, series=STACK_SERIES, gate_top=False)
stack_bottom = Mos(155.6, tap_y, STACK_W, STACK_SERIES, series=STACK_SERIES, gate_top=False)
for diode in (stack_top, stack_bottom):
    drain = diode.drains[0].center().x
    rect(METAL[1], drain - 0.145, diode.gate.bottom, drain + 0.145, tap_y + 0.3)
    rect(METAL[1], diode.gate.right, diode.gate.bottom, drain + 0.145, diode.gate.top)

# cascode_mid on metal2 over the row, from the top string's sources to the bottom string's drain
mid = stack_bottom.drains[0].center().x
mid_left, mid_right = stack_top.source.left + 0.03, stack_top.source.left + 0.63
via(mid_left, stack_top.source.bottom, mid_right, stack_top.source.top, 1, 2)
rect(METAL[2], mid_left, stack_top.source.bottom, mid_right, 69.2)
rect(METAL[2], mid_left, 68.9, mid + 0.145, 69.2)
rect(METAL[2], mid - 0.145, tap_y + 0.3, mid + 0.145, 69.2)

# bottom string's sources, with a substrate tie, up to the vss bar of rz
vss_left, vss_right = stack_bottom.source.left, stack_bottom.source.left + 0.83
via(vss_left, stack_bottom.source.bottom, vss_right, stack_bottom.source.top, 1, 5)
rect(METAL[5], vss_left, stack_bottom.source.bottom, vss_right, 77.6)
tie = ptap(156.6, 69.0)
rect(METAL[1], tie[0], stack_bottom.source.top, tie[2], tie[1])

# cascode_bias on metal4: mirror output, stack top, and down to the far head of rcg
bias_lo, bias_hi = 62.7, 63.0
out_drain = copy_out.drains[0].center().x
top_drain = stack_top.drains[0].center().x
rect(METAL[2], out_drain - 0.145, copy_y, out_drain + 0.145, bias_hi + 0.1)
rect(METAL[2], top_drain - 0.145, bias_lo - 0.1, top_drain + 0.145, tap_y + STACK_W - 0.3)
for drain in (out_drain, top_drain):
    via(drain - 0.25, bias_lo - 0.1, drain + 0.25, bias_hi + 0.1, 2, 4)
rect(METAL[4], 144.0, bias_lo, top_drain + 0.25, bias_hi)
rect(METAL[4], 144.0, 48.9, 144.3, bias_hi)
rect(METAL[4], 123.0, 48.9, 144.3, 49.2)
rect(METAL[1], 123.02, 48.8, 123.48, 50.0 - 0.15)
via(123.0, 48.8, 123.6, 49.4, 1, 4)

# ports
label("gate", 6, 126.0, 45.5, 130.0, 48.5)
label("src", 3, 140.0, 37.5, 142.0, 39.7)
label("out", 6, spine, 30.0, spine + 4.0, 34.0)
label("vdd", 1, 147.7, copy_out.source.bottom, 149.5, copy_out.source.top)
label("ibias", 2, 120.0, 57.2, 121.0, 57.7)
for net in BUS:
    depth = 1.0 + 0.8 * BUS.index(net)
    label(net, 3, -12.0, -depth - 0.4, -11.0, -depth)

out = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds", "lna_core.gds")
os.makedirs(os.path.dirname(out), exist_ok=True)
layout.write(out)
# the imports may leave a bytecode cache beside the preprocessed modules
shutil.rmtree(tempfile.tempdir)
