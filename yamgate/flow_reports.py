# ==============================================================================
# flow_reports.py  Violations and slack from the stock flow's reports
# ==============================================================================

import math
import re

VIOLATIONS = re.compile(r"Number of violations\s*=\s*(\d+)\s*\.?\s*$")
CORNER_SLACK = re.compile(r"^corner\s+(\S+)\s+setup\s+(\S+)\s+hold\s+(\S+)\s*$")

# STA prints about 1e30 for a corner without constrained paths
UNCONSTRAINED_NS = 1e20


class ReportError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Detailed route
# ------------------------------------------------------------------------------

def route_violations(text):
    """Violations left after the last detailed-route iteration."""
    counts = []
    for line in text.splitlines():
        match = VIOLATIONS.search(line)
        if match:
            counts.append(int(match.group(1)))
    if not counts:
        raise ReportError("route log: no violation count")
    return counts[-1]


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

def corner_slack(text, corners=("slow", "fast")):
    """Setup and hold slack in ns for each corner, as {corner: (setup, hold)}."""
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = CORNER_SLACK.match(line.strip())
        if not match:
            raise ReportError(f"slack report: unread line {line.strip()!r}")
        name = match.group(1)
        try:
            setup, hold = float(match.group(2)), float(match.group(3))
        except ValueError as exc:
            raise ReportError(f"slack report: corner {name} is not numeric") from exc
        for value in (setup, hold):
            if not math.isfinite(value) or abs(value) >= UNCONSTRAINED_NS:
                raise ReportError(f"slack report: corner {name} has no constrained path")
        if name in found:
            raise ReportError(f"slack report: corner {name} twice")
        found[name] = (setup, hold)
    missing = [name for name in corners if name not in found]
    if missing:
        raise ReportError(f"slack report: no line for {', '.join(missing)}")
    return found


def worst_slack(slacks):
    """Worst setup and worst hold slack over every corner."""
    if not slacks:
        raise ReportError("slack report: no corner")
    return (min(setup for setup, _ in slacks.values()),
            min(hold for _, hold in slacks.values()))
