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
        with self.assertRaisesRegex(BadRecord, "trim"):
            model_runs.read_trim(CASES / "parameters_partial.svh")

    def test_trim_scales_the_lsb_and_hysteresis(self):
        parameters, _ = model_runs.read_parameters(CASES / "parameters.svh")
        self.assertEqual(model_runs.read_trim(CASES / "parameters.svh"), 26)
        at_trim = model_runs.trimmed(parameters, 26)
        self.assertAlmostEqual(at_trim["LSB_A"] * 1e6, 0.5 * 69 / 79, places=12)
        self.assertAlmostEqual(at_trim["HYSTERESIS_A"] * 1e6, 2.0 * 69 / 79, places=12)
        self.assertEqual(at_trim["OFFSET_A"], parameters["OFFSET_A"])
        self.assertAlmostEqual(model_runs.trimmed(parameters, 0)["LSB_A"] * 1e6, 0.5 * 69 / 53, places=12)
        with self.assertRaises(BadRecord):
            model_runs.trimmed({"LSB_A": 0.5e-6, "HYSTERESIS_A": 1e-6}, 16)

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


# Tracking rows for two lanes at 0.1 and 0.5 uA/us. Lane 0 starting upward at 0.1 uA/us has the
# least threshold, lane 1 starting downward the greatest, and only 0.5 uA/us falling has samples
# outside 4 to 6 uA (30 of 400). A start whose ramp never turns has no samples the other way.
RATES = (0.1, 0.5)


def track_rows(changes=None):
    values = {}
    for lane in range(2):
        for rate in RATES:
            for start in ("up", "down"):
                for direction in ("up", "down"):
                    values[lane, rate, start, direction] = [4.6e-6, 5.2e-6, 0, 100]
    values[0, 0.1, "up", "up"][0] = 4.2e-6
    values[1, 0.1, "down", "down"][1] = 5.9e-6
    values[0, 0.1, "up", "down"][3] = 0
    values[1, 0.5, "up", "down"][2] = 30
    values[1, 0.5, "up", "down"][0] = 3.5e-6
    values.update(changes or {})
    return "\n".join(f"track {lane} {rate:.2f} {start} {direction} {least:.4e} {greatest:.4e} {outside} {samples}"
                     for (lane, rate, start, direction), (least, greatest, outside, samples) in values.items())


