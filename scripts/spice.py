"""ngspice decks for the command benches, assembled from the project's bench parts."""

import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# The injected input noise is the channel's own at the comparator, never less than this
NOISE_FLOOR = 400e-9
NOISE_STEP = 1e-9

# The probe of the injected noise: a microsecond holds about a thousand independent samples at the
# comparator's bandwidth, so its rms is known to about 2%, well inside the shortfall that fails
INJECTED_SHORTFALL = 0.05
PROBE_SETTLE, PROBE_WINDOW = 50e-9, 1e-6


class BadRecord(Exception):
    pass


def project_text(name):
    """A project deck fragment with $ROOT filled in and the project's files that it includes read in."""
    path = ROOT / name
    lines = []
    for line in path.read_text().replace("$ROOT", str(ROOT)).splitlines():
        match = re.match(r"\.include\s+(\S+)\s*$", line, re.I)
        included = (path.parent / match[1]).resolve() if match else None
        if included and included.is_relative_to(ROOT):
            lines.append(project_text(str(included.relative_to(ROOT))))
        else:
            lines.append(line)
    return "\n".join(lines)


def bench_body(name, vdd, **params):
    """A deck bench without its title line, with the corner's supply and the given parameters in
    place of its own .param lines."""
    params["vdd"] = vdd
    lines = project_text(name).splitlines()[1:]
    for index, line in enumerate(lines):
        match = re.match(r"\.param\s+(\w+)\s*=", line, re.I)
        if match and match[1] in params:
            lines[index] = f".param {match[1]}={params.pop(match[1])}"
    if set(params) - {"vdd"}:
        raise BadRecord(f"{name} has no .param line for {', '.join(sorted(set(params) - {'vdd'}))}")
    return "\n".join(lines)


def corner():
    """The corner's header, netlist, run folder and supply, as signoff sets them."""
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]))
    except (KeyError, ValueError) as error:
        raise BadRecord(f"run by signoff, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD ({error})") from None


def deck(title, header, netlist, *parts):
    """A whole deck: title, the corner's models and cells, then parts."""
    return "\n".join([f"* {title}", f'.include "{header}"', f'.include "{netlist}"', *parts, ".end", ""])


def run(text, folder, name):
    """Runs a deck in folder and returns its log; any ngspice error fails."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines()
              if re.search(r"(?i)^\s*error|simulation\(s\) aborted|timestep too small", line)]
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


def input_noise(header, netlist, vdd, folder):
    """The channel's input noise at the comparator, in A rms, from the noise bench at this corner.
    The run also leaves the comparator's transfer in transfer.txt, for noise_source."""
    found = values(run(deck("input noise", header, netlist, bench_body("benches/noise.sp", vdd)), folder, "noise"))
    if "in_rms_na" not in found:
        raise BadRecord("the noise run printed no in_rms_na")
    return found["in_rms_na"] * 1e-9


def noise_target(noise):
    """The rms that the seeded noise must have at the comparator, referred to the input: the
    channel's own, at least the floor."""
    return max(noise, NOISE_FLOOR)


