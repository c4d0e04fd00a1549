import os
import re
import sys
from pathlib import Path

import numpy as np

from . import rf, wrdata
from .cal import ROOT, STDCELLS, deck_text, final_code, link_stdcells, run_ngspice
from .post import CODES, at_frequency, best_code, print_figures, resonance
from .wrdata import ReadoutError

AC = ROOT / "benches/model_ac.sp"
BLOCKS = ROOT / "benches/model_blocks.sp"
NOISE = ROOT / "benches/model_noise.sp"
DETECTOR = ROOT / "benches/model_detector.sp"
STATIC = ROOT / "benches/model_static.sp"
SEARCH = ROOT / "benches/model_search.sp"
HOLD = ROOT / "benches/model_hold.sp"
OSDI = ROOT / "build/model/halow_lna.osdi"
COSIM = ROOT / "build/cosim/cal_search.so"
TOP = ROOT / "cells/halow_lna.sp"
COIL = ROOT / "cells/coil.sp"

TONE_HZ = 900e6
# open-circuit peak of -25 dBm available from 50 ohm
TONE_VOLTS = 35.566e-3
R_SOURCE = 50.0
# the sense resistor of the core's noise run, far below the core's output impedance
R_SENSE = 1e-3
R_OPEN = 1e12
# the comparator's tanh width, a numerical setting
V_RESOLVE = 0.1e-3
DETECTOR_SPAN = 2
POSITIONS = 5
POSITION_OFFSETS_MV = (-6, 6)
TONE_START = 100e-9
SETTLED = (350e-9, 400e-9)
IDLE = (80e-9, 100e-9)
# the hold deck's input step, and the window before it
HOLD_STEP = 30e-9
HOLD_BEFORE = 2e-9
HOLD_LEAK_HZ = 1.0
BITS = np.array([[(code >> bit) & 1 for bit in range(4)] for code in CODES], dtype=float)
PRE_OSDI = re.compile(r"^pre_osdi\s+\S+", re.MULTILINE)
PORTS = ("gate", "src", "out")
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
COIL_RESISTOR = re.compile(r"^rcoil\s+\S+\s+\S+\s+\{6\.283185307\s*\*\s*f0\s*\*\s*l\s*/\s*q\}\s*$",
                           re.MULTILINE | re.IGNORECASE)


