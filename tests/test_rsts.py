"""Known answers and bad inputs for the count of stray edges of the synchronised reset."""

import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.bitstream import MeasureError
from measure.rsts import extra_edges, main

PERIOD = 1 / 1.024e6
HIGH = 1.8


def reset_wave(*edges, start=HIGH, cycles=24):
    """A 5 ns step waveform from `start` that toggles at each of `edges` (s)."""
    time = np.arange(0, cycles * PERIOD, 1e-9)
    level = np.full(time.size, start)
    for edge in edges:
        level = np.where(time >= edge, HIGH - level, level)
    return time, level


class ExtraEdges(unittest.TestCase):
    release = 16 * PERIOD

    def count(self, *edges, start=HIGH):
        time, level = reset_wave(*edges, start=start)
        return extra_edges(time, level, HIGH, self.release, 0.1 * PERIOD, PERIOD)

    def test_clean_release(self):
        self.assertEqual(self.count(self.release + 5e-9), 0)

    def test_one_cycle_low_before_release(self):
        self.assertEqual(self.count(17.01 * PERIOD - 10 * PERIOD, 18.01 * PERIOD - 10 * PERIOD,
                                    self.release + 5e-9), 2)

    def test_low_pulse_after_release_counts_both_edges(self):
        self.assertEqual(self.count(self.release + 5e-9, 18.0 * PERIOD, 19.0 * PERIOD), 2)

    def test_missing_release(self):
        self.assertEqual(self.count(), 1)

    def test_late_release_is_not_the_intended_one(self):
        self.assertEqual(self.count(self.release + 0.5 * PERIOD), 2)

    def test_early_release(self):
        self.assertEqual(self.count(self.release - PERIOD + 5e-9), 2)

    def test_start_low_until_the_first_clock_edge(self):
        self.assertEqual(self.count(0.01 * PERIOD, self.release + 5e-9, start=0.0), 0)

    def test_start_low_after_the_first_cycle(self):
        self.assertEqual(self.count(1.5 * PERIOD, self.release + 5e-9, start=0.0), 2)

    def test_release_outside_run(self):
        time, level = reset_wave(self.release + 5e-9)
        with self.assertRaises(MeasureError):
            extra_edges(time, level, HIGH, 30 * PERIOD, 0.1 * PERIOD, PERIOD)


class Files(unittest.TestCase):
    def test_missing_and_garbled(self):
        with tempfile.TemporaryDirectory() as folder:
            garbled = os.path.join(folder, "rsts.txt")
            with open(garbled, "w") as stream:
                stream.write("0 1.8\n1e-9 high\n")
            for path in (os.path.join(folder, "none.txt"), garbled):
                with self.subTest(path=path), self.assertRaises(MeasureError):
                    main(["--wave", path, "--release", str(16 * PERIOD), "--vdd", "1.8"])


if __name__ == "__main__":
    unittest.main()
