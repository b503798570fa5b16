import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def _load(path):
    """The header words, in lower case, and the numbers of an ngspice wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    header = [word.lower() for word in lines[0]]
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number}: {len(words)} columns where the header has {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {' '.join(words)!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    return header, data


def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    header, data = _load(path)
    columns = {}
    for name in names:
        if name.lower() not in header:
            raise MeasureError(f"{path}: no column {name}; the header has {' '.join(header)}")
        columns[name] = data[:, header.index(name.lower())]
    return columns


def complex_table(path, names):
    """Complex AC columns, written by wrdata as real and imaginary parts under one name."""
    header, data = _load(path)
    if len(header) % 2 == 0 or header[1::2] != header[2::2]:
        raise MeasureError(f"{path}: the header is not a scale and pairs of real and imaginary parts")
    columns = {"frequency": data[:, 0]}
    for name in names:
        if name.lower() not in header[1::2]:
            raise MeasureError(f"{path}: no column {name}; the header has {' '.join(header)}")
        place = header.index(name.lower())
        columns[name] = data[:, place] + 1j * data[:, place + 1]
    return columns


def show(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")
