#!/usr/bin/env python3
"""Routing violations and the worst slack at each Liberty corner of the twill_cfg flow."""
import json
import re
import sys

import waves
from waves import InputError

DRC_KEY = "detailedroute__route__drc_errors"
ANTENNA_LINE = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$")
SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)$")


def route_violations(metrics_path, log_path):
    """Detailed-route DRC errors from the route step's metrics, plus the antenna nets of its last check."""
    try:
        metrics = json.loads(waves.read_text(metrics_path))
    except json.JSONDecodeError as error:
        raise InputError(f"{metrics_path}: not JSON ({error})") from None
    errors = metrics.get(DRC_KEY) if isinstance(metrics, dict) else None
    if not isinstance(errors, int) or isinstance(errors, bool) or errors < 0:
        raise InputError(f"{metrics_path}: no count {DRC_KEY}")

    antenna = [int(match.group(1)) for line in waves.read_text(log_path).splitlines()
               if (match := ANTENNA_LINE.match(line.strip()))]
    if not antenna:
        raise InputError(f"{log_path}: no antenna check (ANT-0002)")
    return errors + antenna[-1]


def worst_slack(path, corner):
    """The lesser of the setup and hold worst slacks that timing.tcl prints for one corner, in ns."""
    lines = [line.strip() for line in waves.read_text(path).splitlines()]
    corners = [line.split()[1] for line in lines if line.startswith("corner ") and len(line.split()) == 2]
    if corners != [corner]:
        raise InputError(f"{path}: expected one line 'corner {corner}', found {corners or 'none'}")

    slack = {}
    for line in lines:
        match = SLACK_LINE.match(line)
        if not match:
            continue
        kind, word = match.groups()
        if kind in slack:
            raise InputError(f"{path}: worst slack {kind} is given twice")
        if not waves.is_number(word) or not abs(float(word)) < 1e6:
            raise InputError(f"{path}: worst slack {kind} is '{word}', not a slack")
        slack[kind] = float(word)
    for kind in ("max", "min"):
        if kind not in slack:
            raise InputError(f"{path}: no line 'worst slack {kind}'")
    return min(slack["max"], slack["min"])


def main(argv=None):
    parser = waves.Parser(description=__doc__)
    parser.add_argument("--route-metrics", required=True, help="the route step's metrics (5_2_route.json)")
    parser.add_argument("--route-log", required=True, help="the route step's log (5_2_route.log)")
    parser.add_argument("--slow", required=True, help="timing.tcl log at the slow Liberty corner")
    parser.add_argument("--fast", required=True, help="timing.tcl log at the fast Liberty corner")
    args = parser.parse_args(argv)

    return {
        "route_violations": route_violations(args.route_metrics, args.route_log),
        "worst_slack_slow_ns": worst_slack(args.slow, "slow"),
        "worst_slack_fast_ns": worst_slack(args.fast, "fast"),
    }


if __name__ == "__main__":
    sys.exit(waves.run(main))
