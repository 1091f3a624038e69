#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "sequencer.sv"
BENCHES = ROOT / "benches" / "logic"

# (testbench, figure, figures the run must print besides it)
RUNS = [
    ("sequencer_tb.sv", "failures", ["checks"]),
    ("sequencer_reset_tb.sv", "reset_unknowns", ["points"]),
]


class LogicError(Exception):
    pass


def read_counts(text, names):
    counts = {}
    for name in names:
        values = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise LogicError(f"expected one line '{name} = N', found {len(values)}")
        if not re.fullmatch(r"\d+", values[0]):
            raise LogicError(f"'{name} = {values[0]}' is not a count")
        counts[name] = int(values[0])
    return counts


def run(command, cwd, log):
    result = subprocess.run(command, cwd=cwd, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, timeout=600)
    log.write_text(result.stdout)
    if result.returncode != 0:
        sys.stdout.write(result.stdout[-3000:])
        raise LogicError(f"{command[0]} exited with {result.returncode} (log {log})")
    return result.stdout


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"missing tool: {tool}")

    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)

    for bench, figure, sanity in RUNS:
        name = Path(bench).stem
        image = work / f"{name}.vvp"
        image.unlink(missing_ok=True)
        run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(BENCHES / bench), str(RTL)],
            work, work / f"{name}.compile.log")
        output = run(["vvp", "-n", str(image)], work, work / f"{name}.log")

        for line in output.splitlines():
            if line.startswith(("FAIL", "UNKNOWN")):
                print(line)
        counts = read_counts(output, [figure] + sanity)
        for count_name in sanity:
            if counts[count_name] == 0:
                raise LogicError(f"{bench} made no checks ({count_name} = 0)")
        print(f"{figure} = {counts[figure]}")


if __name__ == "__main__":
    try:
        main()
    except (LogicError, OSError, subprocess.TimeoutExpired) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
