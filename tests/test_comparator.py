"""Known answers and bad inputs for the comparator decision counts."""

import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stdout

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import idealloop
from idealloop import logic_wave
from measure import comparator
from measure.bitstream import MeasureError
from measure.comparator import decisions, expected_signs, late_changes, unclocked_changes

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
PERIOD = 1 / 1.024e6
HIGH = 1.8


def with_pulse(time, value, start, width, level):
    """A copy of a logic wave with a 1 ns-edged pulse to `level` from `start`."""
    points = np.array([start, start + 1e-9, start + 1e-9 + width, start + 2e-9 + width])
    old = np.interp(points, time, value)
    keep = (time < points[0]) | (time > points[-1])
    merged = np.concatenate([time[keep], points])
    order = np.argsort(merged, kind="stable")
    levels = np.concatenate([value[keep], [old[0], level, level, old[-1]]])
    return merged[order], levels[order]


class LateChanges(unittest.TestCase):
    def setUp(self):
        self.bits = np.array([1, -1, -1, 1, -1, 1, 1, -1.0])
        self.time, self.value = logic_wave(self.bits, PERIOD, HIGH, delay=40e-9)

    def count(self, time, value, first=0.0, count=None):
        return late_changes(time, value, PERIOD, first, count or self.bits.size - 1, HIGH)

    def test_on_time(self):
        self.assertEqual(self.count(self.time, self.value), 0)

    def test_settle_limit(self):
        # every change after 61 ns is late, every one before 59 ns is not
        time, value = logic_wave(self.bits, PERIOD, HIGH, delay=61e-9)
        self.assertEqual(self.count(time, value), 4)
        time, value = logic_wave(self.bits, PERIOD, HIGH, delay=58e-9)
        self.assertEqual(self.count(time, value), 0)

    def test_after_falling_edge(self):
        # a flip 1 ns after the falling edge of cycle 2, then back at the next decision
        time, value = with_pulse(self.time, self.value, 2 * PERIOD + PERIOD / 2 + 1e-9, 20e-9, HIGH)
        self.assertEqual(self.count(time, value), 2)
        time, value = with_pulse(self.time, self.value, 2 * PERIOD + PERIOD / 2 + 1e-9, 700e-9, HIGH)
        self.assertEqual(self.count(time, value), 1)

    def test_short_glitch_below_threshold(self):
        time, value = with_pulse(self.time, self.value, 2 * PERIOD + 300e-9, 5e-9, 0.4 * HIGH)
        self.assertEqual(self.count(time, value), 0)

    def test_edges_and_cycles(self):
        # the same wave counted from a falling edge sees every change as late
        self.assertEqual(self.count(self.time, self.value, first=PERIOD / 2, count=6), 4)
        # cycles before the first one judged are left out
        time, value = with_pulse(self.time, self.value, PERIOD / 2, 20e-9, 0.0)
        self.assertEqual(self.count(time, value, first=PERIOD, count=6), 0)
        self.assertEqual(self.count(time, value, first=0.0, count=6), 2)

    def test_outside_run(self):
        with self.assertRaises(MeasureError):
            self.count(self.time, self.value, count=40)


def clock_wave(cycles, rise=10e-9):
    return idealloop.clock_wave(cycles, PERIOD, HIGH, rise)


class UnclockedChanges(unittest.TestCase):
    def setUp(self):
        self.bits = np.array([1, -1, -1, 1, -1, 1, 1, -1.0])
        self.clock = clock_wave(self.bits.size)

    def count(self, time, value, clock=None):
        clock_time, clock_value = clock or self.clock
        grid = np.union1d(time, clock_time)
        return unclocked_changes(grid, np.interp(grid, time, value), np.interp(grid, clock_time, clock_value),
                                 HIGH, 0.0, self.bits.size * PERIOD)

    def test_clocked(self):
        # every change 2 ns after the clock rises
        time, value = logic_wave(self.bits, PERIOD, HIGH, delay=12e-9)
        self.assertEqual(self.count(time, value), 0)

    def test_before_the_clock(self):
        # every change 2 ns before the clock rises; the first bit sets the start level and is no change
        time, value = logic_wave(self.bits, PERIOD, HIGH, delay=8e-9)
        self.assertEqual(self.count(time, value), np.count_nonzero(np.diff(self.bits)))

    def test_in_phase_2(self):
        # a flip and its return while the clock is low count twice; one that returns in phase 1 once
        time, value = logic_wave(self.bits, PERIOD, HIGH, delay=12e-9)
        flipped = with_pulse(time, value, 2 * PERIOD + PERIOD / 2 + 50e-9, 100e-9, HIGH)
        self.assertEqual(self.count(*flipped), 2)
        flipped = with_pulse(time, value, 2 * PERIOD + PERIOD / 2 + 50e-9, PERIOD / 2, HIGH)
        self.assertEqual(self.count(*flipped), 1)

    def test_inverted_clock(self):
        time, value = logic_wave(self.bits, PERIOD, HIGH, delay=12e-9)
        clock_time, clock_value = self.clock
        self.assertEqual(self.count(time, value, (clock_time, HIGH - clock_value)),
                         np.count_nonzero(np.diff(self.bits)))

    def test_dead_clock(self):
        time, value = logic_wave(self.bits, PERIOD, HIGH, delay=12e-9)
        with self.assertRaises(MeasureError):
            self.count(time, value, (np.array([0.0, 9 * PERIOD]), np.zeros(2)))


