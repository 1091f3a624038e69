import datetime
import math
import re
import subprocess
from pathlib import Path

from crossings import stops

ROOT = Path(__file__).resolve().parent.parent


TREE = ("cells", "benches", "rtl", "layout", "sweeps", "tools")


def made(command, inputs=TREE):
    """Names a run for a generated page: the command, its date and the tree it ran on."""
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                            check=True).stdout.strip()
    status = subprocess.run(["git", "status", "--porcelain", "--", *inputs], cwd=ROOT, capture_output=True, text=True,
                            check=True).stdout
    changed = sorted(line[3:] for line in status.splitlines() if line.strip())
    tree = f"commit {commit}" + (f" with uncommitted changes to {', '.join(changed)}" if changed else "")
    return f"'{command}' of {date} on {tree}"


END = "Simulation executed from .control section"
EMPTY = re.compile(r"^\w+\s*=\s*$")
TIMED_OUT = re.compile(r"had not finished after (\d+) minutes")
CPU = re.compile(r"^cpu_seconds = ([.\d]+)$", re.MULTILINE)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_START = re.compile(r"^([A-Za-z_]\w*)\s*=(.*)$")
FIGURE = re.compile(rf"^\s*({NUMBER})((?:\s+(?:at|from|to|targ|trig)=\s*{NUMBER})*)\s*$")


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


def read_sweep_run(log_text, signoff_output, names):
    """Figures of one sweep run and where it stopped; a run without its figures and end is never a pass."""
    stopped = stops(log_text)
    # a stopped run echoes its figures empty, which counts as not printed
    printed = "\n".join(line for line in log_text.splitlines() if not EMPTY.match(line.strip()))
    figures = parse_figures(printed)
    values = {}
    for name in names:
        if name in figures:
            if len(figures[name]) != 1:
                raise ValueError(f"{name} printed {len(figures[name])} times")
            values[name] = figures[name][0]
    ended = END in log_text and not stopped and len(values) == len(names)
    timeout = TIMED_OUT.search(signoff_output)
    cpu = CPU.search(signoff_output)
    return {"values": values, "stops": stopped, "ended": ended,
            "timeout": int(timeout.group(1)) if timeout and not ended else None,
            "cpu_seconds": float(cpu.group(1)) if cpu else None}
