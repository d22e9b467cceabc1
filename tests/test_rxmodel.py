# ==============================================================================
# test_rxmodel.py    SystemVerilog model against closed-form answers
# ==============================================================================

import numpy as np
import pytest

from hurdlerx import model, prbs, pulse, rxmodel
from hurdlerx.rxmodel import UI

from conftest import ROOT

CASES = ROOT / "tests" / "cases"
CASE = CASES / "model_two_poles.txt"

# ------------------------------------------------------------------------------
# Two real poles: channel at 10 GHz, CTLE flat but for fp2 at 20 GHz
# ------------------------------------------------------------------------------
TX_SWING     = 0.4
TX_EDGE      = 20e-12
DELAY        = 0.3e-9
CHANNEL_POLE = 2 * np.pi * 10e9
CTLE_POLE    = 2 * np.pi * 20e9
PEDESTAL     = 0.14
LSB          = 5e-3
MISMATCH     = (3e-3, -2e-3, 1e-3, -4e-3, 2.5e-3, -1.5e-3)
CODE         = 5


def ctle_gain(code):
    return 0.25 * (1 + code / 31)


def com_values(code):
    return (ctle_gain(code), 0.0, 10e9, 10e9, 20e9, 0.0, 0.3e9)      # K GDC_DB FZ FP1 FP2 GDC2_DB FLF


def chain_records(code, values):
    """ctle_d and ctle_pole records of a COM-form CTLE, by partial fractions of its three real poles."""
    gain, gdc, fz, fp1, fp2, gdc2, flf = values
    g, g2 = 10 ** (gdc / 20), 10 ** (gdc2 / 20)
    wz, wlf = 2 * np.pi * fz, 2 * np.pi * flf
    corners = [2 * np.pi * f for f in (fp1, fp2, flf)]
    lines = [f"ctle_d     {code} 0"]
    for corner in corners:
        q = -corner
        rest = gain * (g + q / wz) * (g2 + q / wlf)
        for other in corners:
            if other != corner:
                rest /= 1 + q / other
        if rest != 0:
            lines.append(f"ctle_pole  {code} {q:.12g} 0 {corner * rest:.12g} 0")
    return "\n".join(lines)


def case_text():
    lines = ["# Two real poles with a closed-form pulse; written by case_text() in tests/test_rxmodel.py",
             "corner     tt", "ui         62.5e-12", f"tx_swing   {TX_SWING}", f"tx_edge    {TX_EDGE}",
             "levels     -1 -0.35 0.35 1", f"chan_delay {DELAY}", "chan_d     0",
             f"chan_pole  {-CHANNEL_POLE:.12g} 0 {CHANNEL_POLE:.12g} 0"]
    for code in range(32):
        lines.append(f"ctle {code} {ctle_gain(code):.12g} 0 10e9 10e9 20e9 0 0.3e9")
    for code in range(32):
        lines.append(chain_records(code, com_values(code)))
    for index in range(6):
        lines.append(f"slicer {index} {LSB} {PEDESTAL} 0 {MISMATCH[index]} 0.7e-3 0")
    for index in range(6):
        lines.append(f"dac {index} " + " ".join(f"{LSB * code:.6g}" for code in range(-32, 32)))
    lines += ["clock_to_sample 20e-12", "noise_ctle 1e-3", "jitter_tx 0.3e-12", "jitter_clk 0.3e-12"]
    return "\n".join(lines) + "\n"


def closed_form(t, code=CODE):
    """Pulse of K ab / ((s + a)(s + b)) for a one-UI pulse of 2 tx_swing with linear edges."""
    a, b = CHANNEL_POLE, CTLE_POLE

    def ramp_response(x):
        x = np.maximum(x, 0.0)
        return x - (b / a * (1 - np.exp(-a * x)) - a / b * (1 - np.exp(-b * x))) / (b - a)

    ramp = TX_EDGE / 0.6

    def edge(centre):
        return (ramp_response(t - centre + ramp / 2) - ramp_response(t - centre - ramp / 2)) / ramp

    return 2 * TX_SWING * ctle_gain(code) * (edge(DELAY) - edge(DELAY + UI))


