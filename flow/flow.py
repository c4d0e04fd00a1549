"""Runs cal_search through the stock OpenROAD flow with flow/config.mk, counts the
violations that the flow reports, and times 6_final.odb with its SPEF at the slow and the
fast corner, one openroad session each, with 5% early and late derates."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow/config.mk"
SDC = ROOT / "flow/constraint.sdc"
LIBERTY = {
    "slow": "lib/sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "lib/sg13g2_stdcell_fast_1p32V_m40C.lib",
}
STAGE = "ihp-sg13g2/cal_search/base"
METRICS = {
    "route_drc": ("5_2_route.json", "detailedroute__route__drc_errors"),
    "antenna_nets": ("5_2_route.json", "detailedroute__antenna__violating__nets"),
    "antenna_pins": ("5_2_route.json", "detailedroute__antenna__violating__pins"),
    "max_slew": ("6_report.json", "finish__timing__drv__max_slew"),
    "max_cap": ("6_report.json", "finish__timing__drv__max_cap"),
    "max_fanout": ("6_report.json", "finish__timing__drv__max_fanout"),
}

TIMING = """\
read_liberty {liberty}
read_db {results}/6_final.odb
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {results}/6_final.spef
set_timing_derate -early 0.95
set_timing_derate -late 1.05
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
puts "setup_slack [format %.4f [sta::worst_slack -max]]"
puts "hold_slack [format %.4f [sta::worst_slack -min]]"
"""


class FlowError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def one_number(pattern, text, where):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{where}: {len(found)} matches of '{pattern}', expected one")
    try:
        value = float(found[0])
    except ValueError:
        raise FlowError(f"{where}: '{found[0]}' is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{where}: {value} is not finite")
    return value


def violations(reports, logs):
    """Detailed routing DRC, antenna nets and pins after routing, and the final report's
    slew, capacitance and fanout violators, from the flow's metrics."""
    metrics = {name: json.loads(read(logs / name)) for name in ("5_2_route.json", "6_report.json")}
    counts = {}
    for name, (source, key) in METRICS.items():
        if not isinstance(metrics[source].get(key), int):
            raise FlowError(f"{source}: {key} is missing or not a count")
        counts[name] = metrics[source][key]

    listed = read(reports / "5_route_drc.rpt").count("violation type:")
    if listed != counts["route_drc"]:
        raise FlowError(f"5_route_drc.rpt lists {listed} violations, 5_2_route.json {counts['route_drc']}")

    # check_antennas lists only the violators, so a clean report is empty
    antennas = read(reports / "drt_antennas.log")
    if bool(antennas.strip()) != bool(counts["antenna_nets"]):
        raise FlowError("drt_antennas.log does not agree with the antenna metrics")
    return counts


def slacks(text, where):
    """Worst setup and hold slack of one corner's log; check_setup must have printed nothing."""
    checked = re.search(r"^check_setup begin\n(.*)^check_setup end$", text, re.MULTILINE | re.DOTALL)
    if checked is None or checked[1].strip():
        raise FlowError(f"{where}: check_setup is not clean or did not run")
    return one_number(r"^setup_slack (\S+)$", text, where), one_number(r"^hold_slack (\S+)$", text, where)


def worst(corners):
    """The smallest setup and the smallest hold slack over the corners, each from its own."""
    if not corners:
        raise FlowError("no corner was timed")
    return min(setup for setup, _ in corners.values()), min(hold for _, hold in corners.values())


def time_corner(work, results, corner):
    platform = Path(os.environ["FLOW_HOME"]) / "platforms/ihp-sg13g2"
    script = work / f"timing_{corner}.tcl"
    script.write_text(TIMING.format(liberty=platform / LIBERTY[corner], results=results, sdc=SDC))
    result = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(script)],
                            cwd=work, capture_output=True, text=True, timeout=600)
    text = result.stdout + result.stderr
    (work / f"timing_{corner}.log").write_text(text)
    if result.returncode != 0 or re.search(r"^\[ERROR", text, re.MULTILINE):
        raise FlowError(f"timing at {corner} failed, see timing_{corner}.log")
    return slacks(text, f"timing_{corner}.log")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        print("error: FLOW_HOME does not hold OpenROAD-flow-scripts", file=sys.stderr)
        return 2
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/flow")).resolve()

    # every run starts from synthesis
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=2"]
    with open(work / "flow.log", "w") as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        print(f"error: the flow exited with {status}, see {work / 'flow.log'}", file=sys.stderr)
        return 1

    try:
        counts = violations(work / "reports" / STAGE, work / "logs" / STAGE)
        corners = {corner: time_corner(work, work / "results" / STAGE, corner) for corner in LIBERTY}
        setup, hold = worst(corners)
    except (FlowError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in counts.items():
        print(f"{name} = {value}")
    print(f"violations = {sum(counts.values())}")
    for corner, (corner_setup, corner_hold) in corners.items():
        print(f"setup_slack_{corner}_ns = {corner_setup:.4f}")
        print(f"hold_slack_{corner}_ns = {corner_hold:.4f}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
