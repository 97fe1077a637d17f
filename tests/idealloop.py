"""Ideal second-order loop of the plan's equations, as a source of known bitstreams for tests."""

import numpy as np


def modulate(inputs, g=0.00045):
    return modulate_states(inputs, g)[0]


def modulate_states(inputs, g=0.00045):
    """Bits and the x2 that each bit was decided on."""
    x1 = x2 = 0.0
    bits = np.empty(len(inputs))
    decided = np.empty(len(inputs))
    for n, u in enumerate(inputs):
        v = 1.0 if x2 >= 0 else -1.0
        bits[n], decided[n] = v, x2
        x1, x2 = x1 + 0.5 * (u - v) - g * x2, x2 + 0.5 * (x1 - v)
    return bits, decided


def clock_wave(cycles, period, high, rise=10e-9, edge=0.1e-9):
    """Comparator clock: high from `rise` after each rising clk edge at k * period to the falling clk edge."""
    time, value = [0.0], [0.0]
    for k in range(cycles):
        for moment, level in ((rise, 0.0), (rise + edge, high), (period / 2, high), (period / 2 + edge, 0.0)):
            time.append(k * period + moment)
            value.append(level)
    time.append(cycles * period + period)
    value.append(0.0)
    return np.array(time), np.array(value)


def logic_wave(bits, period, high, delay=40e-9, edge=1e-9):
    """Piecewise-linear dout: each bit appears `delay` after its rising clk edge at k * period."""
    time, value = [0.0], [high if bits[0] > 0 else 0.0]
    for k, bit in enumerate(bits):
        level = high if bit > 0 else 0.0
        start = k * period + delay
        time += [start, start + edge]
        value += [value[-1], level]
    time.append(len(bits) * period + period)
    value.append(value[-1])
    return np.array(time), np.array(value)
