import datetime
import subprocess
from pathlib import Path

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
