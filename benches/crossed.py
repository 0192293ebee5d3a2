# ==============================================================================
# crossed.py  Shortest block benches at crossed corners
# ==============================================================================
"""Runs the shortest bench of each block once at the crossings that the
specification's ranges allow beside the locked corners, and writes every
figure, failures included, to doc/crossed_corners.rst:

    python3 -m benches.crossed [-j JOBS]

The crossings are not locked corners, so these runs stay outside the sign-off.
"""

import argparse
import datetime
import subprocess
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass

from yamgate import bench, sim

REPORT = sim.ROOT / "doc" / "crossed_corners.rst"
WORK = sim.ROOT / "build" / "crossed"
EXTRACTED = sim.ROOT / "build" / "extracted" / "ycore.spice"


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Crossing:
    name: str
    base: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    about: str


CROSSINGS = (
    Crossing("slow_high_supply", "slow", "ss", 1.32, 0, "wcs", "wcs",
             "slow silicon at 1.32 V and 0 C"),
    Crossing("fast_low_supply", "fast", "ff", 1.08, 70, "bcs", "bcs",
             "fast silicon at 1.08 V and 70 C"),
    Crossing("slow_fast_passives", "slow", "ss", 1.08, 0, "bcs", "bcs",
             "slow silicon with bcs resistors and capacitors, 1.08 V and 0 C"),
    Crossing("fast_slow_passives", "fast", "ff", 1.32, 70, "wcs", "wcs",
             "fast silicon with wcs resistors and capacitors, 1.32 V and 70 C"),
)

# shortest bench of each block: (run, bench of its rows, deck, parameters)
DECKS = (
    ("startup_1us", "startup", "benches/startup.sp", {"ramp_us": 1}),
    ("startup_1ms", "startup", "benches/startup.sp", {"ramp_us": 1000}),
    ("dac", "dac", "benches/dac.sp", {}),
    ("pdrel", "pdrel", "benches/pdrel.sp", {}),
    ("ytrim", "ytrim", "benches/ytrim_tb.sp", {}),
)
RANGE_CODES = (0, 255)
RANGE_FIGURES = tuple(f"ring.freq_code{code}_hz" for code in RANGE_CODES)

# the project's own row on the ytrim deck
OWN_ROWS = {"ytrim.failures": ("held_code", None, 0)}


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

