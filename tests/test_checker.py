# ==============================================================================
# test_checker.py    lane bit checker, branch compare and sampling
# ==============================================================================

import numpy as np
import pytest

from hurdlerx.checker import KEYS, check, check_branch, crossing_times, sample_differential
from hurdlerx.prbs import pattern, symbol_bits

PATTERN = pattern()


def deal(n0, rotation, per_phase):
    """Streams from a round-robin dealer: phase by symbol parity, then output by order."""
    msb, lsb = symbol_bits(PATTERN)
    bits = {"msb": msb, "lsb": lsb}
    streams = {key: [] for key in KEYS}
    for phase in (0, 1):
        for index in range(per_phase):
            symbol = (n0 + 2 * index + phase) % PATTERN.size
            output = (index - rotation) % 4
            for name in ("msb", "lsb"):
                streams[(phase, name, output)].append(bits[name][symbol])
    return {key: np.array(values) for key, values in streams.items()}


# ------------------------------------------------------------------------------
# CML streams
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("n0, rotation", [(37, 2), (5, 0), (100, 3), (126, 1)])
def test_clean_streams_align(n0, rotation):
    result = check(PATTERN, deal(n0, rotation, 64))
    assert (result.errors, result.bits, result.n0, result.rotation) == (0, 256, n0, rotation)


def test_one_flipped_bit_is_one_error():
    streams = deal(37, 2, 64)
    streams[(1, "lsb", 2)][5] ^= 1
    result = check(PATTERN, streams)
    assert (result.errors, result.bits, result.n0, result.rotation) == (1, 256, 37, 2)


def test_swapped_phases_do_not_pass():
    streams = deal(37, 2, 64)
    swapped = {(1 - phase, name, output): values for (phase, name, output), values in streams.items()}
    assert check(PATTERN, swapped).errors > 0


def test_missing_or_garbled_stream_raises():
    streams = deal(10, 0, 64)
    partial = dict(streams)
    del partial[(0, "msb", 3)]
    with pytest.raises(ValueError):
        check(PATTERN, partial)
    garbled = dict(streams)
    garbled[(0, "msb", 3)] = np.array([0, 1, 2])
    with pytest.raises(ValueError):
        check(PATTERN, garbled)
    empty = dict(streams)
    empty[(1, "lsb", 0)] = np.array([], dtype=int)
    with pytest.raises(ValueError):
        check(PATTERN, empty)


# ------------------------------------------------------------------------------
# CMOS branch
# ------------------------------------------------------------------------------

def branch_words(key, n0, rotation, offset, count):
    streams = deal(n0, rotation, 4 * (8 * count + 16))
    bits = streams[key][offset:offset + 8 * count]
    return bits.reshape(count, 8)


def test_branch_with_offset():
    key = (1, "lsb", 3)
    alignment = check(PATTERN, deal(37, 2, 64))
    words = branch_words(key, 37, 2, 5, 3)
    assert tuple(check_branch(PATTERN, alignment, key, words)) == (0, 24, 5)
    words[1, 6] ^= 1
    assert tuple(check_branch(PATTERN, alignment, key, words)) == (1, 24, 5)


def test_branch_q0_is_earliest():
    key = (0, "msb", 1)
    alignment = check(PATTERN, deal(64, 1, 64))
    words = branch_words(key, 64, 1, 2, 4)
    assert check_branch(PATTERN, alignment, key, words).errors == 0
    assert check_branch(PATTERN, alignment, key, words[:, ::-1]).errors > 0


def test_branch_rejects_bad_words():
    alignment = check(PATTERN, deal(0, 0, 64))
    with pytest.raises(ValueError):
        check_branch(PATTERN, alignment, (0, "msb", 0), np.zeros((3, 7), dtype=int))
    with pytest.raises(ValueError):
        check_branch(PATTERN, alignment, (0, "msb", 0), np.full((2, 8), 3))
    with pytest.raises(ValueError):
        check_branch(PATTERN, alignment, (2, "msb", 0), np.zeros((2, 8), dtype=int))


# ------------------------------------------------------------------------------
# Waveform sampling
# ------------------------------------------------------------------------------

def nrz(bits, bit_time, swing):
    t = np.arange(0, len(bits) * bit_time, bit_time / 50)
    level = np.where(np.asarray(bits)[(t // bit_time).astype(int)] > 0, 1.0, -1.0)
    kernel = np.ones(11) / 11
    level = np.convolve(np.pad(level, 5, mode="edge"), kernel, mode="valid")
    return t, 2.25 + swing / 2 * level, 2.25 - swing / 2 * level


def test_sample_differential_known_bits():
    bits = [1, 0, 0, 1, 1, 1, 0, 1]
    t, vp, vn = nrz(bits, 500e-12, 0.25)
    centres = (np.arange(8) + 0.5) * 500e-12
    assert list(sample_differential(t, vp, vn, centres, 0.1)) == bits
    assert list(sample_differential(t, vn, vp, centres, 0.1)) == [1 - bit for bit in bits]


def test_sample_differential_raises_on_garbled_or_missing():
    t, vp, vn = nrz([1, 0, 1], 500e-12, 0.25)
    with pytest.raises(ValueError):
        sample_differential(t, vp, vn, [500e-12], 0.1)
    with pytest.raises(ValueError):
        sample_differential(t, vp, vn, [250e-12, 2e-9], 0.1)
    with pytest.raises(ValueError):
        sample_differential(t, vp, vn[:-1], [250e-12], 0.1)
    broken = vp.copy()
    broken[3] = np.nan
    with pytest.raises(ValueError):
        sample_differential(t, broken, vn, [250e-12], 0.1)
    with pytest.raises(ValueError):
        sample_differential(t, vp, vn, [], 0.1)


def test_crossing_times_of_a_sine():
    t = np.linspace(0, 1e-9, 2001)
    clock = 0.2 * np.sin(2 * np.pi * 8e9 * (t - 20e-12))
    rising = crossing_times(t, clock, "rising")
    falling = crossing_times(t, clock, "falling")
    assert rising == pytest.approx(20e-12 + 125e-12 * np.arange(0, 8), abs=0.05e-12)
    assert falling == pytest.approx(82.5e-12 + 125e-12 * np.arange(0, 8), abs=0.05e-12)
    assert crossing_times(t, clock, "rising", level=0.2 * np.sin(np.pi / 6))[0] == pytest.approx(
        20e-12 + 125e-12 / 12, abs=0.05e-12)


def test_crossing_times_raises():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError):
        crossing_times(t, np.ones_like(t), "rising")
    with pytest.raises(ValueError):
        crossing_times(t, np.sin(1e10 * t), "up")
    with pytest.raises(ValueError):
        crossing_times(t[::-1], np.sin(1e10 * t), "rising")
