# ==============================================================================
# test_sources.py    bench transmitter and clock
# ==============================================================================

import re

import numpy as np
import pytest

from hurdlerx import waves
from hurdlerx.checker import crossing_times
from hurdlerx.prbs import rlm
from hurdlerx.sources import RAMP, clock_lines, tx_lines, tx_waveform

UI = 62.5e-12


def pwl_points(lines, name):
    """(times, volts) of the PWL source called name in netlist lines."""
    text, inside = [], False
    for line in lines:
        if line.startswith(name + " "):
            inside = True
            text.append(line.split("PWL(", 1)[1])
        elif inside and line.startswith("+"):
            text.append(line[1:])
        elif inside:
            break
    numbers = np.array([float(item) for item in " ".join(text).replace(")", " ").split()])
    return numbers[0::2], numbers[1::2]


# ------------------------------------------------------------------------------
# Waveform and netlist lines
# ------------------------------------------------------------------------------

def test_waveform_levels_and_ramp_timing():
    times, levels = tx_waveform([0, 3, 3, 1], UI, start=100e-12)
    boundary = 100e-12 + UI
    assert levels[0] == -1.0
    assert np.interp(boundary - RAMP / 2, times, levels) == pytest.approx(-1.0)
    assert np.interp(boundary, times, levels) == pytest.approx(0.0)
    assert np.interp(boundary + RAMP / 2, times, levels) == pytest.approx(1.0)
    # 20 % and 80 % points 20 ps apart
    rise = np.interp([-0.6, 0.6], levels[:4], times[:4])
    assert rise[1] - rise[0] == pytest.approx(20e-12, rel=1e-6)
    assert np.interp(100e-12 + 2.5 * UI, times, levels) == pytest.approx(1.0)
    assert np.interp(100e-12 + 3.5 * UI, times, levels) == pytest.approx(-0.35)
    assert np.interp(100e-12 + 3 * UI, times, levels) == pytest.approx(0.325)


def test_tx_lines_sides_and_nodes():
    lines = tx_lines([0, 2, 3, 1], UI, start=50e-12, cm=1.9)
    plus_times, plus = pwl_points(lines, "Vtxp")
    minus_times, minus = pwl_points(lines, "Vtxn")
    assert (plus_times == minus_times).all()
    assert plus[0] == pytest.approx(1.9 - 0.4) and minus[0] == pytest.approx(1.9 + 0.4)
    assert np.interp(50e-12 + 1.5 * UI, plus_times, plus) == pytest.approx(1.9 + 0.4 * 0.35)
    assert np.interp(50e-12 + 2.5 * UI, plus_times, plus - minus) == pytest.approx(0.8)
    assert "Rtxp tx_srcp txp 50" in lines and "Ctxn txn 0 2e-13" in lines


def test_tx_rejects_garbled_symbols():
    with pytest.raises(ValueError):
        tx_lines([0, 4])
    with pytest.raises(ValueError):
        tx_lines([])


def test_clock_lines_timing():
    lines = clock_lines(8e9, phase=30e-12, cm=1.9)
    fields = re.search(r"PULSE\(([^)]*)\)", lines[0])[1].split()
    low, high, delay, rise, fall, width, period = map(float, fields)
    assert (low, high) == pytest.approx((1.7, 2.1))
    assert period == pytest.approx(125e-12)
    assert delay + rise / 2 == pytest.approx(30e-12)
    assert rise == pytest.approx(20e-12 / 0.6)
    assert width + rise == pytest.approx(62.5e-12)
    assert "PULSE(2.1 1.7" in lines[2]
    early = clock_lines(8e9, phase=-30e-12)
    assert float(re.search(r"PULSE\(\S+ \S+ (\S+)", early[0])[1]) + rise / 2 == pytest.approx(95e-12)


