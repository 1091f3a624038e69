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
TEG_RESISTANCE = 20e3

# measured cycles
# Every corner closes for the second time by 0.65 ms, with cycles of 120 to 156 us, but a slow
# mismatch sample at 3.3 V closed at 0.662 ms. The bounds leave some margin, and a run beyond them
# fails on its last measure.
MEASURED_CYCLES = 3
SECOND_CLOSURE_BY = 0.70e-3
LONGEST_CYCLE = 170e-6

# The stated start needs the TEG's level under the circuit's own load, which this short run
# finds in the open interval after reset. The load has settled by 30 us, and at 27 C with each
# process its mean over 30 to 40 us read within 0.02% of the mean over 30 to 60 us.
LOAD_CONTROL = """.control
tran 10n 40u 0 1u uic
meas tran teg_load avg i(vload) from=30u to=40u
let teg_load_ua = 1e6*teg_load
echo "teg_load_ua = $&teg_load_ua"
.endc"""


def trim_code(untrimmed_error_pct):
    """Code that cancels the untrimmed error. A higher code raises the sampling ratio by one step."""
    steps = round(-untrimmed_error_pct / STEP_PCT)
    return max(0, min(15, NOMINAL_CODE + steps))


def headroom(code):
    """Steps left before the code reaches either end of its range."""
    if not 0 <= code <= 15:
        raise ValueError(f"trim code {code} is out of range")
    return min(code, 15 - code)


def worst_error(values):
    if not values:
        raise ValueError("no midpoint figures")
    return max(abs(value) for value in values)


def parse_figure(log_text, name):
    pattern = re.compile(rf"^{name}\s*=\s*(\S+)\s*$")
    values = []
    for line in log_text.splitlines():
        match = pattern.match(line.strip())
        if match:
            value = float(match.group(1))
            if not math.isfinite(value):
                raise ValueError(f"{name} is {value}")
            values.append(value)
    if len(values) != 1:
        raise ValueError(f"expected one {name} line, found {len(values)}")
    return values[0]


def parse_midpoint(log_text):
    return parse_figure(log_text, "midpoint_error_pct")


def settled_teg(log_text, voc):
    """Open-circuit level of the TEG under the load that the load run printed."""
    load_ua = parse_figure(log_text, "teg_load_ua")
    drop = TEG_RESISTANCE * load_ua * 1e-6
    if not 0 < drop < 0.05 * voc:
        raise ValueError(f"TEG load of {load_ua:g} uA is out of range")
    return voc - drop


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


def stop_after(cycles):
    """Bound after which the next closure ends the last of the measured cycles."""
    if cycles < 1:
        raise ValueError(f"cannot measure {cycles} cycles")
    return SECOND_CLOSURE_BY + (cycles - 1) * LONGEST_CYCLE


def inline_includes(text, depth=0):
    """Project files are written into the deck, because ngspice takes $ROOT only from signoff."""
    if depth > 4:
        raise ValueError("includes nest too deep")

    def expand(match):
        path = ROOT / match.group(1)
        body = path.read_text().replace("$ROOT", str(ROOT))
        return inline_includes(body, depth + 1)

    return re.sub(r"^\.include ((?:cells|benches)/\S+)\s*$", expand, text, flags=re.MULTILINE)


def deck_text(header, netlist, voc, code, teg_start):
    body = TEMPLATE.read_text()
    title, rest = body.split("\n", 1)
    bits = {f"@TRIM{bit}@": f"{((code >> bit) & 1) * 1.0:g}*vdd" for bit in range(4)}
    rest = rest.replace("@VOC@", f"{voc:g}")
    rest = rest.replace("@TEG_START@", f"{teg_start:.6f}")
    rest = rest.replace("@STOP_AFTER@", f"{stop_after(MEASURED_CYCLES) * 1e6:g}u")
    rest = rest.replace("@LAST_CLOSURE@", str(MEASURED_CYCLES + 1))
    rest = inline_includes(rest)
    for marker, value in bits.items():
        rest = rest.replace(marker, "{" + value + "}")
    if "@" in rest.replace("$&", ""):
        raise ValueError("unfilled marker in the trim deck")
    return f"{title}\n{header}.include {netlist}\n{rest}"


def load_deck_text(header, netlist, voc):
    text = deck_text(header, netlist, voc, NOMINAL_CODE, voc)
    text, count = re.subn(r"^\.control$.*?^\.endc$", lambda match: LOAD_CONTROL, text,
                          flags=re.MULTILINE | re.DOTALL)
    if count != 1:
        raise ValueError("the trim deck has no single .control block")
    return text


def spiceinit():
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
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
    return text


class Decks:
    """Runs each deck text once and gives its log again when the same text comes back."""

    def __init__(self, work, run=run_deck):
        self.work = work
        self.run = run
        self.names = {}
        self.logs = {}

    def log(self, name, text):
        if name in self.names and self.names[name] != text:
            raise ValueError(f"deck {name} was already written with other text")
        self.names[name] = text
        if text not in self.logs:
            self.logs[text] = (name, self.run(self.work, name, text))
        else:
            print(f"{name} has the text of {self.logs[text][0]}, whose log is used", file=sys.stderr)
        return self.logs[text][1]


def midpoint(decks, name, header, netlist, voc, code):
    # The load run keeps the middle code, so at the trim conditions the trimmed 3.0 V run shares
    # the untrimmed one's. A code moves the taps and not the string's total. With codes 7 and 8
    # the TEG's load read 1.20447 uA both in typical sample 1 and 1.41346 and 1.41348 uA in fast
    # sample 1 (decks of signoff sim on eaa354b, the fast one rerun at code 8).
    load_log = decks.log(f"{name}_load", load_deck_text(header, netlist, voc))
    start = settled_teg(load_log, voc)
    return parse_midpoint(decks.log(name, deck_text(header, netlist, voc, code, start)))


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    (work / ".spiceinit").write_text(spiceinit())

    decks = Decks(work)
    trim_header = corner_header(header, TRIM_TEMP, TRIM_VDD)
    untrimmed = midpoint(decks, "untrimmed", trim_header, netlist, VOC_LEVELS[0], NOMINAL_CODE)
    code = trim_code(untrimmed)

    own_header = corner_header(header, temp, vdd)
    trimmed = [midpoint(decks, f"trimmed_{voc:g}", own_header, netlist, voc, code)
               for voc in VOC_LEVELS]

    print(f"untrimmed_error_pct = {abs(untrimmed):.4f}")
    print(f"untrimmed_signed_pct = {untrimmed:.4f}")
    print(f"trim_code = {code}")
    print(f"trim_headroom_steps = {headroom(code)}")
    print(f"trimmed_error_pct = {worst_error(trimmed):.4f}")
    for voc, value in zip(VOC_LEVELS, trimmed):
        print(f"trimmed_signed_{int(round(voc * 10))}_pct = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        sys.exit(1)
