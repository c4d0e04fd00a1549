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
NOISE = ROOT / "benches/model_noise.sp"
DETECTOR = ROOT / "benches/model_detector.sp"
STATIC = ROOT / "benches/model_static.sp"
SEARCH = ROOT / "benches/model_search.sp"
OSDI = ROOT / "build/model/halow_lna.osdi"
COSIM = ROOT / "build/cosim/cal_search.so"

TONE_HZ = 900e6
# open-circuit peak of -25 dBm available from 50 ohm
TONE_VOLTS = 35.566e-3
# series loss of lg and ls, 17 and 5.7 nH at q 8 and 900 MHz, as the coil cell has them
INPUT_COIL_LOSS = 2 * np.pi * 900e6 * (17e-9 + 5.7e-9) / 8
# rg of the core, as the model's gate bias resistor
R_BIAS = 20e3
DETECTOR_SPAN = 2
POSITIONS = 5
POSITION_OFFSETS_MV = (-6, 6)
TONE_START = 100e-9
SETTLED = (350e-9, 400e-9)
IDLE = (80e-9, 100e-9)
BITS = np.array([[(code >> bit) & 1 for bit in range(4)] for code in CODES], dtype=float)
PRE_OSDI = re.compile(r"^pre_osdi\s+\S+", re.MULTILINE)


def input_network(freq, zin):
    """Series r, l and c of one code's input impedance, with the model's gate bias resistor
    taken out of the real part."""
    omega = 2 * np.pi * np.asarray(freq)
    scale = omega.mean()
    basis = np.stack([omega / scale, -scale / omega], axis=1)
    (reactance, susceptance), *_ = np.linalg.lstsq(basis, np.imag(zin), rcond=None)
    inductance, capacitance = reactance / scale, 1 / (susceptance * scale)
    if inductance <= 0 or capacitance <= 0:
        raise ReadoutError(f"input impedance is not a series l and c: {inductance:g} H, {capacitance:g} F")
    gate = 1 / (1j * omega * capacitance + 1 / R_BIAS)
    return float(np.mean(np.real(zin) - np.real(gate))), inductance, capacitance


def tank_residual(freq, admittance, r_coil, l_tank):
    """Parallel conductance and capacitance of each code left once the coil is removed,
    and the misfit that remains."""
    conductance, capacitances, misfit = [], [], 0.0
    for f, y in zip(freq, admittance):
        omega = 2 * np.pi * f
        rest = y - 1 / (r_coil + 1j * omega * l_tank)
        conductance.append(np.real(rest).mean())
        capacitances.append(np.sum(omega * np.imag(rest)) / np.sum(omega ** 2))
        misfit += np.sum(np.abs(rest - conductance[-1] - 1j * omega * capacitances[-1]) ** 2)
    return float(np.mean(conductance)), np.array(capacitances), misfit


def tank(freq, admittance, f0=TONE_HZ):
    """Coil l and series r, one parallel r and a capacitance for each code, from the tank
    admittance of every code; the coil is found by narrowing a grid in l and its q."""
    l_grid, q_grid = np.geomspace(3e-9, 60e-9, 41), np.geomspace(2, 200, 41)
    for _ in range(6):
        cost = [[tank_residual(freq, admittance, 2 * np.pi * f0 * l / q, l)[2] for q in q_grid] for l in l_grid]
        i, j = np.unravel_index(np.argmin(cost), (len(l_grid), len(q_grid)))
        l_step, q_step = l_grid[1] / l_grid[0], q_grid[1] / q_grid[0]
        l_grid = l_grid[i] * np.geomspace(1 / l_step, l_step, 21)
        q_grid = q_grid[j] * np.geomspace(1 / q_step, q_step, 21)
    l_tank, q = l_grid[10], q_grid[10]
    r_coil = 2 * np.pi * f0 * l_tank / q
    conductance, capacitances, _ = tank_residual(freq, admittance, r_coil, l_tank)
    if conductance <= 0 or np.any(capacitances <= 0):
        raise ReadoutError("tank admittance is not a parallel r and c")
    return r_coil, l_tank, 1 / conductance, capacitances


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


