"""Known answers and bad inputs for the bitstream measurements."""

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

from idealloop import clock_wave, logic_wave, modulate, modulate_states
from measure import dc, linearity, tone
from measure.bitstream import (MeasureError, bit_mean, fit_harmonics, fit_sine, read_waveform, release_time,
                               sample_bits, sinc3, sinc3_gain)

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
PERIOD = 1 / 1.024e6


def clocked_waves(time, value, start, decided, cycles):
    """dout on one time grid with the comparator clock and x2, which steps just before each rising clk edge.

    `decided` holds x2 in volts for each cycle from the rising clk edge at `start`.
    """
    clock_time, clock_value = clock_wave(cycles + 2, PERIOD, 1.8)
    steps = start + PERIOD * np.arange(cycles) - 1e-9
    grid = np.unique(np.concatenate([time, clock_time + start, steps, steps + 0.2e-9]))
    value = np.interp(grid, time, value)
    latch = np.interp(grid - start, clock_time, clock_value)
    x2 = np.where(grid < steps[0], 0.0,
                  np.asarray(decided)[np.clip(np.searchsorted(steps, grid, side="right") - 1, 0, cycles - 1)])
    return grid, value, latch, x2


class BitMean(unittest.TestCase):
    def test_dc_inputs(self):
        for u in (0.5, -0.25, 0.0):
            with self.subTest(u=u):
                self.assertAlmostEqual(bit_mean(modulate(np.full(4096, u))), u, delta=0.003)

    def test_refuses_other_values(self):
        with self.assertRaises(MeasureError):
            bit_mean([1, 0, -1])
        with self.assertRaises(MeasureError):
            bit_mean([])


class Sinc3(unittest.TestCase):
    def test_impulse_response(self):
        bits = np.zeros(40)
        bits[20] = 1.0
        full = np.convolve(np.convolve(np.ones(4), np.ones(4)), np.ones(4)) / 64
        self.assertEqual(full.size, 10)
        outputs, centres = sinc3(bits, 4)
        self.assertAlmostEqual(outputs.sum() * 4, 1.0)
        self.assertEqual(centres[1] - centres[0], 4)

    def test_dc_gain_and_sign(self):
        outputs, _ = sinc3(-np.ones(200), 32)
        self.assertTrue(np.allclose(outputs, -1.0))
        outputs, _ = sinc3(modulate(np.full(2048, 0.3)), 32)
        self.assertAlmostEqual(outputs[3:].mean(), 0.3, delta=0.005)

    def test_droop(self):
        self.assertAlmostEqual(sinc3_gain(0, 1.024e6, 32), 1.0)
        self.assertAlmostEqual(sinc3_gain(1.024e6 / 32, 1.024e6, 32), 0.0, places=9)
        self.assertAlmostEqual(sinc3_gain(2e3, 1.024e6, 32), 0.9809, places=3)

    def test_short_record(self):
        with self.assertRaises(MeasureError):
            sinc3(np.ones(50), 32)


class SineFit(unittest.TestCase):
    def test_known_sine(self):
        centres = np.arange(0, 640, 32) + 46.5
        for amplitude in (0.3, -0.15):
            with self.subTest(amplitude=amplitude):
                samples = amplitude * np.sin(2 * math.pi * 2e3 * centres / 1.024e6) + 0.01
                in_phase, quadrature, offset, residual = fit_sine(samples, centres, 2e3, 1.024e6)
                self.assertAlmostEqual(in_phase, amplitude, places=9)
                self.assertAlmostEqual(quadrature, 0.0, places=9)
                self.assertAlmostEqual(offset, 0.01, places=9)
                self.assertLess(residual, 1e-12)

    def test_residual(self):
        centres = np.arange(20) * 32.0
        samples = 0.2 * np.sin(2 * math.pi * 2e3 * centres / 1.024e6) + 0.002 * (-1) ** np.arange(20)
        residual = fit_sine(samples, centres, 2e3, 1.024e6)[3]
        self.assertAlmostEqual(residual, 0.002, delta=0.0003)

    def test_too_few(self):
        with self.assertRaises(MeasureError):
            fit_sine([0.1, 0.2, 0.3], [0, 1, 2], 2e3, 1.024e6)


