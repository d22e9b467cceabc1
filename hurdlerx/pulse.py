# ==============================================================================
# pulse.py    foot and flank crossings of a pulse response
# ==============================================================================
"""Interpolated crossings of a pulse response, shared by the lane, the small-signal pulse and the model."""

import numpy as np

UI   = 62.5e-12
FOOT = 0.002


def checked(time_axis, response):
    time_axis = np.asarray(time_axis, dtype=float)
    response = np.asarray(response, dtype=float)
    if time_axis.ndim != 1 or time_axis.size < 3 or response.shape != time_axis.shape:
        raise ValueError("need matching 1-D time and pulse arrays of three points or more")
    if not (np.isfinite(time_axis).all() and np.isfinite(response).all()):
        raise ValueError("pulse holds NaN or infinite values")
    if (np.diff(time_axis) <= 0).any():
        raise ValueError("pulse time is not rising")
    return time_axis, response


def rising_crossing(time_axis, response, fraction):
    """Time at which the pulse last rises through fraction of its peak before the peak, interpolated."""
    time_axis, response = checked(time_axis, response)
    peak = int(np.argmax(response))
    if response[peak] <= 0:
        raise ValueError("the pulse has no positive peak")
    level = fraction * response[peak]
    below = np.nonzero(response[:peak] < level)[0]
    if below.size == 0:
        raise ValueError(f"the pulse has no point below {fraction:g} of its peak before the peak")
    index = int(below[-1])
    low, high = response[index], response[index + 1]
    return float(time_axis[index] + (time_axis[index + 1] - time_axis[index]) * (level - low) / (high - low))


def sampling_time(time_axis, response, fraction=FOOT, ui=UI):
    """ts of the rule h(ts - T) = 0: one UI after the interpolated foot crossing at fraction of the peak."""
    return rising_crossing(time_axis, response, fraction) + ui


def peak_time(time_axis, response):
    time_axis, response = checked(time_axis, response)
    return float(time_axis[int(np.argmax(response))])
