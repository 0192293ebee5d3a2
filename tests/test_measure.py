# ==============================================================================
# test_measure.py  Known-answer tests of the waveform measures
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from yamgate import measure
from yamgate.measure import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2


def load_case(name):
    rows = []
    for line in (CASES / name).read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        fields = [field.strip() for field in line.split(",")]
        rows.append([float(field) if field else float("nan") for field in fields])
    table = np.array(rows)
    return table[:, 0], table[:, 1]


def square(frequency, stop, rise=1e-6, phase=0.0, points_per_period=400):
    """A square wave with linear edges, rising through vdd/2 at phase + k/frequency."""
    time = np.linspace(0.0, stop, int(stop * frequency * points_per_period) + 1)
    position = ((time - phase) * frequency) % 1.0
    period = 1.0 / frequency
    edge = rise / period
    value = np.where(position < edge / 2, 0.5 + position / edge,
                     np.where(position < 0.5 - edge / 2, 1.0,
                              np.where(position < 0.5 + edge / 2, 0.5 - (position - 0.5) / edge,
                                       np.where(position < 1 - edge / 2, 0.0,
                                                (position - 1) / edge + 0.5))))
    return time, VDD * value


# ------------------------------------------------------------------------------
# Edges and periods
# ------------------------------------------------------------------------------

def test_crossings_known_pulse():
    time, value = load_case("edges_known.csv")
    rises = measure.crossings(time, value, VDD / 2, "rise")
    falls = measure.crossings(time, value, VDD / 2, "fall")
    assert rises == pytest.approx([10.5e-6], abs=1e-12)
    assert falls == pytest.approx([60.5e-6], abs=1e-12)


def test_crossings_garbled_case_fails():
    time, value = load_case("edges_garbled.csv")
    with pytest.raises(MeasurementError):
        measure.crossings(time, value, VDD / 2, "rise")


def test_crossings_rejects_bad_shapes():
    with pytest.raises(MeasurementError):
        measure.crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(MeasurementError):
        measure.crossings([0, 2, 1], [0, 1, 0], 0.5)
    with pytest.raises(MeasurementError):
        measure.crossings([0, 1], [0, 1], 0.5, edge="both")
    with pytest.raises(MeasurementError):
        measure.crossings([], [], 0.5)


def test_frequency_of_10khz_square():
    time, value = square(10e3, 1.05e-3, phase=20e-6)
    edges = measure.crossings(time, value, VDD / 2, "rise")
    assert measure.frequency(edges, 8) == pytest.approx(10e3, rel=1e-4)
    # half the rate would read 5 kHz; the test must see the difference
    slow_time, slow_value = square(5e3, 2.1e-3, phase=20e-6)
    slow = measure.crossings(slow_time, slow_value, VDD / 2, "rise")
    assert measure.frequency(slow, 8) == pytest.approx(5e3, rel=1e-4)


def test_frequency_needs_enough_edges():
    with pytest.raises(MeasurementError):
        measure.frequency([1e-4, 2e-4], 4)


def test_settled_periods_rejects_drift():
    steady = np.arange(10) * 100e-6
    assert measure.settled_periods(steady, 5, 1e-3) == pytest.approx([100e-6] * 5)
    drifting = np.cumsum(100e-6 * (1 + 0.01 * np.arange(10)))
    with pytest.raises(MeasurementError):
        measure.settled_periods(drifting, 5, 1e-3)


# ------------------------------------------------------------------------------
# Averages and settling
# ------------------------------------------------------------------------------

def test_average_of_ramp_and_step():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 2.0, 2.0])
    assert measure.average(time, value, 0.0, 1.0) == pytest.approx(1.0)
    assert measure.average(time, value, 0.5, 2.0) == pytest.approx(2.75 / 1.5)
    assert measure.average(time, value, 1.0, 2.0) == pytest.approx(2.0)
    with pytest.raises(MeasurementError):
        measure.average(time, value, 1.5, 3.0)


