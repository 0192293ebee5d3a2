# ==============================================================================
# test_track.py  Bit errors and figures of the track bench
# ==============================================================================

import numpy as np
import pytest

from benches import track_tb
from benches.track_tb import Packet
from yamgate import bench, icarus, measure
from yamgate.measure import MeasurementError

BIT_TIME = 100e-6
DELAY = 9e-6
START = 2e-3
BITS = [1, 0, 1, 1, 0, 0, 1, 0]


def centred(packet):
    return [(packet.start + packet.delay + (index + 0.5) * packet.bit_time, bit)
            for index, bit in enumerate(packet.bits)]


PACKET = Packet("ramp", START, BIT_TIME, DELAY, BITS)


# ------------------------------------------------------------------------------
# Bit errors
# ------------------------------------------------------------------------------

def test_packet_errors_known_answers():
    samples = centred(PACKET)
    assert track_tb.packet_errors([PACKET], samples) == [0]
    inverted = [(moment, 1 - bit) for moment, bit in samples]
    assert track_tb.packet_errors([PACKET], inverted) == [len(BITS)]
    missing = samples[:3] + samples[4:]
    assert track_tb.packet_errors([PACKET], missing) == [1]
    spare = sorted(samples + [(START + DELAY + 2.9 * BIT_TIME, 1)])
    assert track_tb.packet_errors([PACKET], spare) == [1]
    unknown = samples[:2] + [(samples[2][0], None)] + samples[3:]
    assert track_tb.packet_errors([PACKET], unknown) == [1]


