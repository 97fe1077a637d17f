"""Edges of the synchronised reset other than its one intended release."""

import argparse
import os
import sys

import numpy as np

from measure.bitstream import MeasureError, read_waveform
from measure.comparator import crossings


def extra_edges(time, rsts, high, release, window, start):
    """Crossings of high/2 by rsts from `start` on, less the one fall within `window` after `release`.

    Every bench holds rst from t = 0. Before its first clock edge the synchroniser's flop holds
    whatever state the operating point left, so edges before `start` (one clock period) are not
    counted, but rsts must be high there. A run that misses the intended fall counts one more edge.
    """
    if window <= 0 or high <= 0:
        raise MeasureError("the release window and the logic high must be positive")
    if not time[0] <= start < release <= time[-1] - window:
        raise MeasureError(f"the start at {start:.6g} s and the intended release at {release:.6g} s must "
                           f"lie in that order inside the run ({time[0]:.6g} to {time[-1]:.6g} s)")
    moments = crossings(time, rsts, high / 2)
    moments = moments[moments >= start]
    intended = (moments >= release) & (moments <= release + window)
    falls = [moment for moment, inside in zip(moments, intended) if inside]
    count = len(moments) - len(falls)
    if len(falls) != 1:
        count += 1 if not falls else len(falls) - 1
    if np.interp(start, time, rsts) < high / 2:
        count += 1
    return count


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--wave", default="rsts.txt", help="wrdata file whose first vector is the synchronised reset")
    parser.add_argument("--release", type=float, required=True,
                        help="rising clk edge at which rsts must fall, s")
    parser.add_argument("--window", type=float, default=97.65625e-9,
                        help="time after that edge within which the fall counts as the release, s")
    parser.add_argument("--start", type=float, default=976.5625e-9,
                        help="time from which edges count, after the synchroniser's first clock edge, s")
    parser.add_argument("--vdd", type=float, default=None, help="logic high; default $SIGNOFF_VDD")
    options = parser.parse_args(arguments)

    high = options.vdd if options.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    path = options.wave if os.path.isabs(options.wave) else os.path.join(os.environ.get("SIGNOFF_DIR", "."), options.wave)
    time, columns = read_waveform(path)
    count = extra_edges(time, columns[0], high, options.release, options.window, options.start)
    print(f"rsts_extra_edges = {count}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError) as error:
        print(f"rsts: {error}", file=sys.stderr)
        sys.exit(1)
