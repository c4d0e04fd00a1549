import re
from pathlib import Path

import numpy as np
import pytest

from halow import model, wrdata
from halow.wrdata import ReadoutError

CODES = np.arange(16)
BIT1 = (CODES >> 1) & 1
C0, CU = 1.8e-12, 48e-15
# the one-unit fit takes up part of a bit-1 error e: its unit grows by e cov(n, b1) / var(n)
SHARE = 0.5 / 21.25


@pytest.mark.parametrize("extra", [1.0, -1.0])
def test_bit_errors_of_a_bank_with_bit_1_off_by_one_unit(extra):
    capacitances = C0 + CU * CODES + extra * CU * BIT1
    unit = 1 + extra * SHARE
    errors = model.bit_errors(capacitances)
    assert errors[1] == pytest.approx((2 + extra) / unit - 2, abs=1e-9)
    for bit in (0, 2, 3):
        assert errors[bit] == pytest.approx(2 ** bit * (1 / unit - 1), abs=1e-9)
    assert np.sign(errors[1]) == np.sign(extra)


def test_bit_errors_of_an_ideal_bank_are_zero():
    assert np.allclose(model.bit_errors(C0 + CU * CODES), 0, atol=1e-9)
    offset, unit = model.unit_law(C0 + CU * CODES)
    assert offset == pytest.approx(C0) and unit == pytest.approx(CU)


@pytest.mark.parametrize("capacitances", [np.full(15, 1e-12), np.r_[np.full(15, 1e-12), np.nan]])
def test_bit_errors_need_sixteen_finite_codes(capacitances):
    with pytest.raises(ReadoutError):
        model.bit_errors(capacitances)


def test_power_law_of_a_known_law():
    amplitudes = np.linspace(0.2, 0.23, 5)
    levels = 0.03 + 9.5 * amplitudes ** 2.15
    k, p = model.power_law(amplitudes, levels, 0.03)
    assert k == pytest.approx(9.5, rel=1e-6) and p == pytest.approx(2.15, rel=1e-6)


def test_power_law_needs_a_rise():
    with pytest.raises(ReadoutError):
        model.power_law([0.2, 0.21], [0.03, 0.4], 0.03)


def test_step_response_of_a_first_order_lag():
    time = np.linspace(0, 400e-9, 20001)
    det = np.where(time < model.TONE_START, 0.03, 0.45 - 0.42 * np.exp(-(time - model.TONE_START) / 20e-9))
    idle, level, tau = model.step_response(time, det)
    assert idle == pytest.approx(0.03) and level == pytest.approx(0.45, abs=1e-5)
    assert tau == pytest.approx(20e-9, rel=0.01)


def test_step_response_needs_the_settled_window():
    time = np.arange(0, 300e-9, 20e-12)
    with pytest.raises(ReadoutError):
        model.step_response(time, np.full_like(time, 0.1))


def test_input_network_of_a_series_rlc():
    freq = np.linspace(863e6, 930e6, 68)
    omega = 2 * np.pi * freq
    gate = 1 / (1j * omega * 1.6e-12 + 1 / 20e3)
    zin = 46 + 1j * omega * 22e-9 + gate
    r, l, c = model.input_network(freq, zin, 20e3)
    assert r == pytest.approx(46, rel=1e-4)
    assert l == pytest.approx(22e-9, rel=1e-3) and c == pytest.approx(1.6e-12, rel=1e-3)


def test_tank_fit_of_a_known_tank():
    capacitances = C0 + CU * CODES
    values = (10.0, 15e-9, 3000.0)
    freq, admittance = [], []
    for capacitance in capacitances:
        centre = 1 / (2 * np.pi * np.sqrt(values[1] * capacitance))
        sweep = np.linspace(0.95, 1.05, 41) * centre
        freq.append(sweep)
        admittance.append(1 / model.tank_impedance(sweep, values, capacitance))
    r_tank, fitted = model.tank(freq, admittance, 10.0, 15e-9)
    assert r_tank == pytest.approx(3000, rel=1e-9)
    assert np.allclose(fitted, capacitances, rtol=1e-9)


