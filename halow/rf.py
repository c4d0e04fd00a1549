"""RF figures from ngspice AC, noise and transient vectors."""

import numpy as np

from .wrdata import ReadoutError

BOLTZMANN = 1.380649e-23
T0 = 290.0
BAND = (863e6, 930e6)


def db20(value):
    return 20 * np.log10(np.abs(value))


def in_band(freq, values, band=BAND):
    """The values whose frequencies lie in the band; the sweep must reach both edges."""
    freq = np.asarray(freq, dtype=float)
    low, high = band
    if freq.size == 0 or freq.min() > low * (1 + 1e-9) or freq.max() < high * (1 - 1e-9):
        raise ReadoutError(f"sweep {freq.min() if freq.size else None} to {freq.max() if freq.size else None} Hz does not cover {low} to {high} Hz")
    mask = (freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9))
    return np.asarray(values)[mask]


def voltage_gain_db(v_out, v_in):
    return db20(np.asarray(v_out) / np.asarray(v_in))


def input_reflection(v_port, v_source, r0=50.0):
    """S11 of what a source of v_source behind r0 sees at the node v_port."""
    v_port, v_source = np.asarray(v_port), np.asarray(v_source)
    z_in = r0 * v_port / (v_source - v_port)
    return (z_in - r0) / (z_in + r0)


def noise_factor(output_noise, source_gain, r_source=50.0):
    """F at 290 K from the output noise density (V/sqrt(Hz)) of a circuit whose source
    resistor is noiseless, and the gain from the open-circuit source voltage to the output."""
    output_noise = np.asarray(output_noise, dtype=float)
    if np.any(output_noise < 0):
        raise ReadoutError("negative noise density")
    source_noise = 4 * BOLTZMANN * T0 * r_source * np.abs(np.asarray(source_gain)) ** 2
    if np.any(source_noise <= 0):
        raise ReadoutError("no gain from the source to the output")
    return 1 + output_noise ** 2 / source_noise


def noise_figure_db(output_noise, source_gain, r_source=50.0):
    return 10 * np.log10(noise_factor(output_noise, source_gain, r_source))


def s_from_z(z11, z12, z21, z22, r0=50.0):
    z11, z12, z21, z22 = (np.asarray(value, dtype=complex) / r0 for value in (z11, z12, z21, z22))
    delta = (z11 + 1) * (z22 + 1) - z12 * z21
    s11 = ((z11 - 1) * (z22 + 1) - z12 * z21) / delta
    s12 = 2 * z12 / delta
    s21 = 2 * z21 / delta
    s22 = ((z11 + 1) * (z22 - 1) - z12 * z21) / delta
    return s11, s12, s21, s22


def stability_mu(s11, s12, s21, s22):
    """Edwards-Sinsky mu of port 1; above 1 means unconditionally stable."""
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - np.conj(s11) * delta) + np.abs(s12 * s21))


def tone_amplitude(time, values, freq, start, periods):
    """Peak amplitude of one tone over a whole number of its periods from start,
    on a uniform resampling of the transient."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    stop = start + periods / freq
    if time.size < 2 or time[0] > start or time[-1] < stop * (1 - 1e-12):
        raise ReadoutError(f"transient does not cover {start} to {stop} s")
    points = max(64 * periods, 4096)
    grid = start + (stop - start) * np.arange(points) / points
    sampled = np.interp(grid, time, values)
    return 2 * abs(np.mean(sampled * np.exp(-2j * np.pi * freq * grid)))


def iip3_dbm(input_dbm, fundamental, intermod):
    """Input third-order intercept from the output amplitudes of a fundamental and its
    third-order product at an input power per tone."""
    if fundamental <= 0 or intermod <= 0:
        raise ReadoutError("a tone amplitude is zero")
    return input_dbm + (db20(fundamental) - db20(intermod)) / 2


def worst(values, pick):
    """The lowest (pick='min') or highest (pick='max') of several figures."""
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise ReadoutError(f"no figure to pick from: {values}")
    return {"min": min, "max": max}[pick](values)
