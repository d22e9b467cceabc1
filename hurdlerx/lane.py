# ==============================================================================
# lane.py    transistor lane bench: pulse, PRBS7 run, bits, eyes, power
# ==============================================================================
"""The lane bench of signoff (bench lane), also run by `make lane`.

run() gives the transistor parts to other scripts at any set of codes.
"""

import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from hurdlerx import checker, eye, netlist, prbs, pulse, sources, threads, waves

ROOT = Path(__file__).resolve().parent.parent
UI = 62.5e-12
CLOCK = 8e9
RAMP = 0.5e-9

# ------------------------------------------------------------------------------
# Time steps
# ------------------------------------------------------------------------------
# The eye height moves with the largest lane step. Over the same 72 symbols at
# tt it is 74.7 mV at 2 ps, 72.4 mV at 3 ps and 68.8 mV at 4 ps, and a 10 ps
# step stops at the end of the supply ramp with timestep too small.
PULSE_STEP = 1e-12
LANE_STEP  = 3e-12
CLOCK_STEP = 2e-12

# ------------------------------------------------------------------------------
# Reset
# ------------------------------------------------------------------------------
# The logic holds both LF bits high in reset, so every shelf branch of ctle_lf
# is on while the supplies ramp and its bottom plate stays at vss. The lane
# releases them once the reference current stands.
RESET_RELEASE = 1.5e-9
RESET_EDGE    = 20e-12

# ------------------------------------------------------------------------------
# Stand-in codes
# ------------------------------------------------------------------------------
# Until training exists the CTLE runs at its top HF code and middle LF code,
# and every threshold DAC sits at code 0, so the slicers decide at the
# pedestals alone (-118, 0 and +118 mV).
STAND_IN_CODES = {"hf": 7, "lf": 1, "thr": [0, 0, 0, 0, 0, 0], "ped": True}

# ------------------------------------------------------------------------------
# Run lengths
# ------------------------------------------------------------------------------
# A des8 word captured at a clk250 edge holds the stream's bits from about
# 9 to 5 ns before it, so with CML_FIRST at 4 ns the first whole word is
# captured at 12.5 ns or later. With the divider start below the capture
# edges fell at 2.35 to 3.73 ns plus whole 4 ns periods over the corners,
# and the second whole word at 19.73 ns at the latest, so the run ends at
# 20.5 ns. The interpolator's reference and idle currents settle about
# 2.3 ns after the supply ramp at slow, where the slicer clock still wandered
# by 3 ps at 2 ns, so the clock run reads its edges from 2.4 ns.
PULSE_START    = 2.0e-9
PULSE_STOP     = 5.5e-9
CLOCK_STOP     = 3.0e-9
CLOCK_SETTLE   = 2.4e-9
LANE_SYMBOLS   = 328
SETTLE         = 3.0e-9
FOOT_FRACTIONS = (0.002, 0.001, 0.005)

# ------------------------------------------------------------------------------
# Small-signal pulse
# ------------------------------------------------------------------------------
# 801 points from 0 Hz to 60 GHz repeat the pulse every 13.3 ns, long after
# its tail has gone, and the transform is read on a 0.25 ps grid. At tt the
# foot crossing moves 0.06 ps from 100 to 50 MHz steps and not at all from 60
# to 80 GHz.
AC_POINTS   = 801
AC_STOP     = 60e9
PULSE_GRID  = 0.25e-12
CLOCK_HIGH  = 0.9          # static slicer clock levels below vcc, L2 as in clk_tree
CLOCK_LOW   = 1.15
CLOCK_NETS  = [f"c{index}" for index in range(8)]
CLOCK_PARTS = ("xckin", "xckinq", "xpi", "xtree")
DATA_PARTS  = ("xpadp", "xpadn", "xwpadp", "xwpadn", "xterm", "xhf", "xwhfp", "xwhfn", "xlf")

# ------------------------------------------------------------------------------
# Blocks and their supplies
# ------------------------------------------------------------------------------
BLOCKS = {
    "bias": ["vcc"], "term": ["vcc"], "ctle_hf": ["vcc"], "ctle_lf": ["vcc"], "ctle": ["vdd"],
    "clock": ["vcc"], "slicer": ["vcc", "vdd"], "decoder": ["vcc"], "divider": ["vcc"],
    "demux": ["vcc"], "branch": ["vcc", "vdd"], "cmos_clock": ["vcc", "vdd"], "loads": ["vcc", "vdd"],
    "pi": ["vcc", "vdd"], "error": ["vcc", "vdd"],
}
FRONT_BLOCKS = ("bias", "term", "ctle_hf", "ctle_lf", "ctle", "clock", "slicer", "pi", "error")

# ------------------------------------------------------------------------------
# Interpolator and error path
# ------------------------------------------------------------------------------
# The bench holds the interpolator at the middle of its first quadrant, where
# I and Q carry equal weights and its output is smallest, and places the I and
# Q sources around it. The error slicers sit at the top level, half a level
# spacing above the t2 threshold of their phase, taken from the pedestal and
# LSB of the plan (118 mV and 5 mV).
PI_CODE        = 16
QUADRATURE     = 1 / CLOCK / 4
PEDESTAL_LSBS  = 118 / 5
OTHER_BRANCHES = 17
ASSEMBLIES = ("lane_front.sp", "demux4.sp", "lane_back.sp", "lane_cmos.sp")


def environment(tool="lane", hint="run through signoff (make lane)"):
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VCC", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"{tool}: {', '.join(missing)} not set; {hint} or give --corner")
    return {name: os.environ[name] for name in names}


