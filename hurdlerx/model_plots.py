# ==============================================================================
# model_plots.py    training trace and margin scan plots
# ==============================================================================
"""Training trace and worst eye against sampling phase, from a model bench run folder."""

import argparse
import re
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from hurdlerx import characterise, rxmodel, training

UI = rxmodel.UI


def trained_code(folder):
    """CTLE code that training kept, from the figures that the bench printed."""
    text = (folder / "command.log").read_text()
    values = {}
    for name in ("trained_hf", "trained_lf"):
        match = re.search(rf"(?m)^{name} = (\S+)$", text)
        if not match:
            raise SystemExit(f"model_plots: {folder / 'command.log'} holds no {name}")
        values[name] = int(float(match[1]))
    return 4 * values["trained_hf"] + values["trained_lf"]


def trace_file(folder):
    traces = sorted((folder / "training").glob("*_trace.txt"))
    if len(traces) != 1:
        raise SystemExit(f"model_plots: expected one training trace in {folder / 'training'}, found {len(traces)}")
    return traces[0]


# ------------------------------------------------------------------------------
# Training trace
# ------------------------------------------------------------------------------

def plot_training(rows, output, title):
    steps = np.array([row["step"] for row in rows])
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 4.2), dpi=72, sharex=True,
                                          gridspec_kw={"height_ratios": [3, 1]})
    for slicer in range(6):
        mine = [row for row in rows if row["slicer"] == slicer]
        if mine:
            upper.plot([row["step"] for row in mine], [row["threshold"] for row in mine], ".", markersize=2,
                       label=f"slicer {slicer}")
    upper.set_ylabel("DAC code")
    upper.set_ylim(-33, 32)
    upper.legend(fontsize=7, ncol=3, loc="lower right")
    upper.set_title(f"training trace ({title})")
    lower.step(steps, [row["ctle"] for row in rows], where="post", color="tab:grey")
    lower.set_ylabel("CTLE code")
    lower.set_xlabel("step")
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Margin scan
# ------------------------------------------------------------------------------

def plot_margin(time_axis, response, output, title):
    ts = rxmodel.sampling_time(time_axis, response)
    scan = rxmodel.eye_scan(time_axis, response, ts - UI / 2)
    phase = (scan["phase"] - ts) * 1e12
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=72)
    axis.plot(phase, np.maximum(scan["worst_height"], 0) * 1e3, color="tab:blue")
    axis.axvline(0, color="tab:red", linewidth=0.8, label="ts")
    axis.axvline((scan["widest_phase"] - ts) * 1e12, color="tab:green", linewidth=0.8, linestyle="--",
                 label="widest")
    axis.set_xlabel("sampling phase from ts (ps)")
    axis.set_ylabel("worst eye height (mV)")
    axis.set_title(f"worst eye against sampling phase ({title})")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Training trace and margin scan of a model bench run.")
    parser.add_argument("folder", type=Path, help="run folder of the model bench at one corner")
    parser.add_argument("trace_png", type=Path)
    parser.add_argument("margin_png", type=Path)
    arguments = parser.parse_args()

    # the corner comes from the run's own parameter file
    folder = arguments.folder
    params = folder / "char" / "model.params"
    if not params.is_file():
        raise SystemExit(f"model_plots: no parameter file {params}")
    title = f"{characterise.read_parameters(params)['corner'][0][0]}, model"
    plot_training(training.read_trace(trace_file(folder)), arguments.trace_png, title)
    with tempfile.TemporaryDirectory() as scratch:
        time_axis, response = rxmodel.pulse(params, trained_code(folder), scratch)
    plot_margin(time_axis, response, arguments.margin_png, title)


if __name__ == "__main__":
    main()
