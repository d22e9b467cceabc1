# ==============================================================================
# test_characterise.py    channel and CTLE fits, parameter file
# ==============================================================================

import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from hurdlerx import channel, characterise as char, pulse, sources

CASES = Path(__file__).resolve().parent / "cases"
TWO_PI = 2 * np.pi

# Known rational function: one real pole and two complex pairs (Hz), residues in Hz
POLES    = [complex(-2e9, 0), complex(-1e9, 5e9), complex(-3e9, 12e9)]
RESIDUES = [complex(1e9, 0), complex(1e9, 0.5e9), complex(-2e9, 1e9)]
DIRECT   = 0.05


def known(frequencies, delay=0.0):
    poles = [TWO_PI * pole for pole in POLES]
    residues = [TWO_PI * residue for residue in RESIDUES]
    return char.rational(frequencies, poles, residues, DIRECT) * np.exp(-2j * np.pi * frequencies * delay)


# ------------------------------------------------------------------------------
# Vector fit
# ------------------------------------------------------------------------------

def test_vector_fit_recovers_known_poles():
    frequencies = np.linspace(0, 40e9, 801)
    poles, residues, direct = char.vector_fit(frequencies, known(frequencies), pairs=2, reals=1)
    assert sorted(pole.imag for pole in poles) == pytest.approx(sorted(TWO_PI * pole.imag for pole in POLES), rel=1e-6, abs=1)
    by_size = sorted(zip(poles, residues), key=lambda pair: abs(pair[0]))
    for (pole, residue), (true_pole, true_residue) in zip(by_size, sorted(zip(POLES, RESIDUES), key=lambda p: abs(p[0]))):
        assert pole == pytest.approx(TWO_PI * true_pole, rel=1e-6)
        assert residue == pytest.approx(TWO_PI * true_residue, rel=1e-6)
    assert direct == pytest.approx(DIRECT, rel=1e-6)


def test_vector_fit_with_its_own_weights_recovers_known_poles():
    frequencies = np.linspace(0, 40e9, 801)
    response = known(frequencies)
    poles, residues, direct = char.vector_fit(frequencies, response, pairs=2, reals=1,
                                              weight=np.abs(response) ** char.CHANNEL_WEIGHT_POWER)
    assert sorted(abs(pole) for pole in poles) == pytest.approx(sorted(TWO_PI * abs(pole) for pole in POLES), rel=1e-6)
    assert direct == pytest.approx(DIRECT, rel=1e-6)


def test_vector_fit_refuses_garbled_response():
    frequencies = np.linspace(0, 40e9, 801)
    response = known(frequencies)
    response[10] = np.nan
    with pytest.raises(ValueError):
        char.vector_fit(frequencies, response, 2, 1)
    with pytest.raises(ValueError):
        char.vector_fit(frequencies[:5], known(frequencies[:5]), 2, 1)


# ------------------------------------------------------------------------------
# Pulse of the fit against the FFT of the response
# ------------------------------------------------------------------------------

def test_rational_pulse_matches_fft_of_response():
    frequencies = np.arange(0, 200e9, 25e6)
    delay, centre = 0.3e-9, 0.2e-9
    times = np.arange(0, 1.5e-9, 1e-12)
    reference = channel.pulse_response(frequencies, known(frequencies, delay), times, sources.UI, sources.RAMP, centre)
    poles = [TWO_PI * pole for pole in POLES]
    residues = [TWO_PI * residue for residue in RESIDUES]
    pulse = char.rational_pulse(times, poles, residues, DIRECT, delay, sources.UI, sources.RAMP, centre)
    assert np.max(np.abs(pulse - reference)) < 0.01 * np.max(np.abs(reference))
    # the edge order sets the sign and the delay the peak time
    assert times[np.argmax(pulse)] == pytest.approx(times[np.argmax(reference)], abs=2e-12)
    assert pulse.max() > 0