@pytest.fixture(scope="session")
def folder(tmp_path_factory):
    path = tmp_path_factory.mktemp("rxmodel")
    rxmodel.build(path)
    return path


def test_case_file_matches_its_generator():
    assert CASE.read_text() == case_text()


# ------------------------------------------------------------------------------
# Pulse, ts and taps
# ------------------------------------------------------------------------------

def test_pulse_matches_closed_form(folder):
    t, h, header = rxmodel.pulse_with_header(CASE, CODE, folder)
    assert np.allclose(np.diff(t), 0.25e-12, rtol=1e-6)
    reference = closed_form(t)
    assert np.abs(h - reference).max() < 1e-3 * reference.max()
    assert header["peak"] == pytest.approx(reference.max(), rel=1e-3)


def test_other_code_scales_the_pulse(folder):
    t, h = rxmodel.pulse(CASE, 31, folder)
    reference = closed_form(t, 31)
    assert np.abs(h - reference).max() < 1e-3 * reference.max()


def test_sampling_time_and_taps(folder):
    t, h, header = rxmodel.pulse_with_header(CASE, CODE, folder)
    ts = rxmodel.sampling_time(t, h)
    assert ts == pytest.approx(header["ts"], abs=1e-16)
    assert ts != pytest.approx(t[np.searchsorted(t, ts)], abs=1e-15)
    assert abs(ts - rxmodel.sampling_time(t, closed_form(t))) <= 0.02e-12
    peak = h.max()
    for k in (-2, -1, 0, 1, 2, 3, 10):
        expected = closed_form(np.array([ts + k * UI]))[0]
        assert header["tap"][k] == pytest.approx(expected, abs=1e-3 * peak), k
    assert header["tap"][0] > 0.9 * peak
    assert abs(header["tap"][-1]) < 0.002 * peak


# ------------------------------------------------------------------------------
# Codeword counts
# ------------------------------------------------------------------------------

CLEAN = (0, 0, 0, 0, 0, 0)
RUN   = 3 * rxmodel.CODEWORD_SYMBOLS + 1000


def test_clean_run_has_no_errors(folder):
    figures = rxmodel.long_run(CASE, CODE, CLEAN, 200_000, 7, folder)
    assert figures["symbols"] == 200_000
    assert figures["codewords"] == 200_000 // rxmodel.CODEWORD_SYMBOLS
    assert figures["symbol_errors"] == 0
    assert figures["worst_codeword_symbol_errors"] == 0


@pytest.mark.parametrize("name, worst, total", [("model_flips_rising.txt", 16, 19),
                                                ("model_flips_falling.txt", 16, 19)])
def test_codeword_counter_on_known_errors(folder, name, worst, total):
    flips = [line for line in (CASES / name).read_text().splitlines() if not line.startswith("#")]
    figures = rxmodel.long_run(CASE, CODE, CLEAN, RUN, 1, folder, noise=False, flips=CASES / name)
    assert figures["symbols"] == RUN
    assert figures["symbol_errors"] == len(flips)
    assert figures["bit_errors"] == len(flips)
    assert figures["codewords"] == 3
    assert figures["rs_symbol_errors"] == total
    assert figures["worst_codeword_symbol_errors"] == worst


def expected_slicer_errors(level, count):
    """Symbols of phase 0 at one level, which a t1 slicer of phase 0 set past them gets wrong."""
    symbols = np.resize(prbs.pattern(), count)
    return int(((symbols == level) & (np.arange(count) % 2 == 0)).sum())


@pytest.mark.parametrize("code, level", [(31, 2), (-32, 1)])
def test_misplaced_threshold_errors(folder, code, level):
    codes = [0, code, 0, 0, 0, 0]
    figures = rxmodel.long_run(CASE, CODE, codes, RUN, 1, folder, noise=False)
    assert figures["symbol_errors"] == expected_slicer_errors(level, RUN)
    assert figures["bit_errors"] == figures["symbol_errors"]


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

