# ==============================================================================
# edge.py  First sampling edge after each data transition
# ==============================================================================

import sys

from yamgate import bench, characterise, measure

RESET_GRACE_S = 1e-6

# runs of 1 to 4 bits, both edge polarities
LEVELS = [0, 1, 0, 0, 1, 1, 1, 0, 1, 1, 0, 0, 0, 0, 1, 0, 0]


def main():
    setup = bench.Setup.from_environment()
    setup.workdir.mkdir(parents=True, exist_ok=True)
    log = lambda text: print(text, file=sys.stderr)

    # code from the model's calibration at this corner
    code, errors = characterise.trim(setup, f"python3 -m benches.edge at corner {setup.corner}", log)
    print(f"code = {code}")
    for name, value in errors.items():
        print(f"{name} = {value:.3f}")

    bit_time = 1.0 / bench.TARGET_HZ
    starts = [0.0] + [bench.START_S + index * bit_time for index in range(len(LEVELS) - 1)]
    stop = starts[-1] + bit_time
    saves = ["v(din)", "v(rx_clk)", "v(ddin_b)", "v(xcore.gate)"]
    data, step = bench.run_receive(setup, code, bench.data_points(LEVELS, starts, setup.vdd),
                                   stop, saves, f"first edge at code {code}", "edge", log)
    print(f"step_cap_us = {step * 1e6:g}")
    for name, value in figures(data, setup.vdd, bit_time).items():
        print(f"{name} = {value:.3f}")


def figures(data, vdd, bit_time):
    """First-edge errors, delays and duty cycle from the edge run's vectors."""
    time = data["time"]

    # rx_clk must stay low while the ring is held, once the reset has ended a
    # high phase through the square-up chain
    violations = measure.high_while_low(time, data["v(rx_clk)"], data["v(xcore.gate)"],
                                        vdd, grace=RESET_GRACE_S)
    if violations:
        start, stop = violations[0]
        raise SystemExit(f"rx_clk high while gate is low, {len(violations)} times, first "
                         f"from {start * 1e6:.2f} us to {stop * 1e6:.2f} us")

    clock = measure.crossings(time, data["v(rx_clk)"], vdd / 2, "rise", "rx_clk")
    edges = []
    for edge in ("rise", "fall"):
        found = measure.crossings(time, data["v(ddin_b)"], vdd / 2, edge, "ddin_b")
        edges += [(moment, edge) for moment in found if moment > bench.START_S]
    edges.sort()

    # each first edge against the centre of the delayed bit it samples
    errors = measure.first_edge_errors(clock, [moment for moment, _ in edges], bit_time)
    worst = {}
    for edge in ("rise", "fall"):
        chosen = [error for error, (_, kind) in zip(errors, edges) if kind == edge]
        if not chosen:
            raise SystemExit(f"no {edge} of ddin_b after the start")
        worst[edge] = measure.worst_signed(chosen)

    # delay of each din polarity, rx_clk duty cycle
    delays = bench.din_delays(time, data["v(din)"], time, data["v(ddin_b)"], vdd)
    falls = measure.crossings(time, data["v(rx_clk)"], vdd / 2, "fall", "rx_clk")
    resets = measure.crossings(time, data["v(xcore.gate)"], vdd / 2, "fall", "gate")

    # ddin_b falls after a rising din edge; errors signed, positive is late
    return {
        "error_din_rise_pct": worst["fall"],
        "error_din_fall_pct": worst["rise"],
        "error_max_pct": max(abs(value) for value in worst.values()),
        "delay_din_rise_us": delays["rise"] * 1e6,
        "delay_din_fall_us": delays["fall"] * 1e6,
        "duty_pct": measure.duty_cycle_pct(clock[clock > bench.START_S], falls, resets),
    }


if __name__ == "__main__":
    main()
