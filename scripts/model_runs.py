#!/usr/bin/env python3
"""Calibrations of the search logic around the model at each corner, from the parameters that the
model bench wrote there, recorded in doc/model-runs.md and model/kasor_model_corners.svh."""

import argparse
import math
import re
import statistics
import subprocess
import sys
from pathlib import Path

import spice
from spice import BadRecord

ROOT = spice.ROOT
CODE_ZERO = 26.5
RESIDUAL_LIMIT = 0.5e-6
THRESHOLD_LOW, THRESHOLD_HIGH = 4e-6, 6e-6

# Offsets across the DAC's range in 127 steps of 50/127 LSB, which do not repeat their place
# between codes
OFFSET_SPAN_LSB = 25.0
OFFSET_COUNT = 128
LANES = 16
FIRST_SEED = 1

# The search samples sign every 10 ns, so the model's filters step at 50 ps here, five times its
# default, which keeps the runs to minutes
STEP_NS = 0.05

FIGURES = ("delay_error_ns", "model_delay_ns", "transistor_delay_ns", "zt_dbohm", "pole1_mhz",
           "pole2_mhz", "offset_ua", "lsb_ua", "hysteresis_ua", "fast_hysteresis_ua", "hysteresis_total_ua",
           "limiter_delay_ns", "noise_na")


def read_parameters(path):
    """The parameter overrides and the noise of a parameter file that the model bench wrote."""
    text = Path(path).read_text()
    found = {name: float(value) for name, value in re.findall(r"\.(\w+)\(([-+0-9.eE]+)\)", text)}
    noise = re.search(r"`define KASOR_MODEL_NOISE_A\s+([-+0-9.eE]+)\s*$", text, re.M)
    wanted = ("ZT_OHM", "POLE1_HZ", "POLE2_HZ", "OFFSET_A", "LSB_A", "HYSTERESIS_A", "FAST_HYSTERESIS_A",
              "DELAY_NS")
    if missing := [name for name in wanted if name not in found]:
        raise BadRecord(f"{path} lacks {', '.join(missing)}")
    if not noise:
        raise BadRecord(f"{path} has no KASOR_MODEL_NOISE_A")
    if found["LSB_A"] <= 0:
        raise BadRecord(f"{path}: LSB_A is not positive")
    return found, float(noise[1])


def read_calibrations(text, lanes, count):
    """The rows that the calibration bench printed, as dictionaries; every lane must report every offset."""
    rows = []
    for line in text.splitlines():
        if not line.startswith("calibration "):
            continue
        words = line.split()
        try:
            lane, shift, searched, searched_half, final, final_half, time = words[1:]
            rows.append({"lane": int(lane), "shift": float(shift), "searched": int(searched),
                         "searched_half": int(searched_half), "final": int(final),
                         "final_half": int(final_half), "time_ns": float(time)})
        except ValueError:
            raise BadRecord(f"not a calibration row: {line.strip()[:80]}") from None
    if len(rows) != lanes * count:
        raise BadRecord(f"{len(rows)} calibration rows, not {lanes * count}")
    return rows


def trip(parameters, shift, code, half):
    """Input current at which sign rises, at a code and half setting with the quarter cell off."""
    return parameters["OFFSET_A"] + shift + parameters["LSB_A"] * (code - half / 2 - CODE_ZERO)


def summary(parameters, rows):
    """Residual, threshold and calibration time over the calibrations that finished."""
    finished = [row for row in rows if row["time_ns"] >= 0]
    residuals = [trip(parameters, row["shift"], row["searched"], row["searched_half"]) for row in finished]
    thresholds = [trip(parameters, row["shift"], row["final"], row["final_half"]) for row in finished]
    if len(finished) < 2:
        raise BadRecord("fewer than two calibrations finished")
    magnitudes = [abs(value) for value in residuals]
    return {
        "count": len(rows),
        "unfinished": len(rows) - len(finished),
        "residual_mean": statistics.fmean(residuals),
        "residual_sigma": statistics.stdev(residuals),
        "residual_worst": max(magnitudes),
        "within_eighth": sum(value <= 0.125e-6 for value in magnitudes) / len(finished),
        "within_quarter": sum(value <= 0.25e-6 for value in magnitudes) / len(finished),
        "within_limit": sum(value <= RESIDUAL_LIMIT for value in magnitudes) / len(finished),
        "over_limit": sum(value > RESIDUAL_LIMIT for value in magnitudes) / len(finished),
        "threshold_low": min(thresholds),
        "threshold_mean": statistics.fmean(thresholds),
        "threshold_high": max(thresholds),
        "threshold_sigma": statistics.stdev(thresholds),
        "threshold_under": sum(value < THRESHOLD_LOW for value in thresholds) / len(finished),
        "threshold_over": sum(value > THRESHOLD_HIGH for value in thresholds) / len(finished),
        "time_low": min(row["time_ns"] for row in finished),
        "time_high": max(row["time_ns"] for row in finished),
    }


