# ==============================================================================
# pi_bench.py    phase interpolator linearity, carries and power
# ==============================================================================
"""The pi bench of signoff: a code sweep of pi_core and carry runs of pi with its bus register."""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from hurdlerx import checker, lane, netlist, sources, threads, waves

TOOL = "pi"
ROOT = Path(__file__).resolve().parent.parent
CELLS = ("bias", "clk_in", "pi", "clk_tree", "div2")

# ------------------------------------------------------------------------------
# Code bus
# ------------------------------------------------------------------------------
CLOCK   = 8e9
PERIOD  = 1 / CLOCK
CODES   = 128
UNITS   = 32
STEP    = PERIOD / CODES
BITS    = [f"t{index}" for index in range(UNITS - 1, -1, -1)] + ["g1", "g0"]

# ------------------------------------------------------------------------------
# Bench circuit
# ------------------------------------------------------------------------------
CLOCK_CM    = 1.9
Q_PHASE     = PERIOD / 4
WIRE_CAP    = "20f"
SLICER_CAP  = "40f"
DIVIDER_CAP = "60f"
BUS_EDGE    = 20e-12

# ------------------------------------------------------------------------------
# Time step
# ------------------------------------------------------------------------------
# At tt the delay table moved by at most 0.024 steps from a 2 ps to a 3 ps
# step, and a 2 ps step agreed with 1 ps within 0.02 steps. A 4 ps step moved
# it by 0.04 steps at tt and 0.09 at fast from 3 ps and DNL and INL by at most
# 0.03 steps, for a quarter less CPU.
MAX_STEP = 4e-12

# ------------------------------------------------------------------------------
# Code sweep
# ------------------------------------------------------------------------------
# Each code is held for whole clock periods and one step, so the crossing that
# is measured keeps its place in every window while the delay grows by a step
# a code. The first two codes of each quadrant are held for six periods,
# because after a sign change the output rang for about 0.4 ns at tt. The
# first window holds code 0 until the bias and clock inputs stand. Codes
# change 95 ps after an I source edge, which puts the measured crossing 219
# ps after the change at tt and 234 ps at slow (64 and 79 ps of delay at code
# 0). A step settled within 0.05 steps 190 ps after it at tt.
SWEEP_WINDOW = 2 * PERIOD + STEP
LONG_WINDOW  = 6 * PERIOD + STEP
SWEEP_START  = 8 * PERIOD + 95e-12

# ------------------------------------------------------------------------------
# Carry runs
# ------------------------------------------------------------------------------
BUS_CLOCK    = 1e9
BUS_FIRST    = 0.25e-9     # first rising edge of clk, which loads the start code
BUS_LAUNCH   = 0.2e-9
LOGIC_SKEW   = 0.60e-9     # routed code outputs arrive 2.41 to 3.01 ns after clk125 at slow
CARRY_CHECK  = 0.9e-9
CARRY_TAIL   = 0.75e-9
BOUNDARIES   = {"carry_32": 32, "carry_64": 64, "carry_96": 96, "wrap": 128}
DIVIDED      = 2 * PERIOD


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Code map
# ------------------------------------------------------------------------------