class Tracking(unittest.TestCase):
    def summary(self, text=None):
        rows = model_runs.read_tracks(text or track_rows(), lanes=2, rates=RATES)
        return model_runs.track_summary(rows, rates=RATES)

    def test_rows(self):
        rows = model_runs.read_tracks(track_rows(), lanes=2, rates=RATES)
        self.assertEqual(len(rows), 16)
        self.assertEqual(rows[1, 0.5, "up", "down"]["outside"], 30)
        self.assertAlmostEqual(rows[0, 0.1, "up", "up"]["least"] * 1e6, 4.2, places=9)

    def test_summary(self):
        summary = self.summary()
        self.assertAlmostEqual(summary[0.1, "up"]["least"] * 1e6, 4.2, places=9)
        self.assertAlmostEqual(summary[0.1, "down"]["greatest"] * 1e6, 5.9, places=9)
        self.assertAlmostEqual(summary[0.5, "down"]["least"] * 1e6, 3.5, places=9)
        self.assertAlmostEqual(summary[0.5, "down"]["outside"], 30 / 400, places=12)
        self.assertEqual(summary[0.1, "down"]["samples"], 300)
        self.assertEqual(summary[0.5, "up"]["outside"], 0)

    def test_largest_rate(self):
        summary = self.summary()
        self.assertEqual(model_runs.largest_rate_within(summary, rates=RATES), 0.1)
        self.assertEqual(model_runs.largest_rate_within(summary, rates=tuple(reversed(RATES))), 0.1)
        summary[0.5, "down"]["outside"] = 0
        self.assertEqual(model_runs.largest_rate_within(summary, rates=RATES), 0.5)
        summary[0.1, "up"]["outside"] = 0.01
        self.assertIsNone(model_runs.largest_rate_within(summary, rates=RATES))

    def test_garbled_row_fails(self):
        text = track_rows().replace("4.6000e-06", "4.6x00e-06", 1)
        with self.assertRaisesRegex(BadRecord, "not a tracking row"):
            model_runs.read_tracks(text, lanes=2, rates=RATES)

    def test_missing_row_fails(self):
        text = "\n".join(track_rows().splitlines()[1:])
        with self.assertRaisesRegex(BadRecord, "missing"):
            model_runs.read_tracks(text, lanes=2, rates=RATES)

    def test_repeated_row_fails(self):
        text = track_rows() + "\n" + track_rows().splitlines()[0]
        with self.assertRaisesRegex(BadRecord, "repeated"):
            model_runs.read_tracks(text, lanes=2, rates=RATES)

    def test_unfinished_calibration_fails(self):
        with self.assertRaisesRegex(BadRecord, "did not finish"):
            model_runs.read_tracks(track_rows() + "\ncalibration not finished at record 3", lanes=2, rates=RATES)

    def test_more_outside_than_taken_fails(self):
        with self.assertRaisesRegex(BadRecord, "more samples outside"):
            model_runs.read_tracks(track_rows({(0, 0.5, "up", "up"): [4.6e-6, 5.2e-6, 101, 100]}),
                                   lanes=2, rates=RATES)

    def test_direction_without_samples_fails(self):
        empty = {(lane, 0.5, start, "down"): [1.0, -1.0, 0, 0] for lane in range(2) for start in ("up", "down")}
        rows = model_runs.read_tracks(track_rows(empty), lanes=2, rates=RATES)
        with self.assertRaisesRegex(BadRecord, "no samples at 0.5"):
            model_runs.track_summary(rows, rates=RATES)

    def test_section_in_the_document(self):
        summary = self.summary()
        summaries = {corner: {(rate, direction): summary[0.1 if rate in (0.1, 0.2, 0.3) else 0.5, direction]
                              for rate in model_runs.TRACK_RATES for direction in model_runs.TRACK_DIRECTIONS}
                     for corner in ("tt", "ss_cold")}
        section = model_runs.track_section("abc1234-dirty", summaries)
        self.assertIn("on commit abc1234 with uncommitted changes", section)
        self.assertIn("| 0.1 | rising | 4.20 to 5.20, 0.00 % | 4.20 to 5.20, 0.00 % |", section)
        self.assertIn("| 1 | falling | 3.50 to 5.20, 7.50 % |", section)
        self.assertIn("| largest rate within 4 to 6 uA | both | 0.3 | 0.3 |", section)
        summaries["ss_cold"][0.1, "up"] = dict(summaries["ss_cold"][0.1, "up"], outside=0.5)
        self.assertIn("| both | 0.3 | under 0.1 |", model_runs.track_section("abc1234", summaries))

        calibrations = "<!-- Generated by scripts/model_runs.py (make model-runs) -->\n# Model runs\n\nrecords\n"
        added = model_runs.with_section(calibrations, section)
        self.assertTrue(added.startswith(calibrations))
        self.assertEqual(model_runs.tracking_section_of(added), section)
        replaced = model_runs.with_section(added, "<!-- Generated by scripts/model_runs.py (make track-runs) x -->\n")
        self.assertEqual(replaced.count("## Tracking"), 0)
        self.assertTrue(replaced.startswith(calibrations))
        self.assertEqual(model_runs.with_section(calibrations, ""), calibrations)

    def test_corner_missing_from_the_header_fails(self):
        with self.assertRaisesRegex(BadRecord, "KASOR_MODEL_FF_HOT"):
            model_runs.corner_parameters_text("ff_hot", CASES / "corners.svh")
        with self.assertRaisesRegex(BadRecord, "KASOR_MODEL_TRIM_SS_COLD"):
            model_runs.corner_parameters_text("ss_cold", CASES / "corners.svh")
        text = model_runs.corner_parameters_text("tt", CASES / "corners.svh")
        self.assertIn("`define KASOR_MODEL_PARAMETERS `KASOR_MODEL_TT", text)
        self.assertIn("`define KASOR_MODEL_TRIM `KASOR_MODEL_TRIM_TT", text)

    def test_corner_header_carries_the_trim(self):
        corners = {"tt": ({"LSB_A": 5e-07, "TRIM_BASE": 53.0, "TRIM_REF": 16.0}, 4e-07)}
        text = model_runs.corner_header(corners, {"tt": 14})
        self.assertEqual(text.splitlines(), ["`define KASOR_MODEL_TT .LSB_A(5e-07), .TRIM_BASE(53), .TRIM_REF(16)",
                                             "`define KASOR_MODEL_NOISE_A_TT 4e-07", "`define KASOR_MODEL_TRIM_TT 14"])


if __name__ == "__main__":
    unittest.main()
