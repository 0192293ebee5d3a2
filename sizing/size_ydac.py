# ==============================================================================
# size_ydac.py  Sizes of the current-steering DAC
# ==============================================================================
"""Prints the ydac sizes and writes sizing/tables/ydac_unit.csv and ydac_master.csv.

Run from the project root: python3 -m sizing.size_ydac
"""

import math
import re
import sys

import numpy as np

from sizing import gmid
from yamgate import sim

WORK = sim.ROOT / "build" / "ydac" / "sizing"
NETLIST = sim.ROOT / "spice" / "ydac.spice"

# ------------------------------------------------------------------------------
# Targets
# ------------------------------------------------------------------------------
OFFSET_UNITS = 130
RESET_CODE = 109
IOUT_RESET_A = 9.0e-9
MASTER_A = 20e-9
A_VT_PMOS = 2.2e-3           # V um
SIGMA_W_UM = 0.004
SIGMA_UNIT_MAX = 0.021       # 3 sigma at the 127 to 128 carry below 1 LSB
CARRY_SIGMAS = 3.3           # 3 sigma and the error of a 400-instance estimate
OFF_FRACTION_MAX = 0.05      # unit current at zero gate voltage, fast corner
SWITCH_W_UM, SWITCH_L_UM = 0.15, 0.50
COPY_FINGER = (0.30, 10.0)   # one finger of the yref NMOS diode, stacked twice
MASTER_LENGTHS_UM = (1.0, 2.0, 4.0, 10.0)
RATIO_SPREAD_MAX = 0.02
RELEASE_FACTOR = 9
RELEASE_L_UM = 1.0
MISMATCH_UNITS = 200
UNIT_CANDIDATES = ((0.30, 40.0), (0.35, 40.0), (0.40, 40.0), (0.50, 40.0))


def unit_current(corner_scale=1.0):
    return IOUT_RESET_A / (OFFSET_UNITS + RESET_CODE) * corner_scale


# ------------------------------------------------------------------------------
# Single-device runs
# ------------------------------------------------------------------------------

