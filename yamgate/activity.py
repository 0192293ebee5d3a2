# ==============================================================================
# activity.py  ycal's switching power in track from its activity
# ==============================================================================

import re
import subprocess
from pathlib import Path

from yamgate import icarus, measure, sim

NETLIST = sim.ROOT / "build" / "ycal" / "ycal.v"
BENCH = sim.ROOT / "benches" / "ycal_activity_tb.sv"
LIBERTY = sim.KIT / "libs.ref" / "sg13g2_stdcell" / "lib"

# The kit's Liberty at the supply of each corner. Its temperatures (25, 125
# and -40 C) are not the corners', but only switching and internal power are
# taken from it; ycal's leakage comes from a transient at the corner.
CORNER_LIBERTY = {
    "tt": "sg13g2_stdcell_typ_1p20V_25C.lib",
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# Stretches of the first slot after entry: inside the window, which opens
# about 0.5 ms after entry and closes 125 ms later, and inside the gated
# interval that follows it up to the next slot at 1 s.
PHASES = {"window": (10e6, 110e6), "sleep": (200e6, 900e6)}

REF_HZ = 32768.0
WINDOW_PERIODS = 4096
SLOT_PERIODS = 8 * WINDOW_PERIODS
STEP_INTERVAL_S = 8.0
# ref_clk periods around a window while the logic is awake: the wake-up and
# the ring domain's answer (at most about 20 at a 4.4 kHz ring), the close and
# its answer, FINAL, LOAD and the edge that raises cal_done
HANDSHAKE_PERIODS = 48

POWER_SCRIPT = """read_liberty {liberty}
read_verilog {netlist}
link_design ycal
create_clock -name ref_clk -period 30517.578 [get_ports ref_clk]
create_clock -name ring_clk -period 100000 [get_ports ring_clk]
set_clock_groups -asynchronous -group ref_clk -group ring_clk
read_vcd -scope ycal_activity_tb/dut {vcd}
report_power -digits 9
"""
TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*$", re.MULTILINE)


class ActivityError(measure.MeasurementError):
    pass


# ------------------------------------------------------------------------------
# Activity and power
# ------------------------------------------------------------------------------

def dump(phase, workdir):
    """VCD of ycal's gate-level netlist over one phase of track."""
    if phase not in PHASES:
        raise ValueError(f"phase {phase!r} is not one of {', '.join(PHASES)}")
    if not NETLIST.is_file():
        raise sim.SimulationError(f"{NETLIST} is missing; run make synth")
    folder = Path(workdir) / f"activity_{phase}"
    folder.mkdir(parents=True, exist_ok=True)
    binary = icarus.compile_bench([BENCH, NETLIST] + icarus.CELL_MODELS, folder, "activity")
    start, stop = PHASES[phase]
    icarus.run_bench(binary, [f"+phase={phase}", f"+from={start:.0f}", f"+to={stop:.0f}"],
                     folder, "activity")
    vcd = folder / "activity.vcd"
    if not vcd.is_file():
        raise sim.SimulationError(f"{vcd} was not written")
    return vcd


def dynamic_power(report):
    """Internal plus switching power in W from report_power's Total line."""
    found = TOTAL.findall(report)
    if len(found) != 1:
        raise ActivityError(f"report_power: {len(found)} Total lines, one expected")
    try:
        internal, switching, leakage, total = (float(value) for value in found[0])
    except ValueError as exc:
        raise ActivityError(f"report_power: cannot read the Total line {found[0]}") from exc
    if min(internal, switching, leakage) < 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise ActivityError("report_power: the Total line does not add up")
    return internal + switching


def power_of(vcd, corner, workdir):
    """ycal's internal and switching power in W over a VCD, by OpenSTA with
    the kit's Liberty at the corner's supply."""
    if corner not in CORNER_LIBERTY:
        raise ValueError(f"no Liberty for corner {corner!r}")
    script = Path(workdir) / f"power_{Path(vcd).parent.name}.tcl"
    script.write_text(POWER_SCRIPT.format(liberty=LIBERTY / CORNER_LIBERTY[corner],
                                          netlist=NETLIST, vcd=vcd))
    try:
        result = subprocess.run(["sta", "-no_init", "-exit", str(script)], cwd=workdir,
                                capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as exc:
        raise sim.SimulationError(f"sta: {exc}") from exc
    log = result.stdout + result.stderr
    script.with_suffix(".log").write_text(log)
    if result.returncode != 0 or re.search(r"^Error", log, re.MULTILINE):
        raise sim.SimulationError(f"sta: exit {result.returncode}, log in {script.with_suffix('.log')}")
    return dynamic_power(log)


# ------------------------------------------------------------------------------
# Track currents
# ------------------------------------------------------------------------------

def window_share():
    """Share of a slot in which ycal's clocks run in held track."""
    return (WINDOW_PERIODS + HANDSHAKE_PERIODS) / SLOT_PERIODS


def track_currents(window_w, sleep_w, leakage_a, vdd):
    """ycal's vddc currents in A: in a window, between windows, averaged
    over held track, and averaged over one window every STEP_INTERVAL_S
    with vddc cut in between."""
    for name, value in (("window", window_w), ("sleep", sleep_w), ("leakage", leakage_a)):
        if not value >= 0:
            raise ActivityError(f"track: {name} {value!r} is not a power or current")
    if not window_w > sleep_w:
        raise ActivityError("track: the window draws no more than the gated interval")
    if not vdd > 0:
        raise ActivityError(f"track: supply {vdd!r} is not positive")
    window = leakage_a + window_w / vdd
    sleep = leakage_a + sleep_w / vdd
    share = window_share()
    held = share * window + (1 - share) * sleep
    single = window * (WINDOW_PERIODS + HANDSHAKE_PERIODS) / REF_HZ / STEP_INTERVAL_S
    return {"window": window, "sleep": sleep, "held": held, "single": single}
