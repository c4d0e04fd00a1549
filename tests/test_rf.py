import numpy as np
import pytest

from halow import rf, wrdata
from halow.wrdata import ReadoutError

R0, RLOAD, LSER, F0 = 50.0, 100.0, 10e-9, 900e6


def reactance(freq):
    cser = 1 / ((2 * np.pi * F0) ** 2 * LSER)
    return 2 * np.pi * freq * LSER - 1 / (2 * np.pi * freq * cser)


@pytest.fixture
def rlc(run_deck):
    folder = run_deck("rlc_port.sp")
    return wrdata.read(folder / "ac.txt"), wrdata.read(folder / "noise.txt")


def test_gain_of_series_rlc(rlc):
    ac, _ = rlc
    freq = ac["frequency"]
    expected = 20 * np.log10(RLOAD / np.hypot(RLOAD, reactance(freq)))
    gain = rf.voltage_gain_db(ac["v(out)"], ac["v(port)"])
    assert np.allclose(gain, expected, atol=1e-3)
    assert abs(rf.in_band(freq, gain).max()) < 0.01
    assert rf.in_band(freq, gain).min() == pytest.approx(expected.min(), abs=1e-3)


def test_reflection_of_series_rlc(rlc):
    ac, _ = rlc
    freq = ac["frequency"]
    z_in = RLOAD + 1j * reactance(freq)
    expected = 20 * np.log10(np.abs((z_in - R0) / (z_in + R0)))
    s11 = rf.db20(rf.input_reflection(ac["v(port)"], ac["v(src)"]))
    assert np.allclose(s11, expected, atol=1e-3)
    centre = np.argmin(np.abs(freq - F0))
    assert s11[centre] == pytest.approx(20 * np.log10(1 / 3), abs=0.02)


def test_noise_figure_of_series_rlc(rlc):
    ac, noise = rlc
    freq = ac["frequency"]
    expected = 10 * np.log10(1 + np.abs(R0 + 1j * reactance(freq)) ** 2 / (R0 * RLOAD))
    gain = ac["v(out)"] / ac["v(src)"]
    nf = rf.noise_figure_db(noise["onoise_spectrum"], gain)
    assert np.allclose(nf, expected, atol=0.01)
    centre = np.argmin(np.abs(freq - F0))
    assert nf[centre] == pytest.approx(10 * np.log10(1.5), abs=0.01)


def test_noise_figure_rejects_a_dead_path():
    with pytest.raises(ReadoutError):
        rf.noise_figure_db([1e-9], [0.0])
    with pytest.raises(ReadoutError):
        rf.noise_figure_db([-1e-9], [1.0])


def test_band_must_be_covered():
    freq = np.linspace(870e6, 930e6, 7)
    with pytest.raises(ReadoutError):
        rf.in_band(freq, freq)
    with pytest.raises(ReadoutError):
        rf.in_band(np.linspace(863e6, 920e6, 7), freq)


def test_shunt_resistor_s_parameters():
    s11, s12, s21, s22 = rf.s_from_z(50, 50, 50, 50)
    assert s11 == pytest.approx(-1 / 3)
    assert s22 == pytest.approx(-1 / 3)
    assert s21 == pytest.approx(2 / 3)
    assert s12 == pytest.approx(2 / 3)


def test_forward_and_reverse_are_not_swapped():
    s11, s12, s21, s22 = rf.s_from_z(50, 0, 100, 50)
    assert abs(s12) == pytest.approx(0)
    assert abs(s21) > 0.1


def test_mu_of_unilateral_amplifier():
    # with s12 = 0, mu is 1 / |s22|
    assert rf.stability_mu(0.5, 0.0, 5.0, 0.5) == pytest.approx(2.0)
    assert rf.stability_mu(0.5, 0.0, 5.0, 0.25) == pytest.approx(4.0)


def test_mu_of_negative_input_resistance_is_below_one():
    s11, s12, s21, s22 = rf.s_from_z(-25, 10, 200, 60)
    assert rf.stability_mu(s11, s12, s21, s22) < 1


def test_iip3_of_cubic_nonlinearity():
    a1, a3, amplitude = 10.0, -2.0, 0.01
    f1, f2 = 899e6, 901e6
    time = np.arange(0, 2e-6, 5e-12)
    x = amplitude * (np.cos(2 * np.pi * f1 * time) + np.cos(2 * np.pi * f2 * time))
    y = a1 * x + a3 * x ** 3
    fundamental = rf.tone_amplitude(time, y, f1, 0.0, 899)
    intermod = rf.tone_amplitude(time, y, 2 * f1 - f2, 0.0, 897)
    assert intermod == pytest.approx(0.75 * abs(a3) * amplitude ** 3, rel=1e-3)
    input_dbm = 10 * np.log10(amplitude ** 2 / 2 / R0 / 1e-3)
    expected = 10 * np.log10(4 / 3 * abs(a1 / a3) / 2 / R0 / 1e-3)
    assert rf.iip3_dbm(input_dbm, fundamental, intermod) == pytest.approx(expected, abs=0.05)


def test_tone_outside_the_record_fails():
    time = np.linspace(0, 1e-6, 1000)
    with pytest.raises(ReadoutError):
        rf.tone_amplitude(time, np.sin(time), 900e6, 0.5e-6, 900)


@pytest.mark.parametrize("values", [[3.0, 7.0], [7.0, 3.0]])
def test_worst_in_both_orders(values):
    assert rf.worst(values, "min") == 3.0
    assert rf.worst(values, "max") == 7.0


def test_worst_of_nothing_fails():
    with pytest.raises(ReadoutError):
        rf.worst([], "min")
    with pytest.raises(ReadoutError):
        rf.worst([1.0, float("nan")], "max")


def test_missing_and_garbled_tables(tmp_path):
    with pytest.raises(ReadoutError):
        wrdata.read(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" frequency v(out) v(out)\n 9e8 1.0 zero\n")
    with pytest.raises(ReadoutError):
        wrdata.read(garbled)
    short = tmp_path / "short.txt"
    short.write_text(" frequency v(out) v(out)\n 9e8 1.0\n")
    with pytest.raises(ReadoutError):
        wrdata.read(short)
    header_only = tmp_path / "header.txt"
    header_only.write_text(" frequency v(out)\n")
    with pytest.raises(ReadoutError):
        wrdata.read(header_only)
