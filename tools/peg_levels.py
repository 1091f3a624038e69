#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from runs import made, read_sweep_run

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "sweeps/peg_levels.toml"
BENCH = "peg_track"
OUT = "build/signoff/peg_levels"
PAGE = "doc/peg_levels.rst"
CORNERS = ("tt", "slow", "fast")
CORNER_STORE = {"tt": 1.2, "slow": 1.1, "fast": 1.3}
# PEG and TEG open-circuit voltages, the TEG low enough that the PEG is chosen
LEVELS = ((3.3, 2.4), (2.4, 2.0))
INPUTS = ("cells", "rtl", "layout", "benches/peg_track.sp", "benches/peg_body.spice", "benches/peg_power.ctl",
          "benches/turn_ons.ctl", "benches/generators.spice", "sweeps/peg_levels.toml", "tools/peg_levels.py")
RECORD = "made.txt"
LOWER = 0.95
TRACKED_MARGIN = 0.05
FIGURES = ("peg_power_pct", "peg_midpoint_error_pct", "source_ok", "turn_ons_max", "turn_ons_min")
FOLDER = re.compile(r"^(tt|slow|fast)_peg_voc_([-+.\deE]+)_teg_voc_([-+.\deE]+)$")


def condition(folder_name):
    """Corner and the PEG's and TEG's VOC of a run folder such as slow_peg_voc_3.3_teg_voc_2.4."""
    match = FOLDER.match(folder_name)
    if not match:
        raise ValueError(f"run folder '{folder_name}' is not CORNER_peg_voc_V_teg_voc_V")
    return match.group(1), float(match.group(2)), float(match.group(3))


def read_run(log_text, signoff_output=""):
    """Figures of one run and where it stopped; a run without its figures and end is never a pass."""
    return read_sweep_run(log_text, signoff_output, FIGURES)


def cases():
    """Every run of the sweep, the tracked level at every corner first."""
    return [(corner, peg, teg) for peg, teg in LEVELS for corner in CORNERS]


def case_name(corner, peg, teg):
    return f"{corner}_peg_voc_{peg:g}_teg_voc_{teg:g}"


def collect(out):
    """Runs under the sweep's folder, as {(corner, peg, teg): run}, with None for a case not run."""
    runs = {case: None for case in cases()}
    for log in sorted(out.glob(f"*/spec/{BENCH}/*/run.log")):
        key = condition(log.parent.name)
        if key not in runs:
            raise ValueError(f"run at {key} is not a case of the sweep")
        if runs[key] is not None:
            raise ValueError(f"two runs at {key}")
        record = out / f"{log.parents[3].name}.out"
        output = record.read_text(errors="replace") if record.exists() else ""
        runs[key] = read_run(log.read_text(errors="replace"), output)
    if not out.is_dir():
        raise FileNotFoundError(f"no sweep folder {out}")
    return runs


def parked(store, voc):
    """rect parks on the store where the lower threshold is not 50 mV above it."""
    return LOWER * voc / 2 < store + TRACKED_MARGIN


def cell(run, name, digits):
    if run is None:
        return "none"
    # ngspice prints zeros for the measures of a stopped transient
    if run["stops"]:
        return "none, stopped"
    if run["timeout"]:
        return "none, not finished"
    if name in run["values"]:
        return f"{run['values'][name]:.{digits}f}"
    return "not printed"


def turn_ons(run):
    fewest, most = cell(run, "turn_ons_min", 0), cell(run, "turn_ons_max", 0)
    return f"{fewest} to {most}" if run and run["ended"] else fewest


def status(run):
    if run is None:
        return "not run"
    if run["ended"]:
        return "reached its end"
    if run["timeout"]:
        return f"not finished within {run['timeout']} minutes"
    if run["stops"]:
        time, cause = run["stops"][0]
        where = f"at {time * 1e3:.5g} ms" if time is not None else ""
        return f"stopped {where}, {cause}".replace("  ", " ")
    return "ended without its figures"


def rows(runs):
    lines = []
    for corner, peg, teg in cases():
        run = runs[(corner, peg, teg)]
        store = CORNER_STORE[corner]
        cpu = f"{run['cpu_seconds']:.0f}" if run and run["cpu_seconds"] is not None else "not recorded"
        lines += [
            f"   * - {corner}",
            f"     - {peg:.2f}",
            f"     - {teg:.2f}",
            f"     - {store:.2f}",
            f"     - {'parked' if parked(store, peg) else 'tracked'}",
            f"     - {cell(run, 'peg_power_pct', 2)}",
            f"     - {cell(run, 'peg_midpoint_error_pct', 2)}",
            f"     - {cell(run, 'source_ok', 0)}",
            f"     - {turn_ons(run)}",
            f"     - {cpu}",
            f"     - {status(run)}",
        ]
    return lines


HEADER = [
    ".. list-table::",
    "   :header-rows: 1",
    "",
    "   * - Corner",
    "     - PEG VOC (V)",
    "     - TEG VOC (V)",
    "     - Store (V)",
    "     - rect",
    "     - PEG power (%)",
    "     - Midpoint error (%)",
    "     - Source ok",
    "     - Turn-ons per half-cycle",
    "     - CPU (s)",
    "     - Run",
]


