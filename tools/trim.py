#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "trim_run.sp"
NOMINAL_CODE = 8
STEP_PCT = 0.75
TRIM_TEMP = 27.0
TRIM_VDD = 1.2
VOC_LEVELS = (3.0, 3.3)

FIGURE = re.compile(r"^midpoint_error_pct\s*=\s*(\S+)\s*$")


def trim_code(untrimmed_error_pct):
    """Code that cancels the untrimmed error. A higher code raises the sampling ratio by one step."""
    steps = round(-untrimmed_error_pct / STEP_PCT)
    return max(0, min(15, NOMINAL_CODE + steps))


def worst_error(values):
    if not values:
        raise ValueError("no midpoint figures")
    return max(abs(value) for value in values)


def parse_midpoint(log_text):
    values = []
    for line in log_text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            value = float(match.group(1))
            if not math.isfinite(value):
                raise ValueError(f"midpoint_error_pct is {value}")
            values.append(value)
    if len(values) != 1:
        raise ValueError(f"expected one midpoint_error_pct line, found {len(values)}")
    return values[0]


def corner_header(header_text, temp, vdd):
    """The signoff header with temperature and supply replaced, models and seed kept."""
    lines = []
    replaced = set()
    for line in header_text.splitlines():
        if re.match(r"^\.temp\s", line):
            lines.append(f".temp {temp:g}")
            replaced.add("temp")
        elif re.match(r"^\.param\s+vdd\s*=", line):
            lines.append(f".param vdd={vdd:g}")
            replaced.add("vdd")
        else:
            lines.append(line)
    if replaced != {"temp", "vdd"}:
        raise ValueError("header has no .temp or .param vdd line")
    return "\n".join(lines) + "\n"


def inline_includes(text, depth=0):
    """Project files are written into the deck, because ngspice takes $ROOT only from signoff."""
    if depth > 4:
        raise ValueError("includes nest too deep")

    def expand(match):
        path = ROOT / match.group(1)
        body = path.read_text().replace("$ROOT", str(ROOT))
        return inline_includes(body, depth + 1)

    return re.sub(r"^\.include ((?:cells|benches)/\S+)\s*$", expand, text, flags=re.MULTILINE)


def deck_text(header, netlist, voc, code):
    body = TEMPLATE.read_text()
    title, rest = body.split("\n", 1)
    bits = {f"@TRIM{bit}@": f"{((code >> bit) & 1) * 1.0:g}*vdd" for bit in range(4)}
    rest = rest.replace("@VOC@", f"{voc:g}")
    rest = inline_includes(rest)
    for marker, value in bits.items():
        rest = rest.replace(marker, "{" + value + "}")
    if "@" in rest.replace("$&", ""):
        raise ValueError("unfilled marker in the trim deck")
    return f"{title}\n{header}.include {netlist}\n{rest}"


def spiceinit():
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for model in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
        lines.append(f"osdi {kit / 'osdi' / (model + '.osdi')}")
    return "\n".join(lines) + "\n"


def run_deck(work, name, text):
    deck = work / f"{name}.sp"
    deck.write_text(text.replace("$ROOT", str(ROOT)))
    log = work / f"{name}.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, stdout=out,
                                stderr=subprocess.STDOUT, timeout=1500)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*Error", text, re.MULTILINE):
        raise RuntimeError(f"ngspice failed in {deck}")
    return parse_midpoint(text)


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    (work / ".spiceinit").write_text(spiceinit())

    trim_header = corner_header(header, TRIM_TEMP, TRIM_VDD)
    untrimmed = run_deck(work, "untrimmed", deck_text(trim_header, netlist, VOC_LEVELS[0], NOMINAL_CODE))
    code = trim_code(untrimmed)

    own_header = corner_header(header, temp, vdd)
    trimmed = [run_deck(work, f"trimmed_{voc:g}", deck_text(own_header, netlist, voc, code))
               for voc in VOC_LEVELS]

    print(f"untrimmed_error_pct = {abs(untrimmed):.4f}")
    print(f"untrimmed_signed_pct = {untrimmed:.4f}")
    print(f"trim_code = {code}")
    print(f"trimmed_error_pct = {worst_error(trimmed):.4f}")
    for voc, value in zip(VOC_LEVELS, trimmed):
        print(f"trimmed_signed_{int(round(voc * 10))}_pct = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        sys.exit(1)
