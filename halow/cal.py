"""Calibration bench: benches/cal_transient.sp (whole circuit from reset to done, the search
in d_cosim) and benches/cal_sweep.sp (AC at every code), run at one corner with the corner's
header and cells in front. Run by signoff as a command bench."""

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
TRANSIENT = ROOT / "benches/cal_transient.sp"
SWEEP = ROOT / "benches/cal_sweep.sp"
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
PERIOD = 50e-9
RESET = 100e-9
CYCLES = 90
NO_DONE = 91
TONE_HZ = 900e6
# det is averaged over the last 5 ns before each strobe, four and a half tone periods
SETTLED_WINDOW = 5e-9
# a start from a supply and reference ramp holds reset for ten RG (Cdc + Ct) and more
STARTUP = {"startup": "1", "reset": "4.1u"}
COSIM_MODEL = re.compile(r'(\.model\s+search\s+d_cosim\s+simulation=)"[^"]*"')


def deck_text(path, header, netlist, library=None, params=None):
    """The deck with the corner's header and cells after its title line, so that the cells
    come before the fixture's own copies (ngspice keeps the first definition), the search
    library in place of the project-relative one, and parameters that override the deck's."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 2 or lines[-1].strip().lower() != ".end":
        raise ReadoutError(f"{path}: not a deck with a title line and .end")
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:-1]])
    if library is not None:
        text, found = COSIM_MODEL.subn(lambda match: f'{match[1]}"{library}"', text)
        if found != 1:
            raise ReadoutError(f"{path}: no single d_cosim model of the search")
    if params:
        text += "\n.param " + " ".join(f"{name}={value}" for name, value in params.items())
    return text + "\n.end\n"


def link_stdcells(folder, stdcells):
    """The fixture includes the standard cells by name, as a hand run finds them on its
    sourcepath, so the run folder gets a link to them."""
    link = Path(folder) / Path(stdcells).name
    link.unlink(missing_ok=True)
    link.symlink_to(stdcells)


def run_ngspice(deck, folder, log):
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / log).write_text(text)
    failed = [line for line in text.splitlines() if line.lower().startswith("error") or "aborted" in line]
    if result.returncode != 0 or failed:
        raise ReadoutError(f"ngspice failed on {deck.name}: {failed[:1] or result.returncode}, see {log}")
    return text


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


def held_errors(time, det, held, strobe, sample, vdd):
    """For each sample that starts after a strobe, the held level where sample falls less
    the mean of det over the window before the last strobe, in mV. The held level's
    tracking of the first code up to its strobe is not a sample."""
    threshold = vdd / 2
    strobes = rising_edges(time, strobe, threshold)
    if strobes.size == 0:
        raise ReadoutError("strobe never rose")
    starts = rising_edges(time, sample, threshold)
    starts = starts[starts > strobes[0]]
    ends = falling_edges(time, sample, threshold)
    if starts.size == 0:
        raise ReadoutError("no sample after a strobe")
    errors = []
    for start in starts:
        end, before = ends[ends > start], strobes[strobes < start]
        if end.size == 0:
            raise ReadoutError(f"the sample at {start * 1e9:.1f} ns never ended")
        if before[-1] - SETTLED_WINDOW < time[0]:
            raise ReadoutError(f"no settled window before the strobe at {before[-1] * 1e9:.1f} ns")
        window = np.linspace(before[-1] - SETTLED_WINDOW, before[-1], 101)
        settled = np.interp(window, time, det).mean()
        errors.append((np.interp(end[0], time, held) - settled) * 1e3)
    return np.array(errors)


def final_code(table, vdd):
    bits = [wrdata.column(table, f"v(c{bit})")[-1] > vdd / 2 for bit in range(4)]
    return sum(int(bit) << index for index, bit in enumerate(bits))


def figures(folder, vdd):
    table = wrdata.read(folder / "cal_transient.txt")
    time = wrdata.column(table, "time")
    cycles = count_cycles(time, wrdata.column(table, "v(clk)"), wrdata.column(table, "v(rst_n)"),
                          wrdata.column(table, "v(done)"), vdd)
    chosen = final_code(table, vdd)
    held = held_errors(time, wrdata.column(table, "v(xdut.det)"), wrdata.column(table, "v(xdut.held)"),
                       wrdata.column(table, "v(stb)"), wrdata.column(table, "v(smp)"), vdd)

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
        "held_error_mv": float(np.abs(held).max()),
    }


def main():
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

    params = STARTUP if os.environ.get("HALOW_STARTUP") == "1" else None
    try:
        (folder / "cal_transient.sp").write_text(deck_text(TRANSIENT, header, netlist, library, params))
        (folder / "cal_sweep.sp").write_text(deck_text(SWEEP, header, netlist))
        run_ngspice(folder / "cal_transient.sp", folder, "cal_transient.log")
        run_ngspice(folder / "cal_sweep.sp", folder, "cal_sweep.log")
        result = figures(folder, vdd)
    except ReadoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
