# ==============================================================================
# model.py    model and lane benches: training, budget, comparison
# ==============================================================================
"""Command of the model bench, and with the argument lane, of the lane bench."""

import importlib
import os
import sys
import time
from pathlib import Path

# One BLAS thread, set before numpy loads, because the fits slow down many
# times over when their threads compete with the other benches.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from hurdlerx import budget, characterise, pulse, spice  # noqa: E402

UI             = characterise.UI
SYMBOLS        = 2_000_000
NOMINAL        = {"hf": 7, "lf": 1}
CODEWORD_LIMIT = 15


class BenchError(RuntimeError):
    pass


def say(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def module(name):
    """A module of the project that this bench needs; missing, it fails the bench."""
    try:
        return importlib.import_module(f"hurdlerx.{name}")
    except ModuleNotFoundError as error:
        raise BenchError(f"hurdlerx.{name} is not in this tree ({error})") from None


def seed():
    return int(os.environ.get("SIGNOFF_SEED") or 1)


# ------------------------------------------------------------------------------
# Training and the codes it leaves
# ------------------------------------------------------------------------------

def train(params, folder, offsets):
    training = module("training")
    result = training.train(params, folder, offsets=offsets, seed=seed())
    figures = {"locked": int(bool(result["locked"]))}
    if result["locked"] and result.get("training_us") is not None:
        figures["training_us"] = float(result["training_us"])
    hf, lf, thr = result.get("hf"), result.get("lf"), result.get("thr")
    if hf is None or lf is None or thr is None or len(thr) != 6:
        say(f"training left no codes ({result.get('error_state')}), the budget runs at the nominal code")
        hf, lf, thr = NOMINAL["hf"], NOMINAL["lf"], [0] * 6
    if not result["locked"]:
        say(f"training did not lock: {result.get('error_state')}, slicer {result.get('error_slicer')}")
    figures.update({"trained_hf": hf, "trained_lf": lf, "trained_ctle": 4 * hf + lf})
    figures.update({f"trained_thr{index}": code for index, code in enumerate(thr)})
    return figures, {"hf": int(hf), "lf": int(lf), "thr": [int(code) for code in thr], "ped": True}


# ------------------------------------------------------------------------------
# Budget, eyes and codeword run on the model
# ------------------------------------------------------------------------------

def noise_and_jitter(records):
    noise = float(np.hypot(records["noise_ctle"][0][0], budget.slicer_noise(records)))
    jitter = float(np.hypot(records["jitter_tx"][0][0], records["jitter_clk"][0][0]))
    return noise, jitter


def model_figures(params, codes, folder, offsets):
    rxmodel = module("rxmodel")
    records = characterise.read_parameters(params)
    ctle = 4 * codes["hf"] + codes["lf"]
    time_axis, response = rxmodel.pulse(params, ctle, folder)
    ts = rxmodel.sampling_time(time_axis, response)
    noise, jitter = noise_and_jitter(records)
    levels = records["levels"][0]
    thresholds = budget.thresholds(records, codes["thr"], offsets)
    result = budget.budget(time_axis, response, ts, levels, noise, jitter, thresholds)
    eyes = rxmodel.eye_at(time_axis, response, ts)
    scan = rxmodel.eye_scan(time_axis, response, ts - UI / 2)
    foot = pulse.rising_crossing(time_axis, response, pulse.FOOT)
    half = pulse.rising_crossing(time_axis, response, 0.5)
    peak = pulse.peak_time(time_axis, response)
    figures = {
        "com_db": result.com_db,
        "raw_ber": result.raw_ber,
        "der0": result.der0,
        "jitter_rms_ps": result.jitter_rms * 1e12,
        "noise_rms_mv": result.noise_rms * 1e3,
        "sigma_total_mv": result.sigma * 1e3,
        "signal_as_mv": result.signal * 1e3,
        "noise_ani_mv": result.noise_at_der0 * 1e3,
        "h0_mv": result.h0 * 1e3,
        "rlm": result.rlm,
        "eye_height_mv": eyes.worst_height * 1e3,
        "eye_width_ui": eyes.worst_width,
        "widest_eye_height_mv": scan["widest_height"] * 1e3,
        "ts_to_widest_ps": (scan["widest_phase"] - ts) * 1e12,
        "ts_before_peak_ui": (peak - ts) / UI,
        "pulse_foot_to_half_ps": (half - foot) * 1e12,
        "pulse_half_to_peak_ps": (peak - half) * 1e12,
    }
    for level in range(3):
        figures[f"eye{level}_height_mv"] = eyes.heights[level] * 1e3
    # The deepest shelf raises the level at ts by up to 1.7 dB, so the reach is
    # also taken at the kept HF code with LF 3, and the worse of the two kept.
    reaches = [dac_reach(records, offsets, rxmodel.outer_edges(time_axis, response, ts))]
    if codes["lf"] != 3:
        deep_axis, deep_response = rxmodel.pulse(params, 4 * codes["hf"] + 3, folder)
        deep_ts = rxmodel.sampling_time(deep_axis, deep_response)
        reaches.append(dac_reach(records, offsets, rxmodel.outer_edges(deep_axis, deep_response, deep_ts)))
    figures.update({name: min(reach[name] for reach in reaches) for name in reaches[0]})
    figures.update(kept_poles(records, ctle))
    return figures, (time_axis, response, ts)


def dac_reach(records, offsets, edges):
    """How far the outer slicers' DAC range reaches past the outer eye edges, worst phase (mV).

    The up-pedestal slicers at code 31 must sit above the top eye's upper
    edge and the down-pedestal slicers at code -32 below the bottom eye's
    lower edge, or the threshold search runs out of range.
    """
    top, bottom = edges
    highest = budget.thresholds(records, [31] * 6, offsets)
    lowest = budget.thresholds(records, [-32] * 6, offsets)
    return {"dac_reach_top_mv": min(group[2] - top for group in highest) * 1e3,
            "dac_reach_bottom_mv": min(bottom - group[0] for group in lowest) * 1e3}


def kept_poles(records, code):
    """COM-form zero and poles of the kept CTLE code, lower pole first, in GHz."""
    found = [values for values in records["ctle"] if int(values[0]) == code]
    if len(found) != 1:
        raise BenchError(f"the parameter file has {len(found)} ctle records of code {code}")
    _, _, _, zero, first, second, _, _ = found[0]
    return {"kept_fz_ghz": zero / 1e9, "kept_fp1_ghz": min(first, second) / 1e9,
            "kept_fp2_ghz": max(first, second) / 1e9}


def codeword_figures(params, codes, folder, offsets):
    rxmodel = module("rxmodel")
    run = rxmodel.long_run(params, 4 * codes["hf"] + codes["lf"], codes["thr"], SYMBOLS, seed(), folder, offsets)
    return {"symbols": run["symbols"], "symbol_errors": run["symbol_errors"], "codewords": run["codewords"],
            "worst_codeword_symbol_errors": run["worst_codeword_symbol_errors"]}


# ------------------------------------------------------------------------------
# Transistor lane at the trained codes
# ------------------------------------------------------------------------------

def aligned_instant(time_axis, response, lane_time, lane_response, lane_ts):
    """The lane's ts on the model's time axis, and the model's peak less the lane's after alignment.

    Both pulses stay within 0.1 % of their peak for over 2 ps, so the axes
    are aligned on the interpolated 50 % crossing of the rising flank, where
    the peak would move the instant by up to a picosecond.
    """
    lane_time, first = np.unique(np.asarray(lane_time, dtype=float), return_index=True)
    lane_response = np.asarray(lane_response, dtype=float)[first]
    model_half = pulse.rising_crossing(time_axis, response, 0.5)
    lane_half = pulse.rising_crossing(lane_time, lane_response, 0.5)
    offset = ((pulse.peak_time(time_axis, response) - model_half)
              - (pulse.peak_time(lane_time, lane_response) - lane_half))
    return lane_ts - lane_half + model_half, offset


def lane_figures(env, params, codes, folder, model_pulse):
    lane = module("lane")
    rxmodel = module("rxmodel")
    if not hasattr(lane, "run"):
        raise BenchError("hurdlerx.lane has no run(env, folder, codes) in this tree")
    try:
        clock_to_sample = characterise.read_parameters(params)["clock_to_sample"][0][0]
        result = lane.run(dict(os.environ, **env), folder, codes, clock_to_sample)
    except SystemExit as error:
        raise BenchError(f"transistor lane: {error}") from None
    figures = dict(result["figures"])
    time_axis, response, model_ts = model_pulse

    instant, peak_offset = aligned_instant(time_axis, response, result["t"], result["h"], result["ts"])
    aligned = rxmodel.eye_at(time_axis, response, instant).worst_height
    own = rxmodel.eye_at(time_axis, response, model_ts).worst_height
    transistors = figures["eye_height_mv"] * 1e-3
    figures.update({
        "model_eye_height_mv": aligned * 1e3,
        "model_eye_height_own_ts_mv": own * 1e3,
        "ts_difference_ps": (model_ts - instant) * 1e12,
        "peak_offset_ps": peak_offset * 1e12,
    })

    # A closed eye leaves the agreement without a base. Its figure is then
    # left out, so that signoff finds none, and the lane's figures still count.
    if transistors <= 0:
        say(f"the transistor eye is closed ({transistors * 1e3:.3g} mV), so eye_height_error_pct has no base")
    else:
        figures["eye_height_error_pct"] = 100 * abs(aligned - transistors) / transistors
    return figures


# At slow HF 5, LF 2 opens about as tall at ts as the codes that training
# keeps there, within one DAC step, so the threshold search can keep it as
# well, and the lane runs it too with thresholds at the model's eye centres.
OTHER_CODES = {"slow": (5, 2)}
OTHER_FIGURES = ("errors", "cml_errors", "branch_errors", "bits", "branch_bits", "eye_height_mv", "eye_width_ui",
                 "eye0_height_mv", "eye1_height_mv", "eye2_height_mv", "eye0_width_ui", "eye1_width_ui",
                 "eye2_width_ui", "clock_phase_ps", "pulse_cpu_s", "prbs_cpu_s")


def centred_codes(records, centres, offsets):
    """Codes of the six slicers, t0 to t2 of each phase, whose thresholds lie nearest the eye centres (V)."""
    if len(centres) != 3:
        raise BenchError(f"need the centres of three eyes, got {len(centres)}")
    table = np.array([budget.thresholds(records, [code] * 6, offsets) for code in range(-32, 32)])
    codes = []
    for index in range(6):
        phase, level = divmod(index, 3)
        codes.append(int(np.argmin(np.abs(table[:, phase, level] - centres[level]))) - 32)
    return codes


def other_code_figures(env, params, hf, lf, folder, offsets):
    """The transistor lane at HF hf, LF lf with thresholds at the model's eye centres, figures named hf{hf}lf{lf}_*.

    The model's pulse comes from its build in folder/model and the lane runs
    in folder/lane_other.
    """
    lane = module("lane")
    rxmodel = module("rxmodel")
    records = characterise.read_parameters(params)
    time_axis, response = rxmodel.pulse(params, 4 * hf + lf, folder / "model")
    ts = rxmodel.sampling_time(time_axis, response)
    thresholds = centred_codes(records, rxmodel.eye_centres(time_axis, response, ts), offsets)
    codes = {"hf": hf, "lf": lf, "thr": thresholds, "ped": True}
    try:
        result = lane.run(dict(os.environ, **env), folder / "lane_other", codes, records["clock_to_sample"][0][0])
    except SystemExit as error:
        raise BenchError(f"transistor lane at HF {hf}, LF {lf}: {error}") from None
    prefix = f"hf{hf}lf{lf}_"
    figures = {prefix + name: result["figures"][name] for name in OTHER_FIGURES}
    figures.update({f"{prefix}thr{index}": code for index, code in enumerate(thresholds)})
    return figures


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def report(figures):
    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}", flush=True)


