# ==============================================================================
# eye.py    PAM4 eye height and width at the CTLE output
# ==============================================================================
"""Eye openings of the three PAM4 eyes on a sampled differential waveform.

Eye k lies between levels k and k + 1. Its upper group is every symbol above
level k and its lower group every symbol at or below it, which is the decision
that a slicer between the two levels makes.
"""

from typing import NamedTuple

import numpy as np

STEP = 0.01      # UI, scan grid for the width; edges are refined by interpolation
REACH = 0.5      # UI either side of the sampling time


class Eye(NamedTuple):
    heights: np.ndarray
    widths: np.ndarray
    worst_height: float
    worst_width: float


def _groups_at(t, v, sample_times, symbols, level):
    values = np.interp(sample_times, t, v)
    return values[symbols > level], values[symbols <= level]


def _edge(margin, offsets, inside, outside):
    """Offset where margin falls to zero between grid points inside and outside."""
    first, second = margin[inside], margin[outside]
    return offsets[inside] + (offsets[outside] - offsets[inside]) * first / (first - second)


def eye(t, v, first, ui, symbols, start, count):
    """Heights (V) and widths (UI) of the three eyes, sampling symbol n at first + n ui."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    symbols = np.asarray(symbols)
    if t.ndim != 1 or t.size < 2 or v.shape != t.shape:
        raise ValueError("need matching 1-D time and voltage arrays of two points or more")
    if not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise ValueError("waveform holds NaN or infinite values")
    if (np.diff(t) < 0).any():
        raise ValueError("waveform time is not monotonic")
    if not ui > 0 or count < 1 or start < 0:
        raise ValueError(f"bad ui {ui}, start {start} or count {count}")
    if symbols.ndim != 1 or start + count > symbols.size:
        raise ValueError(f"{symbols.size} symbols cannot cover {start} + {count}")
    chosen = symbols[start:start + count]
    if not np.isin(chosen, (0, 1, 2, 3)).all():
        raise ValueError("symbols must be level indices 0..3")
    missing = [level for level in range(4) if not (chosen == level).any()]
    if missing:
        raise ValueError(f"no symbols at level {missing} in the compared span")
    centres = first + np.arange(start, start + count) * ui
    if centres[0] - REACH * ui < t[0] or centres[-1] + REACH * ui > t[-1]:
        raise ValueError(f"waveform {t[0]:.4g}..{t[-1]:.4g} s is too short for the {count} symbols")

    steps = int(round(REACH / STEP))
    offsets = np.arange(-steps, steps + 1) * STEP
    middle = steps
    heights, widths = np.zeros(3), np.zeros(3)
    for level in range(3):
        upper, lower = _groups_at(t, v, centres, chosen, level)
        heights[level] = upper.min() - lower.max()
        if heights[level] <= 0:
            continue
        threshold = (upper.min() + lower.max()) / 2

        # margin to the threshold at each offset, positive while the eye is open
        margin = np.empty(offsets.size)
        for index, offset in enumerate(offsets):
            upper, lower = _groups_at(t, v, centres + offset * ui, chosen, level)
            margin[index] = min(upper.min() - threshold, threshold - lower.max())

        right = middle
        while right + 1 < offsets.size and margin[right + 1] > 0:
            right += 1
        left = middle
        while left > 0 and margin[left - 1] > 0:
            left -= 1
        high = offsets[-1] if right == offsets.size - 1 else _edge(margin, offsets, right, right + 1)
        low = offsets[0] if left == 0 else _edge(margin, offsets, left, left - 1)
        widths[level] = high - low
    return Eye(heights, widths, float(heights.min()), float(widths.min()))