def step_response(time, det, start=TONE_START):
    """Idle and settled levels of a detector step, and the first-order lag with the same area."""
    window = lambda low, high: det[(time >= low) & (time <= high)]
    idle_samples, settled_samples = window(*IDLE), window(*SETTLED)
    if idle_samples.size == 0 or settled_samples.size == 0 or time[-1] < SETTLED[1] * (1 - 1e-9):
        raise ReadoutError("detector transient does not cover the idle and settled windows")
    idle, level = idle_samples.mean(), settled_samples.mean()
    after = time >= start
    remaining = (level - det[after]) / (level - idle)
    tau = float(np.sum(0.5 * (remaining[1:] + remaining[:-1]) * np.diff(time[after])))
    if tau <= 0:
        raise ReadoutError("detector step has no positive lag")
    return float(idle), float(level), tau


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


def model_gain(freq, network, tank_values, capacitance):
    """v(out) / v(rfin) of the model at unit gm, for one code."""
    r_in, l_in, c_in = network
    omega = 2 * np.pi * np.asarray(freq)
    gate = 1 / (1j * omega * c_in + 1 / R_BIAS)
    return gate / (r_in + 1j * omega * l_in + gate) * tank_impedance(freq, tank_values, capacitance)


def transistor_ac(folder):
    forward, tanks = {}, {}
    for code in CODES:
        table = wrdata.read(folder / f"forward_{code}.txt")
        forward[code] = {name: wrdata.column(table, name, f"forward_{code}.txt")
                         for name in ("frequency", "v(src)", "v(xport.mid)", "v(rfin)", "v(out)")}
        table = wrdata.read(folder / f"tank_{code}.txt")
        tanks[code] = (wrdata.column(table, "frequency"), wrdata.column(table, "v(out)"))
    return forward, tanks


def fit_ac(forward, tanks):
    """Every parameter that the small-signal runs fix: c_dc, the tank, the one unit, and the
    input network and gm of each code, as the model moves them with the tank (Miller path)."""
    networks, coupling, gains, amplitudes = [], [], [], []
    for code in CODES:
        sweep = forward[code]
        current = (sweep["v(src)"] - sweep["v(xport.mid)"]) / 50
        networks.append(input_network(rf.in_band(sweep["frequency"], sweep["frequency"]),
                                      rf.in_band(sweep["frequency"], sweep["v(rfin)"] / current)))
        omega = 2 * np.pi * sweep["frequency"]
        coupling.append(np.mean(-1 / (omega * np.imag((sweep["v(xport.mid)"] - sweep["v(rfin)"]) / current))))
        gains.append(sweep["v(out)"] / sweep["v(rfin)"])
        amplitudes.append(TONE_VOLTS * abs(at_frequency(sweep["frequency"], sweep["v(out)"], TONE_HZ)))

    windows, admittances = [], []
    for code in CODES:
        freq, impedance = tanks[code]
        centre = resonance(freq, impedance)
        near = np.abs(freq / centre - 1) <= 0.05
        windows.append(freq[near])
        admittances.append(1 / impedance[near])
    r_coil, l_tank, r_tank, capacitances = tank(windows, admittances)
    c_zero, c_unit = unit_law(capacitances)

    params = {"r_coil": r_coil, "l_tank": l_tank, "r_tank": r_tank, "c_zero": c_zero, "c_unit": c_unit,
              "c_dc": float(np.mean(coupling))}
    tank_values = (r_coil, l_tank, r_tank)
    basis = miller_basis(tank_values, c_zero + c_unit * np.array(CODES))
    for index, name in enumerate(("r_in", "l_in", "c_in")):
        params.update(zip(miller_names(name), miller_fit(basis, [network[index] for network in networks])))

    # gm of each code from its in-band gain, as a mean in logarithms
    fitted = np.stack([basis @ [params[key] for key in miller_names(name)] for name in ("r_in", "l_in", "c_in")], axis=1)
    transconductances = []
    for code in CODES:
        freq = forward[code]["frequency"]
        unit = model_gain(freq, fitted[code], tank_values, c_zero + c_unit * code)
        transconductances.append(np.exp(np.mean(rf.in_band(freq, np.log(np.abs(gains[code]) / np.abs(unit))))))
    params.update(zip(miller_names("gm"), miller_fit(basis, transconductances)))
    params["r_loss"] = min(INPUT_COIL_LOSS, min(network[0] for network in networks))
    return params, capacitances, np.array(amplitudes), gains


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


