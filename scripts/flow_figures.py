#!/usr/bin/env python3
"""Figures of the flow bench: the router's violations and the worst slack over the slow and fast corners."""

import argparse
import json
import math
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
DERATE = {"-early": 0.95, "-late": 1.05}
RUN = Path("sky130hd") / "kasor_search" / "base"

# OpenSTA gives an infinite slack where no path is timed
UNTIMED_NS = 1e6


class BadFlow(Exception):
    pass


def read_metrics(path):
    try:
        metrics = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise BadFlow(f"{path} is missing") from None
    except json.JSONDecodeError as error:
        raise BadFlow(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    if not isinstance(metrics, dict):
        raise BadFlow(f"{path}: not a table of metrics")
    return metrics


def number(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BadFlow(f"{path}: {key} is missing or not a number")
    return value


def route_violations(path):
    """The detailed router's violation count after its last iteration."""
    metrics = read_metrics(path)
    count = number(metrics, "detailedroute__route__drc_errors", path)
    if count < 0 or count != int(count):
        raise BadFlow(f"{path}: violation count {count} is not a count")
    return int(count)


def worst_slack(path):
    """Worst setup and hold slack over the corners of the final report, in ns.

    Every corner must be there, and the worst of them must agree with the flow's own worst over all
    corners to 0.1 ps, which covers the rounding of the metrics.
    """
    metrics = read_metrics(path)
    worst = {}
    for check in ("setup", "hold"):
        slacks = [number(metrics, f"finish__timing__{check}__ws__corner:{corner}", path) for corner in CORNERS]
        overall = number(metrics, f"finish__timing__{check}__ws", path)
        if any(abs(slack) >= UNTIMED_NS for slack in slacks + [overall]):
            raise BadFlow(f"{path}: no {check} path was timed")
        worst[check] = min(slacks)
        if abs(worst[check] - overall) > 1e-4:
            raise BadFlow(f"{path}: worst {check} slack {worst[check]} over {', '.join(CORNERS)} "
                          f"is not the flow's worst, {overall}")
    return worst["setup"], worst["hold"]


def check_derate(path):
    """The SDC of the final report must derate every delay by 5%, early and late."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise BadFlow(f"{path} is missing") from None
    found = {}
    for line_number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if words[:1] != ["set_timing_derate"]:
            continue
        if len(words) != 3 or words[1] not in DERATE:
            raise BadFlow(f"{path}:{line_number}: not a plain early or late derate: {line.strip()}")
        try:
            found[words[1]] = float(words[2])
        except ValueError:
            raise BadFlow(f"{path}:{line_number}: {words[2]} is not a number") from None
    for flag, factor in DERATE.items():
        if flag not in found:
            raise BadFlow(f"{path} sets no set_timing_derate {flag}")
        if abs(found[flag] - factor) > 1e-6:
            raise BadFlow(f"{path}: set_timing_derate {flag} is {found[flag]}, not {factor}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", help="the work folder given to flow/run.sh")
    args = parser.parse_args(argv)
    work = Path(args.work)

    try:
        violations = route_violations(work / "logs" / RUN / "5_2_route.json")
        setup, hold = worst_slack(work / "logs" / RUN / "6_report.json")
        check_derate(work / "results" / RUN / "6_1_fill.sdc")
    except (BadFlow, OSError) as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
