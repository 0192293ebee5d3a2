# ==============================================================================
# bench.py  Whole-macro transients and free-running frequency
# ==============================================================================

import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from yamgate import measure, netlist, sim

TARGET_HZ = 10e3
RESET_CODE = 109
OFFSET_UNITS = 130
LEAVES = ("yref", "ydac", "ycore", "ytrim")

# input drive
SOURCE_OHM = 20e3
DATA_EDGE_S = 1e-6
LOGIC_EDGE_S = 10e-9
LOGIC_OHM = 10e3
OUTPUT_LOAD_F = 10e-15

# run plan
SUPPLY_RAMP_S = 2e-6
RESET_END_S = 5e-6
LOAD_START_S = 10e-6
LOAD_END_S = 16e-6
RELEASE_S = 20e-6
MAX_STEP_S = 0.1e-6

# A step that lands badly on an edge sends the kit's PSP models to NaN and the
# run stops with "timestep too small" (design notes 1.4 and 5.1). Where it
# lands moves with the cap, so a stalled receive run is run once more at the
# second cap, and the bench prints the cap that ran.
RECEIVE_STEPS_S = (0.25e-6, 0.2e-6)
# pd is held while the supplies come up and released at PD_RELEASE_S, as the
# SoC powers the macro up; its release branch then brings the bias lines back
# within the 200 us that pd_release_dac and pd_release_period hold, so data
# starts after that. Ramped up with pd low, the ring at slow stayed starved
# until about 300 us, because vbp falls from the rail through the iin/4 leg
# alone.
PD_RELEASE_S = 5e-6
START_S = 220e-6
SAMPLE_SETTLE_S = 2e-6

# the whole receiver on the extracted core takes 30 to 40 CPU-minutes, the
# receive deck about 10
RECEIVE_TIMEOUT_S = 4200

# ytrim holding a code
YTRIM_SPICE = sim.ROOT / "spice" / "ytrim.spice"
YAMGATE_SPICE = sim.ROOT / "spice" / "yamgate.spice"
YTRIM_STOP_S = 30e-6
YTRIM_WINDOW_S = 10e-6

# ycal held in reset
YCAL_NETLIST = sim.ROOT / "build" / "ycal" / "ycal.spice"
YCAL_STOP_S = 30e-6
YCAL_WINDOW_S = 10e-6
YCAL_STEP_S = 1e-6

# free-running runs
# Two measured periods gave the frequency of four within 0.002% at two
# thirds of the cost (code 109, slow, extracted core of 84b18e9)
RING_STEP_S = 0.25e-6
RING_PERIODS = 2
SETTLE_EDGES = 1
SLOWEST_FRACTION = 0.6


# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

@dataclass
class Setup:
    """Where the models and cells come from, and where runs go."""
    header: str
    netlist: str
    workdir: Path
    vdd: float
    corner: str

    @classmethod
    def from_environment(cls, default_corner="tt", workdir=None, vdd=None):
        """Inside a sign-off command bench, its header and netlist; else the
        project's own files at a locked corner, its supply replaced by vdd
        where given."""
        if "SIGNOFF_HEADER" in os.environ:
            if "SIGNOFF_NETLIST" not in os.environ or "SIGNOFF_DIR" not in os.environ:
                raise RuntimeError("sign-off environment is incomplete")
            return cls(header=f".include {os.environ['SIGNOFF_HEADER']}\n",
                       netlist=f".include {os.environ['SIGNOFF_NETLIST']}\n",
                       workdir=Path(os.environ["SIGNOFF_DIR"]),
                       vdd=float(os.environ["SIGNOFF_VDD"]),
                       corner=os.environ.get("SIGNOFF_CORNER", "?"))
        header, corner = sim.corner_header(default_corner, vdd=vdd)
        return cls(header=header, netlist=sim.cells(*LEAVES, stdcells=True),
                   workdir=Path(workdir or sim.ROOT / "build" / "bench" / default_corner),
                   vdd=float(corner["vdd"]), corner=default_corner)


