import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

BODY = Path(__file__).resolve().parent.parent / "benches" / "system_body.spice"
START = "* latch edge count start"
END = "* latch edge count end"
FIGURES = ("latch_en_rises", "latch_set_rises", "latch_reset_rises", "latch_flips_uncaused")

# en, set and reset sit where the whole circuit has them, under xdut and xdut.xanalog
DECK = """latch edge count known answer
xdut 0 dut
.subckt dut ref
{en}
xanalog ref analog
.ends
.subckt analog ref
{set}
{reset}
.ends
.control
tran 100n 10m 0 1u
let window_start = 7.5m
let window_end = 9.5m
{block}
{echoes}
.endc
.end
"""


def block():
    """The bench's own lines, between its two markers."""
    lines = BODY.read_text().splitlines()
    if lines.count(START) != 1 or lines.count(END) != 1 or lines.index(START) > lines.index(END):
        raise ValueError(f"{BODY.name} needs one '{START}' and one '{END}' line, in that order")
    return "\n".join(lines[lines.index(START) + 1:lines.index(END)])


def levels(edges_ms, high=1.2):
    """A PWL from 0 V that toggles at each time (ms), with 50 ns edges."""
    points, level = ["0 0"], 0.0
    for time in edges_ms:
        points.append(f"{time}m {level}")
        level = high - level
        points.append(f"{time + 0.00005}m {level}")
    points.append(f"10m {level}")
    return " ".join(points)


def pulses(starts_ms, width_ms=0.001):
    return levels([edge for start in starts_ms for edge in (start, start + width_ms)])


def run(en=None, set_=None, reset=None):
    """The figures that the block gives for these edge times (ms); a node left as None is absent."""
    sources = [f"v{name} {name} ref pwl({wave})" if wave is not None else "" for name, wave in
               (("en", en), ("set", set_), ("reset", reset))]
    echoes = "\n".join(f'echo "{name} = ${name}"'.replace("$", "$&") for name in FIGURES)
    deck = DECK.format(en=sources[0], set=sources[1], reset=sources[2], block=block(), echoes=echoes)
    if shutil.which("ngspice") is None:
        raise AssertionError("ngspice is not installed, so the latch edge count can't be tested")
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, "deck.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "-n", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=60)
    found = {}
    for name in FIGURES:
        lines = re.findall(rf"^{name} = (.*)$", result.stdout, re.MULTILINE)
        text = lines[-1].strip() if lines else ""
        found[name] = float(text) if re.fullmatch(r"[-+]?\d+(\.\d*)?([eE][-+]?\d+)?", text) else None
    return found


class Known(unittest.TestCase):
    # In the window (7.5 to 9.5 ms): en rises at 7.6, 8.0 and 8.4 and falls at 7.8, 8.2 and 8.6.
    # Caused: 7.6 (set 2 us before), 7.8 (reset 3 us before), 8.6 (reset 3.5 us before).
    # Not caused: 8.0 (nothing near), 8.2 (set 2 us after), 8.4 (reset 8 us before, beyond 5 us).
    # Outside the window: en at 7.3, 7.4 and 9.6, none caused.
    EN = [7.3, 7.4, 7.6, 7.8, 8.0, 8.2, 8.4, 8.6, 9.6]
    SET = [7.598, 8.202]
    RESET = [7.797, 8.392, 8.5965]

    def test_known_counts(self):
        found = run(levels(self.EN), pulses(self.SET), pulses(self.RESET))
        self.assertEqual(found, {"latch_en_rises": 3, "latch_set_rises": 2, "latch_reset_rises": 3,
                                 "latch_flips_uncaused": 3})

    def test_set_and_reset_swapped(self):
        # the count takes either as a cause, so only the rise counts swap
        found = run(levels(self.EN), pulses(self.RESET), pulses(self.SET))
        self.assertEqual(found, {"latch_en_rises": 3, "latch_set_rises": 3, "latch_reset_rises": 2,
                                 "latch_flips_uncaused": 3})

    def test_cause_before_and_after(self):
        before = run(levels([8.0, 8.3]), pulses([7.998, 8.298]), pulses([]))
        after = run(levels([8.0, 8.3]), pulses([8.002, 8.302]), pulses([]))
        self.assertEqual(before["latch_flips_uncaused"], 0)
        self.assertEqual(after["latch_flips_uncaused"], 2)

    def test_lookback_edges(self):
        # a 1 us set pulse that ends 4 us back is inside the 5 us, one that ends 6 us back is not,
        # in both orders of the two en edges
        self.assertEqual(run(levels([8.0, 8.3]), pulses([7.995, 8.293]), pulses([]))["latch_flips_uncaused"], 1)
        self.assertEqual(run(levels([8.0, 8.3]), pulses([7.993, 8.295]), pulses([]))["latch_flips_uncaused"], 1)
        self.assertEqual(run(levels([8.0, 8.3]), pulses([7.993, 8.293]), pulses([]))["latch_flips_uncaused"], 2)

    def test_quiet_window_is_zero(self):
        found = run(levels([7.0, 9.8]), pulses([]), pulses([]))
        self.assertEqual(found["latch_flips_uncaused"], 0)
        self.assertEqual(found["latch_en_rises"], 0)

    def test_missing_node_gives_no_count(self):
        waves = {"en": levels(self.EN), "set_": pulses(self.SET), "reset": pulses(self.RESET)}
        for missing in waves:
            with self.subTest(missing=missing):
                found = run(**{name: None if name == missing else wave for name, wave in waves.items()})
                self.assertIsNone(found["latch_flips_uncaused"])


class Markers(unittest.TestCase):
    def test_block_holds_the_count(self):
        text = block()
        self.assertIn("let latch_flips_uncaused", text)
        self.assertIn("while vecmax(pending) gt 0", text)


if __name__ == "__main__":
    unittest.main()
