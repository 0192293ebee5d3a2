# ==============================================================================
# model_fit.py  Model parameter files of the three corners
# ==============================================================================
"""Characterises the extracted core at each locked corner, with the drift
terms of the drift bench (benches/drift_terms.py), and writes
model/fit/CORNER.txt:

    python3 -m benches.model_fit [-j JOBS]
"""

import argparse
import sys
from concurrent.futures import ProcessPoolExecutor

from yamgate import bench, characterise, model, sim

CORNERS = ("tt", "slow", "fast")
FITS = sim.ROOT / "model" / "fit"
WORK = sim.ROOT / "build" / "model_fit"
EXTRACTED = sim.ROOT / "build" / "extracted" / "ycore.spice"
GENERATOR = "make model-fit (python3 -m benches.model_fit) on the extracted ycore"


def fit_corner(corner):
    header, table = sim.corner_header(corner)
    netlist = (sim.cells(*(leaf for leaf in bench.LEAVES if leaf != "ycore"), stdcells=True)
               + f".include {EXTRACTED}\n")
    setup = bench.Setup(header=header, netlist=netlist, workdir=WORK / corner,
                        vdd=float(table["vdd"]), corner=corner)
    log = lambda text: print(f"{corner}: {text}", file=sys.stderr)
    fit = characterise.characterise(setup, log)
    # the drift terms from the runs of the drift bench, at the corner's own
    # temperature and supply
    drift = characterise.drift_runs(setup, float(table["temp"]), log)
    fit = characterise.with_drift(fit, drift)
    model.write_fit(fit, FITS / f"{corner}.txt", f"{GENERATOR} at corner {corner}")
    return corner, fit.frequency(bench.RESET_CODE), drift


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", "--jobs", type=int, default=1)
    jobs = parser.parse_args().jobs
    if not EXTRACTED.is_file():
        raise SystemExit(f"{EXTRACTED} is missing: run make layout and signoff extract first")
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        for corner, frequency, drift in pool.map(fit_corner, CORNERS):
            print(f"{corner}: model at code {bench.RESET_CODE} runs at {frequency:.2f} Hz; "
                  f"at code {drift['code']} {drift['temp_pct_per_10k']:+.4f}% per 10 K, "
                  f"{drift['supply_pct_per_10mv']:+.4f}% per 10 mV")


if __name__ == "__main__":
    main()
