# ==============================================================================
# test_budget.py    COM, Ani at DER0 and raw BER
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest
from scipy.special import ndtr, ndtri

from hurdlerx import budget, characterise

CASES  = Path(__file__).resolve().parent / "cases"
UI     = budget.UI
LEVELS = (-1, -0.35, 0.35, 1)
IDEAL  = (-1, -1 / 3, 1 / 3, 1)
STEP   = 0.25e-12
TS     = 200e-12


def triangle(cursors, width=UI, slope_span=UI):
    """Pulse made of triangles of half-width slope_span centred at TS + k UI, peak h_k."""
    time_axis = np.arange(0, 800e-12, STEP)
    response = np.zeros(time_axis.size)
    for index, value in cursors.items():
        centre = TS + index * UI
        response += value * np.clip(1 - np.abs(time_axis - centre) / slope_span, 0, None)
    return time_axis, response


def flat(cursors):
    """Pulse that holds h_k flat over each UI, so every slope at the cursors is zero."""
    time_axis = np.arange(0, 800e-12, STEP)
    response = np.zeros(time_axis.size)
    for index, value in cursors.items():
        centre = TS + index * UI
        response[np.abs(time_axis - centre) < UI / 2 - STEP] = value
    return time_axis, response


MIDDLE = [[-0.675 * 0.1, 0.0, 0.675 * 0.1]]


# ------------------------------------------------------------------------------
# Level mismatch
# ------------------------------------------------------------------------------

def test_rlm_of_ideal_and_compressed_levels():
    assert budget.rlm(IDEAL) == pytest.approx(1.0)
    assert budget.rlm(LEVELS) == pytest.approx(0.95)


def test_rlm_takes_the_worse_side_in_either_order():
    assert budget.rlm((-1, -0.30, 0.35, 1)) == pytest.approx(0.90)
    assert budget.rlm((-1, -0.35, 0.30, 1)) == pytest.approx(0.90)
    assert budget.rlm((1, 0.30, -0.35, -1)) == pytest.approx(0.90)


def test_rlm_refuses_garbled_levels():
    for levels in ((-1, 0, 1), (-1, -1, 0.35, 1), (-1, np.nan, 0.35, 1)):
        with pytest.raises(budget.BudgetError):
            budget.rlm(levels)


# ------------------------------------------------------------------------------
# One cursor: signal and Gaussian noise alone
# ------------------------------------------------------------------------------

def test_one_cursor_com_is_signal_over_gaussian_quantile():
    time_axis, response = flat({0: 0.1})
    result = budget.budget(time_axis, response, TS, LEVELS, 1e-3, 0.0, MIDDLE)
    assert result.h0 == pytest.approx(0.1)
    assert result.signal == pytest.approx(0.95 * 0.1 / 3)
    assert result.noise_at_der0 == pytest.approx(-1e-3 * ndtri(1e-6), rel=1e-4)
    assert result.com_db == pytest.approx(20 * np.log10(0.95 * 0.1 / 3 / (4.7534e-3)), abs=0.01)


def test_one_cursor_raw_ber():
    sigma = 8e-3
    time_axis, response = flat({0: 0.1})
    result = budget.budget(time_axis, response, TS, LEVELS, sigma, 0.0, MIDDLE)
    outer, inner = (1 - 0.675) * 0.1, (0.675 - 0.35) * 0.1
    middle = 0.35 * 0.1
    tails = [ndtr(-outer / sigma), ndtr(-inner / sigma) + ndtr(-middle / sigma)]
    expected = (2 * tails[0] + 2 * tails[1]) / 4 / 2
    assert result.raw_ber == pytest.approx(expected, rel=1e-6)


def test_raw_ber_holds_rates_far_below_rounding():
    sigma = 2e-3
    time_axis, response = flat({0: 0.1})
    result = budget.budget(time_axis, response, TS, LEVELS, sigma, 0.0, MIDDLE)
    outer, inner, middle = (1 - 0.675) * 0.1, (0.675 - 0.35) * 0.1, 0.35 * 0.1
    expected = (2 * ndtr(-outer / sigma) + 2 * ndtr(-inner / sigma) + 2 * ndtr(-middle / sigma)) / 8
    assert expected < 1e-50
    assert result.raw_ber == pytest.approx(expected, rel=1e-6)


def test_raw_ber_grows_when_a_threshold_moves():
    time_axis, response = flat({0: 0.1})
    centred = budget.budget(time_axis, response, TS, LEVELS, 5e-3, 0.0, MIDDLE).raw_ber
    for shift in (-0.01, 0.01):
        moved = [[MIDDLE[0][0], shift, MIDDLE[0][2]]]
        assert budget.budget(time_axis, response, TS, LEVELS, 5e-3, 0.0, moved).raw_ber > 10 * centred


