#!/usr/bin/env python3
"""Model bench: the real-number model's parameters from block runs at this corner, then its detect
delay for the 10 uA pulse against the transistors' own."""

import cmath
import math
import os
import subprocess
import sys
from pathlib import Path

import spice
import trim
from detect_edges import read_vectors, rising_edges
from spice import BadRecord

ROOT = spice.ROOT

# The trip at code 27 with half on, where the DAC corrects nothing, is the offset, and the LSB is
# the slope of the trip from code 17 to code 37
CODE_LOW, CODE_MIDDLE, CODE_HIGH = 17, 27, 37
THRESHOLD_STEP = 10
TOP_CODE = 63

PULSE_A = 10e-6
PULSE_EDGE = 0.5e-9
PULSE_START = 10e-9
HIT_WINDOW = 10e-9

# Light added over the trip at the DAC's zero to read the hysteresis, with the chain still linear
LIGHT_OVER_TRIP = 5e-6

# The light is swept up through the trip and back down with cal_done high, to read the whole
# hysteresis; the fast part is what the DAC's cell does not account for. The sweep's half span
# covers the slow hysteresis that the DC runs measured, the fast one (under 2 uA at every corner)
# and 0.5 uA beyond, and is never less than 3 uA. SWEEP_RATE, 1 uA/us (1 A/s), keeps the sweep slow
# next to the channel's 3 ns response.
SWEEP_SPAN, SWEEP_RATE, FAST_HYSTERESIS_BOUND = 3e-6, 1.0, 2.5e-6

STEP_START = 2e-9
PARAMETER_FILE = "kasor_model_parameters.svh"

# The DAC's LSB goes as 1 / (TRIM_BASE + trim), from its fixed and switched diode units. The model
# takes the LSB and the hysteresis cell at the trim register's reset code and scales them itself.
TRIM_BASE = 53


def dc_deck(header, netlist, vdd, trim_code):
    """Trip currents at three codes by balancing the limiter, the AC response at the DAC's zero,
    and the hysteresis from the gain stage's linear output with detect high and low, all at the
    trim register's reset code; then the trips at the low and high codes at trim_code."""
    lines = [
        spice.project_text("spice/kasor.spice"),
        f".param vdd={vdd}",
        ".param supply_tone=0 ground_tone=0 input_tone=1",
        ".csparam supply={vdd}",
        spice.project_text("benches/static.spi"),
        ".control",
        "save v(xdut.gain_p) v(xdut.gain_n) v(xdut.lim_p) v(xdut.lim_n) v(detect)",
        "alter vhalf_src = $&supply",
    ]
    for code in (CODE_LOW, CODE_HIGH, CODE_MIDDLE):
        lines += [
            f"let code_apply = {code}",
            spice.project_text("benches/apply_code.ctl"),
            spice.project_text("benches/balance.ctl"),
            f"echo \"trip{code} = $&balance_current\"",
        ]
    lines += [
        "let gain_out = v(xdut.gain_p) - v(xdut.gain_n)",
        "let gain_cm = (v(xdut.gain_p) + v(xdut.gain_n)) / 2",
        "echo \"gain_at_trip = $&gain_out\"",
        "echo \"gain_cm = $&gain_cm\"",

        # small signal at the trip
        "ac dec 50 1meg 10g",
        "let response = v(xdut.gain_p) - v(xdut.gain_n)",
        "wrdata ac.txt response",
        "let response = v(xdut.lim_p) - v(xdut.lim_n)",
        "wrdata ac_comparator.txt response",

        # hysteresis
        f"let light = balance_current + {LIGHT_OVER_TRIP:g}",
        "alter @idark[dc] = $&light",
        "op",
        "let gain_out = v(xdut.gain_p) - v(xdut.gain_n)",
        "echo \"gain_lit = $&gain_out\"",
        "alter vcal_done_src = $&supply",
        "op",
        "let gain_out = v(xdut.gain_p) - v(xdut.gain_n)",
        "let detect_out = v(detect)",
        "echo \"gain_lit_detect = $&gain_out\"",
        "echo \"detect_lit = $&detect_out\"",

        # the trips again at the tester's trim, cal_done low
        "alter vcal_done_src = 0",
        "setplot const",
        f"let trim_apply = {trim_code}",
        spice.project_text("benches/apply_trim.ctl"),
    ]
    for code in (CODE_LOW, CODE_HIGH):
        lines += [
            f"let code_apply = {code}",
            spice.project_text("benches/apply_code.ctl"),
            spice.project_text("benches/balance.ctl"),
            f"echo \"trimmed_trip{code} = $&balance_current\"",
        ]
    lines.append(".endc")
    return spice.deck("model: trips, small signal and hysteresis", header, netlist, *lines)


