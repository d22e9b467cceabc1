# ==============================================================================
# sources.py    bench transmitter and clock as SPICE lines
# ==============================================================================
"""PWL transmitter and pulse clock behind 50 ohm, written as netlist lines."""

import numpy as np

from hurdlerx.prbs import LEVELS

# ------------------------------------------------------------------------------
# Bench constants
# ------------------------------------------------------------------------------

UI          = 62.5e-12
SOURCE_OHMS = 50.0
PAD_FARADS  = 200e-15
TX_SWING    = 0.4          # open-circuit volts per side at the outer level
EDGE_2080   = 20e-12
RAMP        = EDGE_2080 / 0.6
PER_LINE    = 6            # PWL points on each continuation line
START       = 1e-12        # end of the clock's common-mode start step


def _number(value):
    return f"{value:.10g}"


# Times are written as the shortest digits that read back as the same double.
# Corners of the transmitter and the clock that coincide must reach ngspice as
# one breakpoint, because two breakpoints a few attoseconds apart force a step
# that no Newton iteration survives.
def _time(value):
    return repr(float(value))


def _pwl(name, positive, negative, times, volts):
    pairs = [f"{_time(time)} {_number(volt)}" for time, volt in zip(times, volts)]
    lines = [f"{name} {positive} {negative} PWL("]
    for index in range(0, len(pairs), PER_LINE):
        lines.append("+ " + "  ".join(pairs[index:index + PER_LINE]))
    lines.append("+ )")
    return lines


# A PWL or PULSE source puts a breakpoint on every corner, and ngspice cuts
# the next step to a tenth after each, which costs about three extra points a
# corner. Long runs take the same corners as a B source of time instead, which
# sets no breakpoints, so that the step stays at its limit through an edge.
def _expression(name, positive, negative, times, volts):
    pairs = [f"{_time(time)}, {_number(volt)}" for time, volt in zip(times, volts)]
    lines = [f"{name} {positive} {negative} V = pwl(time,"]
    for index in range(0, len(pairs), PER_LINE):
        tail = "," if index + PER_LINE < len(pairs) else ")"
        lines.append("+ " + ", ".join(pairs[index:index + PER_LINE]) + tail)
    return lines


def tx_waveform(symbols, ui=UI, start=0.0):
    """Corner points of the open-circuit differential level, in units of LEVELS.

    Symbol n is held from start + n ui to start + (n + 1) ui, and each change is a
    linear ramp of RAMP centred on the symbol boundary. The first level is held
    from time zero.
    """
    symbols = np.asarray(symbols)
    if symbols.ndim != 1 or symbols.size == 0:
        raise ValueError("need a non-empty 1-D symbol array")
    if not np.isin(symbols, (0, 1, 2, 3)).all():
        raise ValueError("symbols must be level indices 0..3")
    if start < 0 or ui <= RAMP:
        raise ValueError(f"start {start} must be >= 0 and ui {ui} longer than the ramp {RAMP}")
    levels = np.asarray(LEVELS)[symbols]
    times, values = [0.0], [levels[0]]
    for index in range(1, levels.size):
        if levels[index] == levels[index - 1]:
            continue
        boundary = start + index * ui
        times += [boundary - RAMP / 2, boundary + RAMP / 2]
        values += [levels[index - 1], levels[index]]
    return np.array(times), np.array(values)


def tx_lines(symbols, ui=UI, start=0.0, cm=1.9, prefix="tx", expression=False):
    """Two PWL Thevenin sources, 50 ohm per side and 200 fF pads, driving {prefix}p/{prefix}n.

    The outer level is +-0.4 V per side open circuit, so +-400 mV differential
    into a matched 100 ohm load. The common mode defaults to the 1.9 V centre tap
    of rx_term, so no common-mode current flows at DC. With expression the
    sources are B sources of time, which set no breakpoints.
    """
    times, levels = tx_waveform(symbols, ui, start)
    lines = []
    for side, sign in (("p", 1.0), ("n", -1.0)):
        source, pad = f"{prefix}_src{side}", f"{prefix}{side}"
        if expression:
            lines += _expression(f"B{prefix}{side}", source, "0", times, cm + sign * TX_SWING * levels)
        else:
            lines += _pwl(f"V{prefix}{side}", source, "0", times, cm + sign * TX_SWING * levels)
        lines.append(f"R{prefix}{side} {source} {pad} {_number(SOURCE_OHMS)}")
        lines.append(f"C{prefix}{side} {pad} 0 {_number(PAD_FARADS)}")
    return lines


def clock_corners(first, second, delay, ramp, width, period, stop):
    """Corner points of a PULSE source up to stop, the first level held from time zero."""
    times, volts = ([0.0], [first]) if delay > 0 else ([], [])
    base = delay
    while base <= stop:
        times += [base, base + ramp, base + ramp + width, base + 2 * ramp + width]
        volts += [first, second, second, first]
        base += period
    return np.array(times), np.array(volts)


def clock_lines(freq=8e9, phase=0.0, cm=1.9, swing=0.4, edge=EDGE_2080, prefix="ck", stop=None):
    """Differential pulse clock behind 50 ohm per side, driving {prefix}p/{prefix}n.

    The rising mid-level crossing of {prefix}p (open circuit) falls at phase + k/freq.
    swing is the open-circuit peak-to-peak per side and edge the 20-80 % time.
    With stop the sources are B sources of time up to stop, which set no breakpoints.
    """
    if freq <= 0 or swing <= 0 or edge <= 0:
        raise ValueError("frequency, swing and edge must be positive")
    period = 1.0 / freq
    ramp = edge / 0.6
    if ramp >= period / 2:
        raise ValueError(f"edge {edge} too slow for {freq} Hz")
    delay = (phase - ramp / 2) % period
    width = period / 2 - ramp
    low, high = cm - swing / 2, cm + swing / 2
    lines, starts = [], []
    for side, (first, second) in (("p", (low, high)), ("n", (high, low))):
        source, pad = f"{prefix}_src{side}", f"{prefix}{side}"
        if stop is None:
            timing = " ".join(_time(value) for value in (delay, ramp, ramp, width, period))
            lines.append(f"V{prefix}{side} {source}0 0 PULSE({_number(first)} {_number(second)} {timing})")
        else:
            if not stop > 0:
                raise ValueError(f"stop {stop} must be positive")
            times, volts = clock_corners(first, second, delay, ramp, width, period, stop)
            lines += _expression(f"B{prefix}{side}", f"{source}0", "0", times, volts)
        lines.append(f"R{prefix}{side} {source} {pad} {_number(SOURCE_OHMS)}")
        starts.append(f"V{prefix}{side}0 {source} {source}0 PWL(0 {_number(cm - first)} {_time(START)} 0)")

    # The operating point takes a PULSE source at its first level, and the AC
    # coupling of clk_in would then hold the 0.4 V difference of the two sides
    # for its 14 ns time constant. A series step holds both sides at the common
    # mode at t = 0 and leaves the pulse alone from START on.
    return lines + starts
