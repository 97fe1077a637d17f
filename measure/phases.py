"""Edges of the clock generator's phase lines, and bench sources that repeat them cycle by cycle."""

import argparse
import os
import sys

import numpy as np

from measure.bitstream import MeasureError, read_waveform

# lines that switch once up and once down in every cycle with the DAC code held at 1
PERIODIC = ("phi1", "phi1b", "phi1e", "phi1eb", "phi2", "phi2b", "phi2e", "phi2eb", "dacp", "dacpb")
RESET = ("rsts", "rstsb")
STATIC = {"dacn": 0.0, "dacnb": 1.0}


def transitions(time, value, high, start, stop):
    """Edges of a logic waveform inside [start, stop): direction (+1 up, -1 down), 50 % time and 10-90 % time."""
    level = np.asarray(value, dtype=float) / high
    found = []
    for direction in (1, -1):
        above = level > 0.5 if direction > 0 else level < 0.5
        for index in np.flatnonzero(~above[:-1] & above[1:]) + 1:
            middle = np.interp(0.5, *ordered(level, time, index, direction))
            if not start <= middle < stop:
                continue
            low_mark, high_mark = (0.1, 0.9) if direction > 0 else (0.9, 0.1)
            first = crossing_before(time, level, index, low_mark, direction)
            last = crossing_after(time, level, index - 1, high_mark, direction)
            found.append((direction, middle, last - first))
    return sorted(found, key=lambda edge: edge[1])


def ordered(level, time, index, direction):
    """The two samples around a crossing, ordered so that np.interp sees a rising level."""
    pair_level = [level[index - 1], level[index]]
    pair_time = [time[index - 1], time[index]]
    if direction < 0:
        pair_level.reverse()
        pair_time.reverse()
    return pair_level, pair_time


def crossing_before(time, level, index, mark, direction):
    """Last crossing of `mark` in `direction` at or before sample `index`."""
    signed = direction * (level - mark)
    below = np.flatnonzero(signed[:index] <= 0)
    if below.size == 0:
        raise MeasureError(f"an edge at {time[index]:.6g} s has no {mark:.0%} point before it")
    k = below[-1]
    return float(np.interp(0.0, [signed[k], signed[k + 1]], [time[k], time[k + 1]]))


def crossing_after(time, level, index, mark, direction):
    """First crossing of `mark` in `direction` at or after sample `index`."""
    signed = direction * (level - mark)
    beyond = np.flatnonzero(signed[index:] >= 0)
    if beyond.size == 0:
        raise MeasureError(f"an edge at {time[index]:.6g} s does not reach {mark:.0%} in the run")
    k = index + beyond[0]
    return float(np.interp(0.0, [signed[k - 1], signed[k]], [time[k - 1], time[k]]))


def cycle_edges(time, value, high, edge, period):
    """Rise and fall of a periodic line in the cycle from the rising clk edge `edge`: each as (delay, 0-100 % time)."""
    found = transitions(time, value, high, edge, edge + period)
    ups = [item for item in found if item[0] > 0]
    downs = [item for item in found if item[0] < 0]
    if len(ups) != 1 or len(downs) != 1:
        raise MeasureError(f"a periodic line must rise and fall once in the cycle from {edge:.6g} s, "
                           f"found {len(ups)} rises and {len(downs)} falls")
    # a linear ramp with the same 10-90 % time runs 0-100 % in 1/0.8 of it
    return ((ups[0][1] - edge, ups[0][2] / 0.8), (downs[0][1] - edge, downs[0][2] / 0.8))


