"""Datasheet plots and results table from a finished signoff run. Usage:
python3 -m halow.datasheet RUN_FOLDER "RUN NAME" [--also RUN_FOLDER ...] [--doc FOLDER]"""

import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import rf, wrdata
from .post import CODES
from .wrdata import ReadoutError

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")
OFFSET_CORNERS = ("ss_cold", "ff_hot")
DPI = 100

# benches that hold no transistor netlist
SOURCE_OF_BENCH = {"model": "model", "logic": "RTL around a behavioural tank model", "reset": "RTL",
                   "flow": "routed netlist of the stock flow"}
EXTRACTED = re.compile(r"^\*\s*(\w+), extracted", re.MULTILINE)
FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)


# run files

def read_report(run):
    path = Path(run) / "report.json"
    if not path.is_file():
        raise ReadoutError(f"{path}: no report")
    try:
        report = json.loads(path.read_text())
        items = report["checks"]["spec"]["items"]
        notes = report["checks"]["spec"].get("notes", [])
        name = report["name"]
    except (ValueError, KeyError, TypeError) as error:
        raise ReadoutError(f"{path}: not a signoff report ({error})") from None
    return {"name": name, "items": {item["name"]: item for item in items},
            "order": [item["name"] for item in items], "notes": notes}


def read_table(run):
    """Rows of spec/table.md as dictionaries keyed by its header."""
    path = Path(run) / "spec/table.md"
    if not path.is_file():
        raise ReadoutError(f"{path}: no table")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    if len(cells) < 2 or not all(line.startswith("|") and line.endswith("|") for line in lines):
        raise ReadoutError(f"{path}: not a markdown table")
    header = cells[0]
    for needed in ("Row", "Limit", "Unit", "Status"):
        if needed not in header:
            raise ReadoutError(f"{path}: no column {needed}")
    rows = []
    for row in cells[2:]:
        if len(row) != len(header):
            raise ReadoutError(f"{path}: row {row} does not match the header")
        rows.append(dict(zip(header, row)))
    return rows


def read_values(run):
    """Figures of spec/values.csv by row, each a list of (where, value, unit)."""
    path = Path(run) / "spec/values.csv"
    if not path.is_file():
        raise ReadoutError(f"{path}: no values")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise ReadoutError(f"{path}: header {reader.fieldnames}")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise ReadoutError(f"{path}: unparsed value {line['value']!r} of {line['row']}") from None
            if not np.isfinite(value):
                raise ReadoutError(f"{path}: {line['row']} is not finite")
            values.setdefault(line["row"], []).append((line["where"], value, line["unit"]))
    return values


def read_config(name, config=None):
    """Rows of the configuration and of the file that it includes, by name."""
    path = Path(config) if config else ROOT / "signoff" / f"{name}.toml"
    if not path.is_file():
        raise ReadoutError(f"{path}: no configuration for run {name}")
    data = tomllib.loads(path.read_text())
    specs = list(data.get("spec", []))
    if "include" in data:
        included = path.parent.parent / data["include"]
        if not included.is_file():
            raise ReadoutError(f"{included}: included file is missing")
        specs = tomllib.loads(included.read_text()).get("spec", []) + specs
    return {spec["name"]: spec for spec in specs}, data.get("library", {}).get("cells", [])


def parse_limit(text):
    """(low, high) from 'at least A, at most B'; None for a side without a bound."""
    low = high = None
    for part in text.split(","):
        match = re.fullmatch(r"\s*at (least|most)\s+(\S+)\s*", part)
        if not match:
            raise ReadoutError(f"unparsed limit {text!r}")
        try:
            number = float(match[2])
        except ValueError:
            raise ReadoutError(f"unparsed limit {text!r}") from None
        if match[1] == "least":
            low = number
        else:
            high = number
    return low, high


def worst(figures, low, high):
    """The worst of (where, value) figures: the least against a lower bound alone, the
    greatest against an upper bound alone, and both ends where a row has both bounds."""
    if not figures:
        raise ReadoutError("no figure to pick from")
    least = min(figures, key=lambda figure: figure[1])
    greatest = max(figures, key=lambda figure: figure[1])
    if low is not None and high is not None:
        return [least, greatest]
    if low is not None:
        return [least]
    if high is not None:
        return [greatest]
    raise ReadoutError("a row without a limit")


# sources

