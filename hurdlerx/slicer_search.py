# ==============================================================================
# slicer_search.py    slicer decks, threshold crossings and trim search
# ==============================================================================
"""Decks of the lane's six slicers and the searches shared by the slicer bench and the characterisation."""

import os
import re
from pathlib import Path

import numpy as np

from hurdlerx import spice, waves

ROOT = Path(__file__).resolve().parent.parent
SLICERS = [(phase, level) for phase in (0, 1) for level in range(3)]
CODE_MIN = -32
CODE_MAX = 31
PROBE_OHMS = 6500.0
# Probe sweep over the CTLE's outputs, in volts at the probe source. The
# probe reaches the slicer pins at about 0.0134 of its value (the 44 ohm CTLE
# loads against PROBE_OHMS a side), so this covers about +-97 mV at the pins
# in steps of 0.6 mV.
PROBE_SWEEP = (-7.2, 7.2, 0.045)

# Operating-point guesses for the bench decks
CASCODE_BASE = 0.71
VBE = 0.85                  # unit npn13G2 at 0.5 mA, 27 C
VBE_DRIFT = -1.7e-3         # per kelvin
VBE_DENSE = 0.03            # extra at 1 mA a unit
TAIL_EMITTER = 0.112        # every tail emitter, vbt less its own Vbe
SWING = 0.25
DECODER_START = (
    # node   below vcc (V), with every thermometer input high
    ("f2p",   0.83),
    ("f2n",   1.09),
    ("cfp",   1.14),
    ("cfn",   1.40),
    ("xa",    0.91),
    ("xb",    0.625),
    ("xtail", 1.69),
    ("ya",    0.915),
    ("yb",    0.62),
    ("ytail", 1.69),
)


class MeasureError(RuntimeError):
    """A measurement that could not be made from what the simulation wrote."""


def name(index):
    phase, level = SLICERS[index]
    return f"{phase}{level}"


# ------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------

def code_bits(code):
    """Bits 5 .. 0 of a two's-complement DAC code."""
    if not CODE_MIN <= code <= CODE_MAX or int(code) != code:
        raise ValueError(f"DAC code {code} outside {CODE_MIN} .. {CODE_MAX}")
    word = int(code) & 0x3F
    return [word >> bit & 1 for bit in range(5, -1, -1)]


def binary_search(decide):
    """The trim rule's binary search: the highest code at which decide(code) is true (output high).

    The threshold rises with the code, so the output is high below the input's
    code. The first trial is code 0 and six trials settle the code. When even
    code -32 reads low the result is -32, which the caller must find out of range.
    """
    offset = 0
    trials = []
    for bit in range(5, -1, -1):
        trial = offset + (1 << bit)
        high = bool(decide(trial + CODE_MIN))
        trials.append((trial + CODE_MIN, high))
        if high:
            offset = trial
    return offset + CODE_MIN, trials


def nearest_code(low_code, low_threshold, high_code, high_threshold, level):
    """Of the two codes about the input level, the one whose threshold lies nearer to it.

    low_threshold must lie at or below the level and high_threshold above it,
    or the input is outside the DAC's range and no code is chosen.
    """
    if high_code != low_code + 1:
        raise MeasureError(f"codes {low_code} and {high_code} are not neighbours")
    if not low_threshold <= level < high_threshold:
        raise MeasureError(f"input {level * 1e3:.2f} mV lies outside the thresholds "
                           f"{low_threshold * 1e3:.2f} mV (code {low_code}) and "
                           f"{high_threshold * 1e3:.2f} mV (code {high_code}), out of DAC range")
    if level - low_threshold <= high_threshold - level:
        return low_code, low_threshold
    return high_code, high_threshold


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def rising_crossing(x, y):
    """x at the one point where y rises through zero, linearly interpolated.

    y must start below zero and end above it with exactly one sign change, so a
    latch that flips twice or an input range that misses the threshold fails.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size < 2 or x.shape != y.shape:
        raise MeasureError("a crossing needs two equal arrays of at least two points")
    if not (np.isfinite(x).all() and np.isfinite(y).all()):
        raise MeasureError("the sweep holds NaN or infinite values")
    if (np.diff(x) <= 0).any():
        raise MeasureError("the sweep variable is not increasing")
    positive = y > 0
    changes = np.nonzero(positive[1:] != positive[:-1])[0]
    if changes.size == 0:
        raise MeasureError(f"no crossing between {x[0]:.4g} and {x[-1]:.4g}")
    if changes.size > 1:
        raise MeasureError(f"{changes.size} crossings, the decision is not monotonic")
    index = int(changes[0])
    if positive[index]:
        raise MeasureError("the decision falls as the input rises, so its sign is swapped")
    return float(x[index] + (x[index + 1] - x[index]) * (0 - y[index]) / (y[index + 1] - y[index]))


def threshold(data, index, sweep="v-sweep"):
    """Differential input at the slicer pins at which the master latch balances."""
    phase, _ = SLICERS[index]
    pins = data[f"in{phase}"]
    at = rising_crossing(data[sweep], data[f"m{name(index)}"])
    return float(np.interp(at, data[sweep], pins))


def input_at_zero(data, phase, sweep="v-sweep"):
    """Differential input at the slicer pins with the probe at zero, the CTLE's own output at rest."""
    axis = data[sweep]
    if not axis[0] <= 0 <= axis[-1]:
        raise MeasureError("the probe sweep does not include zero")
    return float(np.interp(0.0, axis, data[f"in{phase}"]))


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def environment(tool):
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
    missing = [key for key in names if not os.environ.get(key)]
    if missing:
        raise SystemExit(f"{tool}: {', '.join(missing)} not set; run through signoff")
    return {key: os.environ[key] for key in names}


