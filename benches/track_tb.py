# ==============================================================================
# track_tb.py  Track mode bench in Icarus at three fitted corners
# ==============================================================================

import argparse
import math
import os
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from yamgate import bench, icarus, model
from yamgate.measure import MeasurementError

CORNERS = ("tt", "slow", "fast")

# The committed fits are read unless TRACK_FITS or --fits names another
# folder holding tt.txt, slow.txt and fast.txt.
FITS_VARIABLE = "TRACK_FITS"


@dataclass
class Packet:
    name: str
    start: float
    bit_time: float
    delay: float
    bits: list


# ------------------------------------------------------------------------------
# Log reading
# ------------------------------------------------------------------------------

def figure(log, name):
    """The figure printed once as 'name = X', as a finite float."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$")
    values = [match.group(1) for match in map(pattern.match, log.splitlines()) if match]
    if len(values) != 1:
        raise icarus.BenchError(f"{name}: printed {len(values)} times, once expected")
    try:
        value = float(values[0])
    except ValueError as exc:
        raise icarus.BenchError(f"{name}: {values[0]!r} is not a number") from exc
    if not math.isfinite(value):
        raise icarus.BenchError(f"{name}: {values[0]!r} is not finite")
    return value


def packets_of(log):
    """The packets sent, from the bench's 'packet NAME START BIT DELAY BITS'
    lines, with times in ns turned to seconds."""
    packets = []
    for line in log.splitlines():
        fields = line.split()
        if not fields or fields[0] != "packet":
            continue
        if len(fields) != 6 or not re.fullmatch(r"[01]+", fields[5]):
            raise MeasurementError(f"cannot read '{line}'")
        try:
            start, bit_time, delay = (float(field) * 1e-9 for field in fields[2:5])
        except ValueError as exc:
            raise MeasurementError(f"cannot read '{line}'") from exc
        packets.append(Packet(fields[1], start, bit_time, delay, [int(bit) for bit in fields[5]]))
    return packets


def summary(log):
    """The log without its packet, sample and trace lines."""
    return "\n".join(line for line in log.splitlines()
                     if line.split()[:1] not in (["packet"], ["sample"], ["trace"]))


# ------------------------------------------------------------------------------
# Bit errors
# ------------------------------------------------------------------------------

def packet_errors(packets, samples):
    """Bit errors of each packet, counted as measure.bit_errors counts them:
    bit k is received when exactly one sample lies in
    [start + delay + k bit_time, start + delay + (k + 1) bit_time) and holds
    its value. Samples are (time, value) pairs in time order; a value of None
    is an unknown level."""
    if not samples:
        raise MeasurementError("bit errors: no samples")
    times = np.array([moment for moment, _ in samples], dtype=float)
    if not np.all(np.isfinite(times)) or np.any(np.diff(times) < 0):
        raise MeasurementError("bit errors: sample times are not finite and in order")
    values = [value for _, value in samples]
    errors = []
    for packet in packets:
        if not (packet.bit_time > 0 and 0 <= packet.delay < packet.bit_time):
            raise MeasurementError(f"bit errors: {packet.name} packet at {packet.start} s "
                                   "has no bit time or a delay outside one bit")
        if any(bit not in (0, 1) for bit in packet.bits):
            raise MeasurementError(f"bit errors: {packet.name} packet holds a bit not 0 or 1")
        lows = packet.start + packet.delay + packet.bit_time * np.arange(len(packet.bits))
        first = np.searchsorted(times, lows, side="left")
        last = np.searchsorted(times, lows + packet.bit_time, side="left")
        errors.append(sum(1 for bit, low, high in zip(packet.bits, first, last)
                          if high - low != 1 or values[low] != bit))
    return errors


def worst(figures):
    """The corner and value of the largest figure."""
    if not figures:
        raise MeasurementError("worst: no figures")
    corner = max(figures, key=lambda name: figures[name])
    return corner, figures[corner]


# ------------------------------------------------------------------------------
# One fit
# ------------------------------------------------------------------------------

def judge(log, corner):
    """Figures of one fit's log; every packet must carry the product pattern."""
    packets = packets_of(log)
    expected = bench.PREAMBLE + bench.PATTERN
    if len(packets) != icarus.count(log, "packets"):
        raise icarus.BenchError(f"{corner}: {len(packets)} packet lines, "
                                f"{icarus.count(log, 'packets')} packets sent")
    for packet in packets:
        if packet.bits != expected:
            raise icarus.BenchError(f"{corner}: a {packet.name} packet is not the preamble and pattern")
    errors = packet_errors(packets, model.samples_of(log))
    by_case = {}
    for packet, count in zip(packets, errors):
        sent, wrong = by_case.get(packet.name, (0, 0))
        by_case[packet.name] = (sent + 1, wrong + count)
    return {
        "ramp_error_pct": figure(log, "ramp_error_pct"),
        "entry_s": figure(log, "entry_s"),
        "failures": icarus.count(log, "failures"),
        "packet_errors": sum(errors),
        "by_case": by_case,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fits", type=Path,
                        default=Path(os.environ.get(FITS_VARIABLE, icarus.FITS)),
                        help="folder of the fits CORNER.txt (default model/fit)")
    arguments = parser.parse_args()
    fits = arguments.fits.resolve()
    workdir = Path(os.environ.get("SIGNOFF_DIR", icarus.ROOT / "build" / "track_tb")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    start = time.time()

    def run(corner):
        return icarus.run_bench(binary, [f"+model={fits / (corner + '.txt')}", f"+corner={corner}"],
                                workdir, f"track_tb_{corner}")

    try:
        for corner in CORNERS:
            if not (fits / f"{corner}.txt").is_file():
                raise icarus.BenchError(f"no fit {fits / (corner + '.txt')}")
        ytrim = icarus.ytrim_verilog(workdir)
        sources = [icarus.ROOT / "benches" / "track_tb.sv", icarus.ROOT / "rtl" / "ycal.sv",
                   icarus.MODEL, icarus.ROOT / "benches" / "ytrim_bus.sv",
                   icarus.ROOT / "benches" / "logic_path.sv", ytrim] + icarus.CELL_MODELS
        binary = icarus.compile_bench(sources, workdir, "track_tb")
        with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
            logs = dict(zip(CORNERS, pool.map(run, CORNERS)))
        found = {}
        for corner in CORNERS:
            found[corner] = judge(logs[corner], corner)
            lines = [f"fits from {fits}", summary(logs[corner])]
            for name, (sent, wrong) in found[corner]["by_case"].items():
                lines.append(f"{name} packets: {sent} sent, {wrong} bit errors")
            lines.append(f"packet_errors = {found[corner]['packet_errors']}")
            print(icarus.echo("\n".join(lines), corner))
    except (icarus.BenchError, MeasurementError) as exc:
        sys.exit(f"track_tb: {exc}")

    ramp_corner, ramp_error = worst({corner: found[corner]["ramp_error_pct"] for corner in CORNERS})
    entry_corner, entry_time = worst({corner: found[corner]["entry_s"] for corner in CORNERS})
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"track_tb: {len(CORNERS)} runs, {usage.ru_utime + usage.ru_stime:.1f} s CPU, "
          f"{time.time() - start:.1f} s wall; worst ramp error at {ramp_corner}, "
          f"longest entry at {entry_corner}")
    print(f"ramp_error_pct = {ramp_error:.4g}")
    print(f"packet_errors = {sum(found[corner]['packet_errors'] for corner in CORNERS)}")
    print(f"entry_s = {entry_time:.4g}")
    print(f"failures = {sum(found[corner]['failures'] for corner in CORNERS)}")


if __name__ == "__main__":
    main()
