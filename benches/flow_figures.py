#!/usr/bin/env python3
"""Flow figures from the OpenROAD metrics and the per-corner slack report."""

import json
import math
import sys

RUN = "ihp-sg13g2/glenlo_sar/base"
CHECKS = ("setup", "hold")
CORNERS = ("slow", "fast")

# An unconstrained corner reports an infinite slack (1e39 ns from OpenSTA)
SLACK_LIMIT_NS = 100


class FlowError(Exception):
    pass


def metric(path, key):
    try:
        with open(path) as file:
            value = json.load(file).get(key)
    except (OSError, ValueError) as error:
        raise FlowError(f"{path}: {error}") from None
    if value is None:
        raise FlowError(f"{key} missing from {path}")
    # json.load takes NaN and Infinity, and a bool passes as an int
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{key} in {path} is {json.dumps(value)}, not a number")
    return value


def corner_slack(path):
    """Slack in ns keyed by (check, corner), from lines 'check corner value'."""
    slack = {}
    try:
        with open(path) as file:
            text = file.read()
    except OSError as error:
        raise FlowError(f"{path}: {error}") from None
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        try:
            check, corner, value = fields
            value = float(value)
        except ValueError:
            raise FlowError(f"{path}:{number}: '{line}' is not 'check corner slack'") from None
        if check not in CHECKS:
            raise FlowError(f"{path}:{number}: unknown check '{check}'")
        if corner not in CORNERS:
            raise FlowError(f"{path}:{number}: unknown corner '{corner}'")
        if (check, corner) in slack:
            raise FlowError(f"{path}:{number}: second {check} slack at the {corner} corner")
        slack[check, corner] = value

    for (check, corner), value in slack.items():
        if not abs(value) < SLACK_LIMIT_NS:
            raise FlowError(f"{check} slack at the {corner} corner is {value} ns, no path timed")
    for check in CHECKS:
        for corner in CORNERS:
            if (check, corner) not in slack:
                raise FlowError(f"no {check} slack at the {corner} corner")
    return slack


def figures(route_json, report_json, slack_report, seconds):
    route = metric(route_json, "detailedroute__route__drc_errors")
    cells = metric(report_json, "finish__design__instance__count__stdcell")
    area = metric(report_json, "finish__design__instance__area__stdcell")
    slack = corner_slack(slack_report)

    lines = [
        f"{corner} corner: setup slack {slack['setup', corner]:.4f} ns, hold slack {slack['hold', corner]:.4f} ns"
        for corner in CORNERS
    ]
    lines += [
        f"standard cells: {cells}, cell area {area:.1f} um^2, flow run time {seconds} s",
        f"route_violations = {route}",
        f"setup_slack_ns = {min(slack['setup', corner] for corner in CORNERS):.4f}",
        f"hold_slack_ns = {min(slack['hold', corner] for corner in CORNERS):.4f}",
    ]
    return lines


def main(argv):
    if len(argv) != 2:
        print("usage: flow_figures.py WORK SECONDS", file=sys.stderr)
        return 1
    work, seconds = argv
    try:
        lines = figures(
            f"{work}/logs/{RUN}/5_2_route.json",
            f"{work}/logs/{RUN}/6_report.json",
            f"{work}/reports/{RUN}/6_corner_slack.rpt",
            seconds,
        )
    except FlowError as error:
        print(error, file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
