"""The trim bench's arithmetic and its static search, on cases with known answers."""

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "scripts"))

import trim  # noqa: E402

CASES = HERE / "cases" / "trim"


class TripCurrent(unittest.TestCase):
    def test_rising_sign(self):
        self.assertAlmostEqual(trim.trip_current(*trim.read_sweep(CASES / "rising.txt"), 0.9) * 1e6, 0.35, places=6)

    def test_level_matters(self):
        # a quarter of the supply is crossed earlier, between 0.2 and 0.3 uA
        self.assertAlmostEqual(trim.trip_current(*trim.read_sweep(CASES / "rising.txt"), 0.45) * 1e6, 0.3, places=6)

    def test_falling_sign_fails(self):
        with self.assertRaises(trim.BadRecord):
            trim.trip_current(*trim.read_sweep(CASES / "falling.txt"), 0.9)

    def test_sign_that_falls_again_fails(self):
        with self.assertRaisesRegex(trim.BadRecord, "falls again"):
            trim.trip_current(*trim.read_sweep(CASES / "bounce.txt"), 0.9)

    def test_garbled_sweep_fails(self):
        with self.assertRaises(trim.BadRecord):
            trim.read_sweep(CASES / "garbled.txt")

    def test_sweep_must_rise(self):
        with self.assertRaises(trim.BadRecord):
            trim.trip_current([0.0, 2e-6, 1e-6], [0.0, 0.0, 1.8], 0.9)


class Codes(unittest.TestCase):
    def test_bits_in_order(self):
        found = {"searched5": 1.8, "searched4": 0.0, "searched3": 1.8, "searched2": 1.8, "searched1": 0.0, "searched0": 1.8}
        self.assertEqual(trim.code_from_bits(found, "searched", 0.9), 45)

    def test_missing_bit_fails(self):
        with self.assertRaises(trim.BadRecord):
            trim.code_from_bits({"searched5": 1.8}, "searched", 0.9)

    def test_step_saturates(self):
        self.assertEqual(trim.stepped(20), 30)
        self.assertEqual(trim.stepped(53), 63)
        self.assertEqual(trim.stepped(60), 63)

    def test_values_skip_failed_measures(self):
        log = "t_half              =  4.5e-07\nt_ready = failed\nsupply_level = 0.9\n"
        self.assertEqual(trim.values(log), {"t_half": 4.5e-07, "supply_level": 0.9})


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
        found = trim.values(done.stdout)
        self.assertIn("static_code", found, done.stdout[-2000:])
        return int(found["static_code"]), found["worse"], found["least"]

    def test_codes(self):
        # the largest code with (code - 26.5) x 0.5 uA below the offset plus the half cell's 0.25 uA
        for offset, code in ((3.3, 33), (0.0, 26), (-0.6, 25), (-13.1, 0), (20.0, 63), (-20.0, 0)):
            with self.subTest(offset=offset):
                self.assertEqual(self.run_case(offset)[0], code)

    def test_worse_and_least_in_both_orders(self):
        self.assertEqual(self.run_case(0.0, 1.0, 2.5)[1:], (2.5, 1.0))
        self.assertEqual(self.run_case(0.0, 2.5, 1.0)[1:], (2.5, 1.0))
        self.assertEqual(self.run_case(0.0, -3.0, 2.0)[1:], (2.0, -3.0))


if __name__ == "__main__":
    unittest.main()
