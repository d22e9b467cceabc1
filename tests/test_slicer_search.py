# ==============================================================================
# test_slicer_search.py    trim search, crossings and the slicer bench figures
# ==============================================================================

import re

import numpy as np
import pytest

from hurdlerx import slicer_bench, slicer_search as search

LSB = 5e-3


def thresholds(offset, lsb=LSB):
    return {code: offset + lsb * code for code in range(-32, 32)}


def search_log(offsets, level=0.0, gain=3.0, final=None):
    """A log as the trim deck prints it, for slicers with the given offsets at one input level."""
    lines = []
    words = [0] * 6
    for bit in range(5, -1, -1):
        for index in range(6):
            tag = search.name(index)
            trial = words[index] + (1 << bit)
            master = gain * (level - (offsets[index] + LSB * (trial - 32)))
            lines += [f"search_{bit}_{tag}_master = {master}", f"search_{bit}_{tag}_code = {trial - 32}",
                      f"search_{bit}_{tag}_high = {int(master > 0)}"]
            if master > 0:
                words[index] = trial
    for index in range(6):
        code = words[index] - 32 if final is None else final
        lines.append(f"search_code_{search.name(index)} = {code}")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Codes and the binary search
# ------------------------------------------------------------------------------

def test_code_bits_twos_complement():
    assert search.code_bits(0) == [0] * 6
    assert search.code_bits(-1) == [1] * 6
    assert search.code_bits(-32) == [1, 0, 0, 0, 0, 0]
    assert search.code_bits(31) == [0, 1, 1, 1, 1, 1]
    with pytest.raises(ValueError):
        search.code_bits(32)


@pytest.mark.parametrize("answer", [-32, -17, -1, 0, 1, 12, 30, 31])
def test_binary_search_finds_the_highest_high_code(answer):
    code, trials = search.binary_search(lambda trial: trial <= answer)
    assert code == answer
    assert len(trials) == 6
    assert trials[0][0] == 0


def test_binary_search_below_range_ends_at_minus_32():
    code, _ = search.binary_search(lambda trial: False)
    assert code == -32


def test_nearest_code_in_both_orders():
    assert search.nearest_code(3, -1e-3, 4, 4e-3, 0.0) == (3, -1e-3)
    assert search.nearest_code(3, -4e-3, 4, 1e-3, 0.0) == (4, 1e-3)


def test_nearest_code_out_of_range_fails():
    with pytest.raises(search.MeasureError):
        search.nearest_code(3, 1e-3, 4, 6e-3, 0.0)
    with pytest.raises(search.MeasureError):
        search.nearest_code(3, -1e-3, 5, 4e-3, 0.0)


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def test_rising_crossing_known_answer():
    x = np.linspace(-1, 1, 21)
    assert search.rising_crossing(x, 4 * (x - 0.33)) == pytest.approx(0.33, abs=1e-12)


def test_rising_crossing_with_swapped_sign_fails():
    x = np.linspace(-1, 1, 21)
    with pytest.raises(search.MeasureError, match="swapped"):
        search.rising_crossing(x, -(x - 0.33))


@pytest.mark.parametrize("values", [np.full(5, 1.0), np.array([-1, 1, -1, 1, 1.0]), np.array([-1, np.nan, 1, 1, 1.0])])
def test_rising_crossing_missing_double_or_garbled_fails(values):
    with pytest.raises(search.MeasureError):
        search.rising_crossing(np.arange(5.0), values)


def test_threshold_reads_the_pins_at_the_balance():
    sweep = np.linspace(-1, 1, 41)
    data = {"v-sweep": sweep, "in1": 0.02 * sweep + 1e-3, "m11": 3 * (0.02 * sweep + 1e-3 - 4e-3)}
    assert search.threshold(data, 4) == pytest.approx(4e-3, abs=1e-9)
    assert search.input_at_zero(data, 1) == pytest.approx(1e-3)


# ------------------------------------------------------------------------------
# Printed figures and the replayed search
# ------------------------------------------------------------------------------

def test_figures_missing_or_garbled_fail():
    assert search.figures("a = 1.5\nb = -2", ["a", "b"]) == {"a": 1.5, "b": -2.0}
    with pytest.raises(search.MeasureError):
        search.figures("a = 1.5", ["a", "b"])
    with pytest.raises(search.MeasureError):
        search.figures("a = 1.5x\nb = 2", ["a", "b"])
    with pytest.raises(search.MeasureError):
        search.figures("a = nan\nb = 2", ["a", "b"])


