# ==============================================================================
# cputime.py  CPU time of the sign-off's runs, by bench
# ==============================================================================
"""Samples every process under a folder and charges its CPU time to the
sign-off run folder it works in:

    python3 -m yamgate.cputime watch build/cpu.json &    (stopped by SIGTERM)
    python3 -m yamgate.cputime report build/cpu.json

signoff runs each bench, corner and sample in a folder of its own
(build/signoff/CONFIG/spec/BENCH/RUN), and every simulator it starts works
there, so a process's working directory names its run. A process is sampled
every PERIOD_S; one that ends between two samples loses the CPU time it used
since the last, at most PERIOD_S each, and one that lives shorter than a
period is not seen. The command benches' own Python works in the project's
root and is charged to no bench.
"""

import argparse
import json
import os
import signal
import sys
import time
from collections import defaultdict
from pathlib import Path

PERIOD_S = 0.5
MAX_SAMPLES = 200_000
TICKS = os.sysconf("SC_CLK_TCK")


class CpuTimeError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Sampling
# ------------------------------------------------------------------------------

def process_cpu(pid):
    """(CPU seconds, start tick, working directory) of a live process, or
    None once it has gone."""
    try:
        stat = Path(f"/proc/{pid}/stat").read_text()
        cwd = os.readlink(f"/proc/{pid}/cwd")
    except OSError:
        return None
    # the command name may hold spaces and brackets; fields follow the last ')'
    fields = stat[stat.rindex(")") + 2:].split()
    return (int(fields[11]) + int(fields[12])) / TICKS, fields[19], cwd


def inside(path, folder):
    return path == folder or path.startswith(folder.rstrip(os.sep) + os.sep)


def sample(seen, under):
    """Update seen, by pid and start tick, with the CPU seconds and working
    directory of every process that works under the given folder."""
    for entry in os.listdir("/proc"):
        if not entry.isdigit():
            continue
        found = process_cpu(entry)
        if found is not None and inside(found[2], under):
            seen[f"{entry}:{found[1]}"] = [found[0], found[2]]


def watch(output, under, period=PERIOD_S, samples=MAX_SAMPLES):
    """Sample until SIGTERM or the sample count, then write the records."""
    seen = {}
    stopped = []
    signal.signal(signal.SIGTERM, lambda *_: stopped.append(True))
    for _ in range(samples):
        if stopped:
            break
        sample(seen, under)
        time.sleep(period)
    records = [{"cwd": cwd, "cpu_s": cpu} for cpu, cwd in seen.values()]
    Path(output).write_text(json.dumps(records))


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def run_of(cwd):
    """(configuration, bench, run) of a sign-off run folder, or None. A
    planted fault's reruns count as a bench of their own."""
    parts = Path(cwd).parts
    for index, part in enumerate(parts):
        if part != "signoff" or index + 2 >= len(parts):
            continue
        config, rest = parts[index + 1], parts[index + 2:]
        if len(rest) >= 3 and rest[0] == "spec":
            return config, rest[1], rest[2]
        if len(rest) >= 6 and rest[0] == "faults" and rest[2:4] == ("run", "spec"):
            return config, f"fault {rest[1]} ({rest[4]})", rest[5]
    return None


def by_bench(records):
    """CPU seconds by (configuration, bench), with the run count, and the
    seconds charged to no bench."""
    if not isinstance(records, list):
        raise CpuTimeError("records are not a list")
    benches = defaultdict(lambda: [0.0, set()])
    other = 0.0
    for record in records:
        try:
            cwd, cpu = str(record["cwd"]), float(record["cpu_s"])
        except (KeyError, TypeError, ValueError) as exc:
            raise CpuTimeError(f"cannot read record {record!r}") from exc
        if not cpu >= 0:
            raise CpuTimeError(f"negative or unknown CPU time in {record!r}")
        run = run_of(cwd)
        if run is None:
            other += cpu
            continue
        benches[run[:2]][0] += cpu
        benches[run[:2]][1].add(run[2])
    return {key: (seconds, len(runs)) for key, (seconds, runs) in benches.items()}, other


def report(path):
    try:
        records = json.loads(Path(path).read_text())
    except (OSError, ValueError) as exc:
        raise CpuTimeError(f"{path}: {exc}") from exc
    benches, other = by_bench(records)
    if not benches:
        raise CpuTimeError(f"{path}: no process worked in a sign-off run folder")
    total = sum(seconds for seconds, _ in benches.values()) + other
    lines = ["| Configuration | Bench | Runs | CPU-minutes |", "|---|---|---|---|"]
    for (config, bench), (seconds, runs) in sorted(benches.items(), key=lambda item: -item[1][0]):
        lines.append(f"| {config} | {bench} | {runs} | {seconds / 60:.1f} |")
    lines.append(f"| | outside the run folders | | {other / 60:.1f} |")
    lines.append(f"| | sampled in all | | {total / 60:.1f} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="CPU time of the sign-off's runs")
    parser.add_argument("action", choices=("watch", "report"))
    parser.add_argument("path")
    parser.add_argument("--under", default=str(Path(__file__).resolve().parent.parent))
    options = parser.parse_args()
    if options.action == "watch":
        watch(options.path, options.under)
        return
    try:
        print(report(options.path))
    except CpuTimeError as exc:
        sys.exit(f"cputime: {exc}")


if __name__ == "__main__":
    main()