def test_tank_fit_with_the_wrong_coil_fails():
    sweep = np.linspace(0.95, 1.05, 41) * 900e6
    admittance = 1 / model.tank_impedance(sweep, (10.0, 15e-9, 3000.0), 2e-12)
    with pytest.raises(ReadoutError):
        model.tank([sweep], [admittance], 10.0, 5e-9)


@pytest.mark.parametrize("extra", [17e-15, -12e-15])
def test_detector_capacitance_from_amplitude_ratios(extra):
    values = (10.0, 15e-9, 3000.0)
    capacitances = C0 + CU * np.arange(3, 8)
    ratios = [abs(model.tank_impedance(900e6, values, c + extra)) / abs(model.tank_impedance(900e6, values, c))
              for c in capacitances]
    assert model.detector_capacitance(ratios, capacitances, values) == pytest.approx(extra, abs=0.15e-15)


@pytest.mark.parametrize("values, expected", [([0.3, -0.5], -0.5), ([-0.5, 0.3], -0.5), ([0.5, -0.3], 0.5),
                                              ([-0.3, 0.5], 0.5)])
def test_largest_keeps_the_sign(values, expected):
    assert model.largest(values) == expected


def test_largest_of_nothing_fails():
    with pytest.raises(ReadoutError):
        model.largest([])


def test_missing_tables_fail(tmp_path):
    with pytest.raises(ReadoutError):
        model.transistor_ac(tmp_path)


def test_garbled_table_fails(tmp_path):
    (tmp_path / "forward_0.txt").write_text(" frequency v(src) v(src)\n 8e8 1.0 garbled\n")
    with pytest.raises(ReadoutError):
        model.transistor_ac(tmp_path)


def test_echoed_figure_must_be_printed():
    assert model.echoed("det_0_5 = 0.4381\n", "det_0_5") == pytest.approx(0.4381)
    with pytest.raises(ReadoutError):
        model.echoed("det_0_4 = 0.4381\n", "det_0_5")


def test_miller_fit_recovers_elements_that_follow_the_tank():
    values = (10.0, 15e-9, 3000.0)
    basis = model.miller_basis(values, C0 + CU * CODES)
    elements = 1.6e-12 + 0.02e-12 * basis[:, 1] - 0.05e-12 * basis[:, 2]
    assert np.allclose(model.miller_fit(basis, elements), [1.6e-12, 0.02e-12, -0.05e-12], rtol=1e-6)
    assert basis[:, 1].max() == pytest.approx(
        max(abs(model.tank_impedance(900e6, values, C0 + CU * CODES).real)) / 1e3)


def search_table(track_a, track_b, done=1.2, code=5):
    time = np.arange(len(track_a)) * 50e-9
    table = {"time": time, "v(done)": np.r_[np.zeros(len(time) - 1), done],
             "v(track_a)": 1.2 * np.asarray(track_a, dtype=float), "v(track_b)": 1.2 * np.asarray(track_b, dtype=float)}
    table.update({f"v(c{bit})": np.full(len(time), 1.2 * ((code >> bit) & 1)) for bit in range(4)})
    return table


def test_search_code_of_a_finished_search():
    assert model.search_code(search_table([1, 1, 0, 0, 0, 1, 0], [0, 0, 0, 1, 0, 0, 0]), 1.2, "search") == 5


@pytest.mark.parametrize("track_a, track_b, done", [
    ([1, 1, 0, 0, 0, 1, 0], [0, 0, 0, 1, 0, 0, 0], 0.0),
    ([1, 1, 0, 0, 0, 1, 0], [0, 1, 0, 1, 0, 0, 0], 1.2),
    ([1, 1, 0, 0, 0, 1, 0], [0, 0, 0, 0, 0, 0, 0], 1.2),
])
def test_search_run_that_breaks_the_sequence_fails(track_a, track_b, done):
    with pytest.raises(ReadoutError):
        model.search_code(search_table(track_a, track_b, done), 1.2, "search")


