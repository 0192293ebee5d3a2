# ==============================================================================
# icarus.py  Icarus runs of the logic benches and their counts
# ==============================================================================

import re
import subprocess
import sys
from pathlib import Path

from yamgate import sim

ROOT = sim.ROOT
CELL_MODELS = [sim.KIT / "libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v",
               sim.KIT / "libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v"]
MODEL = ROOT / "model" / "yamgate_model.sv"
FITS = ROOT / "model" / "fit"

# Icarus notes every conditional timing path of the kit's cells that it
# skips. The cells run without delays, so the notes are left out of the log.
IGNORED = re.compile(r"sorry: ifnone with an edge-sensitive path is not supported")
FATAL = re.compile(r"^\s*(FATAL|ERROR)\b|\$fatal|: error:", re.IGNORECASE)
TIMEOUT_S = 600


class BenchError(sim.SimulationError):
    pass


# ------------------------------------------------------------------------------
# Building
# ------------------------------------------------------------------------------

def ytrim_verilog(workdir):
    """ytrim as structural Verilog of kit cells, converted from its netlist."""
    output = Path(workdir) / "ytrim.v"
    command = [sys.executable, "-m", "yamgate.netlist", "verilog",
               str(ROOT / "spice" / "ytrim.spice"), "ytrim", "-o", str(output)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0 or not output.exists():
        raise BenchError(f"ytrim conversion failed: {(result.stdout + result.stderr).strip()}")
    return output


def compile_bench(sources, workdir, name, timeout=TIMEOUT_S):
    """Compile the sources into one vvp file; fails on any compile error."""
    for source in sources:
        if not Path(source).exists():
            raise BenchError(f"missing source {source}")
    output = Path(workdir) / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-o", str(output)] + [str(source) for source in sources]
    try:
        result = subprocess.run(command, cwd=workdir, capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise BenchError(f"{name}: iverilog did not finish in {timeout} s") from exc
    text = "\n".join(line for line in (result.stdout + result.stderr).splitlines()
                     if not IGNORED.search(line))
    (Path(workdir) / f"{name}.compile.log").write_text(text + "\n")
    if result.returncode != 0 or not output.exists():
        raise BenchError(f"{name}: compile failed\n{text}")
    return output


# ------------------------------------------------------------------------------
# Running
# ------------------------------------------------------------------------------

def run_bench(binary, arguments, workdir, name, timeout=TIMEOUT_S):
    """Run one compiled bench and return its log; fails on an error or a fatal."""
    command = ["vvp", "-n", str(binary)] + list(arguments)
    try:
        result = subprocess.run(command, cwd=workdir, capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise BenchError(f"{name}: vvp did not finish in {timeout} s") from exc
    log = result.stdout + result.stderr
    (Path(workdir) / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if FATAL.search(line)]
    if result.returncode != 0 or bad:
        detail = "; ".join(bad[:3]) or f"exit code {result.returncode}"
        raise BenchError(f"{name}: {detail}")
    return log


def count(log, name):
    """The count printed once as 'name = N'."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$")
    values = [match.group(1) for match in map(pattern.match, log.splitlines()) if match]
    if len(values) != 1:
        raise BenchError(f"{name}: printed {len(values)} times, once expected")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"{name}: {values[0]!r} is not a count")
    return int(values[0])


def echo(log, tag):
    """The log with each line tagged, so that its counts are not read as figures."""
    return "\n".join(f"[{tag}] {line}" for line in log.splitlines())
