# ==============================================================================
# slicer_char.py    slicer, DAC and sampling figures for the model
# ==============================================================================
"""Characterisation of the lane's six slicers at one corner, for the model's parameter file."""

import concurrent.futures
import re
import sys
from pathlib import Path

import numpy as np

from hurdlerx import slicer_search as search
from hurdlerx import threads
from hurdlerx import waves

TOOL = "slicer_char"
CLOCK = 8e9
PERIOD = 1 / CLOCK
STEP = 1e-12
MAX_STEP = 3e-12
CODES = np.arange(search.CODE_MIN, search.CODE_MAX + 1)

# ------------------------------------------------------------------------------
# Sweep ranges, in volts at the probe source
# ------------------------------------------------------------------------------
# The lane deck's probe reaches the pins at about 0.0134 of its value (see
# slicer_search.PROBE_SWEEP), and the DAC deck's probe feeds the pins
# directly. WIDE covers about +-97 mV at the pins and PEDESTAL about
# +-141 mV, past the outer slicers' pedestals, both in 2.4 mV steps. The
# crossings are interpolated on a transparent latch, and against 0.6 mV
# steps the thresholds and pedestals moved by at most 0.002 mV at tt.
WIDE = (search.PROBE_SWEEP[0], search.PROBE_SWEEP[1], 4 * search.PROBE_SWEEP[2])
PEDESTAL = (-10.5, 10.5, 0.18)

GAIN_WINDOW = 3e-3
NOISE_BAND = (1e6, 2e11)
CTLE_OHMS = 44.0

# ------------------------------------------------------------------------------
# Clocked runs
# ------------------------------------------------------------------------------
# Both runs follow their own history, so neither is shortened. With 3 settle
# cycles in place of 8 the scan moved two phase-1 flips by a whole 3 ps step
# at slow_cold (0.51 ps on the mean). With 12 in place of 24 (and so a shifted
# pattern) the at-speed thresholds moved by up to 11 mV at tt. Run after the
# speed run in one deck, the scan moved the outer slicers by up to 1.6 ps.
SETTLE_CYCLES = 8
SPEED_SETTLE_CYCLES = 24
SCAN_OFFSETS = np.arange(-24e-12, 24.5e-12, 3e-12)
SCAN_SWING = 0.02
TEST_SPAN = 25e-3
TEST_STEP = 5e-3
DATA_LEVELS = (-0.175, -0.061, 0.061, 0.175)


class Corner:
    """Supplies and temperature of the corner, read from the header, which every deck includes."""

    def __init__(self, header):
        text = Path(header).read_text()
        values = {}
        for key in ("vdd", "vcc"):
            match = re.search(rf"(?im)^\.param\s+{key}\s*=\s*([0-9.eE+-]+)", text)
            if not match:
                raise search.MeasureError(f"{header} sets no .param {key}")
            values[key] = float(match[1])
        self.vdd = values["vdd"]
        self.vcc = values["vcc"]
        match = re.search(r"(?im)^\.temp\s+([0-9.eE+-]+)", text)
        if not match:
            raise search.MeasureError(f"{header} sets no .temp")
        self.temp = float(match[1])


def mismatch_header(header, folder, seed):
    """A copy of the corner's header with every model section swapped for its _mismatch twin, at a fixed seed."""
    text = Path(header).read_text()
    out = []
    swapped = 0
    for line in text.splitlines():
        match = re.match(r"(?i)^(\.lib\s+\S*corner(MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\w+?)(_mismatch)?\s*$", line)
        if match:
            line = f"{match[1]}{match[3]}_mismatch"
            swapped += 1
        elif re.match(r"(?i)^\.option\s+seed\s*=", line):
            continue
        out.append(line)
    if swapped != 5:
        raise search.MeasureError(f"{header}: found {swapped} of the five model sections MOSlv, MOShv, RES, CAP, HBT")
    out.append(f".option seed={int(seed)}")
    path = Path(folder) / "header_mismatch.spice"
    path.write_text("\n".join(out) + "\n")
    return path


# ------------------------------------------------------------------------------
# DC decks
# ------------------------------------------------------------------------------

