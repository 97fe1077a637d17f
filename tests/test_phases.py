"""Known edges and bad inputs for the copy of the clock generator's phase lines."""

import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stdout

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import phases
from measure.bitstream import MeasureError

PERIOD = 1 / 1.024e6
HIGH = 1.8


def ramp_wave(time, edges, start_level):
    """Piecewise-linear logic wave: edges are (50 % time, 0-100 % ramp), alternating from start_level."""
    value = np.full_like(time, start_level)
    level = start_level
    for middle, ramp in edges:
        target = HIGH - level
        share = np.clip((time - (middle - ramp / 2)) / ramp, 0, 1)
        after = time >= middle - ramp / 2
        value[after] = level + (target - level) * share[after]
        level = target
    return value


class Transitions(unittest.TestCase):
    def test_rise_and_fall(self):
        time = np.linspace(0, PERIOD, 20001)
        wave = ramp_wave(time, [(100e-9, 2e-9), (600e-9, 0.5e-9)], 0.0)
        found = phases.transitions(time, wave, HIGH, 0, PERIOD)
        self.assertEqual([edge[0] for edge in found], [1, -1])
        self.assertAlmostEqual(found[0][1], 100e-9, delta=0.1e-9)
        self.assertAlmostEqual(found[0][2], 1.6e-9, delta=0.1e-9)
        self.assertAlmostEqual(found[1][1], 600e-9, delta=0.1e-9)
        self.assertAlmostEqual(found[1][2], 0.4e-9, delta=0.1e-9)

    def test_cycle_edges_either_order(self):
        time = np.linspace(0, 2 * PERIOD, 40001)
        high_first = ramp_wave(time, [(5e-9, 1e-9), (515e-9, 3e-9), (PERIOD + 5e-9, 1e-9)], HIGH)
        rise, fall = phases.cycle_edges(time, high_first, HIGH, 0.0, PERIOD)
        self.assertAlmostEqual(rise[0], 515e-9, delta=0.1e-9)
        self.assertAlmostEqual(rise[1], 3e-9, delta=0.1e-9)
        self.assertAlmostEqual(fall[0], 5e-9, delta=0.1e-9)
        self.assertAlmostEqual(fall[1], 1e-9, delta=0.1e-9)

    def test_missing_edge(self):
        time = np.linspace(0, PERIOD, 2001)
        with self.assertRaises(MeasureError):
            phases.cycle_edges(time, ramp_wave(time, [(100e-9, 1e-9)], 0.0), HIGH, 0.0, PERIOD)


class PulseSource(unittest.TestCase):
    def test_copies_the_edges(self):
        # the source must cross 50 % where the measured line did, in both directions
        line = phases.pulse_source("phi1", HIGH, PERIOD, (24e-9, 0.4e-9), (495e-9, 0.2e-9))
        values = line.split("(")[1].rstrip(")").split()
        low, top, start, first, second, width = (float(value) for value in values[:6])
        self.assertEqual((low, top), (0.0, HIGH))
        self.assertAlmostEqual(start + first / 2, 24e-9, delta=1e-12)
        self.assertAlmostEqual(start + first + width + second / 2, 495e-9, delta=1e-12)

    def test_high_at_cycle_start(self):
        line = phases.pulse_source("phi2", HIGH, PERIOD, (512e-9, 0.2e-9), (7e-9, 0.3e-9))
        values = [float(value) for value in line.split("(")[1].rstrip(")").split()]
        self.assertEqual(values[:2], [HIGH, 0.0])
        self.assertAlmostEqual(values[2] + values[3] / 2, 7e-9, delta=1e-12)

    def test_edges_that_do_not_fit(self):
        with self.assertRaises(MeasureError):
            phases.pulse_source("phi1", HIGH, PERIOD, (24e-9, 0.4e-9), (24.1e-9, 0.4e-9))


