import os
import shutil
import sys
import tempfile

# the PCell library writes its preprocessed modules under fixed names in the temp folder,
# so two layout builds at once must not share one
tempfile.tempdir = tempfile.mkdtemp(prefix="strongarm-")

pdk = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [pdk, os.path.join(pdk, "pycell4klayout-api/source/python")]
import klayout.db as pya  # noqa: E402

sys.modules["pya"] = pya
import sg13g2_pycell_lib  # noqa: E402,F401

# input pairs, per finger, from cells/strongarm.sp
IN_N_W, IN_N_L = 4.0, 2.0
IN_P_W, IN_P_L = 5.0, 1.0

METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0)}
CUT = {1: (19, 0), 2: (29, 0)}
POLY, CONT, NWELL = (5, 0), (6, 0), (31, 0)

GAP = 0.7                 # active to active between devices of a row
TRACK = 0.7               # metal2 track pitch in a channel
SLOT = 0.9                # metal3 riser pitch in a bus column

# nets whose two halves are drawn as mirror images, the p side on the left
PAIRS = [("inp", "inn"), ("fall_p", "fall_n"), ("rise_p", "rise_n"), ("mid_p", "mid_n"), ("out_p", "out_n"),
         ("set_b", "reset_b")]
MIRRORED = dict(PAIRS) | {n: p for p, n in PAIRS}
PORTS = ["inp", "inn", "clk", "dec", "vdd_cal", "vss"]

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("strongarm")
cache = {}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2):
    box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layout.layer(*layer)).insert(box)


def pcell(name, params):
    key = (name, tuple(sorted(params.items())))
    if key not in cache:
        cache[key] = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    return cache[key]


def shapes_of(cell, trans, layer):
    found = []
    for shape in cell.begin_shapes_rec(layout.layer(*layer)).each():
        if shape.shape().is_box() or shape.shape().is_polygon():
            found.append(shape.shape().dbbox().transformed(trans * shape.dtrans()))
    return sorted(found, key=lambda box: (box.left, box.bottom))


