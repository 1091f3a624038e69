#!/usr/bin/env python3
import argparse
import csv
import datetime
import io
import json
import math
import re
import shutil
import subprocess
import sys
import textwrap
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "sweeps/crossings.toml"
LIMIT_FILES = ("signoff/gabtep.limits.toml", "signoff/gabtep.toml")
OUT = "build/signoff/crossings"
TREE = f"{OUT}/tree"
PAGE = "doc/crossings.rst"
CORNERS = ("slow_cold", "fast_hot_low", "ss_bcs", "ff_wcs")

BENCHES = ("system", "rect_start", "hold", "startup", "rectifier", "select", "rail", "buffer", "comparator",
           "bias")
# Runs start longest first, so that none trails at the end. Startup goes first because it runs into its
# 20 minute limit at the fast crossings.
RUN_ORDER = ("startup",) + tuple(bench for bench in BENCHES if bench != "startup")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_START = re.compile(r"^([A-Za-z_]\w*)\s*=(.*)$")
FIGURE = re.compile(rf"^\s*({NUMBER})((?:\s+(?:at|from|to|targ|trig)=\s*{NUMBER})*)\s*$")
STOP = re.compile(r"Timestep too small; time = (\S+), timestep = (\S+?):?\s+(.*)$")
NODE = re.compile(r'trouble with node "([^"]+)"')
ABORTED = re.compile(r"simulation\(s\) aborted")
ERROR = re.compile(r"^\s*Error\b.*$", re.MULTILINE)
END = "Simulation executed from .control section"
TRANSIENT_OP = "Transient op started"
# each run is one ngspice process, and the machine's share is three
MAX_JOBS = 3
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


def parse_values(text, corner):
    """Rows of one run's spec/values.csv, as {row: (value, unit, netlist)}."""
    reader = csv.reader(io.StringIO(text))
    header = next(reader, None)
    if header != VALUES_HEADER:
        raise ValueError(f"values.csv header is {header}, not {VALUES_HEADER}")
    rows = {}
    for line, fields in enumerate(reader, start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise ValueError(f"values.csv line {line} has {len(fields)} fields")
        row, where, value, unit, netlist = fields
        if where != corner:
            raise ValueError(f"values.csv line {line} is at {where}, not {corner}")
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"values.csv line {line}: {row} is '{value}', not a number") from None
        if not math.isfinite(number):
            raise ValueError(f"values.csv line {line}: {row} is {value}")
        if row in rows:
            raise ValueError(f"values.csv holds {row} twice")
        if not netlist:
            raise ValueError(f"values.csv line {line} names no netlist")
        rows[row] = (number, unit, netlist)
    return rows


def parse_figures(text):
    """Every 'name = number' line of an ngspice log, as {name: [values in order]}."""
    figures = {}
    for line in text.splitlines():
        start = FIGURE_START.match(line.strip())
        if not start:
            continue
        name, rest = start.groups()
        match = FIGURE.match(rest)
        if not match:
            raise ValueError(f"unreadable figure line '{line.strip()}'")
        value = float(match.group(1))
        if not math.isfinite(value):
            raise ValueError(f"{name} is {value}")
        figures.setdefault(name, []).append(value)
    return figures


def stops(text):
    """Where each transient of a log stopped early, as (time in s or None, cause)."""
    found = []
    lines = text.splitlines()
    for index, line in enumerate(lines):
        match = STOP.search(line)
        if match:
            node = NODE.search(match.group(3))
            cause = f"timestep too small at node {node.group(1)}" if node else "timestep too small, no node named"
            found.append((float(match.group(1)), cause))
        elif ABORTED.search(line) and not any(STOP.search(earlier) for earlier in lines[max(0, index - 3):index]):
            found.append((None, "transient aborted"))
    return found


def errors(text):
    return [line.strip() for line in ERROR.findall(text)]


def time_text(seconds):
    for scale, unit in ((1.0, "s"), (1e-3, "ms"), (1e-6, "us"), (1e-9, "ns")):
        if abs(seconds) >= scale:
            return f"{seconds / scale:.3g} {unit}"
    return f"{seconds:.3g} s"


def number_text(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}"


def limit_rows(root=ROOT):
    """Specification rows with a bound, as {figure: [row]}, in the order of the files."""
    rows = {}
    for name in LIMIT_FILES:
        with open(root / name, "rb") as handle:
            config = tomllib.load(handle)
        for row in config.get("spec", []):
            if "min" not in row and "max" not in row:
                continue
            rows.setdefault(row["figure"], []).append(dict(row, file=name))
    return rows


