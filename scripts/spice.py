"""ngspice decks for the command benches, assembled from the project's bench parts."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# The injected input noise is the channel's own, never less than this
NOISE_FLOOR = 400e-9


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
    """The channel's input noise at the comparator, in A rms, from the noise bench at this corner."""
    found = values(run(deck("input noise", header, netlist, bench_body("benches/noise.sp", vdd)), folder, "noise"))
    if "in_rms_na" not in found:
        raise BadRecord("the noise run printed no in_rms_na")
    return found["in_rms_na"] * 1e-9


def injected_noise(noise):
    """The rms of the seeded noise current put on the input: the channel's own, at least the floor."""
    return max(noise, NOISE_FLOOR)
