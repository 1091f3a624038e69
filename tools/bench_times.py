#!/usr/bin/env python3
import sys
from pathlib import Path


def run_times(root):
    """Wall time of every simulation under a sign-off folder, from its command file to its log."""
    times = []
    # a deck bench logs to run.log, a command bench to command.log
    for log in sorted([*Path(root).glob("**/run.log"), *Path(root).glob("**/command.log")]):
        command = log.with_name(log.name + ".cmd")
        if not command.exists():
            continue
        seconds = log.stat().st_mtime - command.stat().st_mtime
        times.append((str(log.parent.relative_to(root)), seconds))
    return times


def main():
    root = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/signoff/gabtep")
    times = run_times(root)
    if not times:
        print(f"no simulation runs under {root}", file=sys.stderr)
        return 1
    print(f"wall time of each run under {root}:")
    for name, seconds in sorted(times, key=lambda item: -item[1]):
        print(f"  {seconds:8.1f} s  {name}")
    print(f"  {sum(seconds for _, seconds in times):8.1f} s  in all, {len(times)} runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
