# ==============================================================================
# characterise.py    block fits for the model's parameter file
# ==============================================================================
"""Channel and CTLE fits, CTLE noise and the model's parameter file at one corner."""

import concurrent.futures
import importlib
import os
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from hurdlerx import channel, prbs, pulse, sources, spice, threads, waves

ROOT          = Path(__file__).resolve().parent.parent
CHANNEL_DECK  = ROOT / "benches" / "char_channel.sp"
CTLE_DECK     = ROOT / "benches" / "char_ctle.sp"

UI            = sources.UI
TX_SWING      = sources.TX_SWING
TX_EDGE       = sources.EDGE_2080
LEVELS        = prbs.LEVELS

# ------------------------------------------------------------------------------
# Assumed jitter
# ------------------------------------------------------------------------------
# Neither the transmitter nor the clock is simulated with jitter, because
# ngspice devices are silent in transient. Both figures are the plan's budget.
JITTER_TX     = 0.3e-12
JITTER_CLK    = 0.3e-12

# ------------------------------------------------------------------------------
# Fit settings
# ------------------------------------------------------------------------------
CHECK_BAND          = (10e6, 40e9)
CHANNEL_PAIRS       = 14          # complex pole pairs of the channel fit
CHANNEL_REAL        = 2           # real poles of the channel fit
VF_ITERATIONS       = 30
DELAY_STEPS         = np.arange(0, 101e-12, 2.5e-12)  # tried below the onset
ONSET_FRACTION      = 0.02
NOMINAL_CODE        = 4 * 7 + 1
LOWEST_CODE         = 0

# Limits of the fits themselves, so that a poor fit stops the bench
CHANNEL_LIMIT_DB    = 1.0         # worst magnitude error, 10 MHz to 40 GHz
PULSE_LIMIT         = 0.02        # worst pulse error, of the pulse peak
CTLE_ERROR_BAND     = (10e6, 20e9)

# Rational fit of the chain from the pad node to the slicer input. The
# model's ts rests on the 0.2 % foot, which a pulse error of 0.2 % of the
# peak before the main lobe moves by several picoseconds, so the foot of the
# fitted chain is checked against the measured one.
CHAIN_PAIRS         = 3
CHAIN_REAL          = 4
CHAIN_LIMIT         = 0.005       # worst pulse error on the main lobe, of the peak
CHAIN_FOOT_LIMIT    = 0.5e-12     # 0.2 % crossing from the 50 % crossing, fit less measured

# The channel is fitted with weights of |H|^-0.5, between the relative
# weighting of the CTLE and an absolute one. Relative weights left the slow
# and fast feet 1.8 ps off at every delay, absolute ones missed by 2.6 dB at
# 40 GHz, and |H|^-0.5 gave 0.4 ps and 0.9 dB at tt, slow and fast.
CHANNEL_WEIGHT_POWER = -0.5

# The CTLE fit is weighted by the channel's gain, held at 0.2 or more. With
# the bare gain (0.07 at 20 GHz) the flattest codes at fast fit a zero near
# 1 GHz and miss by 1.5 dB at 20 GHz; the floor keeps the fit close to about
# 1.5 times the Nyquist frequency.
CTLE_WEIGHT_FLOOR   = 0.2


class CharacterisationError(RuntimeError):
    pass


# ==============================================================================
# Decks and runs
# ==============================================================================

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise CharacterisationError(f"{', '.join(missing)} not set; run through signoff")
    return {name: os.environ[name] for name in names}


