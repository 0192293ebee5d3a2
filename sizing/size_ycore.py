# ==============================================================================
# size_ycore.py  First-cut sizes of the timing core
# ==============================================================================
"""Turns the gm/ID and stage-delay tables into the ycore sizes, prints them and
writes sizing/tables/ycore_sizes.csv.

Run from the project root: python3 -m sizing.size_ycore
"""

import math
from pathlib import Path

import numpy as np

from sizing import gmid, stage_delay
from yamgate import sim

TABLES = Path(__file__).resolve().parent / "tables"

# ------------------------------------------------------------------------------
# Targets
# ------------------------------------------------------------------------------
TARGET_HZ = 10e3
UNIT_A = 41e-12
OFFSET_UNITS = 130
RESET_CODE = 109
FAST_FACTOR = 1.47 * 1.14           # reference current at fast, 70 C
BOLTZMANN_V_PER_K = 8.617e-5
FINGER_CHOICES_UM = [2.0, 1.0, 0.5]
FINGER_L_UM = 10.0
SATURATION_UT = 3.0
LEG_STACK = 4
DELAY_RATIO = 3
LIMIT_STEP = 10
LIMIT_L_UM = 0.5
MIRROR_BUDGET_A = 9e-9
CMIM_F_PER_UM2 = 1.5e-15
CMIM_F_PER_UM = 40e-18


def cap_of(side_um):
    return CMIM_F_PER_UM2 * side_um ** 2 + CMIM_F_PER_UM * 4 * side_um


def iin_at(code, factor=1.0):
    return (OFFSET_UNITS + code) * UNIT_A * factor


# ------------------------------------------------------------------------------
# Mirror finger
# ------------------------------------------------------------------------------

def mirror_finger():
    """Widest finger whose diode stays about 3 U_T in saturation at fast, code 0."""
    fast = gmid.load("fast")
    thermal = BOLTZMANN_V_PER_K * (273.15 + 70)
    current = iin_at(0, FAST_FACTOR)
    for width in FINGER_CHOICES_UM:
        vgs = gmid.vgs_at(fast, "nmos", FINGER_L_UM, current / width)
        if vgs >= SATURATION_UT * thermal:
            return width, vgs, thermal
    return FINGER_CHOICES_UM[-1], vgs, thermal


# ------------------------------------------------------------------------------
# Load cap
# ------------------------------------------------------------------------------

def period_at(rows, iin, side_um, vdd):
    chosen = [row for row in rows if row["cap_side_um"] == side_um
              and abs(row["vdd_v"] - vdd) < 1e-6]
    chosen.sort(key=lambda row: row["current_a"])
    currents = np.array([row["current_a"] for row in chosen])
    periods = np.array([row["period_s"] for row in chosen])
    return float(np.exp(np.interp(np.log(iin), np.log(currents), np.log(periods))))


def cap_side(rows, iin, vdd):
    """Square cap side whose ring period at iin is 1/TARGET_HZ."""
    sides = sorted({row["cap_side_um"] for row in rows if abs(row["vdd_v"] - vdd) < 1e-6})
    caps = np.array([cap_of(side) for side in sides])
    periods = np.array([period_at(rows, iin, side, vdd) for side in sides])
    slope, offset = np.polyfit(caps, periods, 1)
    needed = (1 / TARGET_HZ - offset) / slope
    side = (-4 * CMIM_F_PER_UM + math.sqrt((4 * CMIM_F_PER_UM) ** 2
                                           + 4 * CMIM_F_PER_UM2 * needed)) / (2 * CMIM_F_PER_UM2)
    return side, needed, offset / slope


def frequency_at(rows, iin, cap, vdd):
    sides = sorted({row["cap_side_um"] for row in rows if abs(row["vdd_v"] - vdd) < 1e-6})
    caps = np.array([cap_of(side) for side in sides])
    periods = np.array([period_at(rows, iin, side, vdd) for side in sides])
    slope, offset = np.polyfit(caps, periods, 1)
    return 1 / (slope * cap + offset)


def exponent(rows, side_um, vdd, low, high):
    """d ln f / d ln iin between two currents."""
    return -(math.log(period_at(rows, high, side_um, vdd) / period_at(rows, low, side_um, vdd))
             / math.log(high / low))