def bench_cells(run, bench):
    """Text of the cells that the bench simulated, from its first run folder."""
    found = sorted((Path(run) / "spec" / bench).glob("*/cells.spice"))
    return found[0].read_text() if found else None


def source(run, bench, analog_cells):
    if bench in SOURCE_OF_BENCH:
        return SOURCE_OF_BENCH[bench]
    text = bench_cells(run, bench)
    if text is None:
        return None
    extracted = set(EXTRACTED.findall(text))
    schematic = [cell for cell in analog_cells if cell not in extracted
                 and re.search(rf"^\.subckt\s+{cell}\s", text, re.MULTILINE | re.IGNORECASE)]
    if extracted and schematic:
        return f"extracted, {' and '.join(schematic)} schematic"
    if extracted:
        return "extracted"
    return "schematic"


# results table

def row_names(report, table, config_rows):
    """Names of the table's rows in its order: the report's rows, with the stretch rows
    that only its notes name."""
    stretch = [match[1] for note in report["notes"] for match in [re.match(r"stretch row (\w+),", note)] if match]
    plain = [name for name in report["order"] if name in config_rows]
    names = []
    for row in table:
        queue = stretch if "(stretch)" in row["Status"] else plain
        if not queue:
            raise ReadoutError(f"table row {row['Row']!r} has no row in the report")
        names.append(queue.pop(0))
    if stretch or plain:
        raise ReadoutError(f"rows {stretch + plain} of the report are not in the table")
    return names


def verdict(name, row, report):
    status = row["Status"]
    if "(stretch)" in status:
        state = "met" if status.startswith("met") else "unmet"
        return f"stretch, {state}"
    item = report["items"].get(name)
    if item is None:
        raise ReadoutError(f"row {name} is not in the report")
    if item["status"] == "pass":
        return "met"
    return "unmet, pending" if item.get("pending") else "unmet"


def number(value):
    return f"{value:.5g}"


def corner_of(where):
    corner, _, rest = where.partition(",")
    return f"{corner} ({rest.strip()})" if rest.strip() else corner


def results(run, config=None):
    """One dictionary a row of the run: row, about, limit, worst, corner, source, verdict."""
    report = read_report(run)
    table = read_table(run)
    values = read_values(run)
    config_rows, analog_cells = read_config(report["name"], config)
    rows = []
    for name, row in zip(row_names(report, table, config_rows), table):
        spec = config_rows[name]
        bench = spec["figure"].split(".")[0]
        low, high = parse_limit(row["Limit"])
        entry = {"row": name, "about": row["Row"], "limit": row["Limit"], "verdict": verdict(name, row, report)}
        if name in values:
            unit = values[name][0][2]
            picked = worst([(where, value) for where, value, _ in values[name]], low, high)
            suffix = f" {unit}" if unit else ""
            figures = list(dict.fromkeys(number(value) for _, value in picked))
            entry["worst"] = " to ".join(figures) + suffix
            corners = list(dict.fromkeys(corner_of(where) for where, _ in picked))
            entry["corner"] = ", ".join(corners)
        else:
            entry["worst"], entry["corner"] = "not measured", ""
        entry["source"] = source(run, bench, analog_cells) or "not run"
        if entry["source"] == "not run" and name in values:
            raise ReadoutError(f"row {name} has figures but no run folder of bench {bench}")
        rows.append(entry)
    return rows


def results_rst(rows, run_name):
    columns = [("row", "row"), ("limit", "limit"), ("worst", "worst"), ("corner", "corner"),
               ("source", "source"), ("verdict", "verdict")]
    lines = [f"Generated by halow/datasheet.py from the {run_name}.", "", ".. list-table::",
             "   :header-rows: 1", ""]
    lines.append("   * - " + columns[0][1])
    lines += [f"     - {title}" for _, title in columns[1:]]
    for entry in rows:
        lines.append(f"   * - ``{entry['row']}`` ({entry['about']})")
        lines += [f"     - {entry[key]}" if entry[key] else "     -" for key, _ in columns[1:]]
    return "\n".join(lines) + "\n"


# plots

def footer(figure, run_name, source_text):
    figure.text(0.01, 0.01, f"generated by halow/datasheet.py from the {run_name}; {source_text}",
                fontsize=7, color="0.35")


def save(figure, path):
    """The figure as a PNG of at most 128 colours, which keeps each near 40 kB."""
    import io

    import matplotlib.pyplot as plt
    from PIL import Image

    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").convert("P", palette=Image.Palette.ADAPTIVE, colors=128)
    image.save(path, optimize=True)


