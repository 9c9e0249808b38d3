"""Sequencer flow figures"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

ROUTE_KEY = "detailedroute__route__drc_errors"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"{what} {path} cannot be read: {error.strerror}") from None


def route_violations(path):
    """Detailed-route DRC violations from the route step's metrics."""
    text = read_text(path, "route metrics")
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics {path} is not JSON: {error}") from None
    if not isinstance(metrics, dict) or ROUTE_KEY not in metrics:
        raise FlowError(f"route metrics {path} has no {ROUTE_KEY}")
    count = metrics[ROUTE_KEY]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError(f"route metrics {path} gives {ROUTE_KEY} = {count!r}")
    return count


def one_line(text, pattern, what, path):
    """The single match of pattern, whose first group is returned."""
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"timing report {path} has {len(found)} lines of {what}, not one")
    return found[0]


def slack(text, side, path):
    value = one_line(text, rf"^worst slack {side} (\S+)\s*$", f"worst slack {side}", path)
    if not re.fullmatch(NUMBER, value) or not math.isfinite(float(value)):
        raise FlowError(f"timing report {path} gives worst slack {side} {value}")
    return float(value)


def corner_slacks(path):
    """Corner name, setup and hold slack in ns from one corner's timing report."""
    text = read_text(path, "timing report")
    corner = one_line(text, r"^corner (\S+)\s*$", "corner", path)
    one_line(text, r"^\s*(time 1ns)\s*$", "time unit 1ns", path)
    return {"corner": corner, "setup": slack(text, "max", path), "hold": slack(text, "min", path)}


def worst(corners):
    """The smallest setup and hold slack over the corners, with the corner of each."""
    if not corners:
        raise FlowError("no corner was timed")
    setup = min(corners, key=lambda corner: corner["setup"])
    hold = min(corners, key=lambda corner: corner["hold"])
    return {"setup": setup["setup"], "setup_corner": setup["corner"],
            "hold": hold["hold"], "hold_corner": hold["corner"]}


def figures(route, timing):
    """Figures of the flow; timing maps each corner's name to its report."""
    violations = route_violations(route)
    corners = []
    for name, path in timing.items():
        corner = corner_slacks(path)
        if corner["corner"] != name:
            raise FlowError(f"timing report {path} is of corner {corner['corner']}, not {name}")
        corners.append(corner)
    return violations, corners, worst(corners)


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the sequencer's flow")
    parser.add_argument("--route", required=True, help="route step's metrics (JSON)")
    parser.add_argument("--timing", nargs="+", required=True, metavar="CORNER=REPORT")
    args = parser.parse_args(argv)

    try:
        timing = {}
        for item in args.timing:
            name, separator, path = item.partition("=")
            if not separator or not name or not path or name in timing:
                raise FlowError(f"timing report {item!r} is not CORNER=REPORT of a new corner")
            timing[name] = path
        violations, corners, result = figures(args.route, timing)
    except FlowError as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        return 1

    for corner in corners:
        print(f"corner {corner['corner']}: setup slack {corner['setup']:.4f} ns,"
              f" hold slack {corner['hold']:.4f} ns")
    print(f"worst setup at {result['setup_corner']}, worst hold at {result['hold_corner']}")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {result['setup']:.4f}")
    print(f"hold_slack_ns = {result['hold']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
