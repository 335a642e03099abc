#!/usr/bin/env python3
"""Trim bench: the search as the logic runs it, then the trip currents at the codes it latched.

Run from the project's root by signoff, with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and
SIGNOFF_VDD set. Prints offset_ua, residual_ua, threshold_ua and the codes.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# The trip is found on a slow transient ramp of the dark current, 2 uA/us, which settles far
# better than a dc sweep through the comparator's flip and is still quasi-static.
RAMP_FROM, RAMP_TO, RAMP_TIME = -20e-6, 20e-6, 20e-6
RESET_RELEASE = 200e-9
STOP = 1.15e-6
CORRECTION_ZERO = 27
THRESHOLD_STEP = 10
TOP_CODE = 63


class BadRecord(Exception):
    pass


def project_text(name):
    """A project deck fragment with $ROOT filled in and its .include lines read in, as signoff does for decks."""
    path = ROOT / name
    lines = []
    for line in path.read_text().replace("$ROOT", str(ROOT)).splitlines():
        match = re.match(r"\.include\s+(\S+)\s*$", line, re.I)
        if match and not match[1].startswith(("/", '"')):
            lines.append(project_text(str((path.parent / match[1]).relative_to(ROOT))))
        else:
            lines.append(line)
    return "\n".join(lines)


def transient_deck(header, netlist, vdd):
    """The search run by the logic in Icarus, with noise and the aggressor, from steady supplies."""
    return "\n".join([
        "* trim: search as the logic runs it",
        f'.include "{header}"',
        f'.include "{netlist}"',
        project_text("spice/kasor.spice"),
        f".param vdd={vdd}",
        f".param supply_start={vdd}",
        ".param ramp=1n",
        f".param reset_release={RESET_RELEASE}",
        ".param pulse_first=10u",
        ".param pulse_period=40n",
        ".param pulse_count=1",
        ".param aggressor_switch=10u",
        ".param aggressor_cycles=1000",
        ".csparam supply={vdd}",
        project_text("benches/channel.spi"),
        ".control",
        "save v(cal_done) v(half) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)",
        f"tran 50p {STOP} 0 50p",
        "let level = supply / 2",
        "meas tran t_half when v(half)=$&level fall=1",
        "meas tran t_ready when v(cal_done)=$&level rise=1",
        "let t_code = t_half - 2n",
        *[f"meas tran searched{bit} find v(code{bit}) at=$&t_code" for bit in range(6)],
        *[f"meas tran stepped{bit} find v(code{bit}) at={STOP * 0.99:.4g}" for bit in range(6)],
        "echo \"supply_level = $&level\"",
        ".endc",
        ".end",
        "",
    ])


def static_deck(header, netlist, vdd, codes):
    """The static search, then a slow ramp of the dark current at each (code, half) of codes."""
    lines = [
        "* trim: static search and trip currents",
        f'.include "{header}"',
        f'.include "{netlist}"',
        project_text("spice/kasor.spice"),
        f".param vdd={vdd}",
        ".param supply_tone=0 ground_tone=0 input_tone=0",
        ".csparam supply={vdd}",
        project_text("benches/static.spi"),
        f"iramp pd_junction 0 dc 0 pwl(0 {RAMP_FROM:g} {RAMP_TIME:g} {RAMP_TO:g})",
        ".control",
        "save v(sign)",
        project_text("benches/search.ctl"),
        "echo \"static_code = $&search_code\"",
    ]
    for index, (code, half) in enumerate(codes):
        lines += [
            f"let code_apply = {code}",
            project_text("benches/apply_code.ctl"),
            f"let volts = supply * {half}",
            "alter vhalf_src = $&volts",
            f"tran 1n {RAMP_TIME:g} 0 20n",
            f"wrdata sweep{index}.txt v(sign)",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run(deck, folder, name):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if re.search(r"(?i)^\s*error|simulation\(s\) aborted|timestep too small", line)]
    if done.returncode or errors:
        raise BadRecord(f"ngspice failed on {name}: {(errors or ['exit code %d' % done.returncode])[0]}")
    return log


def values(log):
    """name = number lines of a log; a failed measure is missing."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)(\s|$)", line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def code_from_bits(found, prefix, level):
    """The 6-bit code from the measured pin voltages prefix5 .. prefix0."""
    try:
        bits = [found[f"{prefix}{bit}"] for bit in range(6)]
    except KeyError as missing:
        raise BadRecord(f"the code pin {missing} was not measured") from None
    return sum(1 << bit for bit, volts in enumerate(bits) if volts > level)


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


def main():
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"trim: run by signoff, which sets SIGNOFF_HEADER and the rest ({error})", file=sys.stderr)
        return 1
    try:
        found = values(run(transient_deck(header, netlist, vdd), folder, "search"))
        if "t_ready" not in found or "t_half" not in found:
            raise BadRecord("the search never finished: half did not fall or cal_done did not rise")
        level = vdd / 2
        code = code_from_bits(found, "searched", level)
        threshold_code = code_from_bits(found, "stepped", level)
        if threshold_code != stepped(code):
            raise BadRecord(f"the logic stepped code {code} to {threshold_code}, not {stepped(code)}")

        settings = [(code, 0), (threshold_code, 0), (CORRECTION_ZERO, 1)]
        static = values(run(static_deck(header, netlist, vdd, settings), folder, "static"))
        if "static_code" not in static:
            raise BadRecord("the static search printed no code")
        residual, threshold, offset = (trip_current(*read_sweep(folder / f"sweep{index}.txt"), level) for index in range(3))
    except (BadRecord, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    print(f"threshold_code = {threshold_code}")
    print(f"static_code = {static['static_code']:.0f}")
    print(f"cal_time_ns = {(found['t_ready'] - RESET_RELEASE) * 1e9:.4g}")
    print(f"offset_ua = {offset * 1e6:.4f}")
    print(f"residual_signed_ua = {residual * 1e6:.4f}")
    print(f"residual_ua = {abs(residual) * 1e6:.4f}")
    print(f"threshold_ua = {threshold * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