def test_search_result_replays_the_rule():
    offsets = [-9.6e-3, 0.4e-3, -0.1e-3, -12e-3, 0.2e-3, 11.3e-3]
    found = search.search_result(search_log(offsets))
    for (code, tried), offset in zip(found, offsets):
        assert offset + LSB * code <= 0 < offset + LSB * (code + 1)
        assert code in tried and code + 1 in tried


def test_search_result_with_a_wrong_final_code_fails():
    with pytest.raises(search.MeasureError, match="rule gives"):
        search.search_result(search_log([1e-3] * 6, final=5))


def test_search_result_with_a_missing_step_fails():
    log = "\n".join(line for line in search_log([1e-3] * 6).split("\n") if not line.startswith("search_2_01_high"))
    with pytest.raises(search.MeasureError):
        search.search_result(log)


# ------------------------------------------------------------------------------
# Trim and the bench's worst figures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [-12.3e-3, -2.2e-3, 0.7e-3, 7.4e-3])
def test_trim_leaves_the_nearest_residual(offset):
    gain = 3.2
    code, tried = search.search_result(search_log([offset] * 6, gain=gain))[0]
    trimmed_code, residual = slicer_bench.trim(code, tried, gain, "00")
    expected = min((offset + LSB * step for step in (code, code + 1)), key=abs)
    assert residual == pytest.approx(expected, abs=1e-12)
    assert abs(residual) <= LSB / 2 + 1e-12
    assert trimmed_code in (code, code + 1)


def test_trim_with_a_halved_gain_reads_double():
    code, tried = search.search_result(search_log([1.2e-3] * 6, gain=3.0))[0]
    _, right = slicer_bench.trim(code, tried, 3.0, "00")
    _, wrong = slicer_bench.trim(code, tried, 1.5, "00")
    assert wrong == pytest.approx(2 * right)


def test_trim_at_the_range_end_fails():
    code, tried = search.search_result(search_log([-200e-3] * 6))[0]
    assert code == 31
    with pytest.raises(search.MeasureError):
        slicer_bench.trim(code, tried, 3.0, "00")


def result_with(untrimmed, trimmed):
    slicers = [{"untrimmed": u, "untrimmed_pins": u, "trimmed": t, "trimmed_pins": t, "trim": 0, "gain": 3.0}
               for u, t in zip(untrimmed, trimmed)]
    return {"rest_input": [0.0, 0.0], "slicers": slicers}


@pytest.mark.parametrize("order", [1, -1])
def test_report_takes_the_worst_magnitude_in_both_orders(order):
    untrimmed = [3e-3, -15e-3, 9e-3, 1e-3, -2e-3, 4e-3][::order]
    trimmed = [1e-3, 2e-3, -2.4e-3, 0.5e-3, -1e-3, 0.2e-3][::order]
    lines = dict(line.split(" = ") for line in slicer_bench.report(result_with(untrimmed, trimmed)))
    assert float(lines["offset_untrimmed_mv"]) == pytest.approx(15.0)
    assert float(lines["offset_trimmed_mv"]) == pytest.approx(2.4)


# ------------------------------------------------------------------------------
# Operating-point guesses of the bench deck
# ------------------------------------------------------------------------------

def guesses(lines):
    found = {}
    for line in lines:
        if line.startswith(".nodeset"):
            for node, value in re.findall(r"v\(([^)]+)\)=(\S+)", line):
                found[node] = float(value)
    return found


def test_every_slicer_and_decoder_gets_its_start_guesses():
    found = guesses(search.front_lines(2.5, vdd=1.2))
    for index in range(6):
        tag = search.name(index)
        for node in ("xdac.dref", "xdac.nref", "xdac.eref", "xdac.vcas", "xdac.sump", "xdac.sumn", "pcas", "cup", "cdn"):
            assert f"xs{tag}.{node}" in found
    for phase in (0, 1):
        for node, _ in search.DECODER_START:
            assert f"xdec{phase}.{node}" in found
    assert found["xs00.xdac.dref"] == pytest.approx(0.6)
    assert {"vbt", "iref", "xbias.eref"} <= set(found)


