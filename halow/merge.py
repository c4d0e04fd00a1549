"""Parallel fingers of an extracted netlist merged into devices no larger than the schematic's.

Magic writes every finger as a device of its own, and the cal transient's time follows
the count of MOS devices that ngspice evaluates. Fingers with the same gate, bulk, model,
length and finger width between the same two nets are one device with ng fingers: their
widths and junction areas and perimeters add, and every other line is kept as written.

The kit draws its length and width errors once a device, not once a finger, so one device
of 32 fingers carries the length error of one finger at full size. A merged device
therefore holds no more fingers than the schematic's device that it stands for: the one of
the same model, gate, length and finger width between the same two nets, or, where
Magic named a diffusion net itself, the smallest such device on the same gate. Fingers
that match no schematic device stay apart, except shorted dummies (drain, gate and source
one net), which carry no current and merge whole.

The kit's model gives a device of several fingers other junction capacitance than as
many devices of one, so fingers on the nets named with --apart (a tank's node and the
gates of its switches) stay as Magic wrote them."""

import re
import sys
from pathlib import Path

from .wrdata import ReadoutError

MOS = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:lv|hv)_[np]mos)\s+(.*)$", re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "": 1.0}
ADDED = ("w", "as", "ad", "ps", "pd")


def value(text):
    found = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)([fpnumk]?)", text.lower())
    if not found:
        raise ReadoutError(f"not a number: {text}")
    return float(found[1]) * SCALE[found[2]]


def device(line):
    """(name, drain, gate, source, bulk, model, {parameter: text}) of a MOS line, or None."""
    found = MOS.match(line.strip())
    if not found:
        return None
    name, drain, gate, source, bulk, model, rest = found.groups()
    params = {}
    for item in rest.split():
        key, sep, text = item.partition("=")
        if not sep:
            raise ReadoutError(f"unparsed parameter {item!r} in: {line.strip()}")
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise ReadoutError(f"no {key} in: {line.strip()}")
    if value(params.get("m", "1")) != 1:
        raise ReadoutError(f"a multiplier other than 1 in: {line.strip()}")
    return name, drain, gate, source, bulk, model, params


def oriented(drain, source, params):
    """The device with its two diffusion nets in name order, so that a finger drawn the
    other way round joins its neighbours; area and perimeter follow their net."""
    if drain <= source:
        return drain, source, params
    swapped = dict(params)
    for one, other in (("as", "ad"), ("ps", "pd")):
        swapped[one], swapped[other] = params.get(other), params.get(one)
    return source, drain, {key: text for key, text in swapped.items() if text is not None}


def finger_count(params):
    return int(params.get("ng", "1"))


def shape(model, gate, params):
    """(model, gate, length, finger width) of a device, lengths in nm."""
    width = round(value(params["w"]) / finger_count(params) * 1e9)
    return model.lower(), gate, round(value(params["l"]) * 1e9), width


def sizes(lines):
    """Fingers of each schematic device, by (model, gate, length, finger width, diffusion
    nets) and by the same without the diffusion nets, each the smallest found."""
    found = {}
    for line in lines:
        parsed = device(line)
        if parsed is None:
            continue
        _, drain, gate, source, _, model, params = parsed
        form, fingers = shape(model, gate, params), finger_count(params)
        for key in (form + (frozenset((drain, source)),), form):
            found[key] = min(found.get(key, fingers), fingers)
    return found


def chunk(group, schematic):
    """How many fingers of a group of parallel fingers one device may hold."""
    _, drain, gate, source, _, model, params = group[0]
    if schematic is None or drain == gate == source:
        return sum(finger_count(finger[6]) for finger in group)
    form = shape(model, gate, params)
    return schematic.get(form + (frozenset((drain, source)),), schematic.get(form, 1))


def merge(lines, schematic=None, apart=()):
    """The lines with each group of parallel fingers as devices of at most the size that
    chunk() allows (every group whole without a schematic), placed where the group's first
    finger stood, and every finger on a net in apart as it was; returns the lines and the
    device counts before and after."""
    groups, kept, alone = {}, [], 0
    for line in lines:
        found = device(line)
        if found is None:
            kept.append(line)
            continue
        name, drain, gate, source, bulk, model, params = found
        if {drain, gate, source} & set(apart):
            kept.append(line)
            alone += 1
            continue
        drain, source, params = oriented(drain, source, params)
        key = (model.lower(), drain, gate, source, bulk, params["l"].lower(), round(value(params["w"]) * 1e9))
        if key not in groups:
            groups[key] = []
            kept.append(key)
        groups[key].append((name, drain, gate, source, bulk, model, params))
    out, devices = [], 0
    for item in kept:
        if isinstance(item, str):
            out.append(item)
            continue
        group = groups[item]
        size, part, held = chunk(group, schematic), [], 0
        for finger in group:
            fingers = finger_count(finger[6])
            if part and held + fingers > size:
                out.append(joined(part))
                devices, part, held = devices + 1, [], 0
            part.append(finger)
            held += fingers
        out.append(joined(part))
        devices += 1
    count = sum(len(group) for group in groups.values())
    return out, count + alone, devices + alone


def joined(fingers):
    """One device line for parallel fingers, named after the first."""
    name, drain, gate, source, bulk, model, params = fingers[0]
    merged = dict(params)
    for key in ADDED:
        if all(key in finger[6] for finger in fingers):
            merged[key] = f"{sum(value(finger[6][key]) for finger in fingers):.6g}"
    merged["ng"] = str(sum(finger_count(finger[6]) for finger in fingers))
    text = " ".join(f"{key}={text}" for key, text in merged.items())
    return f"{name} {drain} {gate} {source} {bulk} {model} {text}"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    apart = ()
    if len(argv) == 5 and argv[3] == "--apart":
        apart, argv = tuple(argv[4].split(",")), argv[:3]
    if len(argv) != 3:
        print("usage: python3 -m halow.merge EXTRACTED.spice SCHEMATIC.sp MERGED.spice [--apart NET,...]",
              file=sys.stderr)
        return 2
    extracted, schematic, target = argv
    try:
        lines = Path(extracted).read_text().splitlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise ReadoutError(f"{extracted}: no subcircuit")
        drawn = sizes(Path(schematic).read_text().splitlines())
        if not drawn:
            raise ReadoutError(f"{schematic}: no MOS device")
        out, before, after = merge(lines, drawn, apart)
        if before == 0:
            raise ReadoutError(f"{extracted}: no MOS device")
    except (OSError, ReadoutError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text(f"* generated by halow/merge.py from {extracted}, no device larger than in"
                            f" {schematic}: {before} fingers as {after} devices\n" + "\n".join(out) + "\n")
    print(f"{extracted}: {before} MOS fingers merged into {after} devices, none larger than in {schematic}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
