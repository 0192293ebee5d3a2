# ==============================================================================
# model.py  Real-number model: fit, parameter files and Icarus runs
# ==============================================================================
"""The model's view of a corner: the fitted parameters (Fit), the ring law,
the parameter files that model/yamgate_model.sv reads, ycal's search against
the model and packets through it. The transistor runs that make a fit are in
yamgate/characterise.py."""

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from yamgate import bench, icarus, measure, sim

CODES = 256
NANOAMP = 1e-9
EDGE_KEYS = ("square_s", "delay_rise_s", "delay_fall_s", "reset_s",
             "release_periods", "edge_bias_a")
DRIFT_KEYS = ("temp_c", "vdd_v", "drift_temp_per_k", "drift_vdd_per_v")

# the plausible ranges that model/yamgate_model.sv accepts, bounds excluded
TEMP_RANGE_C = (-60.0, 160.0)
VDD_RANGE_V = (0.5, 2.0)
DRIFT_TEMP_LIMIT_PER_K = 0.05
DRIFT_VDD_LIMIT_PER_V = 5.0


class FitError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Fitted parameters
# ------------------------------------------------------------------------------

@dataclass
class Fit:
    """One corner's parameters, as model/yamgate_model.sv reads them.

    A fit for the calibration search alone holds the DAC table and the ring
    law, and no edge times (every edge key None); the model then runs its
    ring but refuses data.

    The drift terms are optional, all four or none: the temperature and
    supply of the fit, and d ln f / dT (1/K) and d ln f / dV (1/V) about
    them. The frequency at another temperature and supply is f(code) *
    exp(drift_temp_per_k (T - temp_c) + drift_vdd_per_v (V - vdd_v)).
    """
    corner: str
    ring_log: tuple
    square_s: float = None
    delay_rise_s: float = None
    delay_fall_s: float = None
    reset_s: float = None
    release_periods: float = None
    edge_bias_a: float = None
    dac_a: list = field(default_factory=list)
    temp_c: float = None
    vdd_v: float = None
    drift_temp_per_k: float = None
    drift_vdd_per_v: float = None

    @property
    def has_edges(self):
        return any(getattr(self, key) is not None for key in EDGE_KEYS)

    @property
    def has_drift(self):
        return any(getattr(self, key) is not None for key in DRIFT_KEYS)

    def ring_hz(self, current):
        """Free-running frequency at a bias current, from the fitted law."""
        return ring_hz(self.ring_log, current)

    def frequency(self, code, temp=None, vdd=None):
        """Free-running frequency at a code, at the fit's own temperature and
        supply, or at temp (C) and vdd (V) through the drift terms; either
        left out stays at the fit's own."""
        if not 0 <= code < CODES:
            raise FitError(f"code {code} is outside 0 to 255")
        frequency = self.ring_hz(self.dac_a[code])
        if temp is None and vdd is None:
            return frequency
        if not self.has_drift:
            raise FitError("the fit holds no drift terms, so it runs at its own temperature and supply")
        temp = self.temp_c if temp is None else temp
        vdd = self.vdd_v if vdd is None else vdd
        if not (math.isfinite(temp) and math.isfinite(vdd)):
            raise FitError(f"temperature {temp!r} or supply {vdd!r} is not finite")
        return frequency * math.exp(self.drift_temp_per_k * (temp - self.temp_c)
                                    + self.drift_vdd_per_v * (vdd - self.vdd_v))

    def scaled(self, seconds, code):
        """An edge time taken at edge_bias_a, moved to the period at code."""
        if not self.has_edges:
            raise FitError("the fit holds no edge times")
        return seconds * self.ring_hz(self.edge_bias_a) / self.frequency(code)

    def check(self):
        if len(self.ring_log) != 3 or not all(math.isfinite(value) for value in self.ring_log):
            raise FitError("ring law needs three finite coefficients")
        if len(self.dac_a) != CODES:
            raise FitError(f"{len(self.dac_a)} DAC currents, {CODES} expected")
        if not all(0 < current < 1e-3 for current in self.dac_a):
            raise FitError("a DAC current is not positive or not plausible")
        if not (self.frequency(0) > 100 and self.frequency(CODES - 1) < 1e6):
            raise FitError("ring law gives no plausible frequency")
        self.check_drift()
        if not self.has_edges:
            return self
        missing = [key for key in EDGE_KEYS if getattr(self, key) is None]
        if missing:
            raise FitError(f"edge times incomplete, missing {', '.join(missing)}")
        if not (0 < self.square_s < min(self.delay_rise_s, self.delay_fall_s)):
            raise FitError("edge delays are not positive and ordered")
        if not (self.reset_s > 0 and self.edge_bias_a > 0):
            raise FitError("reset time or edge bias not positive")
        if not 0 < self.release_periods < 1:
            raise FitError("release is not within one period")
        return self

    def check_drift(self):
        """All four drift keys or none, each finite and within the ranges
        that the SystemVerilog model accepts."""
        if not self.has_drift:
            return
        missing = [key for key in DRIFT_KEYS if getattr(self, key) is None]
        if missing:
            raise FitError(f"drift terms incomplete, missing {', '.join(missing)}")
        values = [getattr(self, key) for key in DRIFT_KEYS]
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise FitError("a drift term is not a finite number")
        if not (TEMP_RANGE_C[0] < self.temp_c < TEMP_RANGE_C[1]
                and VDD_RANGE_V[0] < self.vdd_v < VDD_RANGE_V[1]):
            raise FitError("fit temperature or supply not plausible")
        if not (abs(self.drift_temp_per_k) < DRIFT_TEMP_LIMIT_PER_K
                and abs(self.drift_vdd_per_v) < DRIFT_VDD_LIMIT_PER_V):
            raise FitError("drift terms not plausible")


