#!/usr/bin/env python3
"""Trim bench: the search as the logic runs it, then the trip currents at the codes it latched."""

import os
import sys
from pathlib import Path

import spice
from spice import BadRecord

# The trip is found on a slow transient ramp of the dark current, 2 uA/us, which settles far
# better than a dc sweep through the comparator's flip and is still quasi-static.
RAMP_FROM, RAMP_TO, RAMP_TIME = -20e-6, 20e-6, 20e-6
# The supplies are steady from the start, so the logic's reset needs only to let the DAC settle
# from the operating point's codes to the reset code
RESET_RELEASE = 50e-9
STOP = 1.05e-6
CORRECTION_ZERO = (27, 1)
THRESHOLD_STEP = 10
TOP_CODE = 63

# The search ends within a quarter of an LSB of the null
RESIDUAL_WINDOW_LSB = 0.25


def transient_deck(header, netlist, vdd, noise, noise_seed=None):
    """The search run by the logic in Icarus, with the seeded noise and the aggressor, from steady
    supplies. A noise seed of its own, where given, reseeds the noise before the transient."""
    return spice.deck(
        "trim: search as the logic runs it", header, netlist,
        spice.project_text("spice/kasor.spice"),
        f".param vdd={vdd}",
        f".param supply_start={vdd}",
        ".param ramp=1n",
        f".param reset_release={RESET_RELEASE}",
        ".param pulse_first=10u",
        ".param pulse_period=40n",
        ".param pulse_count=1",
        ".param aggressor_switch=10u",
        ".param aggressor_cycles=1000",
        f".param noise_rms={noise:.4g}",
        ".csparam supply={vdd}",
        spice.project_text("benches/channel.spi"),
        ".control",
        "save v(cal_done) v(half) v(quarter) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)",
        spice.project_text("benches/transient.ctl"),
        *([f"setseed {noise_seed}"] if noise_seed is not None else []),
        f"tran 50p {STOP} 0 50p",
        "let level = supply / 2",
        "meas tran t_quarter when v(quarter)=$&level fall=1",
        "meas tran t_ready when v(cal_done)=$&level rise=1",
        "let t_code = t_quarter - 2n",
        *[f"meas tran searched{bit} find v(code{bit}) at=$&t_code" for bit in range(6)],
        "meas tran searched_half find v(half) at=$&t_code",
        *[f"meas tran stepped{bit} find v(code{bit}) at={STOP * 0.99:.4g}" for bit in range(6)],
        f"meas tran stepped_half find v(half) at={STOP * 0.99:.4g}",
        "echo \"supply_level = $&level\"",
        ".endc",
    )


def static_deck(header, netlist, vdd, settings):
    """The static search, then a slow ramp of the dark current at each (code, half, cal_done) of settings."""
    lines = [
        spice.project_text("spice/kasor.spice"),
        f".param vdd={vdd}",
        ".param supply_tone=0 ground_tone=0 input_tone=0",
        ".csparam supply={vdd}",
        spice.project_text("benches/static.spi"),
        f"iramp pd_junction 0 dc 0 pwl(0 {RAMP_FROM:g} {RAMP_TIME:g} {RAMP_TO:g})",
        ".control",
        "save v(sign)",
        spice.project_text("benches/search.ctl"),
        "echo \"static_code = $&search_code\"",
        "echo \"static_half = $&search_half\"",
    ]
    for index, (code, half, cal_done) in enumerate(settings):
        lines += [
            f"let code_apply = {code}",
            spice.project_text("benches/apply_code.ctl"),
            f"let volts = supply * {half}",
            "alter vhalf_src = $&volts",
            f"let volts = supply * {cal_done}",
            "alter vcal_done_src = $&volts",
            f"tran 1n {RAMP_TIME:g} 0 20n",
            f"wrdata sweep{index}.txt v(sign)",
        ]
    lines.append(".endc")
    return spice.deck("trim: static search and trip currents", header, netlist, *lines)


def code_from_bits(found, prefix, level):
    """The 6-bit code from the measured pin voltages prefix5 .. prefix0."""
    try:
        bits = [found[f"{prefix}{bit}"] for bit in range(6)]
    except KeyError as missing:
        raise BadRecord(f"the code pin {missing} was not measured") from None
    return sum(1 << bit for bit, volts in enumerate(bits) if volts > level)


def level_bit(found, name, level):
    if name not in found:
        raise BadRecord(f"{name} was not measured")
    return int(found[name] > level)


