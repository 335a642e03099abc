#!/usr/bin/env python3
"""Writes doc/crossings.md from a run of crossings/crossings.toml: its verdict and every row at every
crossing."""

import argparse
import sys
import tomllib
from pathlib import Path

import results_table
from results_table import BadRecord

def verdict(log_path):
    """The run's last line, which must be a signoff verdict."""
    lines = [line.strip() for line in Path(log_path).read_text().splitlines() if line.strip()]
    if not lines or not lines[-1].startswith("SIGNOFF "):
        raise BadRecord(f"{log_path} does not end with a signoff verdict")
    return lines[-1]


def run_commit(path):
    """The commit that the run started from, as the make target wrote it."""
    words = Path(path).read_text().split()
    if len(words) != 1:
        raise BadRecord(f"{path} does not hold one commit")
    return words[0]


def document(config, table, units, limits, run_verdict, commit):
    with open(config, "rb") as stream:
        corners = tuple(corner["name"] for corner in tomllib.load(stream)["corner"])
    missed = [row for row, places in table.items()
              if results_table.status([v for vs in places.values() for v in vs], *limits[row]).startswith("missed")]
    unmeasured = [row for row in limits if row not in table]
    lines = [
        "# Kasor at the crossings",
        "",
        f"This file is written by scripts/crossings_doc.py from the run of `make crossings` "
        f"(`signoff run {config}`) on commit {commit}. Do not edit it by hand.",
        "",
        "The run takes each block's shortest bench to the crossings that the specification's ranges allow "
        "beyond the four corners of the lock, and repeats the trim and supply rejection rows over ten "
        "mismatch seeds at ss_hot and ff_cold and the detect rows over three. The search's failure fraction "
        "under noise is in the model runs (doc/model-runs.md). "
        f"Its verdict was `{run_verdict}`.",
        "",
        ("Rows missed: " + ", ".join(missed) + ". Each is on the pending list or mended, as the README says.")
        if missed else "No row was missed.",
        "",
        *([("Rows that gave no value in this run, and so are not in the table: " + ", ".join(unmeasured) + "."), ""]
          if unmeasured else []),
        results_table.markdown(table, units, limits, corners),
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", nargs="?", default="build/signoff/crossings/spec/values.csv")
    parser.add_argument("--log", default="build/crossings.log")
    parser.add_argument("--config", default="crossings/crossings.toml")
    parser.add_argument("--commit", default="build/crossings.commit")
    args = parser.parse_args(argv)
    try:
        table, units = results_table.read_values(args.values)
        limits = results_table.read_limits([args.config])
        run_verdict = verdict(args.log)
        commit = run_commit(args.commit)
        text = document(args.config, table, units, limits, run_verdict, commit)
    except (BadRecord, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"crossings_doc: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
