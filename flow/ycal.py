# ==============================================================================
# ycal.py  Calibration logic through the stock OpenROAD flow
# ==============================================================================

import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

from yamgate import flow_reports

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
RESULT = Path("ihp-sg13g2") / "ycal" / "base"
TIMEOUT_S = 3600


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve() / "orfs"
    if workdir.exists():
        shutil.rmtree(workdir)
    workdir.mkdir(parents=True)

    # Yosys's abc hangs with a long TMPDIR and a dumb terminal.
    env = dict(os.environ,
               FLOW_HOME=str(FLOW_HOME),
               YCAL_ROOT=str(ROOT),
               DESIGN_CONFIG=str(ROOT / "flow" / "config.mk"),
               WORK_HOME=str(workdir),
               NUM_CORES=os.environ.get("NUM_CORES", "2"),
               TMPDIR="/tmp")
    if env.get("TERM", "dumb") == "dumb":
        env["TERM"] = "xterm"

    # run
    command = ["make", "-f", str(FLOW_HOME / "Makefile"), "finish"]
    start = time.time()
    with open(workdir / "flow.log", "w") as log:
        try:
            result = subprocess.run(command, cwd=workdir, env=env, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            sys.exit(f"flow: not finished in {TIMEOUT_S} s, log in {workdir / 'flow.log'}")
    wall = time.time() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow_wall_s = {wall:.0f}")
    print(f"flow_cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    if result.returncode != 0:
        tail = (workdir / "flow.log").read_text().splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        sys.exit(f"flow: make exited with {result.returncode}, log in {workdir / 'flow.log'}")

    # figures
    try:
        route_log = (workdir / "logs" / RESULT / "5_2_route.log").read_text()
        slack_report = (workdir / "reports" / RESULT / "6_corner_slack.rpt").read_text()
        violations = flow_reports.route_violations(route_log)
        slacks = flow_reports.corner_slack(slack_report)
    except (OSError, flow_reports.ReportError) as exc:
        sys.exit(f"flow: {exc}")
    for corner, (setup, hold) in sorted(slacks.items()):
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
    setup, hold = flow_reports.worst_slack(slacks)
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    main()
