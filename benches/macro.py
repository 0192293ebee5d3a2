# ==============================================================================
# macro.py  Whole-macro reception at the trimmed code
# ==============================================================================

import os
import sys

from yamgate import bench, measure, model, sim


def main():
    setup = bench.Setup.from_environment()
    setup.workdir.mkdir(parents=True, exist_ok=True)
    rate_ppm = float(os.environ.get("SIGNOFF_RATE_PPM", sys.argv[1] if len(sys.argv) > 1 else 0))
    log = lambda text: print(text, file=sys.stderr)

    # code from the model's calibration at this corner
    code, errors = model.trim(setup, f"python3 -m benches.macro at corner {setup.corner}", log)
    print(f"code = {code}")
    for name, value in errors.items():
        print(f"{name} = {value:.3f}")

    # pattern at the offset rate
    bit_time = 1.0 / (bench.TARGET_HZ * (1.0 + rate_ppm * 1e-6))
    levels = [0] + bench.PREAMBLE + bench.PATTERN + [bench.PATTERN[-1]] * bench.TAIL_BITS
    starts = [0.0] + [bench.START_S + index * bit_time for index in range(len(levels) - 1)]
    stop = starts[-1] + bit_time
    raw = setup.workdir / "macro.raw"
    saves = ["v(din)", "v(rx_clk)", "v(rx_data)", "v(x1.ddin_b)",
             "i(vvdda)", "i(vvddd)", "i(vvddc)"]
    deck = bench.macro_deck(setup, code, bench.data_points(levels, starts, setup.vdd),
                            stop, raw, saves, f"macro at code {code}, rate {rate_ppm:+.0f} ppm")
    sim.run(deck, setup.workdir, name="macro", timeout=bench.RECEIVE_TIMEOUT_S)
    data = sim.read_raw(raw)
    time = data["time"]

    # bits
    delay = bench.delay_of(time, data["v(din)"], time, data["v(x1.ddin_b)"], setup.vdd)
    samples = measure.sampled_bits(time, data["v(rx_clk)"], time, data["v(rx_data)"],
                                   setup.vdd, bench.SAMPLE_SETTLE_S)
    first = 1 + len(bench.PREAMBLE)
    pattern_starts = starts[first:first + len(bench.PATTERN)]
    errors = measure.bit_errors(samples, pattern_starts, bit_time, bench.PATTERN, delay)
    print(f"delay_us = {delay * 1e6:.3f}")
    print(f"bit_errors = {errors}")

    # receiving power over the preamble and pattern
    window = (starts[1], starts[first + len(bench.PATTERN)])
    supplies = [-measure.average(time, data[f"i(vvdd{name})"], *window, name=f"vdd{name}")
                for name in "adc"]
    for name, current in zip("adc", supplies):
        print(f"i_vdd{name}_na = {current * 1e9:.3f}")
    idle = bench.ycal_idle_current(setup)
    print(f"i_ycal_na = {idle * 1e9:.3f}")
    print(f"rx_power_nw = {(sum(supplies) + idle) * setup.vdd * 1e9:.3f}")


if __name__ == "__main__":
    main()
