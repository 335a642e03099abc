#!/usr/bin/env python3
"""Writes the detect edge-count cases: a wrdata-style waveform and the bench's pulse settings for each."""

from pathlib import Path

HERE = Path(__file__).resolve().parent
SUPPLY = 1.8
RELEASE = 1e-6
READY = 1.45e-6
FIRST = 2.1e-6
PERIOD = 40e-9
COUNT = 10
EDGE = 0.2e-9
END = 2.55e-6


def pulses(starts_and_widths, resting=0.0):
    """Points of a waveform that rests at resting and leaves it for each (start, width)."""
    other = SUPPLY - resting
    points = [(0.0, resting)]
    for start, width in starts_and_widths:
        points += [(start - EDGE / 2, resting), (start + EDGE / 2, other),
                   (start + width - EDGE / 2, other), (start + width + EDGE / 2, resting)]
    return points + [(END, resting)]


def write(name, detect, ready=READY, end=END, release=RELEASE):
    folder = HERE / name
    folder.mkdir(exist_ok=True)
    (folder / "pulses.txt").write_text(
        f"pulse_first {FIRST:g}\npulse_period {PERIOD:g}\npulse_count {COUNT}\nreset_release {release:g}\nsupply {SUPPLY:g}\n")
    cal_done = [(0.0, 0.0), (ready - EDGE / 2, 0.0), (ready + EDGE / 2, SUPPLY), (END, SUPPLY)] if ready else [(0.0, 0.0), (END, 0.0)]
    times = sorted({time for time, _ in detect + cal_done if time <= end})
    rows = [f"{time:.6e} {value_at(detect, time):.6e} {time:.6e} {value_at(cal_done, time):.6e}" for time in times]
    (folder / "detect.txt").write_text("\n".join(rows) + "\n")


def value_at(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def starts(delay):
    return [FIRST + k * PERIOD + delay for k in range(COUNT)]


# every pulse answered 2 ns after it starts
write("ten_hits", pulses([(start, 4e-9) for start in starts(2e-9)]))

# pulse 3 answered 11 ns late, pulse 5 answered twice
late = [(start, 4e-9) for k, start in enumerate(starts(2e-9)) if k != 3]
late += [(FIRST + 3 * PERIOD + 11e-9, 4e-9), (FIRST + 5 * PERIOD + 7e-9, 1e-9)]
write("late_and_double", pulses(sorted(late)))

# one edge during the search, before cal_done
write("early_edge", pulses([(1.2e-6, 3e-9)] + [(start, 4e-9) for start in starts(2e-9)]))

# an edge in the dark after cal_done
write("dark_edge", pulses([(1.8e-6, 3e-9)] + [(start, 4e-9) for start in starts(2e-9)]))

# detect resting high, so its rising edges are the pulses' ends
write("inverted", pulses([(start, 4e-9) for start in starts(2e-9)], resting=SUPPLY))

# the search never finishes
write("no_cal_done", pulses([(start, 4e-9) for start in starts(2e-9)]), ready=None)

# the run stops before the last pulse's window
write("cut_short", pulses([(start, 4e-9) for start in starts(2e-9)]), end=2.45e-6)

# a row that ngspice did not write
write("garbled", pulses([(start, 4e-9) for start in starts(2e-9)]))
with open(HERE / "garbled" / "detect.txt", "a") as stream:
    stream.write("2.550001e-06 1.800000e+00 no_number\n")

# settings without the supply
write("no_supply", pulses([(start, 4e-9) for start in starts(2e-9)]))
settings = HERE / "no_supply" / "pulses.txt"
settings.write_text("".join(line + "\n" for line in settings.read_text().splitlines() if not line.startswith("supply")))
