"""Calibration bench: benches/cal_op.sp (the whole circuit's operating point at the
configuration's tolerance), benches/cal_transient.sp (from that point, reset to done, the
search in d_cosim) and benches/cal_sweep.sp (AC at every code), run at one corner with the
corner's header and cells in front. Run by signoff as a command bench."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import rf, wrdata
from .post import CODES, at_frequency, best_code, print_figures
from .wrdata import ReadoutError

ROOT = Path(__file__).resolve().parent.parent
OPERATING_POINT = ROOT / "benches/cal_op.sp"
TRANSIENT = ROOT / "benches/cal_transient.sp"
INITIAL = "cal_op.ic"
# left to the transient's own operating point: the nodes that sources drive, so that each
# source carries its own current, and the coils' inner nodes, so that each coil starts
# with its dc current; held there, both currents went to the holding conductances, the
# coils started empty, and at ss_cold the first steps failed
FREE_NODES = ("vdd", "vdd_cal", "vdd_mix", "src", "clk_src", "rst_src",
              "xdut.xlg.mid", "xdut.xls.mid", "xdut.xltank.mid")
IC_NODE = re.compile(r"^\.ic v\(([^)]+)\)")
SWEEP = ROOT / "benches/cal_sweep.sp"
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
PERIOD = 50e-9
RESET = 100e-9
CYCLES = 90
NO_DONE = 91
TONE_HZ = 900e6
# det is averaged over the last 5 ns before each strobe, four and a half tone periods
SETTLED_WINDOW = 5e-9
TRACK_LEAD = 1e-9
# tone available at the port; HALOW_TONE_DBM moves it from the deck's -25 dBm outside CI
TONE_DBM = -25.0
# a start from a supply and reference ramp holds reset for ten RG (Cdc + Ct) and more
STARTUP = {"startup": "1", "reset": "4.1u"}
STROBES = "strobes.txt"
COSIM_MODEL = re.compile(r'(\.model\s+search\s+d_cosim\s+simulation=)"[^"]*"')
TRAN_LINE = re.compile(r"^[ \t]*tran\s", re.MULTILINE)


def deck_text(path, header, netlist, library=None, params=None, tran_options=None):
    """The deck with the corner's header and cells after its title line, so that the cells
    come before the fixture's own copies (ngspice keeps the first definition), the search
    library in place of the project-relative one, parameters that override the deck's, and
    simulator options set just before its one transient, after the deck's own."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 2 or lines[-1].strip().lower() != ".end":
        raise ReadoutError(f"{path}: not a deck with a title line and .end")
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:-1]])
    if library is not None:
        text, found = COSIM_MODEL.subn(lambda match: f'{match[1]}"{library}"', text)
        if found != 1:
            raise ReadoutError(f"{path}: no single d_cosim model of the search")
    if tran_options:
        text, found = TRAN_LINE.subn(lambda match: f"option {tran_options}\n{match[0]}", text)
        if found != 1:
            raise ReadoutError(f"{path}: no single tran line for the options {tran_options}")
    if params:
        text += "\n.param " + " ".join(f"{name}={value}" for name, value in params.items())
    return text + "\n.end\n"


def link_stdcells(folder, stdcells):
    """The fixture includes the standard cells by name, as a hand run finds them on its
    sourcepath, so the run folder gets a link to them."""
    link = Path(folder) / Path(stdcells).name
    link.unlink(missing_ok=True)
    link.symlink_to(stdcells)


class SetupError(Exception):
    """What a command bench needs from signoff or the kit is missing."""


def command_folder(environ=os.environ):
    """The header, netlist and run folder that signoff gives a command bench, with the
    standard cells linked into the folder."""
    try:
        header, netlist = environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise SetupError(f"{error.args[0]} is not set")
    folder = Path(environ.get("SIGNOFF_DIR", "."))
    stdcells = Path(environ.get("PDK_ROOT", "/opt/pdk"), STDCELLS)
    if not stdcells.is_file():
        raise SetupError(f"{stdcells} is missing")
    link_stdcells(folder, stdcells)
    return header, netlist, folder


def run_ngspice(deck, folder, log):
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / log).write_text(text)
    failed = [line for line in text.splitlines() if line.lower().startswith("error") or "aborted" in line]
    if result.returncode != 0 or failed:
        raise ReadoutError(f"ngspice failed on {deck.name}: {failed[:1] or result.returncode}, see {log}")
    return text


