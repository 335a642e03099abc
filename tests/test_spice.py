"""The deck helpers' second runs: with Sparse after KLU failed, and with a smaller step after a
transient stopped on a time step too small."""

import sys
import tempfile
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


class SparseAgain(unittest.TestCase):
    """run() with ngspice replaced by a stand-in that fails every deck that asks for KLU."""

    def run_decks(self, deck):
        seen = []

        def fake(text, folder, name):
            seen.append(text)
            (Path(folder) / f"{name}.sp").write_text(text)
            (Path(folder) / f"{name}.log").write_text("")
            if spice.KLU_LINE.search(text):
                return 1, "Error: the stand-in fails with KLU"
            return 0, "done"

        original = spice.ngspice
        spice.ngspice = fake
        try:
            with tempfile.TemporaryDirectory() as folder:
                log = spice.run(deck, folder, "search")
                kept = sorted(path.name for path in Path(folder).iterdir())
        finally:
            spice.ngspice = original
        return log, seen, kept

    def test_klu_failure_runs_sparse(self):
        log, seen, kept = self.run_decks(".control\nset xtrtol=7\noption klu\ntran 50p 1u 0 100p\n.endc\n")
        self.assertEqual(log, "done")
        self.assertEqual(len(seen), 2)
        self.assertIsNone(spice.KLU_LINE.search(seen[1]))
        self.assertIn("tran 50p 1u 0 100p", seen[1])
        self.assertEqual(kept, ["search.klu.log", "search.klu.sp", "search.log", "search.sp"])

    def test_deck_without_klu_fails_once(self):
        calls = []
        original = spice.ngspice
        spice.ngspice = lambda text, folder, name: calls.append(name) or (1, "Error: the stand-in fails")
        try:
            with tempfile.TemporaryDirectory() as folder, self.assertRaises(BadRecord):
                spice.run(".control\ntran 50p 1u 0 100p\n.endc\n", folder, "search")
        finally:
            spice.ngspice = original
        self.assertEqual(calls, ["search"])


if __name__ == "__main__":
    unittest.main()
