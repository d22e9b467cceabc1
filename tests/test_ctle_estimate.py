# ==============================================================================
# test_ctle_estimate.py    small-signal pulse, eye and code choice
# ==============================================================================

import numpy as np
import pytest

from hurdlerx import channel, ctle_estimate, pulse, sources

UI = sources.UI


def sweep(gain_of, spacing=50e6, top=80e9):
    frequencies = np.arange(0, top + spacing / 2, spacing)
    return frequencies, gain_of(frequencies)


def low_pass(corner, delay=0.3e-9):
    return lambda f: np.exp(-2j * np.pi * f * delay) / (1 + 1j * f / corner)


# ------------------------------------------------------------------------------
# Pulse
# ------------------------------------------------------------------------------

def test_pulse_agrees_with_the_direct_sum():
    frequencies, gain = sweep(low_pass(15e9))
    time_axis, response = ctle_estimate.chain_pulse(frequencies, gain)
    chosen = np.arange(1600, 2800, 37)
    direct = channel.pulse_response(frequencies, gain, time_axis[chosen], UI, sources.RAMP, ctle_estimate.CENTRE)
    assert np.max(np.abs(response[chosen] - ctle_estimate.SWING * direct)) < 1e-9


def test_flat_gain_gives_the_outer_level_and_its_area():
    frequencies, gain = sweep(lambda f: np.full(f.shape, 0.5, dtype=complex))
    time_axis, response = ctle_estimate.chain_pulse(frequencies, gain)
    assert response.max() == pytest.approx(0.4, rel=2e-2)
    assert response.sum() * ctle_estimate.STEP == pytest.approx(0.4 * UI, rel=1e-6)
    centre = ctle_estimate.CENTRE
    assert np.interp(centre, time_axis, response) == pytest.approx(0.4, rel=1e-2)
    assert abs(np.interp(centre + UI, time_axis, response)) < 0.01


def test_delay_moves_the_pulse_not_its_shape():
    frequencies, early = sweep(low_pass(15e9, 0.3e-9))
    _, late = sweep(low_pass(15e9, 0.4e-9))
    time_axis, first = ctle_estimate.chain_pulse(frequencies, early)
    _, second = ctle_estimate.chain_pulse(frequencies, late)
    shift = pulse.sampling_time(time_axis, second) - pulse.sampling_time(time_axis, first)
    assert shift == pytest.approx(0.1e-9, abs=0.05e-12)


def test_garbled_sweep_fails():
    frequencies, gain = sweep(low_pass(15e9))
    with pytest.raises(ValueError):
        ctle_estimate.chain_pulse(frequencies[1:], gain[1:])
    with pytest.raises(ValueError):
        ctle_estimate.chain_pulse(frequencies, np.where(frequencies > 40e9, np.nan, gain))
    with pytest.raises(ValueError):
        ctle_estimate.chain_pulse(frequencies, gain, step=0.3e-12)


# ------------------------------------------------------------------------------
# Eye and undershoot
# ------------------------------------------------------------------------------

def test_undershoot_is_read_two_ui_after_the_cursor():
    frequencies, gain = sweep(low_pass(15e9))
    time_axis, response = ctle_estimate.chain_pulse(frequencies, gain)
    ts = pulse.sampling_time(time_axis, response)
    shaped = response - 0.01 * np.exp(-0.5 * ((time_axis - ts - 2 * UI) / 5e-12) ** 2)
    item = ctle_estimate.code_estimate(3, time_axis, shaped)
    assert item.ts == pytest.approx(ts, abs=1e-15)
    assert item.late - np.interp(ts + 2 * UI, time_axis, response) == pytest.approx(-0.01, abs=1e-4)


def test_slower_chain_has_the_smaller_eye():
    frequencies, fast = sweep(low_pass(20e9))
    _, slow = sweep(low_pass(6e9))
    wide = ctle_estimate.code_estimate(0, *ctle_estimate.chain_pulse(frequencies, fast))
    narrow = ctle_estimate.code_estimate(1, *ctle_estimate.chain_pulse(frequencies, slow))
    assert wide.height > narrow.height > 0
    assert wide.width > narrow.width
    assert 0.3 < wide.cursor < 0.8


def test_inverted_chain_fails():
    frequencies, gain = sweep(low_pass(15e9))
    with pytest.raises(ValueError):
        ctle_estimate.code_estimate(0, *ctle_estimate.chain_pulse(frequencies, -gain))


# ------------------------------------------------------------------------------
# Code choice
# ------------------------------------------------------------------------------

def item(code, height, width):
    return ctle_estimate.CodeEstimate(code, 0.0, 0.1, height, width, 0.0)


@pytest.mark.parametrize("order", [1, -1])
def test_tallest_and_widest_in_both_orders(order):
    codes = [item(4, 0.050, 0.30), item(9, 0.060, 0.20), item(12, 0.010, 0.50)][::order]
    assert ctle_estimate.tallest(codes).code == 9
    assert ctle_estimate.widest(codes).code == 4


def test_no_open_code_has_no_widest():
    assert ctle_estimate.widest([item(1, 0.020, 0.4), item(2, -0.010, 0.0)]) is None
    assert ctle_estimate.figures([item(1, 0.020, 0.4), item(2, -0.010, 0.0)])["widest_code"] == -1


# ------------------------------------------------------------------------------
# Missing runs
# ------------------------------------------------------------------------------

def test_missing_runs_fail(tmp_path):
    with pytest.raises(SystemExit) as stop:
        ctle_estimate.main(["--corner", "slow", "--dir", str(tmp_path), "--again"])
    assert stop.value.code not in (0, None)