def simulate(folder, deck_name, text, tool):
    """Run one deck in folder and return its log; any ngspice error ends the run."""
    folder = Path(folder)
    path = folder / f"{deck_name}.sp"
    path.write_text(text)
    log, code, _ = spice.batch([path.name], folder, deck_name, dict(os.environ, OMP_NUM_THREADS="1"))
    (folder / f"{deck_name}.log").write_text(log)
    bad = [line for line in log.split("\n")
           if line.strip().lower().startswith(("error", "fatal")) or "Timestep too small" in line
           or "aborted" in line or "doAnalyses" in line]
    if code != 0 or bad:
        raise SystemExit(f"{tool}: ngspice failed in {deck_name}: {bad[:3] or code}")
    return log


def figures(log, names):
    """Values printed as 'name = number'; a missing or unreadable one fails."""
    found = {}
    for line in log.split("\n"):
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match[1] in names:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise MeasureError(f"{match[1]} is not a number: {match[2]}") from None
    missing = [key for key in names if key not in found]
    if missing:
        raise MeasureError(f"not printed: {', '.join(missing)}")
    bad = [key for key in names if not np.isfinite(found[key])]
    if bad:
        raise MeasureError(f"not finite: {', '.join(bad)}")
    return found


# ------------------------------------------------------------------------------
# Lane slicers with the inputs shorted
# ------------------------------------------------------------------------------

SWEEP_VECTORS = [f"v(out{phase}p)-v(out{phase}n)" for phase in (0, 1)]
SWEEP_VECTORS += [f"v(xs{name(index)}.mp)-v(xs{name(index)}.mn)" for index in range(6)]
SWEEP_NAMES = ["in0", "in1"] + [f"m{name(index)}" for index in range(6)]


def read_sweep(path):
    return waves.read(path, SWEEP_NAMES, scale="v-sweep")


def follower_lines(name, source):
    """A clock follower as in clk_tree, from an L1 source node to node name at L2, with a one-unit tail."""
    return [f"xf{name} vcc {source} {name} vss npn13G2 Nx=1",
            f"xt{name} {name} vbt e{name} vss npn13G2 Nx=1",
            f"xr{name} e{name} vss vss rsil w=1u l=30.8u"]


def static_clock_lines():
    """Both clock levels held at L2 through followers, so that they follow the corner's vcc and Vbe."""
    return ["vclockhigh clockhighl1 0 {vcc}", "vclocklow clocklowl1 0 {vcc-0.25}",
            *follower_lines("clockhigh", "clockhighl1"), *follower_lines("clocklow", "clocklowl1")]


