# ==============================================================================
# waves.py    ngspice wrdata and raw files into named arrays
# ==============================================================================
"""Readers for ngspice ``wrdata`` ASCII output and binary raw files."""

import os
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


# ------------------------------------------------------------------------------
# Binary raw files
# ------------------------------------------------------------------------------

def _raw_header(handle, path):
    """Header fields and variable names of a binary raw file, and the offset of its data."""
    fields, names = {}, []
    while True:
        line = handle.readline()
        if not line:
            raise ValueError(f"{path}: no Binary: line")
        text = line.decode("ascii", "replace").rstrip("\n")
        if text.strip() == "Binary:":
            return fields, names, handle.tell()
        if text.startswith(("\t", " ")) and "Variables" in fields:
            words = text.split()
            if len(words) < 3 or not words[0].isdigit() or int(words[0]) != len(names):
                raise ValueError(f"{path}: garbled variable line {text!r}")
            names.append(words[1].lower())
            continue
        key, colon, value = text.partition(":")
        if not colon:
            raise ValueError(f"{path}: garbled header line {text!r}")
        fields[key.strip()] = value.strip()


def raw_progress(path):
    """Scale value of the last whole row written so far to a raw file, or None before the first row."""
    try:
        with open(path, "rb") as handle:
            fields, names, start = _raw_header(handle, path)
            size = os.fstat(handle.fileno()).st_size
            rows = (size - start) // (8 * len(names))
            if rows < 1:
                return None
            handle.seek(start + (rows - 1) * 8 * len(names))
            return float(np.frombuffer(handle.read(8), dtype="<f8")[0])
    except (OSError, ValueError):
        return None


def read_raw(path, names, scale="time"):
    """Return {scale: array, name: array, ...} from a finished real binary raw file of ngspice."""
    path = Path(path)
    names = [name.lower() for name in names]
    if not names:
        raise ValueError("no vector names given")
    if not path.is_file():
        raise FileNotFoundError(f"no raw file {path}")
    with open(path, "rb") as handle:
        fields, columns, start = _raw_header(handle, path)
        body = handle.read()
    if fields.get("Flags", "").split()[:1] != ["real"]:
        raise ValueError(f"{path}: flags {fields.get('Flags')!r}, expected real")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: no variable or point count") from None
    if count != len(columns) or not columns or columns[0] != scale:
        raise ValueError(f"{path}: {len(columns)} variables for {count} declared, first {columns[:1]}")
    if len(body) % (8 * count) or points < 2:
        raise ValueError(f"{path}: {len(body)} data bytes for {points} points of {count} variables")
    missing = [name for name in names if name not in columns]
    if missing:
        raise ValueError(f"{path}: no vectors {missing}")

    # With interp, ngspice repeats the last grid row at every step that
    # reaches no new grid point, and counts each row once in the header.
    table = np.frombuffer(body, dtype="<f8").reshape(-1, count)
    repeated = np.concatenate([[False], (np.diff(table, axis=0) == 0).all(axis=1)])
    table = table[~repeated]
    if len(table) != points:
        raise ValueError(f"{path}: {len(table)} distinct rows for {points} points")
    if not np.isfinite(table).all():
        raise ValueError(f"{path} holds NaN or infinite values")
    axis = table[:, 0].copy()
    if (np.diff(axis) <= 0).any():
        raise ValueError(f"{path}: {scale} is not increasing")
    data = {scale: axis}
    for name in names:
        data[name] = table[:, columns.index(name)].copy()
    return data
