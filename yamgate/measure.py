# ==============================================================================
# measure.py  Edges, periods, bit errors and settling from waveforms
# ==============================================================================

import numpy as np


class MeasurementError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Waveform checks
# ------------------------------------------------------------------------------

def waveform(time, value, name="waveform"):
    """Both vectors as float arrays, after the checks every measure relies on."""
    try:
        time = np.asarray(time, dtype=float)
        value = np.asarray(value, dtype=float)
    except (TypeError, ValueError) as exc:
        raise MeasurementError(f"{name}: not numeric") from exc
    if time.ndim != 1 or value.ndim != 1 or time.size != value.size:
        raise MeasurementError(f"{name}: time and value differ in shape")
    if time.size < 2:
        raise MeasurementError(f"{name}: fewer than two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError(f"{name}: holds NaN or infinity")
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{name}: time runs backwards")
    return time, value


# ------------------------------------------------------------------------------
# Edges and periods
# ------------------------------------------------------------------------------

def crossings(time, value, level, edge="rise", name="waveform"):
    """Times at which the waveform crosses level, linearly interpolated."""
    time, value = waveform(time, value, name)
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"{name}: edge must be rise or fall, not {edge!r}")
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def level_at(time, value, moments, name="waveform"):
    """Waveform values at the given moments, linearly interpolated."""
    time, value = waveform(time, value, name)
    moments = np.asarray(moments, dtype=float)
    if moments.size and (moments.min() < time[0] or moments.max() > time[-1]):
        raise MeasurementError(f"{name}: a moment lies outside the waveform")
    return np.interp(moments, time, value)


def frequency(edges, count):
    """Mean frequency over the last count periods of a list of rising edges."""
    edges = np.asarray(edges, dtype=float)
    if count < 1:
        raise MeasurementError("frequency: count must be at least 1")
    if edges.size < count + 1:
        raise MeasurementError(f"frequency: {edges.size} edges, {count + 1} needed")
    span = edges[-1] - edges[-1 - count]
    if span <= 0:
        raise MeasurementError("frequency: edges are not increasing")
    return count / span