CASES = Path(__file__).parent / "cases"
COILS = CASES / "model_coils"
OMEGA0 = 2 * np.pi * 900e6
LINEAR_COILS = {frozenset(("rfin", "gate")): (17e-9, OMEGA0 * 17e-9 / 8),
                frozenset(("src", "vss")): (5.7e-9, OMEGA0 * 5.7e-9 / 8),
                frozenset(("vdd", "out")): (15e-9, OMEGA0 * 15e-9 / 8)}


@pytest.mark.parametrize("text, value", [("17n", 17e-9), ("900meg", 9e8), ("2.5k", 2.5e3), ("1e-12", 1e-12),
                                         ("5.7nH", 5.7e-9), ("8", 8.0)])
def test_spice_number(text, value):
    assert model.spice_number(text) == pytest.approx(value)


def test_spice_number_rejects_an_expression():
    with pytest.raises(ReadoutError):
        model.spice_number("2*lg")


def test_coils_of_the_project():
    found = model.coils()
    assert model.coil(found, "gate", "rfin") == pytest.approx((17e-9, OMEGA0 * 17e-9 / 8))
    assert model.coil(found, "src", "vss") == pytest.approx((5.7e-9, OMEGA0 * 5.7e-9 / 8))
    assert model.coil(found, "vdd", "out") == pytest.approx((15e-9, OMEGA0 * 15e-9 / 8))


def test_coils_follow_the_cell_parameters_and_an_instance_q():
    found = model.coils(COILS / "top.sp", COILS / "coil.sp", "top")
    assert model.coil(found, "rfin", "gate") == pytest.approx((12e-9, OMEGA0 * 12e-9 / 8))
    assert model.coil(found, "src", "vss") == pytest.approx((2.2e-9, OMEGA0 * 2.2e-9 / 10))
    assert model.coil(found, "out", "vdd") == pytest.approx((9.5e-9, OMEGA0 * 9.5e-9 / 8))
    with pytest.raises(ReadoutError):
        model.coil(found, "gate", "src")


def test_coils_need_the_known_loss_law():
    with pytest.raises(ReadoutError):
        model.coils(COILS / "top.sp", COILS / "coil_fixed_loss.sp", "top")
    with pytest.raises(ReadoutError):
        model.coils(COILS / "top.sp", COILS / "coil.sp", "halow_lna")


def test_composed_blocks_match_the_whole_linear_lna(run_deck):
    folder = run_deck("model_linear_lna.sp")
    freq, core, load, port = model.block_ac(folder)
    assert core.shape == (16, len(freq), 3, 3)
    forward, tanks = model.compose(freq, core, load, port, LINEAR_COILS)
    for code in model.CODES:
        whole = wrdata.read(folder / f"forward_{code}.txt")
        assert np.allclose(forward[code]["v(out)"], whole["v(whole_out)"], rtol=1e-5)
        assert np.allclose(forward[code]["v(rfin)"], whole["v(rfin)"], rtol=1e-5)
        assert np.allclose(forward[code]["i(port)"], -whole["i(vsrc)"], rtol=1e-5)
        assert np.allclose(tanks[code][1], wrdata.read(folder / f"tank_{code}.txt")["v(whole_out)"], rtol=1e-5)
    assert model.dc_block(freq, port) == pytest.approx(15e-12, rel=1e-6)
    assert model.gate_bias(freq, core) == pytest.approx(20e3, rel=1e-4)