def bits_of(code):
    if not 0 <= code <= 255:
        raise ValueError(f"code {code} is outside 0 to 255")
    return [(code >> bit) & 1 for bit in range(8)]


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def pwl(points):
    return "pwl(" + " ".join(f"{time:.9g} {value:.6g}" for time, value in points) + ")"


def data_points(levels, starts, vdd, edge=DATA_EDGE_S):
    """PWL corners of a data waveform that takes levels[k] from starts[k] on."""
    points = [(0.0, levels[0] * vdd)]
    for level, previous, start in zip(levels[1:], levels[:-1], starts[1:]):
        if level != previous:
            points.append((start - edge / 2, previous * vdd))
            points.append((start + edge / 2, level * vdd))
    return points


def reset_pulse(vdd):
    """rst_n, low while the supplies come up."""
    return pwl([(0, 0), (RESET_END_S, 0), (RESET_END_S + LOGIC_EDGE_S, vdd)])


def load_pulse(vdd):
    """trim_load, one strobe after the reset."""
    return pwl([(0, 0), (LOAD_START_S, 0), (LOAD_START_S + LOGIC_EDGE_S, vdd),
                (LOAD_END_S - LOGIC_EDGE_S, vdd), (LOAD_END_S, 0)])


def receive_inputs(setup, din_points):
    """din through the comparator's resistance, standby until RELEASE_S,
    rst_n low while vddd comes up, pd and cal_en low."""
    vdd = setup.vdd
    power_down = pwl([(0, 0), (SUPPLY_RAMP_S, vdd), (PD_RELEASE_S, vdd),
                      (PD_RELEASE_S + LOGIC_EDGE_S, 0)])
    standby = pwl([(0, 0), (SUPPLY_RAMP_S, vdd), (RELEASE_S, vdd), (RELEASE_S + LOGIC_EDGE_S, 0)])
    return f"""* data from the comparator, real edges through its output resistance
Vdin   din_src  0  {pwl(din_points)}
Rdin   din_src  din  {SOURCE_OHM:g}

* power-down while the supplies come up, standby until the code is held,
* then receive
Vpd    pd_src    0  {power_down}
Rpd    pd_src    pd  {LOGIC_OHM:g}
Vstby  stby_src  0  {standby}
Rstby  stby_src  stby  {LOGIC_OHM:g}
Vcal   cal_src   0  0
Rcal   cal_src   cal_en  {LOGIC_OHM:g}
Vrst   rst_src   0  {reset_pulse(vdd)}
Rrst   rst_src   rst_n  {LOGIC_OHM:g}"""


def transient(stop, raw, saves, step):
    """Control block: one transient, the saved vectors written to raw."""
    return f""".control
save {' '.join(saves)}
tran 20n {stop:.9g} 0 {step:g}
write {raw} {' '.join(saves)}
.endc
.end
"""


def macro_deck(setup, code, din_points, stop, raw, saves, title):
    """The whole receiver (yamgate_rx) with its held code loaded through
    trim_in and trim_load, and ycal's outputs held low as in its reset. It
    runs outside the sign-off (make macro-whole), beside the receive deck.

    The supplies ramp up from zero, so the run starts from a trivial operating
    point and every block goes through its own start-up first. Standby holds
    the ring in reset until the code is loaded.

    Steps are capped at 0.1 us. A longer step that lands on a square-up,
    XNOR or sampler edge can send the Newton iteration far outside the rails,
    because the kit's PSP models in ngspice have no voltage limiting. The
    iterate then ends in NaN, every shorter retry starts from it, and the run
    stops with "timestep too small" on din or pd, merely the first nodes that
    ngspice checks. At 0.25 us the runs passed at tt and stopped at slow on an
    rx_clk edge.
    """
    vdd = setup.vdd
    supply = pwl([(0, 0), (SUPPLY_RAMP_S, vdd)])
    calibration = [f"cal_code{bit}" for bit in range(8)] + ["cal_load"]
    idle = "\n".join(f"Rcal{index}  cal_low  {name}  {LOGIC_OHM:g}"
                     for index, name in enumerate(calibration))
    ports, _ = netlist.read_subckt(YAMGATE_SPICE.read_text(), "yamgate_rx")
    pins = " ".join("0" if port == "vss" else port for port in ports)
    return f"""{title}
{setup.header}
{setup.netlist}
.include {YAMGATE_SPICE}

* supplies ramped from zero, one ammeter each
Vvdda  vdda  0  {supply}
Vvddd  vddd  0  {supply}
Vvddc  vddc  0  {supply}

{receive_inputs(setup, din_points)}

* ref_clk idle, track low, ycal's outputs low as in its reset
Vref   ref_src   0  0
Rref   ref_src   ref_clk  {LOGIC_OHM:g}
Rtrack ref_src   track  {LOGIC_OHM:g}
Vcallow  cal_low  0  0
{idle}

* held code through trim_in and trim_load
{code_sources(code, vdd, prefix="trim_in", ramp=SUPPLY_RAMP_S)}
Vload  load_src  0  {load_pulse(vdd)}
Rload  load_src  trim_load  {LOGIC_OHM:g}

X1  {pins}  yamgate_rx

* outputs into the next stage's input
Cclk   rx_clk   0  {OUTPUT_LOAD_F:g}
Cdata  rx_data  0  {OUTPUT_LOAD_F:g}

{transient(stop, raw, saves, MAX_STEP_S)}"""