def read_transfer(path):
    """(frequencies, magnitudes) of a transfer written by wrdata, rising in frequency."""
    frequencies, magnitudes = [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            frequency, magnitude = (float(word) for word in words)
        except ValueError:
            raise BadRecord(f"{path}:{number}: expected a frequency and a magnitude") from None
        if frequencies and frequency <= frequencies[-1]:
            raise BadRecord(f"{path}:{number}: the frequency does not rise")
        if not (math.isfinite(magnitude) and magnitude > 0):
            raise BadRecord(f"{path}:{number}: the magnitude is not a positive number")
        frequencies.append(frequency)
        magnitudes.append(magnitude)
    if len(frequencies) < 2:
        raise BadRecord(f"{path} holds no transfer")
    return frequencies, magnitudes


def held_noise_share(frequencies, magnitudes, step=NOISE_STEP):
    """The share of a held random source's rms that reaches the comparator, referred to the input
    by the low-frequency gain.

    A value held for step has the one-sided density 2 step sinc^2(f step) per unit variance, so
    the share is the root of its integral weighted by the normalised transfer squared. The
    transfer must start well inside the band and reach far past 1 / step."""
    if frequencies[0] * step > 0.01 or frequencies[-1] * step < 5:
        raise BadRecord(f"the transfer spans {frequencies[0]:.3g} to {frequencies[-1]:.3g} Hz, "
                        f"too little for a source held {step * 1e9:.3g} ns")
    low = magnitudes[0]
    density = []
    for frequency, magnitude in zip(frequencies, magnitudes):
        angle = math.pi * frequency * step
        sinc = math.sin(angle) / angle
        density.append(2 * step * sinc * sinc * (magnitude / low) ** 2)
    total = sum((high - low_f) * (first + second) / 2 for low_f, high, first, second
                in zip(frequencies, frequencies[1:], density, density[1:]))
    return math.sqrt(total + frequencies[0] * density[0])


def noise_source(folder, target):
    """The sigma of the held source whose rms at the comparator is target, from the noise run's
    transfer in folder."""
    return target / held_noise_share(*read_transfer(Path(folder) / "transfer.txt"))


def probe_deck(header, netlist, vdd, sigma, seed=None):
    """The channel at its static null, dark, with the seeded source and no aggressor: the rms at
    the comparator's input over PROBE_WINDOW, referred by the low-frequency gain."""
    start, stop = PROBE_SETTLE, PROBE_SETTLE + PROBE_WINDOW
    return deck(
        "injected noise at the comparator", header, netlist,
        project_text("spice/kasor.spice"),
        f".param vdd={vdd}",
        ".param supply_tone=0 ground_tone=0 input_tone=1",
        ".csparam supply={vdd}",
        project_text("benches/static.spi"),
        f"inoise pd_junction 0 dc 0 trrandom(2 {NOISE_STEP:g} 0 {sigma:.4g} 0)",
        ".control",
        "save v(sign) v(xdut.lim_p) v(xdut.lim_n)",
        project_text("benches/search.ctl"),
        "ac lin 1 1meg 1meg",
        "let probe_low = mag(v(xdut.lim_p) - v(xdut.lim_n))",
        "echo \"probe_low_ohm = $&probe_low\"",
        *([f"setseed {seed}"] if seed is not None else []),
        "option klu",
        f"tran 100p {stop:g} 0 100p",
        "let probe = v(xdut.lim_p) - v(xdut.lim_n)",
        f"meas tran probe_mean avg probe from={start:g} to={stop:g}",
        f"meas tran probe_rms rms probe from={start:g} to={stop:g}",
        "echo \"probe_mean = $&probe_mean\"",
        "echo \"probe_rms = $&probe_rms\"",
        ".endc",
    )


def injected_at_comparator(found):
    """The probe's rms about its mean at the comparator, in A referred to the input."""
    try:
        low, mean, rms = found["probe_low_ohm"], found["probe_mean"], found["probe_rms"]
    except KeyError as missing:
        raise BadRecord(f"the noise probe printed no {missing}") from None
    if low <= 0 or rms < abs(mean):
        raise BadRecord(f"the noise probe's gain {low:.4g} Ohm or rms {rms:.4g} V makes no sense")
    return math.sqrt(rms * rms - mean * mean) / low


def injected_noise(header, netlist, vdd, folder, noise, seed=None):
    """Sizes the seeded source for this corner and measures what reaches the comparator.

    Returns the target, the source's sigma and the measured rms at the comparator, all in A; a
    measured rms more than INJECTED_SHORTFALL under the target fails."""
    target = noise_target(noise)
    sigma = noise_source(folder, target)
    measured = injected_at_comparator(values(run(probe_deck(header, netlist, vdd, sigma, seed), folder, "probe")))
    if measured < (1 - INJECTED_SHORTFALL) * target:
        raise BadRecord(f"the injected noise reaches the comparator at {measured * 1e9:.4g} nA rms, "
                        f"short of its {target * 1e9:.4g} nA target")
    return target, sigma, measured


def print_noise(noise, target, sigma, measured):
    print(f"noise_na = {noise * 1e9:.4g}")
    print(f"noise_target_na = {target * 1e9:.4g}")
    print(f"noise_source_na = {sigma * 1e9:.4g}")
    print(f"injected_at_comparator_na = {measured * 1e9:.4g}")