def pulse_source(name, high, period, rise, fall):
    """An ngspice PULSE source that repeats one cycle's rise and fall; time zero is a rising clk edge."""
    (up, up_ramp), (down, down_ramp) = rise, fall
    if up < down:
        start, first_ramp, width, second_ramp, low, top = up - up_ramp / 2, up_ramp, down - up - (up_ramp + down_ramp) / 2, down_ramp, 0.0, high
    else:
        start, first_ramp, width, second_ramp, low, top = down - down_ramp / 2, down_ramp, up - down - (up_ramp + down_ramp) / 2, up_ramp, high, 0.0
    if start < 0 or width <= 0 or start + first_ramp + width + second_ramp > period:
        raise MeasureError(f"{name}: its edges do not fit in one cycle")
    return (f"v{name} {name} 0 pulse({low:.6g} {top:.6g} {start:.6e} {first_ramp:.6e} {second_ramp:.6e} "
            f"{width:.6e} {period:.6e})")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--wave", required=True, help="wrdata file: clk, then the lines in --lines order")
    parser.add_argument("--lines", required=True, help="comma-separated names of the saved phase lines")
    parser.add_argument("--integrate", required=True,
                        help="comma-separated cycles of the bench in which rsts is low, counted from time zero")
    parser.add_argument("--sources", required=True, help="file to write the bench sources to")
    parser.add_argument("--release", type=int, required=True,
                        help="cycle at whose rising clk edge rsts must fall, the only fall of the run")
    parser.add_argument("--assertion", type=int, required=True,
                        help="cycle at whose rising clk edge rsts must rise again, the only rise after the release")
    parser.add_argument("--clock", type=float, default=1.024e6)
    parser.add_argument("--vdd", type=float, default=None, help="logic high; default $SIGNOFF_VDD")
    options = parser.parse_args(arguments)

    high = options.vdd if options.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    period = 1.0 / options.clock
    names = options.lines.split(",")
    time, columns = read_waveform(options.wave)
    if len(columns) != len(names) + 1:
        raise MeasureError(f"{options.wave} holds {len(columns)} vectors, not clk and {len(names)} lines")
    waves = dict(zip(names, columns[1:]))
    missing = [name for name in PERIODIC + RESET if name not in waves]
    if missing:
        raise MeasureError(f"the lines {', '.join(missing)} are missing")

    # The run releases rsts once and asserts it again, each in the cycle that the stimulus asks for;
    # the cycle of the release is the one copied. Any other edge is a wrong start or a flipped
    # synchroniser, so no sources are written. Until the first rising clk edge the synchroniser's flop
    # holds whatever the operating point left, so edges in cycle 0 are not counted, but rsts must be
    # high from cycle 1.
    if time[-1] < period or np.interp(period, time, waves["rsts"]) < high / 2:
        raise MeasureError("rsts must be high from the first rising clk edge on")
    resets = transitions(time, waves["rsts"], high, period, time[-1])
    moments = [(edge[0], int(edge[1] // period)) for edge in resets]
    if moments != [(-1, options.release), (1, options.assertion)]:
        raise MeasureError(f"rsts must fall in cycle {options.release} and rise in cycle {options.assertion} "
                           f"and switch nowhere else, not {moments}")
    release, assertion = options.release, options.assertion

    lines = []
    for name in PERIODIC:
        rise, fall = cycle_edges(time, waves[name], high, release * period, period)
        print(f"{name}_rise_ns = {rise[0] * 1e9:.6g}")
        print(f"{name}_fall_ns = {fall[0] * 1e9:.6g}")
        print(f"{name}_ramp_ns = {max(rise[1], fall[1]) * 1e9:.6g}")
        lines.append(pulse_source(name, high, period, rise, fall))

    # the reset lines switch once at a release and once at an assertion; they are copied into every
    # integrating cycle, released at its start and asserted at the start of the next
    integrating = [int(cycle) for cycle in options.integrate.split(",")]
    if any(later <= earlier + 1 for earlier, later in zip(integrating, integrating[1:])) or integrating[0] < 1:
        raise MeasureError("integrating cycles must rise, with at least one reset cycle before each")
    for name in RESET:
        edges = {}
        for label, cycle in (("release", release), ("assert", assertion)):
            found = transitions(time, waves[name], high, cycle * period, (cycle + 1) * period)
            if len(found) != 1:
                raise MeasureError(f"{name} must switch once in cycle {cycle}, found {len(found)} edges")
            direction, middle, ramp = found[0]
            edges[label] = (direction, middle - cycle * period, ramp / 0.8)
        if edges["release"][0] == edges["assert"][0]:
            raise MeasureError(f"{name} switches the same way at the release and at the assertion")
        print(f"{name}_release_ns = {edges['release'][1] * 1e9:.6g}")
        print(f"{name}_assert_ns = {edges['assert'][1] * 1e9:.6g}")
        start = high if edges["release"][0] < 0 else 0.0
        points = [(0.0, start)]
        for cycle in integrating:
            for label, moment in (("release", cycle * period), ("assert", (cycle + 1) * period)):
                direction, delay, ramp = edges[label]
                before = points[-1][1]
                points += [(moment + delay - ramp / 2, before), (moment + delay + ramp / 2, high - before)]
        pairs = " ".join(f"{moment:.6e} {level:.6g}" for moment, level in points)
        lines.append(f"v{name} {name} 0 pwl({pairs})")
    for name, level in STATIC.items():
        lines.append(f"v{name} {name} 0 {level * high:.6g}")

    with open(options.sources, "w") as stream:
        stream.write("* phase lines copied from bm_clkgen at this corner, written by measure.phases\n")
        stream.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError) as error:
        print(f"phases: {error}", file=sys.stderr)
        sys.exit(1)
