import sys
import tempfile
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

    def test_stopped_figures_are_not_shown(self):
        run = midpoint.read_run(STOPPED.replace("teg_window_power_pct =", "teg_window_power_pct = 0"))
        self.assertEqual(midpoint.cell(run, "teg_window_power_pct", 2), "none, stopped")

    def test_missing_figure(self):
        run = midpoint.read_run(ENDED.replace("source_ok = 1\n", ""))
        self.assertFalse(run["ended"])

    def test_printed_twice(self):
        with self.assertRaises(ValueError):
            midpoint.read_run(ENDED + "source_ok = 1\n")


class Cases(unittest.TestCase):
    def test_each_condition_once(self):
        conditions = [(bench, midpoint.condition(midpoint.case_name(bench, corner, settings)
                                                  .removeprefix(bench + "_")))
                      for bench, corner, settings in midpoint.cases()]
        self.assertEqual(len(conditions), len(set(conditions)))
        self.assertEqual(len(conditions), 21)

    def test_corner_store_not_repeated(self):
        names = [midpoint.case_name(*case) for case in midpoint.cases()]
        self.assertIn("system_alone_tt_teg_voc_3.3_vdd_1.3", names)
        self.assertNotIn("system_alone_fast_teg_voc_2.4_vdd_1.3", names)
        self.assertEqual(names[-1], "system_tt_vdd_1.31")


class Collect(unittest.TestCase):
    def write(self, out, case, log=ENDED, output=""):
        bench, corner, settings = case
        name = midpoint.case_name(*case)
        # signoff names the folder with the value as a float
        folder = out / name / "spec" / bench / "".join([corner] + [f"_{key}_{float(value)}" for key, value in settings])
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(log)
        (out / f"{name}.out").write_text(output)

    def test_timed_out_run(self):
        timed_out = ("system_alone", "fast", (("teg_voc", 2.4),))
        with tempfile.TemporaryDirectory() as folder:
            out = Path(folder)
            for case in midpoint.cases():
                if case == timed_out:
                    self.write(out, case, "Circuit: * run at ff\n",
                               "system_alone fast_teg_voc_2.4: ngspice had not finished after 30 minutes; see x\n")
                else:
                    self.write(out, case)
            runs = midpoint.collect(out)
        run = runs["system_alone"][("fast", 1.3, 2.4)]
        self.assertFalse(run["ended"])
        self.assertEqual(midpoint.status(run), "not finished within 30 minutes")
        self.assertEqual(len(runs["system_alone"]), 20)
        self.assertTrue(runs["system"][("tt", 1.31, 3.0)]["ended"])

    def test_missing_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            out = Path(folder)
            self.write(out, midpoint.cases()[0])
            with self.assertRaises(FileNotFoundError):
                midpoint.collect(out)


if __name__ == "__main__":
    unittest.main()