def test_raw_ber_averages_the_phases():
    time_axis, response = flat({0: 0.1})
    good = budget.budget(time_axis, response, TS, LEVELS, 5e-3, 0.0, MIDDLE).raw_ber
    bad_triple = [MIDDLE[0][0], 0.01, MIDDLE[0][2]]
    bad = budget.budget(time_axis, response, TS, LEVELS, 5e-3, 0.0, [bad_triple]).raw_ber
    both = budget.budget(time_axis, response, TS, LEVELS, 5e-3, 0.0, [MIDDLE[0], bad_triple]).raw_ber
    assert both == pytest.approx((good + bad) / 2, rel=1e-9)
    assert budget.budget(time_axis, response, TS, LEVELS, 5e-3, 0.0, [bad_triple, MIDDLE[0]]).raw_ber == \
        pytest.approx(both, rel=1e-9)


# ------------------------------------------------------------------------------
# Known ISI
# ------------------------------------------------------------------------------

def test_one_post_cursor_sets_ani_at_its_largest_value():
    time_axis, response = flat({0: 0.1, 1: 0.02})
    result = budget.budget(time_axis, response, TS, LEVELS, 1e-9, 0.0, MIDDLE)
    assert result.noise_at_der0 == pytest.approx(0.02, rel=1e-3)
    doubled = budget.budget(*flat({0: 0.1, 1: 0.04}), TS, LEVELS, 1e-9, 0.0, MIDDLE)
    assert doubled.noise_at_der0 == pytest.approx(0.04, rel=1e-3)


def test_isi_distribution_of_two_cursors():
    values, probability = budget.isi_distribution([0.02, -0.01], LEVELS)
    assert probability.sum() == pytest.approx(1.0)
    assert values.min() == pytest.approx(-0.03, abs=2e-6)
    assert values.max() == pytest.approx(0.03, abs=2e-6)
    assert np.dot(values, probability) == pytest.approx(0.0, abs=1e-9)
    assert np.dot(values ** 2, probability) == pytest.approx(np.mean(np.square(LEVELS)) * (0.02 ** 2 + 0.01 ** 2),
                                                             rel=1e-3)


def test_precursor_and_postcursor_count_alike():
    post = budget.budget(*flat({0: 0.1, 1: 0.02}), TS, LEVELS, 2e-3, 0.0, MIDDLE)
    pre = budget.budget(*flat({0: 0.1, -1: 0.02}), TS, LEVELS, 2e-3, 0.0, MIDDLE)
    assert pre.noise_at_der0 == pytest.approx(post.noise_at_der0, rel=1e-6)
    assert pre.com_db == pytest.approx(post.com_db, abs=1e-6)


# ------------------------------------------------------------------------------
# Jitter through the slope
# ------------------------------------------------------------------------------

def test_jitter_converts_through_the_slope_of_each_cursor():
    # triangle of peak 0.1 and half-width 40 ps, sampled 10 ps before its peak
    time_axis, response = triangle({0: 0.1}, slope_span=40e-12)
    jitter = 1e-12
    result = budget.budget(time_axis, response, TS - 10e-12, LEVELS, 1e-3, jitter, MIDDLE)
    power = np.mean(np.square(LEVELS))
    assert result.h0 == pytest.approx(0.075, rel=1e-6)
    assert result.sigma == pytest.approx(np.sqrt(1e-6 + jitter ** 2 * power * 2.5e9 ** 2), rel=1e-6)
    twice = budget.budget(time_axis, response, TS - 10e-12, LEVELS, 1e-3, 2 * jitter, MIDDLE)
    assert twice.sigma == pytest.approx(np.sqrt(1e-6 + 4 * jitter ** 2 * power * 2.5e9 ** 2), rel=1e-6)


# ------------------------------------------------------------------------------
# Thresholds from the parameter file
# ------------------------------------------------------------------------------

def test_thresholds_follow_offset_pedestal_and_dac():
    records = characterise.read_parameters(CASES / "char_params.txt")
    codes = [2, 0, -3, 0, 1, 31]
    lane = budget.thresholds(records, codes, "lane")
    mismatch = budget.thresholds(records, codes, "mismatch")
    assert lane[0] == pytest.approx([0.001 - 0.118 + 0.010 + 0.002, 0.001 + 0.002, 0.001 + 0.118 - 0.015 + 0.002])
    assert lane[1][2] == pytest.approx(0.001 + 0.118 + 0.155 + 0.002)
    assert mismatch[1][0] == pytest.approx(-0.008 - 0.118 + 0.002)


