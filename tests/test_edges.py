"""The edge bench's pulse train and its count of detect's edges, on cases with known answers."""

import sys
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))

import edges  # noqa: E402

SHAPES = ((1.1, 1e-9, 2e-9, 1e-9, 2), (10e-6, 10e-9, 0.0, 10e-9, 1))


class Train(unittest.TestCase):
    def test_pulses_follow_each_window(self):
        train = edges.pulses(5e-6, SHAPES, first=100e-9)
        self.assertEqual([round(item.start * 1e9, 6) for item in train], [100.0, 116.0, 132.0])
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
        self.assertEqual(edges.count(self.train, [101.5e-9, 118e-9, 140e-9]), ([1, 1, 1], 0))

    def test_runt_counts_twice(self):
        # a second rise 0.5 ns after the first, in the first pulse's window
        self.assertEqual(edges.count(self.train, [101.5e-9, 102e-9, 118e-9, 140e-9]), ([2, 1, 1], 0))

    def test_late_second_edge_in_window(self):
        # the window runs 12 ns past the pulse's end, so an edge at 114 ns still belongs to it
        self.assertEqual(edges.count(self.train, [101.5e-9, 114e-9, 118e-9]), ([2, 1, 0], 0))

    def test_stray_before_first_pulse(self):
        self.assertEqual(edges.count(self.train, [50e-9, 101.5e-9]), ([1, 0, 0], 1))


if __name__ == "__main__":
    unittest.main()