def test_channel_fit_takes_out_the_delay():
    linear = np.arange(0, 80e9 + 1, 50e6)
    logarithmic = np.geomspace(1e6, 40e9, 185)
    delay = 0.45e-9
    fit = char.fit_channel((linear, known(linear, delay)), (logarithmic, known(logarithmic, delay)))
    assert fit.pulse_error < 0.005
    assert fit.error_db < 0.05
    assert delay - 70e-12 < fit.delay <= delay + 1e-12


# ------------------------------------------------------------------------------
# CTLE in the COM form
# ------------------------------------------------------------------------------

CTLE = dict(gain=1.6, gdc_db=-14.0, fz=17e9, fp1=17e9, fp2=28e9, gdc2_db=-4.0, flf=0.5e9)


def synthetic(**change):
    values = dict(CTLE, **change)
    frequencies = np.geomspace(1e6, 80e9, 400)
    return frequencies, char.com_ctle(frequencies, **values)


def test_ctle_fit_recovers_known_parameters():
    fit = char.fit_ctle(*synthetic())
    assert fit.gain == pytest.approx(CTLE["gain"], rel=1e-3)
    assert fit.gdc_db == pytest.approx(CTLE["gdc_db"], abs=0.01)
    assert fit.fz == pytest.approx(CTLE["fz"], rel=1e-3)
    assert fit.fp1 == pytest.approx(CTLE["fp1"], rel=1e-3)
    assert fit.fp2 == pytest.approx(CTLE["fp2"], rel=1e-3)
    assert fit.gdc2_db == pytest.approx(CTLE["gdc2_db"], abs=0.01)
    assert fit.flf == pytest.approx(CTLE["flf"], rel=1e-3)
    assert fit.error_db < 1e-3


def test_ctle_fit_sees_a_zero_twice_as_high():
    fit = char.fit_ctle(*synthetic(gdc_db=-14.0 + 20 * np.log10(2)))
    zero = 10 ** (CTLE["gdc_db"] / 20) * CTLE["fz"]
    assert fit.zero == pytest.approx(2 * zero, rel=1e-3)
    assert char.peaking_db(fit) < char.peaking_db(char.fit_ctle(*synthetic())) - 3


def test_ctle_fit_orders_the_poles():
    fit = char.fit_ctle(*synthetic(fz=28e9, fp1=28e9, fp2=17e9, gdc_db=-14.0 - 20 * np.log10(28 / 17)))
    assert fit.fp1 == pytest.approx(17e9, rel=1e-3)
    assert fit.fp2 == pytest.approx(28e9, rel=1e-3)
    assert fit.zero == pytest.approx(10 ** (CTLE["gdc_db"] / 20) * CTLE["fz"], rel=1e-3)


def test_ctle_fit_keeps_an_inverting_gain():
    frequencies, response = synthetic()
    assert char.fit_ctle(frequencies, -response).gain == pytest.approx(-CTLE["gain"], rel=1e-3)


def test_ctle_fit_refuses_garbled_response():
    frequencies, response = synthetic()
    response[5] = np.inf
    with pytest.raises(ValueError):
        char.fit_ctle(frequencies, response)
    with pytest.raises(ValueError):
        char.fit_ctle(frequencies[:10], response[:10])


def test_peaking_of_a_flat_ctle_is_zero():
    fit = char.CtleFit(1.0, 0.0, 1e12, 1e12, 1e12, 0.0, 1e12, 0.0)
    assert char.peaking_db(fit) == pytest.approx(0.0, abs=1e-3)


# ------------------------------------------------------------------------------
# Files of the runs
# ------------------------------------------------------------------------------

def test_noise_file(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" 9.8676030746e-04  9.8676030746e-04 \n")
    assert char.read_noise(path) == pytest.approx(9.8676e-4, rel=1e-4)
    for text in ("", " nan nan\n", " -1e-3 -1e-3\n", "noise\n"):
        path.write_text(text)
        with pytest.raises(char.CharacterisationError):
            char.read_noise(path)


def test_missing_ctle_run_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        char.read_ctle_runs(tmp_path)


def test_bench_text_uses_the_signoff_netlist():
    env = {"SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/netlist.spice"}
    lines = char.bench_text(char.CTLE_DECK, env).split("\n")
    assert lines[1:3] == [".include /run/header.spice", ".include /run/netlist.spice"]
    assert not [line for line in lines if line.startswith(".include cells/")]
    text = char.bench_text(char.CHANNEL_DECK, env)
    assert f".include {char.ROOT / 'benches' / 'channel.sp'}" in text


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

