# ==============================================================================
# checker.py    bit checker of the 16 CML streams and branch
# ==============================================================================
"""Bit checker of the lane: sampling, alignment search and the CMOS branch compare.

Stream (p, b, k) is output k of the 1:4 demux of phase p (0 or 1) for bit b
("msb" or "lsb"). Its bit m carries bit b of symbol

    n = n0 + 2 (4 m + (k + rotation) mod 4) + p

of the periodic sent pattern, with n0 and rotation found by the search.
"""

from typing import NamedTuple

import numpy as np

from hurdlerx.prbs import symbol_bits

PHASES    = (0, 1)
BITS      = ("msb", "lsb")
OUTPUTS   = (0, 1, 2, 3)
KEYS      = tuple((phase, bit, output) for phase in PHASES for bit in BITS for output in OUTPUTS)
WORD      = 8


class Alignment(NamedTuple):
    errors: int
    bits: int
    n0: int
    rotation: int


class Branch(NamedTuple):
    errors: int
    bits: int
    offset: int


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def _pattern(pattern):
    pattern = np.asarray(pattern)
    if pattern.ndim != 1 or pattern.size == 0:
        raise ValueError("pattern must be a non-empty 1-D symbol array")
    return pattern


def _bits(values, what):
    values = np.asarray(values)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"{what} must be a non-empty 1-D bit array")
    if not np.isin(values, (0, 1)).all():
        raise ValueError(f"{what} holds values other than 0 and 1")
    return values.astype(np.int8)


def _stream_bits(pattern, key, n0, rotation, first, count, table):
    phase, bit, output = key
    index = np.arange(first, first + count)
    symbols = n0 + 2 * (4 * index + (output + rotation) % 4) + phase
    return table[bit][symbols % pattern.size]


def _table(pattern):
    msb, lsb = symbol_bits(pattern)
    return {"msb": msb, "lsb": lsb}


def expected(pattern, key, n0, rotation, first, count):
    """Bits first .. first + count - 1 of stream key at the given alignment."""
    pattern = _pattern(pattern)
    if key not in KEYS:
        raise ValueError(f"unknown stream {key}")
    return _stream_bits(pattern, key, n0, rotation, first, count, _table(pattern))


# ------------------------------------------------------------------------------
# CML streams
# ------------------------------------------------------------------------------

def check(pattern, streams):
    """Search n0 and rotation for the fewest errors over all 16 streams."""
    pattern = _pattern(pattern)
    missing = [key for key in KEYS if key not in streams]
    if missing:
        raise ValueError(f"streams missing: {missing}")
    extra = [key for key in streams if key not in KEYS]
    if extra:
        raise ValueError(f"unknown streams: {extra}")
    received = {key: _bits(streams[key], f"stream {key}") for key in KEYS}
    bits = sum(values.size for values in received.values())
    table = _table(pattern)

    best = None
    for rotation in OUTPUTS:
        for n0 in range(pattern.size):
            errors = 0
            for key, values in received.items():
                wanted = _stream_bits(pattern, key, n0, rotation, 0, values.size, table)
                errors += int(np.count_nonzero(values != wanted))
                if best is not None and errors >= best.errors:
                    break
            if best is None or errors < best.errors:
                best = Alignment(errors, bits, n0, rotation)
    return best


def check_branch(pattern, alignment, key, words, first=0):
    """Compare the CMOS 1:8 words of stream key with the stream at the CML alignment.

    Word w holds stream bits first + offset + 8 w + j in q0..q7 (j = 0..7),
    q0 the earliest. The word boundary offset 0..7 with the fewest errors is kept.
    """
    words = np.asarray(words)
    if words.ndim != 2 or words.shape[1] != WORD or words.shape[0] == 0:
        raise ValueError(f"words must have shape (count, {WORD}), got {words.shape}")
    received = _bits(words.reshape(-1), "branch words")
    best = None
    for offset in range(WORD):
        wanted = expected(pattern, key, alignment.n0, alignment.rotation, first + offset, received.size)
        errors = int(np.count_nonzero(received != wanted))
        if best is None or errors < best.errors:
            best = Branch(errors, received.size, offset)
    return best


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def _waveform(t, *values):
    t = np.asarray(t, dtype=float)
    arrays = [np.asarray(value, dtype=float) for value in values]
    if t.ndim != 1 or t.size < 2:
        raise ValueError("waveform needs at least two time points")
    if any(array.shape != t.shape for array in arrays):
        raise ValueError("waveform arrays differ in length")
    if not all(np.isfinite(array).all() for array in (t, *arrays)):
        raise ValueError("waveform holds NaN or infinite values")
    if (np.diff(t) < 0).any():
        raise ValueError("waveform time is not monotonic")
    return t, arrays


def sample_differential(t, vp, vn, times, min_swing):
    """Bits from the sign of vp - vn, interpolated at times.

    Raises when a sample time lies outside the waveform or the differential
    level at a sample is smaller than min_swing.
    """
    t, (vp, vn) = _waveform(t, vp, vn)
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size == 0 or not np.isfinite(times).all():
        raise ValueError("need a non-empty 1-D array of finite sample times")
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError(f"sample times {times.min():.4g}..{times.max():.4g} s fall outside the waveform")
    level = np.interp(times, t, vp - vn)
    small = np.abs(level) < min_swing
    if small.any():
        index = int(np.argmax(small))
        raise ValueError(f"{int(small.sum())} samples below {min_swing:g} V, first at {times[index]:.6g} s "
                         f"({level[index]:.4g} V)")
    return (level > 0).astype(np.int8)


def crossing_times(t, v_diff, direction, level=0.0):
    """Times where v_diff crosses level going "rising" or "falling", linearly interpolated."""
    t, (v_diff,) = _waveform(t, v_diff)
    if direction not in ("rising", "falling"):
        raise ValueError(f"direction must be 'rising' or 'falling', got {direction!r}")
    value = v_diff - level
    if direction == "falling":
        value = -value
    index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    if index.size == 0:
        raise ValueError(f"no {direction} crossing of {level:g} V")
    fraction = -value[index] / (value[index + 1] - value[index])
    return t[index] + fraction * (t[index + 1] - t[index])
