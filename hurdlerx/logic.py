# ==============================================================================
# logic.py    logic bench: training cases and reset test
# ==============================================================================
"""Command of bench `logic`: the RTL trained on the model in Verilator, case by
case, and the Icarus reset test. Prints failures, cases and reset_unknowns."""

import os
import re
import subprocess
import sys
from pathlib import Path
from typing import Callable, NamedTuple

import numpy as np

from hurdlerx import prbs, rxmodel, training

ROOT          = Path(__file__).resolve().parent.parent
CASES_FOLDER  = ROOT / "tests" / "cases"
NOMINAL_CODE  = 29
TRAINING_US   = 1000.0
RESIDUAL_MV   = 8.0
WINDOW        = 1024
BAND          = 4
ICARUS        = "/usr/local/bin/iverilog"
VVP           = "/usr/local/bin/vvp"


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

class Slicer(NamedTuple):
    lsb: float
    pedestal: float
    offset_lane: float
    offset_mismatch: float
    noise: float
    speed: float
    dac: tuple


def read_slicers(path):
    """Levels and the six slicer records (with DAC tables) of a model parameter file."""
    records = {}
    dac = {}
    levels = None
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        try:
            if words[0] == "levels":
                levels = tuple(float(word) for word in words[1:])
                if len(levels) != 4:
                    raise ValueError("four levels expected")
            elif words[0] == "slicer":
                if len(words) != 8:
                    raise ValueError("seven fields expected")
                records[int(words[1])] = tuple(float(word) for word in words[2:])
            elif words[0] == "dac":
                if len(words) != 66:
                    raise ValueError("64 values expected")
                dac[int(words[1])] = tuple(float(word) for word in words[2:])
        except ValueError as problem:
            raise ValueError(f"{path}:{number}: cannot read {line!r} ({problem})") from None
    if levels is None or sorted(records) != list(range(6)) or sorted(dac) != list(range(6)):
        raise ValueError(f"{path}: levels, six slicer and six dac records are required")
    slicers = [Slicer(*records[index], dac[index]) for index in range(6)]
    for index, slicer in enumerate(slicers):
        if not np.isfinite(slicer.dac).all() or not np.isfinite(slicer[:6]).all():
            raise ValueError(f"{path}: slicer {index} holds a value that is not finite")
    return levels, slicers


def dac_volts(slicer, code):
    if not -32 <= code <= 31:
        raise ValueError(f"DAC code {code} outside -32..31")
    return slicer.dac[code + 32]


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def trim_residuals(slicers, trims, offsets="mismatch"):
    """Threshold of each slicer at its trim code with the pedestal off, in V."""
    if len(trims) != len(slicers):
        raise ValueError(f"{len(trims)} trims for {len(slicers)} slicers")
    residuals = []
    for slicer, trim in zip(slicers, trims):
        offset = slicer.offset_mismatch if offsets == "mismatch" else slicer.offset_lane
        residuals.append(offset + slicer.speed + dac_volts(slicer, trim))
    return residuals


def worst_magnitude(values):
    """Largest magnitude of a non-empty list, with its index."""
    values = list(values)
    if not values or not np.isfinite(values).all():
        raise ValueError("need a non-empty list of finite values")
    index = int(np.argmax(np.abs(values)))
    return abs(values[index]), index


def window_positions(phase):
    """Pattern positions of the count window of one phase (1024 symbols from position 0)."""
    return (2 * np.arange(WINDOW) + phase) % prbs.PERIOD


def sweep_edges(counts, expected, limit_low=-32, limit_high=31):
    """Edges of the first run of in-band codes of a 64-code sweep, as the search finds them.

    counts[c + 32] is the count above the slicer at search code c. Returns
    (low, high, low_full, high_full), or None when no code is in band.
    """
    counts = np.asarray(counts)
    if counts.shape != (64,):
        raise ValueError("a sweep has 64 counts")
    low = high = None
    low_full = high_full = False
    for code in range(max(-32, limit_low), min(31, limit_high) + 1):
        inside = abs(int(counts[code + 32]) - int(expected)) <= BAND
        if inside and low is None:
            low, low_full = code, code == limit_low
        if inside and (high is None or high == code - 1):
            high, high_full = code, code == limit_high
        if not inside and low is not None:
            break
    if low is None:
        return None
    return low, high, low_full, high_full


