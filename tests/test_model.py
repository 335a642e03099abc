"""The model bench's arithmetic: pole extraction, delays from waveforms, DAC step and hysteresis."""

import cmath
import io
import math
import os
import re
import subprocess
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path
from unittest import mock

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))

import detect_edges  # noqa: E402
import model  # noqa: E402
from spice import BadRecord  # noqa: E402

CASES = HERE / "cases" / "model"
MODEL = HERE.parent / "model"


def two_poles(first, second, low=3846.0, start=1e6, stop=10e9, per_decade=50):
    """Frequencies and response of a transimpedance with two real poles."""
    count = int(round(math.log10(stop / start) * per_decade)) + 1
    frequencies = [start * 10 ** (index / per_decade) for index in range(count)]
    response = [low / ((1 + 1j * f / first) * (1 + 1j * f / second)) for f in frequencies]
    return frequencies, response


def write_ac(frequencies, response):
    handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
    with handle:
        for frequency, value in zip(frequencies, response):
            handle.write(f" {frequency:.8e}  {value.real:.8e} {value.imag:.8e} \n")
    return Path(handle.name)


class Poles(unittest.TestCase):
    def test_dominant_and_far_pole(self):
        low, bandwidth, delay, tau1, tau2 = model.poles(*two_poles(300e6, 3e9))
        self.assertAlmostEqual(low, 3846.0, delta=0.1)
        # the exact -3 dB point of these two poles is 297.03 MHz
        self.assertAlmostEqual(bandwidth / 1e6, 297.03, delta=0.1)
        self.assertAlmostEqual(delay * 1e9, 1e9 / (2 * math.pi * 300e6) + 1e9 / (2 * math.pi * 3e9), delta=0.002)
        self.assertAlmostEqual(1 / (2 * math.pi * tau1) / 1e6, 297.03, delta=0.1)
        # the far pole takes what the first leaves of the delay, so it reads 3.33 GHz
        self.assertAlmostEqual(1 / (2 * math.pi * tau2) / 1e9, 3.33, delta=0.05)

    def test_poles_from_a_file(self):
        path = write_ac(*two_poles(330e6, 730e6))
        try:
            _, bandwidth, delay, tau1, tau2 = model.poles(*model.read_ac(path))
        finally:
            path.unlink()
        self.assertAlmostEqual(delay * 1e9, 0.4823 + 0.2180, delta=0.002)
        self.assertAlmostEqual(tau1 + tau2, delay, places=15)
        self.assertLess(bandwidth, 330e6)

    def test_phase_of_the_wrong_sign_fails(self):
        frequencies, response = two_poles(300e6, 3e9)
        with self.assertRaisesRegex(BadRecord, "group delay"):
            model.poles(frequencies, [value.conjugate() for value in response])

    def test_flat_response_fails(self):
        with self.assertRaisesRegex(BadRecord, "never falls"):
            model.poles([1e6, 1e7, 1e8], [3846 + 0j, 3846 + 0j, 3846 + 0j])

    def test_late_start_fails(self):
        with self.assertRaisesRegex(BadRecord, "too close"):
            model.poles(*two_poles(300e6, 3e9, start=10e6))

    def test_garbled_response_fails(self):
        with self.assertRaises(BadRecord):
            model.read_ac(CASES / "ac_garbled.txt")

    def test_missing_response_fails(self):
        with self.assertRaises(OSError):
            model.read_ac(CASES / "absent.txt")