def code_sources(code, vdd, prefix="c", ramp=None, step=None):
    """Held-code levels through the output resistance of ytrim's code gates,
    ramped with the supply where ramp is given, and moved to a second code at
    a time where step = (time, code) is given."""
    lines = []
    after = bits_of(step[1]) if step else bits_of(code)
    for bit, (value, later) in enumerate(zip(bits_of(code), after)):
        level = value * vdd
        points = [(0, 0), (ramp, level)] if ramp else [(0, level)]
        if later != value:
            points += [(step[0], level), (step[0] + LOGIC_EDGE_S, later * vdd)]
        source = pwl(points) if len(points) > 1 else f"{level:g}"
        lines.append(f"V{prefix}{bit}  {prefix}{bit}_src  0  {source}\n"
                     f"R{prefix}{bit}  {prefix}{bit}_src  {prefix}{bit}  {LOGIC_OHM:g}")
    return "\n".join(lines)


def receive_deck(setup, code, din_points, stop, raw, saves, title, step=RECEIVE_STEPS_S[0],
                 code_step=None):
    """Every analog block, with the cells of ytrim that switch while data is
    received: the sampler and the ring clock gate.

    ytrim's latches, muxes and strobe hold still in receive, so the code
    reaches ydac as the levels of its code gates through their output
    resistance. They took more than half the time of a receive transient,
    though no node of theirs moves; the held path is simulated whole by the
    ytrim deck, and ytrim's static current is added to the receive power from
    a transient of its own (ytrim_static_current).

    The supplies ramp up from zero, so the run starts from a trivial operating
    point and every block goes through its own start-up first. Standby holds
    the ring in reset until RELEASE_S. code_step = (time, code) moves the
    held code at that time, as a strobe in track does.
    """
    vdd = setup.vdd
    supply = pwl([(0, 0), (SUPPLY_RAMP_S, vdd)])
    return f"""{title}
{setup.header}
{setup.netlist}

* supplies ramped from zero, one ammeter each
Vvdda  vdda  0  {supply}
Vvddd  vddd  0  {supply}

{receive_inputs(setup, din_points)}

* held code from ytrim's code gates
{code_sources(code, vdd, ramp=SUPPLY_RAMP_S, step=code_step)}

Xref   vbnr  pd  vdda  0  yref
Xdac   iout  c0 c1 c2 c3 c4 c5 c6 c7  vbnr  pd  vdda  0  ydac
Xcore  din  iout  cal_en  stby  pd  rx_clk  ddin_b  vdda  0  ycore

* ytrim's sampler and ring clock gate, with its wire loads
Xsample    sample        rx_data  rx_clk  ddin_b  rst_n  vddd  0  sg13g2_dfrbp_1
Xringgate  cal_ring_clk  rx_clk   cal_en  vddd    0      sg13g2_lgcp_1
XCclk      rx_clk  0  cparasitic  c=3f
XCen       cal_en  0  cparasitic  c=10f
XCrst      rst_n   0  cparasitic  c=10f

* outputs into the next stage's input
Cclk   rx_clk   0  {OUTPUT_LOAD_F:g}
Cdata  rx_data  0  {OUTPUT_LOAD_F:g}

{transient(stop, raw, saves, step)}"""


