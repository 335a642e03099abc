#!/usr/bin/env python3
"""Writes the datasheet's electrical table and curves from the run folders of one signoff run."""

import argparse
import functools
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import detect_edges  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold", "ss_cold")
THRESHOLD_MIN_UA, THRESHOLD_MAX_UA = 4.0, 6.0
TABLE_START = "<!-- electrical table -->"
TABLE_END = "<!-- end of electrical table -->"

# label, condition, bench, figure printed by it, unit, scale to the unit
ELECTRICAL = [
    ("Transimpedance", "gain-stage output, low frequency", "ac", "zt_dbohm", "dBOhm", 1),
    ("Bandwidth, -3 dB", "photodiode model, gain-stage output", "ac", "bw_mhz", "MHz", 1),
    ("Bandwidth at the comparator, -3 dB", "photodiode model, lim_p less lim_n", "ac", "bw_comparator_mhz", "MHz", 1),
    ("Trim code", "chosen at 27 C and 1.8 V, trip nearest 5.0 uA", "trim", "trim_code", "", 1),
    ("Trip at the tester", "10 LSB above a noiseless null, 27 C, chosen trim", "trim", "tester_trip_ua", "uA", 1),
    ("DAC LSB before trim", "reset trim code 16, input referred", "model", "lsb_ua", "uA", 1),
    ("Threshold step before trim", "10 LSB at the reset trim code 16", "model", "lsb_ua", "uA", 10),
    ("DAC LSB after trim", "at the tester's trim code, input referred", "trim", "lsb_ua", "uA", 1),
    ("Detect threshold", "10 LSB above the searched null, trimmed", "trim", "threshold_ua", "uA", 1),
    ("Threshold window low", "10 LSB less a quarter LSB, trimmed", "trim", "threshold_low_ua", "uA", 1),
    ("Threshold window high", "10 LSB plus a quarter LSB, trimmed", "trim", "threshold_high_ua", "uA", 1),
    ("Residual offset after search", "before the threshold step", "trim", "residual_ua", "uA", 1),
    ("Offset before calibration", "at the DAC's zero correction", "trim", "offset_ua", "uA", 1),
    ("Calibration time", "reset release to cal_done, 100 MHz clock, worst phase", "detect", "cal_time_ns", "ns", 1),
    ("Threshold after tracking", "2 uA background step, five 200 ns windows 1 us apart", "track",
     "threshold_ua", "uA", 1),
    ("Pulses detected after tracking", "ten 10 uA, 4 ns pulses over the background", "track", "hits", "pulses", 1),
    ("Hysteresis", "rising less falling trip, light swept at 1 uA/us", "model", "hysteresis_total_ua", "uA", 1),
    ("Detect edges per pulse", "1.1 and 1.5 times the threshold, ramps up to 30 ns", "edges", "edges_most", "edges", 1),
    ("Detect delay", "10 uA, 4 ns pulse, 0.5 ns edges, from its start; trim code 16; five cells from "
     "schematics", "detect", "delay_ns", "ns", 1),
    ("Walk", "10 uA against 100 uA pulses, 0.5 ns edges; trim code 16; five cells from schematics", "walk",
     "walk_ns", "ns", 1),
    ("Supply rejection", "20 mV pp tone, 1 to 100 MHz, input referred", "psrr", "iin_pp_ua", "uA pp", 1),
    ("Input noise at the comparator", "estimate from .noise", "noise", "in_rms_na", "nA rms", 1),
    ("Seeded noise at the comparator", "injected in the detect runs, measured dark", "detect",
     "injected_at_comparator_na", "nA rms", 1),
    ("Supply current", "dark, after calibration", "detect", "idd_ma", "mA", 1),
    ("RGC phase margin", "main and dummy", "loop", "rgc_pm_deg", "deg", 1),
    ("Gain-stage phase margin", "differential and common mode", "loop", "gain_pm_deg", "deg", 1),
    ("DAC reference phase margin", "", "loop", "dac_pm_deg", "deg", 1),
    ("Model against transistors", "detect delay of the 10 uA pulse, tester's trim code; five cells from "
     "schematics", "model", "delay_error_ns", "ns", 1),
]