def step_deck(header, netlist, vdd, cm, low, high, tau1, tau2):
    """The limiter and output buffer alone, on the bias block, loaded as in the channel. Their
    input steps from low to high about the limiter's own trip with the pulse's 0.5 ns edge, shaped
    by the front end's two poles, through the limiter bench's 1 kOhm source resistance."""
    return spice.deck(
        "model: limiter and output buffer step", header, netlist,
        f".param vdd={vdd}",
        "vsup vdd 0 dc {vdd}",
        "vdig_src vdd_dig 0 dc {vdd}",

        # bias, with the outputs that other blocks take held near their diode level
        "xbias ib_rgc ib_gain ib_dac ib_lim ib_buf vdd 0 bias",
        "vib_rgc ib_rgc 0 dc 0.6",
        "vib_gain ib_gain 0 dc 0.6",
        "vib_dac ib_dac 0 dc 0.6",

        "xlim gain_p gain_n lim_p lim_n ib_lim hold vdd 0 limiter",
        "xbuf lim_p lim_n ib_buf cal_done sign detect hold vdd 0 output_buffer",
        # cal_done rises only in the transient: with it high, the operating points that find the
        # limiter's trip could settle with the fast hysteresis on
        "vcal_done_src cal_done 0 dc 0 pwl(0 0 0.5n 0 0.6n {vdd})",

        # wires and loads of the channel
        "cw_gain_p gain_p 0 16f",
        "cw_gain_n gain_n 0 16f",
        "cw_lim_p lim_p 0 16f",
        "cw_lim_n lim_n 0 16f",
        "cw_hold hold 0 16f",
        "cw_ib_lim ib_lim 0 40f",
        "cw_ib_buf ib_buf 0 40f",
        "cw_sign sign 0 20f",
        "csign sign 0 10f",
        "cw_detect detect 0 20f",
        "xtdc detect 0 0 vdd_dig vdd_dig tdc_in sky130_fd_sc_hd__buf_2",
        "ctdc detect 0 20f",
        "ctdc_out tdc_in 0 5f",

        # the step through the front end's poles, then about the trip held in vtrip
        f"vstep edge 0 dc {low:.6g} pwl(0 {low:.6g} {STEP_START:g} {low:.6g} {STEP_START + PULSE_EDGE:g} {high:.6g})",
        "rpole1 edge first 1k",
        f"cpole1 first 0 {tau1 / 1e3:.6g}",
        "epole first_copy 0 first 0 1",
        "rpole2 first_copy shaped 1k",
        f"cpole2 shaped 0 {tau2 / 1e3:.6g}",
        "vtrip drive shaped dc 0",
        f"vcm cm 0 dc {cm:.6g}",
        "ep source_p cm drive 0 0.5",
        "en source_n cm drive 0 -0.5",
        "rsource_p source_p gain_p 1k",
        "rsource_n source_n gain_n 1k",

        ".control",
        "save v(gain_p) v(gain_n) v(lim_p) v(lim_n) v(detect)",

        # the limiter's trip: a secant on its outputs from two operating points, in vectors of the
        # const plot so that they outlast each op
        "setplot const",
        "let balance_low = 0",
        "let balance_high = 0",
        "let trip = 0",
        f"alter vtrip dc = {-low:.6g}",
        "op",
        "let balance_low = v(lim_p) - v(lim_n)",
        f"alter vtrip dc = {-low + 1e-3:.6g}",
        "op",
        "let balance_high = v(lim_p) - v(lim_n)",
        "let trip = -1m * balance_low / (balance_high - balance_low)",
        "alter vtrip dc = $&trip",
        "echo \"limiter_trip = $&trip\"",

        f"tran 5p {STEP_START + 8e-9:g}",
        "let input = v(lim_p) - v(lim_n)",
        "wrdata step.txt input v(detect)",
        ".endc",
    )


