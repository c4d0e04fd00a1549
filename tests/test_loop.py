import numpy as np
import pytest

from halow import loop
from halow.wrdata import ReadoutError

NETLIST = """\
.subckt other a b
xmb_0 a mirror_gate b b sg13_lv_nmos w=1u l=0.13u
.ends other
.subckt lna_core gate src ibias vss
xmb_0_0 d mirror_gate s vss sg13_lv_nmos w=3.75u l=0.13u
xmb_0_1 s MIRROR_GATE vss vss sg13_lv_nmos w=3.75u l=0.13u
xmq mirror_gate d ibias ibias sg13_lv_pmos w=1u l=0.13u
xmd mirror_gate mirror_gate vss vss sg13_lv_nmos w=0.5u l=4u
xrg mirror_gate gate vss rhigh w=0.5u l=6.7u
.ends lna_core
"""

EXTRACTED = """\
.subckt lna_core gate src ibias vss
X9 net_1 mirror_gate mirror_drain vss sg13_lv_nmos ad=0.7125p pd=4.13u w=3.75u l=0.13u
X52 mirror_gate gate vss rhigh l=6.7u w=0.5u b=0
X53 gate mirror_gate vss rhigh l=6.7u w=0.5u b=0
X81 mirror_gate mirror_gate vss vss sg13_lv_nmos w=0.5u l=4u
X120 mirror_gate gate_zero cap_cmim l=36u w=36u
X211 mirror_gate mirror_drain ibias ibias sg13_lv_pmos w=1u l=0.13u
.ends lna_core
"""


def test_split_moves_only_the_mirror_gates():
    text, moved = loop.split_gate(NETLIST)
    assert moved == 2
    lines = text.splitlines()
    assert lines[1].split()[2] == "mirror_gate"
    assert lines[4].split()[2] == "mirror_gate_load"
    assert lines[5].split()[2] == "mirror_gate_load"
    assert lines[6].split()[1] == "mirror_gate"
    assert lines[7].split()[1:3] == ["mirror_gate", "mirror_gate"]


def test_split_without_the_cell_fails():
    with pytest.raises(ReadoutError):
        loop.split_gate(NETLIST.replace("lna_core", "other_core"))


def test_split_without_mirror_devices_fails():
    with pytest.raises(ReadoutError):
        loop.split_gate(NETLIST.replace("d mirror_gate s", "d gate s").replace("s MIRROR_GATE", "s gate"))


def test_split_finds_extracted_devices_by_their_nets():
    text, moved = loop.split_gate(EXTRACTED)
    assert moved == 1
    lines = text.splitlines()
    assert lines[1].split()[:3] == ["X9", "net_1", "mirror_gate_load"]
    assert lines[3].split()[2] == "mirror_gate"
    assert lines[4].split()[1:3] == ["mirror_gate", "mirror_gate"]


def two_pole(freq, dc=1000.0, first=1e3, second=1e6):
    s = 2j * np.pi * freq
    return dc / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def crossing(dc, first, second):
    """Unity-gain frequency and phase margin of two real poles, solved directly."""
    x = np.logspace(0, 12, 200001)
    magnitude = dc / np.sqrt((1 + (x / first) ** 2) * (1 + (x / second) ** 2))
    unity = x[np.argmin(abs(magnitude - 1))]
    return unity, 180 - np.degrees(np.arctan(unity / first) + np.arctan(unity / second))


def test_margin_of_two_poles():
    freq = np.logspace(1, 10, 400)
    unity, margin = loop.margins(freq, two_pole(freq))
    expected_unity, expected_margin = crossing(1000.0, 1e3, 1e6)
    assert unity == pytest.approx(expected_unity, rel=0.02)
    assert margin == pytest.approx(expected_margin, abs=0.5)
    assert 45 < margin < 60


def test_margin_falls_with_a_lower_second_pole():
    freq = np.logspace(1, 10, 400)
    _, wide = loop.margins(freq, two_pole(freq, second=4e6))
    _, narrow = loop.margins(freq, two_pole(freq, second=2.5e5))
    assert wide > 70 and narrow < 30


