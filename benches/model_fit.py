# ==============================================================================
# model_fit.py  Model parameter files of the three corners
# ==============================================================================
"""Characterises the extracted core at each locked corner and writes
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
    model.write_fit(fit, FITS / f"{corner}.txt", f"{GENERATOR} at corner {corner}")
    return corner, fit.frequency(bench.RESET_CODE)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", "--jobs", type=int, default=1)
    jobs = parser.parse_args().jobs
    if not EXTRACTED.is_file():
        raise SystemExit(f"{EXTRACTED} is missing: run make layout and signoff extract first")
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        for corner, frequency in pool.map(fit_corner, CORNERS):
            print(f"{corner}: model at code {bench.RESET_CODE} runs at {frequency:.2f} Hz")


if __name__ == "__main__":
    main()
