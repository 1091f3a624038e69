import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import runs

LOG = """No. of Data Rows : 49562
teg_power           =  1.123510e-04 from=  7.500000e-03 to=  9.500005e-03
teg_low             =  1.391540e+00 at=  7.514314e-03
rise                =  2.620195e-07 targ=  2.030727e-05 trig=  2.004525e-05
teg_window_power_pct = 99.7712
source_ok = 1
latch_flips_uncaused = 0
case 5 teg 3.3 peg 3.2 gap_mv 14.7 cmp_min 0.001 cmp_max 1.1 right 1
  .option method=gear reltol=1e-3
rise                =  2.678519e-07 targ=  2.031312e-05 trig=  2.004527e-05
Note: Simulation executed from .control section
"""


class Figures(unittest.TestCase):
    def test_known_figures(self):
        figures = runs.parse_figures(LOG)
        self.assertEqual(figures["teg_power"], [1.12351e-04])
        self.assertEqual(figures["teg_low"], [1.39154])
        self.assertEqual(figures["teg_window_power_pct"], [99.7712])
        self.assertEqual(figures["latch_flips_uncaused"], [0.0])
        self.assertEqual(figures["rise"], [2.620195e-07, 2.678519e-07])
        self.assertNotIn("case", figures)
        self.assertEqual(len(figures), 6)

    def test_empty_echo_fails(self):
        with self.assertRaises(ValueError):
            runs.parse_figures(LOG.replace("source_ok = 1", "source_ok = "))

    def test_unexpanded_variable_fails(self):
        with self.assertRaises(ValueError):
            runs.parse_figures(LOG.replace("source_ok = 1", "source_ok = $&source_ok"))

    def test_not_a_number_fails(self):
        with self.assertRaises(ValueError):
            runs.parse_figures(LOG.replace("99.7712", "nan"))

    def test_trailing_text_fails(self):
        with self.assertRaises(ValueError):
            runs.parse_figures(LOG.replace("source_ok = 1", "source_ok = 1 failed"))


if __name__ == "__main__":
    unittest.main()
