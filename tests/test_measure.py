import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def grid(stop, step):
    return [index * step for index in range(int(round(stop / step)) + 1)]


class Settling(unittest.TestCase):
    def setUp(self):
        self.time = grid(60e-9, 0.01e-9)
        self.tau = 2e-9

    def wave(self, step, start=5e-9):
        return [0.0 if t < start else step * (1 - math.exp(-(t - start) / self.tau)) for t in self.time]

    def test_exponential_known_answer(self):
        settle = measure.settle_time(self.time, self.wave(0.2), 5e-9, 0.2, 0.2, 0.005)
        self.assertAlmostEqual(settle, self.tau * math.log(200), delta=0.05e-9)

    def test_negative_step_same_time(self):
        settle = measure.settle_time(self.time, self.wave(-0.2), 5e-9, -0.2, -0.2, 0.005)
        self.assertAlmostEqual(settle, self.tau * math.log(200), delta=0.05e-9)

    def test_wrong_final_sign_fails(self):
        with self.assertRaises(MeasureError):
            measure.settle_time(self.time, self.wave(-0.2), 5e-9, 0.2, 0.2, 0.005)

    def test_unsettled_record_fails(self):
        short = [t for t in self.time if t < 12e-9]
        with self.assertRaises(MeasureError):
            measure.settle_time(short, self.wave(0.2)[:len(short)], 5e-9, 0.2, 0.2, 0.005)

    def test_ringing_counts_last_exit(self):
        ring = [0.2 * (1 - math.exp(-t / 4e-9) * math.cos(2 * math.pi * t / 5e-9)) for t in self.time]
        settle = measure.settle_time(self.time, ring, 0.0, 0.2, 0.2, 0.005)
        self.assertGreater(settle, 4e-9 * math.log(200) - 2.5e-9)
        self.assertLess(settle, 4e-9 * math.log(200) + 0.1e-9)


class SettledValue(unittest.TestCase):
    """Steps of 200 mV whose settled value comes from the ideal step, never the end of phase."""

    def setUp(self):
        self.time = grid(23e-9, 0.01e-9)
        self.step = 0.2

    def test_slow_tail(self):
        # 99% with 2 ns and a 1% tail of 50 ns: 0.67% left at 20 ns, 0.63% at the end of phase
        wave = [self.step * (1 - 0.99 * math.exp(-t / 2e-9) - 0.01 * math.exp(-t / 50e-9)) for t in self.time]
        error = measure.largest_error(self.time, wave, 20e-9, self.time[-1], self.step, self.step)
        self.assertAlmostEqual(error, 0.99 * math.exp(-10) + 0.01 * math.exp(-20 / 50), delta=1e-6)
        settle, inside = measure.settle_within(self.time, wave, 0.0, self.time[-1], self.step, self.step, 0.005)
        self.assertFalse(inside)
        self.assertAlmostEqual(settle, 23e-9, delta=1e-12)

    def test_ringing_through_zero_at_20_ns(self):
        wave = [self.step * (1 + 0.01 * math.exp(-t / 100e-9) * math.sin(2 * math.pi * (t - 20e-9) / 4e-9))
                for t in self.time]
        self.assertAlmostEqual(measure.value_at(self.time, wave, 20e-9), self.step, delta=1e-9)
        error = measure.largest_error(self.time, wave, 20e-9, self.time[-1], self.step, self.step)
        self.assertAlmostEqual(error, 0.01 * math.exp(-21e-9 / 100e-9), delta=2e-4)
        settle, inside = measure.settle_within(self.time, wave, 0.0, self.time[-1], self.step, self.step, 0.005)
        self.assertFalse(inside)

    def test_known_settling_time_both_signs(self):
        for step in (0.2, -0.2):
            wave = [step * (1 - math.exp(-t / 2e-9)) for t in self.time]
            settle, inside = measure.settle_within(self.time, wave, 0.0, self.time[-1], step, step, 0.005)
            self.assertTrue(inside)
            self.assertAlmostEqual(settle, 2e-9 * math.log(200), delta=0.02e-9)

    def test_static_gain_moves_the_band(self):
        # settled 0.1% below the ideal step: against the ideal the band is never reached
        wave = [0.999 * self.step * (1 - math.exp(-t / 2e-9)) for t in self.time]
        settle, inside = measure.settle_within(self.time, wave, 0.0, self.time[-1], 0.999 * self.step,
                                               0.999 * self.step, 0.0005)
        self.assertTrue(inside)
        settle, inside = measure.settle_within(self.time, wave, 0.0, self.time[-1], self.step, self.step, 0.0005)
        self.assertFalse(inside)

    def test_window_outside_or_zero_step_fails(self):
        wave = [self.step] * len(self.time)
        with self.assertRaises(MeasureError):
            measure.largest_error(self.time, wave, 20e-9, 30e-9, self.step, self.step)
        with self.assertRaises(MeasureError):
            measure.largest_error(self.time, wave, 20e-9, 22e-9, self.step, 0.0)
        with self.assertRaises(MeasureError):
            measure.settle_within(self.time, wave, -1e-9, 22e-9, self.step, self.step, 0.005)