def dc_lines(corner, klu=True):
    """The front end of the DC decks. KLU solves the nominal deck two to three times
    faster, but a mismatch sample's operating point can fail under it, so the
    mismatch deck keeps the default solver."""
    return search.front_lines(corner.vcc, vdd=corner.vdd, temp=corner.temp) + ([".option klu"] if klu else [])


ZERO_NAMES = search.SWEEP_NAMES + [f"pre{search.name(index)}" for index in range(6)]


PREAMP_VECTORS = [f"v(xs{search.name(index)}.prep)-v(xs{search.name(index)}.pren)" for index in range(6)]


def lane_control(corner):
    vectors = " ".join(search.SWEEP_VECTORS + PREAMP_VECTORS)
    return [f"let vdd_level = {corner.vdd}", "let preamp = 0", "let difference = 0", *code_control(corner),"dc vprobe {} {} {}".format(*WIDE), f"wrdata zero.txt {vectors}",
            f"alter vped dc={corner.vdd}", "dc vprobe {} {} {}".format(*PEDESTAL), f"wrdata pedestal.txt {vectors}"]


def mismatch_control():
    return ["dc vprobe {} {} {}".format(*WIDE), f"wrdata zero.txt {' '.join(search.SWEEP_VECTORS)}"]


def dac_lines(corner):
    """One thr_dac from the bias block into its preamp load level, codes from DC sources."""
    lines = ["vvcc vcc 0 {vcc}", "vvdd vdd 0 {vdd}", "vvss vss 0 0", "iiref vcc iref 500u", "riref vcc iref 100k",
             "xbias iref vbt vcc vss bias", f"vload load 0 {corner.vcc - 0.22:.4g}", "vdacp load dacp 0", "vdacn load dacn 0"]
    lines += [f"vcode{bit} code{bit} 0 0" for bit in range(6)]
    lines.append("xdac code5 code4 code3 code2 code1 code0 dacp dacn vbt vcc vdd vss thr_dac")
    return lines


def dac_control(corner):
    lines = []
    for code in CODES:
        for position, bit in zip(range(5, -1, -1), search.code_bits(int(code))):
            lines.append(f"alter vcode{position} dc={corner.vdd * bit:g}")
        lines += ["op", "let difference = i(vdacp) - i(vdacn)",
                  f"echo \"dac_current_{'m' if code < 0 else ''}{abs(int(code))} = $&difference\""]
    return lines


def dac_currents(log):
    names = [f"dac_current_{'m' if code < 0 else ''}{abs(int(code))}" for code in CODES]
    values = search.figures(log, names)
    return np.array([values[name] for name in names])


def code_control(corner):
    """Operating points of the lane deck at codes -8 and 8, for the threshold shift per DAC current.

    Code 0 with the pedestals off is the zero sweep's point at probe 0, so
    it costs no operating point of its own.
    """
    lines = ["alter vped dc=0"]
    for code in (-8, 8):
        lines += search.alter_codes([code] * 6)
        lines.append("op")
        for index in range(6):
            tag = search.name(index)
            lines += [f"let preamp = v(xs{tag}.prep) - v(xs{tag}.pren)",
                      f"echo \"preamp_{'m' if code < 0 else ''}{abs(code)}_{tag} = $&preamp\""]
    return lines + search.alter_codes([0] * 6)


def scaled_dac(currents, log, index, gain, centre):
    """Threshold shift of every code: the DAC's current difference times the shift per ampere at codes -8 and 8.

    The preamp is linear over the DAC's range, so the threshold moves by the
    change of its output over its gain, and the DAC current moves that output
    in proportion. centre is the preamp output at code 0. The two codes must
    agree within 2 %.
    """
    tag = search.name(index)
    values = search.figures(log, [f"preamp_{name}_{tag}" for name in ("m8", "8")])
    values[f"preamp_0_{tag}"] = float(centre)
    currents = np.asarray(currents, dtype=float)
    if currents.shape != CODES.shape:
        raise search.MeasureError(f"{CODES.size} DAC currents needed, got {currents.size}")
    centre = currents[CODES == 0][0]
    scales = []
    for name, code in (("m8", -8), ("8", 8)):
        shift = -(values[f"preamp_{name}_{tag}"] - values[f"preamp_0_{tag}"]) / gain
        scales.append(shift / (currents[CODES == code][0] - centre))
    if not np.isfinite(scales).all() or min(scales) <= 0 or abs(scales[0] - scales[1]) > 0.02 * abs(np.mean(scales)):
        raise search.MeasureError(f"slicer {tag}: shift per DAC current {scales} at codes -8 and 8 disagree")
    return (currents - centre) * float(np.mean(scales))


