import datetime
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def made(command):
    """Names a run for a generated page: the command, its date and the tree it ran on."""
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                            check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "cells", "benches", "rtl", "layout", "sweeps", "tools"],
                           cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    tree = f"commit {commit}" + (" with uncommitted changes to the circuit, benches or tools" if dirty else "")
    return f"'{command}' of {date} on {tree}"
