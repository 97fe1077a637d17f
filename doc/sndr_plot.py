"""Plots of the model's SNDR record, drawn by make sndr: SNDR against amplitude, and the spectrum at the peak."""

import argparse
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.sndr import BAND, CLOCK, power_spectrum, record_bits


def footnote(figure, text):
    figure.text(0.01, 0.01, text, fontsize=6, color="grey")


def amplitude_plot(path, source, out):
    curves = {}
    with open(path) as stream:
        for row in csv.DictReader(stream):
            curves.setdefault(row["curve"], []).append((float(row["amplitude_dbfs"]), float(row["sndr_db"])))
    figure, axes = plt.subplots(figsize=(6, 4))
    for label, points in curves.items():
        points.sort()
        style = "--" if "only" in label else "-"
        axes.plot(*zip(*points), style, marker="o", markersize=3, label=label)
    axes.axhline(84, color="grey", linewidth=0.8)
    axes.set_xlabel("Input amplitude (dBFS)")
    axes.set_ylabel("SNDR in 4 kHz (dB)")
    axes.set_title("Real-number model, sine near 250 Hz")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footnote(figure, source)
    figure.savefig(out, dpi=90)


def spectrum_plot(path, record, skip, label, source, out):
    spectrum = power_spectrum(record_bits(path, skip, record))
    # bin 0 is left out of the log axis; a sine of 1 FS amplitude holds 0.5 FS^2
    frequency = np.arange(1, spectrum.size) * CLOCK / record
    level = 10 * np.log10(np.maximum(spectrum[1:], 1e-30) / 0.5)

    # Above 8 kHz the bins are drawn as the highest of each log-spaced group, which keeps the
    # file small and the shaped noise readable.
    cut = int(np.searchsorted(frequency, 8e3))
    edges = np.unique(np.geomspace(cut, level.size, 300).astype(int))
    peaks = [level[a:b].max() for a, b in zip(edges[:-1], edges[1:])]
    figure, axes = plt.subplots(figsize=(6, 4))
    axes.semilogx(frequency[:cut + 1], level[:cut + 1], linewidth=0.5)
    axes.semilogx(frequency[edges[:-1]], peaks, linewidth=0.5, color="C0")
    axes.axvline(BAND, color="C3", linewidth=0.8, label="4 kHz band edge")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Power per bin (dBFS, Hann)")
    axes.set_title(f"Real-number model output, {label}, {record} points")
    axes.set_ylim(-180, 5)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footnote(figure, source)
    figure.savefig(out, dpi=90)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--curves", required=True, help="csv of curve, amplitude_dbfs and sndr_db")
    parser.add_argument("--bits", required=True, help="bit file of the peak")
    parser.add_argument("--record", type=int, required=True)
    parser.add_argument("--skip", type=int, required=True)
    parser.add_argument("--label", required=True, help="corner and amplitude of the spectrum")
    parser.add_argument("--source", required=True, help="the run, for a line under each plot")
    parser.add_argument("--amplitude-plot", required=True)
    parser.add_argument("--spectrum-plot", required=True)
    options = parser.parse_args(arguments)
    amplitude_plot(options.curves, options.source, options.amplitude_plot)
    spectrum_plot(options.bits, options.record, options.skip, options.label, options.source, options.spectrum_plot)


if __name__ == "__main__":
    main()