def offsets(parameters):
    """First shift and step of the offsets, across plus and minus OFFSET_SPAN_LSB about zero."""
    lsb = parameters["LSB_A"]
    first = -OFFSET_SPAN_LSB * lsb - parameters["OFFSET_A"]
    return first, 2 * OFFSET_SPAN_LSB * lsb / (OFFSET_COUNT - 1)


def calibrate(folder, parameters):
    """Compiles the calibration bench on a corner's parameter file in folder and returns its rows."""
    first, step = offsets(parameters)
    vvp = folder / "calibration_tb.vvp"
    build = [
        "iverilog", "-g2012", "-I", str(folder), "-o", str(vvp),
        f"-Pcalibration_tb.LANES={LANES}", f"-Pcalibration_tb.FIRST_SEED={FIRST_SEED}",
        f"-Pcalibration_tb.SHIFT_FIRST_A={first:.9e}", f"-Pcalibration_tb.SHIFT_STEP_A={step:.9e}",
        f"-Pcalibration_tb.SHIFT_COUNT={OFFSET_COUNT}", f"-Pcalibration_tb.STEP_NS={STEP_NS}",
        str(ROOT / "model" / "kasor_model.sv"), str(ROOT / "rtl" / "kasor_search.sv"),
        str(ROOT / "model" / "calibration_tb.sv"),
    ]
    for command in (build, ["vvp", "-n", str(vvp)]):
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        if done.returncode or re.search(r"(?i)\berror\b|fatal", done.stdout + done.stderr):
            raise BadRecord(f"{command[0]} failed in {folder}: {(done.stdout + done.stderr).strip()[-300:]}")
    return read_calibrations(done.stdout, LANES, OFFSET_COUNT)


def corner_header(corners):
    lines = []
    for corner, (parameters, noise) in corners.items():
        listed = ", ".join(f".{name}({value:.6g})" for name, value in parameters.items())
        lines.append(f"`define KASOR_MODEL_{corner.upper()} {listed}")
        lines.append(f"`define KASOR_MODEL_NOISE_A_{corner.upper()} {noise:.6g}")
    return "\n".join(lines) + "\n"


def percent(value):
    return f"{100 * value:.2f}"


