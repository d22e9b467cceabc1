# ==============================================================================
# test_lane.py    sampling phase and word capture of the lane bench
# ==============================================================================

from types import SimpleNamespace

import numpy as np
import pytest

from hurdlerx import checker, lane, prbs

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
    # sin^2 passes 0.2 % of the peak 2.848 ps after the foot, between grid points
    assert ts == pytest.approx(1e-9 + 2.848e-12 + UI, abs=0.02e-12)
    assert peak_time == pytest.approx(1.1e-9, abs=1e-12)
    assert peak == pytest.approx(0.2, rel=1e-3)


def test_sampling_time_later_for_a_higher_fraction():
    time_axis, response = raised_pulse(1e-9)
    early, _, _ = lane.sampling_time(time_axis, response, 0.001)
    late, _, _ = lane.sampling_time(time_axis, response, 0.005)
    assert early < late
    # 2.014 ps and 4.505 ps after the foot
    assert late - early == pytest.approx(2.491e-12, abs=0.03e-12)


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


def settling_words(start, count, flipped=None):
    """Branch words of stream (0, msb, 0) from stream bit start on, one bit flipped if asked."""
    bits = checker.expected(prbs.pattern(), lane.BRANCH_KEY, 11, 1, start, 8 * count)
    if flipped is not None:
        bits[flipped] ^= 1
    return bits.reshape(count, 8)


def test_branch_drops_a_word_from_before_the_window():
    alignment = SimpleNamespace(n0=11, rotation=1)
    words = settling_words(-6, 3, flipped=1)
    result, dropped = lane.check_branch(prbs.pattern(), alignment, words, 23)
    assert dropped == 1
    assert (result.errors, result.bits) == (0, 16)


def test_branch_counts_an_error_inside_the_window():
    alignment = SimpleNamespace(n0=11, rotation=1)
    words = settling_words(2, 2, flipped=12)
    result, dropped = lane.check_branch(prbs.pattern(), alignment, words, 23)
    assert dropped == 0
    assert (result.errors, result.bits) == (1, 16)


def test_branch_refuses_words_all_before_the_window():
    alignment = SimpleNamespace(n0=11, rotation=1)
    with pytest.raises(SystemExit):
        lane.check_branch(prbs.pattern(), alignment, settling_words(-14, 1), 23)


# ------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------

def code_levels(lines):
    levels = {}
    for line in lines:
        name, node, ground, value = line.split()
        assert name == "v" + node and ground == "0"
        levels[node] = value
    return levels


def test_stand_in_codes_are_the_default():
    levels = code_levels(lane.code_lines())
    assert [levels[f"hf{bit}"] for bit in range(3)] == ["{vdd}"] * 3
    assert [levels[f"lf{bit}"] for bit in range(2)] == ["{vdd}", "0"]
    assert all(levels[f"th{p}{k}_{bit}"] == "0" for p in (0, 1) for k in range(3) for bit in range(6))
    assert levels["ped"] == "{vdd}"


def test_each_slicer_gets_its_own_bus():
    codes = {"hf": 2, "lf": 3, "thr": [1, -1, 31, -32, 5, -6], "ped": False}
    levels = code_levels(lane.code_lines(codes))
    words = {}
    for slicer in range(6):
        bus = f"th{slicer // 3}{slicer % 3}"
        words[slicer] = sum(1 << bit for bit in range(6) if levels[f"{bus}_{bit}"] == "{vdd}")
    # two's complement, bit 5 the sign
    assert words == {0: 0b000001, 1: 0b111111, 2: 0b011111, 3: 0b100000, 4: 0b000101, 5: 0b111010}
    assert [levels[f"hf{bit}"] for bit in range(3)] == ["0", "{vdd}", "0"]
    assert [levels[f"lf{bit}"] for bit in range(2)] == ["{vdd}", "{vdd}"]
    assert levels["ped"] == "0"
    assert len([node for node in levels if node.startswith("th")]) == 36


