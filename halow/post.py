"""Figures of the plain-deck benches, read from the tables that each deck writes in its run
folder, and printed as 'name = value' lines. Usage: python3 -m halow.post BENCH [FOLDER]."""

import os
import sys
from pathlib import Path

import numpy as np

from . import rf, wrdata
from .wrdata import ReadoutError

CODES = range(16)
CENTRE = 900e6


def at_frequency(freq, values, target, tolerance=1e3):
    index = int(np.argmin(np.abs(freq - target)))
    if abs(freq[index] - target) > tolerance:
        raise ReadoutError(f"no point at {target} Hz")
    return values[index]


def best_code(gains):
    """The code of the highest gain at the centre; the lower code wins a tie."""
    return int(np.argmax(np.asarray(gains)))


def neighbours(code):
    return [value for value in (code - 1, code, code + 1) if value in CODES]


def ac(folder):
    forward, reverse, centre_gain = {}, {}, []
    for code in CODES:
        table = wrdata.read(folder / f"forward_{code}.txt")
        freq = wrdata.column(table, "frequency")
        gain = rf.voltage_gain_db(wrdata.column(table, "v(out)"), wrdata.column(table, "v(rfin)"))
        s11 = rf.db20(rf.input_reflection(wrdata.column(table, "v(xport.mid)"), wrdata.column(table, "v(src)")))
        forward[code] = (freq, gain, s11)
        centre_gain.append(at_frequency(freq, gain, CENTRE))

        table = wrdata.read(folder / f"reverse_{code}.txt")
        s12 = rf.db20(2 * wrdata.column(table, "v(xport.mid)") / wrdata.column(table, "v(src2)"))
        reverse[code] = (wrdata.column(table, "frequency"), s12)

    best = best_code(centre_gain)
    chosen = neighbours(best)
    figures = {
        "best_code": best,
        "peak_gain_db": max(forward[best][1]),
        "gain_db": rf.worst([rf.in_band(*forward[code][:2]).min() for code in chosen], "min"),
        "s11_db": rf.worst([rf.in_band(forward[code][0], forward[code][2]).max() for code in chosen], "max"),
        "s12_db": rf.worst([rf.in_band(*reverse[code]).max() for code in chosen], "max"),
    }
    return figures


def noise(folder):
    worst_nf = []
    codes = sorted(int(path.stem.split("_")[1]) for path in folder.glob("noise_*.txt"))
    if not 1 <= len(codes) <= 3 or codes != list(range(codes[0], codes[0] + len(codes))):
        raise ReadoutError(f"expected the noise of up to three neighbouring codes, found codes {codes}")
    for code in codes:
        gain = wrdata.read(folder / f"gain_{code}.txt")
        spectrum = wrdata.read(folder / f"noise_{code}.txt")
        freq = wrdata.column(gain, "frequency")
        if not np.allclose(freq, wrdata.column(spectrum, "frequency")):
            raise ReadoutError(f"code {code}: the noise and gain sweeps differ")
        source_gain = wrdata.column(gain, "v(out)") / wrdata.column(gain, "v(src)")
        nf = rf.noise_figure_db(wrdata.column(spectrum, "onoise_spectrum"), source_gain)
        worst_nf.append(rf.in_band(freq, nf).max())
    return {"nf_db": rf.worst(worst_nf, "max")}


def stability(folder):
    worst_mu = []
    for code in CODES:
        first = wrdata.read(folder / f"port1_{code}.txt")
        second = wrdata.read(folder / f"port2_{code}.txt")
        if not np.allclose(wrdata.column(first, "frequency"), wrdata.column(second, "frequency")):
            raise ReadoutError(f"code {code}: the two sweeps differ")
        s = rf.s_from_z(wrdata.column(first, "v(rfin)"), wrdata.column(second, "v(rfin)"),
                        wrdata.column(first, "v(out)"), wrdata.column(second, "v(out)"))
        worst_mu.append(rf.stability_mu(*s).min())
    return {"mu_min": rf.worst(worst_mu, "min")}


def resonance(freq, impedance):
    """The frequency at which the impedance's phase falls through zero, between samples."""
    phase = np.angle(impedance)
    index = np.nonzero((phase[:-1] > 0) & (phase[1:] <= 0))[0]
    if index.size != 1:
        raise ReadoutError(f"{index.size} resonances in {freq[0]:g} to {freq[-1]:g} Hz")
    i = index[0]
    return freq[i] + phase[i] / (phase[i] - phase[i + 1]) * (freq[i + 1] - freq[i])


def tuning_steps(resonances, band=rf.BAND):
    """Steps between neighbouring codes where either lies in the band."""
    low, high = band
    return [upper - lower for upper, lower in zip(resonances, resonances[1:])
            if low <= upper <= high or low <= lower <= high]


def bank(folder):
    resonances = []
    for code in CODES:
        table = wrdata.read(folder / f"tank_{code}.txt")
        resonances.append(resonance(wrdata.column(table, "frequency"), wrdata.column(table, "v(out)")))
    steps = tuning_steps(resonances)
    if not steps:
        raise ReadoutError("no resonance in the band")
    mhz = np.array(resonances) / 1e6
    return {"code0_mhz": mhz[0], "code15_mhz": mhz[-1], "span_mhz": mhz[0] - mhz[-1],
            "step_min_mhz": min(steps) / 1e6, "step_max_mhz": max(steps) / 1e6,
            "monotonic": int(bool(np.all(np.diff(mhz) < 0)))}


TONES = (899e6, 901e6)
TONE_DBM = -35.0
TONE_START = 200e-9


def iip3(folder):
    table = wrdata.read(folder / "tones.txt")
    time, out = wrdata.column(table, "time"), wrdata.column(table, "v(out)")
    low, high = TONES

    def amplitude(freq):
        # one microsecond holds a whole number of periods of every tone and product
        return rf.tone_amplitude(time, out, freq, TONE_START, round(freq * 1e-6))

    results = [rf.iip3_dbm(TONE_DBM, amplitude(low), amplitude(2 * low - high)),
               rf.iip3_dbm(TONE_DBM, amplitude(high), amplitude(2 * high - low))]
    return {"iip3_dbm": rf.worst(results, "min")}


BENCHES = {"ac": ac, "noise": noise, "stability": stability, "bank": bank, "iip3": iip3}


def print_figures(figures):
    """One 'name = value' line a figure, as signoff reads them."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in BENCHES:
        print(f"usage: python3 -m halow.post {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[argv[0]](folder)
    except ReadoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
