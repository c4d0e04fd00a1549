"""Calibration bench: the whole circuit as transistors, with the search logic in d_cosim,
from reset through 90 clock cycles; then AC at the chosen code and at every code.
Run by signoff as a command bench, or by hand at one corner with its header and netlist."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import rf, wrdata
from .post import CODES, at_frequency, best_code, print_figures
from .wrdata import ReadoutError

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 50e-9
RESET = 100e-9
# a start from a supply and reference ramp holds reset for ten RG (Cdc + Ct) and more
STARTUP_RESET = 4.1e-6
RAMP = "pwl(0 0 100n {value})"
CYCLES = 90
NO_DONE = 91
TONE_DBM = -25.0
TONE_HZ = 900e6
STEP = "40p"

BENCH = """\
.include {stdcells}
.include {root}/cells/coil.sp
.include {root}/cells/bench_fixture.sp
.include {root}/cells/halow_lna.sp

vsup vdd 0 {supply}
vsup_cal vdd_cal 0 {supply}
vsup_mix vdd_mix 0 {supply}
iref vdd ibias {reference}

xport src rfin 0 rf_port
xdut rfin out ibias c3 c2 c1 c0 smp stb en dec vdd vdd_cal 0 halow_lna
xmix out vdd_mix 0 mixer_load
"""

TRANSIENT = """\
calibration transient, whole circuit with the search in d_cosim
.include {header}
.include {netlist}
{bench}
* -25 dbm available at the port
vsrc src 0 dc 0 sin(0 {amplitude} {tone})

* bench clock and reset through 50 ohm, 100 ps edges
vclk clk_src 0 pulse(0 {{vdd}} {first_edge} 100p 100p {half} {period})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 {reset} 0 {reset_edge} {{vdd}})
rrst rst_src rst_n 50

aadc [clk rst_n dec] [clk_d rst_d dec_d] to_logic
.model to_logic adc_bridge in_low={{0.4*vdd}} in_high={{0.6*vdd}} rise_delay=10p fall_delay=10p
.model search d_cosim simulation="{library}"
alogic [clk_d rst_d dec_d] [done_d en_d stb_d smp_d c3_d c2_d c1_d c0_d] search
adac [done_d en_d stb_d smp_d c3_d c2_d c1_d c0_d] [done en stb smp c3 c2 c1 c0] to_pins
.model to_pins dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=100p t_fall=100p

.control
save v(clk) v(rst_n) v(done) v(c0) v(c1) v(c2) v(c3) v(en) v(det) v(held) v(dec)
* the run ends once done and the final code have settled
stop when v(done) > {settled}
tran {step} {stop} 0 {step}
set wr_singlescale
set wr_vecnames
wrdata transient.txt v(clk) v(rst_n) v(done) v(c0) v(c1) v(c2) v(c3)
.endc
.end
"""

SWEEP = """\
ac sweep at every code, calibration path off
.include {header}
.include {netlist}
{bench}
vsrc src 0 dc 0 ac 1
.include {root}/benches/static_code.sp

.control
set wr_singlescale
set wr_vecnames
let code = 0
while code < 16
  alterparam code = $&code
  reset
  set name = $&code
  ac lin 201 800meg 1000meg
  wrdata sweep_{{$name}}.txt v(rfin) v(out)
  destroy all
  let code = code + 1
end
.endc
.end
"""


def tone_amplitude(dbm=TONE_DBM, r_source=50.0):
    """Open-circuit peak voltage of a source that makes dbm available into r_source."""
    return np.sqrt(8 * r_source * 1e-3 * 10 ** (dbm / 10))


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


def final_code(table, vdd):
    bits = [wrdata.column(table, f"v(c{bit})")[-1] > vdd / 2 for bit in range(4)]
    return sum(int(bit) << index for index, bit in enumerate(bits))


def figures(folder, vdd):
    table = wrdata.read(folder / "transient.txt")
    time = wrdata.column(table, "time")
    cycles = count_cycles(time, wrdata.column(table, "v(clk)"), wrdata.column(table, "v(rst_n)"),
                          wrdata.column(table, "v(done)"), vdd)
    chosen = final_code(table, vdd)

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
    if not library.is_file():
        print(f"error: {library} is missing; run make cosim", file=sys.stderr)
        return 2

    stdcells = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    startup = os.environ.get("HALOW_STARTUP") == "1"
    reset = STARTUP_RESET if startup else RESET
    steady = BENCH.format(root=ROOT, stdcells=stdcells, supply="{vdd}", reference="44u")
    bench = steady if not startup else BENCH.format(root=ROOT, stdcells=stdcells, supply=RAMP.format(value="{vdd}"),
                                                    reference=RAMP.format(value="44u"))
    stop = reset + (CYCLES + 0.5) * PERIOD
    transient = TRANSIENT.format(header=header, netlist=netlist, bench=bench, amplitude=f"{tone_amplitude():.6g}",
                                 tone=f"{TONE_HZ:g}", first_edge=f"{PERIOD / 2:g}", half=f"{PERIOD / 2 - 100e-12:g}",
                                 period=f"{PERIOD:g}", reset=f"{reset:g}", reset_edge=f"{reset + 100e-12:g}",
                                 library=library, stop=f"{stop:g}", step=STEP, settled=f"{0.95 * vdd:g}")
    (folder / "transient.sp").write_text(transient)
    (folder / "sweep.sp").write_text(SWEEP.format(header=header, netlist=netlist, bench=steady, root=ROOT))
    try:
        run_ngspice(folder / "transient.sp", folder, "transient.log")
        run_ngspice(folder / "sweep.sp", folder, "sweep.log")
        result = figures(folder, vdd)
    except ReadoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
