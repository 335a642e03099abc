"""Bench times from run folders, on a tree with known file times."""

import os
import sys
import tempfile
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))

import bench_times  # noqa: E402


def touch(path, seconds):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("x")
    os.utime(path, (seconds, seconds))


class Times(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        root = Path(self.folder.name)
        touch(root / "spec/trim/tt/cells.spice", 1000)
        touch(root / "spec/trim/tt/command.log", 1300)
        touch(root / "spec/trim/ss_hot/cells.spice", 2000)
        touch(root / "spec/trim/ss_hot/sub/search.log", 2060)
        touch(root / "spec/trim/ss_hot/command.log", 2120)
        touch(root / "spec/ac/tt/cells.spice", 500)
        touch(root / "spec/ac/tt/run.log", 530)
        touch(root / "spec/table.md", 9000)
        self.root = root

    def tearDown(self):
        self.folder.cleanup()

    def test_runs(self):
        found = sorted(bench_times.runs(self.root))
        self.assertEqual(found, [("spec", "ac", 30.0), ("spec", "trim", 120.0), ("spec", "trim", 300.0)])

    def test_table_slowest_first(self):
        lines = bench_times.table(bench_times.runs(self.root)).splitlines()
        self.assertEqual(lines[2], "| trim | spec | 2 | 7.0 | 5.0 |")
        self.assertEqual(lines[3], "| ac | spec | 1 | 0.5 | 0.5 |")
        self.assertEqual(lines[4], "| all | | 3 | 7.5 | 5.0 |")

    def test_fault_is_one_run(self):
        touch(self.root / "faults/bug/patch.log", 3000)
        touch(self.root / "faults/bug/run/spec/model/tt/command.log", 3100)
        touch(self.root / "faults/bug/run.log", 3240)
        found = [item for item in bench_times.runs(self.root) if item[0] == "faults"]
        self.assertEqual(found, [("faults", "bug", 240.0)])

    def test_stray_run_file_fails(self):
        touch(self.root / "spec/run.log", 100)
        with self.assertRaises(bench_times.BadRecord):
            bench_times.runs(self.root)

    def test_empty_tree_fails(self):
        with tempfile.TemporaryDirectory() as empty:
            with self.assertRaises(bench_times.BadRecord):
                bench_times.runs(empty)


if __name__ == "__main__":
    unittest.main()
