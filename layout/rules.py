import math
import os
import re
import sys

import klayout.db as db

TIE_DISTANCE = 20.0

# (layer, space, wider than, run above)
WIDE_SPACING = [
    ("Metal1", 0.22, 0.3, 1.0),
    ("Metal2", 0.24, 0.39, 1.0),
    ("Metal3", 0.24, 0.39, 1.0),
    ("Metal4", 0.24, 0.39, 1.0),
    ("Metal5", 0.24, 0.39, 1.0),
    ("Metal1", 0.6, 10.0, 10.0),
    ("Metal2", 0.6, 10.0, 10.0),
    ("Metal3", 0.6, 10.0, 10.0),
    ("Metal4", 0.6, 10.0, 10.0),
    ("Metal5", 0.6, 10.0, 10.0),
    ("TopMetal2", 5.0, 5.0, 50.0),
]


class RuleError(Exception):
    pass


def layer_map(path=None):
    """Drawing layers of the kit, as {name: (layer, datatype)}."""
    if path is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise RuleError("PDK_ROOT is not set")
        path = os.path.join(root, "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    try:
        text = open(path).read()
    except OSError as error:
        raise RuleError(f"can't read the layer map: {error}")
    layers = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        name = re.search(r"<name>([^<]*)\.drawing</name>", block)
        source = re.search(r"<source>(\d+)/(\d+)", block)
        if name and source:
            layers[name.group(1)] = (int(source.group(1)), int(source.group(2)))
    for needed in ("Activ", "pSD", "NWell", "GatPoly", "Metal1", "TopMetal2"):
        if needed not in layers:
            raise RuleError(f"the layer map has no {needed}")
    return layers


def load(path):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def region(layout, top, layers, name):
    return db.Region(top.begin_shapes_rec(layout.layer(*layers[name]))).merged()


def tie_distance(layout, top, layers):
    """N+ active outside a well that lies farther than TIE_DISTANCE from every p+ tie."""
    dbu = layout.dbu
    active = region(layout, top, layers, "Activ")
    psd = region(layout, top, layers, "pSD")
    nwell = region(layout, top, layers, "NWell")
    poly = region(layout, top, layers, "GatPoly")
    n_active = active - psd - nwell
    ties = (active & psd) - nwell - poly
    # a 64-gon inside the circle, so a point counts as reached only when it surely is
    disc = db.Polygon([db.Point(round(TIE_DISTANCE / dbu * math.cos(2 * math.pi * k / 64)),
                                 round(TIE_DISTANCE / dbu * math.sin(2 * math.pi * k / 64))) for k in range(64)])
    reach = db.Region()
    for tie in ties.each():
        reach.insert(tie.minkowski_sum(disc, False))
    far = n_active - reach.merged()
    return [("LU.b", box.to_dtype(dbu)) for box in (p.bbox() for p in far.each())]


def wide_spacing(layout, top, layers, name, space, width, run):
    """Spaces under space beside parts wider than width, over a parallel run above run."""
    if name not in layers:
        raise RuleError(f"the layer map has no {name}")
    dbu = layout.dbu
    metal = region(layout, top, layers, name)
    half = round(width / 2 / dbu) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    grown = wide.sized(1)
    pairs = metal.space_check(round(space / dbu), False, db.Metrics.Projection, None,
                              round(run / dbu) + 1, None)
    found = []
    for pair in pairs.each():
        for edge in (pair.first, pair.second):
            along = db.Edges([edge]) & grown
            if along.length() > run / dbu:
                found.append((f"{name} {space} beside >{width}", pair.bbox().to_dtype(dbu)))
                break
    return found


def check(path, map_path=None):
    layers = layer_map(map_path)
    layout, top = load(path)
    violations = tie_distance(layout, top, layers)
    for name, space, width, run in WIDE_SPACING:
        violations += wide_spacing(layout, top, layers, name, space, width, run)
    return violations


def main(argv):
    if len(argv) != 2:
        print("usage: rules.py LAYOUT.gds", file=sys.stderr)
        return 2
    try:
        violations = check(argv[1])
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    for rule, box in violations:
        print(f"{rule}: {box}")
    print(f"rules: {len(violations)} violations in {argv[1]}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
