# ==============================================================================
# macro.py  Whole-macro reception at the trimmed code
# ==============================================================================
"""In the sign-off, the receive deck at the corner and rate it sets. Outside
it, make macro-whole runs the whole receiver with every cell of ytrim on the
extracted core at tt:

    python3 -m benches.macro --whole [RATE_PPM]
"""

import argparse
import os
import sys

from benches import crossed
from yamgate import activity, bench, characterise, measure, sim

# the whole receiver at the 0.1 us cap takes about 40 CPU-minutes
WHOLE_TIMEOUT_S = 7200


def arguments():
    parser = argparse.ArgumentParser(description="Whole-macro reception at the trimmed code")
    parser.add_argument("rate_ppm", nargs="?", type=float, default=0.0)
    parser.add_argument("--whole", action="store_true",
                        help="every cell of ytrim, with ycal's ports held low (yamgate_rx)")
    return parser.parse_args()


def main():
    options = arguments()
    if options.whole and "SIGNOFF_HEADER" not in os.environ:
        setup = bench.Setup.from_environment(workdir=sim.ROOT / "build" / "macro_whole")
        setup.netlist = crossed.netlist()
    else:
        setup = bench.Setup.from_environment()
    setup.workdir.mkdir(parents=True, exist_ok=True)
    rate_ppm = float(os.environ.get("SIGNOFF_RATE_PPM", options.rate_ppm))
    log = lambda text: print(text, file=sys.stderr)

    # code from the model's calibration at this corner
    code, errors = characterise.trim(setup, f"python3 -m benches.macro at corner {setup.corner}", log)
    print(f"code = {code}")
    for name, value in errors.items():
        print(f"{name} = {value:.3f}")

    # pattern at the offset rate
    bit_time = 1.0 / (bench.TARGET_HZ * (1.0 + rate_ppm * 1e-6))
    levels = [0] + bench.PREAMBLE + bench.PATTERN + [bench.PATTERN[-1]] * bench.TAIL_BITS
    starts = [0.0] + [bench.START_S + index * bit_time for index in range(len(levels) - 1)]
    stop = starts[-1] + bit_time
    din = bench.data_points(levels, starts, setup.vdd)
    title = f"macro at code {code}, rate {rate_ppm:+.0f} ppm"
    if options.whole:
        prefix, supplies = "x1.", "adc"
        saves = ["v(din)", "v(rx_clk)", "v(rx_data)", "v(x1.ddin_b)",
                 "i(vvdda)", "i(vvddd)", "i(vvddc)"]
        raw = setup.workdir / "macro.raw"
        deck = bench.macro_deck(setup, code, din, stop, raw, saves, title)
        sim.run(deck, setup.workdir, name="macro", timeout=WHOLE_TIMEOUT_S)
        data = sim.read_raw(raw)
    else:
        prefix, supplies = "", "ad"
        saves = ["v(din)", "v(rx_clk)", "v(rx_data)", "v(ddin_b)", "i(vvdda)", "i(vvddd)"]
        data, step = bench.run_receive(setup, code, din, stop, saves, title, "macro", log)
        print(f"step_cap_us = {step * 1e6:g}")
    time = data["time"]

    # bits
    ddin = data[f"v({prefix}ddin_b)"]
    delay = bench.delay_of(time, data["v(din)"], time, ddin, setup.vdd)
    samples = measure.sampled_bits(time, data["v(rx_clk)"], time, data["v(rx_data)"],
                                   setup.vdd, bench.SAMPLE_SETTLE_S)
    first = 1 + len(bench.PREAMBLE)
    pattern_starts = starts[first:first + len(bench.PATTERN)]
    errors = measure.bit_errors(samples, pattern_starts, bit_time, bench.PATTERN, delay)
    print(f"delay_us = {delay * 1e6:.3f}")
    print(f"bit_errors = {errors}")

    # receiving power over the preamble and pattern; ycal's idle current, and
    # in the receive deck ytrim's static current, from their own transients
    window = (starts[1], starts[first + len(bench.PATTERN)])
    currents = {name: -measure.average(time, data[f"i(vvdd{name})"], *window, name=f"vdd{name}")
                for name in supplies}
    for name, current in currents.items():
        print(f"i_vdd{name}_na = {current * 1e9:.3f}")
    cut = sum(currents.values())
    if not options.whole:
        held = bench.ytrim_static_current(setup, code)
        print(f"i_ytrim_na = {held * 1e9:.3f}")
        cut += held
    idle = bench.ycal_idle_current(setup)
    print(f"i_ycal_na = {idle * 1e9:.3f}")
    print(f"rx_power_vddc_cut_nw = {cut * setup.vdd * 1e9:.3f}")
    print(f"rx_power_nw = {(cut + idle) * setup.vdd * 1e9:.3f}")

    # Receive power in track, once a corner: both rates would give the same
    # figures, so only the run at the positive rate takes them. ycal's
    # switching power comes from its gate-level activity in track, and its
    # leakage is the idle current above.
    if rate_ppm > 0 and not options.whole:
        power = {phase: activity.power_of(activity.dump(phase, setup.workdir), setup.corner,
                                          setup.workdir)
                 for phase in activity.PHASES}
        track = activity.track_currents(power["window"], power["sleep"], idle, setup.vdd)
        for name in ("window", "sleep"):
            print(f"i_ycal_{name}_na = {track[name] * 1e9:.3f}")
        print(f"i_ycal_track_na = {track['held'] * 1e9:.3f}")
        print(f"rx_power_track_nw = {(cut + track['held']) * setup.vdd * 1e9:.3f}")
        print(f"rx_power_track_step_nw = {(cut + track['single']) * setup.vdd * 1e9:.3f}")


if __name__ == "__main__":
    main()