class Harmonics(unittest.TestCase):
    def test_known_harmonics(self):
        centres = np.arange(0, 640, 32) + 47.5
        angle = 2 * math.pi * 2e3 * centres / 1.024e6 + 0.4
        samples = 0.01 + 0.5 * np.sin(angle) + 0.002 * np.sin(2 * angle + 0.3) - 0.001 * np.cos(3 * angle)
        offset, harmonics = fit_harmonics(samples, centres, 2e3, 1.024e6, 0.4)
        self.assertAlmostEqual(offset, 0.01, places=9)
        self.assertAlmostEqual(harmonics[0][0], 0.5, places=9)
        self.assertAlmostEqual(harmonics[1][0], 0.002 * math.cos(0.3), places=9)
        self.assertAlmostEqual(harmonics[1][1], 0.002 * math.sin(0.3), places=9)
        self.assertAlmostEqual(harmonics[2][1], -0.001, places=9)

    def test_too_few(self):
        with self.assertRaises(MeasureError):
            fit_harmonics(np.zeros(8), np.arange(8), 2e3, 1.024e6)
        with self.assertRaises(MeasureError):
            fit_harmonics(np.zeros(20), np.arange(19), 2e3, 1.024e6)


class Sampling(unittest.TestCase):
    def setUp(self):
        self.bits = np.array([1, -1, -1, 1, 1, 1, -1, 1.0])
        self.time, self.value = logic_wave(self.bits, PERIOD, 1.8)

    def test_falling_edge(self):
        got = sample_bits(self.time, self.value, PERIOD / 2, PERIOD, self.bits.size, 1.8)
        self.assertTrue(np.array_equal(got, self.bits))

    def test_on_the_edge(self):
        with self.assertRaises(MeasureError):
            sample_bits(self.time, self.value, 40.5e-9, PERIOD, self.bits.size, 1.8)

    def test_before_the_edge(self):
        got = sample_bits(self.time, self.value, 10e-9 + PERIOD, PERIOD, self.bits.size - 1, 1.8)
        self.assertTrue(np.array_equal(got, self.bits[:-1]))

    def test_outside_run(self):
        with self.assertRaises(MeasureError):
            sample_bits(self.time, self.value, PERIOD / 2, PERIOD, 100, 1.8)


def reset_wave(fall, high=1.8, end=100e-6):
    return np.array([0, fall, fall + 1e-9, end]), np.array([high, high, 0, 0])


class Release(unittest.TestCase):
    def test_rising_edge(self):
        time, value = reset_wave(9 * PERIOD + 2e-9)
        self.assertAlmostEqual(release_time(time, value, 1.8, PERIOD), 9 * PERIOD, places=12)
        time, value = reset_wave(3 * PERIOD + 5e-9)
        self.assertAlmostEqual(release_time(time, value, 1.8, PERIOD), 3 * PERIOD, places=12)

    def test_falling_edge_refused(self):
        time, value = reset_wave(9.5 * PERIOD + 2e-9)
        with self.assertRaises(MeasureError):
            release_time(time, value, 1.8, PERIOD)

    def test_never_released(self):
        with self.assertRaises(MeasureError):
            release_time(np.array([0, 1e-5]), np.array([1.8, 1.8]), 1.8, PERIOD)

    def test_low_from_start(self):
        with self.assertRaises(MeasureError):
            release_time(np.array([0, 1e-5]), np.array([0.0, 0.0]), 1.8, PERIOD)

    def test_asserted_after_start(self):
        time = np.array([0, PERIOD + 10e-9, PERIOD + 11e-9, 6 * PERIOD + 10e-9, 6 * PERIOD + 11e-9, 20e-6])
        value = np.array([0, 0, 1.8, 1.8, 0, 0])
        self.assertAlmostEqual(release_time(time, value, 1.8, PERIOD), 6 * PERIOD, places=12)

    def test_short_pulse(self):
        time = np.array([0, PERIOD + 10e-9, PERIOD + 11e-9, 2 * PERIOD + 10e-9, 2 * PERIOD + 11e-9, 20e-6])
        with self.assertRaises(MeasureError):
            release_time(time, np.array([0, 0, 1.8, 1.8, 0, 0]), 1.8, PERIOD)


