#!/usr/bin/env python3
import argparse
import csv
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RECORDS = ROOT / "doc" / "records"
MIDPOINT = ROOT / "doc" / "midpoint.rst"
IMAGES = ROOT / "doc" / "img"

VOC_SWEEP = ("corner", "voc_v", "midpoint_error_pct", "window_power_pct", "period_power_pct", "parked")
PEG_AMPLITUDE = ("corner", "peg_voc_v", "rect_power_uw", "efficiency_pct")
STORE_CHARGING = ("corner", "time_s", "store_v")
HOLD_DROOP = ("time_ms", "hold_v")

MIDPOINT_HEADER = ("Corner", "Store (V)", "VOC (V)", "TEG", "Window power (%)", "Midpoint error (%)",
                   "Source ok", "Uncaused latch flips", "Run")
COLORS = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
OTHER_COLORS = ("tab:purple", "tab:orange", "tab:brown", "tab:gray")


def read_records(path, columns):
    """Rows of a record CSV as dicts, text in 'corner' and 'parked', numbers elsewhere."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    reader = csv.reader(lines)
    try:
        header = next(reader)
    except StopIteration:
        raise ValueError(f"{path}: empty") from None
    header = [name.strip() for name in header]
    if tuple(header) != columns:
        raise ValueError(f"{path}: columns {','.join(header)}, expected {','.join(columns)}")

    rows = []
    for number, fields in enumerate(reader, 2):
        if len(fields) != len(columns):
            raise ValueError(f"{path}: row {number} has {len(fields)} fields, not {len(columns)}")
        row = {}
        for name, field in zip(columns, fields):
            field = field.strip()
            if name == "corner":
                if not field:
                    raise ValueError(f"{path}: row {number} has no corner")
                row[name] = field
            elif name == "parked":
                row[name] = parse_flag(field, path, number)
            else:
                try:
                    value = float(field)
                except ValueError:
                    raise ValueError(f"{path}: row {number}, {name} is '{field}', not a number") from None
                if not math.isfinite(value):
                    raise ValueError(f"{path}: row {number}, {name} is not finite")
                row[name] = value
        rows.append(row)
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def parse_flag(field, path, number):
    value = field.lower()
    if value in ("1", "true", "yes"):
        return True
    if value in ("0", "false", "no"):
        return False
    raise ValueError(f"{path}: row {number}, parked is '{field}', not 0 or 1")


def by_corner(rows, key):
    """Rows grouped by corner, each group sorted by key, corners in order of appearance."""
    groups = {}
    for row in rows:
        groups.setdefault(row["corner"], []).append(row)
    for corner, group in groups.items():
        group.sort(key=lambda row: row[key])
        values = [row[key] for row in group]
        if len(set(values)) != len(values):
            raise ValueError(f"corner {corner} repeats a {key}")
    return groups


def read_midpoint_table(text):
    """Runs of the midpoint sweep's first table that gave figures."""
    table = re.search(r"^\.\. list-table::\n(?:   :.*\n)*\n((?:   .*\n|\n)+)", text, re.MULTILINE)
    if not table:
        raise ValueError("no list-table")
    cells = []
    for line in table.group(1).splitlines():
        if not line.strip():
            continue
        item = re.match(r"^   (\*| ) - (.*)$", line)
        if not item:
            raise ValueError(f"unread table line '{line}'")
        if item.group(1) == "*":
            cells.append([])
        elif not cells:
            raise ValueError("a cell before the first row")
        cells[-1].append(item.group(2).strip())

    if not cells or tuple(cells[0]) != MIDPOINT_HEADER:
        raise ValueError("the table's header is not the midpoint sweep's")
    runs = []
    for row in cells[1:]:
        if len(row) != len(MIDPOINT_HEADER):
            raise ValueError(f"a row of {len(row)} cells: {row}")
        corner, store, voc, teg, power, error, source_ok = row[:7]
        if teg not in ("tracked", "parked"):
            raise ValueError(f"TEG is '{teg}', not tracked or parked")
        if power.startswith("none") and error.startswith("none"):
            continue

        # a run that connected the wrong source gives no TEG figure
        if source_ok != "1":
            if source_ok != "0":
                raise ValueError(f"source ok is '{source_ok}', not 0 or 1")
            continue
        try:
            runs.append({"corner": corner, "store_v": float(store), "voc_v": float(voc), "parked": teg == "parked",
                         "window_power_pct": float(power), "midpoint_error_pct": float(error)})
        except ValueError:
            raise ValueError(f"a figure that is not a number in {row}") from None
    if not runs:
        raise ValueError("no run with figures")
    return runs