def read_sweep(path):
    """(dark currents, v(sign)) of a ramp written by wrdata as time and v(sign)."""
    currents, volts = [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            time, value = (float(word) for word in words)
        except ValueError:
            raise BadRecord(f"{path}:{number}: expected the time and v(sign)") from None
        currents.append(RAMP_FROM + (RAMP_TO - RAMP_FROM) * time / RAMP_TIME)
        volts.append(value)
    if len(currents) < 2:
        raise BadRecord(f"{path} holds no sweep")
    return currents, volts


def trip_current(currents, volts, level, tolerance=0.1e-6):
    """The input current at which sign first rises through level as the light grows.

    Light pulls current out of the input, so sign rises with the swept current. A sign that
    falls back later than tolerance after that is not a trip but a broken transfer."""
    if any(later <= earlier for earlier, later in zip(currents, currents[1:])):
        raise BadRecord("the sweep's current does not rise steadily")
    trip = None
    for index in range(1, len(currents)):
        before, after = volts[index - 1], volts[index]
        if trip is None and before < level <= after:
            share = (level - before) / (after - before)
            trip = currents[index - 1] + share * (currents[index] - currents[index - 1])
        elif trip is not None and before >= level > after and currents[index] > trip + tolerance:
            raise BadRecord(f"sign falls again at {currents[index] * 1e6:.3f} uA, after its trip")
    if trip is None:
        raise BadRecord("sign never rises within the sweep")
    return trip


def stepped(code):
    return min(code + THRESHOLD_STEP, TOP_CODE)


def threshold_window(residual, threshold, code, threshold_code):
    """The LSB, and the threshold at both ends of the residual window the search allows.

    The step from the searched code to the threshold code is the threshold with no residual, and
    the search leaves a residual anywhere within a quarter of an LSB."""
    if threshold_code <= code:
        raise BadRecord(f"the threshold code {threshold_code} is not above the searched code {code}")
    step = threshold - residual
    lsb = step / (threshold_code - code)
    return lsb, step - RESIDUAL_WINDOW_LSB * lsb, step + RESIDUAL_WINDOW_LSB * lsb


def main():
    try:
        header, netlist, folder, vdd = spice.corner()
        noise_seed = os.environ.get("SIGNOFF_NOISE_SEED")
        if noise_seed is not None and not noise_seed.isdigit():
            raise BadRecord(f"the noise seed {noise_seed} is not a whole number")
        noise = spice.input_noise(header, netlist, vdd, folder)
        target, sigma, measured = spice.injected_noise(header, netlist, vdd, folder, noise, noise_seed)
        found = spice.values(spice.run(transient_deck(header, netlist, vdd, sigma, noise_seed), folder, "search"))
        if "t_ready" not in found or "t_quarter" not in found:
            raise BadRecord("the search never finished: quarter did not fall or cal_done did not rise")
        level = vdd / 2
        code = code_from_bits(found, "searched", level)
        half = level_bit(found, "searched_half", level)
        threshold_code = code_from_bits(found, "stepped", level)
        if threshold_code != stepped(code) or level_bit(found, "stepped_half", level) != half:
            raise BadRecord(f"the logic stepped code {code} to {threshold_code}, not {stepped(code)}, or changed half")

        # residual and offset with cal_done low, as during the search; the threshold with it high
        settings = [(code, half, 0), (threshold_code, half, 1), (*CORRECTION_ZERO, 0)]
        static = spice.values(spice.run(static_deck(header, netlist, vdd, settings), folder, "static"))
        if "static_code" not in static or "static_half" not in static:
            raise BadRecord("the static search printed no code")
        residual, threshold, offset = (trip_current(*read_sweep(folder / f"sweep{index}.txt"), level) for index in range(3))
        lsb, window_low, window_high = threshold_window(residual, threshold, code, threshold_code)
    except (BadRecord, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    spice.print_noise(noise, target, sigma, measured)
    print(f"code = {code}")
    print(f"half = {half}")
    print(f"threshold_code = {threshold_code}")
    print(f"static_code = {static['static_code']:.0f}")
    print(f"static_half = {static['static_half']:.0f}")
    print(f"cal_time_ns = {(found['t_ready'] - RESET_RELEASE) * 1e9:.4g}")
    print(f"offset_ua = {offset * 1e6:.4f}")
    print(f"residual_signed_ua = {residual * 1e6:.4f}")
    print(f"residual_ua = {abs(residual) * 1e6:.4f}")
    print(f"threshold_ua = {threshold * 1e6:.4f}")
    print(f"lsb_ua = {lsb * 1e6:.4f}")
    print(f"threshold_low_ua = {window_low * 1e6:.4f}")
    print(f"threshold_high_ua = {window_high * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
