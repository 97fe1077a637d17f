"""Sine residual of the modulator's bitstream: sinc3 by 32, then a fit at the known frequency."""

import argparse
import math
import os
import sys

from measure.bitstream import (MeasureError, fit_harmonics, fit_sine, read_bit_file, read_waveform, release_time,
                               sample_bits, sinc3, sinc3_gain)
from measure.comparator import decision_inputs, decisions, late_changes, misdecided, unclocked_changes
from measure.dc import RESOLVE

# the figures printed ahead of the comparator's in the transistor run
HEAD = ("residual_mv", "amplitude_fs", "quadrature_fs", "offset_mv", "gain_error_pct")


def sine_figures(bits, clock, frequency, amplitude, phase, ratio=32, skip=3):
    """Figures of the sine fit on a +1/-1 bit list, by name in their printed order.

    `phase` is the sine's phase at the first bit.
    """
    outputs, centres = sinc3(bits, ratio)
    in_phase, quadrature, offset, residual = fit_sine(outputs, centres, frequency, clock, phase)
    droop = sinc3_gain(frequency, clock, ratio)
    figures = {
        "residual_mv": residual * 1000,
        "amplitude_fs": in_phase / droop,
        "quadrature_fs": quadrature / droop,
        "offset_mv": offset * 1000,
        "gain_error_pct": 100 * (in_phase / droop / amplitude - 1),
    }

    # the same fit without the first outputs, whose windows hold the start of the loop after the release
    _, _, _, late = fit_sine(outputs[skip:], centres[skip:], frequency, clock, phase)
    figures["residual_late_mv"] = late * 1000

    # offset and harmonics, each corrected for the sinc3 droop at its frequency
    dc, harmonics = fit_harmonics(outputs, centres, frequency, clock, phase)
    figures["dc_mv"] = dc * 1000
    figures["dc_abs_mv"] = abs(dc) * 1000
    for k, (sine, cosine) in enumerate(harmonics[1:], start=2):
        gain = sinc3_gain(k * frequency, clock, ratio)
        figures[f"hd{k}_mv"] = math.hypot(sine, cosine) / gain * 1000
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--wave", default="dout.txt",
                        help="wrdata file of v(dout), the synchronised reset, the comparator clock, x2p and x2n, in the run folder")
    parser.add_argument("--bits", default=None,
                        help="bit file of a model run from the release, in place of the waveform; no comparator figures")
    parser.add_argument("--clock", type=float, default=1.024e6, help="clock rate, Hz")
    parser.add_argument("--sine-start", type=float, required=True,
                        help="time at which the sine starts at phase 0, s; with --bits, from the first bit's rising clk edge")
    parser.add_argument("--cycles", type=int, required=True)
    parser.add_argument("--frequency", type=float, required=True, help="input sine, Hz")
    parser.add_argument("--amplitude", type=float, required=True, help="input sine, FS")
    parser.add_argument("--ratio", type=int, default=32)
    parser.add_argument("--skip", type=int, default=3, help="first sinc3 outputs left out of the late residual")
    parser.add_argument("--vdd", type=float, default=None, help="logic high; default $SIGNOFF_VDD")
    options = parser.parse_args(arguments)

    if options.bits is not None:
        bits = read_bit_file(options.bits)
        if bits.size < options.cycles:
            raise MeasureError(f"{options.bits} holds {bits.size} bits, fewer than {options.cycles}")
        phase = -2 * math.pi * options.frequency * options.sine_start
        figures = sine_figures(bits[:options.cycles], options.clock, options.frequency, options.amplitude, phase,
                               options.ratio, options.skip)
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return

    folder = os.environ.get("SIGNOFF_DIR", ".")
    high = options.vdd if options.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    time, columns = read_waveform(os.path.join(folder, options.wave))
    if len(columns) != 5:
        raise MeasureError(f"{options.wave} must hold v(dout), the synchronised reset, the comparator clock and x2")
    dout, rsts, latch, x2p, x2n = columns

    # dout settles within 60 ns of the rising clk edge; sample it at the falling edge
    period = 1.0 / options.clock
    start = release_time(time, rsts, high, period)
    bits = sample_bits(time, dout, start + period / 2, period, options.cycles, high)
    phase = 2 * math.pi * options.frequency * (start - options.sine_start)
    figures = sine_figures(bits, options.clock, options.frequency, options.amplitude, phase, options.ratio,
                           options.skip)

    for name in HEAD:
        print(f"{name} = {figures[name]:.6g}")
    print(f"late_changes = {late_changes(time, dout, period, start, options.cycles, high)}")
    print(f"unclocked_changes = {unclocked_changes(time, dout, latch, high, start, start + options.cycles * period)}")
    held = decisions(time, dout, period, start, options.cycles, high)
    inputs = decision_inputs(time, x2p - x2n, latch, high, start, period, options.cycles)
    print(f"wrong_decisions = {misdecided(held, inputs, RESOLVE)}")
    for name, value in figures.items():
        if name not in HEAD:
            print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError) as error:
        print(f"tone: {error}", file=sys.stderr)
        sys.exit(1)
