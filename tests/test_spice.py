"""The deck helpers' second run of a transient that stopped on a time step too small."""

import sys
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))

import spice  # noqa: E402
from spice import BadRecord  # noqa: E402


class Numbers(unittest.TestCase):
    def test_scale_letters(self):
        self.assertAlmostEqual(spice.spice_number("50p"), 50e-12)
        self.assertAlmostEqual(spice.spice_number("2e-10"), 2e-10)
        self.assertAlmostEqual(spice.spice_number("1N"), 1e-9)

    def test_garbled_fails(self):
        with self.assertRaises(BadRecord):
            spice.spice_number("50ps")


class SmallerStep(unittest.TestCase):
    def test_largest_step_cut(self):
        deck = ".control\nset xtrtol=7\ntran 50p 5.76e-07 0 50p\nmeas tran a avg v(x) from=0 to=1n\n.endc\n"
        retry, largest = spice.smaller_step(deck)
        self.assertIn("tran 50p 5.76e-07 0 4e-11\n", retry)
        self.assertIn("meas tran a avg v(x) from=0 to=1n", retry)
        self.assertAlmostEqual(largest, 40e-12)

    def test_no_single_transient_no_retry(self):
        self.assertIsNone(spice.smaller_step(".control\nop\n.endc\n"))
        self.assertIsNone(spice.smaller_step("tran 1n 1u 0 1n\ntran 1n 2u 0 1n\n"))


if __name__ == "__main__":
    unittest.main()
