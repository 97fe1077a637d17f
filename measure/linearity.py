"""Sampled-charge nonlinearity: first-integrator steps at DC inputs against their best straight line."""

import argparse
import os
import sys

import numpy as np

from measure.bitstream import MeasureError, read_waveform


def straight_line_error(inputs, steps):
    """Slope, offset and the largest deviation of the steps from their least-squares line, input-referred."""
    inputs, steps = np.asarray(inputs, dtype=float), np.asarray(steps, dtype=float)
    if inputs.size < 3 or inputs.size != steps.size or np.ptp(inputs) == 0:
        raise MeasureError("a straight line needs at least three distinct inputs with a step each")
    slope, offset = np.polyfit(inputs, steps, 1)
    if slope == 0:
        raise MeasureError("the steps do not follow the input")
    deviation = (steps - (slope * inputs + offset)) / slope
    return float(slope), float(offset), float(np.max(np.abs(deviation)))


def cubic_shape(inputs, steps):
    """Offset, square and cube terms of the steps against their linear term, for u + p2 u^2 + p3 u^3."""
    inputs, steps = np.asarray(inputs, dtype=float), np.asarray(steps, dtype=float)
    if inputs.size < 5 or inputs.size != steps.size or np.unique(inputs).size < 5:
        raise MeasureError("a cubic fit needs at least five distinct inputs with a step each")
    cube, square, slope, offset = np.polyfit(inputs, steps, 3)
    if slope == 0:
        raise MeasureError("the steps do not follow the input")
    return float(offset / slope), float(square / slope), float(cube / slope)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--wave", default="x1.txt", help="wrdata file of x1p and x1n")
    parser.add_argument("--levels", required=True, help="comma-separated differential inputs in V, one a cycle")
    parser.add_argument("--integrate", required=True,
                        help="comma-separated cycles, counted from time zero, in which each input is integrated")
    parser.add_argument("--clock", type=float, default=1.024e6)
    options = parser.parse_args(arguments)

    levels = np.array([float(level) for level in options.levels.split(",")])
    cycles = np.array([int(cycle) for cycle in options.integrate.split(",")])
    if cycles.size != levels.size:
        raise MeasureError(f"{levels.size} inputs need as many integrating cycles, not {cycles.size}")
    time, columns = read_waveform(os.path.join(os.environ.get("SIGNOFF_DIR", "."), options.wave))
    if len(columns) != 2:
        raise MeasureError(f"{options.wave} must hold x1p and x1n")
    x1 = columns[0] - columns[1]
    common = (columns[0] + columns[1]) / 2

    # each step runs from the end of phase 1 to the end of phase 2 of its cycle, 2 % of a period early
    period = 1.0 / options.clock
    before = (cycles + 0.48) * period
    after = (cycles + 0.98) * period
    if after[-1] > time[-1]:
        raise MeasureError("the run ends before the last integration does")
    steps = np.interp(after, time, x1) - np.interp(before, time, x1)
    slope, _, worst = straight_line_error(levels, steps)
    print(f"inl_uv = {worst * 1e6:.6g}")
    print(f"step_gain = {slope:.6g}")

    # the shape of the injected charge for the real-number model, inputs in FS (1 V differential)
    _, square, cube = cubic_shape(levels, steps)
    print(f"injection_p2 = {square:.6g}")
    print(f"injection_p3 = {cube:.6g}")

    # a fixture still settling from its start would read as curvature, since the inputs rise in time
    drift = np.interp(after[-1], time, common) - np.interp(after[0], time, common)
    print(f"common_mode_drift_mv = {drift * 1e3:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        sys.exit(1)