def predicted_nominal_edges(samples, levels_index, slicer, index, trim):
    """Edges of slicer index at the nominal code from noiseless samples of one pattern period.

    samples[n] is the slicer input for pattern symbol n, levels_index[n] its
    level; threshold = lane offset + pedestal + DAC + at-speed shift.
    """
    samples = np.asarray(samples, dtype=float)
    levels_index = np.asarray(levels_index)
    if samples.shape != (prbs.PERIOD,) or levels_index.shape != samples.shape:
        raise ValueError("need one value a symbol over one pattern period")
    phase, level = divmod(index, 3)
    positions = window_positions(phase)
    window = samples[positions]
    expected = int(np.count_nonzero(levels_index[positions] > level))
    pedestal = (level - 1) * slicer.pedestal
    counts = []
    for code in range(-32, 32):
        written = min(31, max(-32, code + trim))
        threshold = slicer.offset_lane + pedestal + dac_volts(slicer, written) + slicer.speed
        counts.append(np.count_nonzero(window > threshold))
    return sweep_edges(counts, expected, max(-32, -32 - trim), min(31, 31 - trim))


def model_samples(params, folder, code):
    """Noiseless slicer inputs of one PRBS7 period, from the model's pulse at its sampling instant."""
    t, h = rxmodel.pulse(params, code, folder)
    instant = rxmodel.sampling_time(t, h)
    pattern = prbs.pattern()
    origin, step, wave = rxmodel.periodic_wave(t, h, pattern)
    per_ui = int(round(rxmodel.UI / step))

    # ts lies between grid points, where the model interpolates its taps
    positions = np.mod((instant - origin) / step + per_ui * np.arange(pattern.size), wave.size)
    samples = np.interp(positions, np.arange(wave.size + 1), np.append(wave, wave[0]))
    return samples, pattern


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

class Case(NamedTuple):
    name: str
    params: str
    options: dict
    check: Callable


def _locked(values, misses):
    if training.STATES[values["state"]] != "LOCKED" or values["locked"] != 1:
        misses.append(f"ends in {training.STATES[values['state']]}, not LOCKED")
        return False
    if not 0 < values["training_ns"] / 1000.0 <= TRAINING_US:
        misses.append(f"training took {values['training_ns'] / 1000.0:.1f} us")
    return True


def _ends_in(values, misses, state, slicer=None, flags=()):
    name = training.STATES[values["state"]]
    if name != state:
        misses.append(f"ends in {name}, not {state}")
    if values["error"] != 1 or values["locked"] != 0:
        misses.append(f"error output {values['error']}, locked {values['locked']}")
    if slicer is not None and values["error_slicer"] != slicer:
        misses.append(f"names slicer {values['error_slicer']}, not {slicer}")
    for bit in flags:
        if not values["error_flags"] >> bit & 1:
            misses.append(f"error flag bit {bit} not set")


def _soak(values, misses):
    if values["soak_symbols"] <= 0 or values["soak_errors"] != 0:
        misses.append(f"{values['soak_errors']} symbol errors in {values['soak_symbols']} after lock")


def check_nominal(values, context):
    misses = []
    if _locked(values, misses):
        _soak(values, misses)
        if values["kept_width"] <= 0:
            misses.append("kept code has no open eye")
    return misses


def check_trim(values, context):
    misses = []
    _locked(values, misses)
    _, slicers = read_slicers(context["params"])
    before = [slicer.offset_mismatch + slicer.speed for slicer in slicers]
    if min(before) >= 0 or max(before) <= 0:
        misses.append("untrimmed offsets are not of both signs")
    residuals = trim_residuals(slicers, [slicer["trim"] for slicer in values["slicers"]])
    worst, index = worst_magnitude(residuals)
    context.setdefault("residual_mv", []).append(1e3 * worst)
    context.setdefault("untrimmed_mv", []).append(1e3 * worst_magnitude(before)[0])
    if worst * 1e3 > RESIDUAL_MV:
        misses.append(f"slicer {index} residual {1e3 * residuals[index]:+.2f} mV after trim")
    return misses


