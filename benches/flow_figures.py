#!/usr/bin/env python3
"""Routing violations and worst slack from an ORFS work folder."""

import argparse
import json
import math
import os
import sys

CORNERS = ("slow", "fast")
FIGURES = ("setup_slack_ns", "hold_slack_ns")

# The flow's own metric and our per-corner report come from the same session, so they must agree
# to the report's rounding.
AGREEMENT_NS = 0.005


class FlowError(Exception):
    pass


def read_json(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}")
    except ValueError as error:
        raise FlowError(f"{path}: not JSON ({error})")


def metric(metrics, path, key):
    if key not in metrics:
        raise FlowError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path}: {key} is {value!r}")
    return value


def count(metrics, path, key):
    value = metric(metrics, path, key)
    if value < 0 or value != int(value):
        raise FlowError(f"{path}: {key} is {value!r}")
    return int(value)


def corner_slack(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}")

    slack = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[1] not in FIGURES:
            raise FlowError(f"{path}:{number}: unreadable line {line!r}")
        corner, figure, text = fields
        try:
            value = float(text)
        except ValueError:
            raise FlowError(f"{path}:{number}: {text!r} is not a number")
        # an unconstrained corner reports an infinite slack
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"{path}:{number}: {figure} at {corner} is {text}, no constrained path")
        if (corner, figure) in slack:
            raise FlowError(f"{path}:{number}: {figure} at {corner} given twice")
        slack[corner, figure] = value

    for corner in CORNERS:
        for figure in FIGURES:
            if (corner, figure) not in slack:
                raise FlowError(f"{path}: no {figure} at {corner}")
    return slack


def figures(work, platform="ihp-sg13g2", design="sequencer", variant="base"):
    logs = os.path.join(work, "logs", platform, design, variant)
    reports = os.path.join(work, "reports", platform, design, variant)

    route_path = os.path.join(logs, "5_2_route.json")
    route = read_json(route_path)
    drc = count(route, route_path, "detailedroute__route__drc_errors")
    antenna = count(route, route_path, "detailedroute__antenna__violating__nets")

    slack = corner_slack(os.path.join(reports, "6_corner_slack.rpt"))

    final_path = os.path.join(logs, "6_report.json")
    final = read_json(final_path)
    for figure, key in (("setup_slack_ns", "finish__timing__setup__ws"),
                        ("hold_slack_ns", "finish__timing__hold__ws")):
        worst = min(slack[corner, figure] for corner in CORNERS)
        flow_worst = metric(final, final_path, key)
        if abs(worst - flow_worst) > AGREEMENT_NS:
            raise FlowError(f"{figure}: worst corner gives {worst:.4f} ns, the flow's {key} {flow_worst:.4f} ns")

    result = [("route_violations", drc + antenna),
              ("route_drc_errors", drc),
              ("antenna_violating_nets", antenna)]
    for corner in CORNERS:
        for figure in FIGURES:
            result.append((figure.replace("_ns", f"_{corner}_ns"), slack[corner, figure]))
    for figure in FIGURES:
        result.append((figure, min(slack[corner, figure] for corner in CORNERS)))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", help="the flow's WORK_HOME")
    parser.add_argument("--design", default="sequencer")
    args = parser.parse_args(argv)

    try:
        result = figures(args.work, design=args.design)
    except FlowError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for name, value in result:
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
