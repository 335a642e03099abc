"""Edge counting of the detect bench, on cases with known answers."""

import io
import sys
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))

import detect_edges  # noqa: E402

CASES = HERE / "cases" / "detect"


def figures(name):
    folder = CASES / name
    settings = detect_edges.read_settings(folder / "pulses.txt")
    return detect_edges.count(*detect_edges.read_waves(folder / "detect.txt"), settings)


def run_main(name):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        code = detect_edges.main([str(CASES / name)])
    return code, out.getvalue(), err.getvalue()


class Counts(unittest.TestCase):
    def test_ten_hits(self):
        found = figures("ten_hits")
        self.assertEqual((found["hits"], found["false_edges"], found["early_edges"]), (10, 0, 0))
        self.assertAlmostEqual(found["delay_ns"], 2.0, places=3)
        self.assertAlmostEqual(found["cal_time_ns"], 450.0, places=2)

    def test_late_and_double_edges_are_false(self):
        found = figures("late_and_double")
        self.assertEqual((found["hits"], found["false_edges"], found["early_edges"]), (9, 2, 0))

    def test_edge_before_cal_done_is_early(self):
        found = figures("early_edge")
        self.assertEqual((found["hits"], found["false_edges"], found["early_edges"]), (10, 0, 1))

    def test_edge_in_the_dark_is_false(self):
        found = figures("dark_edge")
        self.assertEqual((found["hits"], found["false_edges"], found["early_edges"]), (10, 1, 0))

    def test_only_rising_edges_count(self):
        # detect rests high here, so the rising edges are the pulses' ends, 6 ns after each start
        found = figures("inverted")
        self.assertEqual(found["hits"], 10)
        self.assertAlmostEqual(found["delay_ns"], 6.0, places=3)

    def test_printed_figures(self):
        code, out, _ = run_main("ten_hits")
        self.assertEqual(code, 0)
        self.assertIn("hits = 10\n", out)
        self.assertIn("cal_time_ns = 450\n", out)


class Failures(unittest.TestCase):
    def test_no_cal_done_fails(self):
        code, out, err = run_main("no_cal_done")
        self.assertEqual(code, 1)
        self.assertEqual(out, "")
        self.assertIn("cal_done never rose", err)

    def test_short_run_fails(self):
        self.assertEqual(run_main("cut_short")[0], 1)

    def test_garbled_row_fails(self):
        code, _, err = run_main("garbled")
        self.assertEqual(code, 1)
        self.assertIn("not a row of numbers", err)

    def test_missing_setting_fails(self):
        code, _, err = run_main("no_supply")
        self.assertEqual(code, 1)
        self.assertIn("supply", err)

    def test_missing_folder_fails(self):
        self.assertEqual(run_main("no_such_case")[0], 1)


if __name__ == "__main__":
    unittest.main()