def test_packet_errors_see_a_wrong_rate_or_delay():
    samples = centred(PACKET)
    half = [pair for index, pair in enumerate(samples) if index % 2 == 0]
    assert track_tb.packet_errors([PACKET], half) == [len(BITS) // 2]
    doubled = Packet("ramp", START, 2 * BIT_TIME, DELAY, BITS)
    assert track_tb.packet_errors([doubled], samples) != [0]
    # a sample before the delayed edge belongs to the bit before
    early = samples[:1] + [(START + BIT_TIME + 1e-6, 0)] + samples[2:]
    assert track_tb.packet_errors([PACKET], early) == [2]


def test_packet_errors_back_to_back_packets():
    second = Packet("stream", START + len(BITS) * BIT_TIME, BIT_TIME, DELAY, BITS)
    first = Packet("stream", START, BIT_TIME, DELAY, BITS)
    samples = centred(first) + centred(second)
    assert track_tb.packet_errors([first, second], samples) == [0, 0]
    assert track_tb.packet_errors([second, first], samples[:-1]) == [1, 0]


def test_packet_errors_agree_with_bit_errors():
    generator = np.random.default_rng(7)
    for _ in range(20):
        bits = list(generator.integers(0, 2, 35))
        packet = Packet("ramp", 1e-3, 99.5e-6, 8.6e-6, [int(bit) for bit in bits])
        times = np.sort(generator.uniform(0.9e-3, 1e-3 + 37 * 99.5e-6, 40))
        samples = [(float(moment), int(generator.integers(0, 2))) for moment in times]
        starts = [packet.start + index * packet.bit_time for index in range(len(bits))]
        expected = measure.bit_errors(samples, starts, packet.bit_time, packet.bits, packet.delay)
        assert track_tb.packet_errors([packet], samples) == [expected]


def test_packet_errors_reject_garbled_input():
    samples = centred(PACKET)
    with pytest.raises(MeasurementError):
        track_tb.packet_errors([PACKET], [])
    with pytest.raises(MeasurementError):
        track_tb.packet_errors([PACKET], samples[::-1])
    with pytest.raises(MeasurementError):
        track_tb.packet_errors([PACKET], samples[:-1] + [(float("nan"), 0)])
    with pytest.raises(MeasurementError):
        track_tb.packet_errors([Packet("ramp", START, BIT_TIME, BIT_TIME, BITS)], samples)
    with pytest.raises(MeasurementError):
        track_tb.packet_errors([Packet("ramp", START, 0.0, DELAY, BITS)], samples)
    with pytest.raises(MeasurementError):
        track_tb.packet_errors([Packet("ramp", START, BIT_TIME, DELAY, [1, 2])], samples)


# ------------------------------------------------------------------------------
# Log reading
# ------------------------------------------------------------------------------

PATTERN = "".join(str(bit) for bit in bench.PREAMBLE + bench.PATTERN)


def bench_log(packets=1, bits=PATTERN, failures="0"):
    lines = [f"packet ramp 2000000.000 100000.000 9000.000 {bits}"]
    lines += [f"sample {2009000.0 + (index + 0.5) * 1e5:.3f} {bit}" for index, bit in enumerate(bits)]
    lines += ["ramp: largest error 0.870% at 12.00 C, code 147 (t = 130.000 s)",
              "ramp_error_pct = 0.8700", "entry_s = 29.125", f"packets = {packets}",
              f"failures = {failures}"]
    return "\n".join(lines) + "\n"


def test_packets_of_reads_times_in_seconds():
    packets = track_tb.packets_of(bench_log())
    assert len(packets) == 1
    assert packets[0].name == "ramp"
    assert packets[0].start == pytest.approx(2e-3)
    assert packets[0].bit_time == pytest.approx(100e-6)
    assert packets[0].delay == pytest.approx(9e-6)
    assert packets[0].bits == bench.PREAMBLE + bench.PATTERN


def test_packets_of_rejects_garbled_lines():
    for line in ("packet ramp 2000000.0 100000.0 9000.0",
                 "packet ramp 2000000.0 100000.0 9000.0 10x1",
                 "packet ramp start 100000.0 9000.0 101"):
        with pytest.raises(MeasurementError):
            track_tb.packets_of(line + "\n")


def test_figure_known_answer_and_garbled():
    assert track_tb.figure(bench_log(), "ramp_error_pct") == pytest.approx(0.87)
    assert track_tb.figure(bench_log(), "entry_s") == pytest.approx(29.125)
    for text in ("", "[tt] entry_s = 3\n", "entry_s = 3\nentry_s = 3\n", "entry_s = x\n",
                 "entry_s = nan\n", "entry_s = inf\n"):
        with pytest.raises(icarus.BenchError):
            track_tb.figure(text, "entry_s")


def test_worst_in_both_orders():
    assert track_tb.worst({"tt": 1.22, "slow": 1.26, "fast": 1.19}) == ("slow", 1.26)
    assert track_tb.worst({"fast": 1.19, "slow": 1.26, "tt": 1.22}) == ("slow", 1.26)
    assert track_tb.worst({"slow": 27.0, "tt": 33.0}) == ("tt", 33.0)
    assert track_tb.worst({"tt": 33.0, "slow": 27.0}) == ("tt", 33.0)
    with pytest.raises(MeasurementError):
        track_tb.worst({})


def test_judge_known_answer():
    found = track_tb.judge(bench_log(), "tt")
    assert found["packet_errors"] == 0
    assert found["failures"] == 0
    assert found["ramp_error_pct"] == pytest.approx(0.87)
    assert found["by_case"] == {"ramp": (1, 0)}
    assert track_tb.judge(bench_log(failures="3"), "tt")["failures"] == 3


def test_judge_counts_a_lost_sample():
    log = bench_log()
    lines = log.splitlines()
    del lines[5]
    assert track_tb.judge("\n".join(lines), "tt")["packet_errors"] == 1


def test_judge_rejects_a_wrong_or_missing_log():
    with pytest.raises(icarus.BenchError):
        track_tb.judge(bench_log(packets=2), "tt")
    with pytest.raises(icarus.BenchError):
        track_tb.judge(bench_log(bits=PATTERN[:-1] + "0"), "tt")
    with pytest.raises(icarus.BenchError):
        track_tb.judge(bench_log().replace("failures = 0\n", ""), "tt")
    with pytest.raises(MeasurementError):
        track_tb.judge("\n".join(line for line in bench_log().splitlines()
                                 if not line.startswith("sample")), "tt")
