#!/usr/bin/env python3
import argparse
import datetime
import math
import os
import re
import subprocess
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from trim import inline_includes, spiceinit

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "peg_phase.sp"
PHASES = tuple(range(0, 180, 15))
# phases off the 15 deg grid, to show that the start holds between its points
ODD_CASES = (("peg", 127), ("peg", 172))
HIGH_VOC = 3.0
LOW_VOC = 2.9
CASE_TIMEOUT = 3600

CASE_FIGURES = ("sel", "correct", "margin_mv", "teg8_mv", "peg8_mv", "decision_ms", "crest_lead_ms",
                "rect_sag_mv", "rect_load_idle_ua", "rect_load_conducting_ua", "conducting_us")
PARAM_LINE = re.compile(r"^\.param phase=.*$", re.MULTILINE)
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
CASE = re.compile(r"^(peg|teg):(\d+)$")

# what a case reads, for naming the tree of a recorded run
INPUTS = ("cells", "rtl", "layout", "benches/peg_phase.sp", "benches/generators.spice", "sweeps/peg_phase.toml",
          "tools/peg_phase.py", "tools/trim.py")


def cases(phases=PHASES):
    """Each phase with the PEG higher, then each with the TEG higher."""
    return [(higher, phase) for higher in ("peg", "teg") for phase in phases]


def sweep():
    """The grid in both orders and the odd phases."""
    return cases() + list(ODD_CASES)


def parse_cases(text):
    """Cases given as 'peg:165,teg:0', in the order given."""
    selected = []
    for item in text.split(","):
        match = CASE.match(item.strip())
        if not match:
            raise ValueError(f"a case is peg:PHASE or teg:PHASE, not '{item}'")
        case = (match.group(1), int(match.group(2)))
        if case[1] >= 360:
            raise ValueError(f"phase {case[1]} is not below 360 deg")
        if case in selected:
            raise ValueError(f"{case[0]}:{case[1]} given twice")
        selected.append(case)
    return selected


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
        "rect_sag_max_mv": max(values["rect_sag_mv"] for values in results.values()),
        "rect_load_idle_max_ua": max(values["rect_load_idle_ua"] for values in results.values()),
    }


def worst_cases(results):
    """The case of least margin for each order that ran."""
    worst = {}
    for case, values in results.items():
        higher = case[0]
        if higher not in worst or values["margin_mv"] < results[worst[higher]]["margin_mv"]:
            worst[higher] = case
    return worst


def changed_files(porcelain):
    """File names from 'git status --porcelain', the new name of a rename."""
    names = []
    for line in porcelain.splitlines():
        if len(line) > 3:
            names.append(line[3:].split(" -> ")[-1])
    return names


def run_name(command):
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                            check=True).stdout.strip()
    status = subprocess.run(["git", "status", "--porcelain", "--", *INPUTS], cwd=ROOT, capture_output=True,
                            text=True, check=True).stdout
    changed = changed_files(status)
    tree = f"commit {commit}"
    if changed:
        tree += " with uncommitted changes to " + (f"{', '.join(changed[:-1])} and {changed[-1]}" if len(changed) > 1
                                                    else changed[0])
    return f"'{command}' of {date} on {tree}"


