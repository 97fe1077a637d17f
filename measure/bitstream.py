"""Bitstream measurements: sampling dout, the sinc3 decimator, the bit mean and the sine fit."""

import math

import numpy as np


class MeasureError(Exception):
    """The input can't give a figure: a missing, short or garbled waveform."""


def read_waveform(path):
    """Time and value columns of an ngspice `wrdata` file holding one or more vectors."""
    try:
        with open(path) as stream:
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    if not rows:
        raise MeasureError(f"{path} is empty")
    width = len(rows[0])
    if width < 2 or width % 2 or any(len(row) != width for row in rows):
        raise MeasureError(f"{path} is not time-value pairs with the same width on every line")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path} holds a line that is not numbers") from None
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds nan or inf")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, [table[:, column] for column in range(1, width, 2)]


def sample_bits(time, value, first, period, count, high):
    """Bits of a logic waveform at first + k*period, k < count, as +1 and -1.

    `high` is the logic-high level. A sample that sits between 20 % and 80 % of it was taken
    on an edge, so it is refused rather than guessed.
    """
    if count < 1 or period <= 0 or high <= 0:
        raise MeasureError("sampling needs count >= 1, a positive period and a positive high level")
    moments = first + period * np.arange(count)
    if moments[0] < time[0] or moments[-1] > time[-1]:
        raise MeasureError(f"samples from {moments[0]:.4g} to {moments[-1]:.4g} s fall outside the run "
                           f"({time[0]:.4g} to {time[-1]:.4g} s)")
    levels = np.interp(moments, time, value) / high
    undecided = np.flatnonzero((levels > 0.2) & (levels < 0.8))
    if undecided.size:
        raise MeasureError(f"{undecided.size} samples lie between the logic levels, "
                           f"the first at {moments[undecided[0]]:.6g} s")
    return np.where(levels >= 0.5, 1.0, -1.0)


def release_time(time, rsts, high, period):
    """The rising clk edge (a multiple of `period`) at which the synchronised reset falls for the last time.

    The reset must have been high for at least two periods before, and must fall within a tenth
    of a period after a rising clk edge.
    """
    level = np.asarray(rsts) / high
    raised = np.flatnonzero(level > 0.5)
    if raised.size == 0:
        raise MeasureError("the synchronised reset is never high")
    last = raised[-1]
    if last + 1 >= level.size:
        raise MeasureError("the synchronised reset never falls")
    crossing = np.interp(0.5, [level[last + 1], level[last]], [time[last + 1], time[last]])
    start = np.flatnonzero(level[:last + 1] <= 0.5)
    rise = time[start[-1] + 1] if start.size else time[0]
    if crossing - rise < 2 * period:
        raise MeasureError("the synchronised reset is high for less than two clock periods")
    edge = math.floor(crossing / period + 0.5) * period
    if not 0 <= crossing - edge <= 0.1 * period:
        raise MeasureError(f"the synchronised reset falls at {crossing:.6g} s, not just after a rising clk edge")
    return edge


def bit_mean(bits):
    """Mean of a +1/-1 bitstream, in units of full scale."""
    bits = np.asarray(bits, dtype=float)
    if bits.size == 0 or not np.all(np.abs(bits) == 1):
        raise MeasureError("a bitstream holds +1 and -1 only, and at least one bit")
    return float(bits.mean())


def sinc3(bits, ratio):
    """Third-order comb filter decimating by `ratio`, unity gain at DC.

    Only outputs whose window lies wholly inside the record are given. Returns the outputs and
    the input index each one is centred on.
    """
    bits = np.asarray(bits, dtype=float)
    span = 3 * (ratio - 1) + 1
    if ratio < 2 or bits.size < span:
        raise MeasureError(f"sinc3 by {ratio} needs at least {span} bits, got {bits.size}")
    kernel = np.ones(ratio)
    kernel = np.convolve(np.convolve(kernel, kernel), kernel) / ratio ** 3
    filtered = np.convolve(bits, kernel, mode="valid")
    picked = np.arange(0, filtered.size, ratio)
    return filtered[picked], picked + (span - 1) / 2.0


def sinc3_gain(frequency, rate, ratio):
    """Magnitude of the sinc3 response at `frequency`, for input rate `rate`."""
    x = math.pi * frequency / rate
    if x == 0:
        return 1.0
    return (math.sin(ratio * x) / (ratio * math.sin(x))) ** 3


def fit_sine(samples, centres, frequency, rate, start_phase=0.0):
    """Least-squares fit of offset + a sin + b cos at a known frequency.

    `centres` are input-sample indices (as sinc3 gives them) at `rate`; the input was
    sin(2 pi f t + start_phase) with t = index / rate. Returns the signed amplitude in phase with
    that input, the quadrature amplitude, the offset and the rms residual.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.size < 5 or samples.size != len(centres):
        raise MeasureError(f"a sine fit needs at least 5 samples with their times, got {samples.size}")
    angle = 2 * math.pi * frequency * np.asarray(centres, dtype=float) / rate + start_phase
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(angle)])
    weights, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    residual = samples - basis @ weights
    return float(weights[0]), float(weights[1]), float(weights[2]), float(np.sqrt(np.mean(residual ** 2)))


def fit_harmonics(samples, centres, frequency, rate, start_phase=0.0, order=3):
    """Least-squares fit of an offset and the first `order` harmonics at a known frequency.

    Returns the offset and, for each harmonic k = 1 .. order, its in-phase and quadrature amplitude
    against sin(k (2 pi f t + start_phase)), as a list of pairs.
    """
    samples = np.asarray(samples, dtype=float)
    if order < 1 or samples.size < 2 * order + 3 or samples.size != len(centres):
        raise MeasureError(f"a fit of {order} harmonics needs at least {2 * order + 3} samples with their times, "
                           f"got {samples.size}")
    angle = 2 * math.pi * frequency * np.asarray(centres, dtype=float) / rate + start_phase
    columns = [np.ones_like(angle)]
    for k in range(1, order + 1):
        columns += [np.sin(k * angle), np.cos(k * angle)]
    weights, *_ = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)
    return float(weights[0]), [(float(weights[2 * k - 1]), float(weights[2 * k])) for k in range(1, order + 1)]


def read_bit_file(path):
    """Bits of a bit file as +1 and -1: comment lines starting with # at the head, then one 0 or 1 a line."""
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    head = 0
    while head < len(lines) and lines[head].startswith("#"):
        head += 1
    body = [line.strip() for line in lines[head:]]
    garbled = [number for number, line in enumerate(body, start=head + 1) if line not in ("0", "1")]
    if garbled:
        raise MeasureError(f"{path} line {garbled[0]} is not a bit: {lines[garbled[0] - 1]!r}")
    if not body:
        raise MeasureError(f"{path} holds no bits")
    return np.where(np.array(body) == "1", 1.0, -1.0)
