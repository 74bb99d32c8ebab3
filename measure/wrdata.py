"""Reader for tables written by ngspice's wrdata with wr_singlescale and wr_vecnames."""
import math
from pathlib import Path

import numpy as np


class DataError(Exception):
    pass


def read_table(path, columns=None):
    """Return {name: array} for every column, checking the names asked for are present."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise DataError(f"{path}: fewer than two data rows")

    names = [name.lower() for name in lines[0]]
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise DataError(f"{path}:{number}: {len(words)} fields where the header has {len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise DataError(f"{path}:{number}: not a number in {' '.join(words)[:80]}") from None
        if not all(map(math.isfinite, values)):
            raise DataError(f"{path}:{number}: value is not finite")
        rows.append(values)

    data = np.array(rows)
    table = {name: data[:, index] for index, name in enumerate(names)}
    missing = [name for name in (columns or []) if name.lower() not in table]
    if missing:
        raise DataError(f"{path}: no column {', '.join(missing)} (has {', '.join(names)})")
    return table
