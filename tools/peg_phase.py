#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from trim import inline_includes, spiceinit

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "peg_phase.sp"
PHASES = tuple(range(0, 180, 15))
HIGH_VOC = 3.0
LOW_VOC = 2.9
CASE_TIMEOUT = 3600

CASE_FIGURES = ("sel", "correct", "margin_mv", "teg8_mv", "peg8_mv", "decision_ms", "peak_lead_us",
                "rect_sag_mv")
PARAM_LINE = re.compile(r"^\.param phase=.*$", re.MULTILINE)
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


def cases(phases=PHASES):
    """Each phase with the PEG higher, then each with the TEG higher."""
    return [(higher, phase) for higher in ("peg", "teg") for phase in phases]


def voltages(higher):
    if higher == "peg":
        return HIGH_VOC, LOW_VOC
    if higher == "teg":
        return LOW_VOC, HIGH_VOC
    raise ValueError(f"unknown source {higher}")


def deck_text(header, netlist, higher, phase):
    body = TEMPLATE.read_text()
    title, rest = body.split("\n", 1)
    peg_voc, teg_voc = voltages(higher)
    rest, count = PARAM_LINE.subn(f".param phase={phase:g} peg_voc={peg_voc:g} teg_voc={teg_voc:g}", rest)
    if count != 1:
        raise ValueError("the phase deck needs exactly one '.param phase=' line")
    return f"{title}\n{header}.include {netlist}\n{inline_includes(rest)}"


def parse_case(log_text):
    values = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in CASE_FIGURES:
            if match.group(1) in values:
                raise ValueError(f"{match.group(1)} printed twice")
            value = float(match.group(2))
            if not math.isfinite(value):
                raise ValueError(f"{match.group(1)} is {value}")
            values[match.group(1)] = value
    missing = [name for name in CASE_FIGURES if name not in values]
    if missing:
        raise ValueError(f"case printed no {', '.join(missing)}")
    return values


def summary(results):
    """results maps (higher, phase) to the figures of its run."""
    if not results:
        raise ValueError("no cases")
    correct = sum(1 for values in results.values() if values["correct"] > 0.5)
    worst = min(results, key=lambda case: results[case]["margin_mv"])
    return {
        "correct_pct": 100.0 * correct / len(results),
        "cases": len(results),
        "margin_mv": results[worst]["margin_mv"],
        "worst_phase_deg": worst[1],
    }


def run_case(work, header, netlist, case):
    """One ngspice process for each case, because Icarus runs only once in a process."""
    higher, phase = case
    name = f"{higher}_{phase:g}"
    deck = work / f"{name}.sp"
    deck.write_text(deck_text(header, netlist, higher, phase))
    log = work / f"{name}.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, stdout=out,
                                stderr=subprocess.STDOUT, timeout=CASE_TIMEOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*Error|Timestep too small", text, re.MULTILINE):
        raise RuntimeError(f"ngspice failed in {deck}")
    return parse_case(text)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--phases", help="comma-separated start phases in degrees, all twelve by default")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()
    phases = PHASES
    if arguments.phases:
        phases = tuple(int(value) for value in arguments.phases.split(","))

    work = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    (work / ".spiceinit").write_text(spiceinit())

    selected = cases(phases)
    results = {}
    failed = []
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        runs = [pool.submit(run_case, work, header, netlist, case) for case in selected]
        for (higher, phase), run in zip(selected, runs):
            try:
                values = run.result()
            except (OSError, ValueError, RuntimeError, subprocess.TimeoutExpired) as error:
                print(f"{higher} higher, {phase} deg: {error}")
                failed.append(f"{higher}_{phase}")
                continue
            results[(higher, phase)] = values
            print(f"{higher} higher, {phase} deg: sel {values['sel']:.2f}, margin {values['margin_mv']:.2f} mV, "
                  f"decision at {values['decision_ms']:.2f} ms, rect sag {values['rect_sag_mv']:.2f} mV")

    # A case that did not run voids the set rather than leaving it out of the count.
    if failed:
        raise RuntimeError(f"{len(failed)} of {len(selected)} cases did not run: {', '.join(failed)}")
    for name, value in summary(results).items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"peg_phase failed: {error}", file=sys.stderr)
        sys.exit(1)