def test_reset_holds_the_lf_bits_high_until_release():
    codes = {"hf": 0, "lf": 2, "thr": [0] * 6, "ped": True}
    lines = {line.split()[0]: line for line in lane.code_lines(codes, reset=True)}
    release = lane.RESET_RELEASE
    assert lines["vlf0"] == f"vlf0 lf0 0 pwl(0 {{vdd}} {release} {{vdd}} {release + lane.RESET_EDGE} 0)"
    assert lines["vlf1"] == "vlf1 lf1 0 {vdd}"
    assert [lines[f"vhf{bit}"] for bit in range(3)] == [f"vhf{bit} hf{bit} 0 0" for bit in range(3)]
    assert lane.code_lines(codes) == [line for line in lane.code_lines(codes, reset=False)]
    assert "pwl" not in " ".join(lane.code_lines(codes))


def test_slicer_buses_match_the_front_netlist():
    text = (lane.ROOT / "assemblies" / "lane_front.sp").read_text()
    for slicer in range(6):
        p, k = divmod(slicer, 3)
        line = next(line for line in text.splitlines() if line.startswith(f"xs{p}{k} "))
        assert line.split()[7:13] == [f"th{p}{k}_{bit}" for bit in range(5, -1, -1)]


@pytest.mark.parametrize("codes", [
    {"hf": 8, "lf": 1, "thr": [0] * 6, "ped": True},
    {"hf": -1, "lf": 1, "thr": [0] * 6, "ped": True},
    {"hf": 7, "lf": 4, "thr": [0] * 6, "ped": True},
    {"hf": 7, "lf": 1, "thr": [0] * 5, "ped": True},
    {"hf": 7, "lf": 1, "thr": [0, 0, 0, 0, 0, 32], "ped": True},
    {"hf": 7, "lf": 1, "thr": [-33, 0, 0, 0, 0, 0], "ped": True},
    {"hf": 7, "lf": 1, "thr": [0.5, 0, 0, 0, 0, 0], "ped": True},
    {"hf": 7, "lf": 1, "thr": [0] * 6, "ped": 1},
    {"hf": 7, "lf": 1, "thr": [0] * 6},
    {"hf": 7, "lf": 1, "thr": [0] * 6, "ped": True, "mute": False},
    {"hf": True, "lf": 1, "thr": [0] * 6, "ped": True},
    "7 1",
])
def test_bad_codes_are_refused(codes):
    with pytest.raises(ValueError):
        lane.code_lines(codes)


# ------------------------------------------------------------------------------
# Clock phase and slicer clock delay
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset, delay, to_sample, phase", [
    (140e-12, 37e-12, -12.9e-12, 115.9e-12),    # samples before the pins cross, so the clock comes later
    (140e-12, 37e-12, 5e-12, 98e-12),           # samples after the pins cross
    (20e-12, 50e-12, -12.9e-12, 107.9e-12),     # wraps into the next period
    (300e-12, 37e-12, -12.9e-12, 25.9e-12),     # a whole period less
])
def test_clock_phase_puts_the_sampling_instant_at_ts(offset, delay, to_sample, phase):
    assert lane.clock_phase(offset, delay, to_sample) == pytest.approx(phase, abs=1e-16)
    # source crossing + delay + clock_to_sample lands on ts modulo one clock period
    instant = phase + delay + to_sample
    assert np.mod(instant - offset + 1e-15, 2 * UI) == pytest.approx(1e-15, abs=1e-16)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), None, "12"])
def test_clock_phase_refuses_a_garbled_time(bad):
    with pytest.raises(SystemExit):
        lane.clock_phase(140e-12, 37e-12, bad)


def test_clock_delay_from_whole_periods_to_the_arrival():
    time_axis = np.arange(0, lane.CLOCK_STOP, 0.5e-12)
    arrival = np.sin(2 * np.pi * 8e9 * (time_axis - 37e-12))
    assert lane.clock_delay_from(time_axis, arrival) == pytest.approx(37e-12, abs=0.05e-12)
    # a delay past one period folds back into it, and one near a whole period is not split
    late = np.sin(2 * np.pi * 8e9 * (time_axis - 162e-12))
    assert lane.clock_delay_from(time_axis, late) == pytest.approx(37e-12, abs=0.05e-12)
    near = np.sin(2 * np.pi * 8e9 * (time_axis - 124.9e-12))
    assert lane.clock_delay_from(time_axis, near) == pytest.approx(124.9e-12, abs=0.05e-12)


