# ==============================================================================
# test_prbs.py    PRBS7, Gray map and level mismatch
# ==============================================================================

import numpy as np
import pytest

from hurdlerx.prbs import LEVELS, gray_symbols, pattern, prbs7, rlm, symbol_bits


def test_prbs7_recurrence_and_period():
    bits = prbs7(400)
    assert list(bits[:14]) == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]
    # x^7 + x^6 + 1: each bit is the XOR of the bits 6 and 7 places back
    assert (bits[7:] == bits[1:-6] ^ bits[:-7]).all()
    assert (bits[127:] == bits[:-127]).all()
    assert all((bits[shift:shift + 127] != bits[:127]).any() for shift in range(1, 127))
    assert bits[:127].sum() == 64


def test_prbs7_state_and_bad_state():
    assert (prbs7(20, state=0x01) != prbs7(20)).any()
    with pytest.raises(ValueError):
        prbs7(10, state=0)


def test_gray_map_first_bit_is_msb():
    assert list(gray_symbols([0, 0, 0, 1, 1, 1, 1, 0])) == [0, 1, 2, 3]
    assert list(gray_symbols([1, 0, 0, 1])) == [3, 1]


def test_gray_rejects_odd_or_garbled():
    with pytest.raises(ValueError):
        gray_symbols([0, 1, 1])
    with pytest.raises(ValueError):
        gray_symbols([0, 2])


def test_pattern_counts_and_bits_round_trip():
    symbols = pattern()
    assert symbols.size == 127
    assert list(np.bincount(symbols)) == [31, 32, 32, 32]
    msb, lsb = symbol_bits(symbols)
    interleaved = np.column_stack([msb, lsb]).reshape(-1)
    assert (interleaved == prbs7(254)).all()
    assert (gray_symbols(interleaved) == symbols).all()
    with pytest.raises(ValueError):
        symbol_bits([0, 4])


def test_rlm_known_values():
    assert rlm(LEVELS) == pytest.approx(0.95, abs=1e-12)
    assert rlm((-1, -0.367, 0.367, 1)) == pytest.approx(0.899, abs=1e-9)
    assert rlm((-1, -1 / 3, 1 / 3, 1)) == pytest.approx(1.0, abs=1e-12)
    # offset and gain do not matter
    assert rlm(0.2 * np.asarray(LEVELS) + 1.9) == pytest.approx(0.95, abs=1e-12)


def test_rlm_takes_the_worse_inner_level_either_side():
    assert rlm((-1, -0.30, 0.35, 1)) == pytest.approx(0.90, abs=1e-12)
    assert rlm((-1, -0.35, 0.30, 1)) == pytest.approx(0.90, abs=1e-12)
    assert rlm((-1, -0.40, 0.35, 1)) == pytest.approx(0.80, abs=1e-12)
    assert rlm((-1, -0.35, 0.40, 1)) == pytest.approx(0.80, abs=1e-12)


def test_rlm_rejects_bad_levels():
    with pytest.raises(ValueError):
        rlm((-1, 0, 1))
    with pytest.raises(ValueError):
        rlm((-1, 0.35, -0.35, 1))
    with pytest.raises(ValueError):
        rlm((-1, np.nan, 0.35, 1))
