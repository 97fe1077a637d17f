"""Known totals and bad inputs for the CPU budget of a sign-off folder."""

import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stdout

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import budget
from measure.bitstream import MeasureError


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as stream:
        stream.write(text)


class Budget(unittest.TestCase):
    def test_known_totals(self):
        with tempfile.TemporaryDirectory() as folder:
            write(os.path.join(folder, "spec/tone/tt/run.log"), "Total analysis time (seconds) = 1200.5\n")
            # a deck with two analyses: the last total counts
            write(os.path.join(folder, "spec/settling/tt/run.log"),
                  "Total analysis time (seconds) = 10\nTotal analysis time (seconds) = 30\n")
            write(os.path.join(folder, "spec/settling/ss_hot/run.log"), "Total analysis time (seconds) = 45\n")
            write(os.path.join(folder, "spec/settling/ss_hot/post.log"), "Total analysis time (seconds) = 999\n")
            write(os.path.join(folder, "spec/agree/tt_dc_0/dc_0/deck.log"), "Total analysis time (seconds) = 2e2\n")
            write(os.path.join(folder, "spec/decim_bench/tt/run.log"), "failures = 0\n")
            found = budget.bench_seconds(folder)
            self.assertEqual(found["tone"], [1200.5])
            self.assertEqual(sorted(found["settling"]), [30.0, 45.0])
            self.assertEqual(found["agree"], [200.0])
            self.assertEqual(found["decim_bench"], [])
            printed = io.StringIO()
            with redirect_stdout(printed):
                budget.main([folder])
            self.assertIn("1476", printed.getvalue().splitlines()[-1])

    def test_not_a_run_folder(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                budget.bench_seconds(folder)


if __name__ == "__main__":
    unittest.main()
