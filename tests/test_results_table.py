"""The README's results table, on a values file with known rows."""

import io
import sys
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))

import results_table  # noqa: E402

CASES = HERE / "cases" / "results"


def run(values):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        code = results_table.main([str(CASES / values), "--config", str(CASES / "limits.toml")])
    return code, out.getvalue(), err.getvalue()


def row(text, name):
    return next([cell.strip() for cell in line.strip("|").split("|")] for line in text.splitlines() if line.startswith(f"| {name} |"))


class Table(unittest.TestCase):
    def test_corners_and_status(self):
        code, out, _ = run("values.csv")
        self.assertEqual(code, 0)
        self.assertEqual(row(out, "detect")[3:5], ["10", "9"])
        self.assertEqual(row(out, "detect")[-1], "missed")
        self.assertEqual(row(out, "threshold")[3:7], ["5.141", "", "6.261", ""])
        self.assertEqual(row(out, "threshold")[-1], "missed")

    def test_samples_and_conditions_give_ranges(self):
        _, out, _ = run("values.csv")
        self.assertEqual(row(out, "threshold_mismatch")[7:], ["4.7 to 5.3", "met"])
        self.assertEqual(row(out, "bias_settling")[3], "0 to 0.0167")

    def test_samples_at_other_corners_and_chosen_corners(self):
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            code = results_table.main([str(CASES / "corners.csv"), "--config", str(CASES / "limits.toml"),
                                       "--corners", "crossing_a", "ss_hot", "ff_cold"])
        self.assertEqual(code, 0)
        head = out.getvalue().splitlines()[0]
        self.assertIn("| crossing_a | ss_hot | ff_cold | 2 samples at ss_hot | 1 samples at ff_cold | Status |", head)
        self.assertEqual(row(out.getvalue(), "threshold_mismatch")[6:], ["4.2 to 4.4", "5.9", "met"])
        self.assertEqual(row(out.getvalue(), "threshold")[3:], ["3.9", "", "", "", "", "missed"])

    def test_garbled_value_fails(self):
        code, out, err = run("garbled.csv")
        self.assertEqual(code, 1)
        self.assertEqual(out, "")
        self.assertIn("no number", err)

    def test_missing_file_fails(self):
        self.assertEqual(run("absent.csv")[0], 1)


if __name__ == "__main__":
    unittest.main()