def stalled(error):
    return "timestep too small" in str(error).lower()


def run_receive(setup, code, din_points, stop, saves, title, name, log=print, code_step=None):
    """The receive deck's vectors and the step cap that ran, trying the caps
    of RECEIVE_STEPS_S in turn while a run stalls; any other failure, or a
    stall at the last cap, is raised."""
    raw = setup.workdir / f"{name}.raw"

    def attempt(step):
        deck = receive_deck(setup, code, din_points, stop, raw, saves, title, step, code_step)
        sim.run(deck, setup.workdir, name=name, timeout=RECEIVE_TIMEOUT_S)
        return sim.read_raw(raw), step

    for step in RECEIVE_STEPS_S[:-1]:
        try:
            return attempt(step)
        except sim.SimulationError as error:
            if not stalled(error):
                raise
            log(f"# {name} stalled at a {step * 1e6:g} us cap: {error}")
    return attempt(RECEIVE_STEPS_S[-1])


# ------------------------------------------------------------------------------
# Free-running frequency
# ------------------------------------------------------------------------------

def ring_deck(setup, code, stop, raw):
    """Reference, DAC and core at one code, din held low, ytrim's sampler and
    clock gate as the load. Standby holds the ring in reset for the first
    RELEASE_S. The run ends at stop, or with autostop at the last rising edge
    of rx_clk that ring_frequency counts, whichever comes first."""
    vdd = setup.vdd
    last_edge = SETTLE_EDGES + RING_PERIODS + 1
    hold = pwl([(0, vdd), (RELEASE_S, vdd), (RELEASE_S + LOGIC_EDGE_S, 0)])
    return f"""free-running frequency at code {code}
{setup.header}
{setup.netlist}

Vvdda  vdda  0  {vdd}

* code bits from the held-code gates
{code_sources(code, vdd)}

* din held low, standby until the reference runs
Vdin   din_src   0  0
Rdin   din_src   din  {SOURCE_OHM:g}
Vstby  stby_src  0  {hold}
Rstby  stby_src  stby  {LOGIC_OHM:g}
Vpd    pd_src    0  0
Rpd    pd_src    pd  {LOGIC_OHM:g}
Vcal   cal_src   0  0
Rcal   cal_src   cal_en  {LOGIC_OHM:g}

Xref   vbnr  pd  vdda  0  yref
Xdac   iout  c0 c1 c2 c3 c4 c5 c6 c7  vbnr  pd  vdda  0  ydac
Xcore  din  iout  cal_en  stby  pd  rx_clk  ddin_b  vdda  0  ycore

* the op is seeded near the running point, as in the dac deck: the reference
* also has a state without current, from which it starts only in hundreds of us
{nodeset(vdd)}

* ytrim's sampler and ring clock gate
Xsample  sample  sample_b  rx_clk  ddin_b  vdda  vdda  0  sg13g2_dfrbp_1
Xgate    gclk    rx_clk    0       vdda    0     sg13g2_lgcp_1

.option autostop
.meas tran ring_edge_last when v(rx_clk)={vdd / 2:g} rise={last_edge}

{transient(stop, raw, ["v(rx_clk)"], RING_STEP_S)}"""


def nodeset(vdd):
    """Seeds of the reference and DAC nodes near their running point."""
    return (f".nodeset v(xref.run)={vdd:g} v(vbnr)=0.2 v(xref.vbp)={vdd - 0.3:g}\n"
            f".nodeset v(xdac.vg)={vdd - 0.25:g} v(xdac.vs)={vdd:g} v(xdac.w)=0 "
            f"v(xdac.winb)={vdd:g}")


def slowest_period(code):
    """Longest free-running period the range allows at a code: SLOWEST_FRACTION
    of the target at the reset code, scaled with (offset + code)."""
    return (OFFSET_UNITS + RESET_CODE) / (SLOWEST_FRACTION * TARGET_HZ * (OFFSET_UNITS + code))


