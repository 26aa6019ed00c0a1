import math
import os
import sys
import tempfile
import unittest
from pathlib import Path

import numpy

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "model"))
sys.path.insert(0, str(HERE.parent / "bench"))
import agreement  # noqa: E402
import analysis  # noqa: E402
import model as bench  # noqa: E402
from analysis import AnalysisError  # noqa: E402

POINTS = 2 ** 16
BAND_BIN = 512


def tone_with_noise(tone_bin, amplitude, sigma, seed=7):
    n = numpy.arange(POINTS)
    noise = numpy.random.default_rng(seed).normal(0.0, sigma, POINTS)
    return amplitude * numpy.sin(2 * math.pi * tone_bin * n / POINTS + 0.3) + noise


def expected_snr(amplitude, sigma, tone_bin, lobe=4, skip=5):
    bins = BAND_BIN - skip + 1 - (2 * lobe + 1)
    return 10 * math.log10((amplitude ** 2 / 2) / (sigma ** 2 * bins / (POINTS / 2)))


class Spectrum(unittest.TestCase):
    def test_known_snr(self):
        sigma = 2e-3
        measured = analysis.sndr_db(tone_with_noise(103, 0.5, sigma), 103, BAND_BIN)
        self.assertAlmostEqual(measured, expected_snr(0.5, sigma, 103), delta=0.5)

    def test_double_noise_power_costs_3_db(self):
        quiet = analysis.sndr_db(tone_with_noise(103, 0.5, 2e-3), 103, BAND_BIN)
        loud = analysis.sndr_db(tone_with_noise(103, 0.5, 2e-3 * math.sqrt(2)), 103, BAND_BIN)
        self.assertAlmostEqual(quiet - loud, 10 * math.log10(2), delta=0.15)

    def test_window_holds_leakage_of_an_off_bin_tone(self):
        # A tone between bins leaks far into the band through any window weaker
        # than Blackman-Harris, and the SNDR would collapse.
        n = numpy.arange(POINTS)
        sigma = 1e-3
        samples = 0.5 * numpy.sin(2 * math.pi * 103.4 * n / POINTS)
        samples += numpy.random.default_rng(3).normal(0.0, sigma, POINTS)
        measured = analysis.sndr_db(samples, 103, BAND_BIN)
        self.assertAlmostEqual(measured, expected_snr(0.5, sigma, 103), delta=0.5)

    def test_tone_outside_band_fails(self):
        with self.assertRaises(AnalysisError):
            analysis.sndr_db(tone_with_noise(600, 0.5, 1e-3), 600, BAND_BIN)

    def test_short_record_fails(self):
        with self.assertRaises(AnalysisError):
            analysis.sndr_db([1.0, -1.0] * 1000, 103, BAND_BIN)


class Worst(unittest.TestCase):
    def test_lowest_in_both_orders(self):
        self.assertEqual(analysis.worst({"61": 73.1, "103": 72.4, "151": 74.0}), ("103", 72.4))
        self.assertEqual(analysis.worst({"151": 74.0, "103": 72.4, "61": 73.1}), ("103", 72.4))
        self.assertEqual(analysis.worst({"61": 71.0, "151": 74.0}), ("61", 71.0))
        self.assertEqual(analysis.worst({"151": 74.0, "61": 71.0}), ("61", 71.0))

    def test_nan_fails(self):
        with self.assertRaises(AnalysisError):
            analysis.worst({"61": float("nan"), "103": 72.0})


