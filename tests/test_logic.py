import shutil

import pytest

from halow import logic
from halow.wrdata import ReadoutError

FINISH = "tb.sv:280: $finish called at 3763200000 (1ps)\n"
TWO_FAILURES = (
    "fail: trial 3, chose code 5, best 7, resonance at 6.80, no offset\n"
    "fail: trial 9, hold B tracks code 5 but keeps code 4, the best so far (margin +2.10 mV)\n"
    "trials = 768\n"
    "failures = 2\n" + FINISH
)


def test_known_failures_are_counted():
    assert logic.count(0, TWO_FAILURES, "failures", "fail:") == 2


def test_clean_run_counts_zero():
    text = "trials = 768\nfailures = 0\n" + FINISH
    assert logic.count(0, text, "failures", "fail:") == 0


def test_unknown_outputs_are_counted():
    text = ("unknown: output bit 8 of {done, cal_en, strobe, track_b, track_a, code} after release at 3900.0 ns\n"
            "checks = 249\nunknown_outputs = 1\n" + FINISH)
    assert logic.count(0, text, "unknown_outputs", "unknown:") == 1


def test_missing_count_fails():
    with pytest.raises(ReadoutError):
        logic.count(0, TWO_FAILURES.replace("failures = 2\n", ""), "failures", "fail:")


def test_count_that_disagrees_with_its_lines_fails():
    with pytest.raises(ReadoutError):
        logic.count(0, TWO_FAILURES.replace("failures = 2", "failures = 0"), "failures", "fail:")


def test_garbled_count_fails():
    with pytest.raises(ReadoutError):
        logic.count(0, TWO_FAILURES.replace("failures = 2", "failures = two"), "failures", "fail:")


def test_crashed_simulator_fails():
    with pytest.raises(ReadoutError):
        logic.count(134, "trials = 768\nfailures = 0\n" + FINISH, "failures", "fail:")


def test_run_cut_short_fails():
    with pytest.raises(ReadoutError):
        logic.count(0, "trials = 768\nfailures = 0\n", "failures", "fail:")


@pytest.mark.parametrize("bench", ["logic", "reset"])
def test_search_as_committed_passes(bench, tmp_path, monkeypatch, capsys):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on the PATH")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main([bench]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == f"{logic.BENCHES[bench][1]} = 0"


@pytest.mark.parametrize("body", ['$display("failures = 0"); $fatal(1, "stopped");', "$display(1 +);"])
def test_testbench_that_stops_or_does_not_build_fails(body, tmp_path, monkeypatch):
    broken = tmp_path / "broken_tb.sv"
    broken.write_text(f"module broken_tb; initial begin {body} end endmodule\n")
    monkeypatch.setitem(logic.BENCHES, "logic", (broken, "failures", "fail:"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["logic"]) == 1
