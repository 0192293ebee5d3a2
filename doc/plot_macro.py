# ==============================================================================
# plot_macro.py  Waveform plot of one macro bench run
# ==============================================================================
"""Plots din, ddin_b, rx_clk and rx_data from a macro bench raw file.

python3 doc/plot_macro.py RAW PNG TITLE
"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from yamgate import sim  # noqa: E402

SIGNALS = [("v(din)", "din"), ("v(x1.ddin_b)", "ddin_b"), ("v(rx_clk)", "rx_clk"),
           ("v(rx_data)", "rx_data")]


def main(raw, png, title):
    data = sim.read_raw(raw)
    time = data["time"] * 1e3
    figure, axes = plt.subplots(len(SIGNALS), 1, figsize=(9, 5.5), sharex=True)
    for axis, (vector, label) in zip(axes, SIGNALS):
        axis.plot(time, data[vector], linewidth=0.7)
        axis.set_ylabel(label)
        axis.set_ylim(-0.1, 1.4)
    axes[-1].set_xlabel("time (ms)")
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(png, dpi=80)


if __name__ == "__main__":
    main(*sys.argv[1:4])
