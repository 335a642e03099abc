"""The trim bench's arithmetic and its static search, on cases with known answers."""

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "scripts"))

import spice  # noqa: E402
import trim  # noqa: E402

CASES = HERE / "cases" / "trim"


class TripCurrent(unittest.TestCase):
    def test_rising_sign(self):
        self.assertAlmostEqual(trim.trip_current(*trim.read_sweep(CASES / "rising.txt"), 0.9) * 1e6, 0.35, places=6)

    def test_level_matters(self):
        # a quarter of the supply is crossed earlier, between 0.2 and 0.3 uA
        self.assertAlmostEqual(trim.trip_current(*trim.read_sweep(CASES / "rising.txt"), 0.45) * 1e6, 0.3, places=6)

    def test_falling_sign_fails(self):
        with self.assertRaises(spice.BadRecord):
            trim.trip_current(*trim.read_sweep(CASES / "falling.txt"), 0.9)

    def test_sign_that_falls_again_fails(self):
        with self.assertRaisesRegex(spice.BadRecord, "falls again"):
            trim.trip_current(*trim.read_sweep(CASES / "bounce.txt"), 0.9)

    def test_garbled_sweep_fails(self):
        with self.assertRaises(spice.BadRecord):
            trim.read_sweep(CASES / "garbled.txt")

    def test_sweep_must_rise(self):
        with self.assertRaises(spice.BadRecord):
            trim.trip_current([0.0, 2e-6, 1e-6], [0.0, 0.0, 1.8], 0.9)


class Codes(unittest.TestCase):
    def test_bits_in_order(self):
        found = {"searched5": 1.8, "searched4": 0.0, "searched3": 1.8, "searched2": 1.8, "searched1": 0.0, "searched0": 1.8}
        self.assertEqual(trim.code_from_bits(found, "searched", 0.9), 45)

    def test_missing_bit_fails(self):
        with self.assertRaises(spice.BadRecord):
            trim.code_from_bits({"searched5": 1.8}, "searched", 0.9)

    def test_step_saturates(self):
        self.assertEqual(trim.stepped(20), 30)
        self.assertEqual(trim.stepped(53), 63)
        self.assertEqual(trim.stepped(60), 63)

    def test_values_skip_failed_measures(self):
        log = "t_quarter           =  4.5e-07\nt_ready = failed\nsupply_level = 0.9\n"
        self.assertEqual(spice.values(log), {"t_quarter": 4.5e-07, "supply_level": 0.9})

    def test_half_bit(self):
        self.assertEqual(trim.level_bit({"searched_half": 1.7}, "searched_half", 0.9), 1)
        self.assertEqual(trim.level_bit({"searched_half": 0.1}, "searched_half", 0.9), 0)
        with self.assertRaises(spice.BadRecord):
            trim.level_bit({}, "searched_half", 0.9)


class ThresholdWindow(unittest.TestCase):
    def test_window_about_the_step(self):
        # a step of 5 uA over 10 codes is an LSB of 0.5 uA, and the window is a quarter LSB each way
        lsb, low, high = trim.threshold_window(-0.2e-6, 4.8e-6, 26, 36)
        self.assertAlmostEqual(lsb * 1e6, 0.5)
        self.assertAlmostEqual(low * 1e6, 4.875)
        self.assertAlmostEqual(high * 1e6, 5.125)

    def test_saturated_step_counts_its_codes(self):
        lsb, low, high = trim.threshold_window(0.1e-6, 2.6e-6, 58, 63)
        self.assertAlmostEqual(lsb * 1e6, 0.5)
        self.assertAlmostEqual(low * 1e6, 2.375)

    def test_no_step_fails(self):
        with self.assertRaises(spice.BadRecord):
            trim.threshold_window(0.0, 1e-6, 63, 63)


