import json
import shutil
import sys
import tempfile
import tomllib
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import crossings

VALUES = """row,where,value,unit,netlist
teg_window_power,ss_bcs,99.7712,%,schematic
teg_window_power_stretch,ss_bcs,99.7712,%,schematic
source_choice,ss_bcs,1.0,,schematic
control_power,ss_bcs,1.02418,uW,schematic
"""

LOG = """Circuit: * run at ss, 1.1 v, 0 c, res bcs, cap bcs, hbt bcs

No. of Data Rows : 49562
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

STOPPED = """No. of Data Rows : 74
doAnalyses: TRAN:  Timestep too small; time = 6.61247e-03, timestep = 2.5e-19: trouble with node "xdut.xanalog.set"


tran simulation(s) aborted

Error: measure  teg_power avg(FROM-TO) : out of interval
 meas tran teg_power avg pteg from=7.5m to=9.5m failed!
Note: Simulation executed from .control section
"""

TIMED_OUT = """startup ss_bcs: ngspice had not finished after 20 minutes (patience = 3 triples every time-out); see build/x/run.log
row startup, not measured: 1 of 1 runs gave no value
Not a sign-off.
"""


def write_run(root, bench, corner, log=LOG, values=VALUES, returncode=0, output="Not a sign-off.\n"):
    out = Path(root) / crossings.OUT
    folder = out / f"{bench}_{corner}" / "spec"
    (folder / bench / corner).mkdir(parents=True)
    if log is not None:
        (folder / bench / corner / "run.log").write_text(log)
    if values is not None:
        (folder / "values.csv").write_text(values)
    (out / f"{bench}_{corner}.out").write_text(output)
    (out / f"{bench}_{corner}.json").write_text(json.dumps({"command": [], "returncode": returncode,
                                                            "seconds": 480.0}))


def project_copy(root):
    for name in crossings.LIMIT_FILES + (crossings.CONFIG,):
        (Path(root) / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(crossings.ROOT / name, Path(root) / name)


class Values(unittest.TestCase):
    def test_known_rows(self):
        rows = crossings.parse_values(VALUES, "ss_bcs")
        self.assertEqual(rows["teg_window_power"], (99.7712, "%", "schematic"))
        self.assertEqual(rows["source_choice"][0], 1.0)
        self.assertEqual(len(rows), 4)

    def test_header_only_is_no_rows(self):
        self.assertEqual(crossings.parse_values("row,where,value,unit,netlist\n", "ss_bcs"), {})

    def test_empty_file_fails(self):
        with self.assertRaises(ValueError):
            crossings.parse_values("", "ss_bcs")

    def test_wrong_header_fails(self):
        with self.assertRaises(ValueError):
            crossings.parse_values(VALUES.replace("row,where", "name,where"), "ss_bcs")

    def test_blank_value_fails(self):
        with self.assertRaises(ValueError):
            crossings.parse_values(VALUES.replace("99.7712,%", ",%", 1), "ss_bcs")

    def test_not_a_number_fails(self):
        for garbled in ("nan", "inf", "99.77.12", "met"):
            with self.subTest(garbled=garbled), self.assertRaises(ValueError):
                crossings.parse_values(VALUES.replace("1.02418", garbled), "ss_bcs")

    def test_short_line_fails(self):
        with self.assertRaises(ValueError):
            crossings.parse_values(VALUES.replace("1.0,,schematic", "1.0"), "ss_bcs")

    def test_other_corner_fails(self):
        with self.assertRaises(ValueError):
            crossings.parse_values(VALUES, "ff_wcs")

    def test_repeated_row_fails(self):
        with self.assertRaises(ValueError):
            crossings.parse_values(VALUES + "source_choice,ss_bcs,1.0,,schematic\n", "ss_bcs")


class Figures(unittest.TestCase):
    def test_known_figures(self):
        figures = crossings.parse_figures(LOG)
        self.assertEqual(figures["teg_power"], [1.12351e-04])
        self.assertEqual(figures["teg_low"], [1.39154])
        self.assertEqual(figures["teg_window_power_pct"], [99.7712])
        self.assertEqual(figures["latch_flips_uncaused"], [0.0])
        self.assertEqual(figures["rise"], [2.620195e-07, 2.678519e-07])
        self.assertNotIn("case", figures)
        self.assertEqual(len(figures), 6)

    def test_empty_echo_fails(self):
        with self.assertRaises(ValueError):
            crossings.parse_figures(LOG.replace("source_ok = 1", "source_ok = "))

    def test_unexpanded_variable_fails(self):
        with self.assertRaises(ValueError):
            crossings.parse_figures(LOG.replace("source_ok = 1", "source_ok = $&source_ok"))

    def test_not_a_number_fails(self):
        with self.assertRaises(ValueError):
            crossings.parse_figures(LOG.replace("99.7712", "nan"))

    def test_trailing_text_fails(self):
        with self.assertRaises(ValueError):
            crossings.parse_figures(LOG.replace("source_ok = 1", "source_ok = 1 failed"))


class Stops(unittest.TestCase):
    def test_timestep_stop(self):
        self.assertEqual(crossings.stops(STOPPED), [(6.61247e-03, "timestep too small at node xdut.xanalog.set")])
        self.assertEqual(crossings.stops(LOG), [])

    def test_stop_without_node(self):
        log = "doAnalyses: TRAN:  Timestep too small; time = 0.00314412, timestep = 1.25e-18: cause unrecorded.\n"
        self.assertEqual(crossings.stops(log), [(0.00314412, "timestep too small, no node named")])

    def test_abort_without_cause(self):
        self.assertEqual(crossings.stops("tran simulation(s) aborted\n"), [(None, "transient aborted")])

    def test_time_text(self):
        self.assertEqual(crossings.time_text(6.61247e-03), "6.61 ms")
        self.assertEqual(crossings.time_text(1.00247e-05), "10 us")
        self.assertEqual(crossings.time_text(0.0625), "62.5 ms")


class Limits(unittest.TestCase):
    def test_rows_of_both_files(self):
        rows = crossings.limit_rows()
        self.assertEqual([row["name"] for row in rows["system.teg_window_power_pct"]],
                         ["teg_window_power", "teg_window_power_stretch"])
        self.assertEqual(rows["rail.vhigh_margin_mv"][0]["min"], -10)

    def test_limit_text(self):
        self.assertEqual(crossings.limit_text({"min": 95, "unit": "%"}), "at least 95 %")
        self.assertEqual(crossings.limit_text({"max": 1, "unit": "us", "corners": ["tt"]}), "at most 1 us (tt)")
        self.assertEqual(crossings.limit_text({"min": 97, "stretch": True}), "at least 97 (stretch)")

    def test_misses(self):
        self.assertEqual(crossings.misses({"min": 95}, 94.9), "below 95")
        self.assertIsNone(crossings.misses({"min": 95}, 95.0))
        self.assertEqual(crossings.misses({"max": 8, "corners": ["slow"]}, 8.2), "above 8, slow")
        self.assertEqual(crossings.misses({"max": 0.5, "stretch": True}, 0.6), "above 0.5, stretch")


class Runs(unittest.TestCase):
    rows = {"system.teg_window_power_pct": [{"name": "teg_window_power", "min": 95,
                                              "file": crossings.LIMIT_FILES[0]}]}

    def test_complete_run(self):
        with tempfile.TemporaryDirectory() as root:
            write_run(root, "system", "ss_bcs")
            run = crossings.read_run(Path(root), "system", "ss_bcs", self.rows)
        self.assertEqual(run["problems"], [])
        self.assertEqual(run["netlists"], {"schematic"})
        self.assertEqual(crossings.end_text(run), "reached the end (480 s)")
        self.assertEqual(crossings.value_text(run["figures"]["teg_window_power_pct"],
                                              self.rows["system.teg_window_power_pct"], run), "99.77")

    def test_stopped_run(self):
        with tempfile.TemporaryDirectory() as root:
            write_run(root, "system", "ss_bcs", log=STOPPED, values="row,where,value,unit,netlist\n")
            run = crossings.read_run(Path(root), "system", "ss_bcs", self.rows)
        self.assertEqual(crossings.end_text(run), "stopped at 6.61 ms, timestep too small at node "
                         "xdut.xanalog.set")
        self.assertIn("values.csv has no row teg_window_power", run["problems"])
        self.assertEqual(crossings.value_text([0.0], self.rows["system.teg_window_power_pct"], run),
                         "none, stopped at 6.61 ms")

    def test_transient_operating_point_is_named(self):
        log = "Warning: source stepping failed\nNote: Transient op started\n" + LOG
        with tempfile.TemporaryDirectory() as root:
            write_run(root, "system", "ss_bcs", log=log)
            run = crossings.read_run(Path(root), "system", "ss_bcs", self.rows)
        self.assertEqual(crossings.end_text(run), "reached the end (480 s), DC operating point failed "
                         "and a transient one was used")

    def test_missing_values_is_no_pass(self):
        with tempfile.TemporaryDirectory() as root:
            write_run(root, "system", "ss_bcs", values=None)
            run = crossings.read_run(Path(root), "system", "ss_bcs", self.rows)
        self.assertIn("values.csv unreadable", crossings.end_text(run))

    def test_garbled_values_is_no_pass(self):
        with tempfile.TemporaryDirectory() as root:
            write_run(root, "system", "ss_bcs", values=VALUES.replace("99.7712", "x"))
            run = crossings.read_run(Path(root), "system", "ss_bcs", self.rows)
        self.assertIn("values.csv unreadable", crossings.end_text(run))

    def test_missing_log_is_no_pass(self):
        with tempfile.TemporaryDirectory() as root:
            write_run(root, "system", "ss_bcs", log=None)
            run = crossings.read_run(Path(root), "system", "ss_bcs", self.rows)
        self.assertEqual(crossings.end_text(run), "no ngspice log")
        self.assertEqual(crossings.value_text([], [], run), "none, see end of run")

    def test_cut_log_is_no_pass(self):
        with tempfile.TemporaryDirectory() as root:
            write_run(root, "system", "ss_bcs", log=LOG.split("Note:")[0])
            run = crossings.read_run(Path(root), "system", "ss_bcs", self.rows)
        self.assertEqual(crossings.end_text(run), "log ends before the control section")

    def test_failed_signoff_is_no_pass(self):
        with tempfile.TemporaryDirectory() as root:
            write_run(root, "startup", "ss_bcs", log=LOG.split("Note:")[0], returncode=1, output=TIMED_OUT)
            run = crossings.read_run(Path(root), "startup", "ss_bcs", self.rows)
        self.assertEqual(crossings.end_text(run), "signoff exit 1, ngspice had not finished after 20 minutes, "
                         "1 more problem")
        self.assertIn("log ends before the control section", run["problems"])

    def test_missing_run(self):
        with tempfile.TemporaryDirectory() as root:
            run = crossings.read_run(Path(root), "system", "ss_bcs", self.rows)
        self.assertEqual(crossings.end_text(run), "not run")
        self.assertEqual(crossings.value_text([], [], run), "not run")


class Page(unittest.TestCase):
    def test_every_cell_is_filled(self):
        with tempfile.TemporaryDirectory() as root:
            project_copy(root)
            write_run(root, "system", "ss_bcs")
            write_run(root, "system", "ff_wcs", log=STOPPED, values="row,where,value,unit,netlist\n")
            record = {"command": "python3 tools/crossings.py", "date": "2026-12-23", "commit": "0000000",
                      "config_committed": True}
            text = crossings.page(Path(root), record, crossings.CORNERS, "python3 tools/crossings.py --collect")
        self.assertTrue(text.startswith(".. Generated by tools/crossings.py"))
        self.assertIn("commit 0000000", " ".join(text.split()))
        table = text.split(".. list-table::")[1].splitlines()[3:]
        self.assertEqual(len(table) % (3 + len(crossings.CORNERS)), 0)
        for line in table:
            self.assertRegex(line, r"^   (\*| ) - \S")
        self.assertIn("stopped at 6.61 ms, timestep too small at node xdut.xanalog.set", text)
        self.assertIn("reached the end (480 s)", text)
        self.assertIn("drawn blocks (sample_hold and enable_comparator) were simulated from their extraction",
                      " ".join(text.split()))
        self.assertIn("rail_loop", text)


class Configuration(unittest.TestCase):
    def load(self, name):
        with open(crossings.ROOT / name, "rb") as handle:
            return tomllib.load(handle)

    def test_same_netlists_as_signoff(self):
        crossing, signoff = self.load(crossings.CONFIG), self.load(crossings.LIMIT_FILES[1])
        self.assertEqual(crossing["library"], signoff["library"])
        self.assertEqual(crossing.get("cell"), signoff.get("cell"))

    def test_benches_are_signoff_benches(self):
        signoff = {bench["name"]: bench for bench in self.load(crossings.LIMIT_FILES[1])["bench"]}
        benches = self.load(crossings.CONFIG)["bench"]
        for bench in benches:
            self.assertEqual(bench, signoff[bench["name"]])
        self.assertEqual(sorted(crossings.BENCHES), sorted(bench["name"] for bench in benches))

    def test_every_bench_runs_once(self):
        self.assertEqual(sorted(crossings.RUN_ORDER), sorted(crossings.BENCHES))

    def test_corners_are_defined(self):
        names = [corner["name"] for corner in self.load(crossings.CONFIG)["corner"]]
        self.assertEqual(names, list(crossings.CORNERS))


class Options(unittest.TestCase):
    def test_default_jobs(self):
        self.assertEqual(crossings.options([]).jobs, 3)

    def test_jobs_bound(self):
        for jobs in ("0", "4"):
            with self.subTest(jobs=jobs), self.assertRaises(ValueError):
                crossings.options(["--jobs", jobs])


if __name__ == "__main__":
    unittest.main()
