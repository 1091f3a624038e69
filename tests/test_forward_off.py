import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

CONTROL = Path(__file__).resolve().parent.parent / "benches" / "forward_off.ctl"

# rect at 1.5 V, each terminal and gate a piecewise-linear source over 1 ms
DECK = """forward voltage known answer
vrail rail 0 1.5
vta ta 0 pwl({term_a})
vtb tb 0 pwl({term_b})
vga ga 0 pwl({gate_a})
vgb gb 0 pwl({gate_b})
rta ta 0 1k
rtb tb 0 1k
rga ga 0 1k
rgb gb 0 1k
rrail rail 0 1k
.control
tran 1u 1m
let term_a = v(ta)
let term_b = v(tb)
let gate_a = v(ga)
let gate_b = v(gb)
let rail = v(rail)
{window}
.endc
.include {control}
.control
echo "fwd_off_max_v = $&fwd_off_max_v"
.endc
.end
"""


def pulse(base, top, start, stop):
    """Level base, at top from start to stop (ms), with 1 us edges."""
    return (f"0 {base} {start}m {base} {start + 0.001}m {top} "
            f"{stop}m {top} {stop + 0.001}m {base} 1m {base}")


def run(term_a, term_b, gate_a="0 1.5 1m 1.5", gate_b="0 1.5 1m 1.5",
        window="let fwd_from = 0.1m\nlet fwd_to = 0.9m"):
    deck = DECK.format(term_a=term_a, term_b=term_b, gate_a=gate_a, gate_b=gate_b,
                       window=window, control=CONTROL)
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, "deck.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=60)
    found = re.findall(r"^fwd_off_max_v = ([-+0-9.eE]+)\s*$", result.stdout, re.MULTILINE)
    return float(found[-1]) if found else None


class ForwardOff(unittest.TestCase):
    def setUp(self):
        if shutil.which("ngspice") is None:
            self.fail("ngspice is not installed, so the forward voltage measure can't be tested")

    def test_larger_terminal_wins_in_both_orders(self):
        self.assertAlmostEqual(run(pulse(1.0, 1.8, 0.3, 0.4), pulse(1.0, 1.6, 0.5, 0.6)), 0.3, places=3)
        self.assertAlmostEqual(run(pulse(1.0, 1.6, 0.3, 0.4), pulse(1.0, 1.8, 0.5, 0.6)), 0.3, places=3)

    def test_terminal_below_rect_reads_negative(self):
        self.assertAlmostEqual(run("0 1.4 1m 1.4", "0 1.3 1m 1.3"), -0.1, places=3)

    def test_gate_on_is_not_counted(self):
        gate = pulse(1.5, 0.0, 0.25, 0.45)
        self.assertAlmostEqual(run(pulse(1.0, 2.3, 0.3, 0.4), pulse(1.0, 1.6, 0.5, 0.6), gate_a=gate),
                               0.1, places=3)

    def test_gate_within_threshold_counts_as_off(self):
        gate = pulse(1.5, 1.2, 0.25, 0.45)
        self.assertAlmostEqual(run(pulse(1.0, 1.9, 0.3, 0.4), "0 1.0 1m 1.0", gate_a=gate), 0.4, places=3)

    def test_outside_window_is_not_counted(self):
        self.assertAlmostEqual(run(pulse(1.0, 2.5, 0.92, 0.95), pulse(1.0, 1.55, 0.5, 0.6)), 0.05, places=3)

    def test_empty_window_fails(self):
        self.assertIsNone(run(pulse(1.0, 1.8, 0.3, 0.4), "0 1.0 1m 1.0",
                              window="let fwd_from = 0.9m\nlet fwd_to = 0.1m"))

    def test_missing_vector_fails(self):
        self.assertIsNone(run(pulse(1.0, 1.8, 0.3, 0.4), "0 1.0 1m 1.0", window="let fwd_from = 0.1m"))


if __name__ == "__main__":
    unittest.main()