def test_pedestal_guesses_follow_the_pedestal_state():
    off = guesses(search.front_lines(2.5))
    on = guesses(search.front_lines(2.5, pedestal=True))
    assert on["xs02.cup"] < off["xs02.cup"]
    assert on["xs00.cdn"] < off["xs00.cdn"]
    assert on["xs01.cup"] == off["xs01.cup"]


def test_start_levels_follow_the_supplies_and_the_temperature():
    room = dict(search.start_levels(2.5, 1.2))
    hot = dict(search.start_levels(2.375, 1.14, temp=110))
    assert room["vbt"] == pytest.approx(0.962)
    assert room["clockhigh"] - room["clocklow"] == pytest.approx(0.25)
    assert room["xs00.mtail"] == pytest.approx(2.5 - 2 * 0.85 - 0.03)
    assert room["vbt"] - hot["vbt"] == pytest.approx(83 * 1.7e-3)
    assert room["xs12.mn"] - hot["xs12.mn"] == pytest.approx(0.125)
    assert room["xs00.xdac.dref"] - hot["xs00.xdac.dref"] == pytest.approx(0.06)


def test_start_levels_cover_every_slicer_once():
    levels = search.start_levels(2.5, 1.2)
    names = [node for node, _ in levels]
    assert len(names) == len(set(names))
    for index in range(6):
        tag = search.name(index)
        for node in ("mp", "mn", "mhold", "mtail", "sdat", "stail", "pcas", "cup", "cdn", "xdac.vcas"):
            assert f"xs{tag}.{node}" in names
        assert f"c{tag}p" in names


def test_clocked_decks_leave_the_clock_nodes_free():
    names = {node for node, _ in search.start_levels(2.5, 1.2, clocks="clocked")}
    assert "clockhigh" not in names
    assert "c00p" not in names and "xs00.mtail" not in names
    assert "xs00.mp" in names


def test_mute_shorts_the_ctle_input():
    muted = search.front_lines(2.5)
    running = search.front_lines(2.5, mute=False)
    assert "xshort corep coren mute vcc vss input_short" in muted
    assert "vmute mute 0 {vdd}" in muted
    assert "vmute mute 0 {0}" in running
    assert not [line for line in muted if line.startswith("xlf ") and " mute " in line]


def test_pedestal_switches_are_left_free():
    names = {node for node, _ in search.start_levels(2.5, 1.2, pedestal=True)}
    assert not names & {"xs02.bup", "xs02.eup", "xs02.upbar", "xs00.prep", "xs00.ptail"}


def test_garbled_supply_fails():
    with pytest.raises(ValueError):
        search.start_levels(-2.5, 1.2)


def test_nodeset_lines_carry_every_level():
    levels = [(f"n{index}", 0.1 * index) for index in range(19)]
    lines = search.nodeset_lines(levels, per_line=8)
    assert len(lines) == 3
    assert guesses(lines) == pytest.approx({node: value for node, value in levels})


# ------------------------------------------------------------------------------
# Trim search deck
# ------------------------------------------------------------------------------

def test_sweep_index_of_zero():
    assert search.sweep_index(search.PROBE_SWEEP) == 160
    assert search.sweep_index((-1.0, 1.0, 0.5)) == 2
    with pytest.raises(ValueError):
        search.sweep_index((-1.0, 1.0, 0.3))
    with pytest.raises(ValueError):
        search.sweep_index((0.5, 1.0, 0.1))


def test_first_trial_comes_from_the_sweep():
    lines = search.search_lines(zero_point=160)
    assert lines.count("op") == 5
    first_op = lines.index("op")
    read = max(number for number, line in enumerate(lines) if "[160]" in line)
    assert "let master = v(xs12.mp)[160] - v(xs12.mn)[160]" in lines[:first_op]
    assert not any(line.startswith("alter") for line in lines[:read])
    assert "let master = v(xs00.mp) - v(xs00.mn)" in lines[first_op:]
    assert search.search_lines().count("op") == 6


def test_bench_deck_runs_once_on_klu():
    control = slicer_bench.control(1.2)
    assert sum(line.startswith("dc vprobe") for line in control) == 1
    assert not hasattr(search, "simulate_klu_first")
