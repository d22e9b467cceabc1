# ==============================================================================
# test_channel.py    channel loss, pulse response and wrdata reader
# ==============================================================================

import numpy as np
import pytest

from hurdlerx import channel, waves

WIDTH, RAMP, CENTRE = 62.5e-12, 33.3e-12, 131.25e-12   # pulse of benches/channel_pulse.sp

# Tolerances of the transient pulse against the inverse transform of AC S21
PEAK_TOLERANCE  = 0.03     # of the peak
SHAPE_TOLERANCE = 0.02     # RMS error over the run, of the peak
TIME_TOLERANCE  = 2e-12


@pytest.fixture(scope="module")
def runs(simulate):
    ac = waves.read(simulate(channel.AC_DECK) / "channel_ac.txt", ["real", "imag"], scale="frequency")
    pulse = waves.read(simulate(channel.ROOT / "benches" / "channel_pulse.sp") / "channel_pulse.txt", ["out"])
    return ac["frequency"], ac["real"] + 1j * ac["imag"], pulse["time"], pulse["out"]


# ------------------------------------------------------------------------------
# Generated deck and ngspice AC
# ------------------------------------------------------------------------------

def test_deck_matches_generator():
    assert channel.DECK.read_text() == channel.netlist(channel.tuned())


def test_loss_at_8ghz(runs):
    frequencies, gain, _, _ = runs
    loss = -20 * np.log10(abs(gain[frequencies == 8e9][0]))
    assert loss == pytest.approx(9.0, abs=0.3)


def test_loss_smooth_and_monotonic(runs):
    frequencies, gain, _, _ = runs
    band = (frequencies > 0) & (frequencies <= 20e9)
    loss = -20 * np.log10(abs(gain[band]))
    assert (np.diff(loss) > 0).all()
    assert (np.diff(loss, 2) < 0.02).all()
    assert loss[-1] == pytest.approx(19.9, abs=1.0)


def test_ngspice_matches_abcd_model(runs):
    frequencies, gain, _, _ = runs
    band = frequencies <= 20e9
    model = channel.sdd21(channel.tuned(), frequencies[band])
    assert 20 * np.log10(abs(gain[band])) == pytest.approx(20 * np.log10(abs(model)), abs=0.05)


def test_t_line_adds_only_delay():
    design = channel.tuned()
    frequencies = np.array([1e9, 8e9])
    with_line = channel.sdd21(design, frequencies)
    without = channel.sdd21(design, frequencies, flight=False)
    assert abs(with_line) == pytest.approx(abs(without), rel=1e-9)
    assert np.angle(without / with_line) == pytest.approx(2 * np.pi * frequencies * channel.FLIGHT % (2 * np.pi),
                                                          abs=1e-6)


# ------------------------------------------------------------------------------
# Pulse response
# ------------------------------------------------------------------------------

def test_pulse_matches_inverse_transform(runs):
    frequencies, gain, t, out = runs
    reference = channel.pulse_response(frequencies, gain / 2, t, WIDTH, RAMP, CENTRE)
    peak = reference.max()
    assert out.max() == pytest.approx(peak, rel=PEAK_TOLERANCE)
    assert t[np.argmax(out)] == pytest.approx(t[np.argmax(reference)], abs=TIME_TOLERANCE)
    assert np.sqrt(np.mean((out - reference) ** 2)) < SHAPE_TOLERANCE * peak
    # about 0.5 ns of flight from the pulse centre to the peak
    assert t[np.argmax(out)] - CENTRE == pytest.approx(0.51e-9, abs=0.03e-9)


def test_pulse_response_of_flat_and_delayed_gain():
    frequencies = np.arange(0, 3e12, 0.5e9)
    times = np.array([100e-12, 100e-12 + WIDTH / 2, 300e-12])
    flat = channel.pulse_response(frequencies, np.ones(frequencies.size), times, WIDTH, RAMP, 100e-12)
    assert flat == pytest.approx([1.0, 0.5, 0.0], abs=0.01)
    delayed = np.exp(-2j * np.pi * frequencies * 200e-12)
    moved = channel.pulse_response(frequencies, delayed, times, WIDTH, RAMP, 100e-12)
    assert moved == pytest.approx([0.0, 0.0, 1.0], abs=0.01)


def test_pulse_response_rejects_bad_grid():
    with pytest.raises(ValueError):
        channel.pulse_response([1e9, 2e9, 3e9], np.ones(3), [0.0], WIDTH, RAMP, 0.0)
    with pytest.raises(ValueError):
        channel.pulse_response([0, 1e9, 3e9], np.ones(3), [0.0], WIDTH, RAMP, 0.0)
    with pytest.raises(ValueError):
        channel.pulse_response([0, 1e9, 2e9], [1, np.nan, 1], [0.0], WIDTH, RAMP, 0.0)


# ------------------------------------------------------------------------------
# wrdata reader
# ------------------------------------------------------------------------------

def test_read_named_columns(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text(" 0 1 0 -1\n 1e-12 2 1e-12 -2\n 2e-12 3 2e-12 -3\n")
    data = waves.read(path, ["a", "b"])
    assert list(data["time"]) == [0, 1e-12, 2e-12]
    assert list(data["a"]) == [1, 2, 3] and list(data["b"]) == [-1, -2, -3]


@pytest.mark.parametrize("text", [
    "0 1 0\n1 2 1\n",                  # three columns for two vectors
    "0 1 0 2\n1 nan 1 2\n",            # NaN
    "0 1 0 2\n2 1 2 2\n1 1 1 2\n",     # time runs backwards
    "0 1 0 2\n1 1 1.5 2\n",            # scale copies disagree
    "",                                # empty
])
def test_read_rejects_garbled(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        waves.read(path, ["a", "b"])


def test_read_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        waves.read(tmp_path / "absent.txt", ["a"])
