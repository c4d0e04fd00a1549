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


@pytest.mark.parametrize("cycles", [53, 69, 78, 80])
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


LATCH_DELAY = 0.6e-9


def track_sequence(levels, hold_offsets, winners=None, step=50e-12):
    """Three cycles a code: det at the code's level, the tracking hold following it for two
    cycles and keeping it plus the given offset from its strobe, in the third. The pointer
    flips after each code that wins (every code by default), so the holds alternate."""
    cycle = cal.PERIOD
    time = np.arange(0, 3 * cycle * len(levels) + cycle, step)
    det, strobe, clock = (np.zeros_like(time) for _ in range(3))
    holds, tracks = [np.zeros_like(time), np.zeros_like(time)], [np.zeros_like(time), np.zeros_like(time)]
    winners = [True] * len(levels) if winners is None else winners
    tracking = 0
    for index, (level, offset) in enumerate(zip(levels, hold_offsets)):
        start = 3 * cycle * index
        edge = start + 2 * cycle
        det[(time >= start) & (time < start + 3 * cycle)] = level
        # det dips as the latch fires, so only the window before the strobe is settled
        det[(time >= edge + LATCH_DELAY) & (time < edge + 0.5 * cycle)] = level - 0.02
        tracks[tracking][(time >= start) & (time < edge)] = VDD
        holds[tracking][(time >= start) & (time < edge)] = level
        holds[tracking][time >= edge] = level + offset
        strobe[(time >= edge) & (time < edge + cycle)] = VDD
        clock[(time >= edge + LATCH_DELAY) & (time < edge + cycle + LATCH_DELAY)] = VDD
        if winners[index]:
            tracking = 1 - tracking
    return time, det, holds, tracks, strobe, clock


def held_errors(*waveforms):
    _, settled, held = cal.strobe_levels(*waveforms)
    return cal.held_errors(settled, held)


def test_held_error_of_known_offset():
    errors = held_errors(*track_sequence([0.45, 0.46, 0.44], [-1.6e-3, 0.4e-3, 0.7e-3]), VDD)
    assert errors == pytest.approx([-1.6, 0.4, 0.7], abs=0.02)


def test_held_error_follows_the_pointer():
    # the second code loses, so hold b tracks the third code too
    sequence = track_sequence([0.45, 0.44, 0.46], [0.2e-3, -0.9e-3, 0.5e-3], winners=[True, False, True])
    assert sequence[3][1][int(7.5 * cal.PERIOD / 50e-12)] == VDD
    errors = held_errors(*sequence, VDD)
    assert errors == pytest.approx([0.2, -0.9, 0.5], abs=0.02)


@pytest.mark.parametrize("offsets", [[0.5e-3, -1.2e-3], [-1.2e-3, 0.5e-3]])
def test_held_error_worst_in_either_order(offsets):
    errors = held_errors(*track_sequence([0.45, 0.46], offsets), VDD)
    assert np.abs(errors).max() == pytest.approx(1.2, abs=0.02)


def test_held_error_without_a_strobe():
    time, det, holds, tracks, strobe, clock = track_sequence([0.45], [0.0])
    with pytest.raises(ReadoutError):
        held_errors(time, det, holds, tracks, np.zeros_like(strobe), clock, VDD)


def test_held_error_without_a_latch_clock():
    time, det, holds, tracks, strobe, clock = track_sequence([0.45], [0.0])
    with pytest.raises(ReadoutError):
        held_errors(time, det, holds, tracks, strobe, np.zeros_like(clock), VDD)


def test_held_error_with_both_holds_tracking():
    time, det, holds, tracks, strobe, clock = track_sequence([0.45, 0.46], [0.0, 0.0])
    tracks[1][:] = np.maximum(tracks[0], tracks[1])
    tracks[0][:] = tracks[1]
    with pytest.raises(ReadoutError):
        held_errors(time, det, holds, tracks, strobe, clock, VDD)


