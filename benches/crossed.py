# ==============================================================================
# crossed.py  Free-running range at crossed process and supply corners
# ==============================================================================
"""Runs the free-running frequency of the trim search at one code, at a locked
corner with its supply replaced, for example slow silicon at 1.32 V:

    python3 -m benches.crossed slow 1.32 255

These crossings are allowed by the specification's ranges but are not locked
corners, so the run stays outside the sign-off.
"""

import sys

from yamgate import bench, sim


def main(corner, vdd, code):
    setup = bench.Setup.from_environment(
        corner, workdir=sim.ROOT / "build" / "crossed" / f"{corner}_{vdd}_{code}", vdd=vdd)
    setup.workdir.mkdir(parents=True, exist_ok=True)
    frequency = bench.ring_frequency(setup, code, log=lambda text: None)
    print(f"freq_code{code}_hz = {frequency:.2f}")


if __name__ == "__main__":
    main(sys.argv[1], float(sys.argv[2]), int(sys.argv[3]))