def test_clock_delay_refuses_a_dead_or_wandering_clock():
    time_axis = np.arange(0, lane.CLOCK_STOP, 0.5e-12)
    with pytest.raises(SystemExit):
        lane.clock_delay_from(time_axis, np.full_like(time_axis, 0.3))
    wandering = np.sin(2 * np.pi * 8.1e9 * time_axis)
    with pytest.raises(SystemExit):
        lane.clock_delay_from(time_axis, wandering)


# ------------------------------------------------------------------------------
# Small-signal pulse
# ------------------------------------------------------------------------------

def ramp_response(time_axis, tau):
    """Single-pole output for a unit-slope ramp starting at zero."""
    time_axis = np.maximum(time_axis, 0.0)
    return time_axis - tau + tau * np.exp(-time_axis / tau)


def single_pole_pulse(time_axis, tau, start, width, ramp):
    edges = ((start - ramp / 2, 1), (start + ramp / 2, -1), (start + width - ramp / 2, -1), (start + width + ramp / 2, 1))
    return sum(sign * ramp_response(time_axis - edge, tau) for edge, sign in edges) / ramp


def test_transient_pulse_of_a_single_pole():
    frequencies = np.linspace(0, 400e9, 8001)
    pole = 5e9
    tau = 1 / (2 * np.pi * pole)
    gain = 0.5 / (1 + 1j * frequencies / pole)
    time_axis, response = lane.transient_pulse(frequencies, gain, 2e-9)
    assert time_axis[1] - time_axis[0] == pytest.approx(0.25e-12, rel=1e-9)
    assert time_axis[-1] == pytest.approx(20e-9, abs=0.5e-12)
    expected = 0.5 * single_pole_pulse(time_axis, tau, 2e-9, UI, lane.sources.RAMP)
    assert np.abs(response - expected).max() < 2e-4 * expected.max()
    # the foot crossing sits where the known pulse puts it
    foot = lane.pulse.rising_crossing(time_axis, expected, 0.002)
    assert lane.pulse.rising_crossing(time_axis, response, 0.002) == pytest.approx(foot, abs=0.1e-12)


def test_transient_pulse_moves_with_its_start():
    frequencies = np.linspace(0, 80e9, 1601)
    gain = 1 / (1 + 1j * frequencies / 10e9)
    time_axis, early = lane.transient_pulse(frequencies, gain, 1e-9)
    _, late = lane.transient_pulse(frequencies, gain, 1.5e-9)
    shift = lane.pulse.rising_crossing(time_axis, late, 0.002) - lane.pulse.rising_crossing(time_axis, early, 0.002)
    assert shift == pytest.approx(0.5e-9, abs=0.05e-12)


@pytest.mark.parametrize("frequencies, gain", [
    (np.linspace(50e6, 80e9, 1600), np.ones(1600)),              # not from 0 Hz
    (np.geomspace(1, 80e9, 1601) - 1, np.ones(1601)),            # not in equal steps
    (np.linspace(0, 80e9, 1601), np.full(1601, np.nan)),         # garbled gain
    (np.linspace(0, 80e9, 1601), np.ones(1600)),                 # lengths differ
    (np.linspace(0, 4e12, 1601), np.ones(1601)),                 # past the grid's reach
])
def test_transient_pulse_refuses_bad_ac_data(frequencies, gain):
    with pytest.raises(ValueError):
        lane.transient_pulse(frequencies, gain, 2e-9)


def test_front_parts_leave_out_the_named_blocks(tmp_path):
    path = lane.front_parts(lane.CLOCK_PARTS, tmp_path, "front_ac")
    instances = [line.split()[0] for line in path.read_text().split("\n") if line.startswith("x")]
    assert "xckin" not in instances and "xtree" not in instances
    assert {"xhf", "xlf", "xs00", "xs12", "xterm", "xwc0p"} <= set(instances)
    clock = lane.front_parts(lane.DATA_PARTS, tmp_path, "front_clock")
    instances = [line.split()[0] for line in clock.read_text().split("\n") if line.startswith("x")]
    assert {"xckin", "xtree", "xs00", "xs12", "xwout0p"} <= set(instances)
    assert not {"xhf", "xlf", "xterm", "xpadp"} & set(instances)