def pulse_corners(line, stop):
    """Corners of a PULSE source as ngspice adds them up, base + delay + rise + width + fall."""
    fields = re.search(r"PULSE\(([^)]*)\)", line)[1].split()
    _, _, delay, rise, fall, width, period = map(float, fields)
    corners, base = [], 0.0
    for count in range(int(stop / period) + 1):
        base = period * count
        corners += [base + delay, base + delay + rise, base + delay + rise + width, base + delay + rise + width + fall]
    return np.array(corners)


def test_coincident_corners_are_one_breakpoint():
    # a pulse at symbol 32 with the clock at phase 0 puts all four transmitter
    # corners on clock corners, as in the lane's pulse run
    symbols = [0] * 32 + [3] + [0] * 3
    tx_times, _ = pwl_points(tx_lines(symbols, UI, cm=1.775), "Vtxp")
    clock = pulse_corners(clock_lines(8e9, phase=0.0, cm=1.775)[0], 3e-9)
    shared = [np.abs(clock - time).min() for time in tx_times[1:]]
    assert len(shared) == 4
    # ngspice (XSPICE build) merges breakpoints closer than 10 delmin, 1e-22 s at a 1 ps step
    assert max(shared) < 1e-23


def test_corners_apart_stay_apart():
    symbols = [0] * 32 + [3] + [0] * 3
    tx_times, _ = pwl_points(tx_lines(symbols, UI, cm=1.775), "Vtxp")
    clock = pulse_corners(clock_lines(8e9, phase=10e-12, cm=1.775)[0], 3e-9)
    gaps = [np.abs(clock - time).min() for time in tx_times[1:]]
    assert min(gaps) == pytest.approx(10e-12, rel=1e-9)


# ------------------------------------------------------------------------------
# ngspice: transmitter into 100 ohm, clock open circuit
# ------------------------------------------------------------------------------

def test_tx_and_clock_in_ngspice(simulate):
    symbols = [0] * 4 + [3] * 4 + [1] * 4 + [2] * 4 + [0] * 4
    lines = ["tx and clock check"] + tx_lines(symbols, UI, start=100e-12) + clock_lines(8e9, phase=40e-12)
    lines += ["rload txp txn 100", ".control", "tran 0.2p 1.4n 0 0.2p",
              "wrdata tx.txt v(txp) v(txn) v(tx_srcp) v(tx_srcn) v(ck_srcp) v(ck_srcn)", ".endc", ".end"]
    folder = simulate("tx_check.sp", "\n".join(lines) + "\n")
    data = waves.read(folder / "tx.txt", ["p", "n", "sp", "sn", "cp", "cn"])
    t = data["time"]
    load = data["p"] - data["n"]

    # settled level at the load, end of each group of four
    settled = np.interp(100e-12 + UI * np.array([3.5, 7.5, 11.5, 15.5]), t, load)
    assert settled == pytest.approx([-0.4, 0.4, -0.14, 0.14], abs=2e-3)
    ordered = np.interp(100e-12 + UI * np.array([3.5, 11.5, 15.5, 7.5]), t, load)
    assert rlm(ordered) == pytest.approx(0.95, abs=0.005)

    # open-circuit edge of the first transition (-1 to +1): crossing and 20-80 %
    source = data["sp"] - data["sn"]
    edge = crossing_times(t, source, "rising")[0]
    assert edge == pytest.approx(100e-12 + 4 * UI, abs=0.3e-12)
    twenty, eighty = crossing_times(t, source, "rising", -0.48)[0], crossing_times(t, source, "rising", 0.48)[0]
    assert eighty - twenty == pytest.approx(20e-12, abs=0.5e-12)

    # clock: rising crossings at phase + k period, 0.4 Vpp per side
    clock = data["cp"] - data["cn"]
    rising = crossing_times(t, clock, "rising")
    assert rising[:5] == pytest.approx(40e-12 + 125e-12 * np.arange(5), abs=0.3e-12)
    assert data["cp"].max() - data["cp"].min() == pytest.approx(0.4, abs=1e-6)


