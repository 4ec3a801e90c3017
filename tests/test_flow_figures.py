import os
import shutil
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))

import figures  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "flow")


class FlowFigures(unittest.TestCase):
    def setUp(self):
        self.work = tempfile.mkdtemp()
        logs = os.path.join(self.work, "logs", figures.DESIGN)
        os.makedirs(logs)
        shutil.copy(os.path.join(CASES, "5_2_route.json"), logs)
        for corner in ("slow", "fast"):
            shutil.copy(os.path.join(CASES, f"sta_{corner}.log"), self.work)

    def tearDown(self):
        shutil.rmtree(self.work)

    def swap_corners(self):
        slow, fast = (os.path.join(self.work, f"sta_{c}.log") for c in ("slow", "fast"))
        os.rename(slow, slow + ".tmp")
        os.rename(fast, slow)
        os.rename(slow + ".tmp", fast)

    def edit(self, corner, old, new):
        path = os.path.join(self.work, f"sta_{corner}.log")
        text = open(path).read()
        self.assertIn(old, text)
        open(path, "w").write(text.replace(old, new))

    def test_worst_of_both_corners(self):
        for swapped in (False, True):
            if swapped:
                self.swap_corners()
            result = figures.flow_figures(self.work)
            self.assertEqual(result["route_violations"], 4)
            self.assertAlmostEqual(result["setup_slack_ns"], 1.4985, places=4)
            self.assertAlmostEqual(result["hold_slack_ns"], 0.11169, places=4)
            self.assertEqual(result["unconstrained_endpoints"], 3)
            self.assertEqual(result["slew_violations"], 1)
            self.assertEqual(result["cap_violations"], 2)
            self.assertEqual(result["fanout_violations"], 0)

    def test_negative_slack_kept(self):
        self.edit("fast", "hold_slack_ns 0.11168533081149867", "hold_slack_ns -0.2")
        self.assertAlmostEqual(figures.flow_figures(self.work)["hold_slack_ns"], -0.2)

    def test_missing_figure_fails(self):
        self.edit("slow", "fanout_violations 0\n", "")
        with self.assertRaises(figures.FlowError):
            figures.flow_figures(self.work)

    def test_repeated_figure_fails(self):
        self.edit("fast", "slew_violations 1\n", "slew_violations 1\nslew_violations 0\n")
        with self.assertRaises(figures.FlowError):
            figures.flow_figures(self.work)

    def test_garbled_count_fails(self):
        self.edit("slow", "cap_violations 2", "cap_violations two")
        with self.assertRaises(figures.FlowError):
            figures.flow_figures(self.work)

    def test_untimed_slack_fails(self):
        self.edit("slow", "setup_slack_ns 1.4985000331401581", "setup_slack_ns 1e+30")
        with self.assertRaises(figures.FlowError):
            figures.flow_figures(self.work)

    def test_missing_log_fails(self):
        os.remove(os.path.join(self.work, "sta_fast.log"))
        with self.assertRaises(figures.FlowError):
            figures.flow_figures(self.work)

    def test_route_report_without_count_fails(self):
        path = os.path.join(self.work, "logs", figures.DESIGN, "5_2_route.json")
        open(path, "w").write('{"detailedroute__route__wirelength": 1234}')
        with self.assertRaises(figures.FlowError):
            figures.flow_figures(self.work)


if __name__ == "__main__":
    unittest.main()