def initial_conditions(path, free=FREE_NODES):
    """Rewrites the node voltages that cal_op wrote, one .ic line each, without the free
    nodes; the transient's operating point holds every other node at them. A missing or
    empty file, or a free node that it lacks, must stop the bench. Returns the count held."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError:
        raise ReadoutError(f"{Path(path).name} is missing: the operating point wrote no node voltages")
    settings = [line for line in lines if line.startswith(".ic v(")]
    if not settings or any(not line.startswith(("*", ".ic v(")) for line in lines if line.strip()):
        raise ReadoutError(f"{Path(path).name}: not a list of .ic lines")
    node = {line: IC_NODE.match(line)[1].lower() for line in settings}
    missing = [name for name in free if name not in node.values()]
    if missing:
        raise ReadoutError(f"{Path(path).name}: no voltage for {', '.join(missing)}")
    held = [line for line in lines if node.get(line) not in free]
    Path(path).write_text("\n".join(held) + "\n")
    return len(settings) - len(free)


def rising_edges(time, values, threshold):
    above = values > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def falling_edges(time, values, threshold):
    return rising_edges(time, -values, -threshold)


def count_cycles(time, clock, reset, done, vdd, limit=CYCLES):
    """Rising clock edges from the first after reset up to the one at which done rose;
    limit + 1 where done never rose."""
    threshold = vdd / 2
    released = rising_edges(time, reset, threshold)
    if released.size == 0:
        raise ReadoutError("reset never released")
    edges = rising_edges(time, clock, threshold)
    edges = edges[edges > released[0]]
    finished = rising_edges(time, done, threshold)
    if finished.size == 0:
        return limit + 1
    counted = int(np.count_nonzero(edges <= finished[0]))
    return counted if counted <= limit else limit + 1


def strobe_levels(time, det, holds, tracks, strobe, latch_clock, vdd):
    """For each strobe, its time, the mean of det over the window before it, and the level
    of the hold whose track fell at it where the latch clock rises. holds and tracks are
    the levels and track inputs of hold A and hold B, in that order."""
    threshold = vdd / 2
    strobes = rising_edges(time, strobe, threshold)
    if strobes.size == 0:
        raise ReadoutError("strobe never rose")
    fires = rising_edges(time, latch_clock, threshold)
    settled, held = [], []
    for edge in strobes:
        fire = fires[(fires > edge) & (fires < edge + PERIOD)]
        if fire.size == 0:
            raise ReadoutError(f"the latch clock did not rise after the strobe at {edge * 1e9:.1f} ns")
        if edge - SETTLED_WINDOW < time[0]:
            raise ReadoutError(f"no settled window before the strobe at {edge * 1e9:.1f} ns")
        # the track edges fall with the strobe's, so the tracking hold is read a little before it
        tracking = [np.interp(edge - TRACK_LEAD, time, track) > threshold for track in tracks]
        if sum(tracking) != 1:
            raise ReadoutError(f"{sum(tracking)} holds tracked up to the strobe at {edge * 1e9:.1f} ns")
        hold = holds[tracking.index(True)]
        window = np.linspace(edge - SETTLED_WINDOW, edge, 101)
        settled.append(np.interp(window, time, det).mean())
        held.append(np.interp(fire[0], time, hold))
    return strobes, np.array(settled), np.array(held)


def held_errors(settled, held):
    """Each strobe's held level less det settled before it, in mV."""
    return (held - settled) * 1e3


def tone_amplitude(dbm, source_ohm=50.0):
    """Open-circuit peak of a source that makes dbm available into its own resistance."""
    watts = 1e-3 * 10 ** (dbm / 10)
    return 2 * np.sqrt(2 * source_ohm * watts)


def final_code(table, vdd):
    bits = [wrdata.column(table, f"v(c{bit})")[-1] > vdd / 2 for bit in range(4)]
    return sum(int(bit) << index for index, bit in enumerate(bits))


def codes_at(table, times, vdd):
    time = wrdata.column(table, "time")
    codes = np.zeros(len(times), dtype=int)
    for bit in range(4):
        codes += (np.interp(times, time, wrdata.column(table, f"v(c{bit})")) > vdd / 2).astype(int) << bit
    return codes


def write_strobes(path, strobes, codes, settled, held):
    rows = ["strobe time_ns code det_mv held_mv"]
    for index, (edge, code, level, kept) in enumerate(zip(strobes, codes, settled, held)):
        rows.append(f"{index} {edge * 1e9:.3f} {code} {level * 1e3:.4f} {kept * 1e3:.4f}")
    Path(path).write_text("\n".join(rows) + "\n")


def read_strobes(path):
    table = wrdata.read(path)
    for name in ("strobe", "time_ns", "code", "det_mv", "held_mv"):
        wrdata.column(table, name, path)
    return table


def compare_strobes(reference, run):
    """Per strobe, det of run less det of reference in mV; both runs must strobe the same
    codes in the same order, since a level is only comparable at the same code."""
    if len(reference["code"]) != len(run["code"]) or np.any(reference["code"] != run["code"]):
        raise ReadoutError(f"the runs strobed different codes: {reference['code'].astype(int).tolist()} "
                           f"against {run['code'].astype(int).tolist()}")
    return run["det_mv"] - reference["det_mv"]