def settled_periods(edges, count, tolerance):
    """Last count periods, checked to agree within tolerance (a fraction)."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < count + 1:
        raise MeasurementError(f"settling: {edges.size} edges, {count + 1} needed")
    periods = np.diff(edges[-1 - count:])
    spread = (periods.max() - periods.min()) / periods.mean()
    if spread > tolerance:
        raise MeasurementError(f"settling: periods still move by {100 * spread:.3f}%")
    return periods


def settling_error_pct(time, value, moment, window, name="waveform"):
    """Distance of the value at moment from its settled mean, in percent.

    The settled mean is taken over window (start, stop); the window's two halves
    must agree to a tenth of the reported error's resolution (0.05%), else the
    value has not settled and the measure fails.
    """
    time, value = waveform(time, value, name)
    start, stop = window
    if not time[0] <= moment <= time[-1] or not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"{name}: moment or window outside the waveform")
    middle = 0.5 * (start + stop)
    first = average(time, value, start, middle, name)
    second = average(time, value, middle, stop, name)
    settled = 0.5 * (first + second)
    if settled == 0:
        raise MeasurementError(f"{name}: settled value is zero")
    if abs(second - first) > 5e-4 * abs(settled):
        raise MeasurementError(f"{name}: not settled in the window "
                               f"({first:.6g} then {second:.6g})")
    return 100.0 * abs(np.interp(moment, time, value) / settled - 1.0)


def average(time, value, start, stop, name="waveform"):
    """Time average of the waveform between start and stop (trapezoids)."""
    time, value = waveform(time, value, name)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError(f"{name}: averaging window outside the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid)) / (stop - start))


# ------------------------------------------------------------------------------
# Bits
# ------------------------------------------------------------------------------

def bit_errors(samples, bit_starts, bit_time, bits, delay):
    """Pattern bits not received exactly once with their value.

    samples holds (time, value) pairs, one for each rising edge of the recovered
    clock, with the value that the sampler took at that edge. Bit k of the
    pattern starts at bit_starts[k] at the macro's input; the sampler sees it
    delayed by delay, so a sample of bit k lies in
    [bit_starts[k] + delay, bit_starts[k] + delay + bit_time).
    """
    bit_starts = np.asarray(bit_starts, dtype=float)
    if bit_starts.size != len(bits):
        raise MeasurementError("bit errors: one start time is needed for each bit")
    if bit_time <= 0 or delay < 0 or delay >= bit_time:
        raise MeasurementError("bit errors: delay must lie within one bit time")
    for bit in bits:
        if bit not in (0, 1):
            raise MeasurementError(f"bit errors: pattern bit {bit!r} is not 0 or 1")
    errors = 0
    for start, bit in zip(bit_starts, bits):
        low, high = start + delay, start + delay + bit_time
        values = [value for moment, value in samples if low <= moment < high]
        if len(values) != 1 or values[0] != bit:
            errors += 1
    return errors


def sampled_bits(clock_time, clock, data_time, data, vdd, settle):
    """The sampler's output after each rising clock edge, as (edge, bit) pairs.

    The value is read settle seconds after the edge, once the flop's output
    has moved, and it must lie within 20% of a rail.
    """
    edges = crossings(clock_time, clock, vdd / 2, "rise", "rx_clk")
    data_time, data = waveform(data_time, data, "rx_data")
    edges = edges[edges + settle <= data_time[-1]]
    values = level_at(data_time, data, edges + settle, "rx_data")
    pairs = []
    for edge, value in zip(edges, values):
        if value > 0.8 * vdd:
            pairs.append((float(edge), 1))
        elif value < 0.2 * vdd:
            pairs.append((float(edge), 0))
        else:
            pairs.append((float(edge), None))
    return pairs


def edge_times(edges, name="edges"):
    """Edge times as a sorted float array, rejecting anything not finite."""
    try:
        edges = np.asarray(edges, dtype=float).ravel()
    except (TypeError, ValueError) as exc:
        raise MeasurementError(f"{name}: not numeric") from exc
    if not np.all(np.isfinite(edges)):
        raise MeasurementError(f"{name}: holds NaN or infinity")
    return np.sort(edges)


def edge_delays(source_edges, target_edges, limits):
    """Delay from each source edge to the first target edge after it.

    A target edge counts only if it comes before the next moment in limits
    (every source edge of either polarity, for example), so a missing target
    edge is never replaced by a later one. Edges with no target are left out.
    """
    source_edges = edge_times(source_edges, "delay sources")
    target_edges = edge_times(target_edges, "delay targets")
    limits = edge_times(limits, "delay limits")
    delays = []
    for edge in source_edges:
        after = limits[limits > edge]
        limit = after[0] if after.size else np.inf
        found = target_edges[(target_edges > edge) & (target_edges < limit)]
        if found.size:
            delays.append(found[0] - edge)
    return np.array(delays)


def duty_cycle_pct(rises, falls, resets=()):
    """High time of a clock as a percentage of its period, over whole cycles.

    A cycle runs from one rising edge to the next and must hold exactly one
    falling edge and no reset; cycles cut by a reset are left out.
    """
    rises = edge_times(rises, "duty rises")
    falls = edge_times(falls, "duty falls")
    resets = edge_times(resets, "duty resets")
    high = period = 0.0
    cycles = 0
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1 or np.any((resets > start) & (resets < stop)):
            continue
        high += inside[0] - start
        period += stop - start
        cycles += 1
    if cycles == 0:
        raise MeasurementError("duty cycle: no whole clock cycle")
    return 100.0 * high / period


def bit_centres(data_edges, bit_time):
    """Centre of the delayed bit that starts at each data edge.

    A run of one bit ends at the next data edge, and the bit's centre is the
    midpoint of its two edges, because the delay differs by polarity and
    shortens or stretches it. A longer run, or the last edge, has its centre
    half a bit after its start edge.
    """
    data_edges = edge_times(data_edges, "first edge: data edges")
    if data_edges.size == 0:
        raise MeasurementError("first edge: no data edge")
    if not bit_time > 0:
        raise MeasurementError("first edge: bit time must be positive")
    centres = data_edges + bit_time / 2
    runs = np.diff(data_edges) / bit_time
    single = np.nonzero(runs < 1.5)[0]
    centres[single] = 0.5 * (data_edges[single] + data_edges[single + 1])
    return data_edges, centres


def first_edge_errors(clock_edges, data_edges, bit_time):
    """Signed distance of the first clock edge after each delayed data edge
    from the centre of the bit it samples, in percent of a bit, one figure for
    each data edge; positive is late.

    A data edge with no clock edge before the next data edge (or the end)
    gives 100%.
    """
    clock_edges = edge_times(clock_edges, "first edge: clock edges")
    data_edges, centres = bit_centres(data_edges, bit_time)
    errors = []
    for index, (edge, centre) in enumerate(zip(data_edges, centres)):
        limit = data_edges[index + 1] if index + 1 < data_edges.size else np.inf
        after = clock_edges[(clock_edges > edge) & (clock_edges < limit)]
        if after.size == 0:
            errors.append(100.0)
            continue
        errors.append(100.0 * (after[0] - centre) / bit_time)
    return errors


def worst_signed(errors):
    """The error of largest magnitude, with its sign."""
    try:
        errors = np.asarray(errors, dtype=float).ravel()
    except (TypeError, ValueError) as exc:
        raise MeasurementError("worst error: not numeric") from exc
    if errors.size == 0:
        raise MeasurementError("worst error: no error given")
    if not np.all(np.isfinite(errors)):
        raise MeasurementError("worst error: holds NaN or infinity")
    return float(errors[np.argmax(np.abs(errors))])


def high_while_low(time, clock, gate, vdd, grace=0.0):
    """Intervals (start, stop) in which the clock is high while gate is low.

    A reset that arrives in a high phase ends it after the reset has passed
    the clock's square-up chain, so an interval is excused when the clock was
    already high as gate fell and it ends within grace of that fall. A clock
    that rises while gate is low is never excused.
    """
    time, clock = waveform(time, clock, "rx_clk")
    _, gate = waveform(time, gate, "gate")
    falls = crossings(time, gate, vdd / 2, "fall", "gate")
    bad = (clock > vdd / 2) & (gate < vdd / 2)
    intervals = []
    index = 0
    while index < bad.size:
        if not bad[index]:
            index += 1
            continue
        stop = index
        while stop + 1 < bad.size and bad[stop + 1]:
            stop += 1
        start_time, stop_time = float(time[index]), float(time[stop])
        index = stop + 1
        before = falls[falls <= start_time]
        if before.size:
            fall = before[-1]
            high_at_fall = np.interp(fall, time, clock) > vdd / 2
            if high_at_fall and stop_time - fall <= grace:
                continue
        intervals.append((start_time, stop_time))
    return intervals
