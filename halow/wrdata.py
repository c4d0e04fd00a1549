"""Reader of ngspice wrdata tables written with wr_singlescale and wr_vecnames."""

from pathlib import Path

import numpy as np


class ReadoutError(Exception):
    pass


def read(path):
    """Columns of one table by vector name; a complex vector's two columns become one."""
    path = Path(path)
    if not path.is_file():
        raise ReadoutError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ReadoutError(f"{path}: no data rows")
    names = lines[0]
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise ReadoutError(f"{path}: unparsed row ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise ReadoutError(f"{path}: rows do not match the header {names}")
    if not np.all(np.isfinite(data)):
        raise ReadoutError(f"{path}: a value is not finite")

    columns = {names[0]: data[:, 0]}
    index = 1
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    return columns


def column(table, name, path="table"):
    if name not in table:
        raise ReadoutError(f"{path}: no column {name}, only {sorted(table)}")
    return table[name]