def test_settling_error_of_exponential():
    time = np.linspace(0, 1e-3, 20001)
    value = 10e-9 * (1 - np.exp(-time / 20e-6))
    # 100 us is five time constants: 0.674% below settled
    error = measure.settling_error_pct(time, value, 100e-6, (0.8e-3, 1e-3))
    assert error == pytest.approx(100 * np.exp(-5), rel=1e-3)
    # the same curve read upside down settles from above, with the same distance
    above = 20e-9 - value
    assert measure.settling_error_pct(time, above, 100e-6, (0.8e-3, 1e-3)) == pytest.approx(
        100 * np.exp(-5), rel=1e-3)


def test_settling_error_rejects_unsettled_window():
    time = np.linspace(0, 1e-3, 2001)
    value = 10e-9 * (1 - np.exp(-time / 400e-6))
    with pytest.raises(MeasurementError):
        measure.settling_error_pct(time, value, 200e-6, (0.8e-3, 1e-3))


# ------------------------------------------------------------------------------
# Bits
# ------------------------------------------------------------------------------

BITS = [0, 1, 1, 0, 1, 0, 0, 0]
BIT_TIME = 100e-6
DELAY = 6e-6
STARTS = np.arange(len(BITS)) * BIT_TIME


def centred_samples(bits=BITS):
    return [(start + DELAY + BIT_TIME / 2, bit) for start, bit in zip(STARTS, bits)]


def test_bit_errors_clean_pattern():
    assert measure.bit_errors(centred_samples(), STARTS, BIT_TIME, BITS, DELAY) == 0


def test_bit_errors_inverted_data_counts_every_bit():
    inverted = [(moment, 1 - bit) for moment, bit in centred_samples()]
    assert measure.bit_errors(inverted, STARTS, BIT_TIME, BITS, DELAY) == len(BITS)


def test_bit_errors_dead_clock_counts_every_bit():
    assert measure.bit_errors([], STARTS, BIT_TIME, BITS, DELAY) == len(BITS)


def test_bit_errors_spare_and_missing_samples():
    samples = centred_samples()
    spare = samples + [(STARTS[2] + DELAY + 0.9 * BIT_TIME, 1)]
    assert measure.bit_errors(spare, STARTS, BIT_TIME, BITS, DELAY) == 1
    missing = samples[:5] + samples[6:]
    assert measure.bit_errors(missing, STARTS, BIT_TIME, BITS, DELAY) == 1


def test_bit_errors_sample_before_delayed_bit_belongs_to_previous():
    # sampled 1 us after the input edge of bit 1, before the delayed edge
    early = centred_samples()
    early[1] = (STARTS[1] + 1e-6, 1)
    assert measure.bit_errors(early, STARTS, BIT_TIME, BITS, DELAY) == 2


def test_bit_errors_half_rate_clock():
    half = [pair for index, pair in enumerate(centred_samples()) if index % 2 == 0]
    assert measure.bit_errors(half, STARTS, BIT_TIME, BITS, DELAY) == len(BITS) // 2


def test_bit_errors_rejects_garbled_pattern():
    with pytest.raises(MeasurementError):
        measure.bit_errors(centred_samples(), STARTS, BIT_TIME, [0, 2, 1, 0, 1, 0, 0, 0], DELAY)
    with pytest.raises(MeasurementError):
        measure.bit_errors(centred_samples(), STARTS[:-1], BIT_TIME, BITS, DELAY)
    with pytest.raises(MeasurementError):
        measure.bit_errors(centred_samples(), STARTS, BIT_TIME, BITS, BIT_TIME)


def test_sampled_bits_reads_after_edge():
    clock_time, clock = square(10e3, 0.5e-3, rise=20e-9, phase=50e-6)
    data_time = np.array([0, 120e-6, 120.1e-6, 330e-6, 330.1e-6, 0.5e-3])
    data = VDD * np.array([0, 0, 1, 1, 0, 0])
    pairs = measure.sampled_bits(clock_time, clock, data_time, data, VDD, 1e-6)
    assert [bit for _, bit in pairs] == [0, 1, 1, 0, 0]
    assert pairs[0][0] == pytest.approx(50e-6, abs=1e-8)


