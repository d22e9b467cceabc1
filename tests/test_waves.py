# ==============================================================================
# test_waves.py    wrdata and raw file readers
# ==============================================================================

import numpy as np
import pytest

from hurdlerx import waves


def raw_text(names, rows, points=None, flags="real"):
    head = ["Title: * test", "Date: today", "Plotname: Transient Analysis", f"Flags: {flags}",
            f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}  ", "Variables:"]
    head += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    head.append("Binary:")
    return ("\n".join(head) + "\n").encode() + np.asarray(rows, dtype="<f8").tobytes()


NAMES = ["time", "v(a)", "i(vvcc_x)"]
ROWS = [[0.0, 1.0, -1e-3], [1e-12, 1.5, -2e-3], [2e-12, 0.25, -3e-3]]


# ------------------------------------------------------------------------------
# Raw files
# ------------------------------------------------------------------------------

def test_read_raw_by_name(tmp_path):
    path = tmp_path / "run.raw"
    path.write_bytes(raw_text(NAMES, ROWS))
    data = waves.read_raw(path, ["i(vvcc_x)", "V(a)"])
    assert data["time"].tolist() == [0.0, 1e-12, 2e-12]
    assert data["v(a)"].tolist() == [1.0, 1.5, 0.25]
    assert data["i(vvcc_x)"].tolist() == [-1e-3, -2e-3, -3e-3]


def test_read_raw_drops_repeated_interp_rows(tmp_path):
    path = tmp_path / "run.raw"
    rows = [ROWS[0], ROWS[0], ROWS[1], ROWS[1], ROWS[1], ROWS[2]]
    path.write_bytes(raw_text(NAMES, rows, points=3))
    data = waves.read_raw(path, ["v(a)"])
    assert data["time"].tolist() == [0.0, 1e-12, 2e-12]
    assert data["v(a)"].tolist() == [1.0, 1.5, 0.25]


@pytest.mark.parametrize("change", ["missing name", "short data", "long data", "complex", "nan", "time back",
                                    "no binary", "garbled variable", "same time", "partial row"])
def test_read_raw_refuses_bad_files(tmp_path, change):
    names, rows, points, flags = list(NAMES), [list(row) for row in ROWS], None, "real"
    body = None
    if change == "short data":
        body = raw_text(names, rows)[:-8]
    elif change == "long data":
        points = 2
    elif change == "complex":
        flags = "complex"
    elif change == "nan":
        rows[1][1] = float("nan")
    elif change == "time back":
        rows[2][0] = 0.5e-12
    elif change == "no binary":
        body = raw_text(names, rows).replace(b"Binary:", b"Values:")
    elif change == "same time":
        rows[2][0] = 1e-12
    elif change == "partial row":
        body = raw_text(names, rows) + b"\0" * 8
    elif change == "garbled variable":
        body = raw_text(names, rows).replace(b"\t1\tv(a)\tvoltage", b"\tx\tv(a)")
    path = tmp_path / "run.raw"
    path.write_bytes(body if body is not None else raw_text(names, rows, points, flags))
    wanted = ["v(b)"] if change == "missing name" else ["v(a)"]
    with pytest.raises(ValueError):
        waves.read_raw(path, wanted)


def test_read_raw_refuses_a_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        waves.read_raw(tmp_path / "none.raw", ["v(a)"])


def test_raw_progress_follows_whole_rows(tmp_path):
    path = tmp_path / "run.raw"
    assert waves.raw_progress(path) is None
    text = raw_text(NAMES, ROWS, points=0)
    path.write_bytes(text[:-24 * 3])
    assert waves.raw_progress(path) is None
    path.write_bytes(text[:-24 * 2 + 5])
    assert waves.raw_progress(path) == 0.0
    path.write_bytes(text[:-24 + 16])
    assert waves.raw_progress(path) == 1e-12
    path.write_bytes(text)
    assert waves.raw_progress(path) == 2e-12


def test_raw_progress_of_a_half_written_header(tmp_path):
    path = tmp_path / "run.raw"
    path.write_bytes(raw_text(NAMES, ROWS)[:40])
    assert waves.raw_progress(path) is None
