# ==============================================================================
# test_flow_reports.py  Violation count and slack from the flow's reports
# ==============================================================================

import pytest

from yamgate import flow_reports
from yamgate.flow_reports import ReportError

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 14.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
"""


def test_route_violations_takes_the_last_iteration():
    assert flow_reports.route_violations(ROUTE_LOG) == 0
    assert flow_reports.route_violations(ROUTE_LOG.replace("= 0.", "= 2.")) == 2


def test_route_violations_missing_count_fails():
    with pytest.raises(ReportError):
        flow_reports.route_violations("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(ReportError):
        flow_reports.route_violations("")


def test_corner_slack_known_answer():
    text = "corner slow setup 29998.1234 hold 0.2150\ncorner fast setup 30010.5000 hold -0.0420\n"
    slacks = flow_reports.corner_slack(text)
    assert slacks == {"slow": (29998.1234, 0.215), "fast": (30010.5, -0.042)}
    assert flow_reports.worst_slack(slacks) == (29998.1234, -0.042)


def test_worst_slack_picked_in_both_orders():
    first = {"slow": (1.5, 0.30), "fast": (2.5, 0.10)}
    second = {"slow": (2.5, 0.10), "fast": (1.5, 0.30)}
    assert flow_reports.worst_slack(first) == (1.5, 0.10)
    assert flow_reports.worst_slack(second) == (1.5, 0.10)
    negative = {"slow": (-0.2, 0.4), "fast": (0.2, -0.4)}
    assert flow_reports.worst_slack(negative) == (-0.2, -0.4)


def test_corner_slack_missing_corner_fails():
    with pytest.raises(ReportError, match="fast"):
        flow_reports.corner_slack("corner slow setup 1.0 hold 0.1\n")
    with pytest.raises(ReportError):
        flow_reports.corner_slack("")
    with pytest.raises(ReportError):
        flow_reports.worst_slack({})


def test_corner_slack_garbled_fails():
    with pytest.raises(ReportError):
        flow_reports.corner_slack("corner slow setup 1.0 hold 0.1\ncorner fast setup n/a hold 0.1\n")
    with pytest.raises(ReportError):
        flow_reports.corner_slack("corner slow setup 1.0 hold 0.1\nfast 2.0 0.1\n")
    with pytest.raises(ReportError):
        flow_reports.corner_slack("corner slow setup 1.0 hold 0.1\ncorner fast setup 1e+30 hold 0.1\n")
    with pytest.raises(ReportError):
        flow_reports.corner_slack("corner slow setup 1.0 hold 0.1\ncorner slow setup 1.0 hold 0.1\n"
                                  "corner fast setup 1.0 hold 0.1\n")
