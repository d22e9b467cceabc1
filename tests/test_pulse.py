# ==============================================================================
# test_pulse.py    foot and flank crossings
# ==============================================================================

import numpy as np
import pytest

from hurdlerx import pulse

STEP = 1e-12


def ramp_pulse():
    """Zero to 100 ps, a rise to 1 at 200 ps, then a fall to 0 at 300 ps."""
    t = np.arange(0, 400e-12, STEP)
    h = np.interp(t, [0, 100e-12, 200e-12, 300e-12, 400e-12], [0, 0, 1, 0, 0])
    return t, h


def test_crossing_is_interpolated_between_grid_points():
    t, h = ramp_pulse()
    assert pulse.rising_crossing(t, h, 0.5) == pytest.approx(150e-12, abs=1e-16)
    assert pulse.rising_crossing(t, h, 0.0025) == pytest.approx(100.25e-12, abs=1e-16)


def test_crossing_scales_with_the_peak():
    t, h = ramp_pulse()
    assert pulse.rising_crossing(t, 2 * h, 0.5) == pytest.approx(150e-12, abs=1e-16)


def test_sampling_time_is_one_ui_after_the_foot():
    t, h = ramp_pulse()
    assert pulse.sampling_time(t, h, 0.002) == pytest.approx(100.2e-12 + 62.5e-12, abs=1e-16)


def test_last_crossing_before_the_peak_counts():
    t, h = ramp_pulse()
    h = h + np.interp(t, [20e-12, 40e-12, 60e-12], [0, 0.3, 0])
    assert pulse.rising_crossing(t, h, 0.1) == pytest.approx(110e-12, abs=1e-16)


def test_higher_fraction_crosses_later():
    t, h = ramp_pulse()
    assert pulse.rising_crossing(t, h, 0.005) > pulse.rising_crossing(t, h, 0.001)


def test_negative_or_footless_pulse_fails():
    t, h = ramp_pulse()
    with pytest.raises(ValueError):
        pulse.rising_crossing(t, -h, 0.002)
    with pytest.raises(ValueError):
        pulse.rising_crossing(t, h + 0.1, 0.002)


def test_garbled_input_fails():
    t, h = ramp_pulse()
    with pytest.raises(ValueError):
        pulse.rising_crossing(t[::-1], h, 0.002)
    with pytest.raises(ValueError):
        pulse.rising_crossing(t, np.where(t > 150e-12, np.nan, h), 0.002)
    with pytest.raises(ValueError):
        pulse.rising_crossing(t[:10], h, 0.002)