class Main(unittest.TestCase):
    names = phases.PERIODIC + phases.RESET

    def waves(self, time, reset_edges=((3 * PERIOD + 8e-9, 2e-9), (5 * PERIOD + 9e-9, 2e-9)), reset_start=HIGH):
        columns = [ramp_wave(time, sorted([(k * PERIOD + PERIOD / 2, 1e-9) for k in range(8)]
                                          + [(k * PERIOD + 1e-9, 1e-9) for k in range(1, 8)]), HIGH)]
        for index, name in enumerate(self.names):
            if name in phases.RESET:
                columns.append(ramp_wave(time, list(reset_edges), reset_start if name == "rsts" else HIGH - reset_start))
            else:
                rise, fall = 20e-9 + index * 1e-9, 495e-9 + index * 1e-9
                edges = sorted([(k * PERIOD + rise, 3e-9) for k in range(8)]
                               + [(k * PERIOD + fall, 2e-9) for k in range(8)])
                columns.append(ramp_wave(time, edges, 0.0))
        return columns

    def run_main(self, names, columns, time):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "edges.txt")
            np.savetxt(path, np.column_stack([item for column in columns for item in (time, column)]))
            sources = os.path.join(folder, "phases.spice")
            with redirect_stdout(io.StringIO()):
                phases.main(["--wave", path, "--lines", ",".join(names), "--integrate", "7,9",
                             "--sources", sources, "--release", "3", "--assertion", "5", "--vdd", str(HIGH)])
            with open(sources) as stream:
                return stream.read()

    def test_writes_every_line(self):
        time = np.linspace(0, 8 * PERIOD, 40001)
        text = self.run_main(self.names, self.waves(time), time)
        for name in self.names + tuple(phases.STATIC):
            self.assertIn(f"v{name} {name} 0 ", text)
        # rsts falls 8 ns into each integrating cycle and rises 9 ns into the next
        reset = [line for line in text.splitlines() if line.startswith("vrsts ")][0]
        moments = [float(value) for value in reset.split("(")[1].rstrip(")").split()[0::2]]
        self.assertAlmostEqual((moments[1] + moments[2]) / 2, 7 * PERIOD + 8e-9, delta=0.05e-9)
        self.assertAlmostEqual((moments[3] + moments[4]) / 2, 8 * PERIOD + 9e-9, delta=0.05e-9)

    def test_reset_edges_elsewhere(self):
        time = np.linspace(0, 8 * PERIOD, 40001)
        early = ((2 * PERIOD + 8e-9, 2e-9), (5 * PERIOD + 9e-9, 2e-9))
        spike = ((1 * PERIOD + 8e-9, 1e-9), (1 * PERIOD + 10e-9, 1e-9),
                 (3 * PERIOD + 8e-9, 2e-9), (5 * PERIOD + 9e-9, 2e-9))
        late_assertion = ((3 * PERIOD + 8e-9, 2e-9), (6 * PERIOD + 9e-9, 2e-9))
        for edges in (early, spike, late_assertion):
            with self.subTest(edges=edges), self.assertRaises(MeasureError):
                self.run_main(self.names, self.waves(time, edges), time)

    def test_power_up_state(self):
        # a flop that starts low loads the asserted reset at the first rising clk edge
        time = np.linspace(0, 8 * PERIOD, 40001)
        loaded = ((1e-9, 1e-9), (3 * PERIOD + 8e-9, 2e-9), (5 * PERIOD + 9e-9, 2e-9))
        self.assertIn("vrsts ", self.run_main(self.names, self.waves(time, loaded, 0.0), time))
        late = ((PERIOD + 5e-9, 1e-9), (3 * PERIOD + 8e-9, 2e-9), (5 * PERIOD + 9e-9, 2e-9))
        with self.assertRaises(MeasureError):
            self.run_main(self.names, self.waves(time, late, 0.0), time)

    def test_missing_line(self):
        time = np.linspace(0, 8 * PERIOD, 20001)
        columns = self.waves(time)
        with self.assertRaises(MeasureError):
            self.run_main(self.names[1:], [columns[0]] + columns[2:], time)

    def test_garbled_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "edges.txt")
            with open(path, "w") as stream:
                stream.write("0 0 0\n1e-9 x 1.8\n")
            with self.assertRaises(MeasureError):
                phases.main(["--wave", path, "--lines", "phi1", "--integrate", "7", "--sources",
                             os.path.join(folder, "out.spice"), "--release", "3", "--assertion", "5", "--vdd", "1.8"])


if __name__ == "__main__":
    unittest.main()