class Delays(unittest.TestCase):
    def test_channel_crossing(self):
        times, (detect,) = detect_edges.read_vectors(CASES / "channel_detect.txt", 1)
        self.assertAlmostEqual((model.first_rise(times, detect, 0.9, 10e-9) - 10e-9) * 1e9, 1.6, places=6)

    def test_model_steps(self):
        times, (detect,) = detect_edges.read_vectors(CASES / "model_detect.txt", 1)
        rise = model.first_rise(times, [1.8 * value for value in detect], 0.9, 1000e-9)
        self.assertAlmostEqual((rise - 1000e-9) * 1e9, 1.804, places=6)

    def test_high_at_start_fails(self):
        times, (detect,) = detect_edges.read_vectors(CASES / "lit_at_start.txt", 1)
        with self.assertRaisesRegex(BadRecord, "not low"):
            model.first_rise(times, detect, 0.9, 10e-9)

    def test_falling_edge_is_not_taken(self):
        times, (detect,) = detect_edges.read_vectors(CASES / "lit_at_start.txt", 1)
        self.assertAlmostEqual(model.first_rise(times, detect, 0.9, 11.5e-9) * 1e9, 12.1, places=6)

    def test_no_rise_in_window_fails(self):
        times, (detect,) = detect_edges.read_vectors(CASES / "channel_detect.txt", 1)
        with self.assertRaisesRegex(BadRecord, "no rise"):
            model.first_rise(times, detect, 0.9, 0.5e-9)

    def test_limiter_step(self):
        times, (limiter_in, limiter_out) = detect_edges.read_vectors(CASES / "step.txt", 2)
        crossing = model.first_rise(times, limiter_in, 0.0, 2e-9)
        self.assertAlmostEqual(crossing * 1e9, 2.5, places=6)
        self.assertAlmostEqual((model.first_rise(times, limiter_out, 0.9, crossing) - crossing) * 1e9, 0.7, places=6)

    def test_garbled_wave_fails(self):
        with self.assertRaises(BadRecord):
            detect_edges.read_vectors(CASES / "garbled.txt", 1)

    def test_unpaired_times_fail(self):
        with self.assertRaises(BadRecord):
            detect_edges.read_vectors(CASES / "step_unpaired.txt", 2)

    def test_wrong_column_count_fails(self):
        with self.assertRaises(BadRecord):
            detect_edges.read_vectors(CASES / "step.txt", 1)


class Trips(unittest.TestCase):
    def test_lsb(self):
        found = {"trip17": -4.8e-6, "trip37": 4.88e-6, "trimmed_trip17": -5.0e-6, "trimmed_trip37": 5.0e-6}
        self.assertAlmostEqual(model.lsb(found) * 1e6, 0.484, places=9)
        self.assertAlmostEqual(model.lsb(found, "trimmed_trip") * 1e6, 0.5, places=9)

    def test_trim_scales_against_the_code(self):
        # 53 fixed and 16 switched units at the reset code; 10 more units take the LSB down by 69 / 79
        self.assertAlmostEqual(model.trimmed(0.5e-6, 16) * 1e6, 0.5, places=12)
        self.assertAlmostEqual(model.trimmed(0.5e-6, 26) * 1e6, 0.5 * 69 / 79, places=12)
        self.assertAlmostEqual(model.trimmed(0.5e-6, 0) * 1e6, 0.5 * 69 / 53, places=12)

    def test_hysteresis(self):
        found = {"gain_at_trip": -0.4e-3, "gain_lit": 18.83e-3, "gain_lit_detect": 26.522e-3}
        self.assertAlmostEqual(model.hysteresis(found) * 1e6, 2.0, places=6)

    def test_gain_against_the_light_fails(self):
        found = {"gain_at_trip": 0.0, "gain_lit": -19.23e-3, "gain_lit_detect": -11.5e-3}
        with self.assertRaises(BadRecord):
            model.hysteresis(found)


class SweepTrips(unittest.TestCase):
    """The sweep runs at 1 uA/us; with a 3 uA half span it takes 6 us each way."""

    def test_known_trips(self):
        # from -2 uA up, 1.2 uA at 3.2 us; from 4 uA down, 0.5 uA at 9.5 us
        rising, falling = model.sweep_trips({"t_up": 3.2e-6, "t_down": 9.5e-6}, 1e-6, 3e-6)
        self.assertAlmostEqual(rising * 1e6, 1.2, places=9)
        self.assertAlmostEqual(falling * 1e6, 0.5, places=9)

    def test_swapped_edges_fail(self):
        with self.assertRaises(BadRecord):
            model.sweep_trips({"t_up": 9.5e-6, "t_down": 3.2e-6}, 1e-6, 3e-6)

    def test_falling_above_rising_fails(self):
        with self.assertRaises(BadRecord):
            model.sweep_trips({"t_up": 2.0e-6, "t_down": 9.5e-6}, 0.0, 3e-6)

    def test_wider_span_keeps_the_rate(self):
        # 5 uA half span: from -4 uA up, 1.2 uA at 5.2 us; from 6 uA down, 0.5 uA at 15.5 us
        rising, falling = model.sweep_trips({"t_up": 5.2e-6, "t_down": 15.5e-6}, 1e-6, 5e-6)
        self.assertAlmostEqual(rising * 1e6, 1.2, places=9)
        self.assertAlmostEqual(falling * 1e6, 0.5, places=9)

    def test_span_covers_a_large_slow_hysteresis(self):
        self.assertEqual(model.sweep_span(0.4e-6), 3e-6)
        self.assertAlmostEqual(model.sweep_span(2e-6) * 1e6, 4.5, places=9)

    def test_missing_edge_fails(self):
        with self.assertRaises(BadRecord):
            model.sweep_trips({"t_up": 3.2e-6}, 0.0, 3e-6)