def ring_stop(period):
    """Latest end of a free-running run: the release, half a period to the
    first edge, the settling edges and RING_PERIODS measured periods."""
    if not period > 0:
        raise ValueError(f"period {period!r} is not positive")
    return RELEASE_S + (SETTLE_EDGES + RING_PERIODS + 0.5) * period


def ring_frequency(setup, code, log=print):
    """Free-running rx_clk frequency at one code.

    The run may last as long as the slowest ring the range allows, but
    autostop ends it at the last edge counted, so its length follows the
    corner's own period. Edges after the release are counted, the first
    SETTLE_EDGES are dropped and the last RING_PERIODS periods must agree
    within 0.2%.
    """
    raw = setup.workdir / f"ring_{code}.raw"
    deck = ring_deck(setup, code, ring_stop(slowest_period(code)), raw)
    sim.run(deck, setup.workdir, name=f"ring_{code}")
    data = sim.read_raw(raw)
    edges = measure.crossings(data["time"], data["v(rx_clk)"], setup.vdd / 2, "rise", "rx_clk")
    edges = edges[edges > RELEASE_S][SETTLE_EDGES:]
    measure.settled_periods(edges, RING_PERIODS, 2e-3)
    frequency = measure.frequency(edges, RING_PERIODS)
    log(f"# code {code}: {frequency:.2f} Hz")
    return frequency


def error_pct(frequency):
    return 100.0 * (frequency / TARGET_HZ - 1.0)


# ------------------------------------------------------------------------------
# Static current of the held-code logic
# ------------------------------------------------------------------------------

def ytrim_deck(setup, code, raw):
    """ytrim alone on vddd, holding a code loaded through trim_in and
    trim_load, in receive: cal_en, track, stby and pd low, ycal's outputs
    low, ref_clk low, the sampler's clock and data still."""
    vdd = setup.vdd
    supply = pwl([(0, 0), (SUPPLY_RAMP_S, vdd)])
    low = (["rx_clk", "ddin_b", "cal_en", "track", "stby", "pd", "ref_clk", "cal_load"]
           + [f"cal_code{bit}" for bit in range(8)])
    lows = "\n".join(f"Rlow{index}  low_src  {name}  {LOGIC_OHM:g}" for index, name in enumerate(low))
    ports, _ = netlist.read_subckt(YTRIM_SPICE.read_text(), "ytrim")
    pins = " ".join("0" if port == "vss" else port for port in ports)
    return f"""ytrim static current at code {code}
{setup.header}
{setup.netlist}

* supplies ramped from zero, so the run starts from a trivial operating point
Vvddd  vddd  0  {supply}
Vvddc  vddc  0  {supply}

* rst_n low while vddd comes up, then the code through trim_in and trim_load
Vrst   rst_src   0  {reset_pulse(vdd)}
Rrst   rst_src   rst_n  {LOGIC_OHM:g}
Vload  load_src  0  {load_pulse(vdd)}
Rload  load_src  trim_load  {LOGIC_OHM:g}
{code_sources(code, vdd, prefix="trim_in", ramp=SUPPLY_RAMP_S)}

* receive: cal_en, ycal's outputs, ref_clk and the sampler's inputs low
Vlow   low_src  0  0
{lows}

X1  {pins}  ytrim

{transient(YTRIM_STOP_S, raw, ["i(vvddd)"], YCAL_STEP_S)}"""


def ytrim_static_current(setup, code):
    """vddd current of ytrim holding a code in receive, averaged over the end
    of a short transient. It includes the leakage of the sampler and the ring
    clock gate, which the receive deck counts as well."""
    raw = setup.workdir / "ytrim_static.raw"
    sim.run(ytrim_deck(setup, code, raw), setup.workdir, name="ytrim_static")
    data = sim.read_raw(raw)
    return -measure.average(data["time"], data["i(vvddd)"], YTRIM_STOP_S - YTRIM_WINDOW_S,
                            YTRIM_STOP_S, name="vddd")


