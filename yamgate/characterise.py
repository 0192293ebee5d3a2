# ==============================================================================
# characterise.py  Characterisation of the core for the model, and calibration
# ==============================================================================
"""The transistor runs that make a model fit: the DAC table from nine ops, the
free-running ring of ycore alone on a bench current and its edge times, and
the calibration at a corner (characterise, write the fit, run ycal's search
against the model). The fit itself, its file and the model runs are in
yamgate/model.py, which imports nothing from here."""

import dataclasses
import math

import numpy as np

from yamgate import bench, measure, sim
from yamgate.model import CODES, Fit, FitError, fit_ring, search, write_fit

DAC_CODES = (0, 1, 2, 4, 8, 16, 32, 64, 128)


# ------------------------------------------------------------------------------
# DAC table and edge measures of the core
# ------------------------------------------------------------------------------

def dac_currents(log):
    """DAC currents at DAC_CODES, in order, from the lines the op loop echoes."""
    currents = []
    for line in log.splitlines():
        fields = line.split()
        if fields[:2] == ["dac_current_a", "="]:
            try:
                currents.append(float(fields[2]))
            except (IndexError, ValueError) as exc:
                raise FitError(f"cannot read '{line}'") from exc
    if len(currents) != len(DAC_CODES):
        raise FitError(f"{len(currents)} DAC currents in the log, {len(DAC_CODES)} expected")
    return currents


def superpose(currents):
    """All 256 DAC currents from the offset alone and each bit alone.

    Every bit must add current, else the DAC is not monotonic and the table
    would hide it.
    """
    if len(currents) != len(DAC_CODES):
        raise FitError(f"{len(currents)} DAC currents, {len(DAC_CODES)} expected")
    offset = currents[0]
    if not offset > 0:
        raise FitError("DAC current at code 0 is not positive")
    weights = [current - offset for current in currents[1:]]
    for bit, weight in enumerate(weights):
        if not weight > 0:
            raise FitError(f"DAC bit {bit} adds no current")
    return [offset + sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)
            for code in range(CODES)]


def square_delay(din_edges, gate_falls):
    """Median delay from a din edge to the gate fall that follows it."""
    delays = measure.edge_delays(din_edges, gate_falls, din_edges)
    if delays.size == 0:
        raise measure.MeasurementError("no din edge pulled gate low")
    return float(np.median(delays))


def release_delay(ddin_edges, clock_rises, din_edges):
    """Median delay from a ddin_b edge to the first rising rx_clk edge after it."""
    delays = measure.edge_delays(ddin_edges, clock_rises, din_edges)
    if delays.size == 0:
        raise measure.MeasurementError("no rx_clk edge followed a ddin_b edge")
    return float(np.median(delays))


def reset_delay(gate_falls, clock_rises, clock_falls):
    """Median delay from a gate fall that catches rx_clk high to its fall."""
    gate_falls = measure.edge_times(gate_falls, "gate falls")
    clock_rises = measure.edge_times(clock_rises, "rx_clk rises")
    clock_falls = measure.edge_times(clock_falls, "rx_clk falls")
    delays = []
    for fall in gate_falls:
        rises = clock_rises[clock_rises < fall]
        falls = clock_falls[clock_falls < fall]
        high = rises.size and (falls.size == 0 or rises[-1] > falls[-1])
        later = clock_falls[clock_falls > fall]
        if high and later.size:
            delays.append(later[0] - fall)
    if not delays:
        raise measure.MeasurementError("no gate fall caught rx_clk high")
    return float(np.median(delays))


# ------------------------------------------------------------------------------
# Characterisation decks
# ------------------------------------------------------------------------------

FIT_CODES = (0, 128, 255)

# At a 0.5 us cap the slow run at the code 0 current stopped with "timestep
# too small" on iin, which the bench source leaves without the DAC's
# capacitance. The free-running runs take the ring deck's 0.25 us.
FREE_STEP_S = bench.RING_STEP_S
EDGE_STEP_S = 0.1e-6
FREE_PERIODS = 2
DELAY_PERIODS = 0.06
HIGH_PHASE = 0.75
LOADS = """* ytrim's sampler and ring clock gate
Xsample  sample  sample_b  rx_clk  ddin_b  vdda  vdda  0  sg13g2_dfrbp_1
Xgate    gclk    rx_clk    0       vdda    0     sg13g2_lgcp_1"""