class Parameters(unittest.TestCase):
    def test_macro(self):
        text = model.parameter_text("tt", {"ZT_OHM": 3846.0, "LSB_A": 0.484e-6, "DELAY_NS": 0.99}, 400e-9, 14)
        lines = text.splitlines()
        self.assertIn("scripts/model.py", lines[0])
        self.assertEqual(lines[1], "`define KASOR_MODEL_PARAMETERS \\")
        self.assertEqual(lines[2:5], ["    .ZT_OHM(3846), \\", "    .LSB_A(4.84e-07), \\", "    .DELAY_NS(0.99)"])
        self.assertEqual(lines[5], "`define KASOR_MODEL_NOISE_A 4e-07")
        self.assertEqual(lines[6], "`define KASOR_MODEL_TRIM 14")


class Noise(unittest.TestCase):
    """The rms at gain_out over ZT_OHM is NOISE_A, at each corner's poles and at both filter steps."""

    def corners(self):
        text = (MODEL / "kasor_model_corners.svh").read_text()
        found = {}
        for corner, listed in re.findall(r"`define KASOR_MODEL_(\w+?) (\..*)$", text, re.M):
            found[corner.lower()] = dict(re.findall(r"\.(\w+)\(([-+0-9.eE]+)\)", listed))
        return found

    def rms(self, folder, parameters, step, seed):
        vvp = Path(folder) / "noise_tb.vvp"
        overrides = [f"-Pnoise_tb.{name}={parameters[name]}" for name in ("ZT_OHM", "POLE1_HZ", "POLE2_HZ")]
        subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *overrides, f"-Pnoise_tb.STEP_NS={step}",
                        f"-Pnoise_tb.SEED={seed}", str(MODEL / "kasor_model.sv"), str(MODEL / "noise_tb.sv")],
                       check=True, capture_output=True, text=True)
        done = subprocess.run(["vvp", "-n", str(vvp)], check=True, capture_output=True, text=True)
        found = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
        return float(found["rms_a"]), float(found["mean_a"]), float(found["variance_gain"])

    def test_rms_at_the_comparator(self):
        corners = self.corners()
        self.assertEqual(sorted(corners), ["ff_cold", "ss_cold", "ss_hot", "tt"])
        with tempfile.TemporaryDirectory() as folder:
            for seed, (corner, parameters) in enumerate(sorted(corners.items()), start=3):
                for step in (0.01, 0.05):
                    with self.subTest(corner=corner, step=step):
                        rms, mean, gain = self.rms(folder, parameters, step, seed)
                        self.assertAlmostEqual(rms / 400e-9, 1.0, delta=0.03)
                        self.assertLess(abs(mean), 20e-9)
                        # the poles pass 0.6 to 0.8 of the drawn rms
                        self.assertTrue(0.36 < gain < 0.64, gain)


class Main(unittest.TestCase):
    def test_run_outside_signoff_fails(self):
        err = io.StringIO()
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        with mock.patch.dict(os.environ, environment, clear=True), redirect_stdout(io.StringIO()), redirect_stderr(err):
            self.assertEqual(model.main(), 1)
        self.assertIn("SIGNOFF_HEADER", err.getvalue())


if __name__ == "__main__":
    unittest.main()
