#!/usr/bin/env python3
"""Flow figures of the routed sequencer"""

import argparse
import math
import re
import sys

CORNERS = ("slow", "fast")

CORNER_LINE = re.compile(r"^corner\s+(\S+)\s*$")
SLACK_LINE = re.compile(r"^worst slack (max|min)\b(.*)$")
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTER_DONE = "[INFO DRT-0198] Complete detail routing."
NUMBER = re.compile(r"^\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class ReportError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}")


def read_timing(path):
    """Return the corner and its worst setup and hold slack, in ns."""
    corner = None
    slack = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        line = line.rstrip()
        if line.startswith("corner"):
            match = CORNER_LINE.match(line)
            if not match:
                raise ReportError(f"{path}:{number}: garbled corner line: {line!r}")
            if corner is not None:
                raise ReportError(f"{path}:{number}: second corner line")
            corner = match.group(1)
            continue

        match = SLACK_LINE.match(line)
        if not match:
            if line.startswith("worst slack"):
                raise ReportError(f"{path}:{number}: garbled slack line: {line!r}")
            continue
        kind, rest = match.groups()
        value = NUMBER.match(rest)
        if not value:
            raise ReportError(f"{path}:{number}: slack is not a number: {line!r}")
        if kind in slack:
            raise ReportError(f"{path}:{number}: second worst slack {kind}")
        slack[kind] = float(value.group(1))
        # reject infinities and huge values, which mean that no path was timed
        if not math.isfinite(slack[kind]) or abs(slack[kind]) > 1e6:
            raise ReportError(f"{path}:{number}: no timed path: {line!r}")

    if corner is None:
        raise ReportError(f"{path}: no corner line")
    for kind in ("max", "min"):
        if kind not in slack:
            raise ReportError(f"{path}: no worst slack {kind}")
    return corner, slack["max"], slack["min"]


def count_violations(path):
    """Count the entries of the detailed router's final DRC report."""
    count = 0
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        if line.strip().startswith("violation type:"):
            count += 1
        elif count == 0 or not line[0].isspace():
            raise ReportError(f"{path}:{number}: garbled violation line: {line.strip()!r}")
    return count


def router_count(path):
    """Return the violation count that the detailed router printed last."""
    count = None
    done = False
    for line in read_text(path).splitlines():
        match = ROUTER_COUNT.search(line)
        if match:
            count = int(match.group(1))
        elif ROUTER_DONE in line:
            done = True
    if count is None or not done:
        raise ReportError(f"{path}: detailed routing did not finish")
    return count


def figures(timing_paths, drc_path, route_log):
    setup = {}
    hold = {}
    for path in timing_paths:
        corner, worst_setup, worst_hold = read_timing(path)
        if corner not in CORNERS:
            raise ReportError(f"{path}: unknown corner {corner}")
        if corner in setup:
            raise ReportError(f"{path}: corner {corner} given twice")
        setup[corner] = worst_setup
        hold[corner] = worst_hold

    missing = [corner for corner in CORNERS if corner not in setup]
    if missing:
        raise ReportError(f"no timing report for corner {', '.join(missing)}")

    # An empty DRC report is also what a router that never wrote it leaves, so check it against the log
    violations = count_violations(drc_path)
    printed = router_count(route_log)
    if violations != printed:
        raise ReportError(f"{drc_path} lists {violations} violations, the router printed {printed}")

    return min(setup.values()), min(hold.values()), violations


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drc", required=True, help="final DRC report of the detailed router")
    parser.add_argument("--route-log", required=True, help="log of the detailed routing step")
    parser.add_argument("timing", nargs="+", help="timing report of one corner each")
    args = parser.parse_args(argv)

    try:
        setup, hold, violations = figures(args.timing, args.drc, args.route_log)
    except ReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
