# ==============================================================================
# lane.py    transistor lane bench: pulse, PRBS7 run, bits, eyes, power
# ==============================================================================
"""The lane bench of signoff (bench lane), also run by `make lane`."""

import concurrent.futures
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from hurdlerx import checker, eye, netlist, prbs, sources, waves

ROOT = Path(__file__).resolve().parent.parent
UI = 62.5e-12
CLOCK = 8e9
STEP = 1e-12
LANE_STEP = 2e-12
RAMP = 0.5e-9

# ------------------------------------------------------------------------------
# Stand-in codes
# ------------------------------------------------------------------------------
# Until training exists the CTLE runs at its top HF code and middle LF code,
# and every threshold DAC sits at code 0, so the slicers decide at the
# pedestals alone (-118, 0 and +118 mV).
HF_CODE = 7
LF_CODE = 1
DAC_CODES = (0, 0, 0)

# ------------------------------------------------------------------------------
# Run lengths
# ------------------------------------------------------------------------------
PULSE_START = 2.0e-9
PULSE_STOP = 5.5e-9
LANE_SYMBOLS = 280
SETTLE = 3.0e-9
FOOT_FRACTIONS = (0.002, 0.001, 0.005)

# ------------------------------------------------------------------------------
# Blocks and their supplies
# ------------------------------------------------------------------------------
BLOCKS = {
    "bias": ["vcc"], "term": ["vcc"], "ctle_hf": ["vcc"], "ctle_lf": ["vcc"], "ctle": ["vdd"],
    "clock": ["vcc"], "slicer": ["vcc", "vdd"], "decoder": ["vcc"], "divider": ["vcc"],
    "demux": ["vcc"], "branch": ["vcc", "vdd"], "cmos_clock": ["vcc", "vdd"], "loads": ["vcc", "vdd"],
}
FRONT_BLOCKS = ("bias", "term", "ctle_hf", "ctle_lf", "ctle", "clock", "slicer")
ASSEMBLIES = ("lane_front.sp", "demux4.sp", "lane_back.sp", "lane_cmos.sp")


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"lane: {', '.join(missing)} not set; run through signoff (make lane)")
    return {name: os.environ[name] for name in names}


def supply_lines(blocks, ramp=False):
    if ramp:
        lines = [f"vvcc vcc 0 pwl(0 0 {RAMP} {{vcc}})", f"vvdd vdd 0 pwl(0 0 {RAMP} {{vdd}})", "vvss vss 0 0"]
    else:
        lines = ["vvcc vcc 0 {vcc}", "vvdd vdd 0 {vdd}", "vvss vss 0 0"]
    for block in blocks:
        for rail in BLOCKS[block]:
            lines.append(f"v{rail}_{block} {rail} {rail}_{block} 0")
    lines.append(f"iiref vcc_bias iref pwl(0 0 {RAMP} 500u)" if ramp else "iiref vcc_bias iref 500u")
    lines.append("riref vcc_bias iref 100k")
    return lines


def code_lines(dac=DAC_CODES):
    lines = ["vzero zero 0 0", "vped ped 0 {vdd}", "vmute mute 0 0"]
    for bit in range(3):
        lines.append(f"vhf{bit} hf{bit} 0 {{{'vdd' if HF_CODE >> bit & 1 else 0}}}")
    for bit in range(2):
        lines.append(f"vlf{bit} lf{bit} 0 {{{'vdd' if LF_CODE >> bit & 1 else 0}}}")
    for slicer, code in enumerate(dac):
        word = code & 0x3F
        for bit in range(6):
            lines.append(f"vth{slicer}_{bit} th{slicer}_{bit} 0 {{{'vdd' if word >> bit & 1 else 0}}}")
    return lines


def deck(title, env, body, analysis, saves, output):
    text = [title, f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
            f".include {ROOT}/benches/channel.sp", *body, analysis,
            ".control", "set num_threads=1",
            "option interp", "run", f"wrdata {output} {' '.join(saves)}"]
    return "\n".join(text + ["quit", ".endc", ".end", ""])


def simulate(folder, name, text, extra=None):
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1", **(extra or {})))
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.split("\n")
           if line.strip().lower().startswith(("error", "fatal")) or "Timestep too small" in line or "aborted" in line]
    if done.returncode != 0 or bad:
        raise SystemExit(f"lane: ngspice failed in {name}: {bad[:3] or done.returncode}")
    return log