MUTATIONS = {
    "missing record":     lambda text: text.replace("jitter_clk 0.3e-12\n", ""),
    "word not a number":  lambda text: text.replace("tx_swing   0.4", "tx_swing   abc"),
    "trailing letters":   lambda text: text.replace("tx_swing   0.4", "tx_swing   0.4x"),
    "nan":                lambda text: text.replace("tx_swing   0.4", "tx_swing   nan"),
    "extra value":        lambda text: text.replace("tx_edge    2e-11", "tx_edge    2e-11 3"),
    "duplicate code":     lambda text: text.replace("ctle 7 ", "ctle 6 "),
    "short dac":          lambda text: text.replace(" 0.155\ndac 1", "\ndac 1"),
    "unknown record":     lambda text: text + "chan_zero 1\n",
    "unstable pole":      lambda text: text.replace(f"chan_pole  {-CHANNEL_POLE:.12g}",
                                                    f"chan_pole  {CHANNEL_POLE:.12g}"),
    "missing ctle_d":     lambda text: text.replace("ctle_d     7 0\n", ""),
    "duplicate ctle_d":   lambda text: text.replace("ctle_d     7 0\n", "ctle_d     6 0\n"),
    "no ctle_pole":       lambda text: "".join(line for line in text.splitlines(True)
                                               if not line.startswith("ctle_pole  12 ")),
    "short ctle_pole":    lambda text: text.replace("ctle_pole  3 -125663706144 0 ", "ctle_pole  3 -125663706144 "),
    "garbled ctle_pole":  lambda text: text.replace("ctle_pole  3 -125663706144 ", "ctle_pole  3 -125663706144x "),
    "unstable ctle_pole": lambda text: text.replace("ctle_pole  3 -125663706144 ", "ctle_pole  3 125663706144 "),
    "ctle_pole code":     lambda text: text.replace("ctle_pole  3 -125663706144 ", "ctle_pole  32 -125663706144 "),
    "real pole, complex residue": lambda text: text.replace("ctle_pole  3 -125663706144 0 ",
                                                            "ctle_pole  3 -125663706144 0 1e9 1e9 #"),
}


def test_missing_parameter_file_fails(folder, tmp_path):
    with pytest.raises(rxmodel.ModelError):
        rxmodel.pulse(tmp_path / "absent.txt", CODE, folder)
    with pytest.raises(rxmodel.ModelError):
        rxmodel.run(rxmodel.build(folder), ["+mode=pulse", "+ctle=5", f"+out={tmp_path / 'p.txt'}"], folder)


@pytest.mark.parametrize("mutation", sorted(MUTATIONS))
def test_garbled_parameter_file_fails(folder, tmp_path, mutation):
    text = MUTATIONS[mutation](case_text())
    assert text != case_text()
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(text)
    with pytest.raises(rxmodel.ModelError):
        rxmodel.pulse(garbled, CODE, folder)


def test_garbled_plusarg_fails(folder, tmp_path):
    arguments = [f"+params={CASE}", "+mode=long", "+ctle=5", "+symbols=100", "+thr=0,0,0,0,0,0"]
    with pytest.raises(rxmodel.ModelError):
        rxmodel.run(rxmodel.build(folder), [*arguments, "+offsets=both"], folder)
    with pytest.raises(rxmodel.ModelError):
        rxmodel.run(rxmodel.build(folder), [*arguments[:-1], "+thr=0,0,0,0,0"], folder)


def test_second_build_takes_the_runtime(folder, tmp_path):
    binary = rxmodel.build(tmp_path, runtime=folder)
    assert "-o verilated.o" not in (tmp_path / "model_bench.build.log").read_text()
    built = binary.stat().st_mtime_ns
    assert rxmodel.build(tmp_path) == binary
    assert binary.stat().st_mtime_ns == built
    first, second = rxmodel.pulse(CASE, CODE, folder), rxmodel.pulse(CASE, CODE, tmp_path)
    np.testing.assert_array_equal(first[1], second[1])


def test_runtime_from_an_empty_folder_fails(tmp_path):
    (tmp_path / "earlier").mkdir()
    with pytest.raises(rxmodel.ModelError):
        rxmodel.build(tmp_path / "model", runtime=tmp_path / "earlier")


def test_garbled_run_output_fails():
    with pytest.raises(rxmodel.ModelError):
        rxmodel.parse_long("symbols = 100\nsymbol_errors = 0\n")
    with pytest.raises(rxmodel.ModelError):
        rxmodel.parse_long("symbols = 100\nsymbol_errors = x\n")