def test_sampled_bits_marks_undecided_level():
    clock_time, clock = square(10e3, 0.2e-3, rise=20e-9, phase=50e-6)
    data_time = np.array([0, 0.2e-3])
    data = np.array([0.6, 0.6])
    assert [bit for _, bit in measure.sampled_bits(clock_time, clock, data_time, data,
                                                   VDD, 1e-6)] == [None, None]


# ------------------------------------------------------------------------------
# First edge and reset
# ------------------------------------------------------------------------------

def test_first_edge_errors_known_offsets():
    # runs of two bits: centres half a bit after each edge, one early, one late
    data_edges = [100e-6, 300e-6]
    clock_edges = [150e-6 + 3e-6, 250e-6, 350e-6 - 7e-6, 450e-6]
    assert measure.first_edge_errors(clock_edges, data_edges, BIT_TIME) == pytest.approx([3.0, -7.0])
    # the worst is the same whichever edge carries it, and keeps its sign
    swapped = [150e-6 - 7e-6, 250e-6, 350e-6 + 3e-6, 450e-6]
    assert measure.worst_signed(measure.first_edge_errors(swapped, data_edges, BIT_TIME)) == pytest.approx(-7.0)
    assert measure.worst_signed(measure.first_edge_errors(clock_edges, data_edges, BIT_TIME)) == pytest.approx(-7.0)


def test_first_edge_one_bit_run_centre_between_its_edges():
    # a one-bit run shortened to 90 us by unequal delays: its centre lies
    # 45 us after its start, so a clock 50 us after the start is 5% late
    data_edges = [100e-6, 190e-6, 400e-6]
    clock_edges = [150e-6, 240e-6, 290e-6, 450e-6]
    errors = measure.first_edge_errors(clock_edges, data_edges, BIT_TIME)
    assert errors == pytest.approx([5.0, 0.0, 0.0])
    # the same run stretched to 110 us: the clock 50 us after its start is 5% early
    stretched = measure.first_edge_errors([150e-6, 260e-6, 310e-6, 450e-6],
                                          [100e-6, 210e-6, 400e-6], BIT_TIME)
    assert stretched == pytest.approx([-5.0, 0.0, 0.0])


def test_first_edge_bit_centres_by_run_length():
    edges, centres = measure.bit_centres([300e-6, 100e-6, 190e-6], BIT_TIME)
    assert edges == pytest.approx([100e-6, 190e-6, 300e-6])
    # a one-bit run of 90 us, one of 110 us, then the last edge
    assert centres == pytest.approx([145e-6, 245e-6, 350e-6])
    with pytest.raises(MeasurementError):
        measure.bit_centres([100e-6], 0.0)
    with pytest.raises(MeasurementError):
        measure.bit_centres([100e-6, float("nan")], BIT_TIME)


def test_first_edge_full_period_late_is_caught():
    # a clock whose first edge comes a whole period (not half) after the edge
    errors = measure.first_edge_errors([200e-6], [100e-6], BIT_TIME)
    assert errors == pytest.approx([50.0])


def test_first_edge_missing_clock_is_100_percent():
    assert measure.first_edge_errors([], [100e-6], BIT_TIME) == [100.0]
    with pytest.raises(MeasurementError):
        measure.first_edge_errors([1e-4], [], BIT_TIME)


def test_worst_signed_picks_magnitude_in_both_orders():
    assert measure.worst_signed([2.0, -6.0, 5.0]) == -6.0
    assert measure.worst_signed([5.0, -6.0, 2.0][::-1]) == -6.0
    assert measure.worst_signed([-2.0, 6.0]) == 6.0
    assert measure.worst_signed([6.0, -2.0]) == 6.0
    with pytest.raises(MeasurementError):
        measure.worst_signed([])
    with pytest.raises(MeasurementError):
        measure.worst_signed(["garbled"])


