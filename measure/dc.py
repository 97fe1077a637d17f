"""Bitstream mean of a DC run from reset, and the OTA input common modes around it."""

import argparse
import os
import sys

import numpy as np

from measure.bitstream import MeasureError, bit_mean, read_waveform, release_time, sample_bits
from measure.comparator import decision_inputs, decisions, late_changes, misdecided, unclocked_changes

# The whole-circuit solver setting is held to decide every x2 of this size or more the right way. The
# comparator bench judges smaller inputs down to 10 uV with its own short steps.
RESOLVE = 0.5e-3


def phase_ends(time, value, release, period, count):
    """Values at the end of each phase 2 after the release (just before the next rising clk edge)."""
    moments = release + period * (np.arange(count) + 1) - 0.02 * period
    if moments[-1] > time[-1]:
        raise MeasureError("the run ends before the last phase 2 that is asked for")
    return np.interp(moments, time, value)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--wave", default="dout.txt",
                        help="wrdata file: dout, rsts, sump, sumn, sum2p, sum2n, the comparator clock, x2p and x2n")
    parser.add_argument("--input", type=float, required=True, help="DC input, FS")
    parser.add_argument("--cycles", type=int, default=256)
    parser.add_argument("--clock", type=float, default=1.024e6)
    parser.add_argument("--vdd", type=float, default=None, help="logic high; default $SIGNOFF_VDD")
    options = parser.parse_args(arguments)

    high = options.vdd if options.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    time, columns = read_waveform(options.wave)
    if len(columns) != 9:
        raise MeasureError(f"{options.wave} must hold dout, rsts, four summing nodes, the comparator clock and x2, "
                           f"not {len(columns)} vectors")
    dout, rsts, sump, sumn, sum2p, sum2n, latch, x2p, x2n = columns

    period = 1.0 / options.clock
    release = release_time(time, rsts, high, period)
    bits = sample_bits(time, dout, release + period / 2, period, options.cycles, high)
    mean = bit_mean(bits)
    print(f"mean_fs = {mean:.6g}")
    print(f"dc_error = {abs(mean - options.input):.6g}")
    print(f"late_changes = {late_changes(time, dout, period, release, options.cycles, high)}")
    end = release + options.cycles * period
    print(f"unclocked_changes = {unclocked_changes(time, dout, latch, high, release, end)}")
    held = decisions(time, dout, period, release, options.cycles, high)
    inputs = decision_inputs(time, x2p - x2n, latch, high, release, period, options.cycles)
    print(f"wrong_decisions = {misdecided(held, inputs, RESOLVE)}")
    print(f"unjudged_decisions = {int(np.count_nonzero(np.abs(inputs) < RESOLVE))}")

    # input common mode of each OTA: one cycle inside the reset, then every phase 2 after it
    for name, (plus, minus) in (("ota1", (sump, sumn)), ("ota2", (sum2p, sum2n))):
        common = (plus + minus) / 2
        inside = np.linspace(release - 2 * period, release - period, 64)
        if inside[0] < time[0]:
            raise MeasureError("the run holds less than two cycles of reset")
        ends = phase_ends(time, common, release, period, options.cycles)
        print(f"{name}_icm_reset_v = {np.interp(inside, time, common).mean():.6g}")
        print(f"{name}_icm_low_v = {ends.min():.6g}")
        print(f"{name}_icm_high_v = {ends.max():.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError) as error:
        print(f"dc: {error}", file=sys.stderr)
        sys.exit(1)
