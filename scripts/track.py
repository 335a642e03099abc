#!/usr/bin/env python3
"""Tracking bench: the tester's trim, the search, then a step of background light followed by the
logic's tracking windows, ten pulses over the background, and the threshold above it."""

import sys

import detect_edges
import spice
import trim
from spice import BadRecord

RESET_RELEASE = 50e-9
BACKGROUND = 2.0e-6
BACKGROUND_START, BACKGROUND_RISE = 1.1e-6, 10e-9

# The chip asserts track for at most 200 ns in the dead time between laser shots, once a
# microsecond
WINDOW_FIRST, WINDOW_PERIOD, WINDOW_LENGTH = 1.2e-6, 1e-6, 200e-9
WINDOWS = 5
TRACK_EDGE = 100e-12

PULSE_GAP, PULSE_PERIOD, PULSE_COUNT = 100e-9, 40e-9, 10

# The aggressor runs in bursts of the bench clock through every window, where the logic votes; the
# calibration and the pulses meet it in the trim and detect benches. Away from it the run takes steps
# of up to 200 ps, and the aggressor's edges set them within each burst.
CLOCK_FIRST, CLOCK_PERIOD, CLOCK_EDGE = 5e-9, 10e-9, 0.1e-9
MAX_STEP = 200e-12

CODE_PINS = ("code5", "code4", "code3", "code2", "code1", "code0", "half", "quarter")


def windows():
    return [(WINDOW_FIRST + index * WINDOW_PERIOD, WINDOW_FIRST + index * WINDOW_PERIOD + WINDOW_LENGTH)
            for index in range(WINDOWS)]


def pulse_first():
    return windows()[-1][1] + PULSE_GAP


def stop_time():
    return pulse_first() + PULSE_COUNT * PULSE_PERIOD + 20e-9


def track_pwl():
    points = ["0 0"]
    for start, end in windows():
        points += [f"{start:.6g} 0", f"{start + TRACK_EDGE:.6g} $&supply",
                   f"{end:.6g} $&supply", f"{end + TRACK_EDGE:.6g} 0"]
    return " ".join(points)


