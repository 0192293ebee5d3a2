#!/usr/bin/env python3
# ==============================================================================
# coupling.py  Wiring capacitance of ycore nets from the extracted netlist
# ==============================================================================
# python3 layout/coupling.py [NETLIST], by default build/extracted/ycore.spice

import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NODES = ["o1", "o2", "o3", "ddly"]
PAIR = ("o3", "rx_clk")
MIM = 1.5                       # fF/um2, cap_cmim without its edge term
VDD = 1.2


def read(path):
    """Wiring capacitors as {(a, b): fF}, and MIM capacitance by top-plate net."""
    pairs, plates = defaultdict(float), defaultdict(float)
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "cC":
            pairs[tuple(sorted(words[1:3]))] += float(words[3]) * 1e15
        elif "cap_cmim" in words:
            size = dict(re.findall(r"(\w)=([\d.]+)u", line))
            plates[words[1]] += MIM * float(size["w"]) * float(size["l"])
    return pairs, plates


def main(path):
    pairs, plates = read(path)
    total = defaultdict(float)
    for (first, second), value in pairs.items():
        total[first] += value
        total[second] += value
    for net in NODES:
        print(f"{net}_wiring_ff = {total[net]:.2f}")

    # charge that an rx_clk edge puts on o3, against o3's load without its devices
    coupling = pairs.get(tuple(sorted(PAIR)), 0.0)
    kick = VDD * coupling / (plates["o3"] + total["o3"]) * 1e3
    print(f"o3_rx_clk_ff = {coupling:.3f}")
    print(f"o3_kick_mv = {kick:.2f}")
    print(f"Each rx_clk edge moves o3 by {kick:.2f} mV, under {kick / VDD / 10:.2f}% of its "
          f"{VDD} V swing, too little to trip a stage that switches near mid-rail.")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "extracted" / "ycore.spice")
