# ==============================================================================
# test_bench.py  Pattern sources and delay measure of the macro benches
# ==============================================================================

import numpy as np
import pytest

from yamgate import bench, netlist, sim
from yamgate.measure import MeasurementError

VDD = 1.2


def test_bits_of_is_lsb_first():
    assert bench.bits_of(109) == [1, 0, 1, 1, 0, 1, 1, 0]
    assert bench.bits_of(0) == [0] * 8
    with pytest.raises(ValueError):
        bench.bits_of(256)


def test_pattern_holds_runs_of_twelve_both_ways():
    text = "".join(str(bit) for bit in bench.PATTERN)
    assert len(bench.PATTERN) == 32
    assert "1" * 12 in text and "0" * 12 in text
    assert "1" * 13 not in text and "0" * 13 not in text


def test_data_points_place_edges_at_bit_starts():
    starts = [0.0, 100e-6, 200e-6, 300e-6]
    points = bench.data_points([0, 1, 1, 0], starts, VDD, edge=1e-6)
    expected = [(0.0, 0.0), (99.5e-6, 0.0), (100.5e-6, VDD), (299.5e-6, VDD), (300.5e-6, 0.0)]
    assert np.allclose(points, expected, rtol=0, atol=1e-12)


def delayed_pair(delay_rise, delay_fall):
    """din with a rising edge at 100 us and a falling one at 300 us, and an
    inverted copy delayed by delay_rise after the rise and delay_fall after the fall."""
    time = np.linspace(0, 500e-6, 50001)
    din = np.where((time > 100e-6) & (time < 300e-6), VDD, 0.0)
    ddin_b = np.where((time > 100e-6 + delay_rise) & (time < 300e-6 + delay_fall), 0.0, VDD)
    return time, din, ddin_b


def test_delay_of_known_answer():
    time, din, ddin_b = delayed_pair(6e-6, 6e-6)
    assert bench.delay_of(time, din, time, ddin_b, VDD) == pytest.approx(6e-6, abs=2e-8)


def test_delay_of_unequal_edges_both_orders():
    # the median of two delays is their mean, whichever edge is slower
    time, din, ddin_b = delayed_pair(4e-6, 8e-6)
    assert bench.delay_of(time, din, time, ddin_b, VDD) == pytest.approx(6e-6, abs=2e-8)
    time, din, ddin_b = delayed_pair(8e-6, 4e-6)
    assert bench.delay_of(time, din, time, ddin_b, VDD) == pytest.approx(6e-6, abs=2e-8)


def test_delay_of_needs_the_inverted_copy():
    # a non-inverted copy gives no matching edge before its own, so the
    # measured delay is a whole run, not 6 us
    time, din, ddin_b = delayed_pair(6e-6, 6e-6)
    wrong = VDD - ddin_b
    assert bench.delay_of(time, din, time, wrong, VDD) > 50e-6


def test_delay_of_without_edges_fails():
    time = np.linspace(0, 1e-3, 101)
    flat = np.zeros_like(time)
    with pytest.raises(MeasurementError):
        bench.delay_of(time, flat, time, flat + VDD, VDD)


def test_din_delays_by_polarity_both_orders():
    time, din, ddin_b = delayed_pair(4e-6, 7e-6)
    found = bench.din_delays(time, din, time, ddin_b, VDD)
    assert found["rise"] == pytest.approx(4e-6, abs=2e-8)
    assert found["fall"] == pytest.approx(7e-6, abs=2e-8)
    time, din, ddin_b = delayed_pair(7e-6, 4e-6)
    found = bench.din_delays(time, din, time, ddin_b, VDD)
    assert found["rise"] == pytest.approx(7e-6, abs=2e-8)
    assert found["fall"] == pytest.approx(4e-6, abs=2e-8)


def test_din_delays_need_the_inverted_copy():
    # a copy of din's own polarity has no matching edge before the next din edge
    time, din, ddin_b = delayed_pair(6e-6, 6e-6)
    with pytest.raises(MeasurementError):
        bench.din_delays(time, din, time, VDD - ddin_b, VDD)


def test_din_delays_without_edges_fail():
    time = np.linspace(0, 1e-3, 101)
    with pytest.raises(MeasurementError):
        bench.din_delays(time, np.zeros_like(time), time, np.full_like(time, VDD), VDD)
    garbled = np.zeros_like(time)
    garbled[50] = np.nan
    with pytest.raises(MeasurementError):
        bench.din_delays(time, garbled, time, np.full_like(time, VDD), VDD)


# ------------------------------------------------------------------------------
# Free-running run plan
# ------------------------------------------------------------------------------