def calibrated_code(run, corner):
    path = Path(run) / "spec/cal" / corner / "command.log"
    if not path.is_file():
        raise ReadoutError(f"{path}: no log of the cal bench")
    figures = dict(FIGURE_LINE.findall(path.read_text()))
    if "code" not in figures or not figures["code"].isdigit():
        raise ReadoutError(f"{path}: no calibrated code")
    return int(figures["code"])


def plot_gain(run, run_name, analog_cells, path):
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(9.5, 3.4), sharey=True)
    colours = plt.get_cmap("viridis")(np.linspace(0, 0.9, len(CODES)))
    for axis, corner in zip(axes, CORNERS):
        chosen = calibrated_code(run, corner)
        for code in CODES:
            table = wrdata.read(Path(run) / "spec/cal" / corner / f"sweep_{code}.txt")
            freq = wrdata.column(table, "frequency") / 1e6
            gain = rf.voltage_gain_db(wrdata.column(table, "v(out)"), wrdata.column(table, "v(rfin)"))
            if code == chosen:
                axis.plot(freq, gain, color="black", linewidth=2.2, zorder=3, label=f"code {code}, calibrated")
            else:
                axis.plot(freq, gain, color=colours[code], linewidth=0.8)
        axis.axvspan(*(edge / 1e6 for edge in rf.BAND), color="0.9", zorder=0)
        axis.axhline(10, color="red", linestyle="--", linewidth=1)
        axis.set_title(f"{corner}, calibrated code {chosen}", fontsize=9)
        axis.set_xlabel("frequency (MHz)")
        axis.grid(alpha=0.3)
        axis.legend(loc="lower center", fontsize=7)
    axes[0].set_ylabel("voltage gain, rfin to out (dB)")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    footer(figure, run_name, f"cal bench AC sweeps, codes 0 (dark) to 15 (light), band shaded, "
                             f"limit 10 dB; {source(run, 'cal', analog_cells)}")
    save(figure, path)


def noise_figure(run, corner, code):
    folder = Path(run) / "spec/noise" / corner
    gain = wrdata.read(folder / f"gain_{code}.txt")
    spectrum = wrdata.read(folder / f"noise_{code}.txt")
    freq = wrdata.column(gain, "frequency")
    source_gain = wrdata.column(gain, "v(out)") / wrdata.column(gain, "v(src)")
    return freq, rf.noise_figure_db(wrdata.column(spectrum, "onoise_spectrum"), source_gain)


def input_reflection(run, corner, code):
    table = wrdata.read(Path(run) / "spec/ac" / corner / f"forward_{code}.txt")
    s11 = rf.input_reflection(wrdata.column(table, "v(xport.mid)"), wrdata.column(table, "v(src)"))
    return wrdata.column(table, "frequency"), rf.db20(s11)


def plot_nf_s11(run, run_name, analog_cells, path):
    import matplotlib.pyplot as plt
    figure, (left, right) = plt.subplots(1, 2, figsize=(8.5, 3.3))
    for corner, colour in zip(CORNERS, ("tab:blue", "tab:orange", "tab:red")):
        code = calibrated_code(run, corner)
        freq, nf = noise_figure(run, corner, code)
        left.plot(freq / 1e6, nf, color=colour, label=f"{corner}, code {code}")
        freq, s11 = input_reflection(run, corner, code)
        right.plot(freq / 1e6, s11, color=colour, label=f"{corner}, code {code}")
    left.axhline(6, color="red", linestyle="--", linewidth=1, label="limit")
    right.axhline(-10, color="red", linestyle="--", linewidth=1, label="limit")
    left.set_ylim(0, 7)
    right.set_ylim(-45, 0)
    left.set_ylabel("noise figure (dB)")
    right.set_ylabel("S11 (dB)")
    for axis in (left, right):
        axis.set_xlabel("frequency (MHz)")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7, loc="lower right" if axis is left else "lower left")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    footer(figure, run_name, f"noise and ac benches at the calibrated code; {source(run, 'noise', analog_cells)}")
    save(figure, path)