def series(items):
    items = list(items)
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    bounds = []
    if "min" in row:
        bounds.append(f"at least {number_text(row['min'])}{unit}")
    if "max" in row:
        bounds.append(f"at most {number_text(row['max'])}{unit}")
    qualifiers = []
    if row.get("corners"):
        qualifiers.append(series(row["corners"]))
    if row.get("samples"):
        qualifiers.append(f"{row['samples']} samples")
    if row.get("stretch"):
        qualifiers.append("stretch")
    text = " and ".join(bounds)
    return f"{text} ({', '.join(qualifiers)})" if qualifiers else text


def misses(row, value):
    """The bound that a value breaks, as text, or None."""
    qualifiers = [series(row["corners"])] if row.get("corners") else []
    if row.get("stretch"):
        qualifiers.append("stretch")
    suffix = f", {', '.join(qualifiers)}" if qualifiers else ""
    if "min" in row and value < row["min"]:
        return f"below {number_text(row['min'])}{suffix}"
    if "max" in row and value > row["max"]:
        return f"above {number_text(row['max'])}{suffix}"
    return None


def expected_rows(bench, rows):
    """Rows of the included limits that the run's values.csv must hold (samples are left out)."""
    return sorted(row["name"] for figure, group in rows.items() if figure.split(".")[0] == bench
                  for row in group if row["file"] == LIMIT_FILES[0] and not row.get("samples"))


def signoff_reason(path, bench, corner):
    """The cause that signoff gives on the first line of its output, without the log path."""
    lines = path.read_text(errors="replace").strip().splitlines()
    if not lines:
        return "no output"
    reason = lines[0].removeprefix(f"{bench} {corner}: ")
    return reason.split("; see ")[0].split(" (patience")[0]


def read_run(root, bench, corner, rows):
    """Figures and end of one run, from its folder, its values.csv and its ngspice log."""
    name = f"{bench}_{corner}"
    out = root / OUT
    run = {"figures": {}, "rows": {}, "problems": [], "stops": [], "seconds": None, "netlists": set(),
           "transient_op": False}

    record = out / f"{name}.json"
    if not record.exists():
        run["problems"].append("not run")
        return run
    result = json.loads(record.read_text())
    run["seconds"] = result["seconds"]
    if result["returncode"] != 0:
        run["problems"].append(f"signoff exit {result['returncode']}, {signoff_reason(out / f'{name}.out', bench, corner)}")

    log = out / name / "spec" / bench / corner / "run.log"
    try:
        text = log.read_text(errors="replace")
    except OSError:
        run["problems"].append("no ngspice log")
        return run
    run["stops"] = stops(text)
    run["transient_op"] = TRANSIENT_OP in text
    for line in errors(text):
        run["problems"].append(line)
    if END not in text:
        run["problems"].append("log ends before the control section")
    try:
        run["figures"] = parse_figures(text)
    except ValueError as error:
        run["problems"].append(f"log unreadable ({error})")

    try:
        values = parse_values((out / name / "spec" / "values.csv").read_text(), corner)
    except (OSError, ValueError) as error:
        run["problems"].append(f"values.csv unreadable ({error})")
        return run
    for row in expected_rows(bench, rows):
        if row not in values:
            run["problems"].append(f"values.csv has no row {row}")
    run["rows"] = {row: value for row, (value, _, _) in values.items()}
    run["netlists"] = {netlist for _, _, netlist in values.values()}
    return run


def stop_text(run):
    moment, cause = run["stops"][0]
    text = f"stopped at {time_text(moment)}, {cause}" if moment is not None else f"stopped, {cause}"
    if len(run["stops"]) > 1:
        text += f", {len(run['stops'])} transients stopped in all"
    return text


def end_text(run):
    if run["problems"] == ["not run"]:
        return "not run"
    if run["stops"]:
        return stop_text(run)
    if run["problems"]:
        more = len(run["problems"]) - 1
        return run["problems"][0] + (f", {more} more problem{'s' if more > 1 else ''}" if more else "")
    # ngspice falls back to a transient operating point silently, and the run starts from its state
    start = ", DC operating point failed and a transient one was used" if run["transient_op"] else ""
    return f"reached the end ({run['seconds']:.0f} s){start}"