class Files(unittest.TestCase):
    def test_bad_files(self):
        for name in ("garbled_dout.txt", "ragged_dout.txt", "empty_dout.txt", "missing_dout.txt"):
            with self.subTest(name=name), self.assertRaises(MeasureError):
                read_waveform(os.path.join(CASES, name))

    def test_backwards_time(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "dout.txt")
            with open(path, "w") as stream:
                stream.write("0 0\n2e-6 1.8\n1e-6 1.8\n")
            with self.assertRaises(MeasureError):
                read_waveform(path)


class Tone(unittest.TestCase):
    def run_tone(self, amplitude, cycles=640, frequency=2e3, bend=lambda u: u, flipped=()):
        start = 9 * PERIOD
        indices = np.arange(cycles)
        bits, decided = modulate_states(bend(amplitude * np.sin(2 * math.pi * frequency * (indices * PERIOD + PERIOD))))
        time, value = logic_wave(bits, PERIOD, 1.8)
        time = np.concatenate([[0.0], time + start])
        value = np.concatenate([[value[0]], value])
        decided = 0.1 * decided
        decided[list(flipped)] *= -1
        time, value, latch, x2 = clocked_waves(time, value, start, decided, cycles)
        rsts = np.where(time < start + 3e-9, 1.8, 0.0)
        with tempfile.TemporaryDirectory() as folder:
            np.savetxt(os.path.join(folder, "dout.txt"), np.column_stack([time, value, time, rsts, time, latch,
                                                                          time, 0.9 + x2 / 2, time, 0.9 - x2 / 2]))
            printed = io.StringIO()
            os.environ["SIGNOFF_DIR"] = folder
            try:
                with redirect_stdout(printed):
                    tone.main(["--sine-start", str(8 * PERIOD), "--cycles", str(cycles), "--frequency", str(frequency),
                               "--amplitude", "0.5", "--vdd", "1.8"])
            finally:
                del os.environ["SIGNOFF_DIR"]
        return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed.getvalue().splitlines()}

    def test_wrong_decisions(self):
        self.assertEqual(self.run_tone(0.5)["wrong_decisions"], 0)
        self.assertEqual(self.run_tone(0.5, flipped=(100, 200))["wrong_decisions"], 2)

    def test_half_scale(self):
        figures = self.run_tone(0.5)
        self.assertEqual(figures["late_changes"], 0)
        self.assertEqual(figures["unclocked_changes"], 0)
        self.assertLess(figures["residual_mv"], 2.0)
        self.assertAlmostEqual(figures["amplitude_fs"], 0.5, delta=0.01)
        self.assertAlmostEqual(figures["gain_error_pct"], 0.0, delta=2.0)

    def test_ideal_loop_is_clean(self):
        figures = self.run_tone(0.5)
        self.assertLess(abs(figures["dc_mv"]), 0.1)
        self.assertLess(figures["hd2_mv"], 0.2)
        self.assertLess(figures["hd3_mv"], 0.3)
        self.assertLess(figures["residual_late_mv"], 1.0)

    def test_offset_and_square_law(self):
        # u + 0.04 u^2 at 0.5 FS: 5 mV of DC and 5 mV of second harmonic, on top of a 3 mV offset
        figures = self.run_tone(0.5, bend=lambda u: u + 0.003 + 0.04 * u ** 2)
        self.assertAlmostEqual(figures["dc_mv"], 8.0, delta=0.5)
        self.assertAlmostEqual(figures["hd2_mv"], 5.0, delta=0.5)
        self.assertLess(figures["hd3_mv"], 0.3)

    def test_cube_law(self):
        # u - 0.08 u^3 at 0.5 FS: a third harmonic of 0.08 * 0.125 / 4 = 2.5 mV
        figures = self.run_tone(0.5, bend=lambda u: u - 0.08 * u ** 3)
        self.assertAlmostEqual(figures["hd3_mv"], 2.5, delta=0.3)
        self.assertLess(figures["hd2_mv"], 0.3)

    def test_quarter_and_inverted(self):
        self.assertAlmostEqual(self.run_tone(0.25)["amplitude_fs"], 0.25, delta=0.01)
        self.assertAlmostEqual(self.run_tone(-0.5)["amplitude_fs"], -0.5, delta=0.01)

    def test_missing_wave(self):
        with tempfile.TemporaryDirectory() as folder:
            os.environ["SIGNOFF_DIR"] = folder
            try:
                with self.assertRaises(MeasureError):
                    tone.main(["--sine-start", "0", "--cycles", "640", "--frequency", "2e3", "--amplitude", "0.5",
                               "--vdd", "1.8"])
            finally:
                del os.environ["SIGNOFF_DIR"]