GOOD = CASES / "char_params.txt"
MISMATCH = (0.006, -0.004, 0.002, -0.008, 0.005, -0.003)


def case_text():
    lines = ["# Synthetic parameter file; written by case_text() in tests/test_characterise.py",
             "corner     tt", "ui         62.5e-12", "tx_swing   0.4", "tx_edge    20e-12", "levels     -1 -0.35 0.35 1",
             "chan_delay 4.5e-10", f"chan_d     {DIRECT}"]
    for pole, residue in zip(POLES, RESIDUES):
        pole, residue = TWO_PI * pole, TWO_PI * residue
        lines.append(f"chan_pole  {pole.real:.12g} {pole.imag:.12g} {residue.real:.12g} {residue.imag:.12g}")
    for code in range(32):
        fit = char.CtleFit(**dict(CTLE, gdc_db=CTLE["gdc_db"] + code / 8), error_db=0.0)
        lines.append(fit.record(code))
    for code in range(32):
        lines += chain_fit(1 + code / 31).records(code)
    for index in range(6):
        lines.append(f"slicer {index} 0.005 0.118 0.001 {MISMATCH[index]} 0.7e-3 0.002")
    for index in range(6):
        lines.append(f"dac {index} " + " ".join(f"{0.005 * code:.6g}" for code in range(-32, 32)))
    lines += ["clock_to_sample 20e-12", "noise_ctle 1e-3", "jitter_tx 0.3e-12", "jitter_clk 0.3e-12"]
    return "\n".join(lines) + "\n"


def test_case_file_matches_its_generator():
    assert GOOD.read_text() == case_text()


def test_case_file_reads():
    records = char.read_parameters(GOOD)
    assert len(records["ctle"]) == 32 and len(records["dac"]) == 6
    assert records["levels"][0] == [-1, -0.35, 0.35, 1]


def test_written_file_reads_back(tmp_path):
    frequencies, response = synthetic()
    fit = char.fit_ctle(frequencies, response)
    fits = {code: fit for code in range(32)}
    chains = {code: chain_fit(1 + code) for code in range(32)}
    channel_fit = char.ChannelFit(3e-10, 0.05, [complex(-1e10, 0), complex(-2e10, 3e10)],
                                  [complex(5e9, 0), complex(1e9, -2e9)], 0.01, 0.001)
    slicers = [line for line in GOOD.read_text().splitlines()
               if line.split()[:1] in (["slicer"], ["dac"], ["clock_to_sample"])]
    path = char.write_parameters(tmp_path / "p.txt", "tt", channel_fit, fits, chains, slicers, 1e-3)
    records = char.read_parameters(path)
    assert records["chan_delay"][0][0] == pytest.approx(3e-10)
    assert records["chan_pole"][1] == pytest.approx([-2e10, 3e10, 1e9, -2e9])
    assert records["ctle"][29][3] == pytest.approx(CTLE["fz"], rel=1e-3)
    assert records["jitter_tx"][0][0] == pytest.approx(0.3e-12)
    assert records["ctle_d"][7] == pytest.approx([7, 0.02 * 8])
    pair = [row for row in records["ctle_pole"] if row[0] == 7 and row[2] > 0]
    assert pair == [pytest.approx([7, *chains[7].poles[1].real * np.array([1, 0]) + [0, chains[7].poles[1].imag],
                                   chains[7].residues[1].real, chains[7].residues[1].imag])]
    with pytest.raises(char.CharacterisationError):
        char.write_parameters(tmp_path / "q.txt", "tt", channel_fit, fits, dict(list(chains.items())[:31]), slicers,
                              1e-3)