def test_positive_feedback_gives_negative_margin():
    freq = np.logspace(1, 10, 400)
    _, margin = loop.margins(freq, -two_pole(freq))
    _, direct = loop.margins(freq, two_pole(freq))
    assert margin == pytest.approx(direct - 180, abs=1)


def test_worst_of_two_crossings_in_either_order():
    freq = np.logspace(0, 6, 601)
    magnitude = np.where(freq < 1e2, 10.0, np.where(freq < 1e4, 0.5, np.where(freq < 1e5, 3.0, 0.2)))
    phase_a = np.where(freq < 1e3, -30.0, -150.0)
    phase_b = np.where(freq < 1e3, -150.0, -30.0)
    for phase, low_margin_at in ((phase_a, 1e5), (phase_b, 1e2)):
        gain = magnitude * np.exp(1j * np.radians(phase))
        unity, margin = loop.margins(freq, gain)
        assert margin == pytest.approx(30, abs=1)
        assert unity == pytest.approx(low_margin_at, rel=0.05)


def test_gain_below_one_fails():
    freq = np.logspace(1, 10, 100)
    with pytest.raises(ReadoutError):
        loop.margins(freq, two_pole(freq, dc=0.5))


def test_gain_that_never_falls_fails():
    freq = np.logspace(1, 3, 100)
    with pytest.raises(ReadoutError):
        loop.margins(freq, two_pole(freq, dc=1e6, first=1e9, second=1e10))


def injections(gain, drive_impedance, load_impedance):
    """Both injections for a driver -gain * v(load) behind drive_impedance into load_impedance."""
    load_v = 1.0 / (1 + gain + drive_impedance / load_impedance)
    voltage = {loop.DRIVE: load_v - 1.0, loop.LOAD: load_v, loop.CURRENT: -load_v / load_impedance}
    node = 1.0 / ((1 + gain) / drive_impedance + 1 / load_impedance)
    current = {loop.DRIVE: node, loop.LOAD: node, loop.CURRENT: -node / load_impedance}
    return voltage, current


@pytest.mark.parametrize("drive_impedance, load_impedance", [(1e3, 1e5), (1e5, 1e3), (2e4 + 5e4j, 1e4 - 3e3j)])
def test_double_injection_recovers_a_loaded_loop(drive_impedance, load_impedance):
    gain = np.array([40.0, 8.0 - 6.0j, 0.3j])
    voltage, current = injections(gain, drive_impedance, load_impedance)
    expected = gain * load_impedance / (load_impedance + drive_impedance)
    assert np.allclose(loop.loop_gain(voltage, current), expected)


def test_figures_from_tables(tmp_path):
    freq = np.logspace(3, 9, 200)
    gain = two_pole(freq, dc=300.0, first=2e4, second=5e6)
    voltage, current = injections(gain, 1e4, 1e6)
    names = ["frequency", loop.DRIVE, loop.DRIVE, loop.LOAD, loop.LOAD, loop.CURRENT, loop.CURRENT]
    for name, table in (("voltage_injection.txt", voltage), ("current_injection.txt", current)):
        columns = [freq]
        for key in (loop.DRIVE, loop.LOAD, loop.CURRENT):
            value = np.broadcast_to(table[key], freq.shape)
            columns += [np.real(value), np.imag(value)]
        rows = [" ".join(names)] + [" ".join(f"{v:.12e}" for v in row) for row in np.array(columns).T]
        (tmp_path / name).write_text("\n".join(rows) + "\n")
    result = loop.figures(tmp_path)
    unity, margin = crossing(300.0 * 1e6 / (1e6 + 1e4), 2e4, 5e6)
    assert result["phase_margin_deg"] == pytest.approx(margin, abs=0.5)
    assert result["unity_gain_mhz"] == pytest.approx(unity / 1e6, rel=0.02)


def test_figures_with_a_missing_table_fail(tmp_path):
    (tmp_path / "voltage_injection.txt").write_text("frequency x\n1 2\n")
    with pytest.raises(ReadoutError):
        loop.figures(tmp_path)


def test_figures_with_a_garbled_table_fail(tmp_path):
    for name in ("voltage_injection.txt", "current_injection.txt"):
        (tmp_path / name).write_text("frequency v(a)\n1e3 nan\n")
    with pytest.raises(ReadoutError):
        loop.figures(tmp_path)
