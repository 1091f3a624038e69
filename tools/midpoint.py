#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from runs import made, read_sweep_run

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "sweeps/midpoint.toml"
BENCH = "system_alone"
OUT = "build/signoff/midpoint"
PAGE = "doc/midpoint.rst"
CORNERS = ("tt", "slow", "fast")
VOCS = (2.4, 2.7, 3.0, 3.3)
STORES = (1.1, 1.3)
STORE_VOCS = (2.4, 3.3)
DEFAULT_VOC = 3.0
HIGH_STORE = 1.31
CORNER_STORE = {"tt": 1.2, "slow": 1.1, "fast": 1.3}
# what the runs read, for naming the tree in the page
INPUTS = ("cells", "rtl", "layout", "benches/system.sp", "benches/system_alone.sp", "benches/system_body.spice",
          "benches/generators.spice", "sweeps/midpoint.toml", "tools/midpoint.py")
RECORD = "made.txt"
LOWER = 0.95
TRACKED_MARGIN = 0.05
FIGURES = ("teg_window_power_pct", "midpoint_error_pct", "source_ok", "latch_flips_uncaused")
FOLDER = re.compile(r"^(tt|slow|fast)((?:_(?:teg_voc|vdd)_[-+.\deE]+)*)$")
SETTING = re.compile(r"_(teg_voc|vdd)_([-+.\deE]+)")


def condition(folder_name):
    """Corner, store voltage and VOC of a run folder such as tt_teg_voc_2.4_vdd_1.1."""
    match = FOLDER.match(folder_name)
    if not match or not match.group(2):
        raise ValueError(f"run folder '{folder_name}' is not CORNER[_teg_voc_V][_vdd_V]")
    corner = match.group(1)
    settings = dict(SETTING.findall(match.group(2)))
    store = float(settings.get("vdd", CORNER_STORE[corner]))
    return corner, store, float(settings.get("teg_voc", DEFAULT_VOC))


def read_run(log_text, signoff_output=""):
    """Figures of one run and where it stopped; a run without its figures and end is never a pass."""
    return read_sweep_run(log_text, signoff_output, FIGURES)


def cases():
    """Every run of the sweep as (bench, corner, settings); a store that is the corner's own is not run twice."""
    runs = [(BENCH, corner, (("teg_voc", voc),)) for corner in CORNERS for voc in VOCS]
    runs += [(BENCH, corner, (("teg_voc", voc), ("vdd", store))) for corner in CORNERS for store in STORES
             for voc in STORE_VOCS if store != CORNER_STORE[corner]]
    runs.append(("system", "tt", (("vdd", HIGH_STORE),)))
    return runs


def case_name(bench, corner, settings):
    return "_".join([bench, corner] + [f"{name}_{value:g}" for name, value in settings])


def collect(out):
    """Runs under the sweep's folder, as {bench: {(corner, store, voc): run}}."""
    runs = {}
    for log in sorted(out.glob("*/spec/*/*/run.log")):
        bench = log.parent.parent.name
        key = condition(log.parent.name)
        if key in runs.setdefault(bench, {}):
            raise ValueError(f"two runs of {bench} at {key}")
        record = out / f"{log.parents[3].name}.out"
        output = record.read_text(errors="replace") if record.exists() else ""
        runs[bench][key] = read_run(log.read_text(errors="replace"), output)
    missing = [case_name(*case) for case in cases()
               if condition(case_name(*case).removeprefix(case[0] + "_")) not in runs.get(case[0], {})]
    if missing:
        raise FileNotFoundError(f"no run log under {out} for {', '.join(missing)}")
    return runs


def cell(run, name, digits):
    # ngspice prints zeros for the measures of a stopped transient
    if run["stops"]:
        return "none, stopped"
    if run["timeout"]:
        return "none, not finished"
    if name in run["values"]:
        return f"{run['values'][name]:.{digits}f}"
    return "not printed"


def status(run):
    if run["ended"]:
        return "reached its end"
    if run["timeout"]:
        return f"not finished within {run['timeout']} minutes"
    if run["stops"]:
        time, cause = run["stops"][0]
        where = f"at {time * 1e3:.3g} ms" if time is not None else ""
        return f"stopped {where}, {cause}".replace("  ", " ")
    return "ended without its figures"


def parked(store, voc):
    """The TEG parks on the store where the lower threshold is not 50 mV above it."""
    return LOWER * voc / 2 < store + TRACKED_MARGIN


def rows(runs):
    lines = []
    for (corner, store, voc) in sorted(runs, key=lambda key: (CORNERS.index(key[0]), key[1], key[2])):
        run = runs[(corner, store, voc)]
        lines += [
            f"   * - {corner}",
            f"     - {store:.2f}",
            f"     - {voc:.2f}",
            f"     - {'parked' if parked(store, voc) else 'tracked'}",
            f"     - {cell(run, 'teg_window_power_pct', 2)}",
            f"     - {cell(run, 'midpoint_error_pct', 2)}",
            f"     - {cell(run, 'source_ok', 0)}",
            f"     - {cell(run, 'latch_flips_uncaused', 0)}",
            f"     - {status(run)}",
        ]
    return lines