def dac_table(thresholds):
    """Threshold shift against code 0 and its mean step, with a check that it rises at every code."""
    thresholds = np.asarray(thresholds, dtype=float)
    if thresholds.shape != CODES.shape:
        raise search.MeasureError(f"a DAC table needs {CODES.size} thresholds, got {thresholds.size}")
    table = thresholds - thresholds[CODES == 0][0]
    if not np.isfinite(table).all():
        raise search.MeasureError("a DAC threshold is not finite")
    if (np.diff(table) <= 0).any():
        worst = int(CODES[1:][np.argmin(np.diff(table))])
        raise search.MeasureError(f"the threshold does not rise at code {worst}")
    return table, float((table[-1] - table[0]) / (CODES[-1] - CODES[0]))


def pedestal(zero, with_pedestal, index):
    """The pedestal in the sense of its slicer: -1 x shift for t0, 0 for t1, +shift for t2.

    A pedestal that moves its threshold the wrong way is returned negative
    rather than refused, so that the model places the threshold where the
    circuit does and the training and error rate rows judge it.
    """
    _, level = search.SLICERS[index]
    shift = search.threshold(with_pedestal, index) - search.threshold(zero, index)
    if level == 1:
        if abs(shift) > 1e-3:
            raise search.MeasureError(f"slicer {search.name(index)} has no pedestal but moved {shift * 1e3:.2f} mV")
        return 0.0
    signed = shift if level == 2 else -shift
    if signed <= 0:
        print(f"{TOOL}: slicer {search.name(index)}: the pedestal moves the threshold the wrong way, "
              f"by {signed * 1e3:.1f} mV", file=sys.stderr, flush=True)
    return signed


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def noise_lines(corner, thresholds):
    """Phase-0 slicers alone, each fed at its own threshold through the CTLE's output resistance.

    The feed resistors are noiseless, so the figure holds the slicer's own
    noise. The CTLE's noise is a separate figure of the model.
    """
    lines = ["vvcc vcc 0 {vcc}", "vvdd vdd 0 {vdd}", "vvss vss 0 0", "iiref vcc iref 500u", "riref vcc iref 100k",
             "xbias iref vbt vcc vss bias", "vzero zero 0 0", "vped ped 0 {vdd}",
             *search.static_clock_lines()]
    for level in range(3):
        volts = thresholds[level]
        lines += [f"vcm{level} in{level}sn 0 {corner.vcc - 0.2 - volts / 2:.6g}",
                  f"vin{level} in{level}sp in{level}sn dc {volts:.6g} ac 1",
                  f"rin{level}p in{level}sp in{level}p {CTLE_OHMS:g} noisy=0",
                  f"rin{level}n in{level}sn in{level}n {CTLE_OHMS:g} noisy=0",
                  f"xwin{level}p in{level}p vss cparasitic c=20f", f"xwin{level}n in{level}n vss cparasitic c=20f",
                  f"rck{level}p clocklow c{level}p 50 noisy=0", f"rck{level}n clockhigh c{level}n 50 noisy=0",
                  f"xwc{level}p c{level}p vss cparasitic c=40f", f"xwc{level}n c{level}n vss cparasitic c=40f"]
        up = "ped" if level == 2 else "zero"
        down = "ped" if level == 0 else "zero"
        lines.append(f"xs{level} in{level}p in{level}n c{level}p c{level}n t{level}p t{level}n "
                     f"zero zero zero zero zero zero {up} {down} vbt vcc vdd vss slicer")
        lines += [f"xwt{level}p t{level}p vss cparasitic c=20f", f"xwt{level}n t{level}n vss cparasitic c=20f"]
        lines.append(f".nodeset v(xs{level}.mp)={corner.vcc:.4g} v(xs{level}.mn)={corner.vcc - 0.25:.4g} "
                     f"v(t{level}p)={corner.vcc:.4g} v(t{level}n)={corner.vcc - 0.25:.4g}")
    lines += ["xdec t0p t0n t1p t1n t2p t2n msbp msbn lsbp lsbn vbt vcc vss gray_dec",
              *(f"xw{node} {node} vss cparasitic c=30f" for node in ("msbp", "msbn", "lsbp", "lsbn"))]
    return lines + [".option rshunt=1e10"]


