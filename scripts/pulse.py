#!/usr/bin/env python3
"""Pulse threshold bench: the static threshold at the searched code, then a ladder of 4 ns pulses
around it with the aggressor running, and the band of amplitudes over which detection begins."""

import sys

import detect_edges
import spice
import trim
from spice import BadRecord

LADDER_SPAN, LADDER_STEP = 0.8e-6, 0.08e-6
FIRST_PULSE, PULSE_PERIOD = 100e-9, 40e-9
HIT_WINDOW = 10e-9


def static_deck(header, netlist, vdd):
    """The static search, the 10 LSB step, and a slow ramp with cal_done high for the threshold."""
    return spice.deck(
        "pulse: static threshold", header, netlist,
        spice.project_text("spice/kasor.spice"),
        f".param vdd={vdd}",
        ".param supply_tone=0 ground_tone=0 input_tone=0",
        ".csparam supply={vdd}",
        spice.project_text("benches/static.spi"),
        trim.ramp_source(trim.THRESHOLD_RAMP),
        ".control",
        "save v(sign)",
        spice.project_text("benches/search.ctl"),
        f"let code_apply = search_code + {trim.THRESHOLD_STEP}",
        f"let code_apply = code_apply - (code_apply - {trim.TOP_CODE}) * (code_apply gt {trim.TOP_CODE})",
        spice.project_text("benches/apply_code.ctl"),
        "alter vcal_done_src = $&supply",
        "echo \"code = $&search_code\"",
        "echo \"half = $&search_half\"",
        "echo \"threshold_code = $&code_apply\"",
        f"tran 1n {trim.ramp_time(trim.THRESHOLD_RAMP):g} 0 20n",
        "wrdata sweep.txt v(sign)",
        ".endc",
    )


def ladder(threshold):
    """Amplitudes and start times of the pulses, from LADDER_SPAN below the threshold to as far above."""
    count = round(2 * LADDER_SPAN / LADDER_STEP) + 1
    amplitudes = [threshold - LADDER_SPAN + index * LADDER_STEP for index in range(count)]
    return amplitudes, [FIRST_PULSE + index * PULSE_PERIOD for index in range(count)]


def pwl(amplitudes, starts):
    """4 ns pulses with 0.5 ns edges as one PWL current."""
    points = ["0 0"]
    for amplitude, start in zip(amplitudes, starts):
        points += [f"{start:.4g} 0", f"{start + 0.5e-9:.4g} {amplitude:.4g}",
                   f"{start + 4e-9:.4g} {amplitude:.4g}", f"{start + 4.5e-9:.4g} 0"]
    return " ".join(points)


def package_deck(title, header, netlist, vdd, code, half, sources, stop, wave, extra=()):
    """The channel in its package at a code set from the bench, cal_done high, the aggressor at
    102.5 MHz throughout and the given input sources; detect, cal_done and the extra vectors
    written to wave."""
    vectors = " ".join(("v(detect)", "v(cal_done)") + tuple(extra))
    return spice.deck(
        title, header, netlist,
        spice.project_text("spice/kasor.spice"),
        f".param vdd={vdd}",
        f".param supply_start={vdd}",
        ".param ramp=1n",
        ".param aggressor_switch=10n",
        ".param aggressor_cycles=1",
        ".csparam supply={vdd}",
        spice.project_text("benches/front.spi"),
        spice.project_text("benches/package.spi"),
        *sources,
        spice.project_text("benches/codes.spi"),
        ".control",
        f"save {vectors}",
        f"let code_apply = {code}",
        spice.project_text("benches/apply_code.ctl"),
        f"let volts = supply * {half}",
        "alter vhalf_src = $&volts",
        "alter vcal_done_src = $&supply",
        spice.project_text("benches/transient.ctl"),
        f"tran 50p {stop:.4g} 0 100p",
        f"wrdata {wave} {vectors}",
        ".endc",
    )


def ladder_deck(header, netlist, vdd, code, half, amplitudes, starts):
    """The pulses at the threshold code in the package, with the aggressor at 102.5 MHz throughout."""
    return package_deck("pulse: ladder with the aggressor", header, netlist, vdd, code, half,
                        [f"iladder pd_junction 0 pwl({pwl(amplitudes, starts)})"],
                        starts[-1] + PULSE_PERIOD, "ladder.txt")


def onset(amplitudes, starts, edges):
    """The lowest amplitude detected, the highest missed, and the edges that belong to no pulse."""
    hit = [any(start <= edge <= start + HIT_WINDOW for edge in edges) for start in starts]
    if not any(hit):
        raise BadRecord("no pulse of the ladder was detected")
    lowest = min(amplitude for amplitude, seen in zip(amplitudes, hit) if seen)
    # every pulse seen: the onset lies below the ladder, which counts as its lowest step
    highest_missed = max((amplitude for amplitude, seen in zip(amplitudes, hit) if not seen), default=lowest)
    stray = sum(1 for edge in edges if not any(start <= edge <= start + HIT_WINDOW for start in starts))
    return lowest, highest_missed, stray


def main():
    try:
        header, netlist, folder, vdd = spice.corner()
        found = spice.values(spice.run(static_deck(header, netlist, vdd), folder, "static"))
        if not {"threshold_code", "half"} <= set(found):
            raise BadRecord("the static search printed no code")
        level = vdd / 2
        static = trim.trip_current(*trim.read_sweep(folder / "sweep.txt", trim.THRESHOLD_RAMP), level)
        amplitudes, starts = ladder(static)
        code, half = int(found["threshold_code"]), int(found["half"])
        spice.run(ladder_deck(header, netlist, vdd, code, half, amplitudes, starts), folder, "ladder")
        times, detect, _ = detect_edges.read_waves(folder / "ladder.txt")
        lowest, highest_missed, stray = onset(amplitudes, starts, detect_edges.rising_edges(times, detect, level))
    except (BadRecord, detect_edges.BadRecord, OSError) as error:
        print(f"pulse: {error}", file=sys.stderr)
        return 1

    shift = max(static - lowest, highest_missed - static, 0.0)
    print(f"threshold_code = {code}")
    print(f"static_ua = {static * 1e6:.4f}")
    print(f"pulse_low_ua = {lowest * 1e6:.4f}")
    print(f"pulse_high_ua = {highest_missed * 1e6:.4f}")
    print(f"pulse_shift_ua = {shift * 1e6:.4f}")
    print(f"stray_edges = {stray}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