def corner_color(corner, corners):
    if corner in COLORS:
        return COLORS[corner]
    others = [name for name in corners if name not in COLORS]
    return OTHER_COLORS[others.index(corner) % len(OTHER_COLORS)]


def figure(pyplot, rows=1):
    fig, axes = pyplot.subplots(rows, 1, figsize=(6.4, 2.4 + 2.0 * rows), sharex=True, squeeze=False)
    return fig, [row[0] for row in axes]


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=90, metadata={"Software": None})


def plot_midpoint(pyplot, sweep, transistor_runs, path):
    fig, (power_axis, error_axis) = figure(pyplot, 2)
    groups = by_corner(sweep, "voc_v")
    for corner, group in groups.items():
        color = corner_color(corner, list(groups))
        voc = [row["voc_v"] for row in group]
        power_axis.plot(voc, [row["window_power_pct"] for row in group], color=color, label=f"{corner}, model")
        error_axis.plot(voc, [row["midpoint_error_pct"] for row in group], color=color, label=f"{corner}, model")
        parked = [row for row in group if row["parked"]]
        if parked:
            for axis, key in ((power_axis, "window_power_pct"), (error_axis, "midpoint_error_pct")):
                axis.plot([row["voc_v"] for row in parked], [row[key] for row in parked], "o",
                          markerfacecolor="none", color=color)

    if transistor_runs:
        corners = list(groups) + [run["corner"] for run in transistor_runs if run["corner"] not in groups]
        for parked, marker in ((False, "x"), (True, "s")):
            for run in (run for run in transistor_runs if run["parked"] == parked):
                color = corner_color(run["corner"], corners)
                power_axis.plot(run["voc_v"], run["window_power_pct"], marker, color=color, markerfacecolor="none")
                error_axis.plot(run["voc_v"], run["midpoint_error_pct"], marker, color=color, markerfacecolor="none")
        error_axis.plot([], [], "x", color="black", label="transistors, core extracted")
        if any(run["parked"] for run in transistor_runs):
            error_axis.plot([], [], "s", color="black", markerfacecolor="none", label="transistors, parked")
    error_axis.plot([], [], "o", color="black", markerfacecolor="none", label="model, parked")

    power_axis.set_ylabel("window power (%)")
    error_axis.set_ylabel("midpoint error (%)")
    error_axis.set_xlabel("TEG open-circuit voltage (V)")
    power_axis.set_title("TEG window power and midpoint against VOC")
    error_axis.legend(fontsize=7, ncol=2)
    for axis in (power_axis, error_axis):
        axis.grid(alpha=0.3)
    save(fig, path)
    pyplot.close(fig)


def plot_by_corner(pyplot, rows, x_name, y_name, labels, path):
    """One model line a corner on a single axis; labels are x, y and the title."""
    fig, (axis,) = figure(pyplot)
    groups = by_corner(rows, x_name)
    for corner, group in groups.items():
        axis.plot([row[x_name] for row in group], [row[y_name] for row in group],
                  color=corner_color(corner, list(groups)), label=f"{corner}, model")
    x_label, y_label, title = labels
    axis.set_xlabel(x_label)
    axis.set_ylabel(y_label)
    axis.set_title(title)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    save(fig, path)
    pyplot.close(fig)


def plot_period_power(pyplot, sweep, path):
    plot_by_corner(pyplot, sweep, "voc_v", "period_power_pct",
                   ("TEG open-circuit voltage (V)", "period power (%)",
                    "TEG power over whole sample periods, of VOC^2/4R"), path)


