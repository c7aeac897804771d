# ----------------------------------------------------------------------
# spicedata.py  reads ngspice wrdata tables
# ----------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np


class DataError(ValueError):
    pass


def read(path):
    """Scale and named vectors of a table written with wr_singlescale and wr_vecnames.

    A complex vector takes two columns under one name (real, imaginary).
    """
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such data file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise DataError(f"{path}: no data rows")
    names = lines[0]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise DataError(f"{path}: a row holds a word that is not a number") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise DataError(f"{path}: rows and header have different widths")
    if not np.all(np.isfinite(rows)):
        raise DataError(f"{path}: a value is not finite")

    vectors = {}
    column = 1
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            vectors[name] = rows[:, column] + 1j * rows[:, column + 1]
            column += 2
        else:
            vectors[name] = rows[:, column]
            column += 1
    return rows[:, 0], vectors


def printed(text, names):
    """Values that an ngspice log printed as 'name = number'."""
    found = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in names:
            try:
                value = float(parts[1])
            except ValueError:
                raise DataError(f"unreadable value in '{line.strip()}'") from None
            if not math.isfinite(value):
                raise DataError(f"'{line.strip()}' is not finite")
            found[parts[0].strip()] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise DataError(f"the log printed no {', '.join(missing)}")
    return found
