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
# comparator's bandwidth, so its rms is known to a few percent (390 to 431 nA over ten seeds at tt
# for a 400 nA target), inside the shortfall that fails. The source is sized 2% over the target,
# which puts the runs without a seed of their own over it; where a seed's draws still read short,
# the source is scaled up by the shortfall, with 1% over, and probed again with the same seed, so
# that every run is judged at or above its target.
INJECTED_SHORTFALL = 0.05
PROBE_SETTLE, PROBE_WINDOW = 50e-9, 1e-6
# The probe steps at most 200 ps, five steps for each 1 ns hold of the source and more than ten a
# period of the comparator's bandwidth: against 100 ps it read 0.3% more at tt with the same draws
# (51.81 against 51.65 mV) in five eighths of the time. The probe must read PROBE_STEP_ERROR over
# the target, so that the benches' finer steps still see the target.
PROBE_STEP = 200e-12
PROBE_STEP_ERROR = 0.005
NOISE_MARGIN = 1.02
RESCALE_MARGIN = 1.01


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


# A transient that stops on a time step too small is run once more with its largest step cut to
# RETRY_STEP of what it was; the first deck and log are kept beside the second, the run prints the
# step it took (NAME_retry_max_step_ps), and a second stop fails. The edge bench at ff_cold stopped
# so 2.5 ns after a pulse's end with the aggressor running, and ran through at a 40 ps step (see the
# note on the edge bench's time step).
RETRY_STEP = 0.8
TRAN_LINE = re.compile(r"^tran\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_number(word):
    """A number as ngspice reads it, with a scale letter or none."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)", word.lower())
    if not match:
        raise BadRecord(f"{word} is not a number that this script can read")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def smaller_step(text):
    """(deck, largest step in s) with the largest step of its one transient cut to RETRY_STEP, or
    None."""
    lines = TRAN_LINE.findall(text)
    if len(lines) != 1:
        return None
    step, stop, start, largest = lines[0]
    cut = float(f"{spice_number(largest) * RETRY_STEP:.4g}")
    return TRAN_LINE.sub(f"tran {step} {stop} {start} {cut:g}", text), cut


def ngspice(text, folder, name):
    """(return code, log) of one ngspice run of a deck in folder."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    return done.returncode, log


def failures(code, log):
    errors = [line for line in log.splitlines()
              if re.search(r"(?i)^\s*error|simulation\(s\) aborted|timestep too small", line)]
    return errors or ([f"exit code {code}"] if code else [])


# A deck that asks for KLU and fails is run again with ngspice's default Sparse solver, whose runs
# the co-simulation's time steps were first settled on; the first deck and log are kept beside the
# second (NAME.klu.sp, NAME.klu.log), and the run prints NAME_sparse_again = 1.
KLU_LINE = re.compile(r"^option klu\s*$", re.M)


def set_aside(folder, name, suffix):
    """Keeps a failed run's deck and log beside the next run's, as NAME.SUFFIX.sp and .log."""
    for kind in ("log", "sp"):
        (Path(folder) / f"{name}.{kind}").rename(Path(folder) / f"{name}.{suffix}.{kind}")


def run(text, folder, name):
    """Runs a deck in folder and returns its log; any ngspice error fails."""
    code, log = ngspice(text, folder, name)
    errors = failures(code, log)
    if errors and KLU_LINE.search(text):
        set_aside(folder, name, "klu")
        text = KLU_LINE.sub("* option klu left out: the run with KLU failed", text)
        code, log = ngspice(text, folder, name)
        print(f"{name}_sparse_again = 1")
        errors = failures(code, log)
    retry = smaller_step(text) if any("timestep too small" in line.lower() for line in errors) else None
    if retry is not None:
        set_aside(folder, name, "first")
        (Path(folder) / f"{name}.retry.txt").write_text(
            f"{errors[0].strip()}\nrun again with its largest step cut to {RETRY_STEP:g} of it\n")
        deck_again, largest = retry
        code, log = ngspice(deck_again, folder, name)
        print(f"{name}_retry_max_step_ps = {largest * 1e12:.4g}")
        errors = failures(code, log)
    if errors:
        raise BadRecord(f"ngspice failed on {name}: {errors[0]}")
    return log


def values(log):
    """name = number lines of a log; a failed measure is missing."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)(\s|$)", line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def trim_line(trim):
    """The deck line that sets the trim register, placed after the channel's front end; none keeps
    its reset code."""
    return [] if trim is None else [f".param trim_code={trim}"]


def input_noise(header, netlist, vdd, folder, trim=None):
    """The channel's input noise at the comparator, in A rms, from the noise bench at this corner.
    The run also leaves the comparator's transfer in transfer.txt, for noise_source."""
    params = {} if trim is None else {"trim_code": trim}
    found = values(run(deck("input noise", header, netlist, bench_body("benches/noise.sp", vdd, **params)), folder, "noise"))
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


def probe_deck(header, netlist, vdd, sigma, seed=None, trim=None):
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
        *trim_line(trim),
        f"inoise pd_junction 0 dc 0 trrandom(2 {NOISE_STEP:g} 0 {sigma:.4g} 0)",
        ".control",
        "save v(sign) v(xdut.lim_p) v(xdut.lim_n)",
        project_text("benches/search.ctl"),
        "ac lin 1 1meg 1meg",
        "let probe_low = mag(v(xdut.lim_p) - v(xdut.lim_n))",
        "echo \"probe_low_ohm = $&probe_low\"",
        *([f"setseed {seed}"] if seed is not None else []),
        "option klu",
        f"tran {PROBE_STEP:g} {stop:g} 0 {PROBE_STEP:g}",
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


def injected_noise(header, netlist, vdd, folder, noise, seed=None, trim=None):
    """Sizes the seeded source for this corner and measures what reaches the comparator.

    Returns the target, the source's sigma and the measured rms at the comparator, all in A. A
    first probe that reads under the target, with the probe's step error over it, scales the source
    and probes again; a measured rms more than INJECTED_SHORTFALL under the target still fails."""
    target = noise_target(noise)
    sigma = noise_source(folder, target * NOISE_MARGIN)
    measured = injected_at_comparator(values(run(probe_deck(header, netlist, vdd, sigma, seed, trim), folder, "probe")))
    floor = target * (1 + PROBE_STEP_ERROR)
    if measured < floor:
        sigma *= RESCALE_MARGIN * floor / measured
        measured = injected_at_comparator(
            values(run(probe_deck(header, netlist, vdd, sigma, seed, trim), folder, "probe_rescaled")))
    if measured < (1 - INJECTED_SHORTFALL) * target:
        raise BadRecord(f"the injected noise reaches the comparator at {measured * 1e9:.4g} nA rms, "
                        f"short of its {target * 1e9:.4g} nA target")
    return target, sigma, measured


def print_noise(noise, target, sigma, measured):
    print(f"noise_na = {noise * 1e9:.4g}")
    print(f"noise_target_na = {target * 1e9:.4g}")
    print(f"noise_source_na = {sigma * 1e9:.4g}")
    print(f"injected_at_comparator_na = {measured * 1e9:.4g}")