# ------------------------------------------------------------------------------
# Idle current of the calibration logic
# ------------------------------------------------------------------------------

def ycal_deck(setup, raw):
    """ycal's gate-level netlist on its own supply, held in reset by cal_en.

    The kit's whole cell library is included, because the sign-off netlist
    holds only the cells that the listed blocks use.
    """
    vdd = setup.vdd
    inputs = ["cal_en", "track", "ref_clk", "ring_clk"] + [f"held_code{bit}" for bit in range(8)]
    inputs += ["rx_data", "stby", "pd"]
    low = "\n".join(f"R{name}  low_src  {name}  {LOGIC_OHM:g}" for name in inputs)
    outputs = [f"cal_code{bit}" for bit in range(8)] + ["cal_load", "cal_done", "cal_timeout"]
    loads = "\n".join(f"Cout{index}  {name}  0  {OUTPUT_LOAD_F:g}"
                      for index, name in enumerate(outputs))
    return f"""ycal idle current in reset
{setup.header}
.include {sim.STDCELLS}
.include {YCAL_NETLIST}

* vddc ramped from zero, so the run starts from a trivial operating point
Vvddc  vddc  0  {pwl([(0, 0), (SUPPLY_RAMP_S, vdd)])}

* cal_en low holds ycal in reset; the gated clocks and levels from ytrim are low
Vlow   low_src  0  0
{low}

X1  {' '.join(inputs)} {' '.join(outputs)} vddc 0  ycal

* ytrim's mux and strobe inputs
{loads}

{transient(YCAL_STOP_S, raw, ["i(vvddc)"], YCAL_STEP_S)}"""


def ycal_idle_current(setup):
    """vddc current of ycal in reset, averaged over the end of a short
    transient. An operating point is not used, because one that fails turns
    silently into a transient one and can leave latches metastable."""
    if not YCAL_NETLIST.is_file():
        raise sim.SimulationError(f"{YCAL_NETLIST} is missing; run make synth")
    raw = setup.workdir / "ycal_idle.raw"
    sim.run(ycal_deck(setup, raw), setup.workdir, name="ycal_idle")
    data = sim.read_raw(raw)
    return -measure.average(data["time"], data["i(vvddc)"], YCAL_STOP_S - YCAL_WINDOW_S,
                            YCAL_STOP_S, name="vddc")


# ------------------------------------------------------------------------------
# Pattern
# ------------------------------------------------------------------------------

PREAMBLE = [1, 0, 1]
PATTERN = ([0] + [1] * 12 + [0] * 12 + [1, 0, 1, 1, 0, 0, 1])
TAIL_BITS = 2


def delay_of(din_time, din, ddin_time, ddin, vdd):
    """Median delay from din edges to the matching (inverted) ddin_b edges."""
    delays = []
    for din_edge, ddin_edge in (("rise", "fall"), ("fall", "rise")):
        sources = measure.crossings(din_time, din, vdd / 2, din_edge, "din")
        targets = measure.crossings(ddin_time, ddin, vdd / 2, ddin_edge, "ddin_b")
        for source in sources:
            later = targets[targets > source]
            if later.size:
                delays.append(later[0] - source)
    if not delays:
        raise measure.MeasurementError("no din edge reached ddin_b")
    return float(np.median(delays))


def din_delays(din_time, din, ddin_time, ddin, vdd):
    """Median delay from din to ddin_b for each din polarity, by name.

    A rising din edge is matched with the next falling ddin_b edge, a falling
    one with the next rising edge, and neither past the next din edge.
    """
    rises = measure.crossings(din_time, din, vdd / 2, "rise", "din")
    falls = measure.crossings(din_time, din, vdd / 2, "fall", "din")
    both = np.concatenate([rises, falls])
    found = {}
    for name, sources, target_edge in (("rise", rises, "fall"), ("fall", falls, "rise")):
        targets = measure.crossings(ddin_time, ddin, vdd / 2, target_edge, "ddin_b")
        delays = measure.edge_delays(sources, targets, both)
        if delays.size == 0:
            raise measure.MeasurementError(f"no {name} of din reached ddin_b")
        found[name] = float(np.median(delays))
    return found
