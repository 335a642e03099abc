"""Calibration records around the model: parameter files, bench rows and their statistics."""

import sys
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))

import model_runs  # noqa: E402
from spice import BadRecord  # noqa: E402

CASES = HERE / "cases" / "model"


def rows():
    return model_runs.read_calibrations((CASES / "calibrations.txt").read_text(), 2, 2)


class Parameters(unittest.TestCase):
    def test_parameter_file(self):
        parameters, noise = model_runs.read_parameters(CASES / "parameters.svh")
        self.assertEqual(parameters["LSB_A"], 0.5e-6)
        self.assertEqual(parameters["OFFSET_A"], 1e-6)
        self.assertEqual(parameters["DELAY_NS"], 1.0)
        self.assertEqual(noise, 0.4e-6)

    def test_partial_file_fails(self):
        with self.assertRaisesRegex(BadRecord, "LSB_A"):
            model_runs.read_parameters(CASES / "parameters_partial.svh")

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            model_runs.read_parameters(CASES / "absent.svh")

    def test_offsets_span_the_range(self):
        parameters = {"LSB_A": 0.5e-6, "OFFSET_A": 1e-6}
        first, step = model_runs.offsets(parameters)
        last = first + (model_runs.OFFSET_COUNT - 1) * step
        self.assertAlmostEqual((parameters["OFFSET_A"] + first) * 1e6, -12.5, places=9)
        self.assertAlmostEqual((parameters["OFFSET_A"] + last) * 1e6, 12.5, places=9)


class Calibrations(unittest.TestCase):
    def setUp(self):
        self.parameters, _ = model_runs.read_parameters(CASES / "parameters.svh")

    def test_rows(self):
        found = rows()
        self.assertEqual(len(found), 4)
        self.assertEqual(found[1]["searched"], 28)
        self.assertEqual(found[3]["time_ns"], -1.0)

    def test_trip_signs(self):
        # a residual above zero needs more light than the null, a higher code more again
        self.assertAlmostEqual(model_runs.trip(self.parameters, -2e-6, 29, 0) * 1e6, 0.25, places=9)
        self.assertAlmostEqual(model_runs.trip(self.parameters, -2e-6, 28, 0) * 1e6, -0.25, places=9)
        self.assertAlmostEqual(model_runs.trip(self.parameters, -2e-6, 29, 1) * 1e6, 0.0, places=9)

    def test_summary(self):
        result = model_runs.summary(self.parameters, rows())
        self.assertEqual((result["count"], result["unfinished"]), (4, 1))
        self.assertAlmostEqual(result["residual_mean"] * 1e6, 0.25 / 3, places=9)
        self.assertAlmostEqual(result["residual_worst"] * 1e6, 0.25, places=9)
        self.assertAlmostEqual(result["threshold_low"] * 1e6, 4.75, places=9)
        self.assertAlmostEqual(result["threshold_high"] * 1e6, 5.25, places=9)
        self.assertEqual((result["within_eighth"], result["within_limit"], result["over_limit"]), (0, 1, 0))
        self.assertEqual((result["time_low"], result["time_high"]), (927.0, 927.0))
        self.assertEqual((result["threshold_under"], result["threshold_over"]), (0, 0))

    def test_threshold_outside_its_row(self):
        found = rows()[:3]
        found[0]["final"] = 41
        found[1]["final"] = 36
        result = model_runs.summary(self.parameters, found)
        self.assertAlmostEqual(result["threshold_high"] * 1e6, 6.25, places=9)
        self.assertAlmostEqual(result["threshold_low"] * 1e6, 3.75, places=9)
        self.assertAlmostEqual(result["threshold_over"], 1 / 3, places=9)
        self.assertAlmostEqual(result["threshold_under"], 1 / 3, places=9)

    def test_residual_over_the_limit(self):
        found = rows()[:3]
        found[0]["searched"] = 31
        result = model_runs.summary(self.parameters, found)
        self.assertAlmostEqual(result["residual_worst"] * 1e6, 1.25, places=9)
        self.assertAlmostEqual(result["over_limit"], 1 / 3, places=9)

    def test_threshold_outside_in_the_record(self):
        found = rows()[:3]
        found[0]["final"] = 41
        found[1]["final"] = 36
        result = model_runs.summary(self.parameters, found)
        figures = dict.fromkeys(model_runs.FIGURES, 0.0)
        text = model_runs.document("abc1234", {"tt": (self.parameters, 0.4e-6)}, {"tt": figures}, {"tt": result})
        self.assertIn("| threshold under 4 uA (%) | 33.33 |", text)
        self.assertIn("| threshold outside 4 to 6 uA (%) | 66.67 |", text)
        self.assertIn("| noise in the model (nA rms) | 400 |", text)
        self.assertIn("rms at the comparator", text)

    def test_garbled_row_fails(self):
        with self.assertRaises(BadRecord):
            model_runs.read_calibrations((CASES / "calibrations_garbled.txt").read_text(), 2, 1)

    def test_missing_rows_fail(self):
        with self.assertRaisesRegex(BadRecord, "not 6"):
            model_runs.read_calibrations((CASES / "calibrations.txt").read_text(), 2, 3)


if __name__ == "__main__":
    unittest.main()