def controls(stby, din="0"):
    """Core inputs through their source resistances, pd and cal_en low."""
    return f"""Vdin   din_src   0  {din}
Rdin   din_src   din  {bench.SOURCE_OHM:g}
Vstby  stby_src  0  {stby}
Rstby  stby_src  stby  {bench.LOGIC_OHM:g}
Vpd    pd_src    0  0
Rpd    pd_src    pd  {bench.LOGIC_OHM:g}
Vcal   cal_src   0  0
Rcal   cal_src   cal_en  {bench.LOGIC_OHM:g}"""


def dac_deck(setup):
    """Reference, DAC and core in standby, one op at code 0 and at each bit
    alone, ammeter in iout."""
    vdd = setup.vdd
    codes = "\n".join(f"Vc{bit}  c{bit}_src  0  0\nRc{bit}  c{bit}_src  c{bit}  {bench.LOGIC_OHM:g}"
                      for bit in range(8))
    alters = "\n".join(
        f"  let level = vhigh * (floor(code / {2 ** bit}) - 2 * floor(code / {2 ** (bit + 1)}))\n"
        f"  alter vc{bit} dc = $&level" for bit in range(8))
    return f"""DAC current into the core's mirror, offset and single bits
{setup.header}
{setup.netlist}

Vvdda  vdda  0  {vdd}

* code bits
{codes}

* ring held in standby
{controls(vdd)}

Xref   vbnr  pd  vdda  0  yref
Xdac   iout  c0 c1 c2 c3 c4 c5 c6 c7  vbnr  pd  vdda  0  ydac
Vout   iout  iin  0
Xcore  din  iin  cal_en  stby  pd  rx_clk  ddin_b  vdda  0  ycore

{bench.nodeset(vdd)}

{LOADS}

.control
let vhigh = {vdd:g}
foreach value {' '.join(str(code) for code in DAC_CODES)}
  let code = $value
{alters}
  op
  let sample = i(vout)
  echo dac_current_a = $&sample
  destroy
end
quit
.endc
.end
"""


def core_deck(setup, current, din_points, stop, raw, saves, step, last_rise=None, title=""):
    """ycore alone on a bench current source, standby until RELEASE_S."""
    vdd = setup.vdd
    hold = bench.pwl([(0, vdd), (bench.RELEASE_S, vdd), (bench.RELEASE_S + bench.LOGIC_EDGE_S, 0)])
    stop_line = ""
    if last_rise is not None:
        stop_line = (f".option autostop\n"
                     f".meas tran ring_edge_last when v(rx_clk)={vdd / 2:g} rise={last_rise}")
    return f"""{title}
{setup.header}
{setup.netlist}

Vvdda  vdda  0  {vdd}
Ibias  vdda  iin  {current:.9g}

* standby until the bias lines have settled
{controls(hold, bench.pwl(din_points))}

Xcore  din  iin  cal_en  stby  pd  rx_clk  ddin_b  vdda  0  ycore

{LOADS}

{stop_line}

{bench.transient(stop, raw, saves, step)}"""


# ------------------------------------------------------------------------------
# Characterisation runs
# ------------------------------------------------------------------------------

def measure_dac(setup):
    """DAC current at every code.

    An op of reference, DAC and core takes about 3.5 s at tt because the core
    sends it through gmin stepping, so 256 of them would cost 15 minutes a
    corner. The table is built from nine ops instead. It agreed within 0.04%
    with a transient that stepped through all 256 codes.
    """
    _, log = sim.run(dac_deck(setup), setup.workdir, name="model_dac")
    return superpose(dac_currents(log))


def free_edges(time, clock, vdd):
    edges = measure.crossings(time, clock, vdd / 2, "rise", "rx_clk")
    return edges[edges > bench.RELEASE_S][bench.SETTLE_EDGES:]


def measure_free(setup, current, longest_period, name):
    """Free-running frequency of ycore alone at one bias current."""
    raw = setup.workdir / f"{name}.raw"
    last = bench.SETTLE_EDGES + FREE_PERIODS + 1
    stop = bench.RELEASE_S + (last + 0.5) * longest_period
    deck = core_deck(setup, current, [(0.0, 0.0)], stop, raw, ["v(rx_clk)"], FREE_STEP_S,
                     last_rise=last, title=f"ycore free-running at {current * 1e9:.3f} nA")
    sim.run(deck, setup.workdir, name=name)
    data = sim.read_raw(raw)
    edges = free_edges(data["time"], data["v(rx_clk)"], setup.vdd)
    measure.settled_periods(edges, FREE_PERIODS, 2e-3)
    return measure.frequency(edges, FREE_PERIODS)


