# ==============================================================================
# test_characterise.py  DAC table, edge measures and plans of the characterisation
# ==============================================================================

import math

import pytest

from yamgate import bench, characterise, sim
from yamgate.measure import MeasurementError
from yamgate.model import Fit, FitError

UNIT_A = 40e-12


def synthetic_fit():
    """A ring-only fit at 10 kHz at code 109, power law 1.1."""
    dac = [UNIT_A * (130 + code) for code in range(256)]
    ring_log = (math.log(10e3) - 1.1 * math.log(dac[109] / 1e-9), 1.1, 0.0)
    return Fit(corner="fast", ring_log=ring_log, dac_a=dac)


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


# ------------------------------------------------------------------------------
# Drift terms
# ------------------------------------------------------------------------------

def test_drift_terms_known_answer():
    # +1% over +10 K, -3% over -30 mV
    found = characterise.drift_terms(10000.0, 10100.0, 9700.0, 10.0, -0.030)
    assert found["drift_temp_per_k"] == pytest.approx(math.log(1.01) / 10, rel=1e-12)
    assert found["drift_vdd_per_v"] == pytest.approx(math.log(0.97) / -0.030, rel=1e-12)
    assert found["temp_pct_per_10k"] == pytest.approx(1.0, rel=1e-12)
    # the law's own change over 10 mV: a third of the 30 mV move in ln f
    assert found["supply_pct_per_10mv"] == pytest.approx(100 * (0.97 ** (-1 / 3) - 1), rel=1e-12)
    assert found["supply_pct_per_10mv"] == pytest.approx(1.0204, rel=1e-4)


def test_drift_terms_sign_follows_the_move():
    # the same frequency fall reads as a rise with temperature when the move was down
    up = characterise.drift_terms(10000.0, 9900.0, 9900.0, 10.0, 0.030)
    down = characterise.drift_terms(10000.0, 9900.0, 9900.0, -10.0, -0.030)
    assert up["drift_temp_per_k"] < 0 and up["temp_pct_per_10k"] < 0
    assert up["drift_vdd_per_v"] < 0 and up["supply_pct_per_10mv"] < 0
    assert down["drift_temp_per_k"] == pytest.approx(-up["drift_temp_per_k"], rel=1e-12)
    assert down["drift_vdd_per_v"] == pytest.approx(-up["drift_vdd_per_v"], rel=1e-12)
    assert down["temp_pct_per_10k"] > 0 and down["supply_pct_per_10mv"] > 0
    flat = characterise.drift_terms(10000.0, 10000.0, 10000.0, 10.0, 0.030)
    assert all(value == 0 for value in flat.values())


@pytest.mark.parametrize("arguments", [
    (0.0, 10000.0, 10000.0, 10.0, 0.03),
    (10000.0, -1.0, 10000.0, 10.0, 0.03),
    (10000.0, 10000.0, float("nan"), 10.0, 0.03),
    (10000.0, float("inf"), 10000.0, 10.0, 0.03),
    (10000.0, 10000.0, 10000.0, 0.0, 0.03),
    (10000.0, 10000.0, 10000.0, 10.0, 0.0),
    (10000.0, 10000.0, 10000.0, float("nan"), 0.03),
    ("10000", 10000.0, 10000.0, 10.0, 0.03),
    (None, 10000.0, 10000.0, 10.0, 0.03),
])
def test_drift_terms_reject_garbled_input(arguments):
    with pytest.raises(MeasurementError):
        characterise.drift_terms(*arguments)


def test_moves_go_toward_the_inside_of_the_range():
    temp, vdd = characterise.TEMP_RANGE_C, characterise.VDD_RANGE_V
    assert characterise.toward_inside(27.0, 10.0, temp) == 37.0
    assert characterise.toward_inside(0.0, 10.0, temp) == 10.0
    assert characterise.toward_inside(70.0, 10.0, temp) == 60.0
    assert characterise.toward_inside(1.2, 0.03, vdd) == pytest.approx(1.23)
    assert characterise.toward_inside(1.08, 0.03, vdd) == pytest.approx(1.11)
    assert characterise.toward_inside(1.32, 0.03, vdd) == pytest.approx(1.29)
    with pytest.raises(ValueError):
        characterise.toward_inside(80.0, 10.0, temp)
    with pytest.raises(ValueError):
        characterise.toward_inside(27.0, 0.0, temp)
    with pytest.raises(ValueError):
        characterise.toward_inside(1.2, 0.3, vdd)