class ToneBits(unittest.TestCase):
    """The sine figures of a bit file against those of the same bits as a transistor waveform."""

    def run_bits(self, bits, cycles=640, sine_start=-PERIOD):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "bits.txt")
            with open(path, "w") as stream:
                stream.write("# ideal loop\n")
                stream.writelines(f"{1 if bit > 0 else 0}\n" for bit in bits)
            printed = io.StringIO()
            with redirect_stdout(printed):
                tone.main(["--bits", path, f"--sine-start={sine_start}", "--cycles", str(cycles),
                           "--frequency", "2e3", "--amplitude", "0.5"])
        return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed.getvalue().splitlines()}

    def test_same_figures_as_the_waveform(self):
        bend = lambda u: u + 0.003 + 0.04 * u ** 2
        bits = modulate(bend(0.5 * np.sin(2 * math.pi * 2e3 * (np.arange(640) * PERIOD + PERIOD))))
        figures = self.run_bits(bits)
        wave = Tone().run_tone(0.5, bend=bend)
        self.assertEqual(set(figures), set(wave) - {"late_changes", "unclocked_changes", "wrong_decisions"})
        for name, value in figures.items():
            self.assertAlmostEqual(value, wave[name], delta=1e-6 * max(1.0, abs(value)), msg=name)
        self.assertAlmostEqual(figures["dc_mv"], 8.0, delta=0.5)
        self.assertAlmostEqual(figures["hd2_mv"], 5.0, delta=0.5)

    def test_phase_from_sine_start(self):
        # A sine at phase 0 a quarter period after the first bit is a negative cosine at the first bit.
        # The loop delays its input by two cycles, which leaves 0.5 x 2 x 2 pi 2 kHz / 1.024 MHz in quadrature.
        bits = modulate(-0.5 * np.cos(2 * math.pi * 2e3 * np.arange(640) * PERIOD))
        figures = self.run_bits(bits, sine_start=0.125e-3)
        self.assertAlmostEqual(figures["amplitude_fs"], 0.5, delta=0.01)
        self.assertAlmostEqual(figures["quadrature_fs"], -0.0123, delta=0.003)

    def test_short_and_missing(self):
        with self.assertRaises(MeasureError):
            self.run_bits(modulate(np.zeros(600)))
        with self.assertRaises(MeasureError):
            tone.main(["--bits", os.path.join(CASES, "missing_bits.txt"), "--sine-start", "0", "--cycles", "640",
                       "--frequency", "2e3", "--amplitude", "0.5"])


def write_columns(folder, name, *columns):
    path = os.path.join(folder, name)
    np.savetxt(path, np.column_stack(columns))
    return path


def run_main(module, arguments, folder):
    printed = io.StringIO()
    os.environ["SIGNOFF_DIR"] = folder
    try:
        with redirect_stdout(printed):
            module.main(arguments)
    finally:
        del os.environ["SIGNOFF_DIR"]
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed.getvalue().splitlines()}


