#!/usr/bin/env python3
import argparse
import csv
import datetime
import io
import json
import re
import shutil
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "sweeps/crossings.toml"
NAME = "gabtep_crossings"
OUT = "build/signoff/crossings"
TREE = f"{OUT}/tree"
REPORT = f"build/signoff/{NAME}"
PAGE = "doc/crossings.rst"
CORNERS = ("slow_cold", "fast_hot_low", "ss_bcs", "ff_wcs")
# each run is one ngspice process, and the crossings get two cores
MAX_JOBS = 2

STOP = re.compile(r"Timestep too small; time = (\S+), timestep = (\S+?):?\s+(.*)$")
NODE = re.compile(r'trouble with node "([^"]+)"')
ABORTED = re.compile(r"simulation\(s\) aborted")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
VERDICT = re.compile(r"^SIGNOFF (PASS|OPEN|PARTIAL|FAIL|ERROR)\b", re.MULTILINE)


def stops(text):
    """Where each transient of a log stopped early, as (time in s or None, cause)."""
    found = []
    lines = text.splitlines()
    for index, line in enumerate(lines):
        match = STOP.search(line)
        if match:
            try:
                moment = float(match.group(1))
            except ValueError:
                raise ValueError(f"unreadable stop line '{line.strip()}'") from None
            node = NODE.search(match.group(3))
            cause = f"timestep too small at node {node.group(1)}" if node else "timestep too small, no node named"
            found.append((moment, cause))
        elif ABORTED.search(line) and not any(STOP.search(earlier) for earlier in lines[max(0, index - 3):index]):
            found.append((None, "transient aborted"))
    return found


def log_stops(path):
    """Stops of one run's ngspice log. A missing or empty log is an error, never a clean run."""
    text = Path(path).read_text(errors="replace")
    if not text.strip():
        raise ValueError(f"{path} is empty")
    return stops(text)


def time_text(seconds):
    for scale, unit in ((1.0, "s"), (1e-3, "ms"), (1e-6, "us"), (1e-9, "ns")):
        if abs(seconds) >= scale:
            return f"{seconds / scale:.3g} {unit}"
    return f"{seconds:.3g} s"


def stop_text(found):
    moment, cause = found[0]
    text = f"stopped at {time_text(moment)}, {cause}" if moment is not None else f"stopped, {cause}"
    if len(found) > 1:
        text += f" ({len(found)} transients stopped)"
    return text


def series(items):
    items = list(items)
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


def number_text(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}"


def read_values(text):
    """values.csv of the run, as {row: {where: [values]}}, in signoff's order."""
    reader = csv.reader(io.StringIO(text))
    if next(reader, None) != VALUES_HEADER:
        raise ValueError("values.csv has no header")
    rows = {}
    for fields in reader:
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise ValueError(f"values.csv line {fields} has {len(fields)} fields")
        rows.setdefault(fields[0], {}).setdefault(fields[1], []).append(fields[2])
    return rows


def spec_items(report):
    """Items of the spec check, as {row: item}, and the check's notes."""
    check = report["checks"]["spec"]
    return {item["name"]: item for item in check["items"]}, check.get("notes", [])


