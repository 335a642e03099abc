"""Loop gain by double injection (benches/loop_series.ctl) and from the pins (benches/loop_ports.ctl), on loops whose gain is known."""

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

import spice  # noqa: E402


def expected(gain, pole1, pole2, load=10e3):
    """(gain at 1 MHz, unity-gain frequency, phase margin) of gain x load/(load + 1k) / ((1 + jf/pole1)(1 + jf/pole2))."""

    def loop(frequency):
        return gain * load / (load + 1e3) / ((1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2))

    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    return abs(loop(1e6)), low, 180 + math.degrees(cmath.phase(loop(low)))


def run_case(name, values):
    text = (HERE / "cases" / "loop" / name).read_text()
    for key, value in (("ROOT", str(ROOT)), *values):
        text = text.replace(key, repr(value) if not isinstance(value, str) else value)
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / name
        deck.write_text(text)
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=120)
    return spice.values(done.stdout)


def measured(gain, pole1, pole2):
    return run_case("two_pole_series.sp", (("A0", gain), ("P1_HZ", pole1), ("P2_HZ", pole2)))


class NortonInjection(unittest.TestCase):
    """benches/loop_series.ctl, injecting across the loop's 1 kOhm resistor."""

    def test_two_poles(self):
        found = measured(100.0, 1e8, 1e10)
        _, frequency, margin = expected(100.0, 1e8, 1e10)
        self.assertAlmostEqual(found["single_fu_hz"] / frequency, 1.0, delta=0.01)
        self.assertAlmostEqual(found["single_pm_deg"], margin, delta=0.5)

    def test_loop_below_unity(self):
        found = measured(1.0, 1e8, 1e10)
        self.assertEqual(found["single_pm_deg"], 180.0)
        self.assertEqual(found["single_fu_hz"], 0.0)


PAIR = {"GM_S": 10e-3, "RO_OHM": 2e3, "CO_F": 100e-15, "RF_OHM": 6e3, "RS_OHM": 1e3, "CS_F": 1e-12}


def pair_expected(values, couple, sign):
    """(loop gain at low frequency, phase margin) of gm Yf / (Yo (Ys + Yf) + Ys Yf), with half the
    coupling resistor on each output in differential mode (sign -1)."""

    def loop(frequency):
        s = 2j * math.pi * frequency
        ys, yf = 1 / values["RS_OHM"] + s * values["CS_F"], 1 / values["RF_OHM"]
        yo = 1 / values["RO_OHM"] + s * values["CO_F"] + (2 / couple if sign < 0 else 0)
        return values["GM_S"] * yf / (yo * (ys + yf) + ys * yf)

    if abs(loop(1e6)) < 1:
        return abs(loop(1e6)), 180.0
    low, high = 1e6, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    return abs(loop(1e6)), 180 + math.degrees(cmath.phase(loop(low)))


class PortInjection(unittest.TestCase):
    """benches/loop_ports.ctl on a pair with shunt feedback, differential and common mode."""

    def run_pair(self, values, couple):
        found = run_case("feedback_pair.sp", (*values.items(), ("COUPLE_OHM", couple)))
        for name, sign in (("differential", -1), ("common", 1)):
            with self.subTest(loop=name, values=values):
                peak, margin = pair_expected(values, couple, sign)
                self.assertAlmostEqual(found[f"{name}_peak"] / peak, 1.0, delta=0.01)
                self.assertAlmostEqual(found[f"{name}_pm_deg"], margin, delta=0.5)

    def test_pair(self):
        # 3 kOhm between the outputs lowers the differential loop gain from 2.2 to 1.3
        self.run_pair(PAIR, 3e3)

    def test_slower_output(self):
        self.run_pair({**PAIR, "CO_F": 1e-12, "GM_S": 30e-3}, 3e3)

    def test_loop_below_unity(self):
        self.run_pair({**PAIR, "GM_S": 2e-3}, 3e3)


if __name__ == "__main__":
    unittest.main()
