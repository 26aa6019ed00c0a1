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

    def test_missing_noise_files_stop_the_bench(self):
        with self.assertRaises(AnalysisError):
            bench.phase2_noise(self.path / "absent.txt")
        with self.assertRaises(AnalysisError):
            bench.flicker_noise(self.path / "absent.raw")

    def test_garbled_bits_fail(self):
        bits = self.path / "bits.txt"
        bits.write_text("1\n-1\n0\n1\n")
        with self.assertRaises(AnalysisError):
            analysis.read_bits(bits, 4)
        bits.write_text("1\n-1\n")
        with self.assertRaises(AnalysisError):
            analysis.read_bits(bits, 4)

    def test_model_bits_in_order(self):
        bits = self.path / "bits.txt"
        bits.write_text("10" * 32 + "\n110\n")
        self.assertEqual(agreement.read_bits(bits, 67), [1, -1] * 32 + [1, 1, -1])

    def test_garbled_or_short_model_bits_fail(self):
        bits = self.path / "bits.txt"
        for text in ("1101\n", "11x01\n", "1 -1 1 1 -1\n", ""):
            bits.write_text(text)
            with self.assertRaises(agreement.ModelError):
                agreement.read_bits(bits, 5)
        with self.assertRaises(agreement.ModelError):
            agreement.read_bits(self.path / "absent.txt", 5)

    def test_missing_deck_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.write_deck(self.path / "absent.sp", self.path, self.path / "h", self.path / "n")


class Resonator(unittest.TestCase):
    def record(self, g, offset, path, vref=0.5, vdd=1.2):
        """A first-integrator record of the resonator cycles, y2 at +1 then -1.

        Like the simulation, it stops 1 ns after the last cycle's phase-1 sample.
        """
        rows, groups, _ = bench.cycle_table()
        period = bench.PERIOD
        last = groups["negative"][-1]
        time = numpy.arange(0.0, (last + 1) * period + bench.Y1_HELD + 1e-9 + 1e-13, 0.1e-9)
        phase = numpy.mod(time, period)
        clock = numpy.where(phase < period / 2, vdd, 0.0)
        swap = groups["negative"][0] * period - 12.5e-9
        y2 = numpy.where(time < swap, 1.0, -1.0)
        y1 = numpy.zeros_like(time)
        level = 0.0
        for cycle in range(bench.RELEASE_CYCLE, last + 1):
            held = 1.0 if cycle * period + 12.5e-9 < swap else -1.0
            level += offset - g * held
            y1[time >= cycle * period + 37.5e-9] = level
        with open(path, "w") as handle:
            handle.write(" time v(clk) v(y1p) v(y1n) v(y2p) v(y2n)\n")
            for row in zip(time, clock, 0.55 + y1 * vref / 2, 0.55 - y1 * vref / 2,
                           0.55 + y2 * vref / 2, 0.55 - y2 * vref / 2):
                handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
        return groups, [bench.RELEASE_CYCLE] + groups["positive"] + groups["negative"] + [last + 1]

    def fit(self, g, offset):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "model_resonator.dat"
            groups, cycles = self.record(g, offset, path)
            samples = bench.read_transient(path, 1.2, 0.5, cycles)
        return bench.resonator_fit(samples, groups)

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
        g, offset = self.fit(-1.2e-3, 5e-5)
        self.assertAlmostEqual(g, -1.2e-3, delta=2e-6)
        self.assertAlmostEqual(offset, 5e-5, delta=2e-6)

    def test_positive_g_from_a_record(self):
        g, _ = self.fit(1.6e-3, -3e-5)
        self.assertAlmostEqual(g, 1.6e-3, delta=2e-6)

    def test_record_cut_before_the_last_sample_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "model_resonator.dat"
            groups, cycles = self.record(1.6e-3, 0.0, path)
            lines = path.read_text().splitlines()
            path.write_text("\n".join(lines[:-20]) + "\n")
            with self.assertRaises(AnalysisError):
                bench.read_transient(path, 1.2, 0.5, cycles)


