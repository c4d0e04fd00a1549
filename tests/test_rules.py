import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import rules  # noqa: E402

LAYERS = rules.layer_map()


def write(tmp_path, shapes, name="case.gds"):
    """shapes: (layer name, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, x1, y1, x2, y2 in shapes:
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))
    path = tmp_path / name
    layout.write(str(path))
    return str(path)


def tie(x, y):
    return [("Activ", x, y, x + 0.78, y + 0.78), ("pSD", x - 0.03, y - 0.03, x + 0.81, y + 0.81)]


def names(violations):
    return sorted(rule for rule, _ in violations)


# substrate tie distance

def test_n_active_within_reach(tmp_path):
    path = write(tmp_path, tie(0, 0) + [("Activ", 2.0, 0, 19.5, 0.78)])
    assert rules.check(path) == []


def test_n_active_beyond_reach(tmp_path):
    path = write(tmp_path, tie(0, 0) + [("Activ", 2.0, 0, 21.5, 0.78)])
    found = rules.check(path)
    assert names(found) == ["LU.b"]
    box = found[0][1]
    assert box.left > 20.0 and box.right == pytest.approx(21.5)


def test_tie_reach_is_a_circle(tmp_path):
    # 15 um along each axis is 21.2 um away from the tie corner
    path = write(tmp_path, tie(0, 0) + [("Activ", 15.0 + 0.78, 15.0 + 0.78, 16.5, 16.5)])
    assert names(rules.check(path)) == ["LU.b"]
    path = write(tmp_path, tie(0, 0) + [("Activ", 13.0 + 0.78, 13.0 + 0.78, 14.0, 14.0)], "near.gds")
    assert rules.check(path) == []


def test_n_active_in_a_well_needs_no_tie(tmp_path):
    path = write(tmp_path, tie(0, 0) + [("Activ", 30.0, 0, 32.0, 1.0), ("NWell", 29.0, -1.0, 33.0, 2.0)])
    assert rules.check(path) == []


def test_tie_in_a_well_does_not_count(tmp_path):
    shapes = tie(0, 0) + [("NWell", -1.0, -1.0, 2.0, 2.0), ("Activ", 4.0, 0, 5.0, 1.0)]
    assert names(rules.check(write(tmp_path, shapes))) == ["LU.b"]


# spacing beside wide lines

def pair(layer, wide, space, run, narrow=0.2):
    return [(layer, 0, 0, run, wide), (layer, 0, wide + space, run, wide + space + narrow)]


@pytest.mark.parametrize("layer, wide, short, enough", [
    ("Metal1", 0.35, 0.20, 0.23),
    ("Metal2", 0.45, 0.22, 0.25),
    ("Metal5", 0.45, 0.22, 0.25),
])
def test_wide_line_spacing(tmp_path, layer, wide, short, enough):
    assert len(rules.check(write(tmp_path, pair(layer, wide, short, 2.0), "short.gds"))) == 1
    assert rules.check(write(tmp_path, pair(layer, wide, enough, 2.0), "enough.gds")) == []


def test_narrow_lines_keep_the_plain_space(tmp_path):
    assert rules.check(write(tmp_path, pair("Metal1", 0.28, 0.20, 2.0))) == []
    assert rules.check(write(tmp_path, pair("Metal2", 0.35, 0.22, 2.0), "m2.gds")) == []


def test_short_run_is_not_checked(tmp_path):
    assert rules.check(write(tmp_path, pair("Metal1", 0.35, 0.20, 0.9))) == []
    assert len(rules.check(write(tmp_path, pair("Metal1", 0.35, 0.20, 1.1), "long.gds"))) == 1


def test_wide_run_either_side(tmp_path):
    # the wide line above the narrow one
    shapes = [("Metal3", 0, 0, 2.0, 0.2), ("Metal3", 0, 0.42, 2.0, 0.92)]
    assert len(rules.check(write(tmp_path, shapes))) == 1


def test_very_wide_lines(tmp_path):
    shapes = pair("Metal4", 12.0, 0.5, 12.0, narrow=12.0)
    assert names(rules.check(write(tmp_path, shapes))) == ["Metal4 0.6 beside >10.0"]
    shapes = pair("Metal4", 12.0, 0.65, 12.0, narrow=12.0)
    assert rules.check(write(tmp_path, shapes, "wide.gds")) == []
    shapes = pair("Metal4", 12.0, 0.5, 8.0, narrow=12.0)
    assert rules.check(write(tmp_path, shapes, "short.gds")) == []


def test_top_metal2(tmp_path):
    assert len(rules.check(write(tmp_path, pair("TopMetal2", 6.0, 4.5, 60.0, narrow=2.0)))) == 1
    assert rules.check(write(tmp_path, pair("TopMetal2", 6.0, 5.5, 60.0, narrow=2.0), "far.gds")) == []
    assert rules.check(write(tmp_path, pair("TopMetal2", 6.0, 4.5, 40.0, narrow=2.0), "short.gds")) == []
    assert rules.check(write(tmp_path, pair("TopMetal2", 4.0, 4.5, 60.0, narrow=2.0), "thin.gds")) == []


# inputs

def run(path):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), path],
                          capture_output=True, text=True)


def test_missing_file_fails(tmp_path):
    result = run(str(tmp_path / "absent.gds"))
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02not a stream file")
    assert run(str(path)).returncode != 0


def test_violation_sets_the_exit_code(tmp_path):
    bad = write(tmp_path, tie(0, 0) + [("Activ", 2.0, 0, 21.5, 0.78)], "bad.gds")
    good = write(tmp_path, tie(0, 0) + [("Activ", 2.0, 0, 19.5, 0.78)], "good.gds")
    assert run(bad).returncode == 1
    assert run(good).returncode == 0


def test_missing_layer_map_fails(tmp_path):
    with pytest.raises(rules.RuleError):
        rules.layer_map(str(tmp_path / "nokit.lyp"))


def test_layer_numbers_from_the_kit():
    assert LAYERS["Activ"] == (1, 0)
    assert LAYERS["pSD"] == (14, 0)
    assert LAYERS["NWell"] == (31, 0)
    assert LAYERS["Metal1"] == (8, 0)
    assert LAYERS["Metal2"] == (10, 0)
    assert LAYERS["TopMetal2"] == (134, 0)