class Files(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def test_header_loses_only_cshunt(self):
        header = self.path / "header.spice"
        header.write_text(".lib models.lib mos_ff\n.option seed=1 reltol=1e-4 method=gear cshunt=1e-15\n"
                          ".temp 85\n.param cshunt_note=1\n")
        text = bench.header_without_cshunt(header, self.path).read_text()
        self.assertIn(".option seed=1 reltol=1e-4 method=gear\n", text)
        self.assertNotIn("cshunt=1e-15", text)
        self.assertIn(".temp 85", text)
        self.assertIn(".param cshunt_note=1", text)

    def test_missing_header_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.header_without_cshunt(self.path / "absent.spice", self.path)

    def test_missing_table_fails(self):
        with self.assertRaises(AnalysisError):
            analysis.read_table(self.path / "absent.dat")

    def test_garbled_table_fails(self):
        table = self.path / "garbled.dat"
        table.write_text(" frequency onoise_spectrum\n 1e3 2e-8\n 2e3 nonsense\n 3e3 1e-8\n")
        with self.assertRaises(AnalysisError):
            analysis.read_table(table)
        table.write_text(" frequency onoise_spectrum\n 1e3 2e-8\n 2e3\n 3e3 1e-8\n")
        with self.assertRaises(AnalysisError):
            analysis.read_table(table)

    def test_missing_noise_file_stops_the_bench(self):
        with self.assertRaises(AnalysisError):
            bench.noise_terms(self.path / "absent.dat", self.path / "absent_too.dat", 0.5)

    def test_garbled_bits_fail(self):
        bits = self.path / "bits.txt"
        bits.write_text("1\n-1\n0\n1\n")
        with self.assertRaises(AnalysisError):
            analysis.read_bits(bits, 4)
        bits.write_text("1\n-1\n")
        with self.assertRaises(AnalysisError):
            analysis.read_bits(bits, 4)

    def test_missing_deck_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.write_deck(self.path / "absent.sp", self.path, self.path / "h", self.path / "n")


class Resonator(unittest.TestCase):
    def record(self, g, offset, path, vref=0.5, vdd=1.2):
        """A first-integrator record with y2 at +1 then -1, as the resonator deck makes it."""
        period = bench.PERIOD
        time = numpy.arange(0.0, 2000e-9 + 1e-13, 0.1e-9)
        phase = numpy.mod(time, period)
        clock = numpy.where(phase < period / 2, vdd, 0.0)
        swap = 1587.5e-9
        y2 = numpy.where(time < swap, 1.0, -1.0)
        y1 = numpy.zeros_like(time)
        level = 0.0
        for cycle in range(24, 40):
            held = 1.0 if cycle * period + 12.5e-9 < swap else -1.0
            level += offset - g * held
            y1[time >= cycle * period + 37.5e-9] = level
        with open(path, "w") as handle:
            handle.write(" time v(clk) v(y1p) v(y1n) v(y2p) v(y2n)\n")
            for row in zip(time, clock, 0.55 + y1 * vref / 2, 0.55 - y1 * vref / 2,
                           0.55 + y2 * vref / 2, 0.55 - y2 * vref / 2):
                handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")

    def test_fit_sign(self):
        y2 = numpy.array([1.0] * 6 + [-1.0] * 6)
        g, offset = analysis.fit_resonator(2e-5 + 1.2e-3 * y2, y2)
        self.assertAlmostEqual(g, -1.2e-3, delta=1e-9)
        self.assertAlmostEqual(offset, 2e-5, delta=1e-9)
        g, offset = analysis.fit_resonator(2e-5 - 1.6e-3 * y2, y2)
        self.assertAlmostEqual(g, 1.6e-3, delta=1e-9)

    def test_one_sign_of_y2_fails(self):
        with self.assertRaises(AnalysisError):
            analysis.fit_resonator([1e-3, 1e-3, 1e-3], [1.0, 0.5, 1.0])

    def test_negative_g_from_a_record(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "model_resonator.dat"
            self.record(-1.2e-3, 5e-5, path)
            g, offset = bench.resonator_fit(path, 1.2, 0.5)
        self.assertAlmostEqual(g, -1.2e-3, delta=2e-6)
        self.assertAlmostEqual(offset, 5e-5, delta=2e-6)

    def test_positive_g_from_a_record(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "model_resonator.dat"
            self.record(1.6e-3, -3e-5, path)
            g, _ = bench.resonator_fit(path, 1.2, 0.5)
        self.assertAlmostEqual(g, 1.6e-3, delta=2e-6)


class Settling(unittest.TestCase):
    def test_two_pole_error(self):
        # 76.3 deg of margin is a damping of 1/sqrt(2) in a two-pole loop.
        unity = 80e6
        error = analysis.settling_error(unity, 65.5, 23e-9)
        self.assertLess(error, 1e-4)
        self.assertGreater(analysis.settling_error(unity / 2, 65.5, 23e-9), error)

    def test_no_margin_fails(self):
        with self.assertRaises(AnalysisError):
            analysis.settling_error(80e6, 0.0, 23e-9)


class Loop(unittest.TestCase):
    def sndr(self, resonator):
        with tempfile.TemporaryDirectory() as folder:
            vvp = agreement.compile_model(folder, resonator=resonator)
            bits = agreement.run(vvp, POINTS, amplitude=0.5, tone_bin=103, points=POINTS,
                                 settle=bench.SETTLE_CYCLES)
        return analysis.sndr_db(bits, 103, BAND_BIN)

    def test_ideal_loops(self):
        self.assertAlmostEqual(self.sndr(1.6e-3), 73.6, delta=0.7)
        self.assertAlmostEqual(self.sndr(0.0), 70.0, delta=0.7)

    def test_dc_bitstream(self):
        bits = agreement.bitstream(0.3, 256)
        self.assertEqual(len(bits), 256)
        self.assertEqual(set(bits), {-1, 1})
        self.assertAlmostEqual(sum(bits) / 256, 0.3, delta=0.02)

    def test_unknown_parameter_fails(self):
        with self.assertRaises(agreement.ModelError):
            agreement.bitstream(0.3, 16, gain=0.5)


if __name__ == "__main__":
    unittest.main()