def corner_environment(corner, folder, cells=None, tool="lane"):
    """The same environment for a run outside signoff, with the header, cells and .spiceinit in folder.

    cells is the netlist text, every leaf cell and the kit's standard cells
    when None.
    """
    from hurdlerx import spice

    corners = spice.corners()
    if corner not in corners:
        raise SystemExit(f"{tool}: no corner {corner}; the corners are {', '.join(corners)}")
    folder.mkdir(parents=True, exist_ok=True)
    spice.spiceinit(folder)
    (folder / "header.spice").write_text(spice.header(corner))
    (folder / "cells.spice").write_text(cell_text() if cells is None else cells)
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str((folder / "header.spice").resolve()),
            "SIGNOFF_NETLIST": str((folder / "cells.spice").resolve()), "SIGNOFF_CORNER": corner,
            "SIGNOFF_VCC": str(corners[corner]["params"]["vcc"]), "SIGNOFF_VDD": str(corners[corner]["vdd"]),
            "SPICE_USERINIT_DIR": str(folder.resolve())}


def supply_lines(blocks, ramp=False):
    if ramp:
        lines = [f"vvcc vcc 0 pwl(0 0 {RAMP} {{vcc}})", f"vvdd vdd 0 pwl(0 0 {RAMP} {{vdd}})", "vvss vss 0 0"]
    else:
        lines = ["vvcc vcc 0 {vcc}", "vvdd vdd 0 {vdd}", "vvss vss 0 0"]
    for block in blocks:
        for rail in BLOCKS[block]:
            lines.append(f"v{rail}_{block} {rail} {rail}_{block} 0")
    # The reference current rises only after the supplies stand. Tails biased
    # during the supply ramp sit in hard saturation under the input common
    # mode that the channel still holds low, and at slow_cold the kink at the
    # end of the ramp then stalls the time step.
    lines.append(f"iiref vcc_bias iref pwl(0 0 {RAMP} 0 {2 * RAMP} 500u)" if ramp else "iiref vcc_bias iref 500u")
    lines.append("riref vcc_bias iref 100k")
    return lines


# ------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------

def checked_codes(codes=None):
    """The codes dict with every field present and in range, the stand-in codes when None."""
    if codes is None:
        codes = STAND_IN_CODES
    if not isinstance(codes, dict) or set(codes) != {"hf", "lf", "thr", "ped"}:
        raise ValueError(f"codes must hold exactly hf, lf, thr and ped, got {codes!r}")
    ranges = {"hf": (0, 7), "lf": (0, 3)}
    for name, (low, high) in ranges.items():
        value = codes[name]
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not low <= value <= high:
            raise ValueError(f"code {name} = {value!r} is outside {low}..{high}")
    thresholds = list(codes["thr"])
    if len(thresholds) != 6:
        raise ValueError(f"thr needs six codes, one a slicer, got {len(thresholds)}")
    for index, value in enumerate(thresholds):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not -32 <= value <= 31:
            raise ValueError(f"threshold code {index} = {value!r} is outside -32..31")
    if not isinstance(codes["ped"], (bool, np.bool_)):
        raise ValueError(f"ped must be True or False, got {codes['ped']!r}")
    return {"hf": int(codes["hf"]), "lf": int(codes["lf"]), "thr": [int(value) for value in thresholds],
            "ped": bool(codes["ped"])}


def code_lines(codes=None, reset=False):
    """Sources of the code nets: hf*, lf*, th{p}{k}_{bit} of slicer 3p + k, ped, zero and mute.

    With reset the LF bits start high, as the logic holds them in reset, and
    take their codes at RESET_RELEASE.
    """
    codes = checked_codes(codes)

    def level(word, bit):
        return "{vdd}" if word >> bit & 1 else "0"

    def reset_level(word, bit):
        if not reset or word >> bit & 1:
            return level(word, bit)
        return f"pwl(0 {{vdd}} {RESET_RELEASE} {{vdd}} {RESET_RELEASE + RESET_EDGE} 0)"

    lines = ["vzero zero 0 0", f"vped ped 0 {'{vdd}' if codes['ped'] else 0}", "vmute mute 0 0"]
    lines += [f"vhf{bit} hf{bit} 0 {level(codes['hf'], bit)}" for bit in range(3)]
    lines += [f"vlf{bit} lf{bit} 0 {reset_level(codes['lf'], bit)}" for bit in range(2)]
    for slicer, code in enumerate(codes["thr"]):
        bus = f"th{slicer // 3}{slicer % 3}"
        lines += [f"v{bus}_{bit} {bus}_{bit} 0 {level(code & 0x3F, bit)}" for bit in range(6)]
    for phase, code in enumerate(error_codes(codes["thr"])):
        lines += [f"vte{phase}_{bit} te{phase}_{bit} 0 {level(code & 0x3F, bit)}" for bit in range(6)]
    return lines + pi_lines(PI_CODE)


def error_codes(thresholds):
    """Threshold codes of the two error slicers at the top level, from the six data codes."""
    codes = []
    for phase in (0, 1):
        middle, upper = thresholds[3 * phase + 1], thresholds[3 * phase + 2]
        code = int(round(upper + (PEDESTAL_LSBS + upper - middle) / 2))
        codes.append(min(31, max(-32, code)))
    return codes


def pi_lines(code):
    """Sources of the interpolator's retimed bus pt0..pt31, pg1 and pg0 at a code."""
    from hurdlerx import pi_bench

    levels = pi_bench.bus(code)
    return [f"vp{name} p{name} 0 {'{vdd}' if value else 0}" for name, value in levels.items()]


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------

def deck(title, env, body, analysis, saves, options="interp acct"):
    """A batch deck whose saved vectors ngspice streams into the raw file while it runs."""
    text = [title, f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
            f".include {ROOT}/benches/channel.sp", *body, analysis, f".save {' '.join(saves)}",
            f".options {options}", ".control", "set num_threads=1", ".endc", ".end"]
    return "\n".join(text + [""])


def say(message):
    print(f"lane: {message}", file=sys.stderr, flush=True)


PROFILE = {
    "points": "Accepted timepoints",
    "rejected": "Rejected timepoints",
    "iterations": "Transient iterations",
    "equations": "Circuit Equations",
    "analysis_s": "Transient analysis time",
    "load_s": "Transient load time",
    "parse_s": "Subckt and Param expansion time",
    "elapsed_s": "Total elapsed time (seconds)",
}


