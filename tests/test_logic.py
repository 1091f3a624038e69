import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import logic

BENCH_OUTPUT = """FAIL 1063151 us open = 0, expected 1 (position 0, waiting 0, waited 63)
intervals: at once 4, on peak 7, timed out 3
checks = 827266
failures = 2
"""


class ReadCounts(unittest.TestCase):
    def test_known_answer(self):
        counts = logic.read_counts(BENCH_OUTPUT, ["failures", "checks"])
        self.assertEqual(counts, {"failures": 2, "checks": 827266})

    def test_check_lines_are_not_figures(self):
        counts = logic.read_counts("open = 1\nfailures = 0\n", ["failures"])
        self.assertEqual(counts["failures"], 0)

    def test_missing_line_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.read_counts("checks = 10\n", ["failures"])

    def test_empty_output_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.read_counts("", ["reset_unknowns"])

    def test_garbled_count_fails(self):
        for value in ("x", "-1", "1.5", ""):
            with self.assertRaises(logic.LogicError):
                logic.read_counts(f"failures = {value}\n", ["failures"])

    def test_repeated_line_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.read_counts("failures = 0\nfailures = 3\n", ["failures"])


if __name__ == "__main__":
    unittest.main()