def value_text(values, figure_rows, run):
    """A voided run shows why in place of its figures, which ngspice prints as zeros after a stop."""
    if run["problems"] == ["not run"]:
        return "not run"
    if run["stops"]:
        return f"none, {stop_text(run).split(', ')[0]}"
    if run["problems"]:
        return "none, see end of run"
    if not values:
        return "not printed"
    low, high = min(values), max(values)
    text = number_text(low)
    if number_text(high) != text:
        text = f"{text} to {number_text(high)} ({len(values)} values)"
    broken = []
    for row in figure_rows:
        for value in (low, high):
            miss = misses(row, value)
            if miss and miss not in broken:
                broken.append(miss)
    if broken:
        text += f" ({'; '.join(broken)})"
    return text


def table(root, runs, rows, corners):
    lines = []
    for bench in BENCHES:
        names = []
        for corner in corners:
            for name in runs[bench, corner]["figures"]:
                if name not in names:
                    names.append(name)
        for name in names:
            figure_rows = rows.get(f"{bench}.{name}", [])
            limit = ", ".join(limit_text(row) for row in figure_rows) or "none"
            cells = [value_text(runs[bench, corner]["figures"].get(name, []), figure_rows, runs[bench, corner])
                     for corner in corners]
            lines.append([bench, name, limit] + cells)
        for figure, group in rows.items():
            if figure.split(".")[0] == bench and figure.split(".")[1] not in names:
                cells = [value_text([], group, runs[bench, corner]) for corner in corners]
                lines.append([bench, figure.split(".")[1], ", ".join(limit_text(row) for row in group)] + cells)
        lines.append([bench, "end of run", "end reached"] + [end_text(runs[bench, corner]) for corner in corners])
    return lines


def corner_heading(corner):
    return (f"{corner['name']} ({corner['process']}, {number_text(corner['vdd'])} V, {number_text(corner['temp'])} C, "
            f"{corner['res']} passives)" if corner["res"] == corner["cap"] == corner["hbt"] else
            f"{corner['name']} ({corner['process']}, {corner['vdd']} V, {corner['temp']} C, res {corner['res']}, "
            f"cap {corner['cap']}, hbt {corner['hbt']})")


def netlist_text(drawn, netlists):
    recorded = f"The results name the netlist {' and '.join(netlists)}." if netlists else "No netlist was recorded."
    if not drawn:
        return f"Every block was simulated from its schematic with estimated wire loads. {recorded}"
    return (f"The drawn blocks ({series(drawn)}) were simulated from their extraction, with capacitance only, "
            f"and every other block from its schematic with estimated wire loads, as in sign-off. {recorded}")


