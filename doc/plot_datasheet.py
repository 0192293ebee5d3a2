# ==============================================================================
# plot_datasheet.py  Datasheet plots from a sign-off run's benches
# ==============================================================================
"""Draws the datasheet's curves from the run folders that `signoff run
signoff/yamgate.toml` leaves:

    python3 doc/plot_datasheet.py [RUNS]

RUNS defaults to build/signoff/yamgate/spec. The release deck writes no
waveforms in the sign-off, so it is run here once more at each corner, with the
extracted core, and its waveforms written. The plots go to doc/img/.
"""

import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import matplotlib

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from benches import crossed  # noqa: E402
from yamgate import measure, sim  # noqa: E402

IMAGES = sim.ROOT / "doc" / "img"
CORNERS = ("tt", "slow", "fast")
FREQUENCY = re.compile(r"^freq_code(\d+)_hz\s*=\s*(\S+)", re.MULTILINE)
TARGET_HZ = 10e3
BIT_S = 100e-6


def ring_curve(log):
    """Codes and frequencies that one ring deck printed."""
    found = sorted((int(code), float(value)) for code, value in FREQUENCY.findall(log.read_text()))
    if len(found) < 2:
        raise SystemExit(f"{log}: fewer than two frequencies")
    return np.array(found).T


# ------------------------------------------------------------------------------
# Frequency against code
# ------------------------------------------------------------------------------

def plot_frequency(runs):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        codes, frequency = ring_curve(runs / "ring" / corner / "run.log")
        axis.plot(codes, frequency / 1e3, marker=".", linewidth=0.8, label=corner)
    axis.axhspan(9, 11, color="0.9", label="9 to 11 kHz")
    axis.axhline(TARGET_HZ / 1e3, color="0.5", linewidth=0.6)
    axis.set_xlabel("code")
    axis.set_ylabel("free-running frequency (kHz)")
    axis.set_xlim(0, 255)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(IMAGES / "freq_code.png", dpi=80)


# ------------------------------------------------------------------------------
# First sampling edge after a transition
# ------------------------------------------------------------------------------

def plot_first_edge(runs):
    data = sim.read_raw(runs / "edge" / "tt" / "edge.raw")
    time = data["time"]
    vdd = float(np.max(data["v(din)"]))
    falls = measure.crossings(time, data["v(ddin_b)"], vdd / 2, "fall", "ddin_b")
    rises = measure.crossings(time, data["v(ddin_b)"], vdd / 2, "rise", "ddin_b")
    edges, centres = measure.bit_centres(np.concatenate([falls, rises]), BIT_S)
    edge = falls[falls > 150e-6][0]
    centre = centres[np.argmin(np.abs(edges - edge))]
    start = edge - 20e-6
    stop = start + 2.2 * BIT_S
    shown = (time >= start) & (time <= stop)
    signals = [("v(din)", "din"), ("v(ddin_b)", "ddin_b"), ("v(xcore.gate)", "gate"),
               ("v(rx_clk)", "rx_clk")]
    figure, axes = plt.subplots(len(signals), 1, figsize=(6, 4.2), sharex=True)
    for axis, (vector, label) in zip(axes, signals):
        axis.plot((time[shown] - start) * 1e6, data[vector][shown], linewidth=0.8)
        axis.axvline((centre - start) * 1e6, color="0.6", linewidth=0.6, linestyle="--")
        axis.set_ylabel(label, fontsize=8)
        axis.set_ylim(-0.1, 1.1 * vdd)
    axes[-1].set_xlabel("time (us); dashed: centre of the delayed bit")
    figure.tight_layout()
    figure.savefig(IMAGES / "first_edge.png", dpi=80)


# ------------------------------------------------------------------------------
# Power-down release
# ------------------------------------------------------------------------------

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def spice_value(text, params):
    """A number with a SPICE scale letter, or a {braced} sum of such numbers and
    parameters, as the release deck writes its stop time."""
    total = 0.0
    for term in text.strip("{}").split("+"):
        term = term.strip()
        if term in params:
            total += params[term]
            continue
        match = re.fullmatch(r"([0-9.eE+-]+)([fpnumk]?)", term)
        if not match:
            raise ValueError(f"cannot read {text!r}")
        total += float(match.group(1)) * SCALE.get(match.group(2), 1.0)
    return total


