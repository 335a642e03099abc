"""The datasheet's table from run logs, on a small run with known figures."""

import sys
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))

import datasheet  # noqa: E402

CASES = HERE / "cases" / "datasheet"


class Spread(unittest.TestCase):
    def setUp(self):
        self.places = datasheet.collect(CASES / "run", "ac")

    def test_typical_is_tt_and_extremes_span_every_run(self):
        self.assertEqual(datasheet.spread(self.places, "zt_dbohm"), (70.2, 71.7, 73.0))
        self.assertEqual(datasheet.spread(self.places, "bw_mhz"), (256.4, 328.4, 429.0))

    def test_order_of_runs_does_not_matter(self):
        reordered = dict(reversed(list(self.places.items())))
        self.assertEqual(datasheet.spread(reordered, "bw_mhz"), (256.4, 328.4, 429.0))

    def test_figure_missing_at_tt_fails(self):
        places = {name: found for name, found in self.places.items() if name != "tt"}
        with self.assertRaises(datasheet.BadRecord):
            datasheet.spread(places, "zt_dbohm")

    def test_missing_bench_fails(self):
        with self.assertRaises(datasheet.BadRecord):
            datasheet.collect(CASES / "run", "trim")

    def test_runs_are_counted(self):
        self.assertEqual(datasheet.places_text(self.places), "2 corners and 1 seed")


class Background(unittest.TestCase):
    def test_worst_run_and_typical(self):
        places = {
            "tt": {"threshold_low_ua": 4.7, "threshold_high_ua": 5.0},
            "ss_hot": {"threshold_low_ua": 4.1, "threshold_high_ua": 4.3},
            "ff_cold": {"threshold_low_ua": 5.6, "threshold_high_ua": 5.9},
        }
        (rise, rise_typical), (fall, fall_typical) = datasheet.background_steps(places)
        self.assertAlmostEqual(rise, 0.1)
        self.assertAlmostEqual(rise_typical, 0.7)
        self.assertAlmostEqual(fall, 0.1)
        self.assertAlmostEqual(fall_typical, 1.0)

    def test_missing_window_fails(self):
        with self.assertRaises(datasheet.BadRecord):
            datasheet.background_steps({"tt": {"threshold_low_ua": 4.7}})


class Table(unittest.TestCase):
    def test_table_goes_between_the_markers(self):
        text = f"head\n{datasheet.TABLE_START}\nold\n{datasheet.TABLE_END}\ntail\n"
        written = datasheet.replace_table(text, "| new |", "note")
        self.assertNotIn("old", written)
        self.assertTrue(written.startswith("head\n") and written.endswith("tail\n"))
        self.assertIn("note\n\n| new |", written)

    def test_missing_marker_fails(self):
        with self.assertRaises(datasheet.BadRecord):
            datasheet.replace_table(f"head\n{datasheet.TABLE_START}\n", "| new |", "note")


class Curves(unittest.TestCase):
    def test_columns(self):
        self.assertEqual(datasheet.read_columns(CASES / "curve.txt"), [[1e6, 2e6], [3.8e3, 3.7e3]])

    def test_garbled_curve_fails(self):
        with self.assertRaises(datasheet.BadRecord):
            datasheet.read_columns(CASES / "garbled.txt")


if __name__ == "__main__":
    unittest.main()
