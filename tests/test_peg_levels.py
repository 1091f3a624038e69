import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import peg_levels

ENDED = """peg_power_pct = 97.4
peg_midpoint_error_pct = -1.25
rect_sampled_v = 3.21
source_ok = 1
turn_ons_max = 1
turn_ons_min = 1
Note: Simulation executed from .control section
"""

STOPPED = """doAnalyses: TRAN:  Timestep too small; time = 0.022962, timestep = 1.25e-18: trouble with node "xdut.xanalog.set"
tran simulation(s) aborted
peg_power_pct =
Note: Simulation executed from .control section
"""


class Condition(unittest.TestCase):
    def test_levels(self):
        self.assertEqual(peg_levels.condition("slow_peg_voc_3.3_teg_voc_2.4"), ("slow", 3.3, 2.4))
        self.assertEqual(peg_levels.condition("fast_peg_voc_2.4_teg_voc_2.0"), ("fast", 2.4, 2.0))

    def test_garbled(self):
        for name in ("typ_peg_voc_2.4_teg_voc_2.0", "tt", "tt_peg_voc_2.4", "tt_teg_voc_2.0_peg_voc_2.4"):
            with self.assertRaises(ValueError):
                peg_levels.condition(name)


class ReadRun(unittest.TestCase):
    def test_ended(self):
        run = peg_levels.read_run(ENDED, "cpu_seconds = 812.5\n")
        self.assertTrue(run["ended"])
        self.assertAlmostEqual(run["values"]["peg_power_pct"], 97.4)
        self.assertAlmostEqual(run["values"]["peg_midpoint_error_pct"], -1.25)
        self.assertAlmostEqual(run["cpu_seconds"], 812.5)

    def test_stopped(self):
        run = peg_levels.read_run(STOPPED)
        self.assertFalse(run["ended"])
        self.assertAlmostEqual(run["stops"][0][0], 0.022962)
        self.assertIn("stopped at 22.962 ms", peg_levels.status(run))
        self.assertIn("xdut.xanalog.set", peg_levels.status(run))

    def test_stopped_figures_are_not_shown(self):
        run = peg_levels.read_run(STOPPED.replace("peg_power_pct =", "peg_power_pct = 0"))
        self.assertEqual(peg_levels.cell(run, "peg_power_pct", 2), "none, stopped")

    def test_missing_figure(self):
        run = peg_levels.read_run(ENDED.replace("turn_ons_min = 1\n", ""))
        self.assertFalse(run["ended"])
        self.assertEqual(peg_levels.status(run), "ended without its figures")

    def test_printed_twice(self):
        with self.assertRaises(ValueError):
            peg_levels.read_run(ENDED + "source_ok = 1\n")

    def test_garbled_figure(self):
        with self.assertRaises(ValueError):
            peg_levels.read_run(ENDED.replace("97.4", "97.4.1"))


class Parked(unittest.TestCase):
    def test_ends_of_range(self):
        self.assertTrue(peg_levels.parked(1.1, 2.4))
        self.assertFalse(peg_levels.parked(1.3, 3.3))
        # 0.95*3.0/2 = 1.425 lies 25 mV above a 1.4 V store and 75 mV above a 1.35 V one
        self.assertTrue(peg_levels.parked(1.4, 3.0))
        self.assertFalse(peg_levels.parked(1.35, 3.0))


class Collect(unittest.TestCase):
    def write(self, out, case, log=ENDED, output="cpu_seconds = 700.0\n"):
        corner, peg, teg = case
        name = peg_levels.case_name(*case)
        # signoff names the folder with the values as floats
        folder = out / name / "spec" / peg_levels.BENCH / f"{corner}_peg_voc_{float(peg)}_teg_voc_{float(teg)}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(log)
        (out / f"{name}.out").write_text(output)

    def test_all_cases(self):
        with tempfile.TemporaryDirectory() as folder:
            out = Path(folder)
            for case in peg_levels.cases():
                self.write(out, case, STOPPED if case == ("slow", 3.3, 2.4) else ENDED)
            runs = peg_levels.collect(out)
            text = peg_levels.page(runs, "'make peg_levels' of a test")
        self.assertEqual(len(runs), 6)
        self.assertFalse(runs[("slow", 3.3, 2.4)]["ended"])
        self.assertTrue(runs[("fast", 2.4, 2.0)]["ended"])
        self.assertIn("Of the 6 cases, 6 ran and 5 reached their end.", text.replace("\n", " "))
        self.assertIn("stopped at 22.962 ms", text)

    def test_timed_out_run(self):
        with tempfile.TemporaryDirectory() as folder:
            out = Path(folder)
            for case in peg_levels.cases():
                if case == ("fast", 2.4, 2.0):
                    self.write(out, case, "Circuit: * run at ff\n",
                               "peg_track fast: ngspice had not finished after 30 minutes; see x\n")
                else:
                    self.write(out, case)
            runs = peg_levels.collect(out)
        run = runs[("fast", 2.4, 2.0)]
        self.assertFalse(run["ended"])
        self.assertEqual(peg_levels.status(run), "not finished within 30 minutes")
        self.assertIsNone(run["cpu_seconds"])

    def test_missing_run_is_listed(self):
        with tempfile.TemporaryDirectory() as folder:
            out = Path(folder)
            self.write(out, peg_levels.cases()[0])
            runs = peg_levels.collect(out)
            text = peg_levels.page(runs, "'make peg_levels' of a test")
        self.assertTrue(runs[peg_levels.cases()[0]]["ended"])
        self.assertIsNone(runs[("fast", 2.4, 2.0)])
        self.assertEqual(text.count("not run"), 5)
        self.assertIn("Of the 6 cases, 1 ran and 1 reached their end.", text.replace("\n", " "))

    def test_missing_folder_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(FileNotFoundError):
                peg_levels.collect(Path(folder) / "none")

    def test_foreign_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            out = Path(folder)
            self.write(out, ("tt", 3.0, 2.6))
            with self.assertRaises(ValueError):
                peg_levels.collect(out)


if __name__ == "__main__":
    unittest.main()