# Rows on the codeword run are judged at these corners alone, so the run is
# left out elsewhere.
CODEWORD_CORNERS = ("slow",)


class Step:
    """CPU of one step of the bench, its own and that of every child it has waited for."""

    def __init__(self):
        self.start = self.now()

    @staticmethod
    def now():
        usage = os.times()
        return time.process_time() + usage.children_user + usage.children_system

    def seconds(self):
        return self.now() - self.start


def main(arguments):
    if arguments not in ([], ["lane"]):
        raise SystemExit("usage: python3 -m hurdlerx.model [lane]")
    lane_bench = arguments == ["lane"]
    whole = Step()
    figures = {}
    status = 0
    try:
        env = characterise.environment()
        folder = Path(env["SIGNOFF_DIR"])

        # characterisation
        say("characterisation")
        step = Step()
        try:
            params = characterise.characterise(env, folder / "char")
        finally:
            figures.update(characterise.characterise.figures)
            # the block figure stops before the slicer runs, so it is kept under its own name
            if "char_cpu_s" in figures:
                figures["char_blocks_cpu_s"] = figures.pop("char_cpu_s")
            figures["char_cpu_s"] = step.seconds()
            figures.update({f"deck_{name}_cpu_s": seconds for name, seconds in spice.CPU.items()})

        # training, lane codes from slicers with the lane's own offsets
        offsets = "lane" if lane_bench else "mismatch"
        say(f"training with {offsets} offsets")
        step = Step()
        try:
            # built here first, so that its cost is seen apart from the run
            module("training").build(folder / "training" / "harness")
            figures["training_build_cpu_s"] = step.seconds()
            trained, codes = train(params, folder / "training", offsets)
        finally:
            figures["training_cpu_s"] = step.seconds()
        figures.update(trained)

        # budget and eyes
        say(f"budget and eyes at HF {codes['hf']}, LF {codes['lf']}")
        step = Step()
        module("rxmodel").build(folder / "model", runtime=folder / "training" / "harness")
        figures["model_build_cpu_s"] = step.seconds()
        model, model_pulse = model_figures(params, codes, folder / "model", offsets)
        figures["model_cpu_s"] = step.seconds()
        figures.update(model)

        if lane_bench:
            say("transistor lane at the trained codes")
            step = Step()
            lane = lane_figures(env, params, codes, folder / "lane", model_pulse)
            figures["lane_cpu_s"] = step.seconds()
            for name in [name for name in model if name in lane]:
                figures[f"model_{name}"] = figures.pop(name)
            figures.update(lane)

            other = OTHER_CODES.get(env["SIGNOFF_CORNER"])
            if other:
                say(f"transistor lane at HF {other[0]}, LF {other[1]}")
                step = Step()
                figures.update(other_code_figures(env, params, *other, folder, offsets))
                figures["lane_other_cpu_s"] = step.seconds()
        elif env["SIGNOFF_CORNER"] in CODEWORD_CORNERS:
            say(f"codeword run of {SYMBOLS} symbols")
            step = Step()
            figures.update(codeword_figures(params, codes, folder / "model", offsets))
            figures["codeword_cpu_s"] = step.seconds()
        else:
            say(f"no codeword run at {env['SIGNOFF_CORNER']}, its rows are judged at {', '.join(CODEWORD_CORNERS)}")
    except (characterise.CharacterisationError, BenchError, RuntimeError, ValueError, OSError) as error:
        say(f"failed: {error}")
        status = 1
    figures["cpu_s"] = whole.seconds()
    report(figures)
    return status

if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