def plot_calibration(run, run_name, analog_cells, path, corner="tt"):
    import matplotlib.pyplot as plt
    table = wrdata.read(Path(run) / "spec/cal" / corner / "cal_transient.txt")
    time = wrdata.column(table, "time") * 1e6
    vdd = wrdata.column(table, "v(rst_n)").max()
    code = sum((wrdata.column(table, f"v(c{bit})") > vdd / 2).astype(int) << bit for bit in range(4))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(8, 4.6), sharex=True,
                                          gridspec_kw={"height_ratios": [1, 2]})
    upper.step(time, code, where="post", color="black", linewidth=1)
    upper.set_ylabel("code")
    upper.set_yticks([0, 4, 8, 12, 15])
    upper.set_title(f"calibration at {corner}, calibrated code {calibrated_code(run, corner)}", fontsize=9)
    # the tracking hold follows det, so det is drawn thin on top of both holds
    for name, label, colour, width in (("a", "hold A", "tab:red", 2.0), ("b", "hold B", "tab:cyan", 1.4),
                                       ("det", "det", "black", 0.6)):
        lower.plot(time, wrdata.column(table, f"v(xdut.{name})"), color=colour, linewidth=width, label=label)
    lower.set_ylabel("level (V)")
    lower.set_xlabel("time (us)")
    lower.legend(fontsize=7, loc="upper right")
    for axis in (upper, lower):
        axis.grid(alpha=0.3)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footer(figure, run_name, f"cal bench transient; {source(run, 'cal', analog_cells)}")
    save(figure, path)


def seed_offsets(run, corner):
    """vos_mv of every seed of the offset bench at a corner, in seed order, as the command
    bench printed it."""
    folders = list((Path(run) / "spec/offset").glob(f"{corner}_sample_*"))
    if not folders:
        raise ReadoutError(f"no offset samples at {corner}")
    offsets = []
    for folder in sorted(folders, key=lambda path: int(path.name.rsplit("_", 1)[1])):
        log = folder / "command.log"
        found = re.findall(r"^vos_mv\s*=\s*(\S+)", log.read_text(), re.MULTILINE) if log.is_file() else []
        if len(found) != 1:
            raise ReadoutError(f"{log}: {len(found)} vos_mv lines")
        try:
            offsets.append(float(found[0]))
        except ValueError:
            raise ReadoutError(f"{log}: unparsed vos_mv {found[0]!r}") from None
    return np.array(offsets)


def plot_offsets(run, run_name, analog_cells, path):
    import matplotlib.pyplot as plt
    values = read_values(run).get("hold_offset", [])
    figure, axes = plt.subplots(1, len(OFFSET_CORNERS), figsize=(8, 3.1), sharey=True)
    bins = np.arange(-7, 7.01, 0.25)
    for axis, corner in zip(axes, OFFSET_CORNERS):
        offsets = seed_offsets(run, corner)
        axis.hist(offsets, bins=bins, color="tab:blue", edgecolor="white")
        bounds = [value for where, value, _ in values if where.split(",")[0] == corner]
        for index, bound in enumerate(bounds):
            axis.axvline(bound, color="black", linestyle=":", label="mean ± 3 sigma" if index == 0 else None)
        for index, limit in enumerate((-6, 6)):
            axis.axvline(limit, color="red", linestyle="--", label="limit" if index == 0 else None)
        axis.set_title(f"{corner}, {offsets.size} seeds", fontsize=9)
        axis.set_xlabel("hold and latch offset vos (mV)")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7, loc="upper left")
    axes[0].set_ylabel("seeds")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    footer(figure, run_name, f"offset bench; {source(run, 'offset', analog_cells)}")
    save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m halow.datasheet")
    parser.add_argument("run")
    parser.add_argument("run_name")
    parser.add_argument("--also", action="append", default=[], help="more run folders for the table")
    parser.add_argument("--doc", default=str(ROOT / "doc"))
    arguments = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")

    doc = Path(arguments.doc)
    try:
        rows = results(arguments.run)
        for run in arguments.also:
            rows += results(run)
        _, analog_cells = read_config(read_report(arguments.run)["name"])
        plot_gain(arguments.run, arguments.run_name, analog_cells, doc / "datasheet_gain.png")
        plot_nf_s11(arguments.run, arguments.run_name, analog_cells, doc / "datasheet_nf_s11.png")
        plot_calibration(arguments.run, arguments.run_name, analog_cells, doc / "datasheet_calibration.png")
        plot_offsets(arguments.run, arguments.run_name, analog_cells, doc / "datasheet_offset.png")
    except (ReadoutError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    (doc / "datasheet_results.rst").write_text(results_rst(rows, arguments.run_name))
    return 0


if __name__ == "__main__":
    sys.exit(main())
