"""Testbenches of the search in Icarus: tb/cal_search_tb.sv (logic, against a model of the
tank, detector, two holds and latch) and tb/cal_search_reset_tb.sv (reset, unknown
outputs). Run by signoff as command benches; `python3 -m halow.logic [reset]` runs one by
hand."""

import os
import re
import subprocess
import sys
from pathlib import Path

from .wrdata import ReadoutError

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl/cal_search.sv"
# bench: testbench, figure, prefix of the lines that the figure counts
BENCHES = {
    "logic": (ROOT / "tb/cal_search_tb.sv", "failures", "fail:"),
    "reset": (ROOT / "tb/cal_search_reset_tb.sv", "unknown_outputs", "unknown:"),
}
SHOWN = 40


def count(returncode, text, figure, prefix):
    """The count that the testbench printed last under figure, which must equal the number
    of its own lines with prefix; a failed run, a missing or garbled count fails."""
    if returncode != 0:
        raise ReadoutError(f"simulator exited with {returncode}")
    if "$finish called" not in text:
        raise ReadoutError("simulation did not reach $finish")
    printed = re.findall(rf"^{figure} = (\S+)\s*$", text, re.MULTILINE)
    if len(printed) != 1:
        raise ReadoutError(f"{len(printed)} lines '{figure} = N', expected one")
    if not printed[0].isdigit():
        raise ReadoutError(f"'{figure} = {printed[0]}' is not a count")
    listed = sum(line.startswith(prefix) for line in text.splitlines())
    if int(printed[0]) != listed:
        raise ReadoutError(f"{figure} = {printed[0]}, but {listed} lines start with '{prefix}'")
    return listed


def run(bench, folder):
    testbench, figure, prefix = BENCHES[bench]
    image = folder / f"{bench}.vvp"
    image.unlink(missing_ok=True)
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(RTL), str(testbench)],
                           capture_output=True, text=True)
    (folder / f"{bench}_build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0 or not image.is_file():
        raise ReadoutError(f"iverilog failed on {testbench.name}, see {bench}_build.log")

    result = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True,
                            timeout=600)
    text = result.stdout + result.stderr
    (folder / f"{bench}.log").write_text(text)
    found = count(result.returncode, text, figure, prefix)

    listed = [line for line in text.splitlines() if line.startswith(prefix)]
    for line in listed[:SHOWN]:
        print(line)
    if len(listed) > SHOWN:
        print(f"({len(listed) - SHOWN} more in {bench}.log)")
    print(f"{figure} = {found}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    bench = argv[0] if argv else "logic"
    if bench not in BENCHES or len(argv) > 1:
        print(f"usage: python3 -m halow.logic [{'|'.join(BENCHES)}]", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        run(bench, folder)
    except (ReadoutError, OSError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
