# ==============================================================================
# characterise.py  Characterisation of the core for the model, and calibration
# ==============================================================================
"""The transistor runs that make a model fit: the DAC table from nine ops, the
free-running ring of ycore alone on a bench current and its edge times, and
the calibration at a corner (characterise, write the fit, run ycal's search
against the model). The fit itself, its file and the model runs are in
yamgate/model.py, which imports nothing from here."""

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