def test_held_error_with_no_hold_tracking():
    time, det, holds, tracks, strobe, clock = track_sequence([0.45], [0.0])
    with pytest.raises(ReadoutError):
        held_errors(time, det, holds, [np.zeros_like(time)] * 2, strobe, clock, VDD)


def test_tone_amplitude_of_the_deck():
    assert cal.tone_amplitude(-25) == pytest.approx(35.566e-3, rel=1e-4)
    assert cal.tone_amplitude(-22) / cal.tone_amplitude(-25) == pytest.approx(10 ** (3 / 20))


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
    for deck in (cal.OPERATING_POINT, cal.TRANSIENT, cal.SWEEP):
        text = cal.deck_text(deck, "/h.spice", "/c.spice")
        assert text.splitlines()[1] == ".include /h.spice"
    for deck in (cal.OPERATING_POINT, cal.TRANSIENT):
        assert "/lib/search.so" in cal.deck_text(deck, "/h", "/c", Path("/lib/search.so"))


def test_transient_starts_from_the_operating_point():
    operating_point = cal.deck_text(cal.OPERATING_POINT, "/h", "/c")
    transient = cal.deck_text(cal.TRANSIENT, "/h", "/c", tran_options="reltol=1e-6")
    assert f"wrnodev {cal.INITIAL}" in operating_point and "tran " not in operating_point
    assert f".include {cal.INITIAL}" in transient
    # the held operating point gives the coils their currents, which uic would start at zero
    assert "uic" not in next(line for line in transient.splitlines() if line.startswith("tran "))


def test_initial_conditions_of_a_written_point(tmp_path):
    path = tmp_path / "point.ic"
    path.write_text("* Intermediate Transient Solution\n* Recorded at simulation time: 0\n"
                    ".ic v(vdd) = 1.2\n.ic v(xdut.det) = 2.71415e-06\n.ic v(xdut.a) = 0.544236\n")
    assert cal.initial_conditions(path, free=()) == 3
    # a supply and a coil's inner node are left to the operating point
    path.write_text(path.read_text() + ".ic v(xdut.xltank.mid) = 1.2\n")
    assert cal.initial_conditions(path, free=("vdd", "xdut.xltank.mid")) == 2
    assert path.read_text().count(".ic v(") == 2 and "v(vdd)" not in path.read_text()


def test_initial_conditions_lacking_a_free_node(tmp_path):
    path = tmp_path / "point.ic"
    path.write_text(".ic v(vdd) = 1.2\n.ic v(xdut.det) = 2.71415e-06\n")
    with pytest.raises(ReadoutError):
        cal.initial_conditions(path)


def test_initial_conditions_missing_empty_or_garbled(tmp_path):
    with pytest.raises(ReadoutError):
        cal.initial_conditions(tmp_path / "missing.ic")
    (tmp_path / "empty.ic").write_text("* Intermediate Transient Solution\n")
    with pytest.raises(ReadoutError):
        cal.initial_conditions(tmp_path / "empty.ic")
    (tmp_path / "garbled.ic").write_text(".ic v(vdd) = 1.2\nerror: singular matrix\n")
    with pytest.raises(ReadoutError):
        cal.initial_conditions(tmp_path / "garbled.ic")