def noise_control():
    lines = [f"let noise{level} = 0" for level in range(3)] + [f"let gain{level} = 0" for level in range(3)]
    for level in range(3):
        lines += [f"noise v(xs{level}.mp,xs{level}.mn) vin{level} dec 20 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}",
                  f"let noise{level} = noise{2 * level + 2}.onoise_total",
                  f"let gain{level} = noise{2 * level + 1}.onoise_spectrum[0]/noise{2 * level + 1}.inoise_spectrum[0]",
                  f"echo \"output_noise_{level} = $&noise{level}\"", f"echo \"noise_gain_{level} = $&gain{level}\""]
    return lines


def input_noise(log):
    """Input-referred rms noise of each level: the output's rms over the band over the low-frequency gain."""
    values = search.figures(log, [f"{kind}_{level}" for kind in ("output_noise", "noise_gain") for level in range(3)])
    result = []
    for level in range(3):
        gain = values[f"noise_gain_{level}"]
        if gain <= 1:
            raise search.MeasureError(f"slicer level {level}: gain {gain:.3g} from the pins to the master latch")
        result.append(values[f"output_noise_{level}"] / gain)
    return result


# ------------------------------------------------------------------------------
# Clocked decks
# ------------------------------------------------------------------------------

def clock_lines(corner):
    """An 8 GHz clock for every slicer from its own L2 follower, with 20 ps edges, phase 1 inverted.

    The sources swing at L1, from vcc - 0.25 V to vcc, so that the clock
    pairs sit at the corner's own L2 as in the lane.
    """
    lines = []
    low, high = corner.vcc - 0.25, corner.vcc
    for index in range(6):
        phase, _ = search.SLICERS[index]
        tag = search.name(index)
        offset = PERIOD / 2 if phase else 0.0
        ramp = 20e-12 / 0.6
        delay = (offset - ramp / 2) % PERIOD
        width = PERIOD / 2 - ramp
        for side, (first, second) in (("p", (low, high)), ("n", (high, low))):
            lines.append(f"vck{tag}{side} ck{tag}{side} 0 pulse({first:.6g} {second:.6g} {delay!r} {ramp!r} "
                         f"{ramp!r} {width!r} {PERIOD!r})")
            lines += search.follower_lines(f"c{tag}{side}", f"ck{tag}{side}")
    return lines


def pwl_line(name, positive, negative, times, values):
    pairs = [f"{time:.6g} {value:.6g}" for time, value in zip(times, values)]
    rows = [f"{name} {positive} {negative} pwl("]
    rows += ["+ " + " ".join(pairs[start:start + 6]) for start in range(0, len(pairs), 6)]
    return rows + ["+ )"]


def probe_lines(corner, levels):
    """Probe sources per phase from the wanted pin levels, each a list of (time, volts at the probe)."""
    lines = [f"vprobecm probecm 0 {corner.vcc - 0.217:.6g}"]
    for phase in (0, 1):
        times, values = levels[phase]
        lines += pwl_line(f"vprobe{phase}", f"probe{phase}p", "probecm", times, values)
        lines.append(f"eprobe{phase} probe{phase}n probecm probe{phase}p probecm -1")
        for side in "pn":
            lines.append(f"rprobe{phase}{side} probe{phase}{side} out{phase}{side} {search.PROBE_OHMS:g}")
    return lines


