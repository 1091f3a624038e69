import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import peg_phase

CASE_LOG = """Circuit: x
second_strobe = 3.2e-02
sel = 0.0001
correct = 1
margin_mv = 11.8
teg8_mv = 362.1
peg8_mv = 373.9
decision_ms = 32.29
crest_lead_ms = 4.8
rect_sag_mv = 0.4
rect_load_idle_ua = 0.66
rect_load_conducting_ua = 0.9
conducting_us = 40
"""


def figures(margin, correct=1):
    return {"sel": 0.0, "correct": correct, "margin_mv": margin, "teg8_mv": 362.0, "peg8_mv": 374.0,
            "decision_ms": 32.0, "crest_lead_ms": 4.8, "rect_sag_mv": 0.5,
            "rect_load_idle_ua": 0.6, "rect_load_conducting_ua": 0.8, "conducting_us": 40.0}


class Cases(unittest.TestCase):
    def test_full_set(self):
        selected = peg_phase.cases()
        self.assertEqual(len(selected), 24)
        self.assertEqual(selected[0], ("peg", 0))
        self.assertEqual(selected[-1], ("teg", 165))

    def test_sweep_adds_odd_phases(self):
        selected = peg_phase.sweep()
        self.assertEqual(len(selected), 26)
        self.assertEqual(selected[:24], peg_phase.cases())
        self.assertEqual(selected[24:], [("peg", 127), ("peg", 172)])

    def test_subset_keeps_both_orders(self):
        self.assertEqual(peg_phase.cases((105, 135, 165)),
                         [("peg", 105), ("peg", 135), ("peg", 165), ("teg", 105), ("teg", 135), ("teg", 165)])

    def test_given_cases_keep_their_order(self):
        self.assertEqual(peg_phase.parse_cases("teg:0, peg:165"), [("teg", 0), ("peg", 165)])

    def test_garbled_case_fails(self):
        for text in ("peg:", "both:90", "peg:90.5", "peg 90", "", "peg:360"):
            with self.subTest(text=text), self.assertRaises(ValueError):
                peg_phase.parse_cases(text)

    def test_repeated_case_fails(self):
        with self.assertRaises(ValueError):
            peg_phase.parse_cases("peg:90,peg:90")

    def test_voltages(self):
        self.assertEqual(peg_phase.voltages("peg"), (3.0, 2.9))
        self.assertEqual(peg_phase.voltages("teg"), (2.9, 3.0))
        with self.assertRaises(ValueError):
            peg_phase.voltages("both")


class RunName(unittest.TestCase):
    def test_changed_files(self):
        porcelain = " M benches/peg_phase.sp\n?? tools/new.py\nR  cells/old.spice -> cells/new.spice\n"
        self.assertEqual(peg_phase.changed_files(porcelain), ["benches/peg_phase.sp", "tools/new.py", "cells/new.spice"])

    def test_clean_tree(self):
        self.assertEqual(peg_phase.changed_files(""), [])


class DeckText(unittest.TestCase):
    def test_case_parameters_replace_the_default(self):
        text = peg_phase.deck_text(".temp 27\n", "/tmp/cells.spice", "teg", 45)
        self.assertIn(".param phase=45 peg_voc=2.9 teg_voc=3\n", text)
        self.assertEqual(text.count(".param phase="), 1)
        self.assertIn(".subckt gabtep ", text)
        self.assertIn(".subckt gabtep_analog ", text)
        self.assertIn(".subckt peg_source ", text)
        self.assertNotIn(".include cells/", text)
        self.assertNotIn("$ROOT", text)
        self.assertIn(f"{peg_phase.ROOT}/build/rtl/sequencer.vvp", text)
        self.assertIn(".include /tmp/cells.spice\n", text)
        self.assertTrue(text.startswith(peg_phase.TEMPLATE.read_text().split("\n", 1)[0] + "\n.temp 27\n"))


class ParseCase(unittest.TestCase):
    def test_known_values(self):
        values = peg_phase.parse_case(CASE_LOG)
        self.assertAlmostEqual(values["margin_mv"], 11.8)
        self.assertEqual(values["correct"], 1)
        self.assertNotIn("second_strobe", values)

    def test_missing_figure_fails(self):
        with self.assertRaises(ValueError):
            peg_phase.parse_case(CASE_LOG.replace("margin_mv = 11.8\n", ""))

    def test_empty_echo_fails(self):
        with self.assertRaises(ValueError):
            peg_phase.parse_case(CASE_LOG.replace("margin_mv = 11.8", "margin_mv = "))

    def test_not_a_number_fails(self):
        with self.assertRaises(ValueError):
            peg_phase.parse_case(CASE_LOG.replace("11.8", "nan"))

    def test_repeated_figure_fails(self):
        with self.assertRaises(ValueError):
            peg_phase.parse_case(CASE_LOG + "sel = 1\n")


class Summary(unittest.TestCase):
    def test_all_correct(self):
        result = peg_phase.summary({("peg", 0): figures(12.0), ("teg", 135): figures(9.5), ("peg", 90): figures(11.0)})
        self.assertEqual(result["correct_pct"], 100.0)
        self.assertEqual(result["cases"], 3)
        self.assertEqual(result["margin_mv"], 9.5)
        self.assertEqual(result["worst_phase_deg"], 135)

    def test_wrong_decision_counts_and_leads(self):
        result = peg_phase.summary({("peg", 120): figures(-3.0, correct=0), ("teg", 0): figures(12.0)})
        self.assertEqual(result["correct_pct"], 50.0)
        self.assertEqual(result["margin_mv"], -3.0)
        self.assertEqual(result["worst_phase_deg"], 120)

    def test_record_lists_cases_that_did_not_run(self):
        page = peg_phase.record_page({("peg", 90): figures(1.3)}, {("teg", 90): "ngspice failed in teg_90.sp"},
                                     "a test")
        self.assertTrue(page.startswith(".. Generated by tools/peg_phase.py from a test."))
        self.assertIn("did not run: ngspice failed in teg_90.sp", page)
        self.assertIn("     - 1.30", page)
        self.assertLess(page.index("   * - PEG"), page.index("   * - TEG"))

    def test_worst_case_in_each_order(self):
        results = {("peg", 0): figures(12.0), ("peg", 165): figures(4.0), ("teg", 0): figures(8.0),
                   ("teg", 165): figures(20.0)}
        self.assertEqual(peg_phase.worst_cases(results), {"peg": ("peg", 165), "teg": ("teg", 0)})
        results = {("peg", 0): figures(4.0), ("peg", 165): figures(12.0), ("teg", 0): figures(20.0),
                   ("teg", 165): figures(8.0)}
        self.assertEqual(peg_phase.worst_cases(results), {"peg": ("peg", 0), "teg": ("teg", 165)})

    def test_record_names_wrong_decisions_and_missing_conduction(self):
        missed = dict(figures(-0.05, correct=0), crest_lead_ms=-1, conducting_us=0.0)
        page = peg_phase.record_page({("peg", 135): missed, ("teg", 135): figures(22.0)}, {}, "a test")
        self.assertIn("wrong with the PEG higher at 135 deg", page)
        self.assertIn("least margin is -0.05 mV, at 135 deg", page)
        self.assertIn("     - no conduction", page)
        self.assertIn("     - 4.80", page)

    def test_no_cases_fails(self):
        with self.assertRaises(ValueError):
            peg_phase.summary({})


if __name__ == "__main__":
    unittest.main()
