#------------------------------------------------------------------------------
# flow.py  Figures of the control logic's stock flow
#------------------------------------------------------------------------------
"""python3 -m gruvic.flow WORK_FOLDER

Reads what flow/run leaves in its work folder: one OpenSTA log a corner
(timing_slow.log, timing_fast.log), each ending with the worst setup and hold
slack of the routed block, and the detailed router's metrics. Prints the
worst of the four slacks and the router's violation count.
"""

import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("max", "min")
ROUTE_METRICS = Path("logs", "ihp-sg13g2", "gruvic_control", "base", "5_2_route.json")
ROUTE_KEY = "detailedroute__route__drc_errors"

# OpenSTA reports a slack of 1e30 where no path is constrained.
LARGEST_SLACK_NS = 1e3


class FlowError(ValueError):
    """A result of the flow is missing or not as the flow writes it."""


def corner_slacks(path):
    """Worst setup ('max') and hold ('min') slack in ns from one timing log."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FlowError(f"no timing log: {error}") from None
    for line in text.splitlines():
        if line.startswith("[ERROR"):
            raise FlowError(f"{path}: {line}")
    slacks = {}
    for check in CHECKS:
        found = re.findall(rf"^worst slack {check} (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"{path}: {len(found)} lines of worst {check} slack, 1 expected")
        try:
            slack = float(found[0])
        except ValueError:
            raise FlowError(f"{path}: worst {check} slack '{found[0]}' is not a number") from None
        if not math.isfinite(slack) or abs(slack) > LARGEST_SLACK_NS:
            raise FlowError(f"{path}: worst {check} slack {found[0]}, so no path is constrained")
        slacks[check] = slack
    return slacks


def worst_slack(folder):
    return min(min(corner_slacks(Path(folder, f"timing_{corner}.log")).values()) for corner in CORNERS)


def route_violations(folder):
    path = Path(folder, ROUTE_METRICS)
    try:
        metrics = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"no routing metrics: {error}") from None
    count = metrics.get(ROUTE_KEY) if isinstance(metrics, dict) else None
    if type(count) is not int or count < 0:
        raise FlowError(f"{path}: {ROUTE_KEY} is {count!r}, a count expected")
    return count


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        sys.exit(__doc__)
    try:
        slack = worst_slack(argv[0])
        violations = route_violations(argv[0])
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"worst_slack_ns = {slack:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