def front_lines(vcc, pedestal=False, mute=True, clocks="static", vdd=1.2, temp=27.0):
    """The lane's CTLE and six slicers, each slicer on its own code bus, with bench supplies and a probe.

    The probe drives both phase groups' outputs through PROBE_OHMS a side from a
    differential source at the outputs' common mode. At zero it draws almost
    no current, so the slicers see the running CTLE alone, with its inputs
    shorted by input_short while mute is high.
    With clocks static every master latch is held transparent, so its outputs
    follow the preamp and balance exactly at the slicer's input offset.
    """
    lines = [
        "vvcc vcc 0 {vcc}", "vvdd vdd 0 {vdd}", "vvss vss 0 0",
        "iiref vcc iref 500u", "riref vcc iref 100k",
        "xbias iref vbt vcc vss bias",
        "vzero zero 0 0", f"vped ped 0 {{{'vdd' if pedestal else 0}}}", f"vmute mute 0 {{{'vdd' if mute else 0}}}",
        "vhf hfcode 0 {vdd}", "vlf0 lf0 0 {vdd}",
        "vcore core 0 {vcc-0.6}", "rcorep core corep 50", "rcoren core coren 50",
        "xwcorep corep vss cparasitic c=6f", "xwcoren coren vss cparasitic c=6f",
        "xhf corep coren hfp hfn hfcode hfcode hfcode vbt vcc vdd vss ctle_hf",
        "xwhfp hfp vss cparasitic c=20f", "xwhfn hfn vss cparasitic c=20f",
        "xshort corep coren mute vcc vss input_short",
        "xlf hfp hfn out0p out0n out1p out1n zero lf0 vbt vcc vss ctle_lf",
    ]
    for phase in (0, 1):
        lines += [f"xwout{phase}p out{phase}p vss cparasitic c=20f", f"xwout{phase}n out{phase}n vss cparasitic c=20f"]
    lines += ["vprobecm probecm 0 {vcc-0.217}", "vprobe probep probecm 0", "eprobe proben probecm probep probecm -1"]
    for phase in (0, 1):
        lines += [f"rprobe{phase}p probep out{phase}p {PROBE_OHMS:g}", f"rprobe{phase}n proben out{phase}n {PROBE_OHMS:g}"]

    if clocks == "static":
        lines += static_clock_lines()
    for index in range(6):
        tag = name(index)
        if clocks == "static":
            lines += [f"rck{tag}p clocklow c{tag}p 50", f"rck{tag}n clockhigh c{tag}n 50"]
        else:
            phase, _ = SLICERS[index]
            first, second = ("ckp", "ckn") if phase == 0 else ("ckn", "ckp")
            lines += [f"rck{tag}p {first} c{tag}p 50", f"rck{tag}n {second} c{tag}n 50"]
        lines += [f"xwc{tag}p c{tag}p vss cparasitic c=40f", f"xwc{tag}n c{tag}n vss cparasitic c=40f"]
        lines += [f"vth{tag}_{bit} th{tag}_{bit} 0 0" for bit in range(6)]

    for index in range(6):
        phase, level = SLICERS[index]
        tag = name(index)
        up = "ped" if level == 2 else "zero"
        down = "ped" if level == 0 else "zero"
        bits = " ".join(f"th{tag}_{bit}" for bit in range(5, -1, -1))
        lines.append(f"xs{tag} out{phase}p out{phase}n c{tag}p c{tag}n t{tag}p t{tag}n {bits} {up} {down} "
                     "vbt vcc vdd vss slicer")
        lines += [f"xwt{tag}p t{tag}p vss cparasitic c=20f", f"xwt{tag}n t{tag}n vss cparasitic c=20f"]
    for phase in (0, 1):
        lines += [f"xdec{phase} t{phase}0p t{phase}0n t{phase}1p t{phase}1n t{phase}2p t{phase}2n "
                  f"msb{phase}p msb{phase}n lsb{phase}p lsb{phase}n vbt vcc vss gray_dec"]
        lines += [f"xw{bit}{phase}{side} {bit}{phase}{side} vss cparasitic c=30f"
                  for bit in ("msb", "lsb") for side in "pn"]

    lines += nodeset_lines(start_levels(vcc, vdd, temp, pedestal, clocks))

    # The off banks' bottom plates of ctle_hf have no DC path, and with 1e10
    # ohm on them a mismatch sample's trim deck found no operating point
    # under KLU. 1 nA a volt moves no threshold that the bench resolves.
    lines.append(".option rshunt=1e9")
    return lines


# ------------------------------------------------------------------------------
# Start levels
# ------------------------------------------------------------------------------