def pmos_currents(corner, width, length, vsg_values, fingers=1, mismatch=False, seed=1,
                  count=1):
    """Drain currents of count PMOS instances (drain at 0.3 V) at each gate voltage."""
    header, values = sim.corner_header(corner, mismatch=mismatch, seed=seed)
    vdd = values["vdd"]
    lines = []
    for index in range(count):
        lines.append(f"Vd{index} d{index} 0 0.3")
        lines.append(f"XM{index} d{index} g vdd vdd sg13_lv_pmos w={width * fingers:.3f}u "
                     f"l={length}u ng={fingers}")
    control = []
    for step, vsg in enumerate(vsg_values):
        control.append(f"alter vg dc = {vdd - vsg}")
        control.append("op")
        control += [f"echo i_{step}_{index} = $&i(vd{index})" for index in range(count)]
    deck = (f"pmos currents\n{header}\nVdd vdd 0 {vdd}\nVg g 0 {vdd}\n" + "\n".join(lines)
            + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n")
    found, _ = sim.run(deck, WORK, name=f"pmos_{corner}_{length}_{seed}")
    return np.array([[abs(found[f"i_{step}_{index}"]) for index in range(count)]
                     for step in range(len(vsg_values))])


def vsg_for(corner, width, length, current, fingers=1):
    grid = np.linspace(0.0, 0.45, 46)
    currents = pmos_currents(corner, width, length, grid, fingers)[:, 0]
    return float(np.interp(np.log(current), np.log(currents), grid)), grid, currents


# ------------------------------------------------------------------------------
# Unit
# ------------------------------------------------------------------------------

def unit_sigma(width, length, vsg):
    """Relative sigma of single-finger units, one draw per instance, two seeds."""
    sigmas = []
    for seed in (1, 2):
        draw = pmos_currents("tt", width, length, np.array([vsg]), mismatch=True, seed=seed,
                             count=MISMATCH_UNITS)[0]
        sigmas.append(np.std(draw) / np.mean(draw))
    return float(np.mean(sigmas))


def size_unit():
    # DAC current at the corners against tt, from the pdrel bench
    scale = {"tt": 1.0, "slow": 0.74, "fast": 1.39}
    vsg_tt, grid, currents = vsg_for("tt", 0.3, 40.0, unit_current())
    gm_id = float(np.interp(vsg_tt, grid[1:], np.diff(np.log(currents)) / np.diff(grid)))

    # Off current per square at fast sets the largest W/L of a unit.
    off = pmos_currents("fast", 1.0, 10.0, [0.0])[0, 0] * 10.0
    ratio_max = OFF_FRACTION_MAX * unit_current(scale["fast"]) / off

    # At the 127 to 128 carry 255 units meet, and each of the eight bit
    # instances adds one width draw of SIGMA_W_UM / width units.
    carry_max = SIGMA_UNIT_MAX * math.sqrt(255)
    print(f"unit current             {unit_current() * 1e12:.1f} pA at tt "
          f"({IOUT_RESET_A * 1e9:.1f} nA at code {RESET_CODE})")
    print(f"unit gm/ID               {gm_id:.1f} /V at |Vgs| {vsg_tt:.3f} V")
    print(f"unit W/L                 <= {ratio_max:.4f} (off current {off * 1e12:.1f} pA per "
          f"square at fast)")
    print(f"carry budget             3 sigma below 1 LSB, sigma {carry_max:.3f} LSB; sized "
          f"for {CARRY_SIGMAS} sigma")
    print("\nunit_w_um  unit_l_um  area_um2  sigma_%  sigma_vt_%  carry_lsb")
    rows = []
    for width, length in UNIT_CANDIDATES:
        if width / length > ratio_max:
            continue
        vsg = vsg_for("tt", width, length, unit_current())[0]
        sigma = unit_sigma(width, length, vsg)
        sigma_vt = math.sqrt(max(sigma ** 2 - (SIGMA_W_UM / width) ** 2, 0.0))
        carry = math.sqrt(255 * sigma_vt ** 2 + 8 * (SIGMA_W_UM / width) ** 2)
        rows.append((width, length, vsg, sigma, sigma_vt, carry))
        print(f"{width:9.2f}  {length:9.0f}  {width * length:8.1f}  {sigma * 100:7.2f}  "
              f"{sigma_vt * 100:10.2f}  {carry:9.3f}")
    width, length, vsg, sigma, sigma_vt, carry = next(row for row in rows
                                                      if CARRY_SIGMAS * row[5] <= 1.0)
    print(f"unit                     {width} / {length:.0f} um, {width * length:.1f} um2, "
          f"3 sigma at the carry {3 * carry:.2f} LSB")

    with open(gmid.TABLES / "ydac_unit.csv", "w") as handle:
        handle.write("# generated by sizing/size_ydac.py; unit PMOS candidates at tt\n")
        handle.write("w_um,l_um,area_um2,vsg_v,sigma_pct,sigma_vt_pct,carry_sigma_lsb\n")
        for row in rows:
            handle.write(f"{row[0]},{row[1]:.0f},{row[0] * row[1]:.2f},{row[2]:.4f},"
                         f"{row[3] * 100:.3f},{row[4] * 100:.3f},{row[5]:.4f}\n")
    return width, length, sigma


# ------------------------------------------------------------------------------
# Master
# ------------------------------------------------------------------------------

def mirror_ratio(corner, finger, unit_length, master_length, master_fingers):
    """128 units over the master diode fed with MASTER_A."""
    header, values = sim.corner_header(corner)
    vdd = values["vdd"]
    deck = f"""master ratio
{header}
Vdd   vdd  0   {vdd}
Vam   vdd  sm  0
XMm   vg   vg  sm  vdd  sg13_lv_pmos  w={master_fingers * finger:.2f}u  l={master_length}u  ng={master_fingers}
Im    vg   0   {MASTER_A}
Vau   vdd  su  0
XMu   du   vg  su  vdd  sg13_lv_pmos  w={128 * finger:.2f}u  l={unit_length}u  ng=128
Vdu   du   0   0.2
.control
op
let ratio = i(vau) / i(vam)
echo ratio = $&ratio
.endc
.end
"""
    found, _ = sim.run(deck, WORK, name=f"ratio_{corner}_{master_length}_{master_fingers}")
    return found["ratio"]


def size_master(finger, unit_length):
    target = IOUT_RESET_A / MASTER_A * 128 / (OFFSET_UNITS + RESET_CODE)
    rows = []
    for length in MASTER_LENGTHS_UM:
        guess = max(1, round(MASTER_A / unit_current() * length / unit_length))
        first = mirror_ratio("tt", finger, unit_length, length, guess)
        fingers = max(1, round(guess * first / target))
        ratios = {corner: mirror_ratio(corner, finger, unit_length, length, fingers)
                  for corner in ("tt", "slow", "fast")}
        spread = max(ratios.values()) / min(ratios.values()) - 1
        rows.append((length, fingers, ratios, spread))

    with open(gmid.TABLES / "ydac_master.csv", "w") as handle:
        handle.write("# generated by sizing/size_ydac.py; 128 units over the master at "
                     f"{MASTER_A * 1e9:.0f} nA\n")
        handle.write("l_um,fingers,ratio_tt,ratio_slow,ratio_fast,spread_pct\n")
        for length, fingers, ratios, spread in rows:
            handle.write(f"{length},{fingers},{ratios['tt']:.4f},{ratios['slow']:.4f},"
                         f"{ratios['fast']:.4f},{spread * 100:.2f}\n")

    print("\nmaster_l_um  fingers  ratio_tt  ratio_slow  ratio_fast  spread_%")
    for length, fingers, ratios, spread in rows:
        print(f"{length:11.1f}  {fingers:7d}  {ratios['tt']:8.4f}  {ratios['slow']:10.4f}  "
              f"{ratios['fast']:10.4f}  {spread * 100:8.2f}")
    chosen = next(row for row in rows if row[3] <= RATIO_SPREAD_MAX)
    print(f"master                   {chosen[1]} fingers of {finger} / {chosen[0]} um, the "
          f"shortest L that tracks the units within {RATIO_SPREAD_MAX * 100:.0f}%")
    return chosen[0], chosen[1]


def size_copy():
    header, values = sim.corner_header("tt")
    width, length = COPY_FINGER
    deck = f"""reference copy
{header}
{sim.cells('yref')}
Vdd    vdda  0     {values['vdd']}
Vpd    pd    0     0
Xref   vbnr  pd    vdda  0  yref
Vref   vg    ncp   0
Vg     vg    0     0.95
XMCA   ncp   vbnr  ncm   0  sg13_lv_nmos  w={width}u  l={length}u  ng=1
XMCB   ncm   vbnr  0     0  sg13_lv_nmos  w={width}u  l={length}u  ng=1
.nodeset v(xref.run)={values['vdd']} v(vbnr)=0.2
.control
op
echo icopy = $&i(vref)
.endc
.end
"""
    found, _ = sim.run(deck, WORK, name="copy")
    fingers = round(MASTER_A / found["icopy"])
    print(f"\nreference finger         {found['icopy'] * 1e9:.2f} nA with its drain at the gate line")
    print(f"master copy              {fingers} fingers, {fingers * found['icopy'] * 1e9:.1f} nA")
    return fingers


# ------------------------------------------------------------------------------
# Steering switches
# ------------------------------------------------------------------------------

def check_switches():
    """Switch gate voltage at a unit current, from the gm/ID tables.

    A switch sets the unit drain at about this voltage above its gate, so the
    unit sees the same drain in both states while it clears the iout node by a
    few U_T. The tables are drawn at 1 um of width; the 0.15 um switch sits
    higher, as the operating point below shows (d0 against iout).
    """
    print(f"\nswitches                 {SWITCH_W_UM} / {SWITCH_L_UM} um per unit finger, "
          "out and dump alike")
    for corner, scale in (("tt", 1.0), ("slow", 0.74), ("fast", 1.39)):
        table = gmid.load(corner)
        density = unit_current(scale) / SWITCH_W_UM
        vsg = gmid.vgs_at(table, "pmos", SWITCH_L_UM, density)
        print(f"  {corner:5s}                  |Vgs| {vsg:.3f} V at {density * 1e12:.0f} pA/um")


# ------------------------------------------------------------------------------
# Release branch
# ------------------------------------------------------------------------------

def sink_ratio(corner):
    """One single 10 um NMOS finger over one stacked finger of the yref diode."""
    header, values = sim.corner_header(corner)
    width, length = COPY_FINGER
    deck = f"""sink ratio
{header}
{sim.cells('yref')}
Vdd    vdda  0     {values['vdd']}
Vpd    pd    0     0
Xref   vbnr  pd    vdda  0  yref
Vs     ds    0     0.9
XMS    ds    vbnr  0     0  sg13_lv_nmos  w={width}u  l={length}u  ng=1
Vc     dc    0     0.9
XMCA   dc    vbnr  dcm   0  sg13_lv_nmos  w={width}u  l={length}u  ng=1
XMCB   dcm   vbnr  0     0  sg13_lv_nmos  w={width}u  l={length}u  ng=1
.nodeset v(xref.run)={values['vdd']} v(vbnr)=0.2
.control
op
let ratio = i(vs) / i(vc)
echo ratio = $&ratio
.endc
.end
"""
    found, _ = sim.run(deck, WORK, name=f"sink_{corner}")
    return found["ratio"]


def size_release(finger, master_length, master_fingers, copy_fingers):
    short = dict(zip(("tt", "slow", "fast"), (None, None, None)))
    base = mirror_ratio("tt", finger, 40.0, master_length, master_fingers)
    fingers = round(master_fingers * RELEASE_L_UM / master_length)
    for _ in range(3):
        ratio = mirror_ratio("tt", finger, 40.0, RELEASE_L_UM, fingers)
        fingers = max(1, round(fingers * ratio / base))
    for corner in short:
        short[corner] = mirror_ratio(corner, finger, 40.0, RELEASE_L_UM, fingers) / \
            mirror_ratio(corner, finger, 40.0, master_length, master_fingers)
    diode = RELEASE_FACTOR * fingers
    sinks = {corner: sink_ratio(corner) for corner in ("tt", "slow", "fast")}
    sink = round(RELEASE_FACTOR * copy_fingers / sinks["tt"])
    print(f"\nrelease diode            {diode} fingers of {finger} / {RELEASE_L_UM} um "
          f"({RELEASE_FACTOR} x {fingers}), density against the master "
          + " ".join(f"{corner} {1 / value:.3f}" for corner, value in short.items()))
    print(f"release sink             {sink} single fingers of {COPY_FINGER[0]} / "
          f"{COPY_FINGER[1]} um, each " + " ".join(f"{corner} {value:.2f}" for corner, value
                                                in sinks.items())
          + " stacked fingers")
    return diode, sink


# ------------------------------------------------------------------------------
# Gate line and operating point
# ------------------------------------------------------------------------------

def gate_line():
    """Small-signal capacitance of the gate line and the master time constant."""
    probe = NETLIST.read_text().replace(".subckt ydac iout", ".subckt ydacprobe vg iout")
    probe = probe.replace(".ends ydac", ".ends ydacprobe")
    print("\ncorner  line_pF  gm_uS  tau_us  vsg_V  iout_V  d0_V  vs_drop_mV")
    results = {}
    for corner in ("tt", "slow", "fast"):
        header, values = sim.corner_header(corner)
        vdd = values["vdd"]
        frequency = 100e3
        codes = "\n".join(f"Rc{bit} c{bit} {'vdda' if (RESET_CODE >> bit) & 1 else '0'} 2k"
                          for bit in range(8))
        deck = f"""gate line
{header}
{sim.cells('yref')}
{probe}
Vdd    vdda  0     {vdd}
Vpd    pd    0     0
Xref   vbnr  pd    vdda  0  yref
Xdac   vg    iout  c0 c1 c2 c3 c4 c5 c6 c7  vbnr  pd  vdda  0  ydacprobe
Vout   iout  nl    0
XMl    nl    nl    0     0  sg13_lv_nmos  w=2u  l=10u  ng=1
Iac    vg    0     dc 0 ac 1n
{codes}
.nodeset v(xref.run)={vdd} v(vbnr)=0.2
.control
op
echo vg = $&v(vg)
echo vi = $&v(iout)
echo d0 = $&v(xdac.d0)
echo vs = $&v(xdac.vs)
echo iout = $&i(vout)
echo imaster = $&i(xdac.vmaster)
ac lin 1 {frequency} {frequency}
let zim = imag(v(vg))
let zre = real(v(vg))
echo zim = $&zim
echo zre = $&zre
ac lin 1 10 10
let zlow = real(v(vg))
echo zlow = $&zlow
.endc
.end
"""
        deck = deck.replace("echo imaster = $&i(xdac.vmaster)\n", "")
        found, _ = sim.run(deck, WORK, name=f"line_{corner}")
        admittance = 1e-9 / complex(found["zre"], found["zim"])
        capacitance = abs(admittance.imag) / (2 * math.pi * frequency)
        conductance = 1e-9 / abs(found["zlow"])
        tau = capacitance / conductance
        results[corner] = capacitance
        print(f"{corner:6s}  {capacitance * 1e12:7.2f}  {conductance * 1e6:5.3f}  "
              f"{tau * 1e6:6.1f}  {vdd - found['vg']:5.3f}  {found['vi']:6.3f}  "
              f"{found['d0']:4.3f}  {(vdd - found['vs']) * 1e3:10.2f}")
    return results


# ------------------------------------------------------------------------------
# Netlist check
# ------------------------------------------------------------------------------

def drawn(text):
    unit = re.search(r"^XMPB0\s.*?w=(\S+?)u\s+l=(\S+?)u", text, flags=re.M)
    master = re.search(r"^XMPM\s.*?l=(\S+?)u\s+ng=(\d+)", text, flags=re.M)
    copy = re.search(r"^XMNCA\s.*?ng=(\d+)", text, flags=re.M)
    diode = re.search(r"^XMPR\s.*?ng=(\d+)", text, flags=re.M)
    sink = re.search(r"^XMNR\s.*?ng=(\d+)", text, flags=re.M)
    return dict(unit_w=float(unit.group(1)), unit_l=float(unit.group(2)),
                master_l=float(master.group(1)), master_fingers=int(master.group(2)),
                copy_fingers=int(copy.group(1)), release_fingers=int(diode.group(1)),
                sink_fingers=int(sink.group(1)))


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    width, length, _ = size_unit()
    master_length, master_fingers = size_master(width, length)
    copy_fingers = size_copy()
    release_fingers, sink_fingers = size_release(width, master_length, master_fingers,
                                                 copy_fingers)
    check_switches()
    gate_line()

    netlist = drawn(NETLIST.read_text())
    wanted = dict(unit_w=width, unit_l=length, master_l=master_length,
                  master_fingers=master_fingers, copy_fingers=copy_fingers,
                  release_fingers=release_fingers, sink_fingers=sink_fingers)
    differ = [key for key in wanted
              if not math.isclose(netlist[key], wanted[key], rel_tol=0.05)]
    print(f"\nspice/ydac.spice         {netlist}: "
          f"{'agrees' if not differ else 'DIFFERS in ' + ', '.join(differ)}")
    return 1 if differ else 0


if __name__ == "__main__":
    sys.exit(main())
