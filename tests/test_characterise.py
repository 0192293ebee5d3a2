# ==============================================================================
# test_characterise.py  DAC table, edge measures and plans of the characterisation
# ==============================================================================

import pytest

from yamgate import bench, characterise
from yamgate.measure import MeasurementError
from yamgate.model import FitError

UNIT_A = 40e-12


# ------------------------------------------------------------------------------
# DAC table
# ------------------------------------------------------------------------------

def test_superpose_known_answer():
    currents = [5e-9] + [5e-9 + UNIT_A * 2 ** bit for bit in range(8)]
    table = characterise.superpose(currents)
    assert len(table) == 256
    assert table[109] == pytest.approx(5e-9 + 109 * UNIT_A, rel=1e-12)
    assert table[255] == pytest.approx(5e-9 + 255 * UNIT_A, rel=1e-12)


def test_superpose_rejects_a_bit_that_takes_current():
    currents = [5e-9] + [5e-9 + UNIT_A * 2 ** bit for bit in range(8)]
    currents[8] = 4.9e-9
    with pytest.raises(FitError):
        characterise.superpose(currents)


def test_dac_currents_read_in_order_and_count():
    log = "\n".join(f"dac_current_a = {value:.6E}" for value in range(1, 10))
    assert characterise.dac_currents("noise\n" + log) == pytest.approx(list(range(1, 10)))
    with pytest.raises(FitError):
        characterise.dac_currents(log.rsplit("\n", 1)[0])
    with pytest.raises(FitError):
        characterise.dac_currents(log.replace("= 9", "= nine"))


# ------------------------------------------------------------------------------
# Edge measures
# ------------------------------------------------------------------------------

def test_square_delay_known_answer():
    din = [100e-6, 200e-6]
    gate_falls = [101e-6, 201.5e-6, 260e-6]
    assert characterise.square_delay(din, gate_falls) == pytest.approx(1.25e-6)
    with pytest.raises(MeasurementError):
        characterise.square_delay(din, [])


def test_release_delay_stops_at_the_next_din_edge():
    din = [100e-6, 200e-6]
    ddin = [106e-6, 206e-6]
    # no rx_clk edge follows the second release before the end
    rises = [156e-6]
    assert characterise.release_delay(ddin, rises, din) == pytest.approx(50e-6)
    # an rx_clk edge past the next din edge does not count
    with pytest.raises(MeasurementError):
        characterise.release_delay([106e-6], [250e-6], din)


def test_reset_delay_takes_only_gate_falls_in_a_high_phase():
    rises = [50e-6, 150e-6]
    falls = [60e-6, 100e-6, 162e-6]
    # gate falls at 80 us with rx_clk low, and at 160 us with it high
    assert characterise.reset_delay([80e-6, 160e-6], rises, falls) == pytest.approx(2e-6)
    assert characterise.reset_delay([160e-6, 80e-6], rises, falls) == pytest.approx(2e-6)
    with pytest.raises(MeasurementError):
        characterise.reset_delay([80e-6], rises, falls)


# ------------------------------------------------------------------------------
# Codes and edge plan
# ------------------------------------------------------------------------------

def test_agreement_codes_avoid_the_fit_and_each_other():
    from benches.model import agreement_codes
    for code in (0, 1, 64, 109, 114, 128, 200, 255):
        chosen = agreement_codes(code)
        assert len(chosen) == 3 and len(set(chosen)) == 3
        assert chosen[0] == 109
        assert not set(chosen) & (set(characterise.FIT_CODES) | set(characterise.DAC_CODES))
        assert abs(chosen[1] - code) <= 8


def test_edge_plan_lands_each_edge_in_a_high_phase():
    period = 100e-6
    levels, starts, stop = characterise.edge_plan(period)
    assert levels[0] == 0 and all(a != b for a, b in zip(levels, levels[1:]))
    release = bench.RELEASE_S
    # free-running rises at release + (k + 1/2) T, high for half a period
    phase = ((starts[1] - release) / period) % 1.0
    assert 0.5 < phase < 1.0
    for previous, start in zip(starts[1:], starts[2:]):
        after = (start - previous - characterise.DELAY_PERIODS * period) / period
        assert 0.5 < after < 1.0
    assert stop > starts[-1] + period
