#!/usr/bin/env python3
import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow", "fast")
ROW_START = re.compile(r"^   \* - ``(\w+)``$")
CELL = re.compile(r"^     - ?(.*)$")
CELLS_PER_ROW = 8


def row_sides(config_paths):
    """Which side of each row's range is its worse: 'min' rows are worst at their least value."""
    sides = {}
    for path in config_paths:
        data = tomllib.loads(Path(path).read_text())
        for spec in data.get("spec", []):
            if "min" in spec and "max" in spec:
                sides[spec["name"]] = "both"
            elif "min" in spec:
                sides[spec["name"]] = "min"
            elif "max" in spec:
                sides[spec["name"]] = "max"
            else:
                raise ValueError(f"row {spec['name']} has neither min nor max")
    if not sides:
        raise ValueError("no rows in the configurations")
    return sides


def corner_of(where):
    corner = re.split(r"[^A-Za-z0-9_]", where.strip(), maxsplit=1)[0]
    if corner not in CORNERS:
        raise ValueError(f"unknown corner in '{where}'")
    return corner


def read_values(path):
    """Every value of every row, by row and corner."""
    values = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path} has no row, where and value columns")
        for line in reader:
            value = float(line["value"])
            if not math.isfinite(value):
                raise ValueError(f"row {line['row']} at {line['where']} is {value}")
            values.setdefault(line["row"], {}).setdefault(corner_of(line["where"]), []).append(value)
    if not values:
        raise ValueError(f"{path} holds no values")
    return values


def read_units(path):
    """Unit of each row, as the run printed it."""
    with open(path, newline="") as stream:
        return {line["row"]: (line.get("unit") or "").strip() for line in csv.DictReader(stream)}


def read_verdicts(path):
    """Sign-off's verdict on each row of the spec check, as its report gives it."""
    report = json.loads(Path(path).read_text())
    items = report["checks"]["spec"]["items"]
    if not items:
        raise ValueError(f"{path} has no spec items")
    return {item["name"]: item["status"] for item in items}


VERDICT_NOTES = {"pass": "", "fail": ", not met", "error": ", not every run gave a value"}


def worst(values, side):
    if not values:
        raise ValueError("no values")
    if side == "min":
        return min(values)
    if side == "max":
        return max(values)
    raise ValueError(f"unknown side {side}")


def shown(value, unit=""):
    # a rate such as 1/ms reads as "per ms" beside its number
    if unit.startswith("1/"):
        unit = "per " + unit[2:]
    return f"{value:.4g} {unit}" if unit else f"{value:.4g}"


def fill(text, values, sides, run, units=None, verdicts=None):
    """The datasheet with the corner cells and run cell of every measured row replaced."""
    lines = text.splitlines()
    filled = set()
    index = 0
    while index < len(lines):
        match = ROW_START.match(lines[index])
        name = match.group(1) if match else None
        # a row that the sign-off judged but that got no value at all, as when its run stopped,
        # loses the figures of an older run rather than keeping them
        unmeasured = verdicts is not None and name in verdicts and name not in values
        if name in values or unmeasured:
            cells = lines[index + 1:index + CELLS_PER_ROW]
            if len(cells) != CELLS_PER_ROW - 1 or not all(CELL.match(cell) for cell in cells):
                raise ValueError(f"row {name} does not have {CELLS_PER_ROW} cells")
            for offset, corner in enumerate(CORNERS, start=3):
                found = values.get(name, {}).get(corner)
                unit = (units or {}).get(name, "")
                if not found:
                    cell = ""
                elif sides[name] == "both" and min(found) != max(found):
                    # a row bounded on both sides shows its whole spread
                    cell = f"{min(found):.4g} to {shown(max(found), unit)}"
                else:
                    cell = shown(worst(found, sides[name]) if sides[name] != "both" else found[0], unit)
                lines[index + offset] = "     -" + (" " + cell if cell else "")
            # stretch rows are notes in the report, not items, and gate nothing
            note = VERDICT_NOTES[verdicts.get(name, "pass")] if verdicts is not None else ""
            lines[index + 7] = f"     - {run}, no figure" if unmeasured else f"     - {run}{note}"
            filled.add(name)
            index += CELLS_PER_ROW
        else:
            index += 1
    missing = sorted((set(values) | set(verdicts or {})) - filled)
    if missing:
        raise ValueError(f"rows measured or judged but not in the table: {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("values", type=Path, help="values.csv of a signoff run")
    parser.add_argument("--run", required=True, help="name of the run, for the run column")
    parser.add_argument("--report", type=Path, help="report.json of the same run, for its verdicts")
    parser.add_argument("--datasheet", type=Path, default=ROOT / "doc" / "datasheet.rst")
    args = parser.parse_args()
    sides = row_sides([ROOT / "signoff" / "gabtep.limits.toml", ROOT / "signoff" / "gabtep.rows.toml"])
    text = fill(args.datasheet.read_text(), read_values(args.values), sides, args.run,
                read_units(args.values), read_verdicts(args.report) if args.report else None)
    args.datasheet.write_text(text)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        sys.exit(1)