def cut(level, x, y):
    rect(CUT[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def label(net, level, x1, y1, x2, y2):
    rect(METAL[level], x1, y1, x2, y2)
    rect((METAL[level][0], 2), x1, y1, x2, y2)
    text = pya.DText(net, pya.DTrans(snap((x1 + x2) / 2), snap((y1 + y2) / 2)))
    top.shapes(layout.layer(METAL[level][0], 25)).insert(text)


def mos(finger_w, length, strips, gates):
    """One diffusion: strip nets left to right, and the gate net of each finger between them."""
    assert len(strips) == len(gates) + 1
    return {"w": finger_w, "l": length, "strips": strips, "gates": gates}


def tap():
    return {"tap": True}


def mirror(piece):
    if "strips" not in piece:
        return piece
    return mos(piece["w"], piece["l"], [MIRRORED.get(net, net) for net in reversed(piece["strips"])],
               [MIRRORED.get(net, net) for net in reversed(piece["gates"])])


def halves(left, middle=()):
    """A row whose outer pieces are mirror images about the centre."""
    return list(left) + list(middle) + [mirror(piece) for piece in reversed(left)]


def cell_of(model, piece):
    if "tap" in piece:
        if model == "nmos":
            return pcell("ptap1", {"w": "0.78u", "l": "0.78u"})
        return pcell("ntap1", {"w": "1u", "l": "1u"})
    count = len(piece["gates"])
    return pcell(model, {"w": f"{piece['w'] * count:.3f}u", "l": f"{piece['l']}u", "ng": count})


def active_width(cell):
    return cell.dbbox_per_layer(layout.layer(1, 0)).width()


def swapped(piece):
    """The same piece with each net of a pair renamed to its twin, for the second row of a quad."""
    if "strips" not in piece:
        return piece
    return mos(piece["w"], piece["l"], [MIRRORED.get(net, net) for net in piece["strips"]],
               [MIRRORED.get(net, net) for net in piece["gates"]])


def quad(row):
    """A pair as a cross-quad: the given row (p half left) on top, its twin (n half left) below.
    The centre line maps each row onto itself with the pair's names swapped."""
    return [(row[0], [swapped(piece) for piece in row[1]]), row]


def space(width):
    return {"space": width}


def centred(model, left, core, right):
    """A row with the mirror-image core on the centre line and single devices at both ends."""
    def width(pieces):
        return sum(active_width(cell_of(model, piece)) + GAP for piece in pieces)

    extra = width(right) - width(left)
    return model, [*left, space(max(extra, 0.0) + 0.5), *core, space(max(-extra, 0.0) + 0.5), *right]


# rows, bottom to top, each device a diffusion of its own unless shared; the logic rows
# sit side by side at the top to keep their wiring short
ROWS = [
    *quad(("nmos", [tap(), mos(2, 1.0, ["out_p", "vss", "out_n"], ["out_n", "out_p"]), tap()])),
    *quad(("nmos", [tap(), mos(2, 1.0, ["fall_p", "foot", "fall_n"], ["rise_n", "rise_p"]), tap()])),
    # the stop pair apart, each gate on its own side
    centred("nmos", [tap(), mos(2, 0.13, ["stop_n", "sink"], ["set_b"]), mos(2, 0.13, ["sink", "foot"], ["clki"])],
                     halves([mos(1, 0.13, ["vss", "mid_p"], ["clkb"]), mos(1, 0.13, ["vss", "out_p"], ["clkb"]),
                             mos(1, 0.13, ["vss", "rise_p"], ["clkb"])], [space(1.0)]),
                     [mos(1, 4.0, ["sink", "tail_n"], ["clki"]), mos(1, 0.13, ["clkb", "vss"], ["clki"]),
                      mos(2, 0.13, ["vss", "stop_n"], ["reset_b"]), tap()]),
    *quad(("nmos", [tap(), mos(IN_N_W, IN_N_L, ["tail_n", "tail_n", "fall_p", "tail_n", "fall_n", "tail_n", "tail_n"],
                               ["tail_n", "inp", "inp", "inn", "inn", "tail_n"]), tap()])),
    # dummies on the source, so the rising nodes carry no more diffusion than their own
    *quad(("pmos", halves([tap(), mos(IN_P_W, IN_P_L, ["tail_p", "tail_p", "rise_p"], ["tail_p", "inp"])],
                          [space(1.0)]))),
    centred("pmos", [tap(), mos(1, 0.13, ["vdd_cal", "tail_n"], ["clki"]), mos(1, 2.0, ["source", "tail_p"], ["clkb"])],
                     halves([mos(1, 0.13, ["vdd_cal", "fall_p"], ["clki"])], [
                         mos(2, 0.13, ["stop_p", "vdd_cal"], ["out_p"]), space(3.0),
                         mos(2, 0.13, ["source", "stop_p"], ["out_n"])]),
                     [mos(2, 0.13, ["clkb", "vdd_cal"], ["clki"]), tap()]),
    # the two halves have sources of their own, so a space on the centre line keeps the mid
    # strips clear of the crossings there
    *quad(("pmos", halves([tap(), mos(2, 1.0, ["mid_p", "out_p"], ["out_n"])], [space(1.0)]))),
    *quad(("pmos", [tap(), mos(4, 1.0, ["mid_p", "vdd_cal", "mid_n"], ["fall_p", "fall_n"]), tap()])),
    # the logic with its set half left of the output inverters and its reset half right of them
    centred("nmos", [
        tap(),
        mos(0.5, 0.13, ["done_b", "done_nm"], ["clk"]),
        mos(0.5, 0.13, ["done_nm", "vss"], ["dcd"]),
        mos(0.5, 0.13, ["done_nm", "vss"], ["done"]),
        mos(0.5, 0.13, ["done", "vss"], ["done_b"]),
        mos(1, 0.13, ["set_mid", "vss"], ["dec_b"]),
        mos(1, 0.13, ["dec", "set_mid"], ["set_b"]),
        mos(0.5, 0.13, ["dcd", "dcd_mid"], ["set_b"]),
    ], halves([mos(0.5, 0.26, ["vss", "set_b"], ["out_p"])], [space(2.0)]), [
        mos(0.5, 0.13, ["dcd_mid", "vss"], ["reset_b"]),
        mos(1, 0.13, ["dec_b", "reset_mid"], ["reset_b"]),
        mos(1, 0.13, ["reset_mid", "vss"], ["dec"]),
        mos(1, 0.13, ["clkg_b", "clkg_mid"], ["clk"]),
        mos(1, 0.13, ["clkg_mid", "vss"], ["done_b"]),
        mos(2, 0.13, ["clki", "vss"], ["clkg_b"]),
        tap(),
    ]),
    centred("pmos", [
        tap(),
        mos(0.5, 0.13, ["vdd_cal", "done_b"], ["clk"]),
        mos(1, 0.13, ["done_b", "done_pm"], ["dcd"]),
        mos(1, 0.13, ["done_pm", "vdd_cal"], ["done"]),
        mos(1, 0.13, ["vdd_cal", "done"], ["done_b"]),
        mos(1, 0.13, ["dec", "vdd_cal"], ["dec_b"]),
        mos(1, 0.13, ["vdd_cal", "dec"], ["set_b"]),
        mos(0.5, 0.13, ["vdd_cal", "dcd"], ["set_b"]),
    ], halves([mos(1.5, 0.13, ["vdd_cal", "set_b"], ["out_p"])], [space(2.0)]), [
        mos(0.5, 0.13, ["dcd", "vdd_cal"], ["reset_b"]),
        mos(1, 0.13, ["vdd_cal", "dec_b"], ["reset_b"]),
        mos(1, 0.13, ["dec_b", "vdd_cal"], ["dec"]),
        mos(1, 0.13, ["vdd_cal", "clkg_b"], ["clk"]),
        mos(1, 0.13, ["clkg_b", "vdd_cal"], ["done_b"]),
        mos(4, 0.13, ["vdd_cal", "clki"], ["clkg_b"]),
        tap(),
    ]),
]


def is_dummy(piece, finger):
    strips, gates = piece["strips"], piece["gates"]
    return strips[finger] == strips[finger + 1] == gates[finger]


def runs_of(piece):
    """Runs of fingers on one gate net, dummies left out."""
    runs, start = [], 0
    gates = piece["gates"]
    for finger in range(1, len(gates) + 1):
        if finger == len(gates) or gates[finger] != gates[start]:
            if not is_dummy(piece, start):
                runs.append((start, finger))
            start = finger
    return runs


def geometry(model, pieces, y0):
    """Each piece's cell and transformation, its strips and gates, the row centred on x = 0."""
    cells = [None if "space" in piece else cell_of(model, piece) for piece in pieces]
    width = sum(piece["space"] if cell is None else active_width(cell) for piece, cell in zip(pieces, cells))
    width += GAP * (len(cells) - 1)
    x, placed = -width / 2, []
    for piece, cell in zip(pieces, cells):
        if cell is None:
            x += piece["space"] + GAP
            continue
        active = cell.dbbox_per_layer(layout.layer(1, 0))
        trans = pya.DCplxTrans(1, 0, False, snap(x - active.left), snap(y0))
        strips, polys = [], []
        if "tap" not in piece:
            w = piece["w"]
            found = {round(b.left, 3): b for b in shapes_of(cell, trans, METAL[1]) if b.height() > w - 0.01}
            strips = [found[key] for key in sorted(found)]
            found = {round(b.left, 3): b for b in shapes_of(cell, trans, POLY)}
            polys = [found[key] for key in sorted(found)]
            assert len(strips) == len(piece["strips"]) and len(polys) == len(piece["gates"])
        placed.append((piece, cell, trans, strips, polys, pya.DBox(x, y0, x + active.width(), y0 + piece.get("w", 1.0))))
        x += active.width() + GAP
    return placed


def connections(model, placed):
    """The x of every strip stub and gate riser, by net, below and above the row."""
    supply = "vss" if model == "nmos" else "vdd_cal"
    below, above = {}, {}
    for piece, cell, trans, strips, polys, extent in placed:
        if "tap" in piece:
            metal = shapes_of(cell, trans, METAL[1])[0]
            below.setdefault(supply, []).append(metal.center().x)
            continue
        for strip, net in zip(strips, piece["strips"]):
            below.setdefault(net, []).append(strip.center().x)
        for first, last in runs_of(piece):
            above.setdefault(piece["gates"][first], []).append((polys[first].left + polys[last - 1].right) / 2)
    return below, above


# channels: below each row its strips, above it its gates
channels = []
for model, pieces in ROWS:
    channels += list(connections(model, geometry(model, pieces, 0.0)))
reach = {}
for index, nets in enumerate(channels):
    for net in nets:
        reach.setdefault(net, set()).add(index)
paired = {net: side for pair in PAIRS for side, net in enumerate(pair)}
risers = [net for net in reach if len(reach[net]) > 1 or net in PORTS]
# shared nets rise beyond the rows at both sides, the integrators' nets on the inner slots; each
# net of a pair rises over the quads beside the centre line, its twin at the mirror place
INNER = ["tail_n", "tail_p", "foot", "clki", "clkb"]
slots = {}
for net in sorted(risers, key=lambda net: INNER.index(net) if net in INNER else len(INNER)):
    if net not in paired:
        slots[net] = len(slots)
# out and set_b, which reach the logic rows, nearest the centre
for order, net in enumerate(["out_p", "set_b", "fall_p", "rise_p", "mid_p", "inp"]):
    slots[net] = slots[MIRRORED[net]] = order


def bus_xs(net):
    x = (CENTRE_BUS if net in paired else bus_x0) + SLOT * slots[net]
    side = paired.get(net)
    return [-x] if side == 0 else [x] if side == 1 else [-x, x]


def segment_gap(left, right):
    return min(right) - max(left) - 0.4 if left and right else 10.0


def plan(points, twisted):
    """Levels of one channel, 0 beside the row. A level holds a net on the left and its mirror
    image on the right, so one level serves a shared net or the two halves of a pair. Where a
    net of a pair has stubs on both sides it twists at the centre, one net of the pair on a
    metal3 jumper from its own level on the left to its twin's level on the right, the other on
    metal2 under it, whose path is the jumper's mirror image. The two take the jumper in turn
    from one twist of the pair to the next, so that neither carries the metal3 at every twist.
    Returns the segments by level, the level of each (net, side) and the twists."""
    segments, assign, twists = {}, {}, []
    nets = [net for net, xs in points.items() if len(xs) > 1 or net in risers]
    xs_of = {net: points[net] + (bus_xs(net) if net in risers else []) for net in nets}
    for net in nets:
        if net not in paired:
            segments[net] = [xs_of[net]]
            assign[(net, "L")] = assign[(net, "R")] = net
    for p, n in PAIRS:
        if p not in xs_of and n not in xs_of:
            continue
        left = {net: [x for x in xs_of.get(net, []) if x < 0] for net in (p, n)}
        right = {net: [x for x in xs_of.get(net, []) if x > 0] for net in (p, n)}
        twist = {net: bool(left[net] and right[net]) for net in (p, n)}
        upper, lower = (p, n) if twisted.count(p) % 2 == 0 else (n, p)
        if twist[upper]:
            left[upper], right[upper] = left[upper] + [-TWIST], right[upper] + [TWIST]
        if twist[lower]:
            left[lower], right[lower] = left[lower] + [0.0], right[lower] + [0.0]
        assert segment_gap(left[p], right[n]) > 0.21 and segment_gap(left[n], right[p]) > 0.21, (p, points)
        for key, other in ((p, n), (n, p)):
            if left[key] or right[other]:
                segments[key] = [xs for xs in (left[key], right[other]) if xs]
                assign[(key, "L")] = assign[(other, "R")] = key
        if twist[p] or twist[n]:
            twists.append((upper, lower, twist[upper], twist[lower]))
            twisted.append(p)
    # shared nets beside the row, each pair's two levels side by side beyond them; a twist's
    # metal2 is not the mirror image of its own, so an empty level keeps it off the shared nets
    order = [net for net in segments if net not in paired] + ([""] if twists else [])
    order += [net for pair in PAIRS for net in pair if net in segments]
    return {key: order.index(key) for key in order}, segments, assign, twists, len(order)


# row heights and positions
half_width = max(-geometry(model, pieces, 0.0)[0][5].left for model, pieces in ROWS)
bus_x0 = half_width + 1.5
CENTRE_BUS = 1.8
TWIST = 0.7

twisted = []
plans = [plan(points, twisted) for points in channels]
track_y = [dict() for _ in channels]
y = 0.0
rows_drawn = []
for index, (model, pieces) in enumerate(ROWS):
    strip_levels, gate_levels = plans[2 * index][0], plans[2 * index + 1][0]
    y += 0.9 + TRACK * (len(strip_levels) - 1) + 0.6
    for key, order in strip_levels.items():
        track_y[2 * index][key] = y - 0.9 - TRACK * order
    height = max(piece["w"] for piece in pieces if "w" in piece)
    for key, order in gate_levels.items():
        track_y[2 * index + 1][key] = y + height + 1.1 + TRACK * order
    rows_drawn.append((model, pieces, y, height))
    y += height + 1.1 + TRACK * max(len(gate_levels) - 1, 0) + 0.8


def level_y(channel, net, x):
    key = plans[channel][2].get((net, "L" if x < 0 else "R"))
    assert x != 0 or net not in paired
    return None if key is None else track_y[channel][key]


def stub(channel, net, cx, y_end):
    ty = level_y(channel, net, cx)
    if ty is None:
        return
    rect(METAL[1], cx - 0.145, ty - 0.145 if ty < y_end else ty + 0.145, cx + 0.145, y_end)
    cut(1, cx, ty)


# devices: strips down to their channel, gates up to theirs, dummies tied on their own strip
def draw_row(index, model, pieces, y0, height):
    below, above = 2 * index, 2 * index + 1
    supply = "vss" if model == "nmos" else "vdd_cal"
    placed = geometry(model, pieces, y0)
    for piece, cell, trans, strips, polys, extent in placed:
        top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        if "tap" in piece:
            metal = shapes_of(cell, trans, METAL[1])[0]
            stub(below, supply, metal.center().x, metal.bottom + 0.1)
            continue
        for strip, net in zip(strips, piece["strips"]):
            stub(below, net, strip.center().x, y0 + 0.1)
        extend = 0.1 if piece["l"] < 0.5 else 0.0
        edge = y0 + piece["w"]
        for finger in range(len(polys)):
            if is_dummy(piece, finger):
                gate = polys[finger]
                outer = strips[finger] if finger == 0 else strips[finger + 1]
                rect(POLY, gate.left, edge + 0.18, gate.right, edge + 0.56)
                rect(CONT, gate.center().x - 0.08, edge + 0.29, gate.center().x + 0.08, edge + 0.45)
                rect(METAL[1], min(outer.left, gate.left), edge + 0.23, max(outer.right, gate.right), edge + 0.53)
                rect(METAL[1], outer.left, edge - 0.1, outer.right, edge + 0.53)
        for first, last in runs_of(piece):
            x1, x2 = polys[first].left - extend, polys[last - 1].right + extend
            rect(POLY, x1, edge + 0.18, x2, edge + 0.56)
            for gate in polys[first:last]:
                cx = gate.center().x
                rect(CONT, cx - 0.08, edge + 0.29, cx + 0.08, edge + 0.45)
            rect(METAL[1], x1, edge + 0.23, x2, edge + 0.53)
            stub(above, piece["gates"][first], (x1 + x2) / 2, edge + 0.23)
    # the deck grows a buried layer 1 um inside a wide well; a margin of 1.3 um makes it cover the
    # ntap's own, so that their union leaves no notch narrower than NBL.a
    if model == "pmos":
        rect(NWELL, placed[0][5].left - 1.3, y0 - 1.3, placed[-1][5].right + 1.3, y0 + height + 1.3)


for index, (model, pieces, y0, height) in enumerate(rows_drawn):
    draw_row(index, model, pieces, y0, height)


# metal2 levels, the twists at the centre, then metal3 risers
for channel, (levels, segments, assign, twists, count) in enumerate(plans):
    for key, parts in segments.items():
        ty = track_y[channel][key]
        for xs in parts:
            # short pieces grow away from the centre line to the metal2 minimum area
            x1, x2 = min(xs) - 0.2, max(xs) + 0.2
            if x1 > 0:
                x2 = max(x2, x1 + 0.6)
            elif x2 < 0:
                x1 = min(x1, x2 - 0.6)
            rect(METAL[2], x1, ty - 0.13, x2, ty + 0.13)
    for upper, lower, upper_twists, lower_twists in twists:
        y_left, y_right = track_y[channel][upper], track_y[channel][lower]
        low, high = sorted((y_left, y_right))
        if upper_twists:
            cut(2, -TWIST, y_left)
            cut(2, TWIST, y_right)
            rect(METAL[3], -TWIST - 0.2, y_left - 0.13, 0.13, y_left + 0.13)
            rect(METAL[3], -0.13, low - 0.13, 0.13, high + 0.13)
            rect(METAL[3], -0.13, y_right - 0.13, TWIST + 0.2, y_right + 0.13)
        if lower_twists:
            rect(METAL[2], -0.13, low - 0.13, 0.13, high + 0.13)


for net in risers:
    for x in bus_xs(net):
        ys = [level_y(channel, net, x) for channel in range(len(channels)) if net in channels[channel]]
        ys = [ty for ty in ys if ty is not None]
        for ty in ys:
            cut(2, x, ty)
        rect(METAL[3], x - 0.13, min(ys) - 0.2, x + 0.13, max(ys) + 0.2)

# ports, on the top end of each riser
for net in PORTS:
    x = bus_xs(net)[0]
    ys = [level_y(channel, net, x) for channel in range(len(channels)) if net in channels[channel]]
    top_y = max(ty for ty in ys if ty is not None)
    label(net, 3, x - 0.13, top_y - 0.3, x + 0.13, top_y + 0.2)

out = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds", "strongarm.gds")
os.makedirs(os.path.dirname(out), exist_ok=True)
layout.write(out)
# the imports may leave a bytecode cache beside the preprocessed modules
shutil.rmtree(tempfile.tempdir)
