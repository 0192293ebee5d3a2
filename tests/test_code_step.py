# ==============================================================================
# test_code_step.py  Sample positions of the held-code step record
# ==============================================================================

import pytest

from benches.code_step import sample_positions
from yamgate.measure import MeasurementError

BIT = 100e-6
DELAY = 9e-6


def test_positions_are_fractions_of_the_delayed_bit():
    starts = [0.0, BIT, 2 * BIT]
    samples = [(DELAY + 0.5 * BIT, 1), (BIT + DELAY + 0.25 * BIT, 1), (2 * BIT + DELAY + 0.9 * BIT, 0)]
    assert sample_positions(samples, starts, BIT, DELAY) == pytest.approx([0.5, 0.25, 0.9])


def test_a_bit_without_a_sample_has_no_position():
    starts = [0.0, BIT]
    samples = [(DELAY + 0.5 * BIT, 1), (BIT + DELAY - 1e-6, 0)]
    positions = sample_positions(samples, starts, BIT, DELAY)
    assert positions[0] == pytest.approx(0.5)
    assert positions[1] is None


def test_a_delay_outside_the_bit_fails():
    with pytest.raises(MeasurementError):
        sample_positions([], [0.0], BIT, BIT)
    with pytest.raises(MeasurementError):
        sample_positions([], [0.0], -BIT, 0.0)
