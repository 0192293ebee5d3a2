# ==============================================================================
# test_activity.py  ycal's track power from switching activity
# ==============================================================================

import pytest

from yamgate import activity
from yamgate.activity import ActivityError

REPORT = """Annotated 1880 pin activities.
Group                       Internal       Switching         Leakage           Total
                               Power           Power           Power           Power (Watts)
------------------------------------------------------------------------------------
Sequential           1.500000000e-07 2.000000000e-09 5.000000000e-08 2.020000000e-07  70.0%
------------------------------------------------------------------------------------
Total                1.600000000e-07 1.000000000e-08 1.000000000e-07 2.700000000e-07 100.0%
                               59.3%            3.7%           37.0%
"""


def test_dynamic_power_adds_internal_and_switching_not_leakage():
    assert activity.dynamic_power(REPORT) == pytest.approx(1.7e-7)


def test_a_report_without_its_total_line_fails():
    with pytest.raises(ActivityError):
        activity.dynamic_power(REPORT.replace("Total    ", "Sum      "))
    with pytest.raises(ActivityError):
        activity.dynamic_power("")


def test_a_garbled_total_line_fails():
    with pytest.raises(ActivityError):
        activity.dynamic_power(REPORT.replace("2.700000000e-07", "9.700000000e-07"))
    with pytest.raises(ActivityError):
        activity.dynamic_power(REPORT.replace("1.600000000e-07", "-1.600000000e-07"))


def test_track_currents_weight_the_window_by_its_share():
    share = activity.window_share()
    assert share == pytest.approx((4096 + 48) / 32768)
    found = activity.track_currents(120e-9, 12e-9, 50e-9, 1.2)
    assert found["window"] == pytest.approx(150e-9)
    assert found["sleep"] == pytest.approx(60e-9)
    assert found["held"] == pytest.approx(share * 150e-9 + (1 - share) * 60e-9)
    # one window every 8 s, vddc cut in between
    assert found["single"] == pytest.approx(150e-9 * (4096 + 48) / 32768 / 8)


def test_track_currents_refuse_a_window_below_the_gated_interval():
    with pytest.raises(ActivityError):
        activity.track_currents(12e-9, 120e-9, 50e-9, 1.2)
    with pytest.raises(ActivityError):
        activity.track_currents(120e-9, 12e-9, -1e-9, 1.2)
    with pytest.raises(ActivityError):
        activity.track_currents(float("nan"), 12e-9, 50e-9, 1.2)


def test_dump_refuses_an_unknown_phase(tmp_path):
    with pytest.raises(ValueError):
        activity.dump("search", tmp_path)