class BadRecord(Exception):
    pass


def figures(path):
    """name = number lines of a run's log."""
    found = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$", line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


@functools.cache
def collect(run, bench):
    """{place: figures} of every run folder of a bench: tt, ss_hot, tt_sample_3 and so on. The
    table and the plots share one read of each bench's logs."""
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        raise BadRecord(f"{folder} is missing: the run has no {bench} bench")
    places = {}
    for place in sorted(folder.iterdir()):
        logs = [place / name for name in ("command.log", "run.log") if (place / name).is_file()]
        if logs:
            places[place.name] = figures(logs[0])
    if not places:
        raise BadRecord(f"{folder} holds no run logs")
    return places


def spread(places, name):
    """(minimum, typical, maximum): typical at tt, the others over every corner and sample."""
    values = [found[name] for found in places.values() if name in found]
    if "tt" not in places or name not in places["tt"]:
        raise BadRecord(f"{name} was not printed at tt")
    if any(not math.isfinite(value) for value in values):
        raise BadRecord(f"{name} is not finite in every run")
    return min(values), places["tt"][name], max(values)


def places_text(places):
    corners = [place for place in places if place in CORNERS]
    samples = [place for place in places if "_sample_" in place]
    text = f"{len(corners)} corners"
    return text + (f" and {len(samples)} seed{'s' * (len(samples) != 1)}" if samples else "")


def background_steps(places):
    """The largest rise and fall of background light after calibration that keep the threshold
    within its row, worst over the runs and at tt, from both ends of the residual window."""
    try:
        rise = [found["threshold_low_ua"] - THRESHOLD_MIN_UA for found in places.values()]
        fall = [THRESHOLD_MAX_UA - found["threshold_high_ua"] for found in places.values()]
        typical = places["tt"]
        return ((min(rise), typical["threshold_low_ua"] - THRESHOLD_MIN_UA),
                (min(fall), THRESHOLD_MAX_UA - typical["threshold_high_ua"]))
    except KeyError as missing:
        raise BadRecord(f"a trim run lacks {missing}") from None


def electrical_table(run):
    lines = ["| Parameter | Condition | Min | Typ | Max | Unit | Runs |", "|---|---|---|---|---|---|---|"]
    for label, condition, bench, name, unit, scale in ELECTRICAL:
        places = collect(run, bench)
        low, typical, high = (value * scale for value in spread(places, name))
        lines.append(f"| {label} | {condition} | {low:.4g} | {typical:.4g} | {high:.4g} | {unit} | {places_text(places)} |")
    trim = collect(run, "trim")
    (rise, rise_typical), (fall, fall_typical) = background_steps(trim)
    condition = "after calibration without tracking, threshold kept within 4 to 6 uA"
    lines.append(f"| Background light rise | {condition} | {rise:.3g} | {rise_typical:.3g} |  | uA | {places_text(trim)} |")
    lines.append(f"| Background light fall | {condition} | {fall:.3g} | {fall_typical:.3g} |  | uA | {places_text(trim)} |")
    return "\n".join(lines)


def replace_table(text, table, note):
    if text.count(TABLE_START) != 1 or text.count(TABLE_END) != 1:
        raise BadRecord("the datasheet must hold the table's start and end markers once each")
    head, rest = text.split(TABLE_START)
    _, tail = rest.split(TABLE_END)
    return f"{head}{TABLE_START}\n{note}\n\n{table}\n{TABLE_END}{tail}"


