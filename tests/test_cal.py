import numpy as np
import pytest

from halow import cal
from halow.wrdata import ReadoutError

VDD = 1.2


def waveforms(done_edge, stop=4.7e-6, step=25e-12):
    time = np.arange(0, stop, step)
    phase = np.mod(time - cal.PERIOD / 2, cal.PERIOD)
    clock = np.where((time >= cal.PERIOD / 2) & (phase < cal.PERIOD / 2), VDD, 0.0)
    reset = np.where(time > cal.RESET, VDD, 0.0)
    done = np.zeros_like(time)
    if done_edge is not None:
        edge_time = cal.PERIOD / 2 + (done_edge + 1) * cal.PERIOD
        done = np.where(time > edge_time + 1e-9, VDD, 0.0)
    return time, clock, reset, done


@pytest.mark.parametrize("cycles", [69, 78, 80])
def test_cycle_count_of_known_search(cycles):
    assert cal.count_cycles(*waveforms(cycles), VDD) == cycles


def test_cycle_count_without_done():
    assert cal.count_cycles(*waveforms(None), VDD) == cal.NO_DONE


def test_cycle_count_past_the_run():
    time, clock, reset, done = waveforms(None, stop=6e-6)
    done = np.where(time > 5.5e-6, VDD, 0.0)
    assert cal.count_cycles(time, clock, reset, done, VDD) == cal.NO_DONE


def test_falling_edges_are_not_counted():
    time, clock, reset, done = waveforms(69)
    # the inverted clock rises half a period later, so one edge fewer falls before done
    assert cal.count_cycles(time, VDD - clock, reset, done, VDD) == 68
    edges = cal.rising_edges(time, clock, VDD / 2)
    assert np.allclose(np.diff(edges), cal.PERIOD)
    assert edges[0] == pytest.approx(cal.PERIOD / 2, abs=50e-12)


def test_reset_never_released():
    time, clock, reset, done = waveforms(69)
    with pytest.raises(ReadoutError):
        cal.count_cycles(time, clock, np.zeros_like(reset), done, VDD)


def test_tone_amplitude_of_minus_25_dbm():
    # 3.16 uW into 50 ohm is 17.8 mV peak at the matched port, twice that open-circuit
    assert cal.tone_amplitude() == pytest.approx(2 * np.sqrt(2 * 50 * 10 ** -5.5), rel=1e-6)
    assert cal.tone_amplitude(-19) == pytest.approx(2 * cal.tone_amplitude(-25), rel=0.01)