def run_profile(log):
    """Figures of ngspice's accounting report in a run log, by the names of PROFILE."""
    profile = {}
    for name, label in PROFILE.items():
        found = re.findall(rf"(?m)^{re.escape(label)}\s*=\s*([-+\d.eE]+)\s*$", log)
        if found:
            profile[name] = float(found[-1])
    return profile


class Progress:
    """Reports the simulated time of a run each time it passes another tenth of stop."""

    def __init__(self, name, stop):
        self.name, self.stop, self.mark = name, stop, 0.1
        self.started = time.monotonic()

    def update(self, reached):
        if reached is None or not reached >= self.mark * self.stop:
            return
        say(f"{self.name} at {reached * 1e9:.2f} of {self.stop * 1e9:.2f} ns, {time.monotonic() - self.started:.0f} s")
        while self.mark * self.stop <= reached:
            self.mark += 0.1


def ngspice(folder, name, arguments, extra=None, raw=None, stop=None):
    """Run ngspice in folder with its log in NAME.log, following the raw file when one is streamed."""
    say(f"{name} started")
    started = time.monotonic()
    progress = Progress(name, stop) if raw and stop else None
    with open(folder / f"{name}.log", "w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", *arguments], cwd=folder, stdout=log_file, stderr=subprocess.STDOUT,
                                   env=dict(os.environ, OMP_NUM_THREADS="1", **(extra or {})))
        while True:
            try:
                pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            except ChildProcessError:
                raise SystemExit(f"lane: lost the ngspice process of {name}")
            if pid:
                break
            if progress:
                progress.update(waves.raw_progress(folder / raw))
            time.sleep(2)
    process.returncode = os.waitstatus_to_exitcode(status)
    log = (folder / f"{name}.log").read_text()
    bad = [line for line in log.split("\n")
           if line.strip().lower().startswith(("error", "fatal")) or "Timestep too small" in line or "aborted" in line]
    if process.returncode != 0 or bad:
        say(f"{name} failed after {time.monotonic() - started:.0f} s")
        raise SystemExit(f"lane: ngspice failed in {name}: {bad[:3] or process.returncode}")
    profile = run_profile(log)
    profile["cpu_s"] = usage.ru_utime + usage.ru_stime
    summary = ", ".join(f"{key} {value:.6g}" for key, value in profile.items())
    say(f"{name} done in {time.monotonic() - started:.0f} s ({summary})")
    return log, profile


def simulate(folder, name, text, extra=None):
    """Run a deck whose control block does its own analyses and writes its own results."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    return ngspice(folder, name, [path.name], extra)[0]


def transient(folder, name, text, saves, stop, env):
    """Run a transient deck and return its saved vectors and the run's profile."""
    extra = {"SPICE_USERINIT_DIR": env["SPICE_USERINIT_DIR"]} if "SPICE_USERINIT_DIR" in env else None
    path = folder / f"{name}.sp"
    path.write_text(text)
    raw = folder / f"{name}.raw"
    raw.unlink(missing_ok=True)
    _, profile = ngspice(folder, name, ["-r", raw.name, path.name], extra, raw.name, stop)
    try:
        return waves.read_raw(raw, saves), profile
    except (OSError, ValueError) as error:
        raise SystemExit(f"lane: {name}: {error}")


def current_vectors(blocks):
    return [f"i(v{rail}_{block})" for block in blocks for rail in BLOCKS[block]]


def rail_powers(data, blocks, start, stop, volts):
    """Mean power of each block from each of its supplies over start to stop, as {(block, rail): W}."""
    time_axis = data["time"]
    window = (time_axis >= start) & (time_axis <= stop)
    span = time_axis[window][-1] - time_axis[window][0]
    result = {}
    for block in blocks:
        for rail in BLOCKS[block]:
            current = data[f"i(v{rail}_{block})"]
            result[block, rail] = volts[rail] * float(np.trapezoid(current[window], time_axis[window]) / span)
    return result


# ------------------------------------------------------------------------------
# Sampling phase from the pulse response
# ------------------------------------------------------------------------------

def sampling_time(time_axis, response, fraction):
    """ts, peak time and peak of a pulse, ts one UI after the interpolated foot crossing at fraction of the peak."""
    try:
        ts = pulse.sampling_time(time_axis, response, fraction, UI)
        peak = int(np.argmax(response))
    except ValueError as error:
        raise SystemExit(f"lane: {error}")
    return ts, float(time_axis[peak]), float(response[peak])


def clock_phase(sample_offset, clock_delay, clock_to_sample, period=2 * UI):
    """Source phase that puts the sampling instant (slicer clock crossing plus clock_to_sample) at sample_offset."""
    values = (sample_offset, clock_delay, clock_to_sample)
    if not all(isinstance(value, (int, float, np.floating)) and math.isfinite(value) for value in values):
        raise SystemExit(f"lane: the clock phase needs finite times, got {values}")
    return float(np.mod(sample_offset - clock_to_sample - clock_delay, period))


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


def lane_body(symbols, phase=0.0, cm=1.9, front_only=False, vcc=2.5, ramp=False, files=None, codes=None):
    """Top-level lines of the lane: supplies, codes, transmitter, channel, clock and assemblies.

    With ramp the supplies and the common mode of the transmitter and clock
    rise from zero, and the reference current follows once the supplies stand,
    for a run that starts with uic. The transmitter and clock are then B
    sources of time, which set no breakpoints.
    """
    blocks = FRONT_BLOCKS if front_only else tuple(BLOCKS)
    body = supply_lines(blocks, ramp) + code_lines(codes, reset=ramp)
    if symbols is None:
        body += ["vtxp txp 0 {vcc-0.6}", "vtxn txn 0 {vcc-0.6}", "vckp ckp 0 {vcc-0.6}", "vckn ckn 0 {vcc-0.6}",
                 "vcqp cqp 0 {vcc-0.6}", "vcqn cqn 0 {vcc-0.6}"]
    else:
        if ramp:
            stop = len(symbols) * UI
            signals = sources.tx_lines(symbols, UI, 0.0, cm, expression=True)
            signals += sources.clock_lines(CLOCK, phase, cm, stop=stop)
            signals += sources.clock_lines(CLOCK, phase + QUADRATURE, cm, prefix="cq", stop=stop)
            signals = [re.sub(r"^([VB]\S+ \S+) 0 ", r"\1 ramp ", line) for line in signals]
            signals.append(f"vramp ramp 0 pwl(0 {-cm:.4g} {RAMP} 0)")
        else:
            signals = sources.tx_lines(symbols, UI, 0.0, cm) + sources.clock_lines(CLOCK, phase, cm)
            signals += sources.clock_lines(CLOCK, phase + QUADRATURE, cm, prefix="cq")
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
# Small-signal pulse and clock run
# ------------------------------------------------------------------------------