HEADER = [
    ".. list-table::",
    "   :header-rows: 1",
    "",
    "   * - Corner",
    "     - Store (V)",
    "     - VOC (V)",
    "     - TEG",
    "     - Window power (%)",
    "     - Midpoint error (%)",
    "     - Source ok",
    "     - Uncaused latch flips",
    "     - Run",
]


def summary(runs):
    ended = {kind: [run["ended"] for (corner, store, voc), run in runs.items() if parked(store, voc) == kind]
             for kind in (False, True)}
    return (f"Of the runs with the TEG in its tracked range, {sum(ended[False])} of {len(ended[False])} reached "
            f"their end. Of the runs with the TEG parked, {sum(ended[True])} of {len(ended[True])} did.")


def page(runs, high, made):
    stores = ", ".join(f"{corner} {store:g} V" for corner, store in CORNER_STORE.items())
    paragraphs = [
        "The whole front end runs from reset with the TEG alone (the ``system_alone`` bench), and the figures "
        "come from its tracking window from 7.0 to 9.0 ms. Each corner runs at its own store voltage "
        f"({stores}) over VOC from 2.4 to 3.3 V, and at the other ends of the store range with VOC at 2.4 and "
        "3.3 V.",
        f"The TEG is tracked while the lower threshold ({LOWER:g} VOC/2) lies at least {TRACKED_MARGIN * 1e3:.0f} mV "
        "above the store. Closer to the store the switch cannot pull the TEG down to the threshold, and the TEG "
        "parks just above the store, so the midpoint error there follows the store and not the trim. The "
        "column TEG says which case a run is in. " + summary(runs),
        "A run that stopped on \"timestep too small\", or that did not finish within the bench's 30 minutes, "
        "gives no figures, and its last column says which. An uncaused latch flip is an edge of the enable latch "
        "in the window with no edge of either enable comparator in the 5 us before.",
        f"The figures come from {made}, with the sample-and-hold and the enable comparators extracted from their "
        "layouts and every other block schematic with estimated wire loads.",
    ]
    lines = [
        ".. Generated by tools/midpoint.py ('make midpoint_sweep'). Edit the script and regenerate.",
        "",
        "Midpoint and window power against VOC",
        "=====================================",
        "",
    ]
    for paragraph in paragraphs:
        lines += textwrap.wrap(paragraph, width=100) + [""]
    lines += HEADER + rows(runs)
    lines += ["", "Store above its range", "---------------------", ""]
    lines += textwrap.wrap(
        f"The ``system`` bench, with the PEG at 2.6 V beside the TEG, is started with the store at {HIGH_STORE} V, "
        "above the range that the system load must hold. The front end has no store-high stop, so the switch "
        "keeps charging the store while the TEG is tracked.", width=100) + [""]
    lines += HEADER + rows(high)
    return "\n".join(lines) + "\n"


def simulate(root, case):
    name = case_name(*case)
    bench, corner, settings = case
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1",
               "--out", str(root / OUT / name)]
    for setting, value in settings:
        command += ["--at", f"{setting}={value:g}"]
    started = time.monotonic()
    result = subprocess.run(command, cwd=root, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (root / OUT / f"{name}.out").write_text(result.stdout)
    return f"{name}: exit {result.returncode}, {time.monotonic() - started:.0f} s"


def finished(root, case):
    """A run already made: its signoff output is kept and its log reached an end, a stop or a time-out."""
    name = case_name(*case)
    record = root / OUT / f"{name}.out"
    logs = list((root / OUT / name).glob("spec/*/*/run.log"))
    if not record.exists() or len(logs) != 1:
        return False
    run = read_run(logs[0].read_text(errors="replace"), record.read_text(errors="replace"))
    return run["ended"] or bool(run["stops"]) or bool(run["timeout"])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=3, help="runs at a time, one ngspice process each")
    parser.add_argument("--collect", action="store_true", help="write the page from runs already made")
    parser.add_argument("--resume", action="store_true", help="keep the runs already made and run the rest")
    arguments = parser.parse_args()
    if arguments.jobs < 1:
        raise ValueError("--jobs must be at least 1")
    if not arguments.collect:
        (ROOT / OUT).mkdir(parents=True, exist_ok=True)
        command = "python3 tools/midpoint.py --resume" if arguments.resume else "make midpoint_sweep"
        # the page names every session that made its runs, each with the tree as it was at its start
        record = ROOT / OUT / RECORD
        earlier = record.read_text() if arguments.resume and record.exists() else ""
        record.write_text(earlier + made(command, INPUTS) + "\n")
        queue = [case for case in cases() if not (arguments.resume and finished(ROOT, case))]
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            for line in pool.map(lambda case: simulate(ROOT, case), queue):
                print(line, flush=True)
    runs = collect(ROOT / OUT)
    alone, high = runs.get(BENCH, {}), runs.get("system", {})
    sessions = (ROOT / OUT / RECORD).read_text().splitlines()
    (ROOT / PAGE).write_text(page(alone, high, " and ".join(sessions)))
    stopped = [key for key, run in list(alone.items()) + list(high.items()) if not run["ended"]]
    print(f"{len(alone) + len(high)} runs, {len(stopped)} did not reach their end; table in {PAGE}")
    return 1 if stopped else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, subprocess.CalledProcessError) as error:
        print(f"midpoint sweep failed: {error}", file=sys.stderr)
        sys.exit(1)