def current_vectors(blocks):
    return [f"i(v{rail}_{block})" for block in blocks for rail in BLOCKS[block]]


def powers(data, blocks, start, stop, volts):
    time_axis = data["time"]
    window = (time_axis >= start) & (time_axis <= stop)
    result = {}
    for block in blocks:
        total = 0.0
        for rail in BLOCKS[block]:
            current = data[f"i(v{rail}_{block})"]
            total += volts[rail] * float(np.trapezoid(current[window], time_axis[window]) / (time_axis[window][-1] - time_axis[window][0]))
        result[block] = total
    return result


# ------------------------------------------------------------------------------
# Sampling phase from the pulse response
# ------------------------------------------------------------------------------

def sampling_time(time_axis, response, fraction):
    """ts of the rule h(ts - T) = 0, taken as one UI after the last point before the main lobe below fraction of the peak."""
    grid = np.arange(time_axis[0], time_axis[-1], STEP)
    pulse = np.interp(grid, time_axis, response)
    peak = int(np.argmax(pulse))
    if pulse[peak] <= 0:
        raise SystemExit("lane: the pulse response has no positive peak")
    below = np.nonzero(pulse[:peak] < fraction * pulse[peak])[0]
    if below.size == 0:
        raise SystemExit("lane: the pulse response has no foot before its peak")
    return grid[below[-1]] + UI, grid[peak], pulse[peak]


def periodic_phase(times, period):
    """Phase in [0, period) farthest from every time of the list, taken modulo period."""
    if len(times) == 0:
        raise SystemExit("lane: no transitions to place the sampling instant")
    phases = np.sort(np.mod(times, period))
    gaps = np.diff(np.append(phases, phases[0] + period))
    widest = int(np.argmax(gaps))
    return float(np.mod(phases[widest] + gaps[widest] / 2, period)), float(gaps[widest])


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def cell_text():
    """The leaf cells and the kit's standard cells as one netlist, for runs outside signoff."""
    kit = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    return "\n".join([*(path.read_text() for path in sorted((ROOT / "cells").glob("*.sp"))), f".include {kit}"])


def assembly_files():
    return [ROOT / "assemblies" / name for name in ASSEMBLIES]


# A latch at its metastable point stalls the operating point, so every latch
# is held in one definite state while the operating point is found. .nodeset
# alone does not get the CML lane to converge.
LATCH_NODES = {"slicer": ("mp", "mn", "outp", "outn"), "div2_latch": ("qp", "qn"), "demux2_latch": ("qp", "qn")}


def latch_states(files, vcc):
    subcircuits, top = netlist.read([ROOT / "cells" / f"{name}.sp" for name in ("slicer", "div2", "demux2")] + files)
    lines = []
    for path, model, ports in netlist.instances(top, subcircuits):
        nodes = [ports.get(node, f"{path}.{node}") for node in LATCH_NODES.get(model, ())]
        for high, low in zip(nodes[0::2], nodes[1::2]):
            lines.append(f".ic v({high})={vcc:.4g} v({low})={vcc - 0.25:.4g}")
    return lines


def lane_body(symbols, phase=0.0, cm=1.9, front_only=False, vcc=2.5, ramp=False, files=None):
    """Top-level lines of the lane: supplies, codes, transmitter, channel, clock and assemblies.

    With ramp the supplies, the reference current and the common mode of the
    transmitter and clock rise from zero, for a run that starts with uic.
    """
    blocks = FRONT_BLOCKS if front_only else tuple(BLOCKS)
    body = supply_lines(blocks, ramp) + code_lines()
    if symbols is None:
        body += ["vtxp txp 0 {vcc-0.6}", "vtxn txn 0 {vcc-0.6}", "vckp ckp 0 {vcc-0.6}", "vckn ckn 0 {vcc-0.6}"]
    else:
        signals = sources.tx_lines(symbols, UI, 0.0, cm) + sources.clock_lines(CLOCK, phase, cm)
        if ramp:
            signals = [re.sub(r"^(V\S+ \S+) 0 ", r"\1 ramp ", line) for line in signals]
            signals.append(f"vramp ramp 0 pwl(0 {-cm:.4g} {RAMP} 0)")
        body += signals
    body.append("xchannel txp txn rxpadp rxpadn channel")
    files = files or (assembly_files()[:1] if front_only else assembly_files())
    body += [f".include {path}" for path in files]
    if not ramp:
        body += latch_states(files, vcc)
    body.append(".option rshunt=1e10")
    return body