# ------------------------------------------------------------------------------
# Divider start
# ------------------------------------------------------------------------------

def test_divider_start_sets_both_toggles():
    lines = lane.divider_start((1, 0), 1.2)
    assert lines == [
        ".ic v(xcdiv.xt500.net5)=1.2 v(xcdiv.xt500.net2)=0 v(xcdiv.xt500.net6)=1.2 v(xcdiv.xt500.net4)=0",
        ".ic v(xcdiv.xt250.net5)=0 v(xcdiv.xt250.net2)=1.2 v(xcdiv.xt250.net6)=0 v(xcdiv.xt250.net4)=1.2",
    ]


@pytest.mark.parametrize("state", [(1,), (0, 1, 0), (2, 0), (True, 0), ("1", 0)])
def test_divider_start_refuses_a_garbled_state(state):
    with pytest.raises(ValueError):
        lane.divider_start(state, 1.2)


# ------------------------------------------------------------------------------
# Run profile and progress
# ------------------------------------------------------------------------------

RUSAGE = """Total elapsed time (seconds) = 812.5 
Subckt and Param expansion time = 0.31
Transient iterations = 91234
Circuit Equations = 3480
Transient timepoints = 41234
Accepted timepoints = 40012
Rejected timepoints = 1222
Transient analysis time = 799.25
Transient load time = 601.5
"""


def test_run_profile_reads_rusage():
    profile = lane.run_profile("Reference value :  1.0e-09\n" + RUSAGE)
    assert profile == {"points": 40012, "rejected": 1222, "iterations": 91234, "equations": 3480,
                       "analysis_s": 799.25, "load_s": 601.5, "parse_s": 0.31, "elapsed_s": 812.5}


def test_run_profile_skips_missing_and_garbled_lines():
    profile = lane.run_profile("Accepted timepoints = many\nRejected timepoints = 7\n")
    assert profile == {"rejected": 7}


def test_progress_reports_each_tenth_of_the_run(capsys):
    progress = lane.Progress("lane", 10e-9)
    for reached in (None, 0.5e-9, 1.2e-9, 1.3e-9, 4.1e-9, 9.9e-9):
        progress.update(reached)
    reports = capsys.readouterr().err.strip().split("\n")
    reached = [report.split(" at ")[1].split(" of ")[0] for report in reports]
    assert reached == ["1.20", "4.10", "9.90"]
    assert all(report.startswith("lane: lane at ") for report in reports)


def test_progress_ignores_nan(capsys):
    progress = lane.Progress("pulse", 4e-9)
    progress.update(float("nan"))
    progress.update(2e-9)
    assert capsys.readouterr().err.count("pulse at 2.00 of 4.00 ns") == 1


# ------------------------------------------------------------------------------
# Runs outside signoff
# ------------------------------------------------------------------------------

def test_corner_environment_refuses_an_unknown_corner(tmp_path):
    with pytest.raises(SystemExit):
        lane.corner_environment("nokit", tmp_path)


def test_corner_environment_of_the_fast_corner(tmp_path):
    env = lane.corner_environment("fast", tmp_path / "fast")
    assert (env["SIGNOFF_VCC"], env["SIGNOFF_VDD"], env["SIGNOFF_CORNER"]) == ("2.625", "1.26", "fast")
    header = (tmp_path / "fast" / "header.spice").read_text()
    assert "mos_ff" in header and ".temp -20" in header
    assert "set num_threads=1" in (tmp_path / "fast" / ".spiceinit").read_text()