def channel_deck(header, netlist, vdd, trim_code):
    """The whole channel on steady supplies, trimmed, at the threshold code of its own static
    search, cal_done high, quarter off and no noise, with one 10 uA pulse."""
    return spice.deck(
        "model: the channel's detect delay", header, netlist,
        spice.project_text("spice/kasor.spice"),
        f".param vdd={vdd}",
        ".param supply_tone=0 ground_tone=0 input_tone=0",
        ".csparam supply={vdd}",
        spice.project_text("benches/static.spi"),
        *spice.trim_line(trim_code),
        f"ipulse pd_junction 0 pulse(0 {PULSE_A:g} {PULSE_START:g} {PULSE_EDGE:g} {PULSE_EDGE:g} 3.5n 1)",
        ".control",
        "save v(sign) v(detect)",
        spice.project_text("benches/search.ctl"),
        f"let code_apply = search_code + {THRESHOLD_STEP}",
        f"let code_apply = code_apply - (code_apply - {TOP_CODE}) * (code_apply gt {TOP_CODE})",
        spice.project_text("benches/apply_code.ctl"),
        "alter vcal_done_src = $&supply",
        "echo \"transistor_code = $&code_apply\"",
        "echo \"transistor_half = $&search_half\"",
        f"tran 5p {PULSE_START + 15e-9:g}",
        "wrdata channel.txt v(detect)",
        ".endc",
    )


