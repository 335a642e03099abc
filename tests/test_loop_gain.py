"""Double-injection loop gain (benches/loop_gain.ctl) on loops whose gain is known."""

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


def expected(gain, pole1, pole2):
    """(gain at 1 MHz, unity-gain frequency, phase margin) of gain x 10/11 / ((1 + jf/pole1)(1 + jf/pole2))."""

    def loop(frequency):
        return gain * 10 / 11 / ((1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2))

    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    return abs(loop(1e6)), low, 180 + math.degrees(cmath.phase(loop(low)))


def measured(gain, pole1, pole2):
    text = (HERE / "cases" / "loop" / "two_pole.sp").read_text()
    for name, value in (("ROOT", str(ROOT)), ("A0", repr(gain)), ("P1_HZ", repr(pole1)), ("P2_HZ", repr(pole2))):
        text = text.replace(name, value)
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "two_pole.sp"
        deck.write_text(text)
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=120)
    return trim.values(done.stdout)


class DoubleInjection(unittest.TestCase):
    def check(self, gain, pole1, pole2):
        found = measured(gain, pole1, pole2)
        start, frequency, margin = expected(gain, pole1, pole2)
        self.assertAlmostEqual(found["loop_dc"] / start, 1.0, delta=0.001)
        self.assertAlmostEqual(found["loop_fu_hz"] / frequency, 1.0, delta=0.01)
        self.assertAlmostEqual(found["loop_pm_deg"], margin, delta=0.5)

    def test_well_damped_loop(self):
        self.check(100.0, 1e8, 1e10)

    def test_poorly_damped_loop(self):
        self.check(1000.0, 1e7, 3e9)


if __name__ == "__main__":
    unittest.main()
