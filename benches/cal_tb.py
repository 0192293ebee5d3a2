# ==============================================================================
# cal_tb.py  Calibration search bench in Icarus at three fitted corners
# ==============================================================================

import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from yamgate import icarus

CORNERS = ("tt", "slow", "fast")

# the supply cut, din, timeout and mid-search cases run at tt only
FULL_CORNER = "tt"


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", icarus.ROOT / "build" / "cal_tb")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    start = time.time()

    def run(corner):
        arguments = [f"+model={icarus.FITS / (corner + '.txt')}", f"+corner={corner}"]
        if corner == FULL_CORNER:
            arguments.append("+all")
        return icarus.run_bench(binary, arguments, workdir, f"cal_tb_{corner}")

    try:
        ytrim = icarus.ytrim_verilog(workdir)
        sources = [icarus.ROOT / "benches" / "cal_tb.sv", icarus.ROOT / "rtl" / "ycal.sv",
                   icarus.MODEL, icarus.ROOT / "benches" / "ytrim_bus.sv",
                   icarus.ROOT / "benches" / "logic_path.sv", ytrim] + icarus.CELL_MODELS
        binary = icarus.compile_bench(sources, workdir, "cal_tb")
        with ThreadPoolExecutor(max_workers=2) as pool:
            logs = dict(zip(CORNERS, pool.map(run, CORNERS)))
        failures = 0
        for corner in CORNERS:
            print(icarus.echo(logs[corner], corner))
            failures += icarus.count(logs[corner], "failures")
    except icarus.BenchError as exc:
        sys.exit(f"cal_tb: {exc}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cal_tb: {len(CORNERS)} runs, {usage.ru_utime + usage.ru_stime:.1f} s CPU, "
          f"{time.time() - start:.1f} s wall")
    print(f"failures = {failures}")


if __name__ == "__main__":
    main()
