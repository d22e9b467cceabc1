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
# Slicer clock delay
# ------------------------------------------------------------------------------

def test_slicer_clock_delay_is_source_to_next_arrival():
    time_axis = np.arange(0, 3e-9, 0.5e-12)
    source = np.sin(2 * np.pi * 8e9 * time_axis)
    arrival = np.sin(2 * np.pi * 8e9 * (time_axis - 37e-12))
    assert lane.slicer_clock_delay(time_axis, source, arrival) == pytest.approx(37e-12, abs=0.2e-12)
    # a delay past one period folds back into it
    late = np.sin(2 * np.pi * 8e9 * (time_axis - 162e-12))
    assert lane.slicer_clock_delay(time_axis, source, late) == pytest.approx(37e-12, abs=0.2e-12)


def test_slicer_clock_delay_refuses_a_dead_clock():
    time_axis = np.arange(0, 3e-9, 0.5e-12)
    source = np.sin(2 * np.pi * 8e9 * time_axis)
    with pytest.raises((SystemExit, ValueError)):
        lane.slicer_clock_delay(time_axis, source, np.where(time_axis < 0.5e-9, source, 0.3))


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
        lane.run(env, tmp_path, {"hf": 7, "lf": 1, "thr": [0] * 6, "ped": "yes"})
    with pytest.raises(SystemExit):
        lane.run({key: value for key, value in env.items() if key != "SIGNOFF_VDD"}, tmp_path)
    with pytest.raises(SystemExit):
        lane.run(dict(env, SIGNOFF_VCC="high"), tmp_path)
    assert not list(tmp_path.glob("*.sp"))


# ------------------------------------------------------------------------------
# Start-up ramp
# ------------------------------------------------------------------------------

def pwl_corners(line):
    values = line.split("pwl(", 1)[1].rstrip(")").split()
    return [(float(time), value) for time, value in zip(values[0::2], values[1::2])]


def test_reference_current_rises_after_the_supplies():
    lines = lane.supply_lines(["bias"], ramp=True)
    supply = pwl_corners(next(line for line in lines if line.startswith("vvcc ")))
    current = pwl_corners(next(line for line in lines if line.startswith("iiref ")))
    assert supply[-1] == (lane.RAMP, "{vcc}")
    assert [time for time, _ in current] == pytest.approx([0.0, lane.RAMP, 2 * lane.RAMP])
    assert [value for _, value in current] == ["0", "0", "500u"]


def test_reference_current_is_steady_without_the_ramp():
    lines = lane.supply_lines(["bias"], ramp=False)
    assert "iiref vcc_bias iref 500u" in lines
