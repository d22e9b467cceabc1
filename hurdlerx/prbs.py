# ==============================================================================
# prbs.py    PRBS7 bits, Gray-coded PAM4 symbols and level mismatch
# ==============================================================================
"""PRBS7 (x^7 + x^6 + 1) and the Gray-coded PAM4 pattern that the lane carries."""

import numpy as np

LEVELS = (-1.0, -0.35, 0.35, 1.0)
PERIOD = 127


def prbs7(count, state=0x7F):
    """Return count bits of PRBS7, each bit the feedback bit shifted into the register."""
    if count < 0:
        raise ValueError(f"bit count {count} is negative")
    state &= 0x7F
    if state == 0:
        raise ValueError("PRBS7 state must not be zero")
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[index] = bit
    return bits


def gray_symbols(bits):
    """Map consecutive bit pairs, the first of each pair the MSB, to level indices."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size % 2:
        raise ValueError(f"need an even number of bits, got shape {bits.shape}")
    if not np.isin(bits, (0, 1)).all():
        raise ValueError("bits must be 0 or 1")
    msb, lsb = bits[0::2].astype(int), bits[1::2].astype(int)
    table = np.array([[0, 1], [3, 2]])      # [msb][lsb]: 00, 01, 11, 10 -> 0, 1, 2, 3
    return table[msb, lsb].astype(np.int8)


def pattern(state=0x7F):
    """One period of the Gray-coded PRBS7 symbol pattern: 254 bits, 127 symbols."""
    return gray_symbols(prbs7(2 * PERIOD, state))


def symbol_bits(symbols):
    """Split level indices into their Gray (msb, lsb) bit arrays."""
    symbols = np.asarray(symbols)
    if symbols.ndim != 1 or not np.isin(symbols, (0, 1, 2, 3)).all():
        raise ValueError("symbols must be a 1-D array of level indices 0..3")
    msb = (symbols >= 2).astype(np.int8)
    lsb = ((symbols == 1) | (symbols == 2)).astype(np.int8)
    return msb, lsb


def rlm(levels):
    """Level separation mismatch ratio in the COM form."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (4,) or not np.isfinite(levels).all() or not (np.diff(levels) > 0).all():
        raise ValueError(f"need four finite rising levels, got {levels}")
    middle = (levels[0] + levels[3]) / 2
    step1 = (levels[1] - middle) / (levels[0] - middle)
    step2 = (levels[2] - middle) / (levels[3] - middle)
    return float(min(3 * step1, 3 * step2, 2 - 3 * step1, 2 - 3 * step2))