def edge_plan(period):
    """din levels and edge times. The ring free-runs first, then each edge
    lands in the middle of the first high phase after the last release, so
    every edge shows a reset of a high rx_clk."""
    delay = DELAY_PERIODS * period
    levels = [0, 1, 0, 1, 0]
    starts = [0.0, bench.RELEASE_S + (bench.SETTLE_EDGES + FREE_PERIODS + HIGH_PHASE) * period]
    for _ in levels[2:]:
        starts.append(starts[-1] + delay + HIGH_PHASE * period)
    stop = starts[-1] + delay + 1.2 * period
    return levels, starts, stop


def measure_edges(setup, current, period_guess):
    """Free-running frequency and edge times of ycore at one bias current."""
    raw = setup.workdir / "model_edge.raw"
    levels, starts, stop = edge_plan(period_guess)
    saves = ["v(din)", "v(rx_clk)", "v(ddin_b)", "v(xcore.gate)"]
    deck = core_deck(setup, current, bench.data_points(levels, starts, setup.vdd), stop, raw,
                     saves, EDGE_STEP_S, title=f"ycore edges at {current * 1e9:.3f} nA")
    sim.run(deck, setup.workdir, name="model_edge")
    data = sim.read_raw(raw)
    return edge_figures(data, setup.vdd, starts[1])


def edge_figures(data, vdd, first_edge):
    """Edge times, and the free-running frequency before the first din edge."""
    time = data["time"]
    half = vdd / 2
    rises = measure.crossings(time, data["v(rx_clk)"], half, "rise", "rx_clk")
    falls = measure.crossings(time, data["v(rx_clk)"], half, "fall", "rx_clk")
    free = rises[(rises > bench.RELEASE_S) & (rises < first_edge)][bench.SETTLE_EDGES:]
    measure.settled_periods(free, FREE_PERIODS, 2e-3)
    frequency = measure.frequency(free, FREE_PERIODS)

    din = np.concatenate([measure.crossings(time, data["v(din)"], half, edge, "din")
                          for edge in ("rise", "fall")])
    gate_falls = measure.crossings(time, data["v(xcore.gate)"], half, "fall", "gate")
    ddin = np.concatenate([measure.crossings(time, data["v(ddin_b)"], half, edge, "ddin_b")
                           for edge in ("rise", "fall")])
    delays = bench.din_delays(time, data["v(din)"], time, data["v(ddin_b)"], vdd)
    return {
        "frequency": frequency,
        "square_s": square_delay(din, gate_falls),
        "delay_rise_s": delays["rise"],
        "delay_fall_s": delays["fall"],
        "reset_s": reset_delay(gate_falls, rises, falls),
        "release_s": release_delay(ddin, rises, din),
    }


def characterise(setup, log=print, edges=True):
    """DAC table, ring law and edge times at the setup's corner: four runs.

    Without edges the middle point of the ring law comes from a free-running
    run, which is all the calibration search needs, at about a third of the
    cost of the edge run.
    """
    setup.workdir.mkdir(parents=True, exist_ok=True)
    dac = measure_dac(setup)
    low, middle, high = (dac[code] for code in FIT_CODES)
    log(f"# dac: {low * 1e9:.3f}, {middle * 1e9:.3f}, {high * 1e9:.3f} nA "
        f"at codes {FIT_CODES}")

    slowest = [bench.slowest_period(code) for code in FIT_CODES]
    low_hz = measure_free(setup, low, slowest[0], "model_free_low")
    high_hz = measure_free(setup, high, slowest[2], "model_free_high")
    if not edges:
        middle_hz = measure_free(setup, middle, slowest[1], "model_free_middle")
        log(f"# ring: {low_hz:.2f}, {middle_hz:.2f}, {high_hz:.2f} Hz")
        coefficients = fit_ring([low, middle, high], [low_hz, middle_hz, high_hz])
        return Fit(corner=setup.corner, ring_log=coefficients, dac_a=dac).check()

    power = math.log(high_hz / low_hz) / math.log(high / low)
    guess_hz = low_hz * (middle / low) ** power
    found = measure_edges(setup, middle, 1.0 / guess_hz)
    log(f"# ring: {low_hz:.2f}, {found['frequency']:.2f}, {high_hz:.2f} Hz")

    coefficients = fit_ring([low, middle, high], [low_hz, found["frequency"], high_hz])
    release = found.pop("release_s") * found.pop("frequency")
    return Fit(corner=setup.corner, ring_log=coefficients, release_periods=release,
               edge_bias_a=middle, dac_a=dac, **found).check()