def clocked_lines(corner, levels, pedestal_on):
    base = search.front_lines(corner.vcc, pedestal=pedestal_on, clocks="clocked", vdd=corner.vdd, temp=corner.temp)
    base = [line for line in base if not line.startswith(("vprobe", "eprobe", "rprobe"))]
    base = [line for line in base if not re.match(r"rck\d\d[pn] ", line)]
    return base + clock_lines(corner) + probe_lines(corner, levels) + [".option klu"]


def edge_time(phase):
    """Offset of a phase's sampling edges in the clock period, 0 for phase 0 and half a period for phase 1."""
    return PERIOD / 2 if phase else 0.0


def hold(times, values, at, value, edge):
    """Appends a change to value at time at with a linear edge of the given length."""
    times += [at - edge / 2, at + edge / 2]
    values += [values[-1], value]


def scan_levels(ratio, rest):
    """Per phase, a step of +-SCAN_SWING at the pins in every cycle, at one offset of SCAN_OFFSETS from the clock edge.

    Even cycles rise and odd cycles fall, each offset once in each direction.
    """
    levels = {}
    plan = [(offset, direction) for offset in SCAN_OFFSETS for direction in (1, -1)]
    for phase in (0, 1):
        start = SETTLE_CYCLES * PERIOD + edge_time(phase)
        times, values = [0.0], [(-SCAN_SWING - rest[phase]) / ratio[phase]]
        for number, (offset, direction) in enumerate(plan):
            edge = start + number * PERIOD
            hold(times, values, edge + offset, (direction * SCAN_SWING - rest[phase]) / ratio[phase], 10e-12)
        levels[phase] = (times, values)
    return levels, plan


def speed_levels(ratio, rest, thresholds, seed=1):
    """Per phase, random PAM4 data and test levels in turn, the test levels stepping across every threshold.

    thresholds[phase][level] are the DC thresholds at the pins with the
    pedestals on. The data comes first for five thermal time constants of the
    data pairs, and the three levels' tests are interleaved, so that every
    slicer is tested in the heat of the data.
    """
    random = np.random.default_rng(seed)
    steps = np.arange(-TEST_SPAN, TEST_SPAN + TEST_STEP / 2, TEST_STEP)
    plan = [(level, step) for step in steps for level in range(3)]
    levels = {}
    for phase in (0, 1):
        start = edge_time(phase) - PERIOD / 2
        pins = [DATA_LEVELS[value] for value in random.integers(0, 4, SPEED_SETTLE_CYCLES)]
        for level, step in plan:
            pins += [DATA_LEVELS[random.integers(0, 4)], thresholds[phase][level] + step]
        times, values = [0.0], [(pins[0] - rest[phase]) / ratio[phase]]
        for number, value in enumerate(pins[1:], 1):
            hold(times, values, start + number * PERIOD, (value - rest[phase]) / ratio[phase], 20e-12)
        levels[phase] = (times, values)
    return levels, plan


CLOCKED_VECTORS = [f"v(out{phase}{side})" for phase in (0, 1) for side in "pn"]
CLOCKED_VECTORS += [f"v(c{search.name(index)}{side})" for index in range(6) for side in "pn"]
CLOCKED_VECTORS += [f"v(t{search.name(index)}{side})" for index in range(6) for side in "pn"]


def clocked_control(stop, name):
    return [f"tran {STEP:g} {stop:.6g} 0 {MAX_STEP:g}", f"wrdata {name}.txt {' '.join(CLOCKED_VECTORS)}"]


def crossing_times(time_axis, signal, rising=True):
    signal = np.asarray(signal)
    if rising:
        index = np.nonzero((signal[:-1] <= 0) & (signal[1:] > 0))[0]
    else:
        index = np.nonzero((signal[:-1] >= 0) & (signal[1:] < 0))[0]
    fraction = -signal[index] / (signal[index + 1] - signal[index])
    return time_axis[index] + fraction * (time_axis[index + 1] - time_axis[index])


UNDECIDED = 0.05
MOST_UNDECIDED = 2