def test_ring_stop_covers_the_counted_edges():
    # settling edge and two periods after the first edge: 3.5 periods of a
    # 100 us ring after the release
    assert bench.RING_PERIODS == 2
    assert bench.ring_stop(100e-6) == pytest.approx(bench.RELEASE_S + 350e-6)
    assert bench.ring_stop(200e-6) - bench.RELEASE_S == pytest.approx(700e-6)
    with pytest.raises(ValueError):
        bench.ring_stop(0.0)
    with pytest.raises(ValueError):
        bench.ring_stop(float("nan"))


def test_slowest_period_is_the_bound_at_the_reset_code():
    slowest = bench.slowest_period(bench.RESET_CODE)
    assert slowest == pytest.approx(1 / (bench.SLOWEST_FRACTION * bench.TARGET_HZ))
    # scaled with (offset + code): longer at code 0, shorter at code 255
    offset = bench.OFFSET_UNITS
    assert bench.slowest_period(0) == pytest.approx(slowest * (offset + bench.RESET_CODE) / offset)
    assert bench.slowest_period(255) < slowest


def test_ring_deck_stops_at_the_last_counted_edge(tmp_path):
    setup = bench.Setup(header="", netlist="", workdir=tmp_path, vdd=VDD, corner="tt")
    deck = bench.ring_deck(setup, 109, 1e-3, tmp_path / "ring.raw")
    last = bench.SETTLE_EDGES + bench.RING_PERIODS + 1
    assert ".option autostop" in deck
    assert f"when v(rx_clk)=0.6 rise={last}" in deck


# ------------------------------------------------------------------------------
# Receiver deck and ycal's idle current
# ------------------------------------------------------------------------------

def test_macro_deck_drives_the_receiver_ports(tmp_path):
    setup = bench.Setup(header="", netlist="", workdir=tmp_path, vdd=VDD, corner="tt")
    deck = bench.macro_deck(setup, 109, [(0, 0)], 1e-3, tmp_path / "macro.raw", ["v(din)"], "t")
    instance = next(line for line in deck.splitlines() if line.startswith("X1 "))
    pins = instance.split()[1:-1]
    assert instance.split()[-1] == "yamgate_rx"
    assert pins[:6] == ["din", "pd", "stby", "cal_en", "track", "rst_n"]
    ports, _ = netlist.read_subckt((sim.ROOT / "spice" / "yamgate.spice").read_text(), "yamgate_rx")
    assert pins == ["0" if port == "vss" else port for port in ports]
    assert any(line.split()[1:3] == ["ref_src", "track"] for line in deck.splitlines())
    assert pins[pins.index("ref_clk") + 1:pins.index("cal_load") + 1] == (
        [f"cal_code{bit}" for bit in range(8)] + ["cal_load"])
    # every ycal output held low through the logic source resistance
    for name in [f"cal_code{bit}" for bit in range(8)] + ["cal_load"]:
        assert any(line.split()[1:4] == ["cal_low", name, "10000"] for line in deck.splitlines()
                   if line.startswith("Rcal"))
    assert "Vrst   rst_src   0  pwl(0 0 5e-06 0 5.01e-06 1.2)" in deck


def test_receive_deck_holds_the_code_as_levels(tmp_path):
    setup = bench.Setup(header="", netlist="", workdir=tmp_path, vdd=VDD, corner="tt")
    deck = bench.receive_deck(setup, 0x2B, [(0, 0)], 1e-3, tmp_path / "rx.raw", ["v(din)"], "t")
    lines = deck.splitlines()
    # 0x2B: bits 0, 1, 3 and 5 high, the rest low, ramped with the supply
    for bit, level in enumerate([1, 1, 0, 1, 0, 1, 0, 0]):
        source = next(line for line in lines if line.startswith(f"Vc{bit} "))
        assert source.endswith(f"pwl(0 0 2e-06 {level * VDD:g})")
        assert f"Rc{bit}  c{bit}_src  c{bit}  10000" in lines
    dac = next(line for line in lines if line.startswith("Xdac "))
    assert dac.split()[2:10] == [f"c{bit}" for bit in range(8)]
    # the switching cells of ytrim, and none of its held path
    assert any(line.split()[-1] == "sg13g2_dfrbp_1" for line in lines if line.startswith("X"))
    assert any(line.split()[-1] == "sg13g2_lgcp_1" for line in lines if line.startswith("X"))
    assert not any(line.split()[-1] in ("ytrim", "yamgate_rx") for line in lines if line.startswith("X"))
    assert f"tran 20n 0.001 0 {bench.RECEIVE_STEPS_S[0]:g}" in deck
    # power-down through the supply ramp, released before standby
    assert "Vpd    pd_src    0  pwl(0 0 2e-06 1.2 5e-06 1.2 5.01e-06 0)" in lines
    assert bench.PD_RELEASE_S < bench.RELEASE_S < bench.START_S
    assert bench.START_S - bench.PD_RELEASE_S >= 200e-6
    with pytest.raises(ValueError):
        bench.receive_deck(setup, 256, [(0, 0)], 1e-3, tmp_path / "rx.raw", ["v(din)"], "t")