def limits():
    """Binding rows of the locked file by figure: (row, min, max)."""
    with open(sim.LIMITS, "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    found = dict(OWN_ROWS)
    for row in rows:
        if row.get("stretch") or "corners" in row:
            continue
        found[row["figure"]] = (row["name"], row.get("min"), row.get("max"))
    return found


def judge(figures, bounds):
    """One (figure, value, row, verdict) line for each figure, sorted.

    A row's figure that is missing is a failure, never a pass.
    """
    lines = []
    for figure, (row, low, high) in sorted(bounds.items()):
        if figure not in figures:
            lines.append((figure, None, row, "missing"))
            continue
        value = figures[figure]
        met = (low is None or value >= low) and (high is None or value <= high)
        lines.append((figure, value, row, "met" if met else "missed"))
    return lines


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def header(crossing):
    text, _ = sim.corner_header(crossing.base, process=crossing.process, vdd=crossing.vdd,
                                temp=crossing.temp, res=crossing.res, cap=crossing.cap)
    return text


def netlist():
    """The leaves as signoff/yamgate.toml simulates them: ycore extracted."""
    if not EXTRACTED.is_file():
        raise SystemExit(f"{EXTRACTED} is missing: run make layout and signoff extract first")
    return (sim.cells(*(leaf for leaf in bench.LEAVES if leaf != "ycore"), stdcells=True)
            + f".include {EXTRACTED}\n")


def run_deck(crossing, name, deck, parameters):
    lines = (sim.ROOT / deck).read_text().splitlines()
    params = "".join(f".param {key}={value}\n" for key, value in parameters.items())
    body = "\n".join(lines[1:]).replace(".include ../spice/", f".include {sim.ROOT / 'spice'}/")
    text = lines[0] + "\n" + header(crossing) + params + netlist() + body + "\n"
    found, _ = sim.run(text, WORK / crossing.name / name, name=name)
    return {f"{name}.{key}": value for key, value in found.items()}


def run_range(crossing):
    setup = bench.Setup(header=header(crossing), netlist=netlist(),
                        workdir=WORK / crossing.name / "range", vdd=crossing.vdd,
                        corner=crossing.name)
    setup.workdir.mkdir(parents=True, exist_ok=True)
    return {f"ring.freq_code{code}_hz": bench.ring_frequency(setup, code, log=lambda text: None)
            for code in RANGE_CODES}


def run_one(job):
    """Figures of one bench at one crossing, or the error that stopped it."""
    crossing, name = job
    try:
        if name == "range":
            return crossing.name, name, run_range(crossing), None
        deck, parameters = {run: (deck, parameters)
                            for run, _, deck, parameters in DECKS}[name]
        return crossing.name, name, run_deck(crossing, name, deck, parameters), None
    except (sim.SimulationError, bench.measure.MeasurementError, KeyError) as exc:
        return crossing.name, name, {}, str(exc)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def expected(bounds):
    """The judged figures that the runs here print, by run: {run: {figure: bound}}."""
    found = {"range": {figure: bounds[figure] for figure in RANGE_FIGURES}}
    for run, bench_name, _, _ in DECKS:
        found[run] = {f"{run}.{figure.split('.', 1)[1]}": bound
                      for figure, bound in bounds.items() if figure.split(".")[0] == bench_name}
    return found


def report(results, bounds, commit):
    runs = expected(bounds)
    out = [".. Generated by benches/crossed.py (make crossed); do not edit by hand.", "",
           "=========================", "Yamgate crossed corners", "=========================", "",
           "The shortest bench of each block was run once at each crossing below, with",
           "ycore extracted from its layout and the other blocks as schematics, by",
           f"``make crossed`` on commit {commit}"
           f" ({datetime.date.today().isoformat()}). These crossings are allowed by the",
           "supply, temperature and passive ranges of the specification but are not",
           "locked corners, so they are outside the sign-off. Every binding row whose",
           "figure a bench prints is judged against its limit.", ""]
    failures = 0
    for index, crossing in enumerate(CROSSINGS, start=1):
        title = f"{index}. {crossing.about[0].upper()}{crossing.about[1:]}"
        out += [title, "=" * len(title), ""]
        errors = {}
        rows = [("Row", "Figure", "Value", "Limit", "Margin", "Verdict")]
        for name, run_bounds in runs.items():
            found, error = results[(crossing.name, name)]
            if error:
                errors[name] = error
            for figure, value, row, verdict in judge(found, run_bounds):
                if verdict == "missing" and error:
                    verdict = "run failed"
                failures += verdict != "met"
                low, high = run_bounds[figure][1:]
                rows.append((row, figure, number(value), limit_text(low, high),
                             margin_text(value, low, high), verdict))
        out += ["The table gives each row's figure at this crossing.", ""]
        out += table(rows) + [""]
        for name, error in sorted(errors.items()):
            failures += 1
            out += [f"The {name} bench stopped: ``{error[:300]}``", ""]
    out += ["Summary", "=======", "",
            f"{failures} row figures or runs failed at the crossings." if failures
            else "Every judged row was met at every crossing.", ""]
    return "\n".join(out), failures


def number(value):
    if value is None:
        return ""
    return f"{value:.0f}" if abs(value) >= 1e3 else f"{value:.4g}"


def limit_text(low, high):
    return " ".join(text for text in (f"min {number(low)}" if low is not None else "",
                                      f"max {number(high)}" if high is not None else "") if text)


def margin_text(value, low, high):
    """Distance to the nearer limit in percent of that limit, where it is not zero."""
    if value is None:
        return ""
    margins = []
    if low:
        margins.append(100 * (value - low) / abs(low))
    if high:
        margins.append(100 * (high - value) / abs(high))
    return f"{min(margins):.1f}%" if margins else ""


def table(rows):
    widths = [max(len(str(row[column])) for row in rows) for column in range(len(rows[0]))]
    rule = lambda char: "+" + "+".join(char * (width + 2) for width in widths) + "+"
    line = lambda row: "| " + " | ".join(str(cell).ljust(width)
                                         for cell, width in zip(row, widths)) + " |"
    out = [rule("-"), line(rows[0]), rule("=")]
    for row in rows[1:]:
        out += [line(row), rule("-")]
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("-j", "--jobs", type=int, default=4)
    args = parser.parse_args()
    bounds = limits()
    netlist()
    jobs = [(crossing, name) for crossing in CROSSINGS
            for name in ["range"] + [run for run, _, _, _ in DECKS]]
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        results = {(crossing, name): (found, error)
                   for crossing, name, found, error in pool.map(run_one, jobs)}
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=sim.ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    text, failures = report(results, bounds, commit)
    REPORT.write_text(text)
    print(text)
    sys.exit(0)


if __name__ == "__main__":
    main()