def check_closed(values, context):
    misses = []
    if _locked(values, misses):
        _soak(values, misses)
        if values["hf"] < 5:
            misses.append(f"kept HF code {values['hf']}, where the eye is closed")
    rows = training.read_trace(values["trace"])
    search = [row for row in rows if training.STATES[row["state"]] == "SEARCH"]
    for code in range(16):
        steps = {row["step"] for row in search if row["ctle"] == code}
        if len(steps) != 1:
            misses.append(f"closed code {code} took {len(steps)} steps, not one")
    return misses


def check_window(values, context):
    misses = []
    _locked(values, misses)
    rows = training.read_trace(values["trace"])
    for row in rows:
        if training.STATES[row["state"]] != "SEARCH":
            continue
        level = row["slicer"] % 3
        if abs(row["expected"] - WINDOW * (3 - level) // 4) > 8:
            misses.append(f"expected count {row['expected']} of slicer {row['slicer']}")
            break
    by_slicer = {}
    for row in rows:
        if training.STATES[row["state"]] == "SEARCH":
            by_slicer.setdefault(row["slicer"], set()).add(row["expected"])
    if any(len(counts) != 1 for counts in by_slicer.values()) or len(by_slicer) != 6:
        misses.append(f"expected counts vary between steps: {by_slicer}")
    _, slicers = read_slicers(context["params"])
    samples, pattern = model_samples(context["params"], context["folder"], NOMINAL_CODE)
    for index in range(6):
        trim = values["slicers"][index]["trim"]
        predicted = predicted_nominal_edges(samples, pattern, slicers[index], index, trim)
        found = values["nominal"][index]
        got = (found["low"], found["high"]) if found["open"] else None
        want = predicted[:2] if predicted else None
        if got != want:
            misses.append(f"slicer {index} nominal edges {got}, model pulse gives {want}")
    return misses


def check_trim_range(values, context):
    misses = []
    _ends_in(values, misses, "TIMEOUT_TRIM", slicer=4, flags=(0, 1))
    return misses


def check_search_range(values, context):
    misses = []
    _ends_in(values, misses, "TIMEOUT_SEARCH", slicer=5, flags=(0, 2))
    return misses


def check_all_closed(values, context):
    misses = []
    _ends_in(values, misses, "ERROR_NO_SYNC", flags=(5,))
    return misses


def check_outer_closed(values, context):
    misses = []
    _ends_in(values, misses, "ERROR_NO_EYE", flags=(4,))
    if values["synced"] != 1:
        misses.append("the checker never synchronised on the open middle eye")
    return misses


def check_restart(values, context):
    misses = []
    if _locked(values, misses):
        _soak(values, misses)
    if values["relocks"] != 1:
        misses.append(f"{values['relocks']} locks after a restart through CONTROL, not 1")
    if not 0 < values["lock_cycles"] * 8e-3 <= TRAINING_US:
        misses.append(f"LOCK_TIME reads {values['lock_cycles']} cycles after the restart")
    if values["error_flags"] != 0:
        misses.append(f"ERROR_FLAGS reads {values['error_flags']}")
    return misses


def check_zero_from_reset(values, context):
    misses = []
    _ends_in(values, misses, "TIMEOUT_TRIM", slicer=0, flags=(0, 1))
    return misses


def check_zero_after_lock(values, context):
    misses = []
    _ends_in(values, misses, "ERROR_NO_DATA", flags=(6,))
    if values["training_ns"] <= 0:
        misses.append("never locked before the words stopped")
    return misses


def check_stuck_toggle(values, context):
    misses = []
    _ends_in(values, misses, "ERROR_WORD_CLOCK", flags=(7,))
    return misses


def check_rotation(values, context):
    misses = []
    if _locked(values, misses):
        _soak(values, misses)
    if values["rotation"] != 3:
        misses.append(f"found rotation {values['rotation']}, not 3")
    return misses


CASES = (
    Case("nominal_lock",        "logic_nominal.txt",      dict(offsets="mismatch"), check_nominal),
    Case("trim_residual",       "logic_nominal.txt",      dict(offsets="mismatch", seed=2), check_trim),
    Case("trim_residual_flip",  "logic_flipped.txt",      dict(offsets="mismatch", seed=3), check_trim),
    Case("closed_low_codes",    "logic_closed.txt",       dict(offsets="mismatch"), check_closed),
    Case("all_codes_closed",    "logic_all_closed.txt",   dict(offsets="mismatch"), check_all_closed),
    Case("outer_eyes_closed",   "logic_outer_closed.txt", dict(offsets="mismatch"), check_outer_closed),
    Case("count_window",        "logic_nominal.txt",      dict(offsets="lane", noise=False), check_window),
    Case("trim_out_of_range",   "logic_trim_range.txt",   dict(offsets="mismatch"), check_trim_range),
    Case("search_out_of_range", "logic_search_range.txt", dict(offsets="mismatch"), check_search_range),
    Case("zero_word_at_reset",  "logic_nominal.txt",      dict(offsets="mismatch", zero_word=1), check_zero_from_reset),
    Case("zero_word_in_lock",   "logic_nominal.txt",      dict(offsets="mismatch", zero_word=2), check_zero_after_lock),
    Case("stuck_word_toggle",   "logic_nominal.txt",      dict(offsets="mismatch", stuck_toggle=True), check_stuck_toggle),
    Case("restart_relock",      "logic_nominal.txt",      dict(offsets="mismatch", restarts=1), check_restart),
    Case("stream_rotation",     "logic_nominal.txt",      dict(offsets="mismatch", rotation=3), check_rotation),
)


# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------

def reset_test(folder, top_file=None):
    """Compile and run the Icarus reset test; return (unknown output bits, checks)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    design = [Path(top_file)] if top_file else []
    design += [path for path in sorted((ROOT / "rtl").glob("*.sv"))
               if not (top_file and path.name == "hurdlerx_logic.sv")]
    binary = folder / "reset_tb.vvp"
    command = [ICARUS, "-g2012", "-s", "reset_tb", "-o", str(binary), str(ROOT / "tb" / "reset_tb.sv")]
    command += [str(path) for path in design]
    compiled = subprocess.run(command, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{compiled.stderr[-2000:]}")
    ran = subprocess.run([VVP, "-n", str(binary)], capture_output=True, text=True)
    (folder / "vvp.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise RuntimeError(f"vvp failed ({ran.returncode}):\n{ran.stdout[-2000:]}")
    return parse_reset(ran.stdout)


def parse_reset(text):
    unknowns = re.findall(r"^reset_unknowns = (\d+)$", text, re.M)
    checks = re.findall(r"^reset_checks = (\d+)$", text, re.M)
    if len(unknowns) != 1 or len(checks) != 1 or int(checks[0]) <= 0:
        raise ValueError("the reset test printed no single reset_unknowns and reset_checks figure")
    return int(unknowns[0]), int(checks[0])


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    folder = Path(folder)
    try:
        binary = training.build(folder / "harness")
    except Exception as problem:
        print(f"harness build failed: {problem}", file=sys.stderr)
        return 1

    failures = 0
    context_all = {}
    nominal_us = None
    for case in CASES:
        params = CASES_FOLDER / case.params
        case_folder = folder / case.name
        context = {"params": params, "folder": case_folder}
        try:
            values = training.run(binary, params, case_folder, name=case.name, **case.options)
            misses = case.check(values, context)
        except Exception as problem:
            print(f"case {case.name} could not run: {problem}", file=sys.stderr)
            return 1
        for key in ("residual_mv", "untrimmed_mv"):
            context_all.setdefault(key, []).extend(context.get(key, []))
        if case.name == "nominal_lock" and values["training_ns"] > 0:
            nominal_us = values["training_ns"] / 1000.0
        state = training.STATES[values["state"]]
        print(f"case {case.name}: {state}, hf {values['hf']} lf {values['lf']}, "
              f"steps {values['steps']}, {'pass' if not misses else 'MISS'}")
        for miss in misses:
            print(f"  miss: {miss}")
        failures += bool(misses)

    try:
        unknowns, checks = reset_test(folder / "reset")
    except Exception as problem:
        print(f"reset test could not run: {problem}", file=sys.stderr)
        return 1
    print(f"reset test: {checks} output checks in Icarus")

    print(f"failures = {failures}")
    print(f"cases = {len(CASES)}")
    print(f"reset_unknowns = {unknowns}")
    if nominal_us is not None:
        print(f"training_us = {nominal_us:.2f}")
    if context_all.get("residual_mv"):
        print(f"trim_residual_mv = {max(context_all['residual_mv']):.2f}")
        print(f"untrimmed_offset_mv = {max(context_all['untrimmed_mv']):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
