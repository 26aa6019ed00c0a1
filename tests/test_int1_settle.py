import math
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import int1_pattern as pattern  # noqa: E402
import int1_settle  # noqa: E402
from measure import MeasureError  # noqa: E402

VREF = 0.5
VDD = 1.2


def record(tau=2e-9, gain=0.999, g=1.6e-3, tail=0.0, tail_tau=50e-9, kick=0.0, step=0.1e-9):
    """Waveforms of the int1_settle pattern from an ideal loop with a known settling.

    kick moves y1 by that share of its level from 0.2 ns before phase 2 to 1 ns into it,
    as the opening phase-1 switches do.
    """
    table = {cycle: (x, d) for cycle, x, d in pattern.pattern()}
    count = int(round(pattern.STOP / step)) + 1
    time = [index * step for index in range(count)]
    clock = [0.0] * count
    p2 = [0.0] * count
    y1 = [0.0] * count
    y2 = [0.0] * count
    level1, level2 = 0.0, 0.0
    cycles = range(pattern.CLOCK_FIRST, pattern.LONG_CYCLE + 1)
    for cycle in cycles:
        start = cycle * pattern.PERIOD + 25.3e-9
        end = pattern.STOP + 1e-9 if cycle == pattern.LONG_CYCLE else cycle * pattern.PERIOD + 49.7e-9
        x, d = table.get(cycle, (0, 0))
        v = 1 if d else -1
        ideal = 0.5 * (x - v) * VREF - g * level2 if cycle in table else 0.0
        first = int(math.ceil(start / step))
        stop_index = min(count, int(math.ceil((cycle + 1) * pattern.PERIOD / step)))
        if cycle == pattern.LONG_CYCLE:
            stop_index = count
        for index in range(int(math.ceil(cycle * pattern.PERIOD / step)), first):
            clock[index] = VDD if time[index] < cycle * pattern.PERIOD + 25e-9 else 0.0
            y1[index] = level1 + (kick * level1 if time[index] > start - 0.2e-9 else 0.0)
            y2[index] = level2
        for index in range(first, stop_index):
            t = time[index] - start
            inside = time[index] < end
            p2[index] = VDD if inside else 0.0
            elapsed = min(t, end - start)
            left = (1 - tail) * math.exp(-elapsed / tau) + tail * math.exp(-elapsed / tail_tau)
            y1[index] = level1 + gain * ideal * (1 - left) + (kick * level1 if t < 1e-9 else 0.0)
            y2[index] = level2
        level1 += gain * ideal
        if cycle in table:
            level2 += 0.5 * (level1 - gain * ideal - v * VREF)
        for index in range(stop_index, count):
            y1[index] = level1
            y2[index] = level2
    half = [value / 2 for value in y1]
    return {
        "time": time,
        "v(clk)": clock,
        "v(p2)": p2,
        "v(y1p)": [0.55 + value for value in half],
        "v(y1n)": [0.55 - value for value in half],
        "v(y2p)": [0.55 + value / 2 for value in y2],
        "v(y2n)": [0.55 - value / 2 for value in y2],
    }


class Figures(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.clean, cls.clean_unsettled = int1_settle.figures(record(), VDD, VREF)
        cls.slow, cls.slow_unsettled = int1_settle.figures(record(tail=0.01), VDD, VREF)

    def test_clean_steps(self):
        self.assertAlmostEqual(self.clean["settle_ns"], 2 * math.log(200), delta=0.3)
        self.assertLess(self.clean["settle_err_430_pct"], 0.01)
        self.assertAlmostEqual(self.clean["static_gain_error_pct"], 0.1, delta=0.01)
        self.assertAlmostEqual(self.clean["step_error_pct"], 0.1, delta=0.02)
        self.assertAlmostEqual(self.clean["resonator_g"], 1.6e-3, delta=0.02e-3)
        self.assertEqual(self.clean_unsettled, [])

    def test_slow_tail_is_not_settled(self):
        # the end of phase 2 lies within 0.63% of the ideal value, 0.67% at 20 ns
        for name in ("330", "380", "430"):
            self.assertAlmostEqual(self.slow[f"settle_err_{name}_pct"], 0.675, delta=0.02)
        self.assertGreater(self.slow["settle_ns"], 20)
        self.assertTrue(self.slow_unsettled)

    def test_kick_at_phase_two_start_is_not_read(self):
        kicked, unsettled = int1_settle.figures(record(kick=-0.01), VDD, VREF)
        self.assertLess(kicked["settle_err_430_pct"], 0.01)
        self.assertAlmostEqual(kicked["step_error_pct"], 0.1, delta=0.02)
        self.assertAlmostEqual(kicked["static_gain_error_pct"], 0.1, delta=0.01)
        self.assertAlmostEqual(kicked["resonator_g"], 1.6e-3, delta=0.02e-3)
        self.assertEqual(unsettled, [])

    def test_missing_clock_fails(self):
        wave = record()
        wave["v(clk)"] = [0.0] * len(wave["time"])
        with self.assertRaises(MeasureError):
            int1_settle.figures(wave, VDD, VREF)

    def test_missing_long_phase_fails(self):
        wave = record()
        cut = int(len(wave["time"]) * 0.97)
        short = {name: values[:cut] for name, values in wave.items()}
        with self.assertRaises(MeasureError):
            int1_settle.figures(short, VDD, VREF)


if __name__ == "__main__":
    unittest.main()
