"""Known answers and bad inputs for the SNDR of bit files."""

import io
import math
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stdout

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from idealloop import modulate
from measure import sndr
from measure.bitstream import MeasureError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
SIZE = 2 ** 16
EDGE = 256


def tones(*parts):
    """Sum of sines, each (amplitude, bin), over one record of SIZE points."""
    index = np.arange(SIZE)
    return sum(amplitude * np.sin(2 * math.pi * k * index / SIZE + 0.3 * k) for amplitude, k in parts)


def write_bits(path, bits, skip=0):
    with open(path, "w") as stream:
        stream.write("# test bits\n")
        stream.writelines(f"{1 if bit > 0 else 0}\n" for bit in np.concatenate([np.ones(skip), bits]))


def run_main(arguments):
    printed = io.StringIO()
    with redirect_stdout(printed):
        sndr.main(arguments)
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed.getvalue().splitlines()}


class Spectrum(unittest.TestCase):
    def test_sine_power(self):
        spectrum = sndr.power_spectrum(tones((0.5, 17)))
        self.assertAlmostEqual(spectrum[16:19].sum(), 0.125, places=9)
        self.assertLess(spectrum[20:].sum(), 1e-20)

    def test_band_edge(self):
        self.assertEqual(sndr.band_edge(SIZE), EDGE)
        self.assertEqual(sndr.band_edge(2 ** 18), 4 * EDGE)

    def test_not_a_power_of_two(self):
        with self.assertRaises(MeasureError):
            sndr.power_spectrum(np.ones(1000))


class Sndr(unittest.TestCase):
    def test_white_noise(self):
        # 0.5 FS against sigma 1e-3: in band 1e-6 x 2 x 252 / 2^16 of noise in the counted bins
        noise = np.random.default_rng(7).normal(0.0, 1e-3, SIZE)
        expected = 10 * math.log10(0.125 / (1e-6 * 2 * (EDGE - 4) / SIZE))
        self.assertAlmostEqual(sndr.sndr_db(tones((0.5, 17)) + noise, 17), expected, delta=0.5)

    def test_harmonic_in_band(self):
        # a third harmonic 1/1000 of the tone is -60 dB, the small tone far below it
        got = sndr.sndr_db(tones((0.5, 17), (0.5e-3, 51), (1e-7, 101)), 17)
        self.assertAlmostEqual(got, 60.0, delta=0.01)

    def test_edge_bins(self):
        # bin 250 is inside the 4 kHz band (bin 256 of 2^16), bin 260 outside
        self.assertAlmostEqual(sndr.sndr_db(tones((0.5, 17), (0.5e-4, 250), (0.5e-2, 260)), 17), 80.0, delta=0.01)
        self.assertAlmostEqual(sndr.sndr_db(tones((0.5, 17), (0.5e-4, 250), (0.5e-2, 270)), 17), 80.0, delta=0.01)

    def test_dc_left_out(self):
        self.assertAlmostEqual(sndr.sndr_db(tones((0.5, 17), (0.5e-4, 101)) + 0.1, 17), 80.0, delta=0.01)

    def test_tone_outside_the_band(self):
        with self.assertRaises(MeasureError):
            sndr.sndr_db(tones((0.5, 300)), 300)
        with self.assertRaises(MeasureError):
            sndr.sndr_db(tones((0.5, 2)), 2)

    def test_clean_sine(self):
        with self.assertRaises(MeasureError):
            sndr.sndr_db(tones((0.5, 17)) * 0, 17)


class Peak(unittest.TestCase):
    def test_both_orders(self):
        results = [("m40", -40.0, 50.0), ("m6", -6.0, 85.0), ("m3", -3.0, 80.0)]
        self.assertEqual(sndr.pick_peak(results)[0], "m6")
        self.assertEqual(sndr.pick_peak(results[::-1])[0], "m6")

    def test_empty(self):
        with self.assertRaises(MeasureError):
            sndr.pick_peak([])


class Files(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.paths = {}
        index = np.arange(SIZE + 100)
        for tag, dbfs in (("m40", -40), ("m6", -6)):
            inputs = 10 ** (dbfs / 20) * np.sin(2 * math.pi * 17 * (index - 100) / SIZE)
            self.paths[tag] = os.path.join(self.folder.name, f"{tag}.txt")
            write_bits(self.paths[tag], modulate(inputs))

    def tearDown(self):
        self.folder.cleanup()

    def arguments(self, order, *extra):
        tones_given = []
        for tag in order:
            tones_given += ["--tone", tag, tag.replace("m", "-"), self.paths[tag]]
        return tones_given + ["--bin", "17", "--record", str(SIZE), "--skip", "100", *extra]

    def test_peak_in_both_orders(self):
        for order in (("m40", "m6"), ("m6", "m40")):
            with self.subTest(order=order):
                figures = run_main(self.arguments(order, "--peak"))
                self.assertEqual(figures["peak_amplitude_dbfs"], -6)
                self.assertEqual(figures["sndr_peak_db"], figures["sndr_m6_db"])
                # the ideal loop of the plan's equations with g = 0.00045 gives about 87 dB at -6 dBFS
                self.assertAlmostEqual(figures["sndr_m6_db"], 87.1, delta=1.5)
                self.assertGreater(figures["sndr_m6_db"] - figures["sndr_m40_db"], 20)

    def test_suffix_and_no_peak(self):
        figures = run_main(self.arguments(("m6",), "--suffix", "_thermal"))
        self.assertEqual(set(figures), {"sndr_m6_thermal_db"})

    def test_bad_files(self):
        short = os.path.join(self.folder.name, "short.txt")
        write_bits(short, np.ones(SIZE - 1), skip=100)
        odd = ["--tone", "m6", "-6", self.paths["m6"], "--bin", "17", "--record", str(SIZE - 100), "--skip", "200"]
        for arguments in (["--tone", "m6", "-6", os.path.join(CASES, "missing_bits.txt"), "--bin", "17",
                           "--record", str(SIZE)],
                          ["--tone", "m6", "-6", os.path.join(CASES, "garbled_bits.txt"), "--bin", "17",
                           "--record", "16"],
                          ["--tone", "m6", "-6", short, "--bin", "17", "--record", str(SIZE), "--skip", "100"],
                          odd):
            with self.subTest(arguments=arguments[3]), self.assertRaises(MeasureError):
                run_main(arguments)


if __name__ == "__main__":
    unittest.main()