def test_ranges_are_those_of_the_locked_corners():
    corners = sim.corners().values()
    assert characterise.TEMP_RANGE_C == (min(c["temp"] for c in corners),
                                         max(c["temp"] for c in corners))
    assert characterise.VDD_RANGE_V == (min(c["vdd"] for c in corners),
                                        max(c["vdd"] for c in corners))


def test_trimmed_code_known_answer():
    # 10 kHz at the reset code stays there; 5% slow asks (130 + 109) / 0.95 - 130
    assert characterise.trimmed_code(10e3) == 109
    assert characterise.trimmed_code(9.5e3) == math.ceil(239 / 0.95 - 130)
    assert characterise.trimmed_code(1e3) == 255
    assert characterise.trimmed_code(1e6) == 0
    with pytest.raises(MeasurementError):
        characterise.trimmed_code(0.0)


class FakeRing:
    """bench.ring_frequency without ngspice: the frequency follows the last
    .temp line of the header and the setup's supply, and the log holds the
    probe's figures as the run would print them; seen_temp overrides what
    the probe reports."""

    def __init__(self, seen_temp=None):
        self.calls = []
        self.seen_temp = seen_temp

    def __call__(self, setup, code, log=print):
        temps = [float(line.split()[1]) for line in setup.header.splitlines()
                 if line.startswith(".temp")]
        temp = temps[-1]
        self.calls.append((setup.workdir.name, code, temp, setup.vdd, setup.netlist))
        frequency = (10e3 * (130 + code) / 239 * math.exp(-0.002 * (temp - 27))
                     * math.exp(0.5 * (setup.vdd - 1.2)))
        seen = temp if self.seen_temp is None else self.seen_temp
        (setup.workdir / f"ring_{code}.log").write_text(
            f"probe_temp_c        =  {seen:.9e}\nprobe_vdda_v        =  {setup.vdd:.9e}\n")
        return frequency


def test_drift_runs_move_one_condition_at_a_time(tmp_path, monkeypatch):
    fake = FakeRing()
    monkeypatch.setattr(bench, "ring_frequency", fake)
    header, table = sim.corner_header("fast")
    setup = bench.Setup(header=header, netlist="* cells\n", workdir=tmp_path, vdd=1.32,
                        corner="fast")
    found = characterise.drift_runs(setup, 70.0, log=lambda text: None)
    assert [call[0] for call in fake.calls] == ["drift_reset", "drift_base", "drift_temp",
                                                "drift_supply"]
    (_, reset, *_), (_, code, temp, vdd, netlist) = fake.calls[:2]
    assert reset == 109 and code == found["code"]
    assert (temp, vdd) == (70.0, 1.32) and characterise.PROBE in netlist
    assert fake.calls[2][2:4] == (60.0, 1.32)
    assert fake.calls[3][2:4] == (70.0, pytest.approx(1.29))
    assert found["drift_temp_per_k"] == pytest.approx(-0.002, rel=1e-9)
    assert found["drift_vdd_per_v"] == pytest.approx(0.5, rel=1e-9)
    assert found["temp_pct_per_10k"] == pytest.approx(100 * math.expm1(-0.02), rel=1e-9)
    assert found["supply_pct_per_10mv"] == pytest.approx(100 * math.expm1(0.005), rel=1e-9)
    # the base run keeps the header as it is; the moved one adds one line
    assert found["temp_seen_temp_c"] == 60.0 and found["supply_seen_vdd_v"] == pytest.approx(1.29)
    fit = characterise.with_drift(synthetic_fit(), found)
    assert (fit.temp_c, fit.vdd_v) == (70.0, 1.32)
    assert fit.frequency(109, 60.0, 1.29) == pytest.approx(
        fit.frequency(109) * math.exp(0.02 - 0.015), rel=1e-9)


def test_drift_runs_stop_when_the_temperature_did_not_move(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "ring_frequency", FakeRing(seen_temp=27.0))
    header, _ = sim.corner_header("tt")
    setup = bench.Setup(header=header, netlist="", workdir=tmp_path, vdd=1.2, corner="tt")
    with pytest.raises(sim.SimulationError, match="probe_temp_c"):
        characterise.drift_runs(setup, 27.0, log=lambda text: None)
