import pytest

from halow import merge
from halow.wrdata import ReadoutError

FINGERS = [
    ".subckt pair a b g vss",
    "X0 a g b vss sg13_lv_nmos ad=0.57p pd=3.38u as=0.6p ps=3.5u w=3u l=0.13u pre_layout=0",
    "X1 b g a vss sg13_lv_nmos ad=0.6p pd=3.5u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0",
    "C0 a vss 1.5f",
    "X2 a g b vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=1u l=0.13u pre_layout=0",
    ".ends pair",
]


def parameters(line):
    return dict(item.split("=") for item in line.split()[6:])


def test_fingers_the_other_way_round_join_with_their_areas():
    lines, before, after = merge.merge(FINGERS)
    assert (before, after) == (3, 2)
    joined = next(line for line in lines if line.startswith("X0 "))
    assert joined.split()[1:4] == ["a", "g", "b"]
    found = parameters(joined)
    assert float(found["w"]) == pytest.approx(6e-6)
    assert found["ng"] == "2"
    # X1's source is a, so its as counts with X0's as on net b's side, and so on
    assert float(found["ad"]) == pytest.approx(0.57e-12 + 0.57e-12)
    assert float(found["as"]) == pytest.approx(0.6e-12 + 0.6e-12)
    assert float(found["pd"]) == pytest.approx(6.76e-6)
    assert "C0 a vss 1.5f" in lines and lines[0] == ".subckt pair a b g vss"


def test_other_width_or_gate_stays_apart():
    lines, before, after = merge.merge(FINGERS[:2] + [FINGERS[1].replace(" g ", " h ").replace("X0", "X5")])
    assert (before, after) == (2, 2)
    assert parameters(next(line for line in merge.merge(FINGERS)[0] if line.startswith("X2 ")))["ng"] == "1"


def test_garbled_device_fails():
    with pytest.raises(ReadoutError):
        merge.merge([".subckt p a", "X0 a g b vss sg13_lv_nmos ad=0.5p w=3u l"])
    with pytest.raises(ReadoutError):
        merge.merge([".subckt p a", "X0 a g b vss sg13_lv_nmos w=3x l=0.13u"])
    with pytest.raises(ReadoutError):
        merge.merge([".subckt p a", "X0 a g b vss sg13_lv_nmos w=3u l=0.13u m=2"])


# four single fingers of one device, and a dummy shorted on its own net
EXTRACTED = [".subckt quad d g s vss"] + [
    f"X{n} d g s vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=1u l=0.13u" for n in range(4)
] + [
    f"X{n} s s s vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=1u l=0.13u" for n in range(4, 7)
] + [".ends quad"]


def test_no_merged_device_larger_than_the_schematic_device():
    schematic = merge.sizes([
        "xm_0 d g s vss sg13_lv_nmos w=2u l=0.13u ng=2",
        "xm_1 d g s vss sg13_lv_nmos w=2u l=0.13u ng=2",
    ])
    lines, before, after = merge.merge(EXTRACTED, schematic)
    # the four fingers as two devices of two, as drawn in the schematic; the dummy whole
    assert (before, after) == (7, 3)
    widths = sorted(float(parameters(line)["w"]) for line in lines if line.startswith("X") and " g s " in line)
    assert widths == pytest.approx([2e-6, 2e-6])
    assert [parameters(line)["ng"] for line in lines if line.startswith("X4 ")] == ["3"]


def test_fingers_on_a_net_the_schematic_does_not_name_take_the_gates_smallest_device():
    schematic = merge.sizes([
        "xm_0 d g other vss sg13_lv_nmos w=3u l=0.13u ng=3",
        "xm_1 q g other vss sg13_lv_nmos w=1u l=0.13u ng=1",
    ])
    assert merge.merge(EXTRACTED, schematic)[2] == 5
    # no schematic device on that gate: every finger stays apart
    assert merge.merge(EXTRACTED, merge.sizes(["xm d h s vss sg13_lv_nmos w=4u l=0.13u ng=4"]))[2] == 5


def test_fingers_on_a_net_kept_apart_stay_as_written():
    schematic = merge.sizes(["xm d g s vss sg13_lv_nmos w=4u l=0.13u ng=4"])
    lines, before, after = merge.merge(EXTRACTED, schematic, apart=("d",))
    assert (before, after) == (7, 5)
    assert all(line in lines for line in EXTRACTED[1:5])
    assert merge.merge(EXTRACTED, schematic, apart=("g",))[2] == 5
    assert merge.merge(EXTRACTED, schematic, apart=("q",))[2] == 2


def test_missing_or_empty_netlist_fails(tmp_path):
    schematic = tmp_path / "cell.sp"
    schematic.write_text("xm d g s vss sg13_lv_nmos w=2u l=0.13u ng=2\n")
    out = str(tmp_path / "out.spice")
    assert merge.main([str(tmp_path / "missing.spice"), str(schematic), out]) == 1
    (tmp_path / "empty.spice").write_text(".subckt p a\n.ends p\n")
    assert merge.main([str(tmp_path / "empty.spice"), str(schematic), out]) == 1
    (tmp_path / "quad.spice").write_text("\n".join(EXTRACTED) + "\n")
    assert merge.main([str(tmp_path / "quad.spice"), str(tmp_path / "missing.sp"), out]) == 1
    (tmp_path / "none.sp").write_text("r1 a b 1k\n")
    assert merge.main([str(tmp_path / "quad.spice"), str(tmp_path / "none.sp"), out]) == 1
    assert merge.main([str(tmp_path / "quad.spice"), str(schematic), out]) == 0
    assert merge.main([str(tmp_path / "quad.spice"), str(schematic), out, "--apart", "d"]) == 0
    assert (tmp_path / "out.spice").read_text().count("sg13_lv_nmos") == 5
    assert merge.main(["only_one"]) == 2
