"""Offset bench: benches/offset_op.sp (the current that gives level, and the operating point
at it, at the configuration's tolerance) and benches/offset.sp (the trip point's transient
at a tenth of that tolerance, started from that operating point), run at one corner and
seed with the corner's header and cells in front. Run by signoff as a command bench."""

import os
import re
import sys
from pathlib import Path

from .cal import ReadoutError, SetupError, command_folder, deck_text, initial_conditions, run_ngspice
from .post import print_figures

ROOT = Path(__file__).resolve().parent.parent
OPERATING_POINT = ROOT / "benches/offset_op.sp"
TRANSIENT = ROOT / "benches/offset.sp"
INITIAL = "offset_op.ic"
# the deck's parameters that a row may set with at = {...}
PARAMETERS = ("level",)
FIGURES = ("vos_mv", "decision_ns")
# the operating point's det must sit on level: a calibration that missed it, or a mismatch
# drawn anew between the passes, would move the offset's reference
LEVEL_TOLERANCE = 1e-3
NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"


def printed(text, name):
    """The value that ngspice printed as 'name = value'; the last one where it printed more."""
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*{NUMBER}\s*$", text, re.MULTILINE)
    if not values:
        raise ReadoutError(f"{name} was not printed")
    return float(values[-1])


def parameters(environ, header_text=""):
    """The deck's parameters that signoff set for this run: its header's .param lines, and
    SIGNOFF_<NAME> over them. They follow the decks, whose own defaults come later than
    the header and would otherwise stand."""
    found = {}
    for name in PARAMETERS:
        values = re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", header_text, re.MULTILINE | re.IGNORECASE)
        if values:
            found[name] = values[-1]
        if f"SIGNOFF_{name.upper()}" in environ:
            found[name] = environ[f"SIGNOFF_{name.upper()}"]
    return found


def check_level(det, level):
    if abs(det - level) > LEVEL_TOLERANCE * level:
        raise ReadoutError(f"the operating point put det at {det:.6f} V, not at level {level:.6f} V")


def run(folder, header, netlist, params):
    (folder / "offset_op.sp").write_text(deck_text(OPERATING_POINT, header, netlist, params=params or None))
    (folder / INITIAL).unlink(missing_ok=True)
    text = run_ngspice(folder / "offset_op.sp", folder, "offset_op.log")
    current = printed(text, "current")
    check_level(printed(text, "det_level"), printed(text, "level_at"))
    initial_conditions(folder / INITIAL, free=())
    (folder / "offset.sp").write_text(deck_text(TRANSIENT, header, netlist,
                                                params={**params, "current": f"{current:.9g}"}))
    text = run_ngspice(folder / "offset.sp", folder, "offset.log")
    return {name: printed(text, name) for name in FIGURES}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m halow.offset", file=sys.stderr)
        return 2
    try:
        header, netlist, folder = command_folder()
    except SetupError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    try:
        result = run(folder, header, netlist, parameters(os.environ, Path(header).read_text()))
    except (ReadoutError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