def document(commit, corners, figures, results):
    names = list(corners)
    heading = "| Figure | " + " | ".join(names) + " |\n|---|" + "---|" * len(names)

    def row(label, values):
        return f"| {label} | " + " | ".join(values) + " |"

    lines = [
        f"<!-- Generated by scripts/model_runs.py (make model-runs) on commit {commit} -->",
        "# Model runs",
        "",
        f"These records come from `make model-runs` on commit {commit}. For each corner it ran the model bench "
        "(`signoff sim signoff/kasor.toml model --corner C --samples 0`), which takes the model's parameters from "
        "block runs on transistors and compares the model's detect delay for the 10 uA pulse with the channel's. "
        "Then it ran the search logic, rtl/kasor_search.sv, around the model in Icarus (model/calibration_tb.sv).",
        "",
        "## Parameters and delay",
        "",
        heading,
        row("transimpedance (dBOhm)", [f"{figures[c]['zt_dbohm']:.2f}" for c in names]),
        row("first pole (MHz)", [f"{figures[c]['pole1_mhz']:.1f}" for c in names]),
        row("second pole (MHz)", [f"{figures[c]['pole2_mhz']:.1f}" for c in names]),
        row("offset (uA)", [f"{figures[c]['offset_ua']:.4f}" for c in names]),
        row("DAC LSB (uA)", [f"{figures[c]['lsb_ua']:.4f}" for c in names]),
        row("hysteresis at the gain stage's input (uA)", [f"{figures[c]['hysteresis_ua']:.3f}" for c in names]),
        row("fast hysteresis at the comparator, input referred (uA)",
            [f"{figures[c]['fast_hysteresis_ua']:.3f}" for c in names]),
        row("rising less falling trip, swept (uA)", [f"{figures[c]['hysteresis_total_ua']:.3f}" for c in names]),
        row("limiter and buffer delay (ns)", [f"{figures[c]['limiter_delay_ns']:.3f}" for c in names]),
        row("input noise, .noise estimate (nA rms)", [f"{figures[c]['noise_na']:.0f}" for c in names]),
        row("noise in the model (nA rms)", [f"{corners[c][1] * 1e9:.0f}" for c in names]),
        row("detect delay, model (ns)", [f"{figures[c]['model_delay_ns']:.3f}" for c in names]),
        row("detect delay, transistors (ns)", [f"{figures[c]['transistor_delay_ns']:.3f}" for c in names]),
        row("difference (ns)", [f"{figures[c]['delay_error_ns']:.3f}" for c in names]),
        "",
        "The difference is the specification's model_delay row, at most 0.3 ns.",
        "",
        "## Calibrations",
        "",
        f"At each corner the search ran {OFFSET_COUNT} times on {LANES} model instances, each with its own noise "
        f"seed ({FIRST_SEED} to {FIRST_SEED + LANES - 1}). The offsets were spread evenly over plus and minus "
        f"{OFFSET_SPAN_LSB:g} LSB of that corner, in steps of {2 * OFFSET_SPAN_LSB / (OFFSET_COUNT - 1):.3f} LSB. "
        "The input noise is the channel's own from .noise, at least 400 nA rms. The model draws it every 1 ns and "
        "scales the draws so that this is the rms at the comparator, referred to the input, and the model stepped "
        f"its filters every {STEP_NS:g} ns. The residual is the input-referred offset at the searched "
        "code with the quarter cell off, before the threshold step. The threshold is the trip at the final code, "
        "and 4 to 6 uA are the ends of the specification's threshold row.",
        "",
        heading,
        row("calibrations", [f"{results[c]['count']}" for c in names]),
        row("calibrations not finished within 2 us", [f"{results[c]['unfinished']}" for c in names]),
        row("residual, mean (uA)", [f"{results[c]['residual_mean'] * 1e6:.4f}" for c in names]),
        row("residual, sigma (uA)", [f"{results[c]['residual_sigma'] * 1e6:.4f}" for c in names]),
        row("residual, worst (uA)", [f"{results[c]['residual_worst'] * 1e6:.3f}" for c in names]),
        row("residual within 0.125 uA (%)", [percent(results[c]["within_eighth"]) for c in names]),
        row("residual within 0.25 uA (%)", [percent(results[c]["within_quarter"]) for c in names]),
        row("residual within 0.5 uA (%)", [percent(results[c]["within_limit"]) for c in names]),
        row("residual over 0.5 uA (%)", [percent(results[c]["over_limit"]) for c in names]),
        row("threshold, least (uA)", [f"{results[c]['threshold_low'] * 1e6:.3f}" for c in names]),
        row("threshold, mean (uA)", [f"{results[c]['threshold_mean'] * 1e6:.3f}" for c in names]),
        row("threshold, greatest (uA)", [f"{results[c]['threshold_high'] * 1e6:.3f}" for c in names]),
        row("threshold, sigma (uA)", [f"{results[c]['threshold_sigma'] * 1e6:.4f}" for c in names]),
        row("threshold under 4 uA (%)", [percent(results[c]["threshold_under"]) for c in names]),
        row("threshold over 6 uA (%)", [percent(results[c]["threshold_over"]) for c in names]),
        row("threshold outside 4 to 6 uA (%)",
            [percent(results[c]["threshold_under"] + results[c]["threshold_over"]) for c in names]),
        row("calibration time (ns)", [f"{results[c]['time_low']:.0f} to {results[c]['time_high']:.0f}" for c in names]),
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/model", help="folder with a signoff sim run of the model bench per corner")
    parser.add_argument("--commit", required=True, help="file holding the commit the runs were made on")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_hot", "ff_cold", "ss_cold"])
    parser.add_argument("--doc", default="doc/model-runs.md")
    parser.add_argument("--header", default="model/kasor_model_corners.svh")
    args = parser.parse_args(argv)
    try:
        commit = Path(args.commit).read_text().strip()
        if not re.fullmatch(r"[0-9a-f]{7,40}", commit):
            raise BadRecord(f"{args.commit} holds no commit")
        corners, figures, results = {}, {}, {}
        for corner in args.corners:
            folder = Path(args.runs).resolve() / corner / "spec" / "model" / corner
            corners[corner] = read_parameters(folder / "kasor_model_parameters.svh")
            found = spice.values((folder / "command.log").read_text())
            if missing := [name for name in FIGURES if name not in found]:
                raise BadRecord(f"the model bench at {corner} printed no {', '.join(missing)}")
            figures[corner] = found
            results[corner] = summary(corners[corner][0], calibrate(folder, corners[corner][0]))
            print(f"{corner}: residual over 0.5 uA in {percent(results[corner]['over_limit'])}% of "
                  f"{results[corner]['count']} calibrations", file=sys.stderr)
    except (BadRecord, OSError) as error:
        print(f"model_runs: {error}", file=sys.stderr)
        return 1

    Path(args.doc).write_text(document(commit, corners, figures, results))
    Path(args.header).write_text(
        f"// Generated by scripts/model_runs.py (make model-runs) from the model bench at each corner on commit {commit}\n"
        + corner_header(corners))
    return 0


if __name__ == "__main__":
    sys.exit(main())