# ------------------------------------------------------------------------------
# Calibration at a corner
# ------------------------------------------------------------------------------

def calibrate(setup, generator, log=print, edges=True):
    """Characterise the corner, write its parameter file and run ycal's
    search against the model. Returns the fit, its file and the code."""
    fit = characterise(setup, log, edges)
    path = setup.workdir / "model_fit.txt"
    write_fit(fit, path, generator)
    code, model_hz = search(path, setup.workdir)
    expected = fit.frequency(code)
    if abs(model_hz / expected - 1) > 1e-4:
        raise sim.SimulationError(f"model runs at {model_hz:.3f} Hz at code {code}, "
                                  f"its law gives {expected:.3f} Hz")
    log(f"# search ends at code {code}, model {model_hz:.2f} Hz")
    return fit, path, code


def trim(setup, generator, log=print):
    """The searched code, with the model's frequency errors at the reset code
    and at the searched code. The transistors' errors at both codes are the
    model bench's, which runs the ring there anyway. The search needs no
    edge times, so none are measured."""
    fit, _, code = calibrate(setup, generator, log, edges=False)
    return code, {
        "model_pretrim_error_pct": bench.error_pct(fit.frequency(bench.RESET_CODE)),
        "model_posttrim_error_pct": bench.error_pct(fit.frequency(code)),
    }


# ------------------------------------------------------------------------------
# Drift terms
# ------------------------------------------------------------------------------
# Free-running runs of reference, DAC and core (as bench.ring_frequency runs
# them) at the calibrated code, at the corner's temperature and supply, then
# with each moved by one step toward the inside of the specified range.

TEMP_RANGE_C = (0.0, 70.0)
VDD_RANGE_V = (1.08, 1.32)
TEMP_STEP_K = 10.0
VDD_STEP_V = 0.030
RANGE_SLACK = 1e-9

# The temperature and supply that a run sees. A .temp line after the included
# header overrides the header's (ngspice keeps the last one; an ".options temp"
# line does not), so each run measures its own, and a move that did not take
# effect stops the bench. The probe carries no current into the circuit.
PROBE = f"""* the temperature and supply as the run sees them
Bprobe_temp  probe_temp  0  V=temper
Rprobe_temp  probe_temp  0  1e6
.save v(probe_temp) v(vdda)
.meas tran probe_temp_c find v(probe_temp) at={bench.RELEASE_S:g}
.meas tran probe_vdda_v find v(vdda) at={bench.RELEASE_S:g}
"""
PROBE_TOLERANCE = 1e-6


def toward_inside(value, step, bounds):
    """value moved by step toward the inside of bounds: up, unless that
    leaves them, then down."""
    low, high = bounds
    if not (step > 0 and low - RANGE_SLACK <= value <= high + RANGE_SLACK):
        raise ValueError(f"{value!r} is outside {low:g} to {high:g} or step {step!r} is not positive")
    moved = value + step if value + step <= high + RANGE_SLACK else value - step
    if moved < low - RANGE_SLACK:
        raise ValueError(f"no step of {step:g} from {value:g} stays within {low:g} to {high:g}")
    return moved


def trimmed_code(frequency_reset):
    """Code nearest above the target by the linear law through the reset code."""
    if not (frequency_reset > 0 and math.isfinite(frequency_reset)):
        raise measure.MeasurementError(f"frequency {frequency_reset!r} at the reset code")
    guess = math.ceil((bench.OFFSET_UNITS + bench.RESET_CODE) * bench.TARGET_HZ
                      / frequency_reset - bench.OFFSET_UNITS)
    return min(max(guess, 0), 255)