# ------------------------------------------------------------------------------
# Eyes by superposition
# ------------------------------------------------------------------------------
STEP = 0.25e-12


def triangle(amplitude=0.2, centre=200e-12):
    """Pulse whose symbol-spaced samples have no ISI and whose waveform is linear between symbols."""
    t = np.arange(0, 1e-9, STEP)
    return t, amplitude * np.clip(1 - np.abs(t - centre) / UI, 0, None)


def test_eye_at_on_a_triangle():
    t, h = triangle()
    result = rxmodel.eye_at(t, h, 200e-12)
    assert result.heights == pytest.approx([0.65 * 0.2, 0.7 * 0.2, 0.65 * 0.2], abs=1e-9)
    # eye 1 closes where (1 - d) 0.35 = d, eyes 0 and 2 where 1 - 2d = 0.675
    assert result.widths == pytest.approx([0.325, 2 * 0.35 / 1.35, 0.325], abs=2e-3)


def test_eye_at_with_a_postcursor():
    t = np.arange(0, 1e-9, STEP)
    main, post = 0.2, 0.03
    h = np.where((t >= 100e-12) & (t < 100e-12 + UI), main, 0.0)
    h += np.where((t >= 100e-12 + UI) & (t < 100e-12 + 2 * UI), post, 0.0)
    heights = rxmodel.eye_at(t, h, 130e-12).heights
    assert heights == pytest.approx([0.65 * main - 2 * post, 0.7 * main - 2 * post, 0.65 * main - 2 * post],
                                    abs=1e-9)


def test_outer_edges_take_the_worst_postcursor():
    t = np.arange(0, 1e-9, STEP)
    h = np.where((t >= 100e-12) & (t < 100e-12 + UI), 0.2, 0.0)
    h += np.where((t >= 100e-12 + UI) & (t < 100e-12 + 2 * UI), 0.03, 0.0)
    top, bottom = rxmodel.outer_edges(t, h, 130e-12)
    assert top == pytest.approx(0.17, abs=1e-9)
    assert bottom == pytest.approx(-0.17, abs=1e-9)
    top, bottom = rxmodel.outer_edges(t, 0.5 * h, 130e-12)
    assert (top, bottom) == pytest.approx((0.085, -0.085), abs=1e-9)


def test_eye_centres_lie_midway_between_the_edges():
    t = np.arange(0, 1e-9, STEP)
    h = np.where((t >= 100e-12) & (t < 100e-12 + UI), 0.2, 0.0)
    h += np.where((t >= 100e-12 + UI) & (t < 100e-12 + 2 * UI), 0.03, 0.0)
    # top eye from 0.35 x 0.2 + 0.03 up to 0.2 - 0.03
    assert rxmodel.eye_centres(t, h, 130e-12) == pytest.approx([-0.135, 0.0, 0.135], abs=1e-9)
    assert rxmodel.eye_centres(t, 0.5 * h, 130e-12) == pytest.approx([-0.0675, 0.0, 0.0675], abs=1e-9)
    with pytest.raises(ValueError):
        rxmodel.eye_centres(t, h, 130e-12, pattern=np.array([0, 4, 1]))


def test_eye_scan_finds_the_widest_phase():
    for centre in (200e-12, 231.5e-12):
        t, h = triangle(centre=centre)
        scan = rxmodel.eye_scan(t, h, centre - UI / 2)
        assert scan["phase"][0] == pytest.approx(centre - UI / 2)
        assert scan["widest_phase"] == pytest.approx(centre, abs=STEP / 2)
        assert scan["widest_height"] == pytest.approx(0.65 * 0.2, abs=1e-9)
        # eyes 0 and 2 fall by 2.65 of the amplitude per UI away from the centre
        for index in (40, 200):
            offset = abs(scan["phase"][index] - centre) / UI
            assert scan["worst_height"][index] == pytest.approx(0.2 * (0.65 - 2.65 * offset), abs=1e-9)


