"""The sequencer flow's figures from its route report and the two timing logs."""
import json
import math
import os
import re
import sys

DESIGN = "ihp-sg13g2/cowbiq_seq/base"
CORNERS = ("slow", "fast")
SLACKS = ("setup_slack_ns", "hold_slack_ns")
COUNTS = ("unconstrained_endpoints", "slew_violations", "cap_violations", "fanout_violations")


class FlowError(Exception):
    pass


def route_violations(path):
    try:
        with open(path) as handle:
            report = json.load(handle)
    except FileNotFoundError:
        raise FlowError(f"{path} is missing") from None
    except (OSError, ValueError) as err:
        raise FlowError(f"{path} can't be read: {err}") from None
    value = report.get("detailedroute__route__drc_errors")
    if not isinstance(value, int) or value < 0:
        raise FlowError(f"{path} has no detailed-route violation count")
    return value


def corner_figures(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except FileNotFoundError:
        raise FlowError(f"{path} is missing") from None
    figures = {}
    for name in SLACKS + COUNTS:
        found = re.findall(rf"^{name} (\S+)$", text, re.M)
        if len(found) != 1:
            raise FlowError(f"{path}: {name} found {len(found)} times, expected once")
        word = found[0]
        if name in COUNTS:
            if not word.isdigit():
                raise FlowError(f"{path}: {name} is {word!r}, not a count")
            figures[name] = int(word)
            continue
        try:
            value = float(word)
        except ValueError:
            raise FlowError(f"{path}: {name} is {word!r}, not a number") from None
        # OpenSTA gives a huge slack when nothing is timed.
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"{path}: {name} is {word}, nothing was timed")
        figures[name] = value
    return figures


def flow_figures(work):
    figures = {"route_violations": route_violations(os.path.join(work, "logs", DESIGN, "5_2_route.json"))}
    for corner in CORNERS:
        for name, value in corner_figures(os.path.join(work, f"sta_{corner}.log")).items():
            pick = min if name in SLACKS else max
            figures[name] = pick(figures[name], value) if name in figures else value
    return figures


def main(argv):
    if len(argv) != 2:
        print("usage: figures.py WORK", file=sys.stderr)
        return 2
    try:
        figures = flow_figures(argv[1])
    except FlowError as err:
        print(f"figures.py: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if name in SLACKS else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