class Decisions(unittest.TestCase):
    def setUp(self):
        self.bits = np.array([1, -1, -1, 1, -1, 1, 1, -1.0])

    def test_held_bits(self):
        time, value = logic_wave(self.bits, PERIOD, HIGH, delay=40e-9)
        got = decisions(time, value, PERIOD, 0.0, self.bits.size, HIGH)
        self.assertTrue(np.array_equal(got, self.bits))

    def test_late_bits_are_not_held(self):
        time, value = logic_wave(self.bits, PERIOD, HIGH, delay=100e-9)
        got = decisions(time, value, PERIOD, 0.0, self.bits.size, HIGH)
        changed = np.flatnonzero(np.diff(self.bits)) + 1
        self.assertTrue(np.all(got[changed] == 0))
        self.assertEqual(np.count_nonzero(got), self.bits.size - changed.size)

    def test_middle_level(self):
        time, value = logic_wave(self.bits, PERIOD, HIGH, delay=40e-9)
        value = np.where((time > 3 * PERIOD) & (time < 4 * PERIOD), 0.015 + 0.3 * HIGH, value)
        time, value = with_pulse(time, value, 5 * PERIOD + 100e-9, 100e-9, 0.6 * HIGH)
        got = decisions(time, value, PERIOD, 0.0, self.bits.size, HIGH)
        self.assertEqual(list(got[3:7]), [0, -1, 0, 1])

    def test_expected_signs(self):
        time = np.array([0.0, 1.5 * PERIOD, 1.5 * PERIOD + 1e-9, 3 * PERIOD])
        difference = np.array([-10e-6, -10e-6, 30e-6, 30e-6])
        self.assertEqual(list(expected_signs(time, difference, PERIOD, 0.0, 3)), [-1, -1, 1])
        with self.assertRaises(MeasureError):
            expected_signs(time, np.zeros(4), PERIOD, 0.0, 3)


def run_main(arguments, folder):
    printed = io.StringIO()
    os.environ["SIGNOFF_DIR"] = folder
    try:
        with redirect_stdout(printed):
            comparator.main(arguments)
    finally:
        del os.environ["SIGNOFF_DIR"]
    return dict((name.strip(), float(value)) for name, value in
                (line.split("=") for line in printed.getvalue().splitlines()))


class Main(unittest.TestCase):
    def write(self, folder, bits, inputs, delay=40e-9):
        time, value = logic_wave(bits, PERIOD, HIGH, delay=delay)
        steps = PERIOD * (np.arange(1, len(inputs)) - 0.25)
        corners = np.concatenate([[0.0], np.column_stack([steps, steps + 1e-9]).ravel(), [time[-1]]])
        levels = np.concatenate([[inputs[0]], np.column_stack([inputs[:-1], inputs[1:]]).ravel(), [inputs[-1]]])
        clock_time, clock_value = clock_wave(len(bits), rise=20e-9)
        grid = np.union1d(np.union1d(time, corners), clock_time)
        columns = [grid, np.interp(grid, time, value), grid, np.interp(grid, corners, levels),
                   grid, np.interp(grid, clock_time, clock_value)]
        np.savetxt(os.path.join(folder, "dout.txt"), np.column_stack(columns))

    def test_counts(self):
        inputs = np.array([1e-3, -1e-3, 300e-6, -10e-6, 10e-6, 10e-6, -30e-6])
        right = np.sign(inputs)
        wrong = right.copy()
        wrong[[3, 5]] *= -1
        arguments = ["--first", "0", "--cycles", "6", "--vdd", "1.8"]
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, right, inputs)
            self.assertEqual(run_main(arguments, folder),
                             {"wrong_decisions": 0, "late_changes": 0, "unclocked_changes": 0})
            self.write(folder, wrong, inputs)
            self.assertEqual(run_main(arguments, folder),
                             {"wrong_decisions": 2, "late_changes": 0, "unclocked_changes": 0})
            self.write(folder, -right, inputs)
            self.assertEqual(run_main(arguments, folder)["wrong_decisions"], 6)
            self.write(folder, right, inputs, delay=80e-9)
            self.assertEqual(run_main(arguments, folder),
                             {"wrong_decisions": 4, "late_changes": 4, "unclocked_changes": 0})
            self.write(folder, right, inputs, delay=10e-9)
            self.assertEqual(run_main(arguments, folder),
                             {"wrong_decisions": 0, "late_changes": 0, "unclocked_changes": 4})

    def test_bad_files(self):
        arguments = ["--first", "0", "--cycles", "3", "--vdd", "1.8"]
        for name in ("garbled_dout.txt", "ragged_dout.txt", "empty_dout.txt", "missing_dout.txt"):
            with self.subTest(name=name), self.assertRaises(MeasureError), tempfile.TemporaryDirectory() as folder:
                run_main(["--wave", os.path.join(CASES, name)] + arguments, folder)

    def test_two_vectors(self):
        with tempfile.TemporaryDirectory() as folder:
            time, value = logic_wave(np.ones(4), PERIOD, HIGH)
            np.savetxt(os.path.join(folder, "dout.txt"), np.column_stack([time, value, time, value]))
            with self.assertRaises(MeasureError):
                run_main(["--first", "0", "--cycles", "3", "--vdd", "1.8"], folder)


if __name__ == "__main__":
    unittest.main()