def bank_figures(bench):
    """The bank's bit errors alone, from the transistor AC at every code and the tank fit."""
    bench.run(AC, "model_ac")
    _, capacitances, _, _ = fit_ac(*transistor_ac(bench.folder))
    return bit_figures(capacitances)


def figures(bench, vos_mv):
    folder = bench.folder
    bench.run(AC, "model_ac")
    forward, tanks = transistor_ac(folder)
    params, capacitances, amplitudes, gains = fit_ac(forward, tanks)
    centre = [abs(at_frequency(forward[code]["frequency"], gains[code], TONE_HZ)) for code in CODES]
    best = best_code(centre)

    # detector block alone at the amplitudes of the codes around the best
    steps, ratios = {}, []
    codes = detector_codes(best)
    for code in codes:
        bench.run(DETECTOR, f"detector_{code}", tables=["detector.txt"],
                  params={"amplitude": amplitudes[code], "c_tank": capacitances[code], "l_tank": params["l_tank"],
                          "r_coil": params["r_coil"], "r_tank": params["r_tank"]})
        table = wrdata.read(folder / f"detector_{code}_detector.txt")
        time = wrdata.column(table, "time")
        steps[code] = step_response(time, wrdata.column(table, "v(det)"))
        ratios.append(rf.tone_amplitude(time, wrdata.column(table, "v(tank)"), TONE_HZ, SETTLED[0],
                                        round(TONE_HZ * (SETTLED[1] - SETTLED[0]))) / amplitudes[code])
    tank_values = (params["r_coil"], params["l_tank"], params["r_tank"])
    params["c_det"] = detector_capacitance(ratios, capacitances[codes], tank_values)
    idle = float(np.mean([steps[code][0] for code in codes]))
    levels = np.array([steps[code][1] for code in codes])
    params.update(d_idle=idle, tau_det=float(np.mean([steps[code][2] for code in codes])))

    # the law maps the model's own amplitude, read as det from a run with a unit law, to the levels
    log = bench.run(STATIC, "model_amplitude", params={**params, "d_idle": 0, "k_det": 1, "p_det": 1, "best": best})
    model_amplitudes = np.array([echoed(log, f"det_0_{code}") for code in codes])
    params["k_det"], params["p_det"] = power_law(model_amplitudes, levels, idle)

    bench.run(NOISE, "noise", params={"code": best}, tables=["gain.txt", "noise.txt"])
    nf_db = noise_figure(folder / "noise_gain.txt", folder / "noise_noise.txt")
    (folder / "model_params.txt").write_text("".join(f"{name} {value:.6g}\n" for name, value in params.items()))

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
                peak_errors.append(float(gain.max() - rf.db20(gains[code]).max()))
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

    result = {
        "peak_error_db": peak_errors[best],
        "peak_error_worst_db": largest(peak_errors),
        "code": code,
        "best_code": best,
        "code_error": abs(code - best),
        "position_error": max(position_errors),
        **bit_figures(capacitances),
        "det_error_mv": abs(largest(det_errors)) * 1e3,
        "nf_db": nf_db,
        "model_nf_db": model_nf_db,
    }
    return result


def main():
    """The whole model bench, or with the argument bank only the bank's bit errors, which
    the model_bits row judges, so that a fault in the bank needs no detector or search run."""
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        float(os.environ["SIGNOFF_VDD"])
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
        result = bank_figures(bench) if sys.argv[1:] == ["bank"] else figures(bench, vos_mv)
    except ReadoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
