# ==============================================================================
# test_eye.py    PAM4 eye height and width
# ==============================================================================

import numpy as np
import pytest

from hurdlerx.eye import eye
from hurdlerx.prbs import pattern

UI = 62.5e-12
FIRST = 1.3e-9
SYMBOLS = np.tile(pattern(), 2)


def waveform(levels, isi=0.0):
    """Straight lines between symbol centres, each centre at its level plus isi x previous level."""
    values = np.asarray(levels)[SYMBOLS]
    values[1:] += isi * values[:-1]
    centres = FIRST + np.arange(SYMBOLS.size) * UI
    t = np.arange(0, centres[-1] + UI, 0.25e-12)
    return t, np.interp(t, centres, values), values


def expected_widths(levels):
    """No ISI: each edge is set by the steepest line through the eye's mid-level."""
    widths = []
    for k in range(3):
        middle = (levels[k] + levels[k + 1]) / 2
        falling = (levels[k + 1] - middle) / (levels[k + 1] - levels[0])
        rising = (middle - levels[k]) / (levels[3] - levels[k])
        widths.append(2 * min(falling, rising))
    return np.array(widths)


def test_pattern_holds_every_transition():
    pairs = {(a, b) for a, b in zip(SYMBOLS[:-1], SYMBOLS[1:])}
    assert len(pairs) == 16


def test_clean_eye_known_openings():
    levels = (-0.175, -0.06125, 0.06125, 0.175)
    t, v, _ = waveform(levels)
    result = eye(t, v, FIRST, UI, SYMBOLS, 10, 127)
    assert result.heights == pytest.approx([0.11375, 0.1225, 0.11375], abs=1e-9)
    assert result.widths == pytest.approx(expected_widths(levels), abs=0.005)
    assert result.widths == pytest.approx([0.325, 0.5185, 0.325], abs=0.005)


@pytest.mark.parametrize("levels, worst_eye", [((-1, -0.5, 0.2, 1), 0), ((-1, -0.1, 0.55, 1), 2)])
def test_worst_eye_either_end(levels, worst_eye):
    t, v, _ = waveform(levels)
    result = eye(t, v, FIRST, UI, SYMBOLS, 0, 200)
    heights = np.diff(levels)
    assert result.heights == pytest.approx(heights, abs=1e-9)
    assert result.worst_height == pytest.approx(heights[worst_eye], abs=1e-9)
    widths = expected_widths(levels)
    assert result.widths == pytest.approx(widths, abs=0.005)
    assert result.worst_width == pytest.approx(widths.min(), abs=0.005)


def test_isi_height_and_sampling_phase():
    levels = (-0.3, -0.1, 0.1, 0.3)
    t, v, values = waveform(levels, isi=0.1)
    result = eye(t, v, FIRST, UI, SYMBOLS, 1, 200)
    span, chosen = values[1:201], SYMBOLS[1:201]
    wanted = [span[chosen > k].min() - span[chosen <= k].max() for k in range(3)]
    assert result.heights == pytest.approx(wanted, abs=1e-9)
    assert result.heights[1] == pytest.approx(0.2 - 2 * 0.1 * 0.3, abs=1e-9)

    # sampling 0.25 UI late loses height on every eye
    late = eye(t, v, FIRST + 0.25 * UI, UI, SYMBOLS, 1, 200)
    assert (late.heights < result.heights - 0.02).all()


def test_closed_eye_has_no_width():
    t, v, _ = waveform((-0.3, -0.1, 0.1, 0.3), isi=0.4)
    result = eye(t, v, FIRST, UI, SYMBOLS, 1, 200)
    assert result.heights[1] < 0
    assert result.widths[1] == 0
    assert result.worst_width == 0


def test_missing_or_garbled_input_raises():
    t, v, _ = waveform((-0.3, -0.1, 0.1, 0.3))
    with pytest.raises(ValueError):
        eye([], [], FIRST, UI, SYMBOLS, 0, 10)
    broken = v.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        eye(t, broken, FIRST, UI, SYMBOLS, 0, 10)
    with pytest.raises(ValueError):
        eye(t, v, FIRST, UI, SYMBOLS, 0, SYMBOLS.size + 1)
    with pytest.raises(ValueError):
        eye(t[: t.size // 2], v[: t.size // 2], FIRST, UI, SYMBOLS, 0, 200)
    with pytest.raises(ValueError):
        eye(t, v, FIRST, UI, np.minimum(SYMBOLS, 2), 0, 200)
    with pytest.raises(ValueError):
        eye(t[::-1], v, FIRST, UI, SYMBOLS, 0, 10)