def test_fit_of_the_composed_linear_lna(run_deck):
    folder = run_deck("model_linear_lna.sp")
    forward, tanks = model.compose(*model.block_ac(folder), LINEAR_COILS)
    params, capacitances, amplitudes, gains = model.fit_ac(forward, tanks, LINEAR_COILS[frozenset(("vdd", "out"))], 16.0, 20e3)
    # the bank steps by 50 fF, and cgd adds to every code alike
    assert params["c_unit"] == pytest.approx(50e-15, rel=0.01)
    assert np.allclose(np.diff(capacitances), 50e-15, rtol=0.02)
    assert params["l_tank"] == 15e-9 and params["r_loss"] == 16.0
    assert np.all(amplitudes > 0) and len(gains) == 16


def test_block_tables_must_all_be_there(run_deck):
    folder = run_deck("model_linear_lna.sp")
    (folder / "blocks_src_7.txt").unlink()
    with pytest.raises(ReadoutError):
        model.block_ac(folder)


def test_channel_noise_takes_off_the_output_conductance():
    kt4 = 4 * 1.380649e-23 * 300.15
    density = np.sqrt(kt4 * (0.8 * 9e-3 + 2e-4))
    assert model.channel_noise(density, 2e-4 + 0.01j, 9e-3, 27.0) == pytest.approx(0.8, rel=1e-9)


def test_channel_noise_below_the_output_conductance_fails():
    kt4 = 4 * 1.380649e-23 * 300.15
    with pytest.raises(ReadoutError):
        model.channel_noise(np.sqrt(kt4 * 1e-4), 2e-4, 9e-3, 27.0)


def test_hold_lag_of_a_first_order_hold():
    time = np.linspace(0, 60e-9, 12001)
    held = np.where(time < model.HOLD_STEP, 0.45, 0.46 - 0.01 * np.exp(-(time - model.HOLD_STEP) / 2.6e-9))
    assert model.hold_lag(time, held) == pytest.approx(2.6e-9, rel=0.01)


def test_hold_lag_needs_a_settled_hold():
    time = np.linspace(0, 60e-9, 12001)
    held = np.where(time < model.HOLD_STEP, 0.45, 0.46 - 0.01 * np.exp(-(time - model.HOLD_STEP) / 20e-9))
    with pytest.raises(ReadoutError):
        model.hold_lag(time, held)


def test_hold_node_of_a_capacitor_with_a_leak():
    freq = 10.0 ** np.arange(8)
    impedance = 1 / (3e-12 + 2j * np.pi * freq * 1.01e-12)
    assert model.hold_node(freq, impedance) == pytest.approx((1.01e-12, 3e-12))
    with pytest.raises(ReadoutError):
        model.hold_node(freq[1:], impedance[1:])


def verilog_parameters():
    text = (Path(model.ROOT) / "model/halow_lna.va").read_text()
    return re.findall(r"parameter real (\w+)", text)


def test_every_model_parameter_has_a_source():
    names = verilog_parameters()
    assert "held_error_mv" not in names
    for name in names:
        assert model.source(name)


def test_the_card_passes_every_model_parameter():
    card = (Path(model.ROOT) / "benches/model_card.sp").read_text()
    passed = set(re.findall(r"(\w+)=\{", card))
    assert set(verilog_parameters()) <= passed


def test_a_parameter_without_a_source_fails(tmp_path):
    with pytest.raises(ReadoutError):
        model.write_params(tmp_path / "model_params.txt", {"r_tank": 5e3, "made_up": 1.0})
    model.write_params(tmp_path / "model_params.txt", {"r_tank": 5e3, "gm_re": -3e-3})
    lines = (tmp_path / "model_params.txt").read_text().splitlines()
    assert lines[1].startswith("r_tank 5000 ") and lines[2].startswith("gm_re -0.003 blocks run")


def test_gate_bias_needs_a_path_to_ground():
    freq = np.linspace(750e6, 1150e6, 401)
    core = np.zeros((16, len(freq), 3, 3), dtype=complex)
    core[:, :, 0, 0] = 1j * 2 * np.pi * freq * 1e-12
    core[:, :, 0, 1] = -core[:, :, 0, 0]
    with pytest.raises(ReadoutError):
        model.gate_bias(freq, core)
