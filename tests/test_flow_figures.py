import contextlib
import io
import os
import shutil
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases", "flow")
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import flow_figures  # noqa: E402


class FlowFigures(unittest.TestCase):
    def work(self, route="route_clean.json", slack="slack_clean.rpt", report="report_clean.json"):
        """an ORFS work folder holding the named cases; None leaves a file out"""
        work = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, work)
        logs = os.path.join(work, "logs", "ihp-sg13g2", "sequencer", "base")
        reports = os.path.join(work, "reports", "ihp-sg13g2", "sequencer", "base")
        os.makedirs(logs)
        os.makedirs(reports)
        for case, folder, name in ((route, logs, "5_2_route.json"), (report, logs, "6_report.json"),
                                   (slack, reports, "6_corner_slack.rpt")):
            if case:
                shutil.copy(os.path.join(CASES, case), os.path.join(folder, name))
        return work

    def run_main(self, work):
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            code = flow_figures.main([work])
        figures = {}
        for line in out.getvalue().splitlines():
            name, _, value = line.partition(" = ")
            figures[name] = float(value)
        return code, figures, err.getvalue()

    def test_clean_run(self):
        code, figures, _ = self.run_main(self.work())
        self.assertEqual(code, 0)
        self.assertEqual(figures["route_violations"], 0)
        self.assertAlmostEqual(figures["setup_slack_slow_ns"], 9.645, places=4)
        self.assertAlmostEqual(figures["hold_slack_fast_ns"], 0.0957, places=4)
        # slow gives the worst setup and fast the worst hold
        self.assertAlmostEqual(figures["setup_slack_ns"], 9.645, places=4)
        self.assertAlmostEqual(figures["hold_slack_ns"], 0.0957, places=4)

    def test_worst_from_the_other_corners(self):
        code, figures, _ = self.run_main(self.work(slack="slack_fast_setup_worst.rpt",
                                                   report="report_fast_setup_worst.json"))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["setup_slack_ns"], -0.25, places=4)
        self.assertAlmostEqual(figures["hold_slack_ns"], 0.12, places=4)

    def test_violations_add_up(self):
        code, figures, _ = self.run_main(self.work(route="route_violations.json"))
        self.assertEqual(code, 0)
        self.assertEqual(figures["route_violations"], 4)
        self.assertEqual(figures["route_drc_errors"], 3)
        self.assertEqual(figures["antenna_violating_nets"], 1)

    def assert_fails(self, work, words):
        code, figures, err = self.run_main(work)
        self.assertEqual(code, 1)
        self.assertEqual(figures, {})
        self.assertIn(words, err)

    def test_missing_reports(self):
        self.assert_fails(self.work(route=None), "5_2_route.json")
        self.assert_fails(self.work(slack=None), "6_corner_slack.rpt")
        self.assert_fails(self.work(report=None), "6_report.json")

    def test_missing_figures(self):
        self.assert_fails(self.work(route="route_no_drc.json"), "detailedroute__route__drc_errors")
        self.assert_fails(self.work(slack="slack_no_fast_hold.rpt"), "no hold_slack_ns at fast")

    def test_garbled_reports(self):
        self.assert_fails(self.work(route="route_truncated.json"), "not JSON")
        self.assert_fails(self.work(slack="slack_garbled.rpt"), "not a number")
        self.assert_fails(self.work(slack="slack_unconstrained.rpt"), "no constrained path")

    def test_report_from_another_session(self):
        self.assert_fails(self.work(report="report_other_session.json"), "finish__timing__setup__ws")


if __name__ == "__main__":
    unittest.main()
