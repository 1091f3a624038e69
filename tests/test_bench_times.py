import os
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import bench_times


class RunTimes(unittest.TestCase):
    def make_run(self, root, name, start, end, log_name="run.log"):
        folder = Path(root) / name
        folder.mkdir(parents=True)
        command = folder / (log_name + ".cmd")
        log = folder / log_name
        command.write_text("cd . && ngspice -b run.sp\n")
        log.write_text("done\n")
        os.utime(command, (start, start))
        os.utime(log, (end, end))

    def test_known_durations_in_both_orders(self):
        with tempfile.TemporaryDirectory() as root:
            self.make_run(root, "spec/system/tt", 1000.0, 1600.0)
            self.make_run(root, "spec/bias/tt", 1000.0, 1030.0)
            times = dict(bench_times.run_times(root))
        self.assertAlmostEqual(times["spec/system/tt"], 600.0, places=3)
        self.assertAlmostEqual(times["spec/bias/tt"], 30.0, places=3)

    def test_command_bench_is_timed(self):
        with tempfile.TemporaryDirectory() as root:
            self.make_run(root, "spec/trim/tt", 1000.0, 1300.0, "command.log")
            self.make_run(root, "spec/bias/tt", 1000.0, 1030.0)
            times = dict(bench_times.run_times(root))
        self.assertAlmostEqual(times["spec/trim/tt"], 300.0, places=3)
        self.assertAlmostEqual(times["spec/bias/tt"], 30.0, places=3)

    def test_log_without_command_is_left_out(self):
        with tempfile.TemporaryDirectory() as root:
            folder = Path(root) / "spec" / "odd"
            folder.mkdir(parents=True)
            (folder / "run.log").write_text("no command\n")
            self.assertEqual(bench_times.run_times(root), [])

    def test_empty_folder_fails(self):
        with tempfile.TemporaryDirectory() as root:
            sys.argv = ["bench_times.py", root]
            self.assertEqual(bench_times.main(), 1)


if __name__ == "__main__":
    unittest.main()