class Pattern(unittest.TestCase):
    def test_cycles_and_steps(self):
        rows, groups, steps = bench.cycle_table()
        inputs = {cycle: (x, d, y2) for cycle, x, d, y2 in rows}
        for cycle in groups["positive"] + groups["negative"]:
            x, d, _ = inputs[cycle]
            self.assertEqual(x, 1 if d else -1)
        self.assertTrue(all(inputs[cycle][2] == 1.0 for cycle in groups["positive"]))
        self.assertTrue(all(inputs[cycle][2] == -1.0 for cycle in groups["negative"]))
        for name, cycles in steps.items():
            moves = [0.5 * (inputs[c][0] - (1 if inputs[c][1] else -1)) for c in cycles]
            self.assertAlmostEqual(sum(moves), 0.0)
            self.assertAlmostEqual(abs(moves[0]) * 0.5 * 1e3, float(name), delta=1)
        self.assertIn(max(max(cycles) for cycles in steps.values()) + 1, inputs)

    def test_d_moves_in_phase_one(self):
        rows, _, _ = bench.cycle_table()
        line = [text for text in bench.pattern_lines(rows) if text.startswith("vd ")][0]
        times = [float(field[:-1]) for field in line[line.index("(") + 1:-1].split()[0::2]]
        for instant in times[2:]:
            self.assertAlmostEqual(instant % 50, 12.5, delta=0.2)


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


class NoiseSummary(unittest.TestCase):
    # Across Cs1 at ff_hot: 106 uV from the OTA and 68 uV from the switches.
    SHARES = {
        "n.xint1.xota.xinp.nsg13_lv_pmos": 0.28,
        "n.xint1.xota.xl1n.nsg13_lv_nmos": 0.11,
        "n.xint1.xota.xl2p.nsg13_lv_pmos": 0.38,
        "n.xint1.xota.xm2n.nsg13_lv_nmos": 0.17,
        "n.xint1.xota.xm3p.nsg13_lv_pmos": 0.06,
    }
    SWITCHES = {"n.xint1.xvgp.nsg13_lv_nmos": 0.6, "n.xint1.xrpp.xn.nsg13_lv_nmos": 0.4}

    def write(self, folder, total_scale=1.0, bare_value=None):
        ota, switches = 106e-6, 68e-6
        lines = []
        total = 0.0
        for name, share in self.SHARES.items():
            value = ota * math.sqrt(share)
            total += value ** 2
            # the bare entry repeats one source and must not be counted
            lines.append(f"onoise_total_{name} = {bare_value or value * 0.7:.6e}")
            lines.append(f"onoise_total_{name}_idid = {value * 0.7:.6e}")
            lines.append(f"onoise_total_{name}_flicker = 0.000000e+00")
            lines.append(f"onoise_total_{name}_flicker = {value * math.sqrt(1 - 0.49):.6e}")
        for name, share in self.SWITCHES.items():
            value = switches * math.sqrt(share)
            total += value ** 2
            lines.append(f"onoise_total_{name} = {value:.6e}")
            lines.append(f"onoise_total_{name}_idid = {value:.6e}")
        lines.append("onoise_total_n.xbias.xrs.nr1 = 0.000000e+00")
        lines.append("onoise_total_n.xbias.xrs.nr1_body thermal noise = 0.000000e+00")
        text = f"onoise_total = {math.sqrt(total) * total_scale:.6e}\nv(probe) = 1\n" + "\n".join(lines) + "\n"
        path = Path(folder) / "noise.txt"
        path.write_text(text)
        return path

    def test_split_and_referral(self):
        with tempfile.TemporaryDirectory() as folder:
            total, devices = analysis.read_noise_summary(self.write(folder))
        self.assertAlmostEqual(math.sqrt(total), math.hypot(106e-6, 68e-6), delta=0.1e-6)
        switches, ota, shares = analysis.phase2_split(devices, 64)
        self.assertAlmostEqual(switches, 8.5e-6, delta=0.02e-6)
        self.assertAlmostEqual(ota, 13.25e-6, delta=0.02e-6)
        ota_power = 106e-6 ** 2
        self.assertAlmostEqual(shares["input_pair"] / ota_power, 0.28, delta=1e-3)
        self.assertAlmostEqual(shares["first_loads"] / ota_power, 0.11, delta=1e-3)
        self.assertAlmostEqual(shares["second_stage"] / ota_power, 0.55, delta=1e-3)
        self.assertAlmostEqual(shares["output_stage"] / ota_power, 0.06, delta=1e-3)
        self.assertAlmostEqual(shares["switches"], 68e-6 ** 2, delta=1e-13)
        self.assertEqual(shares["rest"], 0.0)

    def test_total_that_disagrees_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(AnalysisError):
                analysis.read_noise_summary(self.write(folder, total_scale=1.2))

    def test_garbled_or_missing_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "noise.txt"
            path.write_text("onoise_total = 1e-4\nonoise_total_n.xint1.xvgp.nsg13_lv_nmos_idid = lots\n")
            with self.assertRaises(AnalysisError):
                analysis.read_noise_summary(path)
            path.write_text("onoise_total_n.xint1.xvgp.nsg13_lv_nmos_idid = 1e-4\n")
            with self.assertRaises(AnalysisError):
                analysis.read_noise_summary(path)
            with self.assertRaises(AnalysisError):
                analysis.read_noise_summary(Path(folder) / "absent.txt")

    def test_groups(self):
        expect = {
            "n.xint1.xota.xinp.nsg13_lv_pmos": "input_pair",
            "n.xint1.xota.xl1p.nsg13_lv_nmos": "first_loads",
            "n.xint1.xota.xm2n.nsg13_lv_nmos": "second_stage",
            "n.xint1.xota.xl2p.nsg13_lv_pmos": "second_stage",
            "n.xint1.xota.xm3n.nsg13_lv_pmos": "output_stage",
            "n.xint1.xota.xmcp.nsg13_lv_pmos": "output_stage",
            "n.xint1.xota.xmfn.nsg13_lv_nmos": "output_stage",
            "n.xint1.xota.xch1p.nsg13_lv_nmos": "chopper",
            "n.xint1.xota.xrf.nsg13_lv_nmos": "replica",
            "n.xint1.xota.xtail.nsg13_lv_pmos": "rest",
            "n.xint1.xvgn.nsg13_lv_nmos": "switches",
            "n.xint1.xcmfb.xs2ap.nsg13_lv_nmos": "switches",
            "n.xint1.xservo.xin1.nsg13_lv_nmos": "rest",
            "n.xbias.xbna.nsg13_lv_nmos": "rest",
        }
        for name, group in expect.items():
            self.assertEqual(analysis.noise_group(name), group, name)
        self.assertEqual(analysis.noise_group("n.xota.xinp.nsg13_lv_pmos", ota=("xota",), switches=()),
                         "input_pair")
        self.assertEqual(analysis.noise_group("n.xbias.xbna.nsg13_lv_nmos", ota=("xota",), switches=()),
                         "rest")


