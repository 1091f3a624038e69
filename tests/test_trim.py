import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import trim


class TrimCode(unittest.TestCase):
    def test_high_midpoint_lowers_the_code(self):
        self.assertEqual(trim.trim_code(1.5), 6)

    def test_low_midpoint_raises_the_code(self):
        self.assertEqual(trim.trim_code(-1.5), 10)

    def test_small_error_keeps_nominal(self):
        self.assertEqual(trim.trim_code(0.3), 8)

    def test_code_is_clamped(self):
        self.assertEqual(trim.trim_code(-20.0), 15)
        self.assertEqual(trim.trim_code(20.0), 0)


class Headroom(unittest.TestCase):
    def test_nearer_end(self):
        self.assertEqual(trim.headroom(11), 4)
        self.assertEqual(trim.headroom(3), 3)

    def test_ends_leave_none(self):
        self.assertEqual(trim.headroom(0), 0)
        self.assertEqual(trim.headroom(15), 0)

    def test_out_of_range_fails(self):
        with self.assertRaises(ValueError):
            trim.headroom(16)
        with self.assertRaises(ValueError):
            trim.headroom(-1)


class WorstError(unittest.TestCase):
    def test_either_order(self):
        self.assertEqual(trim.worst_error([0.4, -1.2]), 1.2)
        self.assertEqual(trim.worst_error([-1.2, 0.4]), 1.2)

    def test_empty_fails(self):
        with self.assertRaises(ValueError):
            trim.worst_error([])


class ParseMidpoint(unittest.TestCase):
    def test_known_value(self):
        log = "Circuit: x\nteg_mean = 1.52\nmidpoint_error_pct = 1.3333\n"
        self.assertAlmostEqual(trim.parse_midpoint(log), 1.3333)

    def test_missing_line_fails(self):
        with self.assertRaises(ValueError):
            trim.parse_midpoint("teg_mean = 1.5\n")

    def test_garbled_value_fails(self):
        with self.assertRaises(ValueError):
            trim.parse_midpoint("midpoint_error_pct = nan(x)\n")

    def test_not_a_number_fails(self):
        with self.assertRaises(ValueError):
            trim.parse_midpoint("midpoint_error_pct = nan\n")

    def test_empty_value_fails(self):
        with self.assertRaises(ValueError):
            trim.parse_midpoint("midpoint_error_pct = \n")

    def test_two_lines_fail(self):
        with self.assertRaises(ValueError):
            trim.parse_midpoint("midpoint_error_pct = 1\nmidpoint_error_pct = 2\n")


class SettledTeg(unittest.TestCase):
    def test_known_load(self):
        log = "teg_load = 1e-06\nteg_load_ua = 1.0\n"
        self.assertAlmostEqual(trim.settled_teg(log, 3.0), 2.98, places=9)

    def test_load_scales_the_drop(self):
        log = "teg_load_ua = 2.5\n"
        self.assertAlmostEqual(trim.settled_teg(log, 3.3), 3.25, places=9)

    def test_missing_load_fails(self):
        with self.assertRaises(ValueError):
            trim.settled_teg("teg_load = 1e-06\n", 3.0)

    def test_garbled_load_fails(self):
        with self.assertRaises(ValueError):
            trim.settled_teg("teg_load_ua = 0.97x\n", 3.0)

    def test_reversed_load_fails(self):
        with self.assertRaises(ValueError):
            trim.settled_teg("teg_load_ua = -1.0\n", 3.0)

    def test_implausible_load_fails(self):
        with self.assertRaises(ValueError):
            trim.settled_teg("teg_load_ua = 0\n", 3.0)
        with self.assertRaises(ValueError):
            trim.settled_teg("teg_load_ua = 1000\n", 3.0)


class CornerHeader(unittest.TestCase):
    HEADER = "* tt\n.lib models mos_tt\n.option seed=3\n.temp 70\n.param vdd=1.3\n"

    def test_temperature_and_supply_replaced(self):
        text = trim.corner_header(self.HEADER, 27.0, 1.2)
        self.assertIn(".temp 27\n", text)
        self.assertIn(".param vdd=1.2\n", text)
        self.assertNotIn("1.3", text)
        self.assertIn(".option seed=3", text)

    def test_header_without_supply_fails(self):
        with self.assertRaises(ValueError):
            trim.corner_header("* tt\n.temp 27\n", 27.0, 1.2)


class StopAfter(unittest.TestCase):
    def test_known_bounds(self):
        self.assertAlmostEqual(trim.stop_after(3), 1.04e-3, places=12)
        self.assertAlmostEqual(trim.stop_after(4), 1.21e-3, places=12)

    def test_single_cycle_waits_for_the_second_closure(self):
        self.assertAlmostEqual(trim.stop_after(1), trim.SECOND_CLOSURE_BY, places=12)

    def test_more_cycles_stop_later(self):
        self.assertGreater(trim.stop_after(4), trim.stop_after(3))

    def test_no_cycles_fail(self):
        with self.assertRaises(ValueError):
            trim.stop_after(0)
        with self.assertRaises(ValueError):
            trim.stop_after(-3)


