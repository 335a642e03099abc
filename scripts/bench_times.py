#!/usr/bin/env python3
"""Time of each bench in a signoff run, from its run folders: one folder a run, timed from its
first file to its last, summed over the bench's runs."""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

MARKERS = ("cells.spice", "command.log", "run.log")


class BadRecord(Exception):
    pass


def runs(root):
    """(group, bench, seconds) of every run folder under root: a folder that holds one of MARKERS.
    A planted fault's folder (faults/NAME) is one run, which holds its patch, its build and the
    copy's own runs, so the folders inside it are counted in it and not again."""
    found, outer = [], []
    for folder in sorted(path for path in Path(root).rglob("*") if path.is_dir()):
        if not any((folder / marker).is_file() for marker in MARKERS):
            continue
        if any(folder.is_relative_to(parent) for parent in outer):
            continue
        stamps = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
        parts = folder.relative_to(root).parts
        if len(parts) == 2 and parts[0] == "faults":
            outer.append(folder)
            found.append(("faults", parts[1], max(stamps) - min(stamps)))
            continue
        if len(parts) < 3:
            raise BadRecord(f"{folder} is not a run folder of the form GROUP/BENCH/POINT or faults/NAME")
        found.append(("/".join(parts[:-2]), parts[-2], max(stamps) - min(stamps)))
    if not found:
        raise BadRecord(f"{root} holds no run folder")
    return found


def table(found):
    """A Markdown table of runs, minutes in all and the longest run, by group and bench, slowest first."""
    totals = defaultdict(list)
    for group, bench, seconds in found:
        totals[(group, bench)].append(seconds)
    rows = sorted(totals.items(), key=lambda item: -sum(item[1]))
    lines = ["| Bench | Group | Runs | Minutes in all | Longest run (minutes) |", "|---|---|---|---|---|"]
    for (group, bench), spans in rows:
        lines.append(f"| {bench} | {group} | {len(spans)} | {sum(spans) / 60:.1f} | {max(spans) / 60:.1f} |")
    every = [seconds for spans in totals.values() for seconds in spans]
    lines.append(f"| all | | {len(every)} | {sum(every) / 60:.1f} | {max(every) / 60:.1f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default="build/signoff/kasor")
    args = parser.parse_args(argv)
    try:
        print(table(runs(args.run)))
    except (BadRecord, OSError) as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
