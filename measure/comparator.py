"""Comparator decisions on held inputs: wrong decisions, late changes and unclocked changes of dout."""

import argparse
import os
import sys

import numpy as np

from measure.bitstream import MeasureError, read_waveform

SETTLE = 60e-9


def windows(time, period, first, count, settle=SETTLE):
    """Start and end of the span in which dout must hold, from `settle` after each rising clk edge to the next."""
    if count < 1 or period <= 0 or not 0 <= settle < period:
        raise MeasureError("windows need count >= 1, a positive period and 0 <= settle < period")
    edges = first + period * np.arange(count)
    starts, ends = edges + settle, edges + period
    slack = 1e-6 * period
    if starts[0] < time[0] - slack or ends[-1] > time[-1] + slack:
        raise MeasureError(f"cycles from {edges[0]:.6g} to {ends[-1]:.6g} s fall outside the run "
                           f"({time[0]:.6g} to {time[-1]:.6g} s)")
    return starts, ends


def crossings(time, value, level):
    """Times at which `value` crosses `level`, interpolated between time points."""
    above = np.asarray(value) >= level
    index = np.flatnonzero(above[1:] != above[:-1])
    before, after = value[index], value[index + 1]
    return time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])


def late_changes(time, dout, period, first, count, high, settle=SETTLE):
    """Crossings of high/2 by dout between `settle` after a rising clk edge and the next rising edge.

    The cycles start at the rising edge `first` and follow every `period`, `count` of them.
    """
    starts, ends = windows(time, period, first, count, settle)
    moments = crossings(time, dout, high / 2)
    cycle = np.floor((moments - first) / period).astype(int)
    inside = (cycle >= 0) & (cycle < count)
    late = moments[inside] >= starts[cycle[inside]]
    return int(np.count_nonzero(late))


def unclocked_changes(time, dout, latch, high, begin, end):
    """Crossings of high/2 by dout between `begin` and `end` while the comparator clock is below high/2.

    The StrongARM is in reset while its clock is low and the set-reset latch holds dout, so any change
    there is an error of the latch or of the simulator.
    """
    if not np.any(latch >= high / 2) or not np.any(latch < high / 2):
        raise MeasureError("the comparator clock never switches")
    if begin < time[0] or end > time[-1] or end <= begin:
        raise MeasureError(f"the span {begin:.6g} to {end:.6g} s is not inside the run")
    moments = crossings(time, dout, high / 2)
    moments = moments[(moments >= begin) & (moments <= end)]
    return int(np.count_nonzero(np.interp(moments, time, latch) < high / 2))


def decisions(time, dout, period, first, count, high, settle=SETTLE):
    """Each cycle's held decision: +1 or -1 where dout stays at one logic level through its window, else 0.

    A level counts below 20 % or above 80 % of `high`.
    """
    starts, ends = windows(time, period, first, count, settle)
    result = np.zeros(count, dtype=int)
    for k in range(count):
        inside = (time > starts[k]) & (time < ends[k])
        levels = np.concatenate([np.interp([starts[k], ends[k]], time, dout), dout[inside]]) / high
        if np.all(levels > 0.8):
            result[k] = 1
        elif np.all(levels < 0.2):
            result[k] = -1
    return result


def decision_inputs(time, difference, latch, high, first, period, count):
    """The differential input where the comparator clock first rises through high/2 in each cycle.

    The cycles start at the rising clk edge `first` and follow every `period`, `count` of them.
    """
    level = high / 2
    above = np.asarray(latch) >= level
    index = np.flatnonzero(~above[:-1] & above[1:])
    rises = time[index] + (level - latch[index]) / (latch[index + 1] - latch[index]) * (time[index + 1] - time[index])
    cycle = np.floor((rises - first) / period).astype(int)
    inputs = np.empty(count)
    for k in range(count):
        mine = rises[cycle == k]
        if mine.size == 0:
            raise MeasureError(f"the comparator clock does not rise in the cycle from {first + k * period:.6g} s")
        inputs[k] = np.interp(mine[0], time, difference)
    return inputs


def misdecided(held, inputs, resolve):
    """Cycles whose held decision is not the sign of an input of at least `resolve` in magnitude."""
    held, inputs = np.asarray(held), np.asarray(inputs)
    judged = np.abs(inputs) >= resolve
    return int(np.count_nonzero(judged & (held != np.sign(inputs))))


def expected_signs(time, difference, period, first, count):
    """Sign of the differential input at each rising clk edge; a zero input has no right answer."""
    values = np.interp(first + period * np.arange(count), time, difference)
    if np.any(values == 0):
        raise MeasureError("the input is zero at a rising clk edge")
    return np.sign(values).astype(int)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--wave", default="dout.txt",
                        help="wrdata file of v(dout), the differential input and the comparator clock")
    parser.add_argument("--clock", type=float, default=1.024e6, help="clock rate, Hz")
    parser.add_argument("--first", type=float, required=True, help="first rising clk edge that is judged, s")
    parser.add_argument("--cycles", type=int, required=True)
    parser.add_argument("--settle", type=float, default=SETTLE, help="time after the rising edge that dout may take, s")
    parser.add_argument("--vdd", type=float, default=None, help="logic high; default $SIGNOFF_VDD")
    options = parser.parse_args(arguments)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    high = options.vdd if options.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    time, columns = read_waveform(os.path.join(folder, options.wave))
    if len(columns) != 3:
        raise MeasureError(f"{options.wave} must hold v(dout), the differential input and the comparator clock, "
                           f"not {len(columns)} vectors")
    dout, difference, latch = columns

    period = 1.0 / options.clock
    wanted = expected_signs(time, difference, period, options.first, options.cycles)
    held = decisions(time, dout, period, options.first, options.cycles, high, options.settle)
    late = late_changes(time, dout, period, options.first, options.cycles, high, options.settle)
    unclocked = unclocked_changes(time, dout, latch, high, options.first, options.first + options.cycles * period)

    # one line a cycle for the reader of the run folder
    inputs = np.interp(options.first + period * np.arange(options.cycles), time, difference)
    with open(os.path.join(folder, "decisions.txt"), "w") as stream:
        stream.write("# cycle  input_uv  expected  held\n")
        for k in range(options.cycles):
            stream.write(f"{k:4d}  {inputs[k] * 1e6:10.3f}  {wanted[k]:+d}  {held[k]:+d}\n")

    print(f"wrong_decisions = {int(np.count_nonzero(held != wanted))}")
    print(f"late_changes = {late}")
    print(f"unclocked_changes = {unclocked}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError) as error:
        print(f"comparator: {error}", file=sys.stderr)
        sys.exit(1)
