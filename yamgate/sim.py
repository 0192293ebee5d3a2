# ==============================================================================
# sim.py  ngspice runs, corner headers and raw-file reading
# ==============================================================================

import os
import re
import subprocess
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "yamgate.limits.toml"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
OSDI = KIT / "libs.tech/ngspice/osdi"
STDCELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
FATAL = re.compile(r"(^|\s)(error|fatal)\b|timestep too small|simulation interrupted"
                   r"|doAnalyses", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

def options():
    """The [spice] options of the sign-off configuration."""
    with open(ROOT / "signoff" / "yamgate.toml", "rb") as handle:
        return tomllib.load(handle).get("spice", {}).get("options", "")


def corners():
    """The locked corners, by name."""
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def corner_header(name="tt", process=None, vdd=None, temp=None, res=None, cap=None,
                  mismatch=False, seed=1):
    """Model and corner lines as the sign-off run writes them.

    The keyword overrides give crossed corners (for example slow process at high
    supply) that are run outside the sign-off configuration.
    """
    corner = dict(corners()[name])
    for key, value in (("process", process), ("vdd", vdd), ("temp", temp),
                       ("res", res), ("cap", cap)):
        if value is not None:
            corner[key] = value
    process = corner["process"]
    res = {"bcs": "bcs", "wcs": "wcs"}.get(corner.get("res"), "typ")
    cap = {"bcs": "bcs", "wcs": "wcs"}.get(corner.get("cap"), "typ")
    hbt = {"bcs": "bcs", "wcs": "wcs"}.get(corner.get("hbt"), "typ")
    tail = "_mismatch" if mismatch else ""
    lines = [
        f"* {name}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}{tail}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}{tail}",
        f".lib {MODELS}/cornerRES.lib res_{res}{tail}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}{tail}",
        f".lib {MODELS}/cornerHBT.lib hbt_{hbt}{tail}",
        f".lib {MODELS}/cornerDIO.lib dio_{process if process in ('tt', 'ss', 'ff') else 'tt'}",
        f".option seed={seed} {options()}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines) + "\n", corner


def cells(*names, stdcells=False):
    """Include lines for the project's own subcircuit files."""
    lines = [f".include {ROOT / 'spice' / (name + '.spice')}" for name in names]
    if stdcells:
        lines.insert(0, f".include {STDCELLS}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Running
# ------------------------------------------------------------------------------

def run(deck, workdir, name="run", timeout=1800):
    """Run one deck in batch mode and return its printed figures and log."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / f"{name}.sp"
    path.write_text(deck)
    init = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    init += [f"osdi {model}" for model in sorted(OSDI.glob("*.osdi"))]
    (workdir / ".spiceinit").write_text("\n".join(init) + "\n")
    env = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(workdir))
    try:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=workdir, env=env,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"{path}: ngspice did not finish in {timeout} s") from exc
    log = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if FATAL.search(line)
           and "no error" not in line.lower() and "rel error" not in line.lower()]
    if result.returncode != 0 or bad:
        detail = "; ".join(bad[:3]) or f"exit code {result.returncode}"
        raise SimulationError(f"{path}: {detail}")
    return figures(log), log


def figures(text):
    """Lines of the form 'name = number', as floats.

    A name whose last line does not read as a number is left out, so a reader
    that needs it fails.
    """
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                found.pop(match.group(1), None)
    return found


# ------------------------------------------------------------------------------
# Raw files
# ------------------------------------------------------------------------------

def read_raw(path):
    """Vectors of an ngspice binary raw file (real data, first plot)."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SimulationError(f"{path}: not a binary raw file")
    header = data[:marker].decode("latin-1").splitlines()
    count_vars = count_points = None
    names = []
    complex_data = False
    for index, line in enumerate(header):
        if line.startswith("No. Variables:"):
            count_vars = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            count_points = int(line.split(":")[1])
        elif line.startswith("Flags:"):
            complex_data = "complex" in line
        elif line.startswith("Variables:"):
            for entry in header[index + 1:index + 1 + count_vars]:
                names.append(entry.split()[1].lower())
    if count_vars is None or count_points is None or len(names) != count_vars:
        raise SimulationError(f"{path}: raw header is incomplete")
    if complex_data:
        raise SimulationError(f"{path}: complex raw data is not read here")
    body = np.frombuffer(data, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if body.size != count_vars * count_points:
        raise SimulationError(f"{path}: {body.size} values for {count_vars} vectors "
                              f"of {count_points} points")
    table = body[:count_vars * count_points].reshape(count_points, count_vars)
    return {name: table[:, column].copy() for column, name in enumerate(names)}