class StraightLine(unittest.TestCase):
    levels = np.array([0.8, -0.8, 0.6, -0.6, 0.4, -0.4, 0.2, -0.2, 0.0])

    def test_known_bow(self):
        # a 20 uV cubic bow at full range against a gain of 0.4 per volt
        steps = 0.4 * (self.levels + 20e-6 * (self.levels / 0.8) ** 3) + 1e-3
        slope, offset, worst = linearity.straight_line_error(self.levels, steps)
        self.assertAlmostEqual(slope, 0.4, delta=1e-5)
        self.assertAlmostEqual(offset, 1e-3, delta=1e-9)
        self.assertGreater(worst, 5e-6)
        self.assertLess(worst, 20e-6)

    def test_worst_in_either_order(self):
        # one point off by 50 uV keeps 1 - h of it, h = 1/n + x^2 / sum(x^2)
        for where, kept in ((0, 1 - 1 / 9 - 0.64 / 2.4), (-1, 1 - 1 / 9)):
            for sign in (1, -1):
                with self.subTest(where=where, sign=sign):
                    steps = 0.4 * self.levels
                    steps[where] += sign * 0.4 * 50e-6
                    worst = linearity.straight_line_error(self.levels, steps)[2]
                    self.assertAlmostEqual(worst, 50e-6 * kept, delta=0.1e-6)

    def test_inverted_gain(self):
        steps = -0.4 * self.levels
        steps[4] += 0.4 * 30e-6
        slope, _, worst = linearity.straight_line_error(self.levels, steps)
        self.assertLess(slope, 0)
        self.assertAlmostEqual(worst, 30e-6, delta=6e-6)

    def test_bad_inputs(self):
        with self.assertRaises(MeasureError):
            linearity.straight_line_error([0.1, 0.1, 0.1], [1, 2, 3])
        with self.assertRaises(MeasureError):
            linearity.straight_line_error([0.1, 0.2], [1, 2])

    def test_cubic_shape(self):
        # a gain of -0.2 per volt with a square and a cube of known size, in both input orders
        for levels in (self.levels, self.levels[::-1]):
            with self.subTest(first=levels[0]):
                steps = -0.2 * (3e-5 + levels + 4e-4 * levels ** 2 - 2e-4 * levels ** 3)
                offset, square, cube = linearity.cubic_shape(levels, steps)
                self.assertAlmostEqual(offset, 3e-5, delta=1e-9)
                self.assertAlmostEqual(square, 4e-4, delta=1e-8)
                self.assertAlmostEqual(cube, -2e-4, delta=1e-8)
        with self.assertRaises(MeasureError):
            linearity.cubic_shape([0.1, 0.2, 0.3, 0.4], [1, 2, 3, 4])
        with self.assertRaises(MeasureError):
            linearity.cubic_shape(self.levels, np.zeros(9))

    def test_from_waveform(self):
        # one integration a cycle in cycles 3, 5, ...; x1 is cleared and kicked by the reset in between
        levels = np.sort(self.levels)
        cycles = 3 + 2 * np.arange(levels.size)
        time = np.arange(0, (cycles[-1] + 1) * PERIOD, PERIOD / 200)
        x1 = np.full_like(time, 0.0)
        for cycle, u in zip(cycles, levels):
            inside = (time >= cycle * PERIOD) & (time < (cycle + 1) * PERIOD)
            kick = 0.0127
            step = 0.2 * (u - 1.0) + (0.2 * 30e-6 if u == 0.4 else 0.0)
            x1[inside] = np.where(time[inside] < (cycle + 0.5) * PERIOD, kick, kick + step)
        arguments = ["--levels=" + ",".join(map(str, levels)), "--integrate", ",".join(map(str, cycles))]
        with tempfile.TemporaryDirectory() as folder:
            # a common mode that settles by 3 mV over the run, which the differential must not see
            common = 0.9 + 0.003 * time / time[-1]
            write_columns(folder, "x1.txt", time, common + x1 / 2, time, common - x1 / 2)
            figures = run_main(linearity, arguments, folder)
            self.assertAlmostEqual(figures["step_gain"], 0.2, delta=1e-4)
            self.assertIn("injection_p2", figures)
            self.assertAlmostEqual(figures["inl_uv"], 30 * (1 - 1 / 9 - 0.16 / 2.4), delta=2)
            self.assertAlmostEqual(figures["common_mode_drift_mv"], 3 * (cycles[-1] - cycles[0]) / (cycles[-1] + 1),
                                   delta=0.05)

            # a count of cycles that does not match the inputs, or a wave that ends early, must fail
            with self.assertRaises(MeasureError):
                run_main(linearity, [arguments[0], "--integrate", "3,5,7"], folder)
            with self.assertRaises(MeasureError):
                run_main(linearity, arguments[:2] + [",".join(map(str, cycles + 2))], folder)