def front_parts(leave_out, folder, name):
    """lane_front.sp without the named instances, written into folder, for the pulse and clock decks."""
    kept = [line for line in (ROOT / "assemblies" / "lane_front.sp").read_text().split("\n")
            if not line.split(" ", 1)[0].lower() in leave_out]
    path = Path(folder).resolve() / f"{name}.sp"
    path.write_text("\n".join(kept))
    return path


def transient_pulse(frequencies, gain, start, width=UI, ramp=sources.RAMP, step=PULSE_GRID):
    """Output for a unit trapezoid (half height from start to start + width, linear ramps of ramp) from AC data.

    frequencies run from 0 Hz in equal steps, so the pulse repeats every
    1 / step of frequency. Returns the time axis of one repeat and the output.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequencies.ndim != 1 or frequencies.size < 3 or gain.shape != frequencies.shape:
        raise ValueError("need matching 1-D frequency and gain arrays of three points or more")
    spacing = frequencies[1] - frequencies[0]
    if frequencies[0] != 0 or spacing <= 0 or not np.allclose(np.diff(frequencies), spacing, rtol=1e-6, atol=0):
        raise ValueError("frequencies must start at 0 Hz in equal steps")
    if not np.isfinite(gain).all():
        raise ValueError("gain holds NaN or infinite values")
    points = 2 * int(math.ceil(1 / (2 * spacing * step)))
    if points // 2 + 1 < frequencies.size:
        raise ValueError(f"a {step:g} s grid does not reach the last frequency {frequencies[-1]:g} Hz")
    spectrum = width * np.sinc(frequencies * width) * np.sinc(frequencies * ramp) * gain
    spectrum = spectrum * np.exp(-2j * np.pi * frequencies * (start + width / 2))
    padded = np.zeros(points // 2 + 1, dtype=complex)
    padded[:frequencies.size] = spectrum
    response = np.fft.irfft(padded, points) * points * spacing
    return np.arange(points) / (points * spacing), response


def ac_lines(codes, cm):
    """Supplies, codes, static slicer clocks and the transmitter of the small-signal deck."""
    lines = supply_lines(("bias", "term", "ctle_hf", "ctle_lf", "ctle", "slicer", "pi", "error")) + code_lines(codes)
    # every slicer of phase 0 tracks, so out0 sees its slicers as while sampling
    for net in CLOCK_NETS:
        lines += [f"v{net}p {net}p 0 {{vcc-{CLOCK_LOW}}}", f"v{net}n {net}n 0 {{vcc-{CLOCK_HIGH}}}"]
    for side, phase in (("p", 0), ("n", 180)):
        lines += [f"vtx{side} tx_src{side} 0 dc {cm:.6g} ac 0.5 {phase}",
                  f"rtx{side} tx_src{side} tx{side} {sources.SOURCE_OHMS:g}",
                  f"ctx{side} tx{side} 0 {sources.PAD_FARADS:g}"]
    return lines + ["xchannel txp txn rxpadp rxpadn channel"]


def small_signal_pulse(env, folder, cm, codes=None):
    """Pulse response at out0 from an AC run of the lane's front end, and the DC levels of vcm and the CTLE outputs.

    Returns the time axis, the response to one UI of one unit of LEVELS (so the
    transmitter's 0.4 V per side), the operating point by node and the run's CPU time.
    """
    folder = Path(folder)
    front = front_parts(CLOCK_PARTS, folder, "front_ac")
    nodes = ["vcm", "out0p", "out0n", "out1p", "out1n"]
    body = ac_lines(codes, cm) + [f".include {front}", ".option rshunt=1e10"]

    # At slow the operating point of this deck failed through gmin and source
    # stepping with nodesets on the latches alone. It is found first in a
    # one-step transient with the latches held by .ic, as in the transient
    # decks, and every node of that solution is then a nodeset of the AC run.
    held = body + latch_states([front], float(env["SIGNOFF_VCC"]))
    start, start_cpu = held_operating_point(env, folder, held)
    body += [".nodeset " + " ".join(f"v({node})={value:.9g}" for node, value in start[index:index + 8])
             for index in range(0, len(start), 8)]

    # keepopinfo leaves the AC run's operating point in plot op1, which saves a second operating point
    control = [".control", "set num_threads=1", "set wr_vecnames", "option keepopinfo",
               f"ac lin {AC_POINTS} 0 {AC_STOP:g}", "let gain = v(out0p) - v(out0n)",
               "let gain_re = real(gain)", "let gain_im = imag(gain)", "wrdata pulse_ac.txt gain_re gain_im",
               "setplot op1", *(f"let op_{node} = v({node})" for node in nodes),
               *(f"echo op {node} $&op_{node}" for node in nodes), ".endc"]
    text = ["* lane small-signal pulse", f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
            f".include {ROOT}/benches/channel.sp", *body, *control, ".end", ""]
    (folder / "pulse_ac.txt").unlink(missing_ok=True)
    log, profile = run_deck(folder, "pulse_ac", "\n".join(text), env)
    levels = {}
    for node in nodes:
        found = re.findall(rf"(?m)^op {node} ([-+\d.eE]+)\s*$", log)
        if len(found) != 1:
            raise SystemExit(f"lane: the small-signal run printed no operating point of {node}")
        levels[node] = float(found[0])
    try:
        data = waves.read(folder / "pulse_ac.txt", ["gain_re", "gain_im"], scale="frequency")
    except (OSError, ValueError, KeyError) as error:
        raise SystemExit(f"lane: pulse_ac: {error}")
    time_axis, response = transient_pulse(data["frequency"], data["gain_re"] + 1j * data["gain_im"], PULSE_START)
    return time_axis, 2 * sources.TX_SWING * response, levels, profile["cpu_s"] + start_cpu


def held_operating_point(env, folder, body):
    """Node voltages (name, volts) of the operating point that a transient finds with body's .ic lines."""
    extra = {"SPICE_USERINIT_DIR": env["SPICE_USERINIT_DIR"]} if "SPICE_USERINIT_DIR" in env else None
    text = ["* lane operating point with held latches", f".include {env['SIGNOFF_HEADER']}",
            f".include {env['SIGNOFF_NETLIST']}", f".include {ROOT}/benches/channel.sp", *body,
            f".tran {CLOCK_STEP} {2 * CLOCK_STEP}", ".control", "set num_threads=1", ".endc", ".end", ""]
    path = Path(folder) / "held_op.sp"
    path.write_text("\n".join(text))
    raw = Path(folder) / "held_op.raw"
    raw.unlink(missing_ok=True)
    _, profile = ngspice(Path(folder), "held_op", ["-r", raw.name, path.name], extra)
    try:
        with open(raw, "rb") as handle:
            _, names, _ = waves._raw_header(handle, raw)
        nodes = [name for name in names if name.startswith("v(") and "#" not in name]
        data = waves.read_raw(raw, nodes)
    except (OSError, ValueError) as error:
        raise SystemExit(f"lane: held_op: {error}")
    if len(nodes) < 100:
        raise SystemExit(f"lane: held_op saved only {len(nodes)} node voltages")
    return [(name[2:-1], float(data[name][0])) for name in nodes], profile["cpu_s"]


def run_deck(folder, name, text, env):
    """Run a deck whose control block does its own analyses, with the run's profile."""
    extra = {"SPICE_USERINIT_DIR": env["SPICE_USERINIT_DIR"]} if "SPICE_USERINIT_DIR" in env else None
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    return ngspice(Path(folder), name, [path.name], extra)


def clock_delay_from(time_axis, arrival, period=2 * UI, settle=CLOCK_SETTLE):
    """Median delay from the source's rising crossings (at whole periods) to the rising crossings of arrival after settle."""
    try:
        edges = checker.crossing_times(time_axis, arrival, "rising")
    except ValueError as error:
        raise SystemExit(f"lane: no slicer clock edge in the clock run ({error})")
    edges = edges[edges > settle]
    if edges.size < 3:
        raise SystemExit(f"lane: {edges.size} slicer clock edges after {settle * 1e9:g} ns in the clock run, 3 or more needed")
    offsets = np.mod(edges, period)
    # unwrap around the first offset, so that a delay near a whole period is not split
    offsets = offsets[0] + np.mod(offsets - offsets[0] + period / 2, period) - period / 2
    if np.ptp(offsets) > 2e-12:
        raise SystemExit(f"lane: slicer clock edges spread {np.ptp(offsets) * 1e12:.2f} ps in the clock run")
    return float(np.mod(np.median(offsets), period))


def clock_run(env, folder, cm, levels, codes=None):
    """Delay from the clock source's rising crossing to the rising crossing at the phase-0 slicer clock pins.

    The slicer inputs are held at the CTLE output levels of the small-signal
    run, so the deck holds only the clock input, the tree and the slicers.
    """
    folder = Path(folder)
    front = front_parts(DATA_PARTS, folder, "front_clock")
    body = supply_lines(("bias", "clock", "slicer", "pi", "error"), ramp=True) + code_lines(codes)

    # The run starts from zero supplies with uic, as the PRBS run does,
    # because at slow this deck found no operating point even with the
    # latches held by .ic.
    signals = sources.clock_lines(CLOCK, 0.0, cm, stop=CLOCK_STOP)
    signals += sources.clock_lines(CLOCK, QUADRATURE, cm, prefix="cq", stop=CLOCK_STOP)
    body += [re.sub(r"^([VB]\S+ \S+) 0 ", r"\1 ramp ", line) for line in signals]
    body.append(f"vramp ramp 0 pwl(0 {-cm:.4g} {RAMP} 0)")
    body += [f"v{node} {node} 0 pwl(0 0 {RAMP} {levels[node]:.6g})" for node in ("out0p", "out0n", "out1p", "out1n")]
    body += [f".include {front}", ".option rshunt=1e10"]
    saves = ["v(c0p)", "v(c0n)"]
    analysis = f".tran {CLOCK_STEP} {CLOCK_STOP} 0 {CLOCK_STEP} uic"
    text = deck("* lane clock run", env, body, analysis, saves, "acct")
    data, profile = transient(folder, "clock", text, saves, CLOCK_STOP, env)
    return clock_delay_from(data["time"], differential(data, "c0")), profile["cpu_s"]


# ------------------------------------------------------------------------------
# Transient pulse pair, for the comparison only
# ------------------------------------------------------------------------------

PULSE_SAVES = ["v(out0p)", "v(out0n)", "v(ckp)", "v(ckn)", "v(c0p)", "v(c0n)", "v(vcm)"]


def pulse_response(data, base):
    """Response to one outer-level pulse: the pulse run less the baseline run, per unit of the step."""
    return (differential(data, "out0") - differential(base, "out0")) / 2


def pulse_pair(env, folder, cm, codes=None):
    """Single outer pulse on a low baseline through channel, pads, CTLE and the slicer loads, on transistors.

    The running clock kicks the slicer inputs back onto the CTLE output, so the
    same deck is also run without the pulse and the difference is the response.
    Returns the time axis, the response and the CPU time of both runs.
    """
    count = int(round(PULSE_STOP / UI))
    mark = int(round(PULSE_START / UI))
    vcc = float(env["SIGNOFF_VCC"])
    analysis = f".tran {PULSE_STEP} {PULSE_STOP}"
    jobs = []
    for name, level in (("pulse", 3), ("baseline", 0)):
        symbols = np.zeros(count, dtype=int)
        symbols[mark] = level
        body = lane_body(symbols, 0.0, cm, front_only=True, vcc=vcc, codes=codes)
        jobs.append((folder, name, deck(f"* lane {name} run", env, body, analysis, PULSE_SAVES), PULSE_SAVES,
                     PULSE_STOP, env))

    # independent runs, one ngspice thread each, as many at once as the bench has cores
    with concurrent.futures.ThreadPoolExecutor(max_workers=threads()) as pool:
        runs = dict(zip(("pulse", "baseline"), pool.map(lambda job: transient(*job), jobs)))
    (data, first), (base, second) = runs["pulse"], runs["baseline"]
    if not np.array_equal(data["time"], base["time"]):
        raise SystemExit("lane: pulse and baseline runs have different time grids")
    return data["time"], pulse_response(data, base), first["cpu_s"] + second["cpu_s"]


# ------------------------------------------------------------------------------
# PRBS7 run
# ------------------------------------------------------------------------------

STREAMS = [(p, b, k) for p in (0, 1) for b in ("msb", "lsb") for k in range(4)]


def stream_node(key):
    p, b, k = key
    return f"s{p}{b[0]}{k}"


def lane_saves():
    saves = ["v(out0p)", "v(out0n)", "v(clk1g)", "v(clk500)", "v(clk250)"]
    saves += [f"v({stream_node(key)}{side})" for key in STREAMS for side in "pn"]
    saves += [f"v(bq{bit})" for bit in range(8)]
    saves += [f"v(err{phase}{side})" for phase in (0, 1) for side in "pn"]
    return saves + current_vectors(BLOCKS)


# ------------------------------------------------------------------------------
# Divider start
# ------------------------------------------------------------------------------
# The kit flop keeps its state on net5 (Q) and net2 in the slave and on net6
# and net4 in the master. The .ic values are set at t = 0 with the supplies
# still at zero, and the supply ramp then clocks the toggles once or twice
# (the clock inverters rise with vdd), so the state after the ramp is not the
# state given here. Start (1, 0) was chosen by the clk250 edges that it gave
# in 3.5 ns runs at tt. In the 16 ns runs the two whole words were captured
# at 11.60 and 15.60 ns at tt and slow and at 11.72 and 15.72 ns at
# slow_cold. At fast the ramp left the other clk250 phase, with captures at
# 10.35 and 14.35 ns. lane_branch_bits shows whether both words were whole.
DIVIDER_FLOPS = ("xcdiv.xt500", "xcdiv.xt250")
DIVIDER_START = (1, 0)


def divider_start(state, vdd):
    """.ic lines that start both cmos_div toggles with Q at the given bits, master and slave alike."""
    if len(state) != len(DIVIDER_FLOPS) or any(isinstance(bit, bool) or bit not in (0, 1) for bit in state):
        raise ValueError(f"the divider start needs one bit (0 or 1) per toggle, got {state!r}")
    lines = []
    for flop, bit in zip(DIVIDER_FLOPS, state):
        high, low = (f"{vdd:.4g}", "0") if bit else ("0", f"{vdd:.4g}")
        lines.append(f".ic v({flop}.net5)={high} v({flop}.net2)={low} v({flop}.net6)={high} v({flop}.net4)={low}")
    return lines


def lane_run(env, folder, symbols, phase, cm, codes=None, start=DIVIDER_START):
    stop = len(symbols) * UI
    saves = lane_saves()
    body = lane_body(symbols, phase, cm, ramp=True, codes=codes)
    body += divider_start(start, float(env["SIGNOFF_VDD"]))
    analysis = f".tran {LANE_STEP} {stop} 0 {LANE_STEP} uic"

    # Every accepted point is kept, because interp writes at most one grid
    # point a step and garbles the output once the step exceeds TSTEP. The
    # default solver is used, because under KLU a tt run met a singular matrix
    # in a resistor of clk_in and stopped, where the default solver ran at the
    # same speed.
    text = deck("* lane PRBS7 run", env, body, analysis, saves, "acct")
    data, profile = transient(folder, "lane", text, saves, stop, env)
    return data, stop, profile


# ------------------------------------------------------------------------------
# Bits at the CML outputs and the CMOS branch
# ------------------------------------------------------------------------------
# On the wider CTLE the LSB streams were still wrong at 2.95 ns (slow_cold)
# and 3.35 ns (slow), while the lane settles, so bits are compared from 4 ns.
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
    return streams, window, times


def error_path(data, times, streams):
    """Error samples at err0 and err1 against the symbols of s0m0 and s1m0.

    A sample of a symbol below the top level must read low. A top-level
    symbol reads high when it lies above dLev, about half of them with dLev
    at the top level. Returns the compared bits, the wrong ones and the share
    of top-level symbols read high.
    """
    bits = wrong = top_count = top_high = 0
    for phase in (0, 1):
        samples = checker.sample_differential(data["time"], data[f"v(err{phase}p)"], data[f"v(err{phase}n)"], times,
                                              CML_MIN_SWING)
        top = (streams[phase, "msb", 0] == 1) & (streams[phase, "lsb", 0] == 0)
        bits += samples.size
        wrong += int(np.count_nonzero(samples[~top]))
        top_count += int(np.count_nonzero(top))
        top_high += int(np.count_nonzero(samples[top]))
    if top_count == 0:
        raise SystemExit("lane: no top-level symbol in the error path's samples")
    return bits, wrong, top_high / top_count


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
    """Branch words against the CML alignment, leaving out words with bits from before the CML window.

    All words set the latency, and the words that hold a bit from before the
    first compared CML bit are then dropped, since the lane is still settling
    there. Returns the comparison and the number of words dropped.
    """
    best, best_first = None, None
    for first in range(-32, count + 8, 8):
        result = checker.check_branch(pattern, alignment, BRANCH_KEY, words, first)
        if best is None or result.errors < best.errors:
            best, best_first = result, first
    start = best_first + best.offset
    dropped = max(0, -(start // 8))
    if dropped >= len(words):
        raise SystemExit("lane: no branch word lies inside the compared window")
    kept = checker.check_branch(pattern, alignment, BRANCH_KEY, words[dropped:], best_first + 8 * dropped)
    return kept, dropped


# ------------------------------------------------------------------------------
# Transistor lane at a set of codes
# ------------------------------------------------------------------------------

def run(env, folder, codes, clock_to_sample):
    """Small-signal pulse, clock run, clock phase by h(ts - T) = 0 and the PRBS7 lane at the given codes.

    env holds SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VCC and SIGNOFF_VDD, and
    SPICE_USERINIT_DIR when the runs need a .spiceinit other than folder's.
    clock_to_sample (s) is the slicers' sampling instant after their clock
    pins cross, from the characterisation at the same corner. Returns a dict:
    figures (name to number, as the bench prints them), t and h (the
    small-signal pulse response), ts, peak_time and pulse_start (s, on the
    time axis of t), and codes as used.
    """
    codes = checked_codes(codes)
    folder = Path(folder)
    try:
        volts = {"vcc": float(env["SIGNOFF_VCC"]), "vdd": float(env["SIGNOFF_VDD"])}
    except (KeyError, ValueError) as error:
        raise SystemExit(f"lane: env needs numeric SIGNOFF_VCC and SIGNOFF_VDD ({error})")
    if isinstance(clock_to_sample, bool) or not isinstance(clock_to_sample, (int, float, np.floating)) \
            or not math.isfinite(clock_to_sample) or abs(clock_to_sample) > UI:
        raise SystemExit(f"lane: clock_to_sample must be a finite time within one UI, got {clock_to_sample!r}")
    folder.mkdir(parents=True, exist_ok=True)

    # pulse response and sampling instant
    say("small-signal pulse")
    time_axis, response, levels, pulse_cpu = small_signal_pulse(env, folder, volts["vcc"] - 0.6, codes)
    samples = {fraction: sampling_time(time_axis, response, fraction) for fraction in FOOT_FRACTIONS}
    ts, peak_time, peak = samples[FOOT_FRACTIONS[0]]
    pulse_start = PULSE_START
    sample_offset = ts - pulse_start
    vcm = levels["vcm"]
    write_pulse(folder / "pulse.txt", env, time_axis, response, ts, pulse_start)

    # slicer clock delay and source phase
    say("clock run")
    clock_delay, clock_cpu = clock_run(env, folder, vcm, levels, codes)
    phase = clock_phase(sample_offset, clock_delay, clock_to_sample)
    say(f"ts {sample_offset * 1e12:.2f} ps after the pulse start, clock delay {clock_delay * 1e12:.2f} ps, "
        f"clock to sample {clock_to_sample * 1e12:.2f} ps, clock phase {phase * 1e12:.2f} ps")

    # PRBS7 through the lane
    pattern = prbs.pattern()
    symbols = np.resize(pattern, LANE_SYMBOLS)
    data, stop, profile = lane_run(env, folder, symbols, phase, vcm, codes)

    say("bits, eyes and power")
    figures = prbs_figures(data, stop, symbols, {fraction: when - pulse_start for fraction, (when, _, _) in samples.items()},
                           volts)
    figures.update({
        "ts_before_peak_ui": (peak_time - ts) / UI,
        "pulse_peak_mv": peak * 1e3,
        "clock_delay_ps": clock_delay * 1e12,
        "clock_to_sample_ps": clock_to_sample * 1e12,
        "clock_phase_ps": phase * 1e12,
        "vcm_v": vcm,
        "pulse_cpu_s": pulse_cpu + clock_cpu,
        "prbs_cpu_s": profile["cpu_s"],
    })
    return {"figures": figures, "t": time_axis, "h": response, "ts": ts, "peak_time": peak_time,
            "pulse_start": pulse_start, "codes": codes}


def write_pulse(path, env, time_axis, response, ts, pulse_start):
    """The pulse with its corner, ts and start, for the plots."""
    corner = env.get("SIGNOFF_CORNER")
    if not corner:
        raise SystemExit("lane: SIGNOFF_CORNER not set, so the pulse file would name no corner")
    lines = [f"# corner {corner}", f"# ts {float(ts)!r}", f"# pulse_start {float(pulse_start)!r}"]
    lines += [f"{float(time)!r} {float(value)!r}" for time, value in zip(time_axis, response)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_pulse(path):
    """Time, response, ts, pulse start and corner of a pulse file; a missing or garbled one fails."""
    header, rows = {}, []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        try:
            if fields[:1] == ["#"] and len(fields) == 3:
                header[fields[1]] = fields[2] if fields[1] == "corner" else float(fields[2])
            elif len(fields) == 2:
                rows.append((float(fields[0]), float(fields[1])))
            else:
                raise ValueError
        except ValueError:
            raise ValueError(f"{path}:{number}: cannot read {line!r}") from None
    missing = [key for key in ("corner", "ts", "pulse_start") if key not in header]
    if missing or len(rows) < 2:
        raise ValueError(f"{path}: no {', '.join(missing) or 'pulse'}")
    data = np.array(rows)
    return data[:, 0], data[:, 1], header["ts"], header["pulse_start"], header["corner"]


def prbs_figures(data, stop, symbols, offsets, volts):
    """Bits, eyes and power of a PRBS7 run, with the eyes at each foot fraction's ts offset from the symbol start."""
    pattern = prbs.pattern()
    streams, window, times = cml_streams(data, stop)
    alignment = checker.check(pattern, streams)
    words = branch_words(data, volts["vdd"], stop)
    branch, dropped = check_branch(pattern, alignment, words, len(streams[BRANCH_KEY]))

    # eyes at the CTLE output
    start = int(math.ceil(SETTLE / UI))
    eyes = {}
    for fraction, offset in offsets.items():
        count = int((stop - offset - UI) / UI) - start
        eyes[fraction] = eye.eye(data["time"], differential(data, "out0"), offset, UI, symbols, start, count)
    main_eye = eyes[FOOT_FRACTIONS[0]]

    # power
    by_rail = rail_powers(data, BLOCKS, SETTLE, stop, volts)
    power = {block: sum(by_rail[block, rail] for rail in BLOCKS[block]) for block in BLOCKS}
    total = sum(power.values())
    counted = total - power["loads"] + OTHER_BRANCHES * power["branch"]
    error_bits, error_wrong, error_top_high = error_path(data, times, streams)

    figures = {
        "errors": alignment.errors + branch.errors,
        "cml_errors": alignment.errors,
        "branch_errors": branch.errors,
        "bits": alignment.bits,
        "branch_bits": branch.bits,
        "branch_words_dropped": dropped,
        "rotation": alignment.rotation,
        "cml_sample_window_ps": window * 1e12,
        "eye_height_mv": main_eye.worst_height * 1e3,
        "eye_width_ui": main_eye.worst_width,
        "eye_height_foot_0p1_mv": eyes[0.001].worst_height * 1e3,
        "eye_height_foot_0p5_mv": eyes[0.005].worst_height * 1e3,
        "error_path_bits": error_bits,
        "error_path_errors": error_wrong,
        "error_top_high_share": error_top_high,
        "pi_code": PI_CODE,
        "energy_pj_per_bit": counted / 32e9 * 1e12,
        "power_total_mw": counted * 1e3,
    }
    for level in range(3):
        figures[f"eye{level}_height_mv"] = main_eye.heights[level] * 1e3
        figures[f"eye{level}_width_ui"] = main_eye.widths[level]
    for block, value in power.items():
        figures[f"power_{block}_mw"] = value * 1e3
    for (block, rail), value in by_rail.items():
        figures[f"rail_{block}_{rail}_mw"] = value * 1e3
    return figures


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def compare_pulses(env, folder, codes, transient=None):
    """Interpolated 0.2 % foot crossings of the small-signal and the transient pulse, after the pulse start.

    transient names a folder that holds pulse.raw and baseline.raw of an
    earlier pulse pair at the same corner and codes, which is then read
    rather than run again (its CPU time is then given as 0).
    """
    vcc = float(env["SIGNOFF_VCC"])
    time_axis, response, _, ac_cpu = small_signal_pulse(env, folder, vcc - 0.6, codes)
    if transient is None:
        transient_axis, transient_response, transient_cpu = pulse_pair(env, folder, vcc - 0.6, codes)
    else:
        try:
            data, base = (waves.read_raw(Path(transient) / f"{name}.raw", PULSE_SAVES) for name in ("pulse", "baseline"))
        except (OSError, ValueError) as error:
            raise SystemExit(f"lane: {error}")
        if not np.array_equal(data["time"], base["time"]):
            raise SystemExit("lane: pulse and baseline runs have different time grids")
        transient_axis, transient_response, transient_cpu = data["time"], pulse_response(data, base), 0.0
    crossings = []
    for axis, values in ((time_axis, response), (transient_axis, transient_response)):
        try:
            crossings.append(pulse.rising_crossing(axis, values, FOOT_FRACTIONS[0]) - PULSE_START)
        except ValueError as error:
            raise SystemExit(f"lane: {error}")
    return {"ac_crossing_ps": crossings[0] * 1e12, "transient_crossing_ps": crossings[1] * 1e12,
            "difference_ps": (crossings[0] - crossings[1]) * 1e12, "ac_cpu_s": ac_cpu, "transient_cpu_s": transient_cpu,
            "ac_peak_mv": float(response.max()) * 1e3, "transient_peak_mv": float(transient_response.max()) * 1e3}


def main():
    parser = argparse.ArgumentParser(description="Transistor lane through signoff or at a corner.")
    parser.add_argument("--corner", help="run outside signoff at this corner, in build/lane/CORNER")
    parser.add_argument("--codes", type=int, nargs=8, metavar="CODE",
                        help="HF, LF and the six threshold codes (default: the stand-in codes)")
    parser.add_argument("--clock-to-sample", type=float, metavar="PS",
                        help="the slicers' sampling instant after their clock pins cross, in ps")
    parser.add_argument("--compare-pulses", action="store_true",
                        help="only the foot crossings of the small-signal and the transient pulse")
    parser.add_argument("--transient", type=Path, metavar="DIR",
                        help="with --compare-pulses, read the transient pair from DIR instead of running it")
    parser.add_argument("--out", type=Path, metavar="DIR", help="run folder with --corner (default build/lane/CORNER)")
    arguments = parser.parse_args()
    if arguments.corner:
        env = corner_environment(arguments.corner, arguments.out or ROOT / "build" / "lane" / arguments.corner)
    else:
        env = environment()
    codes = None
    if arguments.codes:
        codes = {"hf": arguments.codes[0], "lf": arguments.codes[1], "thr": arguments.codes[2:], "ped": True}
    started = time.process_time()
    wall = time.monotonic()
    if arguments.compare_pulses:
        figures = compare_pulses(env, Path(env["SIGNOFF_DIR"]), checked_codes(codes), arguments.transient)
    else:
        if arguments.clock_to_sample is None:
            parser.error("the lane run needs --clock-to-sample")
        figures = dict(run(env, Path(env["SIGNOFF_DIR"]), codes, arguments.clock_to_sample * 1e-12)["figures"])
    figures["cpu_s"] = time.process_time() - started + child_cpu()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    say(f"done in {time.monotonic() - wall:.0f} s wall, {figures['cpu_s']:.0f} s CPU")
    return 0


def child_cpu():
    usage = os.times()
    return usage.children_user + usage.children_system


if __name__ == "__main__":
    sys.exit(main())
