#!/usr/bin/env python3
"""Edge bench: every rising edge of detect, pulse by pulse, for pulses just over the threshold and
pulses with slow ramps, with the aggressor running and the injected noise."""

import sys

import detect_edges
import pulse
import spice
import trim
from spice import BadRecord

# Shapes as (amplitude, rise, top, fall, count). An amplitude of 1 or more is a multiple of the
# static threshold, one below it a current in A.
SHAPES = (
    (1.1, 0.5e-9, 3.5e-9, 0.5e-9, 4),
    (1.5, 0.5e-9, 3.5e-9, 0.5e-9, 4),
    (10e-6, 20e-9, 4e-9, 20e-9, 3),
    (1.5, 30e-9, 0.0, 30e-9, 2),
    (1.1, 10e-9, 4e-9, 10e-9, 2),
)
FIRST_PULSE = 60e-9
# detect may fall up to this long after a pulse's current has ended, and its window closes then
TAIL = 12e-9
# dark between one window and the next pulse, where every edge is stray
GAP = 20e-9
# A pulse's first edge must come before its current has been over this long; a window whose only
# edges come later holds a false edge and a missed pulse, and is counted as both.
ONSET = 5e-9

# Pulses this far over the threshold must be seen; nearer ones may be lost to the noise
CLEAR_FACTOR = 1.5


class Pulse:
    def __init__(self, start, amplitude, rise, top, fall, clear=True):
        self.start, self.amplitude = start, amplitude
        self.rise, self.top, self.fall = rise, top, fall
        self.clear = clear

    @property
    def end(self):
        return self.start + self.rise + self.top + self.fall

    @property
    def window(self):
        return self.start, self.end + TAIL

    @property
    def onset(self):
        return self.start, self.end + ONSET


def pulses(threshold, shapes=SHAPES, first=FIRST_PULSE):
    """The bench's pulses one after another, each starting a dark gap after the last one's window."""
    train, start = [], first
    for amplitude, rise, top, fall, count in shapes:
        current = amplitude * threshold if amplitude >= 1 else amplitude
        for _ in range(count):
            train.append(Pulse(start, current, rise, top, fall, current >= CLEAR_FACTOR * threshold * 0.999))
            start = train[-1].window[1] + GAP
    return train


def pwl(train):
    points = ["0 0"]
    for item in train:
        points += [f"{item.start:.6g} 0", f"{item.start + item.rise:.6g} {item.amplitude:.4g}",
                   f"{item.start + item.rise + item.top:.6g} {item.amplitude:.4g}", f"{item.end:.6g} 0"]
    return " ".join(points)


def count(train, edges):
    """Rising edges in each pulse's window, and the stray ones: those outside every window, and
    those of a window with no edge in its onset, whose pulse counts as missed."""
    per_pulse, stray = [], 0
    for item in train:
        low, high = item.window
        inside = [edge for edge in edges if low <= edge < high]
        if any(item.onset[0] <= edge < item.onset[1] for edge in inside):
            per_pulse.append(len(inside))
        else:
            per_pulse.append(0)
            stray += len(inside)
    stray += sum(1 for edge in edges if not any(low <= edge < high for low, high in (item.window for item in train)))
    return per_pulse, stray


def figures(train, per_pulse, stray):
    return {
        "edges_most": max(per_pulse),
        "pulses_missed": per_pulse.count(0),
        "clear_pulses_missed": sum(1 for item, edges in zip(train, per_pulse) if item.clear and edges == 0),
        "near_pulses_missed": sum(1 for item, edges in zip(train, per_pulse) if not item.clear and edges == 0),
        "pulses_with_extra_edges": sum(1 for edges in per_pulse if edges > 1),
        "stray_edges": stray,
    }


def main():
    try:
        header, netlist, folder, vdd = spice.corner()
        noise = spice.input_noise(header, netlist, vdd, folder)
        target, sigma, measured = spice.injected_noise(header, netlist, vdd, folder, noise)
        found = spice.values(spice.run(pulse.static_deck(header, netlist, vdd), folder, "static"))
        if not {"threshold_code", "half"} <= set(found):
            raise BadRecord("the static search printed no code")
        level = vdd / 2
        threshold = trim.trip_current(*trim.read_sweep(folder / "sweep.txt", trim.THRESHOLD_RAMP), level)
        train = pulses(threshold)
        sources = [f"ipulses pd_junction 0 pwl({pwl(train)})",
                   f"inoise pd_junction 0 dc 0 trrandom(2 {spice.NOISE_STEP:g} 0 {sigma:.4g} 0)"]
        code, half = int(found["threshold_code"]), int(found["half"])
        spice.run(pulse.package_deck("edges: pulses near the threshold and with slow ramps", header, netlist,
                                     vdd, code, half, sources, train[-1].window[1] + GAP, "edges.txt",
                                     ("v(tdc_in)",)), folder, "edges")
        times, (detect, _, tdc) = detect_edges.read_vectors(folder / "edges.txt", 3)
        if times[-1] < (train[-1].window[1] + GAP) * 0.999:
            raise BadRecord("the run ends before the dark after the last pulse's window")
        counted = {name: count(train, detect_edges.rising_edges(times, wave, level))
                   for name, wave in (("detect", detect), ("tdc", tdc))}
    except (BadRecord, detect_edges.BadRecord, OSError) as error:
        print(f"edges: {error}", file=sys.stderr)
        return 1

    spice.print_noise(noise, target, sigma, measured)
    print(f"threshold_code = {code}")
    print(f"static_ua = {threshold * 1e6:.4f}")
    print(f"pulses = {len(train)}")
    found = {name: figures(train, *result) for name, result in counted.items()}
    # each row reads the worse of detect and the TDC buffer's output
    for figure in found["detect"]:
        for name in found:
            print(f"{figure}_{name} = {found[name][figure]}")
        print(f"{figure} = {max(found[name][figure] for name in found)}")
    for name, (per_pulse, _) in counted.items():
        print(f"edges of each pulse at {name}: " + " ".join(str(edges) for edges in per_pulse))
    return 0


if __name__ == "__main__":
    sys.exit(main())