def decisions(data, index, edges, delay=60e-12):
    """The slicer's output sign delay after each clock edge, and whether each one is decided.

    An input that reaches the slicer at its sampling instant, as a scan step
    or a test level on the threshold can, leaves the output within UNDECIDED
    of zero. Such a decision lies on the flip point and carries no sense, so
    it is left out; more than MOST_UNDECIDED of them fail.
    """
    tag = search.name(index)
    output = data[f"v(t{tag}p)"] - data[f"v(t{tag}n)"]
    values = np.interp(np.asarray(edges) + delay, data["time"], output)
    decided = np.abs(values) >= UNDECIDED
    if (~decided).sum() > MOST_UNDECIDED:
        raise search.MeasureError(f"slicer {tag}: {(~decided).sum()} outputs within {UNDECIDED * 1e3:.0f} mV of zero, "
                                  "undecided")
    return values > 0, decided


def clock_edges(data, index, count, settle=SETTLE_CYCLES):
    tag = search.name(index)
    clock = data[f"v(c{tag}p)"] - data[f"v(c{tag}n)"]
    edges = crossing_times(data["time"], clock, rising=True)
    phase, _ = search.SLICERS[index]
    first = settle * PERIOD + edge_time(phase) - PERIOD / 4
    edges = edges[edges > first][:count]
    if edges.size < count:
        raise search.MeasureError(f"slicer {tag}: {edges.size} clock edges of {count}")
    return edges


def flip_point(offsets, high):
    """The offset between the last high and the first low decision, for decisions that fall once as offset grows."""
    offsets = np.asarray(offsets, dtype=float)
    high = np.asarray(high, dtype=bool)
    order = np.argsort(offsets)
    offsets, high = offsets[order], high[order]
    changes = np.nonzero(high[:-1] != high[1:])[0]
    if changes.size != 1 or not high[0] or high[-1]:
        raise search.MeasureError("the decisions do not change exactly once from high to low across the scan")
    return float((offsets[changes[0]] + offsets[changes[0] + 1]) / 2)


def sampling_instant(data, index, plan):
    """Effective sampling instant after the clock pins' crossing, from the rising and the falling steps."""
    phase, _ = search.SLICERS[index]
    edges = clock_edges(data, index, len(plan))
    pins = data[f"v(out{phase}p)"] - data[f"v(out{phase}n)"]
    seen, decided = decisions(data, index, edges)
    rises = crossing_times(data["time"], pins, rising=True)
    falls = crossing_times(data["time"], pins, rising=False)
    instants = []
    for direction, crossings in ((1, rises), (-1, falls)):
        offsets, high = [], []
        for number, (_, sense) in enumerate(plan):
            if sense != direction or not decided[number]:
                continue
            near = crossings[np.abs(crossings - edges[number]) < PERIOD / 2]
            if near.size != 1:
                raise search.MeasureError(f"slicer {search.name(index)}: {near.size} input steps near clock edge {number}")
            offsets.append(near[0] - edges[number])
            # a rising step reads high only if it came before the sampling instant
            high.append(seen[number] if direction == 1 else not seen[number])
        instants.append(flip_point(offsets, high))
    return float(np.mean(instants)), instants


def speed_thresholds(data, index, plan):
    """Threshold of the slicer's own level at 8 GHz, from the test cycles of the speed run."""
    phase, level = search.SLICERS[index]
    edges = clock_edges(data, index, 2 * len(plan), SPEED_SETTLE_CYCLES)
    seen, decided = decisions(data, index, edges)
    pins = data[f"v(out{phase}p)"] - data[f"v(out{phase}n)"]
    tested, high = [], []
    for number, (test_level, _) in enumerate(plan):
        cycle = 2 * number + 1
        if test_level != level or not decided[cycle]:
            continue
        tested.append(float(np.interp(edges[cycle], data["time"], pins)))
        high.append(seen[cycle])
    return count_threshold(tested, high)


def count_threshold(levels, high):
    """Threshold from decisions on a set of test levels: the level below which as many read low as there are lows.

    Unlike a single flip, this stands a decision or two out of order near the
    threshold. The lowest level must read low and the highest high.
    """
    levels = np.asarray(levels, dtype=float)
    high = np.asarray(high, dtype=bool)
    if levels.size < 2 or levels.shape != high.shape:
        raise search.MeasureError("a threshold needs at least two test levels with a decision each")
    order = np.argsort(levels)
    levels, high = levels[order], high[order]
    if high[0] or not high[-1]:
        raise search.MeasureError(f"the test levels {levels[0] * 1e3:.2f} to {levels[-1] * 1e3:.2f} mV do not span the threshold")
    lows = int((~high).sum())
    return float((levels[lows - 1] + levels[lows]) / 2)