class Edges(unittest.TestCase):
    def setUp(self):
        self.time = grid(190e-9, 0.05e-9)
        self.clock = [1.2 if (t % 50e-9) < 25e-9 else 0.0 for t in self.time]

    def test_rising_and_falling_differ(self):
        rises = measure.crossings(self.time, self.clock, 0.6, "rise")
        falls = measure.crossings(self.time, self.clock, 0.6, "fall")
        self.assertAlmostEqual(rises[0], 50e-9, delta=0.1e-9)
        self.assertAlmostEqual(falls[0], 25e-9, delta=0.1e-9)
        self.assertEqual(len(rises), 3)

    def test_no_crossing_fails(self):
        with self.assertRaises(MeasureError):
            measure.first_crossing(self.time, [0.0] * len(self.time), 0.6, "rise")

    def test_unknown_edge_fails(self):
        with self.assertRaises(MeasureError):
            measure.crossings(self.time, self.clock, 0.6, "up")


class Bitstream(unittest.TestCase):
    def setUp(self):
        self.time = grid(500e-9, 0.1e-9)
        self.clock = [1.2 if (t % 50e-9) < 25e-9 else 0.0 for t in self.time]
        # one, one, one, zero: data changes at the rising edge and is read at the falling one
        self.data = [1.2 if int(t // 50e-9) % 4 != 3 else 0.0 for t in self.time]

    def test_known_mean(self):
        bits = measure.sample_bits(self.time, self.clock, self.data, 0.6, "fall", 0.0, 8)
        self.assertEqual(bits, [1, 1, 1, -1, 1, 1, 1, -1])
        self.assertAlmostEqual(measure.mean_error_pct(bits, 0.3), 20.0)
        self.assertAlmostEqual(measure.mean_error_pct(bits, 0.5), 0.0)
        self.assertAlmostEqual(measure.mean_error_pct(bits, -0.5), 100.0)

    def test_one_cycle_shift_shows(self):
        first = measure.sample_bits(self.time, self.clock, self.data, 0.6, "fall", 0.0, 3)
        shifted = measure.sample_bits(self.time, self.clock, self.data, 0.6, "fall", 50e-9, 3)
        self.assertNotEqual(first, shifted)

    def test_mean_difference_known_answer(self):
        bits = [1, 1, 1, -1] * 8          # mean 0.5
        reference = [1, -1] * 16          # mean 0
        self.assertAlmostEqual(measure.mean_difference_pct(bits, reference), 50.0)
        self.assertAlmostEqual(measure.mean_difference_pct(reference, bits), 50.0)

    def test_mean_difference_sign_and_scale(self):
        bits = [-1, -1, -1, 1] * 8        # mean -0.5
        reference = [1, 1, 1, -1] * 8     # mean 0.5
        self.assertAlmostEqual(measure.mean_difference_pct(bits, reference), 100.0)

    def test_mean_difference_unequal_or_bad_fails(self):
        with self.assertRaises(MeasureError):
            measure.mean_difference_pct([1, -1], [1, -1, 1])
        with self.assertRaises(MeasureError):
            measure.mean_difference_pct([1, 0], [1, -1])
        with self.assertRaises(MeasureError):
            measure.mean_difference_pct([], [])

    def test_too_few_edges_fails(self):
        with self.assertRaises(MeasureError):
            measure.sample_bits(self.time, self.clock, self.data, 0.6, "fall", 0.0, 20)

    def test_bad_bits_fail(self):
        with self.assertRaises(MeasureError):
            measure.mean_error_pct([], 0.3)
        with self.assertRaises(MeasureError):
            measure.mean_error_pct([1, 0, 1], 0.3)


class Power(unittest.TestCase):
    def test_constant_source(self):
        time = grid(1e-6, 1e-9)
        charge = [-1e-3 * t for t in time]  # 1 mA out of the positive terminal
        power = measure.delivered_power(time, [(1.2, charge)], 0.2e-6, 0.8e-6)
        self.assertAlmostEqual(power, 1.2e-3, delta=1e-9)

    def test_sum_and_sink(self):
        time = grid(1e-6, 1e-9)
        source = [-2e-3 * t for t in time]
        sink = [0.5e-3 * t for t in time]
        power = measure.delivered_power(time, [(1.2, source), (0.3, sink)], 0.0, 1e-6)
        self.assertAlmostEqual(power, 2.4e-3 - 0.15e-3, delta=1e-9)

    def test_average_of_ramp(self):
        time = grid(1.0, 0.001)
        self.assertAlmostEqual(measure.average(time, [2 * t for t in time], 0.0, 1.0), 1.0, places=6)
        self.assertAlmostEqual(measure.average(time, [2 * t for t in time], 0.5, 1.0), 1.5, places=6)

    def test_bad_window_fails(self):
        time = grid(1e-6, 1e-9)
        with self.assertRaises(MeasureError):
            measure.delivered_power(time, [(1.2, time)], 0.8e-6, 0.2e-6)
        with self.assertRaises(MeasureError):
            measure.delivered_power(time, [(1.2, time)], 0.0, 2e-6)
        with self.assertRaises(MeasureError):
            measure.delivered_power(time, [], 0.0, 1e-6)


class Worst(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(measure.worst([52.0, 61.0], "min"), 52.0)
        self.assertEqual(measure.worst([61.0, 52.0], "min"), 52.0)
        self.assertEqual(measure.worst([3.0, -7.0], "max"), 3.0)
        self.assertEqual(measure.worst([-7.0, 3.0], "max"), 3.0)

    def test_empty_or_nan_fails(self):
        with self.assertRaises(MeasureError):
            measure.worst([], "min")
        with self.assertRaises(MeasureError):
            measure.worst([1.0, float("nan")], "min")


class ReadData(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".dat", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_reads_columns(self):
        path = self.write(" time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n")
        data = measure.read_wrdata(path, ["time", "v(b)"])
        self.assertEqual(data["v(b)"], [2.0, 4.0])
        self.assertEqual(data["time"], [0.0, 1e-9])

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            measure.read_wrdata("/nonexistent/modulator.dat", ["time"])

    def test_garbled_line_fails(self):
        with self.assertRaises(MeasureError):
            measure.read_wrdata(self.write("time v(a)\n0 1\n1e-9 nanx\n"), ["time"])
        with self.assertRaises(MeasureError):
            measure.read_wrdata(self.write("time v(a)\n0 1\n1e-9\n"), ["time"])

    def test_missing_column_fails(self):
        with self.assertRaises(MeasureError):
            measure.read_wrdata(self.write("time v(a)\n0 1\n"), ["v(b)"])


if __name__ == "__main__":
    unittest.main()


class ResonatorFit(unittest.TestCase):
    def test_known_coefficients_and_sign(self):
        import int1_settle
        cases = [(0.5, 0.01, 1), (0.25, 0.02, 0), (-0.5, -0.01, 1), (-0.25, 0.0, 0), (0.4, -0.02, 1), (-0.4, 0.01, 0)]
        rows = [(y2, y1, 0.0 if d else 1.0, 1.0 if d else 0.0) for y2, y1, d in cases]
        moves = [-1.6e-3 * y2 - 1e-4 * y1 + (-2.4e-4 if d else 2.3e-4) for y2, y1, d in cases]
        g, leak, low, high = int1_settle.least_squares(rows, moves)
        self.assertAlmostEqual(-g, 1.6e-3, delta=1e-8)
        self.assertAlmostEqual(-leak, 1e-4, delta=1e-8)
        self.assertAlmostEqual(low, 2.3e-4, delta=1e-10)
        self.assertAlmostEqual(high, -2.4e-4, delta=1e-10)

    def test_singular_fails(self):
        import int1_settle
        with self.assertRaises(MeasureError):
            int1_settle.least_squares([(0.5, 0.0, 1.0)] * 4, [0.0] * 4)