def figures(folder, vdd, tone_dbm=TONE_DBM):
    table = wrdata.read(folder / "cal_transient.txt")
    time = wrdata.column(table, "time")
    cycles = count_cycles(time, wrdata.column(table, "v(clk)"), wrdata.column(table, "v(rst_n)"),
                          wrdata.column(table, "v(done)"), vdd)
    chosen = final_code(table, vdd)
    holds = [wrdata.column(table, "v(xdut.a)"), wrdata.column(table, "v(xdut.b)")]
    tracks = [wrdata.column(table, "v(ta)"), wrdata.column(table, "v(tb)")]
    strobes, settled, held = strobe_levels(time, wrdata.column(table, "v(xdut.det)"), holds, tracks,
                                           wrdata.column(table, "v(stb)"), wrdata.column(table, "v(xdut.latch_clk)"),
                                           vdd)
    codes = codes_at(table, strobes - TRACK_LEAD, vdd)
    write_strobes(folder / STROBES, strobes, codes, settled, held)

    sweeps, centre = {}, []
    for code in CODES:
        sweep = wrdata.read(folder / f"sweep_{code}.txt")
        freq = wrdata.column(sweep, "frequency")
        gain = rf.voltage_gain_db(wrdata.column(sweep, "v(out)"), wrdata.column(sweep, "v(rfin)"))
        sweeps[code] = (freq, gain)
        centre.append(at_frequency(freq, gain, TONE_HZ))
    freq, gain = sweeps[chosen]
    return {
        "cycles": cycles,
        "code": chosen,
        "best_code": best_code(centre),
        "code_error": abs(chosen - best_code(centre)),
        "band_gain_db": float(rf.in_band(freq, gain).min()),
        "peak_mhz": float(freq[int(np.argmax(gain))] / 1e6),
        "held_error_mv": float(np.abs(held_errors(settled, held)).max()),
        "tone_dbm": tone_dbm,
    }


def compare(reference_path, run_path):
    """Prints det at each strobe of a run beside a reference run of the same corner, and
    the largest difference."""
    reference, run = read_strobes(reference_path), read_strobes(run_path)
    difference = compare_strobes(reference, run)
    print("strobe code det_reference_mv det_run_mv difference_mv")
    for index, (code, level, value, delta) in enumerate(zip(run["code"], reference["det_mv"], run["det_mv"],
                                                             difference)):
        print(f"{index} {int(code)} {level:.3f} {value:.3f} {delta:+.3f}")
    worst = int(np.argmax(np.abs(difference)))
    print(f"worst_difference_mv = {difference[worst]:+.3f} at strobe {worst}, code {int(run['code'][worst])}")
    return float(np.abs(difference).max())


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] == "compare":
        if len(argv) != 3:
            print("usage: python3 -m halow.cal compare REFERENCE_STROBES RUN_STROBES", file=sys.stderr)
            return 2
        try:
            compare(argv[1], argv[2])
        except ReadoutError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        return 0
    if argv:
        print("usage: python3 -m halow.cal [compare REFERENCE_STROBES RUN_STROBES]", file=sys.stderr)
        return 2

    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        print(f"error: {error.args[0]} is not set", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    library = Path(os.environ.get("HALOW_COSIM", ROOT / "build/cosim/cal_search.so")).resolve()
    stdcells = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), STDCELLS)
    for needed in (library, stdcells):
        if not needed.is_file():
            print(f"error: {needed} is missing" + "; run make cosim" * (needed == library), file=sys.stderr)
            return 2

    link_stdcells(folder, stdcells)

    params = dict(STARTUP) if os.environ.get("HALOW_STARTUP") == "1" else {}
    tone_dbm = float(os.environ.get("HALOW_TONE_DBM", TONE_DBM))
    if tone_dbm != TONE_DBM:
        params["tone"] = f"{tone_amplitude(tone_dbm):.6g}"
    # solver options for convergence runs outside CI, set after the deck's own
    tran_options = os.environ.get("HALOW_TRAN_OPTIONS")
    try:
        (folder / "cal_op.sp").write_text(deck_text(OPERATING_POINT, header, netlist, library, params or None))
        (folder / "cal_transient.sp").write_text(deck_text(TRANSIENT, header, netlist, library, params or None,
                                                           tran_options))
        (folder / "cal_sweep.sp").write_text(deck_text(SWEEP, header, netlist))
        (folder / INITIAL).unlink(missing_ok=True)
        run_ngspice(folder / "cal_op.sp", folder, "cal_op.log")
        initial_conditions(folder / INITIAL)
        run_ngspice(folder / "cal_transient.sp", folder, "cal_transient.log")
        run_ngspice(folder / "cal_sweep.sp", folder, "cal_sweep.log")
        result = figures(folder, vdd, tone_dbm)
    except ReadoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
