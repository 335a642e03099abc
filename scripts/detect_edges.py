#!/usr/bin/env python3
"""Counts the detect bench's edges: hits, false edges and early edges, and the calibration time."""

import argparse
import math
import os
import sys
from pathlib import Path

from spice import BadRecord

HIT_WINDOW = 10e-9


def read_vectors(path, count):
    """(times, [series]) from ngspice's wrdata of count real vectors, each written beside its own
    time column, or from the model bench's two columns."""
    times, series = [], [[] for _ in range(count)]
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BadRecord(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}") from None
        if len(values) != 2 * count or any(values[2 * k] != values[0] for k in range(count)) \
                or not all(map(math.isfinite, values)):
            raise BadRecord(f"{path}:{number}: expected {count} pairs of time and value")
        if times and values[0] < times[-1]:
            raise BadRecord(f"{path}:{number}: time runs backwards")
        times.append(values[0])
        for k in range(count):
            series[k].append(values[2 * k + 1])
    if len(times) < 2:
        raise BadRecord(f"{path} holds no waveform")
    return times, series


def read_waves(path):
    """(time, detect, cal_done) from ngspice's wrdata of v(detect) and v(cal_done)."""
    times, (detect, cal_done) = read_vectors(path, 2)
    return times, detect, cal_done


def read_settings(path):
    wanted = ("pulse_first", "pulse_period", "pulse_count", "reset_release", "supply")
    found = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0] in wanted:
            try:
                found[words[0]] = float(words[1])
            except ValueError:
                raise BadRecord(f"{path}: {words[0]} is not a number") from None
    if missing := [name for name in wanted if name not in found]:
        raise BadRecord(f"{path} lacks {', '.join(missing)}")
    if found["pulse_count"] < 1 or found["pulse_period"] <= 0 or found["supply"] <= 0:
        raise BadRecord(f"{path}: pulse_count, pulse_period and supply must be positive")
    return found


def rising_edges(times, values, level):
    """Times at which the waveform crosses level going up, interpolated between samples."""
    edges = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if before < level <= after:
            share = (level - before) / (after - before)
            edges.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return edges


def count(times, detect, cal_done, settings):
    level = settings["supply"] / 2
    ready = rising_edges(times, cal_done, level)
    if not ready:
        raise BadRecord("cal_done never rose, so the search did not finish")
    ready_at = ready[0]
    edges = rising_edges(times, detect, level)

    # A pulse is hit by the first rising edge within 10 ns of its start
    starts = [settings["pulse_first"] + k * settings["pulse_period"] for k in range(int(settings["pulse_count"]))]
    if starts[-1] + HIT_WINDOW > times[-1]:
        raise BadRecord("the waveform ends before the last pulse's window")
    delays, used = [], set()
    for start in starts:
        found = [edge for edge in edges if start <= edge <= start + HIT_WINDOW and edge >= ready_at]
        if found:
            used.add(found[0])
            delays.append(found[0] - start)

    return {
        "hits": len(delays),
        "false_edges": sum(1 for edge in edges if edge >= ready_at and edge not in used),
        "early_edges": sum(1 for edge in edges if edge < ready_at),
        "cal_time_ns": (ready_at - settings["reset_release"]) * 1e9,
        "delay_ns": sum(delays) / len(delays) * 1e9 if delays else math.nan,
    }


def report(figures):
    """Prints the figures as name = value; a delay with no hit to measure is left out."""
    for name, value in figures.items():
        if not math.isnan(value):
            print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        settings = read_settings(folder / "pulses.txt")
        figures = count(*read_waves(folder / "detect.txt"), settings)
    except (BadRecord, OSError) as error:
        print(f"detect_edges: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