def page(runs, made):
    ended = sum(bool(run and run["ended"]) for run in runs.values())
    made_runs = sum(run is not None for run in runs.values())
    paragraphs = [
        "The whole front end tracks the PEG from reset in the ``peg_track`` bench, with ``rect`` stated 50 mV "
        "below the PEG's open-circuit peak and the TEG at a lower open-circuit voltage, so that the PEG is chosen. "
        "PEG power is measured over the whole PEG cycle from 12.5 to 25 ms, as the switch's draw from ``rect`` "
        "plus the change of energy on the 0.2 uF at ``rect``, and is given as a share of C*VOC^2*f. The "
        "midpoint error is the mean of ``rect`` over that cycle against VOC/2. Turn-ons are counted in two "
        "tracked half-cycles from 8.85 ms. The sign-off runs the same bench at 3.0 V.",
        f"``rect`` is tracked while the lower threshold ({LOWER:g} VOC/2) lies at least "
        f"{TRACKED_MARGIN * 1e3:.0f} mV above the store. Closer to the store the switch cannot pull ``rect`` "
        "down to the threshold, and ``rect`` parks just above the store. At 2.4 V this is the case at every "
        f"corner. Of the {len(runs)} cases, {made_runs} ran and {ended} reached their end.",
        "A run that stopped on \"timestep too small\", or that did not finish within the bench's 30 minutes, "
        "gives no figures, and its last column says which. CPU time is that of the run's signoff and ngspice "
        "processes.",
        f"The figures come from {made}, with the sample-and-hold and the enable comparators extracted from their "
        "layouts and every other block schematic with estimated wire loads.",
    ]
    lines = [
        ".. Generated by tools/peg_levels.py ('make peg_levels'). Edit the script and regenerate.",
        "",
        "PEG path at 2.4 and 3.3 V",
        "=========================",
        "",
    ]
    for paragraph in paragraphs:
        lines += textwrap.wrap(paragraph, width=100) + [""]
    lines += HEADER + rows(runs)
    return "\n".join(lines) + "\n"


def simulate(root, case):
    name = case_name(*case)
    corner, peg, teg = case
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "-j", "1", "--out", str(root / OUT / name),
               "--at", f"peg_voc={peg:g}", "--at", f"teg_voc={teg:g}"]
    record = root / OUT / f"{name}.out"
    with open(record, "w") as output:
        process = subprocess.Popen(command, cwd=root, stdout=output, stderr=subprocess.STDOUT)
        # wait4 counts the signoff process and the ngspice run that it waited for
        _, code, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(code)
    cpu = usage.ru_utime + usage.ru_stime
    with open(record, "a") as output:
        output.write(f"cpu_seconds = {cpu:.1f}\n")
    return f"{name}: exit {process.returncode}, {cpu:.0f} CPU s"


def finished(root, case):
    """A run already made: its log reached an end, a stop or a time-out."""
    name = case_name(*case)
    record = root / OUT / f"{name}.out"
    logs = list((root / OUT / name).glob(f"spec/{BENCH}/*/run.log"))
    if not record.exists() or len(logs) != 1:
        return False
    run = read_run(logs[0].read_text(errors="replace"), record.read_text(errors="replace"))
    return run["ended"] or bool(run["stops"]) or bool(run["timeout"])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2, help="runs at a time, one ngspice process each")
    parser.add_argument("--collect", action="store_true", help="write the page from runs already made")
    parser.add_argument("--resume", action="store_true", help="keep the runs already made and run the rest")
    parser.add_argument("--cases", help="run only these cases, such as slow_peg_voc_3.3_teg_voc_2.4,tt_peg_voc_2.4_teg_voc_2")
    arguments = parser.parse_args()
    if arguments.jobs < 1:
        raise ValueError("--jobs must be at least 1")
    chosen = arguments.cases.split(",") if arguments.cases else [case_name(*case) for case in cases()]
    if unknown := sorted(set(chosen) - {case_name(*case) for case in cases()}):
        raise ValueError(f"no case named {', '.join(unknown)}")
    if not arguments.collect:
        (ROOT / OUT).mkdir(parents=True, exist_ok=True)
        command = "make peg_levels" if not (arguments.resume or arguments.cases) else " ".join(
            ["python3 tools/peg_levels.py"] + (["--resume"] if arguments.resume else [])
            + ([f"--cases {arguments.cases}"] if arguments.cases else []))
        # the page names every session that made its runs, each with the tree as it was at its start
        record = ROOT / OUT / RECORD
        earlier = record.read_text() if (arguments.resume or arguments.cases) and record.exists() else ""
        record.write_text(earlier + made(command, INPUTS) + "\n")
        queue = [case for case in cases() if case_name(*case) in chosen
                 and not (arguments.resume and finished(ROOT, case))]
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            for line in pool.map(lambda case: simulate(ROOT, case), queue):
                print(line, flush=True)
    runs = collect(ROOT / OUT)
    sessions = (ROOT / OUT / RECORD).read_text().splitlines()
    (ROOT / PAGE).write_text(page(runs, " and ".join(sessions)))
    failed = [key for key, run in runs.items() if not (run and run["ended"])]
    print(f"{len(runs)} cases, {len(failed)} not run or not at their end; table in {PAGE}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, subprocess.CalledProcessError) as error:
        print(f"PEG level sweep failed: {error}", file=sys.stderr)
        sys.exit(1)
