# ==============================================================================
# test_pi_bench.py    code map, linearity, slips and table of the pi bench
# ==============================================================================

import itertools
import math
import re
from pathlib import Path

import numpy as np
import pytest

from hurdlerx import pi_bench as bench

PERIOD = bench.PERIOD
STEP = bench.STEP
CODES = bench.CODES
ENV = {"SIGNOFF_HEADER": "/h/header.spice", "SIGNOFF_NETLIST": "/h/cells.spice", "SIGNOFF_DIR": "/h",
       "SIGNOFF_CORNER": "tt", "SIGNOFF_VCC": "2.5", "SIGNOFF_VDD": "1.2"}
TREE = """.subckt clk_tree inp inn c0p c0n c1p c1n c2p c2n
+ dp dn vbt vcc vss
.ends clk_tree
"""


@pytest.fixture
def env(tmp_path):
    (tmp_path / "cells.spice").write_text(TREE)
    return dict(ENV, SIGNOFF_DIR=str(tmp_path), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"))


def code_of(levels):
    """Code of a bus state by its weights, None for a state that no code has."""
    table = {bench.weights(bench.bus(code)): code for code in range(CODES)}
    return table.get(bench.weights(levels))


def distance(first, second):
    return min((first - second) % CODES, (second - first) % CODES)


def passes_through(old, new):
    """States of the bus while the bits that differ change one at a time, in every order."""
    changed = [name for name in bench.BITS if old[name] != new[name]]
    states = []
    for order in itertools.permutations(changed):
        state = dict(old)
        for name in order[:-1]:
            state[name] = new[name]
            states.append(dict(state))
    return states


# ------------------------------------------------------------------------------
# Code map
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("code, expected", [(0, (32, 0)), (5, (27, 5)), (32, (0, 32)), (37, (-5, 27)),
                                            (64, (-32, 0)), (96, (0, -32)), (127, (31, -1))])
def test_bus_weights_known_codes(code, expected):
    assert bench.weights(bench.bus(code)) == expected


def test_bus_is_a_bijection_onto_thermometer_states():
    seen = set()
    for code in range(CODES):
        levels = bench.bus(code)
        units = [levels[f"t{index}"] for index in range(bench.UNITS)]
        count = sum(units)
        assert units == [1] * count + [0] * (bench.UNITS - count)
        on_i, on_q = bench.weights(levels)
        assert abs(on_i) + abs(on_q) == bench.UNITS
        seen.add((on_i, on_q))
    assert len(seen) == CODES


@pytest.mark.parametrize("code", range(CODES))
def test_every_step_moves_one_unit_later(code):
    old, new = bench.bus(code), bench.bus((code + 1) % CODES)
    assert sum(old[f"t{index}"] != new[f"t{index}"] for index in range(bench.UNITS)) == 1
    (old_i, old_q), (new_i, new_q) = bench.weights(old), bench.weights(new)
    assert abs(new_i - old_i) == 1 and abs(new_q - old_q) == 1

    # Q lags I, so a later output turns the weights from I towards Q
    turn = math.atan2(new_q, new_i) - math.atan2(old_q, old_i)
    assert 0 < turn % (2 * math.pi) < 0.1


@pytest.mark.parametrize("code", range(CODES))
def test_sign_flips_only_where_its_weight_is_zero(code):
    old, new = bench.bus(code), bench.bus((code + 1) % CODES)
    for sign, position in (("g0", 0), ("g1", 1)):
        if old[sign] != new[sign]:
            assert 0 in (bench.weights(old)[position], bench.weights(new)[position])


@pytest.mark.parametrize("code", range(CODES))
def test_skewed_bits_pass_only_near_codes(code):
    after = (code + 1) % CODES
    for state in passes_through(bench.bus(code), bench.bus(after)):
        between = code_of(state)
        assert between is not None
        assert min(distance(between, code), distance(between, after)) <= 1


@pytest.mark.parametrize("code", [31, 63, 127])
def test_binary_code_passes_far_codes(code):
    def binary(value):
        return {f"b{bit}": value >> bit & 1 for bit in range(7)}

    old, new = binary(code), binary((code + 1) % CODES)
    farthest = 0
    for order in itertools.permutations([name for name in old if old[name] != new[name]]):
        state = dict(old)
        for name in order[:-1]:
            state[name] = new[name]
            value = sum(level << int(bit[1:]) for bit, level in state.items())
            farthest = max(farthest, distance(value, code))
    assert farthest >= 16


@pytest.mark.parametrize("code", [-1, 128, 1.0, True, "3"])
def test_bus_refuses_a_code_outside_the_range(code):
    with pytest.raises(ValueError):
        bench.bus(code)


# ------------------------------------------------------------------------------
# Linearity
# ------------------------------------------------------------------------------

def table_from_steps(steps, start=40e-12):
    """Delays of codes 0..127 from the 128 steps (in steps) that end one period later."""
    steps = np.asarray(steps, dtype=float)
    assert steps.sum() == pytest.approx(CODES)
    return start + np.concatenate([[0.0], np.cumsum(steps[:-1])]) * STEP


def test_linear_table_has_no_error():
    result = bench.linearity(40e-12 + np.arange(CODES) * STEP)
    assert np.abs(result["dnl"]).max() < 1e-9
    assert np.abs(result["inl"]).max() < 1e-9
    assert result["monotonic"] == 1


@pytest.mark.parametrize("first, second, worst", [(0.5, 0.3, 20), (0.3, 0.5, 90)])
def test_dnl_picks_the_larger_step_in_both_orders(first, second, worst):
    spread = (first + second) / CODES
    steps = np.full(CODES, 1.0 - spread)
    steps[20] += first
    steps[90] += second
    result = bench.linearity(table_from_steps(steps))
    assert result["dnl"][20] == pytest.approx(first - spread, abs=1e-9)
    assert result["dnl"][90] == pytest.approx(second - spread, abs=1e-9)
    assert result["dnl_worst_code"] == worst
    assert result["dnl_steps"] == pytest.approx(0.5 - spread, abs=1e-9)

    codes = np.arange(CODES)
    error = -spread * codes + first * (codes > 20) + second * (codes > 90)
    band = error.max() - error.min()
    assert result["inl"] == pytest.approx(error - (error.max() + error.min()) / 2, abs=1e-9)
    assert result["inl_steps"] == pytest.approx(band / 2, abs=1e-9)
    assert result["monotonic"] == 1


@pytest.mark.parametrize("high, low, worst", [(0.5, -0.3, 20), (0.3, -0.5, 100)])
def test_inl_worst_code_is_the_extreme_away_from_the_rest(high, low, worst):
    delays = 40e-12 + np.arange(CODES) * STEP
    delays[20] += high * STEP
    delays[100] += low * STEP
    result = bench.linearity(delays)
    assert result["inl_steps"] == pytest.approx(0.4, abs=1e-9)
    assert result["inl"][20] == pytest.approx(0.4, abs=1e-9)
    assert result["inl"][100] == pytest.approx(-0.4, abs=1e-9)
    assert result["inl_worst_code"] == worst
    assert result["dnl"][19] == pytest.approx(high, abs=1e-9)
    assert result["dnl"][20] == pytest.approx(-high, abs=1e-9)


@pytest.mark.parametrize("late, monotonic", [(-2.0, 0), (0.5, 1)])
def test_wrap_step_from_the_measured_code_zero(late, monotonic):
    delays = 40e-12 + np.arange(CODES) * STEP
    result = bench.linearity(delays, delays[0] + PERIOD + late * STEP)
    assert result["dnl"][-1] == pytest.approx(late, abs=1e-9)
    assert np.abs(result["dnl"][:-1]).max() < 1e-9
    assert result["dnl_worst_code"] == CODES - 1
    assert result["monotonic"] == monotonic
    assert np.abs(result["inl"]).max() < 1e-9


def test_negative_step_is_not_monotonic():
    steps = np.full(CODES, 1.0 + 1.2 / (CODES - 1))
    steps[50] = -0.2
    result = bench.linearity(table_from_steps(steps))
    assert result["monotonic"] == 0
    assert result["dnl_worst_code"] == 50
    assert result["dnl"][50] == pytest.approx(-1.2, abs=1e-9)


def test_steeper_table_keeps_the_period_step():
    # 1.2 steps a code fit no period of 128 codes, and the wrap step takes up the rest
    result = bench.linearity(40e-12 + 1.2 * np.arange(CODES) * STEP)
    assert result["dnl"][:-1] == pytest.approx(np.full(CODES - 1, 0.2), abs=1e-9)
    assert result["dnl"][-1] == pytest.approx(CODES - 1.2 * (CODES - 1) - 1, abs=1e-9)
    assert result["dnl"].sum() == pytest.approx(0.0, abs=1e-9)
    assert result["inl"] == pytest.approx(0.2 * np.arange(CODES) - 12.7, abs=1e-9)
    assert result["monotonic"] == 0


@pytest.mark.parametrize("delays", [np.zeros(CODES - 1), np.zeros((2, CODES)), np.full(CODES, np.nan)])
def test_linearity_refuses_a_short_or_bad_table(delays):
    with pytest.raises(bench.MeasureError):
        bench.linearity(delays)


# ------------------------------------------------------------------------------
# Sweep delays
# ------------------------------------------------------------------------------

def ideal(delay, count):
    """Delays of an ideal interpolator over count windows, one step more in each."""
    return delay + STEP * np.arange(count)


def sweep_edges(delays, changes, early=None):
    """Output edges at the given delay (modulo the period) in every window, one period apart."""
    edges = []
    for delay, start, end in zip(delays, changes[:-1], changes[1:]):
        edges += [moment for moment in np.arange(0, end, PERIOD) + delay if start <= moment < end]
        if early is not None:
            edges.append(start + early)
    return np.sort(np.array(edges))


def test_sweep_delays_unwrap_over_a_period():
    codes, changes = bench.sweep_schedule()
    delays = 60e-12 + np.arange(len(codes)) * STEP * (1 + 0.1 * np.sin(np.arange(len(codes))))
    measured = bench.sweep_delays(sweep_edges(np.mod(delays, PERIOD), changes), changes)
    assert measured - measured[0] == pytest.approx(delays - delays[0], abs=1e-16)
    assert measured[-1] - measured[0] > PERIOD


def test_sweep_delays_take_the_last_settled_edge():
    codes, changes = bench.sweep_schedule()
    delays = ideal(70e-12, len(codes))
    measured = bench.sweep_delays(sweep_edges(delays, changes, early=3e-12), changes)
    assert measured == pytest.approx(delays, abs=1e-16)


def test_sweep_delays_fail_without_a_settled_edge():
    codes, changes = bench.sweep_schedule()
    edges = sweep_edges(ideal(70e-12, len(codes)), changes)
    inside = (edges >= changes[40] + PERIOD) & (edges < changes[41])
    with pytest.raises(bench.MeasureError):
        bench.sweep_delays(edges[~inside], changes)


@pytest.mark.parametrize("position", [130e-12, 240e-12])
def test_measured_edge_lies_where_the_delay_puts_it(position):
    codes, changes = bench.sweep_schedule()
    edges = sweep_edges(ideal(changes[0] + position, len(codes)), changes)
    lags = bench.measured_edges(edges, changes) - np.array(changes[:-1])
    short = np.diff(changes) < 3 * PERIOD
    assert lags[short] == pytest.approx(np.full(short.sum(), position), abs=1e-16)
    assert lags[~short] == pytest.approx(np.full((~short).sum(), position + 4 * PERIOD), abs=1e-16)


def test_boundary_moves_flag_a_code_still_moving():
    codes, changes = bench.sweep_schedule()
    edges = sweep_edges(ideal(70e-12, len(codes)), changes)
    moves = bench.boundary_moves(edges, codes, changes)
    assert moves.size == 8
    assert np.abs(moves).max() < 1e-6

    # code 64 still drifts 0.3 steps after the edge that a short window would take
    start = changes[64]
    drifting = (edges >= start + bench.SWEEP_WINDOW) & (edges < changes[65])
    edges[drifting] -= 0.3 * STEP
    moves = bench.boundary_moves(edges, codes, changes)
    assert sorted(np.round(moves, 6)) == [-0.3] + [0.0] * 7


def test_boundary_moves_take_the_first_edge_when_the_short_edge_is_missing():
    codes, changes = bench.sweep_schedule()
    edges = sweep_edges(ideal(70e-12, len(codes)), changes)
    start = changes[64]

    # the edges of code 64 before one period are kept, the short window's edge is gone
    gone = (edges >= start + PERIOD) & (edges < start + bench.SWEEP_WINDOW)
    assert gone.sum() == 1
    moves = bench.boundary_moves(edges[~gone], codes, changes)
    assert np.abs(moves).max() < 1e-6

    # no edge at all in the first short window of code 64
    empty = (edges >= start) & (edges < start + bench.SWEEP_WINDOW)
    with pytest.raises(bench.MeasureError, match="no output edge"):
        bench.boundary_moves(edges[~empty], codes, changes)


def test_sweep_schedule_windows():
    codes, changes = bench.sweep_schedule()
    assert codes == list(range(CODES)) + [0]
    assert len(changes) == len(codes) + 1
    assert changes[1] == pytest.approx(bench.SWEEP_START)
    lengths = np.diff(changes)
    long = [index for index, code in enumerate(codes) if code % 32 in (0, 1)]
    assert long == [0, 1, 32, 33, 64, 65, 96, 97, 128]
    assert lengths[long] == pytest.approx(np.full(len(long), 6 * PERIOD + STEP))
    short = np.ones(len(codes), dtype=bool)
    short[long] = False
    assert lengths[short] == pytest.approx(np.full(short.sum(), 2 * PERIOD + STEP))

    # every change sits at the same phase of a clock whose delay grows by a step a code
    phases = np.mod(np.array(changes) - STEP * np.arange(len(changes)) + PERIOD / 2, PERIOD)
    assert np.ptp(phases) < 1e-16


# ------------------------------------------------------------------------------
# Divider slips and output intervals
# ------------------------------------------------------------------------------

def clock_edges(stop=5e-9, extra=None, missing=None):
    edges = list(np.arange(0, stop, PERIOD) + 30e-12)
    if missing is not None:
        edges.pop(missing)
    if extra is not None:
        edges.append(extra)
    return np.sort(np.array(edges))


def test_steady_divider_has_no_slip():
    slips, count, expected = bench.divider_check(clock_edges()[::2], 0.9e-9, 5e-9)
    assert slips == 0
    assert count == expected == 16


@pytest.mark.parametrize("edges", [clock_edges(extra=2.3e-9)[::2], clock_edges(missing=18)[::2]])
def test_divider_with_one_edge_too_many_or_too_few_slips_once(edges):
    slips, _, _ = bench.divider_check(edges, 0.9e-9, 5e-9)
    assert slips == 1


@pytest.mark.parametrize("jump", [125e-12, -125e-12, 70e-12])
def test_divider_jump_counts_as_one_slip(jump):
    edges = clock_edges()[::2]
    edges[edges > 2.5e-9] += jump
    slips, _, _ = bench.divider_check(edges, 0.9e-9, 5e-9)
    assert slips == 1


def test_divider_small_wander_is_no_slip():
    edges = clock_edges()[::2]
    edges[edges > 2.5e-9] += 3 * STEP
    assert bench.divider_check(edges, 0.9e-9, 5e-9)[0] == 0


def test_divider_without_edges_fails():
    with pytest.raises(bench.MeasureError):
        bench.divider_check(clock_edges()[::2], 5.5e-9, 6e-9)


@pytest.mark.parametrize("shift, expected", [(1.5, 1.5), (-2.0, 2.0)])
def test_interval_error_in_steps(shift, expected):
    edges = clock_edges()
    edges[edges > 2.0e-9] += shift * STEP
    assert bench.interval_error(edges, 0.9e-9) == pytest.approx(expected, abs=1e-6)


def test_interval_error_needs_edges():
    with pytest.raises(bench.MeasureError):
        bench.interval_error(clock_edges(), 4.9e-9)


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(bench.MeasureError):
        bench.read(tmp_path / "pi_sweep.raw", ["v(c0p)", "v(c0n)"])
    with pytest.raises(bench.MeasureError):
        bench.sweep_figures(tmp_path / "pi_sweep.raw", ["v(c0p)", "v(c0n)"], dict(ENV, SIGNOFF_DIR=str(tmp_path)))


def test_flat_output_has_no_edges():
    time_axis = np.linspace(0, 1e-9, 101)
    data = {"time": time_axis, "v(c0p)": np.full(101, 2.2), "v(c0n)": np.full(101, 2.1)}
    with pytest.raises(bench.MeasureError):
        bench.rising(data, "c0")


def test_rising_edges_of_a_known_clock():
    time_axis = np.arange(0, 1e-9, 0.5e-12)
    data = {"time": time_axis, "v(c0p)": 2.2 + 0.1 * np.sin(2 * np.pi * 8e9 * (time_axis - 20e-12)),
            "v(c0n)": np.full(time_axis.size, 2.2)}
    assert bench.rising(data, "c0") == pytest.approx(20e-12 + PERIOD * np.arange(8), abs=0.01e-12)


def test_mean_current_of_a_known_wave():
    time_axis = np.linspace(0, 2e-9, 2001)
    data = {"time": time_axis, "i(vvcc_pi)": 3e-3 + 1e-3 * np.sin(2 * np.pi * 4e9 * time_axis)}
    assert bench.mean_current(data, "i(vvcc_pi)", 0.5e-9, 1.5e-9) == pytest.approx(3e-3, rel=1e-4)
    with pytest.raises(bench.MeasureError):
        bench.mean_current(data, "i(vvcc_pi)", 3e-9, 4e-9)


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def test_table_round_trip(tmp_path):
    delays = 40e-12 + np.arange(CODES) * STEP * 1.01
    bench.write_table(tmp_path / "pi_table.txt", "slow", delays)
    corner, step, table = bench.read_table(tmp_path / "pi_table.txt")
    assert corner == "slow"
    assert step == pytest.approx(STEP)
    assert table[0] == 0
    assert table == pytest.approx(delays - delays[0], abs=1e-16)


def test_table_missing_fails(tmp_path):
    with pytest.raises(OSError):
        bench.read_table(tmp_path / "pi_table.txt")


@pytest.mark.parametrize("damage", ["short", "garbled", "header", "order", "step", "empty", "offset"])
def test_table_short_or_garbled_fails(tmp_path, damage):
    path = tmp_path / "pi_table.txt"
    bench.write_table(path, "tt", 40e-12 + np.arange(CODES) * STEP)
    lines = path.read_text().splitlines()
    if damage == "short":
        lines = lines[:-1]
    elif damage == "garbled":
        lines[60] = "59 1.2x"
    elif damage == "header":
        lines = lines[1:]
    elif damage == "order":
        lines[10], lines[11] = lines[11], lines[10]
    elif damage == "step":
        lines[0] = lines[0].replace("0.9765625", "1.953125")
    elif damage == "empty":
        lines = []
    else:
        lines[1] = "0 0.5"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        bench.read_table(path)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def source_corners(text, name):
    """(time, level) corners of a bus source in a deck, levels in units of vdd."""
    line = next(line for line in text.split("\n") if line.split(" ", 1)[0] in (f"v{name}", f"b{name}"))
    inside = line.split("pwl(", 1)[1].rstrip(")").replace("time,", "")
    fields = re.sub(r"\{vdd\*([01])\}", r"\1", inside).replace(",", " ").split()
    return [(float(moment), int(level)) for moment, level in zip(fields[0::2], fields[1::2])]


def level_at(corners, moment):
    return [level for when, level in corners if when <= moment][-1]


def test_sweep_deck_holds_each_code_in_its_window(env):
    text, saves, stop = bench.sweep_deck(env)
    codes, changes = bench.sweep_schedule()
    corners = {name: source_corners(text, name) for name in bench.BITS}
    for code, start, end in zip(codes, changes[:-1], changes[1:]):
        middle = (start + end) / 2
        assert {name: level_at(corners[name], middle) for name in bench.BITS} == bench.bus(code)
    assert stop == pytest.approx(changes[-1])
    assert "set num_threads=1" in text and "pi_core" in text
    assert {"i(vvcc_pi)", "i(vvdd_pi)"} <= set(saves)


@pytest.mark.parametrize("boundary, sign, unit", [(32, "g0", "t31"), (64, "g1", "t0"), (96, "g0", "t31"),
                                                  (128, "g1", "t0")])
def test_carry_deck_launches_the_sign_first_going_up_and_last_going_down(env, boundary, sign, unit):
    text, _, stop, edges = bench.carry_deck(env, boundary)
    sign_corners = source_corners(text, f"d{sign}")
    unit_corners = source_corners(text, f"d{unit}")
    sign_times = [when for when, _ in sign_corners[1::2]]
    unit_times = [when for when, _ in unit_corners[1::2]]
    assert len(sign_times) == 2
    assert sign_times[0] < unit_times[0]
    assert sign_times[1] > unit_times[-1]
    for moment in sign_times + unit_times:
        launch = moment - max(edge for edge in edges if edge < moment)
        assert bench.BUS_LAUNCH - 1e-15 <= launch <= bench.BUS_LAUNCH + bench.LOGIC_SKEW + 1e-15
    assert stop > edges[-1] + 0.5e-9


@pytest.mark.parametrize("boundary", list(bench.BOUNDARIES.values()))
def test_carry_deck_codes_before_each_clock_edge(env, boundary):
    text, _, _, edges = bench.carry_deck(env, boundary)
    corners = {name: source_corners(text, f"d{name}") for name in bench.BITS}
    for code, edge in zip(bench.carry_codes(boundary), edges):
        assert {name: level_at(corners[name], edge) for name in bench.BITS} == bench.bus(code)
    assert bench.carry_codes(boundary)[1] == boundary % CODES


def test_every_slicer_clock_of_the_tree_is_loaded(env):
    lines = bench.load_lines(env)
    assert lines[0] == "xtree op on c0p c0n c1p c1n c2p c2n dvp dvn vbt vcc vss clk_tree"
    loaded = {line.split()[1] for line in lines if line.startswith("xw") and "c=40f" in line}
    assert loaded == {"c0p", "c0n", "c1p", "c1n", "c2p", "c2n"}


@pytest.mark.parametrize("text", ["", TREE.replace("c0p c0n", "k0p k0n"), TREE.replace("dp dn", "dp dn dq")])
def test_tree_without_its_clock_ports_fails(env, text):
    (Path(env["SIGNOFF_NETLIST"])).write_text(text)
    with pytest.raises(bench.MeasureError):
        bench.load_lines(env)


def test_environment_outside_signoff_fails(monkeypatch):
    for name in ENV:
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit):
        bench.environment()
