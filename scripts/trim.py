#!/usr/bin/env python3
"""Trim bench: the search as the logic runs it, then the trip currents at the codes it latched."""

import os
import sys
from pathlib import Path

import spice
from spice import BadRecord

# The trip is found on a slow transient ramp of the dark current, 2 uA/us, which settles far
# better than a dc sweep through the comparator's flip and is still quasi-static. Each ramp spans
# only where its trip can lie: the residual within a few LSB of zero, the threshold near 10 LSB.
RAMP_RATE = 2.0
FULL_RAMP = (-20e-6, 20e-6)
RESIDUAL_RAMP = (-3e-6, 3e-6)
THRESHOLD_RAMP = (1e-6, 10e-6)
# The supplies are steady from the start, so the logic's reset needs only to let the DAC settle
# from the operating point's codes to the reset code
RESET_RELEASE = 50e-9
STOP = 1.05e-6
CORRECTION_ZERO = (27, 1)
THRESHOLD_STEP = 10
TOP_CODE = 63

# The search ends within a quarter of an LSB of the null
RESIDUAL_WINDOW_LSB = 0.25

# Production test: the trim code whose trip at the threshold code lies nearest the tester's current,
# found at 27 C and the nominal supply with the corner's process and passives. The trip falls as the
# trim code rises, so a bisection on sign at the tester's current finds the boundary, and the trips of
# its neighbours pick the code.
TESTER_CURRENT = 5.0e-6
TESTER_TEMP, TESTER_SUPPLY = 27, 1.8
TRIM_CODES = 32
TRIM_RESET = 16
TRIM_NEIGHBOURS = (-1, 0)


def transient_deck(header, netlist, vdd, noise, noise_seed=None, trim=None):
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
        *spice.trim_line(trim),
        ".control",
        "save v(cal_done) v(half) v(quarter) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)",
        spice.project_text("benches/transient.ctl"),
        *([f"setseed {noise_seed}"] if noise_seed is not None else []),
        f"tran 50p {STOP} 0 100p",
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


def ramp_time(ramp):
    start, stop = ramp
    return (stop - start) / RAMP_RATE


def ramp_source(ramp, name="iramp"):
    """A current source into the photodiode's junction that sweeps ramp at RAMP_RATE in a transient
    and is dark for the operating points of a search."""
    start, stop = ramp
    return f"{name} pd_junction 0 dc 0 pwl(0 {start:g} {ramp_time(ramp):g} {stop:g})"


def static_deck(header, netlist, vdd, settings, trim=None):
    """The static search, then a slow ramp of the dark current at each (code, half, cal_done, ramp)
    of settings."""
    lines = [
        spice.project_text("spice/kasor.spice"),
        f".param vdd={vdd}",
        ".param supply_tone=0 ground_tone=0 input_tone=0",
        ".csparam supply={vdd}",
        spice.project_text("benches/static.spi"),
        *spice.trim_line(trim),
        ramp_source(FULL_RAMP),
        ".control",
        "save v(sign)",
        spice.project_text("benches/search.ctl"),
        "echo \"static_code = $&search_code\"",
        "echo \"static_half = $&search_half\"",
    ]
    for index, (code, half, cal_done, ramp) in enumerate(settings):
        start, stop = ramp
        lines += [
            f"let code_apply = {code}",
            spice.project_text("benches/apply_code.ctl"),
            f"let volts = supply * {half}",
            "alter vhalf_src = $&volts",
            f"let volts = supply * {cal_done}",
            "alter vcal_done_src = $&volts",
            f"alter @iramp[pwl] = [ 0 {start:g} {ramp_time(ramp):g} {stop:g} ]",
            f"tran 1n {ramp_time(ramp):g} 0 20n",
            f"wrdata sweep{index}.txt v(sign)",
        ]
    lines.append(".endc")
    return spice.deck("trim: static search and trip currents", header, netlist, *lines)