def read_columns(path, count=2):
    """Rows of numbers from an ngspice wrdata file."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise BadRecord(f"{path}:{number}: not a row of numbers") from None
        if len(row) != count:
            raise BadRecord(f"{path}:{number}: expected {count} columns")
        rows.append(row)
    if len(rows) < 2:
        raise BadRecord(f"{path} holds no curve")
    return [list(column) for column in zip(*rows)]


def plots(run, out, caption):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out.mkdir(parents=True, exist_ok=True)
    metadata = {"Software": "scripts/datasheet.py", "Description": caption}

    def save(figure, name):
        figure.text(0.01, 0.005, caption, fontsize=6, color="0.4")
        figure.tight_layout(rect=(0, 0.03, 1, 1))
        figure.savefig(out / f"{name}.png", dpi=90, metadata=metadata)
        plt.close(figure)

    # transimpedance
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        frequency, zt, _, comparator = read_columns(Path(run) / "spec/ac" / corner / "zt.txt", 4)
        line, = axes.semilogx(frequency, [20 * math.log10(value) for value in zt], label=corner)
        # the comparator's input, shifted by its own low-frequency gain so the two fall together
        shift = 20 * math.log10(zt[0] / comparator[0])
        axes.semilogx(frequency, [20 * math.log10(value) + shift for value in comparator], linestyle="--",
                      color=line.get_color())
    axes.set(xlabel="Frequency (Hz)", ylabel="Transimpedance (dBOhm)", ylim=(40, 80))
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    save(figure, "transimpedance")

    # detect waveform at tt
    folder = Path(run) / "spec/detect/tt"
    times, detect, cal_done = detect_edges.read_waves(folder / "detect.txt")
    settings = detect_edges.read_settings(folder / "pulses.txt")
    ready = detect_edges.rising_edges(times, cal_done, settings["supply"] / 2)
    if not ready:
        raise BadRecord("cal_done never rose in the detect run at tt")
    start = ready[0] - 50e-9
    stop = settings["pulse_first"] + settings["pulse_count"] * settings["pulse_period"]
    window = [index for index, time in enumerate(times) if start <= time <= stop]
    figure, (light, edge) = plt.subplots(2, 1, figsize=(6, 3.8), sharex=True)
    pulse_times, pulse_current = [start * 1e9], [0]
    for pulse in range(int(settings["pulse_count"])):
        begin = settings["pulse_first"] + pulse * settings["pulse_period"]
        for time, current in ((begin, 0), (begin + 0.5e-9, 10), (begin + 4e-9, 10), (begin + 4.5e-9, 0)):
            pulse_times.append(time * 1e9)
            pulse_current.append(current)
    pulse_times.append(stop * 1e9)
    pulse_current.append(0)
    light.plot(pulse_times, pulse_current)
    light.set(ylabel="Photodiode (uA)")
    edge.plot([times[index] * 1e9 for index in window], [detect[index] for index in window], label="detect")
    edge.plot([times[index] * 1e9 for index in window], [cal_done[index] for index in window], label="cal_done")
    edge.set(xlabel="Time (ns)", ylabel="Volts")
    edge.legend(loc="center right")
    for axes in (light, edge):
        axes.grid(True, alpha=0.3)
    save(figure, "detect_waveform")

    # threshold and residual over corners and seeds
    trim = collect(run, "trim")
    samples = sorted((place for place in trim if "_sample_" in place), key=lambda place: int(place.rsplit("_", 1)[1]))
    order = [place for place in CORNERS if place in trim] + samples
    figure, (threshold, residual) = plt.subplots(1, 2, figsize=(7, 3.4))
    positions = range(len(order))
    threshold.vlines(positions, [trim[place]["threshold_low_ua"] for place in order],
                     [trim[place]["threshold_high_ua"] for place in order], color="0.6", label="residual window")
    threshold.plot(positions, [trim[place]["threshold_ua"] for place in order], "o", label="threshold")
    threshold.legend(fontsize=7)
    threshold.axhline(4.0, color="red", linewidth=0.8)
    threshold.axhline(6.0, color="red", linewidth=0.8)
    # the project's rows on the trimmed window
    threshold.axhline(4.5, color="red", linewidth=0.8, linestyle="--")
    threshold.axhline(5.5, color="red", linewidth=0.8, linestyle="--")
    threshold.set(ylabel="Threshold (uA)", ylim=(3.5, 6.5))
    residual.plot(positions, [trim[place]["residual_ua"] for place in order], "o")
    residual.axhline(0.5, color="red", linewidth=0.8)
    residual.set(ylabel="Residual offset (uA)", ylim=(0, 0.6))
    labels = [place.replace("_sample_", " seed ") for place in order]
    for axes in (threshold, residual):
        axes.set_xticks(list(positions), labels, rotation=90, fontsize=7)
        axes.grid(True, alpha=0.3)
    save(figure, "threshold_residual")

    # supply and ground tones at the decision point, 20 mV peak to peak
    figure, (supply, ground) = plt.subplots(1, 2, figsize=(7.5, 3.4), sharey=True)
    for corner in CORNERS:
        frequency, pickup = read_columns(Path(run) / "spec/psrr" / corner / "supply_decision.txt")
        supply.loglog(frequency, pickup, label=corner)
        frequency, transfer = read_columns(Path(run) / "spec/psrr" / corner / "ground_decision.txt")
        ground.loglog(frequency, [value * 20 / 1000 for value in transfer], label=corner)
    supply.set(xlabel="Tone on the vdd pins (Hz)", ylabel="Input referred (uA pp)")
    ground.set(xlabel="Tone on the on-chip vss (Hz)")
    for axes in (supply, ground):
        axes.axhline(1.0, color="red", linewidth=0.8)
        axes.axvspan(1e6, 1e8, color="0.9")
        axes.grid(True, which="both", alpha=0.3)
    supply.legend(fontsize=7)
    save(figure, "supply_rejection")

    # walk
    walk = collect(run, "walk")
    amplitudes = (7, 10, 20, 50, 100)
    names = ("delay_7ua_ns", "delay_weak_ns", "delay_20ua_ns", "delay_50ua_ns", "delay_strong_ns")
    figure, axes = plt.subplots(figsize=(6, 3.4))
    for corner in CORNERS:
        if any(name not in walk.get(corner, {}) for name in names):
            raise BadRecord(f"the walk run at {corner} lacks a delay")
        axes.semilogx(amplitudes, [walk[corner][name] for name in names], "o-", label=corner)
    axes.set(xlabel="Pulse amplitude (uA)", ylabel="Detect delay (ns)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    save(figure, "walk")

    # model against transistors
    model = collect(run, "model")
    corners = [corner for corner in CORNERS if corner in model]
    figure, axes = plt.subplots(figsize=(6, 3.2))
    positions = range(len(corners))
    axes.plot(positions, [model[corner]["transistor_delay_ns"] for corner in corners], "o", label="transistors")
    axes.plot(positions, [model[corner]["model_delay_ns"] for corner in corners], "x", markersize=9, label="model")
    axes.set_xticks(list(positions), corners)
    axes.set(ylabel="Detect delay, 10 uA pulse (ns)")
    axes.grid(True, alpha=0.3)
    axes.legend()
    save(figure, "model_delay")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/kasor", help="a signoff run's folder")
    parser.add_argument("--commit", required=True, help="the commit that the run built")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    parser.add_argument("--figures", default="doc/figures/datasheet")
    parser.add_argument("--table-only", action="store_true")
    args = parser.parse_args(argv)
    note = (f"Written by scripts/datasheet.py from the CI run of commit {args.commit} "
            "(signoff run signoff/kasor.toml), rgc_pair and gain_stage extracted.")
    try:
        table = electrical_table(args.run)
        path = Path(args.datasheet)
        path.write_text(replace_table(path.read_text(), table, note))
        if not args.table_only:
            plots(args.run, Path(args.figures), f"scripts/datasheet.py, CI run of commit {args.commit}")
    except (BadRecord, OSError, KeyError, detect_edges.BadRecord) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