def test_slicer_noise_takes_the_largest_in_either_order():
    records = {"slicer": [[0, 0, 0, 0, 0, 0.7e-3, 0], [1, 0, 0, 0, 0, 0.9e-3, 0]]}
    assert budget.slicer_noise(records) == pytest.approx(0.9e-3)
    records["slicer"].reverse()
    assert budget.slicer_noise(records) == pytest.approx(0.9e-3)


def test_thresholds_refuse_bad_codes():
    records = characterise.read_parameters(CASES / "char_params.txt")
    for codes, offsets in (([0] * 5, "lane"), ([0, 0, 0, 0, 0, 32], "lane"), ([0] * 6, "measured")):
        with pytest.raises(budget.BudgetError):
            budget.thresholds(records, codes, offsets)


# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------

def test_garbled_pulse_fails():
    time_axis, response = flat({0: 0.1})
    bad = response.copy()
    bad[100] = np.nan
    with pytest.raises(budget.BudgetError):
        budget.budget(time_axis, bad, TS, LEVELS, 1e-3, 0.0, MIDDLE)
    with pytest.raises(budget.BudgetError):
        budget.budget(time_axis[::-1], response, TS, LEVELS, 1e-3, 0.0, MIDDLE)
    with pytest.raises(budget.BudgetError):
        budget.budget(time_axis, response, 2e-9, LEVELS, 1e-3, 0.0, MIDDLE)
    with pytest.raises(budget.BudgetError):
        budget.budget(time_axis, -response, TS, LEVELS, 1e-3, 0.0, MIDDLE)


def test_garbled_noise_and_thresholds_fail():
    time_axis, response = flat({0: 0.1})
    for noise, jitter in ((np.nan, 0.0), (-1e-3, 0.0), (1e-3, -1e-12)):
        with pytest.raises(budget.BudgetError):
            budget.budget(time_axis, response, TS, LEVELS, noise, jitter, MIDDLE)
    for thresholds in ([], [[0.0, 0.0]], [[0.0, np.nan, 0.0]]):
        with pytest.raises(budget.BudgetError):
            budget.budget(time_axis, response, TS, LEVELS, 1e-3, 0.0, thresholds)


# ------------------------------------------------------------------------------
# Cross-check against PyChOpMarg
# ------------------------------------------------------------------------------

def test_isi_distribution_matches_pychopmarg():
    from pychopmarg.utility import probability as probability_module
    cursors = np.array([0.031, -0.012, 0.007, 0.004, -0.0025, 0.0015])
    step = 1e-5
    grid = np.arange(-6000, 6001) * step
    _, theirs = probability_module.delta_pmf(cursors, L=4, y=grid)
    values, ours = budget.isi_distribution(cursors, IDEAL, step)
    mine = np.zeros(grid.size)
    np.add.at(mine, np.round(values / step).astype(int) + 6000, ours)
    cumulative_theirs, cumulative_mine = np.cumsum(theirs), np.cumsum(mine)
    assert np.max(np.abs(cumulative_theirs - cumulative_mine)) < 1e-9
    # Ani at DER0 with Gaussian noise from both distributions
    sigma = 1.5e-3
    ani_theirs = budget.noise_at(grid, theirs, sigma, 1e-6)
    ani_mine = budget.noise_at(values, ours, sigma, 1e-6)
    assert ani_mine == pytest.approx(ani_theirs, rel=1e-3)


def test_cursors_and_slopes_match_pychopmarg_on_the_same_pulse():
    from pychopmarg.utility import probability as probability_module

    time_axis, response = triangle({-1: 0.01, 0: 0.1, 1: 0.03, 2: -0.012, 3: 0.005}, slope_span=50e-12)
    per_ui = int(round(UI / STEP))
    sample = TS - 10e-12
    index, samples, slopes = budget.cursors(time_axis, response, sample)
    cursor = int(round(sample / STEP))
    theirs = probability_module.calc_hJ(response, cursor, per_ui)
    first = cursor % per_ui
    their_samples = response[first::per_ui]
    their_index = (np.arange(their_samples.size) * per_ui + first - cursor) // per_ui
    compared = 0
    for k, value, slope in zip(index, samples, slopes):
        found = np.nonzero(their_index[:theirs.size] == k)[0]
        if found.size == 0:
            continue
        position = int(found[0])
        compared += 1
        assert value == pytest.approx(their_samples[position], abs=1e-12)
        assert slope * UI == pytest.approx(theirs[position], rel=1e-6, abs=1e-9)
    assert compared >= index.size - 1 and compared > 8
