# ==============================================================================
# ycal_leakage.py  ycal's vddc current in reset at the bench's corner
# ==============================================================================

import os
from pathlib import Path

from yamgate import bench, sim


def main():
    # a deck's post script gets no header file, so the corner's model lines
    # are written here as the sign-off writes them
    corner = os.environ["SIGNOFF_CORNER"]
    header, values = sim.corner_header(corner, vdd=float(os.environ["SIGNOFF_VDD"]),
                                       temp=float(os.environ["SIGNOFF_TEMP"]))
    setup = bench.Setup(header=header, netlist="", workdir=Path(os.environ["SIGNOFF_DIR"]),
                        vdd=float(values["vdd"]), corner=corner)
    print(f"ycal_na = {bench.ycal_idle_current(setup) * 1e9:.3f}")


if __name__ == "__main__":
    main()
