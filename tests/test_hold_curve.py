import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import hold_curve


def wave(droop_per_ms=-1e-6, level=0.372):
    """sample2 pulses 0.1 ms wide from 1.0025, 5.0025 and 9.0025 ms, off the 10 us grid, and a linear level."""
    lines = []
    for step in range(1101):
        time = step * 1e-5
        high = any(start <= time < start + 1e-4 for start in (1.0025e-3, 5.0025e-3, 9.0025e-3))
        hold = level + droop_per_ms * time * 1e3
        lines.append(f"{time:.6e} {hold:.9e} {time:.6e} {1.2 if high else 0.0:.3e}")
    return "\n".join(lines) + "\n"


class Window(unittest.TestCase):
    def test_known_window(self):
        times, holds, samples = hold_curve.read_wave(wave())
        start, end = hold_curve.hold_window(times, samples)
        fall = 5.10e-3 + 0.7 / 1.2 * 1e-5
        rise = 9.00e-3 + 0.5 / 1.2 * 1e-5
        self.assertAlmostEqual(start, fall + 0.2e-3, delta=1e-9)
        self.assertAlmostEqual(end, rise - 0.1e-3, delta=1e-9)

    def test_curve_follows_the_level(self):
        times, holds, samples = hold_curve.read_wave(wave(droop_per_ms=-2e-6))
        curve = hold_curve.droop_curve(times, holds, samples, step_ms=0.5)
        self.assertEqual(curve[0][0], 0.0)
        self.assertAlmostEqual(curve[1][0], 0.5)
        start_ms = 5.10 + 0.7 / 1.2 * 1e-2 + 0.2
        length_ms = 9.00 + 0.5 / 1.2 * 1e-2 - 0.1 - start_ms
        self.assertEqual(len(curve), 9)
        self.assertAlmostEqual(curve[-1][0], length_ms, places=6)
        self.assertAlmostEqual(curve[0][1], 0.372 - 2e-6 * start_ms, places=10)
        self.assertAlmostEqual(curve[-1][1] - curve[0][1], -2e-6 * length_ms, places=10)

    def test_rising_level_keeps_its_sign(self):
        times, holds, samples = hold_curve.read_wave(wave(droop_per_ms=3e-6))
        curve = hold_curve.droop_curve(times, holds, samples)
        self.assertGreater(curve[-1][1], curve[0][1])

    def test_csv_text(self):
        text = hold_curve.csv_text([(0.0, 0.372), (0.5, 0.3719995)], "origin")
        self.assertEqual(text, "# origin\ntime_ms,hold_v\n0.000,0.3720000\n0.500,0.3719995\n")


class Garbled(unittest.TestCase):
    def test_garbled_waves_fail(self):
        good = wave().splitlines()
        garbled = (
            "",
            "0 0.372 0 0\n",
            "\n".join(good[:10] + ["1e-4 0.372 0"] + good[10:]),
            "\n".join(good[:10] + ["1e-4 x 1e-4 0"] + good[10:]),
            "\n".join(good[:10] + ["1e-4 0.372 2e-4 0"] + good[10:]),
            "\n".join(good[:10] + ["0 0.372 0 0"] + good[10:]),
            "\n".join(good[:10] + ["1e-4 nan 1e-4 0"] + good[10:]),
        )
        for text in garbled:
            with self.subTest(text=text[:30]), self.assertRaises(ValueError):
                hold_curve.read_wave(text)

    def test_too_few_samples_fail(self):
        times, holds, samples = hold_curve.read_wave(wave())
        cut = times.index(next(time for time in times if time > 8e-3))
        with self.assertRaises(ValueError):
            hold_curve.hold_window(times[:cut], samples[:cut])


if __name__ == "__main__":
    unittest.main()