class DeckText(unittest.TestCase):
    def test_markers_filled(self):
        text = trim.deck_text(".temp 27\n", "/tmp/cells.spice", 3.3, 9, 3.2781234)
        self.assertIn("voc=3.3", text)
        self.assertIn(".ic v(teg)=3.278123 ", text)
        self.assertIn("vtrim0 trim0 0 {1*vdd}", text)
        self.assertIn("vtrim1 trim1 0 {0*vdd}", text)
        self.assertIn("vtrim3 trim3 0 {1*vdd}", text)
        self.assertNotIn("@", text.replace("$&", ""))
        self.assertNotIn(".include cells/", text)
        self.assertIn(".subckt gabtep_analog", text)
        self.assertIn(f"{trim.ROOT}/build/rtl/sequencer.vvp", text)
        self.assertNotIn("$ROOT", text)

    def test_run_stops_after_the_measured_cycles(self):
        text = trim.deck_text(".temp 27\n", "/tmp/cells.spice", 3.0, 8, 2.98)
        stop = "stop when time > 1040u when v(xdut.sw_teg) > 0.9\n"
        self.assertEqual(text.count(stop), 1)
        self.assertLess(text.index(stop), text.index("tran 10n 1.45m 0 1u uic"))
        self.assertIn("v(xdut.sw_teg)=0.6 rise=1 td=0.6m", text)
        self.assertIn("v(xdut.sw_teg)=0.6 rise=4 td=0.6m", text)
        self.assertNotIn("rise=5", text)

    def test_load_run_replaces_the_control_block(self):
        text = trim.load_deck_text(".temp 27\n", "/tmp/cells.spice", 3.0)
        self.assertIn(".ic v(teg)=3.000000 ", text)
        self.assertEqual(text.count(".control"), 1)
        self.assertEqual(text.count(".endc"), 1)
        self.assertIn("tran 10n 40u 0 1u uic", text)
        self.assertIn("from=30u to=40u", text)
        self.assertIn("teg_load_ua", text)
        self.assertNotIn("midpoint_error_pct", text)
        self.assertNotIn("stop when", text)
        self.assertIn("vload teg tegpin 0", text)

    def test_load_run_keeps_the_middle_code(self):
        text = trim.load_deck_text(".temp 27\n", "/tmp/cells.spice", 3.3)
        self.assertIn("vtrim0 trim0 0 {0*vdd}", text)
        self.assertIn("vtrim2 trim2 0 {0*vdd}", text)
        self.assertIn("vtrim3 trim3 0 {1*vdd}", text)
        self.assertEqual(text, trim.load_deck_text(".temp 27\n", "/tmp/cells.spice", 3.3))
        self.assertNotEqual(text, trim.load_deck_text(".temp 27\n", "/tmp/cells.spice", 3.0))


class RepeatedDecks(unittest.TestCase):
    def setUp(self):
        self.runs = []

    def run_deck(self, work, name, text):
        self.runs.append(name)
        return f"log of {name}"

    def test_same_text_runs_once(self):
        decks = trim.Decks(Path("/tmp"), self.run_deck)
        self.assertEqual(decks.log("untrimmed", "deck a"), "log of untrimmed")
        self.assertEqual(decks.log("trimmed_3", "deck a"), "log of untrimmed")
        self.assertEqual(self.runs, ["untrimmed"])

    def test_other_text_runs_in_either_order(self):
        for first, second in (("deck a", "deck b"), ("deck b", "deck a")):
            self.runs = []
            decks = trim.Decks(Path("/tmp"), self.run_deck)
            self.assertEqual(decks.log("one", first), "log of one")
            self.assertEqual(decks.log("two", second), "log of two")
            self.assertEqual(self.runs, ["one", "two"])

    def test_text_differing_in_one_character_runs(self):
        decks = trim.Decks(Path("/tmp"), self.run_deck)
        decks.log("untrimmed", ".temp 27\n.param vdd=1.2\n")
        decks.log("trimmed_3", ".temp 27\n.param vdd=1.3\n")
        self.assertEqual(self.runs, ["untrimmed", "trimmed_3"])

    def test_name_with_other_text_fails(self):
        decks = trim.Decks(Path("/tmp"), self.run_deck)
        decks.log("trimmed_3", "deck a")
        with self.assertRaises(ValueError):
            decks.log("trimmed_3", "deck b")

    def test_failed_run_is_not_kept(self):
        def failing(work, name, text):
            raise RuntimeError("ngspice failed")

        decks = trim.Decks(Path("/tmp"), failing)
        with self.assertRaises(RuntimeError):
            decks.log("untrimmed", "deck a")
        decks.run = self.run_deck
        self.assertEqual(decks.log("trimmed_3", "deck a"), "log of trimmed_3")


if __name__ == "__main__":
    unittest.main()
