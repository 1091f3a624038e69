#!/usr/bin/env python3
import argparse
import bisect
import math
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WAVE = ROOT / "build" / "signoff" / "gabtep.sim.hold" / "spec" / "hold" / "fast" / "hold_wave.txt"
OUTPUT = ROOT / "doc" / "records" / "hold_droop.csv"
STEP_MS = 0.5
THRESHOLD = 0.5

# the deck's own window: from the end of the second sample to the start of the third
HOLD_START_DELAY = 0.2e-3
HOLD_END_ADVANCE = 0.1e-3


def read_wave(text):
    """Time, held level and sample2 from wrdata's 'time hold time sample2' rows."""
    times, holds, samples = [], [], []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 4:
            raise ValueError(f"line {number}: {len(fields)} columns, not 4")
        try:
            time, hold, time_again, sample = (float(field) for field in fields)
        except ValueError:
            raise ValueError(f"line {number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in (time, hold, sample)):
            raise ValueError(f"line {number}: not finite")
        if time != time_again:
            raise ValueError(f"line {number}: the two vectors have different times")
        if times and time < times[-1]:
            raise ValueError(f"line {number}: time runs backwards")
        times.append(time)
        holds.append(hold)
        samples.append(sample)
    if len(times) < 2:
        raise ValueError("the waveform has fewer than two points")
    return times, holds, samples


def crossings(times, values, threshold, rising):
    """Times at which values cross threshold in one direction, interpolated."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        crossed = before < threshold <= after if rising else before > threshold >= after
        if crossed:
            share = (threshold - before) / (after - before)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def hold_window(times, samples):
    """The deck's hold: from the second fall of sample2 to the third rise."""
    falls = crossings(times, samples, THRESHOLD, rising=False)
    rises = crossings(times, samples, THRESHOLD, rising=True)
    if len(falls) < 2 or len(rises) < 3:
        raise ValueError(f"sample2 shows {len(falls)} falls and {len(rises)} rises, the hold needs 2 and 3")
    start = falls[1] + HOLD_START_DELAY
    end = rises[2] - HOLD_END_ADVANCE
    if end <= start:
        raise ValueError("the third sample comes before the hold starts")
    return start, end


def interpolate(times, values, time):
    index = bisect.bisect_left(times, time)
    if index == 0 or index == len(times):
        raise ValueError(f"{time} s lies outside the waveform")
    if times[index] == time:
        return values[index]
    t0, t1 = times[index - 1], times[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (time - t0) / (t1 - t0)


def droop_curve(times, holds, samples, step_ms=STEP_MS):
    """Held level every step_ms from the start of the hold, the end included."""
    start, end = hold_window(times, samples)
    count = int((end - start) * 1e3 / step_ms)
    points = [start + index * step_ms * 1e-3 for index in range(count + 1)]
    if points[-1] < end:
        points.append(end)
    return [((point - start) * 1e3, interpolate(times, holds, point)) for point in points]


def tree():
    """The commit that the run's inputs came from, and whether they differ from it."""
    def git(*args):
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()

    commit = git("rev-parse", "--short", "HEAD")
    changed = git("status", "--porcelain", "--", "cells", "rtl", "layout", "benches", "signoff")
    return f"commit {commit}" + (" with uncommitted changes" if changed else "")


def csv_text(curve, origin):
    lines = [f"# {origin}", "time_ms,hold_v"]
    lines += [f"{time_ms:.3f},{hold_v:.7f}" for time_ms, hold_v in curve]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="held level against time over the hold bench's hold")
    parser.add_argument("wave", nargs="?", type=Path, default=WAVE)
    parser.add_argument("output", nargs="?", type=Path, default=OUTPUT)
    args = parser.parse_args()
    origin = (f"made by tools/hold_curve.py (make hold_curve) from the hold bench at the fast corner, "
              f"sample-and-hold extracted, {tree()}")

    try:
        curve = droop_curve(*read_wave(args.wave.read_text()))
    except (OSError, ValueError) as error:
        sys.exit(f"hold_curve: {args.wave}: {error}")

    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(csv_text(curve, origin))
    first, last = curve[0][1], curve[-1][1]
    print(f"{len(curve)} points over {curve[-1][0]:.2f} ms, held {first:.6f} V to {last:.6f} V, "
          f"droop {100 * abs(last - first) / first:.4f} %")


if __name__ == "__main__":
    main()
