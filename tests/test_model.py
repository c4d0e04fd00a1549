import numpy as np
import pytest

from halow import model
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
    gate = 1 / (1j * omega * 1.6e-12 + 1 / model.R_BIAS)
    zin = 46 + 1j * omega * 22e-9 + gate
    r, l, c = model.input_network(freq, zin)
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
    r_coil, l_tank, r_tank, fitted = model.tank(freq, admittance)
    assert l_tank == pytest.approx(15e-9, rel=0.005)
    assert r_coil == pytest.approx(10.0, rel=0.05) and r_tank == pytest.approx(3000, rel=0.05)
    assert np.allclose(fitted, capacitances, rtol=0.005)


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
