#!/usr/bin/env python3
import argparse
import math
import re
import sys

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
# OpenSTA gives a corner with no constrained path a slack of about 1e30
LARGEST_SLACK_NS = 1e6


class ReportError(Exception):
    pass


def read_text(path, what):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"no {what}: {error}")


# TIMING
def timing_lines(text):
    """Return {name: value text} of the 'report: NAME = VALUE' lines, each printed once."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"report:\s*(\w+)\s*=\s*(.*?)\s*", line)
        if not match:
            if line.startswith("report:"):
                raise ReportError(f"garbled report line: {line!r}")
            continue
        name, value = match.groups()
        if name in found:
            raise ReportError(f"{name} reported twice")
        found[name] = value
    return found


def number(name, value):
    try:
        result = float(value)
    except ValueError:
        raise ReportError(f"{name} is not a number: {value!r}")
    if not math.isfinite(result) or abs(result) > LARGEST_SLACK_NS:
        raise ReportError(f"{name} = {value}: no constrained path")
    return result


def worst_slacks(text):
    """Return {corner: worst of setup and hold slack in ns} from the timing session's log."""
    found = timing_lines(text)
    if "untimed_ports" not in found:
        raise ReportError("no untimed_ports in the timing log")
    if not re.fullmatch(r"\d+", found["untimed_ports"]):
        raise ReportError(f"untimed_ports is not a count: {found['untimed_ports']!r}")
    if int(found["untimed_ports"]) != 0:
        raise ReportError(f"{found['untimed_ports']} ports are crossed by no constrained path")

    slacks = {}
    for corner in CORNERS:
        values = []
        for check in CHECKS:
            name = f"{check}_{corner}"
            if name not in found:
                raise ReportError(f"no {name} in the timing log")
            values.append(number(name, found[name]))
        slacks[corner] = min(values)
    return slacks


# ROUTING
def route_violations(report, log):
    """Count the violations in the detailed router's DRC report.

    The router leaves the report empty both when no violation is left and when it stops early, so the last
    count in its log must agree.
    """
    count = 0
    for line in report.splitlines():
        if not line.strip():
            continue
        if re.match(r"\s*violation type:\s*\S", line):
            count += 1
        elif count and re.match(r"\s+(srcs|bbox|comment)\b", line):
            continue
        else:
            raise ReportError(f"unparsed DRC report line: {line!r}")

    logged = re.findall(r"Number of violations = (\d+)\.", log)
    if not logged:
        raise ReportError("the router's log gives no count of violations")
    if int(logged[-1]) != count:
        raise ReportError(f"the DRC report lists {count} violations, the router's log {logged[-1]}")
    return count


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--timing", required=True, help="log of flow/report.tcl")
    parser.add_argument("--drc", required=True, help="DRC report of the detailed router")
    parser.add_argument("--route-log", required=True, help="log of the detailed router")
    args = parser.parse_args(argv)

    try:
        slacks = worst_slacks(read_text(args.timing, "timing log"))
        violations = route_violations(read_text(args.drc, "DRC report"), read_text(args.route_log, "router's log"))
    except ReportError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"slack_{corner}_ns = {slacks[corner]:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