# ------------------------------------------------------------------------------
# Characterisation
# ------------------------------------------------------------------------------

def run_all(jobs, workers=None):
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers or threads()) as pool:
        return list(pool.map(lambda job: search.simulate(*job), jobs))


def characterise_slicers(env, folder, seed=1, workers=None):
    """Records slicer, dac and clock_to_sample of the parameter file, from the corner in env.

    env holds SIGNOFF_HEADER and SIGNOFF_NETLIST. Returns {"slicers": six dicts
    with lsb, ped, off_lane, off_mismatch, noise, speed and dac (64 volts from
    code -32), "clock_to_sample": seconds, "figures": more measured figures by name}.
    """
    folder = Path(folder)
    corner = Corner(env["SIGNOFF_HEADER"])
    runs = {name: folder / name for name in ("lane_dc", "mismatch_dc", "dac", "noise", "scan", "speed")}
    for path in runs.values():
        path.mkdir(parents=True, exist_ok=True)
    header = mismatch_header(env["SIGNOFF_HEADER"], runs["mismatch_dc"], seed)

    # DC runs, plain and one mismatch sample
    run_all([(runs["lane_dc"], "lane_dc", search.deck("* slicer thresholds and pedestals", env, dc_lines(corner),
                                                       lane_control(corner)), TOOL),
             (runs["mismatch_dc"], "mismatch_dc", search.deck("* slicer offsets of one mismatch sample", env,
                                                               dc_lines(corner, klu=False), mismatch_control(),
                                                               header=header), TOOL)],
            workers)
    zero = waves.read(runs["lane_dc"] / "zero.txt", ZERO_NAMES, scale="v-sweep")
    with_pedestal = waves.read(runs["lane_dc"] / "pedestal.txt", ZERO_NAMES, scale="v-sweep")
    sampled = search.read_sweep(runs["mismatch_dc"] / "zero.txt")
    rest = [search.input_at_zero(zero, phase) for phase in (0, 1)]
    ratio = [search.slope_at(zero["v-sweep"], zero[f"in{phase}"], 0.0, 0.5) for phase in (0, 1)]
    slicers = []
    for index in range(6):
        phase, _ = search.SLICERS[index]
        tag = search.name(index)
        slicers.append({
            "ped": pedestal(zero, with_pedestal, index),
            "off_lane": search.threshold(zero, index) - rest[phase],
            "off_mismatch": search.threshold(sampled, index) - search.input_at_zero(sampled, phase),
            "dc_threshold": search.threshold(with_pedestal, index),
            "preamp_gain": search.slope_at(zero[f"in{phase}"], zero[f"pre{tag}"], rest[phase], 0.02)})

    # DAC run, noise and the clocked runs at the DC thresholds
    thresholds = [[slicers[3 * phase + level]["dc_threshold"] for level in range(3)] for phase in (0, 1)]
    scan, scan_plan = scan_levels(ratio, rest)
    speed, speed_plan = speed_levels(ratio, rest, thresholds, seed)
    logs = run_all([
        (runs["dac"], "dac", search.deck("* threshold DAC current over all codes", env, dac_lines(corner),
                                          ["let difference = 0", *dac_control(corner)]), TOOL),
        (runs["noise"], "noise", search.deck("* slicer input noise", env, noise_lines(corner, thresholds[0]),
                                              noise_control()), TOOL),
        (runs["scan"], "scan", search.deck("* slicer aperture scan", env, clocked_lines(corner, scan, False),
                                            clocked_control((SETTLE_CYCLES + len(scan_plan) + 1) * PERIOD, "scan")), TOOL),
        (runs["speed"], "speed", search.deck("* slicer thresholds at 8 GHz", env, clocked_lines(corner, speed, True),
                                              clocked_control((SPEED_SETTLE_CYCLES + 2 * len(speed_plan) + 1) * PERIOD,
                                                              "speed")), TOOL)], workers)
    currents = dac_currents(logs[0])
    lane_log = (runs["lane_dc"] / "lane_dc.log").read_text()
    noise = input_noise(logs[1])
    scan_data = waves.read(runs["scan"] / "scan.txt", CLOCKED_VECTORS)
    speed_data = waves.read(runs["speed"] / "speed.txt", CLOCKED_VECTORS)
    figures = {}
    for index in range(6):
        _, level = search.SLICERS[index]
        slicer = slicers[index]
        centre = float(np.interp(0.0, zero["v-sweep"], zero[f"pre{search.name(index)}"]))
        slicer["dac"], slicer["lsb"] = dac_table(scaled_dac(currents, lane_log, index, slicer["preamp_gain"], centre))
        slicer["noise"] = noise[level]
        slicer["speed"] = speed_thresholds(speed_data, index, speed_plan) - slicer["dc_threshold"]
        slicer["clock_to_sample"], _ = sampling_instant(scan_data, index, scan_plan)
    instants = [slicer["clock_to_sample"] for slicer in slicers]
    figures["clock_to_sample_spread_ps"] = 1e12 * (max(instants) - min(instants))
    return {"slicers": slicers, "clock_to_sample": float(np.mean(instants)), "figures": figures}


