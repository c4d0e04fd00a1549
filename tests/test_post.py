import numpy as np
import pytest

from halow import post, rf
from halow.wrdata import ReadoutError


def parallel_rlc(freq, resistance=690.0, inductance=15e-9, capacitance=2.09e-12):
    omega = 2 * np.pi * freq
    return 1 / (1 / resistance + 1j * omega * capacitance + 1 / (1j * omega * inductance))


def test_resonance_of_parallel_rlc():
    freq = np.linspace(650e6, 1150e6, 1001)
    expected = 1 / (2 * np.pi * np.sqrt(15e-9 * 2.09e-12))
    assert post.resonance(freq, parallel_rlc(freq)) == pytest.approx(expected, rel=1e-4)


def test_resonance_outside_the_sweep_fails():
    freq = np.linspace(650e6, 800e6, 301)
    with pytest.raises(ReadoutError):
        post.resonance(freq, parallel_rlc(freq))


def test_tuning_steps_touching_the_band():
    resonances = [980e6, 950e6, 925e6, 900e6, 870e6, 850e6, 820e6]
    assert post.tuning_steps(resonances) == [25e6, 25e6, 30e6, 20e6]


@pytest.mark.parametrize("gains, best", [([1.0, 3.0, 2.0], 1), ([2.0, 3.0, 1.0], 1), ([3.0, 1.0, 3.0], 0)])
def test_best_code(gains, best):
    assert post.best_code(gains) == best


def test_neighbours_at_the_ends():
    assert post.neighbours(0) == [0, 1]
    assert post.neighbours(15) == [14, 15]
    assert post.neighbours(7) == [6, 7, 8]


def write_table(path, names, columns):
    rows = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(rows) + "\n")


def test_iip3_of_cubic_output(tmp_path):
    a1, a3, amplitude = 10.0, -40.0, 0.005
    time = np.arange(0, 1.2e-6 + 5e-12, 10e-12)
    x = amplitude * (np.cos(2 * np.pi * 899e6 * time) + np.cos(2 * np.pi * 901e6 * time))
    write_table(tmp_path / "tones.txt", ["time", "v(out)"], [time, a1 * x + a3 * x ** 3])
    fundamental = a1 * amplitude
    intermod = 0.75 * abs(a3) * amplitude ** 3
    expected = post.TONE_DBM + (rf.db20(fundamental) - rf.db20(intermod)) / 2
    assert post.iip3(tmp_path)["iip3_dbm"] == pytest.approx(expected, abs=0.05)


def test_noise_needs_neighbouring_codes(tmp_path):
    with pytest.raises(ReadoutError):
        post.noise(tmp_path)
    for code in (3, 5):
        (tmp_path / f"noise_{code}.txt").write_text("frequency onoise_spectrum\n9e8 1e-9\n")
    with pytest.raises(ReadoutError):
        post.noise(tmp_path)


def test_main_fails_on_missing_tables(tmp_path, capsys):
    assert post.main(["ac", str(tmp_path)]) == 1
    assert "error" in capsys.readouterr().err
    assert post.main(["nobench"]) == 2
