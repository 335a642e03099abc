"""The edge bench's pulse train and its count of detect's edges, on cases with known answers."""

import sys
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))

import edges  # noqa: E402

SHAPES = ((1.1, 1e-9, 2e-9, 1e-9, 2), (10e-6, 10e-9, 0.0, 10e-9, 1))


class Train(unittest.TestCase):
    def test_dark_gap_between_windows(self):
        train = edges.pulses(5e-6, SHAPES, first=100e-9)
        # windows 100 to 116, 136 to 152 and 172 to 204 ns, 20 ns of dark between them
        self.assertEqual([round(item.start * 1e9, 6) for item in train], [100.0, 136.0, 172.0])
        for before, after in zip(train, train[1:]):
            self.assertGreaterEqual(after.window[0] - before.window[1], 20e-9 * 0.999)
        self.assertAlmostEqual(train[0].amplitude, 5.5e-6)
        self.assertAlmostEqual(train[2].amplitude, 10e-6)
        self.assertEqual([item.clear for item in train], [False, False, True])

    def test_pwl_corners(self):
        text = edges.pwl(edges.pulses(5e-6, SHAPES[:1], first=100e-9)[:1])
        self.assertEqual(text, "0 0 1e-07 0 1.01e-07 5.5e-06 1.03e-07 5.5e-06 1.04e-07 0")


class Count(unittest.TestCase):
    def setUp(self):
        self.train = edges.pulses(5e-6, SHAPES, first=100e-9)

    def test_one_edge_each(self):
        self.assertEqual(edges.count(self.train, [101.5e-9, 138e-9, 180e-9]), ([1, 1, 1], 0))

    def test_runt_counts_twice(self):
        # a second rise 0.5 ns after the first, in the first pulse's window
        self.assertEqual(edges.count(self.train, [101.5e-9, 102e-9, 138e-9, 180e-9]), ([2, 1, 1], 0))

    def test_late_second_edge_in_window(self):
        # the window runs 12 ns past the pulse's end, so an edge at 114 ns still belongs to it
        self.assertEqual(edges.count(self.train, [101.5e-9, 114e-9, 138e-9, 180e-9]), ([2, 1, 1], 0))

    def test_edge_in_dark_gap_is_stray(self):
        self.assertEqual(edges.count(self.train, [101.5e-9, 125e-9, 138e-9, 180e-9]), ([1, 1, 1], 1))

    def test_stray_before_first_pulse(self):
        self.assertEqual(edges.count(self.train, [50e-9, 101.5e-9, 138e-9, 180e-9]), ([1, 1, 1], 1))

    def test_late_false_edge_and_missed_near_pulse(self):
        # The second pulse, of 1.1 times the threshold, is lost to the noise, and a false edge
        # comes 10 ns after its current ends, still inside its window but past its onset: both
        # the miss and the false edge must be seen.
        per_pulse, stray = edges.count(self.train, [101.5e-9, 150e-9, 180e-9])
        self.assertEqual((per_pulse, stray), ([1, 0, 1], 1))
        found = edges.figures(self.train, per_pulse, stray)
        self.assertEqual(found["near_pulses_missed"], 1)
        self.assertEqual(found["stray_edges"], 1)
        self.assertEqual(found["clear_pulses_missed"], 0)

    def test_false_edge_after_window_and_missed_near_pulse(self):
        # a false edge 13 ns after the first pulse's current ends falls into the dark gap, and the
        # second pulse, lost to the noise, is not credited with it
        per_pulse, stray = edges.count(self.train, [101.5e-9, 117e-9, 180e-9])
        self.assertEqual((per_pulse, stray), ([1, 0, 1], 1))


if __name__ == "__main__":
    unittest.main()