def test_run_refuses_bad_codes_and_env_before_any_simulation(tmp_path):
    env = {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_VCC": "2.5", "SIGNOFF_VDD": "1.2"}
    with pytest.raises(ValueError):
        lane.run(env, tmp_path, {"hf": 7, "lf": 1, "thr": [0] * 6, "ped": "yes"}, -12.9e-12)
    with pytest.raises(SystemExit):
        lane.run({key: value for key, value in env.items() if key != "SIGNOFF_VDD"}, tmp_path, None, -12.9e-12)
    with pytest.raises(SystemExit):
        lane.run(dict(env, SIGNOFF_VCC="high"), tmp_path, None, -12.9e-12)
    for bad in (float("nan"), None, "-12.9", 1e-9):
        with pytest.raises(SystemExit):
            lane.run(env, tmp_path, None, bad)
    assert not list(tmp_path.glob("*.sp"))


def test_pulse_file_keeps_corner_and_instants(tmp_path):
    time_axis = np.arange(0, 10e-12, 0.25e-12)
    response = np.sin(time_axis / 3e-12)
    path = tmp_path / "pulse.txt"
    lane.write_pulse(path, {"SIGNOFF_CORNER": "slow_cold"}, time_axis, response, 2.0e-9 + 0.1e-12, 2.0e-9)
    t, h, ts, start, corner = lane.read_pulse(path)
    assert corner == "slow_cold"
    assert (ts, start) == (2.0e-9 + 0.1e-12, 2.0e-9)
    assert np.array_equal(t, time_axis) and np.array_equal(h, response)


def test_pulse_file_without_corner_or_garbled_fails(tmp_path):
    with pytest.raises(SystemExit):
        lane.write_pulse(tmp_path / "pulse.txt", {}, np.zeros(3), np.zeros(3), 0.0, 0.0)
    path = tmp_path / "pulse.txt"
    path.write_text("# ts 1e-9\n# pulse_start 0\n0 1\n1e-12 2\n")
    with pytest.raises(ValueError):
        lane.read_pulse(path)
    path.write_text("# corner tt\n# ts 1e-9\n# pulse_start 0\n0 1\n1e-12 two\n")
    with pytest.raises(ValueError):
        lane.read_pulse(path)


# ------------------------------------------------------------------------------
# Error path and interpolator code
# ------------------------------------------------------------------------------

def test_error_codes_half_a_level_above_the_upper_threshold():
    # phase 0: t1 -1, t2 -10, level spacing 23.6 - 9 codes, dLev at -10 + 7.3
    # phase 1: t1 -2, t2 -8, spacing 23.6 - 6 codes, dLev at -8 + 8.8
    assert lane.error_codes([9, -1, -10, 7, -2, -8]) == [-3, 1]
    assert lane.error_codes([0, 0, 31, 0, 31, -32]) == [31, -32]


def test_pi_lines_hold_the_bus_of_the_code():
    lines = lane.pi_lines(16)
    assert len(lines) == 34
    high = {line.split()[1] for line in lines if "{vdd}" in line}
    assert high == {f"pt{index}" for index in range(16)}


def error_waveforms(samples, times):
    time_axis = np.linspace(0, times[-1] + 1e-9, 4001)
    data = {"time": time_axis}
    for phase in (0, 1):
        level = np.interp(time_axis, times, np.where(samples[phase], 0.25, -0.25), left=-0.25, right=-0.25)
        data[f"v(err{phase}p)"] = 2.3 + level / 2
        data[f"v(err{phase}n)"] = 2.3 - level / 2
    return data


def test_error_path_counts_high_samples_below_the_top_level():
    times = np.arange(1, 9) * 0.5e-9
    msb = np.array([1, 1, 0, 0, 1, 1, 0, 1])
    lsb = np.array([0, 0, 1, 0, 1, 0, 0, 0])
    streams = {(phase, "msb", 0): msb for phase in (0, 1)}
    streams.update({(phase, "lsb", 0): lsb for phase in (0, 1)})
    top = (msb == 1) & (lsb == 0)
    right = [top & (np.arange(8) % 2 == 0), top & (np.arange(8) % 2 == 0)]
    bits, wrong, share = lane.error_path(error_waveforms(right, times), times, streams)
    assert (bits, wrong) == (16, 0)
    assert share == pytest.approx(2 / 8)

    # one level-2 symbol of phase 1 and one level-0 symbol of phase 0 read high
    bad = [right[0].copy(), right[1].copy()]
    bad[0][3] = True
    bad[1][4] = True
    assert lane.error_path(error_waveforms(bad, times), times, streams)[1] == 2


def test_error_path_without_a_top_level_symbol_fails():
    times = np.arange(1, 5) * 0.5e-9
    zeros = np.zeros(4, dtype=int)
    streams = {(phase, name, 0): zeros for phase in (0, 1) for name in ("msb", "lsb")}
    with pytest.raises(SystemExit):
        lane.error_path(error_waveforms([zeros.astype(bool)] * 2, times), times, streams)
