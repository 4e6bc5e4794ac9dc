# =============================================================================
# flow_figures.py        violations and corner slack from the flow's reports
# =============================================================================

import json
import math
import os
import sys

DESIGN = os.path.join("sky130hd", "dsm2_ctrl", "base")
CORNERS = ("slow", "fast")
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")


class ReportError(ValueError):
    pass


def route_violations(path):
    """DRC errors and antenna-violating nets left by the detailed router."""
    if not os.path.isfile(path):
        raise ReportError(f"{path}: no such report")
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except (OSError, ValueError) as error:
        raise ReportError(f"{path}: unreadable ({error})") from None
    total = 0
    for key in ROUTE_KEYS:
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ReportError(f"{path}: no count {key}")
        total += value
    return total


def corner_slack(path):
    """Worst of setup and hold slack at each corner, in ns."""
    if not os.path.isfile(path):
        raise ReportError(f"{path}: no such report")
    found = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if len(words) != 3 or words[0] not in CORNERS or words[1] not in ("setup", "hold"):
                raise ReportError(f"{path}:{number}: unexpected line {line.strip()!r}")
            try:
                slack = float(words[2])
            except ValueError:
                raise ReportError(f"{path}:{number}: slack {words[2]!r} is no number") from None
            if not math.isfinite(slack) or abs(slack) > 1e6:
                raise ReportError(f"{path}:{number}: slack {words[2]} is not a timed path")
            if (words[0], words[1]) in found:
                raise ReportError(f"{path}:{number}: {words[0]} {words[1]} given twice")
            found[(words[0], words[1])] = slack
    worst = {}
    for corner in CORNERS:
        for check in ("setup", "hold"):
            if (corner, check) not in found:
                raise ReportError(f"{path}: no {check} slack at {corner}")
        worst[corner] = min(found[(corner, "setup")], found[(corner, "hold")])
    return worst


def figures(work):
    violations = route_violations(os.path.join(work, "logs", DESIGN, "5_2_route.json"))
    if not os.path.isfile(os.path.join(work, "results", DESIGN, "6_final.odb")):
        raise ReportError("the flow wrote no 6_final.odb")
    slack = corner_slack(os.path.join(work, "reports", DESIGN, "6_corner_slack.rpt"))
    return {
        "route_violations": violations,
        "slack_slow_ns": slack["slow"],
        "slack_fast_ns": slack["fast"],
    }


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: flow_figures.py WORK_FOLDER")
    try:
        values = figures(sys.argv[1])
    except ReportError as error:
        sys.exit(f"flow: {error}")
    print(f"route_violations = {values['route_violations']}")
    print(f"slack_slow_ns = {values['slack_slow_ns']:.4f}")
    print(f"slack_fast_ns = {values['slack_fast_ns']:.4f}")
