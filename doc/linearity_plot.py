"""Plot of the sampled-charge nonlinearity at the nine inputs, one curve a corner, from linearity runs."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.bitstream import MeasureError, read_waveform

# the inputs and integrating cycles of benches/linearity.tcl, in rising order
LEVELS = np.array([-0.8, -0.6, -0.4, -0.2, 0.0, 0.2, 0.4, 0.6, 0.8])
CYCLES = 7 + 2 * np.arange(LEVELS.size)
PERIOD = 1 / 1.024e6


def deviations(path):
    """Input-referred deviation of each step from the least-squares line, V."""
    time, columns = read_waveform(path)
    if len(columns) != 2:
        raise MeasureError(f"{path} must hold x1p and x1n")
    x1 = columns[0] - columns[1]
    steps = np.interp((CYCLES + 0.98) * PERIOD, time, x1) - np.interp((CYCLES + 0.48) * PERIOD, time, x1)
    slope, offset = np.polyfit(LEVELS, steps, 1)
    return (steps - (slope * LEVELS + offset)) / slope


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="CORNER=FOLDER, each a linearity run folder holding x1.txt")
    parser.add_argument("--source", required=True, help="the run, for a line under the plot")
    parser.add_argument("--out", default="doc/linearity.png")
    options = parser.parse_args(arguments)

    figure, axes = plt.subplots(figsize=(6, 4))
    for run in options.runs:
        corner, _, folder = run.partition("=")
        if not folder:
            raise MeasureError(f"'{run}' is not CORNER=FOLDER")
        axes.plot(LEVELS, deviations(os.path.join(folder, "x1.txt")) * 1e6, marker="o", markersize=3, label=corner)
    axes.axhline(0, color="grey", linewidth=0.8)
    axes.set_xlabel("Differential input (V)")
    axes.set_ylabel("Deviation from the best line (uV, input-referred)")
    axes.set_title("First-integrator steps at nine DC inputs")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.text(0.01, 0.01, options.source, fontsize=6, color="grey")
    figure.savefig(options.out, dpi=90)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"linearity_plot: {error}", file=sys.stderr)
        sys.exit(1)