def nodeset_lines(levels, per_line=8):
    items = [f"v({node})={value:.4g}" for node, value in levels]
    return [" ".join([".nodeset", *items[start:start + per_line]]) for start in range(0, len(items), per_line)]


def start_levels(vcc, vdd, temp=27.0, pedestal=False, clocks="static"):
    """Start levels of the bench front end, as (node, volts) pairs.

    The levels follow from vcc, vdd, the CML swing and one Vbe at the
    corner's temperature, so they hold at every corner and for modest
    resizing. Each latch and decoder is placed in one state (every
    thermometer output high). The preamps, tails and pedestal switches are
    left free, since guesses there made some trim trials fail to converge.
    """
    vbe = VBE + VBE_DRIFT * (temp - 27.0)
    vbt = vbe + TAIL_EMITTER
    high, low = vcc, vcc - SWING
    levels = [("vbt", vbt), ("iref", 2 * vbe + 0.07), ("xbias.eref", TAIL_EMITTER)]

    # CTLE outputs
    emitter = vcc - 0.24 - vbe - VBE_DENSE
    levels += [(f"out{phase}{side}", vcc - 0.2) for phase in (0, 1) for side in "pn"]
    levels += [("hfp", vcc - 0.24), ("hfn", vcc - 0.24)]
    levels += [(f"xlf.e{phase}{side}", emitter) for phase in (0, 1) for side in "pn"]

    # Static clock followers at L2 and the latch tails on them. Without these
    # the clock lines ran to -1100 V in the first iterations.
    clock_high = vcc - vbe
    clock_low = vcc - SWING - vbe
    if clocks == "static":
        levels += [("clockhigh", clock_high), ("clocklow", clock_low), ("eclockhigh", TAIL_EMITTER),
                   ("eclocklow", TAIL_EMITTER)]

    # slicers, master high and slave high
    cascode = CASCODE_BASE * vcc
    for index in range(6):
        _, level = SLICERS[index]
        tag = name(index)
        up_on = pedestal and level == 2
        down_on = pedestal and level == 0
        levels += [(f"xs{tag}.mp", high), (f"xs{tag}.mn", low), (f"t{tag}p", high), (f"t{tag}n", low)]
        if clocks == "static":
            levels += [(f"c{tag}p", clock_low), (f"c{tag}n", clock_high),
                       (f"xs{tag}.mhold", vcc - 0.74), (f"xs{tag}.mtail", clock_high - vbe - VBE_DENSE),
                       (f"xs{tag}.sdat", vcc - 0.75), (f"xs{tag}.stail", clock_high - vbe - 2 * VBE_DENSE / 3)]
        levels += [(f"xs{tag}.pcas", cascode),
                   (f"xs{tag}.cup", cascode - (0.85 if up_on else 0.47)),
                   (f"xs{tag}.cdn", cascode - (0.85 if down_on else 0.47))]
        levels += [(f"xs{tag}.xdac.dref", vdd - 0.6), (f"xs{tag}.xdac.nref", 0.45),
                   (f"xs{tag}.xdac.eref", 0.15), (f"xs{tag}.xdac.vcas", cascode),
                   (f"xs{tag}.xdac.sump", cascode - 0.82), (f"xs{tag}.xdac.sumn", cascode - 0.82)]

    # decoders, from every thermometer output high
    for phase in (0, 1):
        levels += [(f"xdec{phase}.{node}", vcc - drop) for node, drop in DECODER_START]

    names = [node for node, _ in levels]
    if len(set(names)) != len(names):
        raise ValueError("a node has two start levels")
    outside = [node for node, value in levels if not -1.0 <= value <= vcc + 0.01]
    if outside:
        raise ValueError(f"start levels outside the supplies at vcc {vcc}, vdd {vdd}: {', '.join(outside[:4])}")
    return levels


def alter_codes(codes):
    """Control lines that set the six code buses from a list of six codes."""
    lines = []
    for index, code in enumerate(codes):
        for position, bit in zip(range(5, -1, -1), code_bits(code)):
            lines.append(f"alter vth{name(index)}_{position} dc={'$&vdd_level' if bit else 0}")
    return lines