class ChoppedFlicker(unittest.TestCase):
    def setUp(self):
        self.frequency = numpy.logspace(1, 10, 9 * 200 + 1)
        self.band = 156.25e3
        self.low = 1.5e3

    def test_white_density_keeps_its_level(self):
        # m(t) squared is 1, so white noise before the chopper stays white
        density = numpy.full_like(self.frequency, 4e-18)
        power = analysis.chopped_flicker(self.frequency, density, 0 * density, 10e6, self.band, self.low)
        self.assertAlmostEqual(power / (4e-18 * 2 * self.band / 2), 1.0, delta=0.01)

    def test_flicker_folds_from_odd_harmonics(self):
        coefficient = 3.6e-11                 # 190 nV/rtHz at 1 kHz
        density = coefficient / self.frequency
        power = analysis.chopped_flicker(self.frequency, density, 0 * density, 10e6, self.band, self.low)
        expected = sum((4 / (math.pi * k)) ** 2 / 4 * coefficient
                       * math.log((k * 10e6 + self.band) / (k * 10e6 - self.band)) for k in range(1, 100, 2))
        self.assertAlmostEqual(power / expected, 1.0, delta=0.01)
        first = (4 / math.pi) ** 2 / 4 * coefficient * 2 * self.band / 10e6
        self.assertAlmostEqual(power / first, 1.0, delta=0.1)

    def test_later_devices_stay_in_band(self):
        coefficient = 1e-12
        density = coefficient / self.frequency
        power = analysis.chopped_flicker(self.frequency, 0 * density, density, 10e6, self.band, self.low)
        self.assertAlmostEqual(power / (coefficient * math.log(self.band / self.low)), 1.0, delta=0.01)

    def test_sweep_below_the_chopper_fails(self):
        frequency = numpy.logspace(1, 6, 101)
        with self.assertRaises(AnalysisError):
            analysis.chopped_flicker(frequency, 1 / frequency, 0 / frequency, 10e6, self.band, self.low)