def bursts_pwl():
    """The bench clock's pulses within each window, for the aggressor's burst source."""
    points = ["0 0"]
    for start, end in windows():
        edge = CLOCK_FIRST + CLOCK_PERIOD * max(0, -int(-(start - CLOCK_FIRST) // CLOCK_PERIOD))
        while edge + CLOCK_PERIOD <= end:
            high = edge + CLOCK_PERIOD / 2
            points += [f"{edge:.6g} 0", f"{edge + CLOCK_EDGE:.6g} $&supply",
                       f"{high:.6g} $&supply", f"{high + CLOCK_EDGE:.6g} 0"]
            edge += CLOCK_PERIOD
    return " ".join(points)


def transient_deck(header, netlist, vdd, sigma, trim_code):
    """The search and the tracking windows, co-simulated with the logic, with the seeded noise and
    the aggressor's bursts, from steady supplies."""
    return spice.deck(
        "track: search, background step and tracking windows", header, netlist,
        spice.project_text("spice/kasor.spice"),
        f".param vdd={vdd}",
        f".param supply_start={vdd}",
        ".param ramp=1n",
        f".param reset_release={RESET_RELEASE}",
        f".param pulse_first={pulse_first():.6g}",
        f".param pulse_period={PULSE_PERIOD}",
        f".param pulse_count={PULSE_COUNT}",
        f".param aggressor_switch={stop_time() + 1e-6:.6g}",
        ".param aggressor_cycles=1",
        f".param noise_rms={sigma:.4g}",
        f".csparam pulse_first={pulse_first():.6g}",
        f".csparam pulse_period={PULSE_PERIOD}",
        f".csparam pulse_count={PULSE_COUNT}",
        f".csparam reset_release={RESET_RELEASE}",
        ".csparam supply={vdd}",
        spice.project_text("benches/channel.spi"),
        *spice.trim_line(trim_code),
        f"ibackground pd_junction 0 pwl(0 0 {BACKGROUND_START:g} 0 {BACKGROUND_START + BACKGROUND_RISE:g} {BACKGROUND:g})",
        ".control",
        "save v(detect) v(cal_done) v(track) " + " ".join(f"v({pin})" for pin in CODE_PINS),
        f"alter @vtrack_src[pwl] = [ {track_pwl()} ]",
        "alter @vagg_search[pulse] = [ 0 0 5n 0.1n 0.1n 4.9n 10n 1 ]",
        f"alter @vagg_bursts[pwl] = [ {bursts_pwl()} ]",
        spice.project_text("benches/transient.ctl"),
        f"tran 50p {stop_time():.6g} 0 {MAX_STEP:g}",
        "echo \"pulse_first $&pulse_first\" > pulses.txt",
        "echo \"pulse_period $&pulse_period\" >> pulses.txt",
        "echo \"pulse_count $&pulse_count\" >> pulses.txt",
        "echo \"reset_release $&reset_release\" >> pulses.txt",
        "echo \"supply $&supply\" >> pulses.txt",
        "wrdata track.txt v(detect) v(cal_done) " + " ".join(f"v({pin})" for pin in CODE_PINS),
        ".endc",
    )


def setting_at(times, pins, time, level):
    """(code, half, quarter) from the pin waveforms at time."""
    index = next((k for k, each in enumerate(times) if each >= time), None)
    if index is None:
        raise BadRecord(f"the run ends before {time * 1e9:.1f} ns")
    bits = [int(series[index] > level) for series in pins]
    code = sum(bit << (5 - k) for k, bit in enumerate(bits[:6]))
    return code, bits[6], bits[7]


def level_quarters(code, half, quarter):
    """The DAC's level in quarter LSBs, 4 code - 2 half - quarter."""
    return 4 * code - 2 * half - quarter


def threshold_deck(header, netlist, vdd, trim_code, setting, ramp):
    """The threshold at the final setting with cal_done high and the background on: a slow ramp
    of the light from below the threshold over the background."""
    code, half, quarter = setting
    return spice.deck(
        "track: threshold over the background", header, netlist,
        spice.project_text("spice/kasor.spice"),
        f".param vdd={vdd}",
        ".param supply_tone=0 ground_tone=0 input_tone=0",
        ".csparam supply={vdd}",
        spice.project_text("benches/static.spi"),
        *spice.trim_line(trim_code),
        trim.ramp_source(ramp),
        ".control",
        "save v(sign)",
        f"let code_apply = {code}",
        spice.project_text("benches/apply_code.ctl"),
        f"let volts = supply * {half}",
        "alter vhalf_src = $&volts",
        f"let volts = supply * {quarter}",
        "alter vquarter_src = $&volts",
        "alter vcal_done_src = $&supply",
        f"tran 1n {trim.ramp_time(ramp):g} 0 20n",
        "wrdata sweep.txt v(sign)",
        ".endc",
    )


def main():
    try:
        header, netlist, folder, vdd = spice.corner()
        trim_code, tester_trip = trim.tester_trim(header, netlist, folder)
        noise = spice.input_noise(header, netlist, vdd, folder, trim_code)
        target, sigma, measured = spice.injected_noise(header, netlist, vdd, folder, noise, trim=trim_code)
        spice.run(transient_deck(header, netlist, vdd, sigma, trim_code), folder, "track")
        settings = detect_edges.read_settings(folder / "pulses.txt")
        times, series = detect_edges.read_vectors(folder / "track.txt", 2 + len(CODE_PINS))
        detect, cal_done, pins = series[0], series[1], series[2:]
        figures = detect_edges.count(times, detect, cal_done, settings)
        level = vdd / 2
        after = [setting_at(times, pins, end + 50e-9, level) for _, end in windows()]
        before = setting_at(times, pins, WINDOW_FIRST - 10e-9, level)
        final = after[-1]
        ramp = (trim.THRESHOLD_RAMP[0] + BACKGROUND, trim.THRESHOLD_RAMP[1] + BACKGROUND)
        spice.run(threshold_deck(header, netlist, vdd, trim_code, final, ramp), folder, "threshold")
        threshold = trim.trip_current(*trim.read_sweep(folder / "sweep.txt", ramp), level) - BACKGROUND
    except (BadRecord, detect_edges.BadRecord, OSError) as error:
        print(f"track: {error}", file=sys.stderr)
        return 1

    print(f"trim_code = {trim_code}")
    print(f"tester_trip_ua = {tester_trip * 1e6:.4f}")
    spice.print_noise(noise, target, sigma, measured)
    print(f"background_ua = {BACKGROUND * 1e6:.4g}")
    print(f"windows = {WINDOWS}")
    print("threshold levels in quarter LSBs, before and after each window: "
          + " ".join(str(level_quarters(*setting)) for setting in [before, *after]))
    print(f"tracked_quarters = {level_quarters(*final) - level_quarters(*before)}")
    print(f"code = {final[0]}")
    print(f"half = {final[1]}")
    print(f"quarter = {final[2]}")
    print(f"threshold_ua = {threshold * 1e6:.4f}")
    detect_edges.report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
