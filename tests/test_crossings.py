import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import crossings

LOG = """Circuit: * run at ss, 1.1 v, 0 c, res bcs, cap bcs, hbt bcs

No. of Data Rows : 49562
teg_window_power_pct = 99.7712
source_ok = 1
Note: Simulation executed from .control section
"""

STOPPED = """No. of Data Rows : 74
doAnalyses: TRAN:  Timestep too small; time = 6.61247e-03, timestep = 2.5e-19: trouble with node "xdut.xanalog.set"


tran simulation(s) aborted

Error: measure  teg_power avg(FROM-TO) : out of interval
Note: Simulation executed from .control section
"""


class Stops(unittest.TestCase):
    def test_timestep_stop(self):
        self.assertEqual(crossings.stops(STOPPED), [(6.61247e-03, "timestep too small at node xdut.xanalog.set")])
        self.assertEqual(crossings.stops(LOG), [])

    def test_stop_without_node(self):
        log = "doAnalyses: TRAN:  Timestep too small; time = 0.00314412, timestep = 1.25e-18: cause unrecorded.\n"
        self.assertEqual(crossings.stops(log), [(0.00314412, "timestep too small, no node named")])

    def test_abort_without_cause(self):
        self.assertEqual(crossings.stops("tran simulation(s) aborted\n"), [(None, "transient aborted")])

    def test_two_stops_in_order(self):
        first = "doAnalyses: TRAN:  Timestep too small; time = 2e-3, timestep = 1e-18: trouble with node \"a\"\n"
        second = "doAnalyses: TRAN:  Timestep too small; time = 1e-3, timestep = 1e-18: trouble with node \"b\"\n"
        found = crossings.stops(first + second)
        self.assertEqual(found, [(2e-3, "timestep too small at node a"), (1e-3, "timestep too small at node b")])
        self.assertEqual(crossings.stop_text(found), "stopped at 2 ms, timestep too small at node a (2 transients stopped)")

    def test_garbled_time_fails(self):
        with self.assertRaises(ValueError):
            crossings.stops("doAnalyses: TRAN:  Timestep too small; time = 6.6x-3, timestep = 2e-19: trouble\n")

    def test_missing_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(OSError):
                crossings.log_stops(Path(folder) / "run.log")

    def test_empty_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "run.log").write_text("")
            with self.assertRaises(ValueError):
                crossings.log_stops(Path(folder) / "run.log")

    def test_time_text(self):
        self.assertEqual(crossings.time_text(6.61247e-03), "6.61 ms")
        self.assertEqual(crossings.time_text(1.00247e-05), "10 us")
        self.assertEqual(crossings.time_text(0.0625), "62.5 ms")


class Options(unittest.TestCase):
    def test_default_jobs(self):
        self.assertEqual(crossings.options([]).jobs, 2)

    def test_jobs_bound(self):
        with self.assertRaises(ValueError):
            crossings.options(["--jobs", "3"])
        with self.assertRaises(ValueError):
            crossings.options(["--jobs", "0"])


if __name__ == "__main__":
    unittest.main()