def test_deck_text_of_a_garbled_deck(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title line\nr1 a 0 1k\n")
    with pytest.raises(ReadoutError):
        cal.deck_text(deck, "/h.spice", "/c.spice")
    deck.write_text("title line\nr1 a 0 1k\n.end\n")
    with pytest.raises(ReadoutError):
        cal.deck_text(deck, "/h.spice", "/c.spice", Path("/lib/search.so"))


def test_strobe_levels_of_known_sequence():
    strobes, settled, held = cal.strobe_levels(*track_sequence([0.45, 0.46, 0.44], [-1e-3, 0.0, 2e-3]), VDD)
    assert strobes == pytest.approx([2 * cal.PERIOD, 5 * cal.PERIOD, 8 * cal.PERIOD], abs=100e-12)
    assert settled == pytest.approx([0.45, 0.46, 0.44], abs=1e-5)
    assert held == pytest.approx([0.449, 0.46, 0.442], abs=1e-5)


def strobe_table(path, codes, levels):
    strobes = np.arange(len(codes)) * 3 * cal.PERIOD + 2 * cal.PERIOD
    cal.write_strobes(path, strobes, np.array(codes), np.array(levels), np.array(levels))
    return cal.read_strobes(path)


@pytest.mark.parametrize("order", [1, -1])
def test_strobe_difference_in_either_order(tmp_path, order):
    reference = strobe_table(tmp_path / "a.txt", [0, 1, 2], [0.300, 0.320, 0.350][::order])
    run = strobe_table(tmp_path / "b.txt", [0, 1, 2], [0.3004, 0.3185, 0.3502][::order])
    difference = cal.compare_strobes(reference, run)
    assert difference == pytest.approx(np.array([0.4, -1.5, 0.2])[::order], abs=1e-3)
    assert cal.compare(tmp_path / "a.txt", tmp_path / "b.txt") == pytest.approx(1.5, abs=1e-3)


def test_strobe_difference_of_other_codes(tmp_path):
    reference = strobe_table(tmp_path / "a.txt", [0, 1, 2], [0.3, 0.32, 0.35])
    with pytest.raises(ReadoutError):
        cal.compare_strobes(reference, strobe_table(tmp_path / "b.txt", [0, 1, 3], [0.3, 0.32, 0.35]))
    with pytest.raises(ReadoutError):
        cal.compare_strobes(reference, strobe_table(tmp_path / "c.txt", [0, 1], [0.3, 0.32]))


def test_strobe_table_missing_or_garbled(tmp_path):
    with pytest.raises(ReadoutError):
        cal.read_strobes(tmp_path / "missing.txt")
    (tmp_path / "garbled.txt").write_text("strobe time_ns code det_mv held_mv\n0 100.0 3 x 1.0\n")
    with pytest.raises(ReadoutError):
        cal.read_strobes(tmp_path / "garbled.txt")
    (tmp_path / "short.txt").write_text("strobe time_ns code det_mv\n0 100.0 3 1.0\n")
    with pytest.raises(ReadoutError):
        cal.read_strobes(tmp_path / "short.txt")


def test_deck_text_sets_options_before_the_transient(tmp_path):
    text = cal.deck_text(cal.TRANSIENT, "/h", "/c", tran_options="reltol=1e-6")
    lines = text.splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith("tran "))
    assert lines[index - 1] == "option reltol=1e-6"
    deck = tmp_path / "deck.sp"
    deck.write_text("title line\n.control\nop\n.endc\n.end\n")
    with pytest.raises(ReadoutError):
        cal.deck_text(deck, "/h", "/c", tran_options="reltol=1e-6")


def test_compare_usage():
    assert cal.main(["compare", "only_one"]) == 2
    assert cal.main(["other"]) == 2


def test_command_folder_needs_signoff_environment(tmp_path):
    with pytest.raises(cal.SetupError, match="SIGNOFF_HEADER is not set"):
        cal.command_folder({"SIGNOFF_NETLIST": "cells.spice"})


def test_command_folder_links_the_standard_cells(tmp_path):
    stdcells = tmp_path / "pdk" / cal.STDCELLS
    environ = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice",
               "SIGNOFF_DIR": str(tmp_path), "PDK_ROOT": str(tmp_path / "pdk")}
    with pytest.raises(cal.SetupError, match="is missing"):
        cal.command_folder(environ)
    stdcells.parent.mkdir(parents=True)
    stdcells.write_text("* cells\n")
    assert cal.command_folder(environ) == ("header.spice", "cells.spice", tmp_path)
    assert (tmp_path / stdcells.name).resolve() == stdcells.resolve()
