"""Reading ngspice wrdata tables"""

from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A record that can't give a figure: missing, garbled, too short or unsettled."""


def grid(path):
    """The header and the rows of numbers of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such record")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows")
    header, rows = lines[0], lines[1:]
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: a row is not all numbers") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the header's {len(header)} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    return header, data


def read(path, names):
    """Columns of a wrdata file, by name."""
    header, data = grid(path)
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (has {', '.join(header)})")
    return {name: columns[name.lower()] for name in names}
