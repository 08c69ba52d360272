"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames."""

import math
from pathlib import Path

import numpy as np


class DataError(ValueError):
    pass


def read(path, names=None):
    """Columns of a wrdata file as {name: array}, the scale first.

    Every asked name must be present and every value finite, so a garbled or
    cut file never yields a figure.
    """
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise DataError(f"{path}: fewer than two rows of data")
    header = [name.lower() for name in lines[0]]
    try:
        table = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError as error:
        raise DataError(f"{path}: unparsed value ({error})") from None
    if table.ndim != 2 or table.shape[1] != len(header):
        raise DataError(f"{path}: rows do not match the header of {len(header)} columns")
    if not np.all(np.isfinite(table)):
        raise DataError(f"{path}: a value is not finite")
    columns = {name: table[:, index] for index, name in enumerate(header)}
    for name in names or []:
        if name.lower() not in columns:
            raise DataError(f"{path}: no column {name}")
    return columns


def figure(name, value):
    """Print a figure as signoff reads it; a value that is not finite is an error."""
    if value is None or not math.isfinite(value):
        raise DataError(f"figure {name} is not finite: {value}")
    print(f"{name} = {value:.6g}")