class NoiseSpectra(unittest.TestCase):
    RAW = """Title: test
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 4
No. Points: 2
Variables:
	0	frequency	frequency grid=3
	1	onoise_n.xota.xinp.nsg13_lv_pmos_flicker	voltage-density
	2	onoise_n.xota.xinp.nsg13_lv_pmos_flicker	voltage-density
	3	onoise_spectrum	voltage-density
Values:
 0	1.0e+01
	3.0e-09
	4.0e-09
	5.0e-09
 1	1.0e+02
	0.0e+00
	1.0e-09
	1.0e-09
"""

    def test_equal_names_add_in_power(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "noise.raw"
            path.write_text(self.RAW)
            data = analysis.read_noise_spectra(path)
        self.assertAlmostEqual(data["onoise_n.xota.xinp.nsg13_lv_pmos_flicker"][0], 5e-9)
        self.assertAlmostEqual(data["onoise_n.xota.xinp.nsg13_lv_pmos_flicker"][1], 1e-9)
        self.assertEqual(list(data["frequency"]), [10.0, 100.0])

    def test_garbled_or_short_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "noise.raw"
            path.write_text(self.RAW.replace("4.0e-09", "four"))
            with self.assertRaises(AnalysisError):
                analysis.read_noise_spectra(path)
            path.write_text(self.RAW.replace("\t1.0e-09\n\t1.0e-09\n", ""))
            with self.assertRaises(AnalysisError):
                analysis.read_noise_spectra(path)
            with self.assertRaises(AnalysisError):
                analysis.read_noise_spectra(Path(folder) / "absent.raw")


class FlickerDeck(unittest.TestCase):
    def test_fold_of_a_written_deck(self):
        # output densities at a gain of 2: K/f at the input pair, K/(4f) at the second stage
        frequency = numpy.logspace(1, 10, 9 * 40 + 1)
        coefficient = 3.6e-11
        pair = 2 * numpy.sqrt(coefficient / frequency)
        second = 2 * numpy.sqrt(coefficient / 4 / frequency)
        total = numpy.sqrt(pair ** 2 + second ** 2)
        names = ["frequency", "onoise_n.xota.xinp.nsg13_lv_pmos_flicker", "onoise_n.xota.xchia.nsg13_lv_nmos_idid",
                 "onoise_n.xota.xm2p.nsg13_lv_nmos_flicker", "onoise_spectrum", "inoise_spectrum"]
        columns = [frequency, pair, 0 * frequency, second, total, total / 2]
        lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
                 f"No. Variables: {len(names)}", f"No. Points: {len(frequency)}", "Variables:"]
        lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
        lines.append("Values:")
        for point in range(len(frequency)):
            lines.append(f" {point}\t{frequency[point]:.9e}")
            lines += [f"\t{column[point]:.9e}" for column in columns[1:]]
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "model_flicker.raw"
            path.write_text("\n".join(lines) + "\n")
            result = bench.flicker_noise(path)
        band, low = bench.BAND, bench.FLICKER_LOW
        in_band = coefficient / 4 * math.log(band / low)
        folded = sum((4 / (math.pi * k)) ** 2 / 4 * coefficient * math.log((k * 10e6 + band) / (k * 10e6 - band))
                     for k in range(1, 100, 2))
        self.assertAlmostEqual(result["chopped"] ** 2 / (in_band + folded), 1.0, delta=0.02)
        self.assertAlmostEqual(result["unchopped"] ** 2 / (1.25 * coefficient * math.log(band / low)), 1.0, delta=0.02)
        self.assertEqual(result["choppers"], 1)


class SeedMean(unittest.TestCase):
    def test_mean_of_equal_records(self):
        sigma = 2e-3
        parts = [analysis.sndr_parts(tone_with_noise(103, 0.5, sigma, seed), 103, BAND_BIN)
                 for seed in range(4)]
        mean, low, high = analysis.seed_mean_db(parts)
        self.assertAlmostEqual(mean, expected_snr(0.5, sigma, 103), delta=0.3)
        self.assertLessEqual(low, mean)
        self.assertGreaterEqual(high, mean)

    def test_mean_noise_power_in_both_orders(self):
        quiet, loud = (2.0, 1e-7), (2.0, 3e-7)
        for parts in ([quiet, loud], [loud, quiet]):
            mean, low, high = analysis.seed_mean_db(parts)
            # the mean noise power is twice the quiet record's, not their mean in dB
            self.assertAlmostEqual(mean, 10 * math.log10(2.0 / 2e-7), delta=1e-9)
            self.assertAlmostEqual(low, 10 * math.log10(2.0 / 3e-7), delta=1e-9)
            self.assertAlmostEqual(high, 10 * math.log10(2.0 / 1e-7), delta=1e-9)

    def test_single_or_empty_record_fails(self):
        with self.assertRaises(AnalysisError):
            analysis.seed_mean_db([(1.0, 1e-7)])
        with self.assertRaises(AnalysisError):
            analysis.seed_mean_db([(1.0, 1e-7), (1.0, 0.0)])


