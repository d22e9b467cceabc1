# ==============================================================================
# plots.py    eye and pulse plots from a lane run folder
# ==============================================================================
"""Write the pulse response and the CTLE-output eye of a lane run as a PNG."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from hurdlerx import lane, prbs, waves

def main():
    parser = argparse.ArgumentParser(description="Pulse and eye plot of a lane run folder.")
    parser.add_argument("folder", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--title", default="tt, schematic")
    arguments = parser.parse_args()

    pulse = waves.read_raw(arguments.folder / "pulse.raw", lane.PULSE_SAVES)
    base = waves.read_raw(arguments.folder / "baseline.raw", lane.PULSE_SAVES)
    response = lane.pulse_response(pulse, base)
    start = round(lane.PULSE_START / lane.UI) * lane.UI
    ts, peak_time, _ = lane.sampling_time(pulse["time"], response, lane.FOOT_FRACTIONS[0])

    data = waves.read_raw(arguments.folder / "lane.raw", lane.lane_saves())
    symbols = np.resize(prbs.pattern(), lane.LANE_SYMBOLS)
    offset = ts - start
    time_axis, eye_diff = data["time"], lane.differential(data, "out0")

    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.4), dpi=72)
    ui_axis = (pulse["time"] - ts) / lane.UI
    window = (ui_axis > -3) & (ui_axis < 6)
    left.plot(ui_axis[window], response[window] * 1e3, color="tab:blue")
    left.plot(np.arange(-2, 6), np.interp(ts + np.arange(-2, 6) * lane.UI, pulse["time"], response) * 1e3, "o", color="tab:red")
    left.axhline(0, color="grey", linewidth=0.5)
    left.set_xlabel("time from ts (UI)")
    left.set_ylabel("pulse response (mV)")
    left.set_title("pulse at the CTLE output")

    first = int(np.ceil(lane.SETTLE / lane.UI))
    for index in range(first, len(symbols) - 2):
        centre = offset + index * lane.UI
        span = (time_axis > centre - lane.UI) & (time_axis < centre + lane.UI)
        right.plot((time_axis[span] - centre) / lane.UI, eye_diff[span] * 1e3, color="tab:blue", alpha=0.08, linewidth=0.6)
    right.axvline(0, color="tab:red", linewidth=0.8)
    right.set_xlabel("time from ts (UI)")
    right.set_ylabel("out0 (mV differential)")
    right.set_title(f"eye at the CTLE output ({arguments.title})")
    figure.tight_layout()
    figure.savefig(arguments.output)


if __name__ == "__main__":
    main()