def read_ac(path):
    """(frequencies, complex response) from ngspice's wrdata of one complex vector."""
    frequencies, response = [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            frequency, real, imaginary = (float(word) for word in words)
        except ValueError:
            raise BadRecord(f"{path}:{number}: expected frequency, real and imaginary part") from None
        if frequencies and frequency <= frequencies[-1]:
            raise BadRecord(f"{path}:{number}: frequency does not rise")
        frequencies.append(frequency)
        response.append(complex(real, imaginary))
    if len(frequencies) < 2:
        raise BadRecord(f"{path} holds no response")
    return frequencies, response


def poles(frequencies, response):
    """Low-frequency transimpedance, -3 dB frequency, low-frequency group delay and the time
    constants of the two poles.

    The first pole is the -3 dB frequency. The chain's higher poles (bond wire, RGC input, limiter
    input) are lumped into the second, whose time constant is the rest of the group delay."""
    low = abs(response[0])
    edge = low / math.sqrt(2)
    bandwidth = None
    for index in range(1, len(frequencies)):
        before, after = abs(response[index - 1]), abs(response[index])
        if before > edge >= after:
            share = (before - edge) / (before - after)
            bandwidth = math.exp(math.log(frequencies[index - 1])
                                 + share * math.log(frequencies[index] / frequencies[index - 1]))
            break
    if bandwidth is None:
        raise BadRecord("the response never falls 3 dB")
    if frequencies[0] > bandwidth / 100:
        raise BadRecord(f"the response starts at {frequencies[0]:.3g} Hz, too close to its band edge for the group delay")
    delay = -cmath.phase(response[0]) / (2 * math.pi * frequencies[0])
    tau1 = 1 / (2 * math.pi * bandwidth)
    if delay <= tau1:
        raise BadRecord(f"the group delay {delay * 1e9:.3f} ns is no more than one pole's at {bandwidth / 1e6:.0f} MHz")
    return low, bandwidth, delay, tau1, delay - tau1


def first_rise(times, volts, level, start):
    """Time of the first rise through level within HIT_WINDOW of start; the level must be low at start."""
    before = [volts[index] for index, time in enumerate(times) if time <= start]
    if not before or before[-1] >= level:
        raise BadRecord(f"the waveform is not low at {start * 1e9:.3f} ns")
    edges = [edge for edge in rising_edges(times, volts, level) if start <= edge <= start + HIT_WINDOW]
    if not edges:
        raise BadRecord(f"no rise through {level:.3g} within {HIT_WINDOW * 1e9:.0f} ns of {start * 1e9:.3f} ns")
    return edges[0]


def sweep_span(slow_hysteresis):
    return max(SWEEP_SPAN, slow_hysteresis + FAST_HYSTERESIS_BOUND)


def sweep_time(span):
    """Time of each leg of the sweep, from span under the trip to span over it."""
    return 2 * span / SWEEP_RATE


def sweep_deck(header, netlist, vdd, trip, span):
    """The light swept up through the trip and back down at the DAC's zero with cal_done high, so
    that both hysteresis cells act; sign's rise and fall give the two trips."""
    low, high = trip - span, trip + span
    leg = sweep_time(span)
    return spice.deck(
        "model: trips up and down with cal_done high", header, netlist,
        spice.project_text("spice/kasor.spice"),
        f".param vdd={vdd}",
        ".param supply_tone=0 ground_tone=0 input_tone=0",
        ".csparam supply={vdd}",
        spice.project_text("benches/static.spi"),
        f"isweep pd_junction 0 dc {low:.6g} pwl(0 {low:.6g} {leg:g} {high:.6g} {2 * leg:g} {low:.6g})",
        ".control",
        "save v(sign)",
        f"let code_apply = {CODE_MIDDLE}",
        spice.project_text("benches/apply_code.ctl"),
        "alter vhalf_src = $&supply",
        "alter vcal_done_src = $&supply",
        f"tran 1n {2 * leg:g} 0 10n",
        "let level = supply / 2",
        "meas tran t_up when v(sign)=$&level rise=1",
        "meas tran t_down when v(sign)=$&level fall=last",
        ".endc",
    )


def sweep_trips(found, trip, span):
    """The rising and falling trips of the sweep, in A."""
    require(found, ["t_up", "t_down"], "sweep")
    leg = sweep_time(span)
    rising = trip - span + SWEEP_RATE * found["t_up"]
    falling = trip + span - SWEEP_RATE * (found["t_down"] - leg)
    if not found["t_up"] < leg < found["t_down"] or falling >= rising:
        raise BadRecord("sign did not rise on the way up and fall on the way down below its rise")
    return rising, falling


def hysteresis(found):
    """Hysteresis current from the gain stage's linear output, lit over the trip with detect low and high."""
    transimpedance = (found["gain_lit"] - found["gain_at_trip"]) / LIGHT_OVER_TRIP
    if transimpedance <= 0:
        raise BadRecord("the gain stage's output does not rise with the light")
    return (found["gain_lit_detect"] - found["gain_lit"]) / transimpedance


def lsb(found, prefix="trip"):
    return (found[f"{prefix}{CODE_HIGH}"] - found[f"{prefix}{CODE_LOW}"]) / (CODE_HIGH - CODE_LOW)


def trimmed(value, trim_code):
    """A DAC quantity taken at the trim register's reset code, scaled to trim_code."""
    return value * (TRIM_BASE + trim.TRIM_RESET) / (TRIM_BASE + trim_code)


def parameter_text(corner, parameters, noise, trim_code):
    lines = [f"// Written by scripts/model.py from the block runs at corner {corner}",
             "`define KASOR_MODEL_PARAMETERS \\"]
    names = list(parameters)
    for name in names:
        lines.append(f"    .{name}({parameters[name]:.6g}){',' if name != names[-1] else ''} \\")
    lines[-1] = lines[-1].rstrip(" \\")
    lines.append(f"`define KASOR_MODEL_NOISE_A {noise:.6g}")
    lines.append(f"`define KASOR_MODEL_TRIM {trim_code}")
    return "\n".join(lines) + "\n"


def run_model(folder):
    """Compiles and runs the model's pulse bench in folder; returns its printed values."""
    build = [
        "iverilog", "-g2012", "-I", str(folder), "-o", str(folder / "pulse_tb.vvp"),
        str(ROOT / "model" / "kasor_model.sv"), str(ROOT / "model" / "pulse_tb.sv"),
    ]
    for command in (build, ["vvp", "-n", str(folder / "pulse_tb.vvp")]):
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (folder / f"{Path(command[0]).name}.log").write_text(log)
        if done.returncode or "error" in log.lower() or "fatal" in log.lower():
            raise BadRecord(f"{command[0]} failed: {(log.strip().splitlines() or ['exit code %d' % done.returncode])[-1]}")
    return spice.values(log)


def simulate(text, folder, name):
    """Runs a deck and returns its values. A vector that a control line could not find voids the
    run, since ngspice only warns and the search would then go on with a wrong code."""
    log = spice.run(text, folder, name)
    if missing := [line for line in log.splitlines() if "is not available" in line]:
        raise BadRecord(f"ngspice on {name}: {missing[0].strip()}")
    return spice.values(log)


def require(found, names, what):
    if missing := [name for name in names if name not in found]:
        raise BadRecord(f"the {what} run printed no {', '.join(missing)}")


def main():
    try:
        header, netlist, folder, vdd = spice.corner()
        corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
        level = vdd / 2

        # the tester's trim, then offset, DAC step, hysteresis and small signal
        trim_code, _ = trim.tester_trim(header, netlist, folder)
        found = simulate(dc_deck(header, netlist, vdd, trim_code), folder, "dc")
        require(found, [f"trip{CODE_LOW}", f"trip{CODE_HIGH}", f"trip{CODE_MIDDLE}", "gain_at_trip",
                        "gain_cm", "gain_lit", "gain_lit_detect", "detect_lit",
                        f"trimmed_trip{CODE_LOW}", f"trimmed_trip{CODE_HIGH}"], "dc")
        if found["detect_lit"] < level:
            raise BadRecord(f"detect stayed low {LIGHT_OVER_TRIP * 1e6:g} uA over the trip with cal_done high")
        offset = found[f"trip{CODE_MIDDLE}"]
        step, trimmed_step = lsb(found), lsb(found, "trimmed_trip")
        if step <= 0 or trimmed_step <= 0:
            raise BadRecord("the trip does not rise with the code")
        hysteresis_current = hysteresis(found)
        span = sweep_span(hysteresis_current)
        rising, falling = sweep_trips(simulate(sweep_deck(header, netlist, vdd, offset, span), folder, "sweep"),
                                      offset, span)
        fast_hysteresis = rising - falling - hysteresis_current
        # The step into the limiter is shaped by the front end's poles, while the model's own
        # poles are those to the comparator's input, with the limiter's in them, and its delay is
        # the buffer's from the crossing there.
        transimpedance, _, _, front1, front2 = poles(*read_ac(folder / "ac.txt"))
        comparator_gain, bandwidth, group_delay, tau1, tau2 = poles(*read_ac(folder / "ac_comparator.txt"))

        # limiter and buffer from the dark level at the threshold to the pulse's level
        threshold = THRESHOLD_STEP * trimmed_step
        low, high = -transimpedance * threshold, transimpedance * (PULSE_A - threshold)
        limiter = simulate(step_deck(header, netlist, vdd, found["gain_cm"], low, high, front1, front2), folder, "step")
        require(limiter, ["limiter_trip"], "step")
        times, (comparator_in, limiter_out) = read_vectors(folder / "step.txt", 2)
        crossing = first_rise(times, comparator_in, 0.0, STEP_START)
        limiter_delay = first_rise(times, limiter_out, level, crossing) - crossing

        noise = spice.input_noise(header, netlist, vdd, folder)
        parameters = {
            "ZT_OHM": transimpedance,
            "POLE1_HZ": 1 / (2 * math.pi * tau1),
            "POLE2_HZ": 1 / (2 * math.pi * tau2),
            "OFFSET_A": offset,
            "LSB_A": step,
            "HYSTERESIS_A": hysteresis_current,
            "FAST_HYSTERESIS_A": fast_hysteresis,
            "DELAY_NS": limiter_delay * 1e9,
            "TRIM_BASE": TRIM_BASE,
            "TRIM_REF": trim.TRIM_RESET,
        }
        (folder / PARAMETER_FILE).write_text(parameter_text(corner, parameters, spice.noise_target(noise), trim_code))

        # the model's delay
        model = run_model(folder)
        require(model, ["model_code", "model_half", "pulse_start_ns"], "model")
        times, (detect,) = read_vectors(folder / "model_detect.txt", 1)
        model_delay = first_rise(times, [vdd * value for value in detect], level,
                                 model["pulse_start_ns"] * 1e-9) - model["pulse_start_ns"] * 1e-9

        # the transistors' delay
        channel = simulate(channel_deck(header, netlist, vdd, trim_code), folder, "channel")
        require(channel, ["transistor_code", "transistor_half"], "channel")
        times, (detect,) = read_vectors(folder / "channel.txt", 1)
        transistor_delay = first_rise(times, detect, level, PULSE_START) - PULSE_START
    except (BadRecord, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"delay_error_ns = {abs(model_delay - transistor_delay) * 1e9:.4f}")
    print(f"model_delay_ns = {model_delay * 1e9:.4f}")
    print(f"transistor_delay_ns = {transistor_delay * 1e9:.4f}")
    print(f"zt_dbohm = {20 * math.log10(transimpedance):.3f}")
    print(f"bw_comparator_mhz = {bandwidth / 1e6:.2f}")
    print(f"group_delay_ns = {group_delay * 1e9:.4f}")
    print(f"pole1_mhz = {parameters['POLE1_HZ'] / 1e6:.2f}")
    print(f"pole2_mhz = {parameters['POLE2_HZ'] / 1e6:.2f}")
    print(f"offset_ua = {offset * 1e6:.4f}")
    print(f"lsb_ua = {step * 1e6:.4f}")
    print(f"trim_code = {trim_code}")
    print(f"trimmed_lsb_ua = {trimmed_step * 1e6:.4f}")
    print(f"model_trimmed_lsb_ua = {trimmed(step, trim_code) * 1e6:.4f}")
    print(f"hysteresis_ua = {hysteresis_current * 1e6:.4f}")
    print(f"fast_hysteresis_ua = {fast_hysteresis * 1e6:.4f}")
    print(f"hysteresis_total_ua = {(rising - falling) * 1e6:.4f}")
    print(f"buffer_delay_ns = {limiter_delay * 1e9:.4f}")
    print(f"noise_na = {noise * 1e9:.4g}")
    print(f"model_code = {model['model_code']:.0f}")
    print(f"model_half = {model['model_half']:.0f}")
    print(f"transistor_code = {channel['transistor_code']:.0f}")
    print(f"transistor_half = {channel['transistor_half']:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
