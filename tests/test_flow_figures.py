"""The flow bench's figures, on work folders laid out from known excerpts."""

import io
import shutil
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))

import flow_figures  # noqa: E402

CASES = HERE / "cases" / "flow"


def run(route="route.json", report="report.json", sdc="final.sdc"):
    """Lays the cases out as the flow does in a work folder and reads it."""
    with tempfile.TemporaryDirectory() as work:
        logs = Path(work) / "logs" / flow_figures.RUN
        results = Path(work) / "results" / flow_figures.RUN
        logs.mkdir(parents=True)
        results.mkdir(parents=True)
        for case, target in ((route, logs / "5_2_route.json"), (report, logs / "6_report.json"),
                             (sdc, results / "6_1_fill.sdc")):
            if case is not None:
                shutil.copy(CASES / case, target)
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            code = flow_figures.main([work])
    return code, out.getvalue(), err.getvalue()


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines())


class Figures(unittest.TestCase):
    def test_clean_run(self):
        code, out, err = run()
        self.assertEqual(code, 0, err)
        self.assertEqual(figures(out), {"route_violations": "0", "setup_slack_ns": "5.3564",
                                        "hold_slack_ns": "0.0992"})

    def test_worst_corner_in_either_order(self):
        code, out, err = run(report="report_swapped.json")
        self.assertEqual(code, 0, err)
        self.assertEqual(figures(out)["setup_slack_ns"], "-0.2100")
        self.assertEqual(figures(out)["hold_slack_ns"], "0.0400")

    def test_violations_are_counted(self):
        code, out, _ = run(route="route_shorts.json")
        self.assertEqual(code, 0)
        self.assertEqual(figures(out)["route_violations"], "3")


class Failures(unittest.TestCase):
    def assertFails(self, says, **files):
        code, out, err = run(**files)
        self.assertEqual(code, 1)
        self.assertEqual(out, "")
        self.assertIn(says, err)

    def test_garbled_route_metrics(self):
        self.assertFails("not JSON", route="route_garbled.json")

    def test_missing_files(self):
        self.assertFails("5_2_route.json is missing", route=None)
        self.assertFails("6_report.json is missing", report=None)
        self.assertFails("6_1_fill.sdc is missing", sdc=None)

    def test_missing_corner(self):
        self.assertFails("corner:fast is missing", report="report_one_corner.json")

    def test_corners_against_the_flow(self):
        self.assertFails("is not the flow's worst", report="report_disagrees.json")

    def test_nothing_timed(self):
        self.assertFails("no setup path was timed", report="report_untimed.json")

    def test_derate(self):
        self.assertFails("sets no set_timing_derate -early", sdc="final_no_derate.sdc")
        self.assertFails("-late is 1.02, not 1.05", sdc="final_late_2pct.sdc")
        self.assertFails("not a plain early or late derate", sdc="final_cell_only.sdc")

    def test_route_metrics_in_place_of_report(self):
        self.assertFails("is missing or not a number", report="route.json")


if __name__ == "__main__":
    unittest.main()