def ring_hz(coefficients, current):
    """ln(f) as a quadratic in ln(I / 1 nA)."""
    if not current > 0:
        raise FitError(f"bias current {current!r} is not positive")
    u = math.log(current / NANOAMP)
    return math.exp(coefficients[0] + coefficients[1] * u + coefficients[2] * u * u)


def fit_ring(currents, frequencies):
    """Coefficients of the ring law through measured (current, frequency) pairs.

    Three or more points give the quadratic in the logarithms; two give a
    power law.
    """
    currents = np.asarray(currents, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if currents.size != frequencies.size or currents.size < 2:
        raise FitError("the ring law needs two or more (current, frequency) pairs")
    if np.any(currents <= 0) or np.any(frequencies <= 0) or not np.all(np.isfinite(frequencies)):
        raise FitError("currents and frequencies must be positive")
    if np.unique(currents).size != currents.size:
        raise FitError("bias currents repeat")
    u = np.log(currents / NANOAMP)
    degree = min(2, currents.size - 1)
    coefficients = np.polyfit(u, np.log(frequencies), degree)[::-1]
    coefficients = list(coefficients) + [0.0] * (3 - len(coefficients))
    if coefficients[1] <= 0:
        raise FitError("frequency does not rise with current")
    return tuple(float(value) for value in coefficients)


# ------------------------------------------------------------------------------
# Parameter files
# ------------------------------------------------------------------------------

def write_fit(fit, path, generator):
    """Write the parameter file; its first line names the generator."""
    fit.check()
    lines = [f"# Generated by {generator}. Do not edit.",
             f"corner           {fit.corner}",
             "ring_log_hz      " + "  ".join(f"{value:.12g}" for value in fit.ring_log)]
    if fit.has_edges:
        lines += [f"{key:<16} {getattr(fit, key):.9g}" for key in EDGE_KEYS]
    if fit.has_drift:
        lines += [f"{key:<16} {getattr(fit, key):.9g}" for key in DRIFT_KEYS]
    lines += [f"dac_a            {code:<3d}  {current:.9g}" for code, current in enumerate(fit.dac_a)]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def read_fit(path):
    """Read a parameter file, rejecting any line or value it cannot place."""
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise FitError(f"{path}: {exc.strerror}") from exc
    values = {}
    dac = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        key, rest = fields[0], fields[1:]
        where = f"{path}:{number}"
        try:
            if key == "corner" and len(rest) == 1:
                parsed = rest[0]
            elif key == "ring_log_hz" and len(rest) == 3:
                parsed = tuple(float(value) for value in rest)
            elif key in EDGE_KEYS + DRIFT_KEYS and len(rest) == 1:
                parsed = float(rest[0])
            elif key == "dac_a" and len(rest) == 2:
                code, current = int(rest[0]), float(rest[1])
                if not 0 <= code < CODES or code in dac:
                    raise FitError(f"{where}: code {code} is out of range or repeats")
                dac[code] = current
                continue
            else:
                raise FitError(f"{where}: cannot read '{line}'")
        except ValueError as exc:
            raise FitError(f"{where}: cannot read '{line}'") from exc
        if key in values:
            raise FitError(f"{where}: {key} repeats")
        values[key] = parsed
    required = ("corner", "ring_log_hz")
    if any(key in values for key in EDGE_KEYS):
        required += EDGE_KEYS
    if any(key in values for key in DRIFT_KEYS):
        required += DRIFT_KEYS
    missing = [key for key in required if key not in values]
    if missing:
        raise FitError(f"{path}: missing {', '.join(missing)}")
    if len(dac) != CODES:
        raise FitError(f"{path}: {len(dac)} DAC codes, {CODES} expected")
    fit = Fit(corner=values["corner"], ring_log=values["ring_log_hz"],
              dac_a=[dac[code] for code in range(CODES)],
              **{key: values[key] for key in EDGE_KEYS + DRIFT_KEYS if key in values})
    return fit.check()


# ------------------------------------------------------------------------------
# Icarus runs
# ------------------------------------------------------------------------------

MODEL_SOURCE = icarus.MODEL
SEARCH_BENCH = sim.ROOT / "model" / "search_tb.sv"
PACKET_BENCH = sim.ROOT / "model" / "packet_tb.sv"
YCAL_SOURCE = sim.ROOT / "rtl" / "ycal.sv"

# first bit of a packet, START_NS of model/packet_tb.sv
PACKET_START_S = 120e-6


def run_icarus(sources, workdir, name, plusargs):
    """Compile and run one Icarus bench; its printed lines come back."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    binary = icarus.compile_bench(sources, workdir, name)
    return icarus.run_bench(binary, plusargs, workdir, name)


def search(fit_path, workdir, ycal=YCAL_SOURCE):
    """ycal's search against the model: the final code and the model's
    free-running frequency there, as the bench measured it."""
    output = run_icarus([ycal, MODEL_SOURCE, SEARCH_BENCH] + icarus.CELL_MODELS, workdir, "model_search",
                    [f"+model={fit_path}"])
    found = sim.figures(output)
    if "search_code" not in found or "model_hz" not in found:
        raise sim.SimulationError("model_search: no search_code or model_hz printed")
    code = found["search_code"]
    if code != int(code) or not 0 <= code <= 255:
        raise sim.SimulationError(f"model_search: code {code} is not 0 to 255")
    return int(code), found["model_hz"]


def samples_of(output):
    """(time in s, bit) pairs from the packet bench's sample lines."""
    samples = []
    for line in output.splitlines():
        fields = line.split()
        if not fields or fields[0] != "sample":
            continue
        if len(fields) != 3 or fields[2] not in ("0", "1", "x", "z"):
            raise measure.MeasurementError(f"cannot read '{line}'")
        value = int(fields[2]) if fields[2] in ("0", "1") else None
        samples.append((float(fields[1]) * 1e-9, value))
    if not samples:
        raise measure.MeasurementError("the packet bench printed no samples")
    return samples


def packet(run, head=(1, 0, 1, 0, 1, 0), tail=(1, 0, 1, 1, 0, 0, 1, 0, 1)):
    """A packet holding a run of ones and then a run of zeros, each exactly run long."""
    if head[-1] != 0 or tail[0] != 1:
        raise ValueError("head must end in 0 and tail start with 1")
    return list(head) + [1] * run + [0] * run + list(tail)


def receive_samples(fit_path, code, bits, workdir, rate_ppm=0.0, name="model_packet"):
    """The sampler's (time, bit) pairs for a pattern sent through the model."""
    bit_time = 1.0 / (bench.TARGET_HZ * (1.0 + rate_ppm * 1e-6))
    output = run_icarus([MODEL_SOURCE, PACKET_BENCH], workdir, name,
                    [f"+model={fit_path}", f"+code={code}", f"+bit_ns={bit_time * 1e9:.6f}",
                     "+bits=" + "".join(str(bit) for bit in bits)])
    return samples_of(output)


def data_delay(fit, code):
    """Mean din to ddin_b delay of the two polarities at a code."""
    return 0.5 * (fit.scaled(fit.delay_rise_s, code) + fit.scaled(fit.delay_fall_s, code))


def receive(fit_path, fit, code, bits, workdir, rate_ppm=0.0, name="model_packet"):
    """Bit errors of a pattern sent through the model at a code."""
    bit_time = 1.0 / (bench.TARGET_HZ * (1.0 + rate_ppm * 1e-6))
    samples = receive_samples(fit_path, code, bits, workdir, rate_ppm, name)
    starts = [PACKET_START_S + index * bit_time for index in range(len(bits))]
    return measure.bit_errors(samples, starts, bit_time, bits, data_delay(fit, code))
