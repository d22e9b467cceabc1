# ==============================================================================
# waves.py    ngspice wrdata files into named arrays
# ==============================================================================
"""Reader for ngspice ``wrdata`` ASCII output (scale and value column pairs)."""

from pathlib import Path

import numpy as np


def read(path, names, scale="time"):
    """Return {scale: array, name: array, ...} for the vectors written in the order of names.

    Every vector brings its own copy of the scale column, and the copies must agree.
    A header line from ``set wr_vecnames`` is skipped.
    """
    path = Path(path)
    names = list(names)
    if not names:
        raise ValueError("no vector names given")
    if not path.is_file():
        raise FileNotFoundError(f"no wrdata file {path}")

    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            if rows or number > 1:
                raise ValueError(f"{path}:{number}: not a number row") from None
    if not rows:
        raise ValueError(f"{path} holds no data")
    widths = {len(row) for row in rows}
    if widths != {2 * len(names)}:
        raise ValueError(f"{path}: {sorted(widths)} columns, expected {2 * len(names)} for {names}")

    table = np.array(rows)
    if not np.isfinite(table).all():
        raise ValueError(f"{path} holds NaN or infinite values")
    axis = table[:, 0]
    if not np.array_equal(table[:, 0::2], np.repeat(axis[:, None], len(names), axis=1)):
        raise ValueError(f"{path}: scale columns disagree")
    if (np.diff(axis) < 0).any():
        raise ValueError(f"{path}: {scale} is not monotonic")

    data = {scale: axis}
    for index, name in enumerate(names):
        data[name] = table[:, 2 * index + 1]
    return data
