# ==============================================================================
# test_lane.py    sampling phase and word capture of the lane bench
# ==============================================================================

import numpy as np
import pytest

from hurdlerx import lane

UI = lane.UI


def raised_pulse(foot, rise=100e-12, fall=200e-12, peak=0.2):
    time_axis = np.arange(0, 3e-9, 0.25e-12)
    response = np.zeros_like(time_axis)
    rising = (time_axis >= foot) & (time_axis < foot + rise)
    response[rising] = peak * np.sin(np.pi / 2 * (time_axis[rising] - foot) / rise) ** 2
    falling = (time_axis >= foot + rise) & (time_axis < foot + rise + fall)
    response[falling] = peak * np.cos(np.pi / 2 * (time_axis[falling] - foot - rise) / fall) ** 2
    return time_axis, response


# ------------------------------------------------------------------------------
# Sampling time
# ------------------------------------------------------------------------------

def test_sampling_time_one_ui_after_foot():
    time_axis, response = raised_pulse(1e-9)
    ts, peak_time, peak = lane.sampling_time(time_axis, response, 0.002)
    # sin^2 passes 0.2 % of the peak 2.85 ps after the foot
    assert ts == pytest.approx(1e-9 + 2e-12 + UI, abs=0.6e-12)
    assert peak_time == pytest.approx(1.1e-9, abs=1e-12)
    assert peak == pytest.approx(0.2, rel=1e-3)


def test_sampling_time_later_for_a_higher_fraction():
    time_axis, response = raised_pulse(1e-9)
    early, _, _ = lane.sampling_time(time_axis, response, 0.001)
    late, _, _ = lane.sampling_time(time_axis, response, 0.005)
    assert early < late
    assert late - early == pytest.approx(2.5e-12, abs=1.1e-12)


def test_sampling_time_refuses_a_negative_pulse():
    time_axis, response = raised_pulse(1e-9)
    with pytest.raises(SystemExit):
        lane.sampling_time(time_axis, -response, 0.002)


def test_sampling_time_refuses_a_pulse_without_foot():
    time_axis, response = raised_pulse(1e-9)
    with pytest.raises(SystemExit):
        lane.sampling_time(time_axis, response + 0.1, 0.002)


# ------------------------------------------------------------------------------
# Sampling phase of the demux outputs
# ------------------------------------------------------------------------------

def test_periodic_phase_centres_the_widest_gap():
    edges = np.concatenate([100e-12 + np.arange(10) * 500e-12, 101e-12 + np.arange(10) * 500e-12])
    phase, window = lane.periodic_phase(edges, 500e-12)
    assert phase == pytest.approx(350.5e-12, abs=0.1e-12)
    assert window == pytest.approx(499e-12, abs=0.1e-12)


@pytest.mark.parametrize("second, expected", [(200e-12, 350e-12), (300e-12, 150e-12)])
def test_periodic_phase_picks_the_wider_of_two_gaps(second, expected):
    edges = np.concatenate([np.arange(6) * 500e-12, second + np.arange(6) * 500e-12])
    phase, window = lane.periodic_phase(edges, 500e-12)
    assert phase == pytest.approx(expected, abs=0.1e-12)
    assert window == pytest.approx(300e-12, abs=0.1e-12)


def test_periodic_phase_refuses_no_edges():
    with pytest.raises(SystemExit):
        lane.periodic_phase(np.array([]), 500e-12)


# ------------------------------------------------------------------------------
# Branch words
# ------------------------------------------------------------------------------

def branch_data(word_bits, vdd=1.2, middle=None):
    time_axis = np.arange(0, 20e-9, 10e-12)
    clock = np.where(np.mod(time_axis, 4e-9) < 2e-9, vdd, 0.0)
    data = {"time": time_axis, "v(clk250)": clock}
    for bit in range(8):
        level = np.zeros_like(time_axis)
        for index, word in enumerate(word_bits):
            window = (time_axis >= index * 4e-9) & (time_axis < (index + 1) * 4e-9)
            level[window] = vdd * word[bit]
        data[f"v(bq{bit})"] = level
    if middle is not None:
        data[f"v(bq{middle})"][:] = vdd / 2
    return data


def test_branch_words_read_at_falling_clock():
    words = [[1, 0, 1, 1, 0, 0, 1, 0], [0, 1, 1, 0, 1, 0, 0, 1], [1, 1, 0, 0, 0, 1, 1, 0],
             [0, 0, 0, 1, 1, 1, 0, 1], [1, 0, 0, 1, 0, 1, 1, 1]]
    captured = lane.branch_words(branch_data(words), 1.2, 19.9e-9)
    # falling edges at 2, 6, 10, 14 and 18 ns, of which those after 7 ns count
    assert captured.tolist() == words[2:]


def test_branch_words_refuse_a_mid_level():
    words = [[1, 0, 1, 1, 0, 0, 1, 0]] * 5
    with pytest.raises(SystemExit):
        lane.branch_words(branch_data(words, middle=3), 1.2, 19.9e-9)