def word_lines(tag, expression):
    """Control lines that set one slicer's code bus from an offset-binary word (code + 32)."""
    lines = [f"let word = {expression}"]
    for position in range(6):
        value = f"floor(word/{1 << position}) - 2*floor(word/{2 << position})"
        if position == 5:
            value = f"1 - ({value})"
        lines.append(f"let level = vdd_level*({value})")
        lines.append(f"alter vth{tag}_{position} dc=$&level")
    return lines


def search_variables():
    """Control vectors of the search, made before the first analysis so that every plot sees them."""
    lines = ["let word = 0", "let level = 0", "let high = 0", "let code = 0", "let master = 0"]
    for index in range(6):
        lines += [f"let word{name(index)} = 0", f"let trial{name(index)} = 0"]
    return lines


def sweep_index(sweep, value=0.0):
    """Index of the point of a (start, stop, step) sweep that lies exactly at value."""
    start, stop, step = sweep
    index = round((value - start) / step)
    if not 0 <= index <= round((stop - start) / step) or abs(start + index * step - value) > 1e-9 * abs(step):
        raise ValueError(f"the sweep {sweep} has no point at {value}")
    return index


def search_lines(zero_point=None):
    """Control lines of the trim search, all six slicers side by side with the inputs shorted.

    Each step sets every slicer's trial code from its own offset-binary word,
    finds the operating point and keeps the trial where the output is high.
    Every trial and decision is printed, so that the rule can be replayed.
    With zero_point, the first trial (code 0) is read from that point of the
    probe sweep just run at code 0, where the probe is at zero, in place of
    an operating point of its own.
    """
    lines = []
    for bit in range(5, -1, -1):
        first = bit == 5 and zero_point is not None
        for index in range(6):
            tag = name(index)
            lines.append(f"let trial{tag} = word{tag} + {1 << bit}")
            if not first:
                lines += word_lines(tag, f"trial{tag}")
        if not first:
            lines.append("op")
        for index in range(6):
            tag = name(index)
            at = f"[{zero_point}]" if first else ""
            lines.append(f"let master = v(xs{tag}.mp){at} - v(xs{tag}.mn){at}")
            lines.append("let high = master gt 0")
            lines.append(f"let code = trial{tag} - 32")
            lines.append(f"echo \"search_{bit}_{tag}_master = $&master\"")
            lines.append(f"echo \"search_{bit}_{tag}_code = $&code\"")
            lines.append(f"echo \"search_{bit}_{tag}_high = $&high\"")
            lines.append(f"let word{tag} = word{tag} + (trial{tag} - word{tag})*high")
    for index in range(6):
        tag = name(index)
        lines.append(f"let code = word{tag} - 32")
        lines.append(f"echo \"search_code_{tag} = $&code\"")
    return lines


def search_result(log):
    """Replays the printed search through binary_search.

    Returns, for each slicer, the found code and a dict of every tried code
    with the master latch's differential output there.
    """
    fields = ("code", "high", "master")
    keys = [f"search_{bit}_{name(index)}_{field}" for bit in range(6) for index in range(6) for field in fields]
    keys += [f"search_code_{name(index)}" for index in range(6)]
    values = figures(log, keys)
    result = []
    for index in range(6):
        tag = name(index)
        tried = {}
        for bit in range(6):
            code = int(values[f"search_{bit}_{tag}_code"])
            master = values[f"search_{bit}_{tag}_master"]
            if (master > 0) != (values[f"search_{bit}_{tag}_high"] > 0.5):
                raise MeasureError(f"slicer {tag}: decision and master output disagree at code {code}")
            tried[code] = master

        def decide(code):
            if code not in tried:
                raise MeasureError(f"slicer {tag}: the search never tried code {code}")
            return tried[code] > 0

        replayed, _ = binary_search(decide)
        if replayed != int(values[f"search_code_{tag}"]):
            raise MeasureError(f"slicer {tag}: search ended at {values[f'search_code_{tag}']}, the rule gives {replayed}")
        result.append((replayed, tried))
    return result


def slope_at(x, y, at, half_width):
    """Least-squares slope of y against x over at +- half_width."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    window = np.abs(x - at) <= half_width
    if window.sum() < 3:
        raise MeasureError(f"fewer than three points within {half_width:.3g} of {at:.4g}")
    return float(np.polyfit(x[window], y[window], 1)[0])


def deck(title, env, body, control, header=None):
    return "\n".join([title, f".include {header or env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
                      *body, ".control", "set num_threads=1", *control, "quit", ".endc", ".end", ""])