def bus(code):
    """Levels (0 or 1) of t0..t31, g1 and g0 for a code of 0..127."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
        raise ValueError(f"code {code!r} is outside 0..{CODES - 1}")
    quadrant, offset = int(code) >> 5, int(code) & 31
    units = offset if quadrant % 2 == 0 else UNITS - offset
    gray = quadrant ^ (quadrant >> 1)
    levels = {f"t{index}": int(index < units) for index in range(UNITS)}
    levels["g1"], levels["g0"] = gray >> 1 & 1, gray & 1
    return levels


def weights(levels):
    """Signed units on the I and the Q input for a set of bus levels."""
    on_q = sum(levels[f"t{index}"] for index in range(UNITS))
    return (UNITS - on_q) * (-1 if levels["g0"] else 1), on_q * (-1 if levels["g1"] else 1)


# ------------------------------------------------------------------------------
# Linearity
# ------------------------------------------------------------------------------

def linearity(delays, wrap=None, period=PERIOD):
    """DNL and INL in steps of period / 128 from the delays of codes 0..127.

    Code 128 is code 0 one period later, at wrap when it was measured after
    code 127. INL is centred on its error band, so its two extremes have the
    same size, and the worst INL code is the extreme that lies farther from
    the mean error.
    """
    delays = np.asarray(delays, dtype=float)
    if delays.shape != (CODES,) or not np.isfinite(delays).all():
        raise MeasureError(f"need {CODES} finite delays, got shape {delays.shape}")
    if wrap is None:
        wrap = delays[0] + period
    if not np.isfinite(wrap):
        raise MeasureError(f"the delay after the wrap is {wrap}")
    step = period / CODES
    steps = np.diff(np.append(delays, wrap)) / step
    dnl = steps - 1
    error = (delays - delays[0]) / step - np.arange(CODES)
    inl = error - (error.max() + error.min()) / 2
    extremes = (int(np.argmax(error)), int(np.argmin(error)))
    inl_worst = max(extremes, key=lambda code: abs(error[code] - error.mean()))
    return {"dnl": dnl, "inl": inl, "monotonic": int((steps > 0).all()),
            "dnl_steps": float(np.abs(dnl).max()), "dnl_worst_code": int(np.argmax(np.abs(dnl))),
            "inl_steps": float(np.abs(inl).max()), "inl_worst_code": inl_worst}


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def write_table(path, corner, delays):
    delays = np.asarray(delays, dtype=float)
    lines = [f"# corner {corner} step_ps {STEP * 1e12:.7f}"]
    lines += [f"{code} {(delay - delays[0]) * 1e12:.4f}" for code, delay in enumerate(delays)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(path):
    """Corner, step (s) and delays (s, code 0 at zero) of a pi table; a missing, short or garbled one fails."""
    lines = Path(path).read_text().splitlines()
    header = lines[0].split() if lines else []
    if len(header) != 5 or header[:2] != ["#", "corner"] or header[3] != "step_ps":
        raise ValueError(f"{path}: no header line with the corner and the step")
    try:
        step = float(header[4]) * 1e-12
    except ValueError:
        raise ValueError(f"{path}: cannot read the step {header[4]!r}") from None
    if not abs(step - STEP) < 1e-6 * STEP:
        raise ValueError(f"{path}: step {step * 1e12:g} ps, expected {STEP * 1e12:g} ps")
    delays = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            if len(fields) != 2 or int(fields[0]) != len(delays):
                raise ValueError
            delays.append(float(fields[1]) * 1e-12)
        except ValueError:
            raise ValueError(f"{path}:{number}: cannot read {line!r}") from None
    delays = np.array(delays)
    if len(delays) != CODES or not np.isfinite(delays).all() or delays[0] != 0:
        raise ValueError(f"{path}: {len(delays)} codes, expected {CODES} finite delays from 0 at code 0")
    return header[2], step, delays


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def read(path, names):
    try:
        return waves.read_raw(path, names)
    except (OSError, ValueError) as error:
        raise MeasureError(str(error)) from None


def rising(data, node):
    try:
        return checker.crossing_times(data["time"], data[f"v({node}p)"] - data[f"v({node}n)"], "rising")
    except ValueError as error:
        raise MeasureError(f"{node}: {error}") from None


def measured_edges(edges, changes, period=PERIOD):
    """The last rising output edge of every window, one period or more after the window starts.

    changes holds the start of every window and the end of the last.
    """
    measured = []
    for index, (start, end) in enumerate(zip(changes[:-1], changes[1:])):
        inside = edges[(edges >= start + period) & (edges < end)]
        if inside.size == 0:
            raise MeasureError(f"no output edge of code {index % CODES} between {(start + period) * 1e9:.4f} and "
                               f"{end * 1e9:.4f} ns")
        measured.append(inside[-1])
    return np.array(measured)


def sweep_delays(edges, changes, period=PERIOD):
    """Delay of each window's code from its measured edge, modulo period from the I source's edges, unwrapped."""
    delays = []
    for edge in measured_edges(edges, changes, period):
        delay = np.mod(edge, period)
        if delays:
            delay = delays[-1] + np.mod(delay - delays[-1] + period / 2, period) - period / 2
        delays.append(delay)
    return np.array(delays)


def boundary_moves(edges, codes, changes, period=PERIOD):
    """How far the output of each long window still moves after the edge that a short window would take, in steps."""
    moves = []
    for index in range(1, len(codes)):
        start, end = changes[index], changes[index + 1]
        if end - start < LONG_WINDOW - STEP / 2:
            continue
        early = edges[(edges >= start + period) & (edges < start + SWEEP_WINDOW)]
        late = edges[(edges >= start + period) & (edges < end)]
        if early.size == 0:
            # A clock that jumps by half a period at the change can skip the
            # short window's edge, so the window's first edge stands in.
            early = edges[(edges >= start) & (edges < start + SWEEP_WINDOW)]
        if early.size == 0 or late.size == 0:
            raise MeasureError(f"no output edge early in the window at {start * 1e9:.4f} ns")
        moves.append((np.mod(late[-1] - early[-1] + period / 2, period) - period / 2) / (period / CODES))
    if not moves:
        raise MeasureError("the sweep holds no long window")
    return np.array(moves)


def mean_current(data, name, start, stop):
    time_axis = data["time"]
    window = (time_axis >= start) & (time_axis <= stop)
    if window.sum() < 2:
        raise MeasureError(f"no points of {name} between {start:g} and {stop:g} s")
    return float(np.trapezoid(data[name][window], time_axis[window]) / (time_axis[window][-1] - time_axis[window][0]))


def divider_check(edges, settle, stop, period=DIVIDED):
    """Slips, edges and expected edges of the divided clock after settle.

    The window starts half a period before the first edge after settle and
    holds a whole number of periods, so a steady divider has exactly the
    expected count. A slip is an interval off the period by more than a
    quarter of it.
    """
    after = edges[edges > settle]
    if after.size == 0:
        raise MeasureError(f"no divider edge after {settle * 1e9:g} ns")
    start = after[0] - period / 2
    expected = int((stop - start) // period)
    inside = edges[(edges >= start) & (edges < start + expected * period)]
    if expected < 2 or inside.size < 2:
        raise MeasureError(f"{inside.size} divider edges between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    slips = int((np.abs(np.diff(inside) - period) > period / 4).sum())
    return slips, int(inside.size), expected


def interval_error(edges, settle, period=PERIOD):
    """Largest deviation of the output edge intervals after settle from the period, in steps."""
    after = edges[edges > settle]
    if after.size < 3:
        raise MeasureError(f"{after.size} output edges after {settle * 1e9:g} ns")
    return float(np.abs(np.diff(after) - period).max() / (period / CODES))


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def clock_lines(stop):
    lines = ["vvcc vcc 0 {vcc}", "vvdd vdd 0 {vdd}", "vvss vss 0 0", "vvcc_pi vcc vcc_pi 0", "vvdd_pi vdd vdd_pi 0",
             "iiref vcc iref 500u", "riref vcc iref 100k", "xbias iref vbt vcc vss bias"]
    lines += sources.clock_lines(CLOCK, 0.0, CLOCK_CM, prefix="cki", stop=stop)
    lines += sources.clock_lines(CLOCK, Q_PHASE, CLOCK_CM, prefix="ckq", stop=stop)
    lines += ["xini ckip ckin aip ain vbt vcc vss clk_in", "xinq ckqp ckqn aqp aqn vbt vcc vss clk_in"]
    return lines + [f"xw{net} {net} vss cparasitic c={WIRE_CAP}" for net in ("aip", "ain", "aqp", "aqn", "op", "on")]


def load_lines(env):
    """clk_tree on the interpolator output, every slicer clock loaded, and div2 on its divider output."""
    subcircuits, _ = netlist.read([env["SIGNOFF_NETLIST"]])
    if "clk_tree" not in subcircuits:
        raise MeasureError(f"no clk_tree in {env['SIGNOFF_NETLIST']}")
    ports = subcircuits["clk_tree"].ports
    clocks = [port for port in ports if re.fullmatch(r"c\d+[pn]", port)]
    nodes = {"inp": "op", "inn": "on", "dp": "dvp", "dn": "dvn", "vbt": "vbt", "vcc": "vcc", "vss": "vss"}
    unknown = [port for port in ports if port not in nodes and port not in clocks]
    if unknown or "c0p" not in clocks or "c0n" not in clocks:
        raise MeasureError(f"clk_tree ports {ports} hold no c0p and c0n or hold {unknown}")
    lines = ["xtree " + " ".join(nodes.get(port, port) for port in ports) + " clk_tree"]
    lines += [f"xw{port} {port} vss cparasitic c={SLICER_CAP}" for port in clocks]
    lines.append("xdiv dvp dvn i4p i4n q4p q4n vbt vcc vss div2 units=2 trim=4.5u")
    return lines + [f"xw{net} {net} vss cparasitic c={DIVIDER_CAP}" for net in ("i4p", "i4n", "q4p", "q4n")]


def level_expression(name, points):
    """A B source of time through (time, level) corners, in units of vdd, which sets no breakpoints."""
    pairs = ", ".join(f"{moment!r}, {level}" for moment, level in points)
    return f"b{name} {name} 0 V = {{vdd}} * pwl(time, {pairs})"


def level_source(name, points):
    pairs = " ".join(f"{moment!r} {{vdd*{level}}}" for moment, level in points)
    return f"v{name} {name} 0 pwl({pairs})"


def deck(title, env, body, stop, saves, step=MAX_STEP):
    # The register's storage nodes float while their pass gates are off, and
    # at slow_cold the operating point of a carry run failed without a shunt
    # on every node.
    text = [title, f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}", *body,
            f".tran {step!r} {stop!r} 0 {step!r}", f".save {' '.join(saves)}", ".options acct rshunt=1e10",
            ".control", "set num_threads=1", ".endc", ".end"]
    return "\n".join(text + [""])


def sweep_schedule():
    """Codes of the sweep windows and the window bounds, from code 0 up through 127 and back to 0."""
    codes = list(range(CODES)) + [0]
    changes = [SWEEP_START - LONG_WINDOW]
    for code in codes:
        changes.append(changes[-1] + (LONG_WINDOW if code % UNITS < 2 else SWEEP_WINDOW))
    return codes, changes


def sweep_deck(env, step=MAX_STEP):
    codes, changes = sweep_schedule()
    stop = changes[-1]
    body = clock_lines(stop)
    for name in BITS:
        points = [(0.0, bus(codes[0])[name])]
        for code, previous, change in zip(codes[1:], codes, changes[1:]):
            old, new = bus(previous)[name], bus(code)[name]
            if old != new:
                points += [(change, old), (change + BUS_EDGE, new)]
        points.append((stop, points[-1][1]))
        body.append(level_expression(name, points))
    body.append("xpi aip ain aqp aqn op on " + " ".join(BITS) + " vbt vcc_pi vdd_pi vss pi_core")
    body += load_lines(env)
    saves = ["v(c0p)", "v(c0n)", "i(vvcc_pi)", "i(vvdd_pi)"]
    return deck("* pi code sweep", env, body, stop, saves, step), saves, stop


def carry_codes(boundary):
    """Codes of a carry run: up across the boundary, then back down across it."""
    return [(boundary + offset) % CODES for offset in (-1, 0, -1)]


def launch_order(old, new, rising):
    """Bits that change from old to new in launch order: at a carry going up the sign bit first."""
    changed = [name for name in BITS if bus(old)[name] != bus(new)[name]]
    signs = [name for name in changed if name.startswith("g")]
    units = [name for name in changed if name.startswith("t")]
    return signs + units if rising else units + signs


def carry_deck(env, boundary, step=MAX_STEP):
    codes = carry_codes(boundary)
    edges = [BUS_FIRST + index / BUS_CLOCK for index in range(len(codes))]
    stop = edges[-1] + CARRY_TAIL
    body = clock_lines(stop)
    points = {name: [(0.0, bus(codes[0])[name])] for name in BITS}

    # changed bits in launch order, spread over the logic's skew
    for index in range(1, len(codes)):
        order = launch_order(codes[index - 1], codes[index], rising=codes[index] == (codes[index - 1] + 1) % CODES)
        for position, name in enumerate(order):
            spread = LOGIC_SKEW * (position / (len(order) - 1) if len(order) > 1 else 1.0)
            launch = edges[index - 1] + BUS_LAUNCH + spread
            level = bus(codes[index])[name]
            points[name] += [(launch, 1 - level), (launch + BUS_EDGE, level)]
    for name in BITS:
        body.append(level_source(f"d{name}", points[name]))
    period = 1 / BUS_CLOCK
    body.append(f"vclk clk 0 pulse(0 {{vdd}} {BUS_FIRST - BUS_EDGE / 2!r} {BUS_EDGE!r} {BUS_EDGE!r} "
                f"{period / 2 - BUS_EDGE!r} {period!r})")
    body.append("xpi aip ain aqp aqn op on " + " ".join(f"d{name}" for name in BITS) + " clk vbt vcc_pi vdd_pi vss pi")
    body += load_lines(env)
    saves = ["v(c0p)", "v(c0n)", "v(i4p)", "v(i4n)"]
    return deck(f"* pi carry run across code {boundary % CODES}", env, body, stop, saves, step), saves, stop, edges


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------

def say(message):
    print(f"{TOOL}: {message}", file=sys.stderr, flush=True)


def simulate(env, name, text, stop):
    """Run a transient deck in SIGNOFF_DIR, reporting progress by tenths of stop; returns the raw path and CPU s."""
    folder = Path(env["SIGNOFF_DIR"])
    (folder / f"{name}.sp").write_text(text)
    raw = folder / f"{name}.raw"
    raw.unlink(missing_ok=True)
    extra = {"SPICE_USERINIT_DIR": env["SPICE_USERINIT_DIR"]} if "SPICE_USERINIT_DIR" in env else {}
    started, mark = time.monotonic(), 0.1
    say(f"{name} started")
    with open(folder / f"{name}.log", "w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", "-r", raw.name, f"{name}.sp"], cwd=folder, stdout=log_file,
                                   stderr=subprocess.STDOUT, env=dict(os.environ, OMP_NUM_THREADS="1", **extra))
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                break
            reached = waves.raw_progress(raw)
            if reached is not None and reached >= mark * stop:
                say(f"{name} at {reached * 1e9:.2f} of {stop * 1e9:.2f} ns, {time.monotonic() - started:.0f} s")
                while mark * stop <= reached:
                    mark += 0.1
            time.sleep(2)
    log = (folder / f"{name}.log").read_text(errors="replace")
    bad = [line for line in log.split("\n") if line.strip().lower().startswith(("error", "fatal"))
           or "Timestep too small" in line or "aborted" in line or "doAnalyses" in line]
    code = os.waitstatus_to_exitcode(status)
    if code != 0 or bad:
        raise SystemExit(f"{TOOL}: ngspice failed in {name}: {bad[:3] or code}")
    profile = lane.run_profile(log)
    profile["cpu_s"] = usage.ru_utime + usage.ru_stime
    summary = ", ".join(f"{key} {value:.6g}" for key, value in profile.items())
    say(f"{name} done in {time.monotonic() - started:.0f} s ({summary})")
    return raw, profile


# ------------------------------------------------------------------------------
# Parts
# ------------------------------------------------------------------------------

def sweep(env, step=MAX_STEP):
    text, saves, stop = sweep_deck(env, step)
    raw, profile = simulate(env, "pi_sweep", text, stop)
    return sweep_figures(raw, saves, env), profile["cpu_s"]


def sweep_figures(raw, saves, env):
    data = read(raw, saves)
    codes, changes = sweep_schedule()
    edges = rising(data, "c0")
    measured = sweep_delays(edges, changes)
    lags = measured_edges(edges, changes) - np.array(changes[:-1])
    moves = boundary_moves(edges, codes, changes)
    delays = measured[:CODES]
    result = linearity(delays, measured[CODES])
    write_table(Path(env["SIGNOFF_DIR"]) / "pi_table.txt", env["SIGNOFF_CORNER"], delays)
    vcc = float(env["SIGNOFF_VCC"])
    vdd = float(env["SIGNOFF_VDD"])
    power_vcc = vcc * mean_current(data, "i(vvcc_pi)", changes[1], changes[-1])
    power_vdd = vdd * mean_current(data, "i(vvdd_pi)", changes[1], changes[-1])
    return {
        "dnl_steps": result["dnl_steps"],
        "inl_steps": result["inl_steps"],
        "dnl_worst_code": result["dnl_worst_code"],
        "inl_worst_code": result["inl_worst_code"],
        "monotonic": result["monotonic"],
        "delay_code0_ps": delays[0] * 1e12,
        "wrap_repeat_steps": (measured[-1] - delays[0] - PERIOD) / STEP,
        "boundary_settle_steps": float(np.abs(moves).max()),
        "settle_ps": float(lags[1:].min()) * 1e12,
        "power_mw": (power_vcc + power_vdd) * 1e3,
        "power_vcc_mw": power_vcc * 1e3,
        "power_vdd_mw": power_vdd * 1e3,
    }


def carry(env, name, boundary, step=MAX_STEP):
    text, saves, stop, edges = carry_deck(env, boundary, step)
    raw, profile = simulate(env, f"pi_{name}", text, stop)
    data = read(raw, saves)
    slips, count, expected = divider_check(rising(data, "i4"), CARRY_CHECK, stop)
    return {"slips": slips, "edges": count, "expected": expected,
            "step": interval_error(rising(data, "c0"), CARRY_CHECK)}, profile["cpu_s"]


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def environment():
    return lane.environment(TOOL, "run through signoff")


def corner_environment(corner, folder):
    """The signoff environment for a run outside it, with the header, the bench's cells and .spiceinit in folder."""
    cells = "\n".join((ROOT / "cells" / f"{cell}.sp").read_text() for cell in CELLS)
    env = lane.corner_environment(corner, folder, cells, TOOL)
    env["SIGNOFF_DIR"] = str(Path(folder).resolve())
    return env