def bench_text(deck, env):
    """The bench with the corner's header and the netlist of signoff in place of its own cell includes."""
    lines = Path(deck).read_text().split("\n")
    body = []
    for line in lines[1:]:
        match = re.match(r"(?i)^\.include\s+(\S+)", line)
        if match and match[1].startswith("cells/"):
            continue
        if match:
            line = f".include {ROOT / match[1]}"
        body.append(line)
    return "\n".join([lines[0], f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}", *body])


def simulate(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    log, code, _ = spice.batch([path.name], folder, name, dict(os.environ, OMP_NUM_THREADS="1"))
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.split("\n")
           if line.strip().lower().startswith(("error", "fatal")) or "Timestep too small" in line or "aborted" in line]
    if code != 0 or bad:
        raise CharacterisationError(f"ngspice failed in {name}: {bad[:3] or code}")
    return log


def complex_columns(path, count):
    names = [f"c{index}" for index in range(2 * count)]
    data = waves.read(path, names, scale="frequency")
    return data["frequency"], [data[names[2 * k]] + 1j * data[names[2 * k + 1]] for k in range(count)]


# ==============================================================================
# Vector fit
# ==============================================================================

def _basis(s, poles):
    """Real-coefficient basis: one column a real pole, two a complex pair (listed once, imag > 0)."""
    columns = []
    for pole in poles:
        if pole.imag == 0:
            columns.append(1 / (s - pole.real))
        else:
            columns.append(1 / (s - pole) + 1 / (s - pole.conjugate()))
            columns.append(1j / (s - pole) - 1j / (s - pole.conjugate()))
    return np.array(columns).T


def _solve(matrix, target, weight):
    rows = np.vstack([(matrix * weight[:, None]).real, (matrix * weight[:, None]).imag])
    right = np.concatenate([(target * weight).real, (target * weight).imag])
    scale = np.linalg.norm(rows, axis=0)
    scale[scale == 0] = 1
    solution = np.linalg.lstsq(rows / scale, right, rcond=None)[0]
    return solution / scale


def _split_poles(values, tolerance=1e-9):
    poles = []
    for value in values:
        value = complex(-abs(value.real), value.imag)
        if abs(value.imag) <= tolerance * abs(value):
            poles.append(complex(value.real, 0))
        elif value.imag > 0:
            poles.append(value)
    return sorted(poles, key=lambda pole: (abs(pole), pole.imag))


def _zeros(poles, coefficients):
    """Zeros of 1 + sum c/(s - p) in the real state-space form."""
    size = sum(1 if pole.imag == 0 else 2 for pole in poles)
    a = np.zeros((size, size))
    b = np.zeros(size)
    index = 0
    for pole in poles:
        if pole.imag == 0:
            a[index, index] = pole.real
            b[index] = 1
            index += 1
        else:
            a[index:index + 2, index:index + 2] = [[pole.real, pole.imag], [-pole.imag, pole.real]]
            b[index] = 2
            index += 2
    return np.linalg.eigvals(a - np.outer(b, coefficients))


def residues_of(poles, coefficients):
    result, index = [], 0
    for pole in poles:
        if pole.imag == 0:
            result.append(complex(coefficients[index], 0))
            index += 1
        else:
            result.append(complex(coefficients[index], coefficients[index + 1]))
            index += 2
    return result


def vector_fit(frequencies, response, pairs, reals=0, iterations=VF_ITERATIONS, weight=None):
    """Poles, residues and direct term of a rational fit with relative weighting.

    Complex pairs are listed once with a positive imaginary part. Unstable
    poles are flipped into the left half plane at every iteration.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequencies.ndim != 1 or response.shape != frequencies.shape or frequencies.size < 4 * pairs + 2 * reals + 2:
        raise ValueError("need matching 1-D frequency and response arrays, longer than the fit")
    if not (np.isfinite(frequencies).all() and np.isfinite(response).all()) or (np.abs(response) == 0).any():
        raise ValueError("response holds NaN, infinite or zero values")
    s = 2j * np.pi * frequencies
    weight = 1 / np.abs(response) if weight is None else np.asarray(weight, dtype=float)
    top = 2 * np.pi * frequencies.max()
    low = 2 * np.pi * max(frequencies[frequencies > 0].min(), top / 1e4)
    imaginary = np.geomspace(low, top, pairs) if pairs else np.array([])
    poles = [complex(-value / 100, value) for value in imaginary]
    poles += [complex(-value, 0) for value in np.geomspace(low, top, reals)] if reals else []

    for _ in range(iterations):
        basis = _basis(s, poles)
        width = basis.shape[1]
        matrix = np.hstack([basis, np.ones((s.size, 1)), -response[:, None] * basis])
        solution = _solve(matrix, response, weight)
        poles = _split_poles(_zeros(poles, solution[width + 1:]))

    basis = _basis(s, poles)
    solution = _solve(np.hstack([basis, np.ones((s.size, 1))]), response, weight)
    return poles, residues_of(poles, solution[:-1]), float(solution[-1])


def rational(frequencies, poles, residues, direct):
    s = 2j * np.pi * np.asarray(frequencies, dtype=float)
    total = np.full(s.shape, direct, dtype=complex)
    for pole, residue in zip(poles, residues):
        total += residue / (s - pole)
        if pole.imag != 0:
            total += np.conj(residue) / (s - np.conj(pole))
    return total


def ramp_response(times, poles, residues, direct):
    """Response of the rational function to a unit ramp t u(t)."""
    times = np.asarray(times, dtype=float)
    late = np.clip(times, 0, None)
    total = direct * late
    for pole, residue in zip(poles, residues):
        term = residue * (np.exp(pole * late) - 1 - pole * late) / pole ** 2
        total = total + (2 * term.real if pole.imag != 0 else term.real)
    return np.where(times > 0, total, 0.0)


def rational_pulse(times, poles, residues, direct, delay, width, ramp, centre):
    """Trapezoid pulse through the fit and its delay, width at half height and 0-100 % ramp as channel.pulse_response."""
    times = np.asarray(times, dtype=float) - delay
    edges = ((centre - width / 2, 1.0), (centre + width / 2, -1.0))
    total = np.zeros(times.shape)
    for edge, sign in edges:
        total += sign * (ramp_response(times - edge + ramp / 2, poles, residues, direct)
                         - ramp_response(times - edge - ramp / 2, poles, residues, direct)) / ramp
    return total


# ==============================================================================
# Channel
# ==============================================================================

@dataclass
class ChannelFit:
    delay:        float
    direct:       float
    poles:        list
    residues:     list
    error_db:     float
    pulse_error:  float


def onset(frequencies, response):
    """First time that the impulse response, from the uniform grid from 0 Hz, reaches ONSET_FRACTION of its peak."""
    step = frequencies[1] - frequencies[0]
    impulse = np.fft.irfft(response)
    times = np.arange(impulse.size) / (impulse.size * step)
    first = int(np.nonzero(np.abs(impulse) >= ONSET_FRACTION * np.abs(impulse).max())[0][0])
    return float(times[first])


def magnitude_error_db(frequencies, measured, fitted, band=CHECK_BAND):
    inside = (frequencies >= band[0]) & (frequencies <= band[1])
    if not inside.any():
        raise CharacterisationError("no check points inside the band")
    return float(np.max(np.abs(20 * np.log10(np.abs(fitted[inside]) / np.abs(measured[inside])))))


def fit_channel(linear, logarithmic, score=None):
    """Delay, poles and residues of the channel, and the errors of the fit.

    linear runs from 0 Hz in equal steps and gives the pulse check;
    logarithmic adds the points below its first step to the fit and gives
    the error in dB over the check band. Each delay of DELAY_STEPS gives one
    fit, and the one with the lowest score(fit) is kept. The default score
    is the pulse error on the main lobe, not on the whole pulse, because the
    foot that sets ts lies there and moves by picoseconds with the ripple of
    a fit that is best on the whole pulse.
    """
    (frequencies, response), (check_frequencies, check_response) = linear, logarithmic
    if frequencies[0] != 0 or not np.allclose(np.diff(frequencies), frequencies[1] - frequencies[0]):
        raise CharacterisationError("the channel's linear sweep must start at 0 Hz in equal steps")
    low = check_frequencies < frequencies[1]
    band = (frequencies > 0) & (frequencies <= CHECK_BAND[1])
    fit_frequencies = np.concatenate([check_frequencies[low], frequencies[band]])
    fit_response = np.concatenate([check_response[low], response[band]])

    centre = 0.2e-9
    start = onset(frequencies, response)
    times = np.arange(0, start + 2e-9, 0.5e-12)
    reference = channel.pulse_response(frequencies, response, times, UI, sources.RAMP, centre)
    lobe = main_lobe(times, reference)
    best, best_score = None, None
    for back in DELAY_STEPS:
        delay = max(start - back, 0.0)
        flat = fit_response * np.exp(2j * np.pi * fit_frequencies * delay)
        poles, residues, direct = vector_fit(fit_frequencies, flat, CHANNEL_PAIRS, CHANNEL_REAL,
                                             weight=np.abs(flat) ** CHANNEL_WEIGHT_POWER)
        if any(pole.real >= 0 for pole in poles):
            continue
        pulse = rational_pulse(times, poles, residues, direct, delay, UI, sources.RAMP, centre)
        error = np.abs(pulse - reference) / np.max(np.abs(reference))
        fitted = rational(check_frequencies, poles, residues, direct) * np.exp(-2j * np.pi * check_frequencies * delay)
        fit = ChannelFit(delay, direct, poles, residues, magnitude_error_db(check_frequencies, check_response, fitted),
                         float(error.max()))
        value = float(error[lobe].max()) if score is None else score(fit)
        if best is None or value < best_score:
            best, best_score = fit, value
    if best is None:
        raise CharacterisationError("every channel fit kept an unstable pole")
    return best


# ==============================================================================
# CTLE in the COM form
# ==============================================================================

@dataclass
class CtleFit:
    gain:     float     # K
    gdc_db:   float
    fz:       float
    fp1:      float
    fp2:      float
    gdc2_db:  float
    flf:      float
    error_db: float
    delay:    float = 0.0     # excess delay, carried by chan_delay

    @property
    def zero(self):
        return 10 ** (self.gdc_db / 20) * self.fz

    def record(self, code):
        return (f"ctle {code:2d} {self.gain:.6g} {self.gdc_db:.4f} {self.fz:.6g} {self.fp1:.6g} "
                f"{self.fp2:.6g} {self.gdc2_db:.4f} {self.flf:.6g}")


def com_ctle(frequencies, gain, gdc_db, fz, fp1, fp2, gdc2_db, flf):
    """H(f) = K (g + jf/fz) / ((1 + jf/fp1)(1 + jf/fp2)) (g2 + jf/fLF) / (1 + jf/fLF)."""
    f = np.asarray(frequencies, dtype=float)
    g, g2 = 10 ** (gdc_db / 20), 10 ** (gdc2_db / 20)
    return (gain * (g + 1j * f / fz) / ((1 + 1j * f / fp1) * (1 + 1j * f / fp2))
            * (g2 + 1j * f / flf) / (1 + 1j * f / flf))


def _physical(frequencies, values):
    """DC gain, HF zero, two HF poles, LF zero and LF pole (Hz), from their logarithms, and a delay (ps)."""
    dc, zero, pole_a, pole_b, zero_lf, pole_lf = np.exp(values[:6])
    s = 1j * np.asarray(frequencies)
    return (dc * (1 + s / zero) * (1 + s / zero_lf) / ((1 + s / pole_a) * (1 + s / pole_b) * (1 + s / pole_lf))
            * np.exp(-2j * np.pi * np.asarray(frequencies) * values[6] * 1e-12))


CTLE_STARTS = [(zero, *poles, zero_lf, pole_lf)
               for zero in (1e9, 3e9, 10e9) for poles in ((10e9, 30e9), (20e9, 60e9))
               for zero_lf, pole_lf in ((0.1e9, 0.4e9), (1e9, 0.5e9))]
BOUNDS = (np.log(1e6), np.log(1e13))
DELAY_LIMIT_PS = 20.0


def _in_band(frequencies, response, band, name):
    """Checked arrays of a response and the mask of the band that a fit reads."""
    frequencies = np.asarray(frequencies, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequencies.ndim != 1 or response.shape != frequencies.shape:
        raise ValueError("need matching 1-D frequency and response arrays")
    if not (np.isfinite(frequencies).all() and np.isfinite(response).all()):
        raise ValueError("response holds NaN or infinite values")
    inside = (frequencies >= band[0]) & (frequencies <= band[1])
    if inside.sum() < 20:
        raise ValueError(f"fewer than 20 points inside the {name} band")
    return frequencies, response, inside


def fit_ctle(frequencies, response, band=CHECK_BAND, start=None, weight=None):
    """COM-form parameters of one CTLE code.

    The form holds one parameter more than the response has, so fz is tied
    to fp1 as in the COM tables, and the HF zero lies at g fz. The stages'
    higher poles are fitted as a pure delay, which the parameter file adds
    to chan_delay. start, an earlier fit, replaces the fixed starting points
    unless its fit is poorer than its own. weight, over frequencies, sets
    how much each point counts (the channel's gain, so that the fit holds
    where the signal has its energy).
    """
    frequencies, response, inside = _in_band(frequencies, response, band, "fit")
    f, h = frequencies[inside], response[inside]
    scale = np.ones(frequencies.size) if weight is None else np.asarray(weight, dtype=float)
    if scale.shape != frequencies.shape or not np.isfinite(scale).all() or (scale <= 0).any():
        raise ValueError("weight must hold one positive number a frequency")
    scale = scale[inside]
    sign = np.sign(h[0].real)
    if sign == 0:
        raise ValueError("the response has no DC gain")
    h = sign * h

    def residual(values):
        ratio = scale * np.log(_physical(f, values) / h)
        return np.concatenate([ratio.real, ratio.imag])

    def attempt(guess, delay):
        values = np.concatenate([np.log([abs(h[0]), *guess]), [delay]])
        low, high = [-30] + [BOUNDS[0]] * 5 + [0.0], [30] + [BOUNDS[1]] * 5 + [DELAY_LIMIT_PS]
        return least_squares(residual, values, bounds=(low, high), method="trf", max_nfev=1000)

    best = None
    if start is not None:
        best = attempt((start.zero, start.fp1, start.fp2, 10 ** (start.gdc2_db / 20) * start.flf, start.flf),
                       start.delay * 1e12)
    if best is None or _result_fit(best, sign, frequencies, response, band).error_db > 1.5 * start.error_db + 0.05:
        for guess in CTLE_STARTS:
            result = attempt(guess, 2.0)
            if best is None or result.cost < best.cost:
                best = result
    return _result_fit(best, sign, frequencies, response, band)


def _result_fit(result, sign, frequencies, response, band):
    dc, zero, pole_a, pole_b, zero_lf, pole_lf = np.exp(result.x[:6])
    fp1, fp2 = sorted((pole_a, pole_b))
    g, g2 = zero / fp1, zero_lf / pole_lf
    fit = CtleFit(sign * dc / (g * g2), 20 * np.log10(g), fp1, fp1, fp2, 20 * np.log10(g2), pole_lf, 0.0,
                  result.x[6] * 1e-12)
    fitted = com_ctle(frequencies, fit.gain, fit.gdc_db, fit.fz, fit.fp1, fit.fp2, fit.gdc2_db, fit.flf)
    fitted = fitted * np.exp(-2j * np.pi * frequencies * fit.delay)
    fit.error_db = magnitude_error_db(frequencies, response, fitted, CTLE_ERROR_BAND)
    return fit


def ctle_error_db(frequencies, response, fit, band=CHECK_BAND):
    fitted = com_ctle(frequencies, fit.gain, fit.gdc_db, fit.fz, fit.fp1, fit.fp2, fit.gdc2_db, fit.flf)
    return magnitude_error_db(frequencies, response, fitted, band)


def fit_codes(frequencies, responses, weight=None):
    """Fits of every code, each starting from the fit of its neighbour on the way out from the nominal code."""
    fits = {NOMINAL_CODE: fit_ctle(frequencies, responses[NOMINAL_CODE], weight=weight)}
    order = sorted(responses, key=lambda code: (abs(code // 4 - NOMINAL_CODE // 4), abs(code % 4 - NOMINAL_CODE % 4)))
    for code in order:
        if code in fits:
            continue
        neighbour = min(fits, key=lambda done: abs(done // 4 - code // 4) + abs(done % 4 - code % 4))
        fits[code] = fit_ctle(frequencies, responses[code], start=fits[neighbour], weight=weight)
    return fits


def peaking_db(fit, at=8e9):
    ratio = com_ctle([0.0, at], fit.gain, fit.gdc_db, fit.fz, fit.fp1, fit.fp2, fit.gdc2_db, fit.flf)
    return float(20 * np.log10(abs(ratio[1]) / abs(ratio[0])))


def read_ctle_runs(folder):
    """Chain responses of every code as the product of the HF sweep (LF 1) and the LF sweep (HF 7).

    Returns the frequencies, the 32 responses, and the worst error in dB of
    that product against the whole chain run at HF 7 for each LF code.
    """
    first, second = {}, {}
    frequencies = None
    for hf in range(8):
        axis, (stage, rest) = complex_columns(folder / f"char_ctle_hf_{hf:03b}", 2)
        first[hf] = stage
        if hf == 7:
            chain_lf1 = stage * rest
        frequencies = axis if frequencies is None else frequencies
        if not np.array_equal(axis, frequencies):
            raise CharacterisationError("the CTLE runs have different frequency grids")
    product_error = 0.0
    for lf in range(4):
        axis, (stage, rest) = complex_columns(folder / f"char_ctle_lf_{lf:02b}", 2)
        if not np.array_equal(axis, frequencies):
            raise CharacterisationError("the CTLE runs have different frequency grids")
        second[lf] = rest
        product = first[7] * rest
        product_error = max(product_error, magnitude_error_db(frequencies, stage * rest, product))
    if not np.allclose(first[7] * second[1], chain_lf1, rtol=1e-6):
        raise CharacterisationError("the two nominal-code runs of the CTLE disagree")
    responses = {4 * hf + lf: first[hf] * second[lf] for hf in range(8) for lf in range(4)}
    return frequencies, responses, product_error


# ------------------------------------------------------------------------------
# Shelf of each LF code
# ------------------------------------------------------------------------------
# The COM fit of the whole chain placed GDC2 anywhere from -1 to +37 dB at
# LF code 0 over the corners, since the chain's low-frequency part is small
# beside its peaking, so GDC2 and fLF of each LF code are fitted on the LF
# stage's own response, below its output pole.
SHELF_BAND = (1e6, 2e9)


@dataclass
class ShelfFit:
    gain:     float     # K, high-frequency gain
    gdc2_db:  float
    flf:      float     # Hz
    error_db: float


def fit_shelf(frequencies, response, band=SHELF_BAND):
    """K (g2 + jf/fLF) / (1 + jf/fLF) of one LF code's stage response."""
    frequencies, response, inside = _in_band(frequencies, response, band, "shelf")
    f, h = frequencies[inside], response[inside]

    def model(values):
        gain, ratio, corner = np.exp(values)
        return gain * (ratio + 1j * f / corner) / (1 + 1j * f / corner)

    # magnitude alone, since the stage's output pole turns the phase well
    # inside the band while it leaves the magnitude flat
    def residual(values):
        return np.log(np.abs(model(values) / h))

    best = None
    for corner in (0.03e9, 0.3e9, 3e9):
        start = np.log([abs(h[-1]), abs(h[0] / h[-1]), corner])
        result = least_squares(residual, start, method="lm", max_nfev=2000)
        if best is None or result.cost < best.cost:
            best = result
    gain, ratio, corner = np.exp(best.x)
    error = float(np.max(np.abs(20 * np.log10(np.abs(model(best.x) / h)))))
    return ShelfFit(float(gain), float(20 * np.log10(ratio)), float(corner), error)


HF_STAGE_BAND = (10e6, 40e9)


def fit_hf_stage(frequencies, response, band=HF_STAGE_BAND):
    """COM-form K (g + jf/fz) / ((1 + jf/fz)(1 + jf/fp2)) of one HF code's stage response, fp1 = fz.

    Returns a CtleFit with no shelf (GDC2 0 dB).
    """
    frequencies, response, inside = _in_band(frequencies, response, band, "HF stage")
    f, h = frequencies[inside], np.abs(response[inside])

    def model(values):
        gain, ratio, first, second = np.exp(values)
        return np.abs(gain * (ratio + 1j * f / first) / ((1 + 1j * f / first) * (1 + 1j * f / second)))

    best = None
    for first in (3e9, 10e9, 30e9):
        for second in (20e9, 60e9):
            start = np.log([h.max(), h[0] / h.max(), first, second])
            result = least_squares(lambda values: np.log(model(values) / h), start, method="lm", max_nfev=4000)
            if best is None or result.cost < best.cost:
                best = result
    gain, ratio, first, second = np.exp(best.x)
    error = float(np.max(np.abs(20 * np.log10(model(best.x) / h))))
    return CtleFit(float(gain), float(20 * np.log10(ratio)), float(first), float(first), float(second), 0.0,
                   1.0, error)


def stage_response(path, column):
    """Frequencies and one stage's response (0 the HF stage, 1 the LF stage) of a CTLE sweep file."""
    axis, stages = complex_columns(Path(path), 2)
    return axis, stages[column]


def read_hf_stages(folder):
    """COM-form fits of the eight HF codes, from the HF sweep's stage responses."""
    return {hf: fit_hf_stage(*stage_response(Path(folder) / f"char_ctle_hf_{hf:03b}", 0)) for hf in range(8)}


def read_shelves(folder):
    """Shelf fits of the four LF codes, from the LF sweep at the top HF code."""
    return {lf: fit_shelf(*stage_response(Path(folder) / f"char_ctle_lf_{lf:02b}", 1)) for lf in range(4)}


# ==============================================================================
# CTLE chain as poles and residues
# ==============================================================================

@dataclass
class ChainFit:
    poles:     list
    residues:  list
    direct:    float
    error_db:  float

    def records(self, code):
        lines = [f"ctle_d     {code:2d} {self.direct:.9g}"]
        for pole, residue in zip(self.poles, self.residues):
            lines.append(f"ctle_pole  {code:2d} {pole.real:.9g} {pole.imag:.9g} {residue.real:.9g} {residue.imag:.9g}")
        return lines

    def response(self, frequencies):
        return rational(frequencies, self.poles, self.residues, self.direct)


def fit_chain(frequencies, response, pairs=CHAIN_PAIRS, reals=CHAIN_REAL):
    """Poles, residues and direct term of one code's AC response.

    No delay is taken out: the chain's excess delay is a few picoseconds,
    which its own poles carry.
    """
    poles, residues, direct = vector_fit(frequencies, response, pairs, reals)
    if any(pole.real >= 0 for pole in poles):
        raise CharacterisationError("the chain fit kept an unstable pole")
    fit = ChainFit(poles, residues, direct, 0.0)
    fit.error_db = magnitude_error_db(np.asarray(frequencies, dtype=float), response, fit.response(frequencies))
    return fit


def fft_pulse(frequencies, gain, centre, step=0.25e-12):
    """channel.pulse_response over one whole period by an inverse FFT, on a grid of about step."""
    frequencies = np.asarray(frequencies, dtype=float)
    spacing = frequencies[1] - frequencies[0]
    if frequencies[0] != 0 or not np.allclose(np.diff(frequencies), spacing, rtol=1e-9, atol=0):
        raise ValueError("frequencies must start at 0 Hz in equal steps")
    points = max(int(round(1 / (spacing * step))), 2 * frequencies.size)
    spectrum = np.zeros(points // 2 + 1, dtype=complex)
    spectrum[:frequencies.size] = (UI * np.sinc(frequencies * UI) * np.sinc(frequencies * sources.RAMP)
                                   * np.asarray(gain, dtype=complex) * np.exp(-2j * np.pi * frequencies * centre))
    return np.arange(points) / (points * spacing), spacing * points * np.fft.irfft(spectrum, points)


def signed_worst(values):
    """The value farthest from zero, with its sign."""
    values = list(values)
    if not values or not np.isfinite(values).all():
        raise CharacterisationError("no finite values to take the worst of")
    return max(values, key=abs)


def main_lobe(time_axis, reference):
    """Points from one UI before the 50 % crossing of the rising flank to one UI after the peak."""
    half = pulse.rising_crossing(time_axis, reference, 0.5)
    peak = pulse.peak_time(time_axis, reference)
    return (time_axis >= half - UI) & (time_axis <= peak + UI)


def measured_pulse(linear, ctle_frequencies, ctle_response):
    """Pulse of the channel's and one code's AC runs over one period, by FFT."""
    frequencies, response = linear
    return fft_pulse(frequencies, response * on_grid(ctle_frequencies, ctle_response, frequencies), 0.2e-9)


def chain_comparison(linear, channel_fit, ctle_frequencies, ctle_response, chain_fit, measured=None):
    """Pulse of channel and chain fits against the FFT of both AC runs.

    Returns the worst error on the main lobe as a part of the peak, and the
    fit's 0.2 % crossing and peak, each from its own 50 % crossing, less the
    measured pulse's. measured, the result of measured_pulse, saves its FFT.
    """
    frequencies = linear[0]
    fitted = (rational(frequencies, channel_fit.poles, channel_fit.residues, channel_fit.direct)
              * np.exp(-2j * np.pi * frequencies * channel_fit.delay) * chain_fit.response(frequencies))
    times, reference = measured or measured_pulse(linear, ctle_frequencies, ctle_response)
    _, candidate = fft_pulse(frequencies, fitted, 0.2e-9)
    window = (times >= channel_fit.delay) & (times < channel_fit.delay + 0.8e-9)
    times, reference, candidate = times[window], reference[window], candidate[window]
    lobe = main_lobe(times, reference)
    error = float(np.max(np.abs(candidate - reference)[lobe]) / np.max(reference))

    def marks(wave):
        half = pulse.rising_crossing(times, wave, 0.5)
        return pulse.rising_crossing(times, wave, pulse.FOOT) - half, pulse.peak_time(times, wave) - half

    (fit_foot, fit_peak), (foot, peak) = marks(candidate), marks(reference)
    return error, fit_foot - foot, fit_peak - peak


def read_noise(path):
    fields = Path(path).read_text().split()
    try:
        value = float(fields[-1])
    except (IndexError, ValueError):
        raise CharacterisationError(f"{path}: no noise figure") from None
    if not np.isfinite(value) or value <= 0:
        raise CharacterisationError(f"{path}: noise {value} is not a positive number")
    return value


# ==============================================================================
# Parameter file
# ==============================================================================

def channel_records(fit):
    lines = [f"chan_delay {fit.delay:.6g}", f"chan_d     {fit.direct:.9g}"]
    for pole, residue in zip(fit.poles, fit.residues):
        lines.append(f"chan_pole  {pole.real:.9g} {pole.imag:.9g} {residue.real:.9g} {residue.imag:.9g}")
    return lines


def write_parameters(path, corner, channel_fit, ctle_fits, chain_fits, slicer_lines, noise_ctle, notes=()):
    if sorted(ctle_fits) != list(range(32)) or sorted(chain_fits) != list(range(32)):
        raise CharacterisationError("the parameter file needs all 32 CTLE codes")
    if not slicer_lines:
        raise CharacterisationError("the parameter file needs the slicer records")
    lines = ["# generated by hurdlerx/characterise.py from ngspice runs at the corner", *[f"# {note}" for note in notes],
             f"corner     {corner}", f"ui         {UI:.6g}", f"tx_swing   {TX_SWING:.6g}", f"tx_edge    {TX_EDGE:.6g}",
             f"levels     {' '.join(f'{level:g}' for level in LEVELS)}"]
    lines += channel_records(channel_fit)
    lines += [ctle_fits[code].record(code) for code in range(32)]
    for code in range(32):
        lines += chain_fits[code].records(code)
    lines += list(slicer_lines)
    lines += [f"noise_ctle {noise_ctle:.6g}",
              f"jitter_tx  {JITTER_TX:.6g}    # assumed, no jitter is simulated",
              f"jitter_clk {JITTER_CLK:.6g}    # assumed, no jitter is simulated"]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


RECORDS = {
    "corner": 1, "ui": 1, "tx_swing": 1, "tx_edge": 1, "levels": 4, "chan_delay": 1, "chan_d": 1,
    "chan_pole": 4, "ctle": 8, "ctle_d": 2, "ctle_pole": 5, "slicer": 7, "dac": 65, "clock_to_sample": 1, "noise_ctle": 1,
    "jitter_tx": 1, "jitter_clk": 1,
}


def read_parameters(path):
    """Records of a parameter file by name; a missing, unknown or garbled record raises ValueError."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no parameter file {path}")
    records = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        name, values = words[0], words[1:]
        if name not in RECORDS:
            raise ValueError(f"{path}:{number}: unknown record {name}")
        if len(values) != RECORDS[name]:
            raise ValueError(f"{path}:{number}: {name} needs {RECORDS[name]} values, has {len(values)}")
        if name != "corner":
            try:
                values = [float(value) for value in values]
            except ValueError:
                raise ValueError(f"{path}:{number}: {name} holds a value that is not a number") from None
            if not np.isfinite(values).all():
                raise ValueError(f"{path}:{number}: {name} holds a value that is not finite")
        records.setdefault(name, []).append(values)
    counts = {"ctle": 32, "ctle_d": 32, "slicer": 6, "dac": 6}
    for name in RECORDS:
        if name in ("chan_pole", "ctle_pole"):
            if name not in records:
                raise ValueError(f"{path}: no {name} record")
            continue
        wanted = counts.get(name, 1)
        if len(records.get(name, [])) != wanted:
            raise ValueError(f"{path}: {len(records.get(name, []))} {name} records, expected {wanted}")
    for key in ("ctle", "ctle_d"):
        if sorted(int(values[0]) for values in records[key]) != list(range(32)):
            raise ValueError(f"{path}: {key} codes are not 0..31")
    if sorted(set(int(values[0]) for values in records["ctle_pole"])) != list(range(32)):
        raise ValueError(f"{path}: ctle_pole records do not cover codes 0..31")
    for name, rows in (("chan_pole", records["chan_pole"]), ("ctle_pole", records["ctle_pole"])):
        for values in rows:
            real, imaginary, _, residue_imaginary = values[-4:]
            if real >= 0 or imaginary < 0 or (imaginary == 0 and residue_imaginary != 0):
                raise ValueError(f"{path}: {name} {values} is unstable or not listed as a pair with IM > 0")
    for key in ("slicer", "dac"):
        if sorted(int(values[0]) for values in records[key]) != list(range(6)):
            raise ValueError(f"{path}: {key} indices are not 0..5")
    return records


# ==============================================================================
# Slicer records
# ==============================================================================

def slicer_records(env, folder):
    """The slicer, dac and clock_to_sample records, from the slicer's own characterisation."""
    try:
        module = importlib.import_module("hurdlerx.slicer_char")
    except ModuleNotFoundError:
        raise CharacterisationError("hurdlerx.slicer_char is not in this tree, so the parameter file "
                                    "has no slicer, dac or clock_to_sample record") from None
    try:
        result = module.characterise_slicers(env, folder)
    except SystemExit as error:
        raise CharacterisationError(f"slicer characterisation: {error}") from None
    text = module.records(result) if hasattr(module, "records") else result
    lines = [line for line in (text.splitlines() if isinstance(text, str) else text) if line.strip()]
    names = [line.split()[0] for line in lines if not line.lstrip().startswith("#")]
    if names.count("slicer") != 6 or names.count("dac") != 6 or names.count("clock_to_sample") != 1:
        raise CharacterisationError("the slicer characterisation did not give 6 slicer, 6 dac and one clock_to_sample record")
    return lines


# ==============================================================================
# Whole characterisation
# ==============================================================================

def run_decks(env, folder):
    jobs = [("char_channel", bench_text(CHANNEL_DECK, env)), ("char_ctle", bench_text(CTLE_DECK, env))]
    with concurrent.futures.ThreadPoolExecutor(max_workers=threads()) as pool:
        list(pool.map(lambda job: simulate(folder, *job), jobs))


def on_grid(frequencies, response, grid):
    """Response of a logarithmic sweep on another grid, by its log magnitude and unwrapped phase."""
    magnitude = np.interp(grid, frequencies, np.log(np.abs(response)))
    phase = np.interp(grid, frequencies, np.unwrap(np.angle(response)))
    return np.exp(magnitude + 1j * phase)


def chain_pulse_error(linear, channel_fit, ctle_frequencies, ctle_response, fit):
    """Pulse of channel and CTLE fits against the FFT of both AC runs, as a part of the peak."""
    frequencies, response = linear
    measured = response * on_grid(ctle_frequencies, ctle_response, frequencies)
    fitted = (rational(frequencies, channel_fit.poles, channel_fit.residues, channel_fit.direct)
              * com_ctle(frequencies, fit.gain, fit.gdc_db, fit.fz, fit.fp1, fit.fp2, fit.gdc2_db, fit.flf)
              * np.exp(-2j * np.pi * frequencies * (channel_fit.delay + fit.delay)))
    times = np.arange(0, channel_fit.delay + 2e-9, 0.5e-12)
    reference = channel.pulse_response(frequencies, measured, times, UI, sources.RAMP, 0.2e-9)
    pulse = channel.pulse_response(frequencies, fitted, times, UI, sources.RAMP, 0.2e-9)
    return float(np.max(np.abs(pulse - reference)) / np.max(np.abs(reference)))


@dataclass
class Blocks:
    channel:        ChannelFit
    ctle:           dict          # COM form by code, for the budget
    chains:         dict          # poles and residues by code, for the waveform
    noise:          float
    product_error:  float         # dB
    com_error:      float         # COM-form chain pulse, of the peak
    wide_error:     float         # dB, COM form to 40 GHz
    lobe_error:     float         # rational chain pulse on the main lobe, of the peak, worst code
    foot_error:     float         # s, worst code, signed
    peak_error:     float         # s, worst code, signed
    shelves:        dict = field(default_factory=dict)    # ShelfFit by LF code
    hf_stages:      dict = field(default_factory=dict)    # CtleFit of the HF stage alone by HF code


def fit_blocks(folder):
    linear = complex_columns(folder / "char_channel_lin.txt", 1)
    logarithmic = complex_columns(folder / "char_channel_log.txt", 1)
    linear = (linear[0], linear[1][0])
    frequencies, responses, product_error = read_ctle_runs(folder)
    chains = {code: fit_chain(frequencies, response) for code, response in responses.items()}
    pulses = {code: measured_pulse(linear, frequencies, response) for code, response in responses.items()}

    # The channel's delay is chosen on the feet of the whole chain, since a
    # fit within 0.03 % of the peak on the main lobe can still move the
    # 0.2 % foot by 0.7 ps. Fits past either error limit are passed over.
    def score(fit):
        marks = [chain_comparison(linear, fit, frequencies, responses[code], chains[code], pulses[code])
                 for code in range(32)]
        if fit.error_db > CHANNEL_LIMIT_DB or max(error for error, _, _ in marks) > CHAIN_LIMIT:
            return np.inf
        return max(abs(foot) for _, foot, _ in marks)

    channel_fit = fit_channel(linear, (logarithmic[0], logarithmic[1][0]), score)

    # COM form
    gain = np.abs(rational(frequencies, channel_fit.poles, channel_fit.residues, channel_fit.direct))
    ctle_fits = fit_codes(frequencies, responses, np.maximum(gain / gain[0], CTLE_WEIGHT_FLOOR))
    com_error = max(chain_pulse_error(linear, channel_fit, frequencies, responses[code], ctle_fits[code])
                    for code in (NOMINAL_CODE, LOWEST_CODE))
    wide_error = max(ctle_error_db(frequencies, responses[code], fit) for code, fit in ctle_fits.items())

    # chain fits against the measured pulse
    comparisons = [chain_comparison(linear, channel_fit, frequencies, responses[code], chains[code], pulses[code])
                   for code in range(32)]
    lobe_error = max(error for error, _, _ in comparisons)
    foot_error = signed_worst(foot for _, foot, _ in comparisons)
    peak_error = signed_worst(peak for _, _, peak in comparisons)

    noise = read_noise(folder / "char_ctle_noise.txt")
    return Blocks(channel_fit, ctle_fits, chains, noise, product_error, com_error, wide_error,
                  lobe_error, foot_error, peak_error, read_shelves(folder), read_hf_stages(folder))


def check_fits(blocks):
    """Problems of the fits that the model's waveform rests on.

    The COM-form fit gives the budget's pole figures alone, since the model
    follows the rational chain fit, so its errors are printed and stop nothing.
    At fast its flattest codes miss by about 1.1 dB (failures 1.52).
    """
    problems = []
    channel_fit = blocks.channel
    if channel_fit.error_db > CHANNEL_LIMIT_DB:
        problems.append(f"channel fit error {channel_fit.error_db:.3g} dB over {CHANNEL_LIMIT_DB} dB")
    if channel_fit.pulse_error > PULSE_LIMIT:
        problems.append(f"channel pulse error {channel_fit.pulse_error:.3g} of the peak over {PULSE_LIMIT}")
    if blocks.lobe_error > CHAIN_LIMIT:
        problems.append(f"chain pulse error {blocks.lobe_error:.3g} of the peak on the main lobe, over {CHAIN_LIMIT}")
    if abs(blocks.foot_error) > CHAIN_FOOT_LIMIT:
        problems.append(f"chain fit moves the 0.2 % foot by {blocks.foot_error * 1e12:.3g} ps, "
                        f"over {CHAIN_FOOT_LIMIT * 1e12:.3g} ps")
    return problems


def figures(blocks):
    channel_fit, ctle_fits = blocks.channel, blocks.ctle
    result = {
        "char_ctle_fit_error_40g_db": blocks.wide_error,
        "char_chain_pulse_error_pct": 100 * blocks.com_error,
        "char_chain_lobe_error_pct": 100 * blocks.lobe_error,
        "char_chain_foot_error_ps": blocks.foot_error * 1e12,
        "char_chain_peak_error_ps": blocks.peak_error * 1e12,
        "char_chain_fit_error_db": max(fit.error_db for fit in blocks.chains.values()),
        "char_channel_delay_ps": channel_fit.delay * 1e12,
        "char_channel_poles": sum(2 if pole.imag else 1 for pole in channel_fit.poles),
        "char_channel_fit_error_db": channel_fit.error_db,
        "char_channel_pulse_error_pct": 100 * channel_fit.pulse_error,
        "char_ctle_fit_error_db": max(fit.error_db for fit in ctle_fits.values()),
        "char_ctle_product_error_db": blocks.product_error,
        "char_ctle_delay_ps": ctle_fits[NOMINAL_CODE].delay * 1e12,
        "char_ctle_delay_spread_ps": 1e12 * (max(fit.delay for fit in ctle_fits.values())
                                            - min(fit.delay for fit in ctle_fits.values())),
        "noise_ctle_mv": blocks.noise * 1e3,
    }
    for label, code in (("nominal", NOMINAL_CODE), ("lowest", LOWEST_CODE)):
        fit = ctle_fits[code]
        result.update({
            f"ctle_{label}_fz_ghz": fit.fz / 1e9, f"ctle_{label}_zero_ghz": fit.zero / 1e9,
            f"ctle_{label}_fp1_ghz": fit.fp1 / 1e9, f"ctle_{label}_fp2_ghz": fit.fp2 / 1e9,
            f"ctle_{label}_gdc_db": fit.gdc_db, f"ctle_{label}_flf_ghz": fit.flf / 1e9,
            f"ctle_{label}_gdc2_db": fit.gdc2_db, f"ctle_{label}_k": fit.gain,
            f"ctle_{label}_peaking_db": peaking_db(fit),
        })

    for hf, stage in sorted(blocks.hf_stages.items()):
        result[f"ctle_hf{hf}_fz_ghz"] = stage.fz / 1e9
        result[f"ctle_hf{hf}_fp2_ghz"] = stage.fp2 / 1e9
        result[f"ctle_hf{hf}_gdc_db"] = stage.gdc_db
    for lf, shelf in sorted(blocks.shelves.items()):
        result[f"ctle_lf{lf}_gdc2_db"] = shelf.gdc2_db
        result[f"ctle_lf{lf}_flf_ghz"] = shelf.flf / 1e9
    return result


def characterise(env, folder):
    """Run the block benches at the corner, fit them and write the parameter file; returns its path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    started = time.process_time()
    usage = os.times()
    run_decks(env, folder)
    blocks = fit_blocks(folder)
    problems = check_fits(blocks)
    values = figures(blocks)
    after = os.times()
    values["char_cpu_s"] = (time.process_time() - started + after.children_user - usage.children_user
                            + after.children_system - usage.children_system)
    characterise.figures = values
    if problems:
        raise CharacterisationError("; ".join(problems))
    slicer_lines = slicer_records(env, folder)
    channel_fit = blocks.channel
    notes = [f"channel fit error {channel_fit.error_db:.3g} dB (10 MHz to 40 GHz), pulse error "
             f"{100 * channel_fit.pulse_error:.3g} % of the peak",
             f"ctle_d and ctle_pole: rational fit of each code from the pad node to the slicer input, "
             f"{CHAIN_PAIRS} pairs and {CHAIN_REAL} real poles, pulse error with the channel "
             f"{values['char_chain_lobe_error_pct']:.3g} % of the peak on the main lobe, 0.2 % foot moved by "
             f"{values['char_chain_foot_error_ps']:.3g} ps (worst codes)",
             f"ctle: COM form for the budget, weighted by the channel's gain held at {CTLE_WEIGHT_FLOOR} or more, "
             f"error {values['char_ctle_fit_error_db']:.3g} dB to 20 GHz and {blocks.wide_error:.3g} dB to 40 GHz, "
             f"fz tied to fp1, HF zero at g fz, excess delay {values['char_ctle_delay_ps']:.3g} ps not in chan_delay",
             f"channel and COM-form pulse error {100 * blocks.com_error:.3g} % of the peak at the nominal and "
             "lowest codes",
             "CTLE codes are the product of the HF sweep at LF 1 and the LF sweep at HF 7, "
             f"{blocks.product_error:.3g} dB from the whole chain"]
    return write_parameters(folder / "model.params", env["SIGNOFF_CORNER"], channel_fit, blocks.ctle, blocks.chains,
                            slicer_lines, blocks.noise, notes)


characterise.figures = {}