def config_rows(tree):
    """Rows of the crossings configuration, with the files that it includes, in their order."""
    with open(tree / CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    rows = []
    for name in config["include"]:
        with open(tree / name, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    return config, rows + config.get("spec", [])


def run_logs(out, bench):
    """ngspice logs of a bench's runs at the crossings, as {corner: [paths]}."""
    found = {}
    for corner in CORNERS:
        folder = out / "spec" / bench / corner
        found[corner] = sorted(folder.rglob("run.log")) if folder.is_dir() else []
    return found


def where_text(row):
    if row.get("samples"):
        corners = series(row["corners"]) if row.get("corners") else "the typical corner"
        return f"{row['samples']} mismatch samples at {corners}"
    if row.get("corners"):
        return "the crossings" if set(row["corners"]) == set(CORNERS) else series(row["corners"])
    return "every corner"


def verdict_text(item, row):
    if row.get("stretch"):
        return "stretch, no verdict"
    if item is None:
        return "no verdict in the report"
    text = f"{item['status']}: {item['text']}" if item["text"] else item["status"]
    return f"open ({item['pending']}), {text}" if "pending" in item else text


def cell_text(row, values, corner, stopped):
    if row.get("samples") or (row.get("corners") and corner not in row["corners"]):
        return "not run at this crossing"
    if stopped.get(corner):
        return f"none, {stop_text(stopped[corner])}"
    if not values:
        return "none, see verdict"
    if corner not in values:
        return "none"
    return " and ".join(number_text(float(value)) for value in values[corner])


def read_stops(out, benches):
    stopped = {}
    for bench in benches:
        for corner, logs in run_logs(out, bench).items():
            found = [stop for log in logs for stop in log_stops(log)]
            if found:
                stopped.setdefault(bench, {})[corner] = found
    return stopped


def page(root, record):
    tree = root / TREE
    out = tree / REPORT
    report = json.loads((out / "report.json").read_text())
    items, notes = spec_items(report)
    values = read_values((out / "spec" / "values.csv").read_text())
    config, rows = config_rows(tree)
    defined = {corner["name"]: corner for corner in config["corner"]}
    benches = [bench["name"] for bench in config["bench"]]
    stopped = read_stops(out, benches)

    judged, left_out = [], []
    for row in rows:
        bench = row["figure"].split(".")[0]
        item = items.get(row["name"])
        if bench in benches:
            cells = [cell_text(row, values.get(row["name"], {}), corner, stopped.get(bench, {})) for corner in CORNERS]
            judged.append([row["name"], row["figure"], where_text(row)] + cells + [verdict_text(item, row)])
        elif not row.get("stretch"):
            if item is not None and "pending" in item:
                left_out.append([row["name"], row["figure"], "open", item["pending"]])
            else:
                left_out.append([row["name"], row["figure"], verdict_text(item, row), "not an open item"])

    text = [f".. Generated by tools/crossings.py from '{record['command']}' on commit {record['commit']}.",
            ".. Edit the script, not this page.", "", "Corner crossings", "================", ""]
    for paragraph in paragraphs(record, report, benches, stopped):
        text += textwrap.wrap(paragraph, width=100, break_on_hyphens=False) + [""]
    heading = ["Row", "Figure", "Held at"] + [corner_heading(defined[corner]) for corner in CORNERS] + ["Verdict"]
    text += table(heading, judged)

    text += ["", "Rows not run at the crossings", "-----------------------------", ""]
    text += textwrap.wrap("The rows below belong to benches that the crossings configuration leaves out, so none was judged "
                          "at the crossings. The sign-off fails each such row for its missing bench, and each is an "
                          "open item of the crossings configuration with the reason given here.",
                          width=100, break_on_hyphens=False) + [""]
    text += table(["Row", "Figure", "Verdict", "Reason"], left_out)
    if notes:
        text += ["", "Notes of the run", "----------------", ""]
        for note in notes:
            text += textwrap.wrap(f"- {note}", width=100, subsequent_indent="  ", break_on_hyphens=False)
    return "\n".join(text) + "\n"


def table(heading, lines):
    text = [".. list-table::", "   :header-rows: 1", ""]
    for line in [heading] + lines:
        for index, cell in enumerate(line):
            text.append(f"   {'*' if index == 0 else ' '} - {cell}".rstrip())
    return text


def corner_heading(corner):
    return (f"{corner['name']} ({corner['process']}, {number_text(corner['vdd'])} V, {number_text(corner['temp'])} C, "
            f"{corner['res']} passives)")


def paragraphs(record, report, benches, stopped):
    blocks = [bench for bench in benches if bench not in ("system", "startup")]
    text = [
        "The sign-off corners move device process, store voltage, temperature and the passive models "
        "together. The crossings below separate them. Slow devices run with the store at 1.3 V and fast, "
        "hot devices with the store at 1.1 V, and each device process is run against the opposite resistor, "
        f"capacitor and HBT models. The crossings are defined in ``{CONFIG}``. They are not sign-off corners, "
        "and CI does not run them.",
        "The configuration includes the specification's rows and the project's own, so the four crossings "
        "are added to the typical, slow and fast corners of those files. It runs the whole-circuit benches "
        f"system and startup and each block's shortest bench ({series(blocks)}). The sign-off judged every "
        "row on these benches at each corner that the row names, so a row without corners was judged at the "
        "crossings and at the sign-off corners alike, and a row that names its corners or draws mismatch "
        "samples was judged there only. Three stretch rows of the configuration carry the figures of "
        "startup, hold_droop and control_power to the crossings, with no bound.",
        f"The run was made with '{record['command']}' on {record['date']}, on a clean export of commit "
        f"{record['commit']}, and its verdict was SIGNOFF {report['verdict']}. The drawn blocks were "
        "simulated from their extraction, with capacitance only, and the seeds were fixed. The table gives the "
        "value that the sign-off recorded at each crossing and its verdict over every corner of the row, "
        "with the worst value and where it fell. A row has no value at any corner when one of its runs gave "
        "none. The stops at the crossings are read from each run's ngspice log.",
    ]
    if stopped:
        cases = [f"{bench} at {series(stopped[bench])}" for bench in stopped]
        text.append(f"Runs stopped early for {series(cases)}.")
    return text


def snapshot(root):
    """Runs go on for an hour, so they start from an export of the commit that edits in the tree can't reach."""
    tree = root / TREE
    shutil.rmtree(tree, ignore_errors=True)
    tree.mkdir(parents=True)
    archive = subprocess.run(["git", "archive", "HEAD"], cwd=root, capture_output=True, check=True).stdout
    subprocess.run(["tar", "-x", "-C", str(tree)], input=archive, check=True)
    subprocess.run(["make", "rtl", "layout"], cwd=tree, capture_output=True, check=True)


def options(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"cores for the run, at most {MAX_JOBS}")
    parser.add_argument("--collect", action="store_true", help="write the page from the last run only")
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.jobs <= MAX_JOBS:
        raise ValueError(f"--jobs must be 1 to {MAX_JOBS}, not {arguments.jobs}")
    return arguments


def main():
    arguments = options()
    out = ROOT / OUT

    if not arguments.collect:
        if subprocess.run(["git", "status", "--porcelain", "--", CONFIG, "signoff"], cwd=ROOT, capture_output=True,
                          text=True, check=True).stdout.strip():
            raise ValueError(f"commit {CONFIG} and signoff/ first, because the run takes them from the commit")
        out.mkdir(parents=True, exist_ok=True)
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        snapshot(ROOT)
        command = ["signoff", "run", CONFIG, "--only", "spec", "-j", str(arguments.jobs), "-v"]
        result = subprocess.run(command, cwd=ROOT / TREE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        (out / "signoff.out").write_text(result.stdout)
        verdicts = VERDICT.findall(result.stdout)
        if not verdicts:
            raise ValueError(f"signoff gave no verdict (exit {result.returncode}), see {OUT}/signoff.out")
        record = {"command": " ".join(command), "date": datetime.date.today().isoformat(), "commit": commit,
                  "returncode": result.returncode, "verdict": verdicts[-1]}
        (out / "run.json").write_text(json.dumps(record))
        print(f"signoff: SIGNOFF {verdicts[-1]}, exit {result.returncode}")

    record = json.loads((out / "run.json").read_text())
    (ROOT / PAGE).write_text(page(ROOT, record))
    print(f"wrote {PAGE}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError, subprocess.CalledProcessError) as error:
        print(f"crossings failed: {error}", file=sys.stderr)
        sys.exit(1)
