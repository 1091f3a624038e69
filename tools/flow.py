#!/usr/bin/env python3
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "sequencer"
PLATFORM = "ihp-sg13g2"
CORNER_LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# flow metrics that count as violations, by the log that holds them
VIOLATION_METRICS = {
    "3_5_place_dp.json": ["detailedplace__design__violations"],
    "4_1_cts.json": ["cts__design__violations"],
    "5_1_grt.json": ["globalroute__design__violations", "globalroute__antenna__violating__nets"],
    "5_2_route.json": ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets",
                       "detailedroute__antenna__violating__pins"],
    "5_3_fillcell.json": ["design__violations"],
    "6_report.json": ["finish__timing__drv__max_slew", "finish__timing__drv__max_cap",
                      "finish__timing__drv__max_fanout", "finish__timing__drv__setup_violation_count",
                      "finish__timing__drv__hold_violation_count"],
}


class FlowError(Exception):
    pass


def count_drc_report(text):
    count = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if count == 0 and text.strip():
        raise FlowError("routing DRC report has content but no 'violation type' entry")
    return count


def metric_violations(metrics):
    found = {}
    for log, keys in VIOLATION_METRICS.items():
        values = metrics.get(log)
        if values is None:
            raise FlowError(f"flow metrics {log} missing")
        for key in keys:
            value = values.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0:
                raise FlowError(f"flow metric {key} in {log} missing or not a count: {value!r}")
            found[key] = int(value)
    return found


def total_violations(drc_report_count, found):
    # the report and the router's metric count the same errors, so take the larger once
    others = {key: value for key, value in found.items()
              if key != "detailedroute__route__drc_errors"}
    routed = max(drc_report_count, found["detailedroute__route__drc_errors"])
    return routed + sum(others.values())


def worst_slack(figures):
    return min(figures["setup_slack_ns"], figures["hold_slack_ns"])


def read_sta(text):
    figures = {}
    for name in ("endpoints", "setup_slack_ns", "hold_slack_ns"):
        values = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise FlowError(f"expected one line '{name} = X' from OpenSTA, found {len(values)}")
        try:
            value = float(values[0])
        except ValueError:
            raise FlowError(f"'{name} = {values[0]}' is not a number") from None
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"'{name} = {values[0]}' is not a timed figure")
        figures[name] = value
    if figures["endpoints"] < 1:
        raise FlowError("OpenSTA found no timing endpoints")
    return figures


def run(command, log, environment=None, cwd=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, text=True,
                                env=environment, cwd=cwd)
    if result.returncode != 0:
        lines = Path(log).read_text(errors="replace").splitlines()
        print("\n".join(lines[-40:]))
        raise FlowError(f"{command[0]} exited with {result.returncode} (log {log})")
    return Path(log).read_text(errors="replace")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"missing tool: {tool}")

    base = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else ROOT / "build"
    work = (base / "flow").resolve()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # stock flow, synthesis to the filled and routed block
    cores = os.environ.get("NUM_CORES", "2")
    # Yosys's abc hangs with TERM unset and a long TMPDIR, so it gets a short one.
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
         f"NUM_CORES={cores}", "finish"], work / "make.log", dict(os.environ, TMPDIR="/tmp"))

    tail = Path(PLATFORM, DESIGN, "base")
    results = work / "results" / tail
    reports = work / "reports" / tail
    logs = work / "logs" / tail

    # violations
    drc_report = reports / "5_route_drc.rpt"
    if not drc_report.is_file():
        raise FlowError(f"routing DRC report missing: {drc_report}")
    drc = count_drc_report(drc_report.read_text())
    metrics = {}
    for log in VIOLATION_METRICS:
        path = logs / log
        if path.is_file():
            metrics[log] = json.loads(path.read_text())
    found = metric_violations(metrics)
    for key, value in found.items():
        if value:
            print(f"flow reports {key} = {value}")
    violations = total_violations(drc, found)

    # sign-off timing, one Liberty corner at a time
    slacks = {}
    for corner, liberty in CORNER_LIBERTY.items():
        environment = dict(os.environ,
                           LIBERTY=str(Path(flow_home, "platforms", PLATFORM, "lib", liberty)),
                           ODB=str(results / "6_final.odb"),
                           SPEF=str(results / "6_final.spef"),
                           SDC=str(FLOW / "constraint.sdc"))
        for name in ("LIBERTY", "ODB", "SPEF", "SDC"):
            if not Path(environment[name]).is_file():
                raise FlowError(f"missing {name}: {environment[name]}")
        text = run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "sta.tcl")],
                   work / f"sta_{corner}.log", environment, cwd=work)
        figures = read_sta(text)
        print(f"setup_{corner}_ns = {figures['setup_slack_ns']:.4f}")
        print(f"hold_{corner}_ns = {figures['hold_slack_ns']:.4f}")
        slacks[corner] = worst_slack(figures)

    print(f"violations = {violations}")
    print(f"slack_slow_ns = {slacks['slow']:.4f}")
    print(f"slack_fast_ns = {slacks['fast']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