def test_run_receive_tries_the_second_cap_only_after_a_stall(tmp_path, monkeypatch):
    setup = bench.Setup(header="", netlist="", workdir=tmp_path, vdd=VDD, corner="tt")
    caps = []

    def stalls_once(deck, workdir, name, timeout):
        caps.append(float(deck.split("tran 20n")[1].split()[2]))
        if len(caps) == 1:
            raise sim.SimulationError("doAnalyses: TRAN:  Timestep too small; time = 0.0035")
        return {}, ""

    monkeypatch.setattr(sim, "run", stalls_once)
    monkeypatch.setattr(sim, "read_raw", lambda path: {"time": [0.0, 1.0]})
    _, step = bench.run_receive(setup, 109, [(0, 0)], 1e-3, ["v(din)"], "t", "rx", log=lambda _: None)
    assert caps == list(bench.RECEIVE_STEPS_S) and step == bench.RECEIVE_STEPS_S[1]


@pytest.mark.parametrize("message", ["Timestep too small", "fatal error in ngspice"])
def test_run_receive_raises_a_second_stall_or_another_error(tmp_path, monkeypatch, message):
    setup = bench.Setup(header="", netlist="", workdir=tmp_path, vdd=VDD, corner="tt")
    calls = []

    def fails(deck, workdir, name, timeout):
        calls.append(deck)
        raise sim.SimulationError(message)

    monkeypatch.setattr(sim, "run", fails)
    with pytest.raises(sim.SimulationError):
        bench.run_receive(setup, 109, [(0, 0)], 1e-3, ["v(din)"], "t", "rx", log=lambda _: None)
    assert len(calls) == (len(bench.RECEIVE_STEPS_S) if "small" in message else 1)


def test_ytrim_deck_loads_the_code_in_port_order(tmp_path):
    setup = bench.Setup(header="", netlist="", workdir=tmp_path, vdd=VDD, corner="tt")
    deck = bench.ytrim_deck(setup, 0x2B, tmp_path / "ytrim.raw")
    lines = deck.splitlines()
    instance = next(line for line in lines if line.startswith("X1 ")).split()
    assert instance[-1] == "ytrim"
    pins = instance[1:-1]
    assert pins[:3] == ["rx_clk", "ddin_b", "rx_data"]
    assert pins[3:13] == [f"trim_in{bit}" for bit in range(8)] + ["trim_load", "rst_n"]
    assert pins[-3:] == ["vddd", "vddc", "0"]
    for bit, level in enumerate([1, 1, 0, 1, 0, 1, 0, 0]):
        source = next(line for line in lines if line.startswith(f"Vtrim_in{bit} "))
        assert source.endswith(f"pwl(0 0 2e-06 {level * VDD:g})")
    # receive: cal_en and every ycal output low
    for name in ["cal_en", "cal_load"] + [f"cal_code{bit}" for bit in range(8)]:
        assert any(line.split()[1:4] == ["low_src", name, "10000"] for line in lines
                   if line.startswith("Rlow"))
    assert not any(line.split()[:1] in (["op"], [".op"]) for line in lines)


def test_ycal_deck_holds_reset_with_ports_in_order(tmp_path):
    setup = bench.Setup(header="", netlist="", workdir=tmp_path, vdd=VDD, corner="tt")
    deck = bench.ycal_deck(setup, tmp_path / "ycal.raw")
    instance = next(line for line in deck.splitlines() if line.startswith("X1 "))
    assert instance.split() == (["X1", "cal_en", "track", "ref_clk", "ring_clk"]
                                + [f"held_code{bit}" for bit in range(8)]
                                + ["rx_data", "stby", "pd"]
                                + [f"cal_code{bit}" for bit in range(8)]
                                + ["cal_load", "cal_done", "cal_timeout", "vddc", "0", "ycal"])
    assert "Vlow   low_src  0  0" in deck
    assert "tran " in deck
    assert not any(line.split()[:1] in (["op"], [".op"]) for line in deck.splitlines())


def test_ycal_idle_current_needs_the_netlist(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "YCAL_NETLIST", tmp_path / "missing.spice")
    setup = bench.Setup(header="", netlist="", workdir=tmp_path, vdd=VDD, corner="tt")
    with pytest.raises(RuntimeError, match="make synth"):
        bench.ycal_idle_current(setup)
