import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import datasheet_plots
from datasheet_plots import PEG_AMPLITUDE, VOC_SWEEP, read_midpoint_table, read_records

VOC_TEXT = """corner,voc_v,midpoint_error_pct,window_power_pct,period_power_pct,parked
tt,3.0,-2.06,99.81,96.5,0
slow,2.4,-5.4,99.71,95.9,1
"""

MIDPOINT_TEXT = """Midpoint
========

.. list-table::
   :header-rows: 1

   * - Corner
     - Store (V)
     - VOC (V)
     - TEG
     - Window power (%)
     - Midpoint error (%)
     - Source ok
     - Uncaused latch flips
     - Run
   * - tt
     - 1.20
     - 3.00
     - tracked
     - 99.81
     - -2.06
     - 1
     - 0
     - reached its end
   * - tt
     - 1.10
     - 2.40
     - parked
     - none, stopped
     - none, stopped
     - none, stopped
     - none, stopped
     - stopped at 7.09 ms
   * - slow
     - 1.10
     - 2.40
     - parked
     - 99.71
     - -5.40
     - 0
     - 0
     - reached its end
   * - fast
     - 1.30
     - 2.40
     - parked
     - 99.90
     - 4.10
     - 1
     - 0
     - reached its end

Store above its range
---------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Store (V)
     - VOC (V)
     - TEG
     - Window power (%)
     - Midpoint error (%)
     - Source ok
     - Uncaused latch flips
     - Run
   * - tt
     - 1.31
     - 3.00
     - tracked
     - 99.86
     - -1.62
     - 1
     - 0
     - reached its end
"""


class Records(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write(self, text, name="records.csv"):
        path = Path(self.folder.name) / name
        path.write_text(text)
        return path

    def test_known_rows(self):
        rows = read_records(self.write(VOC_TEXT), VOC_SWEEP)
        self.assertEqual(len(rows), 2)
        self.assertEqual(rows[0]["corner"], "tt")
        self.assertAlmostEqual(rows[0]["voc_v"], 3.0)
        self.assertAlmostEqual(rows[0]["midpoint_error_pct"], -2.06)
        self.assertAlmostEqual(rows[0]["window_power_pct"], 99.81)
        self.assertAlmostEqual(rows[0]["period_power_pct"], 96.5)
        self.assertIs(rows[0]["parked"], False)
        self.assertIs(rows[1]["parked"], True)
        self.assertAlmostEqual(rows[1]["midpoint_error_pct"], -5.4)

    def test_comment_lines_skipped(self):
        rows = read_records(self.write("# made by a tool\ntime_ms,hold_v\n0,0.372\n0.5,0.3719\n"),
                           datasheet_plots.HOLD_DROOP)
        self.assertEqual([row["hold_v"] for row in rows], [0.372, 0.3719])

    def test_missing_file_fails(self):
        with self.assertRaises(ValueError):
            read_records(Path(self.folder.name) / "absent.csv", VOC_SWEEP)

    def test_garbled_files_fail(self):
        garbled = (
            "",
            "corner,voc_v\ntt,3.0\n",
            VOC_TEXT.replace("99.81", "high"),
            VOC_TEXT.replace("96.5,0", "96.5"),
            VOC_TEXT.replace("96.5,0", "96.5,maybe"),
            VOC_TEXT.replace("tt,", ",", 1),
            VOC_TEXT.replace("-2.06", "nan"),
            VOC_TEXT.splitlines()[0] + "\n",
        )
        for text in garbled:
            with self.subTest(text=text), self.assertRaises(ValueError):
                read_records(self.write(text), VOC_SWEEP)

    def test_swapped_columns_fail(self):
        text = "corner,peg_voc_v,efficiency_pct,rect_power_uw\ntt,3.0,95.0,137.0\n"
        with self.assertRaises(ValueError):
            read_records(self.write(text), PEG_AMPLITUDE)

    def test_corners_sorted_and_repeats_fail(self):
        rows = [{"corner": "tt", "voc_v": 3.3}, {"corner": "slow", "voc_v": 2.4}, {"corner": "tt", "voc_v": 2.4}]
        groups = datasheet_plots.by_corner(rows, "voc_v")
        self.assertEqual(list(groups), ["tt", "slow"])
        self.assertEqual([row["voc_v"] for row in groups["tt"]], [2.4, 3.3])
        rows.append({"corner": "tt", "voc_v": 3.3})
        with self.assertRaises(ValueError):
            datasheet_plots.by_corner(rows, "voc_v")


class Draw(unittest.TestCase):
    def test_missing_record_fails_before_drawing(self):
        with tempfile.TemporaryDirectory() as folder:
            for name in datasheet_plots.PLOTS:
                with self.subTest(name=name), self.assertRaises(ValueError):
                    datasheet_plots.draw(name, Path(folder), Path(folder) / "midpoint.rst", Path(folder), None)

    def test_unknown_plot_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(ValueError):
                datasheet_plots.draw("efficiency", Path(folder), Path(folder), Path(folder), None)


class MidpointTable(unittest.TestCase):
    def test_runs_with_figures(self):
        runs = read_midpoint_table(MIDPOINT_TEXT)
        self.assertEqual(len(runs), 2)
        self.assertEqual(runs[0], {"corner": "tt", "store_v": 1.2, "voc_v": 3.0, "parked": False,
                                   "window_power_pct": 99.81, "midpoint_error_pct": -2.06})
        self.assertEqual(runs[1]["corner"], "fast")
        self.assertIs(runs[1]["parked"], True)
        self.assertAlmostEqual(runs[1]["midpoint_error_pct"], 4.1)

    def test_recorded_sweep_reads(self):
        text = (Path(__file__).resolve().parent.parent / "doc" / "midpoint.rst").read_text()
        runs = read_midpoint_table(text)
        self.assertTrue(all(run["store_v"] in (1.1, 1.2, 1.3) for run in runs))
        self.assertTrue(all(2.4 <= run["voc_v"] <= 3.3 for run in runs))

    def test_garbled_tables_fail(self):
        garbled = (
            "no table here\n",
            MIDPOINT_TEXT.replace("     - Store (V)", "     - Store"),
            MIDPOINT_TEXT.replace("     - 99.81", "     - high"),
            MIDPOINT_TEXT.replace("     - tracked", "     - both"),
            MIDPOINT_TEXT.replace("     - -2.06\n", ""),
            MIDPOINT_TEXT.replace("   * - fast", "   *- fast"),
            MIDPOINT_TEXT.replace("     - 1\n     - 0\n     - reached its end\n   * - tt\n     - 1.10",
                                  "     - yes\n     - 0\n     - reached its end\n   * - tt\n     - 1.10"),
        )
        for text in garbled:
            with self.subTest(text=text[:40]), self.assertRaises(ValueError):
                read_midpoint_table(text)


if __name__ == "__main__":
    unittest.main()