def spice_number(text):
    match = SPICE_NUMBER.match(text.strip().lower())
    if match is None:
        raise ReadoutError(f"not a number: {text}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def netlist_lines(path):
    """Lines of a netlist with continuations joined and comments dropped, in lower case."""
    lines = []
    for line in Path(path).read_text().lower().splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def assignments(words):
    return {key: value for key, _, value in (word.partition("=") for word in words if "=" in word)}


def subcircuit(path, name):
    """Default parameters and body lines of one subcircuit."""
    lines = netlist_lines(path)
    for index, line in enumerate(lines):
        words = line.split()
        if words[:2] == [".subckt", name]:
            end = next((i for i in range(index, len(lines)) if lines[i].startswith(".ends")), None)
            if end is None:
                raise ReadoutError(f"{path}: {name} has no .ends")
            return assignments(words[2:]), lines[index + 1:end]
    raise ReadoutError(f"{path}: no subcircuit {name}")


def coils(top=TOP, coil=COIL, cell="halow_lna"):
    """Inductance and series resistance of each coil instance of the top cell, keyed by its
    two nodes, from the cell's defaults and the coil cell's q at its f0."""
    defaults, body = subcircuit(coil, "coil")
    if not COIL_RESISTOR.search("\n".join(body)):
        raise ReadoutError(f"{coil}: the coil's resistor is not 2 pi f0 l / q")
    top_defaults, top_body = subcircuit(top, cell)
    found = {}
    for line in top_body:
        words = line.split()
        plain = [word for word in words if "=" not in word]
        if not words[0].startswith("x") or plain[-1] != "coil":
            continue
        values = dict(defaults, **assignments(words))
        resolved = {}
        for key in ("l", "q", "f0"):
            value = values[key].strip("{}'\"")
            resolved[key] = spice_number(top_defaults.get(value, value))
        resistance = 2 * np.pi * resolved["f0"] * resolved["l"] / resolved["q"]
        found[frozenset(plain[1:3])] = (resolved["l"], resistance)
    return found


def coil(found, a, b):
    if frozenset((a, b)) not in found:
        raise ReadoutError(f"no coil from {a} to {b}")
    return found[frozenset((a, b))]


def input_network(freq, zin, r_bias):
    """Series r, l and c of one code's input impedance, with the model's gate bias resistor
    taken out of the real part."""
    omega = 2 * np.pi * np.asarray(freq)
    scale = omega.mean()
    basis = np.stack([omega / scale, -scale / omega], axis=1)
    (reactance, susceptance), *_ = np.linalg.lstsq(basis, np.imag(zin), rcond=None)
    inductance, capacitance = reactance / scale, 1 / (susceptance * scale)
    if inductance <= 0 or capacitance <= 0:
        raise ReadoutError(f"input impedance is not a series l and c: {inductance:g} H, {capacitance:g} F")
    gate = 1 / (1j * omega * capacitance + 1 / r_bias)
    return float(np.mean(np.real(zin) - np.real(gate))), inductance, capacitance


def tank(freq, admittance, r_coil, l_tank):
    """One parallel r and a capacitance for each code, from the admittance at out of every
    code once the known tank coil is taken off."""
    conductances, capacitances = [], []
    for f, y in zip(freq, admittance):
        omega = 2 * np.pi * np.asarray(f)
        rest = np.asarray(y) - 1 / (r_coil + 1j * omega * l_tank)
        conductances.append(np.real(rest).mean())
        capacitances.append(np.sum(omega * np.imag(rest)) / np.sum(omega ** 2))
    conductance, capacitances = float(np.mean(conductances)), np.array(capacitances)
    if conductance <= 0 or np.any(capacitances <= 0):
        raise ReadoutError("tank admittance is not a parallel r and c")
    return 1 / conductance, capacitances


def unit_law(capacitances):
    """c_zero and the one unit capacitance of the law c0 + cu n."""
    slope, offset = np.polyfit(np.arange(len(capacitances)), capacitances, 1)
    return offset, slope


def bit_errors(capacitances):
    """Each bit's capacitance from a least-squares fit over the codes, less its weight in
    units, in units of the one-unit law."""
    capacitances = np.asarray(capacitances, dtype=float)
    if capacitances.shape != (len(CODES),) or not np.all(np.isfinite(capacitances)):
        raise ReadoutError(f"expected {len(CODES)} capacitances, got {capacitances.shape}")
    _, unit = unit_law(capacitances)
    design = np.hstack([np.ones((len(CODES), 1)), BITS])
    solution, *_ = np.linalg.lstsq(design, capacitances, rcond=None)
    return solution[1:] / unit - 2.0 ** np.arange(4)


def power_law(amplitudes, levels, idle):
    """k and p of det = idle + k amplitude^p, fitted in logarithms."""
    rise = np.asarray(levels) - idle
    if np.any(rise <= 0) or np.any(np.asarray(amplitudes) <= 0):
        raise ReadoutError("a detector level does not rise above idle")
    p, log_k = np.polyfit(np.log(amplitudes), np.log(rise), 1)
    return float(np.exp(log_k)), float(p)


def lag(time, values, start, initial, final):
    """First-order lag with the same area as the fraction of a step from initial to final
    that remains after start."""
    after = time >= start
    remaining = (final - values[after]) / (final - initial)
    return float(np.sum(0.5 * (remaining[1:] + remaining[:-1]) * np.diff(time[after])))


def step_response(time, det, start=TONE_START):
    """Idle and settled levels of a detector step, and the first-order lag with the same area."""
    window = lambda low, high: det[(time >= low) & (time <= high)]
    idle_samples, settled_samples = window(*IDLE), window(*SETTLED)
    if idle_samples.size == 0 or settled_samples.size == 0 or time[-1] < SETTLED[1] * (1 - 1e-9):
        raise ReadoutError("detector transient does not cover the idle and settled windows")
    idle, level = idle_samples.mean(), settled_samples.mean()
    tau = lag(time, det, start, idle, level)
    if tau <= 0:
        raise ReadoutError("detector step has no positive lag")
    return float(idle), float(level), tau


def hold_lag(time, held, start=HOLD_STEP):
    """Lag of a tracking hold after its input steps at start, as the area of the remaining
    fraction; the last tenth of the run must have settled."""
    time, held = np.asarray(time, dtype=float), np.asarray(held, dtype=float)
    before = held[(time >= start - HOLD_BEFORE) & (time < start)]
    last = held[time >= time[-1] - 0.1 * (time[-1] - start)]
    if before.size == 0 or last.size < 2:
        raise ReadoutError("hold transient does not cover the step")
    initial, final = before.mean(), last.mean()
    if abs(final - initial) <= 0 or np.ptp(last) > 0.01 * abs(final - initial):
        raise ReadoutError("the hold did not settle after its step")
    tau = lag(time, held, start, initial, final)
    if tau <= 0:
        raise ReadoutError("hold step has no positive lag")
    return tau


def hold_node(freq, impedance, leak_hz=HOLD_LEAK_HZ):
    """Capacitance and leak conductance of the holding node from its impedance at leak_hz."""
    admittance = 1 / at_frequency(np.asarray(freq), np.asarray(impedance), leak_hz, tolerance=1e-3 * leak_hz)
    capacitance = admittance.imag / (2 * np.pi * leak_hz)
    if capacitance <= 0 or admittance.real <= 0:
        raise ReadoutError(f"the holding node is not a capacitance with a leak: {admittance}")
    return float(capacitance), float(admittance.real)


def tank_impedance(freq, tank_values, capacitance):
    r_coil, l_tank, r_tank = tank_values
    omega = 2 * np.pi * np.asarray(freq)
    return 1 / (1 / r_tank + 1j * omega * capacitance + 1 / (r_coil + 1j * omega * l_tank))


def detector_capacitance(ratios, capacitances, tank_values, freq=TONE_HZ):
    """Extra tank capacitance that gives the amplitude ratios seen with the detector in
    large signal, least squares on a grid of 0.1 fF."""
    grid = np.arange(-200e-15, 200e-15, 0.1e-15)
    cost = np.zeros_like(grid)
    for ratio, capacitance in zip(ratios, capacitances):
        base = abs(tank_impedance(freq, tank_values, capacitance))
        cost += (np.abs(tank_impedance(freq, tank_values, capacitance + grid)) / base - ratio) ** 2
    best = int(np.argmin(cost))
    if best in (0, len(grid) - 1):
        raise ReadoutError("the detector's capacitance lies outside +-200 fF")
    return float(grid[best])


def miller_basis(tank_values, capacitances, freq=TONE_HZ):
    """Columns 1, re(z) and im(z) of the tank impedance at the tone in kilohm, one row a code."""
    impedance = tank_impedance(freq, tank_values, np.asarray(capacitances)) / 1e3
    return np.stack([np.ones_like(impedance.real), impedance.real, impedance.imag], axis=1)


def miller_names(name):
    return [f"{name}0", f"{name}_re", f"{name}_im"]


def miller_fit(basis, values):
    coefficients, *_ = np.linalg.lstsq(basis, np.asarray(values, dtype=float), rcond=None)
    return [float(value) for value in coefficients]


def model_gain(freq, network, tank_values, capacitance, r_bias):
    """v(out) / v(rfin) of the model at unit gm, for one code."""
    r_in, l_in, c_in = network
    omega = 2 * np.pi * np.asarray(freq)
    gate = 1 / (1j * omega * c_in + 1 / r_bias)
    return gate / (r_in + 1j * omega * l_in + gate) * tank_impedance(freq, tank_values, capacitance)


def transistor_ac(folder):
    """Gain of the whole LNA at every code, kept for the comparison with the model."""
    gains = {}
    for code in CODES:
        name = f"forward_{code}.txt"
        table = wrdata.read(folder / name)
        gains[code] = (wrdata.column(table, "frequency", name),
                       wrdata.column(table, "v(out)", name) / wrdata.column(table, "v(rfin)", name))
    return gains


def block_ac(folder, prefix="blocks_"):
    """Frequencies, the core's admittance matrix at every code (gate, src, out), the load's
    admittance at out and the rf port's impedance from the block runs."""
    table = wrdata.read(folder / f"{prefix}load.txt")
    freq = wrdata.column(table, "frequency")
    load = -wrdata.column(table, "i(vload)")
    port = -1 / wrdata.column(table, "i(vport)")
    core = np.zeros((len(CODES), len(freq), 3, 3), dtype=complex)
    for code in CODES:
        for column, port_name in enumerate(PORTS):
            name = f"{prefix}{port_name}_{code}.txt"
            table = wrdata.read(folder / name)
            if not np.allclose(wrdata.column(table, "frequency", name), freq):
                raise ReadoutError(f"{name}: the sweep differs from the load's")
            for row, node in enumerate(PORTS):
                core[code, :, row, column] = wrdata.column(table, f"v({node})", name)
    try:
        core = np.linalg.inv(core)
    except np.linalg.LinAlgError:
        raise ReadoutError("the core's impedance matrix is singular") from None
    return freq, core, load, port


def compose(freq, core, load, port, found):
    """The whole LNA's small-signal response from its blocks and the known coils: for each
    code the forward sweep from a 1 V source behind the port (v(rfin), v(out) and the port
    current) and the impedance at out with the source quiet. Nodes rfin, gate, src, out."""
    omega = 2 * np.pi * np.asarray(freq)
    admittance = lambda values: 1 / (values[1] + 1j * omega * values[0])
    y_port, y_lg = 1 / np.asarray(port), admittance(coil(found, "rfin", "gate"))
    y_ls, y_tank = admittance(coil(found, "src", "vss")), admittance(coil(found, "vdd", "out"))
    forward, tanks = {}, {}
    for code in CODES:
        matrix = np.zeros((len(omega), 4, 4), dtype=complex)
        matrix[:, 1:, 1:] = core[code]
        matrix[:, 0, 0] += y_port + y_lg
        matrix[:, 0, 1] -= y_lg
        matrix[:, 1, 0] -= y_lg
        matrix[:, 1, 1] += y_lg
        matrix[:, 2, 2] += y_ls
        matrix[:, 3, 3] += y_tank + load
        drive = np.zeros((len(omega), 4, 2), dtype=complex)
        drive[:, 0, 0] = y_port
        drive[:, 3, 1] = 1
        nodes = np.linalg.solve(matrix, drive)
        forward[code] = {"frequency": np.asarray(freq), "v(rfin)": nodes[:, 0, 0], "v(out)": nodes[:, 3, 0],
                         "i(port)": y_port * (1 - nodes[:, 0, 0])}
        tanks[code] = (np.asarray(freq), nodes[:, 3, 1])
    return forward, tanks


def gate_bias(freq, core):
    """The gate's resistance to ground at the tone, mean over the codes: the real part of the
    current that the core takes at its gate with its three ports driven alike."""
    rows = at_frequency(np.asarray(freq), core[:, :, 0, :].sum(axis=2).T, TONE_HZ)
    conductance = float(np.mean(np.real(rows)))
    if not np.isfinite(conductance) or conductance <= 0:
        raise ReadoutError(f"the gate has no resistance to ground: {conductance:g} S")
    return 1 / conductance


def dc_block(freq, port):
    """The port's series capacitance from its reactance."""
    return float(np.mean(-1 / (2 * np.pi * np.asarray(freq) * np.imag(port))))


def fit_ac(forward, tanks, tank_coil, r_loss, r_bias):
    """Every parameter that the small-signal response fixes: the tank's parallel r, the one
    unit, and the input network and gm of each code, as the model moves them with the tank
    (Miller path). tank_coil is the known coil (l, series r), r_loss the input coils' loss and
    r_bias the gate's resistance to ground."""
    networks, gains, amplitudes = [], [], []
    for code in CODES:
        sweep = forward[code]
        networks.append(input_network(rf.in_band(sweep["frequency"], sweep["frequency"]),
                                      rf.in_band(sweep["frequency"], sweep["v(rfin)"] / sweep["i(port)"]), r_bias))
        gains.append(sweep["v(out)"] / sweep["v(rfin)"])
        amplitudes.append(TONE_VOLTS * abs(at_frequency(sweep["frequency"], sweep["v(out)"], TONE_HZ)))

    windows, admittances = [], []
    for code in CODES:
        freq, impedance = tanks[code]
        centre = resonance(freq, impedance)
        near = np.abs(freq / centre - 1) <= 0.05
        windows.append(freq[near])
        admittances.append(1 / impedance[near])
    l_tank, r_coil = tank_coil
    r_tank, capacitances = tank(windows, admittances, r_coil, l_tank)
    c_zero, c_unit = unit_law(capacitances)

    params = {"r_coil": r_coil, "l_tank": l_tank, "r_tank": r_tank, "c_zero": c_zero, "c_unit": c_unit,
              "r_bias": r_bias}
    tank_values = (r_coil, l_tank, r_tank)
    basis = miller_basis(tank_values, c_zero + c_unit * np.array(CODES))
    for index, name in enumerate(("r_in", "l_in", "c_in")):
        params.update(zip(miller_names(name), miller_fit(basis, [network[index] for network in networks])))

    # gm of each code from its in-band gain, as a mean in logarithms
    fitted = np.stack([basis @ [params[key] for key in miller_names(name)] for name in ("r_in", "l_in", "c_in")], axis=1)
    transconductances = []
    for code in CODES:
        freq = forward[code]["frequency"]
        unit = model_gain(freq, fitted[code], tank_values, c_zero + c_unit * code, r_bias)
        transconductances.append(np.exp(np.mean(rf.in_band(freq, np.log(np.abs(gains[code]) / np.abs(unit))))))
    params.update(zip(miller_names("gm"), miller_fit(basis, transconductances)))
    # the model's source inductance, (r_in - r_loss) c_in / gm, must stay positive
    params["r_loss"] = min(r_loss, min(network[0] for network in networks))
    return params, capacitances, np.array(amplitudes), gains


def miller_value(params, name, tank_values, capacitance):
    basis = miller_basis(tank_values, [capacitance])[0]
    return float(basis @ [params[key] for key in miller_names(name)])


def channel_noise(density, y_out, gm, temperature):
    """gamma of the model from the core's short-circuit output noise current density, less
    the thermal noise of the core's own output conductance, which the tank's r carries."""
    kt4 = 4 * rf.BOLTZMANN * (temperature + 273.15)
    active = density ** 2 - kt4 * np.real(y_out)
    if not np.isfinite(active) or active <= 0 or gm <= 0:
        raise ReadoutError(f"no channel noise left at the core's output: {density:g} A/rtHz")
    return float(active / (kt4 * gm))


def largest(values):
    """The value of the largest magnitude, with its sign."""
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise ReadoutError(f"no figure to pick from: {values}")
    return max(values, key=abs)


def noise_figure(gain_path, noise_path):
    """Worst in-band noise figure from a gain and a noise table of one run."""
    gain, spectrum = wrdata.read(gain_path), wrdata.read(noise_path)
    freq = wrdata.column(gain, "frequency")
    if not np.allclose(freq, wrdata.column(spectrum, "frequency")):
        raise ReadoutError(f"{noise_path}: the noise and gain sweeps differ")
    source_gain = wrdata.column(gain, "v(out)") / wrdata.column(gain, "v(src)")
    return float(rf.in_band(freq, rf.noise_figure_db(wrdata.column(spectrum, "onoise_spectrum"), source_gain)).max())


def echoed(text, name):
    match = re.search(rf"^{re.escape(name)} = (\S+)$", text, re.MULTILINE)
    if match is None:
        raise ReadoutError(f"the run printed no {name}")
    return float(match[1])


class Bench:
    def __init__(self, folder, header, netlist):
        self.folder, self.header, self.netlist = folder, header, netlist

    def run(self, deck, name, params=None, library=None, tables=()):
        """One deck run under its own name; the tables that it writes get the name as a prefix."""
        text = deck_text(deck, self.header, self.netlist, library, params)
        text, found = PRE_OSDI.subn(f"pre_osdi {OSDI}", text)
        if found > 1:
            raise ReadoutError(f"{deck}: more than one pre_osdi")
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        for table in tables:
            (self.folder / table).unlink(missing_ok=True)
        log = run_ngspice(path, self.folder, f"{name}.log")
        for table in tables:
            if not (self.folder / table).is_file():
                raise ReadoutError(f"{name} wrote no {table}")
            (self.folder / table).rename(self.folder / f"{name}_{table}")
        return log


def detector_codes(best):
    return [code for code in range(best - DETECTOR_SPAN, best + DETECTOR_SPAN + 1) if code in CODES]


def search_code(table, vdd, name):
    """The code that a model search ended on. The search must have finished, and its two
    holds must never have tracked at once, which a deck with its vector out of order shows."""
    if wrdata.column(table, "v(done)", name)[-1] < 0.5 * vdd:
        raise ReadoutError(f"{name}: the search never finished")
    tracking = [wrdata.column(table, f"v(track_{hold})", name) > 0.5 * vdd for hold in "ab"]
    if not tracking[0].any() or not tracking[1].any():
        raise ReadoutError(f"{name}: a hold never tracked")
    if np.any(tracking[0] & tracking[1]):
        raise ReadoutError(f"{name}: both holds tracked at once")
    return final_code(table, vdd)


def bit_figures(capacitances):
    """The largest bit error and each bit's, in units, as both model benches print them."""
    bits = bit_errors(capacitances)
    return {"bit_error_lsb": float(np.abs(bits).max()), **{f"bit{bit}_error_lsb": float(bits[bit]) for bit in range(4)}}


class Blocks:
    """The block runs at one corner and the whole LNA's response composed from them."""

    def __init__(self, bench):
        self.coils = coils()
        self.tank_coil = coil(self.coils, "vdd", "out")
        self.r_loss = coil(self.coils, "rfin", "gate")[1] + coil(self.coils, "src", "vss")[1]
        tables = ["load.txt"] + [f"{port}_{code}.txt" for code in CODES for port in PORTS + ("noise",)]
        bench.run(BLOCKS, "blocks", tables=tables,
                  params={"r_src": coil(self.coils, "src", "vss")[1], "r_out": self.tank_coil[1],
                          "sense": R_SENSE, "open": R_OPEN})
        self.freq, self.core, self.load, self.port = block_ac(bench.folder)
        self.forward, self.tanks = compose(self.freq, self.core, self.load, self.port, self.coils)
        self.folder = bench.folder

    def fit(self):
        return fit_ac(self.forward, self.tanks, self.tank_coil, self.r_loss, gate_bias(self.freq, self.core))

    def centre_gains(self):
        return [abs(at_frequency(self.freq, self.forward[code]["v(out)"] / self.forward[code]["v(rfin)"], TONE_HZ))
                for code in CODES]

    def gamma(self, code, gm, temperature):
        name = f"blocks_noise_{code}.txt"
        table = wrdata.read(self.folder / name)
        density = at_frequency(wrdata.column(table, "frequency", name), wrdata.column(table, "onoise_spectrum", name),
                               TONE_HZ) / R_SENSE
        y_out = at_frequency(self.freq, self.core[code, :, 2, 2], TONE_HZ)
        return channel_noise(density, y_out, gm, temperature)


def bank_figures(bench):
    """The bank's bit errors alone, from the tank fit of the block runs."""
    _, capacitances, _, _ = Blocks(bench).fit()
    return bit_figures(capacitances)


COMPOSED = "blocks run (lna_core alone, load, port) composed with the coils"
KNOWN_COIL = "cells/halow_lna.sp at the q and f0 of cells/coil.sp"
SOURCES = {
    "r_in": f"{COMPOSED}: input impedance, Miller fit over the codes",
    "l_in": f"{COMPOSED}: input impedance, Miller fit over the codes",
    "c_in": f"{COMPOSED}: input impedance, Miller fit over the codes",
    "gm": f"{COMPOSED}: in-band gain over the model's at unit gm, Miller fit over the codes",
    "r_loss": f"known: series loss of lg and ls, {KNOWN_COIL}",
    "r_bias": "blocks run: the gate's conductance to ground at the tone, the core's three ports driven alike",
    "gamma": "blocks run, noise at the block best code: the core's short-circuit output noise less "
             "4kT re(y_out), over 4kT and the model's gm at that code",
    "l_tank": f"known: ltank, {KNOWN_COIL}",
    "r_coil": f"known: series loss of ltank, {KNOWN_COIL}",
    "r_tank": f"{COMPOSED}: admittance at out less the coil, mean over the codes",
    "c_zero": f"{COMPOSED}: admittance at out less the coil, line through the 16 capacitances",
    "c_unit": f"{COMPOSED}: admittance at out less the coil, line through the 16 capacitances",
    "c_dc": "blocks run: the rf port alone, its reactance",
    "c_det": "detector_N runs: tank amplitude ratio against the fitted tank",
    "d_idle": "detector_N runs: det before the tone",
    "tau_det": "detector_N runs: lag of det's step",
    "k_det": "detector_N runs: level against the model's own amplitude from model_amplitude",
    "p_det": "detector_N runs: level against the model's own amplitude from model_amplitude",
    "f_tone": "bench condition: the calibration tone",
    "v_tone": "bench condition: open-circuit peak of -25 dBm from 50 ohm",
    "r_source": "bench condition: the port resistor of cells/bench_fixture.sp",
    "vos_mv": "bench condition: SIGNOFF_VOS_MV",
    "vdd": "bench condition: SIGNOFF_VDD, the corner's supply",
    "r_switch": "hold run (sample_hold alone): lag of held after a 10 mV step at det's level, over c_hold",
    "c_hold": "hold run (sample_hold alone): capacitance at held while holding, at 1 Hz",
    "g_leak": "hold run (sample_hold alone): conductance at held while holding, at 1 Hz, which includes "
              "the rshunt of the [spice] options; the model returns it to det",
    "v_resolve": "numerical: the comparator's tanh width, not a circuit figure",
}


def source(name):
    for stem in (name, re.sub(r"(0|_re|_im)$", "", name)):
        if stem in SOURCES:
            return SOURCES[stem]
    raise ReadoutError(f"no source named for the model parameter {name}")


def write_params(path, params):
    lines = [f"{name} {value:.6g} {source(name)}\n" for name, value in params.items()]
    Path(path).write_text("name value source\n" + "".join(lines))


def figures(bench, vos_mv, temperature):
    folder = bench.folder
    blocks = Blocks(bench)
    params, capacitances, amplitudes, _ = blocks.fit()
    params["c_dc"] = dc_block(blocks.freq, blocks.port)
    own = best_code(blocks.centre_gains())
    tank_values = (params["r_coil"], params["l_tank"], params["r_tank"])
    capacitance = params["c_zero"] + params["c_unit"] * own
    params["gamma"] = blocks.gamma(own, miller_value(params, "gm", tank_values, capacitance), temperature)
    params.update(f_tone=TONE_HZ, v_tone=TONE_VOLTS, r_source=R_SOURCE, v_resolve=V_RESOLVE)

    # whole LNA, for the comparison only
    bench.run(AC, "model_ac")
    transistors = transistor_ac(folder)
    best = best_code([abs(at_frequency(freq, gain, TONE_HZ)) for freq, gain in transistors.values()])

    # detector block alone at the amplitudes of the codes around the best
    steps, ratios = {}, []
    codes = detector_codes(own)
    for code in codes:
        bench.run(DETECTOR, f"detector_{code}", tables=["detector.txt"],
                  params={"amplitude": amplitudes[code], "c_tank": capacitances[code], "l_tank": params["l_tank"],
                          "r_coil": params["r_coil"], "r_tank": params["r_tank"]})
        table = wrdata.read(folder / f"detector_{code}_detector.txt")
        time = wrdata.column(table, "time")
        steps[code] = step_response(time, wrdata.column(table, "v(det)"))
        ratios.append(rf.tone_amplitude(time, wrdata.column(table, "v(tank)"), TONE_HZ, SETTLED[0],
                                        round(TONE_HZ * (SETTLED[1] - SETTLED[0]))) / amplitudes[code])
    params["c_det"] = detector_capacitance(ratios, capacitances[codes], tank_values)
    idle = float(np.mean([steps[code][0] for code in codes]))
    levels = np.array([steps[code][1] for code in codes])
    params.update(d_idle=idle, tau_det=float(np.mean([steps[code][2] for code in codes])))

    # one hold alone, at det's level at the block best code
    bench.run(HOLD, "hold", params={"level": steps[own][1]}, tables=["probe.txt", "hold.txt"])
    table = wrdata.read(folder / "hold_probe.txt")
    params["c_hold"], params["g_leak"] = hold_node(wrdata.column(table, "frequency"), wrdata.column(table, "v(held)"))
    table = wrdata.read(folder / "hold_hold.txt")
    params["r_switch"] = hold_lag(wrdata.column(table, "time"), wrdata.column(table, "v(held)")) / params["c_hold"]

    # the law maps the model's own amplitude, read as det from a run with a unit law, to the levels
    log = bench.run(STATIC, "model_amplitude", params={**params, "d_idle": 0, "k_det": 1, "p_det": 1, "best": best})
    model_amplitudes = np.array([echoed(log, f"det_0_{code}") for code in codes])
    params["k_det"], params["p_det"] = power_law(model_amplitudes, levels, idle)
    write_params(folder / "model_params.txt", {**params, "vos_mv": vos_mv, "vdd": float(os.environ["SIGNOFF_VDD"])})

    bench.run(NOISE, "noise", params={"code": best}, tables=["gain.txt", "noise.txt"])
    nf_db = noise_figure(folder / "noise_gain.txt", folder / "noise_noise.txt")

    # the model: small-signal and detector level at every code and position
    log = bench.run(STATIC, "model_static", params={**params, "best": best}, tables=["model_gain.txt", "model_noise.txt"])
    model_nf_db = noise_figure(folder / "model_static_model_gain.txt", folder / "model_static_model_noise.txt")
    own_best, peak_errors = [], []
    for position in range(POSITIONS):
        gains_900 = []
        for code in CODES:
            table = wrdata.read(folder / f"model_forward_{position}_{code}.txt")
            freq = wrdata.column(table, "frequency")
            gain = rf.voltage_gain_db(wrdata.column(table, "v(out)"), wrdata.column(table, "v(rfin)"))
            gains_900.append(at_frequency(freq, gain, TONE_HZ))
            if position == 0:
                peak_errors.append(float(gain.max() - rf.db20(transistors[code][1]).max()))
        own_best.append(best_code(gains_900))
    det_errors = [echoed(log, f"det_0_{code}") - steps[code][1] for code in codes]

    def search(name, position, offset):
        bench.run(SEARCH, name, params={**params, "position": position, "vos_mv": offset},
                  library=COSIM, tables=["search.txt"])
        return search_code(wrdata.read(folder / f"{name}_search.txt"), float(os.environ["SIGNOFF_VDD"]), name)

    code = search("search", 0, vos_mv)
    lines, position_errors = [], []
    for position in range(POSITIONS):
        for offset in POSITION_OFFSETS_MV:
            chosen = search(f"search_{position}_{offset}", position / POSITIONS, offset)
            position_errors.append(abs(chosen - own_best[position]))
            lines.append(f"{position / POSITIONS:.1f} {offset:+d} {chosen} {own_best[position]}\n")
    (folder / "model_positions.txt").write_text("shift_lsb vos_mv code best_code\n" + "".join(lines))

    return {
        "peak_error_db": peak_errors[best],
        "peak_error_worst_db": largest(peak_errors),
        "code": code,
        "best_code": best,
        "block_best_code": own,
        "code_error": abs(code - best),
        "position_error": max(position_errors),
        **bit_figures(capacitances),
        "det_error_mv": abs(largest(det_errors)) * 1e3,
        "nf_db": nf_db,
        "model_nf_db": model_nf_db,
        "nf_error_db": model_nf_db - nf_db,
    }


def main():
    """The whole model bench, or with the argument bank only the bank's bit errors, which
    the model_bits row judges, so that a fault in the bank needs no detector or search run."""
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        float(os.environ["SIGNOFF_VDD"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
        vos_mv = float(os.environ.get("SIGNOFF_VOS_MV", "0"))
    except (KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    stdcells = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), STDCELLS)
    for needed, make in ((OSDI, "model"), (COSIM, "cosim"), (stdcells, None)):
        if not needed.is_file():
            print(f"error: {needed} is missing" + (f"; run make {make}" if make else ""), file=sys.stderr)
            return 2
    link_stdcells(folder, stdcells)
    try:
        bench = Bench(folder, header, netlist)
        result = bank_figures(bench) if sys.argv[1:] == ["bank"] else figures(bench, vos_mv, temperature)
    except ReadoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
