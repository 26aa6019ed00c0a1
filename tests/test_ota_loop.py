import math
import os
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import ota_loop  # noqa: E402
from ota_loop import LoopError  # noqa: E402

FREQUENCY = [10 * 10 ** (k / 40) for k in range(361)]


def loop(dc_gain, poles, delay=0.0):
    """Loop gain with real poles in Hz and an optional pure delay in seconds."""
    gain = []
    for f in FREQUENCY:
        value = complex(dc_gain)
        for pole in poles:
            value /= 1 + 1j * f / pole
        value *= complex(math.cos(2 * math.pi * f * delay), -math.sin(2 * math.pi * f * delay))
        gain.append(value)
    return gain


def columns(differential, common):
    table = {}
    for index in range(4):
        table[f"t{index + 1}"] = differential[index]
        table[f"tc{index + 1}"] = common[index]
    return table


def write_table(path, table):
    names = ["frequency"]
    for name in table:
        names += [name, name]
    lines = [" ".join(names)]
    for row, f in enumerate(FREQUENCY):
        values = [f]
        for gain in table.values():
            values += [gain[row].real, gain[row].imag]
        lines.append(" ".join(f"{v:.10e}" for v in values))
    Path(path).write_text("\n".join(lines) + "\n")


class Margins(unittest.TestCase):
    def test_one_pole_is_ninety_degrees(self):
        crossings = ota_loop.margins(FREQUENCY, loop(1000, [1e5]))
        self.assertEqual(len(crossings), 1)
        self.assertAlmostEqual(crossings[0][0], 1e8, delta=1e6)
        self.assertAlmostEqual(crossings[0][1], 90, delta=0.5)

    def test_two_poles_known_answer(self):
        crossings = ota_loop.margins(FREQUENCY, loop(1000, [1e5, 1e9]))
        expected = 180 - 90 - math.degrees(math.atan(crossings[0][0] / 1e9))
        self.assertAlmostEqual(crossings[0][1], expected, delta=0.5)
        self.assertGreater(crossings[0][1], 80)

    def test_unstable_three_pole_loop_is_negative(self):
        # phase near -235 deg at unity gain: a folded formula would read +55 deg
        gain = loop(1e4, [1e3, 3e5, 3e5])
        crossings = ota_loop.margins(FREQUENCY, gain)
        self.assertEqual(len(crossings), 1)
        f = crossings[0][0]
        expected = 180 - math.degrees(math.atan(f / 1e3) + 2 * math.atan(f / 3e5))
        self.assertAlmostEqual(crossings[0][1], expected, delta=0.5)
        self.assertLess(crossings[0][1], -50)

    def shaped(self, crossing_phase):
        """Gain falling through 0 dB at 1 MHz while the phase moves linearly in log f
        from 0 deg at the lowest frequency to crossing_phase at 1 MHz."""
        gain = []
        for f in FREQUENCY:
            level = 1e6 / f
            phase = math.radians(crossing_phase * math.log10(f / 10) / 5)
            gain.append(level * complex(math.cos(phase), math.sin(phase)))
        return gain

    def test_lag_known_answer(self):
        crossings = ota_loop.margins(FREQUENCY, self.shaped(-110))
        self.assertEqual(len(crossings), 1)
        self.assertAlmostEqual(crossings[0][0], 1e6, delta=1e3)
        self.assertAlmostEqual(crossings[0][1], 70, delta=0.1)

    def test_lead_known_answer(self):
        crossings = ota_loop.margins(FREQUENCY, self.shaped(30))
        self.assertAlmostEqual(crossings[0][1], 150, delta=0.1)

    def test_lead_past_180_is_negative(self):
        # 180 deg plus the phase would read 406 deg here
        crossings = ota_loop.margins(FREQUENCY, self.shaped(226))
        self.assertAlmostEqual(crossings[0][1], -46, delta=0.1)

    def test_every_crossing_counts(self):
        # gain peaks above 0 dB again near 1 GHz: three crossings, the worst one last
        base = loop(1000, [1e5])
        peak = [g * (1 + 30 / (1 + ((f - 1e9) / 1e8) ** 2)) for f, g in zip(FREQUENCY, base)]
        crossings = ota_loop.margins(FREQUENCY, peak)
        self.assertEqual(len(crossings), 3)

    def test_positive_feedback_fails(self):
        with self.assertRaises(LoopError):
            ota_loop.margins(FREQUENCY, [-g for g in loop(1000, [1e5])])

    def test_no_crossing_fails(self):
        with self.assertRaises(LoopError):
            ota_loop.margins(FREQUENCY, loop(0.5, [1e5]))


class Figures(unittest.TestCase):
    def setUp(self):
        self.good = loop(3000, [3e4, 1.5e9])
        self.poor = loop(3000, [3e4, 3e8])
        self.common = loop(10, [1e7, 5e8])

    def test_worst_copy_either_order(self):
        for place in range(4):
            differential = [self.good] * 4
            differential[place] = self.poor
            values = ota_loop.figures(FREQUENCY, columns(differential, [self.common] * 4))
            poor = min(m for _, m in ota_loop.margins(FREQUENCY, self.poor))
            self.assertAlmostEqual(values["pm_deg"], poor, places=6)

    def test_common_mode_worst_either_order(self):
        for place in (0, 3):
            common = [self.common] * 4
            common[place] = loop(10, [1e7, 5e7])
            values = ota_loop.figures(FREQUENCY, columns([self.good] * 4, common))
            worst = min(m for _, m in ota_loop.margins(FREQUENCY, loop(10, [1e7, 5e7])))
            self.assertAlmostEqual(values["cm_pm_deg"], worst, places=6)

    def test_gain_and_bandwidth(self):
        values = ota_loop.figures(FREQUENCY, columns([self.good] * 4, [self.common] * 4))
        self.assertAlmostEqual(values["dc_gain_db"], 20 * math.log10(3000), delta=0.01)
        self.assertAlmostEqual(values["gbw_mhz"], 90, delta=3)

    def test_missing_column_fails(self):
        table = columns([self.good] * 4, [self.common] * 4)
        del table["tc3"]
        with self.assertRaises(LoopError):
            ota_loop.figures(FREQUENCY, table)


class Files(unittest.TestCase):
    def test_round_trip(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "ota_loop.dat"
            table = columns([loop(1000, [1e5])] * 4, [loop(10, [1e7])] * 4)
            write_table(path, table)
            frequency, read = ota_loop.read_table(path)
            self.assertEqual(len(frequency), len(FREQUENCY))
            self.assertAlmostEqual(abs(read["t2"][0]), 1000, delta=1e-3)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "ota_loop.dat"
            path.write_text("frequency t1 t1\n1e1 3.0\n1e2 2.0 0.1\n")
            with self.assertRaises(LoopError):
                ota_loop.read_table(path)

    def test_missing_file_gives_no_figure(self):
        with tempfile.TemporaryDirectory() as folder:
            saved = os.environ.get("SIGNOFF_DIR")
            os.environ["SIGNOFF_DIR"] = folder
            try:
                self.assertEqual(ota_loop.main(), 1)
            finally:
                if saved is None:
                    del os.environ["SIGNOFF_DIR"]
                else:
                    os.environ["SIGNOFF_DIR"] = saved


if __name__ == "__main__":
    unittest.main()
