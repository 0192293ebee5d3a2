# ==============================================================================
# test_drift.py  Drift slopes and the run length they allow
# ==============================================================================

import math

import pytest

from benches import drift


def test_drift_per_step_known_answer():
    # 1% up over +120 mV is 0.0833% per 10 mV
    assert drift.drift(10000.0, 10100.0, 120.0, 10) == pytest.approx(0.08333, rel=1e-3)


def test_drift_sign_follows_both_moves():
    assert drift.drift(10000.0, 9900.0, 43.0, 10) < 0
    assert drift.drift(10000.0, 9900.0, -43.0, 10) > 0


def test_drift_rejects_bad_input():
    with pytest.raises(ValueError):
        drift.drift(0.0, 10000.0, 10.0, 10)
    with pytest.raises(ValueError):
        drift.drift(10000.0, 10000.0, 0.0, 10)


def test_longest_run_known_answer():
    # 1.4% a bit: (33 - 3) / 1.4 = 21.4, so 22 bits
    assert drift.longest_run(1.4) == 22
    assert drift.longest_run(-1.4) == 22
    assert drift.longest_run(2.8) == 11
    assert drift.longest_run(0) == math.inf