def test_eye_functions_refuse_garbled_pulses():
    t, h = triangle()
    with pytest.raises(ValueError):
        rxmodel.eye_at(t, np.where(t > 3e-10, np.nan, h), 200e-12)
    with pytest.raises(ValueError):
        rxmodel.eye_at(t[::3][:-1] * 1.1, h[::3][:-1], 200e-12)
    with pytest.raises(ValueError):
        rxmodel.eye_scan(t, h[:-1], 0.0)


# ------------------------------------------------------------------------------
# Sampling-time rule
# ------------------------------------------------------------------------------

def test_sampling_time_on_a_ramp():
    t = np.arange(0, 1e-9, STEP)
    h = np.clip((t - 100e-12) / 80e-12, 0, None) * (t < 180e-12) + (t >= 180e-12) * np.exp(-(t - 180e-12) / 50e-12)
    # 0.2 % of the peak lies 0.16 ps up the ramp, between grid points
    assert rxmodel.sampling_time(t, h) == pytest.approx(100.16e-12 + UI, abs=1e-16)
    assert rxmodel.sampling_time(t, h, 0.5) == pytest.approx(140e-12 + UI, abs=1e-16)
    assert rxmodel.sampling_time(t, 3 * h) == pytest.approx(100.16e-12 + UI, abs=1e-16)


def test_sampling_time_refuses_a_pulse_without_peak_or_foot():
    t = np.arange(0, 1e-9, STEP)
    with pytest.raises(ValueError):
        rxmodel.sampling_time(t, -np.ones_like(t))
    with pytest.raises(ValueError):
        rxmodel.sampling_time(t, np.exp(-t / 1e-10))
    with pytest.raises(ValueError):
        rxmodel.sampling_time(t, np.full_like(t, np.nan))


# ------------------------------------------------------------------------------
# Complex pair, direct term and a peaking CTLE, against product residues
# ------------------------------------------------------------------------------
PAIR_CASE = CASES / "model_pair.txt"
PAIR_CHANNEL = {"d": 0.05, "poles": [(-2 * np.pi * 3e9, 0.0, 2 * np.pi * 1.5e9, 0.0),
                                     (-2 * np.pi * 8e9, 2 * np.pi * 6e9, 2 * np.pi * 3e9, -2 * np.pi * 1e9)]}
PAIR_CTLE = (1.0, -6.0, 3e9, 16e9, 25e9, -3.0, 0.4e9)      # K GDC_DB FZ FP1 FP2 GDC2_DB FLF
PAIR_EDGE = 18e-12                                         # ramp of 30 ps


def pair_text():
    text = case_text().replace("Two real poles with a closed-form pulse", "Complex pair and peaking CTLE")
    text = text.replace("case_text()", "pair_text()")
    text = text.replace(f"tx_edge    {TX_EDGE}", f"tx_edge    {PAIR_EDGE}")
    text = text.replace("chan_d     0\n", f"chan_d     {PAIR_CHANNEL['d']}\n")
    pole_lines = "".join(f"chan_pole  {' '.join(f'{value:.12g}' for value in pole)}\n"
                         for pole in PAIR_CHANNEL["poles"])
    text = text.replace(f"chan_pole  {-CHANNEL_POLE:.12g} 0 {CHANNEL_POLE:.12g} 0\n", pole_lines)
    code_line = "ctle 9 " + " ".join(f"{value:.12g}" for value in PAIR_CTLE)
    text = text.replace(chain_records(9, com_values(9)), chain_records(9, PAIR_CTLE))
    return text.replace(f"ctle 9 {ctle_gain(9):.12g} 0 10e9 10e9 20e9 0 0.3e9", code_line)