@pytest.mark.parametrize("change", [
    lambda lines: [line for line in lines if not line.startswith("noise_ctle")],
    lambda lines: [line for line in lines if not line.startswith("ctle 17 ")],
    lambda lines: [line for line in lines if not line.startswith("chan_pole")],
    lambda lines: [line.replace(" 1.6 ", " 1.6x ") if line.split()[:2] == ["ctle", "3"] else line for line in lines],
    lambda lines: [line + " 1" if line.startswith("slicer 2") else line for line in lines],
    lambda lines: [line.replace("62.5e-12", "nan") for line in lines],
    lambda lines: lines + ["gain 3"],
    lambda lines: lines + [lines[[l.split()[:1] for l in lines].index(["dac"])]],
    lambda lines: [line for line in lines if line.split()[:2] != ["ctle_d", "17"]],
    lambda lines: [line for line in lines if line.split()[:2] != ["ctle_pole", "17"]],
    lambda lines: lines + [line for line in lines if line.split()[:2] == ["ctle_d", "17"]],
    lambda lines: [line.replace(" -", " ", 1) if line.split()[:2] == ["ctle_pole", "4"] else line for line in lines],
    lambda lines: [line.replace(" -", " -1x", 1) if line.split()[:2] == ["ctle_pole", "4"] else line for line in lines],
    lambda lines: [line.replace(" 4 ", " 32 ", 1) if line.split()[:2] == ["ctle_pole", "4"] else line for line in lines],
    lambda lines: [line.rsplit(" ", 1)[0] if line.split()[:2] == ["ctle_pole", "5"] else line for line in lines],
    lambda lines: [line.replace(" 0 ", " -1 ", 1) if line.split()[:2] == ["ctle_pole", "6"] else line for line in lines],
])
def test_garbled_or_missing_record_fails(tmp_path, change):
    lines = GOOD.read_text().splitlines()
    path = tmp_path / "bad.txt"
    path.write_text("\n".join(change(lines)) + "\n")
    with pytest.raises(ValueError):
        char.read_parameters(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        char.read_parameters(tmp_path / "none.txt")


def test_characterise_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(char.CharacterisationError):
        char.environment()


def test_ctle_fit_refuses_a_garbled_weight():
    frequencies, response = synthetic()
    for weight in (np.zeros(frequencies.size), np.ones(3), np.full(frequencies.size, np.nan)):
        with pytest.raises(ValueError):
            char.fit_ctle(frequencies, response, weight=weight)


def test_chain_pulse_of_exact_fits_has_no_error():
    linear = np.arange(0, 80e9 + 1, 50e6)
    logarithmic = np.geomspace(1e6, 8e10, 300)
    channel_fit = char.ChannelFit(0.45e-9, DIRECT, [TWO_PI * pole for pole in POLES],
                                  [TWO_PI * residue for residue in RESIDUES], 0.0, 0.0)
    fit = char.CtleFit(**CTLE, error_db=0.0)
    ctle = char.com_ctle(logarithmic, **CTLE)
    assert char.chain_pulse_error((linear, known(linear, 0.45e-9)), channel_fit, logarithmic, ctle, fit) < 2e-3
    halved = char.CtleFit(**dict(CTLE, gain=CTLE["gain"] / 2), error_db=0.0)
    assert char.chain_pulse_error((linear, known(linear, 0.45e-9)), channel_fit, logarithmic, ctle, halved) > 0.4


# ------------------------------------------------------------------------------
# CTLE chain as poles and residues
# ------------------------------------------------------------------------------
# K (s + z) / ((s + p1)(s + p2)) with z at 3 GHz, p1 at 18 GHz and p2 at 30 GHz
CHAIN_GAIN  = 2.5
CHAIN_ZERO  = TWO_PI * 3e9
CHAIN_POLES = (TWO_PI * 18e9, TWO_PI * 30e9)


def two_poles_one_zero(frequencies, zero=CHAIN_ZERO):
    s = TWO_PI * 1j * np.asarray(frequencies)
    p1, p2 = CHAIN_POLES
    return CHAIN_GAIN * p1 * p2 / zero * (s + zero) / ((s + p1) * (s + p2))


def chain_fit(scale):
    """A chain of one real pole, one pair and a direct term, its gain set by scale."""
    poles = [complex(-TWO_PI * 20e9, 0), complex(-TWO_PI * 12e9, TWO_PI * 9e9)]
    residues = [complex(TWO_PI * 4e9 * scale, 0), complex(TWO_PI * 3e9 * scale, -TWO_PI * 1.5e9 * scale)]
    return char.ChainFit(poles, residues, 0.02 * scale, 0.0)


def test_chain_fit_recovers_two_poles_and_a_zero():
    frequencies = np.geomspace(1e6, 80e9, 321)
    fit = char.fit_chain(frequencies, two_poles_one_zero(frequencies), pairs=0, reals=2)
    p1, p2 = CHAIN_POLES
    k = CHAIN_GAIN * p1 * p2 / CHAIN_ZERO
    expected = {-p1: k * (CHAIN_ZERO - p1) / (p2 - p1), -p2: k * (CHAIN_ZERO - p2) / (p1 - p2)}
    assert sorted(pole.real for pole in fit.poles) == pytest.approx(sorted(expected), rel=1e-6)
    for pole, residue in zip(fit.poles, fit.residues):
        assert residue.real == pytest.approx(expected[min(expected, key=lambda p: abs(p - pole.real))], rel=1e-6)
    assert fit.direct == pytest.approx(0.0, abs=1e-6)
    assert fit.error_db < 1e-6


def test_chain_fit_of_the_project_order_matches_the_response():
    frequencies = np.geomspace(1e6, 80e9, 321)
    fit = char.fit_chain(frequencies, two_poles_one_zero(frequencies))
    assert fit.error_db < 1e-3
    assert all(pole.real < 0 for pole in fit.poles)
    # a zero twice as high nearly halves the gain at 20 GHz
    other = char.fit_chain(frequencies, two_poles_one_zero(frequencies, 2 * CHAIN_ZERO))
    ratio = abs(other.response([20e9])[0]) / abs(fit.response([20e9])[0])
    assert ratio == pytest.approx(abs(6 + 20j) / abs(3 + 20j) / 2, rel=1e-3)
    assert ratio < 0.55


def test_chain_fit_refuses_a_garbled_response():
    frequencies = np.geomspace(1e6, 80e9, 321)
    response = two_poles_one_zero(frequencies)
    response[40] = np.nan
    with pytest.raises(ValueError):
        char.fit_chain(frequencies, response)
    with pytest.raises(ValueError):
        char.fit_chain(frequencies[:6], response[:6])


def test_fft_pulse_matches_the_direct_sum():
    linear = np.arange(0, 80e9 + 1, 50e6)
    gain = known(linear, 0.45e-9)
    times, wave = char.fft_pulse(linear, gain, 0.2e-9)
    assert times[1] - times[0] == pytest.approx(0.25e-12)
    pick = slice(2400, 3600)
    direct = channel.pulse_response(linear, gain, times[pick], sources.UI, sources.RAMP, 0.2e-9)
    assert np.abs(wave[pick] - direct).max() < 1e-9 * np.abs(direct).max()


def test_chain_comparison_of_exact_fits():
    linear = np.arange(0, 80e9 + 1, 50e6)
    logarithmic = np.geomspace(1e6, 8e10, 400)
    channel_fit = char.ChannelFit(0.45e-9, DIRECT, [TWO_PI * pole for pole in POLES],
                                  [TWO_PI * residue for residue in RESIDUES], 0.0, 0.0)
    measured = two_poles_one_zero(logarithmic)
    exact = char.fit_chain(logarithmic, measured, pairs=0, reals=2)
    error, foot, peak = char.chain_comparison((linear, known(linear, 0.45e-9)), channel_fit, logarithmic, measured,
                                              exact)
    assert error < 2e-4
    assert abs(foot) < 0.05e-12 and abs(peak) <= 0.25e-12

    # a chain with its zero twice as high: larger error, the foot moved
    wrong = char.fit_chain(logarithmic, two_poles_one_zero(logarithmic, 2 * CHAIN_ZERO), pairs=0, reals=2)
    error, foot, _ = char.chain_comparison((linear, known(linear, 0.45e-9)), channel_fit, logarithmic, measured, wrong)
    assert error > 0.05
    assert abs(foot) > 1e-12


def test_main_lobe_runs_from_a_ui_before_half_to_a_ui_after_the_peak():
    t = np.arange(0, 1e-9, 0.25e-12)
    h = np.interp(t, [0, 300e-12, 400e-12, 600e-12, 1e-9], [0, 0, 1, 0, 0])
    lobe = char.main_lobe(t, h)
    assert t[lobe][0] == pytest.approx(350e-12 - char.UI, abs=0.3e-12)
    assert t[lobe][-1] == pytest.approx(400e-12 + char.UI, abs=0.3e-12)
    assert pulse.rising_crossing(t, h, 0.5) == pytest.approx(350e-12)


def test_signed_worst_in_both_orders():
    assert char.signed_worst([0.3e-12, -0.7e-12, 0.5e-12]) == -0.7e-12
    assert char.signed_worst([-0.5e-12, 0.7e-12, -0.3e-12]) == 0.7e-12
    for values in ([], [0.1, np.nan]):
        with pytest.raises(char.CharacterisationError):
            char.signed_worst(values)


# CTLE deck control
# ------------------------------------------------------------------------------

# Stand-in for the CTLE deck's circuit: the HF stage gains 1 + HF code and the
# LF stage 10 + LF code, flat, so every file must hold its own code's gains.
STAND_IN = """* stand-in for the CTLE characterisation deck
.param hb2=1 hb1=1 hb0=1 lb1=0 lb0=1
vtxp  srcp 0    dc 0 ac 0.5
vtxn  srcn 0    dc 0 ac 0.5 180
rtxp  srcp inp  50
rtxn  srcn inn  50
rinp  inp  0    50
rinn  inn  0    50
ehf   hfp  0    inp inn {1 + 4*hb2 + 2*hb1 + hb0}
vhfn  hfn  0    0
elf   o0p  0    hfp hfn {10 + 2*lb1 + lb0}
vo0n  o0n  0    0
"""


def test_ctle_deck_writes_every_code_once(tmp_path):
    text = char.CTLE_DECK.read_text()
    control = text[text.index(".control"):text.index(".endc") + len(".endc")]
    assert control.count("ac dec 40 1e6 8e10") == 2
    (tmp_path / "stand_in.sp").write_text(STAND_IN + control + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", "stand_in.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert len(list(tmp_path.glob("char_ctle_hf_*"))) == 8 and len(list(tmp_path.glob("char_ctle_lf_*"))) == 4

    frequencies, responses, product_error = char.read_ctle_runs(tmp_path)
    assert sorted(responses) == list(range(32))
    for code, response in responses.items():
        assert np.allclose(response, (1 + code // 4) * (10 + code % 4), rtol=1e-9), code
    assert product_error == pytest.approx(0, abs=1e-9)
    assert (tmp_path / "char_ctle_lf_01").read_text() == (tmp_path / "char_ctle_hf_111").read_text()


def blocks_with(**changes):
    from types import SimpleNamespace
    values = dict(channel=SimpleNamespace(error_db=0.6, pulse_error=0.004), ctle={}, chains={}, noise=1e-3,
                  product_error=0.0, com_error=0.001, wide_error=0.3, lobe_error=0.0004, foot_error=0.2e-12,
                  peak_error=-0.1e-12)
    values.update(changes)
    return SimpleNamespace(**values)


def test_check_fits_holds_the_chain_fit_and_not_the_com_form():
    assert char.check_fits(blocks_with()) == []
    assert char.check_fits(blocks_with(com_error=0.03, wide_error=1.1)) == []
    assert len(char.check_fits(blocks_with(foot_error=-0.6e-12))) == 1
    assert len(char.check_fits(blocks_with(foot_error=0.6e-12, lobe_error=0.006))) == 2
    from types import SimpleNamespace
    assert len(char.check_fits(blocks_with(channel=SimpleNamespace(error_db=1.2, pulse_error=0.03)))) == 2


# ------------------------------------------------------------------------------
# Shelf of each LF code
# ------------------------------------------------------------------------------

def shelf(frequencies, gain, gdc2_db, flf, pole=40e9):
    ratio = 10 ** (gdc2_db / 20)
    return gain * (ratio + 1j * frequencies / flf) / (1 + 1j * frequencies / flf) / (1 + 1j * frequencies / pole)


@pytest.mark.parametrize("gdc2_db, flf", [(-2.0, 0.15e9), (-0.5, 0.6e9), (-1.0, 0.05e9)])
def test_shelf_fit_recovers_a_known_shelf(gdc2_db, flf):
    frequencies = np.logspace(6, 10, 161)
    fit = char.fit_shelf(frequencies, shelf(frequencies, 1.3, gdc2_db, flf))
    assert fit.gdc2_db == pytest.approx(gdc2_db, abs=0.02)
    assert fit.flf == pytest.approx(flf, rel=0.03)
    assert fit.gain == pytest.approx(1.3, rel=0.01)


def test_shelf_fit_refuses_a_garbled_response():
    frequencies = np.logspace(6, 10, 161)
    response = shelf(frequencies, 1.3, -2.0, 0.15e9)
    response[40] = np.nan
    with pytest.raises(ValueError):
        char.fit_shelf(frequencies, response)
    with pytest.raises(ValueError):
        char.fit_shelf(frequencies[:100], response[:90])
    with pytest.raises(ValueError):
        char.fit_shelf(np.logspace(10, 11, 50), np.ones(50, dtype=complex))


@pytest.mark.parametrize("gdc_db, fz, fp2", [(-12.0, 15e9, 30e9), (-18.0, 20e9, 60e9)])
def test_hf_stage_fit_recovers_a_known_stage(gdc_db, fz, fp2):
    frequencies = np.logspace(7, 10.7, 149)
    ratio = 10 ** (gdc_db / 20)
    response = 2.5 * (ratio + 1j * frequencies / fz) / ((1 + 1j * frequencies / fz) * (1 + 1j * frequencies / fp2))
    fit = char.fit_hf_stage(frequencies, response * np.exp(-2j * np.pi * frequencies * 3e-12))
    assert fit.gdc_db == pytest.approx(gdc_db, abs=0.05)
    assert fit.fz == pytest.approx(fz, rel=0.02) and fit.fp1 == fit.fz
    assert fit.fp2 == pytest.approx(fp2, rel=0.03)


def test_hf_stage_fit_refuses_a_garbled_response():
    frequencies = np.logspace(7, 10.7, 149)
    response = np.ones(149, dtype=complex)
    response[3] = np.inf
    with pytest.raises(ValueError):
        char.fit_hf_stage(frequencies, response)
    with pytest.raises(ValueError):
        char.fit_hf_stage(frequencies, response[:100])


def test_figures_give_each_code_its_own_stage_fit():
    fits = {code: char.CtleFit(**CTLE, error_db=0.0) for code in range(32)}
    channel_fit = char.ChannelFit(3e-10, 0.05, [complex(-1e10, 0)], [complex(1e10, 0)], 0.1, 0.001)
    chains = {code: SimpleNamespace(error_db=0.1) for code in range(32)}
    shelves = {lf: char.ShelfFit(1.2, -0.5 * lf, (0.1 + 0.01 * lf) * 1e9, 0.01) for lf in (3, 0, 2, 1)}
    stages = {hf: char.CtleFit(1.0, -10.0 - hf, (10 + hf) * 1e9, (10 + hf) * 1e9, 40e9, 0.0, 1.0, 0.1) for hf in (7, 0, 3, 1, 2, 6, 5, 4)}
    blocks = char.Blocks(channel_fit, fits, chains, 1e-3, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, shelves, stages)
    values = char.figures(blocks)
    for lf in range(4):
        assert values[f"ctle_lf{lf}_gdc2_db"] == pytest.approx(-0.5 * lf)
        assert values[f"ctle_lf{lf}_flf_ghz"] == pytest.approx(0.1 + 0.01 * lf)
    for hf in range(8):
        assert values[f"ctle_hf{hf}_fz_ghz"] == pytest.approx(10 + hf)
        assert values[f"ctle_hf{hf}_gdc_db"] == pytest.approx(-10.0 - hf)
