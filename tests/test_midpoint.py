import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import midpoint

ENDED = """teg_window_power_pct = 99.8
midpoint_error_pct = -0.12
source_ok = 1
latch_flips_uncaused = 0
Note: Simulation executed from .control section
"""

STOPPED = """doAnalyses: TRAN:  Timestep too small; time = 0.00661, timestep = 2.5e-18: trouble with node "xdut.en"
tran simulation(s) aborted
teg_window_power_pct =
Note: Simulation executed from .control section
"""


class Condition(unittest.TestCase):
    def test_corner_store(self):
        self.assertEqual(midpoint.condition("slow_teg_voc_2.7"), ("slow", 1.1, 2.7))

    def test_store_given(self):
        self.assertEqual(midpoint.condition("fast_teg_voc_2.4_vdd_1.1"), ("fast", 1.1, 2.4))

    def test_voc_default(self):
        self.assertEqual(midpoint.condition("tt_vdd_1.31"), ("tt", 1.31, 3.0))

    def test_garbled(self):
        for name in ("typ_teg_voc_2.4", "tt", "tt_teg_voc_", "tt_temp_0"):
            with self.assertRaises(ValueError):
                midpoint.condition(name)


class ReadRun(unittest.TestCase):
    def test_ended(self):
        run = midpoint.read_run(ENDED)
        self.assertTrue(run["ended"])
        self.assertAlmostEqual(run["values"]["midpoint_error_pct"], -0.12)

    def test_stopped(self):
        run = midpoint.read_run(STOPPED)
        self.assertFalse(run["ended"])
        self.assertAlmostEqual(run["stops"][0][0], 0.00661)
        self.assertIn("stopped at 6.61 ms", midpoint.status(run))

    def test_missing_figure(self):
        run = midpoint.read_run(ENDED.replace("source_ok = 1\n", ""))
        self.assertFalse(run["ended"])

    def test_printed_twice(self):
        with self.assertRaises(ValueError):
            midpoint.read_run(ENDED + "source_ok = 1\n")


if __name__ == "__main__":
    unittest.main()