def reset_case(clock_high_from, clock_high_to):
    """gate falls through vdd/2 at 10 us and rises at 20 us; the clock is high
    between the two given times."""
    time = np.linspace(0, 30e-6, 3001)
    gate = np.where((time > 10e-6) & (time < 20e-6), 0.0, VDD)
    clock = np.where((time > clock_high_from) & (time < clock_high_to), VDD, 0.0)
    return time, clock, gate


def test_high_while_low_excuses_reset_of_high_phase():
    time, clock, gate = reset_case(5e-6, 10.15e-6)
    assert measure.high_while_low(time, clock, gate, VDD, grace=1e-6) == []
    # the same overlap counts when no grace is allowed
    assert len(measure.high_while_low(time, clock, gate, VDD)) == 1


def test_high_while_low_catches_slow_reset():
    time, clock, gate = reset_case(5e-6, 12e-6)
    found = measure.high_while_low(time, clock, gate, VDD, grace=1e-6)
    assert len(found) == 1 and found[0][1] == pytest.approx(12e-6, abs=2e-8)


def test_high_while_low_catches_rise_in_reset():
    # a spurious rising edge 0.1 us after the reset, short as it is
    time, clock, gate = reset_case(10.1e-6, 10.3e-6)
    assert len(measure.high_while_low(time, clock, gate, VDD, grace=1e-6)) == 1


def test_high_while_low_quiet_clock():
    time, clock, gate = reset_case(22e-6, 25e-6)
    assert measure.high_while_low(time, clock, gate, VDD, grace=1e-6) == []


# ------------------------------------------------------------------------------
# Delays and duty cycle
# ------------------------------------------------------------------------------

def test_edge_delays_known_answer():
    sources = [100e-6, 300e-6]
    targets = [104e-6, 307e-6]
    assert measure.edge_delays(sources, targets, sources) == pytest.approx([4e-6, 7e-6])


def test_edge_delays_skip_a_missing_target():
    # the target of the first edge is missing; the target after the second
    # edge must not be taken for it
    sources = [100e-6, 300e-6]
    assert measure.edge_delays(sources, [307e-6], sources) == pytest.approx([7e-6])
    assert measure.edge_delays(sources, [], sources).size == 0


def test_edge_delays_reject_garbled_edges():
    with pytest.raises(MeasurementError):
        measure.edge_delays([100e-6, float("nan")], [104e-6], [100e-6])
    with pytest.raises(MeasurementError):
        measure.edge_delays(["late"], [104e-6], [100e-6])


def test_duty_cycle_of_40_percent_square():
    time, value = square(10e3, 1.05e-3, rise=20e-9, phase=20e-6)
    rises = measure.crossings(time, value, VDD / 2, "rise")
    # falling edges 10 us earlier than those of the 50% square
    falls = measure.crossings(time, value, VDD / 2, "fall") - 10e-6
    assert measure.duty_cycle_pct(rises, falls) == pytest.approx(40.0, abs=0.01)
    # the inverted clock reads 60%, so a swapped edge is caught
    assert measure.duty_cycle_pct(falls, rises) == pytest.approx(60.0, abs=0.01)


def test_duty_cycle_leaves_out_reset_cycles():
    rises = [0.0, 100e-6, 200e-6, 300e-6]
    falls = [40e-6, 140e-6, 210e-6]
    # the third cycle is cut short by a reset at 205 us
    assert measure.duty_cycle_pct(rises, falls, resets=[205e-6]) == pytest.approx(40.0)
    assert measure.duty_cycle_pct(rises, falls) == pytest.approx(100 * 90e-6 / 300e-6)


def test_duty_cycle_without_whole_cycle_fails():
    with pytest.raises(MeasurementError):
        measure.duty_cycle_pct([0.0], [40e-6])
    with pytest.raises(MeasurementError):
        measure.duty_cycle_pct([0.0, 100e-6], [40e-6], resets=[50e-6])
    with pytest.raises(MeasurementError):
        measure.duty_cycle_pct([0.0, float("inf")], [40e-6])
