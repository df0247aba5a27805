#!/usr/bin/env python3
"""Print the slack and routing figures of a finished OpenROAD flow run."""

import argparse
import json
import math
import sys
from pathlib import Path

# (figure, metrics file, key)
FIGURES = [
    ("setup_slack_ns", "6_report.json", "finish__timing__setup__ws"),
    ("hold_slack_ns", "6_report.json", "finish__timing__hold__ws"),
    ("route_violations", "5_2_route.json", "detailedroute__route__drc_errors"),
]


class FlowError(Exception):
    pass


def metric(log_dir, name, key):
    path = Path(log_dir) / name
    try:
        metrics = json.loads(path.read_text())
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from error
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from error
    if not isinstance(metrics, dict) or key not in metrics:
        raise FlowError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path}: {key} is {value!r}, not a number")
    return value


def figures(log_dir):
    found = {}
    for figure, name, key in FIGURES:
        value = metric(log_dir, name, key)
        if figure == "route_violations":
            if value != int(value) or value < 0:
                raise FlowError(f"{key} is {value}, not a count")
            value = int(value)
        found[figure] = value
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log_dir", help="the flow's log folder, which holds its metrics")
    arguments = parser.parse_args(argv)
    try:
        found = figures(arguments.log_dir)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for figure, value in found.items():
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
