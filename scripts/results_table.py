#!/usr/bin/env python3
"""Writes the README's results table from a signoff run's spec/values.csv."""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ff_cold", "ss_cold")


class BadRecord(Exception):
    pass


def read_values(path):
    """{row: {where: [values]}} and {row: unit}, in the order the rows appear."""
    table, units = {}, {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise BadRecord(f"{path} is not a signoff values.csv (row, where, value, unit)")
        for line in reader:
            try:
                value = float(line["value"])
            except ValueError:
                raise BadRecord(f"{path}: row {line['row']} has no number: {line['value']!r}") from None
            if not math.isfinite(value):
                raise BadRecord(f"{path}: row {line['row']} is not finite")
            table.setdefault(line["row"], {}).setdefault(line["where"], []).append(value)
            units[line["row"]] = line["unit"]
    if not table:
        raise BadRecord(f"{path} holds no values")
    return table, units


def cell(values):
    if not values:
        return ""
    low, high = min(values), max(values)
    return f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"


def column(where):
    """The corner a place belongs to, or 'samples at CORNER' for a mismatch sample."""
    corner = where.split(",")[0].split()[0]
    return f"samples at {corner}" if "sample" in where else corner


def markdown(table, units, limits, corners=CORNERS):
    by_row = {}
    for row, places in table.items():
        for where, values in places.items():
            by_row.setdefault(row, {}).setdefault(column(where), []).extend(values)
    samples = sorted({name for columns in by_row.values() for name in columns if name.startswith("samples at ")},
                     key=lambda name: corners.index(name[11:]) if name[11:] in corners else len(corners))
    counts = {name: max(len(columns.get(name, [])) for columns in by_row.values()) for name in samples}
    head = ["Row", "Limit", "Unit", *corners, *(f"{counts[name]} {name}" for name in samples), "Status"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for row, places in table.items():
        low, high, stretch = limits[row]
        every = [value for values in places.values() for value in values]
        lines.append("| " + " | ".join([row, limit_text(low, high), units[row],
                                         *(cell(by_row[row].get(name, [])) for name in (*corners, *samples)),
                                         status(every, low, high, stretch)]) + " |")
    return "\n".join(lines)


def read_limits(paths):
    """{row: (min, max, stretch)} from the [[spec]] rows of the configuration files."""
    limits = {}
    for path in paths:
        with open(path, "rb") as stream:
            for row in tomllib.load(stream).get("spec", []):
                limits[row["name"]] = (row.get("min"), row.get("max"), bool(row.get("stretch")))
    return limits


def limit_text(low, high):
    return ", ".join(f"{word} {bar:g}" for word, bar in (("at least", low), ("at most", high)) if bar is not None) or "reported"


def status(values, low, high, stretch):
    if low is None and high is None:
        return "reported"
    met = all((low is None or value >= low) and (high is None or value <= high) for value in values)
    return ("met" if met else "missed") + " (stretch)" * stretch


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", nargs="?", default="build/signoff/kasor/spec/values.csv")
    parser.add_argument("--config", nargs="+", default=["signoff/kasor.limits.toml", "signoff/kasor.toml"])
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    args = parser.parse_args(argv)
    try:
        table, units = read_values(args.values)
        limits = read_limits(args.config)
    except (BadRecord, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    print(markdown(table, units, limits, tuple(args.corners)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
