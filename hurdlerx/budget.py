# ==============================================================================
# budget.py    COM, DER0 noise and raw BER from the pulse
# ==============================================================================
"""Budget of the lane from its pulse response in the COM manner.

The signal, the noise at DER0 and the sampling rule follow "COM for PAM4
Link Analysis: What you need to know", sections "TX Output Level Separation
Mismatch", "COM Margin" and "Data Sampling Time in COM".
"""

from dataclasses import dataclass

import numpy as np
from scipy.special import ndtr

UI          = 62.5e-12
DER0        = 1e-6          # the specification's raw error rate
SLOPE_STEP  = 0.25e-12      # half-width of the central difference for the slope
BIN         = 1e-6          # V, grid of the ISI distribution


class BudgetError(ValueError):
    pass


@dataclass
class Budget:
    h0:             float
    rlm:            float
    signal:         float       # As
    noise_at_der0:  float       # Ani
    com_db:         float
    raw_ber:        float
    der0:           float
    isi_rms:        float
    jitter_rms:     float       # s, total of TX and clock
    noise_rms:      float       # V, CTLE output and slicer input
    sigma:          float       # V, noise with the jitter converted


# ------------------------------------------------------------------------------
# Levels and cursors
# ------------------------------------------------------------------------------

def rlm(levels):
    """Level separation mismatch ratio of four levels, min(3 ES1, 3 ES2, 2 - 3 ES1, 2 - 3 ES2)."""
    levels = np.sort(np.asarray(levels, dtype=float))
    if levels.shape != (4,) or not np.isfinite(levels).all() or np.unique(levels).size != 4:
        raise BudgetError(f"need four distinct finite levels, got {levels}")
    middle = (levels[0] + levels[3]) / 2
    es1 = (levels[1] - middle) / (levels[0] - middle)
    es2 = (levels[2] - middle) / (levels[3] - middle)
    return float(min(3 * es1, 3 * es2, 2 - 3 * es1, 2 - 3 * es2))


def _pulse(time_axis, response):
    time_axis = np.asarray(time_axis, dtype=float)
    response = np.asarray(response, dtype=float)
    if time_axis.ndim != 1 or time_axis.size < 3 or response.shape != time_axis.shape:
        raise BudgetError("need matching 1-D time and pulse arrays of three points or more")
    if not (np.isfinite(time_axis).all() and np.isfinite(response).all()):
        raise BudgetError("the pulse holds NaN or infinite values")
    if (np.diff(time_axis) <= 0).any():
        raise BudgetError("the pulse's time axis is not rising")
    return time_axis, response


def cursors(time_axis, response, ts, ui=UI):
    """Indices k, samples h(ts + k ui) and slopes (V/s) at every cursor inside the pulse's span."""
    time_axis, response = _pulse(time_axis, response)
    if not time_axis[0] <= ts <= time_axis[-1]:
        raise BudgetError(f"ts {ts:.4g} s lies outside the pulse")
    first = int(np.ceil((time_axis[0] + SLOPE_STEP - ts) / ui))
    last = int(np.floor((time_axis[-1] - SLOPE_STEP - ts) / ui))
    index = np.arange(first, last + 1)
    instants = ts + index * ui
    samples = np.interp(instants, time_axis, response)
    slopes = (np.interp(instants + SLOPE_STEP, time_axis, response)
              - np.interp(instants - SLOPE_STEP, time_axis, response)) / (2 * SLOPE_STEP)
    return index, samples, slopes


def isi_distribution(samples, levels, step=BIN):
    """Values and probabilities of sum a_k h_k, every a_k drawn evenly from levels."""
    levels = np.asarray(levels, dtype=float)
    offset = 0
    probability = np.ones(1)
    for sample in samples:
        shifts = np.round(sample * levels / step).astype(int)
        low = offset + shifts.min()
        grown = np.zeros(probability.size + shifts.max() - shifts.min())
        for shift in shifts:
            start = shift - shifts.min()
            grown[start:start + probability.size] += probability / levels.size
        probability, offset = grown, low
    keep = probability > 1e-18
    values = (offset + np.arange(probability.size)) * step
    return values[keep], probability[keep]


def below(values, probability, sigma, limit):
    """P(ISI + noise < limit) for Gaussian noise of rms sigma."""
    if sigma <= 0:
        return float(probability[values < limit].sum())
    return float(np.dot(probability, ndtr((limit - values) / sigma)))


def above(values, probability, sigma, limit):
    """P(ISI + noise > limit), summed from its own tail to keep small rates exact."""
    if sigma <= 0:
        return float(probability[values > limit].sum())
    return float(np.dot(probability, ndtr((values - limit) / sigma)))