def plot_peg_amplitude(pyplot, rows, path):
    fig, (power_axis, efficiency_axis) = figure(pyplot, 2)
    groups = by_corner(rows, "peg_voc_v")
    for corner, group in groups.items():
        color = corner_color(corner, list(groups))
        voc = [row["peg_voc_v"] for row in group]
        power_axis.plot(voc, [row["rect_power_uw"] for row in group], color=color, label=f"{corner}, model")
        efficiency_axis.plot(voc, [row["efficiency_pct"] for row in group], color=color, label=f"{corner}, model")
    power_axis.set_ylabel("rectifier output (uW)")
    efficiency_axis.set_ylabel("of C VOC^2 f (%)")
    efficiency_axis.set_xlabel("PEG open-circuit amplitude (V)")
    power_axis.set_title("Rectifier output against PEG amplitude")
    power_axis.legend(fontsize=7)
    for axis in (power_axis, efficiency_axis):
        axis.grid(alpha=0.3)
    save(fig, path)
    pyplot.close(fig)


def plot_store_charging(pyplot, rows, path):
    plot_by_corner(pyplot, rows, "time_s", "store_v",
                   ("time (s)", "store (V)", "47 uF store charging from the tracked source"), path)


def plot_hold_droop(pyplot, rows, path):
    rows = sorted(rows, key=lambda row: row["time_ms"])
    times = [row["time_ms"] for row in rows]
    if len(set(times)) != len(times):
        raise ValueError("the hold curve repeats a time")
    start = rows[0]["hold_v"]
    if start <= 0:
        raise ValueError("the held level starts at or below zero")
    fig, (axis,) = figure(pyplot)
    axis.plot(times, [1e6 * (row["hold_v"] - start) for row in rows], color="tab:red",
              label=f"fast, transistors, core extracted, held {1e3 * start:.1f} mV")
    axis.set_xlabel("time from the start of the hold (ms)")
    axis.set_ylabel("held level change (uV)")
    axis.set_title("Hold droop at 70 C, fast corner")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    save(fig, path)
    pyplot.close(fig)


PLOTS = ("midpoint_voc", "period_power", "peg_amplitude", "store_charging", "hold_droop")


def draw(name, records, midpoint, out, pyplot):
    path = out / f"{name}.png"
    if name == "midpoint_voc":
        sweep = read_records(records / "voc_sweep.csv", VOC_SWEEP)
        if not midpoint.is_file():
            raise ValueError(f"{midpoint}: missing")
        plot_midpoint(pyplot, sweep, read_midpoint_table(midpoint.read_text()), path)
    elif name == "period_power":
        plot_period_power(pyplot, read_records(records / "voc_sweep.csv", VOC_SWEEP), path)
    elif name == "peg_amplitude":
        plot_peg_amplitude(pyplot, read_records(records / "peg_amplitude.csv", PEG_AMPLITUDE), path)
    elif name == "store_charging":
        plot_store_charging(pyplot, read_records(records / "store_charging.csv", STORE_CHARGING), path)
    elif name == "hold_droop":
        plot_hold_droop(pyplot, read_records(records / "hold_droop.csv", HOLD_DROOP), path)
    else:
        raise ValueError(f"no plot named {name}")
    return path


def main():
    parser = argparse.ArgumentParser(description="the datasheet's curves, from the records in doc/records")
    parser.add_argument("--records", type=Path, default=RECORDS)
    parser.add_argument("--midpoint", type=Path, default=MIDPOINT)
    parser.add_argument("--out", type=Path, default=IMAGES)
    parser.add_argument("--only", choices=PLOTS, action="append", help="draw this plot alone (repeatable)")
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    args.out.mkdir(parents=True, exist_ok=True)
    for name in args.only or PLOTS:
        try:
            path = draw(name, args.records, args.midpoint, args.out, pyplot)
        except ValueError as error:
            sys.exit(f"datasheet_plots: {name}: {error}")
        print(f"{path} {path.stat().st_size} bytes")


if __name__ == "__main__":
    main()