def pair_reference(t):
    """Pulse from the residues of the product H_ch H_ctle, each term's ramp response in closed form."""
    gain, gdc, fz, fp1, fp2, gdc2, flf = PAIR_CTLE
    g, g2 = 10 ** (gdc / 20), 10 ** (gdc2 / 20)
    wz, wp1, wp2, wlf = (2 * np.pi * f for f in (fz, fp1, fp2, flf))

    def ctle(s):
        return gain * (g + s / wz) / ((1 + s / wp1) * (1 + s / wp2)) * (g2 + s / wlf) / (1 + s / wlf)

    channel_poles = []
    for re, im, rre, rim in PAIR_CHANNEL["poles"]:
        channel_poles.append((complex(re, im), complex(rre, rim)))
        if im > 0:
            channel_poles.append((complex(re, -im), complex(rre, -rim)))

    def channel(s):
        return PAIR_CHANNEL["d"] + sum(r / (s - p) for p, r in channel_poles)

    # residue at -w of a factor 1/(1 + s/w) is w times the rest at s = -w
    terms = [(p, r * ctle(p)) for p, r in channel_poles]
    corners = (wp1, wp2, wlf)
    for corner in corners:
        q = -corner
        rest = gain * (g + q / wz) * (g2 + q / wlf)
        for other in corners:
            if other != corner:
                rest /= 1 + q / other
        terms.append((q, corner * rest * channel(q)))

    def ramp_response(x):
        x = np.maximum(x, 0.0)
        return sum((r * (np.exp(p * x) - 1 - p * x) / p ** 2) for p, r in terms).real

    ramp = PAIR_EDGE / 0.6

    def edge(centre):
        return (ramp_response(t - centre + ramp / 2) - ramp_response(t - centre - ramp / 2)) / ramp

    return 2 * TX_SWING * (edge(DELAY) - edge(DELAY + UI))


def test_pair_case_file_matches_its_generator():
    assert PAIR_CASE.read_text() == pair_text()


def test_pair_pulse_matches_product_residues(folder):
    t, h = rxmodel.pulse(PAIR_CASE, 9, folder)
    reference = pair_reference(t)
    assert np.abs(h - reference).max() < 1e-3 * reference.max()