def noise_at(values, probability, sigma, der0):
    """Ani: the amplitude that ISI and noise fall below with probability der0."""
    low, high = 0.0, float(np.abs(values).max() + 10 * sigma + 1e-9)
    if below(values, probability, sigma, -low) < der0:
        return 0.0
    for _ in range(80):
        middle = (low + high) / 2
        if below(values, probability, sigma, -middle) > der0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# ------------------------------------------------------------------------------
# Budget
# ------------------------------------------------------------------------------

def error_rate(h0, levels, values, probability, sigma, thresholds):
    """Bit error rate of one phase: symbol errors past either neighbouring threshold, one bit each (Gray code)."""
    thresholds = np.asarray(thresholds, dtype=float)
    if thresholds.shape != (3,) or not np.isfinite(thresholds).all():
        raise BudgetError(f"need three finite thresholds, got {thresholds}")
    order = np.sort(np.asarray(levels, dtype=float))
    errors = 0.0
    for index, level in enumerate(order):
        mean = level * h0
        if index > 0:
            errors += below(values, probability, sigma, thresholds[index - 1] - mean)
        if index < 3:
            errors += above(values, probability, sigma, thresholds[index] - mean)
    return errors / 4 / 2


def budget(time_axis, response, ts, levels, noise_rms, jitter_rms, thresholds, der0=DER0, ui=UI):
    """COM, Ani at der0 and the raw BER of a pulse sampled at ts + k ui.

    noise_rms is the voltage noise at the slicer input, jitter_rms the total
    random jitter, converted with the pulse's slope at every cursor.
    thresholds holds one triple (t0, t1, t2) a phase, in V at the CTLE output.
    """
    for name, value in (("noise", noise_rms), ("jitter", jitter_rms), ("DER0", der0)):
        if not np.isfinite(value) or value < 0:
            raise BudgetError(f"{name} {value} must be a finite number of zero or more")
    if not 0 < der0 < 0.5:
        raise BudgetError(f"DER0 {der0} outside (0, 0.5)")
    levels = np.asarray(levels, dtype=float)
    ratio = rlm(levels)
    index, samples, slopes = cursors(time_axis, response, ts, ui)
    h0 = float(samples[index == 0][0])
    if h0 <= 0:
        raise BudgetError(f"h0 {h0:.4g} V at ts is not positive")

    power = float(np.mean(levels ** 2))
    sigma = float(np.sqrt(noise_rms ** 2 + jitter_rms ** 2 * power * np.sum(slopes ** 2)))
    isi = samples[index != 0]
    values, probability = isi_distribution(isi, levels)
    signal = ratio * h0 / (levels.size - 1)
    ani = noise_at(values, probability, sigma, der0)
    rates = [error_rate(h0, levels, values, probability, sigma, triple) for triple in thresholds]
    if not rates:
        raise BudgetError("no thresholds given")
    return Budget(h0=h0, rlm=ratio, signal=signal, noise_at_der0=ani,
                  com_db=float(20 * np.log10(signal / ani)) if ani > 0 else float("inf"),
                  raw_ber=float(np.mean(rates)), der0=der0, isi_rms=float(np.sqrt(power * np.sum(isi ** 2))),
                  jitter_rms=float(jitter_rms), noise_rms=float(noise_rms), sigma=sigma)


# ------------------------------------------------------------------------------
# Thresholds from the parameter file
# ------------------------------------------------------------------------------

PEDESTAL_SIGN = (-1, 0, 1)


def thresholds(records, codes, offsets="mismatch", pedestal=True):
    """Threshold voltages of the six slicers at their codes, as the model places them, grouped by phase."""
    if offsets not in ("lane", "mismatch"):
        raise BudgetError(f"offsets {offsets!r}, expected lane or mismatch")
    codes = [int(code) for code in codes]
    if len(codes) != 6 or any(not -32 <= code <= 31 for code in codes):
        raise BudgetError(f"need six threshold codes in -32..31, got {codes}")
    slicers = {int(values[0]): values[1:] for values in records["slicer"]}
    tables = {int(values[0]): values[1:] for values in records["dac"]}
    result = []
    for index in range(6):
        _, pedestal_volts, lane, mismatch, _, speed = slicers[index]
        offset = lane if offsets == "lane" else mismatch
        sign = PEDESTAL_SIGN[index % 3] if pedestal else 0
        result.append(offset + sign * pedestal_volts + tables[index][codes[index] + 32] + speed)
    return [result[0:3], result[3:6]]


def slicer_noise(records):
    """Largest input-referred noise of the six slicers."""
    return max(values[5] for values in records["slicer"])