def differential(data, node):
    return data[f"v({node}p)"] - data[f"v({node}n)"]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

PULSE_SAVES = ["v(out0p)", "v(out0n)", "v(ckp)", "v(ckn)", "v(c0p)", "v(c0n)", "v(vcm)"]


def pulse_response(data, base):
    """Response to one outer-level pulse: the pulse run less the baseline run, per unit of the step."""
    return (differential(data, "out0") - differential(base, "out0")) / 2


def pulse_run(env, folder, cm):
    """Single outer pulse on a low baseline through channel, pads, CTLE and the slicer loads.

    The running clock kicks the slicer inputs back onto the CTLE output, so the
    same deck is also run without the pulse and the difference is the response.
    """
    count = int(round(PULSE_STOP / UI))
    mark = int(round(PULSE_START / UI))
    saves = PULSE_SAVES
    jobs = []
    for name, level in (("pulse", 3), ("baseline", 0)):
        symbols = np.zeros(count, dtype=int)
        symbols[mark] = level
        body = lane_body(symbols, 0.0, cm, front_only=True, vcc=cm + 0.6)
        jobs.append((folder, name, deck(f"* lane {name} run", env, body, f".tran {STEP} {PULSE_STOP}", saves, f"{name}.txt")))

    # the two runs are independent, one ngspice thread each
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        list(pool.map(lambda job: simulate(*job), jobs))
    runs = {name: waves.read(folder / f"{name}.txt", saves) for _, name, _ in jobs}
    data, base = runs["pulse"], runs["baseline"]
    if not np.array_equal(data["time"], base["time"]):
        raise SystemExit("lane: pulse and baseline runs have different time grids")
    response = pulse_response(data, base)
    source = checker.crossing_times(data["time"], differential(data, "ck"), "rising")
    arrival = checker.crossing_times(data["time"], differential(data, "c0"), "rising")
    late = arrival[arrival > 1e-9]
    delays = [edge - source[source <= edge].max() for edge in late if (source <= edge).any()]
    if not delays:
        raise SystemExit("lane: no slicer clock edge follows a source edge in the pulse run")
    return data["time"], response, float(np.median(delays)), float(np.interp(PULSE_START, data["time"], data["v(vcm)"])), mark * UI


STREAMS = [(p, b, k) for p in (0, 1) for b in ("msb", "lsb") for k in range(4)]


def stream_node(key):
    p, b, k = key
    return f"s{p}{b[0]}{k}"


def lane_saves():
    saves = ["v(out0p)", "v(out0n)", "v(c0p)", "v(c0n)", "v(clk250)"]
    saves += [f"v({stream_node(key)}{side})" for key in STREAMS for side in "pn"]
    saves += [f"v(bq{bit})" for bit in range(8)]
    return saves + current_vectors(BLOCKS)


def lane_run(env, folder, symbols, phase, cm):
    stop = len(symbols) * UI
    saves = lane_saves()
    body = lane_body(symbols, phase, cm, ramp=True)
    simulate(folder, "lane", deck("* lane PRBS7 run", env, body, f".tran {LANE_STEP} {stop} uic", saves, "lane.txt"))
    return waves.read(folder / "lane.txt", saves), stop


# ------------------------------------------------------------------------------
# Bits at the CML outputs and the CMOS branch
# ------------------------------------------------------------------------------
CML_FIRST = 4.0e-9
CML_PERIOD = 500e-12
CML_MIN_SWING = 0.1
BRANCH_FIRST = 7.0e-9
BRANCH_KEY = (0, "msb", 0)


def cml_streams(data, stop):
    time_axis = data["time"]
    settled = []
    for key in STREAMS:
        diff = differential(data, stream_node(key))
        for direction in ("rising", "falling"):
            try:
                edges = checker.crossing_times(time_axis, diff, direction)
            except ValueError:
                continue
            settled += list(edges[edges > CML_FIRST])
    phase, window = periodic_phase(np.array(settled), CML_PERIOD)
    first = CML_FIRST + np.mod(phase - CML_FIRST, CML_PERIOD)
    times = np.arange(first, stop - 50e-12, CML_PERIOD)
    streams = {}
    for key in STREAMS:
        node = stream_node(key)
        streams[key] = checker.sample_differential(time_axis, data[f"v({node}p)"], data[f"v({node}n)"], times, CML_MIN_SWING)
    return streams, window


