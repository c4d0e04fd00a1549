import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases/flow"
spec = importlib.util.spec_from_file_location("flow_script", ROOT / "flow/flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


@pytest.fixture
def case(tmp_path):
    shutil.copytree(CASES, tmp_path / "flow")
    return tmp_path / "flow"


def test_violations_of_known_reports(case):
    counts = flow.violations(case / "reports", case / "logs")
    assert counts["route_drc"] == 2
    assert counts["max_slew"] == 1
    assert counts["antenna_nets"] == 1
    assert counts["antenna_pins"] == 1
    assert sum(counts.values()) == 5


def test_clean_reports_count_zero(case):
    (case / "reports/5_route_drc.rpt").write_text("")
    (case / "reports/drt_antennas.log").write_text("")
    (case / "logs/5_2_route.json").write_text(
        '{"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0, '
        '"detailedroute__antenna__violating__pins": 0}')
    (case / "logs/6_report.json").write_text(
        '{"finish__timing__drv__max_slew": 0, "finish__timing__drv__max_cap": 0, "finish__timing__drv__max_fanout": 0}')
    assert sum(flow.violations(case / "reports", case / "logs").values()) == 0


def test_antenna_report_that_disagrees_with_the_metrics_fails(case):
    (case / "reports/drt_antennas.log").write_text("")
    with pytest.raises(flow.FlowError):
        flow.violations(case / "reports", case / "logs")


def test_route_report_that_disagrees_with_the_metrics_fails(case):
    report = case / "reports/5_route_drc.rpt"
    report.write_text(report.read_text().split("violation type: Metal2")[0])
    with pytest.raises(flow.FlowError):
        flow.violations(case / "reports", case / "logs")


@pytest.mark.parametrize("name", ["reports/5_route_drc.rpt", "reports/drt_antennas.log", "logs/6_report.json"])
def test_missing_report_fails(case, name):
    (case / name).unlink()
    with pytest.raises(flow.FlowError):
        flow.violations(case / "reports", case / "logs")


def test_missing_metric_fails(case):
    metrics = case / "logs/5_2_route.json"
    metrics.write_text(metrics.read_text().replace('"detailedroute__route__drc_errors": 2, ', ""))
    with pytest.raises(flow.FlowError):
        flow.violations(case / "reports", case / "logs")


def test_slacks_of_known_logs(case):
    assert flow.slacks((case / "timing_slow.log").read_text(), "slow") == (38.4246, 0.3447)
    assert flow.slacks((case / "timing_fast.log").read_text(), "fast") == (39.2231, -0.1131)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_takes_each_slack_from_its_own_corner(order):
    slacks = {"slow": (1.5, 0.4), "fast": (2.5, 0.2)}
    assert flow.worst({corner: slacks[corner] for corner in order}) == (1.5, 0.2)


@pytest.mark.parametrize("change", [
    ("hold_slack -0.1131\n", ""),
    ("hold_slack -0.1131", "hold_slack nan"),
    ("hold_slack -0.1131", "hold_slack INF"),
    ("check_setup end", "Warning: There are 2 unconstrained endpoints.\ncheck_setup end"),
    ("check_setup begin\n", ""),
])
def test_garbled_timing_log_fails(case, change):
    text = (case / "timing_fast.log").read_text().replace(*change)
    with pytest.raises(flow.FlowError):
        flow.slacks(text, "fast")


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst({})
