# ==============================================================================
# pi_plot.py    interpolator integral nonlinearity from pi bench tables
# ==============================================================================
"""Write the INL of the interpolator against its code at every corner as a PNG."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from hurdlerx import pi_bench

CORNERS = ("tt", "slow", "fast", "slow_cold")


def main(argv=None):
    parser = argparse.ArgumentParser(description="INL plot from the pi bench tables of a sign-off run.")
    parser.add_argument("run", type=Path, help="sign-off run folder, holding spec/pi/CORNER/pi_table.txt")
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args(argv)

    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=72)
    codes = np.arange(pi_bench.CODES)
    for corner in CORNERS:
        name, step, delays = pi_bench.read_table(arguments.run / "spec" / "pi" / corner / "pi_table.txt")
        if name != corner:
            raise SystemExit(f"pi_plot: the table of {corner} names the corner {name}")
        error = delays / step - codes
        error -= (error.max() + error.min()) / 2
        axis.plot(codes, error, label=corner)
    for boundary in (32, 64, 96):
        axis.axvline(boundary, color="grey", linewidth=0.5)
    axis.set_xlabel("code")
    axis.set_ylabel("INL (steps of 125/128 ps)")
    axis.set_xlim(0, pi_bench.CODES - 1)
    axis.legend(fontsize=8)
    axis.set_title("phase interpolator, pi bench (schematic)")
    figure.tight_layout()
    figure.savefig(arguments.output)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
