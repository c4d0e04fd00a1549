from pathlib import Path

import pytest

from halow import offset
from halow.wrdata import ReadoutError

ROOT = Path(__file__).resolve().parent.parent

LOG = """Circuit: offset_op
current = 5.7714933211e-04
Reset re-loads circuit offset_op
det_level = 9.2999820949e-01
level_at = 9.3000000000e-01
"""


def test_printed_value():
    assert offset.printed(LOG, "current") == pytest.approx(5.7714933211e-04)
    assert offset.printed(LOG, "det_level") == pytest.approx(0.92999820949)
    assert offset.printed(LOG, "level_at") == pytest.approx(0.93)


def test_last_printed_value_stands():
    assert offset.printed("vos_mv = 1.5\nvos_mv = -0.8006\n", "vos_mv") == pytest.approx(-0.8006)


def test_missing_value_stops_the_bench():
    with pytest.raises(ReadoutError, match="vos_mv was not printed"):
        offset.printed("Error: Transient op failed, timestep too small\n", "vos_mv")


def test_name_is_not_matched_inside_another():
    with pytest.raises(ReadoutError):
        offset.printed("det_level_ref = 0.93\n", "det_level")


def test_parameters_from_signoff():
    assert offset.parameters({"SIGNOFF_LEVEL": "0.93", "SIGNOFF_VDD": "1.08"}) == {"level": "0.93"}
    assert offset.parameters({"SIGNOFF_VDD": "1.08"}) == {}


def test_parameters_from_the_header():
    header = ".temp -20\n.param vdd=1.08\n.param level=0.93\n"
    assert offset.parameters({}, header) == {"level": "0.93"}
    assert offset.parameters({"SIGNOFF_LEVEL": "0.45"}, header) == {"level": "0.45"}


def test_level_check():
    offset.check_level(0.929998, 0.93)
    with pytest.raises(ReadoutError, match="not at level"):
        offset.check_level(0.3227, 0.93)


def test_decks_share_one_circuit():
    for deck in (offset.OPERATING_POINT, offset.TRANSIENT):
        lines = deck.read_text().splitlines()
        assert ".include benches/offset_circuit.sp" in lines
        assert lines[-1] == ".end"
    assert f".include {offset.INITIAL}" in offset.TRANSIENT.read_text().splitlines()
    assert f"wrnodev {offset.INITIAL}" in offset.OPERATING_POINT.read_text().splitlines()