def release_waveforms(corner):
    """The release deck at a corner, its DAC current and rx_clk written out.

    The deck's .tran line becomes a tran command in a control block, because
    ngspice in batch mode would run a dot analysis a second time after it.
    """
    work = sim.ROOT / "build" / "plots" / f"pdrel_{corner}"
    raw = work / "pdrel.raw"
    lines = (sim.ROOT / "benches" / "pdrel.sp").read_text().splitlines()
    params = {}
    for line in lines:
        match = re.match(r"\.param\s+(\w+)=(.+?)\s*$", line)
        if match:
            params[match.group(1)] = spice_value(match.group(2), params)
    analysis = next(line for line in lines if line.startswith(".tran"))
    step, stop, _, cap = re.match(r"\.tran\s+(\S+)\s+(\{[^}]*\}|\S+)\s+(\S+)\s+(\S+)",
                                  analysis).groups()
    header, _ = sim.corner_header(corner)
    body = "\n".join(line for line in lines[1:] if line.strip() != ".end" and line != analysis)
    deck = (f"{lines[0]}\n{header}{crossed.netlist()}{body}\n.control\n"
            f"tran {step} {spice_value(stop, params):.6g} 0 {cap}\n"
            f"write {raw} i(vout) v(rx_clk)\n.endc\n.end\n")
    sim.run(deck, work, name="pdrel", timeout=3600)
    return sim.read_raw(raw)


def plot_release(runs):
    figure, axes = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    with ProcessPoolExecutor(max_workers=len(CORNERS)) as pool:
        waveforms = dict(zip(CORNERS, pool.map(release_waveforms, CORNERS)))
    for corner in CORNERS:
        data = waveforms[corner]
        time = data["time"] * 1e6
        current = data["i(vout)"]
        # settled as the deck takes it, 0.8 ms after the release
        settled = np.interp(0.9e-3, data["time"], current)
        axes[0].plot(time, 100 * current / settled, linewidth=0.8, label=corner)
        axes[1].plot(time, data["v(rx_clk)"], linewidth=0.5, label=corner)
    axes[0].axvline(300, color="0.6", linewidth=0.6, linestyle="--")
    axes[0].set_ylabel("DAC current\n(% of settled)", fontsize=8)
    axes[0].set_ylim(0, 150)
    axes[0].legend(fontsize=8)
    axes[1].set_ylabel("rx_clk (V)", fontsize=8)
    axes[1].set_xlabel("time (us); pd falls at 100 us, dashed: 200 us after release")
    axes[1].set_xlim(0, 800)
    figure.tight_layout()
    figure.savefig(IMAGES / "pd_release.png", dpi=80)


# ------------------------------------------------------------------------------
# Error in track over the temperature ramp
# ------------------------------------------------------------------------------

def ramp_trace(log):
    """Time, temperature, code and error in percent from the track bench's
    trace lines of one fit."""
    rows = []
    for line in log.read_text().splitlines():
        fields = line.split()
        if fields[:1] != ["trace"]:
            continue
        if len(fields) != 5:
            raise SystemExit(f"{log}: cannot read '{line}'")
        rows.append([float(field) for field in fields[1:]])
    if len(rows) < 2:
        raise SystemExit(f"{log}: fewer than two trace lines")
    return np.array(rows).T


def plot_track(runs):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        _, temperature, _, error = ramp_trace(runs / "track" / "tt" / f"track_tb_{corner}.log")
        axis.plot(temperature, error, linewidth=0.8, label=f"{corner} fit")
    axis.axhspan(-1.2, 1.2, color="0.93", label="+-1.2%")
    axis.set_xlabel("temperature (C), ramp at 1 K/s")
    axis.set_ylabel("free-running error (%)")
    axis.set_xlim(0, 70)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(IMAGES / "track_ramp.png", dpi=80)


def main():
    runs = Path(sys.argv[1]) if len(sys.argv) > 1 else sim.ROOT / "build/signoff/yamgate/spec"
    IMAGES.mkdir(parents=True, exist_ok=True)
    plot_frequency(runs)
    plot_first_edge(runs)
    plot_release(runs)
    plot_track(runs)


if __name__ == "__main__":
    main()