class SettlingTable(unittest.TestCase):
    def test_rise_and_fall_in_both_orders(self):
        gain = 0.999
        pairs = [(0.4, 0.4 * gain - 1e-3), (-0.4, -0.4 * gain + 3e-3),
                 (-0.41, -0.41 * gain + 3e-3), (0.41, 0.41 * gain - 1e-3)]
        for order in (pairs, pairs[::-1]):
            size, rise, fall = analysis.settling_row(order, gain)
            self.assertAlmostEqual(size, 0.405, delta=1e-9)
            self.assertAlmostEqual(rise, 1e-3, delta=1e-9)
            self.assertAlmostEqual(fall, 3e-3, delta=1e-9)

    def test_overshoot_is_negative(self):
        size, rise, fall = analysis.settling_row([(0.5, 0.501), (-0.5, -0.5)], 1.0)
        self.assertAlmostEqual(rise, -1e-3, delta=1e-9)
        self.assertAlmostEqual(fall, 0.0, delta=1e-9)

    def test_wrong_sign_or_one_sign_fails(self):
        with self.assertRaises(AnalysisError):
            analysis.settling_row([(0.4, -0.4), (-0.4, -0.4)], 1.0)
        with self.assertRaises(AnalysisError):
            analysis.settling_row([(0.4, 0.4), (0.5, 0.5)], 1.0)
        with self.assertRaises(AnalysisError):
            analysis.settling_row([(0.4, float("nan")), (-0.4, -0.4)], 1.0)


class ModelInputs(unittest.TestCase):
    def sndr(self, folder, **parameters):
        vvp = agreement.compile_model(folder, **parameters)
        bits = agreement.run(vvp, POINTS, amplitude=0.5, tone_bin=103, points=POINTS,
                             settle=bench.SETTLE_CYCLES)
        return analysis.sndr_db(bits, 103, BAND_BIN)

    def test_phase_moves_the_tone(self):
        with tempfile.TemporaryDirectory() as folder:
            vvp = agreement.compile_model(folder)
            first = agreement.run(vvp, 512, amplitude=0.5, tone_bin=3, points=512)
            same = agreement.run(vvp, 512, amplitude=0.5, tone_bin=3, points=512, phase=0.0)
            turned = agreement.run(vvp, 512, amplitude=0.5, tone_bin=3, points=512, phase=math.pi)
        self.assertEqual(first, same)
        mean = numpy.mean(numpy.array(first[:256]))
        self.assertAlmostEqual(numpy.mean(numpy.array(turned[:256])), -mean, delta=0.05)

    def test_shortfall_by_sign(self):
        sizes = (0.3, 0.5, 0.7, 0.9)
        table = {f"settle_step_{index}": size for index, size in enumerate(sizes, start=1)}

        def shortfalls(kind, values):
            return {f"settle_{kind}_{index}": value for index, value in enumerate(values, start=1)}

        # 5% of rising steps alone is a nonlinearity, the same offset for both decisions is not
        lopsided = dict(table, **shortfalls("rise", [0.05 * size for size in sizes]))
        offset = dict(table, **shortfalls("rise", [2e-3] * 4), **shortfalls("fall", [-2e-3] * 4))
        with tempfile.TemporaryDirectory() as folder:
            ideal = self.sndr(folder)
            shifted = self.sndr(folder, **offset)
            distorted = self.sndr(folder, **lopsided)
        self.assertAlmostEqual(shifted, ideal, delta=1.5)
        self.assertLess(distorted, ideal - 6)

    def test_steps_out_of_order_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(agreement.ModelError):
                agreement.bitstream(0.3, 16, work=folder, settle_step_2=0.2)


if __name__ == "__main__":
    unittest.main()