def drift_terms(base_hz, temp_hz, supply_hz, temp_step_k, vdd_step_v):
    """ln f slopes against temperature (1/K) and supply (1/V), and the
    frequency change they give per 10 K and per 10 mV in percent, from runs
    at the base conditions and with temperature or supply moved by the
    signed steps."""
    for name, value in (("base", base_hz), ("moved temperature", temp_hz),
                        ("moved supply", supply_hz)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise measure.MeasurementError(f"frequency at the {name} is {value!r}")
    for name, value in (("temperature", temp_step_k), ("supply", vdd_step_v)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value != 0):
            raise measure.MeasurementError(f"{name} step {value!r} is not a finite move")
    per_k = math.log(temp_hz / base_hz) / temp_step_k
    per_v = math.log(supply_hz / base_hz) / vdd_step_v
    return {
        "temp_pct_per_10k": 100.0 * math.expm1(10.0 * per_k),
        "supply_pct_per_10mv": 100.0 * math.expm1(0.010 * per_v),
        "drift_temp_per_k": per_k,
        "drift_vdd_per_v": per_v,
    }


def probed_frequency(setup, code, temp, vdd, log=print):
    """Free-running frequency at a code, as bench.ring_frequency runs it,
    with the probe; the temperature and supply the run saw must be temp and
    vdd. Returns the frequency and what the run saw."""
    probed = dataclasses.replace(setup, netlist=setup.netlist + PROBE)
    frequency = bench.ring_frequency(probed, code, log)
    seen = sim.figures((setup.workdir / f"ring_{code}.log").read_text())
    if "probe_temp_c" not in seen or "probe_vdda_v" not in seen:
        raise sim.SimulationError(f"{setup.workdir}: the run measured no temperature or supply")
    for name, wanted in (("probe_temp_c", temp), ("probe_vdda_v", vdd)):
        if abs(seen[name] - wanted) > PROBE_TOLERANCE * max(1.0, abs(wanted)):
            raise sim.SimulationError(f"{setup.workdir}: {name} = {seen[name]:g}, "
                                      f"{wanted:g} was meant")
    return frequency, seen["probe_temp_c"], seen["probe_vdda_v"]


def drift_runs(setup, temp, log=print):
    """Four free-running runs: at the reset code, whose frequency gives the
    calibrated code by the linear law; at that code at the setup's own
    temperature (temp, C) and supply; with the temperature moved TEMP_STEP_K
    and with the supply moved VDD_STEP_V toward the inside of their ranges.
    The base runs take the setup's header as it is; a moved temperature is
    one .temp line after it, a moved supply the source and code levels."""
    moved_temp = toward_inside(temp, TEMP_STEP_K, TEMP_RANGE_C)
    moved_vdd = round(toward_inside(setup.vdd, VDD_STEP_V, VDD_RANGE_V), 9)
    found = {"temp_c": temp, "vdd_v": setup.vdd, "moved_temp_c": moved_temp,
             "moved_vdd_v": moved_vdd}

    def run(name, code, header, run_temp, vdd):
        workdir = setup.workdir / f"drift_{name}"
        workdir.mkdir(parents=True, exist_ok=True)
        moved = dataclasses.replace(setup, header=header, vdd=vdd, workdir=workdir)
        frequency, found[f"{name}_seen_temp_c"], found[f"{name}_seen_vdd_v"] = \
            probed_frequency(moved, code, run_temp, vdd, log)
        found[f"{name}_hz"] = frequency
        return frequency

    reset_hz = run("reset", bench.RESET_CODE, setup.header, temp, setup.vdd)
    found["code"] = code = trimmed_code(reset_hz)
    base_hz = run("base", code, setup.header, temp, setup.vdd)
    header = setup.header if setup.header.endswith("\n") else setup.header + "\n"
    temp_hz = run("temp", code, header + f".temp {moved_temp:g}\n", moved_temp, setup.vdd)
    supply_hz = run("supply", code, setup.header, temp, moved_vdd)
    found.update(drift_terms(base_hz, temp_hz, supply_hz, moved_temp - temp,
                             moved_vdd - setup.vdd))
    log(f"# drift at code {code}: {found['temp_pct_per_10k']:+.4f}% per 10 K, "
        f"{found['supply_pct_per_10mv']:+.4f}% per 10 mV")
    return found


def with_drift(fit, found):
    """The fit with the drift terms of drift_runs."""
    return dataclasses.replace(fit, temp_c=found["temp_c"], vdd_v=found["vdd_v"],
                               drift_temp_per_k=found["drift_temp_per_k"],
                               drift_vdd_per_v=found["drift_vdd_per_v"]).check()
