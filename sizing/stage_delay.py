# ==============================================================================
# stage_delay.py  Ring stage delay tables from ngspice
# ==============================================================================
"""Writes sizing/tables/stage_delay_<corner>.csv: ring period and stage delay
against the mirror input current iin (charge current 2 iin).

Run from the project root: python3 -m sizing.stage_delay [corner ...]
"""

import csv
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from yamgate import measure, sim

TABLES = Path(__file__).resolve().parent / "tables"
WORK = sim.ROOT / "build" / "ycore" / "stage_delay"
STAGE = sim.ROOT / "spice" / "ystage.spice"
MIRROR = sim.ROOT / "spice" / "ymirror.spice"
SQUARE = sim.ROOT / "spice" / "ysquare.spice"

CURRENTS_A = [3e-9, 4.5e-9, 6.5e-9, 9e-9, 13e-9, 19e-9, 27e-9]
CAP_SIDES_UM = [14.0, 18.0, 22.0]
SUPPLY_POINTS_V = [1.08, 1.2, 1.32]
NOMINAL_CURRENT_A = 9e-9
PERIODS = 4
WORKERS = 2

# Longer steps run into the square-up edges and stall the solver.
MAX_STEP_S = 0.2e-6

CAP_LINE = re.compile(r"^(XC1\s+out\s+vss\s+cap_cmim\s+)w=\S+\s+l=\S+", re.MULTILINE)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def stage_with_cap(side_um):
    """The ystage netlist with its load cap replaced by a square of this side."""
    text = STAGE.read_text()
    text, count = CAP_LINE.subn(rf"\g<1>w={side_um:.2f}u  l={side_um:.2f}u", text)
    if count != 1:
        raise RuntimeError(f"{STAGE}: load cap line not found")
    return text.replace(".subckt ystage ", ".subckt ystage_sweep ").replace(
        ".ends ystage", ".ends ystage_sweep")


def deck(corner, current, side_um, vdd, raw):
    header, values = sim.corner_header(corner, vdd=vdd)
    supply = float(values["vdd"])
    period_guess = 6 * 0.5e-12 * supply / 2 / (2 * current) * (side_um / 18.0) ** 2
    stop = 2e-6 + (PERIODS + 2.5) * period_guess * 1.8
    return f"""ring of three ystage at iin = {current * 1e9:.1f} nA
{header}
{stage_with_cap(side_um)}
.include {MIRROR}
.include {SQUARE}

* supplies, the ring's own ammeter
Vdd    vdd   0  {supply}
Vbias  vdb   0  {supply}

* mirror fed from a bench current into the DAC output capacitance, pd low
Iin    vdb   iin  {current:.4e}
Cdac   iin   0    1p
Vmode  low   0    0
Xbias  iin   low  vbn  vbp  vbn3  vbp3  vdb  0  ymirror

* held until 2 us, then released
Vgate  gsrc  0  pwl(0 0 2u 0 2.01u {supply})
Rgate  gsrc  gate  10k
Vgb    gbsrc 0  pwl(0 {supply} 2u {supply} 2.01u 0)
Rgb    gbsrc gate_b  10k

X1  o3  o1  gate  0       gate  vbn  vbp  vdd  0  ystage_sweep
X2  o1  o2  vdd   gate_b  vdd   vbn  vbp  vdd  0  ystage_sweep
X3  o2  o3  gate  0       vdd   vbn  vbp  vdd  0  ystage_sweep

* clock square-up and wire loads as in ycore
Xclk   o3  clk  low  vbn  vbp  vdd  0  ysquare
Cclk   clk  0  7f
XCo1   o1  0  cparasitic  c=2f
XCo2   o2  0  cparasitic  c=2f
XCo3   o3  0  cparasitic  c=2f

.options reltol=1e-4 method=gear
.control
save v(o1) v(o2) v(o3) i(vdd)
tran 20n {stop:.6g} 0 {min(period_guess / 400, MAX_STEP_S):.4g}
write {raw} v(o1) v(o2) v(o3) i(vdd)
.endc
.end
"""


def point(corner, current, side_um, vdd):
    supply = vdd or float(sim.corners()[corner]["vdd"])
    name = f"{corner}_{current * 1e9:.0f}n_{side_um:.0f}u_{supply * 100:.0f}"
    workdir = WORK / corner
    raw = workdir / f"{name}.raw"
    sim.run(deck(corner, current, side_um, supply, raw), workdir, name=name)
    data = sim.read_raw(raw)
    time = data["time"]
    half = supply / 2
    rises = measure.crossings(time, data["v(o3)"], half, "rise", "o3")
    if rises.size < PERIODS + 2:
        raise RuntimeError(f"{name}: ring made {rises.size} rising edges")
    frequency = measure.frequency(rises, PERIODS)
    start, stop = rises[-1 - PERIODS], rises[-1]
    falls_o1 = measure.crossings(time, data["v(o1)"], half, "fall", "o1")
    rises_o2 = measure.crossings(time, data["v(o2)"], half, "rise", "o2")
    chosen = falls_o1[(falls_o1 > start) & (falls_o1 < stop)]
    delays = [rises_o2[rises_o2 > moment][0] - moment for moment in chosen
              if np.any(rises_o2 > moment)]
    supply_current = -measure.average(time, data["i(vdd)"], start, stop, "i(vdd)")
    return dict(corner=corner, vdd_v=supply, current_a=current, cap_side_um=side_um,
                period_s=1 / frequency, delay_s=float(np.mean(delays)),
                supply_a=supply_current)


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def plan(corner):
    points = [(corner, current, side, None) for side in CAP_SIDES_UM for current in CURRENTS_A]
    if corner == "tt":
        points += [(corner, NOMINAL_CURRENT_A, 18.0, vdd) for vdd in SUPPLY_POINTS_V
                   if vdd != 1.2]
    return points


def write(corner, rows):
    path = TABLES / f"stage_delay_{corner}.csv"
    columns = ["vdd_v", "current_a", "cap_side_um", "period_s", "delay_s", "supply_a"]
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by sizing/stage_delay.py at corner {corner}; "
                     f"ring of three ystage on ymirror, current_a is iin\n")
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in sorted(rows, key=lambda r: (r["vdd_v"], r["cap_side_um"], r["current_a"])):
            writer.writerow([f"{row['vdd_v']:.3f}", f"{row['current_a']:.4e}",
                             f"{row['cap_side_um']:.2f}", f"{row['period_s']:.6e}",
                             f"{row['delay_s']:.6e}", f"{row['supply_a']:.4e}"])
    return path


def load(corner):
    path = TABLES / f"stage_delay_{corner}.csv"
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    return [{key: float(value) for key, value in row.items()} for row in csv.DictReader(lines)]


if __name__ == "__main__":
    chosen = sys.argv[1:] or list(sim.corners())
    with ThreadPoolExecutor(WORKERS) as pool:
        for corner in chosen:
            rows = list(pool.map(lambda args: point(*args), plan(corner)))
            print(write(corner, rows))