def record_page(results, failed, made):
    """The sweep's cases as a table, with those that did not run."""
    lines = [
        f".. Generated by tools/peg_phase.py from {made}. Edit the script and regenerate.",
        "",
        "PEG phase at the first decision",
        "===============================",
        "",
        "Reset starts the first open interval at once, so the PEG's crest can fall anywhere inside it.",
        "The sequencer holds count 61 while a conduction phase is under way, and until the end of the",
        "next one when the last end (the rising edge of the rectifier's ``peak`` flag) is more than 47",
        "cycles old, for at most 15 cycles, so that the first closure stays inside 8 ms of reset. The",
        "strobe therefore follows the end of a conduction phase by 0.3 to 5.1 ms, and ``rect`` sags by",
        "its idle load over that lead. Later intervals start at the end of a conduction phase and are",
        "not covered here.",
        "",
        "Each case runs the whole front end through reset to its first decision, with the TEG and the",
        "PEG 0.1 V apart at 2.9 and 3.0 V. The phase is the PEG's phase 100 us before reset ends. The",
        "PEG has run before reset. Every run starts from an operating point at the PEG's crest with",
        "terminal b high, ``rect`` 50 mV below the crest, diode b spent and diode a armed, and the TEG",
        "at open circuit, and reset is held until the PEG has turned through the case's phase. The",
        "stated ``rect`` is lower than a running rectifier leaves it, so the conduction phases before",
        "the strobe set the sampled level. Below 10 deg the strobe would follow the first conduction",
        "after the stated start, so such a phase runs half a PEG cycle later, which only exchanges the",
        "roles of the rectifier's two halves. The margin is the select comparator's input difference at",
        "the strobe, signed toward the higher source. The load on ``rect`` is the current that leaves",
        "it from the end of reset to the strobe, while the rectifier idles and while a diode conducts",
        "(the diode's own current taken out). The lead is the time from the end of the last conduction",
        "in the interval to the strobe.",
        "",
    ]
    lines += textwrap.wrap(f"The figures come from {made}, at the typical corner, with the sample-and-hold and the "
                           "enable comparators extracted from their layouts and every other block schematic with "
                           "estimated wire loads.", 100, break_long_words=False, break_on_hyphens=False)
    lines.append("")
    worst = worst_cases(results)
    for higher in ("peg", "teg"):
        if higher in worst:
            values = results[worst[higher]]
            lines.append(f"With the {higher.upper()} higher the least margin is {values['margin_mv']:.2f} mV, at "
                         f"{worst[higher][1]:g} deg.")
    wrong = sorted(case for case, values in results.items() if values["correct"] <= 0.5)
    if wrong:
        names = ", ".join(f"{higher.upper()} higher at {phase:g} deg" for higher, phase in wrong)
        lines.append(f"The decision was wrong with the {names}.")
    if failed:
        lines.append(f"{len(failed)} of {len(results) + len(failed)} cases did not run.")
    lines += [
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Higher",
        "     - Phase (deg)",
        "     - Decision",
        "     - Margin (mV)",
        "     - rect sag (mV)",
        "     - Lead (ms)",
        "     - Load idle (uA)",
        "     - Load conducting (uA)",
        "     - Conducting (us)",
    ]
    for case in cases(sorted({phase for _, phase in list(results) + list(failed)})):
        if case not in results and case not in failed:
            continue
        higher, phase = case
        lines += [f"   * - {higher.upper()}", f"     - {phase:g}"]
        if case in failed:
            lines += [f"     - did not run: {failed[case]}"] + ["     -"] * 6
            continue
        values = results[case]
        lead = values["crest_lead_ms"]
        lines += [
            "     - " + ("right" if values["correct"] > 0.5 else "wrong"),
            f"     - {values['margin_mv']:.2f}",
            f"     - {values['rect_sag_mv']:.1f}",
            f"     - {lead:.2f}" if lead >= 0 else "     - no conduction",
            f"     - {values['rect_load_idle_ua']:.2f}",
            f"     - {values['rect_load_conducting_ua']:.2f}",
            f"     - {values['conducting_us']:.0f}",
        ]
    return "\n".join(lines) + "\n"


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
    choice = parser.add_mutually_exclusive_group()
    choice.add_argument("--phases", help="comma-separated start phases in degrees for both orders, all by default")
    choice.add_argument("--cases", help="comma-separated cases such as peg:165,teg:0")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--record", help="write the cases as a table to this page")
    arguments = parser.parse_args()
    if arguments.cases:
        selected = parse_cases(arguments.cases)
        command = "python3 tools/peg_phase.py " + " ".join(sys.argv[1:])
    elif arguments.phases:
        selected = cases(tuple(int(value) for value in arguments.phases.split(",")))
        command = "python3 tools/peg_phase.py " + " ".join(sys.argv[1:])
    else:
        selected = sweep()
        command = f"make peg_phase JOBS={arguments.jobs}"

    work = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    (work / ".spiceinit").write_text(spiceinit())

    results = {}
    failed = {}
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        runs = [pool.submit(run_case, work, header, netlist, case) for case in selected]
        for (higher, phase), run in zip(selected, runs):
            try:
                values = run.result()
            except (OSError, ValueError, RuntimeError, subprocess.TimeoutExpired) as error:
                print(f"{higher} higher, {phase} deg: {error}")
                failed[(higher, phase)] = str(error).replace(str(work) + "/", "")
                continue
            results[(higher, phase)] = values
            print(f"{higher} higher, {phase} deg: sel {values['sel']:.2f}, margin {values['margin_mv']:.2f} mV, "
                  f"decision at {values['decision_ms']:.2f} ms, rect sag {values['rect_sag_mv']:.2f} mV, "
                  f"rect load {values['rect_load_idle_ua']:.2f} uA idle and "
                  f"{values['rect_load_conducting_ua']:.2f} uA conducting")

    if arguments.record:
        (ROOT / arguments.record).write_text(record_page(results, failed, run_name(command)))

    # A case that did not run voids the set rather than leaving it out of the count.
    if failed:
        names = ", ".join(f"{higher}_{phase:g}" for higher, phase in failed)
        raise RuntimeError(f"{len(failed)} of {len(selected)} cases did not run: {names}")
    for name, value in summary(results).items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError, KeyError, subprocess.SubprocessError) as error:
        print(f"peg_phase failed: {error}", file=sys.stderr)
        sys.exit(1)
