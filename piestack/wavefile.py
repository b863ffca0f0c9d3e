# ============================================================================
# wavefile.py    Reads tables written by ngspice wrdata
# ============================================================================

from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    pass


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")

    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")

    names = [name.lower() for name in lines[0]]
    if names[0] != "time" or len(set(names)) != len(names):
        raise MeasureError(f"{path}: header must start with time and name each column once")

    rows = lines[1:]
    if any(len(row) != len(names) for row in rows):
        raise MeasureError(f"{path}: a row does not have {len(names)} columns")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")

    table = {name: data[:, column] for column, name in enumerate(names)}
    if np.any(np.diff(table["time"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return table


def column(table, name):
    key = name.lower()
    if key not in table:
        raise MeasureError(f"column {name} is missing")
    return table[key]