class DcRun(unittest.TestCase):
    def run_dc(self, u, common=0.45, told=None, glitches=(), flipped=()):
        release = 9 * PERIOD
        bits, decided = modulate_states(np.full(256, u))
        # x2 in volts, 0.1 V a loop unit; the sign of each cycle in `flipped` is turned over
        decided = 0.1 * decided
        decided[list(flipped)] *= -1
        time, value = logic_wave(bits, PERIOD, 1.8)
        # a short pulse of the other level at each moment in `glitches`, in s after the release
        for moment in glitches:
            level = np.interp(moment, time, value)
            keep = (time < moment) | (time > moment + 1.2e-9)
            time = np.concatenate([time[keep], moment + np.array([0.0, 0.1e-9, 1.0e-9, 1.1e-9])])
            value = np.concatenate([value[keep], [level, 1.8 - level, 1.8 - level, level]])
            order = np.argsort(time, kind="stable")
            time, value = time[order], value[order]
        time = time + release
        time = np.concatenate([[0.0], time])
        value = np.concatenate([[0.0], value])
        time, value, latch, x2 = clocked_waves(time, value, release, decided, 256)
        rsts = np.where(time < release + 3e-9, 1.8, 0.0)
        icm = np.full(time.size, common)
        with tempfile.TemporaryDirectory() as folder:
            path = write_columns(folder, "dout.txt", time, value, time, rsts, time, icm, time, icm, time, icm,
                                 time, icm, time, latch, time, 0.9 + x2 / 2, time, 0.9 - x2 / 2)
            return run_main(dc, ["--wave", path, "--input", str(u if told is None else told), "--vdd", "1.8"],
                            folder)

    def test_means(self):
        for u in (0.5, -0.5, 0.0):
            with self.subTest(u=u):
                figures = self.run_dc(u)
                self.assertAlmostEqual(figures["mean_fs"], u, delta=4 / 256)
                self.assertLess(figures["dc_error"], 4 / 256)
                self.assertGreaterEqual(figures["dc_error"], 0.0)

    def test_late_changes(self):
        self.assertEqual(self.run_dc(0.5)["late_changes"], 0)
        # one flip in the middle of a cycle and one just after the falling edge count two changes each
        figures = self.run_dc(0.5, glitches=(10.3 * PERIOD, 20.5 * PERIOD + 1e-9))
        self.assertEqual(figures["late_changes"], 4)
        # only the second is outside the comparator clock
        self.assertEqual(figures["unclocked_changes"], 2)

    def test_decisions_follow_x2(self):
        figures = self.run_dc(0.3)
        self.assertEqual(figures["wrong_decisions"], 0)
        self.assertLess(figures["unjudged_decisions"], 20)

    def test_wrong_decisions(self):
        bits, decided = modulate_states(np.full(256, 0.3))
        large = [k for k in range(256) if abs(decided[k]) * 0.1 >= 0.002][:3]
        small = [k for k in range(256) if 0 < abs(decided[k]) * 0.1 < 0.0004][:1]
        self.assertEqual(len(large), 3)
        self.assertEqual(self.run_dc(0.3, flipped=large)["wrong_decisions"], 3)
        if small:
            self.assertEqual(self.run_dc(0.3, flipped=small)["wrong_decisions"], 0)

    def test_sign_is_caught(self):
        self.assertAlmostEqual(self.run_dc(0.5, told=-0.5)["dc_error"], 1.0, delta=4 / 256)
        self.assertAlmostEqual(self.run_dc(0.25, told=0.5)["dc_error"], 0.25, delta=4 / 256)

    def test_common_mode(self):
        figures = self.run_dc(0.0, common=0.31)
        self.assertAlmostEqual(figures["ota1_icm_low_v"], 0.31)
        self.assertAlmostEqual(figures["ota2_icm_reset_v"], 0.31)

    def test_missing_columns(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_columns(folder, "dout.txt", [0, 1e-6], [0, 1.8])
            with self.assertRaises(MeasureError):
                run_main(dc, ["--wave", path, "--input", "0", "--vdd", "1.8"], folder)


if __name__ == "__main__":
    unittest.main()