# ------------------------------------------------------------------------------
# Parameter file records
# ------------------------------------------------------------------------------

def records(result):
    """The slicer, dac and clock_to_sample lines of the parameter file."""
    slicers = result["slicers"]
    if len(slicers) != 6:
        raise ValueError(f"six slicers needed, got {len(slicers)}")
    fields = ("lsb", "ped", "off_lane", "off_mismatch", "noise", "speed")
    lines = []
    for index, slicer in enumerate(slicers):
        values = [float(slicer[field]) for field in fields]
        if not np.isfinite(values).all():
            raise ValueError(f"slicer {index} has a figure that is not finite")
        lines.append(f"slicer {index} " + " ".join(f"{value:.6e}" for value in values))
    for index, slicer in enumerate(slicers):
        table = np.asarray(slicer["dac"], dtype=float)
        if table.shape != (64,) or not np.isfinite(table).all() or table[32] != 0:
            raise ValueError(f"slicer {index}: the DAC table needs 64 finite values with 0 at code 0")
        lines.append(f"dac {index} " + " ".join(f"{value:.6e}" for value in table))
    instant = float(result["clock_to_sample"])
    if not np.isfinite(instant):
        raise ValueError("clock_to_sample is not finite")
    lines.append(f"clock_to_sample {instant:.6e}")
    return lines


def write_records(result, path):
    Path(path).write_text("\n".join(records(result)) + "\n")
    return Path(path)


# ------------------------------------------------------------------------------
# Design runs through signoff or hurdlerx.spice
# ------------------------------------------------------------------------------

def main():
    import resource
    import sys
    import time

    env = search.environment(TOOL)
    start = time.process_time()
    try:
        result = characterise_slicers(env, Path(env["SIGNOFF_DIR"]) / "slicer_char")
        path = write_records(result, Path(env["SIGNOFF_DIR"]) / "slicer_records.txt")
    except (search.MeasureError, ValueError, FileNotFoundError) as error:
        raise SystemExit(f"{TOOL}: {error}") from None
    for index, slicer in enumerate(result["slicers"]):
        for field in ("lsb", "ped", "off_lane", "off_mismatch", "noise", "speed", "clock_to_sample"):
            scale, unit = (1e12, "ps") if field == "clock_to_sample" else (1e3, "mv")
            print(f"{field}_{index}_{unit} = {scale * slicer[field]:.4f}")
    print(f"clock_to_sample_ps = {1e12 * result['clock_to_sample']:.3f}")
    for name, value in result["figures"].items():
        print(f"{name} = {value:.4f}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {time.process_time() - start + children.ru_utime + children.ru_stime:.1f}")
    print(f"records: {path}", file=sys.stderr)


if __name__ == "__main__":
    main()