# ------------------------------------------------------------------------------
# Square-up limits
# ------------------------------------------------------------------------------

def limit_width(finger_um):
    """Stage 2 pull-down width at LIMIT_L_UM for LIMIT_STEP times stage 1."""
    table = gmid.load("tt")
    iin = iin_at(RESET_CODE)
    vbn = gmid.vgs_at(table, "nmos", FINGER_L_UM, iin / finger_um)
    data = table[("nmos", LIMIT_L_UM)]
    density = float(np.exp(np.interp(vbn, data[:, 0], np.log(data[:, 1]))))
    first = iin / 2
    return vbn, first, LIMIT_STEP * first / density


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def main():
    finger, vgs_fast, thermal = mirror_finger()
    rows = {corner: stage_delay.load(corner) for corner in ("tt", "slow", "fast")}
    nominal_iin = iin_at(RESET_CODE)
    side, cap, parasitic = cap_side(rows["tt"], nominal_iin, 1.2)
    drawn = round(side, 1)
    vbn, first_limit, second = limit_width(finger)
    legs = 3 * nominal_iin / LEG_STACK

    sizes = [
        ("mirror finger W", finger, "um", f"diode {vgs_fast * 1e3:.0f} mV at fast code 0, "
                                          f"3 U_T = {SATURATION_UT * thermal * 1e3:.0f} mV"),
        ("mirror finger L", FINGER_L_UM, "um", "all starving and mirror devices"),
        ("ring starving fingers", 2, "", "2 iin a stage"),
        ("delay diode stack", LEG_STACK * DELAY_RATIO, "fingers", "x3 density on vbn3, vbp3"),
        ("leg stack", LEG_STACK, "fingers", f"three legs, {legs * 1e9:.1f} nA at code "
                                            f"{RESET_CODE} (budget {MIRROR_BUDGET_A * 1e9:.0f})"),
        ("load cap needed", cap * 1e15, "fF", f"ring parasitic {parasitic * 1e15:.0f} fF"),
        ("load cap side", side, "um", f"drawn {drawn} um, {cap_of(drawn) * 1e15:.0f} fF"),
        ("square-up stage 1", first_limit * 1e9, "nA", "one finger at twice the length"),
        ("square-up stage 2 W", second, "um", f"L = {LIMIT_L_UM} um, vbn = {vbn * 1e3:.0f} mV"),
    ]
    print(f"{'size':24s} {'value':>10s}  {'unit':8s} note")
    for name, value, unit, note in sizes:
        print(f"{name:24s} {value:10.3f}  {unit:8s} {note}")

    # code ends with the drawn cap, at the nominal unit current
    print()
    for corner in ("tt", "slow", "fast"):
        vdd = float(sim.corners()[corner]["vdd"])
        frequencies = [frequency_at(rows[corner], iin_at(code), cap_of(drawn), vdd)
                       for code in (0, RESET_CODE, 255)]
        power = exponent(rows[corner], 18.0, vdd, iin_at(0), iin_at(1) * 1.05)
        print(f"{corner:5s} f(0) {frequencies[0]:8.0f} Hz  f({RESET_CODE}) {frequencies[1]:8.0f} Hz"
              f"  f(255) {frequencies[2]:8.0f} Hz  d ln f / d ln I at code 0: {power:.3f}")

    supply = sorted({row["vdd_v"] for row in rows["tt"]})
    print("\nsupply sensitivity at tt, iin = 9 nA, cap side 18 um")
    reference = period_at(rows["tt"], 9e-9, 18.0, 1.2)
    for vdd in supply:
        chosen = [row for row in rows["tt"] if row["vdd_v"] == vdd and row["cap_side_um"] == 18.0
                  and abs(row["current_a"] - 9e-9) < 1e-12]
        if chosen:
            period = chosen[0]["period_s"]
            print(f"  {vdd:.2f} V  {1 / period:8.0f} Hz  {100 * (reference / period - 1):+6.2f} %")

    path = TABLES / "ycore_sizes.csv"
    with open(path, "w") as handle:
        handle.write("# generated by sizing/size_ycore.py\n")
        handle.write("size,value,unit,note\n")
        for name, value, unit, note in sizes:
            handle.write(f"{name},{value:.4g},{unit},\"{note}\"\n")
    print(f"\n{path}")


if __name__ == "__main__":
    main()