def page(root, record, corners, command):
    # limits and corners of the commit that was run, not of the tree as it is now
    source = root / TREE if (root / TREE / LIMIT_FILES[0]).exists() else root
    rows = limit_rows(source)
    with open(source / CONFIG, "rb") as handle:
        crossing_config = tomllib.load(handle)
    defined = {corner["name"]: corner for corner in crossing_config["corner"]}
    drawn = [cell["name"] for cell in crossing_config.get("cell", []) if "layout" in cell]
    with open(source / LIMIT_FILES[1], "rb") as handle:
        left_out = [bench["name"] for bench in tomllib.load(handle).get("bench", []) if bench["name"] not in BENCHES]
    runs = {(bench, corner): read_run(root, bench, corner, rows) for bench in BENCHES for corner in corners}
    netlists = sorted(set().union(*(run["netlists"] for run in runs.values())))
    stopped = sorted({bench for (bench, _), run in runs.items() if end_text(run).split(" (")[0] != "reached the end"})

    if record["command"] == command:
        made = f"'{command}' (make crossings)"
    else:
        made = f"'{command}', from the runs of '{record['command']}' (make crossings)"
    config = "" if record["config_committed"] else " with the crossings configuration of the working tree"
    paragraphs = [
        "The sign-off corners move device process, store voltage, temperature and the passive models "
        "together. The crossings below separate them. Slow devices run with the store at 1.3 V and fast, "
        "hot devices with the store at 1.1 V, and each device process is run against the opposite resistor, "
        f"capacitor and HBT models. The crossings are defined in ``{CONFIG}``, which includes the "
        "specification's limits and runs the project's benches unchanged. They are not sign-off corners, "
        "and CI does not run them.",
        f"Every bench ran once at each crossing, in one run started on {record['date']} on a clean export of "
        f"commit {record['commit']}{config}. {netlist_text(drawn, netlists)} The seeds were fixed and no "
        "mismatch samples were drawn. The whole-circuit bench system runs from reset with the sequencer "
        "in Icarus through d_cosim. "
        + (f"The sign-off bench{'es' if len(left_out) > 1 else ''} {series(left_out)} "
           f"{'were' if len(left_out) > 1 else 'was'} not run at the crossings." if left_out else ""),
        "A limit is shown where the specification has a row on the figure, with the corners that the row "
        "names. Each value is compared with every such row, and a value that misses a bound is followed "
        "by that bound in parentheses, with the row's corners or the word stretch. A figure printed more "
        "than once is given as its least and greatest value. The line \"end of run\" of each bench says "
        "whether the run reached the end of its control section, or where and why it stopped, and names a "
        "run whose DC operating point failed, because such a run starts from a transient solution. A run "
        "that stopped or failed gives no figures, because ngspice prints zeros after a stop.",
    ]
    if stopped:
        paragraphs.append(f"The runs of {series(stopped)} did not reach the end at every crossing.")
    text = [f".. Generated by tools/crossings.py with {made}.", ".. Edit the script, not this page.", "",
            "Corner crossings", "================", ""]
    for paragraph in paragraphs:
        text += textwrap.wrap(paragraph, width=100) + [""]
    text += [".. list-table::", "   :header-rows: 1", ""]
    heading = ["Bench", "Figure", "Limit"] + [corner_heading(defined[corner]) for corner in corners]
    for line in [heading] + table(root, runs, rows, corners):
        for index, cell in enumerate(line):
            text.append(f"   {'*' if index == 0 else ' '} - {cell}".rstrip())
    return "\n".join(text) + "\n"


def simulate(root, bench, corner):
    name = f"{bench}_{corner}"
    out = root / OUT
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1",
               "--out", str(out / name)]
    started = time.monotonic()
    result = subprocess.run(command, cwd=root / TREE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    seconds = time.monotonic() - started
    (out / f"{name}.out").write_text(result.stdout)
    (out / f"{name}.json").write_text(json.dumps({"command": command, "returncode": result.returncode,
                                                  "seconds": seconds}))
    return f"{name}: exit {result.returncode}, {seconds:.0f} s"


def snapshot(root):
    """Runs go on for an hour, so they start from an export of the commit that edits in the tree can't reach."""
    tree = root / TREE
    shutil.rmtree(tree, ignore_errors=True)
    tree.mkdir(parents=True)
    archive = subprocess.run(["git", "archive", "HEAD"], cwd=root, capture_output=True, check=True).stdout
    subprocess.run(["tar", "-x", "-C", str(tree)], input=archive, check=True)
    committed = (tree / CONFIG).exists() and (tree / CONFIG).read_bytes() == (root / CONFIG).read_bytes()
    shutil.copy(root / CONFIG, tree / CONFIG)
    subprocess.run(["make", "rtl", "layout"], cwd=tree, capture_output=True, check=True)
    return committed


def options(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"runs at a time, at most {MAX_JOBS}")
    parser.add_argument("--collect", action="store_true", help="write the page from the last runs only")
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.jobs <= MAX_JOBS:
        raise ValueError(f"--jobs must be 1 to {MAX_JOBS}, not {arguments.jobs}")
    return arguments


def main():
    arguments = options()
    out = ROOT / OUT
    command = "python3 tools/crossings.py" + (" --collect" if arguments.collect else "")

    if not arguments.collect:
        out.mkdir(parents=True, exist_ok=True)
        for stale in list(out.glob("*.json")) + list(out.glob("*.out")):
            stale.unlink()
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        record = {"command": command, "date": datetime.date.today().isoformat(), "commit": commit,
                  "config_committed": snapshot(ROOT)}
        (out / "run.json").write_text(json.dumps(record))
        queue = [(bench, corner) for bench in RUN_ORDER for corner in CORNERS]
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            for line in pool.map(lambda case: simulate(ROOT, *case), queue):
                print(line, flush=True)

    record = json.loads((out / "run.json").read_text())
    (ROOT / PAGE).write_text(page(ROOT, record, CORNERS, command))
    print(f"wrote {PAGE}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError, subprocess.CalledProcessError) as error:
        print(f"crossings failed: {error}", file=sys.stderr)
        sys.exit(1)
