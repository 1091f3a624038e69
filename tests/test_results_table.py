import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import results_table

TABLE = """.. list-table::

   * - ``gain``
     - loop gain
     - >= 60
     - old
     - old
     - old
     - schematic
     - CI old
   * - ``droop``
     - droop
     - < 1 %
     -
     -
     - old
     - extracted
     - CI old
"""


def write_values(text):
    folder = tempfile.mkdtemp()
    path = Path(folder) / "values.csv"
    path.write_text(text)
    return path


class Units(unittest.TestCase):
    def test_unit_follows_the_figure(self):
        self.assertEqual(results_table.shown(99.8098, "%"), "99.81 %")
        self.assertEqual(results_table.shown(1.0), "1")

    def test_units_by_row(self):
        path = write_values("row,where,value,unit,netlist\ngain,tt,61,dB,schematic\nok,tt,1,,schematic\n")
        self.assertEqual(results_table.read_units(path), {"gain": "dB", "ok": ""})


class BothSides(unittest.TestCase):
    def test_two_sided_row_shows_its_spread_in_either_order(self):
        for samples in ([-3.1, 0.9], [0.9, -3.1]):
            text = results_table.fill(TABLE, {"gain": {"tt": samples}}, {"gain": "both"}, "CI new",
                                      {"gain": "mV"})
            self.assertIn("     - -3.1 to 0.9 mV\n", text)

    def test_two_sided_config(self):
        folder = Path(tempfile.mkdtemp())
        (folder / "a.toml").write_text('[[spec]]\nname = "off"\nfigure = "b.x"\nmin = -10\nmax = 5\n')
        self.assertEqual(results_table.row_sides([folder / "a.toml"]), {"off": "both"})


class Verdicts(unittest.TestCase):
    def test_verdict_marks_the_run_cell(self):
        values = {"gain": {"tt": [61.0]}, "droop": {"fast": [0.4]}}
        verdicts = {"gain": "fail", "droop": "pass"}
        text = results_table.fill(TABLE, values, {"gain": "min", "droop": "max"}, "CI new",
                                  verdicts=verdicts)
        self.assertIn("     - CI new, not met\n   * - ``droop``", text)
        self.assertTrue(text.endswith("     - CI new\n"))

    def test_judged_row_without_values_loses_old_figures(self):
        values = {"droop": {"fast": [0.4]}}
        verdicts = {"gain": "error", "droop": "pass"}
        text = results_table.fill(TABLE, values, {"gain": "min", "droop": "max"}, "CI new",
                                  verdicts=verdicts)
        self.assertNotIn("old", text.split("``droop``")[0])
        self.assertIn("     - CI new, no figure\n   * - ``droop``", text)

    def test_row_neither_judged_nor_measured_is_kept(self):
        values = {"droop": {"fast": [0.4]}}
        text = results_table.fill(TABLE, values, {"gain": "min", "droop": "max"}, "CI new",
                                  verdicts={"droop": "pass"})
        self.assertIn("     - CI old\n   * - ``droop``", text)

    def test_judged_row_missing_from_table_fails(self):
        values = {"droop": {"fast": [0.4]}}
        with self.assertRaises(ValueError):
            results_table.fill(TABLE, values, {"gain": "min", "droop": "max"}, "CI new",
                               verdicts={"droop": "pass", "offset": "error"})

    def test_report_without_spec_fails(self):
        path = write_values('{"checks": {}}')
        with self.assertRaises(KeyError):
            results_table.read_verdicts(path)

    def test_report_with_no_items_fails(self):
        path = write_values('{"checks": {"spec": {"items": []}}}')
        with self.assertRaises(ValueError):
            results_table.read_verdicts(path)


class Worst(unittest.TestCase):
    def test_min_row_takes_least_in_either_order(self):
        self.assertEqual(results_table.worst([61.0, 72.5], "min"), 61.0)
        self.assertEqual(results_table.worst([72.5, 61.0], "min"), 61.0)

    def test_max_row_takes_greatest_in_either_order(self):
        self.assertEqual(results_table.worst([0.2, 0.9], "max"), 0.9)
        self.assertEqual(results_table.worst([0.9, 0.2], "max"), 0.9)

    def test_empty_fails(self):
        with self.assertRaises(ValueError):
            results_table.worst([], "min")


class ReadValues(unittest.TestCase):
    def test_known_values_by_corner(self):
        path = write_values("row,where,value,unit,netlist\n"
                            "gain,tt,72.5,deg,configured\ngain,slow,61,deg,configured\n"
                            "droop,fast,0.012,%,configured\n")
        values = results_table.read_values(path)
        self.assertEqual(values["gain"], {"tt": [72.5], "slow": [61.0]})
        self.assertEqual(values["droop"], {"fast": [0.012]})

    def test_garbled_value_fails(self):
        path = write_values("row,where,value\ngain,tt,seventy\n")
        with self.assertRaises(ValueError):
            results_table.read_values(path)

    def test_not_a_number_fails(self):
        path = write_values("row,where,value\ngain,tt,nan\n")
        with self.assertRaises(ValueError):
            results_table.read_values(path)

    def test_unknown_corner_fails(self):
        path = write_values("row,where,value\ngain,nokit_corner,1\n")
        with self.assertRaises(ValueError):
            results_table.read_values(path)

    def test_missing_columns_fail(self):
        path = write_values("name,value\ngain,1\n")
        with self.assertRaises(ValueError):
            results_table.read_values(path)

    def test_empty_file_fails(self):
        path = write_values("row,where,value\n")
        with self.assertRaises(ValueError):
            results_table.read_values(path)


class Fill(unittest.TestCase):
    def test_cells_replaced_by_worst_at_each_corner(self):
        values = {"gain": {"tt": [80.0, 72.5], "slow": [61.0], "fast": [90.0]}, "droop": {"fast": [0.012, 0.02]}}
        text = results_table.fill(TABLE, values, {"gain": "min", "droop": "max"}, "CI new")
        lines = text.splitlines()
        self.assertEqual(lines[5:8], ["     - 72.5", "     - 61", "     - 90"])
        self.assertEqual(lines[9], "     - CI new")
        self.assertEqual(lines[13:16], ["     -", "     -", "     - 0.02"])
        self.assertEqual(lines[17], "     - CI new")

    def test_row_missing_from_table_fails(self):
        with self.assertRaises(ValueError):
            results_table.fill(TABLE, {"offset": {"tt": [1.0]}}, {"offset": "max"}, "CI new")

    def test_short_row_fails(self):
        short = "\n".join(TABLE.splitlines()[:6]) + "\n"
        with self.assertRaises(ValueError):
            results_table.fill(short, {"gain": {"tt": [1.0]}}, {"gain": "min"}, "CI new")


if __name__ == "__main__":
    unittest.main()
