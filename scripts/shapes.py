#!/usr/bin/env python3
"""Shapes bench, outside CI: the smallest charge that short pulses need to be detected, and how long
detect stays high after an overload, with the aggressor running and no injected noise."""

import sys

import detect_edges
import pulse
import spice
import trim
from spice import BadRecord

WIDTHS = (1e-9, 2e-9, 3e-9, 4e-9)
# Amplitudes of each width's ladder, as multiples of the static threshold
FACTORS = (1.0, 1.1, 1.25, 1.5, 1.75, 2.0, 2.5, 3.0, 4.0, 5.0, 6.0)
EDGE = 0.2e-9
SLOT = 30e-9

# Overloads of 4 ns, each followed by a 10 uA pulse PROBE_AFTER its start
OVERLOADS = (100e-6, 1e-3, 3e-3)
OVERLOAD_SLOT, PROBE_AFTER, PROBE_A = 200e-9, 100e-9, 10e-6
FIRST = 60e-9


def trapezoid(start, amplitude, width):
    """A pulse of width at half height with EDGE ramps, as PWL corners."""
    return [(start, 0.0), (start + EDGE, amplitude), (start + width, amplitude), (start + width + EDGE, 0.0)]


def schedule(threshold):
    """(overload slots, ladder pulses, PWL corners); each ladder pulse is (start, width, amplitude)."""
    corners, overloads, ladder = [(0.0, 0.0)], [], []
    start = FIRST
    for amplitude in OVERLOADS:
        corners += trapezoid(start, amplitude, 4e-9) + trapezoid(start + PROBE_AFTER, PROBE_A, 4e-9)
        overloads.append((start, amplitude))
        start += OVERLOAD_SLOT
    for width in WIDTHS:
        for factor in FACTORS:
            corners += trapezoid(start, factor * threshold, width)
            ladder.append((start, width, factor * threshold))
            start += SLOT
    return overloads, ladder, corners, start


def smallest(ladder, edges, width):
    """The smallest amplitude of this width whose slot holds a rising edge, or None."""
    seen = [amplitude for start, each, amplitude in ladder
            if each == width and any(start <= edge < start + SLOT for edge in edges)]
    return min(seen) if seen else None


def main():
    try:
        header, netlist, folder, vdd = spice.corner()
        found = spice.values(spice.run(pulse.static_deck(header, netlist, vdd), folder, "static"))
        if not {"threshold_code", "half"} <= set(found):
            raise BadRecord("the static search printed no code")
        level = vdd / 2
        threshold = trim.trip_current(*trim.read_sweep(folder / "sweep.txt", trim.THRESHOLD_RAMP), level)
        overloads, ladder, corners, stop = schedule(threshold)
        source = "ishapes pd_junction 0 pwl(" + " ".join(f"{t:.6g} {i:.4g}" for t, i in corners) + ")"
        spice.run(pulse.package_deck("shapes: short pulses and overloads", header, netlist, vdd,
                                     int(found["threshold_code"]), int(found["half"]), [source], stop,
                                     "shapes.txt"), folder, "shapes")
        times, detect, _ = detect_edges.read_waves(folder / "shapes.txt")
        rises = detect_edges.rising_edges(times, detect, level)
        falls = detect_edges.rising_edges(times, [vdd - value for value in detect], level)
    except (BadRecord, detect_edges.BadRecord, OSError) as error:
        print(f"shapes: {error}", file=sys.stderr)
        return 1

    print(f"static_ua = {threshold * 1e6:.4f}")
    for start, amplitude in overloads:
        name = f"{amplitude * 1e6:.0f}ua"
        rise = [edge for edge in rises if start <= edge < start + PROBE_AFTER]
        fall = [edge for edge in falls if rise and rise[0] < edge < start + PROBE_AFTER]
        probe = [edge for edge in rises if start + PROBE_AFTER <= edge < start + PROBE_AFTER + 10e-9]
        if rise and fall:
            print(f"overload_{name}_high_ns = {(fall[-1] - rise[0]) * 1e9:.3f}")
        print(f"overload_{name}_charge_pc = {amplitude * 4e-9 * 1e12:.3g}")
        if probe:
            print(f"overload_{name}_probe_delay_ns = {(probe[0] - start - PROBE_AFTER) * 1e9:.3f}")
    for width in WIDTHS:
        least = smallest(ladder, rises, width)
        if least is not None:
            print(f"width_{width * 1e9:.0f}ns_smallest_ua = {least * 1e6:.3f}")
            print(f"width_{width * 1e9:.0f}ns_smallest_fc = {least * width * 1e15:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
