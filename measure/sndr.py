"""SNDR of bit files: Hann window, a coherent tone, and every other bin from bin 2 to the 4 kHz band edge as noise and distortion."""

import argparse
import math
import re
import sys

import numpy as np

from measure.bitstream import MeasureError, read_bit_file

CLOCK = 1.024e6
BAND = 4e3


def power_spectrum(values):
    """Power in each bin from 0 to N/2 of a record under a periodic Hann window, in FS^2 for a coherent sine.

    A sine of amplitude A at bin k puts A^2/2 into bins k-1 to k+1 together.
    """
    values = np.asarray(values, dtype=float)
    size = values.size
    if size < 16 or size & (size - 1):
        raise MeasureError(f"a record of {size} points is not a power of two of at least 16")
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(size) / size)
    spectrum = np.abs(np.fft.rfft(values * window)) ** 2
    spectrum[1:-1] *= 2
    return spectrum / (size ** 2 * 0.375)


def band_edge(size, clock=CLOCK, band=BAND):
    return int(math.floor(size * band / clock))


def sndr_db(values, tone_bin, clock=CLOCK, band=BAND):
    """Signal in bins k-1 to k+1 against every other bin from 2 up to the band edge, in dB."""
    spectrum = power_spectrum(values)
    edge = band_edge(len(values), clock, band)
    if not 3 <= tone_bin <= edge - 1:
        raise MeasureError(f"the tone at bin {tone_bin} does not lie in bins 3 to {edge - 1} of the band")
    signal = spectrum[tone_bin - 1:tone_bin + 2].sum()
    noise = spectrum[2:edge + 1].sum() - signal
    if noise <= 0 or signal <= 0:
        raise MeasureError("the band holds no noise or no signal")
    return 10 * math.log10(signal / noise)


def pick_peak(results):
    """The (tag, amplitude, sndr) of the highest SNDR; the lower amplitude wins a tie."""
    if not results:
        raise MeasureError("no tone to pick a peak from")
    return max(results, key=lambda result: (result[2], -result[1]))


def record_bits(path, skip, record):
    bits = read_bit_file(path)
    if bits.size != skip + record:
        raise MeasureError(f"{path} holds {bits.size} bits, not the {skip} settling and {record} recorded ones")
    return bits[skip:]


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tone", nargs=3, action="append", required=True, metavar=("TAG", "DBFS", "FILE"),
                        help="a bit file with its tag in the printed names and its amplitude in dBFS")
    parser.add_argument("--bin", type=int, required=True, help="tone bin of the record")
    parser.add_argument("--record", type=int, required=True, help="points of the record")
    parser.add_argument("--skip", type=int, default=0, help="settling bits before the record")
    parser.add_argument("--suffix", default="", help="appended to every printed name before its unit")
    parser.add_argument("--peak", action="store_true", help="also print the highest SNDR and its amplitude")
    parser.add_argument("--clock", type=float, default=CLOCK)
    options = parser.parse_args(arguments)

    if options.skip < 0 or options.record < 1:
        raise MeasureError("the record needs a positive length and a skip of zero or more")
    if not re.fullmatch(r"[a-z0-9_]*", options.suffix):
        raise MeasureError(f"the suffix {options.suffix!r} is not lower case, digits and underscores")
    results = []
    for tag, amplitude, path in options.tone:
        if not re.fullmatch(r"[a-z0-9_]+", tag):
            raise MeasureError(f"the tag {tag!r} is not lower case, digits and underscores")
        bits = record_bits(path, options.skip, options.record)
        results.append((tag, float(amplitude), sndr_db(bits, options.bin, options.clock)))

    for tag, _, sndr in results:
        print(f"sndr_{tag}{options.suffix}_db = {sndr:.6g}")
    if options.peak:
        _, amplitude, sndr = pick_peak(results)
        print(f"sndr_peak{options.suffix}_db = {sndr:.6g}")
        print(f"peak{options.suffix}_amplitude_dbfs = {amplitude:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ValueError) as error:
        print(f"sndr: {error}", file=sys.stderr)
        sys.exit(1)
