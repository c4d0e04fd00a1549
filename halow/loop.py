"""Bias mirror loop bench: Middlebrook's double injection at mirror_gate, run by signoff
as a command bench on its header and netlist."""

import sys
from pathlib import Path

import numpy as np

from . import wrdata
from .cal import SetupError, command_folder, deck_text, run_ngspice
from .post import print_figures
from .wrdata import ReadoutError

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/loop.sp"
CELL = "lna_core"
NODE = "mirror_gate"
LOAD_NODE = "mirror_gate_load"
DRIVE = "v(xdut.xcore.mirror_gate)"
LOAD = "v(xdut.xcore.mirror_gate_load)"
CURRENT = "i(vinj)"


def split_gate(netlist, cell=CELL, node=NODE, load_node=LOAD_NODE):
    """Moves to load_node the gate of every MOS in cell whose gate is on node and whose
    drain is not. The extracted netlist numbers its devices, so they are found by their
    nets and model; the diode md keeps its gate on node."""
    lines = netlist.splitlines()
    inside = found = False
    moved = 0
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
            found = found or inside
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x") and len(words) > 5 and words[5].lower().endswith(("nmos", "pmos")) \
                and words[2].lower() == node and words[1].lower() != node:
            words[2] = load_node
            lines[index] = " ".join(words)
            moved += 1
    if not found:
        raise ReadoutError(f"no subcircuit {cell} in the netlist")
    if moved == 0:
        raise ReadoutError(f"no device with its gate on {node} in {cell}")
    return "\n".join(lines) + "\n", moved


def loop_gain(voltage, current, injected=1.0):
    """Loop gain from the two injections. Each argument is a table with the drive-side and
    load-side voltages and the current of vinj (load side to drive side)."""
    drive, load = voltage[DRIVE], voltage[LOAD]
    if np.any(load == 0):
        raise ReadoutError("load-side voltage is zero under voltage injection")
    t_voltage = -drive / load
    into_load = -current[CURRENT]
    if np.any(into_load == 0):
        raise ReadoutError("no current reaches the mirror gates under current injection")
    from_driver = into_load - injected
    t_current = -from_driver / into_load
    return (t_voltage * t_current - 1) / (t_voltage + t_current + 2)


def margins(freq, gain):
    """Unity-gain frequency and phase margin in degrees at each downward crossing of
    |T| = 1; the crossing with the least margin is returned."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.size < 2 or freq.size != gain.size:
        raise ReadoutError("loop gain and frequency do not match")
    if abs(gain[0]) <= 1:
        raise ReadoutError(f"loop gain is {abs(gain[0]):.3g} at {freq[0]:.3g} Hz, below one")
    magnitude = np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    # read a low-frequency phase near 180 degrees (positive feedback) as -180, so that
    # its margin comes out negative
    phase -= 360 * np.ceil((phase[0] - 90) / 360)
    crossings = np.nonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]
    if crossings.size == 0:
        raise ReadoutError("loop gain never falls to one")
    worst = None
    for index in crossings:
        fraction = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        log_freq = np.log10(freq[index]) + fraction * (np.log10(freq[index + 1]) - np.log10(freq[index]))
        margin = 180 + phase[index] + fraction * (phase[index + 1] - phase[index])
        if worst is None or margin < worst[1]:
            worst = (10**log_freq, margin)
    return worst


def figures(folder):
    voltage = wrdata.read(Path(folder) / "voltage_injection.txt")
    current = wrdata.read(Path(folder) / "current_injection.txt")
    for table in (voltage, current):
        missing = [name for name in ("frequency", DRIVE, LOAD, CURRENT) if name not in table]
        if missing:
            raise ReadoutError(f"loop tables lack {', '.join(missing)}")
    if not np.allclose(voltage["frequency"], current["frequency"]):
        raise ReadoutError("the two injections were swept over different frequencies")
    freq = np.real(voltage["frequency"])
    gain = loop_gain(voltage, current)
    unity, margin = margins(freq, gain)
    return {"loop_dc_gain_db": float(20 * np.log10(abs(gain[0]))),
            "unity_gain_mhz": float(unity / 1e6), "phase_margin_deg": float(margin)}


def main():
    try:
        header, netlist, folder = command_folder()
    except SetupError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    try:
        split, moved = split_gate(Path(netlist).read_text())
        (folder / "loop_netlist.spice").write_text(split)
        (folder / "loop.sp").write_text(deck_text(DECK, header, folder.resolve() / "loop_netlist.spice"))
        run_ngspice(folder / "loop.sp", folder, "loop.log")
        result = figures(folder)
    except (ReadoutError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"split_gates = {moved}")
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