def branch_words(data, vdd, stop):
    time_axis = data["time"]
    edges = checker.crossing_times(time_axis, data["v(clk250)"], "falling", vdd / 2)
    edges = edges[(edges > BRANCH_FIRST) & (edges < stop)]
    if edges.size == 0:
        raise SystemExit("lane: no clk250 edge to capture the branch words")
    words = []
    for edge in edges:
        levels = np.array([np.interp(edge, time_axis, data[f"v(bq{bit})"]) for bit in range(8)])
        if (np.abs(levels - vdd / 2) < 0.3 * vdd).any():
            raise SystemExit(f"lane: branch word at {edge:.4g} s is not at CMOS levels: {np.round(levels, 3)}")
        words.append((levels > vdd / 2).astype(np.int8))
    return np.array(words)


def check_branch(pattern, alignment, words, count):
    best = None
    for first in range(-32, count + 8, 8):
        result = checker.check_branch(pattern, alignment, BRANCH_KEY, words, first)
        if best is None or result.errors < best.errors:
            best = result
    return best


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    env = environment()
    started = time.process_time()
    folder = Path(env["SIGNOFF_DIR"])
    volts = {"vcc": float(os.environ["SIGNOFF_VCC"]), "vdd": float(os.environ["SIGNOFF_VDD"])}

    # pulse response, sampling phase and clock delay
    time_axis, response, clock_delay, vcm, pulse_start = pulse_run(env, folder, volts["vcc"] - 0.6)
    samples = {fraction: sampling_time(time_axis, response, fraction) for fraction in FOOT_FRACTIONS}
    ts, peak_time, peak = samples[FOOT_FRACTIONS[0]]
    sample_offset = ts - pulse_start
    phase = float(np.mod(sample_offset - clock_delay, 2 * UI))

    # PRBS7 through the lane
    pattern = prbs.pattern()
    symbols = np.resize(pattern, LANE_SYMBOLS)
    data, stop = lane_run(env, folder, symbols, phase, vcm)

    streams, window = cml_streams(data, stop)
    alignment = checker.check(pattern, streams)
    words = branch_words(data, volts["vdd"], stop)
    branch = check_branch(pattern, alignment, words, len(streams[BRANCH_KEY]))

    # eyes at the CTLE output
    start = int(math.ceil(SETTLE / UI))
    count = int((stop - sample_offset - UI) / UI) - start
    eyes = {}
    for fraction, (when, _, _) in samples.items():
        eyes[fraction] = eye.eye(data["time"], differential(data, "out0"), when - pulse_start, UI, symbols, start, count)
    main_eye = eyes[FOOT_FRACTIONS[0]]

    # power
    power = powers(data, BLOCKS, SETTLE, stop, volts)
    total = sum(power.values())
    counted = total - power["loads"] + 15 * power["branch"]

    figures = {
        "errors": alignment.errors + branch.errors,
        "cml_errors": alignment.errors,
        "branch_errors": branch.errors,
        "bits": alignment.bits,
        "branch_bits": branch.bits,
        "rotation": alignment.rotation,
        "cml_sample_window_ps": window * 1e12,
        "eye_height_mv": main_eye.worst_height * 1e3,
        "eye_width_ui": main_eye.worst_width,
        "eye_height_foot_0p1_mv": eyes[0.001].worst_height * 1e3,
        "eye_height_foot_0p5_mv": eyes[0.005].worst_height * 1e3,
        "ts_before_peak_ui": (peak_time - ts) / UI,
        "pulse_peak_mv": peak * 1e3,
        "clock_delay_ps": clock_delay * 1e12,
        "clock_phase_ps": phase * 1e12,
        "vcm_v": vcm,
        "energy_pj_per_bit": counted / 32e9 * 1e12,
        "power_total_mw": counted * 1e3,
    }
    for level in range(3):
        figures[f"eye{level}_height_mv"] = main_eye.heights[level] * 1e3
        figures[f"eye{level}_width_ui"] = main_eye.widths[level]
    for block, value in power.items():
        figures[f"power_{block}_mw"] = value * 1e3
    figures["cpu_s"] = time.process_time() - started + child_cpu()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def child_cpu():
    usage = os.times()
    return usage.children_user + usage.children_system


if __name__ == "__main__":
    sys.exit(main())
