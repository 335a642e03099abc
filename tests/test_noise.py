"""Sizing of the injected noise source and the probe of what reaches the comparator."""

import math
import sys
import tempfile
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))

import spice  # noqa: E402
from spice import BadRecord  # noqa: E402

CASES = HERE / "cases" / "noise"


def one_pole(corner, start=1e6, stop=10e9, per_decade=40, low=131800.0):
    count = int(round(math.log10(stop / start) * per_decade)) + 1
    frequencies = [start * 10 ** (index / per_decade) for index in range(count)]
    return frequencies, [low / math.sqrt(1 + (f / corner) ** 2) for f in frequencies]


class HeldShare(unittest.TestCase):
    def test_wide_band_passes_all(self):
        # a band far above 1 / step passes the whole variance
        self.assertAlmostEqual(spice.held_noise_share(*one_pole(1e12, stop=1e13)), 1.0, places=2)

    def test_one_pole_known_answer(self):
        # Values held for T through one pole of time constant tau keep the share
        # sqrt(1 - tau / T (1 - exp(-T / tau))) of their rms, from the triangle autocorrelation
        for corner in (100e6, 200e6, 400e6):
            tau, step = 1 / (2 * math.pi * corner), 1e-9
            exact = math.sqrt(1 - tau / step * (1 - math.exp(-step / tau)))
            self.assertAlmostEqual(spice.held_noise_share(*one_pole(corner)), exact, delta=0.01)

    def test_narrower_band_passes_less(self):
        self.assertLess(spice.held_noise_share(*one_pole(200e6)), spice.held_noise_share(*one_pole(400e6)))

    def test_short_span_fails(self):
        with self.assertRaises(BadRecord):
            spice.held_noise_share(*one_pole(300e6, stop=1e9))

    def test_source_from_file(self):
        frequencies, magnitudes = one_pole(300e6)
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "transfer.txt").write_text(
                "".join(f" {f:.8e}  {m:.8e} \n" for f, m in zip(frequencies, magnitudes)))
            sigma = spice.noise_source(folder, 400e-9)
        self.assertAlmostEqual(sigma * spice.held_noise_share(frequencies, magnitudes) / 400e-9, 1.0, places=6)
        self.assertGreater(sigma, 400e-9)


class Transfer(unittest.TestCase):
    def test_garbled_fails(self):
        with self.assertRaises(BadRecord):
            spice.read_transfer(CASES / "garbled.txt")

    def test_falling_frequency_fails(self):
        with self.assertRaises(BadRecord):
            spice.read_transfer(CASES / "backwards.txt")


class Probe(unittest.TestCase):
    def test_rms_about_the_mean(self):
        found = {"probe_low_ohm": 100e3, "probe_mean": 0.03, "probe_rms": 0.05}
        self.assertAlmostEqual(spice.injected_at_comparator(found) * 1e9, 400.0, places=6)

    def test_missing_figure_fails(self):
        with self.assertRaises(BadRecord):
            spice.injected_at_comparator({"probe_low_ohm": 100e3, "probe_rms": 0.05})

    def test_rms_under_mean_fails(self):
        with self.assertRaises(BadRecord):
            spice.injected_at_comparator({"probe_low_ohm": 100e3, "probe_mean": 0.06, "probe_rms": 0.05})

    def test_target_floor(self):
        self.assertEqual(spice.noise_target(300e-9), 400e-9)
        self.assertEqual(spice.noise_target(450e-9), 450e-9)


class Sizing(unittest.TestCase):
    """injected_noise with the simulator replaced by a linear channel whose probe reads a given
    share of what the source was sized for, as a seed's draws do."""

    def sized(self, share):
        decks = []
        original = (spice.noise_source, spice.probe_deck, spice.run, spice.values)
        spice.noise_source = lambda folder, target: target * 2.0
        spice.probe_deck = lambda header, netlist, vdd, sigma, seed, trim: sigma
        spice.run = lambda sigma, folder, name: decks.append(name) or sigma
        spice.values = lambda sigma: {"probe_low_ohm": 1.0, "probe_mean": 0.0, "probe_rms": sigma / 2.0 * share}
        try:
            return spice.injected_noise("", "", 1.8, ".", 300e-9), decks
        finally:
            spice.noise_source, spice.probe_deck, spice.run, spice.values = original

    def test_margin_without_a_second_probe(self):
        (target, sigma, measured), decks = self.sized(1.0)
        self.assertEqual(decks, ["probe"])
        self.assertAlmostEqual(measured / target, spice.NOISE_MARGIN)

    def test_short_draws_are_scaled_and_probed_again(self):
        (target, sigma, measured), decks = self.sized(0.95)
        self.assertEqual(decks, ["probe", "probe_rescaled"])
        self.assertAlmostEqual(measured / target, spice.RESCALE_MARGIN * (1 + spice.PROBE_STEP_ERROR))
        self.assertGreaterEqual(measured, target)

    def test_still_short_after_the_second_probe_fails(self):
        # a probe that reads far under what it was sized for fails whatever the scaling
        original = spice.values
        reads = iter([0.5, 0.01])
        try:
            with self.assertRaises(BadRecord):
                decks = []
                saved = (spice.noise_source, spice.probe_deck, spice.run)
                spice.noise_source = lambda folder, target: target
                spice.probe_deck = lambda header, netlist, vdd, sigma, seed, trim: sigma
                spice.run = lambda sigma, folder, name: decks.append(name) or sigma
                spice.values = lambda sigma: {"probe_low_ohm": 1.0, "probe_mean": 0.0, "probe_rms": 400e-9 * next(reads)}
                spice.injected_noise("", "", 1.8, ".", 300e-9)
        finally:
            spice.noise_source, spice.probe_deck, spice.run = saved
            spice.values = original


if __name__ == "__main__":
    unittest.main()