def tester_deck(header, netlist):
    """The tester's trim: at each trim code, the static search, the 10 LSB step and sign at the
    tester's current, bisected to the first code whose trip lies below it; then the trips of the
    codes around that boundary, by balancing the limiter with cal_done low. A trim step moves the
    null by a code or two at most, so each search after the first starts from the last result."""
    def threshold_at(trim, search="benches/near.ctl"):
        return [
            "setplot const",
            f"let trim_apply = {trim}",
            spice.project_text("benches/apply_trim.ctl"),
            "alter @idark[dc] = 0",
            spice.project_text(search),
            f"let code_apply = search_code + {THRESHOLD_STEP}",
            f"let code_apply = code_apply - (code_apply - {TOP_CODE}) * (code_apply gt {TOP_CODE})",
            spice.project_text("benches/apply_code.ctl"),
        ]

    lines = [
        f".temp {TESTER_TEMP}",
        spice.project_text("spice/kasor.spice"),
        f".param vdd={TESTER_SUPPLY}",
        ".param supply_tone=0 ground_tone=0 input_tone=0",
        ".csparam supply={vdd}",
        spice.project_text("benches/static.spi"),
        ".control",
        "save v(sign) v(xdut.gain_p) v(xdut.gain_n) v(xdut.lim_p) v(xdut.lim_n)",
        # KLU takes a quarter off these hundred or so operating points
        "option klu",
        # a whole search at the trim register's reset code, then each search from the last result
        *threshold_at(TRIM_RESET, "benches/search.ctl"),
        "setplot const",
        "let trim_low = 0",
        f"let trim_high = {TRIM_CODES}",
        "let trim_try = 0",
        "while trim_low lt trim_high",
        "setplot const",
        "let trim_try = floor((trim_low + trim_high) / 2)",
        *threshold_at("trim_try"),
        f"alter @idark[dc] = {TESTER_CURRENT:g}",
        "op",
        "if v(sign) gt search_level",
        "setplot const",
        "let trim_high = trim_try",
        "else",
        "setplot const",
        "let trim_low = trim_try + 1",
        "end",
        "end",
        "echo \"trim_boundary = $&trim_low\"",
    ]
    for offset in TRIM_NEIGHBOURS:
        lines += [
            "setplot const",
            f"let trim_try = trim_low + {offset}",
            f"if trim_try ge 0",
            f"if trim_try lt {TRIM_CODES}",
            *threshold_at("trim_try"),
            spice.project_text("benches/balance.ctl"),
            "echo \"tester_trim = $&trim_try\"",
            "echo \"tester_trip = $&balance_current\"",
            "end",
            "end",
        ]
    lines.append(".endc")
    return spice.deck("trim: the tester's trim code at 27 C", header, netlist, *lines)


def tester_trips(log):
    """(trim code, trip) pairs in the order that the tester deck printed them."""
    pairs, code = [], None
    for line in log.splitlines():
        words = line.split("=")
        if len(words) != 2:
            continue
        name, value = words[0].strip(), words[1].strip()
        if name == "tester_trim":
            code = value
        elif name == "tester_trip":
            if code is None:
                raise BadRecord("a tester trip came without its trim code")
            try:
                pairs.append((int(float(code)), float(value)))
            except ValueError:
                raise BadRecord(f"tester trim {code} or trip {value} is not a number") from None
            code = None
    if not pairs:
        raise BadRecord("the tester deck printed no trips")
    return pairs


def nearest_trim(pairs, target=TESTER_CURRENT):
    """The trim code whose trip lies nearest target, the lower code on a tie."""
    return min(pairs, key=lambda pair: (abs(pair[1] - target), pair[0]))


def tester_trim(header, netlist, folder):
    """Runs the tester's procedure and returns the chosen trim code and its trip at 27 C."""
    return nearest_trim(tester_trips(spice.run(tester_deck(header, netlist), folder, "tester")))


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


def read_sweep(path, ramp=FULL_RAMP):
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
        currents.append(ramp[0] + RAMP_RATE * time)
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


def untrimmed_offset(residual, code, half, lsb):
    """The trip with no correction, from the trip at the searched code: the DAC corrects
    (code - half / 2 - 26.5) LSB against the light there."""
    zero_code, zero_half = CORRECTION_ZERO
    return residual - lsb * (code - half / 2 - (zero_code - zero_half / 2))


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
        trim, tester_trip = tester_trim(header, netlist, folder)
        noise = spice.input_noise(header, netlist, vdd, folder, trim)
        target, sigma, measured = spice.injected_noise(header, netlist, vdd, folder, noise, noise_seed, trim)
        found = spice.values(spice.run(transient_deck(header, netlist, vdd, sigma, noise_seed, trim), folder, "search"))
        if "t_ready" not in found or "t_quarter" not in found:
            raise BadRecord("the search never finished: quarter did not fall or cal_done did not rise")
        level = vdd / 2
        code = code_from_bits(found, "searched", level)
        half = level_bit(found, "searched_half", level)
        threshold_code = code_from_bits(found, "stepped", level)
        if threshold_code != stepped(code) or level_bit(found, "stepped_half", level) != half:
            raise BadRecord(f"the logic stepped code {code} to {threshold_code}, not {stepped(code)}, or changed half")

        # the residual with cal_done low, as during the search, and the threshold with it high; the
        # offset then follows from the residual's trip and the LSB
        settings = [(code, half, 0, RESIDUAL_RAMP), (threshold_code, half, 1, THRESHOLD_RAMP)]
        static = spice.values(spice.run(static_deck(header, netlist, vdd, settings, trim), folder, "static"))
        if "static_code" not in static or "static_half" not in static:
            raise BadRecord("the static search printed no code")
        residual, threshold = (trip_current(*read_sweep(folder / f"sweep{index}.txt", ramp), level)
                               for index, (*_, ramp) in enumerate(settings))
        lsb, window_low, window_high = threshold_window(residual, threshold, code, threshold_code)
        offset = untrimmed_offset(residual, code, half, lsb)
    except (BadRecord, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    print(f"trim_code = {trim}")
    print(f"tester_trip_ua = {tester_trip * 1e6:.4f}")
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
