import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import flow

DRC_REPORT = """violation type: Short
	srcs: net:_012_ net:_034_
	bbox = ( 10.1, 20.2 ) - ( 10.5, 20.6 ) on Layer Metal2
violation type: Cut Spacing
	srcs: net:clk
	bbox = ( 1.0, 2.0 ) - ( 1.2, 2.2 ) on Layer Via1
"""

STA_LOG = """Startpoint: peak_sync[0]$_DFF_PN1_
             0.2946   slack (MET)
endpoints = 63
setup_slack_ns = 29999.1051
hold_slack_ns = 0.2946
"""


def clean_metrics():
    return {log: {key: 0 for key in keys} for log, keys in flow.VIOLATION_METRICS.items()}


class DrcReport(unittest.TestCase):
    def test_known_answer(self):
        self.assertEqual(flow.count_drc_report(DRC_REPORT), 2)

    def test_empty_report_is_clean(self):
        self.assertEqual(flow.count_drc_report(""), 0)

    def test_garbled_report_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.count_drc_report("Short between two nets\n")


class Violations(unittest.TestCase):
    def test_clean_flow(self):
        found = flow.metric_violations(clean_metrics())
        self.assertEqual(flow.total_violations(0, found), 0)

    def test_other_violations_add(self):
        metrics = clean_metrics()
        metrics["6_report.json"]["finish__timing__drv__max_slew"] = 3
        metrics["5_2_route.json"]["detailedroute__antenna__violating__nets"] = 2
        found = flow.metric_violations(metrics)
        self.assertEqual(flow.total_violations(0, found), 5)

    def test_routing_errors_counted_once_in_either_order(self):
        metrics = clean_metrics()
        metrics["5_2_route.json"]["detailedroute__route__drc_errors"] = 4
        found = flow.metric_violations(metrics)
        self.assertEqual(flow.total_violations(1, found), 4)
        metrics["5_2_route.json"]["detailedroute__route__drc_errors"] = 1
        found = flow.metric_violations(metrics)
        self.assertEqual(flow.total_violations(4, found), 4)

    def test_missing_log_fails(self):
        metrics = clean_metrics()
        del metrics["6_report.json"]
        with self.assertRaises(flow.FlowError):
            flow.metric_violations(metrics)

    def test_missing_or_garbled_metric_fails(self):
        for value in (None, "0", -1, True):
            metrics = clean_metrics()
            if value is None:
                del metrics["5_2_route.json"]["detailedroute__route__drc_errors"]
            else:
                metrics["5_2_route.json"]["detailedroute__route__drc_errors"] = value
            with self.assertRaises(flow.FlowError):
                flow.metric_violations(metrics)


class Timing(unittest.TestCase):
    def test_known_answer(self):
        figures = flow.read_sta(STA_LOG)
        self.assertEqual(figures["endpoints"], 63)
        self.assertAlmostEqual(figures["hold_slack_ns"], 0.2946)
        self.assertAlmostEqual(flow.worst_slack(figures), 0.2946)

    def test_worst_in_either_order(self):
        self.assertEqual(flow.worst_slack({"setup_slack_ns": -0.5, "hold_slack_ns": 0.2}), -0.5)
        self.assertEqual(flow.worst_slack({"setup_slack_ns": 0.2, "hold_slack_ns": -0.5}), -0.5)

    def test_negative_slack_is_kept(self):
        figures = flow.read_sta(STA_LOG.replace("0.2946\n", "-0.0312\n"))
        self.assertAlmostEqual(flow.worst_slack(figures), -0.0312)

    def test_missing_line_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.read_sta(STA_LOG.replace("hold_slack_ns", "hold"))

    def test_untimed_design_fails(self):
        for bad in ("setup_slack_ns = INF", "setup_slack_ns = 1e+30", "setup_slack_ns = nan"):
            with self.assertRaises(flow.FlowError):
                flow.read_sta(STA_LOG.replace("setup_slack_ns = 29999.1051", bad))
        with self.assertRaises(flow.FlowError):
            flow.read_sta(STA_LOG.replace("endpoints = 63", "endpoints = 0"))


if __name__ == "__main__":
    unittest.main()