# ------------------------------------------------------------------------------
# Waveform against superposition of the pulse
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("per_ui, tolerance", [(16, 0.02), (250, 2e-4)])
def test_waveform_matches_superposed_pulse(folder, per_ui, tolerance):
    t, h = rxmodel.pulse(CASE, CODE, folder)
    times, wave = rxmodel.waveform(CASE, CODE, 254, folder, per_ui)
    assert times[1] - times[0] == pytest.approx(UI / per_ui)
    origin, step, periodic = rxmodel.periodic_wave(t, h)

    # instants on both grids: every half UI
    half = np.arange(0, times.size, per_ui // 2 if per_ui % 2 == 0 else per_ui)
    index = np.rint((times[half] - origin) / step).astype(int) % periodic.size
    assert np.abs(wave[half] - periodic[index]).max() < tolerance * h.max()


# ------------------------------------------------------------------------------
# Noise and jitter against the Gaussian tail of every pattern position
# ------------------------------------------------------------------------------
# t1 of phase 0 sits just below the lowest level-2 input (48.6 mV), so every
# error comes from the tail of the noise
NOISE_CASES = {
    "model_noise.txt":  {"noise": 2e-3, "ctle": 1e-3, "jitter_tx": 0.0, "jitter_clk": 0.0, "code": 9},
    "model_jitter.txt": {"noise": 0.0, "ctle": 0.0, "jitter_tx": 1.2e-12, "jitter_clk": 1.6e-12, "code": 9},
    "model_ctle_noise.txt": {"noise": 0.0, "ctle": 2e-3, "jitter_tx": 0.0, "jitter_clk": 0.0, "code": 9},
}
NOISE_RUN  = 100_000


def noise_text(name):
    values = NOISE_CASES[name]
    text = case_text().replace("Two real poles with a closed-form pulse", f"Two real poles, {name[6:-4].replace('_', ' ')} only")
    text = text.replace("case_text()", "noise_text()")
    text = text.replace(" 0.7e-3 0\n", f" {values['noise']} 0\n")
    text = text.replace("noise_ctle 1e-3", f"noise_ctle {values['ctle']}")
    text = text.replace("jitter_tx 0.3e-12", f"jitter_tx {values['jitter_tx']}")
    return text.replace("jitter_clk 0.3e-12", f"jitter_clk {values['jitter_clk']}")


def expected_t1_errors(t, h, taps, values, scale):
    """Mean count of phase-0 t1 errors, each symbol's input its ISI sum with Gaussian noise and jitter."""
    from math import erf, sqrt
    step = t[1] - t[0]
    ts = rxmodel.sampling_time(t, h)
    index = int(round((ts - t[0]) / step))
    lags = np.arange(-4, 129)
    slope = np.array([(h[index + k * 250 + 1] - h[index + k * 250 - 1]) / (2 * step) for k in lags])
    tap = np.array([taps[k] for k in lags])
    levels = np.asarray(prbs.LEVELS)[prbs.pattern()]
    position = np.arange(NOISE_RUN)
    sent = (position[:, None] - lags[None, :]) % 127
    value = levels[sent] @ tap
    rate = levels[sent] @ slope
    sigma = scale * np.sqrt(values["noise"] ** 2 + values["ctle"] ** 2
                            + (values["jitter_tx"] ** 2 + values["jitter_clk"] ** 2) * rate ** 2)
    threshold = values["code"] * LSB
    high = levels[position % 127] > 0
    chosen = (position % 2 == 0)
    wrong_low = np.array([0.5 * (1 + erf(x / sqrt(2))) for x in (threshold - value) / sigma])
    probability = np.where(high, wrong_low, 1 - wrong_low)
    return float(probability[chosen].sum())


def test_noise_case_files_match_their_generator():
    for name in NOISE_CASES:
        assert (CASES / name).read_text() == noise_text(name)


@pytest.mark.parametrize("name", sorted(NOISE_CASES))
def test_noise_and_jitter_give_the_gaussian_error_count(folder, name):
    values = NOISE_CASES[name]
    t, h, header = rxmodel.pulse_with_header(CASES / name, CODE, folder)
    codes = [0, values["code"], 0, 0, 0, 0]
    figures = rxmodel.long_run(CASES / name, CODE, codes, NOISE_RUN, 3, folder, offsets="lane")
    expected = expected_t1_errors(t, h, header["tap"], values, 1.0)
    spread = 4 * np.sqrt(expected) + 5
    assert abs(figures["symbol_errors"] - expected) < spread
    # the count tells a factor of two in sigma either way
    for scale in (0.5, 2.0):
        other = expected_t1_errors(t, h, header["tap"], values, scale)
        assert abs(other - expected) > spread + 4 * np.sqrt(other) + 5


# ------------------------------------------------------------------------------
# Mute and offsets
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offsets, phase_levels", [("mismatch", (3, 0)), ("lane", (0, 0))])
def test_muted_slicers_decide_on_their_offsets(folder, offsets, phase_levels):
    # With no input and no pedestal, slicer i is high exactly when its offset
    # is negative: mismatch gives t = (0, 1, 0) on phase 0 and (1, 0, 1) on phase 1.
    figures = rxmodel.long_run(CASE, CODE, CLEAN, RUN, 1, folder, offsets=offsets, noise=False,
                               mute=True, ped=False)
    symbols = np.resize(prbs.pattern(), RUN)
    phase = np.arange(RUN) % 2
    expected = sum(int(((phase == p) & (symbols != level)).sum()) for p, level in enumerate(phase_levels))
    assert figures["symbol_errors"] == expected


# ------------------------------------------------------------------------------
# CTLE chain of poles and residues, against its closed form
# ------------------------------------------------------------------------------
CHAIN_CASE = CASES / "model_chain.txt"
CHAIN_CODE = 9
CHAIN = {"d": 0.08, "poles": [(-2 * np.pi * 20e9, 0.0, 2 * np.pi * 4e9, 0.0),
                              (-2 * np.pi * 12e9, 2 * np.pi * 9e9, 2 * np.pi * 3e9, -2 * np.pi * 1.5e9)]}


def chain_text():
    """The two-pole case with code 9 of the chain replaced by a direct term, a real pole and a pair.

    Its COM-form record is left as it was, so a model that still followed
    that record would miss the closed form.
    """
    text = case_text().replace("Two real poles with a closed-form pulse", "Chain with a pair and a direct term at code 9")
    text = text.replace("case_text()", "chain_text()")
    lines = [f"ctle_d     {CHAIN_CODE} {CHAIN['d']}"]
    lines += [f"ctle_pole  {CHAIN_CODE} {' '.join(f'{value:.12g}' for value in pole)}" for pole in CHAIN["poles"]]
    return text.replace(chain_records(CHAIN_CODE, com_values(CHAIN_CODE)), "\n".join(lines))


def test_chain_case_file_matches_its_generator():
    assert CHAIN_CASE.read_text() == chain_text()


def test_chain_pulse_matches_python_closed_form(folder):
    t, h, header = rxmodel.pulse_with_header(CHAIN_CASE, CHAIN_CODE, folder)
    reference = rxmodel.reference_pulse(CHAIN_CASE, CHAIN_CODE, t)
    assert np.abs(h - reference).max() < 1e-3 * reference.max()
    assert header["ts"] == pytest.approx(pulse.sampling_time(t, reference), abs=0.02e-12)
    assert pulse.rising_crossing(t, h, 0.5) == pytest.approx(pulse.rising_crossing(t, reference, 0.5), abs=0.02e-12)

    # the COM-form record of the same code gives another pulse
    other = rxmodel.reference_pulse(CASE, CHAIN_CODE, t)
    assert np.abs(h - other).max() > 0.1 * reference.max()


def test_python_closed_form_matches_two_poles():
    t = np.arange(0.2e-9, 0.8e-9, 0.25e-12)
    for code in (CODE, 31):
        reference = closed_form(t, code)
        assert np.abs(rxmodel.reference_pulse(CASE, code, t) - reference).max() < 1e-9 * reference.max()


def test_python_closed_form_refuses_a_garbled_file(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(MUTATIONS["no ctle_pole"](case_text()))
    with pytest.raises(ValueError):
        rxmodel.reference_pulse(garbled, CODE, np.arange(0, 1e-9, 1e-12))
    with pytest.raises(ValueError):
        rxmodel.reference_pulse(CASE, 32, np.arange(0, 1e-9, 1e-12))


# ------------------------------------------------------------------------------
# Alignment of the model's pulse on the lane's
# ------------------------------------------------------------------------------

def ramp_peak(start, peak_time, step):
    """Linear rise from start to a peak of 1 at peak_time, then a fall over 100 ps."""
    t = np.arange(0, 1e-9, step)
    return t, np.interp(t, [0, start, peak_time, peak_time + 100e-12, 1e-9], [0, 0, 1, 0, 0])


def test_alignment_on_a_shifted_pulse():
    t = np.arange(0, 1e-9, 0.25e-12)
    h = closed_form(t)
    shift = 37.3e-12
    lane_t = np.concatenate([[0.0], np.arange(0, 1.2e-9, 0.7e-12)]) + shift      # coarser, one time repeated
    lane_h = closed_form(lane_t - shift)
    lane_ts = 0.51e-9
    instant, offset = model.aligned_instant(t, h, lane_t, lane_h, lane_ts)
    assert instant == pytest.approx(lane_ts - shift, abs=0.05e-12)
    assert abs(offset) <= 0.7e-12


def test_alignment_reads_the_peak_offset_in_both_orders():
    # half at 90 ps and peak 40 ps later, against half at 130 ps and peak 30 ps later
    model_t, model_h = ramp_peak(50e-12, 130e-12, 0.25e-12)
    lane_t, lane_h = ramp_peak(100e-12, 160e-12, 1e-12)
    instant, offset = model.aligned_instant(model_t, model_h, lane_t, lane_h, 200e-12)
    assert instant == pytest.approx(200e-12 - 130e-12 + 90e-12, abs=1e-16)
    assert offset == pytest.approx(10e-12, abs=1e-16)
    instant, offset = model.aligned_instant(lane_t, lane_h, model_t, model_h, 200e-12)
    assert instant == pytest.approx(200e-12 - 90e-12 + 130e-12, abs=1e-16)
    assert offset == pytest.approx(-10e-12, abs=1e-16)


def test_alignment_refuses_a_pulse_without_flank():
    t, h = ramp_peak(50e-12, 130e-12, 0.25e-12)
    with pytest.raises(ValueError):
        model.aligned_instant(t, h, t, -h, 200e-12)
    with pytest.raises(ValueError):
        model.aligned_instant(t, np.where(t > 1e-10, np.nan, h), t, h, 200e-12)