def main():
    parser = argparse.ArgumentParser(description="Phase interpolator bench through signoff or at a corner.")
    parser.add_argument("--corner", help="run outside signoff at this corner, in build/pi/CORNER")
    parser.add_argument("--out", type=Path, metavar="DIR", help="run folder with --corner (default build/pi/CORNER)")
    parser.add_argument("--step", type=float, default=MAX_STEP * 1e12, metavar="PS", help="largest time step in ps")
    arguments = parser.parse_args()
    if arguments.corner:
        env = corner_environment(arguments.corner, arguments.out or ROOT / "build" / "pi" / arguments.corner)
    else:
        env = environment()
    step = arguments.step * 1e-12
    started = time.process_time()

    # sweep and carry runs side by side, one ngspice thread each
    with concurrent.futures.ThreadPoolExecutor(max_workers=threads()) as pool:
        sweep_job = pool.submit(sweep, env, step)
        carry_jobs = {name: pool.submit(carry, env, name, boundary, step) for name, boundary in BOUNDARIES.items()}
        try:
            figures, sweep_cpu = sweep_job.result()
            carries = {name: job.result() for name, job in carry_jobs.items()}
        except (MeasureError, SystemExit) as error:
            pool.shutdown(cancel_futures=True)
            message = str(error)
            raise SystemExit(message if message.startswith(f"{TOOL}:") else f"{TOOL}: {message}") from None

    figures["divider_slips"] = sum(result["slips"] for result, _ in carries.values())
    figures["divider_edges"] = sum(result["edges"] for result, _ in carries.values())
    figures["divider_edges_expected"] = sum(result["expected"] for result, _ in carries.values())
    figures["carry_step_max_steps"] = max(result["step"] for result, _ in carries.values())
    for name, (result, _) in carries.items():
        figures[f"{name}_slips"] = result["slips"]
        figures[f"{name}_step_max_steps"] = result["step"]
    figures["sweep_cpu_s"] = sweep_cpu
    figures["carry_cpu_s"] = sum(cpu for _, cpu in carries.values())
    figures["cpu_s"] = time.process_time() - started + lane.child_cpu()
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