class TesterTrim(unittest.TestCase):
    LOG = ("trim_boundary = 12\n"
           "tester_trim = 11\ntester_trip = 5.12e-06\n"
           "tester_trim = 12\ntester_trip = 4.93E-06\n")

    def test_trips_in_order(self):
        self.assertEqual(trim.tester_trips(self.LOG), [(11, 5.12e-6), (12, 4.93e-6)])

    def test_nearest_in_both_orders(self):
        self.assertEqual(trim.nearest_trim([(11, 5.12e-6), (12, 4.93e-6)]), (12, 4.93e-6))
        self.assertEqual(trim.nearest_trim([(12, 4.93e-6), (11, 5.12e-6)]), (12, 4.93e-6))
        self.assertEqual(trim.nearest_trim([(11, 5.05e-6), (12, 4.8e-6)]), (11, 5.05e-6))

    def test_tie_takes_the_lower_code(self):
        self.assertEqual(trim.nearest_trim([(12, -1.0), (11, 1.0)], target=0.0), (11, 1.0))

    def test_no_trips_fail(self):
        with self.assertRaises(spice.BadRecord):
            trim.tester_trips("trim_boundary = 12\n")

    def test_trip_without_code_fails(self):
        with self.assertRaises(spice.BadRecord):
            trim.tester_trips("tester_trip = 4.9e-06\n")

    def test_garbled_trip_fails(self):
        with self.assertRaises(spice.BadRecord):
            trim.tester_trips("tester_trim = 11\ntester_trip = failed\n")


class StaticSearch(unittest.TestCase):
    """benches/search.ctl and worse.ctl on an ideal comparator, in ngspice."""

    def run_case(self, offset_ua, first=1.0, second=2.0):
        text = (HERE / "cases" / "search" / "comparator.sp").read_text()
        text = text.replace("ROOT", str(ROOT)).replace("OFFSET_UA", repr(offset_ua))
        text = text.replace("FIRST", repr(first)).replace("SECOND", repr(second))
        with tempfile.TemporaryDirectory() as folder:
            deck = Path(folder) / "comparator.sp"
            deck.write_text(text)
            done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=120)
        found = spice.values(done.stdout)
        self.assertIn("static_code", found, done.stdout[-2000:])
        return (int(found["static_code"]), int(found["static_half"])), found["worse"], found["least"]

    def test_codes(self):
        # the correction (code - 26.5 - half / 2) x 0.5 uA nearest the offset, on a 0.25 uA grid
        cases = ((3.3, (33, 0)), (0.0, (27, 1)), (-0.6, (26, 1)), (0.2, (27, 0)), (-13.1, (1, 1)), (-13.3, (0, 0)),
                 (20.0, (63, 0)), (-20.0, (0, 1)))
        for offset, setting in cases:
            with self.subTest(offset=offset):
                self.assertEqual(self.run_case(offset)[0], setting)

    def test_near_search_matches_the_search(self):
        # the offset moves after a first search, and the search from its last result must land
        # where a whole new search does, up or down, at the range's ends and across the half cell
        cases = ((0.0, 0.3), (0.0, -0.3), (3.3, 1.0), (1.0, 3.3), (-13.1, -13.3), (-13.3, -12.0),
                 (12.0, 20.0), (20.0, 12.0), (-20.0, 5.0), (0.2, -0.6), (0.0, 0.0))
        text = (HERE / "cases" / "search" / "near.sp").read_text().replace("ROOT", str(ROOT))
        for first, second in cases:
            with self.subTest(first=first, second=second), tempfile.TemporaryDirectory() as folder:
                deck = Path(folder) / "near.sp"
                deck.write_text(text.replace("FIRST_UA", repr(first)).replace("SECOND_UA", repr(second)))
                done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=120)
                found = spice.values(done.stdout)
                self.assertIn("near_code", found, done.stdout[-2000:])
                self.assertEqual((found["near_code"], found["near_half"]), (found["static_code"], found["static_half"]))

    def test_worse_and_least_in_both_orders(self):
        self.assertEqual(self.run_case(0.0, 1.0, 2.5)[1:], (2.5, 1.0))
        self.assertEqual(self.run_case(0.0, 2.5, 1.0)[1:], (2.5, 1.0))
        self.assertEqual(self.run_case(0.0, -3.0, 2.0)[1:], (2.0, -3.0))


if __name__ == "__main__":
    unittest.main()