def test_clock_starts_at_common_mode():
    # the operating point takes each source at t = 0, where the PULSE is at its
    # first level and the series step makes up the difference to cm
    lines = clock_lines(8e9, phase=30e-12, cm=1.9)
    start = {}
    for side in "pn":
        pulse = next(line for line in lines if line.startswith(f"Vck{side} "))
        step = next(line for line in lines if line.startswith(f"Vck{side}0 "))
        assert pulse.split()[1] == step.split()[2]
        first = float(re.search(r"PULSE\((\S+)", pulse)[1])
        times_values = re.search(r"PWL\(([^)]*)\)", step)[1].split()
        assert float(times_values[-1]) == 0.0 and float(times_values[-2]) == pytest.approx(1e-12)
        start[side] = first + float(times_values[1])
    assert start["p"] == pytest.approx(1.9) and start["n"] == pytest.approx(1.9)


def expression_points(lines, name):
    """(times, volts) of the B source called name in netlist lines."""
    start = next(index for index, line in enumerate(lines) if line.startswith(name + " "))
    text = []
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        text.append(line[1:])
    numbers = np.array([float(item) for item in " ".join(text).replace(")", " ").split(",")])
    return numbers[0::2], numbers[1::2]


def test_expression_sources_match_the_pwl_and_pulse_sources():
    symbols = [0, 3, 3, 1, 2, 0]
    lines = tx_lines(symbols, expression=True)
    assert lines[0] == "Btxp tx_srcp 0 V = pwl(time,"
    times, volts = pwl_points(tx_lines(symbols), "Vtxp")
    expression_times, expression_volts = expression_points(lines, "Btxp")
    assert expression_times == pytest.approx(times, abs=1e-24) and expression_volts == pytest.approx(volts)

    # the clock's corners as the PULSE source has them, up to the first period past stop
    lines = clock_lines(8e9, phase=30e-12, stop=1e-9)
    assert lines[0] == "Bckp ck_srcp0 0 V = pwl(time,"
    times, volts = expression_points(lines, "Bckp")
    corners = pulse_corners(clock_lines(8e9, phase=30e-12)[0], 1e-9)
    assert times[0] == 0.0 and volts[0] == pytest.approx(1.7)
    assert times[1:] == pytest.approx(corners[:times.size - 1], abs=1e-24)
    assert times[-4] <= 1e-9 < times[-4] + 125e-12
    assert list(volts[1:9]) == pytest.approx([1.7, 2.1, 2.1, 1.7] * 2)
    with pytest.raises(ValueError):
        clock_lines(8e9, stop=0.0)


def test_expression_sources_in_ngspice(simulate):
    symbols = [0] * 4 + [3] * 4 + [1] * 4 + [2] * 4 + [0] * 4
    lines = ["expression tx and clock check"] + tx_lines(symbols, UI, start=100e-12, expression=True)
    lines += clock_lines(8e9, phase=40e-12, stop=1.4e-9)
    lines += ["rload txp txn 100", ".control", "tran 0.2p 1.4n 0 0.2p",
              "wrdata tx.txt v(tx_srcp) v(tx_srcn) v(ck_srcp) v(ck_srcn)", ".endc", ".end"]
    folder = simulate("tx_expression.sp", "\n".join(lines) + "\n")
    data = waves.read(folder / "tx.txt", ["sp", "sn", "cp", "cn"])
    t = data["time"]
    source = data["sp"] - data["sn"]
    assert crossing_times(t, source, "rising")[0] == pytest.approx(100e-12 + 4 * UI, abs=0.3e-12)
    twenty, eighty = crossing_times(t, source, "rising", -0.48)[0], crossing_times(t, source, "rising", 0.48)[0]
    assert eighty - twenty == pytest.approx(20e-12, abs=0.5e-12)
    rising = crossing_times(t, data["cp"] - data["cn"], "rising")
    assert rising[:5] == pytest.approx(40e-12 + 125e-12 * np.arange(5), abs=0.3e-12)
    assert data["cp"].max() - data["cp"].min() == pytest.approx(0.4, abs=1e-6)
