from pathlib import Path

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


def sample_sequence(levels, held_offsets, step=50e-12):
    """det at each code's level, a strobe in the third cycle of each code and a sample in
    the fourth, and held reaching its level plus the given offset by the sample's end."""
    cycle = cal.PERIOD
    time = np.arange(0, 4 * cycle * len(levels) + cycle, step)
    det, held = np.zeros_like(time), np.zeros_like(time)
    strobe, sample = np.zeros_like(time), np.zeros_like(time)
    for index, (level, offset) in enumerate(zip(levels, held_offsets)):
        start = 4 * cycle * index
        code = (time >= start) & (time < start + 4 * cycle)
        det[code] = level
        strobe[(time >= start + 2 * cycle) & (time < start + 3 * cycle)] = VDD
        sample[(time >= start + 3 * cycle) & (time < start + 4 * cycle)] = VDD
        # det dips after the strobe, so only the window before it is the settled level
        det[(time >= start + 3 * cycle) & (time < start + 3.5 * cycle)] = level - 0.02
        held[time >= start + 3 * cycle] = level + offset
    return time, det, held, strobe, sample


def test_held_error_of_known_offset():
    errors = cal.held_errors(*sample_sequence([0.45, 0.46], [-1.6e-3, 0.4e-3]), VDD)
    assert errors == pytest.approx([-1.6, 0.4], abs=0.02)


@pytest.mark.parametrize("offsets", [[0.5e-3, -1.2e-3], [-1.2e-3, 0.5e-3]])
def test_held_error_worst_in_either_order(offsets):
    errors = cal.held_errors(*sample_sequence([0.45, 0.46], offsets), VDD)
    assert np.abs(errors).max() == pytest.approx(1.2, abs=0.02)


def test_held_error_without_a_sample():
    time, det, held, strobe, sample = sample_sequence([0.45], [0.0])
    with pytest.raises(ReadoutError):
        cal.held_errors(time, det, held, strobe, np.zeros_like(sample), VDD)


def test_held_error_without_a_strobe_before_the_sample():
    time, det, held, strobe, sample = sample_sequence([0.45], [0.0])
    with pytest.raises(ReadoutError):
        cal.held_errors(time, det, held, np.zeros_like(strobe), sample, VDD)


def test_held_error_of_a_sample_that_never_ends():
    time, det, held, strobe, sample = sample_sequence([0.45], [0.0])
    sample[time > 3.5 * cal.PERIOD] = VDD
    with pytest.raises(ReadoutError):
        cal.held_errors(time, det, held, strobe, sample, VDD)


def test_deck_text_puts_header_and_cells_after_the_title(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text('title line\n.param reset=100n\n.model search d_cosim simulation="build/x.so"\n.end\n')
    text = cal.deck_text(deck, "/h.spice", "/c.spice", Path("/lib/search.so"), {"reset": "4.1u"})
    lines = text.splitlines()
    assert lines[:3] == ["title line", ".include /h.spice", ".include /c.spice"]
    assert 'simulation="/lib/search.so"' in text and "build/x.so" not in text
    # the last .param wins in ngspice, so the override stands after the deck's own
    assert lines[-2:] == [".param reset=4.1u", ".end"]


def test_deck_text_of_the_bench_decks():
    for deck in (cal.TRANSIENT, cal.SWEEP):
        text = cal.deck_text(deck, "/h.spice", "/c.spice")
        assert text.splitlines()[1] == ".include /h.spice"
    assert "/lib/search.so" in cal.deck_text(cal.TRANSIENT, "/h", "/c", Path("/lib/search.so"))


def test_deck_text_of_a_garbled_deck(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title line\nr1 a 0 1k\n")
    with pytest.raises(ReadoutError):
        cal.deck_text(deck, "/h.spice", "/c.spice")
    deck.write_text("title line\nr1 a 0 1k\n.end\n")
    with pytest.raises(ReadoutError):
        cal.deck_text(deck, "/h.spice", "/c.spice", Path("/lib/search.so"))


def test_held_error_skips_the_tracking_before_the_first_strobe():
    time, det, held, strobe, sample = sample_sequence([0.45, 0.46], [-0.3e-3, -0.6e-3])
    # the search's held level tracks the first code from the start wait up to its strobe
    sample[(time > 0.5 * cal.PERIOD) & (time < 2 * cal.PERIOD)] = VDD
    errors = cal.held_errors(time, det, held, strobe, sample, VDD)
    assert errors == pytest.approx([-0.3, -0.6], abs=0.02)
