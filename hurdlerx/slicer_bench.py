# ==============================================================================
# slicer_bench.py    slicer offsets before and after trim, one sample
# ==============================================================================
"""The slicer bench of signoff: one mismatch sample of the lane's six slicers with the inputs shorted."""

import os
import resource
import sys
import time
from pathlib import Path

from hurdlerx import slicer_search as search

TOOL = "slicer"

# ------------------------------------------------------------------------------
# Probe sweep
# ------------------------------------------------------------------------------
SWEEP = search.PROBE_SWEEP
GAIN_WINDOW = 3e-3
LINEAR_LIMIT = 12e-3


def control(vdd):
    lines = [f"let vdd_level = {vdd}", *search.search_variables()]

    # untrimmed thresholds at code 0
    lines += search.alter_codes([0] * 6)
    lines += [f"dc vprobe {SWEEP[0]} {SWEEP[1]} {SWEEP[2]}", f"wrdata untrimmed.txt {' '.join(search.SWEEP_VECTORS)}"]

    # trim search with the inputs shorted, its first trial from the sweep
    lines += search.search_lines(zero_point=search.sweep_index(SWEEP))
    return lines


def trim(code, tried, gain, tag):
    """Trim code by the nearest-code rule and its threshold against the CTLE output at rest.

    Near balance the master output is the gain times the input less the
    threshold, so each tried code's threshold follows from its master output.
    """
    if code not in tried or code + 1 not in tried:
        raise search.MeasureError(f"slicer {tag}: the search ended at code {code}, at the end of the DAC range")
    below = -tried[code] / gain
    above = -tried[code + 1] / gain
    if max(-below, above) > LINEAR_LIMIT:
        raise search.MeasureError(f"slicer {tag}: codes {code} and {code + 1} lie {below * 1e3:.1f} and "
                                  f"{above * 1e3:.1f} mV from the input, beyond the master's linear range")
    return search.nearest_code(code, below, code + 1, above, 0.0)


def evaluate(folder, log):
    """Offsets of the six slicers against the CTLE output at rest, before and after trim."""
    sweep = search.read_sweep(folder / "untrimmed.txt")
    found = search.search_result(log)
    result = {"rest_input": [search.input_at_zero(sweep, phase) for phase in (0, 1)], "slicers": []}
    for index in range(6):
        phase, _ = search.SLICERS[index]
        tag = search.name(index)
        level = result["rest_input"][phase]
        pins = search.threshold(sweep, index)
        gain = search.slope_at(sweep[f"in{phase}"], sweep[f"m{tag}"], pins, GAIN_WINDOW)
        if gain <= 0:
            raise search.MeasureError(f"slicer {tag}: the master output falls with the input")
        code, trimmed = trim(*found[index], gain, tag)
        result["slicers"].append({"untrimmed": pins - level, "untrimmed_pins": pins, "gain": gain,
                                  "search": found[index][0], "trim": code, "trimmed": trimmed,
                                  "trimmed_pins": trimmed + level})
    return result


def report(result):
    lines = []
    for phase in (0, 1):
        lines.append(f"rest_input_{phase}_mv = {1e3 * result['rest_input'][phase]:.4f}")
    for index, slicer in enumerate(result["slicers"]):
        tag = search.name(index)
        lines += [f"offset_untrimmed_{tag}_mv = {1e3 * slicer['untrimmed']:.4f}",
                  f"trim_code_{tag} = {slicer['trim']}",
                  f"offset_trimmed_{tag}_mv = {1e3 * slicer['trimmed']:.4f}",
                  f"threshold_untrimmed_{tag}_mv = {1e3 * slicer['untrimmed_pins']:.4f}",
                  f"threshold_trimmed_{tag}_mv = {1e3 * slicer['trimmed_pins']:.4f}",
                  f"master_gain_{tag} = {slicer['gain']:.3f}"]
    lines.append(f"offset_untrimmed_mv = {1e3 * max(abs(s['untrimmed']) for s in result['slicers']):.4f}")
    lines.append(f"offset_trimmed_mv = {1e3 * max(abs(s['trimmed']) for s in result['slicers']):.4f}")
    return lines


def main():
    env = search.environment(TOOL)
    corner = {key: os.environ.get(f"SIGNOFF_{key.upper()}") for key in ("vdd", "vcc", "temp")}
    if not all(corner.values()):
        raise SystemExit(f"{TOOL}: SIGNOFF_VDD, SIGNOFF_VCC or SIGNOFF_TEMP not set; run through signoff")
    folder = Path(env["SIGNOFF_DIR"])
    start = time.process_time()
    body = search.front_lines(float(corner["vcc"]), vdd=float(corner["vdd"]), temp=float(corner["temp"]))

    text = search.deck("* slicer offsets and trim search", env, body + [".option klu"],
                       control(float(corner["vdd"])))
    log = search.simulate(folder, "slicer_trim", text, TOOL)
    try:
        result = evaluate(folder, log)
    except (search.MeasureError, ValueError, FileNotFoundError) as error:
        raise SystemExit(f"{TOOL}: {error}") from None
    for line in report(result):
        print(line)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {time.process_time() - start + children.ru_utime + children.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
