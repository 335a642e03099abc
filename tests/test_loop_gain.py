"""Double-injection loop gain (benches/loop_series.ctl and loop_series_pair.ctl) on loops whose gain is known."""

import cmath
import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "scripts"))

import trim  # noqa: E402


def expected(gain, pole1, pole2, load=10e3):
    """(gain at 1 MHz, unity-gain frequency, phase margin) of gain x load/(load + 1k) / ((1 + jf/pole1)(1 + jf/pole2))."""

    def loop(frequency):
        return gain * load / (load + 1e3) / ((1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2))

    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    return abs(loop(1e6)), low, 180 + math.degrees(cmath.phase(loop(low)))


def measured(gain, pole1, pole2, couple=2e3):
    text = (HERE / "cases" / "loop" / "two_pole_series.sp").read_text()
    for name, value in (("ROOT", str(ROOT)), ("A0", repr(gain)), ("P1_HZ", repr(pole1)), ("P2_HZ", repr(pole2)),
                        ("COUPLE_OHM", repr(couple))):
        text = text.replace(name, value)
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "two_pole_series.sp"
        deck.write_text(text)
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=120)
    return trim.values(done.stdout)


class NortonInjection(unittest.TestCase):
    """benches/loop_series.ctl and loop_series_pair.ctl, injecting across the loop's 1 kOhm resistor."""

    def test_single_and_pair(self):
        found = measured(100.0, 1e8, 1e10, couple=2e3)
        # 2 kOhm between the pair's loads puts 1 kOhm to the virtual ground beside each 10 kOhm load
        for name, load in (("single", 10e3), ("common", 10e3), ("differential", 1 / (1 / 10e3 + 1 / 1e3))):
            with self.subTest(loop=name):
                _, frequency, margin = expected(100.0, 1e8, 1e10, load)
                self.assertAlmostEqual(found[f"{name}_fu_hz"] / frequency, 1.0, delta=0.01)
                self.assertAlmostEqual(found[f"{name}_pm_deg"], margin, delta=0.5)

    def test_loop_below_unity(self):
        found = measured(1.0, 1e8, 1e10, couple=2e3)
        for name in ("single", "common", "differential"):
            with self.subTest(loop=name):
                self.assertEqual(found[f"{name}_pm_deg"], 180.0)
                self.assertEqual(found[f"{name}_fu_hz"], 0.0)


if __name__ == "__main__":
    unittest.main()
